#!/usr/bin/env python3
"""Start-up of the analog top from a 0 V supply ramp: bias, ring frequency and divider count."""
import argparse
import os
import re
import resource
import sys

import numpy as np

from benches import measure
from benches import spice as bench

RAMP = 20e-9
# The latest settling recorded was 51 ns (VBP3 at ss_cold), and the ring's check needs 5 ns of
# settled record after it, so the run ends four REF cycles after that. A run that has not
# settled by then fails.
STOP = 60e-9
MAX_STEP = "3p"
BIAS_NETS = ("VBN", "VBI", "VBN3", "VBP3", "VBD")
BIAS_TOLERANCE = 0.01
FREQUENCY_TOLERANCE = 1e-3
FINAL_WINDOW = 5e-9
BLOCK_CYCLES = 16
GOOD_PERIODS = 3
COUNT_WINDOW = 20e-9


class StartupError(measure.MeasurementError):
    pass


# settling figures

def settle_time(t, v, final, tolerance):
    """First time after which v stays within tolerance (relative) of final.

    Returns the crossing time of the last excursion, interpolated to the
    sample where the signal re-enters the band; 0 when it never leaves it.
    The last sample must be inside, otherwise the signal has not settled.
    """
    t, v = measure._waveform(t, v)
    if not np.isfinite(final) or final == 0:
        raise StartupError(f"final value {final!r} can't set a relative band")
    if not tolerance > 0:
        raise StartupError("tolerance must be positive")
    outside = np.abs(v - final) > tolerance * abs(final)
    if outside[-1]:
        raise StartupError(f"still {100 * (v[-1] / final - 1):+.3f}% off its final value at the end")
    if not np.any(outside):
        return 0.0
    return float(t[np.flatnonzero(outside)[-1] + 1])


def bias_settle(t, waves, finals, tolerance=BIAS_TOLERANCE):
    """Latest settle time over the bias outputs, and the output that sets it."""
    missing = set(waves) - set(finals)
    if missing:
        raise StartupError(f"no final value for {sorted(missing)}")
    times = {net: settle_time(t, wave, finals[net], tolerance) for net, wave in waves.items()}
    slowest = max(times, key=times.get)
    return times[slowest], slowest


def duty_per_cycle(t, v, level):
    """Rising crossings and the duty cycle of each whole cycle between them.

    A cycle with no falling crossing, or with more than one, gets NaN.
    """
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    if len(rises) < 2:
        raise StartupError(f"{len(rises)} rising edges, at least 2 needed for a duty cycle")
    first = np.searchsorted(falls, rises[:-1], side="right")
    last = np.searchsorted(falls, rises[1:], side="left")
    single = last - first == 1
    duty = np.full(len(rises) - 1, np.nan)
    index = first[single]
    duty[single] = (falls[index] - rises[:-1][single]) / (rises[1:][single] - rises[:-1][single])
    return rises, duty


def duty_settle(t, v, level, tolerance=0.01, tail=10):
    """Final duty cycle (mean of the last `tail` cycles) and the time after which every cycle is within tolerance."""
    rises, duty = duty_per_cycle(t, v, level)
    if len(duty) < 2 * tail or np.any(np.isnan(duty[-tail:])):
        raise StartupError(f"fewer than {tail} clean cycles at the end of the record")
    final = float(np.mean(duty[-tail:]))
    outside = np.flatnonzero(~(np.abs(duty - final) <= tolerance))
    if len(outside) and outside[-1] >= len(duty) - tail:
        raise StartupError(f"duty cycle is {100 * duty[outside[-1]]:.1f}% inside the last {tail} cycles")
    return final, float(rises[outside[-1] + 1]) if len(outside) else float(rises[0])


def block_frequencies(edges, cycles):
    """Mean frequency over consecutive blocks of whole cycles, with each block's end time."""
    edges = measure._edges(edges, "ring edges", minimum=cycles + 1)
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise StartupError("a block needs at least one cycle")
    ends = np.arange(cycles, len(edges), cycles)
    starts = ends - cycles
    return edges[ends], cycles / (edges[ends] - edges[starts])


