"""The edge-by-edge model's parts against known answers."""
import math
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import ilcm  # noqa: E402
import model_bench  # noqa: E402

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
            ilcm.Parameters.load(os.path.join(ROOT, "tests", "cases", "nothing_here.json"))

    def test_drift_ramp_length(self):
        tuning = ilcm.Tuning(76e-12, 5e-12, 1e-4, drift=[(-40, 0.98), (125, 1.02)])
        # 0.02/0.98 over 1e-4 a code is about 408 codes, at 1/64 code a cycle
        self.assertEqual(model_bench.drift_cycles(tuning), 26122)
        self.assertEqual(model_bench.drift_cycles(tuning, rate=0.02), 20408)


if __name__ == "__main__":
    unittest.main()
