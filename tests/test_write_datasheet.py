import os
import sys
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import write_datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"
OFFSET = {"name": "offset", "figure": "offset.vos_uv", "min": -20, "max": 20, "unit": "uV", "about": "offset"}
NOISE = {"name": "noise", "figure": "noise.en_nv", "max": 30, "unit": "nV/rtHz", "about": "noise"}


class Datasheet(unittest.TestCase):
    def test_values(self):
        values = write_datasheet.read_values(CASES / "values.csv")
        self.assertEqual(values["offset"][1], ("slow_cold", -12.0, "uV"))
        self.assertEqual(len(values["offset"]), 3)

    def test_garbled_or_missing_values_fail(self):
        for name in ("values_garbled.csv", "values_foreign.csv", "no_such_file.csv"):
            with self.assertRaises(write_datasheet.DatasheetError):
                write_datasheet.read_values(CASES / name)

    def test_worst_is_the_least_margin_in_both_orders(self):
        entries = [("tt", 1.5), ("slow_cold", -12.0), ("fast_hot", 9.0)]
        self.assertEqual(write_datasheet.worst(entries, OFFSET), ("slow_cold", -12.0))
        self.assertEqual(write_datasheet.worst(list(reversed(entries)), OFFSET), ("slow_cold", -12.0))
        self.assertEqual(write_datasheet.worst([("a", 19.0), ("b", 25.0)], NOISE), ("b", 25.0))
        self.assertEqual(write_datasheet.worst([("b", 25.0), ("a", 19.0)], NOISE), ("b", 25.0))
        with self.assertRaises(write_datasheet.DatasheetError):
            write_datasheet.worst([], OFFSET)

    def test_limits(self):
        self.assertTrue(write_datasheet.met(-19.9, OFFSET))
        self.assertFalse(write_datasheet.met(-20.1, OFFSET))
        self.assertFalse(write_datasheet.met(31, NOISE))
        self.assertEqual(write_datasheet.limit_text(OFFSET), "-20 to 20 uV")
        self.assertEqual(write_datasheet.limit_text(NOISE), "at most 30 nV/rtHz")

    def test_unmet_and_unmeasured_rows_are_listed(self):
        values = write_datasheet.read_values(CASES / "values.csv")
        pending = write_datasheet.read_pending(CASES / "pending")
        model = {"name": "model_gain_g64", "figure": "model.gain64_diff_pct", "min": -0.1, "max": 0.1, "about": "model"}
        tight = dict(NOISE, max=10, name="noise")
        _, listed = write_datasheet.characteristics(values, {"noise": tight, "model_gain_g64": model}, pending)
        self.assertEqual(len(listed), 2)
        self.assertIn("19.9", listed[0])
        self.assertIn("the model is not built yet", listed[1])
        _, listed = write_datasheet.characteristics(values, {"offset": OFFSET}, pending)
        self.assertEqual(listed, [])

    def test_first_error_of_a_failed_run(self):
        text = write_datasheet.first_error(CASES / "failed_run.log")
        self.assertEqual(text, "ngspice: Error: Transient op failed, timestep too small. The matrix was singular at n.x1.nr1#i1.")
        self.assertIn("can't be read", write_datasheet.first_error(CASES / "no_such.log"))

    def test_view(self):
        self.assertEqual(write_datasheet.view(OFFSET), "transistors, input stage extracted")
        self.assertEqual(write_datasheet.view({"name": "lf_noise", "figure": "model.lf_noise_uvpp"}), "model")
        self.assertEqual(write_datasheet.view({"name": "x", "figure": "sequencer.failures"}), "RTL in Icarus")


if __name__ == "__main__":
    unittest.main()