def frequency_settle(edges, cycles=BLOCK_CYCLES, window=FINAL_WINDOW, tolerance=FREQUENCY_TOLERANCE):
    """Final frequency (mean over the last window) and the time after which every block is within tolerance.

    The settle time is the end of the last block outside the band, so it
    errs late by up to one block. A block outside the band inside the final
    window, or the two halves of that window differing by more than a
    quarter of the tolerance, means the ring has not settled within the
    record.
    """
    edges = measure._edges(edges, "ring edges", minimum=cycles + 1)
    last = edges[-1]
    tail = edges[edges >= last - window]
    if len(tail) < 2 * cycles:
        raise StartupError(f"{len(tail)} ring edges in the final window, at least {2 * cycles} needed")
    final = (len(tail) - 1) / (tail[-1] - tail[0])
    middle = len(tail) // 2
    first = middle / (tail[middle] - tail[0])
    second = (len(tail) - 1 - middle) / (tail[-1] - tail[middle])
    if abs(second / first - 1) > tolerance / 4:
        raise StartupError(f"ring frequency still drifts by {100 * (second / first - 1):+.3f}% "
                           f"over the final window")
    ends, frequencies = block_frequencies(edges, cycles)
    outside = np.abs(frequencies / final - 1) > tolerance
    if not np.any(outside):
        return final, float(edges[0])
    index = np.flatnonzero(outside)[-1]
    if ends[index] >= last - window:
        raise StartupError(f"ring frequency is {100 * (frequencies[index] / final - 1):+.3f}% off "
                           f"inside the final window")
    return final, float(ends[index])


def counts_per_division(ring_edges, div_edges):
    """Ring cycles in each DIV period, one count per pair of successive DIV edges."""
    ring = measure._edges(ring_edges, "ring edges", minimum=0)
    div = measure._edges(div_edges, "DIV edges", minimum=2)
    return np.diff(np.searchsorted(ring, div, side="left"))


def count_settle(ring_edges, div_edges, n, good=GOOD_PERIODS):
    """Time of the DIV edge from which every period holds exactly n ring cycles, and whether it does.

    The count is right when the last `good` periods or more all hold n
    cycles; the time is then the DIV edge that opens the first of the
    unbroken run of right periods. Otherwise the time is None.
    """
    if n < 1:
        raise StartupError("n must be at least 1")
    div = measure._edges(div_edges, "DIV edges", minimum=2)
    counts = counts_per_division(ring_edges, div)
    wrong = np.flatnonzero(counts != n)
    first_right = 0 if len(wrong) == 0 else int(wrong[-1]) + 1
    if len(counts) - first_right < good:
        return None, False, counts
    return float(div[first_right]), True, counts


# deck and run

DRIVER = re.compile(r"^Xb_(\w+) 0 VDDL (0|VDDL) (\S+) BUFx2_ASAP7_75t_R$")


def tied(controls):
    """The static control drivers as resistors to the level each one holds.

    A kit buffer with a fixed input only holds its output at a rail once the
    supply is up, and the 37 of them were a third of the deck's devices.
    """
    lines = []
    for line in controls.splitlines():
        match = DRIVER.match(line)
        if not match:
            raise StartupError(f"not a static control driver: {line!r}")
        pin, source, output = match.groups()
        lines.append(f"Rb_{pin} {output} {source} {{1k*rfac}}")
    return "\n".join(lines)


TAP_LOAD = re.compile(r"^(Npre_|Rpre_|Cw_pre_)\S*")
STARTUP_PINS = ("B0 B1 B2 B3 B4 R0 R1 R2 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 "
                "L0 L1 L2 L3 L4 L5 NS0 NS1 NS2 NS3 NS4 CKP CKN DIV")


def tap_load(netlist):
    """The detector's preamplifiers, as the bbpd subcircuit in `netlist` has them.

    They are all that the taps see of the detector. The sense amplifiers
    behind them, the hold latches and the retiming play no part in start-up.
    """
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise StartupError(f"{netlist}: {error}") from None
    inside, lines = False, []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "bbpd"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and TAP_LOAD.match(line):
            lines.append(line.split("$")[0].rstrip())
    if not inside or not any(line.startswith("Npre_") for line in lines):
        raise StartupError(f"{netlist}: no bbpd preamplifiers found")
    return "\n".join(lines)


