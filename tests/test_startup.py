"""Start-up figures: bias and frequency settling, divider count from a supply ramp."""
import math
import os
import tempfile
import unittest

import numpy as np

from benches import startup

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


class TiedControls(unittest.TestCase):
    def test_each_driver_becomes_a_tie_to_its_level(self):
        controls = "Xb_B0 0 VDDL VDDL B0 BUFx2_ASAP7_75t_R\nXb_INJ_EN 0 VDDL 0 INJ_EN BUFx2_ASAP7_75t_R"
        self.assertEqual(startup.tied(controls).splitlines(),
                         ["Rb_B0 B0 VDDL {1k*rfac}", "Rb_INJ_EN INJ_EN 0 {1k*rfac}"])

    def test_band_and_code_bits(self):
        from benches import spice

        ties = startup.tied(spice.static_controls(5, 130, 16, 0)).splitlines()
        self.assertEqual(len(ties), 44)
        self.assertIn("Rb_R1 R1 VDDL {1k*rfac}", ties)
        self.assertIn("Rb_R2 R2 0 {1k*rfac}", ties)
        self.assertIn("Rb_SD3 SD3 0 {1k*rfac}", ties)
        self.assertIn("Rb_SD5 SD5 VDDL {1k*rfac}", ties)
        self.assertIn("Rb_SD0 SD0 0 {1k*rfac}", ties)
        self.assertIn("Rb_B0 B0 VDDL {1k*rfac}", ties)
        self.assertIn("Rb_B1 B1 0 {1k*rfac}", ties)
        self.assertIn("Rb_T1 T1 VDDL {1k*rfac}", ties)
        self.assertIn("Rb_T2 T2 0 {1k*rfac}", ties)
        self.assertIn("Rb_NS4 NS4 VDDL {1k*rfac}", ties)

    def test_anything_else_fails(self):
        with self.assertRaises(startup.StartupError):
            startup.tied("Xb_B0 0 VDDL src_B0 B0 BUFx2_ASAP7_75t_R")
        with self.assertRaises(startup.StartupError):
            startup.tied("Xb_B0 0 VDDL 0 B0 BUFx2_ASAP7_75t_R\nV_B0 src_B0 0 PWL(0 0 1n 0.7)")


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


class StartupDeck(unittest.TestCase):
    """The start-up top: the detector's preamplifiers only, and no reference-path pins."""

    def netlist(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".sp", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_preamplifiers_kept_and_sense_amplifiers_left_out(self):
        path = self.netlist(".subckt ring A B\nNpre_x a b c d nmos_lvt l=20n nfin=1\n.ends\n"
                            ".subckt bbpd VDD VSS SMP CKR P1 N1 P2 N2 P3 N3 S0 S1 S2\n"
                            "Npre_tail0 pre_tail0 VDD VSS VSS nmos_lvt l=40n nfin=3  $ tail\n"
                            "Rpre_p0 VDD pre_p0 {2k*rfac}\nNtail0 tail0 SMP VSS VSS nmos_lvt l=20n nfin=8\n"
                            "Cw_pre_p0 pre_p0 VSS {cwire}\nCw_tail0 tail0 VSS {cwire}\n.ends bbpd\n")
        lines = startup.tap_load(path).splitlines()
        self.assertEqual(lines, ["Npre_tail0 pre_tail0 VDD VSS VSS nmos_lvt l=40n nfin=3", "Rpre_p0 VDD pre_p0 {2k*rfac}",
                                 "Cw_pre_p0 pre_p0 VSS {cwire}"])

    def test_netlist_without_the_detector_fails(self):
        with self.assertRaises(startup.StartupError):
            startup.tap_load(self.netlist(".subckt ring A B\n.ends\n"))
        with self.assertRaises(startup.StartupError):
            startup.tap_load(os.path.join(tempfile.gettempdir(), "nokit_missing.sp"))

    def test_only_the_start_up_top_pins_are_tied(self):
        controls = startup.startup_controls(16, 539, 16)
        pins = {line.split()[1] for line in controls.splitlines()}
        self.assertEqual(pins, set(startup.STARTUP_PINS.split()) - {"CKP", "CKN", "DIV"})
        self.assertIn("Rb_B4 B4 VDDL", controls)
        self.assertIn("Rb_B0 B0 0", controls)
