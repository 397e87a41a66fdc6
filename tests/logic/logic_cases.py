"""Self-checking cocotb cases of naplock_logic, its loops closed around the model."""
import json
import os

import cocotb
import numpy as np

from model import ilcm

PARAMETERS = ilcm.Parameters.load(os.environ["NAPLOCK_PARAMETERS"])
RESULTS = os.environ["NAPLOCK_RESULTS"]

ACQUIRE = 5
TRACK = 6
PHASE = 9
SEARCHING = (2, 3, 4)
COLDSTART_LIMIT = 3e-6
COLDSTART_CYCLES = 1600
RELOCK_LIMIT = 20
CORRECTION_LIMIT = 1.5e-12
# SD steps below the sampler's jitter let SD wander a few codes about the zero
SD_WANDER = 3
GAP = 100e-9
OUTPUT_PORTS = ("reg_rdata", "band", "therm", "lsb", "inj_en", "sd", "pw", "nsel", "lock", "lol",
                "cal_fail", "state", "code")


class Checks:
    """Collects the checks of one case, logs each miss, and fails the case at the end if any missed."""

    def __init__(self, dut, case):
        self.dut, self.case, self.misses, self.count = dut, case, [], 0

    def check(self, condition, message):
        self.count += 1
        if not condition:
            self.misses.append(message)
            self.dut._log.error(f"{self.case}: MISS {message}")
        return condition

    def finish(self, **figures):
        with open(RESULTS, "a") as handle:
            handle.write(json.dumps({"case": self.case, "checks": self.count, "misses": self.misses,
                                     **figures}) + "\n")
        assert not self.misses, f"{self.case}: {len(self.misses)} of {self.count} checks missed"


def unknown_outputs(dut):
    found = []
    for name in OUTPUT_PORTS:
        handle = getattr(dut, name, None)
        if handle is None:
            found.append(f"{name} (missing)")
        elif not handle.value.is_resolvable:
            found.append(name)
    return found


@cocotb.test()
async def reset_unknowns(dut):
    """Outputs left x or z: at time zero in reset, after clocks in reset, and after release."""
    from cocotb.triggers import Timer

    checks = Checks(dut, "reset_unknowns")
    dut.rst_n.value = 0
    dut.ckr.value = 0
    dut.div.value = 0
    dut.s.value = 0
    dut.reg_write.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    await Timer(1, unit="ps")
    unknown = set(unknown_outputs(dut))
    for _ in range(3):
        dut.ckr.value = 1
        await Timer(1250, unit="ps")
        dut.ckr.value = 0
        await Timer(1250, unit="ps")
    unknown |= set(unknown_outputs(dut))
    dut.rst_n.value = 1
    for _ in range(2):
        dut.ckr.value = 1
        await Timer(1250, unit="ps")
        unknown |= set(unknown_outputs(dut))
        dut.ckr.value = 0
        await Timer(1250, unit="ps")
    checks.check(not unknown, f"unknown outputs: {sorted(unknown)}")
    checks.finish(reset_unknown_outputs=len(unknown), unknown=sorted(unknown))


async def lock_from_cold(loop, checks, limit_cycles=COLDSTART_CYCLES, hold=60):
    """Power up and run until LOCK has held for `hold` cycles. Returns the lock time or None."""
    await loop.power_up()
    await loop.run_until_locked(limit_cycles, hold)
    when = ilcm.lock_time(loop.records)
    checks.check(when is not None, "LOCK never asserted and held from a cold start")
    return when


def lock_state(loop):
    """0 or 1: which of the two stable zeros the ring sits on."""
    offset = (loop.ring.phase - loop.p.lock_phase) % 1.0
    return 0 if min(offset, 1 - offset) < 0.25 else 1


def dropped_pulses(records):
    """Positions in records of cycles whose pulse the alignment loop dropped, and of the cycle after each.

    INJ_EN low through one cycle in TRACK drops the next cycle's pulse. That
    cycle's phase misses a whole correction and the next one catches it up,
    so neither is a normal cycle for phase checks.
    """
    skipped = set()
    for k, record in enumerate(records[:-1]):
        if record["inj_en"] == 0 and record["state"] == TRACK:
            skipped |= {k + 1, k + 2}
    return skipped


