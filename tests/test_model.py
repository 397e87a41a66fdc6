"""The edge-by-edge model's parts against known answers."""
import asyncio
import math
import os
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

from benches import model_bench
from model import ilcm

T = 1 / 6.4e9


def typical(**changes):
    data = model_bench.typical_parameters()
    data.update(changes)
    return ilcm.Parameters(data)


class TuningLaw(unittest.TestCase):
    def setUp(self):
        self.tuning = ilcm.Tuning(76e-12, 5e-12, 7e-5, {16: 0.01}, [(-40, 0.97), (25, 1.0), (125, 1.05)])

    def test_period_at_known_settings(self):
        self.assertAlmostEqual(self.tuning.period(0, 512), 76e-12, delta=1e-18)
        self.assertAlmostEqual(self.tuning.period(10, 512), 126e-12, delta=1e-18)
        self.assertAlmostEqual(self.tuning.period(10, 612), 126e-12 * 1.007, delta=1e-18)
        self.assertAlmostEqual(self.tuning.period(16, 512), 156e-12 * 1.01, delta=1e-18)

    def test_ring_slows_as_the_code_rises(self):
        self.assertGreater(self.tuning.period(5, 700), self.tuning.period(5, 300))
        faster = ilcm.Tuning(76e-12, 5e-12, -7e-5)
        self.assertLess(faster.period(5, 700), faster.period(5, 300))

    def test_drift_between_and_beyond_points(self):
        self.assertAlmostEqual(self.tuning.drift_factor(75), 1.025, places=12)
        self.assertAlmostEqual(self.tuning.drift_factor(-7.5), 0.985, places=12)
        self.assertAlmostEqual(self.tuning.drift_factor(-105), 0.94, places=12)
        self.assertAlmostEqual(self.tuning.period(0, 512, 125), 76e-12 * 1.05, delta=1e-18)

    def test_code_for_inverts_the_law(self):
        code = self.tuning.code_for(12, 1 / self.tuning.period(12, 733, 60), 60)
        self.assertAlmostEqual(code, 733, places=6)

    def test_range_moves_the_band(self):
        tuning = ilcm.Tuning(76e-12, 5e-12, 7e-5, range_offset={0: -19.0, 3: 22.0})
        self.assertAlmostEqual(tuning.period(20, 512, coarse=0), 76e-12 + 5e-12, delta=1e-18)
        self.assertAlmostEqual(tuning.period(0, 512, coarse=3), 76e-12 + 110e-12, delta=1e-18)
        self.assertEqual(tuning.period(4, 512, coarse=2), tuning.period(4, 512))
        self.assertAlmostEqual(tuning.code_for(20, 1 / tuning.period(20, 300, coarse=0), coarse=0), 300, places=6)
        with self.assertRaises(ilcm.ModelError):
            tuning.period(4, 512, coarse=1)
        again = ilcm.Tuning.from_dict(tuning.to_dict())
        self.assertEqual(again.period(3, 100, coarse=3), tuning.period(3, 100, coarse=3))

    def test_round_trip_and_garbled(self):
        again = ilcm.Tuning.from_dict(self.tuning.to_dict())
        self.assertEqual(again.period(16, 100, 0), self.tuning.period(16, 100, 0))
        with self.assertRaises(ilcm.ModelError):
            ilcm.Tuning.from_dict({"base_s": 1e-10, "per_code": 1e-4})
        with self.assertRaises(ilcm.ModelError):
            ilcm.Tuning(-1e-12, 5e-12, 7e-5)
        with self.assertRaises(ilcm.ModelError):
            ilcm.Tuning(76e-12, "fast", 7e-5)
        with self.assertRaises(ilcm.ModelError):
            ilcm.Tuning(76e-12, 5e-12, 7e-5, drift=[(25, 1.0), (25, 1.1)])


class ParametricCurve(unittest.TestCase):
    def setUp(self):
        self.curve = ilcm.PhaseTransfer.parametric(0.16, 0.12, 1.0, 1.5, 0.22)

    def test_zeros_and_slopes(self):
        zeros = self.curve.zeros()
        stable = sorted(p for p, s in zeros if s < 0)
        unstable = sorted(p for p, s in zeros if s > 0)
        self.assertEqual(len(stable), 2)
        self.assertAlmostEqual(stable[0], 0.0, delta=0.003)
        self.assertAlmostEqual(stable[1], 0.5, delta=0.003)
        self.assertAlmostEqual(unstable[0], 0.22, delta=0.003)
        self.assertAlmostEqual(unstable[1], 0.72, delta=0.003)
        for phase, slope in zeros:
            expected = -1.0 if slope < 0 else 1.5
            self.assertAlmostEqual(slope, expected, delta=0.06)

    def test_peaks_and_sign(self):
        retard, advance = self.curve.peaks()
        self.assertAlmostEqual(retard, 0.16, delta=0.002)
        self.assertAlmostEqual(advance, 0.12, delta=0.002)
        # a ring ahead of the stable zero is pulled back
        self.assertAlmostEqual(float(self.curve(0.01)), -0.01, delta=0.0015)
        self.assertAlmostEqual(float(self.curve(-0.01)), 0.01, delta=0.0015)
        self.assertAlmostEqual(float(self.curve(0.51)), -0.01, delta=0.0015)

    def test_beta_of_two_is_not_beta_of_one(self):
        steep = ilcm.PhaseTransfer.parametric(0.16, 0.12, 2.0, 1.5, 0.22)
        self.assertAlmostEqual(float(steep(0.005)), -0.01, delta=0.001)

    def test_beta_at_the_lock_point(self):
        self.assertAlmostEqual(self.curve.beta(), 1.0, delta=0.06)
        steep = ilcm.PhaseTransfer.parametric(0.16, 0.12, 2.4, 1.5, 0.22)
        self.assertAlmostEqual(steep.beta(), 2.4, delta=0.12)
        flat = ilcm.PhaseTransfer(np.arange(10) / 10, np.full(10, 0.05))
        with self.assertRaises(ilcm.ModelError):
            flat.beta()

    def test_impossible_shapes_fail(self):
        with self.assertRaises(ilcm.ModelError):
            ilcm.PhaseTransfer.parametric(0.01, 0.12, 1.0, 1.5, 0.22)
        with self.assertRaises(ilcm.ModelError):
            ilcm.PhaseTransfer.parametric(0.16, 0.12, -1.0, 1.5, 0.22)
        with self.assertRaises(ilcm.ModelError):
            ilcm.PhaseTransfer.parametric(0.16, 0.12, 1.0, 1.5, 0.6)


