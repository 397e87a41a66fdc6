#!/usr/bin/env python3
"""Command bench `loop`: the whole transistor loop with the logic in d_cosim, from the model's settled codes."""
import argparse
import os
import re
from concurrent.futures import ThreadPoolExecutor
import resource
import subprocess
import sys

import numpy as np

from benches import measure
from benches.lock_bench import MAX_STEP as SWEEP_STEP
from benches.spice import (COSIM, F_REF, FAILURE_MARKS, FINE_STEP, KIT_CELLS, MAX_STEP, RANGE, ROOT, SD_MID,
                           SD_TOP, TOP, T_REF, SimulationError, ngspice_batch, ref_pwl, ring_kick, setup_from_signoff,
                           setup_standalone, write_spiceinit)
from model.ilcm import ModelError


LOOP_DECK = os.path.join(ROOT, "benches", "loop.sp")
WRAPPER = os.path.join(ROOT, "benches", "loop_cosim.sv")
RTL_DIR = os.path.join(ROOT, "rtl")
SCHEDULE = "loop_schedule.svh"

# the logic's register map
CTRL, CODE, FTL, TRIM = 0, 3, 4, 5
WRITABLE = range(10)
CTRL_RUN = 1 << 0
CTRL_SKIP_CAL = 1 << 1
CTRL_CODE_OVERRIDE = 1 << 3
CTRL_INJ_OVERRIDE = 1 << 4
CTRL_FTL_HOLD = 1 << 6
TRACK_SHIFT = 6
ACQUISITION_STEP = 1
POLARITY = 0
TARGET_BOUNDARY = 0
ALIGN_PERIOD = 32


def ftl_register(track_shift=TRACK_SHIFT, step=ACQUISITION_STEP, polarity=POLARITY, target=TARGET_BOUNDARY):
    return track_shift | step << 4 | polarity << 8 | target << 9


def trim_register(sd=SD_MID, align=True, period=ALIGN_PERIOD):
    """TRIM with SD's start code, PW from the logic's table, and the alignment loop's enable and period."""
    if not 0 <= sd <= SD_TOP:
        raise ValueError(f"SD code {sd} is outside 0..{SD_TOP}")
    if period % 4 or not 8 <= period <= 124:
        raise ValueError(f"alignment period {period} is not a multiple of 4 from 8 to 124")
    return sd | int(align) << 10 | period // 4 << 11


def start_control(hold):
    """CTRL for a run from preset codes: skip calibration, injection on, the FTL held or free."""
    return CTRL_RUN | CTRL_SKIP_CAL | (CTRL_FTL_HOLD if hold else 0)


def code_writes(cycle, code, control):
    """Load the FTL with `code`: the code register, then one cycle of the override."""
    return [(cycle, CODE, code), (cycle + 1, CTRL, control | CTRL_CODE_OVERRIDE), (cycle + 2, CTRL, control)]


def drop_writes(cycle, control):
    """INJ_EN forced low for one cycle, which drops the pulse at REF edge cycle + 1."""
    return [(cycle, CTRL, control | CTRL_INJ_OVERRIDE), (cycle + 1, CTRL, control)]


def schedule_text(writes):
    """loop_schedule.svh: one LOOP_WRITE line for each (cycle, address, value)."""
    seen = set()
    lines = []
    for cycle, address, value in sorted(writes):
        if not isinstance(cycle, int) or not 0 <= cycle < 0xffff:
            raise ValueError(f"write cycle {cycle!r} is not a CKR cycle")
        if cycle in seen:
            raise ValueError(f"two writes in cycle {cycle}")
        if address not in WRITABLE:
            raise ValueError(f"register {address!r} can't be written")
        if not isinstance(value, int) or not 0 <= value <= 0xffff:
            raise ValueError(f"register value {value!r} does not fit 16 bits")
        seen.add(cycle)
        lines.append(f"`LOOP_WRITE({cycle}, {address}, 16'h{value:04x})")
    return "".join(line + "\n" for line in lines)


def compile_logic(folder, presets, writes):
    """The logic in the bench's wrapper, with its reset values and register schedule, as naplock_cosim.vvp."""
    with open(os.path.join(folder, SCHEDULE), "w") as handle:
        handle.write(schedule_text(writes))
    sources = sorted(os.path.join(RTL_DIR, name) for name in os.listdir(RTL_DIR)
                     if name.endswith(".sv") and name != "naplock_cosim.sv")
    target = os.path.join(folder, "naplock_cosim.vvp")
    if os.path.exists(target):
        os.remove(target)
    command = ["iverilog", "-g2012", "-s", "loop_cosim", "-I", folder, "-o", target]
    command += [f"-D{name}={value}" for name, value in presets.items()] + [WRAPPER] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    # d_cosim waits forever on a missing vvp, so never start ngspice without one
    if result.returncode != 0 or not os.path.exists(target):
        raise SimulationError(f"iverilog failed: {result.stderr.strip()}")


# BUFx2's output resistance at tt, 1.4k pulling up and 1.0k down
HELD_DRIVE = "{1.2k*rfac}"


def code_pins(code):
    """DAC pin levels for a code: 15 thermometer bits from its top four, six binary bits."""
    levels = {f"T{k}": int((code >> 6) > k) for k in range(15)}
    levels.update({f"L{k}": (code >> k) & 1 for k in range(6)})
    return levels


