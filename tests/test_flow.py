import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import run_flow  # noqa: E402

CASES = os.path.join(HERE, "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


# SLACK REPORT

class WorstSlacks(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(run_flow.worst_slacks(case("slack_slow.log")), (243.1105, 0.4))

    def test_hold_first_and_negative(self):
        self.assertEqual(run_flow.worst_slacks(case("slack_negative.log")), (12.5, -0.042))

    def test_failures(self):
        for name in ("slack_unconstrained.log", "slack_no_path.log", "slack_garbled.log",
                     "slack_no_hold.log", "slack_repeated.log", "slack_missing.log"):
            with self.subTest(name=name), self.assertRaises(run_flow.FlowError):
                run_flow.worst_slacks(case(name))

    def test_empty_report(self):
        with tempfile.NamedTemporaryFile("w", suffix=".log") as empty:
            with self.assertRaises(run_flow.FlowError):
                run_flow.worst_slacks(empty.name)


# ROUTE VIOLATIONS

class RouteViolations(unittest.TestCase):
    def test_known_answers(self):
        self.assertEqual(run_flow.route_violations(case("route_clean.json")), 0)
        self.assertEqual(run_flow.route_violations(case("route_shorts.json")), 3)

    def test_failures(self):
        for name in ("route_no_count.json", "route_garbled.json", "route_fractional.json", "route_missing.json"):
            with self.subTest(name=name), self.assertRaises(run_flow.FlowError):
                run_flow.route_violations(case(name))


if __name__ == "__main__":
    unittest.main()
