"""Divider count and duty-cycle figures of the divider check."""
import unittest

import numpy as np

from benches import divider_check, startup

MeasurementError = startup.measure.MeasurementError

F_RING = 6.4e9


def square(duty, cycles=40, f=F_RING, points=200, vdd=0.7):
    time = np.arange(cycles * points) / (points * f)
    return time, vdd * (np.mod(time * f + 0.25, 1.0) < duty)


def divided(periods, f=F_RING):
    ring = np.arange(sum(periods) + 40) / f
    div = ring[np.concatenate(([0], np.cumsum(periods)))] + 0.4 / f
    return ring, div


class DutyCycles(unittest.TestCase):
    def test_known_duty_and_its_complement(self):
        time, wave = square(0.47)
        self.assertAlmostEqual(np.mean(divider_check.duty_cycles(time, wave, 0.35)), 0.47, delta=0.006)
        self.assertAlmostEqual(np.mean(divider_check.duty_cycles(time, 0.7 - wave, 0.35)), 0.53, delta=0.006)

    def test_glitch_shows_as_a_short_cycle(self):
        time, wave = square(0.5)
        clean = divider_check.duty_cycles(time, wave, 0.35)
        wave[1000:1010] = 0.7 - wave[1000:1010]
        duty = divider_check.duty_cycles(time, wave, 0.35)
        self.assertEqual(len(duty), len(clean) + 1)
        self.assertGreater(np.max(np.abs(duty - 0.5)), 0.2)

    def test_flat_output(self):
        time, _ = square(0.5)
        with self.assertRaises(MeasurementError):
            divider_check.duty_cycles(time, np.zeros_like(time), 0.35)


class DivisionRatio(unittest.TestCase):
    def test_first_period_is_skipped(self):
        ring, div = divided([8, 16, 16, 16, 16])
        ratio, right, counts = divider_check.division_ratio(ring, div, 16, 0.0)
        self.assertTrue(right)
        self.assertEqual(ratio, 16)
        self.assertEqual(list(counts), [16, 16, 16, 16])

    def test_one_wrong_period_fails(self):
        for periods in ([16, 16, 17, 16, 16], [16, 16, 16, 15, 16]):
            ring, div = divided(periods)
            ratio, right, _ = divider_check.division_ratio(ring, div, 16, 0.0)
            self.assertFalse(right)
            self.assertAlmostEqual(ratio, (sum(periods) - periods[0]) / (len(periods) - 1))

    def test_other_ratio(self):
        ring, div = divided([14] * 5)
        self.assertEqual(divider_check.division_ratio(ring, div, 14, 0.0)[:2], (14, True))
        self.assertFalse(divider_check.division_ratio(ring, div, 16, 0.0)[1])

    def test_too_few_or_garbled_edges(self):
        ring, div = divided([16] * 5)
        with self.assertRaises(MeasurementError):
            divider_check.division_ratio(ring, div, 16, div[3])
        with self.assertRaises(MeasurementError):
            divider_check.division_ratio(ring, div[::-1], 16, 0.0)
        with self.assertRaises(MeasurementError):
            divider_check.division_ratio(ring[::-1], div, 16, 0.0)


class InitialConditions(unittest.TestCase):
    def test_one_line_a_node_inside_the_top(self):
        text = divider_check.initial_conditions({"VBN": 0.4623, "xout.gatep": 0.3102})
        self.assertEqual(text.splitlines(), [".ic v(xtop.VBN)=0.462300", ".ic v(xtop.xout.gatep)=0.310200"])


if __name__ == "__main__":
    unittest.main()
