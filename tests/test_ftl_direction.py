import unittest

from benches import loop_bench as bench

SETTLED = 500
STARTS = {"fast": 480, "slow": 520}


def trace(fast_pull, fast_lock, slow_pull, slow_lock):
    """Codes at each REF edge of the direction run: each side's pull-in moves, then its moves in lock."""
    codes = [STARTS["fast"]]
    for cycle in range(1, bench.SWITCH_AT + 1):
        codes.append(codes[-1] + (fast_pull if cycle <= bench.DIRECTION_PULL_IN else fast_lock))
    codes.append(codes[-1])
    codes.append(STARTS["slow"])
    for cycle in range(bench.SLOW_FROM + 1, bench.DIRECTION_CYCLES + 1):
        codes.append(codes[-1] + (slow_pull if cycle <= bench.SLOW_COUNT_FROM else slow_lock))
    assert len(codes) == bench.DIRECTION_CYCLES + 1
    return codes


class FtlDirection(unittest.TestCase):
    def test_both_toward(self):
        figures = bench.ftl_direction(trace(1, 1, -1, -1), STARTS, SETTLED)
        self.assertEqual(figures["ftl_direction"], 1)
        self.assertEqual(figures["ftl_move_fast_codes"], bench.DIRECTION_COUNT)
        self.assertEqual(figures["ftl_move_slow_codes"], bench.DIRECTION_COUNT)

    def test_pull_in_not_counted(self):
        # the slow side climbs while it pulls in and falls once locked
        figures = bench.ftl_direction(trace(1, 1, 1, -1), STARTS, SETTLED)
        self.assertEqual(figures["ftl_direction"], 1)
        pull_in = bench.SLOW_COUNT_FROM - bench.SLOW_FROM
        self.assertEqual(figures["ftl_move_slow_whole_codes"], bench.DIRECTION_COUNT - pull_in)

    def test_wrong_way_in_lock(self):
        for fast, slow in ((1, 1), (-1, -1), (-1, 1)):
            figures = bench.ftl_direction(trace(0, fast, 0, slow), STARTS, SETTLED)
            self.assertEqual(figures["ftl_direction"], 0, (fast, slow))

    def test_too_few_moves(self):
        codes = trace(0, 0, -1, -1)
        codes[bench.SWITCH_AT] += bench.DIRECTION_MOVE - 1
        self.assertEqual(bench.ftl_direction(codes, STARTS, SETTLED)["ftl_direction"], 0)

    def test_short_record_fails(self):
        with self.assertRaises(bench.measure.MeasurementError):
            bench.ftl_direction(trace(1, 1, -1, -1)[:-1], STARTS, SETTLED)

    def test_missed_code_load_fails(self):
        codes = trace(1, 1, -1, -1)
        codes[bench.SLOW_FROM] = codes[bench.SWITCH_AT]
        with self.assertRaises(bench.measure.MeasurementError):
            bench.ftl_direction(codes, STARTS, SETTLED)

    def test_starts_either_side(self):
        # 140 codes a percent: 0.3% is 42 codes, the fast start below the settled code
        self.assertEqual(bench.direction_starts(SETTLED, 140.0), {"fast": 458, "slow": 542})
        self.assertEqual(bench.direction_starts(10, 140.0)["fast"], 0)


if __name__ == "__main__":
    unittest.main()