class MeasuredCurve(unittest.TestCase):
    def test_fourier_curve_and_its_stable_zero(self):
        # c = -A sin(4 pi (phase - 0.1)) in seconds: stable zeros at 0.1 and 0.6
        a = 10e-12
        angle_shift = 4 * math.pi * 0.1
        coefficients = [0.0, 0.0, 0.0, a * math.sin(angle_shift), -a * math.cos(angle_shift)]
        curve, origin = ilcm.PhaseTransfer.from_fourier(coefficients, T)
        self.assertAlmostEqual(origin, 0.1, delta=0.002)
        self.assertAlmostEqual(float(curve(0.0)), 0.0, delta=1e-3)
        slope = (float(curve(0.002)) - float(curve(-0.002))) / 0.004
        self.assertAlmostEqual(slope, -4 * math.pi * a / T, delta=0.05)

    def test_garbled_curves_fail(self):
        phase = np.arange(100) / 100
        with self.assertRaises(ilcm.ModelError):
            ilcm.PhaseTransfer(phase * 0.5, np.zeros(100))
        bad = np.zeros(100)
        bad[3] = np.nan
        with self.assertRaises(ilcm.ModelError):
            ilcm.PhaseTransfer(phase, bad)
        with self.assertRaises(ilcm.ModelError):
            ilcm.PhaseTransfer(phase[:5], np.zeros(5))
        with self.assertRaises(ilcm.ModelError):
            ilcm.PhaseTransfer.from_fourier([0.0, 1e-12], T)
        with self.assertRaises(ilcm.ModelError):
            ilcm.PhaseTransfer.from_dict({"kind": "parametric", "beta": 1.0})


class Sampler(unittest.TestCase):
    def test_every_sextant(self):
        for sextant in range(6):
            bits = ilcm.tap_bits((sextant + 0.5) / 6)
            self.assertEqual(ilcm.sextant_of(bits), sextant)

    def test_the_table(self):
        self.assertEqual(ilcm.tap_bits(0.05), (1, 1, 0))
        self.assertEqual(ilcm.tap_bits(0.55), (0, 0, 1))
        self.assertEqual(ilcm.sextant_of((1, 1, 1)), -1)

    def test_offset_moves_rising_later_and_falling_earlier(self):
        offsets = (0.02, 0.0, 0.0)
        self.assertEqual(ilcm.tap_bits(0.01, offsets)[0], 0)
        self.assertEqual(ilcm.tap_bits(0.03, offsets)[0], 1)
        self.assertEqual(ilcm.tap_bits(0.47, offsets)[0], 1)
        self.assertEqual(ilcm.tap_bits(0.49, offsets)[0], 0)
        self.assertEqual(ilcm.tap_bits(0.49)[0], 1)


class Divider(unittest.TestCase):
    def test_edges_of_a_divide_by_16(self):
        events = ilcm.divider_transitions(0, 32, 16, 0)
        self.assertEqual(events, [(0, 1), (8, 0), (16, 1), (24, 0), (32, 1)])

    def test_start_state_and_odd_ratio(self):
        self.assertEqual(ilcm.divider_transitions(0, 20, 15, 5), [(5, 1), (12, 0), (20, 1)])
        with self.assertRaises(ilcm.ModelError):
            ilcm.divider_transitions(0, 10, 1, 0)


