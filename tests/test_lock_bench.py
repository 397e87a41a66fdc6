"""The sampler's tap boundaries, read from the sense amplifiers' inputs at SMP and from their decisions."""
import os
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

from benches import lock_bench, measure, ptc

PS = 1e-12
PERIOD = 156.25 * PS


def sampled_taps(phase, delay, swap=False):
    """Tap differences at SMP for pulses at these ring phases, SMP `delay` after each pulse.

    Tap 1 rises at 0 and falls at T/2, tap 2 falls at T/6 and tap 3 rises at T/3,
    so boundary k lies at k/6 of the period.
    """
    where = (np.asarray(phase) + delay) / PERIOD
    taps = [np.sin(2 * np.pi * where), -np.sin(2 * np.pi * (where - 1 / 6)), np.sin(2 * np.pi * (where - 2 / 6))]
    if swap:
        taps[1] = -taps[1]
    smp = np.arange(len(where)) * 1e-9
    return smp, {"sense1": taps[0], "sense2": taps[1], "sense3": taps[2]}


class SampledBoundaries(unittest.TestCase):
    def setUp(self):
        self.phase = np.random.default_rng(3).random(240) * PERIOD

    def boundaries(self, delay, **options):
        smp, wave = sampled_taps(self.phase, delay, **options)
        return dict(lock_bench.sampled_boundaries(smp, wave, smp, self.phase, PERIOD))

    def test_known_boundaries(self):
        found = self.boundaries(0.0)
        for boundary in range(6):
            self.assertAlmostEqual(found[boundary], boundary / 6 * PERIOD, delta=0.3 * PS)

    def test_later_smp_moves_every_boundary_earlier(self):
        found = self.boundaries(10 * PS)
        for boundary in range(6):
            expected = (boundary / 6 * PERIOD - 10 * PS) % PERIOD
            self.assertAlmostEqual(found[boundary], expected, delta=0.3 * PS)

    def test_inverted_tap_fails(self):
        with self.assertRaises(measure.MeasurementError):
            self.boundaries(0.0, swap=True)

    def test_missing_or_garbled_input_fails(self):
        smp, wave = sampled_taps(self.phase, 0.0)
        del wave["sense3"]
        with self.assertRaises(KeyError):
            lock_bench.sampled_boundaries(smp, wave, smp, self.phase, PERIOD)
        smp, wave = sampled_taps(self.phase, 0.0)
        wave["sense2"][:] = np.nan
        with self.assertRaises(measure.MeasurementError):
            lock_bench.sampled_boundaries(smp, wave, smp, self.phase, PERIOD)


def tap_record(lag, count=60, swap=False, seed=9):
    """Taps as sines over time, SMP edges at random ring phases, and decisions sampled ``lag`` after SMP."""
    generator = np.random.default_rng(seed)
    smp = 1e-9 + np.arange(count) * 0.5e-9 + generator.random(count) * PERIOD
    time = np.arange(0, smp[-1] + 1e-9, 0.25 * PS)
    wave = {}
    for tap, key in enumerate(("sense1", "sense2", "sense3")):
        wave[key] = np.sin(2 * np.pi * (time / PERIOD - tap / 3))
    bits = np.array([(np.interp(smp + lag, time, wave[key]) > 0).astype(int) for key in ("sense1", "sense2", "sense3")])
    if swap:
        bits[1] = 1 - bits[1]
    return time, wave, smp, bits


