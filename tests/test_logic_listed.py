"""The logic bench's list of failing cases that stay in."""
import os
import tempfile
import unittest

from tests.logic import run_logic


class ListedMisses(unittest.TestCase):

    def read(self, text):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write(text)
        self.addCleanup(os.remove, handle.name)
        return run_logic.listed_misses(handle.name)

    def test_names_and_reasons(self):
        listed = self.read("# comment\n\ncase_a the reason\ncase_b another  reason\n")
        self.assertEqual(listed, {"case_a": "the reason", "case_b": "another  reason"})

    def test_a_case_without_reason_fails(self):
        with self.assertRaises(ValueError):
            self.read("case_a\n")

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            run_logic.listed_misses("/nonexistent/listed_misses.txt")

    def test_the_project_list_reads(self):
        for name, reason in run_logic.listed_misses().items():
            self.assertTrue(name and reason)


if __name__ == "__main__":
    unittest.main()
