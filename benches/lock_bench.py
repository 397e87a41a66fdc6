#!/usr/bin/env python3
"""naplock lock bench: tuning near N x REF, the phase-transfer curve and the sampler timing."""
import argparse
import os
import resource
import sys

import numpy as np

from benches import measure, ptc, smp_budget
from benches import spice as bench

F_REF = bench.F_REF
T_REF = bench.T_REF
DIVIDES = (14, 16, 18)

# Row lock_range is held at the slow corners only, so the sweeps run there alone.
SLOW_CORNERS = ("ss_hot", "ss_cold")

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
# The lock bench's own tuning only places the sweeps near N x REF, where a few tenths of a
# percent change nothing in the curve, so each setting gets a shorter count.
LOCK_TUNE_WINDOW = 1.6e-9
LOCK_TUNE_SETTLE = 0.7e-9
LOCK_TUNE_STEP = "4p"

# sweep of single pulses, one transient for each N, all run at once
PULSES = 14
# Each gap is this many ring periods plus a random fraction. The fit needs the 2 edges ahead
# of a pulse's start and the 3rd after it, so the next pulse must come 0.3 of a period past
# the 3rd to leave its own start (a fifth of a period ahead of its centre) clear. Against 3
# skipped edges and 2 fitted after, this moved the corrections by 0.24 to 0.34 ps and the
# lock range by 0.006% (ss_cold, 14 pulses at each N).
SPACING_CYCLES = 3.3
SEED = 11
# Random phases leave a gap over the stable zero often enough that the fit there gives a
# steep slope or no stable zero (beta 2.45 at N = 18 in the CI run of 070086c, up to 6.9 with
# the SMP path of 8ff8424, whose load on ref_buf moved every pulse phase). Each N therefore
# gets four more pulses with stepped gaps that land them across the zero (ptc.locked_times),
# which add 6% to the sweep's simulated time. On 14 random phases of a typical curve the fit
# gave beta over 2 or no stable zero in 3 to 6% of seeds, and with the four added in 0.3%.
LOCKED_PULSES = {14: 4, 16: 4, 18: 4}
LOCKED_REACH = 0.08
REF_HIGH = 0.4e-9
FIT = {"before": 2, "skip": 2, "after": 1}
# The ring is differential, so the curve repeats every half period. Against a 48-pulse sweep
# (ss_cold, N = 16) the first harmonic moved the range by 0.003% only, while the 8th took the
# fit's residual from 0.63 to 0.24 ps. On 14 pulses, harmonics 1, 2, 4 and 6 put beta 35% high,
# and 2, 4, 6 and 8 within 10%.
HARMONICS = (2, 4, 6, 8)
FIT_LIMIT = 2e-12
# INJ_EN rises with each switch of band, code, N and PW, and the first pulse comes
# SEGMENT_SETTLE later. From the operating point the ring's period still drifted 0.4% over
# the first 2 ns (ss_cold, N = 14), so the first segment waits longer. Once the last pulse's
# fitted edges have passed, INJ_EN falls and the ring runs free with REF idle. Its period is
# counted over FREE_SPAN from FREE_GAP on, since it still grew by 0.1% over the first 0.3 ns and
# then by about 0.01% a period (ss_cold, N = 18).
SEGMENT_SETTLE = 1.1e-9
FIRST_SETTLE = 3.0e-9
TAIL_CYCLES = 3.5
FREE_GAP = 0.3e-9
FREE_SPAN = 0.75e-9

# About 50 points an output cycle. Where Newton stalls at an edge, the run is repeated at the
# shared decks' 2 ps step, and from there at 1 ps.
MAX_STEP = "3p"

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
# SD at its mid code, where the logic resets it
SMP_DELAY_CODE = bench.SD_MID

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


def code_bits(code):
    bits = {f"T{k}": int((code >> 6) > k) for k in range(15)}
    bits.update({f"L{k}": (code >> k) & 1 for k in range(6)})
    return bits


def pin_levels(n, band, code, pw=0, sd=SMP_DELAY_CODE, coarse=bench.RANGE):
    """Every static control pin of the top at one setting."""
    bits = {f"B{k}": (band >> k) & 1 for k in range(5)}
    bits.update(bench.range_bits(coarse))
    bits.update(code_bits(code))
    bits.update({f"NS{k}": (n >> k) & 1 for k in range(5)})
    bits.update(bench.trim_bits(sd, pw))
    return bits


