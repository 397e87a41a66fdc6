#!/usr/bin/env python3
"""Command bench `model`: block measurements on transistors, the model's fit, and its figures with the RTL in the loop."""
import argparse
import json
import math
import os
import resource
import sys

import numpy as np

from benches import measure, smp_budget
from model import ilcm

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

TYPICAL = os.path.join(ROOT, "tests", "cases", "model_typical.json")
# divide ratios with their own tuning and curve; the others take N = 16's
RATIOS = (14, 16, 18)
# SD's mid code, and its step until bench model measures it (the middle of refpulse's 0.4 to 0.8 ps)
SD_MID = 32
SD_STEP = 0.6e-12
# band steps from range 2 that each range's capacitors add in the ring
RANGE_OFFSETS = {0: -19.0, 1: -10.0, 2: 0.0, 3: 22.0}
# transistor decks at once after the tuning run, and sweeps at once within them; None runs them all together
DECK_WORKERS = None
RTL = ilcm.RTL_DIR


def typical_parameters():
    """A typical parameter set for the logic bench, in round numbers within the architecture's budgets.

    6.4 GHz sits at band 15 code 850 of range 2 and nowhere else in that
    range, band steps are 3.4% with an extra 1% at the carry into band 16,
    and the ring slows as the code rises. Band 16 reaches 6.4 GHz at about
    code 220. The other ranges sit the ring's own 9, 10 and 22 band steps
    apart.
    """
    per_code = 7e-5
    band_step = 0.034
    at_target = 1 / (16 * ilcm.F_REF) / (1 + per_code * (850 - ilcm.CODE_MID))
    per_band = band_step * at_target
    tuning = ilcm.Tuning(at_target - 15 * per_band, per_band, per_code,
                         {band: 0.01 for band in range(16, 32)},
                         [(-40.0, 0.97), (25.0, 1.0), (125.0, 1.05)], RANGE_OFFSETS)
    return {
        "generator": "python3 -m benches.model_bench typical (writes this file; round numbers, no simulation)",
        "tuning": tuning.to_dict(),
        "ptc": {"kind": "parametric", "peak_fast": 0.16, "peak_slow": 0.16, "beta": 1.0,
                "unstable_slope": 1.5, "unstable_zero": 0.22},
        "inj_shift": -0.002,
        "lock_phase": 3 / 6,
        "sampler_offsets": [0.0, 0.0, 0.0],
        "sd_step_s": SD_STEP,
        "sd_mid": SD_MID,
        "jitter": {"ring_per_cycle_s": 0.3e-12, "sample_s": 0.5e-12},
        "startup_s": 0.3e-6,
        "supply_ramp_s": 20e-9,
        "divider_ratio_offset": 0,
        "temperature": 25.0,
        "registers": {},
    }


def write_typical(path=TYPICAL):
    data = typical_parameters()
    ilcm.Parameters(data)
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Steps:
    """CPU time of each measurement step, printed as figures."""

    def __init__(self):
        self.start = cpu_seconds()
        self.last = self.start
        self.spent = {}
        self.decks = {}

    def done(self, name):
        now = cpu_seconds()
        self.spent[name] = self.spent.get(name, 0.0) + now - self.last
        self.last = now

    def split(self, prefixes):
        """Book the CPU since the last step to steps run in parallel, each by its decks' names.

        What no deck took (the Python between the runs) goes to `analysis`.
        """
        from benches import spice as bench

        now = cpu_seconds()
        booked = 0.0
        for name, prefix in prefixes.items():
            spent = sum(cpu for deck, cpu in bench.DECK_CPU.items() if deck.startswith(prefix))
            spent -= self.decks.get(prefix, 0.0)
            self.decks[prefix] = self.decks.get(prefix, 0.0) + spent
            self.spent[name] = self.spent.get(name, 0.0) + spent
            booked += spent
        self.spent["analysis"] = self.spent.get("analysis", 0.0) + max(0.0, now - self.last - booked)
        self.last = now

    def total(self):
        return cpu_seconds() - self.start


# Transistor measurements

def measure_tuning(setup, n=16):
    """Free-running ring with the sampler clocked, a whole REF cycle a setting (lock bench's tuning run).

    Two bands at mid code place the band for N x REF, then two codes on that
    band give the DAC's gain. Returns the fitted tuning, the band and the points.
    """
    tunings, bands, points = measure_tunings(setup, (n,))
    return tunings[n], bands[n], points


def tune_options(short=False, step="2p"):
    """Window, settling and step of a tuning run: a short window that only places the bands, or a whole REF cycle.

    The short window counts 2 ns, about six periods of range 2's band 22 at
    the DAC's top at ff_cold with rfac 1.2 (3.3 GHz), where a 1 ns count
    gave three edges, too few for a fit. The lock bench's
    4 ps step collapsed in both tuning runs at tt, and each was repeated at
    2 ps, so these start there.
    """
    from benches import lock_bench

    if short:
        return {"window": 2.9e-9, "settle": 0.9e-9, "step": step}
    return {"window": lock_bench.WINDOW, "settle": lock_bench.SWITCH_SETTLE, "step": step}


# The bench's own runs take 3 ps, as the lock bench's sweeps do; a run whose step collapses is
# repeated at 2 ps by the lock bench's runner.
COARSE_STEP = "3p"

# band 0 of every range at mid code, for the ranges' offsets
RANGE_SETTINGS = tuple((0, ilcm.CODE_MID, coarse) for coarse in range(4))


def measure_offsets(setup, tuning, name):
    """The tuning with each range's offset in bands, from band 0 of every range at mid code.

    The offset is the period's change from range 2 over the period per band,
    so the fit's line need not pass through band 0.
    """
    from benches import lock_bench

    period = dict(lock_bench.tuning_run(setup, list(RANGE_SETTINGS), name, **tune_options(True, COARSE_STEP)))
    reference = period[(0, ilcm.CODE_MID, ilcm.RANGE_REFERENCE)]
    data = tuning.to_dict()
    data["range_offset"] = {str(r): (period[(b, c, r)] - reference) / tuning.per_band for b, c, r in RANGE_SETTINGS}
    return ilcm.Tuning.from_dict(data), [(b, c, 1 / period[(b, c, r)], r) for b, c, r in RANGE_SETTINGS]


def measure_tunings(setup, divides=RATIOS):
    """Tuning near N x REF for each N, each from its own band's two codes.

    One run places the bands (bands 6 and 22 at mid code, and band 6 at the
    DAC's top for a first DAC gain), and a second run sets two codes on each
    N's band. Returns {n: tuning}, {n: band} and every point measured.
    """
    from benches import lock_bench
    from model import tuning as fit

    settings = lock_bench.tune_settings()
    coarse = {setting: 1 / period for setting, period in
              lock_bench.tuning_run(setup, settings, "model_tune_coarse", **tune_options(short=True))}
    (b0, c0), (b1, c1), (b2, c2) = settings
    per_band = (1 / coarse[(b1, c1)] - 1 / coarse[(b0, c0)]) / (b1 - b0)
    per_code = (coarse[(b0, c0)] / coarse[(b2, c2)] - 1) / (c2 - c0)
    guess = ilcm.Tuning(1 / coarse[(b0, c0)] - per_band * b0, per_band, per_code)
    guess, ranged = measure_offsets(setup, guess, "model_tune_ranges")
    bands = {n: fit.choose_points(n * ilcm.F_REF, guess) for n in divides}
    # N = 16's setting first, where the drift runs repeat it
    order = sorted(divides, key=lambda ratio: (ratio != 16, ratio))
    local = [(bands[n], code) for n in order for code in (256, 768)]
    measured = {setting: 1 / period for setting, period in
                lock_bench.tuning_run(setup, list(dict.fromkeys(local)), "model_tune_local", **tune_options())}
    mids = [(b, c, coarse[(b, c)]) for b, c in settings[:2]]
    tunings = {n: fit.fit_tuning(mids, [(bands[n], code, measured[(bands[n], code)]) for code in (256, 768)])
               for n in divides}
    for tuning in tunings.values():
        tuning.range_offset.update(guess.range_offset)
    points = [(b, c, f) for (b, c), f in coarse.items()] + [(b, c, f) for (b, c), f in measured.items()]
    return tunings, bands, points


# one tuning run: two bands at mid code and at the DAC's top, the first one also the drift's setting
COARSE_SETTINGS = ((22, 512), (6, 512), (6, 1023), (22, 1023))