class RingPhase(unittest.TestCase):
    def setUp(self):
        data = model_bench.typical_parameters()
        data["jitter"] = {"ring_per_cycle_s": 0.0, "sample_s": 0.0}
        data["lock_phase"] = 0.0
        self.p = ilcm.Parameters(data)

    def test_free_run_gives_n_div_periods(self):
        ring = ilcm.Ring(self.p, 16, phase=0.5)
        events = ring.advance(ilcm.T_REF * 4, 16 * ilcm.F_REF)
        rises = [when for when, level in events if level == 1]
        self.assertEqual(len(rises), 4)
        self.assertAlmostEqual(rises[1] - rises[0], ilcm.T_REF, delta=1e-15)
        # edge 0 is behind the start, so DIV first rises on ring edge 16
        self.assertAlmostEqual(rises[0], 15.5 / (16 * ilcm.F_REF), delta=1e-15)

    def test_pulse_pulls_toward_the_stable_zero(self):
        # beta = 1 removes a small error in one pulse, in either lock state
        ring = ilcm.Ring(self.p, 16, phase=0.004)
        ring.pulse()
        self.assertAlmostEqual(ring.phase, 0.0, delta=0.0005)
        ring = ilcm.Ring(self.p, 16, phase=0.496)
        ring.pulse()
        self.assertAlmostEqual(ring.phase, 0.5, delta=0.0005)
        self.assertAlmostEqual(ring.phase_error(), 0.0, delta=0.0005)
        ring = ilcm.Ring(self.p, 16, phase=0.1)
        ring.pulse()
        self.assertLess(abs(ring.phase_error()), 0.1)

    def test_smp_counts_from_the_phase_before_a_measured_pulse(self):
        ring = ilcm.Ring(self.p, 16, phase=0.02)
        self.assertAlmostEqual(ring.pulse(), 0.02 + ring.correction / 2, places=12)
        data = dict(self.p.data, ptc=self.p.ptc.to_dict())
        data["ptc"]["kind"] = "measured"
        measured = ilcm.Ring(ilcm.Parameters(data), 16, phase=0.02)
        self.assertAlmostEqual(measured.pulse(), 0.02, places=12)
        self.assertLess(measured.correction, -0.01)

    def test_injection_shift_and_offset(self):
        ring = ilcm.Ring(self.p, 16)
        free = ring.frequency(15, 850, False)
        self.assertAlmostEqual(free, 6.4e9, delta=1e3)
        self.assertAlmostEqual(ring.frequency(15, 850, True) / free, 0.998, places=9)
        ring.offset = 0.01
        self.assertAlmostEqual(ring.frequency(15, 850, False) / free, 1.01, places=9)

    def test_sample_follows_smp_delay(self):
        data = dict(self.p.data, smp_delay=0.25)
        ring = ilcm.Ring(ilcm.Parameters(data), 16)
        self.assertEqual(ilcm.sextant_of(ring.sample(0.0)), 1)


class FakeValue:
    def __init__(self, value):
        self.value = value
        self.is_resolvable = value is not None

    def __int__(self):
        return int(self.value)


class FakeSignal:
    def __init__(self, value=0, on_set=None):
        self._value = value
        self.on_set = on_set
        self.history = []

    @property
    def value(self):
        return FakeValue(self._value)

    @value.setter
    def value(self, value):
        self._value = value
        if self.on_set:
            self.on_set(value)


class FakeLogic:
    """Outputs that change at each rising CKR edge from a script of INJ_EN levels."""

    def __init__(self, band, code, inj_en, sd=32):
        self.script = list(inj_en)
        self.edges = 0
        for name in ("rst_n", "div", "s", "reg_write", "reg_addr", "reg_wdata"):
            setattr(self, name, FakeSignal())
        self.ckr = FakeSignal(on_set=self._edge)
        self.band, self.code, self.sd = FakeSignal(band), FakeSignal(code), FakeSignal(sd)
        self.coarse = FakeSignal(ilcm.RANGE_REFERENCE)
        self.inj_en = FakeSignal(self.script[0])
        for name in ("pw", "nsel", "lock", "lol", "cal_fail", "state"):
            setattr(self, name, FakeSignal(0))

    def _edge(self, level):
        if level == 1:
            self.edges += 1
            self.inj_en._value = self.script[min(self.edges, len(self.script) - 1)]


def run_loop(parameters, dut, cycles, n=16, phase=0.0):
    loop = ilcm.LogicLoop(dut, parameters, n=n, phase=phase)
    loop.running = True

    async def wait_until(when):
        loop.time = max(loop.time, when)

    loop._wait_until = wait_until

    async def body():
        await loop.run(cycles)

    asyncio.run(body())
    return loop


class LoopCycles(unittest.TestCase):
    def setUp(self):
        data = model_bench.typical_parameters()
        data["jitter"] = {"ring_per_cycle_s": 0.0, "sample_s": 0.0}
        data["inj_shift"] = 0.0
        self.data = data
        self.p = ilcm.Parameters(data)

    def test_free_run_is_exactly_n_reference_periods(self):
        # the typical set puts 16 x REF at band 15 code 850 exactly
        self.assertAlmostEqual(self.p.tuning.code_for(15, 16 * ilcm.F_REF), 850, places=9)
        loop = run_loop(self.p, FakeLogic(15, 850, [0]), 50, phase=0.25)
        self.assertAlmostEqual(loop.ring.phase, 0.25 + 16 * 50, delta=1e-9)
        # one code slower loses 7e-5 of a cycle a cycle
        slow = run_loop(self.p, FakeLogic(15, 851, [0]), 50, phase=0.25)
        self.assertAlmostEqual(slow.ring.phase - loop.ring.phase, -16 * 50 * 7e-5 / (1 + 7e-5 * 339), delta=1e-6)

    def test_one_low_cycle_drops_exactly_the_next_pulse(self):
        script = [1, 1, 1, 0, 1, 1, 1, 0, 0, 1, 1]
        loop = run_loop(self.p, FakeLogic(15, 850, script), len(script), phase=0.01)
        pulses = [record["correction_s"] is not None for record in loop.records]
        # the script gives the level set at the CKR edge before each REF edge
        self.assertEqual(pulses, [level == 1 for level in script])
        self.assertLess(loop.records[0]["correction_s"], 0)

    def test_sd_delays_the_sample(self):
        ring = ilcm.Ring(self.p, 16)
        step = self.p.sd_step * 16 * ilcm.F_REF
        # SMP sits two and a half codes before the boundary at 1/6 of the period
        where = 1 / 6 - 2.5 * step
        self.assertEqual(ilcm.sextant_of(ring.sample(where, 32)), 0)
        self.assertEqual(ilcm.sextant_of(ring.sample(where, 34)), 0)
        self.assertEqual(ilcm.sextant_of(ring.sample(where, 35)), 1)
        self.assertEqual(ilcm.sextant_of(ring.sample(1 / 6 + 0.5 * step, 31)), 0)
        self.assertEqual(ilcm.sextant_of(ring.sample(1 / 6 + 0.5 * step, 32)), 1)

    def test_sampler_offset_in_seconds(self):
        data = dict(self.data, sampler_offsets=[2e-12, 0.0, 0.0])
        ring = ilcm.Ring(ilcm.Parameters(data), 16)
        one_ps = 1e-12 * 16 * ilcm.F_REF
        self.assertEqual(ring.sample(1.5 * one_ps)[0], 0)
        self.assertEqual(ring.sample(2.5 * one_ps)[0], 1)
        self.assertEqual(ring.sample(0.5 - 2.5 * one_ps)[0], 1)
        self.assertEqual(ring.sample(0.5 - 1.5 * one_ps)[0], 0)


