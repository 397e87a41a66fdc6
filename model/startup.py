#!/usr/bin/env python3
"""Start-up of the analog top from a 0 V supply ramp: bias, ring frequency and divider count."""
import argparse
import os
import resource
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import measure  # noqa: E402
import naplock_bench as bench  # noqa: E402

RAMP = 20e-9
STOP = 70e-9
BIAS_NETS = ("VBN", "VBI", "VBN3", "VBP3", "VBD")
BIAS_TOLERANCE = 0.01
FREQUENCY_TOLERANCE = 1e-3
FINAL_WINDOW = 5e-9
BLOCK_CYCLES = 16
GOOD_PERIODS = 3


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

def ramp_deck(setup, band, code, n, ramp, stop):
    # At 2 ps the step collapsed near the end of the record at tt (trouble at REF), and
    # the repeat at 1 ps cost more than running at 1 ps from the start.
    probes = " ".join(f"v(xtop.{net})" for net in BIAS_NETS)
    return f"""naplock start-up from a supply ramp, band {band} code {code} N {n}
{bench.includes(setup)}
Vdd VDD 0 PWL(0 0 {ramp:.4e} {{vdd}})
Vddl VDDL VDD 0

* REF held low, injection off
Vsrc SRC 0 0
Xr1 0 VDDL SRC REFB INVx1_ASAP7_75t_R
Xr2 0 VDDL REFB REF INVx2_ASAP7_75t_R
{bench.static_controls(band, code, n, 0)}
Xtop VDD 0 {bench.TOP_PINS} naplock
Cload_p CKP 0 20f
Cload_n CKN 0 20f
{bench.logic_input_loads()}
{bench.OPTIONS}
.option klu
.control
tran 1p {stop:.4e} 0 {bench.FINE_STEP}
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


def startup_time(setup, band, code, n, ramp=RAMP, stop=STOP, name=None):
    """Settle times from a 0 V supply ramp at one band, code and N, in seconds from the ramp's start.

    Returns bias_settle (every bias output within 1% of its operating point
    at full supply), ring_settle (blocks of 16 cycles within 0.1% of the
    final frequency), count_settle (DIV = ring / n exactly from there on),
    count_right, f_final, the duty-cycle settling of the divider's clock
    (dck) and of CKP (within one point of final), and the CPU time of the run.
    """
    cpu = child_cpu()
    name = name or f"startup_b{band}_c{code}_n{n}"
    bench.run_ngspice(setup, name + "_op", bias_deck(setup))
    bench.run_ngspice(setup, name, ramp_deck(setup, band, code, n, ramp, stop))
    finals = read_op(os.path.join(setup.folder, "bias_op.txt"), BIAS_NETS)
    time, bias = measure.read_wrdata(os.path.join(setup.folder, "bias.txt"), BIAS_NETS)
    bias_time, slowest = bias_settle(time, bias, finals)

    time, wave = measure.read_wrdata(os.path.join(setup.folder, "ring.txt"), ["ring", "div", "dck", "ckp"])
    ring_edges = measure.crossings(time, wave["ring"], 0.0, "rise")
    div_edges = measure.crossings(time, wave["div"], setup.vdd / 2, "rise")
    f_final, ring_settle = frequency_settle(ring_edges)
    count_time, right, counts = count_settle(ring_edges, div_edges, n)
    dck_duty, dck_settle = duty_settle(time, wave["dck"], setup.vdd / 2)
    ckp_duty, ckp_settle = duty_settle(time, wave["ckp"], setup.vdd / 2)
    return {"bias_settle": bias_time, "bias_slowest": slowest, "ring_settle": ring_settle,
            "count_settle": count_time, "count_right": right, "f_final": f_final,
            "dck_settle": dck_settle, "dck_duty": dck_duty, "ckp_settle": ckp_settle, "ckp_duty": ckp_duty,
            "counts": counts, "bias_op": finals, "cpu": child_cpu() - cpu}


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
        figures = startup_time(setup, args.band, args.code, args.n, args.ramp, args.stop)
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
    print(f"startup_cpu_s = {figures['cpu']:.1f}")
    if not figures["count_right"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
