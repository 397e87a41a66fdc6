import math
import statistics
import unittest

from benches import refpulse_bench as bench


def sweep_log(delays, ok=True):
    lines = [f"sd {code} smp_from_ref_ps {delay} smp_from_centre_ps {delay - 50} pulse_ps 38.7"
             for code, delay in enumerate(delays)]
    lines.append(f"sweep_ok = {1 if ok else 0}")
    return "\n".join(lines) + "\n"


DROP_LOG = """edge 1 smp_from_ref_ps 49.707 ckr_from_ref_ps 34.755 inj_peak_over_supply 1.01
enable_after_ckr_ps = 2.924800e+01
smp_shift_dropped_ps = -3.98000e-01
smp_shift_next_ps = 3.000000e-03
ckr_shift_dropped_ps = -3.26000e-01
ckr_shift_next_ps = 5.000000e-03
dropped_only_edge3 = 1.000000e+00
drop_ok = 1
"""


class TripPoint(unittest.TestCase):
    def test_halfway_between_the_flipping_levels(self):
        levels = [-4, -2, 0, 2, 4]
        self.assertAlmostEqual(bench.trip_point(levels, [0, 0, 1, 1, 1]), -1.0)
        self.assertAlmostEqual(bench.trip_point(levels, [0, 0, 0, 0, 1]), 3.0)

    def test_falling_decisions_fail(self):
        with self.assertRaises(ValueError):
            bench.trip_point([-2, 0, 2], [1, 1, 0])

    def test_two_flips_fail(self):
        with self.assertRaises(ValueError):
            bench.trip_point([-4, -2, 0, 2, 4], [0, 1, 0, 1, 1])

    def test_sweep_that_misses_the_trip_fails(self):
        with self.assertRaises(ValueError):
            bench.trip_point([-4, -2, 0], [1, 1, 1])

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            bench.trip_point([-2, 0, 2], [0, 1])
        with self.assertRaises(ValueError):
            bench.trip_point([2, 0, -2], [0, 0, 1])
        with self.assertRaises(ValueError):
            bench.trip_point([-2, 0, 2], [0, 2, 1])


class SdSummary(unittest.TestCase):
    def test_linear_trim(self):
        summary = bench.sd_summary([40 + 0.8 * code for code in range(16)])
        self.assertAlmostEqual(summary["largest_step"], 0.8)
        self.assertAlmostEqual(summary["mean_step"], 0.8)
        self.assertAlmostEqual(summary["below_mid"], 6.4)
        self.assertAlmostEqual(summary["above_mid"], 5.6)
        self.assertTrue(summary["monotonic"])

    def test_largest_step_found_at_either_end(self):
        shrinking = [0.0]
        growing = [0.0]
        for code in range(15):
            shrinking.append(shrinking[-1] + (1.0 if code == 0 else 0.7))
            growing.append(growing[-1] + (1.0 if code == 14 else 0.7))
        self.assertAlmostEqual(bench.sd_summary(shrinking)["largest_step"], 1.0)
        self.assertAlmostEqual(bench.sd_summary(growing)["largest_step"], 1.0)
        self.assertAlmostEqual(bench.sd_summary(shrinking)["smallest_step"], 0.7)

    def test_step_back_is_not_monotonic(self):
        delays = [40 + 0.8 * code for code in range(16)]
        delays[8] = delays[7] - 0.1
        self.assertFalse(bench.sd_summary(delays)["monotonic"])

    def test_missing_codes_fail(self):
        with self.assertRaises(ValueError):
            bench.sd_summary([40 + 0.8 * code for code in range(15)])
        with self.assertRaises(ValueError):
            bench.sd_summary([math.nan] * 16)


class CodeAt(unittest.TestCase):
    def test_fraction_between_codes(self):
        delays = [40 + 0.8 * code for code in range(16)]
        self.assertAlmostEqual(bench.code_at(delays, 42.0), 2.5)

    def test_target_outside_fails(self):
        delays = [40 + 0.8 * code for code in range(16)]
        with self.assertRaises(ValueError):
            bench.code_at(delays, 39.0)
        with self.assertRaises(ValueError):
            bench.code_at(delays[::-1], 42.0)


