import math
import os
import tempfile
import unittest

import numpy as np

from benches import measure, spice, supply_step

T_REF = 2.5e-9
N = 16
PERIOD = T_REF / N


def ring_edges(phases, cycles_before=0, drop=None):
    """Rising edges of a locked ring, each reference cycle at its own phase after REF."""
    edges = []
    for cycle, phase in enumerate(phases):
        for index in range(N):
            if drop == (cycle, index):
                continue
            edges.append(cycle * T_REF + phase + index * PERIOD)
    return np.array(edges)


class Setup:
    header = "/corner/header.spice"
    netlist = "/run/cells.spice"


class Pushing(unittest.TestCase):
    def test_value_and_sign(self):
        self.assertAlmostEqual(supply_step.pushing_pct_per_mv(6.4e9, 6.4064e9, 0.01), 0.01, places=9)
        self.assertAlmostEqual(supply_step.pushing_pct_per_mv(6.4e9, 6.3936e9, 0.01), -0.01, places=9)
        self.assertAlmostEqual(supply_step.pushing_pct_per_mv(6.4e9, 6.3936e9, -0.01), 0.01, places=9)

    def test_bad_input(self):
        for args in ((6.4e9, 6.4e9, 0.0), (0.0, 6.4e9, 0.01), (6.4e9, -1.0, 0.01), (math.nan, 6.4e9, 0.01),
                     (6.4e9, 6.4e9, math.inf)):
            with self.assertRaises(measure.MeasurementError):
                supply_step.pushing_pct_per_mv(*args)


class StepResponse(unittest.TestCase):
    def setUp(self):
        self.ref = T_REF * np.arange(23)
        self.step_time = 10.5 * T_REF

    def phases(self, after):
        return [20e-12] * 11 + list(after)

    def test_excursion_and_offset(self):
        after = [28e-12, 25e-12, 22e-12] + [24e-12] * 9
        excursion, offset, held = supply_step.step_response(self.ref, ring_edges(self.phases(after)), N,
                                                            self.step_time)
        self.assertAlmostEqual(excursion, 8e-12, delta=1e-15)
        self.assertAlmostEqual(offset, 4e-12, delta=1e-15)
        self.assertTrue(held)

    def test_excursion_either_way(self):
        late = [28e-12, 23e-12] + [22e-12] * 10
        early = [12e-12, 15e-12, 21e-12] + [17e-12] * 9
        self.assertAlmostEqual(supply_step.step_response(self.ref, ring_edges(self.phases(late)), N,
                                                         self.step_time)[0], 8e-12, delta=1e-15)
        excursion, offset, _ = supply_step.step_response(self.ref, ring_edges(self.phases(early)), N,
                                                         self.step_time)
        self.assertAlmostEqual(excursion, 8e-12, delta=1e-15)
        self.assertAlmostEqual(offset, -3e-12, delta=1e-15)

    def test_slip_is_not_held(self):
        after = [24e-12] * 12
        edges = ring_edges(self.phases(after), drop=(13, 5))
        self.assertFalse(supply_step.step_response(self.ref, edges, N, self.step_time)[2])

    def test_drift_at_the_end_is_not_held(self):
        after = [24e-12 + 3e-12 * k for k in range(12)]
        self.assertFalse(supply_step.step_response(self.ref, ring_edges(self.phases(after)), N,
                                                   self.step_time)[2])

    def test_unlocked_before_the_step(self):
        phases = [20e-12 + 5e-12 * k for k in range(11)] + [24e-12] * 12
        with self.assertRaises(measure.MeasurementError):
            supply_step.step_response(self.ref, ring_edges(phases), N, self.step_time)

    def test_bad_input(self):
        edges = ring_edges(self.phases([24e-12] * 12))
        with self.assertRaises(measure.MeasurementError):
            supply_step.step_response(self.ref, edges, N, 40 * T_REF)
        with self.assertRaises(measure.MeasurementError):
            supply_step.step_response(self.ref, edges[::-1], N, self.step_time)
        with self.assertRaises(measure.MeasurementError):
            supply_step.step_response(self.ref[:5], edges, N, 2.5 * T_REF)
        with self.assertRaises(measure.MeasurementError):
            supply_step.step_response(self.ref, [], N, self.step_time)
        with self.assertRaises(measure.MeasurementError):
            supply_step.step_response(self.ref, edges, 0, self.step_time)