def controls(settings):
    """Control pins for a run that holds ``settings``, a list of (switch time, pin levels).

    A pin that changes during the run is driven through a kit buffer from a PWL with 20 ps
    edges. A pin that holds one level is tied to it through 1 kOhm, about a kit buffer's
    output resistance. The 40-odd buffers were a quarter of the deck's devices.
    """
    lines = []
    for pin in settings[0][1]:
        levels = [(time, levels[pin]) for time, levels in settings]
        if all(bit == levels[0][1] for _, bit in levels):
            lines.append(f"Rb_{pin} {pin} {bench.level(levels[0][1])} {{1k*rfac}}")
            continue
        points = [f"0 {{vdd*{levels[0][1]}}}"]
        for (_, before), (time, bit) in zip(levels, levels[1:]):
            if bit != before:
                points += [f"{time - 20e-12:.5e} {{vdd*{before}}}", f"{time:.5e} {{vdd*{bit}}}"]
        lines.append(f"V_{pin} src_{pin} 0 PWL({' '.join(points)})\n{bench.driver(pin, 'src_' + pin)}")
    return "\n".join(lines)


def reference(edges, highs):
    """REF through kit inverters, rising at each edge and high for the matching time in ``highs``."""
    points = ["0 0"]
    for edge, high in zip(edges, highs):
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
         "v(xtop.xpd.hold2)-v(xtop.xpd.hold_bar2) "
         "v(xtop.P1) v(xtop.N1) v(xtop.P2) v(xtop.N2) v(xtop.P3) v(xtop.N3)")
SAVE_NAMES = ["ref", "d1", "d3", "inj", "smp", "vbn", "sense1", "sense2", "sense3", "hold1", "hold2", "hold3",
              "p1", "n1", "p2", "n2", "p3", "n3"]


def saved_nodes(saves):
    """Every node voltage that the wrdata expressions read, for a .save line."""
    nodes = []
    for term in saves.replace("-", " ").split():
        if term not in nodes:
            nodes.append(term)
    return " ".join(nodes)


def deck(setup, title, control_lines, ref, stop, name, step=MAX_STEP):
    # only the nodes read back are stored
    return f"""{title}
{bench.includes(setup)}
VDD VDD 0 {{vdd}}
VDDL VDDL 0 {{vdd}}
{ref}
{control_lines}
Xtop VDD 0 {bench.TOP_PINS} naplock
Cload_p CKP 0 20f
Cload_n CKN 0 20f
{bench.logic_input_loads()}
{bench.ring_kick()}
{bench.OPTIONS} klu
.save {saved_nodes(SAVES)}
.tran 1p {stop:.4e} 0 {step}
.control
run
wrdata {name}.txt {SAVES}
.endc
.end
"""


# Where no operating point converges (the tuning run at ss_hot), the bench goes on with a
# stronger shunt on every node. 1e7 ohm leaks at most 70 nA, under half the DAC's LSB.
OP_SHUNT = "rshunt=1e7"


def operating_point_failed(setup, name):
    with open(os.path.join(setup.folder, name + ".log"), errors="replace") as handle:
        return "transient op failed" in handle.read().lower()


def run(setup, name, text, step=MAX_STEP):
    """One run at ``step``, repeated where it fails in one of two known ways.

    Where the operating point fails, this run and every later one of the bench
    take OP_SHUNT. Where the step collapses, the run is repeated at the shared
    2 ps step, which goes to 1 ps if it must.
    """
    if getattr(setup, "op_shunt", False):
        text = text.replace("rshunt=1e8", OP_SHUNT)
    try:
        return bench.run_ngspice(setup, name, text)
    except bench.SimulationError as error:
        if operating_point_failed(setup, name):
            if "rshunt=1e8" not in text:
                raise
            print(f"lock_bench: {name}: no operating point, repeating with {OP_SHUNT}", file=sys.stderr)
            setup.op_shunt = True
            return run(setup, name, text, step)
        coarse = f" 0 {step}\n"
        if "timestep too small" not in str(error) or coarse not in text or step == bench.MAX_STEP:
            raise
        print(f"lock_bench: {name}: time step collapsed at {step}, repeating at {bench.MAX_STEP}", file=sys.stderr)
        return bench.run_ngspice(setup, name, text.replace(coarse, f" 0 {bench.MAX_STEP}\n"))


def read(setup, name):
    return measure.read_wrdata(os.path.join(setup.folder, name + ".txt"), SAVE_NAMES)


def edges_of(time, wave, key, edge="rise", level=0.0):
    return measure.crossings(time, wave[key], level, edge)


# Tuning

def tune_settings():
    return [(band, 512) for band in TUNE_BANDS] + [(TUNE_BANDS[0], 1023)]


def setting_range(setting):
    """The ring's range of a (band, code) or (band, code, range) setting."""
    return setting[2] if len(setting) > 2 else bench.RANGE


