import math
import unittest

import numpy as np

from benches import model_bench
from model import ilcm

CYCLES = np.arange(2000)


def run(step_codes, tau, lock=True, band=True):
    response = 1 - np.exp(-CYCLES * ilcm.T_REF / tau)
    return {"step_codes": step_codes, "response": response.tolist(), "lock_held": lock, "band_held": band}


class WorstBandwidth(unittest.TestCase):
    def test_fastest_step_size_in_either_order(self):
        fast, slow = run(1.0, 0.4e-6), run(3.0, 1e-6)
        for runs in ([fast, slow], [slow, fast]):
            value, step, each = model_bench.bandwidth_worst(runs)
            self.assertEqual(step, 1.0)
            self.assertAlmostEqual(value * 2 * math.pi * 0.4e-6, 1, delta=0.05)
            self.assertAlmostEqual(each[3.0] * 2 * math.pi * 1e-6, 1, delta=0.05)

    def test_response_taken_against_its_own_end(self):
        # a one-code step whose integer code settles half a code short reads the same time constant
        full, _, _ = model_bench.bandwidth_worst([run(1.0, 1e-6)])
        half = run(1.0, 1e-6)
        half["response"] = (0.45 * np.asarray(half["response"])).tolist()
        short, _, _ = model_bench.bandwidth_worst([half])
        self.assertAlmostEqual(short / full, 1, delta=0.01)
        for scale in (0.1, 2.5):
            half["response"] = (scale * np.asarray(run(1.0, 1e-6)["response"])).tolist()
            with self.assertRaises(ilcm.ModelError):
                model_bench.bandwidth_worst([half])

    def test_lost_lock_or_band_fails(self):
        with self.assertRaises(ilcm.ModelError):
            model_bench.bandwidth_worst([run(1.0, 1e-6), run(3.0, 3e-6, lock=False)])
        with self.assertRaises(ilcm.ModelError):
            model_bench.bandwidth_worst([run(1.0, 1e-6, band=False)])

    def test_garbled_response_fails(self):
        bad = run(1.0, 1e-6)
        bad["response"][50] = float("nan")
        with self.assertRaises(ilcm.ModelError):
            model_bench.bandwidth_worst([bad])
        with self.assertRaises(KeyError):
            model_bench.bandwidth_worst([{"step_codes": 1.0}])


if __name__ == "__main__":
    unittest.main()
