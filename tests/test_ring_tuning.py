"""Tests of the ring bench's tuning figures."""

import math
import unittest

import numpy as np

from benches import ring_tuning
from benches.ring_tuning import TuningError

GHZ = 1e9


def ring_table(top=8.0 * GHZ, per_band=0.02, dac=0.08):
    """Every band at both code ends for a ring whose period grows linearly with the band."""
    freqs = {}
    for band in range(32):
        fast = top / (1 + per_band * band)
        freqs[(band, 0)] = fast
        freqs[(band, 1023)] = fast / (1 + dac)
    return freqs


def tone(settings, start, settle, window, step=0.5e-12):
    """A sine that holds each setting's frequency (GHz in the setting) over its slot."""
    slots = ring_tuning.schedule(settings, settle, window, start)
    time = np.arange(0.0, slots[-1][3] + 20e-12, step)
    frequency = np.full_like(time, settings[0][1] * GHZ)
    for (_, ghz), begin, _, end in slots:
        frequency[(time >= begin) & (time < end)] = ghz * GHZ
    phase = 2 * np.pi * np.cumsum(frequency) * step
    return time, np.sin(phase), slots


class ScheduleTest(unittest.TestCase):
    def test_slots_follow_each_other(self):
        slots = ring_tuning.schedule(["a", "b"], 0.3e-9, 0.5e-9, 1e-9)
        self.assertEqual(slots[0], ("a", 1e-9, 1.3e-9, 1.8e-9))
        self.assertAlmostEqual(slots[1][1], 1.8e-9)
        self.assertAlmostEqual(slots[1][3], 2.6e-9)

    def test_zero_window_fails(self):
        with self.assertRaises(TuningError):
            ring_tuning.schedule(["a"], 0.3e-9, 0.0, 1e-9)

    def test_settling_time_for_each_setting(self):
        slots = ring_tuning.schedule(["a", "b", "c"], [0.0, 0.5e-9, 0.2e-9], 0.4e-9, 1e-9)
        self.assertEqual(slots[0][:3], ("a", 1e-9, 1e-9))
        self.assertAlmostEqual(slots[0][3], 1.4e-9)
        self.assertAlmostEqual(slots[1][2], 1.9e-9)
        self.assertAlmostEqual(slots[2][1], 2.3e-9)
        self.assertAlmostEqual(slots[2][3], 2.9e-9)

    def test_bad_settling_times_fail(self):
        with self.assertRaises(TuningError):
            ring_tuning.schedule(["a", "b"], [0.1e-9], 0.4e-9, 1e-9)
        with self.assertRaises(TuningError):
            ring_tuning.schedule(["a", "b"], [0.1e-9, -0.1e-9], 0.4e-9, 1e-9)


class FrequenciesTest(unittest.TestCase):
    def test_each_slot_reads_its_own_tone(self):
        settings = [(0, 8.0), (1, 5.5), (2, 7.2)]
        time, signal, slots = tone(settings, 0.5e-9, 0.3e-9, 0.6e-9)
        result = ring_tuning.frequencies(time, signal, slots)
        for setting in settings:
            self.assertAlmostEqual(result[setting] / GHZ, setting[1], delta=2e-3)

    def test_uneven_duty_reads_true(self):
        settings = [(0, 5.3), (1, 8.1)]
        time, signal, slots = tone(settings, 0.5e-9, 0.3e-9, 0.45e-9)
        result = ring_tuning.frequencies(time, signal + 0.4, slots)
        for setting in settings:
            self.assertAlmostEqual(result[setting] / GHZ, setting[1], delta=5e-3)

    def test_period_and_a_half_is_enough(self):
        settings = [(0, 5.0), (1, 7.0)]
        time, signal, slots = tone(settings, 0.5e-9, 0.3e-9, 0.31e-9)
        result = ring_tuning.frequencies(time, signal + 0.3, slots)
        for setting in settings:
            self.assertAlmostEqual(result[setting] / GHZ, setting[1], delta=5e-3)

    def test_short_window_fails(self):
        settings = [(0, 5.0)]
        time, signal, slots = tone(settings, 0.5e-9, 0.3e-9, 0.15e-9)
        with self.assertRaises(TuningError):
            ring_tuning.frequencies(time, signal, slots)

    def test_stopped_ring_fails(self):
        settings = [(0, 8.0)]
        time, _, slots = tone(settings, 0.5e-9, 0.3e-9, 0.6e-9)
        with self.assertRaises(TuningError):
            ring_tuning.frequencies(time, np.full_like(time, 1e-3), slots)

    def test_garbled_waveform_fails(self):
        settings = [(0, 8.0)]
        time, signal, slots = tone(settings, 0.5e-9, 0.3e-9, 0.6e-9)
        signal[100] = np.nan
        with self.assertRaises(ring_tuning.measure.MeasurementError):
            ring_tuning.frequencies(time, signal, slots)


