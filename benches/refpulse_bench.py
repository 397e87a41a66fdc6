"""refpulse and bbpd: SD sweep, dropped pulse and seeded detector offset, run standalone.

python3 -m benches.refpulse_bench sweep --corner tt --run build/refpulse/sweep_tt [--errors -4.8 -5.3]
python3 -m benches.refpulse_bench drop --corner tt --run build/refpulse/drop_tt
python3 -m benches.refpulse_bench offset --corner tt --seeds 1 8 --lock-log build/lock_tt.log --run build/bbpd/offset_tt
python3 -m benches.refpulse_bench path --corner tt --seeds 1 8 --run build/refpulse/path_tt
"""
import argparse
import math
import os
import random
import re
import statistics
import sys

from benches import spice

SD_BITS = 6
SD_CODES = 1 << SD_BITS
SD_MID = SD_CODES // 2
SIGMA_ONE_FIN = 0.015

# detector offset run: one decision every 0.5 ns, levels in mV
OFFSET_PERIOD = 500e-12
OFFSET_FIRST = 1.0e-9
# The tap-1 amplifier decides near 0.27 V at ss_hot, where its preamplifier's gain is about 0.3,
# so the span reaches well past the 36 mV that sufficed at the ring's resting common mode.
OFFSET_SPAN_MV = 80.0
OFFSET_STEP_MV = 4.0


def seeded_netlist(text, seed, sigma_one_fin=SIGMA_ONE_FIN):
    """Every transistor with delvtrand drawn at sigma_one_fin / sqrt(nfin), in netlist order."""
    rng = random.Random(seed)
    lines = []
    devices = 0
    for line in text.splitlines():
        match = re.match(r"^(N\S+\s[^$]*?\bnfin=(\d+))(.*)$", line)
        if match:
            devices += 1
            shift = rng.gauss(0.0, sigma_one_fin / math.sqrt(int(match.group(2))))
            line = f"{match.group(1)} delvtrand={shift:.6f}{match.group(3)}"
        lines.append(line)
    if devices == 0:
        raise ValueError("no transistor with nfin in the netlist")
    return "\n".join(lines) + "\n"


def trip_point(levels, decisions):
    """Input halfway between the last 0 and the first 1 of a rising sweep."""
    if len(levels) != len(decisions) or len(levels) < 2:
        raise ValueError("levels and decisions must pair up, two at least")
    if any(b - a <= 0 for a, b in zip(levels, levels[1:])):
        raise ValueError("levels must rise")
    if set(decisions) - {0, 1}:
        raise ValueError("decisions must be 0 or 1")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise ValueError("sweep does not span the trip point")
    flips = [k for k in range(1, len(decisions)) if decisions[k] != decisions[k - 1]]
    if len(flips) != 1:
        raise ValueError(f"{len(flips)} flips in one sweep")
    k = flips[0]
    return (levels[k - 1] + levels[k]) / 2


def three_sigma(values):
    if len(values) < 2:
        raise ValueError("sigma needs two values at least")
    return 3 * statistics.stdev(values)


def sd_summary(delays):
    """Steps and span of SMP's delay over every SD code."""
    if len(delays) != SD_CODES:
        raise ValueError(f"expected {SD_CODES} delays, got {len(delays)}")
    if not all(math.isfinite(d) for d in delays):
        raise ValueError("delays must be finite")
    steps = [b - a for a, b in zip(delays, delays[1:])]
    return {"largest_step": max(steps), "smallest_step": min(steps),
            "mean_step": (delays[-1] - delays[0]) / (SD_CODES - 1),
            "below_mid": delays[SD_MID] - delays[0], "above_mid": delays[-1] - delays[SD_MID],
            "monotonic": all(step > 0 for step in steps)}


def code_at(delays, target):
    """Fractional code at which the delay reaches target."""
    for k in range(len(delays) - 1):
        low, high = delays[k], delays[k + 1]
        if high <= low:
            raise ValueError("delays must rise with the code")
        if low <= target <= high:
            return k + (target - low) / (high - low)
    raise ValueError("target outside the trim's range")