def startup_top(netlist):
    """The analog top without the reference path, the sense amplifiers and the logic's loads.

    Injection is off through a start-up, so the pulse gate's output stage is
    kept with its input held high: the ring's INJ node then sees the same
    drains as in the top. The node names match the top's, so the probes are
    the same.
    """
    return f"""* start-up top: bias, ring, DAC, the detector's preamplifiers, both output buffers, divider
.subckt naplock_startup VDD VSS {STARTUP_PINS}
Xbias VDD VSS VBN VBI VBN3 VBP3 VBD bias
Xring VDD VSS INJ VBI VBN VBN3 VBP3 IDAC B0 B1 B2 B3 B4 R0 R1 R2 P1 N1 P2 N2 P3 N3 ring
Xdac VDD VSS VBD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ L0 L1 L2 L3 L4 L5 IDAC dac

* pulse gate's output stage, held off
Rpulse_off pulse_bar VDD {{1k*rfac}}
Ninj_n INJ pulse_bar VSS VSS nmos_slvt l=20n nfin=24
Ninj_p INJ pulse_bar VDD VDD pmos_slvt l=20n nfin=24

* taps' load
{tap_load(netlist)}

Xout VDD VSS P3 N3 CKP CKN outbuf
Xdbuf VDD VSS P3 N3 DCK DCKB outbuf
Xdiv VDD VSS DCK NS0 NS1 NS2 NS3 NS4 DIV divider
Cdckb DCKB VSS {{2f*cfac}}

Cw_vbn VBN VSS {{cwire}}
Cw_vbi VBI VSS {{cwire}}
Cw_vbn3 VBN3 VSS {{cwire}}
Cw_vbp3 VBP3 VSS {{cwire}}
Cw_vbd VBD VSS {{cwire}}
Cw_idac IDAC VSS {{cwire}}
Cw_inj INJ VSS {{cwire}}
Cw_p1 P1 VSS {{cwire}}
Cw_n1 N1 VSS {{cwire}}
Cw_p2 P2 VSS {{cwire}}
Cw_n2 N2 VSS {{cwire}}
Cw_p3 P3 VSS {{cwire}}
Cw_n3 N3 VSS {{cwire}}
Cw_dck DCK VSS {{cwire}}
Cw_dckb DCKB VSS {{cwire}}
.ends naplock_startup"""


def startup_controls(band, code, n, coarse=bench.RANGE):
    """Range, band, code and N tied to their levels; the reference path's pins are not in the start-up top."""
    kept = [line for line in bench.static_controls(band, code, n, 0, coarse).splitlines()
            if DRIVER.match(line) and DRIVER.match(line).group(3) in STARTUP_PINS.split()]
    return tied("\n".join(kept))


def ramp_deck(setup, band, code, n, ramp, stop, step=MAX_STEP, coarse=bench.RANGE):
    # A 3 ps step keeps 50 points an output cycle. Where it collapses, the run is
    # repeated at 2 ps, and run_ngspice takes that one down to 1 ps if it must.
    probes = " ".join(f"v(xtop.{net})" for net in BIAS_NETS)
    return f"""naplock start-up from a supply ramp, band {band} code {code} N {n}
{bench.includes(setup)}
{startup_top(setup.netlist)}
Vdd VDD 0 PWL(0 0 {ramp:.4e} {{vdd}})
Vddl VDDL VDD 0
{startup_controls(band, code, n, coarse)}
Xtop VDD 0 {STARTUP_PINS} naplock_startup
Cload_p CKP 0 20f
Cload_n CKN 0 20f
Xin_div 0 VDDL DIV DIV_in INVx1_ASAP7_75t_R
{bench.OPTIONS}
.option klu
.control
tran 1p {stop:.4e} 0 {step}
wrdata bias.txt {probes}
wrdata ring.txt v(xtop.P3)-v(xtop.N3) v(DIV) v(xtop.DCK) v(CKP)
.endc
.end
"""


def bias_deck(setup):
    """The bias alone at full supply. Its outputs carry only gates and Rp, so the rest of the top changes nothing."""
    return f"""naplock bias operating point at full supply
.include {setup.header}
.include {setup.netlist}
VDD VDD 0 {{vdd}}
Xbias VDD 0 VBN VBI VBN3 VBP3 VBD bias
{bench.OPTIONS}
.control
op
wrdata bias_op.txt {" ".join(f"v({net})" for net in BIAS_NETS)}
.endc
.end
"""


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_op(path, names):
    """The operating-point values that wrdata writes for scalars: one row of index and value pairs."""
    try:
        with open(path) as handle:
            fields = handle.read().split()
        values = [float(field) for field in fields]
    except (OSError, ValueError) as error:
        raise StartupError(f"{path}: {error}") from None
    if len(values) != 2 * len(names):
        raise StartupError(f"{path}: {len(values)} numbers, expected {2 * len(names)}")
    return dict(zip(names, values[1::2]))


