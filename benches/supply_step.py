#!/usr/bin/env python3
"""Supply pushing of the ring, free-running and in lock, on the ring's lock deck."""
import argparse
import os
import re
import resource
import sys

import numpy as np

from benches import measure, spice

DECK = os.path.join(spice.ROOT, "benches", "ring_lock.sp")
F_REF = spice.F_REF
T_REF = spice.T_REF
# the lock deck's first REF pulse
FIRST_REF = 1e-9

# tuning: two bands at mid code, then the chosen band at both code ends
TUNE_BANDS = (6, 22)
FREE_STOP = 4e-9
FREE_FROM = 2e-9
# a stepped run measures once the bias decoupling has followed the step
FREE_STEP_AT = 0.2e-9
FREE_STEP_STOP = 12e-9
FREE_STEP_FROM = 8e-9

# lock runs: settle, then the step, then enough cycles to see it through
SETTLE_CYCLES = 10
AFTER_CYCLES = 12
BEFORE_TAIL = 4
HOLD_TAIL = 4
HOLD_TOLERANCE = 2e-12
DETUNE_LIMIT = 0.002
TUNE_STEPS = 4
LOCK_STEP = "2p"

SAVES = "v(ref) v(p3)-v(n3) v(inj)"
SAVE_NAMES = ["ref", "d3", "inj"]


# Measurements

def pushing_pct_per_mv(f_before, f_after, step):
    """Frequency change per millivolt of supply, in percent of the frequency before the step."""
    f_before, f_after, step = float(f_before), float(f_after), float(step)
    if not (np.isfinite(f_before) and f_before > 0 and np.isfinite(f_after) and f_after > 0):
        raise measure.MeasurementError("both frequencies must be positive")
    if not np.isfinite(step) or step == 0:
        raise measure.MeasurementError("the supply step must be non-zero")
    return 100 * (f_after / f_before - 1) / (step * 1e3)


def cycle_counts(ref_edges, out_edges):
    """Output rising edges in each reference cycle, from one reference edge up to the next."""
    ref = measure._edges(ref_edges, "reference edges", minimum=2)
    out = measure._edges(out_edges, "output edges", minimum=0)
    return np.diff(np.searchsorted(out, ref, side="left"))


def step_response(ref_edges, out_edges, n, step_time):
    """Phase excursion after a supply step in lock, and whether the lock held.

    The phase is the delay from each reference edge to the next output edge.
    Before the step, the last few reference cycles must hold n output periods
    each and a steady phase, or the ring was not locked and nothing can be
    said. After it, the excursion is the largest distance of any cycle's phase
    from the phase before the step. The lock held when every cycle after the
    step holds n periods and the phase over the last few cycles is steady.
    Returns (excursion, final offset, held), in seconds.
    """
    ref = measure._edges(ref_edges, "reference edges", minimum=BEFORE_TAIL + HOLD_TAIL + 2)
    out = measure._edges(out_edges, "output edges", minimum=1)
    if not isinstance(n, (int, np.integer)) or n < 1:
        raise measure.MeasurementError("n must be a whole number, at least 1")
    if not ref[0] < step_time < ref[-1]:
        raise measure.MeasurementError("the step must fall inside the reference edges")
    ref = ref[ref < out[-1]]
    counts = cycle_counts(ref, out)
    phase = measure.phase_per_cycle(ref, out, 1 / (n * F_REF))
    before = np.flatnonzero(ref[:-1] < step_time)
    after = np.flatnonzero(ref[:-1] >= step_time)
    if len(before) < BEFORE_TAIL or len(after) < HOLD_TAIL:
        raise measure.MeasurementError(f"{len(before)} cycles before the step and {len(after)} after, "
                                       f"at least {BEFORE_TAIL} and {HOLD_TAIL} needed")
    settled = before[-BEFORE_TAIL:]
    if np.any(counts[settled] != n) or np.ptp(phase[settled]) > HOLD_TOLERANCE:
        raise measure.MeasurementError("the ring was not locked before the step")
    start = np.mean(phase[settled])
    excursion = float(np.max(np.abs(phase[after] - start)))
    tail = after[-HOLD_TAIL:]
    held = bool(np.all(counts[after] == n) and np.ptp(phase[tail]) <= HOLD_TOLERANCE)
    return excursion, float(np.mean(phase[tail]) - start), held


