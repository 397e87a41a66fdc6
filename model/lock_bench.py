#!/usr/bin/env python3
"""naplock lock bench: tuning near N x REF, the phase-transfer curve and the sampler timing."""
import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import measure  # noqa: E402
import naplock_bench as bench  # noqa: E402
import ptc  # noqa: E402

F_REF = bench.F_REF
T_REF = bench.T_REF
DIVIDES = (14, 16, 18)

# tuning run: bands at mid code, then one band at the DAC's far end
TUNE_BANDS = (6, 22)
WINDOW = T_REF
FIRST_REF = 0.9e-9
# The tuning run switches band and code 1 ns before a REF edge and counts the ring's
# edges from 1.2 ns after the switch until the next one. A band or code step moves the
# period for about 1.3 ns (0.5% at tt), and the first version, which switched 0.3 ns
# before the edge and counted whole REF cycles, set the codes 0.4% fast.
SWITCH_LEAD = 1.0e-9
SWITCH_SETTLE = 1.2e-9

# sweep of single pulses
PULSES = 24
SPACING_CYCLES = 6
SEED = 11
REF_HIGH = 0.4e-9
FIT = {"before": 2, "skip": 3, "after": 2}
HARMONICS = (1, 2, 4, 6)
FIT_LIMIT = 2e-12

# At a 2 ps step Newton stalled somewhere in most sweeps, at a different node and time each
# run, and the repeat at 1 ps cost more than running at 1 ps from the start.
MAX_STEP = "2p"

# Where no operating point converges, the sweep starts from 0 V and the bias and ring get this
# long to start before the first REF edge.
UIC_SETTLE = 4e-9

# Pulse width code by divide ratio and band group, as the sequencer holds it. The ring's band
# code at a given N no longer tells the corners apart (ss_hot and ff_cold both land on band 12
# at N = 16), so every band group holds the same code, the one that keeps the width nearest
# 0.2 to 0.3 of the period over the corners.
BAND_GROUPS = (8, 16, 32)
PULSE_WIDTH_TABLE = {
    14: (4, 4, 4),
    15: (3, 3, 3),
    16: (3, 3, 3),
    17: (2, 2, 2),
    18: (2, 2, 2),
}
# SD as the logic resets it, and the delay one SD step adds to SMP (refpulse testbench, tt)
SMP_DELAY_CODE = 0
SMP_DELAY_STEP = 2.2e-12

# The FTL aims at this boundary (and the one half a period on), so the lag printed is its amplifier's.
TARGET_BOUNDARY = 0

# decisions are read this long before the next SMP edge, and no sooner than this after their own
DECISION_LEAD = 50e-12
DECISION_SETTLE = 200e-12

# the six tap boundaries at the sense amplifiers' inputs, in the order the ring gives them
CROSSINGS = (("sense1", "rise"), ("sense2", "fall"), ("sense3", "rise"), ("sense1", "fall"), ("sense2", "rise"),
             ("sense3", "fall"))


PW_OVERRIDE = None


def pulse_width_code(n, band):
    """PW setting the sequencer drives for divide ratio n on this band."""
    if PW_OVERRIDE is not None:
        return PW_OVERRIDE
    for group, limit in enumerate(BAND_GROUPS):
        if band < limit:
            return PULSE_WIDTH_TABLE[n][group]
    raise ValueError(f"band {band} out of range")


def static_driver(pin, bit):
    return bench.driver(pin, bench.level(bit))


def code_bits(code):
    bits = {f"T{k}": int((code >> 6) > k) for k in range(15)}
    bits.update({f"L{k}": (code >> k) & 1 for k in range(6)})
    return bits


def stepped(pin, levels, window, start):
    """A control pin that takes one level per window, through a kit buffer."""
    points = [f"0 {{vdd*{levels[0]}}}"]
    for index in range(1, len(levels)):
        time = start + index * window
        points += [f"{time - 20e-12:.5e} {{vdd*{levels[index - 1]}}}", f"{time:.5e} {{vdd*{levels[index]}}}"]
    return f"V_{pin} src_{pin} 0 PWL({' '.join(points)})\n{bench.driver(pin, 'src_' + pin)}"


