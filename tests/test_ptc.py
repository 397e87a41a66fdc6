"""Tests of the phase-transfer curve measurement on synthetic edge records."""

import math
import unittest

import numpy as np

from benches import ptc

PS = 1e-12
T_REF = 2.5e-9
PERIOD = 156.25 * PS


def skewed_curve(phase, peak=30 * PS, offset=4 * PS, second=0.2):
    """A T/2-periodic curve with a third-harmonic bend and a small offset.

    Its stable zeros fall where 2 pi phase / (T/2) = pi, less the offset's shift.
    """
    angle = 4 * math.pi * np.asarray(phase) / PERIOD
    return offset + peak * (np.sin(angle) + second * np.sin(3 * angle))


def ring_record(curve, pulses, period=PERIOD):
    """P1 rising edges of a ring that each pulse advances by curve(phase).

    The edge right after a pulse keeps its time and every later edge moves,
    as a real ring can't move an edge it has already begun.
    """
    count = int((pulses[-1] - pulses[0]) / period) + 40
    edges = [pulses[0] - 5.5 * period]
    pending = list(pulses)
    shift = 0.0
    for _ in range(count):
        following = edges[-1] + period
        if pending and pending[0] < following:
            pulse = pending.pop(0)
            edges.append(following)
            shift = float(curve((pulse - edges[-2]) % period))
            continue
        edges.append(following - shift)
        shift = 0.0
    return np.array(edges)


def sweep(count=28, seed=3, curve=skewed_curve):
    pulses = ptc.pulse_times(10 * PERIOD + 17 * PS, count, PERIOD, 6, seed)
    return ring_record(curve, pulses), pulses


class PulseTimes(unittest.TestCase):
    def test_spacing_and_spread(self):
        pulses = ptc.pulse_times(1e-9, 40, PERIOD, 6, 7)
        gaps = np.diff(pulses) / PERIOD
        self.assertTrue(np.all(gaps >= 6) and np.all(gaps < 7))
        fractions = np.sort(gaps % 1)
        self.assertLess(np.max(np.diff(fractions)), 0.2)

    def test_same_seed_same_sweep(self):
        first = ptc.pulse_times(0.0, 10, PERIOD, 6, 5)
        second = ptc.pulse_times(0.0, 10, PERIOD, 6, 5)
        np.testing.assert_array_equal(first, second)

    def test_rejects_bad_spacing(self):
        with self.assertRaises(ValueError):
            ptc.pulse_times(0.0, 10, PERIOD, 0, 5)


class LockedTimes(unittest.TestCase):
    def test_gaps(self):
        times = ptc.locked_times(1e-9, 4, PERIOD, 0.06)
        gaps = np.diff(np.append(1e-9, times)) / PERIOD
        np.testing.assert_allclose(gaps, [4.06, 3.52, 3.98, 3.44], atol=1e-9)

    def test_pulses_follow_the_offset(self):
        # beta 1.3, so each locked pulse lands where the correction makes up its gap's offset,
        # about 1.7 ps before the one before
        def curve(phase):
            return skewed_curve(phase, peak=10 * PS, offset=1 * PS)

        first = 10 * PERIOD
        pulses = np.append(first, ptc.locked_times(first, 8, PERIOD, 0.05))
        phase, correction, _ = ptc.corrections(ring_record(curve, list(pulses)), pulses, before=2, skip=2, after=1)
        offsets = np.linspace(0.05, -0.05, 8) * PERIOD
        np.testing.assert_allclose(correction[5:8], -offsets[5:8], atol=3 * PS)
        steps = -np.diff(phase[5:] % (PERIOD / 2))
        self.assertTrue(np.all(steps > 1 * PS) and np.all(steps < 3 * PS))

    def test_none_and_bad_reach(self):
        self.assertEqual(len(ptc.locked_times(0.0, 0, PERIOD, 0.08)), 0)
        with self.assertRaises(ValueError):
            ptc.locked_times(0.0, 4, PERIOD, 0.3)
        with self.assertRaises(ValueError):
            ptc.locked_times(0.0, -1, PERIOD, 0.08)


