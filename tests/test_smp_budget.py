import json
import math
import os
import tempfile
import unittest

from benches import smp_budget
from benches.measure import MeasurementError

FIGURES = {"sd_below_mid_ps": 16.0, "sd_above_mid_ps": 15.0, "sampler_offset_3sigma_ps": 4.0,
           "path_3sigma_ps": 1.5}


class Margins(unittest.TestCase):
    def test_late_smp_uses_the_lower_side(self):
        earlier, later = smp_budget.margins([3.0], FIGURES)
        self.assertAlmostEqual(earlier, 16.0 - 3.0 - 5.5)
        self.assertAlmostEqual(later, 15.0 - 5.5 + 3.0)

    def test_worst_error_picked_in_either_order(self):
        for errors in ([3.0, -2.0], [-2.0, 3.0]):
            earlier, later = smp_budget.margins(errors, FIGURES)
            self.assertAlmostEqual(earlier, 7.5)
            self.assertAlmostEqual(later, 7.5)

    def test_each_error_takes_its_own_amplifier(self):
        figures = dict(FIGURES, sampler_offset_3sigma_ps_tap1=9.0, sampler_offset_3sigma_ps_tap3=2.0)
        for errors, taps in (([1.0, 1.0], [1, 3]), ([1.0, 1.0], [3, 1])):
            earlier, later = smp_budget.margins(errors, figures, taps)
            self.assertAlmostEqual(earlier, 16.0 - 1.0 - 10.5)
            self.assertAlmostEqual(later, 15.0 - 10.5 + 1.0)
        earlier, _ = smp_budget.margins([1.0], figures, [3])
        self.assertAlmostEqual(earlier, 16.0 - 1.0 - 3.5)

    def test_missing_tap_fails(self):
        with self.assertRaises(MeasurementError):
            smp_budget.margins([1.0], FIGURES, [2])
        with self.assertRaises(MeasurementError):
            smp_budget.margins([1.0, 2.0], FIGURES, [1])

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(MeasurementError):
            smp_budget.margins([], FIGURES)
        with self.assertRaises(MeasurementError):
            smp_budget.margins([math.nan], FIGURES)
        with self.assertRaises(MeasurementError):
            smp_budget.margins([1.0], dict(FIGURES, path_3sigma_ps=-9.0))
        with self.assertRaises(MeasurementError):
            smp_budget.margins([1.0], dict(FIGURES, sd_below_mid_ps=0.0))


class File(unittest.TestCase):
    def write(self, data):
        handle = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
        json.dump(data, handle)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_entry(self):
        path = self.write({"corners": {"tt": FIGURES}})
        self.assertEqual(smp_budget.entry("tt", path), FIGURES)

    def test_missing_corner_or_figure_fails(self):
        path = self.write({"corners": {"tt": dict(FIGURES, path_3sigma_ps=None)}})
        with self.assertRaises(MeasurementError):
            smp_budget.entry("tt", path)
        with self.assertRaises(MeasurementError):
            smp_budget.entry("ss_hot", path)
        with self.assertRaises(MeasurementError):
            smp_budget.entry("tt", path + ".absent")

    def test_committed_file_names_its_generator(self):
        with open(smp_budget.BUDGET) as handle:
            data = json.load(handle)
        self.assertIn("benches.smp_budget", data["generator"])


class Logs(unittest.TestCase):
    def test_figures_from_each_kind_of_log(self):
        sweep = "corner = tt\nsd_below_mid = 16.5\nsd_above_mid = 15.25\nsd_monotonic = True\n"
        offset = "corner = tt\noffset_3sigma_ps = 4.10\ntap2_offset_3sigma_ps = 3.20  (at 9.06 mV/ps)\n"
        crossing = "corner = ss_hot@rfac=0.8,cfac=0.8\nsd_below_mid = 14.0\n"
        corners = smp_budget.collect([sweep, offset, crossing])
        self.assertEqual(corners["tt"], {"sd_below_mid_ps": 16.5, "sd_above_mid_ps": 15.25,
                                         "sampler_offset_3sigma_ps": 4.1, "sampler_offset_3sigma_ps_tap3": 3.2})
        self.assertEqual(corners["ss_hot@rfac=0.8,cfac=0.8"], {"sd_below_mid_ps": 14.0})

    def test_garbled_or_repeated_fails(self):
        with self.assertRaises(MeasurementError):
            smp_budget.collect(["sd_below_mid = 16.5\n"])
        with self.assertRaises(MeasurementError):
            smp_budget.collect(["corner = tt\nnothing = 1\n"])
        with self.assertRaises(MeasurementError):
            smp_budget.collect(["corner = tt\nsd_below_mid = 1\n", "corner = tt\nsd_below_mid = 2\n"])


if __name__ == "__main__":
    unittest.main()