def measure_coarse(setup, divides=RATIOS, settings=COARSE_SETTINGS):
    """Tuning for each N from one short run of two bands at two codes, and the range and band for each N.

    The DAC's relative gain is taken at both bands and interpolated in the
    band. A second run places the ranges, and each N takes the range and band
    that the logic would. Each N's own band error is left to `refine_tuning`,
    from the period that the curve's sweep measures. Returns {n: tuning},
    {n: band}, the points and {n: range}.
    """
    from benches import lock_bench
    from model import tuning as fit

    measured = {setting: 1 / period for setting, period in
                lock_bench.tuning_run(setup, list(settings), "model_tune", **tune_options(True, COARSE_STEP))}
    (high, mid), (low, _), (_, top), _ = settings
    period = {setting: 1 / frequency for setting, frequency in measured.items()}
    per_band = (period[(high, mid)] - period[(low, mid)]) / (high - low)
    gains = {band: (period[(band, top)] / period[(band, mid)] - 1) / (top - mid) for band in (low, high)}
    base = period[(low, mid)] - per_band * low
    placed, ranged = measure_offsets(setup, ilcm.Tuning(base, per_band, gains[low]), "model_tune_ranges")
    tunings, bands, ranges = {}, {}, {}
    for n in divides:
        coarse, band = fit.choose_setting(n * ilcm.F_REF, placed)
        # the gain interpolated at the band's place on the line, whichever range it is in
        weight = (placed.position(band, coarse) - low) / (high - low)
        per_code = gains[low] + weight * (gains[high] - gains[low])
        tunings[n] = ilcm.Tuning(base, per_band, per_code, range_offset=placed.range_offset)
        ranges[n], bands[n] = fit.choose_setting(n * ilcm.F_REF, tunings[n])
    points = [(b, c, f) for (b, c), f in measured.items()] + [(b, c, f) for b, c, f, _ in ranged]
    return tunings, bands, points, ranges


def sweep_codes(tunings, bands, divides=RATIOS, ranges=None):
    """Each N's code on its band at N x REF, where its curve is swept."""
    ranges = ranges or {}
    return {n: int(min(1023, max(0, round(tunings[n].code_for(bands[n], n * ilcm.F_REF, coarse=ranges.get(n))))))
            for n in divides}


def refine_tuning(tuning, band, code, period, coarse=None):
    """The tuning with `band`'s own error, from the ring's period measured at (band, code) in range `coarse`."""
    line = tuning.period(band, code, coarse=coarse)
    if not period > 0 or not line > 0:
        raise ilcm.ModelError(f"band {band}: no positive period to refine the tuning with")
    refined = ilcm.Tuning.from_dict(tuning.to_dict())
    refined.set_error(band, (1 + tuning.error(band, coarse)) * period / line - 1, coarse)
    return refined


def measure_drift(setup, setting, frequency, short=False):
    """Period factors at the ends of the temperature range at one setting.

    Each end repeats the first setting of the local tuning run, alone, with
    the same deck and window, so `frequency` (that setting's result at the
    corner's temperature) is the reference and the sampler's load, which
    differs between REF's two halves, cancels in the ratio.
    """
    from benches import lock_bench
    from benches import spice as bench
    from model import tuning as fit

    here = fit.corner_temperature(setup.header)
    others = []
    for temperature in ilcm.TEMPERATURE_RANGE:
        if abs(temperature - here) < 1:
            continue
        header = fit.header_at(setup.header, temperature, setup.folder)
        shifted = bench.Setup(setup.corner, setup.vdd, setup.folder, header, setup.netlist)
        (_, period), = lock_bench.tuning_run(shifted, [setting], f"model_drift_{int(temperature)}",
                                             **tune_options(short, COARSE_STEP if short else "2p"))
        others.append((temperature, 1 / period))
    return fit.drift_points(here, frequency, others)


def measure_ptc(setup, n, band, code):
    """The phase-transfer curve over one ring period, through the lock bench's sweep of single pulses."""
    return measure_ptcs(setup, {n: (band, code)})[n]


def measure_ptcs(setup, chosen, failed=None, workers=None):
    """The curve for each N of {n: (band, code)}, from the lock bench's sweeps, one deck each.

    An N whose sweep can't be read is left out and listed in `failed`
    (without `failed` it raises), so the others still count.
    """
    from benches import lock_bench

    divides = sorted(chosen)
    records, segments = lock_bench.sweeps_run(setup, chosen, divides, "model_ptc", workers=workers)
    results = {}
    for n, record, segment in zip(divides, records, segments):
        try:
            result = lock_bench.analyse_sweep(setup, record, segment, n)
            results[n] = curve_figures(result)
        except (ilcm.ModelError, measure.MeasurementError) as error:
            if failed is None:
                raise
            failed.append(f"ptc at N = {n}: {error}")
    return results


def curve_figures(result):
    """The model's curve and the lock bench's figures from one analysed sweep."""
    curve = result["curve"]
    shape, lock_phase = ilcm.PhaseTransfer.from_fourier(curve.coefficients, curve.period)
    return {"ptc": shape, "lock_phase": lock_phase, "smp_delay": result["smp_delay"] / curve.period,
            "period": curve.period, "free_period": result["free_period"], "lock_range_pct": curve.lock_range_pct(),
            "betas": curve.betas, "unstable_slopes": curve.unstable_slopes}


def measure_startup(ramp, n):
    """Start-up time from a ramp run's record: the latest of bias, ring frequency and DIV count settling."""
    from benches import startup

    figures = startup.settle_figures(ramp, n)
    if not figures["count_right"] or figures["count_settle"] is None:
        raise ilcm.ModelError(f"start-up: the divider count is not right by the end of the run ({figures['counts']})")
    return max(figures["bias_settle"], figures["ring_settle"], figures["count_settle"]), figures


def measure_divider(ramp, n):
    """Divide ratio error from the DIV periods at the end of the ramp run, where the blocks have settled."""
    from benches import startup

    ratio, right, counts = startup.final_count(ramp, n)
    return int(round(ratio)) - n if not right else 0, {"ratio": ratio, "pass": right, "counts": counts}


def smp_boundary(lock_phase, smp_delay):
    """Tap boundary (0..5, in sixths of the period after P1's rising crossing) nearest SMP at the stable zero.

    The logic's search should find this boundary modulo 3 as the FTL's target.
    Returns the boundary and SMP's distance past it (fraction of the period).
    """
    where = (lock_phase + smp_delay) % 1.0
    boundary = int(round(where * 6)) % 6
    return boundary, (where - boundary / 6 + 0.5) % 1.0 - 0.5


# FTL register: [3:0] tracking shift, [7:4] acquisition step, [8] polarity, [10:9] target boundary
# (3: found by the logic), [15:11] the alignment's coarse scale
FTL_RESET = 0x3617
FTL_FIND_TARGET = 3
SD_TOP = ilcm.SD_TOP


def ftl_value(target=FTL_FIND_TARGET, shift=None, base=FTL_RESET):
    """The FTL register with its target field (and optionally its tracking shift) replaced."""
    if not 0 <= target <= FTL_FIND_TARGET:
        raise ilcm.ModelError(f"FTL target {target} is neither a tap boundary modulo 3 nor 3")
    value = (base & ~(0x3 << 9)) | target << 9
    if shift is not None:
        if not 0 <= shift <= 15:
            raise ilcm.ModelError(f"tracking shift {shift} does not fit the FTL register")
        value = (value & ~0xF) | shift
    return value


def fit_parameters(tuning, temperature, ptc=None, startup_s=None, divider_offset=0, registers=None, others=None):
    """Model parameters from the measured blocks; typical values stand in where a measurement is missing.

    The measured curve carries the injection's own frequency shift in its
    mean, so inj_shift is zero with it. `others` maps further divide ratios
    to their own (tuning, curve), the curve None where it is missing.
    Returns the dictionary and the list of stand-ins used.
    """
    data = typical_parameters()
    stand_ins = []
    data["generator"] = "python3 -m benches.model_bench model (fit at one corner)"
    data["tuning"] = tuning.to_dict()
    data["temperature"] = temperature
    if ptc is not None:
        data["ptc"] = ptc["ptc"].to_dict()
        data["lock_phase"] = ptc["lock_phase"]
        data["smp_delay"] = ptc["smp_delay"]
        data["inj_shift"] = 0.0
    else:
        stand_ins.append("ptc")
    if startup_s is not None:
        data["startup_s"] = startup_s
    else:
        stand_ins.append("startup")
    data["divider_ratio_offset"] = divider_offset
    data["registers"] = dict(registers or {})
    by_n = {}
    for n, (own_tuning, own_ptc) in sorted((others or {}).items()):
        override = {"tuning": own_tuning.to_dict()}
        if own_ptc is not None:
            override.update({"ptc": own_ptc["ptc"].to_dict(), "lock_phase": own_ptc["lock_phase"],
                             "smp_delay": own_ptc["smp_delay"], "inj_shift": 0.0})
        else:
            stand_ins.append(f"ptc at N = {n} (N = 16's curve)" if ptc is not None else f"ptc at N = {n}")
        by_n[str(n)] = override
    if by_n:
        data["by_n"] = by_n
    ilcm.Parameters(data)
    return data, stand_ins


# Figures with the RTL in the loop (cocotb test entry points)