class DivideRatios(unittest.TestCase):
    def test_own_runs_replace_the_sixteen(self):
        data = model_bench.typical_parameters()
        other = ilcm.Tuning(80e-12, 5e-12, 9e-5).to_dict()
        data["by_n"] = {"14": {"tuning": other, "lock_phase": 1 / 6}}
        parameters = ilcm.Parameters(data)
        self.assertIs(parameters.for_n(16), parameters)
        at14 = parameters.for_n(14)
        self.assertAlmostEqual(at14.tuning.per_code, 9e-5)
        self.assertAlmostEqual(at14.lock_phase, 1 / 6)
        self.assertAlmostEqual(parameters.for_n(18).lock_phase, 0.5)
        self.assertAlmostEqual(ilcm.Ring(parameters, 14).p.tuning.base, 80e-12)

    def test_garbled_overrides_fail(self):
        for by_n in ({"fourteen": {}}, {"14": {"temperature": 25.0}}, {"14": 3}, [1]):
            data = model_bench.typical_parameters()
            data["by_n"] = by_n
            with self.assertRaises(ilcm.ModelError):
                ilcm.Parameters(data)
        data = model_bench.typical_parameters()
        data["by_n"] = {"14": {"ptc": {"kind": "parametric", "beta": 1.0}}}
        with self.assertRaises(ilcm.ModelError):
            ilcm.Parameters(data).for_n(14)


class Records(unittest.TestCase):
    @staticmethod
    def records(locks, errors=None):
        errors = errors or [0.0] * len(locks)
        return [{"time": k * ilcm.T_REF, "lock": lock, "phase_error_s": error}
                for k, (lock, error) in enumerate(zip(locks, errors))]

    def test_lock_time(self):
        self.assertAlmostEqual(ilcm.lock_time(self.records([0, 1, 0, 1, 1, 1])), 3 * ilcm.T_REF)
        self.assertIsNone(ilcm.lock_time(self.records([1, 1, 0])))
        with self.assertRaises(ilcm.ModelError):
            ilcm.lock_time([])

    def test_relock_takes_the_later_of_phase_and_lock(self):
        errors = [30e-12, 10e-12, 3e-12, 1e-12, 0.5e-12, 0.2e-12, 0.1e-12] + [0.0] * 10
        locks = [0, 0, 0, 0, 0, 1] + [1] * 11
        self.assertEqual(ilcm.relock_cycles(self.records(locks, errors), 0), 5)
        locks = [0, 0, 1] + [1] * 14
        self.assertEqual(ilcm.relock_cycles(self.records(locks, errors), 0), 3)
        self.assertIsNone(ilcm.relock_cycles(self.records([0] * 17, errors), 0))

    def test_relock_against_the_settled_phase(self):
        # settles 5 ps off the curve's zero: the phase counts from where it stays within 2 ps of that
        errors = [40e-12, 20e-12, 8e-12, 6.5e-12, 5.2e-12] + [5e-12] * 12
        self.assertEqual(ilcm.relock_cycles(self.records([1] * 17, errors), 0), 3)
        self.assertEqual(ilcm.relock_cycles(self.records([1] * 17, errors), 2), 1)

    def test_a_single_dropped_pulse_is_not_judged(self):
        errors = [30e-12, 10e-12, 1e-12, 0.0, 0.0, 6e-12, -3e-12, 0.0] + [0.0] * 10
        records = self.records([1] * 18, errors)
        self.assertEqual(ilcm.relock_cycles(records, 0), 7)
        records[5]["pulse"] = False
        self.assertEqual(ilcm.relock_cycles(records, 0), 2)
        self.assertEqual(ilcm.relock_cycles(records, 0, recovery=0), 7)
        # two in a row are no alignment drop
        records[6]["pulse"] = False
        self.assertEqual(ilcm.relock_cycles(records, 0), 7)

    def test_relock_needs_a_record(self):
        with self.assertRaises(ilcm.ModelError):
            ilcm.relock_cycles(self.records([1] * 12, [None] + [0.0] * 11), 0)
        with self.assertRaises(ilcm.ModelError):
            ilcm.relock_cycles(self.records([1] * 5), 0)