class RoomAround(unittest.TestCase):
    DELAYS = [40 + 0.8 * code for code in range(16)]

    def test_late_smp_takes_a_lower_code(self):
        code, earlier, later = bench.room_around(self.DELAYS, 1.6)
        self.assertAlmostEqual(code, 6.0)
        self.assertAlmostEqual(earlier, 4.8)
        self.assertAlmostEqual(later, 7.2)

    def test_early_smp_takes_a_higher_code(self):
        code, earlier, later = bench.room_around(self.DELAYS, -2.4)
        self.assertAlmostEqual(code, 11.0)
        self.assertAlmostEqual(earlier, 8.8)
        self.assertAlmostEqual(later, 3.2)

    def test_out_of_reach_or_garbled_fails(self):
        with self.assertRaises(ValueError):
            bench.room_around(self.DELAYS, 7.0)
        with self.assertRaises(ValueError):
            bench.room_around(self.DELAYS, math.nan)
        with self.assertRaises(ValueError):
            bench.room_around(self.DELAYS[:15], 0.0)


class SeededNetlist(unittest.TestCase):
    TEXT = "* block\n.subckt x a b\nNa a b 0 0 nmos_lvt l=20n nfin=1  $ one fin\nNb a b 0 0 nmos_lvt l=20n nfin=16\nRa a b 1k\n.ends x\n"

    def test_every_transistor_and_nothing_else(self):
        out = bench.seeded_netlist(self.TEXT, 3).splitlines()
        self.assertIn("delvtrand=", out[2])
        self.assertTrue(out[2].endswith("$ one fin"))
        self.assertIn("delvtrand=", out[3])
        self.assertEqual(out[4], "Ra a b 1k")

    def test_fixed_seed_repeats(self):
        self.assertEqual(bench.seeded_netlist(self.TEXT, 3), bench.seeded_netlist(self.TEXT, 3))
        self.assertNotEqual(bench.seeded_netlist(self.TEXT, 3), bench.seeded_netlist(self.TEXT, 4))

    def test_sigma_falls_with_the_root_of_the_fins(self):
        text = "\n".join(f"N{k} d g s b nmos_lvt l=20n nfin={1 if k % 2 else 16}" for k in range(4000))
        shifts = {1: [], 16: []}
        for line in bench.seeded_netlist(text, 1).splitlines():
            fins = int(line.split("nfin=")[1].split()[0])
            shifts[fins].append(float(line.split("delvtrand=")[1]))
        self.assertAlmostEqual(statistics.stdev(shifts[1]), 0.015, delta=0.001)
        self.assertAlmostEqual(statistics.stdev(shifts[16]), 0.015 / 4, delta=0.00025)

    def test_netlist_without_transistors_fails(self):
        with self.assertRaises(ValueError):
            bench.seeded_netlist("Ra a b 1k\n", 1)


class Logs(unittest.TestCase):
    def test_sweep_log(self):
        delays = [40 + 0.8 * code for code in range(16)]
        from_ref, from_centre = bench.parse_sweep(sweep_log(delays))
        self.assertEqual(from_ref, delays)
        self.assertAlmostEqual(from_centre[8], delays[8] - 50)

    def test_failed_or_short_sweep_fails(self):
        delays = [40 + 0.8 * code for code in range(16)]
        with self.assertRaises(ValueError):
            bench.parse_sweep(sweep_log(delays, ok=False))
        with self.assertRaises(ValueError):
            bench.parse_sweep(sweep_log(delays[:15]))

    def test_drop_log(self):
        figures = bench.parse_drop(DROP_LOG)
        self.assertAlmostEqual(figures["smp_shift_dropped_ps"], -0.398)
        self.assertEqual(figures["dropped_only_edge3"], 1.0)

    def test_failed_drop_fails(self):
        with self.assertRaises(ValueError):
            bench.parse_drop(DROP_LOG.replace("drop_ok = 1", "drop_ok = 0"))
        with self.assertRaises(ValueError):
            bench.parse_drop(DROP_LOG.replace("smp_shift_next_ps", "garbled"))


class ThreeSigma(unittest.TestCase):
    def test_known_spread(self):
        self.assertAlmostEqual(bench.three_sigma([-1.0, 1.0]), 3 * math.sqrt(2))

    def test_one_value_fails(self):
        with self.assertRaises(ValueError):
            bench.three_sigma([1.0])


if __name__ == "__main__":
    unittest.main()
