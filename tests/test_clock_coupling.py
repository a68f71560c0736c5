"""Tests of the clock coupling table, on small extracted netlists with known capacitors."""

import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import clock_coupling  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "clock_coupling")


def rows_of(name):
    with open(os.path.join(CASES, name)) as handle:
        return clock_coupling.table(clock_coupling.couplings(handle.readlines(), "input_stage"))


def row(rows, clock, first):
    return next(item for item in rows if item[0] == clock and item[1] == first)


class ClockCoupling(unittest.TestCase):
    def test_known_couplings(self):
        rows = rows_of("stage.spice")
        self.assertEqual(len(rows), 16)
        clock, first, second, to_first, to_second, difference = row(rows, "ca", "inp")
        self.assertEqual(second, "inn")
        self.assertAlmostEqual(to_first, 0.7, places=9)
        self.assertAlmostEqual(to_second, 0.3, places=9)
        self.assertAlmostEqual(difference, 80.0, places=6)
        self.assertAlmostEqual(row(rows, "cb", "ga")[5], -40.0, places=6)
        self.assertEqual(row(rows, "ca_b", "inp")[5], 0.0)
        self.assertEqual(row(rows, "cb_b", "inp")[3:], (0.0, 0.0, 0.0))

    def test_values_with_suffixes(self):
        self.assertAlmostEqual(clock_coupling.farads("0.5f"), 0.5e-15)
        self.assertAlmostEqual(clock_coupling.farads("2fF"), 2e-15)
        self.assertAlmostEqual(clock_coupling.farads("3e-16"), 3e-16)
        self.assertAlmostEqual(clock_coupling.farads("1.5p"), 1.5e-12)
        self.assertAlmostEqual(clock_coupling.farads("7meg"), 7e6)

    def test_worst_in_both_orders(self):
        small = ("ca", "inp", "inn", 0.30, 0.25, 18.2)
        large = ("cb", "ga", "gb", 0.30, 0.45, -40.0)
        self.assertEqual(clock_coupling.worst([small, large]), large)
        self.assertEqual(clock_coupling.worst([large, small]), large)

    def test_other_subcircuit_is_left_out(self):
        self.assertLess(row(rows_of("stage.spice"), "ca", "inp")[3], 1.0)

    def test_bad_netlists_fail(self):
        for name in ("garbled_value.spice", "no_cb_b.spice", "short_line.spice"):
            with self.subTest(name=name), self.assertRaises(clock_coupling.CouplingError):
                rows_of(name)
        with self.assertRaises(clock_coupling.CouplingError):
            with open(os.path.join(CASES, "stage.spice")) as handle:
                clock_coupling.couplings(handle.readlines(), "nokit_stage")

    def test_command_line(self):
        output = io.StringIO()
        with redirect_stdout(output):
            self.assertEqual(clock_coupling.main([os.path.join(CASES, "stage.spice")]), 0)
        self.assertIn("| ca | inp / inn | 0.700 | 0.300 | +80.0 |", output.getvalue())
        self.assertIn("worst: ca to inp / inn, +0.400 fF", output.getvalue())
        with redirect_stderr(io.StringIO()):
            self.assertEqual(clock_coupling.main([os.path.join(CASES, "missing.spice")]), 1)
            self.assertEqual(clock_coupling.main([os.path.join(CASES, "no_cb_b.spice")]), 1)


if __name__ == "__main__":
    unittest.main()