def drivers(codes, sd_moves=False):
    """drivers.inc: each code and SD pin through a kit buffer where the run can move it, else a resistor.

    `codes` holds every code that the logic may drive in the run.
    """
    levels = [code_pins(code) for code in codes]
    if not levels:
        raise ValueError("a run drives at least one code")
    moving = {pin for pin in levels[0] if len({level[pin] for level in levels}) > 1}
    moving |= {f"SD{k}" for k in range(6)} if sd_moves else set()
    lines = []
    for pin in list(levels[0]) + [f"SD{k}" for k in range(6)]:
        lines.append(f"Xb_{pin} 0 VDDL {pin}_L {pin} BUFx2_ASAP7_75t_R" if pin in moving
                     else f"Rb_{pin} {pin}_L {pin} {HELD_DRIVE}")
    return "".join(line + "\n" for line in lines)


def reach(code, cycles, step=ACQUISITION_STEP):
    """Every code that a free FTL can drive from `code` in `cycles` cycles."""
    return range(max(0, code - cycles * step), min(1023, code + cycles * step) + 1)


class Plan:
    """One transistor run of the loop deck: presets, register writes, REF edges, drivers and the time step.

    `codes` holds every code the logic may drive, the preset alone by default (the FTL held).
    """

    def __init__(self, name, n, band, code, sd, control, edges, writes=(), step=MAX_STEP, coarse=RANGE,
                 acquisition_step=ACQUISITION_STEP, state_b=False, codes=None, target=TARGET_BOUNDARY,
                 tail=0.6):
        self.name, self.n, self.edges, self.step, self.state_b = name, n, edges, step, state_b
        if codes is None and not control & CTRL_FTL_HOLD:
            raise ValueError("a run with the FTL free needs the codes it can reach")
        self.drivers = drivers(codes if codes is not None else [code])
        # BAND[6:5] is the ring's range
        self.presets = {"PRESET_CTRL": control, "PRESET_NSEL": n, "PRESET_BAND": band | coarse << 5,
                        "PRESET_CODE": code,
                        "PRESET_FTL": ftl_register(step=acquisition_step, target=target),
                        "PRESET_TRIM": trim_register(sd)}
        self.writes = list(writes)
        self.stop = edges[-1] + tail * T_REF


def loop_folder(setup, plan, settle=0.0):
    """A run folder for benches/loop.sp: includes, the logic's vvp and run.inc."""
    folder = os.path.join(setup.folder, plan.name)
    os.makedirs(folder, exist_ok=True)
    files = {"header.inc": setup.header, "kit.inc": KIT_CELLS, "blocks.inc": setup.netlist,
             "top.inc": TOP, "cosim.inc": COSIM}
    for include, path in files.items():
        with open(os.path.join(folder, include), "w") as handle:
            handle.write(f".include {path}\n")
    write_spiceinit(folder)
    edges = [edge + settle for edge in plan.edges]
    tran = f".tran 1p {plan.stop + settle:.4e} 0 {plan.step}" + (" uic" if settle else "")
    with open(os.path.join(folder, "run.inc"), "w") as handle:
        handle.write("\n".join([ref_pwl(edges), ring_kick(plan.state_b), tran, ""]))
    with open(os.path.join(folder, "drivers.inc"), "w") as handle:
        handle.write(plan.drivers)
    compile_logic(folder, plan.presets, plan.writes)
    return folder


# Where the loop deck's operating point fails (ss_hot), the run starts from 0 V instead and the
# bias and ring get this long before the first REF edge, as in the lock bench.
UIC_SETTLE = 4e-9


def run_plan(setup, plan):
    """Run benches/loop.sp for one plan; returns the folder, the CPU seconds and the time shift of its edges."""
    folder = loop_folder(setup, plan)
    try:
        _, cpu = run_folder_deck(folder, LOOP_DECK, plan.name)
        return folder, cpu, 0.0
    except SimulationError as error:
        with open(os.path.join(folder, plan.name + ".log"), errors="replace") as handle:
            if "operating point could not be simulated" not in handle.read():
                raise
        print(f"loop_bench: {plan.name}: no operating point, starting from 0 V ({error})", file=sys.stderr)
    folder = loop_folder(setup, plan, UIC_SETTLE)
    _, cpu = run_folder_deck(folder, LOOP_DECK, plan.name)
    return folder, cpu, UIC_SETTLE


FINER = {"3p": "2p", "2p": FINE_STEP}


def run_folder_deck(folder, deck, name):
    """Run a deck in its folder; repeat at a finer step where Newton stalls; return log text and CPU s."""
    log = os.path.join(folder, name + ".log")
    returncode, cpu = ngspice_batch(log, deck, folder)
    with open(log, errors="replace") as handle:
        text = handle.read()
    lowered = text.lower()
    run_inc = os.path.join(folder, "run.inc")
    with open(run_inc) as handle:
        run_text = handle.read()
    coarse = re.search(r" 0 (\dp)( uic)?\n", run_text)
    in_transient = "transient op failed" not in lowered
    if "timestep too small" in lowered and coarse and coarse.group(1) in FINER and in_transient:
        step = coarse.group(1)
        print(f"loop_bench: {name}: time step collapsed at {step}, repeating at {FINER[step]}", file=sys.stderr)
        os.replace(log, os.path.join(folder, f"{name}.{step}.log"))
        with open(run_inc, "w") as handle:
            handle.write(run_text.replace(coarse.group(0), coarse.group(0).replace(step, FINER[step])))
        text, again = run_folder_deck(folder, deck, name)
        return text, cpu + again
    marks = [mark for mark in FAILURE_MARKS if mark in lowered]
    if returncode != 0 or marks:
        raise SimulationError(f"{name}: ngspice exit {returncode}, {marks or 'no mark'}; see {log}")
    return text, cpu


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# (S0, S1, S2) by sextant of the ring's period, from P1's rising crossing
SEXTANT = {(1, 1, 0): 0, (1, 0, 0): 1, (1, 0, 1): 2, (0, 0, 1): 3, (0, 1, 1): 4, (0, 1, 0): 5}
FIRST_EDGE = 1.0e-9


