import math
import os
import tempfile
import unittest

import numpy as np

from benches import noise

SWEEP = np.logspace(8, 12, 81)
RING = """.subckt ring VDD VSS INJ VBI VBN VBN3 VBP3 IDAC B0 B1 B2 B3 B4 P1 N1 P2 N2 P3 N3
R1p VDD P1 {1000*rfac}
Nm1p P1 P3 tail1 VSS nmos_lvt l=20n nfin=64
Nm1n N1 N3 tail1 VSS nmos_lvt l=20n nfin=64
Nm2p P2 P1 tail2 VSS nmos_lvt l=20n nfin=64
Nm2n N2 N1 tail2 VSS nmos_lvt l=20n nfin=64
Nm3p P3 P2 IDAC VSS nmos_lvt l=20n nfin=64
Nm3n N3 N2 IDAC VSS nmos_lvt l=20n nfin=64
NfP1 VSS P1 VSS VSS nmos_slvt l=80n nfin=198
Nb0p1 band0 P1 band0 VSS nmos_slvt l=80n nfin=4
.ends ring
"""


class IntegratedRms(unittest.TestCase):
    def test_flat_spectrum(self):
        density = np.full(len(SWEEP), 4e-16)
        expected = math.sqrt(4e-16 * (1e11 - 4e8))
        self.assertAlmostEqual(noise.integrated_rms(SWEEP, density, 4e8, 1e11) / expected, 1, places=9)

    def test_one_over_f_squared_spectrum(self):
        density = 1e-2 / SWEEP ** 2
        expected = math.sqrt(1e-2 * (1 / 4e8 - 1 / 1e12))
        self.assertAlmostEqual(noise.integrated_rms(SWEEP, density, 4e8, 1e12) / expected, 1, places=9)

    def test_one_over_f_spectrum(self):
        density = 1e-6 / SWEEP
        expected = math.sqrt(1e-6 * math.log(1e12 / 1e8))
        self.assertAlmostEqual(noise.integrated_rms(SWEEP, density, 1e8, 1e12) / expected, 1, places=9)

    def test_garbled_spectrum_fails(self):
        density = np.full(len(SWEEP), 1e-16)
        for frequency, values in ((SWEEP[::-1], density), (SWEEP, np.where(SWEEP > 1e10, np.nan, density)),
                                  (SWEEP, np.zeros(len(SWEEP))), (SWEEP[:-1], density), (SWEEP[:1], density[:1])):
            with self.assertRaises(noise.NoiseError):
                noise.integrated_rms(frequency, values, 1e8, 1e11)

    def test_band_outside_the_sweep_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.integrated_rms(SWEEP, np.full(len(SWEEP), 1e-16), 1e7, 1e11)
        with self.assertRaises(noise.NoiseError):
            noise.integrated_rms(SWEEP, np.full(len(SWEEP), 1e-16), 1e9, 1e13)

    def test_sweep_that_ends_too_early_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.check_tail(SWEEP, np.full(len(SWEEP), 1e-16), 1e12, low=1e8)
        with self.assertRaises(noise.NoiseError):
            noise.check_tail(SWEEP, 1e-6 / SWEEP, 1e12, low=1e8)
        # a pole at 1 GHz leaves 0.06% beyond 1 THz, at 100 GHz 6%
        noise.check_tail(SWEEP, 1e-16 / (1 + (SWEEP / 1e9) ** 2), 1e12, low=1e8)
        with self.assertRaises(noise.NoiseError):
            noise.check_tail(SWEEP, 1e-16 / (1 + (SWEEP / 1e11) ** 2), 1e12, low=1e8)