class Bandwidth(unittest.TestCase):
    def test_first_order_response(self):
        tau = 160e-9
        time = np.arange(2000) * ilcm.T_REF
        for sign in (1, -1):
            bandwidth = ilcm.loop_bandwidth(time, 3 + sign * 5 * (1 - np.exp(-time / tau)))
            self.assertAlmostEqual(bandwidth / (1 / (2 * math.pi * tau)), 1.0, delta=0.02)

    def test_known_first_order_loop(self):
        # integrator with gain g a cycle closing a unity loop: bandwidth g f_ref / (2 pi)
        gain = 0.01
        value, response = 0.0, []
        for _ in range(3000):
            response.append(value)
            value += gain * (1.0 - value)
        bandwidth = ilcm.loop_bandwidth(np.arange(3000) * ilcm.T_REF, response)
        self.assertAlmostEqual(bandwidth / (gain * ilcm.F_REF / (2 * math.pi)), 1.0, delta=0.03)

    def test_known_final_value_bounds_a_short_record(self):
        tau = 160e-9
        time = np.arange(2000) * ilcm.T_REF
        full = ilcm.loop_bandwidth(time, 1 - np.exp(-time / tau), final=1.0)
        self.assertAlmostEqual(full * 2 * math.pi * tau, 1.0, delta=0.01)
        short = ilcm.loop_bandwidth(time[:40], 1 - np.exp(-time[:40] / tau), final=1.0)
        self.assertGreater(short, 1.5 * full)

    def test_garbled_responses_fail(self):
        time = np.arange(100) * 1e-9
        with self.assertRaises(ilcm.ModelError):
            ilcm.loop_bandwidth(time, np.ones(100))
        with self.assertRaises(ilcm.ModelError):
            ilcm.loop_bandwidth(time, time)
        bad = 1 - np.exp(-time / 10e-9)
        bad[50] = np.inf
        with self.assertRaises(ilcm.ModelError):
            ilcm.loop_bandwidth(time, bad)
        with self.assertRaises(ilcm.ModelError):
            ilcm.loop_bandwidth(time[:5], bad[:5])
        with self.assertRaises(ilcm.ModelError):
            ilcm.loop_bandwidth(time[::-1], bad)


class PhaseSteps(unittest.TestCase):
    def test_a_jump_to_the_other_state_shows(self):
        records = [{"ring_phase": p} for p in (0.99, 0.01, 0.0, 0.5, 0.51, None, 0.52)]
        self.assertAlmostEqual(ilcm.largest_phase_step(records, 16), 0.5 / 6.4e9, delta=1e-16)
        records = [{"ring_phase": p} for p in (0.99, 0.01, 0.0)]
        self.assertAlmostEqual(ilcm.largest_phase_step(records, 16), 0.02 / 6.4e9, delta=1e-16)
        with self.assertRaises(ilcm.ModelError):
            ilcm.largest_phase_step([{"ring_phase": None}, {"ring_phase": 0.1}], 16)


class Unwrap(unittest.TestCase):
    def test_wraps_removed(self):
        period = 156e-12
        delays = [1e-12, 155e-12, 2e-12, 100e-12, 20e-12]
        self.assertEqual([round(d * 1e12, 6) for d in ilcm.unwrap(delays, period)], [1, -1, 2, -56, 20])


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(ilcm.worst([("a", 3.0), ("b", 7.0)]), ("b", 7.0))
        self.assertEqual(ilcm.worst([("b", 7.0), ("a", 3.0)]), ("b", 7.0))

    def test_missing_is_worst_and_garbled_fails(self):
        self.assertEqual(ilcm.worst([("a", 3.0), ("b", None)]), ("b", None))
        self.assertEqual(ilcm.worst([("b", None), ("a", 3.0)]), ("b", None))
        with self.assertRaises(ilcm.ModelError):
            ilcm.worst([])
        with self.assertRaises(ilcm.ModelError):
            ilcm.worst([("a", float("nan"))])


class ParameterSets(unittest.TestCase):
    def test_typical_file_matches_its_generator(self):
        stored = ilcm.Parameters.load(os.path.join(ROOT, "tests", "cases", "model_typical.json"))
        self.assertEqual(stored.data, model_bench.typical_parameters())
        np.testing.assert_allclose(stored.stable_zeros, [0.0, 3 / 6], atol=1e-12)

    def test_missing_or_garbled_sets_fail(self):
        data = model_bench.typical_parameters()
        del data["ptc"]
        with self.assertRaises(ilcm.ModelError):
            ilcm.Parameters(data)
        with self.assertRaises(ilcm.ModelError):
            typical(sampler_offsets=[0.0, 0.0])
        with self.assertRaises(ilcm.ModelError):
            typical(jitter={"ring": 1e-12})
        with self.assertRaises(ilcm.ModelError):
            typical(sd_step_s="one")
        for mid in (-1, 64):
            with self.assertRaises(ilcm.ModelError, msg=f"sd_mid {mid}"):
                typical(sd_mid=mid)
        self.assertEqual(typical(sd_mid=63).sd_mid, 63)
        data = model_bench.typical_parameters()
        del data["sd_mid"]
        with self.assertRaises(ilcm.ModelError):
            ilcm.Parameters(data)
        with self.assertRaises(ilcm.ModelError):
            ilcm.Parameters.load(os.path.join(ROOT, "tests", "cases", "nothing_here.json"))

    def test_drift_ramp_rate(self):
        tuning = ilcm.Tuning(76e-12, 5e-12, 1e-4, drift=[(-40, 0.98), (125, 1.02)])
        # 0.02/0.98 over 1e-4 a code is about 408 codes over 165 C, at 1/16 code a cycle
        rate, limit = model_bench.drift_rate(tuning)
        self.assertAlmostEqual(rate, 165 / (0.04 / 0.98 / 1e-4) / 16, places=9)
        # a band step of 5 ps at 156.25 ps is 320 codes, and the leg may run three past the range
        # after crossing the whole DAC
        self.assertEqual(limit, int((0.04 / 0.98 / 1e-4 + 1024 + 3 * 320) * 16) + model_bench.DRIFT_SETTLE)
        slower, _ = model_bench.drift_rate(tuning, rate=1 / 64)
        self.assertAlmostEqual(rate / slower, 4.0, places=9)
        with self.assertRaises(ilcm.ModelError):
            model_bench.drift_rate(ilcm.Tuning(76e-12, 5e-12, 1e-4))


