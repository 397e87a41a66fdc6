"""Step comparison, picks and REF edges of the loop bench."""
import unittest

import numpy as np

from benches import loop_bench as bench
from benches.spice import T_REF

PERIOD = T_REF / 16


def response(step, beta, before=4, after=6, offset=30e-12):
    """Delay after each pulse: a REF step moves it by -step, and each pulse takes back beta of the error."""
    delays = [offset] * before
    error = -step
    for _ in range(after):
        delays.append(offset + error)
        error *= 1 - beta
    return delays


class ResponseGap(unittest.TestCase):
    def test_equal_responses_match(self):
        step = PERIOD / 8
        self.assertAlmostEqual(bench.response_gap(response(step, 0.8), response(step, 0.8, offset=50e-12), 4, step),
                               0.0, places=9)

    def test_slower_model(self):
        # after the first cycle the errors are 0.5 and 0.2 of the step, 30% apart
        step = PERIOD / 8
        gap = bench.response_gap(response(step, 0.5), response(step, 0.8), 4, step)
        self.assertAlmostEqual(gap, 30.0, places=6)
        self.assertAlmostEqual(bench.response_gap(response(step, 0.8), response(step, 0.5), 4, step), gap)

    def test_step_of_either_sign(self):
        step = -PERIOD / 8
        self.assertAlmostEqual(bench.response_gap(response(step, 0.5), response(step, 0.8), 4, step), 30.0, places=6)

    def test_other_lock_state(self):
        # the transistors end half a period away: 400% of T/8
        step = PERIOD / 8
        transistor = response(step, 1.0)
        transistor[-1] += PERIOD / 2
        self.assertAlmostEqual(bench.response_gap(response(step, 1.0), transistor, 4, step), 400.0, places=6)

    def test_missing_cycles_fail(self):
        step = PERIOD / 8
        with self.assertRaises(bench.measure.MeasurementError):
            bench.response_gap(response(step, 0.5)[:5], response(step, 0.5), 4, step)
        broken = response(step, 0.5)
        broken[6] = float("nan")
        with self.assertRaises(bench.measure.MeasurementError):
            bench.response_gap(response(step, 0.5), broken, 4, step)


class Picks(unittest.TestCase):
    def test_largest_magnitude_keeps_its_sign(self):
        self.assertEqual(bench.worst_magnitude([1.2e-12, -2.0e-12]), -2.0e-12)
        self.assertEqual(bench.worst_magnitude([-2.0e-12, 1.2e-12]), -2.0e-12)
        self.assertEqual(bench.worst_magnitude([0.5e-12, 3.0e-12]), 3.0e-12)
        with self.assertRaises(bench.measure.MeasurementError):
            bench.worst_magnitude([])

    def test_early_late_as_the_logic_decodes(self):
        # target boundary 0: class 0 (sextants 0 and 3) early, class 2 (2 and 5) late
        self.assertEqual([bench.early_late(s) for s in range(6)], [1, 0, -1, 1, 0, -1])
        self.assertEqual([bench.early_late(s, 1) for s in range(3)], [-1, 1, 0])
        self.assertEqual(bench.early_late(-1), 0)


class StepEdges(unittest.TestCase):
    def test_steps_at_their_cycles(self):
        edges = np.array(bench.step_edges(16))
        shift = edges - (bench.FIRST_EDGE + T_REF * np.arange(len(edges)))
        self.assertEqual(len(edges), bench.STEP_CYCLES + 1)
        self.assertAlmostEqual(shift[bench.QUARTER_AT - 1], 0.0)
        self.assertAlmostEqual(shift[bench.QUARTER_AT] / PERIOD, 0.25)
        self.assertAlmostEqual(shift[bench.EIGHTH_AT - 1] / PERIOD, 0.25)
        self.assertAlmostEqual(shift[bench.EIGHTH_AT] / PERIOD, 0.375)
        self.assertAlmostEqual(shift[bench.BACK_AT] / PERIOD, 0.25)
        self.assertAlmostEqual(shift[-1] / PERIOD, 0.25)

    def test_settled_window_inside_the_quarter_step_tail(self):
        self.assertLessEqual(bench.SETTLED_CYCLES, bench.SETTLE_TAIL)
        self.assertGreaterEqual(bench.QUARTER_CYCLES, bench.SETTLE_TAIL + 1)


class Record:
    """REF and CKR edges, CKR 40 ps behind REF, and the sextant read at each CKR edge."""

    def __init__(self, sextants):
        self.ref = 1e-9 + T_REF * np.arange(len(sextants))
        self.ckr = self.ref + 40e-12
        self.sextants = list(sextants)


