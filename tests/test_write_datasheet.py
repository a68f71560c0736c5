import math
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import write_datasheet  # noqa: E402
from write_datasheet import DatasheetError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"
OFFSET = {"name": "offset", "figure": "offset.vos_uv", "min": -20, "max": 20, "unit": "uV", "about": "offset"}
NOISE = {"name": "noise", "figure": "noise.en_nv", "max": 30, "unit": "nV/rtHz", "about": "noise"}
MIXED = "transistors, input_stage extracted, other blocks schematic"
CONFIG = write_datasheet.read_config(CASES / "config.toml")


def run(name="run"):
    return write_datasheet.Run(CASES / name, CONFIG, f"{name} of the case")


def parameter(row):
    return next(entry for entry in write_datasheet.PARAMETERS if row in entry.rows)


def line(ci, row, reverse=False):
    entries = [(name, entry, write_datasheet.parse_point(entry.where, CONFIG.corners))
               for name in parameter(row).rows for entry in ci.entries(name)]
    return write_datasheet.line_cells(ci, parameter(row), list(parameter(row).rows),
                                      entries[::-1] if reverse else entries, None)


class Values(unittest.TestCase):
    def test_values(self):
        values = write_datasheet.read_values(CASES / "values.csv")
        self.assertEqual(values["offset"][1], ("slow_cold", -12.0, "uV", "schematic"))
        self.assertEqual(len(values["offset"]), 3)

    def test_garbled_or_missing_values_fail(self):
        for name in ("values_garbled.csv", "values_foreign.csv", "values_no_netlist.csv", "values_short.csv",
                     "no_such_file.csv"):
            with self.assertRaises(DatasheetError, msg=name):
                write_datasheet.read_values(CASES / name)

    def test_points(self):
        parse = write_datasheet.parse_point
        self.assertEqual(parse("tt sample 17", CONFIG.corners), ("tt", (), 17))
        self.assertEqual(parse("slow_cold ramp=10u", CONFIG.corners), ("slow_cold", ("ramp=10u",), None))
        self.assertEqual(write_datasheet.point_folder("tt sample 17"), "tt_sample_17")
        self.assertEqual(write_datasheet.point_folder("tt offset_range=0.0"), "tt_offset_range_0.0")
        for where in ("typical", "tt sample", "tt sample x", "tt sample 3 ramp=1m", "tt ramp", ""):
            with self.assertRaises(DatasheetError, msg=where):
                parse(where, CONFIG.corners)

    def test_number(self):
        number = write_datasheet.number
        self.assertEqual(number(1025, 4), "1025")
        self.assertEqual(number(0.00729, 3), "0.00729")
        self.assertEqual(number(64.0046, 6), "64.0046")
        self.assertEqual(number(-0.000485375), "-0.0004854")
        self.assertEqual(number(2.5e-20), "2.5e-20")
        self.assertEqual(number(0.0), "0")


