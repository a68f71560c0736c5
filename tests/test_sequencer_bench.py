import io
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches"))

import run_sequencer  # noqa: E402

CASES = HERE / "cases"


def case(name):
    return (CASES / name).read_text()


class ReadResult(unittest.TestCase):

    def test_passing_bench(self):
        total, checks = run_sequencer.read_result(
            case("sequencer_tb_pass.log"), "failures", run_sequencer.BENCH_CHECKS)
        self.assertEqual(total, 0)
        self.assertEqual(checks["phase_order"], (0, 4114))
        self.assertEqual(checks["model_gain"], (0, 47))
        self.assertEqual(checks["rrl_sample"], (0, 8355))

    def test_planted_fault(self):
        total, checks = run_sequencer.read_result(
            case("sequencer_tb_fault.log"), "failures", run_sequencer.BENCH_CHECKS)
        self.assertEqual(total, 128)
        self.assertEqual(checks["steering"], (64, 4114))
        self.assertEqual(checks["dump_window"], (0, 384))
        self.assertEqual(checks["rrl_sample"], (0, 8355))

    def test_late_hold_sample(self):
        total, checks = run_sequencer.read_result(
            case("sequencer_tb_late_sample.log"), "failures", run_sequencer.BENCH_CHECKS)
        self.assertEqual(total, 128)
        self.assertEqual(checks["rrl_sample"], (128, 8355))
        self.assertEqual(checks["phase_order"], (0, 4114))

    def test_unknown_outputs(self):
        total, checks = run_sequencer.read_result(
            case("sequencer_reset_unknown.log"), "unknown_outputs", run_sequencer.RESET_CHECKS)
        self.assertEqual(total, 18)
        self.assertEqual(checks["unknown"], (18, 7423))

    def test_bad_logs_fail(self):
        for name in ("garbled", "no_figure", "sum_mismatch", "missing_check", "idle_check",
                     "repeated_figure"):
            with self.subTest(name), self.assertRaises(run_sequencer.BenchError):
                run_sequencer.read_result(case(f"sequencer_tb_{name}.log"), "failures",
                                          run_sequencer.BENCH_CHECKS)

    def test_wrong_figure_fails(self):
        with self.assertRaises(run_sequencer.BenchError):
            run_sequencer.read_result(case("sequencer_tb_pass.log"), "unknown_outputs",
                                      run_sequencer.RESET_CHECKS)


class Run(unittest.TestCase):
    """The command on a copy of the sources, with a test model in place of the real one."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        for source in (run_sequencer.SEQUENCER, run_sequencer.BENCH, run_sequencer.RESET_TEST):
            (self.root / source).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / source, self.root / source)

    def tearDown(self):
        self.folder.cleanup()

    def run_command(self, model=None):
        if model:
            (self.root / "model").mkdir(exist_ok=True)
            shutil.copy(CASES / model, self.root / run_sequencer.MODEL)
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            status = run_sequencer.main(["--out", str(self.root / "run")], root=self.root)
        return status, output.getvalue()

    def test_missing_model_fails(self):
        status, output = self.run_command()
        self.assertNotEqual(status, 0)
        self.assertNotIn("=", output)

    def test_garbled_model_fails(self):
        status, output = self.run_command("sequencer_model_garbled.sv")
        self.assertNotEqual(status, 0)
        self.assertNotIn("=", output)

    def test_stopped_simulation_fails(self):
        status, output = self.run_command("sequencer_model_fatal.sv")
        self.assertNotEqual(status, 0)
        self.assertNotIn("=", output)

    def test_no_run_folder_fails(self):
        environment = os.environ.pop("SIGNOFF_DIR", None)
        try:
            with redirect_stderr(io.StringIO()):
                self.assertNotEqual(run_sequencer.main([], root=self.root), 0)
        finally:
            if environment is not None:
                os.environ["SIGNOFF_DIR"] = environment


if __name__ == "__main__":
    unittest.main()