def reference(edges, high=None):
    """REF through kit inverters, rising at each edge and high for ``high``."""
    high = high or T_REF / 2
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + 20e-12:.6e} {{vdd}}", f"{edge + high:.6e} {{vdd}}",
                   f"{edge + high + 20e-12:.6e} 0"]
    return (f"Vsrc SRC 0 PWL({' '.join(points)})\nXr1 0 VDDL SRC REFB INVx1_ASAP7_75t_R\n"
            "Xr2 0 VDDL REFB REF INVx2_ASAP7_75t_R")


# The sense amplifiers see the taps through their preamplifiers, so the crossings that SMP
# must meet are taken there.
SAVES = ("v(REF) v(xtop.P1)-v(xtop.N1) v(xtop.P3)-v(xtop.N3) v(xtop.INJ) v(xtop.SMP) v(xtop.VBN) "
         "v(xtop.xpd.pre_p0)-v(xtop.xpd.pre_n0) v(xtop.xpd.pre_p1)-v(xtop.xpd.pre_n1) "
         "v(xtop.xpd.pre_p2)-v(xtop.xpd.pre_n2) "
         "v(xtop.xpd.hold0)-v(xtop.xpd.hold_bar0) v(xtop.xpd.hold1)-v(xtop.xpd.hold_bar1) "
         "v(xtop.xpd.hold2)-v(xtop.xpd.hold_bar2)")
SAVE_NAMES = ["ref", "d1", "d3", "inj", "smp", "vbn", "sense1", "sense2", "sense3", "hold1", "hold2", "hold3"]


def deck(setup, title, controls, ref, stop, name):
    return f"""{title}
{bench.includes(setup)}
VDD VDD 0 {{vdd}}
VDDL VDDL 0 {{vdd}}
{ref}
{controls}
Xtop VDD 0 {bench.TOP_PINS} naplock
Cload_p CKP 0 20f
Cload_n CKN 0 20f
{bench.logic_input_loads()}
{bench.ring_kick()}
{bench.OPTIONS} klu
.tran 1p {stop:.4e} 0 {MAX_STEP}
.control
run
wrdata {name}.txt {SAVES}
.endc
.end
"""


def pin_levels(n, band, code):
    bits = {f"B{k}": (band >> k) & 1 for k in range(5)}
    bits.update(code_bits(code))
    bits.update({f"NS{k}": (n >> k) & 1 for k in range(5)})
    return bits


def static_pins(skip, n, band=0, code=0, inj_en=0, pw=0, sd=SMP_DELAY_CODE):
    bits = pin_levels(n, band, code)
    bits.update({"INJ_EN": inj_en, "SD0": sd & 1, "SD1": sd >> 1 & 1,
                 "PW0": pw & 1, "PW1": pw >> 1 & 1, "PW2": pw >> 2 & 1})
    return "\n".join(static_driver(pin, bit) for pin, bit in bits.items() if pin not in skip)


def read(setup, name):
    return measure.read_wrdata(os.path.join(setup.folder, name + ".txt"), SAVE_NAMES)


def edges_of(time, wave, key, edge="rise", level=0.0):
    return measure.crossings(time, wave[key], level, edge)


# Tuning

def tune_settings():
    return [(band, 512) for band in TUNE_BANDS] + [(TUNE_BANDS[0], 1023)]