def steady(records):
    """The records of normal cycles, without those around a dropped pulse."""
    skipped = dropped_pulses(records)
    return [record for k, record in enumerate(records) if k not in skipped]


def relock_count(records, start, tolerance=2e-12, tail=10):
    """As ilcm.relock_cycles, with the cycles around a dropped pulse left out of the phase test."""
    after = records[start:]
    skipped = dropped_pulses(after)
    normal = [record for k, record in enumerate(after) if k not in skipped]
    if len(normal) < tail or any(r["phase_error_s"] is None for r in normal):
        raise ilcm.ModelError("too few cycles with a phase after the return")
    final = sum(r["phase_error_s"] for r in normal[-tail:]) / tail
    phase_ok = lock_ok = None
    for k in range(len(after) - 1, -1, -1):
        if k in skipped:
            continue
        if abs(after[k]["phase_error_s"] - final) > tolerance:
            break
        phase_ok = k
    for k in range(len(after) - 1, -1, -1):
        if after[k]["lock"] != 1:
            break
        lock_ok = k
    if phase_ok is None or lock_ok is None:
        return None
    return max(phase_ok, lock_ok)


def frequency_error(loop, record, n, injecting=False):
    """The ring's error against N x REF at the record's setting, free-running or with injection's own shift.

    A dropped pulse takes the injection's own shift away with the pulse, so
    the logic, which reads the correction after a drop, brings the whole pull
    of a pulse to zero, and that leaves the free-running ring on N x REF.
    """
    return loop.ring.frequency(record["band"], record["code"], injecting, record["coarse"]) / (n * ilcm.F_REF) - 1


@cocotb.test()
async def coldstart_both_states(dut):
    """Cold start from four ring phases at N = 16; both lock states must be reached and held."""
    checks = Checks(dut, "coldstart_both_states")
    states, worst = set(), 0.0
    for k, phase in enumerate((0.0, 0.25, 0.5, 0.75)):
        loop = ilcm.LogicLoop(dut, PARAMETERS, n=16, seed=10 + k, phase=phase, divider_start=4 * k)
        when = await lock_from_cold(loop, checks)
        if when is None:
            continue
        worst = max(worst, when)
        last = steady(loop.records)[-1]
        checks.check(when < COLDSTART_LIMIT, f"start phase {phase}: lock at {when * 1e6:.2f} us")
        checks.check(abs(last["phase_error_s"]) < 2e-12,
                     f"start phase {phase}: phase {last['phase_error_s'] * 1e12:.2f} ps off the stable zero")
        checks.check(last["cal_fail"] == 0, f"start phase {phase}: CAL_FAIL set")
        checks.check(last["nsel"] == 16, f"start phase {phase}: NSEL drives {last['nsel']}")
        checks.check(abs(frequency_error(loop, last, 16)) < 0.003,
                     f"start phase {phase}: ring {frequency_error(loop, last, 16) * 100:.3f}% off N x REF")
        states.add(lock_state(loop))
    checks.check(states == {0, 1}, f"lock states reached: {sorted(states)}")
    checks.finish(worst_lock_us=worst * 1e6)


@cocotb.test()
async def coldstart_n14_n18(dut):
    """Cold start at the two ends of the divide range."""
    checks = Checks(dut, "coldstart_n14_n18")
    worst = 0.0
    for n in (14, 18):
        loop = ilcm.LogicLoop(dut, PARAMETERS, n=n, seed=20 + n)
        when = await lock_from_cold(loop, checks)
        if when is None:
            continue
        worst = max(worst, when)
        last = loop.records[-1]
        checks.check(when < COLDSTART_LIMIT, f"N = {n}: lock at {when * 1e6:.2f} us")
        checks.check(last["nsel"] == n, f"N = {n}: NSEL drives {last['nsel']}")
        checks.check(abs(frequency_error(loop, last, n)) < 0.003,
                     f"N = {n}: ring {frequency_error(loop, last, n) * 100:.3f}% off N x REF")
    checks.finish(worst_lock_us=worst * 1e6)