def ramp_run(setup, band, code, n, ramp=RAMP, stop=STOP, name=None, coarse=bench.RANGE):
    """The bias's operating point at full supply, then the ramp run; returns the record.

    The record holds the bias outputs' finals and waves, the ring's and DIV's
    rising edges, DCK and CKP, the run's stop time and its CPU time.
    """
    from benches import lock_bench

    # The lock bench's runner repeats a run with a stronger shunt where the operating point
    # fails (ss_hot), and at 2 ps where the step collapses.
    cpu = child_cpu()
    name = name or f"startup_b{band}_c{code}_n{n}"
    lock_bench.run(setup, name + "_op", bias_deck(setup))
    lock_bench.run(setup, name, ramp_deck(setup, band, code, n, ramp, stop, coarse=coarse), MAX_STEP)
    finals = read_op(os.path.join(setup.folder, "bias_op.txt"), BIAS_NETS)
    bias_time, bias = measure.read_wrdata(os.path.join(setup.folder, "bias.txt"), BIAS_NETS)
    time, wave = measure.read_wrdata(os.path.join(setup.folder, "ring.txt"), ["ring", "div", "dck", "ckp"])
    return {"finals": finals, "bias_time": bias_time, "bias": bias, "time": time, "dck": wave["dck"],
            "ckp": wave["ckp"], "ring_edges": measure.crossings(time, wave["ring"], 0.0, "rise"),
            "div_edges": measure.crossings(time, wave["div"], setup.vdd / 2, "rise"), "stop": stop,
            "vdd": setup.vdd, "cpu": child_cpu() - cpu}


def settle_figures(record, n):
    """Settle times from the ramp's start, from a ramp run's record.

    Returns bias_settle (every bias output within 1% of its operating point
    at full supply), ring_settle (blocks of 16 cycles within 0.1% of the
    final frequency), count_settle (DIV = ring / n exactly from there on),
    count_right, f_final, the duty-cycle settling of the divider's clock
    (dck) and of CKP (within one point of final), and the CPU time of the run.
    """
    bias_time, slowest = bias_settle(record["bias_time"], record["bias"], record["finals"])
    ring_edges, div_edges = record["ring_edges"], record["div_edges"]
    f_final, ring_settle = frequency_settle(ring_edges)
    count_time, right, counts = count_settle(ring_edges, div_edges, n)
    level = record["vdd"] / 2
    dck_duty, dck_settle = duty_settle(record["time"], record["dck"], level)
    ckp_duty, ckp_settle = duty_settle(record["time"], record["ckp"], level)
    return {"bias_settle": bias_time, "bias_slowest": slowest, "ring_settle": ring_settle,
            "count_settle": count_time, "count_right": right, "f_final": f_final,
            "dck_settle": dck_settle, "dck_duty": dck_duty, "ckp_settle": ckp_settle, "ckp_duty": ckp_duty,
            "counts": counts, "bias_op": record["finals"], "cpu": record["cpu"]}


def final_count(record, n, window=COUNT_WINDOW):
    """Ring cycles per DIV period over the last `window` of a ramp run, as the divider check counts them.

    Returns the mean ratio, whether every period holds exactly n cycles, and
    the counts.
    """
    from benches import divider_check

    return divider_check.division_ratio(record["ring_edges"], record["div_edges"], n, record["stop"] - window)


def startup_time(setup, band, code, n, ramp=RAMP, stop=STOP, name=None):
    """Settle times from a 0 V supply ramp at one band, code and N (see settle_figures)."""
    return settle_figures(ramp_run(setup, band, code, n, ramp, stop, name), n)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="run folder")
    parser.add_argument("--band", type=int, default=13)
    parser.add_argument("--code", type=int, default=512)
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--ramp", type=float, default=RAMP)
    parser.add_argument("--stop", type=float, default=STOP)
    args = parser.parse_args()
    setup = bench.setup_standalone(args.corner, args.run)
    try:
        record = ramp_run(setup, args.band, args.code, args.n, args.ramp, args.stop)
        ratio, right, _ = final_count(record, args.n)
        figures = settle_figures(record, args.n)
    except (bench.SimulationError, measure.MeasurementError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"bias_settle_ns = {1e9 * figures['bias_settle']:.2f}")
    print(f"bias_slowest = {figures['bias_slowest']}")
    print(f"ring_settle_ns = {1e9 * figures['ring_settle']:.2f}")
    count = figures["count_settle"]
    print(f"count_settle_ns = {1e9 * count:.2f}" if count is not None else "count_settle_ns = nan")
    print(f"count_right = {int(figures['count_right'])}")
    print(f"dck_settle_ns = {1e9 * figures['dck_settle']:.2f}")
    print(f"dck_duty_pct = {100 * figures['dck_duty']:.2f}")
    print(f"ckp_settle_ns = {1e9 * figures['ckp_settle']:.2f}")
    print(f"ckp_duty_pct = {100 * figures['ckp_duty']:.2f}")
    print(f"f_final_ghz = {1e-9 * figures['f_final']:.4f}")
    print(f"counts = {' '.join(str(int(c)) for c in figures['counts'])}")
    print(f"final_ratio = {ratio:.4f}")
    print(f"final_count_pass = {int(right)}")
    print(f"startup_cpu_s = {figures['cpu']:.1f}")
    if not figures["count_right"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