COLDSTART_CYCLES = 2000
RELOCK_RECORD = 60
# Tracking-gear steps: each lasts about 11 time constants at the slowest corner (0.35 MHz), and
# the code's dither averages out over the steps.
BW_STEPS = 8
BW_CYCLES = 2000
# Ring steps of one and three codes. A bang-bang loop slews, so its apparent bandwidth rises as
# the step shrinks, and the row takes the worst.
BW_STEP_CODES = (1.0, 3.0)
GAP = 100e-9
DIVIDES = (14, 15, 16, 17, 18)
DRIFT_TRACKING_SHIFT = 10
DRIFT_LEGS = (125.0, -40.0)
DRIFT_HOPS = 2
DRIFT_SETTLE = 500
DRIFT_ALIGN = 4096
# the sequencer's TRACK state
TRACK = 6
# Alignment: SMP off by this much at its start code, with the sampler's 3-sigma offset (the
# preamplifier pair's estimate at ss_cold) and the INJ-to-SMP path's 3-sigma mismatch, judged over
# windows of the tail. Both stand in until the detector's in-place figures are measured.
ALIGN_SMP_ERROR = 5e-12
ALIGN_OFFSET = 3.7e-12
ALIGN_PATH = 1.4e-12
ALIGN_CYCLES = 8192
ALIGN_TAIL = 4096
ALIGN_WINDOW = 1024
# Relock after drift: the drift in DAC codes, and the cycles recorded after each return.
RELOCK_DRIFT_CODES = (100, -100)
RELOCK_DRIFT_AFTER = 1000
RELOCK_DRIFT_RECORD = 6000
# the alignment loop's drop period at the TRIM register's reset
ALIGN_PERIOD = 32
# figures the bench must print at every corner; any one missing fails the bench
REQUIRED = ("coldstart_us", "relock_cycles", "ftl_bw_mhz", "align_converged", "state_flips_after_lock")


# LAND_DOWN carries the target the logic applies in [13:12] and the search's limit flag in [14]
REGISTER_LAND_DOWN = 12
STATE_ACQUIRE = 5


def _request():
    with open(os.environ["NAPLOCK_REQUEST"]) as handle:
        return json.load(handle)


def _report(**figures):
    with open(os.environ["NAPLOCK_RESULTS"], "a") as handle:
        handle.write(json.dumps(figures) + "\n")


async def _cold_lock(dut, parameters, n, phase, divider_start, seed, hold=60, limit=COLDSTART_CYCLES):
    loop = ilcm.LogicLoop(dut, parameters, n=n, seed=seed, phase=phase, divider_start=divider_start)
    await loop.power_up()
    locked = await loop.run_until_locked(limit, hold)
    return loop, (ilcm.lock_time(loop.records) if locked else None)


async def _run_until_aligned(loop, span, cycles):
    """TRACK until aligned() holds over the last `span` cycles, or for cycles + span in all; whether it held."""
    start = len(loop.records)
    await loop.run(span)
    while len(loop.records) - start < cycles + span:
        if aligned(loop.records[-span:]):
            return True
        await loop.run(ALIGN_WINDOW)
    return aligned(loop.records[-span:])


try:
    import cocotb
except ImportError:  # the bench's measurement half runs without cocotb
    cocotb = None