def room_around(delays, error):
    """SD code that takes out SMP's error at the mid code, and the trim left either side of it.

    A positive error is SMP late against its boundary, so SD has to bring it
    earlier by that much. Returns (code, room earlier, room later) in ps.
    """
    if not math.isfinite(error):
        raise ValueError("the error must be finite")
    sd_summary(delays)
    target = delays[SD_MID] - error
    return code_at(delays, target), target - delays[0], delays[-1] - target


def parse_sweep(log):
    if not re.search(r"^sweep_ok = 1\s*$", log, re.M):
        raise ValueError("sweep run failed or incomplete")
    rows = re.findall(r"^sd (\d+) smp_from_ref_ps (\S+) smp_from_centre_ps (\S+) pulse_ps (\S+)", log, re.M)
    if [int(row[0]) for row in rows] != list(range(SD_CODES)):
        raise ValueError("sweep log lacks codes")
    return [float(row[1]) for row in rows], [float(row[2]) for row in rows]


def parse_drop(log):
    if not re.search(r"^drop_ok = 1\s*$", log, re.M):
        raise ValueError("drop run failed or incomplete")
    figures = {}
    for name in ("enable_after_ckr_ps", "smp_shift_dropped_ps", "smp_shift_next_ps",
                 "ckr_shift_dropped_ps", "ckr_shift_next_ps", "dropped_only_edge3"):
        match = re.search(rf"^{name} = (\S+)", log, re.M)
        if not match:
            raise ValueError(f"drop log lacks {name}")
        figures[name] = float(match.group(1))
    return figures


# Each code gets one REF cycle, and the trim node has settled well inside 0.3 ns.
SWEEP_TREF = 0.625e-9
SWEEP_TFIRST = 1e-9
INJ_LOAD = """* INJ load: the ring's injection switches, lowest band, no DAC current
Xbias VDD 0 VBN VBI VBN3 VBP3 VBD bias
Xring VDD 0 INJ VBI VBN VBN3 VBP3 IDAC 0 0 0 0 0 P1 N1 P2 N2 P3 N3 ring
"""
# The sweep replaces the ring on INJ by its switch gates' capacitance, which runs several times
# faster. SMP has its own path from ref_bar, so the ring's load reaches it only through ref_bar.
INJ_GATES = "* INJ load: the ring's switch gates as a capacitor\nCinj INJ 0 10f\n"


# A code changes 0.3 of a REF period after the edge whose SMP took the code before. The top bits'
# drivers load their kit buffers with up to 64 fins, and a change in REF's low half had not
# settled by the next edge at ss_hot, which showed as a short step into code 32 and a long one out.
SD_CHANGE = 0.3


def sd_sweep_sources(codes=SD_CODES, tref=SWEEP_TREF, tfirst=SWEEP_TFIRST):
    """SD bit sources that give code k - 1 to REF edge k, changed SD_CHANGE of a period after edge k - 1."""
    lines = []
    for bit in range(SD_BITS):
        points = ["0 0"]
        for code in range(1, codes):
            change = tfirst + code * tref + SD_CHANGE * tref
            before, after = ((code - 1) >> bit) & 1, (code >> bit) & 1
            points.append(f"{change:.5e} {{vdd*{before}}} {change + 20e-12:.5e} {{vdd*{after}}}")
        lines.append(f"Vsd{bit} sd{bit}_source 0 pwl(" + "\n+ ".join(points) + ")")
    return lines