class Alignment(unittest.TestCase):
    @staticmethod
    def records(corrections):
        return [{"correction_s": c} for c in corrections]

    def test_window_means_and_dropped_pulses(self):
        records = self.records([1e-12] * 4 + [None, -3e-12, -3e-12, -3e-12] + [2e-12] * 4)
        self.assertAlmostEqual(model_bench.window_worst(records, 4), -3e-12, delta=1e-18)
        self.assertAlmostEqual(model_bench.window_worst(records[:4] + records[8:], 4), 2e-12, delta=1e-18)
        with self.assertRaises(ilcm.ModelError):
            model_bench.window_worst(records[:3], 4)
        with self.assertRaises(ilcm.ModelError):
            model_bench.window_worst(self.records([None] * 4), 4)

    def test_cases_cover_both_states_and_signs(self):
        cases = model_bench.align_cases((16,), 5e-12, 3.7e-12, 1.4e-12)
        self.assertEqual(sorted((c["state"], c["smp_error_s"] > 0) for c in cases),
                         [(0, False), (0, True), (1, False), (1, True)])
        for case in cases:
            self.assertEqual(case["offsets_s"], [3.7e-12, -3.7e-12, 3.7e-12])
            self.assertAlmostEqual(abs(case["smp_error_s"]), 6.4e-12, delta=1e-18)
        self.assertEqual(sorted({c["n"] for c in model_bench.align_cases()}), [14, 16, 18])
        self.assertEqual(len(model_bench.align_cases()), 12)

    def test_case_parameters(self):
        base = typical()
        case = {"n": 18, "state": 1, "smp_error_s": -2e-12, "offsets_s": [1e-12, -1e-12, 1e-12]}
        moved = model_bench.case_parameters(base, case)
        self.assertAlmostEqual(moved.smp_delay - base.smp_delay, -2e-12 * 18 * ilcm.F_REF, delta=1e-12)
        self.assertEqual(moved.sampler_offsets, (1e-12, -1e-12, 1e-12))

    def run_of(self, state, c, sd=(7, 8), lock=True, final_state=None, flips=0, drops=64):
        case = {"n": 16, "state": state, "smp_error_s": 5e-12, "offsets_s": [0.0] * 3}
        return {"case": case, "lock_held": lock, "sd_settled": list(sd), "c_worst_ps": c, "flips": flips,
                "drops": drops, "state": state if final_state is None else final_state}

    def test_worst_in_both_orders(self):
        runs = [self.run_of(0, 0.4), self.run_of(1, -1.9)]
        for order in (runs, runs[::-1]):
            (label, worst), converged = model_bench.align_summary(order)
            self.assertAlmostEqual(worst, 1.9)
            self.assertIn("state 1", label)
            self.assertTrue(converged)

    def test_not_converged(self):
        self.assertFalse(model_bench.align_summary([self.run_of(0, 0.4, sd=(6, 9))])[1])
        self.assertFalse(model_bench.align_summary([self.run_of(0, 0.4, final_state=1)])[1])
        self.assertFalse(model_bench.align_summary([self.run_of(0, 0.4, flips=2)])[1])
        self.assertFalse(model_bench.align_summary([self.run_of(0, 0.4, drops=63)])[1])
        self.assertFalse(model_bench.align_summary([self.run_of(0, 0.4, sd=(63, 63))])[1])
        self.assertFalse(model_bench.align_summary([self.run_of(0, 0.4, sd=(0, 1))])[1])
        self.assertTrue(model_bench.align_summary([self.run_of(0, 0.4, sd=(1, 2))])[1])
        (label, worst), converged = model_bench.align_summary([self.run_of(0, 0.4), self.run_of(1, 0.0, lock=False)])
        self.assertEqual(worst, math.inf)
        self.assertFalse(converged)

    @staticmethod
    def phases(values, lock):
        return [{"ring_phase": phase, "lock": high} for phase, high in zip(values, lock)]

    def test_flips_counted_after_lock(self):
        # lock phase 0.3: 0.31 is state 0, 0.81 state 1
        records = self.phases([0.31, 0.81, 0.30, 0.29, 0.80, 0.79, 0.31], [0, 0, 1, 1, 1, 1, 1])
        self.assertEqual(model_bench.flips_after_lock(records, 0.3), 2)
        self.assertEqual(model_bench.flips_after_lock(records[:4], 0.3), 0)
        # a pause passes over its cycles: no phase, LOCK low
        gap = [{"ring_phase": None, "lock": 0}] * 3
        after = self.phases([0.81, 0.80, 0.30], [0, 1, 1])
        self.assertEqual(model_bench.flips_after_lock(after, 0.3), 1)
        self.assertEqual(model_bench.flips_after_lock(records[:3] + gap + after, 0.3), 2)

    def test_dropped_and_aligned(self):
        records = [{"pulse": True, "sd": 30, "lock": 1} for _ in range(64)]
        for k in (10, 42):
            records[k]["pulse"] = False
        # two in a row are a pause, not a drop
        records[20]["pulse"] = records[21]["pulse"] = False
        self.assertEqual(model_bench.dropped_count(records), 2)
        self.assertTrue(model_bench.aligned(records, period=16))
        self.assertFalse(model_bench.aligned(records, period=8))
        records[50]["sd"] = 32
        self.assertFalse(model_bench.aligned(records, period=16))
        records[50]["sd"] = 31
        records[60]["lock"] = 0
        self.assertFalse(model_bench.aligned(records, period=16))

    def test_flips_garbled(self):
        with self.assertRaises(ilcm.ModelError):
            model_bench.flips_after_lock([{"ring_phase": 0.3}], 0.3)
        with self.assertRaises(ilcm.ModelError):
            model_bench.flips_after_lock([{"ring_phase": 0.3, "lock": None}], 0.3)

    def test_lock_state(self):
        ring = ilcm.Ring(typical(), 16, phase=0.52)
        self.assertEqual(model_bench.lock_state(ring), 0)
        ring.phase = 3.01
        self.assertEqual(model_bench.lock_state(ring), 1)
        ring.phase = 2.78
        self.assertEqual(model_bench.lock_state(ring), 1)
        ring.phase = 2.72
        self.assertEqual(model_bench.lock_state(ring), 0)