class DecisionLag(unittest.TestCase):
    def lag(self, lag, **options):
        time, wave, smp, bits = tap_record(lag, **options)
        counts = lock_bench.decision_mismatches(time, wave, smp, bits)
        return lock_bench.lag_from_mismatches(counts.sum(axis=0), 3 * len(smp))

    def test_late_and_early_decisions(self):
        for true in (3 * PS, -2 * PS):
            lag, (low, high) = self.lag(true)
            self.assertLessEqual(low, true + 0.1 * PS)
            self.assertGreaterEqual(high, true - 0.1 * PS)
            self.assertAlmostEqual(lag / PS, true / PS, delta=1.0)
            self.assertLess(high - low, 2 * PS)

    def test_one_amplifier(self):
        time, wave, smp, bits = tap_record(2 * PS)
        counts = lock_bench.decision_mismatches(time, wave, smp, bits)
        lag, (low, high) = lock_bench.lag_from_mismatches(counts[0], len(smp))
        self.assertTrue(low <= 2 * PS <= high)

    def test_inverted_decisions_fail(self):
        with self.assertRaises(measure.MeasurementError):
            self.lag(2 * PS, swap=True)

    def test_lag_beyond_the_range_fails(self):
        with self.assertRaises(measure.MeasurementError):
            self.lag(40 * PS)

    def test_garbled_input_fails(self):
        time, wave, smp, bits = tap_record(0.0)
        with self.assertRaises(measure.MeasurementError):
            lock_bench.decision_mismatches(time, wave, smp, bits[:2])
        with self.assertRaises(measure.MeasurementError):
            lock_bench.decision_mismatches(time, wave, smp, bits * 2)
        with self.assertRaises(measure.MeasurementError):
            lock_bench.lag_from_mismatches(np.zeros(5), 10)
        wave["sense2"][:] = np.nan
        with self.assertRaises(measure.MeasurementError):
            lock_bench.decision_mismatches(time, wave, smp, bits)


class PlaceSampler(unittest.TestCase):
    def test_error_at_each_stable_zero(self):
        # stable zeros where sin(4 pi phase / T) falls through zero: T/4 and 3T/4
        curve = sine_curve(0.0, 20 * PS)
        analog = [(boundary, boundary / 6 * PERIOD) for boundary in range(6)]
        lag = (1.5 * PS, (1 * PS, 2 * PS))
        sampler = lock_bench.place_sampler(curve, analog, [lag] * 3, 10 * PS)
        zeros = sorted(zero for zero, _ in curve.stable)
        self.assertAlmostEqual(zeros[0] / PS, PERIOD / 4 / PS, delta=0.05)
        errors = dict((boundary, error) for error, boundary in sampler["errors"])
        # T/4 lies 2.6 ps before boundary 2 at T/3 less the lag
        self.assertEqual(sorted(errors), [2, 5])
        self.assertAlmostEqual(errors[2] / PS, (PERIOD / 4 - PERIOD / 3 + 1.5 * PS) / PS, delta=0.05)
        self.assertEqual(sampler["decision_lag"], 1.5 * PS)

class DecisionsAt(unittest.TestCase):
    def setUp(self):
        self.smp = 1e-9 + np.arange(6) * 1e-9
        self.bits = np.array([[1, 0, 1, 1, 0, 0], [0, 0, 1, 0, 1, 1], [1, 1, 1, 0, 0, 1]])
        self.time = np.arange(0, 8e-9, 1e-12)
        self.wave = {}
        for tap, key in enumerate(("hold1", "hold2", "hold3")):
            # each decision lands 30 ps after its SMP edge
            index = np.searchsorted(self.smp + 30e-12, self.time) - 1
            level = np.where(index >= 0, 2 * self.bits[tap][np.maximum(index, 0)] - 1, 1)
            self.wave[key] = 0.7 * level

    def test_reads_each_decision(self):
        np.testing.assert_array_equal(lock_bench.decisions_at(self.time, self.wave, self.smp, 0.35), self.bits)

    def test_undecided_fails(self):
        self.wave["hold2"][(self.time > 3.5e-9) & (self.time < 4.2e-9)] = 0.05
        with self.assertRaises(measure.MeasurementError):
            lock_bench.decisions_at(self.time, self.wave, self.smp, 0.35)

    def test_missing_or_garbled_input_fails(self):
        wave = dict(self.wave)
        del wave["hold3"]
        with self.assertRaises(KeyError):
            lock_bench.decisions_at(self.time, wave, self.smp, 0.35)
        self.wave["hold1"][:] = np.nan
        with self.assertRaises(measure.MeasurementError):
            lock_bench.decisions_at(self.time, self.wave, self.smp, 0.35)
        with self.assertRaises(measure.MeasurementError):
            lock_bench.decisions_at(self.time[:5000], self.wave, self.smp, 0.35)


