"""Start-up figures: bias and frequency settling, divider count from a supply ramp."""
import math
import os
import tempfile
import unittest

import numpy as np

from model import startup

# startup imports measure as a top-level module, so take its class from there
MeasurementError = startup.measure.MeasurementError

NS = 1e-9


def approach(tau, stop=100 * NS, step=0.01 * NS, final=0.45):
    time = np.arange(0.0, stop, step)
    return time, final * (1 - np.exp(-time / tau))


def edges_settling(f_final, offset, tau, stop):
    """Edges of a clock whose frequency is f_final (1 - offset exp(-t / tau))."""
    edges = [0.0]
    while edges[-1] < stop:
        frequency = f_final * (1 - offset * math.exp(-edges[-1] / tau))
        edges.append(edges[-1] + 1 / frequency)
    return np.array(edges)


class SettleTime(unittest.TestCase):
    def test_exponential(self):
        # within 1% after tau ln(100)
        time, value = approach(5 * NS)
        settle = startup.settle_time(time, value, 0.45, 0.01)
        self.assertAlmostEqual(settle / NS, 5 * math.log(100), delta=0.02)

    def test_overshoot_counts_the_last_excursion(self):
        time = np.arange(0.0, 40 * NS, 0.01 * NS)
        value = 0.45 * (1 - np.exp(-time / (2 * NS)) * np.cos(time / (2 * NS)))
        settle = startup.settle_time(time, value, 0.45, 0.01)
        excursion = np.abs(value / 0.45 - 1) > 0.01
        self.assertAlmostEqual(settle, time[np.flatnonzero(excursion)[-1] + 1])
        self.assertGreater(settle, 5 * NS)

    def test_never_leaves(self):
        time = np.linspace(0, 10 * NS, 101)
        self.assertEqual(startup.settle_time(time, np.full(101, 0.3), 0.3, 0.01), 0.0)

    def test_not_settled_at_the_end(self):
        time, value = approach(30 * NS, stop=50 * NS)
        with self.assertRaises(startup.StartupError):
            startup.settle_time(time, value, 0.45, 0.01)

    def test_garbled_input(self):
        time, value = approach(5 * NS)
        value[10] = float("nan")
        with self.assertRaises(MeasurementError):
            startup.settle_time(time, value, 0.45, 0.01)
        with self.assertRaises(MeasurementError):
            startup.settle_time(time, approach(5 * NS)[1], 0.0, 0.01)
        with self.assertRaises(MeasurementError):
            startup.settle_time(time[:-1], approach(5 * NS)[1], 0.45, 0.01)


class LatestBias(unittest.TestCase):
    def test_slowest_net_in_both_orders(self):
        time, fast = approach(2 * NS)
        _, slow = approach(6 * NS)
        finals = {"a": 0.45, "b": 0.45}
        for waves in ({"a": fast, "b": slow}, {"a": slow, "b": fast}):
            settle, net = startup.bias_settle(time, waves, finals)
            self.assertAlmostEqual(settle / NS, 6 * math.log(100), delta=0.02)
            self.assertIs(waves[net], slow)

    def test_missing_final(self):
        time, fast = approach(2 * NS)
        with self.assertRaises(MeasurementError):
            startup.bias_settle(time, {"a": fast}, {"b": 0.45})


class FrequencySettle(unittest.TestCase):
    def test_exponential_approach(self):
        # 2% low at the start, within 0.1% after tau ln(20)
        edges = edges_settling(6.4e9, 0.02, 4 * NS, 40 * NS)
        final, settle = startup.frequency_settle(edges)
        self.assertAlmostEqual(final / 6.4e9, 1, delta=1e-5)
        expected = 4 * NS * math.log(20)
        # the block average lags by half a block and the time errs late by one block
        self.assertGreater(settle, expected - 16 / 6.4e9)
        self.assertLess(settle, expected + 2 * 16 / 6.4e9)

    def test_frequency_that_falls(self):
        edges = edges_settling(6.4e9, -0.02, 8 * NS, 60 * NS)
        final, settle = startup.frequency_settle(edges)
        expected = 8 * NS * math.log(20)
        self.assertGreater(settle, expected - 16 / 6.4e9)
        self.assertLess(settle, expected + 2 * 16 / 6.4e9)

    def test_still_drifting(self):
        edges = edges_settling(6.4e9, 0.02, 20 * NS, 40 * NS)
        with self.assertRaises(startup.StartupError):
            startup.frequency_settle(edges)

    def test_too_few_edges(self):
        with self.assertRaises(MeasurementError):
            startup.frequency_settle(np.arange(20) / 6.4e9)
        with self.assertRaises(MeasurementError):
            startup.frequency_settle(np.arange(200)[::-1] / 6.4e9)


class CountSettle(unittest.TestCase):
    def make(self, periods, f=6.4e9):
        ring = np.arange(sum(periods) + 40) / f
        div = ring[np.concatenate(([0], np.cumsum(periods)))] + 0.3 / f
        return ring, div

    def test_right_from_the_last_wrong_period(self):
        ring, div = self.make([8, 16, 17, 16, 16, 16, 16])
        time, right, counts = startup.count_settle(ring, div, 16)
        self.assertTrue(right)
        self.assertEqual(list(counts), [8, 16, 17, 16, 16, 16, 16])
        self.assertAlmostEqual(time, div[3])

    def test_every_period_right(self):
        ring, div = self.make([16] * 5)
        time, right, _ = startup.count_settle(ring, div, 16)
        self.assertTrue(right)
        self.assertEqual(time, div[0])

    def test_wrong_ratio(self):
        ring, div = self.make([15] * 6)
        time, right, _ = startup.count_settle(ring, div, 16)
        self.assertFalse(right)
        self.assertIsNone(time)

    def test_too_few_right_periods_at_the_end(self):
        ring, div = self.make([16, 16, 16, 16, 17, 16, 16])
        self.assertFalse(startup.count_settle(ring, div, 16)[1])

    def test_missing_div(self):
        ring, div = self.make([16] * 5)
        with self.assertRaises(MeasurementError):
            startup.count_settle(ring, div[:1], 16)
        with self.assertRaises(MeasurementError):
            startup.count_settle(ring, div[::-1], 16)


class ReadOperatingPoint(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_values_in_order(self):
        path = self.write(" 0.00000000e+00  4.60e-01  0.00000000e+00  2.50e-01\n")
        self.assertEqual(startup.read_op(path, ["VBN", "VBD"]), {"VBN": 0.46, "VBD": 0.25})

    def test_short_garbled_or_missing(self):
        with self.assertRaises(MeasurementError):
            startup.read_op(self.write(" 0 0.46\n"), ["VBN", "VBD"])
        with self.assertRaises(MeasurementError):
            startup.read_op(self.write(" 0 0.46 0 x\n"), ["VBN", "VBD"])
        with self.assertRaises(MeasurementError):
            startup.read_op("/nonexistent/bias_op.txt", ["VBN"])


if __name__ == "__main__":
    unittest.main()
