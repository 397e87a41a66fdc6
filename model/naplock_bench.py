#!/usr/bin/env python3
"""naplock's command benches: block measurement and the whole transistor loop.

Under signoff the corner comes from $SIGNOFF_HEADER and the blocks from
$SIGNOFF_NETLIST; standalone runs take --corner and build both from the
project's own files.
"""
import argparse
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import measure  # noqa: E402
import corner_header  # noqa: E402

F_REF = 400e6
T_REF = 1 / F_REF
BLOCKS = ["bias", "ring", "dac", "refpulse", "bbpd", "outbuf", "divider"]
KIT_CELLS = os.path.join(ROOT, "build", "kit", "asap7_cells_R.sp")
TOP = os.path.join(ROOT, "circuits", "naplock.sp")
COSIM = os.path.join(ROOT, "benches", "behavioural", "cosim.inc")
OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "models", "osdi", "bsimcmg.osdi")

# logic presets besides the measured band and code
TARGET_BOUNDARY = 0
POLARITY = 1
GAIN_SHIFT = 4

# The divider's dynamic nodes leave the operating point singular without a
# shunt (1e9 still failed at ff_hot), and the kit cells' parasitic networks
# stall Newton at the default abstol. A 2 ps step gives 78 points an output
# cycle; where Newton stalls at an edge, the run is repeated at 1 ps.
OPTIONS = ".option rshunt=1e8 abstol=1e-10"
MAX_STEP = "2p"
FINE_STEP = "1p"

FAILURE_MARKS = ("error", "aborted", "timestep too small", "simulation interrupted",
                 "no such vector", "cannot open", "mismatched")


class SimulationError(RuntimeError):
    pass


class Setup:
    """Corner, run folder and netlists of one bench run."""

    def __init__(self, corner, vdd, folder, header, netlist):
        self.corner = corner
        self.vdd = vdd
        self.folder = folder
        self.header = header
        self.netlist = netlist