def early_late(sextant, target=TARGET_BOUNDARY):
    """+1 early, -1 late, 0 neither, as the logic decodes a sextant against its target boundary."""
    if sextant not in range(6):
        return 0
    cls = sextant % 3
    return 1 if cls == target % 3 else -1 if cls == (target - 1) % 3 else 0


class LoopRecord:
    """Waveforms of one loop run, read back from its folder."""

    def __init__(self, folder, vdd, shift=0.0):
        time, wave = measure.read_wrdata(os.path.join(folder, "loop.txt"),
                                         ["ref", "ckp", "ckn", "supply", "vbn", "ring", "inj"])
        self.time, self.wave = time, wave
        self.ref = measure.crossings(time, wave["ref"], vdd / 2, "rise")
        self.ref = self.ref[self.ref > FIRST_EDGE + shift]
        self.rise = measure.crossings(time, wave["ckp"] - wave["ckn"], 0.0, "rise")
        self.fall = measure.crossings(time, wave["ckp"] - wave["ckn"], 0.0, "fall")
        self.ring = measure.crossings(time, wave["ring"], 0.0, "rise")
        self.inj = measure.crossings(time, wave["inj"], vdd / 2, "rise")
        self.inj = self.inj[self.inj > FIRST_EDGE + shift]
        inj_fall = measure.crossings(time, wave["inj"], vdd / 2, "fall")
        self.ends = np.array([inj_fall[inj_fall > start][0] for start in self.inj if np.any(inj_fall > start)])
        self.centres = (self.inj[:len(self.ends)] + self.ends) / 2
        sample_time, sample = measure.read_wrdata(os.path.join(folder, "samples.txt"),
                                                  ["ckr", "s0", "s1", "s2", "lock"])
        self.ckr = measure.crossings(sample_time, sample["ckr"], vdd / 2, "rise")
        at = np.minimum(np.searchsorted(sample_time, self.ckr), len(sample_time) - 1)
        bits = [(sample[tap][at] > vdd / 2).astype(int) for tap in ("s0", "s1", "s2")]
        self.sextants = [SEXTANT.get(sample_bits, -1) for sample_bits in zip(*bits)]
        self.lock = (sample["lock"][at] > vdd / 2).astype(int)
        trace_time, trace = measure.read_wrdata(os.path.join(folder, "code.txt"), ["code", "sd"])
        at_ref = np.minimum(np.searchsorted(trace_time, self.ref), len(trace_time) - 1)
        self.codes = trace["code"][at_ref]
        self.sd = trace["sd"][at_ref]

    def between(self, edges, first, last):
        """Edges between REF edges first and last (indices into self.ref)."""
        return edges[(edges > self.ref[first]) & (edges < self.ref[last])]

    def pulses(self, first, last):
        """Pulse starts of the REF cycles first..last, the cycles' boundaries for the per-cycle figures."""
        return self.inj[(self.inj > self.ref[first]) & (self.inj < self.ref[last] + T_REF / 2)]


# Step run: pull-in from the start kick, a REF step of T/4 whose last cycles are the settled
# window, then steps of +T/8 and -T/8 for the model's comparison.
PULL_IN = 4
QUARTER_CYCLES = 14
SETTLE_TAIL = 10
SETTLED_CYCLES = 8
EIGHTH_CYCLES = 5
QUARTER_AT = PULL_IN
EIGHTH_AT = QUARTER_AT + QUARTER_CYCLES
BACK_AT = EIGHTH_AT + EIGHTH_CYCLES
STEP_CYCLES = BACK_AT + EIGHTH_CYCLES
MODEL_BEFORE = 4
# The model's run turns injection on two cycles after its start, and then pulls in.
MODEL_LEAD = 24
END_CYCLES = 3


def step_edges(n):
    """REF edges of the step run: T/4 later from QUARTER_AT, T/8 more from EIGHTH_AT, back from BACK_AT."""
    period = T_REF / n
    shifts = [0.0] * QUARTER_AT + [period / 4] * (EIGHTH_AT - QUARTER_AT)
    shifts += [3 * period / 8] * (BACK_AT - EIGHTH_AT) + [period / 4] * (STEP_CYCLES + 1 - BACK_AT)
    return [FIRST_EDGE + k * T_REF + shift for k, shift in enumerate(shifts)]


# The held code comes from the curve sweep's free-running period, and the simulated ring's
# frequency moves by about 0.05% for each picosecond of time step, so the step run takes the
# sweep's own step (doc/notes/loop-time-step-accuracy.md).
STEP_RUN_STEP = SWEEP_STEP


def step_plan(n, band, code, sd, state_b=False, target=TARGET_BOUNDARY, coarse=RANGE):
    # The FTL is held: its acquisition gear moves the code a step a cycle until the lock
    # window of 6N cycles has passed, which would walk the locked phase through the run.
    return Plan("loop", n, band, code, sd, start_control(True), step_edges(n), step=STEP_RUN_STEP, coarse=coarse,
                state_b=state_b, target=target)