class Views(unittest.TestCase):
    def test_views_of_the_run(self):
        ci = run()
        self.assertEqual(ci.view("offset"), MIXED)
        self.assertEqual(ci.view("offset_mc"), MIXED)
        self.assertEqual(ci.view("function"), MIXED)
        self.assertEqual(ci.view("model_gain_g64"), f"model against transistors (input_stage extracted, other blocks schematic)")
        self.assertEqual(ci.view("lf_noise"), "model alone")
        self.assertEqual(ci.view("sequencer_bench"), "RTL in Icarus")
        self.assertEqual(ci.view("setup_slack_slow"), "routed sequencer")
        self.assertEqual(ci.bench_view("loop_gain"), MIXED)

    def test_model_benches(self):
        for figure in ("model.gain64_diff_pct", "model_ripple.ripple_diff_pct"):
            spec = {"name": "row", "figure": figure}
            self.assertEqual(write_datasheet.describe(CONFIG, spec, "schematic", CONFIG.cells),
                             "model against transistors (input_stage extracted, other blocks schematic)")
        spec = {"name": "row", "figure": "offset.vos_uv"}
        self.assertEqual(write_datasheet.describe(CONFIG, spec, "schematic", CONFIG.cells), MIXED)

    def test_schematic_only_row(self):
        ci = run()
        self.assertEqual(ci.view("bias_startup"), "transistors, bias schematic alone")
        body, _, _ = write_datasheet.characteristics(ci, {})
        bias = [row for row in body if row.startswith("| Bias start-up time")]
        self.assertEqual(len(bias), 2)
        self.assertTrue(all(row.endswith("| transistors, bias schematic alone |") for row in bias))
        self.assertIn("after a 10 us supply ramp, over 5 corners | 0 | 0.07 | 0.15 | us | at most 20 |", bias[0])
        self.assertIn("after a 1 ms supply ramp", bias[1])

    def test_circuit(self):
        circuit = write_datasheet.circuit
        self.assertEqual(circuit(CONFIG, "schematic", ["input_stage", "bias", "sg13g2_buf_1"]),
                         "input_stage extracted, other blocks schematic")
        self.assertEqual(circuit(CONFIG, "schematic", ["bias", "second_stage"]), "schematic of bias and second_stage")
        self.assertEqual(circuit(CONFIG, "schematic", ["input_stage"]), "input_stage schematic alone")
        self.assertEqual(circuit(CONFIG, "configured", ["input_stage"]), "input_stage extracted")
        with self.assertRaises(DatasheetError):
            circuit(CONFIG, "configured", ["input_stage", "bias"])

    def test_missing_or_garbled_views_fail(self):
        views = run("views")
        for row, reason in (("offset", "several netlists"), ("noise", "can't read"), ("phase_margin", "'extracted'"),
                            ("model_gain_g64", "labelled configured holds the schematic"), ("function", "no values")):
            with self.assertRaisesRegex(DatasheetError, reason, msg=row):
                views.view(row)
        with self.assertRaises(DatasheetError):
            views.bench_view("offset")


