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


class FakeRecord:
    """Pulses 40 ps wide at each REF edge; the ring's rise inside each pulse is pulled, the later ones are not."""

    def __init__(self, step_at, step, pull=0.8, inside_shift=8e-12, cycles=14):
        self.ref = np.arange(cycles) * T_REF + 1e-9
        self.ref[step_at:] += step
        self.centres = self.ref + 100e-12
        self.ends = self.centres + 20e-12
        rises = []
        error = 0.0
        for k, centre in enumerate(self.centres):
            if k == step_at:
                error = -step
            settled = centre + 10e-12 + error * (1 - pull)
            # the edge during the pulse lands late by inside_shift on the step's cycle alone
            rises.append(settled - PERIOD + (inside_shift if k == step_at else 0.0))
            rises += [settled + m * PERIOD for m in range(1, 15)]
            error *= 1 - pull
        self.ring = np.array(rises)


class TransistorResponse(unittest.TestCase):
    """The response is read at the first rise a quarter period clear of each pulse."""

    def test_step_read_clear_of_the_pulse(self):
        step = PERIOD / 8
        record = FakeRecord(bench.EIGHTH_AT - 10, step)
        delays = bench.transistor_response(record, 16, bench.EIGHTH_AT - 10)
        moves = delays - np.mean(delays[:bench.MODEL_BEFORE])
        self.assertEqual(len(delays), bench.MODEL_BEFORE + bench.EIGHTH_CYCLES)
        self.assertAlmostEqual(moves[bench.MODEL_BEFORE], -0.2 * step, delta=1e-14)
        self.assertAlmostEqual(moves[bench.MODEL_BEFORE + 1], -0.04 * step, delta=1e-14)

    def test_edge_inside_the_pulse_is_not_read(self):
        step = -PERIOD / 8
        pulled = bench.transistor_response(FakeRecord(4, step, inside_shift=30e-12), 16, 4)
        plain = bench.transistor_response(FakeRecord(4, step, inside_shift=0.0), 16, 4)
        self.assertTrue(np.allclose(pulled, plain, atol=1e-15))

    def test_short_record_fails(self):
        record = FakeRecord(4, PERIOD / 8, cycles=7)
        with self.assertRaises(bench.measure.MeasurementError):
            bench.transistor_response(record, 16, 4)


class DriftRecord:
    pulses = bench.LoopRecord.pulses

    def __init__(self, drift, cycles=12):
        self.ref = np.arange(cycles) * T_REF + 1e-9
        self.inj = self.ref + 80e-12
        own = (T_REF + drift) / 16
        # each pulse puts the ring back on the grid, from which it drifts until the next
        self.ring = np.concatenate([pulse + 10e-12 + np.arange(16) * own for pulse in self.inj])


class RingDrift(unittest.TestCase):
    """The ring's drift from N x REF over a reference period, ahead of a step."""

    def test_slow_and_fast_ring(self):
        self.assertAlmostEqual(bench.ring_drift(DriftRecord(1.5e-12), 16, 8), 1.5e-12, delta=1e-15)
        self.assertAlmostEqual(bench.ring_drift(DriftRecord(-0.7e-12), 16, 8), -0.7e-12, delta=1e-15)

    def test_missing_pulses_fail(self):
        record = DriftRecord(1e-12)
        record.inj = record.inj[:5]
        with self.assertRaises(bench.measure.MeasurementError):
            bench.ring_drift(record, 16, 8)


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

    def test_read_decoded_against_the_target_boundary(self):
        # sextant 4 is late of boundary 2 and neither side of boundary 0
        sextants = [1] * 12
        sextants[7] = 4
        self.assertEqual(bench.reads_after_drops(Record(sextants), (4,), target=2), [-1])
        self.assertEqual(bench.reads_after_drops(Record(sextants), (4,), target=0), [0])
        sextants[7] = 5
        self.assertEqual(bench.reads_after_drops(Record(sextants), (4,), target=2), [1])

    def test_record_too_short_fails(self):
        with self.assertRaises(bench.measure.MeasurementError):
            bench.reads_after_drops(Record([0] * 7), (4,))

    def test_flips_need_early_below_and_late_above(self):
        self.assertEqual(bench.sd_flips({"low": [1, 1], "high": [-1, -1]}), 1)
        self.assertEqual(bench.sd_flips({"low": [-1, -1], "high": [1, 1]}), 0)
        self.assertEqual(bench.sd_flips({"low": [1, 0], "high": [-1, -1]}), 0)


