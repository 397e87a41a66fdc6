"""Fit of the ring's tuning and drift from free-running points with a known law."""
import math
import os
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

from model import ilcm, tuning


def points(law, settings):
    return [(band, code, law.frequency(band, code)) for band, code in settings]


class TuningFit(unittest.TestCase):
    def check(self, law, band):
        fitted = tuning.fit_tuning(points(law, [(6, 512), (22, 512)]), points(law, [(band, 256), (band, 768)]))
        for code in (0, 300, 512, 900, 1023):
            self.assertAlmostEqual(fitted.period(band, code) / law.period(band, code), 1.0, places=9)
        self.assertAlmostEqual(fitted.per_code, law.per_code, delta=1e-9)
        return fitted

    def test_known_law(self):
        law = ilcm.Tuning(76e-12, 5.3e-12, 7e-5)
        fitted = self.check(law, 15)
        self.assertAlmostEqual(fitted.per_band, 5.3e-12, delta=1e-17)
        self.assertAlmostEqual(fitted.band_error[15], 0.0, places=9)

    def test_ring_that_speeds_up_with_code(self):
        fitted = self.check(ilcm.Tuning(76e-12, 5.3e-12, -6e-5), 12)
        self.assertLess(fitted.per_code, 0)

    def test_band_off_the_line_keeps_its_error(self):
        law = ilcm.Tuning(76e-12, 5.3e-12, 7e-5, {16: 0.012})
        fitted = self.check(law, 16)
        self.assertAlmostEqual(fitted.band_error[16], 0.012, places=9)

    def test_garbled_points_fail(self):
        law = ilcm.Tuning(76e-12, 5.3e-12, 7e-5)
        good_coarse = points(law, [(6, 512), (22, 512)])
        good_local = points(law, [(15, 256), (15, 768)])
        with self.assertRaises(ilcm.ModelError):
            tuning.fit_tuning(points(law, [(6, 512), (6, 512)]), good_local)
        with self.assertRaises(ilcm.ModelError):
            tuning.fit_tuning(points(law, [(6, 300), (22, 512)]), good_local)
        with self.assertRaises(ilcm.ModelError):
            tuning.fit_tuning(good_coarse, points(law, [(15, 256), (16, 768)]))
        with self.assertRaises(ilcm.ModelError):
            tuning.fit_tuning(good_coarse, [(15, 256, 0.0), good_local[1]])
        with self.assertRaises(ilcm.ModelError):
            tuning.fit_tuning(good_coarse, [(15, 256, "fast"), good_local[1]])
        with self.assertRaises(ilcm.ModelError):
            tuning.fit_tuning(good_coarse, [(15, 256), good_local[1]])


class Drift(unittest.TestCase):
    def test_factors_from_frequencies(self):
        found = tuning.drift_points(25, 6.4e9, [(125, 6.0e9), (-40, 6.6e9)])
        self.assertEqual([t for t, _ in found], [-40.0, 25.0, 125.0])
        self.assertAlmostEqual(found[0][1], 6.4 / 6.6, places=12)
        self.assertAlmostEqual(found[2][1], 6.4 / 6.0, places=12)

    def test_garbled_drift_fails(self):
        with self.assertRaises(ilcm.ModelError):
            tuning.drift_points(25, 6.4e9, [(25, 6.0e9)])
        with self.assertRaises(ilcm.ModelError):
            tuning.drift_points(25, 6.4e9, [(125, -1.0)])


class Headers(unittest.TestCase):
    def test_temperature_replaced(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "header.spice")
            with open(path, "w") as handle:
                handle.write("* ss_cold\n.include models.pm\n.temp -40\n.param vdd=0.665\n")
            self.assertEqual(tuning.corner_temperature(path), -40.0)
            hot = tuning.header_at(path, 125, folder)
            self.assertEqual(tuning.corner_temperature(hot), 125.0)
            with open(hot) as handle:
                self.assertIn(".param vdd=0.665", handle.read())

    def test_header_without_one_temperature_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "header.spice")
            with open(path, "w") as handle:
                handle.write("* tt\n.param vdd=0.7\n")
            with self.assertRaises(ilcm.ModelError):
                tuning.header_at(path, 125, folder)
            with self.assertRaises(ilcm.ModelError):
                tuning.corner_temperature(path)
            with open(path, "w") as handle:
                handle.write(".temp 25\n.temp 27\n")
            with self.assertRaises(ilcm.ModelError):
                tuning.header_at(path, 125, folder)