# Direction run: from 0.3% fast of the settled code with the FTL free, then from 0.3% slow.
DIRECTION_OFFSET = 0.003
# The first pulse comes at REF edge 3. A sample reaches the code three REF edges after its own, so
# the code at REF edge 6 is the last one moved by a sample that no pulse had corrected yet.
DIRECTION_PULL_IN = 6
DIRECTION_COUNT = 5
DIRECTION_MOVE = 3
DIRECTION_STEP = "3p"
SWITCH_AT = DIRECTION_PULL_IN + DIRECTION_COUNT
SLOW_FROM = SWITCH_AT + 1
# the FTL still acts on two samples taken before the load
SLOW_COUNT_FROM = SLOW_FROM + 2
DIRECTION_CYCLES = SLOW_COUNT_FROM + DIRECTION_COUNT
# REF starts a quarter of the ring's period after FIRST_EDGE. With REF at FIRST_EDGE the start
# kick put the first pulse (REF edge 3) within 0.1 of a period of the curve's unstable zero at
# every corner at N = 16, and at tt and ss_cold the fast side was still pulling in when its count
# ended. From a 0 V start (UIC_SETTLE) the ring takes its phase from REF's first edge instead, so
# the delay does not move that start.
DIRECTION_REF_DELAY = 0.25
# only the codes at REF edges are read, so the run stops soon after its last edge
DIRECTION_TAIL = 0.1


def direction_starts(code, codes_per_pct):
    """Codes 0.3% fast and 0.3% slow of the settled code. The ring slows as the code rises."""
    if not codes_per_pct or not codes_per_pct > 0:
        raise ValueError(f"the DAC's codes per percent must be positive, not {codes_per_pct!r}")
    offset = max(1, int(round(100 * DIRECTION_OFFSET * codes_per_pct)))
    return {"fast": max(0, code - offset), "slow": min(1023, code + offset)}


def direction_edges(n):
    if not n > 0:
        raise ValueError(f"N must be positive, not {n!r}")
    start = FIRST_EDGE + DIRECTION_REF_DELAY * T_REF / n
    return [start + k * T_REF for k in range(DIRECTION_CYCLES + 1)]


def direction_plan(n, band, code, sd, codes_per_pct, target=TARGET_BOUNDARY, coarse=RANGE):
    starts = direction_starts(code, codes_per_pct)
    control = start_control(False)
    edges = direction_edges(n)
    # the slow start's code is loaded at the CKR edge after REF edge SLOW_FROM - 1
    writes = code_writes(SLOW_FROM - 3, starts["slow"], control)
    codes = set(reach(starts["fast"], DIRECTION_CYCLES)) | set(reach(starts["slow"], DIRECTION_CYCLES))
    return Plan("direction", n, band, starts["fast"], sd, control, edges, writes, step=DIRECTION_STEP, coarse=coarse,
                codes=codes, target=target, tail=DIRECTION_TAIL), starts


def ftl_direction(codes, starts, code):
    """1 when the FTL moved the code toward the settled code from both starts once the ring had locked.

    While the injection pulls the ring in over the first cycles, the samples
    read the pull-in's own direction and the acquisition gear follows it a
    code a cycle, whatever the frequency error. Each side's move is therefore
    counted over DIRECTION_COUNT cycles after its pull-in, and its whole move
    is printed too.
    """
    if len(codes) < DIRECTION_CYCLES + 1:
        raise measure.MeasurementError(f"the direction run holds {len(codes)} REF edges, "
                                       f"{DIRECTION_CYCLES + 1} needed")
    spans = {"fast": (0, DIRECTION_PULL_IN, SWITCH_AT), "slow": (SLOW_FROM, SLOW_COUNT_FROM, DIRECTION_CYCLES)}
    figures, right = {}, 0
    for side, (loaded, first, last) in spans.items():
        start = starts[side]
        if int(codes[loaded]) != start:
            raise measure.MeasurementError(f"the {side} start code is {int(codes[loaded])}, not {start}")
        sign = 1 if start < code else -1
        toward = sign * int(codes[last] - codes[first])
        figures[f"ftl_move_{side}_codes"] = toward
        figures[f"ftl_move_{side}_whole_codes"] = sign * int(codes[last] - codes[loaded])
        right += int(toward >= DIRECTION_MOVE)
    figures["ftl_direction"] = int(right == 2)
    return figures


# Free run at the slow corners, where the spur row is judged: the transistor loop from the state in
# which the model's search handed over to ACQUIRE (the calibrated range, band and code, and the
# target and SD that the logic found), every other register at its reset value and the FTL free.
# The acquisition gear walks the code to where SMP straddles the target boundary on transistors,
# and the spur is read over the last FREE_SETTLED cycles, once the code has settled.
FREE_CORNERS = ("ss_hot", "ss_cold")
FREE_CYCLES = 40
FREE_SETTLED = 8
# The acquisition gear moves a code a cycle and hears of its move three cycles later, so in
# settled lock the code dithers over about six codes. Settled means the median of the last
# FREE_SETTLED cycles within FREE_CODE_TREND codes of the median of the FREE_SETTLED before.
FREE_CODE_TREND = 2
FTL_RESET = 0x3617


def free_plan(n, search, target):
    edges = [FIRST_EDGE + DIRECTION_REF_DELAY * T_REF / n + k * T_REF for k in range(FREE_CYCLES + 1)]
    plan = Plan("free", n, search["band"], search["code"], search["sd"], CTRL_RUN | CTRL_SKIP_CAL, edges,
                step=STEP_RUN_STEP, coarse=search["coarse"], codes=reach(search["code"], FREE_CYCLES),
                target=target, tail=DIRECTION_TAIL)
    plan.presets["PRESET_FTL"] = (FTL_RESET & ~(0x3 << 9)) | target << 9
    return plan


