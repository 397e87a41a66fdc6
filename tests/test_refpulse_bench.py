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


CODES = bench.SD_CODES
LINEAR = [40 + 0.5 * code for code in range(CODES)]


class SdSummary(unittest.TestCase):
    def test_linear_trim(self):
        summary = bench.sd_summary(LINEAR)
        self.assertEqual(CODES, 64)
        self.assertAlmostEqual(summary["largest_step"], 0.5)
        self.assertAlmostEqual(summary["mean_step"], 0.5)
        self.assertAlmostEqual(summary["below_mid"], 16.0)
        self.assertAlmostEqual(summary["above_mid"], 15.5)
        self.assertTrue(summary["monotonic"])

    def test_largest_step_found_at_either_end(self):
        shrinking = [0.0]
        growing = [0.0]
        for code in range(CODES - 1):
            shrinking.append(shrinking[-1] + (1.0 if code == 0 else 0.7))
            growing.append(growing[-1] + (1.0 if code == CODES - 2 else 0.7))
        self.assertAlmostEqual(bench.sd_summary(shrinking)["largest_step"], 1.0)
        self.assertAlmostEqual(bench.sd_summary(growing)["largest_step"], 1.0)
        self.assertAlmostEqual(bench.sd_summary(shrinking)["smallest_step"], 0.7)
        self.assertAlmostEqual(bench.sd_summary(growing)["smallest_step"], 0.7)

    def test_step_back_is_not_monotonic(self):
        delays = list(LINEAR)
        delays[32] = delays[31] - 0.1
        self.assertFalse(bench.sd_summary(delays)["monotonic"])

    def test_missing_codes_fail(self):
        with self.assertRaises(ValueError):
            bench.sd_summary(LINEAR[:-1])
        with self.assertRaises(ValueError):
            bench.sd_summary([math.nan] * CODES)


class CodeAt(unittest.TestCase):
    def test_fraction_between_codes(self):
        self.assertAlmostEqual(bench.code_at(LINEAR, 41.25), 2.5)

    def test_target_outside_fails(self):
        with self.assertRaises(ValueError):
            bench.code_at(LINEAR, 39.0)
        with self.assertRaises(ValueError):
            bench.code_at(LINEAR[::-1], 42.0)


class RoomAround(unittest.TestCase):
    def test_late_smp_takes_a_lower_code(self):
        code, earlier, later = bench.room_around(LINEAR, 2.0)
        self.assertAlmostEqual(code, 28.0)
        self.assertAlmostEqual(earlier, 14.0)
        self.assertAlmostEqual(later, 17.5)

    def test_early_smp_takes_a_higher_code(self):
        code, earlier, later = bench.room_around(LINEAR, -3.0)
        self.assertAlmostEqual(code, 38.0)
        self.assertAlmostEqual(earlier, 19.0)
        self.assertAlmostEqual(later, 12.5)

    def test_out_of_reach_or_garbled_fails(self):
        with self.assertRaises(ValueError):
            bench.room_around(LINEAR, 17.0)
        with self.assertRaises(ValueError):
            bench.room_around(LINEAR, math.nan)
        with self.assertRaises(ValueError):
            bench.room_around(LINEAR[:-1], 0.0)


class SweepSources(unittest.TestCase):
    def test_each_bit_follows_the_code(self):
        sources = bench.sd_sweep_sources(codes=6, tref=1e-9, tfirst=1e-9)
        self.assertEqual(len(sources), bench.SD_BITS)
        # SD0 toggles at every code, SD1 rises with code 2, SD2 with code 4
        self.assertEqual(sources[0].count("{vdd*1}"), 5)
        self.assertIn("3.30000e-09 {vdd*0} 3.32000e-09 {vdd*1}", sources[1])
        self.assertIn("5.30000e-09 {vdd*0} 5.32000e-09 {vdd*1}", sources[2])
        self.assertNotIn("{vdd*1}", sources[5])


