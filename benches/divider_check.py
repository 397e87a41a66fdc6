#!/usr/bin/env python3
"""Divider count and CKP duty cycle with the ring itself driving both output buffers."""
import argparse
import os
import sys

import numpy as np

from benches import measure, startup
from benches import spice as bench

PERIODS = 4
WARMUP = 0.6e-9
PRESET_WARMUP = 1.5e-9


def duty_cycles(t, v, level):
    """High time over period of each whole cycle, from one rising crossing to the next."""
    _, duty = startup.duty_per_cycle(t, v, level)
    if np.any(np.isnan(duty)):
        raise startup.StartupError("a cycle has no single falling edge between its rising edges")
    return duty


def division_ratio(ring_edges, div_edges, n, start, skip=1):
    """Mean ring cycles per DIV period after start, and whether every one of them is exactly n.

    The first `skip` periods after start are left out: the divider comes out
    of an arbitrary state and may give one wrong period before it counts.
    """
    div = measure._edges(div_edges, "DIV edges", minimum=2)
    div = div[div >= start][skip:]
    if len(div) < 3:
        raise startup.StartupError(f"{len(div)} counted DIV edges after {start:.3e} s, at least 3 needed")
    counts = startup.counts_per_division(ring_edges, div)
    return float(np.mean(counts)), bool(np.all(counts == n)), counts


def count_deck(setup, band, code, n, stop, preset=None):
    # 1 ps from the start: the step collapsed at 2 ps in two of the first three runs at tt,
    # and the repeat at 1 ps cost more than the whole run at 1 ps.
    return f"""naplock divider count from the ring, band {band} code {code} N {n}
{bench.includes(setup)}
VDD VDD 0 {{vdd}}
VDDL VDDL 0 {{vdd}}

* REF held low, injection off
Vsrc SRC 0 0
Xr1 0 VDDL SRC REFB INVx1_ASAP7_75t_R
Xr2 0 VDDL REFB REF INVx2_ASAP7_75t_R
{bench.static_controls(band, code, n, 0)}
Xtop VDD 0 {bench.TOP_PINS} naplock
Cload_p CKP 0 20f
Cload_n CKN 0 20f
{bench.logic_input_loads()}
{bench.ring_kick()}
{initial_conditions(preset or {})}
{bench.OPTIONS}
.option klu
.control
tran 1p {stop:.4e} 0 {bench.FINE_STEP}{" uic" if preset else ""}
wrdata count.txt v(xtop.P3)-v(xtop.N3) v(DIV) v(CKP) v(xtop.P3) v(xtop.N3)
.endc
.end
"""


# nodes of the top that a preset start pins, from an operating point of the bias and one buffer
PRESET_NODES = {"VBN": "VBN", "VBI": "VBI", "VBN3": "VBN3", "VBP3": "VBP3", "VBD": "VBD",
                "xbias.pgate": "xbias.pgate", "xbias.kick": "xbias.kick",
                "xout.gatep": "xbuf.gatep", "xout.gaten": "xbuf.gaten",
                "xdbuf.gatep": "xbuf.gatep", "xdbuf.gaten": "xbuf.gaten"}


def preset_deck(setup):
    """The bias and one output buffer at full supply, for the preset start's initial conditions."""
    sources = sorted(set(PRESET_NODES.values()))
    return f"""naplock bias and buffer operating point
.include {setup.header}
.include {setup.netlist}
VDD VDD 0 {{vdd}}
Xbias VDD 0 VBN VBI VBN3 VBP3 VBD bias
Vin IN 0 {{vdd/2}}
Xbuf VDD 0 IN IN OUTP OUTN outbuf
{bench.OPTIONS}
.control
op
wrdata preset_op.txt {" ".join(f"v({node})" for node in sources)}
.endc
.end
""", sources


def initial_conditions(preset):
    return "\n".join(f".ic v(xtop.{node})={value:.6f}" for node, value in preset.items())