@cocotb.test()
async def calibration_fails(dut):
    """A ring that no band reaches: CAL_FAIL set, no LOCK, no injection claimed."""
    checks = Checks(dut, "calibration_fails")
    data = dict(PARAMETERS.data)
    tuning = dict(data["tuning"])
    tuning["base_s"] = 3 * tuning["base_s"]
    tuning["per_band_s"] = 3 * tuning["per_band_s"]
    data["tuning"] = tuning
    loop = ilcm.LogicLoop(dut, ilcm.Parameters(data), n=16, seed=2)
    await loop.power_up()
    await loop.run(COLDSTART_CYCLES)
    checks.check(loop.records[-1]["cal_fail"] == 1, "CAL_FAIL not set")
    checks.check(all(r["lock"] != 1 for r in loop.records), "LOCK asserted")
    checks.check(all(r["inj_en"] != 1 for r in loop.records[-100:]), "injection left on after the failure")
    checks.finish()


def preset_for(loop, frequency):
    """Band and code putting the ring (injection on) nearest frequency, with the code inside the DAC."""
    tuning = loop.p.tuning
    best = None
    for band in range(32):
        code = tuning.code_for(band, frequency / (1 + loop.p.inj_shift), loop.p.temperature)
        if 0 <= code <= 1023 and (best is None or abs(code - 512) < abs(best[1] - 512)):
            best = (band, code)
    if best is None:
        raise ilcm.ModelError("no band reaches that frequency")
    return best[0], int(round(best[1]))


async def false_lock(dut, case, ratio, code_override=True):
    checks = Checks(dut, case)
    n = 16
    loop = ilcm.LogicLoop(dut, PARAMETERS, n=n, seed=3)
    band, code = preset_for(loop, ratio * ilcm.F_REF)
    # skip_cal with the band overridden: injection on, the ring held at the false ratio by the
    # code override, or by the FTL, which then balances early and late there
    control = 0x1 | 0x2 | 0x4 | (0x8 if code_override else 0)
    if code_override:
        await loop.power_up({2: ilcm.band_register(band), 3: code, 0: control})
    else:
        # Run only once the ring has started, so that no count from the start-up raises LOL
        # first and the windows at the false ratio are judged without its probation.
        await loop.power_up({2: ilcm.band_register(band), 3: code, 0: control & ~0x1})
        await loop.run(int(PARAMETERS.startup / ilcm.T_REF) + 20)
        loop.write(0, control)
    await loop.run(800)
    tail = loop.records[-200:]
    held = max(abs(r["phase_error_s"]) for r in tail if r["phase_error_s"] is not None)
    # the injection must really hold the ring there, or the case proves nothing
    checks.check(held < 2e-12, f"ring not held at {ratio} x REF (phase spread {held * 1e12:.1f} ps)")
    checks.check(all(r["lock"] != 1 for r in loop.records), f"LOCK asserted at {ratio} x REF")
    checks.finish(ratio=ratio, band=band, code=code, phase_spread_ps=held * 1e12)


@cocotb.test()
async def false_lock_n_plus_one(dut):
    """Ring injection-locked at (N + 1) x REF: the count must keep LOCK low."""
    await false_lock(dut, "false_lock_n_plus_one", 17)


@cocotb.test()
async def false_lock_n_plus_one_ftl(dut):
    """As false_lock_n_plus_one with the FTL holding the ring there, so early and late balance."""
    await false_lock(dut, "false_lock_n_plus_one_ftl", 17, code_override=False)


@cocotb.test()
async def false_lock_n_plus_half(dut):
    """Ring at (N + 1/2) x REF, held by the T/2-periodic injection: LOCK must stay low."""
    await false_lock(dut, "false_lock_n_plus_half", 16.5)


@cocotb.test()
async def slip_beyond_lock_range(dut):
    """In lock, the ring jumps 30% beyond the fast side of the lock range and slips: LOCK must drop."""
    checks = Checks(dut, "slip_beyond_lock_range")
    n = 16
    loop = ilcm.LogicLoop(dut, PARAMETERS, n=n, seed=12)
    if await lock_from_cold(loop, checks) is not None:
        retard, _ = PARAMETERS.ptc.peaks()
        loop.ring.offset += 1.3 * retard / n - frequency_error(loop, loop.records[-1], n, injecting=True)
        records = await loop.run(1250)
        phases = [r["ring_phase"] for r in records[250:]]
        spread = max(phases) - min(phases)
        checks.check(spread > 0.5, f"ring held after all (phase spread {spread:.2f} of a period)")
        high = sum(1 for r in records[250:] if r["lock"] == 1)
        checks.check(high == 0, f"LOCK high in {high} of 1000 cycles while the ring slips")
    checks.finish()