class BandChoice(unittest.TestCase):
    def test_band_nearest_mid_code(self):
        law = ilcm.Tuning(76e-12, 5.3e-12, 7e-5)
        target = law.frequency(15, 520)
        self.assertEqual(tuning.choose_points(target, law), 15)
        self.assertEqual(tuning.choose_points(law.frequency(9, 480), law), 9)


if __name__ == "__main__":
    unittest.main()


class BenchSteps(unittest.TestCase):
    """The model bench's tuning and fit steps against a fake lock-bench run with a known law."""

    def setUp(self):
        from benches import lock_bench
        from benches import model_bench

        self.lock_bench, self.model_bench = lock_bench, model_bench
        self.law = ilcm.Tuning(76e-12, 5.3e-12, 7e-5, {15: 0.004}, range_offset={0: -9.0, 1: -4.0, 3: 12.0})
        self.original = lock_bench.tuning_run
        self.calls = []

        def fake(setup, settings, name, **options):
            self.calls.append(list(settings))
            return [(setting, self.law.period(*setting[:2], coarse=lock_bench.setting_range(setting)))
                    for setting in settings]

        lock_bench.tuning_run = fake

    def tearDown(self):
        self.lock_bench.tuning_run = self.original

    def test_tuning_step_recovers_the_law(self):
        fitted, band, found = self.model_bench.measure_tuning(None, 16)
        self.assertEqual(band, 15)
        self.assertEqual(self.calls, [[(6, 512), (22, 512), (6, 1023)], list(self.model_bench.RANGE_SETTINGS),
                                      [(15, 256), (15, 768)]])
        for code in (100, 600, 1000):
            self.assertAlmostEqual(fitted.period(15, code) / self.law.period(15, code), 1.0, places=9)
        # the ranges' offsets come from band 0 of each, where the law has no error of its own
        for coarse, offset in ((0, -9.0), (1, -4.0), (3, 12.0)):
            self.assertAlmostEqual(fitted.range_offset[coarse], offset, places=6)
        self.assertEqual(len(found), 5)

    def test_each_ratio_gets_its_own_band(self):
        self.law.band_error.update({19: -0.006, 12: 0.003})
        tunings, bands, _ = self.model_bench.measure_tunings(None, (14, 16, 18))
        self.assertEqual(bands, {14: 19, 16: 15, 18: 12})
        self.assertEqual(self.calls[2], [(15, 256), (15, 768), (19, 256), (19, 768), (12, 256), (12, 768)])
        for n, band in bands.items():
            self.assertAlmostEqual(tunings[n].code_for(band, n * ilcm.F_REF),
                                   self.law.code_for(band, n * ilcm.F_REF), places=6)
        # N = 16's fit knows nothing of band 19's own error
        self.assertGreater(abs(tunings[16].code_for(19, 14 * ilcm.F_REF) - self.law.code_for(19, 14 * ilcm.F_REF)), 50)

    def test_drift_repeats_the_first_local_setting(self):
        from benches import spice as bench

        folder = tempfile.mkdtemp()
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as handle:
            handle.write(".temp 25\n")
        setup = bench.Setup("tt", 0.7, folder, header, "cells.spice")
        law = self.law

        def fake(setup, settings, name, **options):
            self.calls.append((name, list(settings)))
            with open(setup.header) as handle:
                temperature = float(handle.read().split()[1])
            return [(setting, law.period(*setting) * (1 + 2e-4 * (temperature - 25))) for setting in settings]

        self.lock_bench.tuning_run = fake
        points = self.model_bench.measure_drift(setup, (15, 256), 1 / law.period(15, 256))
        self.assertEqual([call[1] for call in self.calls], [[(15, 256)], [(15, 256)]])
        self.assertEqual([t for t, _ in points], [-40.0, 25.0, 125.0])
        self.assertAlmostEqual(dict(points)[-40.0], 1 - 0.013, places=9)
        self.assertAlmostEqual(dict(points)[125.0], 1.02, places=9)

    def test_fit_marks_stand_ins(self):
        data, stand_ins = self.model_bench.fit_parameters(self.law, 25.0)
        self.assertEqual(stand_ins, ["ptc", "startup"])
        self.assertEqual(data["inj_shift"], self.model_bench.typical_parameters()["inj_shift"])
        curve = ilcm.PhaseTransfer.parametric(0.1, 0.1, 1.0, 1.2, 0.25)
        data, stand_ins = self.model_bench.fit_parameters(
            self.law, 25.0, {"ptc": curve, "lock_phase": 0.1, "smp_delay": 0.02}, 80e-9, 0)
        self.assertEqual(stand_ins, [])
        self.assertEqual(data["inj_shift"], 0.0)
        self.assertEqual(data["startup_s"], 80e-9)
        self.assertEqual(ilcm.Parameters(data).stable_zeros[0], 0.1)

    def test_other_ratios_carry_their_own_runs(self):
        curve = ilcm.PhaseTransfer.parametric(0.1, 0.1, 1.0, 1.2, 0.25)
        ptc = {"ptc": curve, "lock_phase": 0.1, "smp_delay": 0.02}
        own = ilcm.Tuning(70e-12, 5.3e-12, 8e-5)
        data, stand_ins = self.model_bench.fit_parameters(
            self.law, 25.0, ptc, 80e-9, 0, others={14: (own, dict(ptc, lock_phase=0.3)), 18: (own, None)})
        self.assertEqual(stand_ins, ["ptc at N = 18 (N = 16's curve)"])
        parameters = ilcm.Parameters(data)
        self.assertAlmostEqual(parameters.for_n(14).lock_phase, 0.3)
        self.assertAlmostEqual(parameters.for_n(18).lock_phase, 0.1)
        self.assertAlmostEqual(parameters.for_n(18).tuning.base, 70e-12)
        self.assertAlmostEqual(parameters.for_n(16).tuning.base, 76e-12)