def free_figures(record, n, target):
    """The code's move, early and late counts and the spur once the code has settled, from the free run."""
    if len(record.ref) < FREE_CYCLES or len(record.codes) < FREE_CYCLES:
        raise measure.MeasurementError(f"the free run holds {len(record.ref)} REF edges, {FREE_CYCLES} needed")
    settled = (FREE_CYCLES - 1 - FREE_SETTLED, FREE_CYCLES - 1)
    codes = record.codes[settled[0]:settled[1] + 1]
    before = record.codes[settled[0] - FREE_SETTLED:settled[0] + 1]
    reads = [early_late(sextant, target) for sextant in record.sextants]
    tail = [read for read, when in zip(reads, record.ckr) if when > record.ref[settled[0]]]
    figures = {"free_code_start": int(record.codes[0]), "free_code_end": int(np.median(codes)),
               "free_code_move": int(np.median(codes)) - int(record.codes[0]),
               "free_code_span": int(np.max(codes) - np.min(codes)),
               "free_code_trend": int(np.median(codes) - np.median(before)),
               "free_early": reads.count(1), "free_late": reads.count(-1), "free_neither": reads.count(0),
               "free_early_settled": tail.count(1), "free_late_settled": tail.count(-1),
               "free_locked": int(is_locked_between(record, n, *settled))}
    rise, fall = record.between(record.rise, *settled), record.between(record.fall, *settled)
    pulses = record.pulses(*settled)
    figures["free_correction_ps"] = 1e12 * worst_magnitude(
        [measure.correction(edges[(edges >= pulses[0]) & (edges < pulses[-1])], pulses, n)
         for edges in (record.rise, record.fall)])
    spur = measure.spur_both_edges_dbc(rise, fall, F_REF)
    # a code still walking has not reached the state whose spur the row asks for
    if abs(figures["free_code_trend"]) <= FREE_CODE_TREND and figures["free_locked"]:
        figures["spur_dbc"] = spur
    else:
        print(f"loop_bench: free run: the code has not settled (moved {figures['free_code_trend']} codes over the "
              f"last {FREE_SETTLED} cycles, locked {figures['free_locked']}), so no spur is given", file=sys.stderr)
    figures["free_spur_dbc"] = spur
    return figures


# SD check: the locked loop with the FTL free at SD four codes (about 2 ps) either side of the
# chosen one, a pulse dropped now and then, and the early/late of the sample one REF cycle after
# each drop, decoded against the FTL's target boundary.
SD_SPREAD = 4
SD_STEP_GEAR = 2
SD_DROPS = (14, 20, 26)
SD_CYCLES = 29


def sd_plans(n, band, code, sd, coarse=RANGE, target=TARGET_BOUNDARY):
    control = start_control(False)
    writes = [write for cycle in SD_DROPS for write in drop_writes(cycle, control)]
    edges = [FIRST_EDGE + k * T_REF for k in range(SD_CYCLES + 1)]
    return {side: Plan(f"sd_{side}", n, band, code, min(SD_TOP, max(0, sd + sign * SD_SPREAD)), control, edges,
                       writes, step=DIRECTION_STEP, acquisition_step=SD_STEP_GEAR,
                       codes=reach(code, SD_CYCLES, SD_STEP_GEAR), coarse=coarse, target=target)
            for side, sign in (("low", -1), ("high", 1))}


def reads_after_drops(record, drops=SD_DROPS, target=TARGET_BOUNDARY):
    """Early (+1) or late (-1) of the sample at REF edge c + 2 for each drop written in cycle c.

    The detector retimes its samples on CKR's falling edge, so the sample of
    REF edge j is read at the CKR rising edge that follows REF edge j + 1.
    """
    reads = []
    for cycle in drops:
        if cycle + 3 >= len(record.ref):
            raise measure.MeasurementError(f"the record ends before the read of the drop in cycle {cycle}")
        later = np.flatnonzero(record.ckr > record.ref[cycle + 3] - T_REF / 4)
        if not len(later):
            raise measure.MeasurementError(f"no CKR edge after the drop in cycle {cycle}")
        reads.append(early_late(record.sextants[later[0]], target))
    return reads


def sd_flips(reads):
    """1 when every read at the lower SD is early and every read at the higher SD late."""
    return int(all(read == 1 for read in reads["low"]) and all(read == -1 for read in reads["high"]))


def ring_phases(record, n, first, last):
    """Ring phase at each pulse centre of REF cycles first..last, as a fraction of the period after P1's rise."""
    period = T_REF / n
    centres = record.centres[(record.centres > record.ref[first]) & (record.centres < record.ref[last])]
    before = np.searchsorted(record.ring, centres) - 1
    if np.any(before < 0):
        raise measure.MeasurementError("a pulse comes before the ring's first crossing")
    return ((centres - record.ring[before]) / period) % 1.0