def return_phases(parameters, n):
    """32 ring phases across one output period, and the two unstable zeros +-1 ps (cycles from the lock phase)."""
    phases = [k / 32 for k in range(32)]
    one_ps = 1e-12 * n * ilcm.F_REF
    for zero in parameters.ptc.unstable_zeros()[:2]:
        phases += [zero - one_ps, zero + one_ps]
    return phases


async def relock_sweep(dut, case, n):
    checks = Checks(dut, case)
    loop = ilcm.LogicLoop(dut, PARAMETERS, n=n, seed=4)
    if await lock_from_cold(loop, checks) is None:
        checks.finish()
        return
    cycles = []
    for phase in return_phases(PARAMETERS, n):
        band_before = loop.records[-1]["band"]
        await loop.gap(GAP, return_phase=phase)
        checks.check(loop.records[-1]["lock"] == 0, f"return phase {phase:.4f}: LOCK high at the end of the gap")
        start = len(loop.records)
        await loop.run(60)
        count = relock_count(loop.records, start)
        cycles.append(count)
        tail = loop.records[start:]
        checks.check(count is not None and count <= RELOCK_LIMIT,
                     f"return phase {phase:.4f}: relock in {count} cycles")
        # INJ_EN falls for one cycle at a time where the alignment loop drops a pulse
        injection_off = any(a["inj_en"] != 1 and b["inj_en"] != 1 for a, b in zip(tail, tail[1:]))
        checks.check(all(r["band"] == band_before and r["state"] not in SEARCHING for r in tail)
                     and not injection_off,
                     f"return phase {phase:.4f}: a search started (band, state or injection changed)")
    worst = None if None in cycles else max(cycles)
    checks.finish(worst_relock_cycles=worst)


@cocotb.test()
async def relock_n14(dut):
    """100 ns without REF at N = 14, over 34 return phases: LOCK low in the gap and back within 20 cycles."""
    await relock_sweep(dut, "relock_n14", 14)


@cocotb.test()
async def relock_n18(dut):
    """As relock_n14 at N = 18."""
    await relock_sweep(dut, "relock_n18", 18)


@cocotb.test()
async def return_at_half_ratio(dut):
    """REF returns with the ring moved to (N + 1/2) x REF during the gap: LOCK must stay low."""
    checks = Checks(dut, "return_at_half_ratio")
    n = 16
    loop = ilcm.LogicLoop(dut, PARAMETERS, n=n, seed=5)
    if await lock_from_cold(loop, checks) is not None:
        record = loop.records[-1]
        now = loop.ring.frequency(record["band"], record["code"], True)
        loop.ring.offset = (1 + loop.ring.offset) * (n + 0.5) * ilcm.F_REF / now - 1
        await loop.gap(GAP)
        start = len(loop.records)
        await loop.run(120)
        checks.check(all(r["lock"] != 1 for r in loop.records[start:]), "LOCK asserted after the return")
    checks.finish()


@cocotb.test()
async def div_sampling_errors(dut):
    """Random one-count errors in the sampled DIV count, one cycle in ten, must leave LOCK high."""
    checks = Checks(dut, "div_sampling_errors")
    loop = ilcm.LogicLoop(dut, PARAMETERS, n=16, seed=6)
    if await lock_from_cold(loop, checks) is not None:
        pick = np.random.default_rng(6)
        first = loop.cycle_index
        loop.div_slips = {first + k for k in range(600) if pick.random() < 0.1}
        records = await loop.run(600)
        drops = sum(1 for r in records if r["lock"] != 1)
        checks.check(drops == 0, f"LOCK low in {drops} of 600 cycles with {len(loop.div_slips)} slips")
        checks.check(all(r["lol"] != 1 for r in records), "LOL raised by one-count errors")
    checks.finish()