def code_for(points, target):
    """DAC code for the target frequency, between the two measured codes that bracket it.

    ``points`` maps codes of one band to their frequencies. The DAC's gain changes along
    the code, so the estimate is refined with each new point.
    """
    codes = sorted(points)
    if len(codes) < 2:
        raise measure.MeasurementError("two measured codes are needed")
    for low, high in zip(codes[:-1], codes[1:]):
        f_low, f_high = points[low], points[high]
        if min(f_low, f_high) <= target <= max(f_low, f_high):
            if f_high == f_low:
                raise measure.MeasurementError(f"codes {low} and {high} give the same frequency")
            return int(round(low + (high - low) * (target - f_low) / (f_high - f_low)))
    raise measure.MeasurementError("the target lies outside this band's measured codes")


# Decks

def netlist_part(text, setup, band, code, inject, step, step_time=None):
    """The lock deck up to its control block, on this run's corner, blocks and settings.

    Without a step time the supply is held at its stepped value from the start.
    """
    body = text.split(".control", 1)[0]
    lines = []
    found = set()
    for line in body.splitlines()[1:]:
        if line.startswith(".include"):
            continue
        if line.startswith(".param band="):
            found.add("param")
            line = f".param band={band} code={code} inject={inject} dv={step} tstep={step_time or 1:.6e}"
        if re.match(r"Vdd VDD 0 PWL\(", line):
            found.add("supply")
            if step_time is None:
                line = "Vdd VDD 0 {vdd+dv}"
        lines.append(line)
    if found != {"param", "supply"}:
        raise spice.SimulationError("the lock deck needs its .param band= line and the stepped PWL supply")
    head = [f"supply step on the ring's lock deck, band {band}, code {code}",
            f".include {setup.header}", f".include {spice.KIT_CELLS}", f".include {setup.netlist}"]
    return "\n".join(head + lines) + "\n"


def free_deck(setup, text, band, code, step, name):
    # The operating point at 10 mV below nominal failed at tt (the bias core's pgate), so a
    # stepped supply starts at nominal and steps well before the window.
    deck = netlist_part(text, setup, band, code, 0, step, FREE_STEP_AT if step else None)
    return deck + f""".control
tran 1p {FREE_STEP_STOP if step else FREE_STOP:.4e} 0 1p
wrdata {name}.txt {SAVES}
.endc
.end
"""


def lock_deck(setup, text, band, code, step, step_time, stop, name):
    deck = netlist_part(text, setup, band, code, 1, step, step_time)
    return deck + f""".control
tran 1p {stop:.4e} 0 {LOCK_STEP}
wrdata {name}.txt {SAVES}
.endc
.end
"""


def read(setup, name):
    """The run's record, less the rows that repeat the time before them.

    wrdata prints times to four digits, so the steps that ngspice takes at a breakpoint
    (REF's edges, the supply step) come out with equal times.
    """
    path = os.path.join(setup.folder, name + ".txt")
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise measure.MeasurementError(f"{path}: can't be read: {error}") from error
    kept, last = [], None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if last is not None and fields[0] == last:
            continue
        kept.append(line)
        last = fields[0]
    clean = path[:-4] + "_clean.txt"
    with open(clean, "w") as handle:
        handle.writelines(kept)
    return measure.read_wrdata(clean, SAVE_NAMES)


def simulate(setup, name, deck, reuse):
    if not (reuse and os.path.exists(os.path.join(setup.folder, name + ".txt"))):
        spice.run_ngspice(setup, name, deck)


def free_frequency(setup, text, band, code, step, name, reuse=False):
    simulate(setup, name, free_deck(setup, text, band, code, step, name), reuse)
    time, wave = read(setup, name)
    return measure.frequency(time, wave["d3"], 0.0, "rise", start=FREE_STEP_FROM if step else FREE_FROM)


