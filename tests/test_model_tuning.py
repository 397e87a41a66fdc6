"""Fit of the ring's tuning and drift from free-running points with a known law."""
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import ilcm  # noqa: E402
import tuning  # noqa: E402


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
        import lock_bench
        import model_bench

        self.lock_bench, self.model_bench = lock_bench, model_bench
        self.law = ilcm.Tuning(76e-12, 5.3e-12, 7e-5, {15: 0.004})
        self.original = lock_bench.tuning_run
        self.calls = []

        def fake(setup, settings, name):
            self.calls.append(list(settings))
            return [(setting, self.law.period(*setting)) for setting in settings]

        lock_bench.tuning_run = fake

    def tearDown(self):
        self.lock_bench.tuning_run = self.original

    def test_tuning_step_recovers_the_law(self):
        fitted, band, found = self.model_bench.measure_tuning(None, 16)
        self.assertEqual(band, 15)
        self.assertEqual(self.calls, [[(6, 512), (22, 512)], [(15, 256), (15, 768)]])
        for code in (100, 600, 1000):
            self.assertAlmostEqual(fitted.period(15, code) / self.law.period(15, code), 1.0, places=9)
        self.assertEqual(len(found), 4)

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


class SamplerBoundary(unittest.TestCase):
    def test_nearest_boundary_and_error(self):
        import model_bench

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
    """The model bench's reading of the start-up and divider runs, on fake results."""

    def setUp(self):
        import divider_check
        import model_bench
        import startup

        self.model_bench = model_bench
        self.modules = (startup, divider_check)
        self.saved = (startup.startup_time, divider_check.divider_count)

    def tearDown(self):
        self.modules[0].startup_time, self.modules[1].divider_count = self.saved

    def fake_startup(self, **figures):
        base = {"bias_settle": 20e-9, "ring_settle": 35e-9, "count_settle": 31e-9, "count_right": True,
                "counts": [16, 16, 16]}
        base.update(figures)
        self.modules[0].startup_time = lambda setup, band, code, n: base

    def test_startup_is_the_latest_settling(self):
        self.fake_startup()
        self.assertAlmostEqual(self.model_bench.measure_startup(None, 15, 500, 16)[0], 35e-9)
        self.fake_startup(bias_settle=50e-9)
        self.assertAlmostEqual(self.model_bench.measure_startup(None, 15, 500, 16)[0], 50e-9)

    def test_startup_without_a_right_count_fails(self):
        self.fake_startup(count_right=False, count_settle=None, counts=[15, 17])
        with self.assertRaises(ilcm.ModelError):
            self.model_bench.measure_startup(None, 15, 500, 16)

    def test_divider_ratio_error(self):
        self.modules[1].divider_count = lambda setup, band, code, n: {"ratio": 16.0, "pass": True}
        self.assertEqual(self.model_bench.measure_divider(None, 15, 500, 16)[0], 0)
        self.modules[1].divider_count = lambda setup, band, code, n: {"ratio": 15.0, "pass": False}
        self.assertEqual(self.model_bench.measure_divider(None, 15, 500, 16)[0], -1)
        self.modules[1].divider_count = lambda setup, band, code, n: {"ratio": 17.0, "pass": False}
        self.assertEqual(self.model_bench.measure_divider(None, 15, 500, 16)[0], 1)