if cocotb is not None:

    @cocotb.test()
    async def model_coldstart(dut):
        """Cold start from the supply ramp at each N and both start states."""
        request = _request()
        parameters = ilcm.Parameters(request["parameters"])
        for n in request.get("divides", DIVIDES):
            for state in (0, 1):
                loop, when = await _cold_lock(dut, parameters, n, 0.5 * state, state * (n // 2), seed=100 + n)
                last = loop.records[-1]
                found = await loop.read_register(REGISTER_LAND_DOWN)
                _report(kind="coldstart", n=n, state=state, lock_s=when, coarse=last["coarse"], band=last["band"],
                        code=last["code"], cal_fail=last["cal_fail"], run_s=loop.time, target=(found >> 12) & 3,
                        limited=(found >> 14) & 1, sd=last["sd"])
                if request.get("dump"):
                    with open(f"{request['dump']}_n{n}_s{state}.json", "w") as handle:
                        json.dump(loop.records, handle)

    @cocotb.test()
    async def model_relock(dut):
        """100 ns without REF, codes held, over 32 return phases and the unstable zeros +-1 ps."""
        request = _request()
        parameters = ilcm.Parameters(request["parameters"])
        for n in request.get("divides", (16,)):
            loop, when = await _cold_lock(dut, parameters, n, 0.0, 0, seed=200 + n)
            if when is None:
                _report(kind="relock", n=n, phase=None, cycles=None, note="no lock before the gap")
                continue
            phases = [k / 32 for k in range(32)]
            one_ps = 1e-12 * n * ilcm.F_REF
            for zero in parameters.for_n(n).ptc.unstable_zeros()[:2]:
                phases += [zero - one_ps, zero + one_ps]
            for phase in phases:
                await loop.gap(GAP, return_phase=phase)
                start = len(loop.records)
                await loop.run(RELOCK_RECORD)
                # the alignment loop's single dropped pulses are part of TRACK
                after = loop.records[start:]
                _report(kind="relock", n=n, phase=phase, cycles=ilcm.relock_cycles(loop.records, start),
                        searched=any(a["inj_en"] != 1 and b["inj_en"] != 1 for a, b in zip(after, after[1:])),
                        lock_cycles=lock_after(after))
            if request.get("dump"):
                with open(request["dump"], "w") as handle:
                    json.dump(loop.records, handle)

    @cocotb.test()
    async def model_settle(dut):
        """Cold start, then the tracking gear's settled band and code, and its step response."""
        request = _request()
        parameters = ilcm.Parameters(request["parameters"])
        n = request.get("n", 16)
        loop, when = await _cold_lock(dut, parameters, n, 0.0, 0, seed=300)
        if when is None:
            _report(kind="settle", n=n, band=None, code=None)
            return
        await loop.run(400)
        tail = loop.records[-100:]
        codes = sorted(r["code"] for r in tail)
        _report(kind="settle", n=n, coarse=tail[-1]["coarse"], band=tail[-1]["band"], code=codes[len(codes) // 2])
        if not request.get("bandwidth", True):
            return

        # tracking gear: ring frequency steps of each size, each response over the code change it needs
        shift = (await loop.read_register(ilcm.REGISTER["FTL"])) & 0xF
        length = request.get("bw_cycles", BW_CYCLES)
        band, coarse = loop.records[-1]["band"], loop.records[-1]["coarse"]

        # SD held where the alignment loop left it, since each SD step moves the FTL's balance by
        # many codes and would show up in the response
        if request.get("hold_sd", True):
            trim = await loop.read_register(ilcm.REGISTER["TRIM"])
            loop.write(ilcm.REGISTER["TRIM"], (trim & ~0x43F) | loop.records[-1]["sd"])
            await loop.run(400)

        def needed():
            f = n * ilcm.F_REF / ((1 + loop.ring.offset) * (1 + loop.p.inj_shift))
            return loop.p.tuning.code_for(band, f, loop.ring.temperature, coarse)

        for step_codes in request.get("bw_step_codes", BW_STEP_CODES):
            responses = []
            for k in range(request.get("bw_steps", BW_STEPS)):
                sign = 1 if k % 2 == 0 else -1
                before, start_code = needed(), loop.records[-1]["code"]
                loop.ring.offset += sign * step_codes * loop.p.tuning.per_code
                change = needed() - before
                records = await loop.run(length)
                responses.append([(r["code"] - start_code) / change for r in records])
            recent = loop.records[-length * len(responses):]
            _report(kind="bandwidth", n=n, tracking_shift=shift, step_codes=step_codes,
                    response=np.mean(responses, axis=0).tolist(), lock_held=all(r["lock"] == 1 for r in recent),
                    band_held=all(r["band"] == band for r in recent))

    @cocotb.test()
    async def model_drift(dut):
        """Calibrate at one end of the temperature range, run to the other and back, each way through band hops."""
        request = _request()
        parameters = ilcm.Parameters(request["parameters"])
        n = request.get("n", 16)
        first, last = request.get("temperatures", DRIFT_LEGS)
        rate = request["degrees_per_cycle"]
        wanted = request.get("hops", DRIFT_HOPS)
        loop = ilcm.LogicLoop(dut, parameters, n=n, seed=400)
        loop.ring.temperature = first
        await loop.power_up()
        if not await loop.run_until_locked(COLDSTART_CYCLES, 60):
            _report(kind="drift", leg=None, note="no lock at the first temperature")
            return

        # Time compressed: a faster tracking gear once locked, and a ramp at a quarter of its slew.
        # The alignment loop first gets the product's gear until its reads have balanced, since
        # before that it takes any move of the code for correction, and this ramp is far faster
        # than temperature's.
        await loop.run(request.get("align_cycles", DRIFT_ALIGN))
        await loop.set_tracking_shift(request.get("tracking_shift", DRIFT_TRACKING_SHIFT))
        await loop.run(400)
        low, high = sorted((first, last))
        temperature = first
        for start_temperature, end in ((first, last), (last, first)):
            sign = 1 if end > start_temperature else -1
            start = len(loop.records)
            hops = in_range = 0
            settled = None
            # the way back first undoes any run past the range
            allowance = request["leg_cycles"] + int(max(0.0, sign * (start_temperature - temperature)) / rate)
            for _ in range(allowance):
                # Past the range's end the drift goes on along its last slope, until the hops are seen.
                if sign * (end - temperature) > 0 or hops < wanted:
                    temperature += sign * rate
                loop.ring.temperature = temperature
                band = loop.records[-1]["band"]
                record = await loop.cycle()
                if record["band"] != band:
                    hops += 1
                    in_range += int(low <= temperature <= high)
                if settled is None and hops >= wanted and sign * (end - temperature) <= 0:
                    settled = len(loop.records)
                if settled is not None and len(loop.records) - settled >= DRIFT_SETTLE:
                    break
            records = loop.records[start:]
            bands = [r["band"] for r in records]
            codes = [r["code"] for r in records]
            _report(kind="drift", leg=f"{start_temperature:g} to {end:g} C", hops=hops, hops_in_range=in_range,
                    reached=settled is not None, end_temperature=temperature,
                    lock_held=all(r["lock"] == 1 for r in records), bands=sorted(set(bands)),
                    codes=[min(codes), max(codes)], phase_step_ps=ilcm.largest_phase_step(records, n) * 1e12)
        if request.get("dump"):
            with open(request["dump"], "w") as handle:
                json.dump(loop.records, handle)

    @cocotb.test()
    async def model_range_drift(dut):
        """Cold start at N = 16, then the ring drifts until a hop takes it into the next range."""
        request = _request()
        parameters = ilcm.Parameters(request["parameters"])
        n = request.get("n", 16)
        loop, when = await _cold_lock(dut, parameters, n, 0.0, 0, seed=500)
        if when is None:
            _report(kind="range_drift", note="no lock before the drift")
            return
        await loop.set_tracking_shift(request.get("tracking_shift", DRIFT_TRACKING_SHIFT))
        await loop.run(400)
        first = loop.records[-1]
        # A ring that speeds up takes a higher code and hops toward band 31, so a band in the upper
        # half drifts faster, unless the range has no neighbour on that side.
        up = first["band"] >= 16
        if first["coarse"] in (0, 3):
            up = first["coarse"] == 0
        start = len(loop.records)
        crossed = None
        for _ in range(request["limit_cycles"]):
            loop.ring.offset += (1 if up else -1) * request["fraction_per_cycle"]
            before = loop.records[-1]
            record = await loop.cycle()
            # a crossing counts only as a hop in TRACK, not as a new search after LOCK was lost
            hop = record["coarse"] != before["coarse"] and before["state"] == record["state"] == TRACK
            if crossed is None and hop:
                crossed = len(loop.records)
            if crossed is not None and len(loop.records) - crossed >= DRIFT_SETTLE:
                break
        records = loop.records[start:]
        positions = [(r["coarse"], r["band"]) for r in records]
        _report(kind="range_drift", from_setting=[first["coarse"], first["band"]], to_setting=list(positions[-1]),
                crossed=crossed is not None, hops=sum(a != b for a, b in zip(positions, positions[1:])),
                lock_held=all(r["lock"] == 1 for r in records), unlocked_cycles=sum(r["lock"] != 1 for r in records),
                drift_pct=100 * abs(loop.ring.offset), cycles=len(records),
                phase_step_ps=ilcm.largest_phase_step(records, n) * 1e12)
        if request.get("dump"):
            with open(request["dump"], "w") as handle:
                json.dump(loop.records, handle)

    @cocotb.test()
    async def model_align(dut):
        """SD's alignment loop from an SMP path that is off, with the sampler's offsets, in a chosen lock state."""
        request = _request()
        base = ilcm.Parameters(request["parameters"])
        for case in request["cases"]:
            n = case["n"]
            parameters = case_parameters(base, case)
            loop, when = await _cold_lock(dut, parameters, n, 0.0, 0, seed=600 + n)
            if when is None:
                _report(kind="align", case=case, lock_held=False, note="no lock")
                continue
            flipped = lock_state(loop.ring) != case["state"]
            if flipped:
                loop.ring.phase += 0.5

            start = len(loop.records)
            await _run_until_aligned(loop, request["settle"], request["cycles"])
            records = loop.records[start:]
            if request.get("dump"):
                with open(f"{request['dump']}_{align_label(case).replace(' ', '_')}.json", "w") as handle:
                    json.dump(loop.records, handle)
            tail = records[-request["settle"]:]
            corrections = [r["correction_s"] for r in tail if r["correction_s"] is not None]
            pulses = [r["correction_s"] for r in records]
            windows = [[c for c in pulses[k:k + 1024] if c is not None] for k in range(0, len(pulses), 1024)]
            _report(kind="align", case=case, flipped=flipped, sd_start=records[0]["sd"], cycles=len(records),
                    sd_trace=[r["sd"] for r in records[::256]],
                    sd_settled=[min(r["sd"] for r in tail), max(r["sd"] for r in tail)],
                    c_trace_ps=[round(float(np.mean(w)) * 1e12, 2) for w in windows if w],
                    c_ps=float(np.mean(corrections)) * 1e12, c_rms_ps=float(np.std(corrections)) * 1e12,
                    c_worst_ps=window_worst(tail, ALIGN_WINDOW) * 1e12, drops=dropped_count(tail),
                    flips=flips_after_lock(records, loop.p.lock_phase),
                    lock_held=all(r["lock"] == 1 for r in tail), state=lock_state(loop.ring))

    @cocotb.test()
    async def model_drift_relock(dut):
        """Aligned in lock, the ring drifts by some DAC codes, then REF pauses and comes back in each lock state."""
        request = _request()
        base = ilcm.Parameters(request["parameters"])
        for case in request["cases"]:
            n = case["n"]
            parameters = case_parameters(base, case)
            loop, when = await _cold_lock(dut, parameters, n, 0.0, 0, seed=700 + n)
            if when is None:
                _report(kind="drift_relock", case=case, note="no lock")
                continue

            # aligned first, so that the reference code has been refreshed
            await _run_until_aligned(loop, request["settle"], request["cycles"])

            # The drift runs at a quarter of the product's tracking gear. A faster
            # gear would let the code outrun the hold after each SD step, over
            # which the reference code stands still.
            shift = (await loop.read_register(ilcm.REGISTER["FTL"])) & 0xF
            steps = int(abs(case["drift_codes"]) * 4 * 4096 / 2 ** shift)
            start_offset = loop.ring.offset
            for k in range(steps):
                loop.ring.offset = start_offset + case["drift_codes"] * parameters.tuning.per_code * (k + 1) / steps
                await loop.cycle()
            await loop.run(request["after_drift"])
            home = lock_state(loop.ring)
            drifted = loop.records[-1]["code"]

            for state in (home, 1 - home):
                if request.get("dump"):
                    with open(f"{request['dump']}_{case['drift_codes']:+d}.json", "w") as handle:
                        json.dump(loop.records, handle)
                await loop.gap(GAP, return_phase=0.5 * state)
                start = len(loop.records)
                await loop.run(request["record"])
                after = loop.records[start:]
                corrections = [r["correction_s"] for r in after[-1024:] if r["correction_s"] is not None]
                _report(kind="drift_relock", case=case, aligned_state=home, state=state, code=drifted,
                        lock_cycles=lock_after(after), flips=flips_after_lock(after, loop.p.lock_phase),
                        end_state=lock_state(loop.ring), sd=[after[0]["sd"], after[-1]["sd"]],
                        c_ps=float(np.mean(corrections)) * 1e12 if corrections else None)

    @cocotb.test()
    async def model_calibrated(dut):
        """Cold start, TRACK until the alignment loop has settled, then whole drop periods of the ring's timing."""
        request = _request()
        parameters = ilcm.Parameters(request["parameters"])
        n = request.get("n", 16)
        loop, when = await _cold_lock(dut, parameters, n, 0.0, 0, seed=300)
        if when is None:
            _report(kind="calibrated", n=n, lock_held=False, note="no lock from the cold start")
            return

        # where the search handed over to ACQUIRE: the calibrated code, the found SD and target
        entry = next((r for r in loop.records if r["state"] == STATE_ACQUIRE), None)
        found = await loop.read_register(REGISTER_LAND_DOWN)
        search = (None if entry is None else
                  {"coarse": entry["coarse"], "band": entry["band"], "code": entry["code"], "sd": entry["sd"]})

        # SD on two neighbouring codes, LOCK high and the reads going on over a whole span
        start = len(loop.records)
        settled = await _run_until_aligned(loop, request["span"], request["cycles"] - request["span"])
        cycles = len(loop.records) - start

        tail = await loop.run(request["tail"])
        period = 1 / (n * ilcm.F_REF)
        phases = [r["ring_phase"] for r in tail]
        delays = (ilcm.unwrap([(1.0 - phase) % 1.0 * period for phase in phases], period)
                  if None not in phases else None)
        codes = sorted(r["code"] for r in tail)
        corrections = [r["correction_s"] for r in tail if r["correction_s"] is not None]
        drops = [k for k, r in enumerate(tail) if r["pulse"] is False]
        _report(kind="calibrated", n=n, settled=settled, cycles=cycles, coarse=tail[-1]["coarse"], band=tail[-1]["band"],
                code=codes[len(codes) // 2], code_span=[codes[0], codes[-1]], sd=tail[-1]["sd"],
                sd_span=[min(r["sd"] for r in tail), max(r["sd"] for r in tail)],
                lock_held=all(r["lock"] == 1 for r in tail), state=lock_state(loop.ring), delays=delays,
                drops=[b - a for a, b in zip(drops, drops[1:])], target=(found >> 12) & 3,
                limited=(found >> 14) & 1, search=search,
                c_ps=float(np.mean(corrections)) * 1e12 if corrections else None)

    @cocotb.test()
    async def model_phase_step(dut):
        """From preset codes with skip_cal, lock, then REF steps later by `step`; the ring's delay after REF."""
        request = _request()
        parameters = ilcm.Parameters(request["parameters"])
        n, band, code, step = request["n"], request["band"], request["code"], request["step"]
        loop = ilcm.LogicLoop(dut, parameters, n=n, seed=500, phase=request.get("phase", 0.0))
        loop.ring.offset = request.get("offset", 0.0)
        loop.running = True
        await loop.power_up({2: ilcm.band_register(band, request.get("coarse", ilcm.RANGE_REFERENCE)), 3: code,
                             0: request.get("control", 0x3)})
        await loop.run(request.get("before", 40))
        await loop.cycle(duration=ilcm.T_REF + step, ref=True)
        await loop.run(request.get("after", 30))
        period = 1 / (n * ilcm.F_REF)
        delays = [(1.0 - r["ring_phase"]) % 1.0 * period if r["ring_phase"] is not None else None
                  for r in loop.records]
        _report(kind="phase_step", delays=delays, step_index=request.get("before", 40) + 1,
                lock=[r["lock"] for r in loop.records])


def lock_after(records):
    """Cycles until LOCK stays high to the end of the record, or None."""
    for k in range(len(records) - 1, -1, -1):
        if records[k]["lock"] != 1:
            return None if k == len(records) - 1 else k + 1
    return 0


def window_worst(records, window):
    """Mean correction of each whole window of cycles, dropped pulses left out; the one furthest from zero."""
    means = []
    for k in range(0, len(records) - window + 1, window):
        pulses = [r["correction_s"] for r in records[k:k + window] if r["correction_s"] is not None]
        if not pulses:
            raise ilcm.ModelError(f"no pulse in cycles {k} to {k + window}")
        means.append(float(np.mean(pulses)))
    if not means:
        raise ilcm.ModelError(f"fewer than {window} cycles to judge")
    return max(means, key=abs)


def align_cases(divides=RATIOS, error=ALIGN_SMP_ERROR, offset=ALIGN_OFFSET, path=ALIGN_PATH):
    """Both lock states with SMP late and early at each N, the taps' offsets of alternate signs.

    The offset moves a tap's rising and falling crossings opposite ways, so
    the two lock states see it with opposite signs and the four cases at each
    N cover both signs of the start error with both signs of the offset. The
    path's mismatch adds to the start error.
    """
    return [{"n": n, "state": state, "smp_error_s": sign * (error + path), "offsets_s": [offset, -offset, offset]}
            for n in divides for sign in (1, -1) for state in (0, 1)]


def drift_relock_cases(n=16, drifts=RELOCK_DRIFT_CODES, offset=ALIGN_OFFSET, path=ALIGN_PATH):
    """Relock after each drift, SMP off by the path's mismatch and the taps' offsets as in the alignment cases."""
    return [{"n": n, "drift_codes": codes, "smp_error_s": path, "offsets_s": [offset, -offset, offset]}
            for codes in drifts]


def case_parameters(base, case):
    """The parameters at the case's N with SMP moved by its error and the sampler's offsets applied."""
    n = case["n"]
    data = dict(base.for_n(n).data)
    data["smp_delay"] = data.get("smp_delay", 0.0) + case["smp_error_s"] * n * ilcm.F_REF
    data["sampler_offsets"] = case["offsets_s"]
    return ilcm.Parameters(data)


def dropped_count(records):
    """Pulses that the alignment loop dropped: single cycles without a pulse between two with one."""
    pulses = [r.get("pulse") for r in records]
    return sum(1 for k in range(1, len(pulses) - 1)
               if pulses[k] is False and pulses[k - 1] is True and pulses[k + 1] is True)


def aligned(records, period=32):
    """SD within two neighbouring codes, LOCK high throughout, and pulses dropped at least half the time.

    The loop drops a pulse only where it reads, so a quiet SD without drops
    means a loop held off by its gates, not one that has found the zero.
    """
    codes = [r["sd"] for r in records]
    return (max(codes) - min(codes) <= 1 and all(r["lock"] == 1 for r in records)
            and dropped_count(records) >= len(records) // (2 * period))


def flips_after_lock(records, lock_phase):
    """Moves between the two lock states after the first cycle with LOCK high.

    Cycles without REF have no phase and are passed over, so a ring that
    comes back from a pause in the other state counts only if LOCK was high
    before the pause in the same records.
    """
    flips, state, locked = 0, None, False
    for record in records:
        if record.get("lock") is None:
            raise ilcm.ModelError("a record without LOCK")
        if record.get("ring_phase") is not None:
            now = int(round(((record["ring_phase"] - lock_phase) % 1.0) * 2)) % 2
            if locked and state is not None and now != state:
                flips += 1
            state = now
        locked = locked or record["lock"] == 1
    return flips


def align_label(case):
    return f"N {case['n']} state {case['state']} SMP {case['smp_error_s'] * 1e12:+.1f} ps"


def align_summary(runs):
    """((label, c in ps) of the largest window correction, whether every case converged).

    A case converged when LOCK held through its tail, the ring stayed in the
    wanted lock state with no move to the other after LOCK, pulses were
    dropped at least half as often as the loop can, and SD moved within two
    neighbouring codes, neither of them an end of SD's range (there the loop
    has run out of range rather than found the zero). A case that did not lock
    counts as the worst.
    """
    cases, converged = [], True
    for run in runs:
        label = align_label(run["case"])
        if not run.get("lock_held"):
            cases.append((label, None))
            converged = False
            continue
        low, high = run["sd_settled"]
        converged &= (run["state"] == run["case"]["state"] and run["flips"] == 0
                      and high - low <= 1 and low > 0 and high < SD_TOP and run["drops"] >= ALIGN_TAIL // 64)
        cases.append((label, abs(run["c_worst_ps"])))
    label, worst = ilcm.worst(cases)
    return (label, math.inf if worst is None else worst), converged


def lock_state(ring):
    """0 near the curve's first stable zero, 1 near the one half a period on."""
    return int(round(((ring.phase - ring.p.lock_phase) % 1.0) * 2)) % 2


def run_model(parameters, kind, folder, **request):
    """Run one cocotb entry point of this file on the RTL with these parameters; returns its reports."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    results = os.path.join(folder, f"{kind}.jsonl")
    if os.path.exists(results):
        os.remove(results)
    request_path = os.path.join(folder, f"{kind}_request.json")
    with open(request_path, "w") as handle:
        json.dump(dict(request, parameters=parameters), handle)
    env = {"NAPLOCK_REQUEST": request_path, "NAPLOCK_RESULTS": results}
    ilcm.run_cocotb("benches.model_bench", HERE, os.path.join(folder, "sim_" + kind), testcases=[f"model_{kind}"], env=env,
                    rtl=RTL)
    if not os.path.exists(results):
        raise ilcm.ModelError(f"model_{kind} reported nothing; see {folder}/sim_{kind}/test.log")
    with open(results) as handle:
        return [json.loads(line) for line in handle if line.strip()]


# Entry points for the loop bench

# The loop bench's presets: the model with the RTL runs TRACK until SD has held two neighbouring
# codes for CALIBRATED_SPAN cycles, CALIBRATED_CYCLES at most, and then TONE_FRAMES drop periods.
CALIBRATED_SPAN = 2048
CALIBRATED_CYCLES = 16384
TONE_FRAMES = 32


def calibrated_state(parameters, n, folder):
    """Band, code and SD where the model with the logic settles once its alignment has converged.

    Returns (band, code, sd, report). Raises ModelError when the model does
    not lock, LOCK drops, or SD has not settled off its ends within the run,
    since then the logic has chosen no state for the transistors to start from.
    """
    runs = [run for run in run_model(parameters, "calibrated", folder, n=n, span=CALIBRATED_SPAN,
                                     cycles=CALIBRATED_CYCLES, tail=TONE_FRAMES * ALIGN_PERIOD)
            if run["kind"] == "calibrated"]
    if not runs:
        raise ilcm.ModelError(f"the calibrated run at N = {n} reported nothing")
    run = runs[0]
    if not run.get("lock_held"):
        raise ilcm.ModelError(f"the model does not hold LOCK at N = {n} ({run.get('note', 'LOCK dropped')})")
    low, high = run["sd_span"]
    if not run["settled"] or high - low > 1 or low <= 0 or high >= SD_TOP:
        raise ilcm.ModelError(f"the alignment loop has not settled at N = {n} after {run['cycles']} cycles "
                              f"(SD {low} to {high} over the last {TONE_FRAMES * ALIGN_PERIOD})")
    return run["band"], run["code"], run["sd"], run


def drop_tone_dbc(run, n, frame=ALIGN_PERIOD):
    """The largest tone at a multiple of REF / frame in the calibrated run's record, with its multiple."""
    if run.get("delays") is None:
        raise ilcm.ModelError("the calibrated record has a cycle without the ring's phase")
    gaps = set(run.get("drops") or [])
    if not gaps or any(gap % frame for gap in gaps):
        raise ilcm.ModelError(f"the record's dropped pulses come {sorted(gaps)} cycles apart, not every {frame}")
    return measure.drop_tones_dbc(run["delays"], n * ilcm.F_REF, frame)[0]


def phase_step_response(parameters, n, band, code, step, folder, before=40, after=30, phase=0.0, control=0x3,
                        offset=0.0, coarse=ilcm.RANGE_REFERENCE):
    """The model's response to a REF step, started as the transistor loop is (CTRL `control`, from band and code).

    REF's edges move `step` seconds later after `before` cycles. `offset` is
    the ring's relative frequency error on top of its tuning. Returns
    (delays, step_index): the delay from each REF edge to the next rising
    crossing of P1 (seconds), unwrapped so that it moves by less than half a
    period from cycle to cycle, and the index of the first edge after the step.
    """
    runs = run_model(parameters, "phase_step", folder, n=n, band=band, code=code, step=step, coarse=coarse,
                     before=before, after=after, phase=phase, control=control, offset=offset)
    if not runs or any(delay is None for delay in runs[0]["delays"]):
        raise ilcm.ModelError("the phase-step run reported no phase for some cycle")
    return ilcm.unwrap(runs[0]["delays"], 1 / (n * ilcm.F_REF)), runs[0]["step_index"]


def drift_rate(tuning, n=16, rate=2.0 ** DRIFT_TRACKING_SHIFT / 4096 / 4, hops=DRIFT_HOPS):
    """Degrees a cycle that move the code at `rate` codes a cycle, and the cycles a leg may take.

    A leg may run past the range's end by as many band steps as the hops need,
    plus one, and the whole DAC range, since the leg can start anywhere on it.
    """
    temperatures = [t for t, _ in tuning.drift]
    factors = [f for _, f in tuning.drift]
    span = max(temperatures) - min(temperatures)
    codes = abs(max(factors) / min(factors) - 1) / abs(tuning.per_code)
    if span <= 0 or codes <= 0:
        raise ilcm.ModelError("the drift needs two temperatures with different periods")
    period = 1 / (n * ilcm.F_REF)
    band_codes = tuning.per_band / period / abs(tuning.per_code)
    # The first hop comes only once the code reaches the DAC's end. Where the range moves the
    # code little (ss_hot: 0.14%, about 20 codes), that distance sets the leg's length.
    limit = (codes + 2 * ilcm.CODE_MID + (hops + 1) * band_codes) / rate + DRIFT_SETTLE
    return rate * span / codes, int(limit)


def model_figures(data, folder, divides=DIVIDES, relock_divides=RATIOS, workers=2):
    """Cold start, relock, settled codes, FTL bandwidth, drift and alignment, with the RTL in the loop.

    Returns the figures, the misses, and the groups that could not give a
    figure; each group runs even when another failed. The groups run as
    separate simulations, `workers` at a time, longest first.
    """
    from concurrent.futures import ThreadPoolExecutor

    figures, misses, failed = {}, [], []
    parameters = ilcm.Parameters(data)
    groups = (("align", _align_figures), ("drift", _drift_figures), ("range_drift", _range_drift_figures),
              ("relock", _relock_figures), ("drift_relock", _drift_relock_figures), ("settle", _settle_figures),
              ("coldstart", _coldstart_figures))

    def one(name, group):
        try:
            group(data, parameters, folder, figures, misses, divides, relock_divides)
        except ilcm.ModelError as error:
            failed.append(f"{name}: {error}")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for future in [pool.submit(one, name, group) for name, group in groups]:
            future.result()
    flips = ("align_state_flips", "drift_relock_state_flips")
    if all(name in figures for name in flips):
        figures["state_flips_after_lock"] = sum(figures[name] for name in flips)
    return figures, misses, failed


def _coldstart_figures(data, parameters, folder, figures, misses, divides, relock_divides):
    runs = run_model(data, "coldstart", folder, divides=list(divides))
    cases = []
    for run in runs:
        label = f"N {run['n']} state {run['state']}"
        cases.append((label, run["lock_s"]))
        if run["lock_s"] is None:
            misses.append(f"coldstart {label}: no lock in {run['run_s'] * 1e6:.2f} us (range {run['coarse']}, "
                          f"band {run['band']}, code {run['code']}, CAL_FAIL {run['cal_fail']})")
    for n in sorted({run["n"] for run in runs}):
        mine = [run for run in runs if run["n"] == n]
        if all(run["lock_s"] is not None for run in mine):
            figures[f"coldstart_n{n}_us"] = max(run["lock_s"] for run in mine) * 1e6
        figures[f"coldstart_range_n{n}"] = mine[-1]["coarse"]
        figures[f"coldstart_target_n{n}"] = mine[-1]["target"]
        figures[f"coldstart_sd_n{n}"] = mine[-1]["sd"]
        if any(run["limited"] for run in mine):
            misses.append(f"coldstart N {n}: the search for the target and SD ended at a limit")
    label, worst = ilcm.worst(cases)
    longest = max(run["run_s"] for run in runs)
    figures["coldstart_us"] = (worst if worst is not None else longest) * 1e6
    print(f"model: slowest cold start {label}", file=sys.stderr)
    if worst is None:
        raise ilcm.ModelError(f"{label} did not lock, so coldstart_us is only the run's length")


def _relock_figures(data, parameters, folder, figures, misses, divides, relock_divides):
    runs = run_model(data, "relock", folder, divides=list(relock_divides))
    cases = []
    for run in runs:
        label = f"N {run['n']} return phase {run['phase']}"
        cases.append((label, run["cycles"]))
        if run.get("note"):
            misses.append(f"relock N {run['n']}: {run['note']}")
        elif run["cycles"] is None and run.get("lock_cycles") is not None:
            misses.append(f"relock {label}: LOCK back after {run['lock_cycles']} cycles, but the phase not settled "
                          f"within {RELOCK_RECORD} cycles")
        elif run["cycles"] is None:
            misses.append(f"relock {label}: not relocked within {RELOCK_RECORD} cycles")
        elif run.get("searched"):
            misses.append(f"relock {label}: injection dropped after the return")
    label, worst = ilcm.worst(cases)
    figures["relock_cycles"] = worst if worst is not None else RELOCK_RECORD + 1
    print(f"model: slowest relock {label}", file=sys.stderr)
    if worst is None:
        raise ilcm.ModelError(f"{label} not relocked within {RELOCK_RECORD} cycles, so relock_cycles is a bound")


BW_LEVEL = 1 - math.exp(-1)
BW_SMOOTH = 64
# the code's final move against the change it needs: outside this the code is not following the step
BW_MOVE = (0.3, 1.7)


def rise_bandwidth(time, response, smooth=BW_SMOOTH, level=BW_LEVEL):
    """-3 dB bandwidth (Hz) of the tracking gear from its averaged, normalised step response.

    The response (0 before the step, 1 at the change the loop must make) is
    smoothed over `smooth` samples, since the code is an integer and dithers,
    and the first time it reaches 1 - 1/e is taken as the time constant of a
    first-order loop. Overshoot after that time does not change the figure.
    A response that never gets there within the record gives the bandwidth
    of a time constant as long as the record, an upper bound; the second
    value returned says so.
    """
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.ndim != 1 or time.shape != response.shape or len(time) < 2 * smooth:
        raise ilcm.ModelError(f"step response needs two equal 1-D arrays of at least {2 * smooth} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(response))):
        raise ilcm.ModelError("step response has a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ilcm.ModelError("step response time does not increase")
    smoothed = np.convolve(response, np.ones(smooth) / smooth, mode="valid")
    centres = time[smooth // 2:smooth // 2 + len(smoothed)]
    end = float(np.mean(smoothed[-len(smoothed) // 4:]))
    if end < 0.1:
        raise ilcm.ModelError(f"the code ends at {end:+.2f} of the change it needs: it does not follow the step")
    above = np.flatnonzero(smoothed >= level)
    if not len(above):
        return 1 / (2 * math.pi * (time[-1] - time[0])), True
    # a code that runs on past the change is tracking something other than the step
    if not 0.5 <= end <= 1.5:
        raise ilcm.ModelError(f"the code ends at {end:+.2f} of the change it needs")
    k = above[0]
    if k == 0:
        tau = centres[0] - time[0]
    else:
        fraction = (level - smoothed[k - 1]) / (smoothed[k] - smoothed[k - 1])
        tau = centres[k - 1] + fraction * (centres[k] - centres[k - 1]) - time[0]
    if tau <= 0:
        raise ilcm.ModelError("the step response is at its level before the step")
    return 1 / (2 * math.pi * tau), False


def _settle_figures(data, parameters, folder, figures, misses, divides, relock_divides):
    runs = run_model(data, "settle", folder, n=16)
    settle = [run for run in runs if run["kind"] == "settle"][0]
    if settle["band"] is None:
        raise ilcm.ModelError("no lock at N = 16, so no settled codes")
    figures["settled_range"] = settle["coarse"]
    figures["settled_band"] = settle["band"]
    figures["settled_code"] = settle["code"]
    bandwidths = [run for run in runs if run["kind"] == "bandwidth"]
    if not bandwidths:
        raise ilcm.ModelError("ftl bandwidth: no step response reported")
    value, step, each = bandwidth_worst(bandwidths)
    figures["ftl_bw_mhz"] = value / 1e6
    figures["ftl_bw_worst_step_codes"] = step
    for size, bandwidth in each.items():
        figures[f"ftl_bw_step{size:g}_mhz"] = bandwidth / 1e6


def bandwidth_worst(runs):
    """The highest bandwidth over the step responses of several step sizes, its step size, and each size's.

    Each response is taken against the move that the code made by its end,
    since an integer code settles up to half a code off the change it needs,
    which at a one-code step is half the step. A response whose lock or band
    did not hold, whose move falls outside BW_MOVE of its change, or that
    gives no time constant, fails the whole figure.
    """
    cases = []
    for run in runs:
        if not (run["lock_held"] and run["band_held"]):
            raise ilcm.ModelError(f"ftl bandwidth: LOCK or the band did not hold through the {run['step_codes']:g}-code steps")
        response = np.asarray(run["response"], dtype=float)
        if response.ndim != 1 or len(response) < 2 * BW_SMOOTH or not np.all(np.isfinite(response)):
            raise ilcm.ModelError(f"ftl bandwidth: the {run['step_codes']:g}-code response is garbled")
        smoothed = np.convolve(response, np.ones(BW_SMOOTH) / BW_SMOOTH, mode="valid")
        moved = float(np.mean(smoothed[-len(smoothed) // 4:]))
        if not BW_MOVE[0] <= moved <= BW_MOVE[1]:
            raise ilcm.ModelError(f"ftl bandwidth: the code moved {moved:+.2f} of the {run['step_codes']:g}-code change")
        time = [k * ilcm.T_REF for k in range(len(response))]
        value, bound = rise_bandwidth(time, response / moved)
        if bound:
            print(f"model: ftl bandwidth at {run['step_codes']:g}-code steps is an upper bound, "
                  "the code did not reach 1 - 1/e of its step", file=sys.stderr)
        cases.append((run["step_codes"], value))
    step, value = max(cases, key=lambda case: case[1])
    return value, step, dict(cases)


def _drift_figures(data, parameters, folder, figures, misses, divides, relock_divides):
    rate, limit = drift_rate(parameters.tuning)
    runs = run_model(data, "drift", folder, n=16, degrees_per_cycle=rate, leg_cycles=limit)
    if not runs or runs[0]["leg"] is None:
        raise ilcm.ModelError("drift: no lock at the first temperature")
    steps = []
    for run, name in zip(runs, ("cooling", "heating")):
        figures[f"drift_hops_{name}"] = run["hops"]
        figures[f"drift_lock_held_{name}"] = int(bool(run["lock_held"]))
        figures[f"drift_past_range_pct_{name}"] = past_range_pct(parameters.tuning, run["end_temperature"])
        steps.append(run["phase_step_ps"])
        if not run["reached"]:
            misses.append(f"drift {run['leg']}: {run['hops']} hops, the end not reached within the leg")
        if not run["lock_held"]:
            misses.append(f"drift {run['leg']}: LOCK lost")
        print(f"model: drift {run['leg']}: {run['hops']} hops ({run['hops_in_range']} inside the range), "
              f"bands {run['bands']}, codes {run['codes'][0]} to {run['codes'][1]}, "
              f"ended at {run['end_temperature']:.0f} C", file=sys.stderr)
    if len(runs) < 2:
        raise ilcm.ModelError("drift: the way back reported nothing")
    figures["drift_phase_step_ps"] = max(steps)


def range_drift_rate(tuning, n=16, rate=2.0 ** DRIFT_TRACKING_SHIFT / 4096 / 4):
    """Relative frequency change a cycle that moves the code at `rate` codes a cycle, and the cycles it may take.

    The drift may have to carry the ring across a whole range and past its end, so the limit
    holds 33 bands' codes and the whole DAC, and the settling after the crossing.
    """
    period = 1 / (n * ilcm.F_REF)
    band_codes = tuning.per_band / period / abs(tuning.per_code)
    return rate * abs(tuning.per_code), int((33 * band_codes + 2 * ilcm.CODE_MID) / rate) + DRIFT_SETTLE


def _range_drift_figures(data, parameters, folder, figures, misses, divides, relock_divides):
    fraction, limit = range_drift_rate(parameters.tuning)
    runs = run_model(data, "range_drift", folder, n=16, fraction_per_cycle=fraction, limit_cycles=limit)
    if not runs or runs[0].get("note"):
        raise ilcm.ModelError(f"range drift: {runs[0]['note'] if runs else 'nothing reported'}")
    run = runs[0]
    figures["range_drift_crossed"] = int(bool(run["crossed"]))
    figures["range_drift_hops"] = run["hops"]
    figures["range_drift_unlocked_cycles"] = run["unlocked_cycles"]
    figures["range_drift_phase_step_ps"] = run["phase_step_ps"]
    print(f"model: range drift from range {run['from_setting'][0]} band {run['from_setting'][1]} to range "
          f"{run['to_setting'][0]} band {run['to_setting'][1]}, {run['hops']} hops over {run['drift_pct']:.1f}%, "
          f"{run['unlocked_cycles']} cycles without LOCK", file=sys.stderr)
    if not run["crossed"]:
        misses.append(f"range drift: no range change within {run['cycles']} cycles")
    if not run["lock_held"]:
        misses.append(f"range drift: LOCK lost for {run['unlocked_cycles']} cycles")


def past_range_pct(tuning, temperature, span=ilcm.TEMPERATURE_RANGE):
    """How far a drift leg ran past the temperature range, as the change of the ring's period (%)."""
    edge = min(max(temperature, min(span)), max(span))
    return abs(tuning.drift_factor(temperature) / tuning.drift_factor(edge) - 1) * 100


def _align_figures(data, parameters, folder, figures, misses, divides, relock_divides):
    cases = align_cases()
    runs = run_model(data, "align", folder, cases=cases, cycles=ALIGN_CYCLES, settle=ALIGN_TAIL)
    if len(runs) != len(cases):
        raise ilcm.ModelError(f"align: {len(runs)} cases reported of {len(cases)}")
    worst, converged = align_summary(runs)
    figures["align_c_ps"] = worst[1]
    figures["align_converged"] = int(converged)
    figures["align_state_flips"] = sum(run.get("flips", 0) for run in runs)
    print(f"model: largest alignment c in {worst[0]}", file=sys.stderr)
    for run in runs:
        label = align_label(run["case"])
        if not run.get("lock_held"):
            misses.append(f"align {label}: LOCK not held{' (' + run['note'] + ')' if run.get('note') else ''}")
        else:
            print(f"model: align {label}: {run.get('cycles')} cycles, SD {run['sd_start']} to {run['sd_settled']}, "
                  f"c {run['c_ps']:+.2f} ps, worst window {run['c_worst_ps']:+.2f} ps, "
                  f"{run['flips']} lock-state flips", file=sys.stderr)


def _drift_relock_figures(data, parameters, folder, figures, misses, divides, relock_divides):
    cases = drift_relock_cases()
    runs = run_model(data, "drift_relock", folder, cases=cases, cycles=ALIGN_CYCLES, settle=ALIGN_TAIL,
                     after_drift=RELOCK_DRIFT_AFTER, record=RELOCK_DRIFT_RECORD)
    returns = [run for run in runs if not run.get("note")]
    for run in runs:
        if run.get("note"):
            misses.append(f"drift relock {run['case']['drift_codes']:+d} codes: {run['note']}")
    if len(returns) != 2 * len(cases):
        raise ilcm.ModelError(f"drift relock: {len(returns)} returns reported of {2 * len(cases)}")
    cases_cycles = []
    for run in returns:
        label = (f"{run['case']['drift_codes']:+d} codes, aligned in state {run['aligned_state']}, "
                 f"back in state {run['state']}")
        cases_cycles.append((label, run["lock_cycles"]))
        if run["lock_cycles"] is None:
            misses.append(f"drift relock {label}: LOCK not back and held")
        if run["end_state"] != run["state"]:
            misses.append(f"drift relock {label}: ended in state {run['end_state']}")
        c = "none" if run["c_ps"] is None else f"{run['c_ps']:+.2f} ps"
        print(f"model: drift relock {label}: code {run['code']}, LOCK after {run['lock_cycles']} cycles, "
              f"SD {run['sd'][0]} to {run['sd'][1]}, c {c}, {run['flips']} lock-state flips", file=sys.stderr)
    label, worst = ilcm.worst(cases_cycles)
    figures["drift_relock_lock_cycles"] = worst if worst is not None else RELOCK_DRIFT_RECORD
    figures["drift_relock_state_flips"] = sum(run["flips"] for run in returns)
    print(f"model: slowest relock after drift {label}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["typical", "model"])
    parser.add_argument("--corner", help="standalone run at this corner of the limits file")
    parser.add_argument("--run", default=None, help="run folder for a standalone run")
    parser.add_argument("--parameters", help="model parameters to run instead of measuring the blocks")
    parser.add_argument("--stand-in", action="append", default=[], choices=["ptc", "startup", "divider"],
                        help="use the typical value instead of this measurement (listed in the output)")
    parser.add_argument("--rtl", default=ilcm.RTL_DIR, help="folder of the logic's sources")
    parser.add_argument("--workers", type=int, default=2, help="model runs at a time")
    parser.add_argument("--deck-workers", type=int, default=None, help="transistor decks at a time, all by default")
    parser.add_argument("--tracking-shift", type=int, help="the FTL's tracking shift in the model's registers")
    args = parser.parse_args()
    global DECK_WORKERS
    DECK_WORKERS = args.deck_workers
    if args.bench == "typical":
        write_typical()
        return

    from benches import spice as bench

    global RTL
    RTL = args.rtl
    steps = Steps()
    misses = []
    failed = []
    figures = {}
    try:
        if args.parameters:
            folder = os.path.abspath(args.run or os.path.join(ROOT, "build", "model", "parameters"))
            os.makedirs(folder, exist_ok=True)
            data = ilcm.Parameters.load(args.parameters).data
            stand_ins = ["all blocks (parameters from a file)"]
        else:
            if args.corner:
                setup = bench.setup_standalone(args.corner, args.run or os.path.join(ROOT, "build", "model", args.corner))
            else:
                setup = bench.setup_from_signoff()
            folder = setup.folder
            data, stand_ins, measured = measure_corner(setup, steps, set(args.stand_in), failed=failed)
            figures.update(measured)
            measure_noise(setup, data, figures, failed, stand_ins)
            steps.done("noise")
        # Every register stays at its reset value, so the logic finds the FTL's target and SD's
        # start code itself. Only a tracking shift asked for on the command line is written.
        data["registers"] = {}
        for override in data.get("by_n", {}).values():
            override.pop("registers", None)
        if args.tracking_shift is not None:
            data["registers"]["FTL"] = ftl_value(shift=args.tracking_shift)
            figures["ftl_tracking_shift"] = args.tracking_shift
        # a beta of 2 or more at any N makes that N's locked phase alternate, which the relock count shows
        fitted = ilcm.Parameters(data)
        for ratio in sorted({16} | {int(key) for key in data.get("by_n", {})}):
            try:
                beta = fitted.for_n(ratio).ptc.beta()
            except ilcm.ModelError as error:
                # the cold start and relock runs show what such a curve does, so they still run
                print(f"model: the curve at N = {ratio}: {error}", file=sys.stderr)
                continue
            figures[f"model_beta_n{ratio}"] = beta
            if beta >= 2:
                print(f"model: the curve at N = {ratio} has beta {beta:.2f}, so its locked phase alternates",
                      file=sys.stderr)
        path = os.path.join(folder, "model_parameters.json")
        with open(path, "w") as handle:
            json.dump(data, handle, indent=1)
        model, missed, unmeasured = model_figures(data, os.path.join(folder, "model_runs"), workers=args.workers)
        steps.done("model")
        figures.update(model)
        failed += [f"{name}: no figure" for name in REQUIRED if name not in figures]
        misses += missed
        failed += unmeasured
    except (ilcm.ModelError, bench.SimulationError, measure.MeasurementError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)

    for miss in misses:
        print(f"model: miss: {miss}", file=sys.stderr)
    for failure in failed:
        print(f"model_bench: failed: {failure}", file=sys.stderr)
    for name in stand_ins:
        print(f"model: stand-in: {name} (typical value, not measured)", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"model_stand_ins = {len(stand_ins)}")
    for name, spent in steps.spent.items():
        print(f"cpu_{name}_s = {spent:.1f}")
    print(f"bench_cpu_s = {steps.total():.1f}")
    if failed:
        sys.exit(1)


def measure_noise(setup, data, figures, failed, stand_ins, n=16):
    """The detector's and the ring's random timing from .noise at N = 16's band and code, in place of the typical jitter."""
    from benches import noise
    from benches import spice as bench

    try:
        found, jitter = noise.measure_corner(setup, figures[f"tune_band_n{n}"], figures[f"tune_code_n{n}"], n)
    except (KeyError, bench.SimulationError, measure.MeasurementError) as error:
        failed.append(f"noise: {error}")
        stand_ins.append("jitter")
        return
    figures.update(found)
    data["jitter"] = jitter
    ilcm.Parameters(data)


def measure_corner(setup, steps, stand_in, n=16, failed=None):
    """Every block measurement at the setup's corner, and the fitted parameters.

    Tuning and curve come from each of RATIOS' own runs, drift, start-up and
    the divider from N = 16's setting. A failed start-up, PTC or divider
    measurement is listed in `failed` and replaced by its typical value, so
    that the remaining figures still print; the bench then exits non-zero.
    Without `failed` such a failure raises.
    """
    from benches import spice as bench
    from model import tuning as fit

    figures = {}
    tunings, bands, points, ranges = measure_coarse(setup, RATIOS)
    steps.done("tuning")

    def code_for(ratio):
        return sweep_codes(tunings, bands, (ratio,), ranges)[ratio]

    codes = sweep_codes(tunings, bands, ranges=ranges)
    figures["dac_gain_ppm"] = tunings[n].per_code * 1e6
    first = COARSE_SETTINGS[0]

    def attempt(name, run, needed=True):
        if name in stand_in or not needed:
            return None
        try:
            return run()
        except (ilcm.ModelError, bench.SimulationError, measure.MeasurementError) as error:
            if failed is None:
                raise
            failed.append(f"{name}: {error}")
            return None

    # Drift, curves and the start-up ramp need only the tuning, so their decks run at once. The
    # ramp takes the sweep's code at N = 16, before the sweep refines the band's error.
    from concurrent.futures import ThreadPoolExecutor

    from benches import startup as ramp_bench

    with ThreadPoolExecutor(max_workers=DECK_WORKERS or 3) as pool:
        drift_run = pool.submit(measure_drift, setup, first, next(f for b, c, f in points if (b, c) == first),
                                short=True)
        ptc_run = pool.submit(attempt, "ptc", lambda: measure_ptcs(
            setup, {ratio: (bands[ratio], codes[ratio], ranges[ratio]) for ratio in RATIOS}, failed, DECK_WORKERS))
        ramp_run = None
        if not {"startup", "divider"} <= stand_in:
            ramp_run = pool.submit(attempt, "ramp", lambda: ramp_bench.ramp_run(setup, bands[n], codes[n], n,
                                                                                  coarse=ranges[n]))
        drift = drift_run.result()
        ptcs = ptc_run.result() or {}
        ramp = ramp_run.result() if ramp_run is not None else None
    steps.split({"drift": "model_drift_", "ptc": "model_ptc", "ramp": "startup_"})

    for tuning in tunings.values():
        tuning.drift = drift
    for temperature, factor in drift:
        figures[f"drift_{'m' if temperature < 0 else ''}{abs(int(temperature))}_pct"] = (1 / factor - 1) * 100

    # each N's band error from the period its sweep ran at; a failed sweep is listed already
    for ratio in RATIOS:
        if ratio in ptcs:
            tunings[ratio] = refine_tuning(tunings[ratio], bands[ratio], codes[ratio], ptcs[ratio]["period"],
                                           ranges[ratio])
        figures[f"tune_range_n{ratio}"] = ranges[ratio]
        figures[f"tune_band_n{ratio}"] = bands[ratio]
        figures[f"sweep_code_n{ratio}"] = codes[ratio]
        figures[f"tune_code_n{ratio}"] = code_for(ratio)
    for ratio, ptc in ptcs.items():
        low, high = ptc["lock_range_pct"]
        figures[f"lock_range_low_pct_n{ratio}"], figures[f"lock_range_high_pct_n{ratio}"] = low, high
        boundary, error = smp_boundary(ptc["lock_phase"], ptc["smp_delay"])
        figures[f"smp_boundary_n{ratio}"] = boundary
        figures[f"smp_boundary_error_ps_n{ratio}"] = error * ptc["period"] * 1e12

    # one ramp run gives both the start-up time and the divider's count
    startup = attempt("startup", lambda: measure_startup(ramp, n), ramp is not None)
    if startup is not None:
        figures["startup_us"] = startup[0] * 1e6
    divider = attempt("divider", lambda: measure_divider(ramp, n), ramp is not None)
    if divider is not None:
        figures["divider_ratio"] = divider[1]["ratio"]
    steps.done("analysis")
    others = {ratio: (tunings[ratio], ptcs.get(ratio)) for ratio in RATIOS if ratio != n}
    data, stand_ins = fit_parameters(tunings[n], fit.corner_temperature(setup.header), ptcs.get(n),
                                     startup[0] if startup else None, divider[0] if divider else 0,
                                     others=others)
    if divider is None:
        stand_ins.append("divider")
    step = smp_budget.figure(setup.corner, "sd_mean_step_ps")
    if step is not None:
        data["sd_step_s"] = step * 1e-12
        figures["sd_step_ps"] = step
        stand_ins.append("sampler offsets (zero)")
    else:
        stand_ins.append("sampler offsets (zero) and SD step (typical)")
    return data, stand_ins, figures


if __name__ == "__main__":
    main()