def tuning_run(setup, settings, name, window=WINDOW, settle=SWITCH_SETTLE, step=bench.MAX_STEP):
    """Free-running ring with the sampler clocked, one setting per ``window``; returns [(setting, period)].

    A setting is (band, code), in the ring's range 2, or (band, code, range).

    REF runs at 400 MHz throughout. Each setting is counted from ``settle`` after its
    switch until the next switch. The first switch is the operating point, ``SWITCH_LEAD``
    ahead of the first REF edge.
    """
    start = FIRST_REF - SWITCH_LEAD
    switches = [start + index * window for index in range(len(settings))]
    levels = [(0.0 if index == 0 else time, pin_levels(16, setting[0], setting[1], coarse=setting_range(setting)))
              for index, (time, setting) in enumerate(zip(switches, settings))]
    stop = start + len(settings) * window + 0.05e-9
    edges = list(np.arange(FIRST_REF, stop, T_REF))
    text = deck(setup, "naplock lock bench, tuning", controls(levels), reference(edges, [T_REF / 2] * len(edges)),
                stop, name, step)
    run(setup, name, text, step)
    time, wave = read(setup, name)
    ring = edges_of(time, wave, "d1")
    results = []
    for index, setting in enumerate(settings):
        first = switches[index] + settle
        last = switches[index] + window
        inside = ring[(ring >= first) & (ring < last)]
        if len(inside) < 5:
            raise measure.MeasurementError(f"setting {setting}: {len(inside)} ring edges in its window")
        period = (inside[-1] - inside[0]) / (len(inside) - 1)
        results.append((setting, period))
    return results


def choose_codes(tuned, divides=DIVIDES):
    """Band and code for each N from the tuning run.

    Period is close to linear in the band code at mid code, and the DAC's
    relative range is about the same on neighbouring bands.
    """
    period = dict(tuned)
    low, high = TUNE_BANDS
    per_band = (period[(high, 512)] - period[(low, 512)]) / (high - low)
    per_code = (period[(low, 1023)] - period[(low, 512)]) / 511 / period[(low, 512)]
    chosen = {}
    for n in divides:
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

class Segment:
    """One N's stretch of a sweep run: switch, settling, a free-running stretch, then single pulses."""

    def __init__(self, n, band, code, switch, pulses, seed, settle=SEGMENT_SETTLE, locked=0, coarse=bench.RANGE):
        self.n, self.band, self.code, self.coarse = n, band, code, coarse
        self.pw = pulse_width_code(n, band)
        self.period = 1 / (n * F_REF)
        self.switch = switch
        random = ptc.pulse_times(switch + settle, pulses, self.period, SPACING_CYCLES, seed)
        held = ptc.locked_times(random[-1], locked, self.period, LOCKED_REACH)
        self.pulses = np.concatenate([random, held])
        self.disable = self.pulses[-1] + TAIL_CYCLES * self.period
        self.free = self.disable + FREE_GAP
        self.end = self.free + FREE_SPAN

    def levels(self):
        return pin_levels(self.n, self.band, self.code, self.pw, coarse=self.coarse)


def plan_segments(chosen, divides, pulses=PULSES, seed=SEED, locked=None):
    """Segments for each N in turn, the first from the operating point, each later one after a switch."""
    locked = LOCKED_PULSES if locked is None else locked
    segments = []
    switch = 0.0
    for n in divides:
        settle = SEGMENT_SETTLE if segments else FIRST_SETTLE
        band, code = chosen[n][:2]
        segment = Segment(n, band, code, switch, pulses, seed + n, settle, locked.get(n, 0),
                          setting_range(chosen[n]))
        segments.append(segment)
        switch = segment.end
    return segments


def sweep_deck(setup, segments, name, step=MAX_STEP):
    """One transient through every segment."""
    levels = [(segment.switch, segment.levels()) for segment in segments]
    enable = []
    for segment in segments:
        enable += [(max(segment.switch, 0.1e-9), 1), (segment.disable, 0)]
    control_lines = controls(levels).split("\n")
    points = ["0 0"]
    for time, bit in enable:
        points += [f"{time:.5e} {{vdd*{1 - bit}}}", f"{time + 20e-12:.5e} {{vdd*{bit}}}"]
    control_lines += [f"V_INJ_EN src_INJ_EN 0 PWL({' '.join(points)})", bench.driver("INJ_EN", "src_INJ_EN")]
    edges = np.concatenate([segment.pulses for segment in segments])
    highs = [REF_HIGH] * len(edges)
    stop = segments[-1].end
    title = "naplock lock bench, PTC at N " + ", ".join(str(segment.n) for segment in segments)
    return deck(setup, title, "\n".join(control_lines), reference(edges, highs), stop, name, step)