def testbench(setup, sweep, codes=SD_CODES, ring=True):
    with open(os.path.join(spice.ROOT, "benches", "refpulse_tb.sp")) as handle:
        deck = handle.read()
    blocks = ".include ../circuits/refpulse.sp\n.include ../circuits/ring.sp\n.include ../circuits/bias.sp\n"
    if ".include ../build/corners/tt.inc\n" not in deck or blocks not in deck:
        raise ValueError("refpulse_tb.sp no longer has the includes this bench replaces")
    deck = deck.replace(".include ../build/corners/tt.inc\n",
                        f".include {setup.header}\n.include {spice.KIT_CELLS}\n")
    deck = deck.replace(blocks, f".include {setup.netlist}\n")
    if not ring:
        if INJ_LOAD not in deck:
            raise ValueError("refpulse_tb.sp no longer has the ring load this bench replaces")
        deck = deck.replace(INJ_LOAD, INJ_GATES)
    if sweep:
        default = ".param pw=3 sd=32 sweep=0 codes=64 tref=2.5n"
        if default not in deck:
            raise ValueError("refpulse_tb.sp no longer has the parameter line this bench replaces")
        deck = deck.replace(default, f".param pw=3 sd=0 sweep=1 codes={codes} tref={SWEEP_TREF * 1e9:g}n")
        for bit, source in enumerate(sd_sweep_sources(codes)):
            static = f"Vsd{bit} sd{bit}_source 0 {{vdd*(floor(sd/{1 << bit}) - 2*floor(sd/{2 << bit}))}}\n"
            if static not in deck:
                raise ValueError(f"refpulse_tb.sp no longer has the SD{bit} source this bench replaces")
            deck = deck.replace(static, source + "\n")
    return deck


