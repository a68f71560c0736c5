"""Tests of the run-time table, on run folders with known times."""

import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import run_times  # noqa: E402


def deck_run(folder, start, end):
    folder.mkdir(parents=True)
    for name, when in (("run.log.cmd", start), ("run.log", end)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (when, when))


def command_run(folder, text, start=1000.0, end=1600.0):
    folder.mkdir(parents=True)
    for name, when in (("command.log.cmd", start), ("command.log", end)):
        (folder / name).write_text(text if name == "command.log" else "cd x && python3 y\n")
        os.utime(folder / name, (when, when))


class RunTimes(unittest.TestCase):
    def test_deck_and_command_benches(self):
        with tempfile.TemporaryDirectory() as top:
            spec = Path(top) / "spec"
            deck_run(spec / "offset" / "tt", 1000.0, 1090.0)
            deck_run(spec / "offset" / "tt_sample_1", 2000.0, 2210.0)
            command_run(spec / "model" / "tt", "gain64_diff_pct = 0.001\ncpu_min = 6.5\n")
            command_run(spec / "model" / "fast_hot", "cpu_min = 2.5\n")
            command_run(spec / "sequencer" / "tt", "failures = 0\n", 1000.0, 1003.0)
            found = run_times.bench_minutes(spec)
        self.assertEqual(list(found), ["model", "offset", "sequencer"])
        runs, total, longest, kind = found["offset"]
        self.assertEqual((runs, kind), (2, "wall"))
        self.assertAlmostEqual(total, 5.0, delta=1e-9)
        self.assertAlmostEqual(longest, 3.5, delta=1e-9)
        self.assertEqual(found["model"], (2, 9.0, 6.5, "cpu"))
        self.assertAlmostEqual(found["sequencer"][1], 0.05, delta=1e-9)
        lines = run_times.table(found)
        self.assertIn("| model | 2 | 9.0 | 6.5 | CPU, as the bench prints it |", lines)

    def test_longest_in_both_orders(self):
        for first, second in ((300.0, 60.0), (60.0, 300.0)):
            with tempfile.TemporaryDirectory() as top:
                spec = Path(top) / "spec"
                deck_run(spec / "noise" / "a", 0.0, first)
                deck_run(spec / "noise" / "b", 0.0, second)
                self.assertAlmostEqual(run_times.bench_minutes(spec)["noise"][2], 5.0, delta=1e-9)

    def test_broken_runs_fail(self):
        cases = {
            "no log": lambda spec: (spec / "offset" / "tt").mkdir(parents=True),
            "garbled cpu": lambda spec: command_run(spec / "model" / "tt", "cpu_min = fast\n"),
            "cpu twice": lambda spec: command_run(spec / "model" / "tt", "cpu_min = 1\ncpu_min = 2\n"),
            "log before start": lambda spec: deck_run(spec / "offset" / "tt", 2000.0, 1000.0),
            "mixed kinds": lambda spec: (command_run(spec / "trim" / "a", "cpu_min = 1\n"),
                                         command_run(spec / "trim" / "b", "codes = 1\n")),
            "empty bench": lambda spec: (spec / "lockup").mkdir(parents=True),
        }
        for name, make in cases.items():
            with self.subTest(name), tempfile.TemporaryDirectory() as top:
                spec = Path(top) / "spec"
                make(spec)
                with self.assertRaises(run_times.RunTimesError):
                    run_times.bench_minutes(spec)
        with tempfile.TemporaryDirectory() as top, self.assertRaises(run_times.RunTimesError):
            run_times.bench_minutes(Path(top) / "spec")


if __name__ == "__main__":
    unittest.main()