class Characteristics(unittest.TestCase):
    def test_min_typ_max_in_both_orders(self):
        ci = run()
        for reverse in (False, True):
            cells = line(ci, "offset", reverse)
            self.assertEqual(cells[1:4], ["-0.42", "1.525", "3.216"])
            self.assertEqual(cells[0], "untrimmed, inputs balanced, over 5 corners and 3 mismatch samples at tt")
            cells = line(ci, "function", reverse)
            self.assertEqual(cells[1:4], ["63.9962", "64.0046", "64.0113"])
            self.assertEqual(cells[5], "63.36 to 64.64 at tt, 62.72 to 65.28")

    def test_ripple_spans_the_corners_and_the_samples(self):
        ci = run()
        for reverse in (False, True):
            cells = line(ci, "ripple", reverse)
            self.assertEqual(cells[1:4], ["1.3", "1.49", "309.8"])
            self.assertEqual(cells[0], "inputs balanced, over 5 corners and 3 mismatch samples at tt")
            self.assertEqual(cells[5], "at most 10, at most 100 over mismatch, stretch")
        self.assertEqual(line(ci, "offset")[5], "-20 to 20")

    def test_ripple_loop_rows(self):
        ci = run()
        self.assertEqual(line(ci, "loop_off_gain_error")[:4], ["rrl low, over 5 corners", "-0.0048", "0.0152", "0.0264"])
        self.assertEqual(line(ci, "startup_ripple")[1:4], ["-3.4", "2.1", "2.1"])
        self.assertEqual(ci.view("loop_off_gain_error"), MIXED)
        self.assertEqual(ci.view("startup_ripple"), MIXED)

    def test_rows_at_one_point(self):
        ci = run()
        self.assertEqual(line(ci, "supply_current")[:4], ["vdda 3.3 V, whole chop periods, tt only", "", "217.4", ""])
        self.assertEqual(line(ci, "setup_slack_slow")[1:4], ["243.2", "", ""])
        self.assertEqual(line(ci, "flow_violations")[1:4], ["", "", "0"])

    def test_flow_rows_are_at_the_liberty_corners(self):
        corner = write_datasheet.liberty_corner
        self.assertEqual(corner("flow.setup_slow_ns"), "slow Liberty corner (1.08 V, 125 C), 5% derate")
        self.assertEqual(corner("flow.hold_fast_ns"), "fast Liberty corner (1.32 V, -40 C), 5% derate")
        self.assertEqual(corner("flow.route_violations"), "slow and fast Liberty corners")
        self.assertIn("fast Liberty corner (1.32 V, -40 C)", line(run(), "hold_slack_fast")[0])
        with self.assertRaises(DatasheetError):
            write_datasheet.derate(CASES / "pending")

    def test_model_noise_names_its_seed_and_record(self):
        ci = run()
        self.assertEqual(write_datasheet.noise_record(ci, ci.entries("lf_noise")), "model estimate from one 10 s record, seed 1")
        self.assertIn("model estimate from one 10 s record, seed 1", line(ci, "lf_noise")[0])
        views = run("views")
        with self.assertRaises(DatasheetError):
            write_datasheet.noise_record(views, views.entries("lf_noise"))

    def test_worst_is_the_least_margin_in_both_orders(self):
        entries = [("tt", 1.5), ("slow_cold", -12.0), ("fast_hot", 9.0)]
        self.assertEqual(write_datasheet.worst(entries, OFFSET), ("slow_cold", -12.0))
        self.assertEqual(write_datasheet.worst(list(reversed(entries)), OFFSET), ("slow_cold", -12.0))
        self.assertEqual(write_datasheet.worst([("a", 19.0), ("b", 25.0)], NOISE), ("b", 25.0))
        self.assertEqual(write_datasheet.worst([("b", 25.0), ("a", 19.0)], NOISE), ("b", 25.0))
        with self.assertRaises(DatasheetError):
            write_datasheet.worst([], OFFSET)

    def test_limits(self):
        self.assertTrue(write_datasheet.met(-19.9, OFFSET))
        self.assertFalse(write_datasheet.met(-20.1, OFFSET))
        self.assertFalse(write_datasheet.met(31, NOISE))
        self.assertEqual(write_datasheet.limit_text(OFFSET), "-20 to 20 uV")
        self.assertEqual(write_datasheet.limit_text(NOISE), "at most 30 nV/rtHz")

    def test_unmet_and_unmeasured_rows_are_listed(self):
        _, notes, listed = write_datasheet.characteristics(run(), write_datasheet.read_pending(CASES / "pending"))
        self.assertEqual(listed, [
            "- Chop ripple at the output, gain 64 (ripple): 309.8 mVpp at tt sample 2, against at most 100 mVpp (stretch row).",
            "- Model against transistors, gain 8 (model_gain_g8): not measured. The gain-8 comparison is left out of this case.",
        ])
        self.assertIn('[^2]: Row function reads "transistors: the same run at every corner, within 2% of 64".', notes)

    def test_a_row_without_a_line_fails(self):
        rows = dict(CONFIG.rows, new_row={"name": "new_row", "figure": "noise.en_nv", "max": 1})
        ci = write_datasheet.Run(CASES / "run", CONFIG._replace(rows=rows), "run")
        with self.assertRaises(DatasheetError):
            write_datasheet.characteristics(ci, {})


