"""Tests of the trim search and its measurements, on signals with known answers."""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import commit_trim_codes  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402
import write_mc_trim_record as record  # noqa: E402

CASES = os.path.join(HERE, "cases")
PERIOD = 32 / 1.2288e6


def sweep_order():
    """(code, signal) of each point of the held deck's sweep."""
    for index in range(64):
        code = 16 + index if index < 16 else 31 - index if index < 32 else index - 32 if index < 48 else 79 - index
        yield code, 2e-3 if index > 31 else 0.0


def linear_gain(nominal, error16_pct, step_pct=0.05):
    return lambda code: nominal * (1 + (error16_pct + step_pct * (code - 16)) / 100)


def write_held(path, gain64, gain8, offset64=1e-3, offset8=-2e-4):
    with open(path, "w") as handle:
        handle.write("v-sweep v(code) v(sig) out64 out8\n")
        for index, (code, signal) in enumerate(sweep_order()):
            handle.write(f"{index} {code} {signal} {offset64 + gain64(code) * signal:.12e} "
                         f"{offset8 + gain8(code) * signal:.12e}\n")


def ripple(t, amplitude):
    """A square chop ripple whose edges fall between samples."""
    return amplitude if ((t - PERIOD / 1280) / PERIOD) % 1 >= 0.5 else -amplitude


# HELD SWEEP

class HeldSweep(unittest.TestCase):
    def test_gains_and_levels(self):
        gain64, gain8 = linear_gain(64, 0.3), linear_gain(8, -0.2)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "held.txt")
            write_held(path, gain64, gain8)
            gains, levels = trim.held_sweep(path)
        for code in (0, 15, 16, 31):
            self.assertAlmostEqual(gains["64"][code], gain64(code), delta=1e-6)
            self.assertAlmostEqual(gains["8"][code], gain8(code), delta=1e-7)
        self.assertAlmostEqual(levels["64"][5], 1e-3, delta=1e-12)
        self.assertAlmostEqual(levels["8"][5], -2e-4, delta=1e-12)
        self.assertAlmostEqual(trim.step_pct(gains["64"], 64), 0.05, delta=1e-6)

    def test_falling_gain_gives_a_negative_step(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "held.txt")
            write_held(path, linear_gain(64, 0, -0.05), linear_gain(8, 0))
            gains, _ = trim.held_sweep(path)
        self.assertAlmostEqual(trim.step_pct(gains["64"], 64), -0.05, delta=1e-6)

    def test_nodesets_of_the_amplifiers(self):
        lines = trim.nodesets(os.path.join(CASES, "held_op.txt"))
        self.assertEqual(lines, [".nodeset v(x64.xdut.xamplifier.o1) = 2.012345",
                                 ".nodeset v(x64.xdut.xdivider.up[6]) = 1.69", ".nodeset v(x8.inp) = 1.65"])
        for name in ("held_op_garbled.txt", "held_op_no_amplifier.txt", "no_such_op.txt"):
            with self.subTest(name), self.assertRaises(measure.MeasureError):
                trim.nodesets(os.path.join(CASES, name))

    def test_broken_sweeps_fail(self):
        for name in ("held_missing_code.txt", "held_fractional_code.txt", "held_odd_signal.txt",
                     "held_repeated_code.txt", "table_garbled.txt", "no_such_sweep.txt"):
            with self.subTest(name), self.assertRaises(measure.MeasureError):
                trim.held_sweep(os.path.join(CASES, name))


# CHOPPED RUN

class ChoppedRun(unittest.TestCase):
    def test_gain_through_the_ripple(self):
        step_time, end = 1.5 * PERIOD + 4e-6, 3.5 * PERIOD + 4e-6
        times = [k * PERIOD / 640 for k in range(int(end / (PERIOD / 640)) + 2)]
        rows = []
        for t in times:
            signal = 2e-3 if t > step_time + 100e-9 else 0.0
            rows.append([t, 1e-3 + 63.95 * signal + ripple(t, 0.05), -3e-4 + 8.004 * signal + ripple(t, 0.01)])
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "chopped.txt"), "w") as handle:
                handle.write("time out64 out8\n")
                handle.writelines(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows)
            with open(os.path.join(folder, "settings.txt"), "w") as handle:
                handle.write(f"step_time = {step_time:.12e}\nend_time = {end:.12e}\nperiod = {PERIOD:.12e}\n")
            gains, levels = trim.chopped_run(folder)
        self.assertAlmostEqual(gains["64"], 63.95, delta=0.002)
        self.assertAlmostEqual(gains["8"], 8.004, delta=0.0005)
        self.assertAlmostEqual(trim.error_pct(gains["64"], 64), -0.078, delta=0.005)
        self.assertAlmostEqual(trim.error_pct(gains["8"], 8), 0.05, delta=0.006)
        self.assertAlmostEqual(levels["64"], 1e-3 + 0.05, delta=1e-9)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(measure.MeasureError):
            trim.chopped_run(folder)

    def test_step_levels_need_the_step_before_the_last_period(self):
        times = [k * 1e-6 for k in range(100)]
        with self.assertRaises(measure.MeasureError):
            measure.step_levels(times, [0.0] * 100, 60e-6, 80e-6, 26e-6)

    def test_same_draw(self):
        held = {"64": {16: 1e-3, 17: 1.01e-3}, "8": {16: -2e-4, 17: -2e-4}}
        trim.check_same_draw(held, {"64": 1.003e-3, "8": -2.02e-4}, {"64": 16, "8": 17})
        for moved in ({"64": 1.3e-3, "8": -2e-4}, {"64": 1e-3, "8": 0.0}):
            with self.subTest(moved), self.assertRaises(measure.MeasureError):
                trim.check_same_draw(held, moved, {"64": 16, "8": 16})


