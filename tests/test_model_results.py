"""The logic bench's reading of cocotb's results file."""
import os
import tempfile
import unittest
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

from tests.logic import run_logic

RESULTS = """<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="reset_unknowns" classname="logic_cases" file="logic_cases.py" lineno="1" time="0.1"/>
    <testcase name="band_hop_15_16" classname="logic_cases" file="logic_cases.py" lineno="2" time="9.0">
      <failure message="band_hop_15_16: 1 of 4 checks missed"/>
    </testcase>
    <testcase name="relock_n14" classname="logic_cases" file="logic_cases.py" lineno="3" time="2.0">
      <error message="crashed"/>
    </testcase>
    <testcase name="illegal_n" classname="logic_cases" file="logic_cases.py" lineno="4" time="0.5"/>
  </testsuite>
</testsuites>
"""


class FailedTests(unittest.TestCase):
    def write(self, folder, text):
        path = os.path.join(folder, "results.xml")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_failures_and_errors_count(self):
        with tempfile.TemporaryDirectory() as folder:
            failed, total = run_logic.failed_tests(self.write(folder, RESULTS))
        self.assertEqual(total, 4)
        self.assertEqual(failed, ["band_hop_15_16", "relock_n14"])

    def test_missing_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                run_logic.failed_tests(os.path.join(folder, "none.xml"))
            with self.assertRaises(ElementTree.ParseError):
                run_logic.failed_tests(self.write(folder, RESULTS[:200]))


if __name__ == "__main__":
    unittest.main()
