"""Shared decks: one simulation at a corner serves every bench that runs the same deck."""
import os
import tempfile
import unittest

from benches import spice


class SharedDecks(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()
        self.saved = spice.CACHE, spice.simulate
        spice.CACHE = os.path.join(self.root, "cache")
        self.header = os.path.join(self.root, "header.spice")
        with open(self.header, "w") as handle:
            handle.write(".temp 25\n")
        self.runs = []

        def simulate(setup, name, deck):
            self.runs.append((setup.folder, name))
            if "nooutput" not in deck:
                with open(os.path.join(setup.folder, name + ".txt"), "w") as handle:
                    handle.write(f"waves of {len(self.runs)}\n")
            if "broken" in deck:
                raise spice.SimulationError(f"{name}: ngspice exit 1")
            return f"log of run {len(self.runs)}\n"

        spice.simulate = simulate

    def tearDown(self):
        spice.CACHE, spice.simulate = self.saved

    def setup_in(self, folder):
        path = os.path.join(self.root, folder)
        os.makedirs(path, exist_ok=True)
        return spice.Setup("tt", 0.7, path, self.header, "cells.spice")

    def deck(self, name, extra=""):
        return f"title\n.include {self.header}\n{extra}\n.control\nwrdata {name}.txt v(a)\n.endc\n"

    def test_second_bench_reads_the_first_ones_output(self):
        first, second = self.setup_in("lock"), self.setup_in("model")
        log = spice.run_ngspice(first, "ptc", self.deck("ptc"), shared=True)
        again = spice.run_ngspice(second, "model_ptc", self.deck("model_ptc"), shared=True)
        self.assertEqual(self.runs, [(first.folder, "ptc")])
        self.assertEqual(again, log)
        with open(os.path.join(second.folder, "model_ptc.txt")) as handle:
            self.assertEqual(handle.read(), "waves of 1\n")
        with open(os.path.join(second.folder, "model_ptc.log")) as handle:
            self.assertEqual(handle.read(), log)

    def test_included_file_contents_are_part_of_the_key(self):
        setup = self.setup_in("one")
        key = spice.deck_key(self.deck("ptc"), "ptc")
        with open(self.header, "w") as handle:
            handle.write(".temp 125\n")
        self.assertNotEqual(spice.deck_key(self.deck("ptc"), "ptc"), key)
        spice.run_ngspice(setup, "ptc", self.deck("ptc"), shared=True)
        with open(self.header, "w") as handle:
            handle.write(".temp 25\n")
        spice.run_ngspice(setup, "ptc", self.deck("ptc"), shared=True)
        self.assertEqual(len(self.runs), 2)

    def test_comment_lines_of_an_include_are_not_part_of_the_key(self):
        key = spice.deck_key(self.deck("ptc"), "ptc")
        with open(self.header, "w") as handle:
            handle.write("* The cells of bench model\n.temp 25\n")
        self.assertEqual(spice.deck_key(self.deck("ptc"), "ptc"), key)
        with open(self.header, "w") as handle:
            handle.write("* The cells of bench model\n.temp 25\nR1 a 0 1k\n")
        self.assertNotEqual(spice.deck_key(self.deck("ptc"), "ptc"), key)

    def test_other_deck_text_simulates_again(self):
        setup = self.setup_in("one")
        spice.run_ngspice(setup, "ptc", self.deck("ptc"), shared=True)
        spice.run_ngspice(setup, "ptc", self.deck("ptc", "R1 a 0 1k"), shared=True)
        self.assertEqual(len(self.runs), 2)

    def test_unshared_deck_always_simulates(self):
        setup = self.setup_in("one")
        spice.run_ngspice(setup, "ptc", self.deck("ptc"))
        spice.run_ngspice(setup, "ptc", self.deck("ptc"))
        self.assertEqual(len(self.runs), 2)

    def test_failed_run_is_not_kept(self):
        setup = self.setup_in("one")
        for _ in range(2):
            with self.assertRaises(spice.SimulationError):
                spice.run_ngspice(setup, "ptc", self.deck("ptc", "* broken"), shared=True)
        self.assertEqual(len(self.runs), 2)

    def test_shared_deck_without_its_output_fails(self):
        setup = self.setup_in("one")
        with self.assertRaises(spice.SimulationError):
            spice.run_ngspice(setup, "ptc", self.deck("ptc", "* nooutput"), shared=True)
        with self.assertRaises(spice.SimulationError):
            spice.run_ngspice(setup, "ptc", self.deck("ptc", "* nooutput"), shared=True)

    def test_missing_include_fails(self):
        with self.assertRaises(OSError):
            spice.deck_key(".include /nonexistent/header.spice\n", "ptc")


if __name__ == "__main__":
    unittest.main()


class LockBenchRuns(unittest.TestCase):
    """Only the tuning and sweep decks, which write NAME.txt alone, are shared."""

    def test_plain_run_is_not_shared_and_sweeps_are(self):
        from benches import lock_bench

        seen = []
        saved = spice.run_ngspice

        def fake(setup, name, deck, shared=False):
            seen.append((name, shared))
            return ""

        spice.run_ngspice = fake
        try:
            lock_bench.run(None, "startup_b16_c512_n16", ".tran 1p 1n 0 2p\n")
            lock_bench.run(None, "model_ptc", ".tran 1p 1n 0 3p\n", shared=True)
        finally:
            spice.run_ngspice = saved
        self.assertEqual(seen, [("startup_b16_c512_n16", False), ("model_ptc", True)])