class Passives(unittest.TestCase):
    def test_both_factors(self):
        self.assertEqual(bench.passives("rfac=1.2,cfac=0.8"), {"rfac": 1.2, "cfac": 0.8})
        self.assertEqual(bench.passives(None), {})

    def test_garbled_fails(self):
        for text in ("rfac", "lfac=1.2", "rfac=x"):
            with self.assertRaises(ValueError):
                bench.passives(text)


LOCK_LOG = """tap1_decision_cm_v = 0.270
tap1_decision_slope_mv_ps = 4.00
tap2_decision_cm_v = 0.450
tap2_decision_slope_mv_ps = 8.00
tap3_decision_cm_v = 0.500
tap3_decision_slope_mv_ps = 6.00
"""


class Offsets(unittest.TestCase):
    def test_decision_levels(self):
        self.assertEqual(bench.decision_levels(LOCK_LOG), [(0.27, 4.0), (0.45, 8.0), (0.5, 6.0)])

    def test_missing_or_garbled_level_fails(self):
        with self.assertRaises(ValueError):
            bench.decision_levels(LOCK_LOG.replace("tap2_decision_cm_v", "tap2_cm"))
        with self.assertRaises(ValueError):
            bench.decision_levels(LOCK_LOG.replace("= 4.00", "= -4.00"))

    def test_worst_tap_in_picoseconds(self):
        spread = [-1.0, 1.0]
        offsets = [[4 * v for v in spread], [8 * v for v in spread], [2 * v for v in spread]]
        millivolts, picoseconds, worst = bench.offset_figures(offsets, [4.0, 8.0, 1.0])
        self.assertAlmostEqual(millivolts[0], 12 * math.sqrt(2))
        self.assertAlmostEqual(picoseconds[0], 3 * math.sqrt(2))
        self.assertAlmostEqual(picoseconds[1], 3 * math.sqrt(2))
        self.assertAlmostEqual(worst, 6 * math.sqrt(2))
        _, _, other = bench.offset_figures(offsets[::-1], [1.0, 8.0, 4.0])
        self.assertAlmostEqual(other, 6 * math.sqrt(2))

    def test_bad_slopes_fail(self):
        with self.assertRaises(ValueError):
            bench.offset_figures([[1.0, 2.0]], [0.0])
        with self.assertRaises(ValueError):
            bench.offset_figures([[1.0, 2.0]], [1.0, 2.0])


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
        from_ref, from_centre = bench.parse_sweep(sweep_log(LINEAR))
        self.assertEqual(from_ref, LINEAR)
        self.assertAlmostEqual(from_centre[32], LINEAR[32] - 50)

    def test_failed_or_short_sweep_fails(self):
        with self.assertRaises(ValueError):
            bench.parse_sweep(sweep_log(LINEAR, ok=False))
        with self.assertRaises(ValueError):
            bench.parse_sweep(sweep_log(LINEAR[:-1]))

    def test_drop_log(self):
        figures = bench.parse_drop(DROP_LOG)
        self.assertAlmostEqual(figures["smp_shift_dropped_ps"], -0.398)
        self.assertEqual(figures["dropped_only_edge3"], 1.0)

    def test_failed_drop_fails(self):
        with self.assertRaises(ValueError):
            bench.parse_drop(DROP_LOG.replace("drop_ok = 1", "drop_ok = 0"))
        with self.assertRaises(ValueError):
            bench.parse_drop(DROP_LOG.replace("smp_shift_next_ps", "garbled"))

    def test_path_reads_edge_two(self):
        log = DROP_LOG + "edge 2 pulse_ps 38.7 smp_from_centre_ps -1.25\nedge 4 pulse_ps 38.9 smp_from_centre_ps 0.5\n"
        self.assertAlmostEqual(bench.parse_path(log), -1.25)
        with self.assertRaises(ValueError):
            bench.parse_path(DROP_LOG)


class ThreeSigma(unittest.TestCase):
    def test_known_spread(self):
        self.assertAlmostEqual(bench.three_sigma([-1.0, 1.0]), 3 * math.sqrt(2))

    def test_one_value_fails(self):
        with self.assertRaises(ValueError):
            bench.three_sigma([1.0])


if __name__ == "__main__":
    unittest.main()