@cocotb.test()
async def band_hop_15_16(dut):
    """Drift pushes the code past the DAC's end in band 15: the logic hops to band 16 with lock held.

    A drift the product meets over milliseconds would take too many cycles
    here, so the tracking shift is raised to 8 (1/16 code a cycle) and the
    ring drifts at a quarter of that slew.
    """
    checks = Checks(dut, "band_hop_15_16")
    loop = ilcm.LogicLoop(dut, PARAMETERS, n=16, seed=7)
    if await lock_from_cold(loop, checks) is not None:
        checks.check(loop.records[-1]["band"] == 15, f"calibrated to band {loop.records[-1]['band']}, not 15")
        landing = await loop.read_register(13)
        checks.check(landing >> 15 == 1, f"no valid landing code for band 16 (LAND_UP 0x{landing:04x})")
        # The drift waits for the alignment loop's first balanced reads, since
        # until then the loop takes any move of the code for correction, and
        # this drift is a thousand times faster than temperature's.
        await loop.set_tracking_shift(8)
        await loop.run(4000)
        codes_needed = (1023 - loop.records[-1]["code"]) + 60
        ramp = int(codes_needed * 64)
        start_offset = loop.ring.offset
        for k in range(ramp):
            loop.ring.offset = start_offset + codes_needed * PARAMETERS.tuning.per_code * (k + 1) / ramp
            await loop.cycle()
        records = loop.records[-ramp:]
        bands = sorted({r["band"] for r in records})
        checks.check(16 in bands, f"bands during the drift: {bands}, highest code {max(r['code'] for r in records)}")
        drops = sum(1 for r in records if r["lock"] != 1)
        checks.check(drops == 0, f"LOCK low in {drops} of {ramp} cycles of the drift")
        worst = ilcm.largest_phase_step(steady(records), n=16)
        checks.check(worst < 5e-12, f"the ring's phase at REF jumped by {worst * 1e12:.1f} ps in one cycle")
        # a band and its code must reach the ring on the same CKR edge
        split = [r["index"] for a, r in zip(records, records[1:]) if r["band"] != a["band"] and r["code"] == a["code"]]
        checks.check(not split, f"band changed a cycle ahead of its code at cycles {split}")
    checks.finish()


@cocotb.test()
async def reset_mid_run(dut):
    """Reset in lock: every output known in reset, LOCK low, and a new cold lock after release."""
    checks = Checks(dut, "reset_mid_run")
    loop = ilcm.LogicLoop(dut, PARAMETERS, n=16, seed=8)
    if await lock_from_cold(loop, checks) is not None:
        dut.rst_n.value = 0
        records = await loop.run(3)
        checks.check(all(r["lock"] == 0 for r in records), "LOCK high in reset")
        unknown = unknown_outputs(dut)
        checks.check(not unknown, f"unknown in reset: {unknown}")
        dut.rst_n.value = 1
        loop.write(1, 16)
        loop.write(0, PARAMETERS.registers.get("CTRL", 1) | 0x80)
        start = len(loop.records)
        locked = await loop.run_until_locked(COLDSTART_CYCLES, 60)
        checks.check(locked, "no lock after the reset")
        checks.check(ilcm.lock_time(loop.records[start:]) is not None, "LOCK not held after the reset")
    checks.finish()


@cocotb.test()
async def restart_new_n(dut):
    """N = 18 and a restart written in lock at N = 16: the calibration and the target and SD search run again, and the loop locks on a stable zero at N = 18."""
    checks = Checks(dut, "restart_new_n")
    loop = ilcm.LogicLoop(dut, PARAMETERS, n=16, seed=17)
    searched, when = 0, None
    if await lock_from_cold(loop, checks) is not None:
        # the ring's divider follows NSEL from the restart on
        loop.ring.n = 18
        loop.write(1, 18)
        loop.write(0, PARAMETERS.registers.get("CTRL", 1) | 0x80)
        start = len(loop.records)
        await loop.run_until_locked(COLDSTART_CYCLES, 60)
        records = loop.records[start:]
        searched = sum(1 for r in records if r["state"] == PHASE)
        checks.check(100 <= searched <= 140, f"{searched} cycles in PHASE after the restart")
        when = ilcm.lock_time(records)
        checks.check(when is not None, "LOCK not held after the restart")
        if when is not None:
            when -= records[0]["time"]
            checks.check(when < COLDSTART_LIMIT, f"lock {when * 1e6:.2f} us after the restart")
        last = steady(records)[-1]
        checks.check(last["nsel"] == 18, f"NSEL drives {last['nsel']}")
        checks.check(abs(last["phase_error_s"]) < 2e-12,
                     f"phase {last['phase_error_s'] * 1e12:.2f} ps off the stable zero")
        checks.check(abs(frequency_error(loop, last, 18)) < 0.003,
                     f"ring {frequency_error(loop, last, 18) * 100:.3f}% off N x REF")
    checks.finish(phase_cycles=searched, lock_after_restart_us=None if when is None else when * 1e6)