def sweep_segments(chosen, divides, pulses=PULSES):
    """A segment for each N, each from the operating point."""
    return [plan_segments(chosen, (n,), pulses=pulses)[0] for n in divides]


def sweep_name(name, n, divides):
    return name if len(divides) == 1 else f"{name}_n{n}"


def sweeps_run(setup, chosen, divides, name, pulses=PULSES, step=MAX_STEP, workers=None):
    """The sweep for each N, each its own transient from the operating point, all at once.

    Returns (records, segments), a record for each segment.
    """
    from concurrent.futures import ThreadPoolExecutor

    segments = sweep_segments(chosen, divides, pulses)
    names = [sweep_name(name, n, divides) for n in divides]
    with ThreadPoolExecutor(max_workers=workers or len(divides)) as pool:
        runs = [pool.submit(run, setup, deck_name, sweep_deck(setup, [segment], deck_name, step), step)
                for deck_name, segment in zip(names, segments)]
        for future in runs:
            future.result()
    return [read(setup, deck_name) for deck_name in names], segments


def sweep_run(setup, n, band, code, name):
    """The sweep at one N; returns (record, segment) for analyse_sweep."""
    records, segments = sweeps_run(setup, {n: (band, code)}, (n,), name)
    return records[0], segments[0]


def analyse_sweep(setup, record, segment, n):
    time, wave = record
    half = setup.vdd / 2
    count = len(segment.pulses)
    ring = edges_of(time, wave, "d1")
    ring = ring[ring <= segment.end]
    inj_rise = edges_of(time, wave, "inj", "rise", half)
    inj_fall = edges_of(time, wave, "inj", "fall", half)
    smp_rise = edges_of(time, wave, "smp", "rise", half)
    inj_rise = inj_rise[(inj_rise > segment.switch) & (inj_rise < segment.disable)]
    inj_fall = inj_fall[inj_fall > inj_rise[0]] if len(inj_rise) else inj_fall
    if len(inj_rise) != count or len(inj_fall) < count:
        raise measure.MeasurementError(f"N {n}: {len(inj_rise)} injection pulses, {count} expected")
    inj_fall = inj_fall[:count]
    centres = (inj_rise + inj_fall) / 2
    widths = inj_fall - inj_rise
    smp = smp_rise[(smp_rise > segment.switch) & (smp_rise < segment.end)]
    if len(smp) != count:
        raise measure.MeasurementError(f"N {n}: {len(smp)} SMP edges in the sweep, {count} expected")
    smp_delay = float(np.median(smp - centres))

    sweep_edges = ring[(ring > segment.pulses[0] - 4 * segment.period) & (ring < segment.disable)]
    # the switches conduct a few picoseconds before INJ reaches half the supply
    curve = ptc.measure_curve(sweep_edges, centres, T_REF, HARMONICS, starts=inj_rise - 5e-12, **FIT)
    period = curve.period
    if curve.residual > FIT_LIMIT:
        raise measure.MeasurementError(f"N {n}: the curve fits its points within {curve.residual * 1e12:.1f} ps "
                                       "only, so the ring was still settling")

    free = ring[(ring > segment.free) & (ring < segment.end)]
    if len(free) < 4:
        raise measure.MeasurementError(f"N {n}: {len(free)} ring edges in the free-running stretch")
    free_period = (free[-1] - free[0]) / (len(free) - 1)

    # sampler against the locked crossing, at each stable zero, from what the sense amplifiers
    # decided at each pulse: the taps move during the pulse, so the free-running crossings mislead,
    # and the amplifiers decide a few picoseconds after SMP rises
    phase, _ = curve.points
    analog = sampled_boundaries(time, wave, smp, phase, period)
    bits = decisions_at(time, wave, smp, half)
    mismatches = decision_mismatches(time, wave, smp, bits)
    lag = lag_from_mismatches(mismatches.sum(axis=0), 3 * len(smp))
    sampler = place_sampler(curve, analog, [lag] * 3, smp_delay)

    # half-periods at the pulse nearest each stable zero
    halves = half_periods(time, wave, centres, curve, period) if curve.locks else None

    mask = (time > segment.pulses[0]) & (time < segment.disable)
    vbn = wave["vbn"][mask]
    levels = tap_levels(time, wave, smp + lag[0])
    return dict(sampler, **{
        "curve": curve, "analog": analog, "mismatches": mismatches, "smp_median": smp_delay, "taps": levels,
        "free_period": free_period, "width": (widths.min(), widths.max()), "period": period,
        "vbn_ripple": float(vbn.max() - vbn.min()), "halves": halves,
    })


# a sample counts toward a tap's decision level when the tap is within this share of its swing
NEAR_CROSSING = 0.25