class Timing(unittest.TestCase):
    def test_slope_of_a_sine(self):
        time = np.arange(0, 2e-9, 0.5e-12)
        for amplitude in (0.1, -0.3):
            wave = amplitude * np.sin(2 * math.pi * 6.4e9 * time + 0.3)
            slope = noise.crossing_slope(time, wave, 0.2e-9)
            self.assertAlmostEqual(slope / (2 * math.pi * 6.4e9 * abs(amplitude)), 1, delta=0.002)

    def test_too_few_crossings_fail(self):
        time = np.arange(0, 2e-9, 1e-12)
        with self.assertRaises(noise.NoiseError):
            noise.crossing_slope(time, np.sin(2 * math.pi * 0.6e9 * time + 0.1), 0.0)
        with self.assertRaises(noise.measure.MeasurementError):
            noise.crossing_slope(time, np.full(len(time) - 1, 0.1))

    def test_timing_noise(self):
        self.assertAlmostEqual(noise.timing_noise(1e-3, 1e9), 1e-12)
        for rms, slope in ((1e-3, 0.0), (1e-3, -1e9), (float("nan"), 1e9), (-1e-3, 1e9)):
            with self.assertRaises(noise.NoiseError):
                noise.timing_noise(rms, slope)

    def test_period_jitter(self):
        self.assertAlmostEqual(noise.period_jitter([1e-15, 2e-15, 3e-15]), math.sqrt(2 * 14) * 1e-15)
        with self.assertRaises(noise.NoiseError):
            noise.period_jitter([])
        with self.assertRaises(noise.NoiseError):
            noise.period_jitter([1e-15, float("nan")])

    def test_per_reference_cycle(self):
        self.assertAlmostEqual(noise.per_reference_cycle(1e-13, 16), 4e-13)
        with self.assertRaises(noise.NoiseError):
            noise.per_reference_cycle(1e-13, 0)
        with self.assertRaises(noise.NoiseError):
            noise.per_reference_cycle(1e-13, 16.0)

    def test_worst_in_either_order(self):
        self.assertEqual(noise.worst([("a", 1.0), ("b", 3.0)]), ("b", 3.0))
        self.assertEqual(noise.worst([("b", 3.0), ("a", 1.0)]), ("b", 3.0))
        with self.assertRaises(noise.NoiseError):
            noise.worst([])


class Decks(unittest.TestCase):
    def test_held_ring_moves_every_input_gate(self):
        ports, text = noise.held_ring(RING)
        self.assertEqual(ports[-6:], ["HP1", "HN1", "HP2", "HN2", "HP3", "HN3"])
        self.assertIn("Nm1p P1 HP3 tail1", text)
        self.assertIn("Nm1p_load tail1 P3 tail1 VSS nmos_lvt l=20n nfin=64", text)
        self.assertIn("Nm3n N3 HN2 IDAC", text)
        self.assertIn("NfP1 VSS P1 VSS", text)
        self.assertIn("Nb0p1 band0 P1 band0", text)

    def test_ring_without_a_pair_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.held_ring(RING.replace("Nm2n N2 N1", "Nm2n x N1"))
        with self.assertRaises(noise.NoiseError):
            noise.held_ring("* no ring\n")

    def test_unknown_ports_are_tied_low(self):
        line = noise.instance("ring", "ring", ["VDD", "VSS", "R0", "P1"], {"VDD": "VDD", "VSS": "0", "P1": "P1"})
        self.assertEqual(line, "Xring VDD 0 0 P1 ring")

    def test_taps(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "taps.txt")
            with open(path, "w") as handle:
                handle.write(" ".join(f"0 {value}" for value in (0.45, 0.45, 0.46, 0.46, 0.44, 0.44)))
            self.assertAlmostEqual(noise.read_taps(path)["P2"], 0.46)
            with open(path, "w") as handle:
                handle.write(" ".join(f"0 {value}" for value in (0.45, 0.55, 0.46, 0.46, 0.44, 0.44)))
            with self.assertRaises(noise.NoiseError):
                noise.read_taps(path)
            with open(path, "w") as handle:
                handle.write("0 0.45 0 0.45")
            with self.assertRaises(noise.NoiseError):
                noise.read_taps(path)
            with self.assertRaises(noise.NoiseError):
                noise.read_taps(os.path.join(folder, "absent.txt"))


if __name__ == "__main__":
    unittest.main()
