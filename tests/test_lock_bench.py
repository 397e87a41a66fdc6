"""The sampler's tap boundaries, read from the sense amplifiers' inputs at SMP and from their decisions."""
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import lock_bench  # noqa: E402
import measure  # noqa: E402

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


def decided(phase, lag):
    """Decisions of sense amplifiers that sample the taps ``lag`` after SMP."""
    _, wave = sampled_taps(phase, lag)
    return np.array([(wave[key] > 0).astype(int) for key in ("sense1", "sense2", "sense3")])


class DecisionBoundaries(unittest.TestCase):
    def setUp(self):
        self.phase = np.random.default_rng(5).random(240) * PERIOD
        smp, wave = sampled_taps(self.phase, 0.0)
        self.analog = lock_bench.sampled_boundaries(smp, wave, smp, self.phase, PERIOD)

    def lag(self, lag):
        brackets = lock_bench.decision_boundaries(self.phase, decided(self.phase, lag), PERIOD)
        return lock_bench.decision_lag(self.analog, brackets, PERIOD)

    def test_late_decision(self):
        lag, (low, high) = self.lag(3 * PS)
        self.assertAlmostEqual(lag, 3 * PS, delta=0.5 * PS)
        self.assertLessEqual(low, high)
        where = dict(self.analog)[0] - lag
        self.assertAlmostEqual(lock_bench.smp_delay_for(0, where, PERIOD), 3 * PS, delta=0.5 * PS)

    def test_early_decision(self):
        lag, _ = self.lag(-3 * PS)
        self.assertAlmostEqual(lag, -3 * PS, delta=0.5 * PS)
        where = dict(self.analog)[3] - lag
        self.assertAlmostEqual(lock_bench.smp_delay_for(3, where, PERIOD), PERIOD - 3 * PS, delta=0.5 * PS)

    def test_one_amplifier(self):
        brackets = lock_bench.decision_boundaries(self.phase, decided(self.phase, 2 * PS), PERIOD)
        lag, _ = lock_bench.decision_lag(self.analog, [item for item in brackets if item[0] % 3 == 0], PERIOD)
        self.assertAlmostEqual(lag, 2 * PS, delta=1.2 * PS)
        with self.assertRaises(measure.MeasurementError):
            lock_bench.decision_lag(self.analog, [], PERIOD)

    def test_brackets_hold_the_flips(self):
        brackets = lock_bench.decision_boundaries(self.phase, decided(self.phase, 2 * PS), PERIOD)
        for boundary, low, high in brackets:
            flip = (boundary / 6 * PERIOD - 2 * PS) % PERIOD
            self.assertTrue(low <= flip <= high or low <= flip + PERIOD <= high, (boundary, low, flip, high))

    def test_extra_flip_fails(self):
        bits = decided(self.phase, 0.0)
        bits[1, np.argmin(np.abs(self.phase - 0.6 * PERIOD))] ^= 1
        with self.assertRaises(measure.MeasurementError):
            lock_bench.decision_boundaries(self.phase, bits, PERIOD)

    def test_garbled_bits_fail(self):
        bits = decided(self.phase, 0.0)
        with self.assertRaises(measure.MeasurementError):
            lock_bench.decision_boundaries(self.phase, bits[:2], PERIOD)
        bits = bits * 2
        with self.assertRaises(measure.MeasurementError):
            lock_bench.decision_boundaries(self.phase, bits, PERIOD)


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


if __name__ == "__main__":
    unittest.main()