def offset_deck(setup, netlist, levels, commons):
    points = [f"0 {levels[0] * 1e-3:.5f}"]
    for k in range(1, len(levels)):
        time = OFFSET_FIRST + (k - 0.5) * OFFSET_PERIOD
        points += [f"{time:.5e} {levels[k - 1] * 1e-3:.5f}", f"{time + 10e-12:.5e} {levels[k] * 1e-3:.5f}"]
    stop = OFFSET_FIRST + len(levels) * OFFSET_PERIOD
    lines = ["bbpd offset run",
             f"* mismatch: delvtrand on every bbpd device, sigma {SIGMA_ONE_FIN * 1e3:g} mV for one fin over sqrt(fins)",
             f".include {setup.header}", f".include {spice.KIT_CELLS}",
             f".include {netlist}", ".options abstol=1e-10",
             "Vsupply VDD 0 pwl(0 0 200p {vdd})",
             f"Vclock clock_source 0 pulse(0 {{vdd}} {OFFSET_FIRST} 15p 15p {OFFSET_PERIOD / 2 - 15e-12} {OFFSET_PERIOD})",
             "Xclock_inv 0 VDD clock_source clock_bar INVx2_ASAP7_75t_R",
             "Xsmp_inv 0 VDD clock_bar SMP INVx5_ASAP7_75t_R",
             "Xckr_inv 0 VDD clock_bar CKR INVx2_ASAP7_75t_R",
             "Csmp SMP 0 1f",
             "Vdiff diff 0 pwl(" + " ".join(points) + ")"]
    for tap, common in enumerate(commons, start=1):
        lines += [f"Bp{tap} tap_p{tap} 0 V={common:.4f} + v(diff)/2", f"Bn{tap} tap_n{tap} 0 V={common:.4f} - v(diff)/2",
                  f"Rp{tap} tap_p{tap} P{tap} 1k", f"Rn{tap} tap_n{tap} N{tap} 1k",
                  f"Cw_p{tap} P{tap} 0 {{cwire}}", f"Cw_n{tap} N{tap} 0 {{cwire}}"]
    lines += ["Xdut VDD 0 SMP CKR P1 N1 P2 N2 P3 N3 S0 S1 S2 bbpd"]
    lines += [f"Xload{k} 0 VDD S{k} load{k} INVx1_ASAP7_75t_R" for k in range(3)]
    lines += [f".tran 1p {stop:.5e}", ".control", "set num_threads=1", "run"]
    lines += [f"let d{k} = v(xdut.hold{k}) - v(xdut.hold_bar{k})" for k in range(3)]
    lines += ["linearize d0 d1 d2", "wrdata decisions.txt d0 d1 d2", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decisions_from(path, count, vdd):
    """Each latch's decision 30 ps before the next SMP edge, one list a tap."""
    import numpy as np
    data = np.loadtxt(path)
    times = [OFFSET_FIRST + (k + 1) * OFFSET_PERIOD - 30e-12 for k in range(count)]
    taps = []
    for column in (1, 3, 5):
        values = np.interp(times, data[:, 0], data[:, column])
        if np.any(np.abs(values) < vdd / 2):
            raise ValueError("a hold latch is within half the supply of balance")
        taps.append([int(value > 0) for value in values])
    return taps


def decision_levels(log):
    """Each tap's common mode (V) and slope (mV/ps) where its amplifier decides, from a lock bench log."""
    levels = []
    for tap in (1, 2, 3):
        common = re.search(rf"^tap{tap}_decision_cm_v = (\S+)\s*$", log, re.M)
        slope = re.search(rf"^tap{tap}_decision_slope_mv_ps = (\S+)\s*$", log, re.M)
        if not common or not slope:
            raise ValueError(f"the lock bench log lacks tap {tap}'s decision level")
        common, slope = float(common.group(1)), float(slope.group(1))
        if not (0 < common < 1.0 and math.isfinite(slope) and slope > 0):
            raise ValueError(f"tap {tap}: decision level {common} V at {slope} mV/ps is out of range")
        levels.append((common, slope))
    return levels


def offset_figures(offsets, slopes):
    """3 sigma of each tap's offset in mV and ps, and the worst tap in ps.

    ``offsets`` holds one list of offsets (mV) a tap over the seeds, and
    ``slopes`` each tap's slope (mV/ps) where it decides.
    """
    if len(offsets) != len(slopes) or not offsets:
        raise ValueError("one slope for each tap's offsets")
    if any(not math.isfinite(slope) or slope <= 0 for slope in slopes):
        raise ValueError("slopes must be positive")
    millivolts = [three_sigma(values) for values in offsets]
    picoseconds = [mv / slope for mv, slope in zip(millivolts, slopes)]
    return millivolts, picoseconds, max(picoseconds)


def run_offset(setup, seeds, levels):
    count = int(round(2 * OFFSET_SPAN_MV / OFFSET_STEP_MV)) + 1
    span = [-OFFSET_SPAN_MV + k * OFFSET_STEP_MV for k in range(count)]
    commons = [common for common, _ in levels]
    with open(os.path.join(spice.ROOT, "circuits", "bbpd.sp")) as handle:
        text = handle.read()
    offsets = [[], [], []]
    for seed in seeds:
        name = f"seed{seed}"
        folder = os.path.join(setup.folder, name)
        os.makedirs(folder, exist_ok=True)
        netlist = os.path.join(folder, "bbpd_seeded.sp")
        with open(netlist, "w") as handle:
            handle.write(seeded_netlist(text, seed))
        seed_setup = spice.Setup(setup.corner, setup.vdd, folder, setup.header, setup.netlist)
        spice.run_ngspice(seed_setup, "offset", offset_deck(setup, netlist, span, commons))
        for tap, seen in enumerate(decisions_from(os.path.join(folder, "decisions.txt"), count, setup.vdd)):
            offset = trip_point(span, seen)
            offsets[tap].append(offset)
            print(f"seed{seed}_tap{tap}_offset_mv = {offset:+.1f}")
    millivolts, picoseconds, worst = offset_figures(offsets, [slope for _, slope in levels])
    for tap, ((common, slope), mv, ps) in enumerate(zip(levels, millivolts, picoseconds)):
        print(f"tap{tap}_common_mode_v = {common:.3f}")
        print(f"tap{tap}_offset_3sigma_mv = {mv:.1f}")
        print(f"tap{tap}_offset_3sigma_ps = {ps:.2f}  (at {slope:.2f} mV/ps)")
    print(f"offset_3sigma_mv = {three_sigma(sum(offsets, [])):.1f}")
    print(f"offset_3sigma_ps = {worst:.2f}")


def run_path(setup, seeds):
    """INJ's centre to SMP over seeded refpulse netlists, on the design deck at SD's mid code."""
    with open(setup.netlist) as handle:
        cells = handle.read()
    start = cells.index(".subckt refpulse ")
    end = cells.index(".ends refpulse", start)
    delays = []
    for seed in seeds:
        folder = os.path.join(setup.folder, f"seed{seed}")
        os.makedirs(folder, exist_ok=True)
        netlist = os.path.join(folder, "cells_seeded.spice")
        with open(netlist, "w") as handle:
            handle.write(f"* mismatch: delvtrand on every refpulse device, sigma {SIGMA_ONE_FIN * 1e3:g} mV for one fin "
                         f"over sqrt(fins), seed {seed}\n")
            handle.write(cells[:start] + seeded_netlist(cells[start:end], seed) + cells[end:])
        seed_setup = spice.Setup(setup.corner, setup.vdd, folder, setup.header, netlist)
        delay = parse_path(spice.run_ngspice(seed_setup, "path", testbench(seed_setup, False, ring=False)))
        delays.append(delay)
        print(f"seed{seed}_smp_from_centre_ps = {delay:+.2f}")
    print(f"path_3sigma_ps = {three_sigma(delays):.2f}")


def parse_path(log):
    """SMP against INJ's centre on REF edge 2 of a drop run."""
    parse_drop(log)
    match = re.search(r"^edge 2 pulse_ps \S+ smp_from_centre_ps (\S+)", log, re.M)
    if not match:
        raise ValueError("drop log lacks edge 2's pulse")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise ValueError("SMP against INJ's centre is not finite")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=("sweep", "drop", "offset", "path"))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True)
    parser.add_argument("--at", default=None, help="passive factors, e.g. rfac=1.2,cfac=1.2")
    parser.add_argument("--seeds", type=int, nargs=2, default=(1, 8), metavar=("FIRST", "LAST"))
    parser.add_argument("--ring", action="store_true", help="sweep with the ring on INJ instead of its gates")
    parser.add_argument("--lock-log", default=None, help="lock bench log with the taps' decision levels (offset)")
    parser.add_argument("--errors", type=float, nargs="*", default=(), metavar="PS",
                        help="SMP's error against its boundary at the mid code (late positive), from the lock bench")
    args = parser.parse_args(argv)
    setup = spice.setup_standalone(args.corner, os.path.abspath(args.run), at=passives(args.at))
    print(f"corner = {args.corner}{'' if not args.at else '@' + args.at}")
    seeds = range(args.seeds[0], args.seeds[1] + 1)

    if args.mode == "offset":
        if not args.lock_log:
            parser.error("offset needs --lock-log")
        with open(args.lock_log) as handle:
            levels = decision_levels(handle.read())
        run_offset(setup, seeds, levels)
        return 0
    if args.mode == "path":
        run_path(setup, seeds)
        return 0

    sweep = args.mode == "sweep"
    log = spice.run_ngspice(setup, args.mode, testbench(setup, sweep, ring=args.ring or not sweep))
    if sweep:
        from_ref, from_centre = parse_sweep(log)
        for code, (delay, centre) in enumerate(zip(from_ref, from_centre)):
            print(f"sd{code}_smp_from_ref_ps = {delay:.2f}  (from INJ centre {centre:+.2f})")
        for name, value in sd_summary(from_ref).items():
            print(f"sd_{name} = {value}")
        for index, error in enumerate(args.errors):
            code, earlier, later = room_around(from_ref, error)
            print(f"error{index}_ps = {error:+.2f}  code {code:.1f}, room {earlier:.2f} earlier, {later:.2f} later")
    else:
        for name, value in parse_drop(log).items():
            print(f"{name} = {value}")
    return 0


def passives(text):
    """{name: value} from "rfac=1.2,cfac=1.2"; an unknown name or a bad value fails."""
    if not text:
        return {}
    found = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        if name not in ("rfac", "cfac") or not value:
            raise ValueError(f"can't read passive factor {item!r}")
        found[name] = float(value)
    return found


if __name__ == "__main__":
    sys.exit(main())