@cocotb.test()
async def illegal_n(dut):
    """N = 13 and 19: CAL_FAIL set and nothing started."""
    checks = Checks(dut, "illegal_n")
    for n in (13, 19):
        dut.rst_n.value = 0
        loop = ilcm.LogicLoop(dut, PARAMETERS, n=16, seed=9)
        await loop.power_up({1: n})
        records = await loop.run(600)
        checks.check(records[-1]["cal_fail"] == 1, f"N = {n}: CAL_FAIL not set")
        checks.check(all(r["lock"] != 1 for r in records), f"N = {n}: LOCK asserted")
        checks.check(all(r["inj_en"] != 1 for r in records), f"N = {n}: injection enabled")
    checks.finish()


async def drift_codes(loop, codes, cycles_per_code):
    """The ring made faster by `codes` DAC codes' worth, evenly, one small step a cycle."""
    steps = int(codes * cycles_per_code)
    start_offset = loop.ring.offset
    for k in range(steps):
        loop.ring.offset = start_offset + codes * PARAMETERS.tuning.per_code * (k + 1) / steps
        await loop.cycle()
    return loop.records[-steps:]


@cocotb.test()
async def hop_zone_two_hops(dut):
    """LOCK reached with the code inside the hop zone, then drift through two hops up.

    The hop margin is widened so that the calibrated code lies in the zone.
    The first hop must go as soon as TRACK is entered. It crosses the 15 to
    16 carry, which the typical set makes 1% larger, so the second must land
    on the code estimated from the measured step 14 to 15 instead of its own,
    and LOCK must hold from TRACK's entry to the end.
    """
    checks = Checks(dut, "hop_zone_two_hops")
    n = 16
    loop = ilcm.LogicLoop(dut, PARAMETERS, n=n, seed=13)
    calibrated = PARAMETERS.tuning.code_for(15, n * ilcm.F_REF / (1 + loop.p.inj_shift), loop.p.temperature)
    margin = int(1024 - calibrated) + 24
    checks.check(0 < margin < 400, f"calibrated code {calibrated:.0f} leaves no sensible hop margin")
    await loop.power_up({9: 0x100 | (margin & 0xFF)})
    await loop.run_until_locked(COLDSTART_CYCLES, 200)
    records = loop.records
    entry = next((k for k, r in enumerate(records) if r["state"] == TRACK), None)
    checks.check(entry is not None, "TRACK never entered")
    if entry is not None:
        entry_record = records[entry - 1]
        checks.check(entry_record["band"] == 15 and entry_record["code"] + margin >= 1024,
                     f"locked in band {entry_record['band']} at code {entry_record['code']}, outside the zone")
        hops = [k for k in range(entry, len(records)) if records[k]["band"] != records[k - 1]["band"]]
        checks.check(bool(hops) and hops[0] - entry <= 4,
                     f"first hop {hops[0] - entry if hops else None} cycles after TRACK's entry")
        checks.check(records[-1]["band"] == 16 and records[-1]["lock"] == 1,
                     f"after the first hop: band {records[-1]['band']}, LOCK {records[-1]['lock']}")
    first_step = None
    if records[-1]["band"] == 16:
        hop = next(k for k in range(1, len(records)) if records[k]["band"] == 16 and records[k - 1]["band"] == 15)
        first_step = records[hop]["code"] - records[hop - 1]["code"]
    await loop.set_tracking_shift(10)
    await loop.run(100)
    start = len(loop.records)
    codes = (1024 - margin) - loop.records[-1]["code"] + 40
    records = await drift_codes(loop, codes, 16)
    bands = [r["band"] for r in records]
    checks.check(17 in bands, f"no second hop: bands {sorted(set(bands))}, highest code {max(r['code'] for r in records)}")
    second_step = None
    if 17 in bands and first_step is not None:
        k = bands.index(17)
        second_step = records[k]["code"] - records[k - 1]["code"]
        ideal = PARAMETERS.tuning.code_for(17, n * ilcm.F_REF / (1 + loop.p.inj_shift) / (1 + loop.ring.offset),
                                           loop.p.temperature)
        checks.check(abs(records[k]["code"] - ideal) < 40,
                     f"second landing at code {records[k]['code']}, the ring needs {ideal:.0f}")
    checks.check(bands.count(17) and bands[-1] == 17, f"band at the end {bands[-1]}")
    drops = sum(1 for r in loop.records[start:] if r["lock"] != 1)
    checks.check(drops == 0, f"LOCK low in {drops} cycles of the drift")
    worst = ilcm.largest_phase_step(steady(loop.records[start:]), n=n)
    checks.check(worst < 5e-12, f"the ring's phase at REF jumped by {worst * 1e12:.1f} ps in one cycle")
    checks.finish(margin=margin, first_step=first_step, second_step=second_step, phase_step_ps=worst * 1e12)