def ring_count_run(setup, name, band, code, n, stop):
    """The count deck from the top's operating point, or from preset nodes where that fails.

    The whole top's operating point failed at ss_hot for N = 14 and 15
    (source stepping too). The preset start skips it: the bias and the
    buffers' self-biased gates start at their own operating points, every
    other node at 0 V with the supply already up.
    """
    try:
        bench.run_ngspice(setup, name, count_deck(setup, band, code, n, stop))
        return False
    except bench.SimulationError:
        with open(os.path.join(setup.folder, name + ".log"), errors="replace") as handle:
            if "operating point could not be simulated" not in handle.read():
                raise
    print(f"divider_check: {name}: no operating point, starting from preset nodes", file=sys.stderr)
    deck, sources = preset_deck(setup)
    bench.run_ngspice(setup, name + "_preset", deck)
    values = startup.read_op(os.path.join(setup.folder, "preset_op.txt"), sources)
    preset = {node: values[source] for node, source in PRESET_NODES.items()}
    bench.run_ngspice(setup, name + "_uic", count_deck(setup, band, code, n, stop + PRESET_WARMUP, preset))
    return True


def divider_count(setup, band, code, n, frequency=None, periods=PERIODS, name=None):
    """Ring cycles per DIV period, counted over `periods` DIV periods after a short warm-up.

    The deck starts at full supply from the operating point with the ring's
    taps kicked, so the buffers' self-bias is already in place (or from
    preset nodes, see ring_count_run). `frequency`
    only sizes the run (n x REF by default). Returns the mean ratio, a pass
    flag (every period exactly n), the counts, CKP's duty cycle, P3's swing
    and common mode, the ring frequency and the CPU time.
    """
    cpu = startup.child_cpu()
    frequency = frequency or n * bench.F_REF
    stop = WARMUP + (periods + 2) * n / frequency
    name = name or f"count_b{band}_c{code}_n{n}"
    preset = ring_count_run(setup, name, band, code, n, stop)
    warmup = WARMUP + (PRESET_WARMUP if preset else 0.0)
    time, wave = measure.read_wrdata(os.path.join(setup.folder, "count.txt"),
                                     ["ring", "div", "ckp", "p3", "n3"])
    ring_edges = measure.crossings(time, wave["ring"], 0.0, "rise")
    div_edges = measure.crossings(time, wave["div"], setup.vdd / 2, "rise")
    ratio, right, counts = division_ratio(ring_edges, div_edges, n, warmup)

    counted = div_edges[div_edges >= warmup][1]
    window = time >= counted
    duty = duty_cycles(time[window], wave["ckp"][window], setup.vdd / 2)
    kept = ring_edges[ring_edges >= counted]
    p3 = wave["p3"][window]
    return {"ratio": ratio, "pass": right, "counts": counts,
            "duty": float(np.mean(duty)), "duty_min": float(np.min(duty)), "duty_max": float(np.max(duty)),
            "swing": float(np.max(p3) - np.min(p3)), "common_mode": float(np.mean(p3)),
            "frequency": (len(kept) - 1) / (kept[-1] - kept[0]), "preset_start": preset,
            "cpu": startup.child_cpu() - cpu}


def margin_deck(setup, frequency, swing, common_mode, n, stop, preset=None):
    """The divider's own outbuf and the divider, driven by a CML-like pair at a given tap swing."""
    bits = {f"NS{k}": (n >> k) & 1 for k in range(5)}
    return f"""naplock divider margin at {frequency / 1e9:.3f} GHz, {1e3 * swing:.0f} mV, N {n}
.include {setup.header}
.include {bench.KIT_CELLS}
.include {setup.netlist}
VDD VDD 0 {{vdd}}
VDDL VDDL 0 {{vdd}}

* tap pair through the stage's own load resistance
Vp srcp 0 sin({common_mode:.4f} {swing / 2:.4f} {frequency:.6e})
Vn srcn 0 sin({common_mode:.4f} {-swing / 2:.4f} {frequency:.6e})
Rp srcp INP {{1k*rfac}}
Rn srcn INN {{1k*rfac}}
Cp INP 0 {{cwire}}
Cn INN 0 {{cwire}}
{chr(10).join(bench.driver(pin, bench.level(bit)) for pin, bit in bits.items())}
Xdbuf VDD 0 INP INN DCK DCKB outbuf
Cdckb DCKB 0 {{2f*cfac}}
Xdiv VDD 0 DCK NS0 NS1 NS2 NS3 NS4 DIV divider
Xin_DIV 0 VDDL DIV DIV_in INVx1_ASAP7_75t_R
{chr(10).join(f".ic v({node})={value:.6f}" for node, value in (preset or {}).items())}
{bench.OPTIONS}
.option klu
.control
tran 0.5p {stop:.4e} 0 1p{" uic" if preset else ""}
wrdata margin.txt v(INP)-v(INN) v(DIV)
.endc
.end
"""


