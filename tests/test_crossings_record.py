"""Tests of the crossings record, on logs with known contents."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import crossings_record  # noqa: E402

LOGS = os.path.join(os.path.dirname(__file__), "cases", "crossings")


class CrossingsRecord(unittest.TestCase):
    def test_rows_and_failed_runs(self):
        rows, failures = crossings_record.read_log(os.path.join(LOGS, "ss_hot.log"), "ss_hot")
        self.assertEqual(rows["offset"][:3], ("met on the schematic", "1.5", "uV"))
        self.assertEqual(rows["headroom"][0], "missed on the schematic")
        self.assertIsNone(rows["noise"][1])
        self.assertEqual(len(failures), 2)
        self.assertTrue(failures[0].startswith("noise: ngspice"))
        self.assertTrue(failures[1].startswith("closed_loop: ngspice: doAnalyses"))

    def test_table_marks_each_crossing(self):
        text = crossings_record.record(LOGS, ["ss_hot", "ff_cold"], "make crossings", "2026-01-01")
        headroom = text.split("   * - headroom\n")[1].split("   * -")[0]
        self.assertEqual(headroom.split("\n")[:3], ["     - at least 100 mV", "     - 80.2 (MISSED)", "     - 149 (met)"])
        self.assertIn("- headroom at ss_hot, missed on the schematic: 80.2 mV against at least 100", text)
        self.assertIn("- noise at ss_hot, not measured", text)
        self.assertIn("     - not run", text.split("   * - noise\n")[1].split("   * -")[0])

    def test_order_of_crossings_is_kept(self):
        forward = crossings_record.record(LOGS, ["ss_hot", "ff_cold"], "make crossings", "2026-01-01")
        backward = crossings_record.record(LOGS, ["ff_cold", "ss_hot"], "make crossings", "2026-01-01")
        offset = "   * - offset\n     - at least -20, at most 20 uV\n"
        self.assertIn(offset + "     - 1.5 (met)\n     - 2.2 (met)", forward)
        self.assertIn(offset + "     - 2.2 (met)\n     - 1.5 (met)", backward)

    def test_garbled_or_missing_log_fails(self):
        with self.assertRaises(crossings_record.RecordError):
            crossings_record.read_log(os.path.join(LOGS, "garbled.log"), "garbled")
        with self.assertRaises(crossings_record.RecordError):
            crossings_record.read_log(os.path.join(LOGS, "absent.log"), "absent")

    def test_row_of_another_crossing_fails(self):
        with self.assertRaises(crossings_record.RecordError):
            crossings_record.read_log(os.path.join(LOGS, "ff_cold.log"), "ss_hot")

    def test_closed_loop_log_replaces_its_rows(self):
        folder = os.path.join(os.path.dirname(__file__), "cases", "crossings_separate")
        rows, failures = crossings_record.read_crossing(folder, "ss_hot")
        self.assertEqual(rows["function"][:3], ("met on the schematic", "64.01", "V/V"))
        self.assertEqual(rows["offset"][1], "1.5")
        self.assertEqual(failures, [])
        rows, failures = crossings_record.read_crossing(folder, "ff_cold")
        self.assertIsNone(rows["function"][1])


if __name__ == "__main__":
    unittest.main()