# SEARCH

def held_curves(error64, error8):
    return {"64": {code: linear_gain(64, error64)(code) for code in range(32)},
            "8": {code: linear_gain(8, error8)(code) for code in range(32)}}


class Chopped:
    """A chopped amplifier whose error differs from the held one by shift_pct, counting its runs."""

    def __init__(self, held, shift_pct):
        self.held, self.shift, self.runs = held, shift_pct, []

    def __call__(self, codes):
        self.runs.append(dict(codes))
        return {name: self.held[name][code] * (1 + self.shift[name] / 100) for name, code in codes.items()}


class Search(unittest.TestCase):
    def test_best_code_in_both_orders(self):
        self.assertEqual(trim.best_code({12: 0.04, 13: -0.01, 14: 0.02}), 13)
        self.assertEqual(trim.best_code({14: 0.02, 13: -0.01, 12: 0.04}), 13)
        self.assertEqual(trim.best_code({15: -0.03, 17: 0.02}), 17)
        self.assertEqual(trim.best_code({17: 0.02, 15: -0.03}), 17)
        self.assertEqual(trim.best_code({15: -0.025, 16: 0.025}), 16)
        with self.assertRaises(measure.MeasureError):
            trim.best_code({})

    def test_held_curve_scaled_through_the_nearest_chopped_code(self):
        held = {code: 64 * (1 + 0.0005 * (code - 16)) for code in range(32)}
        errors = trim.predicted_errors(held, {16: held[16] * 1.001, 24: held[24] * 0.999}, 64)
        self.assertAlmostEqual(errors[16], 0.1, delta=1e-9)
        self.assertAlmostEqual(errors[18], 0.1 + 0.1, delta=1e-3)
        self.assertAlmostEqual(errors[23], 0.35 - 0.1, delta=1e-3)
        self.assertAlmostEqual(errors[20], 0.2 + 0.1, delta=1e-3)
        with self.assertRaises(measure.MeasureError):
            trim.predicted_errors(held, {}, 64)

    def test_picks_in_both_directions(self):
        # gain 64 is 0.31% high at code 16 and needs code 10, gain 8 0.21% low and needs code 20
        held = held_curves(0.31, -0.21)
        chop = Chopped(held, {"64": 0.0, "8": 0.0})
        codes, runs = trim.search(held, chop, trim.held_start(held))
        self.assertEqual(codes, {"64": 10, "8": 20})
        self.assertEqual(len(runs), 1)

    def test_chopped_shift_moves_the_pick(self):
        # Chopping raises gain 8 by 0.12%, more than two steps, and lowers gain 64 by 0.07%
        held = held_curves(0.0, 0.0)
        chop = Chopped(held, {"64": -0.07, "8": 0.12})
        codes, runs = trim.search(held, chop, trim.held_start(held))
        self.assertEqual(codes, {"64": 17, "8": 14})
        self.assertEqual(chop.runs[0], {"64": 16, "8": 16})
        self.assertEqual(chop.runs[-1], codes)
        final = chop(codes)
        self.assertLess(abs(trim.error_pct(final["64"], 64)), 0.025)
        self.assertLess(abs(trim.error_pct(final["8"], 8)), 0.025)

    def test_out_of_reach_ends_at_the_last_code(self):
        held = held_curves(-1.2, 0.0)
        codes, _ = trim.search(held, Chopped(held, {"64": 0.0, "8": 0.0}), trim.held_start(held))
        self.assertEqual(codes["64"], 31)

    def test_a_search_that_never_settles_fails(self):
        held = held_curves(0.0, 0.0)
        calls = []

        def wandering(codes):
            calls.append(codes)
            # every code tried reads 0.1% low, so the proposal moves on every time
            return {name: trim.NOMINAL[name] * 0.999 for name in codes}

        with self.assertRaises(measure.MeasureError):
            trim.search(held, wandering, {"64": 16, "8": 16}, limit=3)
        self.assertEqual(len(calls), 3)