class SamplerBoundary(unittest.TestCase):
    def test_nearest_boundary_and_error(self):
        from benches import model_bench

        boundary, error = model_bench.smp_boundary(0.2547, 0.0797)
        self.assertEqual(boundary, 2)
        self.assertAlmostEqual(error, 0.3344 - 2 / 6, places=9)
        boundary, error = model_bench.smp_boundary(0.98, 0.0)
        self.assertEqual(boundary, 0)
        self.assertAlmostEqual(error, -0.02, places=9)
        boundary, error = model_bench.smp_boundary(0.5, 0.01)
        self.assertEqual(boundary, 3)
        self.assertAlmostEqual(error, 0.01, places=9)


class StartupAndDivider(unittest.TestCase):
    """The model bench's reading of one ramp run for the start-up time and the divider's count."""

    def setUp(self):
        from benches import model_bench
        from benches import startup

        self.model_bench = model_bench
        self.startup = startup
        self.saved = startup.settle_figures

    def tearDown(self):
        self.startup.settle_figures = self.saved

    def fake_startup(self, **figures):
        base = {"bias_settle": 20e-9, "ring_settle": 35e-9, "count_settle": 31e-9, "count_right": True,
                "counts": [16, 16, 16]}
        base.update(figures)
        self.startup.settle_figures = lambda record, n: base

    def ramp(self, periods, f=6.4e9, stop=60e-9):
        """A record whose DIV periods hold these ring cycles, the last one ending near stop."""
        total = sum(periods)
        ring = stop - (total + 4 - np.arange(total + 5)) / f
        div = ring[np.concatenate(([0], np.cumsum(periods)))] + 0.3 / f
        return {"ring_edges": ring, "div_edges": div, "stop": stop}

    def test_startup_is_the_latest_settling(self):
        self.fake_startup()
        self.assertAlmostEqual(self.model_bench.measure_startup({}, 16)[0], 35e-9)
        self.fake_startup(bias_settle=50e-9)
        self.assertAlmostEqual(self.model_bench.measure_startup({}, 16)[0], 50e-9)

    def test_startup_without_a_right_count_fails(self):
        self.fake_startup(count_right=False, count_settle=None, counts=[15, 17])
        with self.assertRaises(ilcm.ModelError):
            self.model_bench.measure_startup({}, 16)

    def test_divider_ratio_error_from_the_end_of_the_ramp(self):
        # 20 ns at 6.4 GHz holds 8 periods of 16, so the wrong periods before it are left out
        offset, figures = self.model_bench.measure_divider(self.ramp([15] * 10 + [16] * 12), 16)
        self.assertEqual(offset, 0)
        self.assertTrue(figures["pass"])
        self.assertEqual(self.model_bench.measure_divider(self.ramp([15] * 14), 16)[0], -1)
        self.assertEqual(self.model_bench.measure_divider(self.ramp([17] * 12), 16)[0], 1)

    def test_short_or_garbled_ramp_fails(self):
        record = self.ramp([16] * 12)
        record["div_edges"] = record["div_edges"][-2:]
        with self.assertRaises(self.startup.measure.MeasurementError):
            self.model_bench.measure_divider(record, 16)
        record = self.ramp([16] * 12)
        record["ring_edges"] = record["ring_edges"][::-1]
        with self.assertRaises(self.startup.measure.MeasurementError):
            self.model_bench.measure_divider(record, 16)

