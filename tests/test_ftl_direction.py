import unittest

from benches import loop_bench as bench

SETTLED = 500
STARTS = {"fast": 480, "slow": 520}


def trace(fast_pull, fast_lock, slow_pull, slow_lock):
    """Codes at each REF edge of the direction run: each side's pull-in moves, then its moves in lock."""
    codes = [STARTS["fast"]]
    for cycle in range(1, bench.SWITCH_AT + 1):
        codes.append(codes[-1] + (fast_pull if cycle <= bench.DIRECTION_PULL_IN else fast_lock))
    codes += [codes[-1]] * (bench.SLOW_FROM - bench.SWITCH_AT - 1)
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

    def test_starts_need_the_dac_gain(self):
        for gain in (None, 0.0, -140.0, float("nan")):
            with self.assertRaises(ValueError, msg=gain):
                bench.direction_starts(SETTLED, gain)


class DirectionEdges(unittest.TestCase):
    def test_ref_a_quarter_period_late(self):
        # at N = 16 the ring's period is 156.25 ps, so REF starts 39.0625 ps after FIRST_EDGE
        edges = bench.direction_edges(16)
        self.assertAlmostEqual((edges[0] - bench.FIRST_EDGE) * 1e12, 39.0625, places=6)
        self.assertEqual(len(edges), bench.DIRECTION_CYCLES + 1)
        self.assertAlmostEqual((edges[-1] - edges[0]) / bench.T_REF, bench.DIRECTION_CYCLES, places=9)

    def test_delay_follows_n(self):
        self.assertAlmostEqual((bench.direction_edges(14)[0] - bench.FIRST_EDGE) * 1e12, 2500 / 14 / 4, places=6)

    def test_bad_n_fails(self):
        for n in (0, -16, float("nan")):
            with self.assertRaises(ValueError, msg=n):
                bench.direction_edges(n)

    def test_slow_load_lands_at_its_edge(self):
        plan, starts = bench.direction_plan(16, 15, 500, 8, 131.0)
        self.assertEqual(plan.edges, bench.direction_edges(16))
        override = [cycle for cycle, address, value in plan.writes
                    if address == bench.CTRL and value & bench.CTRL_CODE_OVERRIDE]
        # an override written in cycle c loads the code seen at REF edge c + 2
        self.assertEqual(override, [bench.SLOW_FROM - 2])
        self.assertIn((bench.SLOW_FROM - 3, bench.CODE, starts["slow"]), plan.writes)

    def test_stops_just_after_the_last_edge(self):
        plan, _ = bench.direction_plan(16, 15, 500, 8, 131.0)
        self.assertAlmostEqual((plan.stop - plan.edges[-1]) * 1e12, 250.0, places=3)
        step = bench.step_plan(16, 15, 500, 8)
        self.assertAlmostEqual((step.stop - step.edges[-1]) * 1e12, 1500.0, places=3)


if __name__ == "__main__":
    unittest.main()
