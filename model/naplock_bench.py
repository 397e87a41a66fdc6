#!/usr/bin/env python3
"""naplock's command benches: block measurement and the whole transistor loop.

Under signoff the corner comes from $SIGNOFF_HEADER and the blocks from
$SIGNOFF_NETLIST; standalone runs take --corner and build both from the
project's own files.
"""
import argparse
import os
import re
from concurrent.futures import ThreadPoolExecutor
import resource
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import measure  # noqa: E402
from ilcm import ModelError  # noqa: E402
import corner_header  # noqa: E402

F_REF = 400e6
T_REF = 1 / F_REF
BLOCKS = ["bias", "ring", "dac", "refpulse", "bbpd", "outbuf", "divider"]
KIT_CELLS = os.path.join(ROOT, "build", "kit", "asap7_cells_R.sp")
TOP = os.path.join(ROOT, "circuits", "naplock.sp")
COSIM = os.path.join(ROOT, "benches", "cosim.inc")
OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "models", "osdi", "bsimcmg.osdi")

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
    if "timestep too small" in lowered and coarse in deck and "transient op failed" not in lowered:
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
    """REF through kit inverters from a PWL with real edges, rising at each time in edges."""
    return ref_pwl(edges, slope) + "\nXr1 0 VDDL SRC REFB INVx1_ASAP7_75t_R\nXr2 0 VDDL REFB REF INVx2_ASAP7_75t_R"


def ring_kick(state_b=False):
    """Initial tap voltages that start the ring; state B starts it half a period later."""
    high, low = "{vdd}", "{vdd-0.3}"
    if state_b:
        high, low = low, high
    return f".ic v(xtop.P1)={high} v(xtop.N1)={low} v(xtop.P2)={low} v(xtop.N2)={high}"


def logic_input_loads():
    """A kit inverter on each net that the logic reads, standing for its input pin."""
    return "\n".join(f"Xin_{pin} 0 VDDL {pin} {pin}_in INVx1_ASAP7_75t_R"
                     for pin in ("CKR", "DIV", "S0", "S1", "S2"))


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


LOOP_DECK = os.path.join(ROOT, "benches", "loop.sp")
RTL_DIR = os.path.join(ROOT, "rtl")

# logic registers for a loop run from preset codes (the layout is the logic's register map)
CTRL_RUN = 1 << 0
CTRL_SKIP_CAL = 1 << 1
CTRL_FTL_HOLD = 1 << 6
TRACK_SHIFT = 6
ACQUISITION_STEP = 1
POLARITY = 0
TARGET_BOUNDARY = 0
SMP_TRIM = 0


def ftl_register(track_shift=TRACK_SHIFT, step=ACQUISITION_STEP, polarity=POLARITY, target=TARGET_BOUNDARY):
    return track_shift | step << 4 | polarity << 8 | target << 9


def trim_register(sd=SMP_TRIM, pw=0, override=False):
    """TRIM as the logic resets it: SD, and PW from the sequencer's table unless overridden."""
    return sd | pw << 2 | int(override) << 5


def start_control(hold):
    """CTRL for a run from preset codes: skip calibration, injection on, the FTL held or free."""
    return CTRL_RUN | CTRL_SKIP_CAL | (CTRL_FTL_HOLD if hold else 0)


def compile_logic(folder, band, code, n, hold=False):
    """One vvp of the logic for this run, started from preset codes with injection on."""
    sources = sorted(os.path.join(RTL_DIR, name) for name in os.listdir(RTL_DIR) if name.endswith(".sv"))
    presets = {"PRESET_CTRL": start_control(hold), "PRESET_NSEL": n, "PRESET_BAND": band,
               "PRESET_CODE": code, "PRESET_FTL": ftl_register(), "PRESET_TRIM": trim_register()}
    target = os.path.join(folder, "naplock_cosim.vvp")
    command = ["iverilog", "-g2012", "-s", "naplock_cosim", "-o", target]
    command += [f"-D{name}={value}" for name, value in presets.items()] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    # d_cosim waits forever on a missing vvp, so never start ngspice without one
    if result.returncode != 0 or not os.path.exists(target):
        raise SimulationError(f"iverilog failed: {result.stderr.strip()}")