class BenchFigures(unittest.TestCase):
    """The bench's figures from the cocotb runs' reports, run_model replaced by canned reports."""

    def setUp(self):
        self.original = model_bench.run_model
        self.reports = []
        model_bench.run_model = lambda data, kind, folder, **request: self.reports

    def tearDown(self):
        model_bench.run_model = self.original

    def figures(self, group):
        data = model_bench.typical_parameters()
        figures, misses = {}, []
        group(data, ilcm.Parameters(data), "unused", figures, misses, (16,), (16,))
        return figures, misses

    @staticmethod
    def leg(name, hops, held, step, reached=True):
        return {"kind": "drift", "leg": name, "hops": hops, "hops_in_range": hops, "reached": reached,
                "end_temperature": -40.0, "lock_held": held, "bands": [14, 15], "codes": [10, 1000],
                "phase_step_ps": step}

    def test_drift_both_ways(self):
        self.reports = [self.leg("125 to -40 C", 2, True, 1.5), self.leg("-40 to 125 C", 3, False, 40.0)]
        figures, misses = self.figures(model_bench._drift_figures)
        self.assertEqual((figures["drift_hops_cooling"], figures["drift_hops_heating"]), (2, 3))
        self.assertEqual((figures["drift_lock_held_cooling"], figures["drift_lock_held_heating"]), (1, 0))
        self.assertEqual(figures["drift_phase_step_ps"], 40.0)
        self.assertEqual(figures["drift_past_range_pct_cooling"], 0.0)
        self.assertEqual(len(misses), 1)

    def test_run_past_the_range(self):
        tuning = ilcm.Tuning(76e-12, 5e-12, 1e-4, drift=[(-40, 0.98), (125, 1.02)])
        self.assertEqual(model_bench.past_range_pct(tuning, 60.0), 0.0)
        # 0.04 over 165 C, 82.5 C beyond the cold end
        self.assertAlmostEqual(model_bench.past_range_pct(tuning, -122.5), 2 / 98 * 100, places=9)
        self.assertAlmostEqual(model_bench.past_range_pct(tuning, 207.5), 2 / 102 * 100, places=9)

    def test_drift_without_its_way_back_fails(self):
        self.reports = [self.leg("125 to -40 C", 2, True, 1.5, reached=False)]
        with self.assertRaises(ilcm.ModelError):
            self.figures(model_bench._drift_figures)
        self.reports = [{"kind": "drift", "leg": None, "note": "no lock"}]
        with self.assertRaises(ilcm.ModelError):
            self.figures(model_bench._drift_figures)

    def test_alignment_figures(self):
        cases = model_bench.align_cases()
        self.reports = [{"case": case, "lock_held": True, "sd_settled": [30, 31], "c_worst_ps": 0.1 * k,
                         "state": case["state"], "sd_start": 32, "c_ps": 0.1, "flips": 0, "drops": 100}
                        for k, case in enumerate(cases)]
        figures, misses = self.figures(model_bench._align_figures)
        self.assertAlmostEqual(figures["align_c_ps"], 1.1)
        self.assertEqual((figures["align_converged"], figures["align_state_flips"]), (1, 0))
        self.reports[4]["flips"] = 1
        figures, misses = self.figures(model_bench._align_figures)
        self.assertEqual((figures["align_converged"], figures["align_state_flips"]), (0, 1))
        self.reports = self.reports[:3]
        with self.assertRaises(ilcm.ModelError):
            self.figures(model_bench._align_figures)

    def returns(self, lock_cycles):
        reports = []
        for case, cycles in zip(model_bench.drift_relock_cases(), lock_cycles):
            for state in (0, 1):
                reports.append({"case": case, "aligned_state": 0, "state": state, "code": 600, "flips": state,
                                "lock_cycles": cycles + state, "end_state": state, "sd": [32, 30], "c_ps": 0.3})
        return reports

    def test_drift_relock_figures(self):
        for order in ((12, 30), (30, 12)):
            self.reports = self.returns(order)
            figures, misses = self.figures(model_bench._drift_relock_figures)
            self.assertEqual(figures["drift_relock_lock_cycles"], 31)
            self.assertEqual(figures["drift_relock_state_flips"], 2)
            self.assertEqual(misses, [])

    def test_drift_relock_misses_and_gaps(self):
        self.reports = self.returns((12, 30))
        self.reports[1]["lock_cycles"] = None
        self.reports[2]["end_state"] = 1
        figures, misses = self.figures(model_bench._drift_relock_figures)
        self.assertEqual(figures["drift_relock_lock_cycles"], model_bench.RELOCK_DRIFT_RECORD)
        self.assertEqual(len(misses), 2)
        self.reports = self.returns((12, 30))[:3]
        with self.assertRaises(ilcm.ModelError):
            self.figures(model_bench._drift_relock_figures)


