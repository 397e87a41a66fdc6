"""The loop bench's presets from the model's calibrated run, and the dropped-pulse tones from it."""
import math
import unittest
from unittest import mock

import numpy as np

from benches import model_bench
from model import ilcm


MID = model_bench.SD_TOP // 2


def report(**changes):
    run = {"kind": "calibrated", "n": 16, "settled": True, "cycles": 4096, "coarse": 2, "band": 15, "code": 612,
           "code_span": [610, 614], "sd": MID, "sd_span": [MID, MID + 1], "lock_held": True, "state": 0,
           "delays": [20e-12] * 1024, "drops": [32] * 31, "c_ps": 0.2}
    run.update(changes)
    return run


def calibrated(run):
    with mock.patch.object(model_bench, "run_model", return_value=[run]):
        return model_bench.calibrated_state({}, 16, "unused")


class CalibratedState(unittest.TestCase):
    def test_settled_run_gives_band_code_and_sd(self):
        band, code, sd, _ = calibrated(report())
        self.assertEqual((band, code, sd), (15, 612, MID))

    def test_no_lock_fails(self):
        with self.assertRaises(ilcm.ModelError):
            calibrated(report(lock_held=False, note="no lock from the cold start"))

    def test_unsettled_or_wandering_sd_fails(self):
        for changes in ({"settled": False}, {"sd_span": [MID - 1, MID + 1]}, {"sd_span": [0, 1]},
                        {"sd_span": [model_bench.SD_TOP - 1, model_bench.SD_TOP]}):
            with self.subTest(changes=changes), self.assertRaises(ilcm.ModelError):
                calibrated(report(**changes))

    def test_nothing_reported_fails(self):
        with mock.patch.object(model_bench, "run_model", return_value=[]):
            with self.assertRaises(ilcm.ModelError):
                model_bench.calibrated_state({}, 16, "unused")


class DropTone(unittest.TestCase):
    def test_bump_each_drop_period(self):
        # one edge 1 ps late each 32 cycles: 2/32 ps on REF/32 at 6.4 GHz
        delays = list(np.tile(np.r_[1e-12, np.zeros(31)], 32))
        multiple, level = model_bench.drop_tone_dbc(report(delays=delays), 16)
        self.assertIn(multiple, range(1, 16))
        self.assertAlmostEqual(level, 20 * math.log10(math.pi * 6.4e9 * 2e-12 / 32), places=6)

    def test_drops_off_the_period_or_missing_fail(self):
        for changes in ({"drops": [32, 31]}, {"drops": []}, {"delays": None}):
            with self.subTest(changes=changes), self.assertRaises((ilcm.ModelError, ValueError)):
                model_bench.drop_tone_dbc(report(**changes), 16)

    def test_a_skipped_drop_keeps_the_frame(self):
        delays = list(np.tile(np.r_[1e-12, np.zeros(31)], 32))
        multiple, _ = model_bench.drop_tone_dbc(report(delays=delays, drops=[32, 64, 32]), 16)
        self.assertIn(multiple, range(1, 17))


if __name__ == "__main__":
    unittest.main()