def step_figures(setup, record, n, cpu):
    """Figures of the step run."""
    period = T_REF / n
    phase = measure.phase_per_cycle(record.ref, record.rise, period)
    # The window ends a cycle ahead of the +T/8 step, since REF edge EIGHTH_AT is already late.
    settled = (EIGHTH_AT - 1 - SETTLED_CYCLES, EIGHTH_AT - 1)
    figures = {"locked": int(is_locked_between(record, n, *settled)),
               "locked_end": int(is_locked_between(record, n, STEP_CYCLES - END_CYCLES, STEP_CYCLES))}

    def rising_falling(function):
        pulses = record.pulses(*settled)
        if len(pulses) != SETTLED_CYCLES + 1:
            raise measure.MeasurementError(f"{len(pulses)} pulses in the settled window of {SETTLED_CYCLES} cycles")
        return [function(edges[(edges >= pulses[0]) & (edges < pulses[-1])], pulses, n)
                for edges in (record.rise, record.fall)]

    def half_periods():
        spans = [settled, (STEP_CYCLES - EIGHTH_CYCLES + 2, STEP_CYCLES)]
        halves = [measure.half_periods(record.between(record.rise, *span), record.between(record.fall, *span), period)
                  for span in spans]
        return 100 * min(low for low, _ in halves), 100 * max(high for _, high in halves)

    window = (record.ref[settled[0]], record.ref[settled[1]])
    vbn = record.wave["vbn"][(record.time > window[0]) & (record.time < window[1])]
    measurements = {
        # A phase still moving at the end of the quarter step raises NotSettledError, and the
        # figure is left out, so the row fails.
        "settle_cycles": lambda: measure.settle_cycles(phase[:EIGHTH_AT], QUARTER_AT, tail=SETTLE_TAIL),
        "power_mw": lambda: 1e3 * measure.supply_power(record.time, record.wave["supply"], setup.vdd, *window),
        "spur_dbc": lambda: measure.spur_both_edges_dbc(record.between(record.rise, *settled),
                                                        record.between(record.fall, *settled), F_REF),
        "correction_ps": lambda: 1e12 * worst_magnitude(rising_falling(measure.correction)),
        "edge_shift_ps": lambda: 1e12 * max(rising_falling(measure.edge_shift)),
        ("half_period_min_pct", "half_period_max_pct"): half_periods,
        "period_step_pct": lambda: 100 * measure.period_step(record.rise, record.ref[settled[0]:settled[1] + 1], n),
        "vbn_ripple_mv": lambda: 1e3 * float(np.max(vbn) - np.min(vbn)),
    }
    # A figure that can't be measured (an unlocked ring has no half-periods in lock) is left
    # out, so its row fails as missing.
    for names, measurement in measurements.items():
        try:
            values = measurement()
        except measure.MeasurementError as error:
            print(f"loop_bench: {names}: {error}", file=sys.stderr)
            continue
        if isinstance(names, tuple):
            figures.update(zip(names, values))
        else:
            figures[names] = values
    held = record.sextants[-EIGHTH_CYCLES:]
    figures["sextant_last"] = max(set(held), key=held.count)
    figures["code_first"] = int(record.codes[0])
    figures["code_last"] = int(record.codes[-1])
    figures["loop_cpu_s"] = cpu
    return figures, phase


def is_locked_between(record, n, first, last):
    return measure.is_locked(record.ref[first:last + 1], record.rise, n, tail=last - first)


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise measure.MeasurementError("no values to pick from")
    return max(values, key=abs)


# The model moves the phase at once at each pulse, while the ring's edges inside the pulse are still
# being pulled and its amplitude takes a few periods to recover, which moves the phase a little
# more. The response is read at the first rise this many periods after the pulse's end, where reads
# at 4 and 8 periods agree within 0.1 ps.
RESPONSE_AFTER = 4.0


def transistor_response(record, n, step_at):
    """Delay from each pulse centre to the ring's first rise clear of it, MODEL_BEFORE cycles before the step on."""
    period = T_REF / n
    if step_at < MODEL_BEFORE or step_at + EIGHTH_CYCLES > len(record.ref):
        raise measure.MeasurementError(f"the record's {len(record.ref)} REF edges do not hold the step at {step_at}")
    inside = ((record.centres > record.ref[step_at - MODEL_BEFORE]) &
              (record.centres < record.ref[step_at + EIGHTH_CYCLES - 1] + T_REF / 2))
    centres, clear = record.centres[inside], record.ends[inside] + RESPONSE_AFTER * period
    delays = measure.phase_per_cycle(clear, record.ring, period) + clear - centres
    if len(delays) != MODEL_BEFORE + EIGHTH_CYCLES:
        raise measure.MeasurementError(f"{len(delays)} pulses around the step at REF edge {step_at}")
    return delays


def ring_drift(record, n, step_at):
    """The ring's drift from N x REF over a reference period, over the MODEL_BEFORE cycles ahead of the step."""
    pulses = record.pulses(step_at - MODEL_BEFORE, step_at - 1)
    if len(pulses) != MODEL_BEFORE:
        raise measure.MeasurementError(f"{len(pulses)} pulses in the {MODEL_BEFORE} cycles before REF edge {step_at}")
    edges = record.ring[(record.ring >= pulses[0]) & (record.ring < pulses[-1])]
    return measure.correction(edges, pulses, n)


def response_gap(model, transistor, before, step):
    """Largest gap between two step responses, each against its own mean before the step, as a share of the step.

    A response that settles into the other lock state misses by half a period, 400% of T/8.
    """
    model, transistor = np.asarray(model, float), np.asarray(transistor, float)
    count = min(len(model), len(transistor))
    if before < 1 or count < before + 2:
        raise measure.MeasurementError(f"{count} cycles with {before} before the step leave nothing to compare")
    model, transistor = model[:count], transistor[:count]
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise measure.MeasurementError("a response holds a missing cycle")
    gap = (transistor - np.mean(transistor[:before])) - (model - np.mean(model[:before]))
    return 100 * float(np.max(np.abs(gap[before:]))) / abs(step)