def tap_levels(time, wave, instants, near=NEAR_CROSSING):
    """Each tap's common mode and differential slope where its amplifier decides.

    Only instants at which the tap's differential lies within ``near`` of its
    largest value count, since an amplifier's offset matters only near its
    own crossing. Returns, for each tap, arrays of common mode (V) and of the
    slope's magnitude (V/s), one entry per counted instant.
    """
    instants = np.asarray(instants, float)
    if len(instants) < 2:
        raise measure.MeasurementError("the tap levels need two decisions at least")
    levels = []
    for tap in (1, 2, 3):
        p, n = wave[f"p{tap}"], wave[f"n{tap}"]
        differential = np.interp(instants, time, p - n)
        common = np.interp(instants, time, (p + n) / 2)
        step = 0.5e-12
        slope = (np.interp(instants + step, time, p - n) - np.interp(instants - step, time, p - n)) / (2 * step)
        swing = np.max(np.abs(differential))
        if not np.all(np.isfinite(differential)) or swing <= 0:
            raise measure.MeasurementError(f"tap {tap} has no differential swing at the decisions")
        mask = np.abs(differential) <= near * swing
        levels.append((common[mask], np.abs(slope[mask])))
    return levels


def pooled_tap_levels(results):
    """Median common mode (V) and slope (mV/ps) of each tap over every N's counted decisions."""
    pooled = []
    for tap in range(3):
        common = np.concatenate([result["taps"][tap][0] for result in results.values()])
        slope = np.concatenate([result["taps"][tap][1] for result in results.values()])
        if len(common) < 3:
            raise measure.MeasurementError(f"tap {tap + 1}: {len(common)} decisions near its crossing, 3 needed")
        pooled.append((float(np.median(common)), float(np.median(slope)) * 1e-9))
    return pooled


def place_sampler(curve, analog, lags, smp_median):
    """SMP's decision boundaries against the curve's stable zeros, with each amplifier's lag.

    ``analog`` holds the boundaries of the taps at SMP's edge and ``lags``
    (lag, (low, high)) for each amplifier. Returns the signed distance from
    each stable zero to its nearest boundary, and the delay from the pulse's
    centre at which the model's sampler meets that boundary.
    """
    period = curve.period
    boundaries = [(boundary, (where - lags[boundary % 3][0]) % period) for boundary, where in analog]
    errors = [nearest_boundary(zero, boundaries, period) for zero, _ in curve.stable]
    lag, bracket = lags[TARGET_BOUNDARY % 3]
    smp_delay_analog, smp_delay = smp_median, smp_median + lag
    if curve.stable:
        # the delay that puts the model's sampler on the same boundary as the transistors'
        boundary = errors[0][1]
        lag, bracket = lags[boundary % 3]
        smp_delay_analog = smp_delay_for(boundary, dict(analog)[boundary], period)
        smp_delay = smp_delay_for(boundary, dict(boundaries)[boundary], period)
    return {"errors": errors, "smp_delay": smp_delay, "smp_delay_analog": smp_delay_analog,
            "decision_lag": lag, "decision_lag_bracket": bracket}


def nearest_boundary(zero, boundaries, period):
    """(signed distance, boundary) from a stable zero to the nearest decision boundary.

    The distance is the zero's phase less the boundary's, wrapped into half a
    period either way.
    """
    if not boundaries:
        raise measure.MeasurementError("no decision boundary to measure the stable zero against")
    distance = [(((zero - where) + period / 2) % period) - period / 2 for _, where in boundaries]
    nearest = int(np.argmin(np.abs(distance)))
    return distance[nearest], boundaries[nearest][0]


# The taps at SMP follow the pulse phase smoothly, but a dozen random pulses leave gaps of a
# quarter period, across which a straight line missed a boundary by 5 ps. A short Fourier
# series through every pulse fits the taps within a few millivolts.
TAP_HARMONICS = (1, 2, 3)


def sampled_boundaries(time, wave, smp, phase, period):
    """Pulse phases at which each tap's sample at SMP changes sign, as (boundary, phase).

    Boundary k is the crossing that starts sextant k. Each tap's differential
    value at SMP is fitted over the pulse phases, and the fit must cross zero
    once rising and once falling.
    """
    grid = np.arange(4000) * period / 4000
    found = []
    for key in ("sense1", "sense2", "sense3"):
        value = np.interp(smp, time, wave[key])
        fitted = ptc.evaluate(ptc.fit_curve(phase, value, period, TAP_HARMONICS), grid, period)
        positive = fitted > 0
        turns = np.flatnonzero(positive != np.roll(positive, -1))
        if len(turns) != 2:
            raise measure.MeasurementError(f"{key} at SMP crosses zero {len(turns)} times over the period, not twice")
        for index in turns:
            low, high = fitted[index], fitted[(index + 1) % len(grid)]
            where = grid[index] + period / len(grid) * low / (low - high)
            edge = "rise" if high > low else "fall"
            found.append((CROSSINGS.index((key, edge)), where % period))
    check_order(found, "the samples at SMP", period)
    return found