class Trim(unittest.TestCase):
    FIGURES = {"step64_pct": 0.05, "step8_pct": 0.05}

    def settings(self):
        return write_datasheet.figures(CASES / "run" / "spec" / "closed_loop" / "tt" / "gain64" / "settings.txt")

    def test_reach(self):
        low, high = write_datasheet.trim_reach(0.05)
        self.assertAlmostEqual(low, -0.8)
        self.assertAlmostEqual(high, 0.75)
        low, high = write_datasheet.trim_reach(-0.1)
        self.assertAlmostEqual(low, 1.6)
        self.assertAlmostEqual(high, -1.5)

    def test_record(self):
        title, view, codes, samples = write_datasheet.record_codes(CASES / "mc_trim.rst")
        self.assertEqual((title, view, samples), ("Trim under mismatch", "schematic", 3))
        self.assertEqual(codes, {"64": (10, 20), "8": (9, 26)})
        for name in ("mc_trim_no_gain8.rst", "mc_trim_bad_code.rst", "mc_trim_no_view.rst", "no_such.rst"):
            with self.assertRaises(DatasheetError, msg=name):
                write_datasheet.record_codes(CASES / name)

    def test_windows(self):
        period, periods = write_datasheet.step_windows(self.settings())
        self.assertAlmostEqual(period * 1.2288e6, 32, places=3)
        self.assertEqual(periods, 2)
        with self.assertRaises(DatasheetError):
            write_datasheet.step_windows(dict(self.settings(), end_time=self.settings()["step_time"] + 1.5 * period))
        with self.assertRaises(DatasheetError):
            write_datasheet.step_windows(write_datasheet.figures(
                CASES / "views" / "spec" / "closed_loop" / "tt" / "gain64" / "settings.txt"))

    def test_procedure(self):
        record = write_datasheet.record_codes(CASES / "mc_trim.rst")
        text = "\n".join(write_datasheet.trim_procedure(self.FIGURES, self.settings(), record, "3.3 V and 27 C"))
        self.assertIn("by 2 mV", text)
        self.assertIn("(26.04 us, 32 clock cycles) that ends at the step", text)
        self.assertIn("which ends 2 periods after the step", text)
        self.assertIn("the gain rises with the code", text)
        self.assertIn("down for a gain that reads high", text)
        self.assertIn("reach -0.80% to +0.75% in both ranges", text)
        self.assertIn("plus or minus 0.8%", text)
        self.assertIn("10 to 20 at gain 64 and 9 to 26 at gain 8, so 9 to 26 in all, and none needed code 0 or 31", text)
        falling = {"step64_pct": -0.05, "step8_pct": -0.05}
        text = "\n".join(write_datasheet.trim_procedure(falling, self.settings(), record, "3.3 V and 27 C"))
        self.assertIn("the gain falls with the code", text)
        self.assertIn("up for a gain that reads high", text)
        for figures in ({"step64_pct": 0.05, "step8_pct": -0.05}, {"step64_pct": 0.0, "step8_pct": 0.05}):
            with self.assertRaises(DatasheetError):
                write_datasheet.trim_procedure(figures, self.settings(), record, "3.3 V and 27 C")