def tuning_run(setup, settings, name):
    """Free-running ring with the sampler clocked, one setting per REF cycle."""
    pins = {}
    for pin_index in range(5):
        pins[f"B{pin_index}"] = [(band >> pin_index) & 1 for band, _ in settings]
    for pin in code_bits(0):
        pins[pin] = [code_bits(code)[pin] for _, code in settings]
    start = FIRST_REF - SWITCH_LEAD
    controls = [stepped(pin, levels, WINDOW, start) for pin, levels in pins.items()]
    controls.append(static_pins(set(pins), 16))
    edges = [FIRST_REF + k * T_REF for k in range(len(settings) + 1)]
    stop = FIRST_REF + len(settings) * T_REF + 0.1e-9
    bench.run_ngspice(setup, name, deck(setup, "naplock lock bench, tuning", "\n".join(controls),
                                        reference(edges), stop, name))
    time, wave = read(setup, name)
    results = []
    ref_edges = edges_of(time, wave, "ref", level=setup.vdd / 2)
    for index, setting in enumerate(settings):
        # each setting's own stretch, after it has settled and before the next one starts
        first, last = ref_edges[index], min(ref_edges[index + 1], start + (index + 1) * WINDOW)
        if index:
            first = max(first, start + index * WINDOW + SWITCH_SETTLE)
        ring = edges_of(time, wave, "d1")
        inside = ring[(ring >= first) & (ring < last)]
        if len(inside) < 6:
            raise measure.MeasurementError(f"setting {setting}: {len(inside)} ring edges in a REF cycle")
        period = (inside[-1] - inside[0]) / (len(inside) - 1)
        results.append((setting, period))
    return results


def period_step(edges, ref_rise):
    """Mean period after REF rises against after REF falls, relative to the whole."""
    intervals = np.diff(edges)
    middle = (edges[1:] + edges[:-1]) / 2 - ref_rise
    early = intervals[middle < T_REF / 2]
    late = intervals[middle >= T_REF / 2]
    if len(early) < 3 or len(late) < 3:
        raise measure.MeasurementError("too few ring periods in a half of the REF cycle")
    return abs(early[1:].mean() - late[1:].mean()) / intervals.mean()


def choose_codes(tuned):
    """Band and code for each N from the tuning run.

    Period is close to linear in the band code at mid code, and the DAC's
    relative range is about the same on neighbouring bands.
    """
    period = dict(tuned)
    low, high = TUNE_BANDS
    per_band = (period[(high, 512)] - period[(low, 512)]) / (high - low)
    per_code = (period[(low, 1023)] - period[(low, 512)]) / 511 / period[(low, 512)]
    chosen = {}
    for n in DIVIDES:
        target = 1 / (n * F_REF)
        band = int(round(low + (target - period[(low, 512)]) / per_band))
        band = max(0, min(31, band))
        middle = period[(low, 512)] + per_band * (band - low)
        code = int(round(512 + (target / middle - 1) / per_code))
        while not 0 <= code <= 1023:
            step = 1 if code > 1023 else -1
            if not 0 <= band + step <= 31:
                break
            band += step
            middle += step * per_band
            code = int(round(512 + (target / middle - 1) / per_code))
        chosen[n] = (band, max(0, min(1023, code)))
    return chosen


# Phase-transfer curve

def sweep_run(setup, n, band, code, name):
    """Free-running stretch with the sampler clocked, then single pulses across the period.

    Where the operating point fails, the run starts from the tuning run's first setting (band 6,
    code 512, N = 16, PW = 0), whose operating point converged there, and switches band, code,
    divide ratio and PW before the first REF edge.
    """
    try:
        return sweep_once(setup, n, band, code, name, None)
    except bench.SimulationError:
        print(f"lock_bench: {name}: no operating point, starting from band {TUNE_BANDS[0]}", file=sys.stderr)
    try:
        return sweep_once(setup, n, band, code, name, TUNE_BANDS[0])
    except bench.SimulationError:
        print(f"lock_bench: {name}: no operating point again, starting from 0 V", file=sys.stderr)
        return sweep_once(setup, n, band, code, name, None, UIC_SETTLE)