def tune(setup, text, n, reuse=False):
    """Band, code and frequency that put the free-running ring nearest n x REF."""
    target = n * F_REF
    low, high = TUNE_BANDS
    f_low = free_frequency(setup, text, low, 512, 0.0, "tune_band_low", reuse)
    f_high = free_frequency(setup, text, high, 512, 0.0, "tune_band_high", reuse)
    per_band = (1 / f_high - 1 / f_low) / (high - low)
    band = int(round(low + (1 / target - 1 / f_low) / per_band))
    band = max(0, min(31, band))
    points = {code: free_frequency(setup, text, band, code, 0.0, f"tune_code{code}", reuse) for code in (0, 1023)}
    for attempt in range(TUNE_STEPS):
        code = code_for(points, target)
        if code in points:
            break
        points[code] = free_frequency(setup, text, band, code, 0.0, f"tune_step{attempt}", reuse)
        if abs(points[code] / target - 1) < DETUNE_LIMIT / 2:
            break
    return band, code, points[code]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True, help="corner of the limits file")
    parser.add_argument("--run", default=None, help="run folder")
    parser.add_argument("--divide", type=int, default=16)
    parser.add_argument("--step-mv", type=float, default=10.0)
    parser.add_argument("--codes", default=None, help="band:code, skipping the tuning runs")
    parser.add_argument("--netlist", default=None, help="block netlist in place of the project's")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in the run folder")
    args = parser.parse_args()
    setup = spice.setup_standalone(args.corner, args.run or os.path.join(spice.ROOT, "build", "supply", args.corner))
    if args.netlist:
        setup.netlist = os.path.abspath(args.netlist)
    with open(DECK) as handle:
        text = handle.read()
    n = args.divide
    step = args.step_mv * 1e-3
    try:
        if args.codes:
            band, code = (int(value) for value in args.codes.split(":"))
            f_nominal = free_frequency(setup, text, band, code, 0.0, "free_nominal", args.reuse)
        else:
            band, code, f_nominal = tune(setup, text, n, args.reuse)
        detune = f_nominal / (n * F_REF) - 1
        print(f"band = {band}")
        print(f"code = {code}")
        print(f"f_free_ghz = {f_nominal * 1e-9:.5f}")
        print(f"detune_pct = {100 * detune:.3f}")
        if abs(detune) > DETUNE_LIMIT:
            raise measure.MeasurementError(f"the tuned ring is {100 * detune:.2f}% from N x REF")

        step_time = FIRST_REF + (SETTLE_CYCLES + 0.5) * T_REF
        stop = FIRST_REF + (SETTLE_CYCLES + AFTER_CYCLES) * T_REF + 0.1e-9
        pushes = []
        held_all = True
        for sign, label in ((1, "up"), (-1, "down")):
            f_stepped = free_frequency(setup, text, band, code, sign * step, f"free_{label}", args.reuse)
            push = pushing_pct_per_mv(f_nominal, f_stepped, sign * step)
            pushes.append(push)
            name = f"lock_{label}"
            simulate(setup, name, lock_deck(setup, text, band, code, sign * step, step_time, stop, name), args.reuse)
            time, wave = read(setup, name)
            ring = measure.crossings(time, wave["d3"], 0.0, "rise")
            ref = measure.crossings(time, wave["ref"], wave["ref"].max() / 2, "rise")
            excursion, offset, held = step_response(ref, ring, n, step_time)
            held_all &= held
            print(f"push_{label}_pct_per_mv = {push:.4f}")
            print(f"excursion_{label}_ps = {excursion * 1e12:.2f}")
            print(f"offset_{label}_ps = {offset * 1e12:.2f}")
            print(f"held_{label} = {int(held)}")
        print(f"push_pct_per_mv = {max(pushes, key=abs):.4f}")
        print(f"held = {int(held_all)}")
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"supply_step: {error}", file=sys.stderr)
        sys.exit(1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    if not held_all:
        sys.exit(1)


if __name__ == "__main__":
    main()