def setup_from_signoff():
    folder = os.environ["SIGNOFF_DIR"]
    return Setup(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), folder,
                 os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def setup_standalone(corner_name, folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("naplock_bench: PDK_ROOT is not set")
    corner = corner_header.corners()[corner_name]
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(corner_header.header(corner, pdk_root, kit=False))
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for block in BLOCKS:
            with open(os.path.join(ROOT, "circuits", block + ".sp")) as source:
                handle.write(source.read() + "\n")
    return Setup(corner_name, float(corner["vdd"]), folder, header, netlist)


def run_ngspice(setup, name, deck):
    """Run one deck in the run folder; raise on any sign of a failed simulation."""
    with open(os.path.join(setup.folder, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nosdi {OSDI}\n")
    path = os.path.join(setup.folder, name + ".sp")
    log = os.path.join(setup.folder, name + ".log")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=setup.folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    lowered = text.lower()
    coarse = f" 0 {MAX_STEP}\n"
    if "timestep too small" in lowered and coarse in deck:
        print(f"naplock_bench: {name}: time step collapsed at {MAX_STEP}, repeating at {FINE_STEP}",
              file=sys.stderr)
        return run_ngspice(setup, name, deck.replace(coarse, f" 0 {FINE_STEP}\n"))
    marks = [mark for mark in FAILURE_MARKS if mark in lowered]
    if result.returncode != 0 or marks:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, {marks or 'no mark'}; see {log}")
    return text


def includes(setup):
    return "\n".join([f".include {setup.header}", f".include {KIT_CELLS}",
                      f".include {setup.netlist}", f".include {TOP}"])


def level(bit):
    return "VDDL" if bit else "0"


def static_controls(band, code, nsel, inj_en):
    """Control pins of the top driven through kit buffers from fixed levels."""
    bits = {f"B{k}": (band >> k) & 1 for k in range(5)}
    bits.update({f"T{k}": int((code >> 6) > k) for k in range(15)})
    bits.update({f"L{k}": (code >> k) & 1 for k in range(6)})
    bits.update({f"NS{k}": (nsel >> k) & 1 for k in range(5)})
    bits["INJ_EN"] = inj_en
    bits.update(trim_bits())
    return "\n".join(driver(pin, level(bit)) for pin, bit in bits.items())


def trim_bits(sd=0, pw=0):
    """SMP delay and pulse width trims, held static until the logic drives them."""
    bits = {f"SD{k}": (sd >> k) & 1 for k in range(2)}
    bits.update({f"PW{k}": (pw >> k) & 1 for k in range(3)})
    return bits


def driver(pin, source):
    """The kit buffer that carries one logic output to the analog top."""
    return f"Xb_{pin} 0 VDDL {source} {pin} BUFx2_ASAP7_75t_R"


TOP_PINS = ("REF INJ_EN SD0 SD1 PW0 PW1 PW2 B0 B1 B2 B3 B4 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 "
            "L0 L1 L2 L3 L4 L5 NS0 NS1 NS2 NS3 NS4 CKP CKN CKR S0 S1 S2 DIV")


def ref_source(edges, slope=20e-12):
    """REF as a PWL with real edges, rising at each time in edges, 50% duty."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + slope, 1.0), (edge + T_REF / 2, 1.0),
                   (edge + T_REF / 2 + slope, 0.0)]
    text = " ".join(f"{time:.6e} {{vdd*{value:g}}}" for time, value in points)
    return f"Vsrc SRC 0 PWL({text})\nXr1 0 VDDL SRC REFB INVx1_ASAP7_75t_R\nXr2 0 VDDL REFB REF INVx2_ASAP7_75t_R"


def ring_kick(state_b=False):
    """Initial tap voltages that start the ring; state B starts it half a period later."""
    high, low = "{vdd}", "{vdd-0.3}"
    if state_b:
        high, low = low, high
    return f".ic v(xtop.P1)={high} v(xtop.N1)={low} v(xtop.P2)={low} v(xtop.N2)={high}"


def top_deck(setup, title, ref_edges, controls, kick, stop, saves):
    """The analog top with its loads, REF and the given control drivers, in one transient."""
    return f"""{title}
{includes(setup)}
VDD VDD 0 {{vdd}}
VDDL VDDL 0 {{vdd}}
{ref_source(ref_edges)}
{controls}
Xtop VDD 0 {TOP_PINS} naplock
Cload_p CKP 0 20f
Cload_n CKN 0 20f
{logic_input_loads()}
{kick}
{OPTIONS}
.tran 1p {stop:.4e} 0 {MAX_STEP}
.control
run
{saves}
.endc
.end
"""


def free_running_frequency(setup, band, code, nsel, start=1.2e-9, stop=2.5e-9):
    """Ring frequency with injection off, every block loaded as in the loop."""
    deck = top_deck(setup, f"naplock free-running ring, band {band} code {code}",
                    [0.5e-9 + k * T_REF for k in range(2)], static_controls(band, code, nsel, 0),
                    ring_kick(), stop, f"wrdata ring_b{band}_c{code}.txt v(xtop.P3)-v(xtop.N3)")
    run_ngspice(setup, f"ring_b{band}_c{code}", deck)
    time, values = measure.read_wrdata(os.path.join(setup.folder, f"ring_b{band}_c{code}.txt"), ["ring"])
    return measure.frequency(time, values["ring"], 0.0, "rise", start, stop)


def choose_presets(setup, n):
    """Band and DAC code that put the free-running ring nearest n x REF.

    The band capacitors add linearly, so the period is close to linear in the
    band code: two bands at mid code place the band, and two codes on it place
    the code. A code beyond either end moves to the next band.
    """
    target = 1 / (n * F_REF)
    seen = {}

    def period(band, code):
        if (band, code) not in seen:
            seen[(band, code)] = free_running_frequency(setup, band, code, n)
        return 1 / seen[(band, code)]

    first, second = 8, 24
    per_band = (period(second, 512) - period(first, 512)) / (second - first)
    band = int(round(first + (target - period(first, 512)) / per_band))
    band = max(0, min(31, band))
    for _ in range(3):
        low, high = period(band, 256), period(band, 768)
        code = int(round(256 + 512 * (target - low) / (high - low)))
        if 0 <= code <= 1023:
            break
        step = -1 if target < (low + high) / 2 else 1
        if not 0 <= band + step <= 31:
            break
        band += step
    return band, max(0, min(1023, code)), seen


def compile_logic(setup, band, code, n):
    """One vvp of the logic for this run, its presets given as macros."""
    sources = sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl"))
                     if name.endswith(".sv"))
    presets = {"PRESET_BAND": band, "PRESET_CODE": code, "PRESET_NSEL": n, "PRESET_INJ_EN": 1,
               "PRESET_FTL_EN": 1, "PRESET_GAIN_SHIFT": GAIN_SHIFT,
               "PRESET_TARGET": TARGET_BOUNDARY, "PRESET_POLARITY": POLARITY}
    command = ["iverilog", "-g2012", "-s", "naplock_cosim",
               "-o", os.path.join(setup.folder, "naplock_cosim.vvp")]
    command += [f"-D{name}={value}" for name, value in presets.items()] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    # d_cosim waits forever on a missing vvp, so never start ngspice without one
    if result.returncode != 0 or not os.path.exists(command[command.index("-o") + 1]):
        raise SimulationError(f"iverilog failed: {result.stderr.strip()}")


def loop_deck(band, code, n, ref_edges, stop, state_b, setup):
    """Whole transistor deck: REF through kit inverters, the logic in d_cosim."""
    logic = f""".include {COSIM}
Vrst RST_N 0 PWL(0 0 0.3n 0 0.32n {{vdd}})

* logic, its outputs through kit buffers
Xlogic VDDL 0 RST_N CKR DIV S0 S1 S2 {" ".join(pin + "_L" for pin in LOGIC_OUTPUTS)} naplock_logic_cosim
""" + "\n".join(driver(pin, pin + "_L") for pin in LOGIC_OUTPUTS) + "\n" + "\n".join(
        driver(pin, level(bit)) for pin, bit in trim_bits().items())
    saves = "\n".join(["wrdata loop.txt v(REF) v(CKP) v(xtop.P3)-v(xtop.N3) i(VDD)",
                       "wrdata samples.txt v(CKR) v(S0) v(S1) v(S2)",
                       code_vector(setup.vdd / 2),
                       "wrdata code.txt code"])
    return top_deck(setup, f"naplock loop, band {band} code {code} N {n}", ref_edges, logic,
                    ring_kick(state_b), stop, saves)


def logic_input_loads():
    """A kit inverter on each net that the logic reads, standing for its input pin."""
    return "\n".join(f"Xin_{pin} 0 VDDL {pin} {pin}_in INVx1_ASAP7_75t_R"
                     for pin in ("CKR", "DIV", "S0", "S1", "S2"))


def code_vector(threshold):
    """The DAC code as the analog top sees it, rebuilt from T and L after their buffers."""
    therm = " + ".join(f"(v(T{k}) gt {threshold:.4f})" for k in range(15))
    binary = " + ".join(f"{1 << k}*(v(L{k}) gt {threshold:.4f})" for k in range(6))
    return f"let code = 64*({therm}) + {binary}"


# (S0, S1, S2) by sextant of the ring's period, from P1's rising crossing
SEXTANT = {(1, 1, 0): 0, (1, 0, 0): 1, (1, 0, 1): 2, (0, 0, 1): 3, (0, 1, 1): 4, (0, 1, 0): 5}

LOGIC_OUTPUTS = (["INJ_EN"] + [f"B{k}" for k in range(5)] + [f"T{k}" for k in range(15)]
                 + [f"L{k}" for k in range(6)] + [f"NS{k}" for k in range(5)])

LOCK_CYCLES = 4
HELD_CYCLES = 10
AFTER_CYCLES = 30
FIRST_EDGE = 1.0e-9


def run_loop(setup, n, band, code, state_b=False, name="loop"):
    """Preset codes, lock, a REF step of T/4, and the figures of the run."""
    period = T_REF / n
    step_cycle = LOCK_CYCLES + HELD_CYCLES
    total = step_cycle + AFTER_CYCLES
    edges = [FIRST_EDGE + k * T_REF + (period / 4 if k >= step_cycle else 0.0) for k in range(total + 1)]
    stop = edges[-1] + 0.6 * T_REF
    compile_logic(setup, band, code, n)
    run_ngspice(setup, name, loop_deck(band, code, n, edges, stop, state_b, setup))

    time, wave = measure.read_wrdata(os.path.join(setup.folder, "loop.txt"), ["ref", "ckp", "ring", "supply"])
    ref_edges = measure.crossings(time, wave["ref"], setup.vdd / 2, "rise")
    out_edges = measure.crossings(time, wave["ckp"], setup.vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > FIRST_EDGE]
    phase = measure.phase_per_cycle(ref_edges, out_edges, period)
    figures = {"locked": int(measure.is_locked(ref_edges, out_edges, n))}
    try:
        figures["settle_cycles"] = measure.settle_cycles(phase, step_cycle)
    except measure.NotSettledError:
        # still moving at the end of the record: one past the record, so the row fails
        figures["settle_cycles"] = AFTER_CYCLES + 1
    window = (ref_edges[-HELD_CYCLES - 1], ref_edges[-1])
    figures["power_mw"] = 1e3 * measure.supply_power(time, wave["supply"], setup.vdd, *window)
    figures["spur_dbc"] = measure.spur_dbc(out_edges[out_edges > ref_edges[-17]], F_REF)

    sample_time, sample = measure.read_wrdata(os.path.join(setup.folder, "samples.txt"),
                                              ["ckr", "s0", "s1", "s2"])
    clock = measure.crossings(sample_time, sample["ckr"], setup.vdd / 2, "rise")
    at = np.minimum(np.searchsorted(sample_time, clock), len(sample_time) - 1)
    bits = [(sample[tap][at] > setup.vdd / 2).astype(int) for tap in ("s0", "s1", "s2")]
    sextants = [SEXTANT.get(sample_bits, -1) for sample_bits in zip(*bits)]
    held = sextants[-HELD_CYCLES:]
    figures["sextant_last"] = max(set(held), key=held.count)

    trace_time, trace = measure.read_wrdata(os.path.join(setup.folder, "code.txt"), ["code"])
    codes = trace["code"][np.minimum(np.searchsorted(trace_time, ref_edges), len(trace_time) - 1)]
    figures["code_first"] = int(codes[0])
    figures["code_last"] = int(codes[-1])
    return figures, phase, (codes, ref_edges, step_cycle)


def plot_lock(record, phase, path):
    """Lock transient: output phase against REF and the DAC code, cycle by cycle."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    codes, _, step_cycle = record
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    upper.plot(range(len(phase)), [1e12 * value for value in phase], marker=".", linewidth=1)
    upper.set_ylabel("CKP after REF (ps)")
    lower.step(range(len(codes)), codes, where="post")
    lower.set_ylabel("DAC code")
    lower.set_xlabel("reference cycle")
    for axis in (upper, lower):
        axis.axvline(step_cycle, color="grey", linestyle=":")
        axis.grid(alpha=0.3)
    upper.set_title("REF step of T/4 at the dotted line", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop", "tune"])
    parser.add_argument("--corner", help="standalone run at this corner of the limits file")
    parser.add_argument("--run", default=None, help="run folder for a standalone run")
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--plot", default=None)
    parser.add_argument("--band", type=int, help="preset band, skipping the tuning runs")
    parser.add_argument("--code", type=int, help="preset DAC code, skipping the tuning runs")
    parser.add_argument("--state-b", action="store_true", help="start the ring half a period away")
    args = parser.parse_args()
    if args.corner:
        setup = setup_standalone(args.corner, args.run or os.path.join(ROOT, "build", "bench", args.corner))
    else:
        setup = setup_from_signoff()
    try:
        if args.bench == "tune":
            band, code, seen = choose_presets(setup, args.n)
            for (b, c), f in sorted(seen.items()):
                print(f"f_b{b}_c{c}_ghz = {f / 1e9:.4f}")
            print(f"preset_band = {band}")
            print(f"preset_code = {code}")
        else:
            if args.band is not None and args.code is not None:
                band, code = args.band, args.code
            else:
                band, code, _ = choose_presets(setup, args.n)
            print(f"preset_band = {band}")
            print(f"preset_code = {code}")
            figures, phase, record = run_loop(setup, args.n, band, code, state_b=args.state_b)
            for name, value in figures.items():
                print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
            if args.plot:
                plot_lock(record, phase, args.plot)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"naplock_bench: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