class CheckOrder(unittest.TestCase):
    def test_shared_place_passes(self):
        # boundaries 1 and 2 between the same two pulses
        found = [(0, 0.0), (1, 30 * PS), (2, 30 * PS), (3, 78 * PS), (4, 104 * PS), (5, 130 * PS)]
        lock_bench.check_order(found, "test", PERIOD)
        lock_bench.check_order([(boundary, (where + 100 * PS) % PERIOD) for boundary, where in found], "test",
                               PERIOD)

    def test_swapped_or_missing_fails(self):
        found = [(0, 0.0), (2, 30 * PS), (1, 50 * PS), (3, 78 * PS), (4, 104 * PS), (5, 130 * PS)]
        with self.assertRaises(measure.MeasurementError):
            lock_bench.check_order(found, "test", PERIOD)
        with self.assertRaises(measure.MeasurementError):
            lock_bench.check_order(found[:5], "test", PERIOD)


class NearestBoundary(unittest.TestCase):
    def test_known_distance_across_the_wrap(self):
        boundaries = [(0, 2 * PS), (3, 80 * PS)]
        distance, boundary = lock_bench.nearest_boundary(PERIOD - 1 * PS, boundaries, PERIOD)
        self.assertEqual(boundary, 0)
        self.assertAlmostEqual(distance / PS, -3.0, places=6)
        distance, boundary = lock_bench.nearest_boundary(85 * PS, boundaries, PERIOD)
        self.assertEqual(boundary, 3)
        self.assertAlmostEqual(distance / PS, 5.0, places=6)

    def test_no_boundary_fails(self):
        with self.assertRaises(measure.MeasurementError):
            lock_bench.nearest_boundary(10 * PS, [], PERIOD)


def sine_curve(offset, peak, period=PERIOD):
    """Curve offset + peak sin(4 pi phase / T): stable zeros where the sine falls through -offset/peak."""
    coefficients = np.zeros(13)
    coefficients[0] = offset
    coefficients[4] = peak
    return ptc.Curve(coefficients, period, lock_bench.T_REF)


def sweep_result(offset, peak, free_period=PERIOD, error=0.0):
    curve = sine_curve(offset, peak)
    return {"curve": curve, "free_period": free_period, "errors": [(error, 0)] * len(curve.stable)}


class WorstFigures(unittest.TestCase):
    def setUp(self):
        # N = 14: advance 34 ps, retard 26 ps; N = 16: advance 18 ps, retard 22 ps
        self.results = {14: sweep_result(4 * PS, 30 * PS, error=1.5 * PS),
                        16: sweep_result(-2 * PS, 20 * PS, free_period=PERIOD * 1.001, error=-2.5 * PS)}

    def test_known_figures(self):
        figures = lock_bench.worst_figures(self.results)
        self.assertAlmostEqual(figures["range_low_pct"], 100 * 18 * PS / 2.5e-9, places=4)
        self.assertAlmostEqual(figures["range_high_pct"], 100 * 22 * PS / 2.5e-9, places=4)
        self.assertAlmostEqual(figures["range_pct"], 0.72, places=4)
        slope = 4 * np.pi / PERIOD
        self.assertAlmostEqual(figures["beta_min"], 20 * PS * slope * np.sqrt(1 - 0.1 ** 2), places=3)
        self.assertAlmostEqual(figures["beta_max"], 30 * PS * slope * np.sqrt(1 - (4 / 30) ** 2), places=3)
        self.assertAlmostEqual(figures["unstable_slope_min"], figures["beta_min"], places=3)
        self.assertAlmostEqual(figures["smp_error_ps"], -2.5, places=6)
        # N = 14 shifts by its mean, 0.16%; N = 16 by -0.08% and its 0.1% slower free run
        self.assertAlmostEqual(figures["inj_shift_pct"], 0.16, places=3)

    def test_worst_in_either_order(self):
        forward = lock_bench.worst_figures(self.results)
        backward = lock_bench.worst_figures(dict(reversed(list(self.results.items()))))
        self.assertEqual(forward, backward)
        swapped = {14: self.results[16], 16: self.results[14]}
        self.assertEqual(lock_bench.worst_figures(swapped), forward)

    def test_curve_that_never_crosses(self):
        self.results[18] = sweep_result(40 * PS, 30 * PS)
        figures = lock_bench.worst_figures(self.results)
        self.assertAlmostEqual(figures["range_high_pct"], -100 * 10 * PS / 2.5e-9, places=4)
        self.assertLess(figures["range_pct"], 0)
        self.assertAlmostEqual(figures["beta_min"], lock_bench.worst_figures({16: self.results[16]})["beta_min"])

    def test_missing_or_garbled_input_fails(self):
        with self.assertRaises(measure.MeasurementError):
            lock_bench.worst_figures({})
        del self.results[16]["free_period"]
        with self.assertRaises(KeyError):
            lock_bench.worst_figures(self.results)