def sweep_once(setup, n, band, code, name, start_band, settle=0.0):
    period = 1 / (n * F_REF)
    free_edges = [FIRST_REF + settle]
    pulses = ptc.pulse_times(free_edges[-1] + T_REF, PULSES, period, SPACING_CYCLES, SEED + n)
    enable_at = free_edges[-1] + 0.7 * T_REF
    controls = [
        f"V_INJ_EN src_INJ_EN 0 PWL(0 0 {enable_at:.5e} 0 {enable_at + 20e-12:.5e} {{vdd}})",
        bench.driver("INJ_EN", "src_INJ_EN")]
    skip = {"INJ_EN"}
    if start_band is not None:
        switch = FIRST_REF - 0.6e-9
        start = pin_levels(16, start_band, 512)
        final = pin_levels(n, band, code)
        pw = pulse_width_code(n, band)
        start.update({f"PW{k}": 0 for k in range(3)})
        final.update({f"PW{k}": (pw >> k) & 1 for k in range(3)})
        for pin in start:
            controls.append(stepped(pin, [start[pin], final[pin]], switch, 0.0))
            skip.add(pin)
    controls.append(static_pins(skip, n, band, code, pw=pulse_width_code(n, band)))
    edges = list(free_edges) + list(pulses)
    highs = [T_REF / 2] * len(free_edges) + [REF_HIGH] * len(pulses)
    points = ["0 0"]
    for edge, high in zip(edges, highs):
        points += [f"{edge:.6e} 0", f"{edge + 20e-12:.6e} {{vdd}}", f"{edge + high:.6e} {{vdd}}",
                   f"{edge + high + 20e-12:.6e} 0"]
    ref = reference([]).split("\n")
    ref[0] = f"Vsrc SRC 0 PWL({' '.join(points)})"
    stop = pulses[-1] + (SPACING_CYCLES + 2) * period
    text = deck(setup, f"naplock lock bench, PTC at N {n}", "\n".join(controls), "\n".join(ref), stop, name)
    if settle:
        text = text.replace(f" 0 {MAX_STEP}\n", f" 0 {MAX_STEP} uic\n")
    bench.run_ngspice(setup, name, text)
    return read(setup, name), free_edges


