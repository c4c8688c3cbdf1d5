"""Tests of the deck-time report."""

import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import deck_times  # noqa: E402


def make_run(root, bench, name, start, seconds, kind="run"):
    folder = Path(root) / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / f"{kind}.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / f"{kind}.log").write_text("done\n")
    os.utime(folder / f"{kind}.log.cmd", (start, start))
    os.utime(folder / f"{kind}.log", (start + seconds, start + seconds))


class DeckTimes(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()

    def test_known_minutes(self):
        print("deck times: a 3-minute run reads 3.0")
        make_run(self.root, "staircase", "tt", 1000, 180)
        table = deck_times.deck_times(Path(self.root) / "spec")
        self.assertAlmostEqual(table["staircase"]["tt"][0], 3.0)

    def test_command_bench(self):
        print("deck times: a command bench is timed from its own log")
        make_run(self.root, "logic", "tt", 1000, 6, kind="command")
        table = deck_times.deck_times(Path(self.root) / "spec")
        self.assertAlmostEqual(table["logic"]["tt"][0], 0.1)

    def test_worst_sample_either_order(self):
        print("deck times: the slowest sample wins in either order")
        make_run(self.root, "psrr", "tt_sample_1", 1000, 30)
        make_run(self.root, "psrr", "tt_sample_2", 1000, 90)
        make_run(self.root, "loop", "tt_sample_1", 1000, 90)
        make_run(self.root, "loop", "tt_sample_2", 1000, 30)
        table = deck_times.deck_times(Path(self.root) / "spec")
        self.assertEqual(table["psrr"]["tt"], (1.5, 2))
        self.assertEqual(table["loop"]["tt"], (1.5, 2))

    def test_corners_kept_apart(self):
        print("deck times: ss_hot and ss_cold are separate corners")
        make_run(self.root, "residue", "ss_hot", 1000, 60)
        make_run(self.root, "residue", "ss_cold", 1000, 120)
        table = deck_times.deck_times(Path(self.root) / "spec")
        self.assertAlmostEqual(table["residue"]["ss_hot"][0], 1.0)
        self.assertAlmostEqual(table["residue"]["ss_cold"][0], 2.0)

    def test_total_adds_every_run(self):
        print("deck times: the total adds samples and corners")
        make_run(self.root, "psrr", "tt_sample_1", 1000, 30)
        make_run(self.root, "psrr", "tt_sample_2", 1000, 90)
        make_run(self.root, "residue", "ss_hot", 1000, 120)
        self.assertAlmostEqual(deck_times.total_minutes(Path(self.root) / "spec"), 4.0)

    def test_missing_log_fails(self):
        print("deck times: a run with no log fails")
        make_run(self.root, "staircase", "tt", 1000, 60)
        (Path(self.root) / "spec" / "staircase" / "tt" / "run.log").unlink()
        with self.assertRaises(deck_times.TimingError):
            deck_times.deck_times(Path(self.root) / "spec")

    def test_log_older_than_deck_fails(self):
        print("deck times: a log older than its command line fails")
        make_run(self.root, "staircase", "tt", 1000, -5)
        with self.assertRaises(deck_times.TimingError):
            deck_times.deck_times(Path(self.root) / "spec")

    def test_empty_or_missing_folder_fails(self):
        print("deck times: no runs, or no folder, fails")
        (Path(self.root) / "spec").mkdir()
        with self.assertRaises(deck_times.TimingError):
            deck_times.deck_times(Path(self.root) / "spec")
        with self.assertRaises(deck_times.TimingError):
            deck_times.deck_times(Path(self.root) / "nothing")

    def test_main_reports_error(self):
        print("deck times: the command exits non-zero on a missing folder")
        self.assertEqual(deck_times.main([str(Path(self.root) / "nothing")]), 1)


if __name__ == "__main__":
    unittest.main()