async def slow_slip(dut, case, ratio):
    checks = Checks(dut, case)
    n = 16
    loop = ilcm.LogicLoop(dut, PARAMETERS, n=n, seed=14)
    if await lock_from_cold(loop, checks) is not None:
        control = PARAMETERS.registers.get("CTRL", 1)
        loop.write(0, control | 0x40)
        await loop.run(4)
        # the ring's own error, measured against N x REF, ends `ratio` times the lock range fast
        retard, _ = PARAMETERS.ptc.peaks()
        loop.ring.offset += ratio * retard / n - frequency_error(loop, loop.records[-1], n, injecting=True)
        records = await loop.run(1500)
        phases = [r["ring_phase"] for r in records[500:]]
        spread = max(phases) - min(phases)
        checks.check(spread > 0.5, f"ring held after all (phase spread {spread:.2f} of a period)")
        first_low = next((k for k, r in enumerate(records) if r["lock"] != 1), None)
        checks.check(first_low is not None and first_low < 400, f"LOCK first low {first_low} cycles into the slip")
        high = sum(1 for r in records[500:] if r["lock"] == 1)
        checks.check(high == 0, f"LOCK high in {high} of 1000 cycles while the ring slips")
    checks.finish(ratio=ratio)


@cocotb.test()
async def slip_1p05_lock_range(dut):
    """The FTL held, the ring 5% beyond the lock range slips slowly: LOCK must drop and stay low."""
    await slow_slip(dut, "slip_1p05_lock_range", 1.05)


@cocotb.test()
async def slip_1p1_lock_range(dut):
    """As slip_1p05_lock_range, 10% beyond the lock range."""
    await slow_slip(dut, "slip_1p1_lock_range", 1.1)


def mean_correction(records):
    values = [r["correction_s"] for r in steady(records) if r.get("correction_s") is not None]
    if not values:
        raise ilcm.ModelError("no pulse corrections recorded")
    return sum(values) / len(values)


async def alignment_runs(dut, case, parameters, starts):
    """The alignment loop from two SD codes either side of the zero, with the product's tracking gear.

    Both starts must lock, settle on the same SD within SD_WANDER codes, stay there,
    and leave the mean correction a pulse within the 1.5 ps budget, with LOCK
    high throughout. A start three or more codes from where it settles must begin
    with a correction above 2 ps.
    """
    checks = Checks(dut, case)
    n = 16
    settled = {}
    for start_sd in starts:
        loop = ilcm.LogicLoop(dut, parameters, n=n, seed=15 + start_sd)
        # The host names target 0, the boundary at the typical set's stable zero, so that SD
        # starts from the written code instead of the search's.
        await loop.power_up({4: 0x3017, 5: 0x4400 | start_sd})
        locked = await loop.run_until_locked(COLDSTART_CYCLES, 10)
        if not checks.check(locked, f"SD {start_sd}: no lock from the cold start"):
            continue
        acquired = [r for r in loop.records if r["state"] == ACQUIRE]
        checks.check(acquired and all(r["sd"] == start_sd for r in acquired), f"SD {start_sd}: SD did not start there")
        before = mean_correction(acquired[-10:] or loop.records[-10:])
        records = await loop.run(12000)
        tail = records[-2000:]
        values = sorted({r["sd"] for r in tail})
        after = mean_correction(records[-1000:])
        settled[start_sd] = tail[-1]["sd"]
        if abs(settled[start_sd] - start_sd) >= 3:
            checks.check(abs(before) > 2e-12,
                         f"SD {start_sd}: correction {before * 1e12:.2f} ps before alignment, "
                         f"{settled[start_sd] - start_sd} codes from where it settles")
        checks.check(values[-1] - values[0] <= SD_WANDER,
                     f"SD {start_sd}: SD still moving over the last 2000 cycles ({values})")
        checks.check(abs(after) < CORRECTION_LIMIT,
                     f"SD {start_sd}: mean correction {after * 1e12:.2f} ps after alignment")
        low = sum(1 for r in records if r["lock"] != 1)
        checks.check(low == 0, f"SD {start_sd}: LOCK low in {low} cycles during alignment")
    if len(settled) == 2:
        low, high = (settled[start] for start in starts)
        checks.check(abs(low - high) <= SD_WANDER, f"the two starts settle apart: {settled}")
    checks.finish(settled_sd={str(k): v for k, v in settled.items()})