class SweepPlan(unittest.TestCase):
    def test_segments_in_turn(self):
        chosen = {14: (28, 500), 16: (16, 520), 18: (6, 540)}
        segments = lock_bench.plan_segments(chosen, (14, 16, 18), pulses=10, locked={})
        self.assertEqual(segments[0].switch, 0.0)
        self.assertEqual(segments[0].pulses[0], lock_bench.FIRST_SETTLE)
        for before, after in zip(segments, segments[1:]):
            self.assertEqual(after.switch, before.end)
            self.assertAlmostEqual(after.pulses[0] - after.switch, lock_bench.SEGMENT_SETTLE, delta=1e-15)
        for segment in segments:
            period = 1 / (segment.n * 400e6)
            self.assertEqual(len(segment.pulses), 10)
            gaps = np.diff(segment.pulses) / period
            self.assertTrue(np.all(gaps >= lock_bench.SPACING_CYCLES) and np.all(gaps < lock_bench.SPACING_CYCLES + 1))
            self.assertGreaterEqual(segment.disable - segment.pulses[-1], 3.2 * period)
            self.assertGreater(segment.free, segment.disable)
            self.assertGreater(segment.end - segment.free, 4 * period)
        self.assertEqual(segments[1].pw, lock_bench.PULSE_WIDTH_TABLE[16][2])

    def test_locked_pulses_at_every_divide(self):
        chosen = {14: (28, 500), 16: (16, 520), 18: (6, 540)}
        plain = lock_bench.plan_segments(chosen, (14, 16, 18), locked={})
        segments = lock_bench.plan_segments(chosen, (14, 16, 18))
        np.testing.assert_array_equal(segments[0].pulses[:lock_bench.PULSES], plain[0].pulses)
        for segment in segments:
            self.assertEqual(len(segment.pulses), lock_bench.PULSES + 4)
            gaps = np.diff(segment.pulses[lock_bench.PULSES - 1:]) / segment.period
            np.testing.assert_allclose(gaps, [4.08, 3.5 + 0.08 / 3, 4 - 0.08 / 3, 3.42], atol=1e-6)
            self.assertTrue(np.all(gaps >= lock_bench.SPACING_CYCLES))

    def test_deck_for_each_divide(self):
        self.assertEqual(lock_bench.sweep_name("ptc", 16, (16,)), "ptc")
        self.assertEqual([lock_bench.sweep_name("ptc", n, (14, 18)) for n in (14, 18)], ["ptc_n14", "ptc_n18"])

    def test_controls_tie_static_pins(self):
        first = lock_bench.pin_levels(16, 5, 512, 3)
        second = lock_bench.pin_levels(16, 6, 512, 3)
        lines = lock_bench.controls([(0.0, first), (2e-9, second)]).splitlines()
        self.assertIn("Rb_B2 B2 VDDL {1k*rfac}", lines)
        self.assertIn("Rb_SD5 SD5 VDDL {1k*rfac}", lines)
        self.assertIn("Rb_SD3 SD3 0 {1k*rfac}", lines)
        self.assertIn("Rb_SD0 SD0 0 {1k*rfac}", lines)
        source = [line for line in lines if line.startswith("V_B0 ")]
        self.assertEqual(source, ["V_B0 src_B0 0 PWL(0 {vdd*1} 1.98000e-09 {vdd*1} 2.00000e-09 {vdd*0})"])
        self.assertIn("Xb_B0 0 VDDL src_B0 B0 BUFx2_ASAP7_75t_R", lines)
        self.assertFalse(any(line.startswith("Rb_B0 ") or line.startswith("Rb_B1 ") for line in lines))