def check_order(found, what, period):
    """Each of the six boundaries once, in order around the period.

    Two boundaries may share a place where no pulse fell between them, so the
    order is checked by the steps from each boundary to the next, which must
    add up to exactly one period.
    """
    if sorted(boundary for boundary, _ in found) != list(range(6)):
        raise measure.MeasurementError(f"{what} show boundaries {sorted(b for b, _ in found)}, "
                                       "not each of the six once")
    where = dict(found)
    steps = [(where[(boundary + 1) % 6] - where[boundary]) % period for boundary in range(6)]
    if abs(sum(steps) - period) > 1e-3 * period:
        order = [boundary for boundary, _ in sorted(found, key=lambda item: item[1])]
        raise measure.MeasurementError(f"{what} come in the order {order}, not around the period")


def smp_delay_for(boundary, where, period):
    """Delay from the pulse's centre at which the sampler meets this boundary, for a pulse at ``where``."""
    return (boundary / 6 * period - where) % period


def decisions_at(time, wave, smp, level):
    """(3, pulses) array of the sense amplifiers' decisions (1 where P over N) at each SMP edge.

    The hold latches keep a decision from its own SMP edge until the next
    one, so each is read shortly before the next edge, and the last one
    a little over DECISION_SETTLE after its own. A latch nearer than ``level`` to balance
    at that time has not decided.
    """
    smp = np.asarray(smp, float)
    if len(smp) < 2 or np.any(np.diff(smp) <= 0):
        raise measure.MeasurementError("the decisions need two or more SMP edges in order")
    reads = np.append(smp[1:] - DECISION_LEAD, smp[-1] + DECISION_SETTLE + DECISION_LEAD)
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


# lags tried for the sense amplifiers' sampling instant, from SMP's edge
LAG_GRID = np.arange(-300, 301) * 0.1e-12
MISMATCH_LIMIT = 0.1


def decision_mismatches(time, wave, smp, bits, grid=LAG_GRID):
    """(3, len(grid)) count, for each amplifier and lag, of decisions that sampling there contradicts.

    A decision is 1 where its tap (P over N, at the preamplifier's output)
    is positive, so an amplifier that samples ``lag`` after SMP decides as
    the tap's sign at SMP plus that lag.
    """
    smp = np.asarray(smp, float)
    bits = np.asarray(bits)
    if bits.shape != (3, len(smp)) or not np.all(np.isin(bits, (0, 1))):
        raise measure.MeasurementError("the decisions need one bit per tap and SMP edge")
    counts = np.zeros((3, len(grid)), int)
    for tap, key in enumerate(("sense1", "sense2", "sense3")):
        values = np.interp(smp[:, None] + grid[None, :], time, wave[key])
        if not np.all(np.isfinite(values)):
            raise measure.MeasurementError(f"{key}: a value near SMP is not finite")
        counts[tap] = np.sum((values > 0) != (bits[tap][:, None] == 1), axis=0)
    return counts