def analyse_sweep(setup, record, free_edges, n):
    time, wave = record
    half = setup.vdd / 2
    ring = edges_of(time, wave, "d1")
    inj_rise = edges_of(time, wave, "inj", "rise", half)
    inj_fall = edges_of(time, wave, "inj", "fall", half)
    smp_rise = edges_of(time, wave, "smp", "rise", half)
    sweep_start = free_edges[-1] + T_REF / 2
    inj_rise = inj_rise[inj_rise > sweep_start]
    inj_fall = inj_fall[inj_fall > inj_rise[0]] if len(inj_rise) else inj_fall
    if len(inj_rise) != PULSES or len(inj_fall) < PULSES:
        raise measure.MeasurementError(f"N {n}: {len(inj_rise)} injection pulses, {PULSES} expected")
    inj_fall = inj_fall[:PULSES]
    centres = (inj_rise + inj_fall) / 2
    widths = inj_fall - inj_rise
    smp = smp_rise[smp_rise > sweep_start][:PULSES]
    if len(smp) != PULSES:
        raise measure.MeasurementError(f"N {n}: {len(smp)} SMP edges in the sweep")
    smp_delay = float(np.median(smp - centres))

    sweep_edges = ring[ring > free_edges[-1] + 0.55 * T_REF]
    # the switches conduct a few picoseconds before INJ reaches half the supply
    curve = ptc.measure_curve(sweep_edges, centres, T_REF, HARMONICS, starts=inj_rise - 5e-12, **FIT)
    period = curve.period
    if curve.residual > FIT_LIMIT:
        raise measure.MeasurementError(f"N {n}: the curve fits its points within {curve.residual * 1e12:.1f} ps "
                                       "only, so the ring was still settling")

    # free-running stretch: the period within the REF cycle and the tap crossings
    first, last = free_edges[0], free_edges[0] + T_REF
    free = ring[(ring > free_edges[-1]) & (ring < free_edges[-1] + T_REF)]
    step = period_step(free, free_edges[-1])
    free_period = (free[-1] - free[0]) / (len(free) - 1)

    # sampler against the locked crossing, at each stable zero, from what the sense amplifiers
    # decided at each pulse: the taps move during the pulse, so the free-running crossings mislead,
    # and the amplifiers decide a few picoseconds after SMP rises
    phase, _ = curve.points
    analog = sampled_boundaries(time, wave, smp, phase, period)
    bits = decisions_at(time, wave, smp, half)
    brackets = decision_boundaries(phase, bits, period)
    # Each amplifier gets its own lag, from its rising and falling boundary: with the same
    # inputs the three differed by half a picosecond or more, which one shared lag would hide.
    lags = {tap: decision_lag(analog, [item for item in brackets if item[0] % 3 == tap], period)
            for tap in range(3)}
    boundaries = [(boundary, (where - lags[boundary % 3][0]) % period) for boundary, where in analog]
    lag, lag_bracket = lags[TARGET_BOUNDARY % 3]
    errors = []
    for zero, _ in curve.stable:
        distance = [(((zero - where) + period / 2) % period) - period / 2 for _, where in boundaries]
        nearest = int(np.argmin(np.abs(distance)))
        errors.append((distance[nearest], boundaries[nearest][0]))
    smp_delay_analog = smp_delay
    smp_delay += lag
    if curve.stable:
        # the delay that puts the model's sampler on the same boundary as the transistors'
        zero = curve.stable[0][0]
        boundary = min(boundaries, key=lambda item: abs(((zero - item[1] + period / 2) % period) - period / 2))[0]
        lag, lag_bracket = lags[boundary % 3]
        smp_delay_analog = smp_delay_for(boundary, dict(analog)[boundary], period)
        smp_delay = smp_delay_for(boundary, dict(boundaries)[boundary], period)

    # half-periods at the pulse nearest each stable zero
    halves = half_periods(time, wave, centres, curve, period) if curve.locks else None

    mask = time > sweep_start
    vbn = wave["vbn"][mask]
    return {
        "curve": curve, "smp_delay": smp_delay, "smp_delay_analog": smp_delay_analog, "decision_lag": lag,
        "decision_lag_bracket": lag_bracket, "errors": errors, "step": step,
        "free_period": free_period, "width": (widths.min(), widths.max()), "period": period,
        "vbn_ripple": float(vbn.max() - vbn.min()), "halves": halves,
    }


def sampled_boundaries(time, wave, smp, phase, period):
    """Pulse phases at which each tap's sample at SMP changes sign, as (boundary, phase).

    Boundary k is the crossing that starts sextant k. Each tap's differential
    value at SMP is interpolated to zero between the two neighbouring pulse
    phases on either side of its sign change.
    """
    order = np.argsort(phase)
    phase = np.asarray(phase)[order]
    values = {key: np.interp(smp, time, wave[key])[order] for key in ("sense1", "sense2", "sense3")}
    found = []
    for boundary, (key, edge) in enumerate(CROSSINGS):
        value = values[key]
        for index in range(len(phase)):
            after = (index + 1) % len(phase)
            low, high = value[index], value[after]
            if (edge == "rise" and low < 0 <= high) or (edge == "fall" and low > 0 >= high):
                span = (phase[after] - phase[index]) % period
                found.append((boundary, (phase[index] + span * low / (low - high)) % period))
    check_order(found, "the samples at SMP")
    return found


def check_order(found, what):
    if sorted(boundary for boundary, _ in found) != list(range(6)):
        raise measure.MeasurementError(f"{what} show boundaries {sorted(b for b, _ in found)}, "
                                       "not each of the six once")
    order = [boundary for boundary, _ in sorted(found, key=lambda item: item[1])]
    start = order.index(0)
    if order[start:] + order[:start] != list(range(6)):
        raise measure.MeasurementError(f"{what} come in the order {order}, not around the period")