def margin_count(setup, frequency, swing, common_mode, n, periods=PERIODS, name=None):
    """Input cycles per DIV period with the buffer and divider driven at a given frequency and swing."""
    cpu = startup.child_cpu()
    settle = 1e-9
    stop = settle + (periods + 2) * n / frequency
    name = name or f"margin_{frequency / 1e9:.2f}g_{1e3 * swing:.0f}mv_n{n}"
    try:
        bench.run_ngspice(setup, name, margin_deck(setup, frequency, swing, common_mode, n, stop))
    except bench.SimulationError:
        # the operating point of buffer and divider failed at ss_hot for some N, as in the top
        with open(os.path.join(setup.folder, name + ".log"), errors="replace") as handle:
            if "operating point could not be simulated" not in handle.read():
                raise
        print(f"divider_check: {name}: no operating point, starting from preset nodes", file=sys.stderr)
        deck, sources = preset_deck(setup)
        bench.run_ngspice(setup, name + "_preset", deck)
        values = startup.read_op(os.path.join(setup.folder, "preset_op.txt"), sources)
        preset = {"xdbuf.gatep": values["xbuf.gatep"], "xdbuf.gaten": values["xbuf.gaten"]}
        bench.run_ngspice(setup, name + "_uic", margin_deck(setup, frequency, swing, common_mode, n, stop, preset))
    time, wave = measure.read_wrdata(os.path.join(setup.folder, "margin.txt"), ["input", "div"])
    input_edges = measure.crossings(time, wave["input"], 0.0, "rise")
    div_edges = measure.crossings(time, wave["div"], setup.vdd / 2, "rise")
    ratio, right, counts = division_ratio(input_edges, div_edges, n, settle)
    return {"ratio": ratio, "pass": right, "counts": counts, "cpu": startup.child_cpu() - cpu}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["ring", "margin"],
                        help="ring: the ring drives buffer and divider; margin: a tap pair at a given swing does")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="run folder")
    parser.add_argument("--band", type=int, default=13)
    parser.add_argument("--code", type=int, default=512)
    parser.add_argument("--n", type=int, nargs="+", default=[16])
    parser.add_argument("--frequency", type=float, default=None,
                        help="ring: expected frequency, sizes the run; margin: input frequency")
    parser.add_argument("--swing", type=float, help="margin: single-ended peak-to-peak tap swing in V")
    parser.add_argument("--cm", type=float, help="margin: tap common mode in V")
    args = parser.parse_args()
    if args.mode == "margin" and None in (args.frequency, args.swing, args.cm):
        parser.error("margin needs --frequency, --swing and --cm")
    setup = bench.setup_standalone(args.corner, args.run)
    failed = False
    for n in args.n:
        try:
            if args.mode == "ring":
                figures = divider_count(setup, args.band, args.code, n, args.frequency)
            else:
                figures = margin_count(setup, args.frequency, args.swing, args.cm, n)
        except (bench.SimulationError, measure.MeasurementError) as error:
            print(f"divider_check: N = {n}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"n = {n}")
        print(f"ratio = {figures['ratio']:.4f}")
        print(f"count_pass = {int(figures['pass'])}")
        print(f"counts = {' '.join(str(int(c)) for c in figures['counts'])}")
        if args.mode == "ring":
            print(f"ring_ghz = {1e-9 * figures['frequency']:.4f}")
            print(f"ckp_duty_pct = {100 * figures['duty']:.2f}")
            print(f"ckp_duty_min_pct = {100 * figures['duty_min']:.2f}")
            print(f"ckp_duty_max_pct = {100 * figures['duty_max']:.2f}")
            print(f"p3_swing_mv = {1e3 * figures['swing']:.1f}")
            print(f"p3_cm_v = {figures['common_mode']:.4f}")
        print(f"count_cpu_s = {figures['cpu']:.1f}")
        failed = failed or not figures["pass"]
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