def lag_from_mismatches(counts, decisions, grid=LAG_GRID):
    """Lag and its bracket (low, high): the longest stretch of lags that contradict the fewest decisions.

    The decisions at each SMP edge bound the lag by the tap crossings nearest
    the edge, so many pulses pin it down. A stretch that reaches the end of
    the grid leaves the lag open, and one that contradicts over a tenth of the
    decisions means the decisions do not follow the taps; both fail.
    """
    counts = np.asarray(counts)
    if counts.ndim != 1 or len(counts) != len(grid) or len(counts) < 3:
        raise measure.MeasurementError("one count per lag is needed")
    good = np.flatnonzero(counts == counts.min())
    stretch = max(np.split(good, np.flatnonzero(np.diff(good) > 1) + 1), key=len)
    if stretch[0] == 0 or stretch[-1] == len(grid) - 1:
        raise measure.MeasurementError("the decisions leave the sampling lag open at the end of the range tried")
    if counts.min() > MISMATCH_LIMIT * decisions:
        raise measure.MeasurementError(f"{counts.min()} decisions contradict the taps at every lag")
    low, high = grid[stretch[0]], grid[stretch[-1]]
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
    parser.add_argument("--divides", default=None, help="comma-separated N, default 14,16,18 at the slow corners")
    parser.add_argument("--codes", default=None, help="N:band:code,... skipping the tuning run")
    parser.add_argument("--pulses", type=int, default=PULSES, help="pulses a sweep")
    parser.add_argument("--step", default=MAX_STEP, help="largest time step of the sweep")
    parser.add_argument("--tune-only", action="store_true", help="stop after the tuning run")
    parser.add_argument("--reuse", action="store_true", help="read the sweep already in the run folder")
    parser.add_argument("--pw", type=int, default=None, help="PW setting in place of the table")
    parser.add_argument("--netlist", default=None, help="block netlist in place of the project's, standalone only")
    parser.add_argument("--workers", type=int, default=None, help="sweeps at once, one for each N by default")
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
    if args.divides:
        divides = tuple(int(n) for n in args.divides.split(","))
    elif setup.corner in SLOW_CORNERS:
        divides = DIVIDES
    else:
        # Nothing here bears on a row, and the model bench already measures the curve at N = 16
        # at every corner, so the bench spends no CPU outside the slow corners.
        print(f"lock: the sweeps run at {' and '.join(SLOW_CORNERS)} only, where row lock_range is held; "
              f"nothing simulated at {setup.corner}")
        print("sweeps = 0")
        return
    if args.reuse and not args.codes:
        parser.error("--reuse needs --codes")
    try:
        if args.codes:
            chosen = {int(n): (int(b), int(c)) for n, b, c in (item.split(":") for item in args.codes.split(","))}
            tuned = []
        else:
            tuned = tuning_run(setup, tune_settings(), "tune", LOCK_TUNE_WINDOW, LOCK_TUNE_SETTLE, LOCK_TUNE_STEP)
            chosen = choose_codes(tuned, divides)
        for setting, period in tuned:
            print(f"tune_b{setting[0]}_c{setting[1]}_ghz = {1e-9 / period:.4f}")
        if args.tune_only:
            for n in divides:
                print(f"n{n}_band = {chosen[n][0]}")
                print(f"n{n}_code = {chosen[n][1]}")
            return
        if args.reuse:
            segments = sweep_segments(chosen, divides, args.pulses)
            records = [read(setup, sweep_name("ptc", n, divides)) for n in divides]
        else:
            records, segments = sweeps_run(setup, chosen, divides, "ptc", args.pulses, args.step, args.workers)
        results = {segment.n: analyse_sweep(setup, record, segment, segment.n)
                   for record, segment in zip(records, segments)}
        lags = pool_lags(results)
    except (bench.SimulationError, measure.MeasurementError, ptc.MeasurementError) as error:
        print(f"lock_bench: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"sweeps = {len(divides)}")
    report(divides, chosen, results, lags)
    try:
        report_smp(setup.corner, divides, results)
    except measure.MeasurementError as error:
        print(f"lock_bench: {error}", file=sys.stderr)
        sys.exit(1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


def pool_lags(results):
    """The amplifiers' lag from every decision at every N, applied to every N's sampler figures.

    One sweep's few pulses leave an amplifier's own lag open by several
    picoseconds, against the half picosecond or so by which the three
    amplifiers differ, so one lag serves all three. Returns the lag and its
    bracket, and each amplifier's own.
    """
    decisions = sum(len(result["curve"].points[0]) for result in results.values())
    counts = sum(result["mismatches"] for result in results.values())
    lag = lag_from_mismatches(counts.sum(axis=0), 3 * decisions)
    for result in results.values():
        result.update(place_sampler(result["curve"], result["analog"], [lag] * 3, result["smp_median"]))
    own = []
    for row in counts:
        try:
            own.append(lag_from_mismatches(row, decisions))
        except measure.MeasurementError:
            own.append(None)
    return lag, own


def worst_figures(results):
    """Row and budget figures over every N: the lesser lock-range side and each worst case.

    ``results`` maps N to its analyse_sweep result. A curve that does not lock adds
    to the range and the shift but to none of the figures at a stable zero.
    """
    if not results:
        raise measure.MeasurementError("no sweep to take the figures from")
    lows, highs, shifts, betas, unstable, errors = [], [], [], [], [], []
    for n, result in results.items():
        curve = result["curve"]
        low, high = curve.lock_range_pct()
        lows.append(low)
        highs.append(high)
        shifts.append(curve.shift_pct() + 100 * (result["free_period"] - curve.period) / curve.period)
        if curve.locks:
            betas += curve.betas
            unstable += [abs(slope) for slope in curve.unstable_slopes]
            errors += [error for error, _ in result["errors"]]
    figures = {"range_low_pct": min(lows), "range_high_pct": min(highs),
               "range_pct": min(min(lows), min(highs)), "inj_shift_pct": max(shifts, key=abs)}
    if betas:
        figures.update({"beta_min": min(betas), "beta_max": max(betas), "unstable_slope_min": min(unstable),
                        "smp_error_ps": 1e12 * max(errors, key=abs)})
    return figures


def report_smp(corner, divides, results):
    """SMP's distance from its target at SD's mid code for each N, SD's margin and the taps where they decide.

    The target is the stable zero on the tap boundary nearest SMP, the one the
    FTL is aimed at. Both lock states count, and a curve that does not lock
    has no target, which fails.
    """
    errors, taps = [], []
    for n in divides:
        result = results[n]
        if not result["curve"].locks:
            raise measure.MeasurementError(f"N {n}: the curve does not lock, so SMP has no target")
        own = [1e12 * error for error, _ in result["errors"]]
        errors += own
        taps += [int(CROSSINGS[boundary][0][-1]) for _, boundary in result["errors"]]
        print(f"n{n}_smp_from_target_ps = {max(own, key=abs):.2f}")
    print(f"smp_from_target_ps = {max(errors, key=abs):.2f}")
    for tap, (common, slope) in enumerate(pooled_tap_levels(results), start=1):
        print(f"tap{tap}_decision_cm_v = {common:.3f}")
        print(f"tap{tap}_decision_slope_mv_ps = {slope:.2f}")
    figures = smp_budget.entry(corner)
    earlier, later = smp_budget.margins(errors, figures, taps)
    print(f"sd_reach_below_mid_ps = {figures['sd_below_mid_ps']:.2f}")
    print(f"sd_reach_above_mid_ps = {figures['sd_above_mid_ps']:.2f}")
    for tap in sorted(set(taps)):
        print(f"smp_spread_3sigma_ps_tap{tap} = {smp_budget.spread(figures, tap):.2f}")
    print(f"smp_margin_earlier_ps = {earlier:.2f}")
    print(f"smp_margin_later_ps = {later:.2f}")


def report(divides, chosen, results, lags):
    ripples, ratios, halves = [], [], []
    boundaries = set()
    for n in divides:
        result = results[n]
        curve = result["curve"]
        band, code = chosen[n]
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
        if not curve.locks:
            continue
        boundaries |= {boundary % 3 for _, boundary in result["errors"]}
        halves += list(result["halves"])
        for index, (zero, slope) in enumerate(curve.stable):
            error, boundary = result["errors"][index]
            print(f"n{n}_zero{index}_ps = {zero * 1e12:.2f}")
            print(f"n{n}_zero{index}_beta = {-slope:.3f}")
            print(f"n{n}_zero{index}_boundary = {boundary}")
            print(f"n{n}_zero{index}_smp_error_ps = {error * 1e12:.2f}")

    # the row's figure is the lesser side over N = 14, 16 and 18, so it keeps its name only from all three
    figures = worst_figures(results)
    whole = set(DIVIDES) <= set(divides)
    suffix = "" if whole else "_" + "_".join(f"n{n}" for n in divides)
    for name in ("range_low", "range_high", "range"):
        print(f"{name}{suffix}_pct = {figures[name + '_pct']:.3f}")
    print(f"locks_all = {int(all(results[n]['curve'].locks for n in divides))}")
    print(f"inj_shift_pct = {figures['inj_shift_pct']:.3f}")
    print(f"vbn_ripple_mv = {1e3 * max(ripples):.2f}")
    print(f"pulse_ratio_min = {min(ratios):.3f}")
    print(f"pulse_ratio_max = {max(ratios):.3f}")
    (lag, (low, high)), own = lags
    print(f"decision_lag_ps = {lag * 1e12:.2f}")
    print(f"decision_lag_low_ps = {low * 1e12:.2f}")
    print(f"decision_lag_high_ps = {high * 1e12:.2f}")
    for tap, bracket in enumerate(own):
        if bracket is not None:
            print(f"amp{tap}_lag_low_ps = {bracket[1][0] * 1e12:.2f}")
            print(f"amp{tap}_lag_high_ps = {bracket[1][1] * 1e12:.2f}")
    print(f"sd_code = {SMP_DELAY_CODE}")

    # figures at the stable zero exist only for the N that lock
    if "beta_min" not in figures:
        return
    print(f"beta_min = {figures['beta_min']:.3f}")
    print(f"beta_max = {figures['beta_max']:.3f}")
    print(f"unstable_slope_min = {figures['unstable_slope_min']:.3f}")
    print(f"smp_error_ps = {figures['smp_error_ps']:.2f}")
    print(f"target_boundary = {boundaries.pop() if len(boundaries) == 1 else -1}")
    print(f"half_period_min_pct = {100 * min(halves):.1f}")
    print(f"half_period_max_pct = {100 * max(halves):.1f}")


if __name__ == "__main__":
    main()