# SD codes 9 ps either side of the typical set's zero at SD 36, the most that SD must take up at
# 0.6 ps a code: SMP within 4 ps at mid code, the sampler's 3-sigma offset of 3.7 ps and the
# path's 1.4 ps. The injection's own shift and SMP's place at the pulse's centre put that zero
# 2.4 ps after mid code.
EITHER_END = (21, 51)


@cocotb.test()
async def alignment_from_either_end(dut):
    """The alignment loop from either end of the span that SD must cover, on the typical set."""
    await alignment_runs(dut, "alignment_from_either_end", PARAMETERS, EITHER_END)


@cocotb.test()
async def alignment_fine_step(dut):
    """As alignment_from_either_end with SD steps of 0.3 ps, SMP's path 2.2 ps longer.

    SMP samples the ring at the pulse's centre, after part of the correction,
    so near the stable zero a SD step moves the lock point by several steps,
    and on the typical curve the ends of 1 ps steps ask for more than its
    peak. The longer path puts zero correction near SD's middle code.
    """
    data = dict(PARAMETERS.data)
    data["sd_step_s"] = 0.3e-12
    data["smp_delay"] = 2.2e-12 * 16 * ilcm.F_REF
    await alignment_runs(dut, "alignment_fine_step", ilcm.Parameters(data), EITHER_END)


@cocotb.test()
async def illegal_n_mid_run(dut):
    """N = 13, then 0, written in lock: flagged at once, the loop held with its codes and injection; N = 16 back relocks."""
    checks = Checks(dut, "illegal_n_mid_run")
    loop = ilcm.LogicLoop(dut, PARAMETERS, n=16, seed=16)
    if await lock_from_cold(loop, checks) is not None:
        for value in (13, 0):
            held = loop.records[-1]
            loop.write(1, value)
            records = await loop.run(300)
            flagged = next((k for k, r in enumerate(records) if r["cal_fail"] == 1), None)
            checks.check(flagged is not None and flagged <= 2, f"N = {value}: CAL_FAIL after {flagged} cycles")
            later = records[3:]
            checks.check(all(r["cal_fail"] == 1 and r["lock"] == 0 for r in later),
                         f"N = {value}: CAL_FAIL not held, or LOCK high")
            checks.check(all(r["band"] == held["band"] and r["code"] == held["code"] and r["inj_en"] == 1
                             and r["state"] == held["state"] for r in later),
                         f"N = {value}: band, code, injection or state moved while held")
            checks.check(all(r["nsel"] == 16 and r["pw"] == held["pw"] for r in records),
                         f"N = {value}: the divider or the pulse width took the illegal N")
            spread = max(abs(r["phase_error_s"]) for r in later)
            checks.check(spread < 5e-12, f"N = {value}: phase off by {spread * 1e12:.1f} ps while held")
        loop.write(1, 16)
        records = await loop.run(600)
        checks.check(records[-1]["cal_fail"] == 0 and all(r["lock"] == 1 for r in records[-100:]),
                     "no relock after N = 16 was written back")
    checks.finish()