if __name__ == "__main__":
    unittest.main()


class RequiredFigures(unittest.TestCase):
    """Cold start, relock and FTL bandwidth: a case without a figure fails its group."""

    setUp, tearDown, figures = BenchFigures.setUp, BenchFigures.tearDown, BenchFigures.figures

    def test_coldstart_worst_and_no_lock(self):
        self.reports = [{"n": 16, "state": 0, "lock_s": 2.1e-6, "run_s": 2.5e-6, "coarse": 2, "band": 15, "code": 600,
                         "cal_fail": 0, "target": 2, "sd": 30, "limited": 0},
                        {"n": 16, "state": 1, "lock_s": 2.6e-6, "run_s": 3e-6, "coarse": 2, "band": 15, "code": 600,
                         "cal_fail": 0, "target": 2, "sd": 31, "limited": 0}]
        figures, misses = self.figures(model_bench._coldstart_figures)[:2]
        self.assertAlmostEqual(figures["coldstart_us"], 2.6)
        self.assertAlmostEqual(figures["coldstart_n16_us"], 2.6)
        self.assertEqual(figures["coldstart_range_n16"], 2)
        self.assertEqual(figures["coldstart_target_n16"], 2)
        self.assertEqual(misses, [])
        self.reports[1]["limited"] = 1
        self.assertEqual(len(self.figures(model_bench._coldstart_figures)[1]), 1)
        self.reports[1]["limited"] = 0
        self.reports.reverse()
        self.assertAlmostEqual(self.figures(model_bench._coldstart_figures)[0]["coldstart_us"], 2.6)
        self.reports[0]["lock_s"] = None
        with self.assertRaises(ilcm.ModelError):
            self.figures(model_bench._coldstart_figures)

    def test_relock_not_relocked_fails(self):
        self.reports = [{"n": 16, "phase": 0.1, "cycles": 12, "searched": False},
                        {"n": 16, "phase": 0.2, "cycles": 17, "searched": False}]
        self.assertEqual(self.figures(model_bench._relock_figures)[0]["relock_cycles"], 17)
        self.reports[1]["cycles"] = None
        with self.assertRaises(ilcm.ModelError):
            self.figures(model_bench._relock_figures)

    def test_relock_misses_say_why(self):
        self.reports = [{"n": 18, "phase": 0.1, "cycles": None, "searched": False, "lock_cycles": 11},
                        {"n": 16, "phase": None, "cycles": None, "note": "no lock before the gap"}]
        figures, misses = {}, []
        data = model_bench.typical_parameters()
        with self.assertRaises(ilcm.ModelError):
            model_bench._relock_figures(data, ilcm.Parameters(data), "unused", figures, misses, (16,), (16,))
        self.assertEqual(figures["relock_cycles"], model_bench.RELOCK_RECORD + 1)
        self.assertIn("LOCK back after 11 cycles, but the phase not settled", misses[0])
        self.assertEqual(misses[1], "relock N 16: no lock before the gap")

    def bandwidth(self, response, held=True):
        return [{"kind": "settle", "n": 16, "coarse": 2, "band": 15, "code": 600},
                {"kind": "bandwidth", "n": 16, "tracking_shift": 4, "step_codes": 3.0, "response": response,
                 "lock_held": held, "band_held": True}]

    def test_ftl_bandwidth(self):
        time = np.arange(8000) * ilcm.T_REF
        tau = 2e-6
        self.reports = self.bandwidth((1 - np.exp(-time / tau)).tolist())
        figures, _ = self.figures(model_bench._settle_figures)
        self.assertAlmostEqual(figures["ftl_bw_mhz"], 1 / (2 * math.pi * tau) / 1e6, delta=0.003)
        self.reports = self.bandwidth((1 - np.exp(-time / tau)).tolist(), held=False)
        with self.assertRaises(ilcm.ModelError):
            self.figures(model_bench._settle_figures)
        self.reports = self.bandwidth((2.5 * time / time[-1]).tolist())
        with self.assertRaises(ilcm.ModelError):
            self.figures(model_bench._settle_figures)