class Runs(unittest.TestCase):
    def test_first_error_of_a_failed_run(self):
        text = write_datasheet.first_error(CASES / "failed_run.log")
        self.assertEqual(text, "ngspice: Error: Transient op failed, timestep too small. The matrix was singular at n.x1.nr1#i1.")
        self.assertIn("can't be read", write_datasheet.first_error(CASES / "no_such.log"))

    def test_gain8_offsets(self):
        found, failed = write_datasheet.gain8_offsets(run("extra"))
        self.assertEqual(found, {"tt": 6.2, "slow_hot": 5.52, "fast_cold": 5.84, "fast_hot": 6.37})
        self.assertEqual(len(failed), 1)
        self.assertIn("at slow_cold: no figure. ngspice: Error: Transient op failed", failed[0])

    def test_step_trace(self):
        for fixture, complete in (("run", True), ("views", False)):
            with self.subTest(fixture), tempfile.TemporaryDirectory() as top:
                folder = Path(top)
                settings = CASES / fixture / "spec" / "closed_loop" / "tt" / "gain64" / "settings.txt"
                shutil.copy(settings, folder / "settings.txt")
                step, end = 9.114583e-05, 1.432292e-04
                times = [end * k / 400 for k in range(401)]
                outputs = [1e-4 + (0.128 * (1 - math.exp(-(t - step) / 2e-6)) if t > step else 0.0) for t in times]
                (folder / "closed_loop.txt").write_text(
                    "time out i(vdda)\n" + "".join(f"{t:.9e} {v:.9e} -2.17e-04\n" for t, v in zip(times, outputs)))
                if not complete:
                    with self.assertRaises(DatasheetError):
                        write_datasheet.step_trace(folder)
                    continue
                time, output, given = write_datasheet.step_trace(folder)
                self.assertGreaterEqual(time[0], given["step_time"] - 2 * given["period"])
                self.assertGreaterEqual(time[-1], given["end_time"])
                self.assertAlmostEqual(output[-1], 0.1281, delta=0.002)

    def test_whole_text(self):
        loop = write_datasheet.ripple_loop(run(), run("loop_off"))
        text = "\n".join(write_datasheet.text(run(), run("extra"), loop, write_datasheet.read_pending(CASES / "pending"),
                                             write_datasheet.record_codes(CASES / "mc_trim.rst")))
        self.assertIn("| gain 8 (uV) | 6.2 | no figure | 5.52 | 5.84 | 6.37 | " + MIXED + " |", text)
        self.assertIn("| phase margin at 10 pF (deg) | 72.5 | 74.7 | 74.7 | 69.2 | 69.7 |", text)
        self.assertIn("| Setup slack[^20] | worst path, slow Liberty corner (1.08 V, 125 C), 5% derate | 243.2 |  |  | ns |", text)
        self.assertIn("Typ is the figure at tt, 3.3 V and 27 C.", text)
        self.assertIn("- Residual offset at gain 8 at slow_cold: no figure.", text)
        self.assertIn(f"The gain-64 run of closed_loop at tt. View: {MIXED}.", text)
        self.assertIn("| rrl | input, static | vddd logic | 1 turns the ripple-reduction loop on", text)
        self.assertIn("| rrl_sample | input | vddd logic | ripple loop hold", text)
        self.assertIn("| Ripple loop | tt | slow_cold | slow_hot | fast_cold | fast_hot | 3 mismatch samples at tt | View |", text)
        self.assertIn(f"| on (mVpp) | 1.49 | 1.3 | 1.48 | 1.56 | 1.8 | 5 to 310 | {MIXED} |", text)
        self.assertIn(f"| off (mVpp) | 1.21 | 1.07 | 1.33 | 1.12 | no figure | 85 to 240 | {MIXED} |", text)
        self.assertIn("Mismatch sample 3 at tt, the largest ripple with the loop off (240 mVpp, and 41.2 mVpp with it on)",
                      text)
        self.assertIn("The upper trace is from the loop_off of the case and the lower from the run of the case, both "
                      "with seed 3.", text)
        self.assertIn("- Chop ripple, ripple loop off, at fast_hot: no figure. ngspice: Error: Transient op failed", text)
        self.assertIn("unless it names the extra of the case, the loop_off of the case or a record", text)
        self.assertIn(write_datasheet.SEQUENCER_PINS, text)