def smp_delay_for(boundary, where, period):
    """Delay from the pulse's centre at which the sampler meets this boundary, for a pulse at ``where``."""
    return (boundary / 6 * period - where) % period


def decisions_at(time, wave, smp, level):
    """(3, pulses) array of the sense amplifiers' decisions (1 where P over N) at each SMP edge.

    The hold latches keep a decision from its own SMP edge until the next
    one, so each is read shortly before the next edge (the last one a
    median gap after its own). A latch nearer than ``level`` to balance
    at that time has not decided.
    """
    smp = np.asarray(smp, float)
    if len(smp) < 2 or np.any(np.diff(smp) <= 0):
        raise measure.MeasurementError("the decisions need two or more SMP edges in order")
    gaps = np.diff(smp)
    reads = smp + np.append(gaps, np.median(gaps)) - DECISION_LEAD
    if reads[-1] > time[-1]:
        raise measure.MeasurementError("the record ends before the last decision is read")
    if np.any(reads - smp < DECISION_SETTLE):
        raise measure.MeasurementError("SMP edges too close for the decisions to settle")
    bits = []
    for key in ("hold1", "hold2", "hold3"):
        value = np.interp(reads, time, wave[key])
        if not np.all(np.abs(value) > level):
            undecided = int(np.sum(~(np.abs(value) > level)))
            raise measure.MeasurementError(f"{key}: {undecided} of {len(reads)} decisions not resolved")
        bits.append((value > 0).astype(int))
    return np.array(bits)


def decision_boundaries(phase, bits, period):
    """Pulse-phase brackets in which each decision flips, as (boundary, low, high).

    Boundary k flips between the neighbouring pulse phases ``low`` and
    ``high`` (``high`` may pass the period). Each of the six must flip
    exactly once, in order around the period.
    """
    phase = np.asarray(phase, float)
    bits = np.asarray(bits)
    if bits.shape != (3, len(phase)) or not np.all(np.isin(bits, (0, 1))):
        raise measure.MeasurementError("the decisions need one bit per tap and pulse")
    order = np.argsort(phase)
    phase = phase[order]
    found = []
    for boundary, (key, edge) in enumerate(CROSSINGS):
        value = bits[int(key[-1]) - 1][order]
        for index in range(len(phase)):
            after = (index + 1) % len(phase)
            if value[index] != value[after] and value[after] == (edge == "rise"):
                span = (phase[after] - phase[index]) % period
                found.append((boundary, phase[index], phase[index] + span))
    check_order([(boundary, low) for boundary, low, _ in found], "the decisions")
    return found


def decision_lag(analog, brackets, period):
    """How much later the decisions sample the taps than SMP's edge, with its bracket.

    A decision that samples later flips at an earlier pulse phase than the
    taps at SMP do. Each boundary in ``brackets`` brackets the lag between
    its neighbouring pulses, and the lag is taken where the brackets meet,
    or at the middle of the gap where they miss. The bracket is (low, high),
    with low > high where they miss.
    """
    if not brackets:
        raise measure.MeasurementError("no decision boundary to take the lag from")
    analog = dict(analog)
    lows, highs = [], []
    for boundary, low, high in brackets:
        middle = ((analog[boundary] - (low + high) / 2) + period / 2) % period - period / 2
        lows.append(middle - (high - low) / 2)
        highs.append(middle + (high - low) / 2)
    low, high = max(lows), min(highs)
    return (low + high) / 2, (low, high)