class BandFiguresTest(unittest.TestCase):
    def test_known_ring(self):
        figures = ring_tuning.band_figures(ring_table())
        self.assertAlmostEqual(figures["f_high_ghz"], 8.0)
        self.assertAlmostEqual(figures["f_low_ghz"], 8.0 / 1.62 / 1.08)
        self.assertAlmostEqual(figures["dac_range_min_pct"], 8.0)
        # the largest step is at the fast end: (1 + 0.02) / 1 less one
        self.assertAlmostEqual(figures["band_step_max_pct"], 2.0)
        self.assertEqual(figures["band_step_max_band"], 0)
        # overlap = (1 + 0.08) (1 + 0.02 b) / (1 + 0.02 (b + 1)) - 1, least at band 0
        self.assertAlmostEqual(figures["overlap_min_pct"], 100 * (1.08 / 1.02 - 1))
        self.assertEqual(figures["overlap_min_band"], 0)

    def test_worst_overlap_found_at_either_end(self):
        for band in (2, 29):
            freqs = ring_table(per_band=0.01)
            freqs[(band, 1023)] = freqs[(band + 1, 0)] * 1.005
            figures = ring_tuning.band_figures(freqs)
            self.assertEqual(figures["overlap_min_band"], band)
            self.assertAlmostEqual(figures["overlap_min_pct"], 100 * (1 / 1.005 - 1))

    def test_worst_step_found_at_either_end(self):
        for band in (3, 27):
            freqs = ring_table(per_band=0.01)
            for later in range(band + 1, 32):
                for code in (0, 1023):
                    freqs[(later, code)] /= 1.04
            figures = ring_tuning.band_figures(freqs)
            self.assertEqual(figures["band_step_max_band"], band)
            self.assertGreater(figures["band_step_max_pct"], 4.0)

    def test_missing_setting_fails(self):
        freqs = ring_table()
        del freqs[(17, 1023)]
        with self.assertRaises(TuningError):
            ring_tuning.band_figures(freqs)

    def test_stopped_setting_fails(self):
        for bad in (0.0, float("nan"), -1.0):
            freqs = ring_table()
            freqs[(5, 0)] = bad
            with self.assertRaises(TuningError):
                ring_tuning.band_figures(freqs)

    def test_nearest_band(self):
        freqs = ring_table()
        middle = math.sqrt(freqs[(12, 0)] * freqs[(12, 1023)])
        self.assertEqual(ring_tuning.nearest_band(freqs, middle), 12)


def position_table(per_band=0.02, dac=0.08, top=11.0 * GHZ):
    """Every range and band at both code ends for a ring whose period grows linearly with the position."""
    freqs = {}
    for coarse in range(4):
        for band in range(32):
            fast = top / (1 + per_band * ring_tuning.position(coarse, band))
            freqs[(coarse, band, 0)] = fast
            freqs[(coarse, band, 1023)] = fast / (1 + dac)
    return freqs


class PositionFiguresTest(unittest.TestCase):
    def test_positions_of_the_ranges(self):
        self.assertEqual(ring_tuning.POSITIONS, 73)
        self.assertEqual(ring_tuning.position_setting(0), (0, 0))
        self.assertEqual(ring_tuning.position_setting(32), (1, 23))
        self.assertEqual(ring_tuning.position_setting(41), (2, 22))
        self.assertEqual(ring_tuning.position_setting(72), (3, 31))
        with self.assertRaises(TuningError):
            ring_tuning.position_setting(73)

    def test_known_ring(self):
        figures = ring_tuning.position_figures(position_table())
        self.assertAlmostEqual(figures["f_high_ghz"], 11.0)
        self.assertAlmostEqual(figures["f_low_ghz"], 11.0 / (1 + 0.02 * 72) / 1.08)
        self.assertAlmostEqual(figures["overlap_min_pct"], 100 * (1.08 / 1.02 - 1))
        self.assertEqual((figures["overlap_min_range"], figures["overlap_min_band"]), (0, 0))

    def test_worst_overlap_found_in_either_order(self):
        for coarse, band in ((0, 3), (3, 30)):
            freqs = position_table(per_band=0.01)
            following = ring_tuning.position_setting(ring_tuning.position(coarse, band) + 1)
            freqs[(coarse, band, 1023)] = freqs[(*following, 0)] * 1.01
            figures = ring_tuning.position_figures(freqs)
            self.assertEqual((figures["overlap_min_range"], figures["overlap_min_band"]), (coarse, band))
            self.assertAlmostEqual(figures["overlap_min_pct"], 100 * (1 / 1.01 - 1))

    def test_step_across_a_range_end(self):
        freqs = position_table(per_band=0.01)
        for band in range(23, 32):
            for code in (0, 1023):
                freqs[(1, band, code)] /= 1.05
        figures = ring_tuning.position_figures(freqs)
        self.assertEqual((figures["band_step_max_range"], figures["band_step_max_band"]), (0, 31))

    def test_missing_position_fails(self):
        freqs = position_table()
        del freqs[(2, 25, 1023)]
        with self.assertRaises(TuningError):
            ring_tuning.position_figures(freqs)

    def test_range_match(self):
        freqs = {key: value for key, value in position_table().items() if key[2] == 0}
        self.assertAlmostEqual(ring_tuning.range_match(freqs), 0.0)
        freqs[(2, 0, 0)] *= 0.997
        freqs[(3, 0, 0)] *= 1.002
        self.assertAlmostEqual(ring_tuning.range_match(freqs), -0.3)
        with self.assertRaises(TuningError):
            ring_tuning.range_match({(0, 5, 0): 8e9})