class Restate(unittest.TestCase):
    BEFORE = (CASES / "before_loop.md").read_text().splitlines()

    def restate(self, lines):
        return write_datasheet.restate(lines, "later run of the case", ("71.6", "71.6", "97.6"))

    def test_restated(self):
        lines = self.restate(self.BEFORE)
        self.assertEqual(lines[0], write_datasheet.RESTATED)
        run = lines.index("Every figure below comes from the run of the case, unless it names a record.")
        self.assertEqual(lines[run + 2], "The run of the case was of the circuit before the ripple-reduction loop, so "
                         "the figures and curves below are of that circuit, except the start-up row, which names its "
                         "run; the pins section and the README's Results give the circuit as it is.")
        pins = lines.index("## Pins")
        self.assertEqual(lines[pins:lines.index("## Characteristics")], write_datasheet.pins_section() + [""])
        self.assertIn("| rrl_sample | input | vddd logic |", "\n".join(lines))
        self.assertIn("The output settles from the release of rst_n", "\n".join(lines))
        self.assertIn("| Start-up time, gain 64[^2] | 10 us supply ramp, rst_n released 1.19 us after it, output to 1% "
                      "of final, over 5 corners, later run of the case, with the ripple loop | 71.6 | 71.6 | 97.6 | us "
                      "| at most 150 | schematic |", lines)
        self.assertNotIn("29.27", "\n".join(lines))
        unchanged = [line for line in self.BEFORE if "Start-up" not in line and "Written by" not in line
                     and line not in self.BEFORE[self.BEFORE.index("## Pins"):self.BEFORE.index("## Characteristics")]]
        for line in unchanged:
            self.assertIn(line, lines)

    def test_restating_twice_changes_nothing(self):
        once = self.restate(self.BEFORE)
        self.assertEqual(self.restate(once), once)

    def test_a_datasheet_it_cannot_place_fails(self):
        pins = self.BEFORE.index("## Pins")
        run = pins - 2
        startup = next(k for k, line in enumerate(self.BEFORE) if line.startswith("| Start-up time"))
        broken = {
            "no header": self.BEFORE[1:],
            "no run": self.BEFORE[:run] + self.BEFORE[run + 1:],
            "no pins": self.BEFORE[:pins] + self.BEFORE[pins + 1:],
            "no start-up row": self.BEFORE[:startup] + self.BEFORE[startup + 1:],
            "two start-up rows": self.BEFORE[:startup + 1] + self.BEFORE[startup:],
            "short start-up row": self.BEFORE[:startup] + ["| Start-up time, gain 64[^2] | 10 us | us |"]
            + self.BEFORE[startup + 1:],
        }
        for name, lines in broken.items():
            with self.assertRaises(DatasheetError, msg=name):
                self.restate(lines)

    def test_the_committed_datasheet_has_the_writers_pins(self):
        lines = (Path(__file__).parent.parent / "doc" / "datasheet.md").read_text().splitlines()
        pins = lines.index("## Pins")
        self.assertEqual(lines[pins:pins + len(write_datasheet.pins_section())], write_datasheet.pins_section())