class Corrections(unittest.TestCase):
    def test_known_corrections(self):
        edges, pulses = sweep()
        phase, correction, period = ptc.corrections(edges, pulses)
        self.assertAlmostEqual(period / PS, PERIOD / PS, places=6)
        np.testing.assert_allclose(correction / PS, skewed_curve(phase) / PS, atol=1e-6)

    def test_sign_is_advance(self):
        pulses = ptc.pulse_times(10 * PERIOD, 20, PERIOD, 6, 1)
        edges = ring_record(lambda phase: 5 * PS, pulses)
        _, correction, _ = ptc.corrections(edges, pulses)
        np.testing.assert_allclose(correction / PS, 5.0, atol=1e-6)

    def test_edges_before_the_start(self):
        # a pulse that starts before the last edge must not fit that edge into the ring's phase
        edges, pulses = sweep()
        shifted = edges.copy()
        _, clean, _ = ptc.corrections(edges, pulses)
        last = np.searchsorted(edges, pulses, side="right") - 1
        shifted[last] -= 3 * PS
        starts = shifted[last] - 1 * PS
        _, correction, _ = ptc.corrections(shifted, pulses, starts=starts, period=PERIOD)
        np.testing.assert_allclose(correction / PS, clean / PS, atol=1e-6)
        with self.assertRaises(ptc.MeasurementError):
            ptc.corrections(edges, pulses, starts=pulses + 1 * PS)

    def test_period_from_intervals_before_each_start(self):
        # each pulse starts 0.1 period before an edge that it pulls 4 ps early, and is centred
        # 0.1 period after it, so the interval ending there looks clean against the centres only
        period = PERIOD
        edges = np.arange(120) * period
        centres = (8 + 5 * np.arange(20)) * period + 0.1 * period
        starts = centres - 0.2 * period
        for centre in centres:
            edges[int(round(centre / period - 0.1))] -= 4 * PS
        _, _, measured = ptc.corrections(edges, centres, before=2, skip=2, after=1, starts=starts)
        self.assertAlmostEqual(measured / PS, period / PS, delta=0.01)

    def test_pulses_too_close(self):
        pulses = ptc.pulse_times(10 * PERIOD, 20, PERIOD, 3, 1)
        edges = ring_record(skewed_curve, pulses)
        with self.assertRaises(ptc.MeasurementError):
            ptc.corrections(edges, pulses)

    def test_garbled_edges(self):
        edges, pulses = sweep()
        edges[40] = edges[38]
        with self.assertRaises(ptc.MeasurementError):
            ptc.corrections(edges, pulses)
        edges[40] = float("nan")
        with self.assertRaises(ptc.MeasurementError):
            ptc.corrections(edges, pulses)

    def test_missing_input(self):
        with self.assertRaises(ptc.MeasurementError):
            ptc.corrections([], [1e-9])
        edges, _ = sweep()
        with self.assertRaises(ptc.MeasurementError):
            ptc.corrections(edges, [])

    def test_pulse_at_record_end(self):
        edges, pulses = sweep()
        with self.assertRaises(ptc.MeasurementError):
            ptc.corrections(edges[:-35], pulses)


class CurveFigures(unittest.TestCase):
    def setUp(self):
        edges, pulses = sweep()
        self.curve = ptc.measure_curve(edges, pulses, T_REF)

    def test_peaks_and_range(self):
        grid = np.linspace(0, PERIOD, 4001)
        values = skewed_curve(grid)
        self.assertAlmostEqual(min(self.curve.advance) / PS, values.max() / PS, places=2)
        self.assertAlmostEqual(min(self.curve.retard) / PS, -values.min() / PS, places=2)
        low, high = self.curve.lock_range_pct()
        self.assertAlmostEqual(low, 100 * values.max() / T_REF, places=3)
        self.assertAlmostEqual(high, -100 * values.min() / T_REF, places=3)
        self.assertGreater(low, high)

    def test_zeros_and_slopes(self):
        # closed form near the stable zero: c = offset + peak (sin x + 0.2 sin 3x), x = 4 pi phase / T
        x_zero = math.pi + math.asin(4 / 30 / 1.6)
        slope = 30 * PS * 4 * math.pi / PERIOD * (math.cos(x_zero) + 0.6 * math.cos(3 * x_zero))
        self.assertEqual(len(self.curve.stable), 2)
        self.assertEqual(len(self.curve.unstable), 2)
        for beta in self.curve.betas:
            self.assertAlmostEqual(beta, -slope, delta=0.02)
        zeros = sorted(zero for zero, _ in self.curve.stable)
        expected = x_zero * PERIOD / (4 * math.pi)
        self.assertAlmostEqual(zeros[0] / PS, expected / PS, delta=0.05)
        self.assertAlmostEqual((zeros[1] - zeros[0]) / PS, PERIOD / 2 / PS, delta=0.05)
        for slope_up in self.curve.unstable_slopes:
            self.assertGreater(slope_up, 1.0)

    def test_mean_shift(self):
        self.assertAlmostEqual(self.curve.shift_pct(), 100 * 4 * PS / T_REF, places=3)

    def test_halves_read_apart(self):
        # one half stronger than the other, either half first: the weaker half sets each side
        for sign in (1, -1):
            def lopsided(phase):
                angle = 2 * math.pi * np.asarray(phase) / PERIOD
                return skewed_curve(phase, offset=0.0, second=0.0) + sign * 8 * PS * np.sin(angle)
            edges, pulses = sweep(count=34, seed=3, curve=lopsided)
            curve = ptc.measure_curve(edges, pulses, T_REF)
            grid = np.linspace(0, PERIOD, 4001)
            values = lopsided(grid)
            first, second = grid < PERIOD / 2, grid >= PERIOD / 2
            weaker_advance = min(values[first].max(), values[second].max())
            weaker_retard = min(-values[first].min(), -values[second].min())
            self.assertAlmostEqual(min(curve.advance) / PS, weaker_advance / PS, delta=0.1)
            self.assertAlmostEqual(min(curve.retard) / PS, weaker_retard / PS, delta=0.1)
            self.assertLess(min(curve.advance), max(curve.advance) - 5 * PS)

    def test_no_lock(self):
        # a curve above zero everywhere: no zeros, and a negative range above the free-running frequency
        edges, pulses = sweep(curve=lambda phase: 40 * PS + skewed_curve(phase, offset=0.0))
        curve = ptc.measure_curve(edges, pulses, T_REF)
        self.assertFalse(curve.locks)
        self.assertEqual(curve.betas, [])
        grid = np.linspace(0, PERIOD, 4001)
        values = 40 * PS + skewed_curve(grid, offset=0.0)
        low, high = curve.lock_range_pct()
        self.assertAlmostEqual(high, -100 * values.min() / T_REF, places=3)
        self.assertLess(high, 0)
        self.assertTrue(self.curve.locks)

    def test_too_few_points(self):
        edges, pulses = sweep(count=8)
        with self.assertRaises(ptc.MeasurementError):
            ptc.measure_curve(edges, pulses, T_REF)


if __name__ == "__main__":
    unittest.main()