class DacStepsTest(unittest.TestCase):
    CODES = (0, 256, 512, 768, 1023)

    def ring(self, currents, per_amp):
        return [8 * GHZ * math.exp(-per_amp * currents[code]) for code in self.CODES]

    def test_linear_dac_on_exponential_gain(self):
        currents = 0.2e-6 * np.arange(1024)
        per_amp = 400.0  # 0.008% of frequency for each 0.2 uA
        steps = ring_tuning.dac_steps(currents, self.CODES, self.ring(currents, per_amp))
        np.testing.assert_allclose(steps, 100 * per_amp * 0.2e-6, rtol=1e-9)
        doubled = ring_tuning.dac_steps(currents, self.CODES, self.ring(currents, per_amp), scale=2.0)
        np.testing.assert_allclose(doubled, 2 * steps, rtol=1e-9)

    def test_large_carry_found_at_either_end(self):
        for carry in (64, 960):
            currents = 0.2e-6 * np.arange(1024.0)
            currents[carry:] += 0.4e-6
            steps = ring_tuning.dac_steps(currents, self.CODES, self.ring(currents, 400.0))
            self.assertEqual(int(np.argmax(np.abs(steps))), carry - 1)
            self.assertAlmostEqual(steps[carry - 1] / steps[carry], 3.0, places=6)

    def test_ring_that_speeds_up_gives_negative_steps(self):
        currents = 0.2e-6 * np.arange(1024)
        steps = ring_tuning.dac_steps(currents, self.CODES, self.ring(currents, -400.0))
        self.assertTrue(np.all(steps < 0))

    def test_bad_inputs_fail(self):
        currents = 0.2e-6 * np.arange(1024)
        good = self.ring(currents, 400.0)
        with self.assertRaises(TuningError):
            ring_tuning.dac_steps(currents[:-1], self.CODES, good)
        with self.assertRaises(TuningError):
            ring_tuning.dac_steps(currents, (0, 512, 256, 768, 1023), good)
        with self.assertRaises(TuningError):
            ring_tuning.dac_steps(currents, self.CODES, good[:-1] + [float("nan")])
        flat = np.zeros(1024)
        with self.assertRaises(TuningError):
            ring_tuning.dac_steps(flat, self.CODES, good)


class DacCodeCurrentsTest(unittest.TestCase):
    LSB = 0.2e-6
    LEAK = 0.05e-6

    def cells(self, extra=0.0):
        """Ideal cells: 64 LSB for each unary cell, binary weights, a leak with every cell off."""
        unary = [64 * self.LSB + self.LEAK] * 15
        binary = [(1 << k) * self.LSB + self.LEAK for k in range(6)]
        return np.array(unary + binary + [self.LEAK]) + extra

    def test_ideal_cells_give_a_straight_line(self):
        currents = ring_tuning.dac_code_currents(self.cells(), self.cells())
        np.testing.assert_allclose(currents, self.LEAK + self.LSB * np.arange(1024), rtol=1e-12)

    def test_output_voltage_taken_in_proportion(self):
        currents = ring_tuning.dac_code_currents(self.cells(), self.cells(extra=1e-6))
        self.assertAlmostEqual(currents[0], self.LEAK)
        self.assertAlmostEqual(currents[1023], self.LEAK + 1023 * self.LSB + 1e-6)
        self.assertAlmostEqual(currents[512], self.LEAK + 512 * self.LSB + 1e-6 * 512 / 1023)

    def test_heavy_unary_cell_shows_at_its_carry(self):
        cells = self.cells()
        cells[7] += 3 * self.LSB
        steps = np.diff(ring_tuning.dac_code_currents(cells, cells))
        self.assertEqual(int(np.argmax(steps)), 8 * 64 - 1)
        self.assertAlmostEqual(steps[8 * 64 - 1] / self.LSB, 4.0)

    def test_implausible_cell_fails(self):
        for index, value in ((7, 0.0), (18, -2.4e9), (3, 2e-3)):
            bad = self.cells()
            bad[index] = value
            with self.assertRaises(TuningError):
                ring_tuning.dac_code_currents(bad, self.cells())
            with self.assertRaises(TuningError):
                ring_tuning.dac_code_currents(self.cells(), bad)

    def test_wrong_count_fails(self):
        with self.assertRaises(TuningError):
            ring_tuning.dac_code_currents(self.cells()[:-1], self.cells())
        with self.assertRaises(TuningError):
            bad = self.cells()
            bad[3] = np.nan
            ring_tuning.dac_code_currents(self.cells(), bad)