def half_periods(time, wave, centres, curve, period):
    """Shortest and longest half-period of P3-N3 around the pulses nearest a stable zero."""
    phase, _ = curve.points
    rises = edges_of(time, wave, "d3", "rise")
    falls = edges_of(time, wave, "d3", "fall")
    crossings = np.sort(np.concatenate([rises, falls]))
    shortest, longest = [], []
    for zero, _ in curve.stable:
        distance = np.abs(((phase - zero + period / 2) % period) - period / 2)
        pick = int(np.argmin(distance))
        around = crossings[(crossings > centres[pick] - period) & (crossings < centres[pick] + 2 * period)]
        gaps = np.diff(around)
        if len(gaps) < 4:
            raise measure.MeasurementError("too few output crossings around a pulse")
        shortest.append(gaps.min() / period)
        longest.append(gaps.max() / period)
    return min(shortest), max(longest)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="standalone run at this corner of the limits file")
    parser.add_argument("--run", default=None, help="run folder for a standalone run")
    parser.add_argument("--divides", default=None, help="comma-separated N, default 14,16,18")
    parser.add_argument("--codes", default=None, help="N:band:code,... skipping the tuning run")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--tune-only", action="store_true", help="stop after the tuning run")
    parser.add_argument("--reuse", action="store_true", help="read the sweeps already in the run folder")
    parser.add_argument("--pw", type=int, default=None, help="PW setting in place of the table")
    parser.add_argument("--netlist", default=None, help="block netlist in place of the project's, standalone only")
    args = parser.parse_args()
    if args.corner:
        setup = bench.setup_standalone(args.corner, args.run or os.path.join(bench.ROOT, "build", "lock",
                                                                            args.corner))
    else:
        setup = bench.setup_from_signoff()
    global PW_OVERRIDE
    PW_OVERRIDE = args.pw
    if args.netlist:
        setup.netlist = os.path.abspath(args.netlist)
    divides = tuple(int(n) for n in args.divides.split(",")) if args.divides else default_divides(setup)
    if args.reuse and not args.codes:
        parser.error("--reuse needs --codes")
    try:
        if args.codes:
            chosen = {int(n): (int(b), int(c)) for n, b, c in (item.split(":") for item in args.codes.split(","))}
            tuned = []
        else:
            tuned = tuning_run(setup, tune_settings(), "tune")
            chosen = choose_codes(tuned)
        for setting, period in tuned:
            print(f"tune_b{setting[0]}_c{setting[1]}_ghz = {1e-9 / period:.4f}")
        if args.tune_only:
            for n in divides:
                print(f"n{n}_band = {chosen[n][0]}")
                print(f"n{n}_code = {chosen[n][1]}")
            return
        if args.reuse:
            records = {n: (read(setup, f"ptc_n{n}"), [FIRST_REF]) for n in divides}
        else:
            with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                runs = {n: pool.submit(sweep_run, setup, n, *chosen[n], f"ptc_n{n}") for n in divides}
                records = {n: run.result() for n, run in runs.items()}
        results = {n: analyse_sweep(setup, *records[n], n) for n in divides}
    except (bench.SimulationError, measure.MeasurementError, ptc.MeasurementError) as error:
        print(f"lock_bench: {error}", file=sys.stderr)
        sys.exit(1)
    report(divides, chosen, results)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


def default_divides(setup):
    """N = 14, 16 and 18 at the slow corners, where the lock-range row is held; N = 16 elsewhere.

    The three sweeps cost about 18 CPU-minutes a corner, so outside the slow
    corners one sweep gives the curve's shape within the CI budget.
    """
    return DIVIDES if setup.corner.startswith("ss") else (16,)