class RippleLoop(unittest.TestCase):
    def test_worst_sample_in_both_orders(self):
        pairs = [(1, 120.0), (2, 85.0), (3, 240.0)]
        self.assertEqual(write_datasheet.worst_sample(pairs), 3)
        self.assertEqual(write_datasheet.worst_sample(pairs[::-1]), 3)
        self.assertEqual(write_datasheet.worst_sample([(4, 10.0), (2, 10.0)]), 2)
        self.assertEqual(write_datasheet.worst_sample([(2, 10.0), (4, 10.0)]), 2)
        with self.assertRaises(DatasheetError):
            write_datasheet.worst_sample([])

    def test_the_worst_comes_from_the_loop_off_run(self):
        loop = write_datasheet.ripple_loop(run(), run("loop_off"))
        self.assertEqual((loop.worst, loop.seed), (3, 3))
        self.assertEqual(loop.on.samples, {1: 5.0, 2: 309.838, 3: 41.2})
        self.assertEqual(loop.off.samples, {1: 120.0, 2: 85.0, 3: 240.0})
        self.assertEqual(loop.off.corners, {"tt": 1.21, "slow_cold": 1.07, "slow_hot": 1.33, "fast_cold": 1.12})
        self.assertEqual(loop.on.corners["fast_hot"], 1.8)
        self.assertEqual(loop.off.folders[("tt", 3)].name, "tt_offset_rrl_0.0_sample_3")
        self.assertEqual(len(loop.failed), 1)

    def test_folder_names(self):
        folders = write_datasheet.offset_folders(run(), None)
        self.assertEqual(folders[("tt", 2)].name, "tt_sample_2")
        self.assertEqual(folders[("slow_cold", None)].name, "slow_cold")
        swapped = write_datasheet.offset_folders(run("loop_off_swapped"), write_datasheet.LOOP_OFF)
        self.assertEqual(sorted(key for key in swapped if key[1] is not None), [("tt", 1), ("tt", 2), ("tt", 3)])
        self.assertEqual(swapped[("fast_cold", None)].name, "fast_cold_offset_rrl_0")
        with self.assertRaisesRegex(DatasheetError, "no offset run at a corner with offset_rrl=0"):
            write_datasheet.offset_folders(run(), write_datasheet.LOOP_OFF)

    def test_missing_or_garbled_loop_off_runs_fail(self):
        for name, reason in (("loop_off_foreign", "tt_offset_range_0.0 in .* is no offset run"),
                             ("loop_off_on", "sets offset_rrl to 1.0, not 0"),
                             ("loop_off_missing", "no offset run with offset_rrl=0 at slow_hot"),
                             ("loop_off_twice", "two offset runs for one point"),
                             ("loop_off_no_samples", "no mismatch samples"),
                             ("loop_off_garbled", "is not a name and a number"),
                             ("loop_off_no_ripple", "gives no ripple_mvpp")):
            with self.assertRaisesRegex(DatasheetError, reason, msg=name):
                write_datasheet.ripple_loop(run(), run(name))
        with self.assertRaisesRegex(DatasheetError, "other mismatch samples"):
            write_datasheet.ripple_loop(run(), run("loop_off_fewer"))
        with self.assertRaisesRegex(DatasheetError, "cells.spice"):
            write_datasheet.ripple_loop(run(), run("loop_off_swapped"))
        for name in ("no_such_run", "views"):
            with self.assertRaises(DatasheetError, msg=name):
                write_datasheet.ripple_loop(run(), run(name))

    def test_seed(self):
        self.assertEqual(write_datasheet.run_seed(CASES / "run" / "spec" / "offset" / "tt_sample_2"), 2)
        for folder in (CASES / "seedless", CASES / "run" / "spec" / "offset" / "tt"):
            with self.assertRaises(DatasheetError, msg=folder.name):
                write_datasheet.run_seed(folder)

    def test_ripple_trace(self):
        period, end = 2.6041666667e-05, 1.3081868490e-04
        for length, complete in ((end + 1e-6, True), (end - period, False)):
            with self.subTest(complete=complete), tempfile.TemporaryDirectory() as top:
                folder = Path(top)
                (folder / "settings.txt").write_text(f"end_time = {end}\nperiod = {period}\ngain = 64\n")
                times = [length * k / 1000 for k in range(1001)]
                outputs = [0.12 if (t % period) < period / 2 else -0.12 for t in times]
                (folder / "offset.txt").write_text(
                    " time out\n" + "".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(times, outputs)))
                if not complete:
                    with self.assertRaises(DatasheetError):
                        write_datasheet.ripple_trace(folder)
                    continue
                time, output = write_datasheet.ripple_trace(folder)
                self.assertGreaterEqual(time[0], end - 5 * period)
                self.assertLess(time[0], end - 5 * period + 2 * length / 1000)
                self.assertGreaterEqual(time[-1], end)
                self.assertEqual((max(output), min(output)), (0.12, -0.12))
        with tempfile.TemporaryDirectory() as top:
            folder = Path(top)
            (folder / "settings.txt").write_text(f"end_time = {end}\nperiod = {period}\n")
            (folder / "offset.txt").write_text(" time v\n" + "".join(f"{k * 1e-6:.9e} 0.1\n" for k in range(200)))
            with self.assertRaisesRegex(DatasheetError, "no column out"):
                write_datasheet.ripple_trace(folder)
        with self.assertRaises(DatasheetError):
            write_datasheet.ripple_trace(CASES / "run" / "spec" / "offset" / "tt")


if __name__ == "__main__":
    unittest.main()