class RefinedTuning(unittest.TestCase):
    """The sweep's free-running period moves the code for N x REF by the tuning's miss."""

    def tuning(self, per_code=70e-6):
        from model import ilcm

        return ilcm.Tuning(120e-12, 2.2e-12, per_code)

    def test_fast_ring_on_a_slowing_dac_takes_more_code(self):
        from benches import model_bench

        tuning = self.tuning()
        tuned = round(tuning.code_for(16, 6.4e9))
        # 0.24% fast at 70 ppm a code: about 34 codes up
        period = tuning.period(16, tuned) / 1.0024
        refined = model_bench.refine_tuning(tuning, 16, tuned, period)
        self.assertAlmostEqual(refined.code_for(16, 6.4e9) - tuning.code_for(16, 6.4e9), 0.0024 / 70e-6, delta=0.5)
        self.assertAlmostEqual(refined.period(16, tuned), period, delta=1e-18)

    def test_slow_ring_or_a_speeding_dac_takes_less(self):
        from benches import model_bench

        for per_code, sign in ((70e-6, -1), (-70e-6, 1)):
            tuning = self.tuning(per_code)
            tuned = round(tuning.code_for(16, 6.4e9))
            refined = model_bench.refine_tuning(tuning, 16, tuned, tuning.period(16, tuned) * 1.001)
            self.assertGreater(sign * (refined.code_for(16, 6.4e9) - tuning.code_for(16, 6.4e9)), 13)

    def test_other_bands_keep_their_tuning(self):
        from benches import model_bench

        tuning = self.tuning()
        refined = model_bench.refine_tuning(tuning, 16, 512, tuning.period(16, 512) * 1.002)
        self.assertEqual(refined.period(15, 512), tuning.period(15, 512))

    def test_garbled_input(self):
        from benches import model_bench
        from model import ilcm

        with self.assertRaises(ilcm.ModelError):
            model_bench.refine_tuning(self.tuning(), 16, 512, 0.0)


if __name__ == "__main__":
    unittest.main()


class FreeRecord:
    """A locked ring whose own period drifts `drift` a REF cycle, each pulse putting it back on the grid."""

    between = bench.LoopRecord.between
    pulses = bench.LoopRecord.pulses

    def __init__(self, drift=0.0, codes=None, sextants=None, cycles=bench.FREE_CYCLES + 2):
        self.ref = 1e-9 + T_REF * np.arange(cycles)
        self.ckr = self.ref + 40e-12
        self.inj = self.ref + 80e-12
        own = (T_REF + drift) / 16
        self.rise = np.concatenate([pulse + 10e-12 + np.arange(16) * own for pulse in self.inj])
        self.fall = self.rise + own / 2
        self.codes = np.array(codes if codes is not None else [500] * cycles)
        self.sextants = list(sextants if sextants is not None else [5, 4] * (cycles // 2))


class FreeFigures(unittest.TestCase):
    def test_settled_code_gives_the_spur_and_counts(self):
        codes = [500 + min(k, 20) + (k % 2) * 3 for k in range(bench.FREE_CYCLES + 2)]
        figures = bench.free_figures(FreeRecord(codes=codes), 16, 2)
        # a code dithering over three codes has settled
        self.assertEqual(figures["free_code_span"], 3)
        self.assertEqual(abs(figures["free_code_trend"]), 0)
        # target 2: sextant 5 is early and 4 late
        self.assertEqual(figures["free_early"], figures["free_late"])
        self.assertGreater(figures["free_early_settled"], 0)
        self.assertIn("spur_dbc", figures)
        self.assertLess(figures["spur_dbc"], -80)

    def test_a_slow_ring_reads_a_positive_correction(self):
        slow = bench.free_figures(FreeRecord(drift=2e-12), 16, 2)
        fast = bench.free_figures(FreeRecord(drift=-2e-12), 16, 2)
        self.assertAlmostEqual(slow["free_correction_ps"], 2.0, delta=0.2)
        self.assertAlmostEqual(fast["free_correction_ps"], -2.0, delta=0.2)
        self.assertGreater(slow["spur_dbc"], -45)

    def test_walking_code_gives_no_spur(self):
        codes = list(range(500, 500 + bench.FREE_CYCLES + 2))
        figures = bench.free_figures(FreeRecord(codes=codes), 16, 2)
        self.assertNotIn("spur_dbc", figures)
        self.assertIn("free_spur_dbc", figures)

    def test_short_record_fails(self):
        with self.assertRaises(bench.measure.MeasurementError):
            bench.free_figures(FreeRecord(cycles=20), 16, 2)
