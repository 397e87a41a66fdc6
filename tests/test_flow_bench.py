"""The flow bench's reading of the router's DRC report and the two corners' timing reports."""
import json
import os
import tempfile
import unittest

from benches import flow_bench


def corner_text(**changes):
    figures = {key: 0 for key in flow_bench.CORNER_KEYS}
    figures.update({"max_slack_ns": 0.25, "min_slack_ns": 0.04, "recovery_checks": 187,
                    "recovery_slack_ns": 1.9, "removal_checks": 187, "removal_slack_ns": 0.08,
                    "reset_paths": 320, "crossing_paths": 14, "gray_paths": 10})
    figures.update(changes)
    return "\n".join(f"{key} {value}" for key, value in figures.items()) + "\n"


DRC_REPORT = """violation type: Short
	srcs: net12 net40
	bbox = ( 10.1, 4.2 ) - ( 10.2, 4.3 ) on Layer M2
violation type: EOL
	srcs: net7
	bbox = ( 3.0, 1.0 ) - ( 3.1, 1.1 ) on Layer M3
violation type: Short
	srcs: net9 VSS
	bbox = ( 5.0, 2.0 ) - ( 5.1, 2.1 ) on Layer M1
"""


class FlowBenchTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def corners(self, slow=None, fast=None):
        return {"slow": flow_bench.read_figures(self.write("slow.txt", corner_text(**(slow or {}))),
                                                flow_bench.CORNER_KEYS),
                "fast": flow_bench.read_figures(self.write("fast.txt", corner_text(**(fast or {}))),
                                                flow_bench.CORNER_KEYS)}

    def test_drc_count(self):
        report = self.write("drc.rpt", DRC_REPORT)
        metrics = self.write("route.json", json.dumps({"detailedroute__route__drc_errors": 3}))
        self.assertEqual(flow_bench.count_drc(report, metrics), 3)

    def test_clean_route(self):
        report = self.write("drc.rpt", "")
        metrics = self.write("route.json", json.dumps({"detailedroute__route__drc_errors": 0}))
        self.assertEqual(flow_bench.count_drc(report, metrics), 0)

    def test_drc_disagreement_fails(self):
        report = self.write("drc.rpt", DRC_REPORT)
        metrics = self.write("route.json", json.dumps({"detailedroute__route__drc_errors": 0}))
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.count_drc(report, metrics)

    def test_missing_drc_inputs_fail(self):
        metrics = self.write("route.json", json.dumps({"detailedroute__route__drc_errors": 0}))
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.count_drc(os.path.join(self.folder.name, "none.rpt"), metrics)
        report = self.write("drc.rpt", "")
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.count_drc(report, os.path.join(self.folder.name, "none.json"))
        garbled = self.write("garbled.json", "{\"detailedroute__route__drc")
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.count_drc(report, garbled)

    def test_final_layout_count(self):
        self.assertEqual(flow_bench.listed_violations(self.write("final.drc", DRC_REPORT)), 3)
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.listed_violations(os.path.join(self.folder.name, "none.drc"))

    def test_slack_is_the_worse_check(self):
        result = flow_bench.judge(self.corners(slow={"max_slack_ns": -0.12, "min_slack_ns": 0.03},
                                               fast={"max_slack_ns": 0.5, "min_slack_ns": -0.007}), 0, 0)
        self.assertAlmostEqual(result["slack_slow_ns"], -0.12)
        self.assertAlmostEqual(result["slack_fast_ns"], -0.007)
        result = flow_bench.judge(self.corners(slow={"max_slack_ns": 0.03, "min_slack_ns": -0.12},
                                               fast={"max_slack_ns": -0.007, "min_slack_ns": 0.5}), 0, 0)
        self.assertAlmostEqual(result["slack_slow_ns"], -0.12)
        self.assertAlmostEqual(result["slack_fast_ns"], -0.007)

    def test_violations_add_up(self):
        result = flow_bench.judge(self.corners(slow={"max_slew_violations": 2, "antenna_violations": 1},
                                               fast={"max_capacitance_violations": 1}), 3, 40)
        self.assertEqual(result["violations"], 7)
        self.assertEqual(result["drc_violations"], 3)
        self.assertEqual(result["recheck_drc_markers"], 40)

    def test_untimed_reset_fails(self):
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.judge(self.corners(fast={"removal_checks": 0}), 0, 0)
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.judge(self.corners(slow={"gray_paths": 0}), 0, 0)
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.judge(self.corners(slow={"setup_warnings": 1}), 0, 0)
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.judge(self.corners(fast={"min_slack_ns": 1e9}), 0, 0)

    def test_missing_or_garbled_report_fails(self):
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.read_figures(os.path.join(self.folder.name, "none.txt"), flow_bench.CORNER_KEYS)
        short = self.write("short.txt", "max_slack_ns 0.2\nmin_slack_ns 0.01\n")
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.read_figures(short, flow_bench.CORNER_KEYS)
        garbled = self.write("garbled.txt", corner_text().replace("max_slack_ns 0.25", "max_slack_ns INF"))
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.read_figures(garbled, flow_bench.CORNER_KEYS)
        split = self.write("split.txt", corner_text() + "worst slack -0.3\n")
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.read_figures(split, flow_bench.CORNER_KEYS)


if __name__ == "__main__":
    unittest.main()
