"""Tests of the full_scale testbench's measurement code, on transfer curves with known answers."""

import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

import full_scale  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
GAIN = 8
STEP = 6.25e-3
POINTS = 20
CUBIC = 0.3    # 0.3 % of gain compression at 100 mV in
SQUARE = 0.05  # 0.5 % bend at 100 mV in
OFFSET = 0.01


def phase_curve(cubic=CUBIC, square=0.0, offset=0.0):
    return lambda v: GAIN * (v + square * v ** 2 + cubic * v ** 3) + offset


# Full scale at exactly the 16th point of the cubic curve
FULL_SCALE = phase_curve()(16 * STEP)


def write_half(path, inputs, outputs):
    with open(path, "w") as handle:
        handle.write("v-sweep vin out\n")
        for k, (vin, out) in enumerate(zip(inputs, outputs)):
            handle.write(f"{k * STEP:.12e} {vin:.12e} {out:.12e}\n")


def write_phase(folder, curve, full_scale=FULL_SCALE, points=POINTS):
    os.makedirs(folder, exist_ok=True)
    for name, sign in (("rise.txt", 1), ("fall.txt", -1)):
        inputs = [sign * k * STEP for k in range(points + 1)]
        write_half(os.path.join(folder, name), inputs, [curve(v) for v in inputs])
    with open(os.path.join(folder, "settings.txt"), "w") as handle:
        handle.write(f"full_scale = {full_scale:.12e}\nfull_scale_step = {STEP:.12e}\n")
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write("Using SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 21\n")
    return folder


def cubic_deviation_pct(vin):
    """Deviation of the cubic curve at vin against its central-difference slope."""
    return 100 * ((1 + CUBIC * vin ** 2) / (1 + CUBIC * STEP ** 2) - 1)


class Curves(unittest.TestCase):
    def test_cubic_curve(self):
        with tempfile.TemporaryDirectory() as top:
            inputs, outputs = full_scale.curve(write_phase(top, phase_curve()))
        self.assertAlmostEqual(full_scale.small_signal(inputs, outputs)[1], GAIN * (1 + CUBIC * STEP ** 2), places=9)
        self.assertAlmostEqual(full_scale.largest_deviation(inputs, outputs, FULL_SCALE),
                               cubic_deviation_pct(16 * STEP), places=9)
        self.assertAlmostEqual(cubic_deviation_pct(16 * STEP), 0.29883, places=4)

    def test_compression_reads_negative(self):
        with tempfile.TemporaryDirectory() as top:
            curve = full_scale.curve(write_phase(top, phase_curve(cubic=-CUBIC), full_scale=phase_curve(-CUBIC)(0.1)))
        self.assertAlmostEqual(full_scale.largest_deviation(*curve, phase_curve(-CUBIC)(0.1)), -0.29883, places=4)

    def test_inverting_curve_has_the_same_deviation(self):
        with tempfile.TemporaryDirectory() as top:
            curve = full_scale.curve(write_phase(top, lambda v: -phase_curve()(v)))
        self.assertAlmostEqual(full_scale.small_signal(*curve)[1], -GAIN * (1 + CUBIC * STEP ** 2), places=9)
        self.assertAlmostEqual(full_scale.largest_deviation(*curve, FULL_SCALE), 0.29883, places=4)

    def test_full_scale_between_points_is_interpolated(self):
        middle = phase_curve()(15.5 * STEP)
        with tempfile.TemporaryDirectory() as top:
            curve = full_scale.curve(write_phase(top, phase_curve(), full_scale=middle))
        self.assertAlmostEqual(full_scale.largest_deviation(*curve, middle), cubic_deviation_pct(15.5 * STEP), places=3)

    def test_worst_side_in_both_orders(self):
        # the square term lifts the positive side and lowers the negative one
        with tempfile.TemporaryDirectory() as top:
            lifted = full_scale.curve(write_phase(os.path.join(top, "a"), phase_curve(square=SQUARE)))
            lowered = full_scale.curve(write_phase(os.path.join(top, "b"), phase_curve(cubic=-CUBIC, square=SQUARE)))
        self.assertAlmostEqual(full_scale.largest_deviation(*lifted, FULL_SCALE), 0.79, delta=0.02)
        self.assertAlmostEqual(full_scale.largest_deviation(*lowered, FULL_SCALE), -0.81, delta=0.02)

    def test_worst_in_both_orders(self):
        self.assertEqual(measure.worst([0.05, -0.2, 0.1]), -0.2)
        self.assertEqual(measure.worst([-0.05, 0.2, -0.1]), 0.2)
        with self.assertRaises(measure.MeasureError):
            measure.worst([])