def report(divides, chosen, results):
    lows, highs, betas, unstable, smp_errors, shifts, steps, ripples, ratios, halves = ([] for _ in range(10))
    boundaries = set()
    for n in divides:
        result = results[n]
        curve = result["curve"]
        band, code = chosen[n]
        low, high = curve.lock_range_pct()
        shift = curve.shift_pct() + 100 * (result["free_period"] - curve.period) / curve.period
        lows.append(low)
        highs.append(high)
        shifts.append(abs(shift))
        steps.append(result["step"])
        ripples.append(result["vbn_ripple"])
        ratios += [result["width"][0] / curve.period, result["width"][1] / curve.period]
        print(f"n{n}_band = {band}")
        print(f"n{n}_code = {code}")
        print(f"n{n}_pw = {pulse_width_code(n, band)}")
        print(f"n{n}_offset_pct = {100 * (n * F_REF * curve.period - 1):.3f}")
        print(f"n{n}_advance_ps = {min(curve.advance) * 1e12:.2f}")
        print(f"n{n}_retard_ps = {min(curve.retard) * 1e12:.2f}")
        print(f"n{n}_mean_ps = {curve.mean * 1e12:.2f}")
        print(f"n{n}_fit_rms_ps = {curve.residual * 1e12:.2f}")
        print(f"n{n}_locks = {int(curve.locks)}")
        print(f"n{n}_smp_delay_ps = {result['smp_delay'] * 1e12:.2f}")
        print(f"n{n}_smp_delay_analog_ps = {result['smp_delay_analog'] * 1e12:.2f}")
        print(f"n{n}_decision_lag_ps = {result['decision_lag'] * 1e12:.2f}")
        print(f"n{n}_decision_lag_low_ps = {result['decision_lag_bracket'][0] * 1e12:.2f}")
        print(f"n{n}_decision_lag_high_ps = {result['decision_lag_bracket'][1] * 1e12:.2f}")
        if not curve.locks:
            continue
        betas += curve.betas
        unstable += [abs(slope) for slope in curve.unstable_slopes]
        smp_errors += [error for error, _ in result["errors"]]
        boundaries |= {boundary % 3 for _, boundary in result["errors"]}
        halves += list(result["halves"])
        for index, (zero, slope) in enumerate(curve.stable):
            error, boundary = result["errors"][index]
            print(f"n{n}_zero{index}_ps = {zero * 1e12:.2f}")
            print(f"n{n}_zero{index}_beta = {-slope:.3f}")
            print(f"n{n}_zero{index}_boundary = {boundary}")
            print(f"n{n}_zero{index}_smp_error_ps = {error * 1e12:.2f}")
    # the row's figure is the lesser side over N = 14, 16 and 18, so it is printed only from all three
    whole = set(DIVIDES) <= set(divides)
    suffix = "" if whole else "_" + "_".join(f"n{n}" for n in divides)
    print(f"range_low{suffix}_pct = {min(lows):.3f}")
    print(f"range_high{suffix}_pct = {min(highs):.3f}")
    print(f"range{suffix}_pct = {min(min(lows), min(highs)):.3f}")
    print(f"locks_all = {int(all(results[n]['curve'].locks for n in divides))}")
    print(f"inj_shift_pct = {max(shifts):.3f}")
    print(f"period_step_pct = {100 * max(steps):.3f}")
    print(f"vbn_ripple_mv = {1e3 * max(ripples):.2f}")
    print(f"pulse_ratio_min = {min(ratios):.3f}")
    print(f"pulse_ratio_max = {max(ratios):.3f}")
    lag = max((results[n]["decision_lag"] for n in divides), key=abs)
    print(f"decision_lag_ps = {lag * 1e12:.2f}")

    # figures at the stable zero exist only for the N that lock
    if not betas:
        return
    print(f"beta_min = {min(betas):.3f}")
    print(f"beta_max = {max(betas):.3f}")
    print(f"unstable_slope_min = {min(unstable):.3f}")
    print(f"smp_error_ps = {max(abs(error) for error in smp_errors) * 1e12:.2f}")
    print(f"target_boundary = {boundaries.pop() if len(boundaries) == 1 else -1}")
    trims = {}
    for code in range(4):
        shift = (code - SMP_DELAY_CODE) * SMP_DELAY_STEP
        trims[code] = max(abs(error + shift) for error in smp_errors)
    best = min(trims, key=trims.get)
    print(f"sd_best = {best}")
    print(f"smp_error_trimmed_ps = {trims[best] * 1e12:.2f}")
    print(f"half_period_min_pct = {100 * min(halves):.1f}")
    print(f"half_period_max_pct = {100 * max(halves):.1f}")


if __name__ == "__main__":
    main()