# COMMITTED CODES

class CommittedCodes(unittest.TestCase):
    def test_fixture_codes(self):
        codes = trim.committed_codes(os.path.join(HERE, "..", "benches", "fixture.inc"))
        self.assertEqual(set(codes), {"64", "8"})

    def test_broken_fixtures_fail(self):
        for name in ("fixture_one_code.inc", "fixture_garbled_code.inc", "no_such_fixture.inc"):
            with self.subTest(name), self.assertRaises(measure.MeasureError):
                trim.committed_codes(os.path.join(CASES, name))

    def test_printed_codes_are_written(self):
        with tempfile.TemporaryDirectory() as folder:
            log = os.path.join(folder, "command.log")
            with open(log, "w") as handle:
                handle.write("code64 = 17\ncode8 = 9\nresidual64_pct = 0.012\n")
            fixture = os.path.join(folder, "fixture.inc")
            with open(fixture, "w") as handle:
                handle.write("* TRIM CODES\n.param trim64_code = 16\n.param trim8_code = 16\n.param trim_other = 3\n")
            with open(fixture) as handle:
                text = commit_trim_codes.with_codes(handle.read(), trim.printed_codes(log))
            with open(fixture, "w") as handle:
                handle.write(text)
            self.assertEqual(trim.committed_codes(fixture), {"64": 17, "8": 9})
        self.assertIn(".param trim_other = 3", text)

    def test_broken_logs_fail(self):
        for name in ("trim_log_garbled.txt", "trim_log_half_code.txt", "no_such_log.txt"):
            with self.subTest(name), self.assertRaises(measure.MeasureError):
                trim.printed_codes(os.path.join(CASES, name))
        with self.assertRaises(measure.MeasureError):
            commit_trim_codes.with_codes("* no codes here\n", {"64": 16, "8": 16})


# MISMATCH RECORD

class Record(unittest.TestCase):
    def test_worst_in_both_orders(self):
        first = {("1", "slow_hot"): {"64": 0.12}, ("2", "slow_hot"): {"64": -0.21}}
        second = dict(reversed(list(first.items())))
        for results in (first, second):
            self.assertEqual(record.worst(results, "64"), (("2", "slow_hot"), -0.21))
        with self.assertRaises(measure.MeasureError):
            record.worst({}, "64")

    def test_flags(self):
        self.assertEqual(record.flags({"code64": 31, "code8": 16}), ["gain 64 at code 31"])
        self.assertEqual(record.flags({"code64": 5, "code8": 0}), ["gain 8 at code 0"])
        self.assertEqual(record.flags({"code64": 5, "code8": 30}), [])

    def test_results_and_failures(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "codes"))
            os.makedirs(os.path.join(folder, "held"))
            with open(os.path.join(folder, "codes", "seed_1.txt"), "w") as handle:
                handle.write("code64 = 12\ncode8 = 16\nresidual64_pct = 0.01\nresidual8_pct = -0.02\ncpu_min = 6\n")
            with open(os.path.join(folder, "codes", "seed_2.failed"), "w") as handle:
                handle.write("ngspice.log: Error: timestep too small\n")
            with open(os.path.join(folder, "held", "seed_1_slow_hot.txt"), "w") as handle:
                handle.write("code64 = 12\ncode8 = 16\ngain64_error_pct = 0.1\ngain8_error_pct = 0.05\nsecond_try = 0\ncpu_min = 5\n")
            with open(os.path.join(folder, "held", "seed_1_fast_cold.txt"), "w") as handle:
                handle.write("code64 = 12\ncode8 garbled\n")
            picks, held, failures = record.collect(folder, ["1", "2"], ["slow_hot", "fast_cold", "fast_hot"])
        self.assertEqual(set(picks), {"1"})
        self.assertEqual(set(held), {("1", "slow_hot")})
        missing = {where for where, _ in failures}
        self.assertEqual(missing, {"sample 2 at tt", "sample 1 at fast_cold", "sample 1 at fast_hot",
                                   "sample 2 at slow_hot", "sample 2 at fast_cold", "sample 2 at fast_hot"})
        self.assertTrue(any("timestep too small" in reason for _, reason in failures))


if __name__ == "__main__":
    unittest.main()