class OperatingPointFallback(unittest.TestCase):
    """The bench goes on with a stronger shunt where the operating point fails, and stops where that fails too."""

    def setUp(self):
        import tempfile
        from benches import spice
        self.spice = spice
        self.folder = tempfile.mkdtemp()
        self.setup = spice.Setup("ss_hot", 0.63, self.folder, "header", "cells")
        self.decks = []
        self.original = spice.run_ngspice

    def tearDown(self):
        self.spice.run_ngspice = self.original

    def fake(self, fails):
        def run_ngspice(setup, name, deck):
            self.decks.append(deck)
            converged = "rshunt=1e7" in deck and not fails
            with open(os.path.join(setup.folder, name + ".log"), "w") as handle:
                handle.write("ok\n" if converged else "Error: Transient op failed, timestep too small\n")
            if not converged:
                raise self.spice.SimulationError(f"{name}: ngspice exit 1, ['timestep too small']")
            return "ok"
        self.spice.run_ngspice = run_ngspice

    def test_second_try_with_stronger_shunt(self):
        self.fake(fails=False)
        lock_bench.run(self.setup, "tune", ".option rshunt=1e8 abstol=1e-10 klu\n.tran 1p 1n 0 3p\n")
        self.assertEqual(len(self.decks), 2)
        self.assertIn("rshunt=1e7", self.decks[1])
        lock_bench.run(self.setup, "ptc", ".option rshunt=1e8 abstol=1e-10 klu\n.tran 1p 1n 0 3p\n")
        self.assertEqual(len(self.decks), 3)
        self.assertIn("rshunt=1e7", self.decks[2])

    def test_failing_twice_stops(self):
        self.fake(fails=True)
        with self.assertRaises(self.spice.SimulationError):
            lock_bench.run(self.setup, "tune", ".option rshunt=1e8 abstol=1e-10 klu\n.tran 1p 1n 0 3p\n")
        self.assertEqual(len(self.decks), 2)


if __name__ == "__main__":
    unittest.main()


class TapLevels(unittest.TestCase):
    PERIOD = 156e-12

    def wave(self, commons=(0.27, 0.45, 0.5), swing=0.3):
        time = np.arange(0, 2e-9, 0.2e-12)
        wave = {}
        for tap, common in enumerate(commons, start=1):
            angle = 2 * np.pi * time / self.PERIOD - 2 * np.pi * (tap - 1) / 3
            wave[f"p{tap}"] = common + swing / 4 * np.sin(angle)
            wave[f"n{tap}"] = common - swing / 4 * np.sin(angle)
        return time, wave

    def test_known_level_and_slope(self):
        time, wave = self.wave()
        instants = np.linspace(0.1e-9, 1.9e-9, 97)
        levels = lock_bench.tap_levels(time, wave, instants)
        # the differential is swing/2 sin(wt), so its slope at the crossing is swing/2 w
        expected = 0.15 * 2 * np.pi / self.PERIOD
        for (common, slope), own in zip(levels, (0.27, 0.45, 0.5)):
            self.assertTrue(len(common) > 5)
            self.assertTrue(np.allclose(common, own, atol=1e-6))
            self.assertAlmostEqual(float(np.median(slope)) / expected, 1.0, delta=0.05)

    def test_pooled_over_divides(self):
        time, wave = self.wave()
        instants = np.linspace(0.1e-9, 1.9e-9, 97)
        results = {n: {"taps": lock_bench.tap_levels(time, wave, instants)} for n in (14, 16)}
        pooled = lock_bench.pooled_tap_levels(results)
        self.assertAlmostEqual(pooled[0][0], 0.27, places=4)
        self.assertAlmostEqual(pooled[1][1], 0.15 * 2 * np.pi / self.PERIOD * 1e-9, delta=0.1)

    def test_flat_or_short_input_fails(self):
        time, wave = self.wave(swing=0.0)
        with self.assertRaises(measure.MeasurementError):
            lock_bench.tap_levels(time, wave, np.linspace(0.1e-9, 1.9e-9, 9))
        time, wave = self.wave()
        with self.assertRaises(measure.MeasurementError):
            lock_bench.tap_levels(time, wave, [1e-9])
        results = {16: {"taps": [(np.zeros(1), np.zeros(1))] * 3}}
        with self.assertRaises(measure.MeasurementError):
            lock_bench.pooled_tap_levels(results)
