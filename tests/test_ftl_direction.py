import os
import sys
import unittest
from concurrent.futures import Future

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import naplock_bench as bench  # noqa: E402

SETTLED = 500


def run(codes):
    future = Future()
    future.set_result((list(codes), 1.0))
    return future


def pull_in(start, first, later):
    """Codes at each REF edge: LOCK_CYCLES moves of `first`, then moves of `later`."""
    codes = [start]
    for cycle in range(bench.DIRECTION_CYCLES):
        codes.append(codes[-1] + (first if cycle < bench.LOCK_CYCLES else later))
    return codes


class FtlDirection(unittest.TestCase):
    def test_both_toward(self):
        runs = {"fast": (480, run(pull_in(480, 1, 1))), "slow": (520, run(pull_in(520, -1, -1)))}
        figures = bench.ftl_direction(runs, SETTLED)
        self.assertEqual(figures["ftl_direction"], 1)
        self.assertEqual(figures["ftl_move_fast_codes"], bench.DIRECTION_CYCLES - bench.LOCK_CYCLES)
        self.assertEqual(figures["ftl_move_slow_codes"], bench.DIRECTION_CYCLES - bench.LOCK_CYCLES)

    def test_pull_in_not_counted(self):
        # the slow run climbs while it pulls in and falls once locked
        runs = {"fast": (480, run(pull_in(480, 1, 1))), "slow": (520, run(pull_in(520, 1, -1)))}
        figures = bench.ftl_direction(runs, SETTLED)
        self.assertEqual(figures["ftl_direction"], 1)
        self.assertEqual(figures["ftl_move_slow_whole_codes"],
                         (bench.DIRECTION_CYCLES - bench.LOCK_CYCLES) - bench.LOCK_CYCLES)

    def test_wrong_way_in_lock(self):
        for fast, slow in ((1, 1), (-1, -1)):
            runs = {"fast": (480, run(pull_in(480, 0, fast))), "slow": (520, run(pull_in(520, 0, slow)))}
            self.assertEqual(bench.ftl_direction(runs, SETTLED)["ftl_direction"], 0)

    def test_too_few_moves(self):
        runs = {"fast": (480, run([480] * (bench.DIRECTION_CYCLES - 1) + [482, 482])),
                "slow": (520, run(pull_in(520, -1, -1)))}
        self.assertEqual(bench.ftl_direction(runs, SETTLED)["ftl_direction"], 0)

    def test_short_record_fails(self):
        runs = {"fast": (480, run([480, 481])), "slow": (520, run(pull_in(520, -1, -1)))}
        with self.assertRaises(bench.measure.MeasurementError):
            bench.ftl_direction(runs, SETTLED)


if __name__ == "__main__":
    unittest.main()