class ReadsAfterDrops(unittest.TestCase):
    def test_read_taken_one_cycle_after_the_dropped_pulse(self):
        # drop written in cycle 4: pulse 5 dropped, the sample of REF edge 6 read at CKR edge 7
        sextants = [1] * 12
        sextants[7] = 0
        sextants[6] = 2
        sextants[8] = 5
        self.assertEqual(bench.reads_after_drops(Record(sextants), (4,)), [1])
        sextants[7] = 2
        self.assertEqual(bench.reads_after_drops(Record(sextants), (4,)), [-1])

    def test_record_too_short_fails(self):
        with self.assertRaises(bench.measure.MeasurementError):
            bench.reads_after_drops(Record([0] * 7), (4,))

    def test_flips_need_early_below_and_late_above(self):
        self.assertEqual(bench.sd_flips({"low": [1, 1], "high": [-1, -1]}), 1)
        self.assertEqual(bench.sd_flips({"low": [-1, -1], "high": [1, 1]}), 0)
        self.assertEqual(bench.sd_flips({"low": [1, 0], "high": [-1, -1]}), 0)


class Sampler:
    def __init__(self, zero, smp_delay):
        self.stable_zeros = [zero, zero + 0.5]
        self.smp_delay, self.sd_step, self.sd_mid = smp_delay, 1e-12, 8


class AlignedSd(unittest.TestCase):
    def test_sampler_late_needs_a_lower_code(self):
        # at 6.4 GHz, 0.01 of a period is 1.56 ps, so two codes
        self.assertEqual(bench.aligned_sd(Sampler(0.0, 0.01), 16), 6)
        self.assertEqual(bench.aligned_sd(Sampler(0.0, -0.01), 16), 10)

    def test_either_lock_state(self):
        self.assertEqual(bench.aligned_sd(Sampler(0.51, 0.0), 16), 6)
        self.assertEqual(bench.aligned_sd(Sampler(0.49, 0.0), 16), 10)

    def test_beyond_the_range_clamps(self):
        self.assertEqual(bench.aligned_sd(Sampler(0.1, 0.0), 16), 0)
        self.assertEqual(bench.aligned_sd(Sampler(-0.1, 0.0), 16), bench.SD_TOP)


if __name__ == "__main__":
    unittest.main()


class TunedMiss(unittest.TestCase):
    """Codes that move the start code from the sweep's free-running period onto N x REF."""

    def test_fast_ring_on_a_slowing_dac_takes_more_code(self):
        from benches import loop_bench

        # 0.24% fast at 70 ppm a code: about 34 codes up
        period = 2.5e-9 / 16 / 1.0024
        self.assertAlmostEqual(loop_bench.tuned_miss(period, 16, 70e-6), 0.0024 / 70e-6, delta=0.2)

    def test_slow_ring_or_a_speeding_dac_takes_less(self):
        from benches import loop_bench

        period = 2.5e-9 / 16 * 1.001
        self.assertLess(loop_bench.tuned_miss(period, 16, 70e-6), -13)
        self.assertGreater(loop_bench.tuned_miss(period, 16, -70e-6), 13)

    def test_garbled_input(self):
        from benches import loop_bench

        with self.assertRaises(loop_bench.measure.MeasurementError):
            loop_bench.tuned_miss(0.0, 16, 70e-6)
        with self.assertRaises(loop_bench.measure.MeasurementError):
            loop_bench.tuned_miss(156e-12, 16, 0.0)


class NearestTarget(unittest.TestCase):
    """The FTL target field for the boundary nearest SMP at the stable zero."""

    class Fitted:
        def __init__(self, zero, smp_delay):
            self.stable_zeros = [zero]
            self.smp_delay = smp_delay

    def test_boundaries_modulo_three(self):
        from benches import loop_bench

        self.assertEqual(loop_bench.nearest_target(self.Fitted(0.30, 0.04)), 2)
        self.assertEqual(loop_bench.nearest_target(self.Fitted(0.30, 0.20)), 0)
        self.assertEqual(loop_bench.nearest_target(self.Fitted(0.95, 0.21)), 1)

    def test_either_side_of_a_boundary(self):
        from benches import loop_bench

        self.assertEqual(loop_bench.nearest_target(self.Fitted(0.0, 2 / 6 - 0.05)), 2)
        self.assertEqual(loop_bench.nearest_target(self.Fitted(0.0, 2 / 6 + 0.05)), 2)