def ref_pwl(edges, slope=20e-12):
    """REF's source: a PWL with real edges, rising at each time in edges, 50% duty."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + slope, 1.0), (edge + T_REF / 2, 1.0),
                   (edge + T_REF / 2 + slope, 0.0)]
    pairs = "\n".join(f"+ {time:.6e} {{vdd*{value:g}}}" for time, value in points)
    return f"Vsrc SRC 0 PWL(\n{pairs})"


def loop_folder(setup, name, band, code, n, edges, stop, state_b, step=MAX_STEP, hold=False, uic=False):
    """A run folder for benches/loop.sp: includes, the logic's vvp and run.inc."""
    folder = os.path.join(setup.folder, name)
    os.makedirs(folder, exist_ok=True)
    files = {"header.inc": setup.header, "kit.inc": KIT_CELLS, "blocks.inc": setup.netlist,
             "top.inc": TOP, "cosim.inc": COSIM}
    for include, path in files.items():
        with open(os.path.join(folder, include), "w") as handle:
            handle.write(f".include {path}\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nosdi {OSDI}\n")
    tran = f".tran 1p {stop:.4e} 0 {step}" + (" uic" if uic else "")
    with open(os.path.join(folder, "run.inc"), "w") as handle:
        handle.write("\n".join([ref_pwl(edges), ring_kick(state_b), tran, ""]))
    compile_logic(folder, band, code, n, hold)
    return folder


# Where the loop deck's operating point fails (ss_hot), the run starts from 0 V instead and the
# bias and ring get this long before the first REF edge, as in the lock bench.
UIC_SETTLE = 4e-9


def run_loop_deck(setup, name, band, code, n, edges, stop, state_b=False, hold=False):
    """Run benches/loop.sp in its folder; returns the folder and the CPU seconds."""
    folder = loop_folder(setup, name, band, code, n, edges, stop, state_b, hold=hold)
    try:
        _, cpu = run_folder_deck(folder, LOOP_DECK, name)
        return folder, cpu
    except SimulationError as error:
        with open(os.path.join(folder, name + ".log"), errors="replace") as handle:
            if "operating point could not be simulated" not in handle.read():
                raise
        print(f"naplock_bench: {name}: no operating point, starting from 0 V ({error})", file=sys.stderr)
    edges = [edge + UIC_SETTLE for edge in edges]
    folder = loop_folder(setup, name, band, code, n, edges, stop + UIC_SETTLE, state_b, hold=hold, uic=True)
    _, cpu = run_folder_deck(folder, LOOP_DECK, name)
    return folder, cpu