class LinearSwing(unittest.TestCase):
    def test_cubic_curve(self):
        with tempfile.TemporaryDirectory() as top:
            curve = full_scale.curve(write_phase(top, phase_curve()))
        # 0.1 % at 58.07 mV in
        self.assertAlmostEqual(full_scale.linear_swing(*curve, FULL_SCALE), phase_curve()(0.05807), delta=0.005)

    def test_smaller_side_in_both_orders(self):
        # 0.1 % at 18.05 mV in on the side that the square term lifts, 23.2 mV on the other
        expected = phase_curve(square=SQUARE)(0.01805)
        with tempfile.TemporaryDirectory() as top:
            lifted = full_scale.curve(write_phase(os.path.join(top, "a"), phase_curve(square=SQUARE)))
            mirrored = full_scale.curve(write_phase(os.path.join(top, "b"), phase_curve(square=-SQUARE)))
        self.assertAlmostEqual(full_scale.linear_swing(*lifted, FULL_SCALE), expected, delta=0.003)
        self.assertAlmostEqual(full_scale.linear_swing(*mirrored, FULL_SCALE), expected, delta=0.003)

    def test_straight_line_holds_to_full_scale(self):
        with tempfile.TemporaryDirectory() as top:
            curve = full_scale.curve(write_phase(top, phase_curve(cubic=0.0)))
        self.assertEqual(full_scale.linear_swing(*curve, 0.9), 0.9)


class Figures(unittest.TestCase):
    def test_mean_of_the_phases_cancels_their_bend(self):
        with tempfile.TemporaryDirectory() as top:
            a = write_phase(os.path.join(top, "a"), phase_curve(square=SQUARE, offset=OFFSET))
            b = write_phase(os.path.join(top, "b"), phase_curve(square=-SQUARE, offset=-OFFSET))
            found = full_scale.figures("g8", a, b)
            swapped = full_scale.figures("g8", b, a)
        self.assertAlmostEqual(found["g8_dev_pct"], 0.29883, places=4)
        self.assertAlmostEqual(found["g8_dev_a_pct"], 0.79, delta=0.02)
        self.assertAlmostEqual(found["g8_dev_b_pct"], 0.79, delta=0.02)
        self.assertAlmostEqual(found["g8_gain"], GAIN * (1 + CUBIC * STEP ** 2), places=9)
        self.assertAlmostEqual(found["g8_full_scale_v"], FULL_SCALE, places=9)
        self.assertAlmostEqual(found["g8_linear_v"], phase_curve()(0.05807), delta=0.005)
        self.assertEqual(found["g8_dev_pct"], swapped["g8_dev_pct"])
        self.assertEqual(found["g8_dev_a_pct"], swapped["g8_dev_b_pct"])

    def test_dead_phase_fails_by_name(self):
        with tempfile.TemporaryDirectory() as top:
            a = write_phase(os.path.join(top, "a"), phase_curve())
            b = write_phase(os.path.join(top, "b"), lambda v: 3.28 + 1e-4 * v)
            with self.assertRaisesRegex(measure.MeasureError, "phase B"):
                full_scale.figures("g64", a, b)

    def test_other_settings_fail(self):
        with tempfile.TemporaryDirectory() as top:
            a = write_phase(os.path.join(top, "a"), phase_curve())
            b = write_phase(os.path.join(top, "b"), phase_curve(), full_scale=0.5)
            with self.assertRaises(measure.MeasureError):
                full_scale.figures("g8", a, b)

    def test_other_grids_fail(self):
        with tempfile.TemporaryDirectory() as top:
            a = write_phase(os.path.join(top, "a"), phase_curve())
            b = write_phase(os.path.join(top, "b"), phase_curve(), points=POINTS - 1)
            with self.assertRaises(measure.MeasureError):
                full_scale.figures("g8", a, b)


class BadInputs(unittest.TestCase):
    def check_fails(self, change):
        with tempfile.TemporaryDirectory() as top:
            folder = write_phase(top, phase_curve())
            change(folder)
            with self.assertRaises(measure.MeasureError):
                full_scale.largest_deviation(*full_scale.curve(folder), FULL_SCALE)

    def test_missing_half(self):
        self.check_fails(lambda folder: os.remove(os.path.join(folder, "fall.txt")))

    def test_missing_log(self):
        self.check_fails(lambda folder: os.remove(os.path.join(folder, "ngspice.log")))

    def test_committed_cases(self):
        for case, name in (("full_scale_restart.log", "ngspice.log"), ("full_scale_garbled.txt", "rise.txt"),
                           ("full_scale_off_zero.txt", "rise.txt"), ("full_scale_turning.txt", "fall.txt"),
                           ("full_scale_no_output.txt", "rise.txt")):
            with self.subTest(case):
                self.check_fails(lambda folder: shutil.copy(os.path.join(CASES, case), os.path.join(folder, name)))

    def test_halves_apart_at_zero(self):
        def shift(folder):
            inputs = [-k * STEP for k in range(POINTS + 1)]
            write_half(os.path.join(folder, "fall.txt"), inputs, [phase_curve()(v) + 1e-4 for v in inputs])
        self.check_fails(shift)

    def test_sweep_short_of_full_scale(self):
        with tempfile.TemporaryDirectory() as top:
            curve = full_scale.curve(write_phase(top, phase_curve()))
        for scale in (1.2, 0.02, 0.0):
            with self.subTest(scale), self.assertRaises(measure.MeasureError):
                full_scale.largest_deviation(*curve, scale)

    def test_flat_output(self):
        with tempfile.TemporaryDirectory() as top:
            curve = full_scale.curve(write_phase(top, lambda v: 0.3))
        with self.assertRaises(measure.MeasureError):
            full_scale.small_signal(*curve)


if __name__ == "__main__":
    unittest.main()
