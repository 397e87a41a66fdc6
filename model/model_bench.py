#!/usr/bin/env python3
"""Command bench `model`: block measurements on transistors, the model's fit, and its figures with the RTL in the loop."""
import argparse
import json
import os
import resource
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import ilcm  # noqa: E402

TYPICAL = os.path.join(ROOT, "tests", "cases", "model_typical.json")
RTL = ilcm.RTL_DIR


def typical_parameters():
    """A typical parameter set for the logic bench, in round numbers within the architecture's budgets.

    6.4 GHz sits at band 15 code 850 and nowhere else, band steps are 3.4%
    with an extra 1% at the carry into band 16, and the ring slows as the
    code rises. Band 16 reaches 6.4 GHz at about code 220.
    """
    per_code = 7e-5
    band_step = 0.034
    at_target = 1 / (16 * ilcm.F_REF) / (1 + per_code * (850 - ilcm.CODE_MID))
    per_band = band_step * at_target
    tuning = ilcm.Tuning(at_target - 15 * per_band, per_band, per_code,
                         {band: 0.01 for band in range(16, 32)},
                         [(-40.0, 0.97), (25.0, 1.0), (125.0, 1.05)])
    return {
        "generator": "python3 model/model_bench.py typical (writes this file; round numbers, no simulation)",
        "tuning": tuning.to_dict(),
        "ptc": {"kind": "parametric", "peak_fast": 0.16, "peak_slow": 0.16, "beta": 1.0,
                "unstable_slope": 1.5, "unstable_zero": 0.22},
        "inj_shift": -0.002,
        "lock_phase": 3 / 6,
        "sampler_offsets": [0.0, 0.0, 0.0],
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

    def done(self, name):
        now = cpu_seconds()
        self.spent[name] = now - self.last
        self.last = now

    def total(self):
        return cpu_seconds() - self.start


# Transistor measurements

def measure_tuning(setup, n=16):
    """Free-running ring with the sampler clocked, a whole REF cycle a setting (lock bench's tuning run).

    Two bands at mid code place the band for N x REF, then two codes on that
    band give the DAC's gain. Returns the fitted tuning, the band and the points.
    """
    import lock_bench
    import tuning as fit

    target = n * ilcm.F_REF
    coarse = [(band, code, 1 / period)
              for (band, code), period in lock_bench.tuning_run(setup, [(6, 512), (22, 512)], "model_tune_coarse")]
    (b0, _, f0), (b1, _, f1) = coarse
    per_band = (1 / f1 - 1 / f0) / (b1 - b0)
    guess = ilcm.Tuning(1 / f0 - per_band * b0, per_band, 7e-5)
    band = fit.choose_points(target, guess)
    local = [(b, c, 1 / period)
             for (b, c), period in lock_bench.tuning_run(setup, [(band, 256), (band, 768)], "model_tune_local")]
    return fit.fit_tuning(coarse, local), band, coarse + local


def short_free_run(setup, band, code, name, start=1.0e-9, stop=1.6e-9):
    """Free-running frequency over a short window, REF idle after its first edges.

    KLU is added to the loop bench's options because the default solver's
    operating point failed at tt and 125 C (trouble at a band input).
    """
    import naplock_bench as bench

    deck = bench.top_deck(setup, f"naplock free-running ring for the drift, band {band} code {code}",
                          [0.5e-9 + k * ilcm.T_REF for k in range(2)], bench.static_controls(band, code, 16, 0),
                          bench.ring_kick(), stop, f"wrdata {name}.txt v(xtop.P3)-v(xtop.N3)")
    deck = deck.replace(bench.OPTIONS, bench.OPTIONS + " klu")
    bench.run_ngspice(setup, name, deck)
    time, values = bench.measure.read_wrdata(os.path.join(setup.folder, f"{name}.txt"), ["ring"])
    return bench.measure.frequency(time, values["ring"], 0.0, "rise", start, stop)


def measure_drift(setup, band, code):
    """Period factor at the ends of the temperature range, same band and code.

    Each temperature gets the same short run, so the sampler's load, which
    differs between REF's two halves, cancels in the ratio.
    """
    import naplock_bench as bench
    import tuning as fit

    here = fit.corner_temperature(setup.header)
    reference = short_free_run(setup, band, code, "model_drift_here")
    others = []
    for temperature in ilcm.TEMPERATURE_RANGE:
        if abs(temperature - here) < 1:
            continue
        header = fit.header_at(setup.header, temperature, setup.folder)
        shifted = bench.Setup(setup.corner, setup.vdd, setup.folder, header, setup.netlist)
        others.append((temperature, short_free_run(shifted, band, code, f"model_drift_{int(temperature)}")))
    return fit.drift_points(here, reference, others)


def measure_ptc(setup, n, band, code):
    """The phase-transfer curve over one ring period, through the lock bench's sweep of single pulses."""
    import lock_bench

    record, free_edges = lock_bench.sweep_run(setup, n, band, code, f"model_ptc_n{n}")
    result = lock_bench.analyse_sweep(setup, record, free_edges, n)
    curve = result["curve"]
    shape, lock_phase = ilcm.PhaseTransfer.from_fourier(curve.coefficients, curve.period)
    return {"ptc": shape, "lock_phase": lock_phase, "smp_delay": result["smp_delay"] / curve.period,
            "period": curve.period, "lock_range_pct": curve.lock_range_pct(), "betas": curve.betas,
            "unstable_slopes": curve.unstable_slopes}


def measure_startup(setup, band, code, n):
    import startup

    figures = startup.startup_time(setup, band, code, n)
    if not figures["count_right"] or figures["count_settle"] is None:
        raise ilcm.ModelError(f"start-up: the divider count is not right by the end of the run ({figures['counts']})")
    return max(figures["bias_settle"], figures["ring_settle"], figures["count_settle"]), figures


def measure_divider(setup, band, code, n):
    import divider_check

    figures = divider_check.divider_count(setup, band, code, n)
    return int(round(figures["ratio"])) - n if not figures["pass"] else 0, figures


def smp_boundary(lock_phase, smp_delay):
    """Tap boundary (0..5, in sixths of the period after P1's rising crossing) nearest SMP at the stable zero.

    The FTL's target field must name this boundary modulo 3. Returns the
    boundary and SMP's distance past it (fraction of the period).
    """
    where = (lock_phase + smp_delay) % 1.0
    boundary = int(round(where * 6)) % 6
    return boundary, (where - boundary / 6 + 0.5) % 1.0 - 0.5


def fit_parameters(tuning, temperature, ptc=None, startup_s=None, divider_offset=0, registers=None):
    """Model parameters from the measured blocks; typical values stand in where a measurement is missing.

    The measured curve carries the injection's own frequency shift in its
    mean, so inj_shift is zero with it. Returns the dictionary and the list of
    stand-ins used.
    """
    data = typical_parameters()
    stand_ins = []
    data["generator"] = "python3 model/model_bench.py model (fit at one corner)"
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
    ilcm.Parameters(data)
    return data, stand_ins


# Figures with the RTL in the loop (cocotb test entry points)

COLDSTART_CYCLES = 2000
RELOCK_RECORD = 60
GAP = 100e-9
DIVIDES = (14, 15, 16, 17, 18)
DRIFT_TRACKING_SHIFT = 8


def _request():
    with open(os.environ["NAPLOCK_REQUEST"]) as handle:
        return json.load(handle)


def _report(**figures):
    with open(os.environ["NAPLOCK_RESULTS"], "a") as handle:
        handle.write(json.dumps(figures) + "\n")


async def _cold_lock(dut, parameters, n, phase, divider_start, seed, hold=60, limit=COLDSTART_CYCLES):
    loop = ilcm.LogicLoop(dut, parameters, n=n, seed=seed, phase=phase, divider_start=divider_start)
    await loop.power_up()
    held = 0
    for _ in range(limit):
        record = await loop.cycle()
        held = held + 1 if record["lock"] == 1 else 0
        if held >= hold:
            break
    return loop, (ilcm.lock_time(loop.records) if held >= hold else None)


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
                _report(kind="coldstart", n=n, state=state, lock_s=when, band=last["band"], code=last["code"],
                        cal_fail=last["cal_fail"], run_s=loop.time)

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
            for zero in parameters.ptc.unstable_zeros()[:2]:
                phases += [zero - one_ps, zero + one_ps]
            for phase in phases:
                await loop.gap(GAP, return_phase=phase)
                start = len(loop.records)
                await loop.run(RELOCK_RECORD)
                _report(kind="relock", n=n, phase=phase, cycles=ilcm.relock_cycles(loop.records, start),
                        searched=any(r["inj_en"] != 1 for r in loop.records[start:]))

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
        _report(kind="settle", n=n, band=tail[-1]["band"], code=codes[len(codes) // 2])
        if not request.get("bandwidth", True):
            return

        # tracking gear: ring frequency steps of +-step_codes, each response over the code change it needs
        shift = (await loop.read_register(ilcm.REGISTER["FTL"])) & 0xF
        step_codes = request.get("bw_step_codes", 3.0)
        length = request.get("bw_cycles", 8000)
        band = loop.records[-1]["band"]

        def needed():
            f = n * ilcm.F_REF / ((1 + loop.ring.offset) * (1 + parameters.inj_shift))
            return parameters.tuning.code_for(band, f, loop.ring.temperature)

        responses = []
        for k in range(request.get("bw_steps", 4)):
            sign = 1 if k % 2 == 0 else -1
            before, start_code = needed(), loop.records[-1]["code"]
            loop.ring.offset += sign * step_codes * parameters.tuning.per_code
            change = needed() - before
            records = await loop.run(length)
            responses.append([(r["code"] - start_code) / change for r in records])
        lock_held = all(r["lock"] == 1 for r in loop.records[-length * len(responses):])
        _report(kind="bandwidth", n=n, tracking_shift=shift, step_codes=step_codes,
                response=np.mean(responses, axis=0).tolist(), lock_held=lock_held,
                band_held=all(r["band"] == band for r in loop.records[-length * len(responses):]))

    @cocotb.test()
    async def model_drift(dut):
        """Calibrate at one end of the temperature range and run to the other, through band hops."""
        request = _request()
        parameters = ilcm.Parameters(request["parameters"])
        n = request.get("n", 16)
        first, last = request.get("temperatures", ilcm.TEMPERATURE_RANGE)
        cycles = request["cycles"]
        loop = ilcm.LogicLoop(dut, parameters, n=n, seed=400)
        loop.ring.temperature = first
        await loop.power_up()
        held = 0
        for _ in range(COLDSTART_CYCLES):
            record = await loop.cycle()
            held = held + 1 if record["lock"] == 1 else 0
            if held >= 60:
                break
        if held < 60:
            _report(kind="drift", hops=None, lock_held=False, note="no lock at the first temperature")
            return
        # time compressed: a faster tracking gear once locked, and a ramp at a quarter of its slew
        await loop.set_tracking_shift(DRIFT_TRACKING_SHIFT)
        await loop.run(400)
        start = len(loop.records)
        for k in range(cycles):
            loop.ring.temperature = first + (last - first) * (k + 1) / cycles
            await loop.cycle()
        await loop.run(200)
        records = loop.records[start:]
        bands = [r["band"] for r in records]
        hops = sum(1 for a, b in zip(bands, bands[1:]) if a != b)
        codes = [r["code"] for r in records]
        _report(kind="drift", hops=hops, lock_held=all(r["lock"] == 1 for r in records),
                bands=sorted(set(bands)), codes=[min(codes), max(codes)],
                phase_step_ps=ilcm.largest_phase_step(records, n) * 1e12)

    @cocotb.test()
    async def model_phase_step(dut):
        """From preset codes with skip_cal, lock, then REF steps later by `step`; the ring's delay after REF."""
        request = _request()
        parameters = ilcm.Parameters(request["parameters"])
        n, band, code, step = request["n"], request["band"], request["code"], request["step"]
        loop = ilcm.LogicLoop(dut, parameters, n=n, seed=500, phase=request.get("phase", 0.0))
        loop.running = True
        await loop.power_up({2: band, 3: code, 0: request.get("control", 0x3)})
        await loop.run(request.get("before", 40))
        await loop.cycle(duration=ilcm.T_REF + step, ref=True)
        await loop.run(request.get("after", 30))
        period = 1 / (n * ilcm.F_REF)
        delays = [(1.0 - r["ring_phase"]) % 1.0 * period if r["ring_phase"] is not None else None
                  for r in loop.records]
        _report(kind="phase_step", delays=delays, step_index=request.get("before", 40) + 1,
                lock=[r["lock"] for r in loop.records])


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
    ilcm.run_cocotb("model_bench", HERE, os.path.join(folder, "sim_" + kind), testcases=[f"model_{kind}"], env=env,
                    rtl=RTL)
    if not os.path.exists(results):
        raise ilcm.ModelError(f"model_{kind} reported nothing; see {folder}/sim_{kind}/test.log")
    with open(results) as handle:
        return [json.loads(line) for line in handle if line.strip()]


def drift_cycles(tuning, rate=2.0 ** DRIFT_TRACKING_SHIFT / 4096 / 4, longest=80000):
    """Length of the temperature ramp that moves the code at `rate` codes a cycle."""
    factors = [factor for _, factor in tuning.drift]
    codes = abs(max(factors) / min(factors) - 1) / abs(tuning.per_code)
    return int(min(longest, max(1000, codes / rate)))


def model_figures(data, folder, divides=DIVIDES, relock_divides=(14, 16, 18)):
    """Cold start, relock, settled codes, FTL bandwidth and drift, with the RTL in the loop.

    Returns the figures, the misses, and the groups that could not give a
    figure; each group runs even when one before it failed.
    """
    figures, misses, failed = {}, [], []
    parameters = ilcm.Parameters(data)
    for name, group in (("coldstart", _coldstart_figures), ("relock", _relock_figures),
                        ("settle", _settle_figures), ("drift", _drift_figures)):
        try:
            group(data, parameters, folder, figures, misses, divides, relock_divides)
        except ilcm.ModelError as error:
            failed.append(f"{name}: {error}")
    return figures, misses, failed


def _coldstart_figures(data, parameters, folder, figures, misses, divides, relock_divides):
    runs = run_model(data, "coldstart", folder, divides=list(divides))
    cases = []
    for run in runs:
        label = f"N {run['n']} state {run['state']}"
        cases.append((label, run["lock_s"]))
        if run["lock_s"] is None:
            misses.append(f"coldstart {label}: no lock in {run['run_s'] * 1e6:.2f} us (band {run['band']}, "
                          f"code {run['code']}, CAL_FAIL {run['cal_fail']})")
    label, worst = ilcm.worst(cases)
    longest = max(run["run_s"] for run in runs)
    figures["coldstart_us"] = (worst if worst is not None else longest) * 1e6
    print(f"model: slowest cold start {label}", file=sys.stderr)


def _relock_figures(data, parameters, folder, figures, misses, divides, relock_divides):
    runs = run_model(data, "relock", folder, divides=list(relock_divides))
    cases = []
    for run in runs:
        label = f"N {run['n']} return phase {run['phase']}"
        cases.append((label, run["cycles"]))
        if run["cycles"] is None:
            misses.append(f"relock {label}: not relocked within {RELOCK_RECORD} cycles")
        elif run.get("searched"):
            misses.append(f"relock {label}: injection dropped after the return")
    label, worst = ilcm.worst(cases)
    figures["relock_cycles"] = worst if worst is not None else RELOCK_RECORD + 1
    print(f"model: slowest relock {label}", file=sys.stderr)


def _settle_figures(data, parameters, folder, figures, misses, divides, relock_divides):
    runs = run_model(data, "settle", folder, n=16)
    settle = [run for run in runs if run["kind"] == "settle"][0]
    if settle["band"] is None:
        raise ilcm.ModelError("no lock at N = 16, so no settled codes")
    figures["settled_band"] = settle["band"]
    figures["settled_code"] = settle["code"]
    bandwidth = [run for run in runs if run["kind"] == "bandwidth"][0]
    if not (bandwidth["lock_held"] and bandwidth["band_held"]):
        raise ilcm.ModelError("ftl bandwidth: LOCK or the band did not hold through the frequency steps")
    response = bandwidth["response"]
    # The code is an integer, so it settles a little off the change it needs: take the settled
    # value when the record settles, else the needed change, which gives an upper bound.
    time = [k * ilcm.T_REF for k in range(len(response))]
    try:
        figures["ftl_bw_mhz"] = ilcm.loop_bandwidth(time, response) / 1e6
    except ilcm.ModelError as error:
        print(f"model: ftl bandwidth from the needed code change, an upper bound ({error})", file=sys.stderr)
        figures["ftl_bw_mhz"] = ilcm.loop_bandwidth(time, response, final=1.0) / 1e6


def _drift_figures(data, parameters, folder, figures, misses, divides, relock_divides):
    runs = run_model(data, "drift", folder, n=16, cycles=drift_cycles(parameters.tuning))
    drift = runs[0]
    if drift["hops"] is None:
        misses.append("drift: no lock at the first temperature")
        figures["drift_hops"] = -1
    else:
        figures["drift_hops"] = drift["hops"]
    figures["drift_lock_held"] = int(bool(drift["lock_held"]))
    if drift["hops"] is not None:
        print(f"model: drift through bands {drift['bands']}, codes {drift['codes'][0]} to {drift['codes'][1]}",
              file=sys.stderr)
    if drift["hops"] is not None:
        figures["drift_phase_step_ps"] = drift["phase_step_ps"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["typical", "model"])
    parser.add_argument("--corner", help="standalone run at this corner of the limits file")
    parser.add_argument("--run", default=None, help="run folder for a standalone run")
    parser.add_argument("--parameters", help="model parameters to run instead of measuring the blocks")
    parser.add_argument("--stand-in", action="append", default=[], choices=["ptc", "startup", "divider"],
                        help="use the typical value instead of this measurement (listed in the output)")
    parser.add_argument("--rtl", default=ilcm.RTL_DIR, help="folder of the logic's sources")
    args = parser.parse_args()
    if args.bench == "typical":
        write_typical()
        return

    import naplock_bench as bench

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
        path = os.path.join(folder, "model_parameters.json")
        with open(path, "w") as handle:
            json.dump(data, handle, indent=1)
        model, missed, unmeasured = model_figures(data, os.path.join(folder, "model_runs"))
        steps.done("model")
        figures.update(model)
        misses += missed
        failed += unmeasured
    except (ilcm.ModelError, bench.SimulationError, bench.measure.MeasurementError) as error:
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


def measure_corner(setup, steps, stand_in, n=16, failed=None):
    """Every block measurement at the setup's corner, and the fitted parameters.

    A failed start-up, PTC or divider measurement is listed in `failed` and
    replaced by its typical value, so that the remaining figures still print;
    the bench then exits non-zero. Without `failed` such a failure raises.
    """
    import naplock_bench as bench
    import tuning as fit

    figures = {}
    tuning, band, points = measure_tuning(setup, n)
    steps.done("tuning")
    code = int(min(1023, max(0, round(tuning.code_for(band, n * ilcm.F_REF)))))
    figures["tune_band"] = band
    figures["tune_code"] = code
    figures["dac_gain_ppm"] = tuning.per_code * 1e6
    tuning.drift = measure_drift(setup, band, code)
    for temperature, factor in tuning.drift:
        figures[f"drift_{'m' if temperature < 0 else ''}{abs(int(temperature))}_pct"] = (1 / factor - 1) * 100
    steps.done("drift")

    def attempt(name, measure):
        if name in stand_in:
            return None
        try:
            return measure()
        except (ilcm.ModelError, bench.SimulationError, bench.measure.MeasurementError) as error:
            if failed is None:
                raise
            failed.append(f"{name}: {error}")
            return None
        finally:
            steps.done(name)

    ptc = attempt("ptc", lambda: measure_ptc(setup, n, band, code))
    if ptc is not None:
        figures["lock_range_low_pct"], figures["lock_range_high_pct"] = ptc["lock_range_pct"]
        boundary, error = smp_boundary(ptc["lock_phase"], ptc["smp_delay"])
        figures["smp_boundary"] = boundary
        figures["smp_boundary_error_ps"] = error * ptc["period"] * 1e12
    startup = attempt("startup", lambda: measure_startup(setup, band, code, n))
    if startup is not None:
        figures["startup_us"] = startup[0] * 1e6
    divider = attempt("divider", lambda: measure_divider(setup, band, code, n))
    if divider is not None:
        figures["divider_ratio"] = divider[1]["ratio"]
    data, stand_ins = fit_parameters(tuning, fit.corner_temperature(setup.header), ptc,
                                     startup[0] if startup else None, divider[0] if divider else 0)
    if divider is None:
        stand_ins.append("divider")
    return data, stand_ins, figures


if __name__ == "__main__":
    main()
