"""The sampler's tap boundaries read from the sense amplifiers' inputs at SMP."""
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


if __name__ == "__main__":
    unittest.main()
