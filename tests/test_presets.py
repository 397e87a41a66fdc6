"""Preset search of the loop bench against a ring with a known tuning law."""
import unittest

from benches import loop_bench as naplock_bench

F_REF = 400e6


class Ring:
    """Period linear in code and close to linear in band, as the capacitors and the DAC make it."""

    def __init__(self, base, per_band, per_code, curve=0.0):
        self.base, self.per_band, self.per_code, self.curve = base, per_band, per_code, curve
        self.calls = []

    def period(self, band, code):
        return (self.base + self.per_band * band + self.curve * (band - 8) * (band - 24)
                + self.per_code * code)

    def __call__(self, setup, band, code, nsel):
        self.calls.append((band, code))
        return 1 / self.period(band, code)


def ring_through(band, code, per_band=5e-12, per_code=0.004e-12, curve=0.0, n=16):
    """A ring whose period is exactly 1/(n REF) at this band and code."""
    ring = Ring(0.0, per_band, per_code, curve)
    ring.base = 1 / (n * F_REF) - ring.period(band, code)
    return ring


class ChoosePresets(unittest.TestCase):
    def search(self, ring, n=16):
        original = naplock_bench.free_running_frequency
        naplock_bench.free_running_frequency = ring
        try:
            return naplock_bench.choose_presets(None, n)
        finally:
            naplock_bench.free_running_frequency = original

    def test_finds_band_and_code_of_a_known_ring(self):
        self.assertEqual(self.search(ring_through(13, 700))[:2], (13, 700))

    def test_code_that_speeds_the_ring_up(self):
        ring = ring_through(13, 300, per_code=-0.004e-12)
        self.assertEqual(self.search(ring)[:2], (13, 300))

    def test_other_ratio(self):
        self.assertEqual(self.search(ring_through(20, 100, n=18), n=18)[:2], (20, 100))

    def test_band_fit_that_misses_by_one(self):
        # curvature puts the two-band fit on band 12, where the code would exceed 1023
        ring = ring_through(13, 1000, curve=0.1e-12)
        band, code, _ = self.search(ring)
        self.assertEqual((band, code), (13, 1000))
        self.assertIn((12, 256), ring.calls)

    def test_target_beyond_every_band_clamps(self):
        # every band is slower than 6.4 GHz: the fastest band at its fastest code
        band, code, _ = self.search(Ring(1e-9, 5e-12, 0.004e-12))
        self.assertEqual((band, code), (0, 0))


if __name__ == "__main__":
    unittest.main()