class WindowMeanTest(unittest.TestCase):
    def test_ramp_and_sine(self):
        time = np.linspace(0, 1e-9, 1001)
        self.assertAlmostEqual(ring_tuning.window_mean(time, 2 * time / 1e-9, 0.25e-9, 0.75e-9), 1.0)
        sine = 0.2 + 0.1 * np.sin(2 * np.pi * 8e9 * time)
        self.assertAlmostEqual(ring_tuning.window_mean(time, sine, 0.0, 0.5e-9), 0.2, places=4)

    def test_window_outside_record_fails(self):
        time = np.linspace(0, 1e-9, 11)
        with self.assertRaises(TuningError):
            ring_tuning.window_mean(time, time, 0.5e-9, 2e-9)
        with self.assertRaises(TuningError):
            ring_tuning.window_mean(time, time, 0.6e-9, 0.5e-9)


class DriftTest(unittest.TestCase):
    def test_sign_and_size(self):
        self.assertAlmostEqual(ring_tuning.drift_pct(6.4e9, 6.144e9), -4.0)
        self.assertAlmostEqual(ring_tuning.drift_pct(6.144e9, 6.4e9), 100 * (6.4 / 6.144 - 1))

    def test_missing_figure_fails(self):
        with self.assertRaises(TuningError):
            ring_tuning.drift_pct(float("nan"), 6.4e9)


if __name__ == "__main__":
    unittest.main()


class SweepDeckTest(unittest.TestCase):
    def test_settling_grows_with_the_bits_that_flip(self):
        from benches import ring_bench
        settings = [(2, 14, 0), (2, 15, 0), (2, 16, 0), (2, 24, 0), (2, 23, 0), (2, 20, 0), (3, 20, 0)]
        times = ring_bench.settle_times(settings)
        base, extra = ring_bench.SETTLE, ring_bench.SETTLE_PER_BIT
        expected = [base, base, base + 2 * extra, base, base + extra, base, ring_bench.SETTLE_RANGE]
        for got, want in zip(times, expected):
            self.assertAlmostEqual(got, want)
        self.assertEqual(ring_bench.settle_times([(2, 3, 512)]), [0.0])

    def test_held_pins_are_tied(self):
        from benches import ring_bench
        slots = ring_tuning.schedule([(1, 2, 0), (1, 3, 0)], [0.0, 0.3e-9], 0.4e-9, 1e-9)
        lines = ring_bench.control_lines(slots).splitlines()
        self.assertIn("Rb_B1 B1 VDDL {1k*rfac}", lines)
        self.assertIn("Rb_T0 T0 0 {1k*rfac}", lines)
        self.assertIn("Rb_R0 R0 VDDL {1k*rfac}", lines)
        self.assertIn("Rb_R1 R1 0 {1k*rfac}", lines)
        self.assertIn("Xb_B0 0 VDDL B0_L B0 BUFx2_ASAP7_75t_R", lines)
        self.assertFalse(any(line.startswith("Xb_B1 ") for line in lines))

    def test_range_lines_switch_as_a_thermometer(self):
        from benches import ring_bench
        slots = ring_tuning.schedule([(0, 5, 0), (3, 5, 0)], [0.0, 0.8e-9], 0.4e-9, 1e-9)
        lines = ring_bench.control_lines(slots).splitlines()
        for pin in ("R0", "R1", "R2"):
            self.assertIn(f"Xb_{pin} 0 VDDL {pin}_L {pin} BUFx2_ASAP7_75t_R", lines)

    def test_window_holds_the_slowest_setting(self):
        from benches import ring_bench
        windows = ring_bench.range_windows({0: 8e9, 3: 2.4e9})
        self.assertAlmostEqual(windows[0], ring_bench.WINDOW_MIN)
        self.assertAlmostEqual(windows[3], 1.7 / 2.4e9)