class CodeFor(unittest.TestCase):
    def test_either_slope(self):
        self.assertEqual(supply_step.code_for({0: 6.5e9, 1023: 6.3e9}, 6.45e9), 256)
        self.assertEqual(supply_step.code_for({1023: 6.5e9, 0: 6.3e9}, 6.45e9), 767)

    def test_nearest_bracket(self):
        points = {0: 6.6e9, 400: 6.5e9, 1023: 6.1e9}
        self.assertEqual(supply_step.code_for(points, 6.55e9), 200)
        self.assertEqual(supply_step.code_for(points, 6.3e9), 400 + round(623 * 0.5))

    def test_out_of_band(self):
        with self.assertRaises(measure.MeasurementError):
            supply_step.code_for({0: 6.5e9, 1023: 6.3e9}, 6.6e9)
        with self.assertRaises(measure.MeasurementError):
            supply_step.code_for({0: 6.4e9}, 6.4e9)
        with self.assertRaises(measure.MeasurementError):
            supply_step.code_for({0: 6.4e9, 1023: 6.4e9}, 6.4e9)


class Read(unittest.TestCase):
    def write(self, folder, text):
        with open(os.path.join(folder, "run.txt"), "w") as handle:
            handle.write(text)
        setup = Setup()
        setup.folder = folder
        return setup

    def test_repeated_times_dropped(self):
        rows = ["1.000e-09 0.1 1.000e-09 0.2 1.000e-09 0.3",
                "2.000e-09 0.4 2.000e-09 0.5 2.000e-09 0.6",
                "2.000e-09 0.7 2.000e-09 0.8 2.000e-09 0.9",
                "3.000e-09 1.0 3.000e-09 1.1 3.000e-09 1.2"]
        with tempfile.TemporaryDirectory() as folder:
            time, wave = supply_step.read(self.write(folder, "\n".join(rows) + "\n"), "run")
        self.assertEqual(list(time), [1e-9, 2e-9, 3e-9])
        self.assertEqual(list(wave["d3"]), [0.2, 0.5, 1.1])

    def test_garbled_or_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasurementError):
                supply_step.read(self.write(folder, "1e-9 0.1 1e-9 x 1e-9 0.3\n"), "run")
            with self.assertRaises(measure.MeasurementError):
                supply_step.read(self.write(folder, "2e-9 0.1 2e-9 0.2 2e-9 0.3\n1e-9 0.1 1e-9 0.2 1e-9 0.3\n"), "run")
            with self.assertRaises(measure.MeasurementError):
                supply_step.read(self.write(folder, ""), "missing")


class Deck(unittest.TestCase):
    def setUp(self):
        with open(supply_step.DECK) as handle:
            self.text = handle.read()

    def test_stepped_and_static_supply(self):
        stepped = supply_step.netlist_part(self.text, Setup, 12, 400, 1, -0.01, 26e-9)
        self.assertIn(".param band=12 code=400 inject=1 dv=-0.01 tstep=2.600000e-08", stepped)
        self.assertIn("Vdd VDD 0 PWL(", stepped)
        self.assertIn(".include /run/cells.spice", stepped)
        self.assertNotIn("../circuits", stepped)
        self.assertNotIn(".control", stepped)
        static = supply_step.netlist_part(self.text, Setup, 12, 400, 0, 0.01)
        self.assertIn("Vdd VDD 0 {vdd+dv}", static)
        self.assertNotIn("PWL({vdd}", static)

    def test_deck_without_stepped_supply(self):
        text = self.text.replace("Vdd VDD 0 PWL(", "Vdd VDD 0 DC(")
        with self.assertRaises(spice.SimulationError):
            supply_step.netlist_part(text, Setup, 12, 400, 1, 0.01, 26e-9)


if __name__ == "__main__":
    unittest.main()