class FtlField(unittest.TestCase):
    def test_reset_leaves_the_target_to_the_logic(self):
        from benches import model_bench

        self.assertEqual(model_bench.ftl_value(), 0x3617)
        self.assertEqual(model_bench.ftl_value(shift=8), 0x3618)
        self.assertEqual(model_bench.ftl_value(2), 0x3417)
        self.assertEqual(model_bench.ftl_value(0, shift=10), 0x301A)

    def test_bad_fields_fail(self):
        from benches import model_bench

        with self.assertRaises(ilcm.ModelError):
            model_bench.ftl_value(4)
        with self.assertRaises(ilcm.ModelError):
            model_bench.ftl_value(-1)
        with self.assertRaises(ilcm.ModelError):
            model_bench.ftl_value(0, shift=16)


class RiseBandwidth(unittest.TestCase):
    time = np.arange(8000) * ilcm.T_REF

    def test_first_order_step(self):
        from benches import model_bench

        for tau in (2e-6, 5e-6):
            bandwidth, bound = model_bench.rise_bandwidth(self.time, 1 - np.exp(-self.time / tau))
            self.assertFalse(bound)
            self.assertAlmostEqual(bandwidth * 2 * np.pi * tau, 1.0, delta=0.03)

    def test_dithered_integer_code(self):
        from benches import model_bench

        rng = np.random.default_rng(1)
        tau = 3e-6
        codes = np.floor(3 * (1 - np.exp(-self.time / tau)) + rng.random(len(self.time))) / 3
        bandwidth, _ = model_bench.rise_bandwidth(self.time, codes)
        self.assertAlmostEqual(bandwidth * 2 * np.pi * tau, 1.0, delta=0.1)

    def test_overshoot_after_the_level_counts_not(self):
        from benches import model_bench

        tau = 2e-6
        ringing = 1 - np.exp(-self.time / tau) + 0.4 * np.exp(-self.time / 6e-6) * np.sin(self.time / 3e-6)
        plain, _ = model_bench.rise_bandwidth(self.time, 1 - np.exp(-self.time / tau))
        ringing_bw, _ = model_bench.rise_bandwidth(self.time, ringing)
        self.assertGreater(ringing_bw, plain)
        self.assertLess(ringing_bw, 2 * plain)

    def test_slow_loop_gives_an_upper_bound(self):
        from benches import model_bench

        tau = 100e-6
        bandwidth, bound = model_bench.rise_bandwidth(self.time, 1 - np.exp(-self.time / tau))
        self.assertTrue(bound)
        self.assertAlmostEqual(bandwidth, 1 / (2 * np.pi * self.time[-1]))
        self.assertGreater(bandwidth, 1 / (2 * np.pi * tau))

    def test_wrong_way_runaway_and_garbled_fail(self):
        from benches import model_bench

        with self.assertRaises(ilcm.ModelError):
            model_bench.rise_bandwidth(self.time, -(1 - np.exp(-self.time / 2e-6)))
        with self.assertRaises(ilcm.ModelError):
            model_bench.rise_bandwidth(self.time, self.time / self.time[-1] * 2.5)
        bad = 1 - np.exp(-self.time / 2e-6)
        bad[100] = np.nan
        with self.assertRaises(ilcm.ModelError):
            model_bench.rise_bandwidth(self.time, bad)
        with self.assertRaises(ilcm.ModelError):
            model_bench.rise_bandwidth(self.time[:50], bad[:50])