def model_error_pct(parameters, record, n, band, sd, folder, coarse=RANGE):
    """model_error_pct: the worse of the +T/8 and -T/8 steps, the model started from the transistors' state.

    The model gets the transistors' code, SD and ring phase at the pulse
    MODEL_BEFORE cycles ahead of each step, so both stay in one lock state,
    and MODEL_LEAD cycles to lock before its step. Its ring also takes the
    transistors' own drift between pulses at the held code, so that both lock
    at one point of the curve, whose slope is steep on the early side.
    """
    from benches import model_bench
    from model import ilcm

    period = T_REF / n
    data = dict(parameters)
    data["registers"] = dict(parameters.get("registers", {}), TRIM=trim_register(sd))
    fitted = ilcm.Parameters(data).for_n(n)
    errors = {}
    for name, step_at, step in (("up", EIGHTH_AT, period / 8), ("down", BACK_AT, -period / 8)):
        transistor = transistor_response(record, n, step_at)
        phase = float(ring_phases(record, n, step_at - MODEL_BEFORE, step_at - MODEL_BEFORE + 1)[0])
        code = int(record.codes[step_at])
        drift = ring_drift(record, n, step_at)
        own = fitted.tuning.frequency(band, code, fitted.temperature, coarse) * (1 + fitted.inj_shift)
        offset = n / (T_REF + drift) / own - 1
        print(f"step_{name}_drift_ps = {1e12 * drift:.4g}")
        print(f"step_{name}_model_offset_pct = {100 * offset:.4g}")
        delays, index = model_bench.phase_step_response(data, n, band, code, step, os.path.join(folder, name),
                                                        before=MODEL_LEAD, after=EIGHTH_CYCLES,
                                                        phase=phase, control=start_control(True), offset=offset,
                                                        coarse=coarse)
        model = np.asarray(delays[index - MODEL_BEFORE:index + EIGHTH_CYCLES])
        errors[name] = response_gap(model, transistor, MODEL_BEFORE, step)
        move = {"model": model, "transistor": transistor}
        for side, values in move.items():
            print(f"step_{name}_move_{side}_ps = {1e12 * (values[-1] - np.mean(values[:MODEL_BEFORE])):.4g}")
        print(f"model_error_{name}_pct = {errors[name]:.4g}")
    return max(errors.values())


