import math
import os
import tempfile
import unittest

import numpy as np

from benches import bias_ac

FREQUENCY = np.logspace(4, 11, 141)
NETLIST = """.subckt bias VDD VSS VBN VBI VBN3 VBP3 VBD
Npd sense VBP3 VDD VDD pmos_sram l=160n nfin=4
Nf VDD sense VBP3 VSS nmos_slvt l=20n nfin=2  $ follower
.ends bias
"""


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    """Crossover and margin of two_pole, solved on a fine grid."""
    grid = np.logspace(4, 11, 200001)
    magnitude = np.abs(two_pole(gain, first, second, grid))
    k = np.flatnonzero(magnitude < 1)[0]
    return 180 - math.degrees(math.atan(grid[k] / first) + math.atan(grid[k] / second)), grid[k]


class PhaseMargin(unittest.TestCase):
    def test_two_pole_loop(self):
        loop = two_pole(10, 3e6, 60e6)
        margin, crossover = bias_ac.phase_margin(FREQUENCY, loop)
        expected, at = exact_margin(10, 3e6, 60e6)
        self.assertAlmostEqual(margin, expected, delta=0.5)
        self.assertAlmostEqual(crossover / at, 1, delta=0.02)

    def test_close_poles_give_less_margin(self):
        wide, _ = bias_ac.phase_margin(FREQUENCY, two_pole(10, 3e6, 300e6))
        close, _ = bias_ac.phase_margin(FREQUENCY, two_pole(10, 3e6, 30e6))
        self.assertGreater(wide, 80)
        self.assertLess(close, 60)

    def test_positive_feedback_fails(self):
        with self.assertRaises(bias_ac.LoopError):
            bias_ac.phase_margin(FREQUENCY, -two_pole(10, 3e6, 60e6))

    def test_gain_below_one_fails(self):
        with self.assertRaises(bias_ac.LoopError):
            bias_ac.phase_margin(FREQUENCY, two_pole(0.5, 3e6, 60e6))

    def test_garbled_input_fails(self):
        loop = two_pole(10, 3e6, 60e6)
        loop[10] = np.nan
        with self.assertRaises(bias_ac.LoopError):
            bias_ac.phase_margin(FREQUENCY, loop)
        with self.assertRaises(bias_ac.LoopError):
            bias_ac.phase_margin(FREQUENCY[::-1], two_pole(10, 3e6, 60e6))
        with self.assertRaises(bias_ac.LoopError):
            bias_ac.phase_margin(FREQUENCY[:-1], two_pole(10, 3e6, 60e6))


class DriveFigures(unittest.TestCase):
    def test_peaking_response(self):
        # 0.4 at low frequency rising to a resonance of Q 3 at 200 MHz, which reads 1.2 at its peak
        s = 1j * FREQUENCY / 200e6
        drive = 0.4 + 0.8 * (s / 3) / (1 + s / 3 + s ** 2)
        low, peak, at = bias_ac.drive_figures(FREQUENCY, drive)
        self.assertAlmostEqual(low, 0.4, delta=0.005)
        self.assertAlmostEqual(peak, 1.2, delta=0.01)
        self.assertAlmostEqual(at / 200e6, 1, delta=0.05)

    def test_peak_found_in_either_order(self):
        early = np.where(FREQUENCY < 1e6, 0.9, 0.3)
        late = np.where(FREQUENCY > 1e9, 0.9, 0.3)
        self.assertLess(bias_ac.drive_figures(FREQUENCY, early)[2], 1e6)
        self.assertGreater(bias_ac.drive_figures(FREQUENCY, late)[2], 1e9)
        self.assertEqual(bias_ac.drive_figures(FREQUENCY, early)[1], 0.9)
        self.assertEqual(bias_ac.drive_figures(FREQUENCY, late)[1], 0.9)

    def test_falling_drive_reads_negative(self):
        low, peak, _ = bias_ac.drive_figures(FREQUENCY, np.full(len(FREQUENCY), -0.2 + 0j))
        self.assertAlmostEqual(low, -0.2)
        self.assertAlmostEqual(peak, 0.2)

    def test_sweep_that_misses_the_low_point_fails(self):
        with self.assertRaises(bias_ac.LoopError):
            bias_ac.drive_figures(FREQUENCY[40:], np.full(101, 0.4))


class OpenBias(unittest.TestCase):
    def test_follower_gate_moves_to_a_port(self):
        text = bias_ac.open_bias(NETLIST)
        self.assertIn(".subckt bias_open VDD VSS VBN VBI VBN3 VBP3 VBD LOOP_GATE sense", text)
        self.assertIn("Nf VDD LOOP_GATE VBP3 VSS", text)
        self.assertIn("Npd sense VBP3 VDD VDD", text)

    def test_missing_follower_or_block_fails(self):
        with self.assertRaises(bias_ac.LoopError):
            bias_ac.open_bias(NETLIST.replace("Nf VDD sense", "Ng VDD sense"))
        with self.assertRaises(bias_ac.LoopError):
            bias_ac.open_bias(NETLIST.replace("Nf VDD sense", "Nf VDD other"))
        with self.assertRaises(bias_ac.LoopError):
            bias_ac.open_bias("* nothing here\n")


class Read(unittest.TestCase):
    def test_loop_gain_sign_and_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bias_ac.txt")
            with open(path, "w") as handle:
                for f in (1e4, 1e5):
                    values = (0.4, 0.0, -5.0, 0.0, 1.0, 0.0)
                    handle.write(" ".join(f"{f:e} {value:e}" for value in values) + "\n")
            frequency, drive, loop = bias_ac.read(path)
            self.assertEqual(list(frequency), [1e4, 1e5])
            self.assertAlmostEqual(loop[0].real, 5)
            self.assertAlmostEqual(drive[1].real, 0.4)
            with self.assertRaises(bias_ac.measure.MeasurementError):
                bias_ac.read(os.path.join(folder, "absent.txt"))


if __name__ == "__main__":
    unittest.main()