class OneTuningRun(unittest.TestCase):
    """Tuning from the one short run, and each band's error from the period its sweep ran at."""

    def setUp(self):
        from benches import lock_bench

        self.lock_bench = lock_bench
        self.saved = lock_bench.tuning_run
        self.law = ilcm.Tuning(1 / 5.2e9, -2.2e-12, 8e-5, range_offset={0: -19.0, 1: -10.0, 3: 22.0})
        self.settings = []

        def fake(setup, settings, name, **options):
            self.settings.append(list(settings))
            return [(setting, self.law.period(*setting[:2], coarse=lock_bench.setting_range(setting)))
                    for setting in settings]

        lock_bench.tuning_run = fake

    def tearDown(self):
        self.lock_bench.tuning_run = self.saved

    def test_one_run_and_the_refined_band(self):
        from benches import model_bench

        tunings, bands, points, ranges = model_bench.measure_coarse(None)
        self.assertEqual(len(self.settings), 2)
        self.assertEqual(len(points), 8)
        for n in (14, 16, 18):
            self.assertAlmostEqual(tunings[n].per_band, self.law.per_band, delta=1e-18)
            self.assertAlmostEqual(tunings[n].per_code, self.law.per_code, delta=1e-9)
            self.assertLess(abs(tunings[n].code_for(bands[n], n * ilcm.F_REF, coarse=ranges[n]) - 512), 400, n)
            self.assertGreater(tunings[n].period(0, 512), tunings[n].period(31, 512))
            # the range the logic would pick: band 16 nearest N x REF at the search code
            nearest = min(range(4), key=lambda r: abs(math.log(self.law.frequency(16, 320, coarse=r) / (n * ilcm.F_REF))))
            self.assertEqual(ranges[n], nearest, n)
        band, coarse = bands[16], ranges[16]
        self.law.set_error(band, 0.012, coarse)
        refined = model_bench.refine_tuning(tunings[16], band, 600, self.law.period(band, 600, coarse=coarse), coarse)
        for code in (100, 512, 900):
            self.assertAlmostEqual(refined.period(band, code, coarse=coarse) / self.law.period(band, code, coarse=coarse),
                                   1.0, delta=2e-9)
        self.assertEqual(tunings[16].error(band, coarse), 0.0)
        with self.assertRaises(ilcm.ModelError):
            model_bench.refine_tuning(tunings[16], band, 600, -1e-12)
        with self.assertRaises(ilcm.ModelError):
            model_bench.refine_tuning(tunings[16], band, 600, float("nan"))

    def test_sweep_codes_put_each_ratio_on_its_frequency(self):
        from benches import model_bench

        tunings, bands, _, ranges = model_bench.measure_coarse(None)
        codes = model_bench.sweep_codes(tunings, bands, ranges=ranges)
        self.assertEqual(sorted(codes), [14, 16, 18])
        for n, code in codes.items():
            self.assertIsInstance(code, int)
            self.assertLess(abs(self.law.frequency(bands[n], code, coarse=ranges[n]) / (n * ilcm.F_REF) - 1), 1e-4, n)
        # a code past the DAC's ends is clamped, not wrapped
        far = ilcm.Tuning(self.law.base, self.law.per_band, self.law.per_code)
        self.assertEqual(model_bench.sweep_codes({16: far}, {16: 0}, (16,)), {16: 0})
        self.assertEqual(model_bench.sweep_codes({16: far}, {16: 31}, (16,)), {16: 1023})

    def test_gain_interpolated_between_the_bands(self):
        from benches import model_bench

        # relative DAC gain 1e-4 on band 6 and 6e-5 on band 22
        saved_period = self.law.period

        def period(band, code, temperature=None, coarse=None):
            place = self.law.position(band, coarse)
            gain = 1e-4 + (place - 6) / 16 * (6e-5 - 1e-4)
            return (self.law.base + self.law.per_band * place) * (1 + gain * (code - 512))

        self.law.period = period
        try:
            tunings, bands, _, ranges = model_bench.measure_coarse(None)
        finally:
            self.law.period = saved_period
        for n in (14, 16, 18):
            expected = 1e-4 + (self.law.position(bands[n], ranges[n]) - 6) / 16 * (6e-5 - 1e-4)
            self.assertAlmostEqual(tunings[n].per_code, expected, delta=2e-7)