def run_folder_deck(folder, deck, name):
    """Run a deck in its folder; repeat at a finer step where Newton stalls; return log text and CPU s.

    The CPU time is the child's own, so runs in parallel threads each count their own.
    """
    log = os.path.join(folder, name + ".log")
    process = subprocess.Popen(["ngspice", "-b", "-o", log, deck], cwd=folder,
                               stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with open(log, errors="replace") as handle:
        text = handle.read()
    lowered = text.lower()
    run_inc = os.path.join(folder, "run.inc")
    with open(run_inc) as handle:
        run_text = handle.read()
    coarse = re.search(rf" 0 {MAX_STEP}( uic)?\n", run_text)
    in_transient = "transient op failed" not in lowered
    if "timestep too small" in lowered and coarse and in_transient:
        print(f"naplock_bench: {name}: time step collapsed at {MAX_STEP}, repeating at {FINE_STEP}",
              file=sys.stderr)
        os.replace(log, os.path.join(folder, f"{name}.{MAX_STEP}.log"))
        with open(run_inc, "w") as handle:
            handle.write(run_text.replace(coarse.group(0), coarse.group(0).replace(MAX_STEP, FINE_STEP)))
        text, again = run_folder_deck(folder, deck, name)
        return text, cpu + again
    marks = [mark for mark in FAILURE_MARKS if mark in lowered]
    if process.returncode != 0 or marks:
        raise SimulationError(f"{name}: ngspice exit {process.returncode}, {marks or 'no mark'}; see {log}")
    return text, cpu


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# (S0, S1, S2) by sextant of the ring's period, from P1's rising crossing
SEXTANT = {(1, 1, 0): 0, (1, 0, 0): 1, (1, 0, 1): 2, (0, 0, 1): 3, (0, 1, 1): 4, (0, 1, 0): 5}

LOCK_CYCLES = 4
HELD_CYCLES = 6
TAIL_CYCLES = 10
STEP_HOLD = True
AFTER_CYCLES = 16
DIRECTION_CYCLES = 11
DIRECTION_OFFSET = 0.003
DIRECTION_MOVE = 3
FIRST_EDGE = 1.0e-9


class LoopRecord:
    """Waveforms of one loop run, read back from its folder."""

    def __init__(self, folder, vdd):
        time, wave = measure.read_wrdata(os.path.join(folder, "loop.txt"), ["ref", "ckp", "ckn", "supply", "vbn"])
        self.time, self.wave = time, wave
        self.ref = measure.crossings(time, wave["ref"], vdd / 2, "rise")
        self.ref = self.ref[self.ref > FIRST_EDGE]
        self.rise = measure.crossings(time, wave["ckp"] - wave["ckn"], 0.0, "rise")
        self.fall = measure.crossings(time, wave["ckp"] - wave["ckn"], 0.0, "fall")
        sample_time, sample = measure.read_wrdata(os.path.join(folder, "samples.txt"),
                                                  ["ckr", "s0", "s1", "s2", "lock"])
        clock = measure.crossings(sample_time, sample["ckr"], vdd / 2, "rise")
        at = np.minimum(np.searchsorted(sample_time, clock), len(sample_time) - 1)
        bits = [(sample[tap][at] > vdd / 2).astype(int) for tap in ("s0", "s1", "s2")]
        self.sextants = [SEXTANT.get(sample_bits, -1) for sample_bits in zip(*bits)]
        self.lock = (sample["lock"][at] > vdd / 2).astype(int)
        trace_time, trace = measure.read_wrdata(os.path.join(folder, "code.txt"), ["code"])
        self.codes = trace["code"][np.minimum(np.searchsorted(trace_time, self.ref), len(trace_time) - 1)]


def run_loop(setup, n, band, code, state_b=False, name="loop"):
    """Preset codes, lock, a REF step of T/4, and the figures of the run."""
    period = T_REF / n
    step_cycle = LOCK_CYCLES + HELD_CYCLES
    total = step_cycle + AFTER_CYCLES
    edges = [FIRST_EDGE + k * T_REF + (period / 4 if k >= step_cycle else 0.0) for k in range(total + 1)]
    stop = edges[-1] + 0.6 * T_REF
    # The acquisition gear moves the code a step a cycle until the lock window of 6N cycles
    # has passed, which would walk the locked phase through this short run; the tracking gear
    # moves 1/256 of a code a cycle. The FTL is held here, and its direction has runs of its own.
    folder, cpu = run_loop_deck(setup, name, band, code, n, edges, stop, state_b, hold=STEP_HOLD)
    return loop_figures(setup, folder, n, step_cycle, cpu)


def loop_figures(setup, folder, n, step_cycle, cpu):
    """Figures of a loop run from its folder."""
    period = T_REF / n
    record = LoopRecord(folder, setup.vdd)
    phase = measure.phase_per_cycle(record.ref, record.rise, period)
    figures = {"locked": int(measure.is_locked(record.ref, record.rise, n))}
    held = (record.ref[LOCK_CYCLES], record.ref[step_cycle])
    tail = record.ref[-TAIL_CYCLES - 1]

    def settle():
        # A phase still moving at the end of the record raises NotSettledError, and the
        # figure is left out, so the row fails.
        return measure.settle_cycles(phase, step_cycle)

    def half_periods():
        spans = [(held[0], held[1]), (tail, record.ref[-1])]
        halves = [measure.half_periods(record.rise[(record.rise > a) & (record.rise < b)],
                                       record.fall[(record.fall > a) & (record.fall < b)], period)
                  for a, b in spans]
        return 100 * min(low for low, _ in halves), 100 * max(high for _, high in halves)

    vbn = record.wave["vbn"][(record.time > held[0]) & (record.time < held[1])]
    window = (record.ref[-TAIL_CYCLES - 1], record.ref[-1])
    measurements = {
        "settle_cycles": settle,
        "power_mw": lambda: 1e3 * measure.supply_power(record.time, record.wave["supply"], setup.vdd, *window),
        "spur_dbc": lambda: measure.spur_both_edges_dbc(record.rise[record.rise > tail],
                                                        record.fall[record.fall > tail], F_REF),
        ("half_period_min_pct", "half_period_max_pct"): half_periods,
        "period_step_pct": lambda: 100 * measure.period_step(record.rise, record.ref[LOCK_CYCLES:step_cycle], n),
        "vbn_ripple_mv": lambda: 1e3 * float(np.max(vbn) - np.min(vbn)),
    }
    # A figure that can't be measured (an unlocked ring has no half-periods in lock) is left
    # out, so its row fails as missing.
    for names, measurement in measurements.items():
        try:
            values = measurement()
        except measure.MeasurementError as error:
            print(f"naplock_bench: {names}: {error}", file=sys.stderr)
            continue
        if isinstance(names, tuple):
            figures.update(zip(names, values))
        else:
            figures[names] = values
    held_sextants = record.sextants[-TAIL_CYCLES:]
    figures["sextant_last"] = max(set(held_sextants), key=held_sextants.count)
    figures["code_first"] = int(record.codes[0])
    figures["code_last"] = int(record.codes[-1])
    figures["loop_cpu_s"] = cpu
    return figures, phase, (record.codes, record.ref, step_cycle)


def run_direction(setup, n, band, code, name):
    """A short locked run from a detuned code; returns the DAC code at each REF edge and CPU s."""
    edges = [FIRST_EDGE + k * T_REF for k in range(DIRECTION_CYCLES + 1)]
    stop = edges[-1] + 0.6 * T_REF
    folder, cpu = run_loop_deck(setup, name, band, code, n, edges, stop)
    return LoopRecord(folder, setup.vdd).codes, cpu


def direction_runs(pool, setup, n, band, code, codes_per_pct):
    """Start the runs from 0.3% fast and 0.3% slow of the settled code; returns side: (start, future).

    The ring slows as the code rises, so a ring 0.3% fast starts below the
    settled code and must climb.
    """
    offset = max(1, int(round(100 * DIRECTION_OFFSET * codes_per_pct)))
    starts = {"fast": code - offset, "slow": code + offset}
    return {side: (start, pool.submit(run_direction, setup, n, band, start, f"direction_{side}"))
            for side, start in starts.items()}


def ftl_direction(runs, code):
    """1 when the code moved toward the settled code from both sides once the ring had locked.

    While the injection pulls the ring in over the first cycles, the samples
    read the pull-in's own direction and the acquisition gear follows it a
    code a cycle, whatever the frequency error. The move is therefore counted
    from the end of the lock cycles, and the whole run's move is printed too.
    """
    figures, right = {}, 0
    for side, (start, run) in runs.items():
        codes, cpu = run.result()
        if len(codes) < DIRECTION_CYCLES + 1:
            raise measure.MeasurementError(f"the {side} direction run holds {len(codes)} REF edges")
        sign = 1 if start < code else -1
        toward = sign * int(codes[-1] - codes[LOCK_CYCLES])
        figures[f"ftl_move_{side}_codes"] = toward
        figures[f"ftl_move_{side}_whole_codes"] = sign * int(codes[-1] - codes[0])
        figures[f"direction_{side}_cpu_s"] = cpu
        right += int(toward >= DIRECTION_MOVE)
    figures["ftl_direction"] = int(right == 2)
    return figures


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


def settled_codes(setup, n):
    """The model fitted at this corner, and the band and code where its FTL settles.

    The fit takes the corner's tuning and phase-transfer curve on transistors.
    The start-up ramp, the divider count and the drift belong to bench model,
    so typical values stand in for them here. Where the curve can't be
    measured (no stable zero), the typical curve stands in for the settled
    code and no step comparison is made.
    """
    import ilcm
    import model_bench
    import tuning as fit

    tuning, band, _ = model_bench.measure_tuning(setup, n)
    code = int(min(1023, max(0, round(tuning.code_for(band, n * F_REF)))))
    print(f"model_tune_band = {band}")
    print(f"model_tune_code = {code}")
    print(f"model_dac_gain_ppm = {tuning.per_code * 1e6:.4g}")
    try:
        ptc = model_bench.measure_ptc(setup, n, band, code)
        low, high = ptc["lock_range_pct"]
        print(f"model_lock_range_low_pct = {low:.4g}")
        print(f"model_lock_range_high_pct = {high:.4g}")
    except (ModelError, SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"naplock_bench: the phase-transfer curve stands in: {error}", file=sys.stderr)
        ptc = None
    parameters, _ = model_bench.fit_parameters(tuning, fit.corner_temperature(setup.header), ptc, None, 0)
    settled_band, settled_code = ilcm.settled_codes(parameters, n, os.path.join(setup.folder, "model_settle"))
    print(f"model_settled_band = {settled_band}")
    print(f"model_settled_code = {settled_code}")

    # The runs stay on the band whose tuning was measured, since the fit extrapolates to
    # the others, at the model's balance point on it.
    balance = balance_offset(ilcm.Parameters(parameters), n)
    settled = int(min(1023, max(0, round(tuning.code_for(band, n * F_REF * (1 + balance))))))
    print(f"model_balance_pct = {100 * balance:.4g}")
    codes_per_pct = 0.01 / abs(tuning.per_code)
    return band, settled, settled, codes_per_pct, parameters if ptc is not None else None


def balance_offset(parameters, n):
    """Frequency offset from N x REF, as a fraction, at which the FTL balances in the model.

    The FTL holds still when SMP samples the target boundary, at the tap
    boundary of the target class nearest a stable zero. There each pulse
    corrects the phase by c cycles, which a ring slow by c / N cycles a
    cycle needs.
    """
    boundaries = [(TARGET_BOUNDARY + 3 * half) / 6 - parameters.smp_delay for half in (0, 1)]

    def distance(phase):
        return min(abs((phase - zero + 0.5) % 1.0 - 0.5) for zero in parameters.stable_zeros)

    phase = min(boundaries, key=distance)
    correction = float(parameters.ptc(phase - parameters.lock_phase))
    return -correction / n


def model_error_pct(parameters, n, band, code, phase, step_cycle, folder):
    """Largest gap between the model's and the transistors' response to the T/4 step, as a share of it.

    Each response is taken against its own mean over the last ten cycles, so
    the constant offset between CKP and the model's P1 crossing drops out. A
    model that settles into the other lock state misses by half a period, 200%.
    """
    import ilcm

    period = T_REF / n
    delays, step_index = ilcm.phase_step_response(parameters, n, band, code, period / 4, folder,
                                                  before=step_cycle, after=AFTER_CYCLES,
                                                  control=start_control(STEP_HOLD))
    model = np.array(delays[step_index:])
    transistor = np.array(phase[step_cycle:])
    count = min(len(model), len(transistor))
    if count < TAIL_CYCLES + 2:
        raise measure.MeasurementError(f"only {count} cycles after the step to compare")
    model, transistor = model[:count], transistor[:count]

    # lock state after the step, as the move of the mean delay across it
    for name, delays, index in (("model", delays, step_index), ("transistor", phase, step_cycle)):
        before = np.mean(delays[max(0, index - TAIL_CYCLES):index])
        after = np.mean(delays[-TAIL_CYCLES:])
        print(f"step_move_{name}_ps = {1e12 * (after - before):.4g}")
    gap = (transistor - np.mean(transistor[-TAIL_CYCLES:])) - (model - np.mean(model[-TAIL_CYCLES:]))
    return 100 * float(np.max(np.abs(gap))) / (period / 4)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop", "tune"])
    parser.add_argument("--corner", help="standalone run at this corner of the limits file")
    parser.add_argument("--run", default=None, help="run folder for a standalone run")
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--plot", default=None)
    parser.add_argument("--band", type=int, help="preset band, skipping the model")
    parser.add_argument("--code", type=int, help="preset DAC code, skipping the model")
    parser.add_argument("--codes-per-pct", type=float, help="DAC codes for 1%% of frequency, skipping the model")
    parser.add_argument("--state-b", action="store_true", help="start the ring half a period away")
    parser.add_argument("--no-direction", action="store_true", help="leave out the two FTL direction runs")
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
            return
        parameters = None
        if args.band is not None and args.code is not None:
            band, code, codes_per_pct = args.band, args.code, args.codes_per_pct
            settled = code
        else:
            band, code, settled, codes_per_pct, parameters = settled_codes(setup, args.n)
        print(f"preset_band = {band}")
        print(f"preset_code = {code}")
        if not args.no_direction and not codes_per_pct:
            raise SimulationError("the direction runs need the DAC's codes per percent")

        # the step run and the two direction runs are independent decks
        with ThreadPoolExecutor(max_workers=3) as pool:
            step = pool.submit(run_loop, setup, args.n, band, code, state_b=args.state_b)
            sides = {}
            if not args.no_direction:
                sides = direction_runs(pool, setup, args.n, band, settled, codes_per_pct)
            figures, phase, record = step.result()
            if sides:
                figures.update(ftl_direction(sides, settled))
        if parameters is not None:
            figures["model_error_pct"] = model_error_pct(parameters, args.n, band, code, phase, record[2],
                                                         os.path.join(setup.folder, "model_step"))
        own = resource.getrusage(resource.RUSAGE_SELF)
        figures["bench_cpu_s"] = child_cpu_seconds() + own.ru_utime + own.ru_stime
        print_figures(figures)
        if args.plot:
            plot_lock(record, phase, args.plot)
    except (SimulationError, measure.MeasurementError, ModelError) as error:
        print(f"naplock_bench: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