def plot_lock(record, phase, path):
    """Lock transient: output phase against REF and the DAC code, cycle by cycle."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    upper.plot(range(len(phase)), [1e12 * value for value in phase], marker=".", linewidth=1)
    upper.set_ylabel("CKP after REF (ps)")
    lower.step(range(len(record.codes)), record.codes, where="post")
    lower.set_ylabel("DAC code")
    lower.set_xlabel("reference cycle")
    for axis in (upper, lower):
        for at in (QUARTER_AT, EIGHTH_AT, BACK_AT):
            axis.axvline(at, color="grey", linestyle=":")
        axis.grid(alpha=0.3)
    upper.set_title("REF steps of T/4, +T/8 and -T/8 at the dotted lines", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def settled_codes(setup, n):
    """The model fitted at this corner, and the band, code and SD where the model with the logic settles.

    The fit takes the corner's tuning and phase-transfer curve on transistors;
    the start-up ramp, the divider count and the drift belong to bench model,
    so typical values stand in for them here. Every register stays at reset,
    and the logic calibrates, finds its target and SD, and aligns by itself in
    the model. A model that does not lock, or whose alignment loop does not
    settle, leaves no state to start the transistors from, and the bench fails.
    Also returns the target, the range, and the state where the search handed
    over to ACQUIRE (range, band, code, SD).
    """
    from benches import model_bench
    from model import tuning as fit

    tuning, band, _ = model_bench.measure_tuning(setup, n)
    tuned = int(min(1023, max(0, round(tuning.code_for(band, n * F_REF)))))
    print(f"model_tune_band = {band}")
    print(f"model_tune_code = {tuned}")
    print(f"model_dac_gain_ppm = {tuning.per_code * 1e6:.4g}")
    ptc = model_bench.measure_ptc(setup, n, band, tuned)
    low, high = ptc["lock_range_pct"]
    print(f"model_lock_range_low_pct = {low:.4g}")
    print(f"model_lock_range_high_pct = {high:.4g}")
    # The tuning fit misses the ring by up to a quarter percent, which each pulse would then have to
    # pull back. The sweep ran free at the tuned code after its last pulse, so that period sets the
    # band's own error.
    print(f"model_tune_miss_pct = {100 * (T_REF / n / ptc['free_period'] - 1):.4g}")
    tuning = model_bench.refine_tuning(tuning, band, tuned, ptc["free_period"])
    parameters, _ = model_bench.fit_parameters(tuning, fit.corner_temperature(setup.header), ptc, None, 0)
    band, code, sd, run = model_bench.calibrated_state(parameters, n, os.path.join(setup.folder, "model_calibrated"))
    coarse, target, search = run["coarse"], run["target"], run["search"]
    if search is None or run.get("limited"):
        raise ModelError(f"the model's search for the target and SD did not hand over cleanly ({search}, "
                         f"limited {run.get('limited')})")
    for name in ("coarse", "band", "code", "sd"):
        print(f"model_search_{name} = {search[name]}")
    print(f"model_settled_range = {coarse}")
    print(f"model_settled_band = {band}")
    print(f"model_settled_code = {code}")
    print(f"model_settled_sd = {sd}")
    print(f"model_settled_code_span = {run['code_span'][1] - run['code_span'][0]}")
    print(f"model_align_cycles = {run['cycles']}")
    print(f"model_settled_state = {run['state']}")
    if run.get("c_ps") is not None:
        print(f"model_correction_ps = {run['c_ps']:.4g}")
    multiple, level = model_bench.drop_tone_dbc(run, n)
    print(f"model_drop_tone_dbc = {level:.4g}")
    print(f"model_drop_tone_multiple = {multiple}")
    print(f"model_ftl_target = {target}")
    codes_per_pct = 0.01 / abs(tuning.per_code)
    return band, code, sd, codes_per_pct, parameters, target, coarse, search


def sd_check(setup, n, band, code, sd, workers=2, coarse=RANGE, target=TARGET_BOUNDARY):
    """The post-drop reads at SD SD_SPREAD codes below and above the chosen one."""
    reads, cpu = {}, 0.0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {side: pool.submit(run_plan, setup, plan) for side, plan in sd_plans(n, band, code, sd, coarse, target).items()}
        for side, run in runs.items():
            folder, seconds, shift = run.result()
            record = LoopRecord(folder, setup.vdd, shift)
            reads[side] = reads_after_drops(record, target=target)
            cpu += seconds
            print(f"sd_{side} = {int(record.sd[-1])}")
            print(f"sd_{side}_reads = {' '.join(str(read) for read in reads[side])}")
            print(f"sd_{side}_codes = {' '.join(str(int(value)) for value in record.codes)}")
            print(f"sd_{side}_sextants = {' '.join(str(value) for value in record.sextants)}")
    print(f"sd_read_flips = {sd_flips(reads)}")
    print(f"sd_cpu_s = {cpu:.4g}")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop", "sd"])
    parser.add_argument("--corner", help="standalone run at this corner of the limits file")
    parser.add_argument("--run", default=None, help="run folder for a standalone run")
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--plot", default=None)
    parser.add_argument("--band", type=int, help="preset band, skipping the model")
    parser.add_argument("--code", type=int, help="preset DAC code, skipping the model")
    parser.add_argument("--range", type=int, default=RANGE, choices=range(4), help="preset range, with --band and --code")
    parser.add_argument("--sd", type=int, default=SD_MID, help="preset SD code, with --band and --code")
    parser.add_argument("--target", type=int, default=TARGET_BOUNDARY, choices=[0, 1, 2],
                        help="FTL target boundary, with --band and --code")
    parser.add_argument("--codes-per-pct", type=float, help="DAC codes for 1%% of frequency, skipping the model")
    parser.add_argument("--state-b", action="store_true", help="start the ring half a period away")
    runs = parser.add_mutually_exclusive_group()
    runs.add_argument("--no-direction", action="store_true", help="leave out the FTL direction run")
    runs.add_argument("--direction-only", action="store_true", help="the FTL direction run alone")
    parser.add_argument("--workers", type=int, default=2, help="transistor runs at once")
    args = parser.parse_args()
    if args.corner:
        setup = setup_standalone(args.corner, args.run or os.path.join(ROOT, "build", "bench", args.corner))
    else:
        setup = setup_from_signoff()
    try:
        parameters = None
        if args.band is not None and args.code is not None:
            band, code, sd, codes_per_pct = args.band, args.code, args.sd, args.codes_per_pct
            target, coarse = args.target, args.range
            search = {"coarse": coarse, "band": band, "code": code, "sd": sd}
        else:
            band, code, sd, codes_per_pct, parameters, target, coarse, search = settled_codes(setup, args.n)
        own = resource.getrusage(resource.RUSAGE_SELF)
        fit_cpu = child_cpu_seconds() + own.ru_utime + own.ru_stime
        print(f"preset_range = {coarse}")
        print(f"preset_band = {band}")
        print(f"preset_code = {code}")
        print(f"preset_sd = {sd}")
        if args.bench == "sd":
            sd_check(setup, args.n, band, code, sd, args.workers, coarse, target)
            return
        if not args.no_direction and not codes_per_pct:
            raise SimulationError("the direction run needs the DAC's codes per percent")

        # the step, direction and free runs are independent decks
        figures, record = {}, None
        free_run = setup.corner in FREE_CORNERS and not args.direction_only
        with ThreadPoolExecutor(max_workers=args.workers + int(free_run)) as pool:
            step = direction = free = None
            if free_run:
                free = pool.submit(run_plan, setup, free_plan(args.n, search, target))
            if not args.direction_only:
                step = pool.submit(run_plan, setup, step_plan(args.n, band, code, sd, args.state_b, target, coarse))
            if not args.no_direction:
                plan, starts = direction_plan(args.n, band, code, sd, codes_per_pct, target, coarse)
                direction = pool.submit(run_plan, setup, plan)
            if step is not None:
                folder, cpu, shift = step.result()
                record = LoopRecord(folder, setup.vdd, shift)
                figures, phase = step_figures(setup, record, args.n, cpu)
            if direction is not None:
                folder, direction_cpu, shift = direction.result()
                figures.update(ftl_direction(LoopRecord(folder, setup.vdd, shift).codes, starts, code))
                figures["direction_cpu_s"] = direction_cpu
            if free is not None:
                # the spur row is judged on the free run here; the step run's spur has the FTL held
                if "spur_dbc" in figures:
                    figures["spur_held_dbc"] = figures.pop("spur_dbc")
                folder, free_cpu, shift = free.result()
                figures.update(free_figures(LoopRecord(folder, setup.vdd, shift), args.n, target))
                figures["free_cpu_s"] = free_cpu
        if parameters is not None and record is not None:
            figures["model_error_pct"] = model_error_pct(parameters, record, args.n, band, sd,
                                                         os.path.join(setup.folder, "model_step"), coarse)
        own = resource.getrusage(resource.RUSAGE_SELF)
        figures["fit_cpu_s"] = fit_cpu
        figures["bench_cpu_s"] = child_cpu_seconds() + own.ru_utime + own.ru_stime
        print_figures(figures)
        if args.plot and record is not None:
            plot_lock(record, phase, args.plot)
    except (SimulationError, measure.MeasurementError, ModelError) as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
