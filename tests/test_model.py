"""Tests of the model bench's fit and figures, on tables with known answers, and of the model itself in Icarus."""

import math
import os
import random
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import commit_model_fit  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import command_bench  # noqa: E402
import trim  # noqa: E402


def beta_of(name, code):
    nominal = 1 / int(name)
    return nominal * (1 - 0.0005 * (code - 16))


def write_divider(path, rows=None, offset=-4e-7):
    """The divider deck's sweep, beta linear in the code, with a small offset at zero output."""
    if rows is None:
        rows = []
        for name in ("64", "8"):
            for code in range(32):
                for stepped in (0, 1):
                    out = stepped * (0.128 if name == "64" else 0.016)
                    rows.append([1 if name == "64" else 0, code, stepped, out, offset + beta_of(name, code) * out])
    with open(path, "w") as handle:
        handle.write("v-sweep is64 code stepped out fb\n")
        for index, row in enumerate(rows):
            handle.write(" ".join(f"{value:.12e}" for value in [index, *row]) + "\n")
    return rows


def write_complex(path, names, frequencies, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["frequency"] + [name for name in names for _ in range(2)]) + "\n")
        for k, f in enumerate(frequencies):
            values = [f]
            for column in columns:
                values += [column[k].real, column[k].imag]
            handle.write(" ".join(f"{value:.15e}" for value in values) + "\n")


def write_open_loop(folder, a0, pole, ratio, beta, second=None):
    """The open-loop deck's tables for an amplifier Ab = a0 / (1 + jf / pole), Af = ratio * Ab."""
    frequencies = [0.01 * 10 ** (k / 10) for k in range(101)]
    bridge_gain = [a0 / (1 + 1j * f / pole) / (1 + 1j * f / second if second else 1) for f in frequencies]
    loop_gain = [ratio * ab * beta for ab in bridge_gain]
    # measure.middlebrook gives (x - 1) / 2 when both injection ratios are x
    ratios = [2 * t + 1 for t in loop_gain]
    load = [1 + 0j] * len(frequencies)
    write_complex(os.path.join(folder, "diff_voltage.txt"), ["amplifier", "load", "feedback"], frequencies,
                  [[-x for x in ratios], load, [beta * value for value in load]])
    write_complex(os.path.join(folder, "diff_current.txt"), ["back"], frequencies, [[x / (1 + x) for x in ratios]])
    write_complex(os.path.join(folder, "closed.txt"), ["closed", "bridge"], frequencies,
                  [[ab / (1 + t) for ab, t in zip(bridge_gain, loop_gain)], [1 + 0j] * len(frequencies)])


def write_spectrum(path, white, corner, slope, low=0.1, high=1e6, per_decade=10):
    count = int(round(math.log10(high / low) * per_decade)) + 1
    with open(path, "w") as handle:
        handle.write("frequency en\n")
        for k in range(count):
            f = low * 10 ** (k / per_decade)
            handle.write(f"{f:.10e} {white * math.sqrt(1 + (corner / f) ** slope):.10e}\n")


# DIVIDER

class Divider(unittest.TestCase):
    def test_betas_of_every_code(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "divider.txt")
            write_divider(path)
            betas = model.divider_betas(path)
        for name in ("64", "8"):
            for code in (0, 16, 31):
                self.assertAlmostEqual(betas[name][code] / beta_of(name, code), 1, delta=1e-9)

    def test_broken_sweeps_fail(self):
        rows = write_divider(os.devnull)
        broken = {
            "missing code": rows[:-2],
            "repeated code": rows[:-2] + [rows[0], rows[1]],
            "half code": [[row[0], row[1] + 0.5, *row[2:]] if k == 5 else row for k, row in enumerate(rows)],
            "no output step": [[*row[:3], 0.0, row[4]] for row in rows],
            "code out of range": [[row[0], 40, *row[2:]] if k == 0 else row for k, row in enumerate(rows)],
        }
        for name, table in broken.items():
            with self.subTest(name), tempfile.TemporaryDirectory() as folder:
                path = os.path.join(folder, "divider.txt")
                write_divider(path, table)
                with self.assertRaises(measure.MeasureError):
                    model.divider_betas(path)

    def test_uneven_step_fails(self):
        # beta8 at code 0 ten steps low, as the sweep at reltol 1e-3 gave it, or at code 31
        for code in (0, 31):
            rows = write_divider(os.devnull)
            rows = [[*row[:4], row[4] - 10 * 0.0005 / 8 * row[3]] if row[0] == 0 and row[1] == code else row
                    for row in rows]
            with self.subTest(code), tempfile.TemporaryDirectory() as folder:
                path = os.path.join(folder, "divider.txt")
                write_divider(path, rows)
                with self.assertRaises(measure.MeasureError):
                    model.divider_betas(path)

    def test_step_spread(self):
        even = {code: 1 - 0.001 * code for code in range(32)}
        self.assertAlmostEqual(model.step_spread(even), 0, delta=1e-9)
        for code in (0, 31):
            with self.subTest(code):
                uneven = dict(even)
                uneven[code] += 0.00002 if code == 0 else -0.00002
                self.assertAlmostEqual(model.step_spread(uneven), 0.02, delta=1e-6)
        with self.assertRaises(measure.MeasureError):
            model.step_spread({0: 1.0, 1: 1.0, 2: 1.0})
        with self.assertRaises(measure.MeasureError):
            model.step_spread({0: 1.0})

    def test_garbled_and_missing_tables_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "divider.txt")
            write_divider(path)
            with open(path) as handle:
                text = handle.read()
            with open(path, "w") as handle:
                handle.write(text.replace("e-03", "e-0x", 1))
            for name in (path, os.path.join(folder, "no_such_table.txt")):
                with self.subTest(name), self.assertRaises(measure.MeasureError):
                    model.divider_betas(name)


# OPEN LOOP

class OpenLoop(unittest.TestCase):
    def test_single_pole_amplifier(self):
        with tempfile.TemporaryDirectory() as folder:
            write_open_loop(folder, 2.6e6, 2.2, 0.9999, 1 / 64)
            found = model.open_loop(folder)
        self.assertAlmostEqual(found["a0"] / 2.6e6, 1, delta=1e-6)
        self.assertAlmostEqual(found["fp_hz"] / 2.2, 1, delta=1e-6)
        self.assertAlmostEqual(found["gbw_hz"] / (2.6e6 * 2.2), 1, delta=1e-6)
        self.assertAlmostEqual(found["unity_hz"] / (2.6e6 * 2.2), 1, delta=0.02)
        self.assertAlmostEqual(found["ratio"], 0.9999, delta=1e-7)
        self.assertAlmostEqual(found["beta_insitu"] * 64, 1, delta=1e-9)
        loop = 2.6e6 * 0.9999 / 64
        self.assertAlmostEqual(found["gain_held"], 64 / 0.9999 * loop / (1 + loop), delta=1e-6)

    def test_second_pole_leaves_the_low_frequency_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write_open_loop(folder, 1e6, 5.0, 1.002, 1 / 8, second=20e6)
            found = model.open_loop(folder)
        self.assertAlmostEqual(found["ratio"], 1.002, delta=1e-6)
        self.assertAlmostEqual(found["fp_hz"] / 5.0, 1, delta=1e-4)

    def test_closed_loop_bandwidth_and_speed(self):
        # one pole: the held closed loop sits where the loop crosses
        with tempfile.TemporaryDirectory() as folder:
            write_open_loop(folder, 2.6e6, 2.2, 1.0, 1 / 64)
            single = model.open_loop(folder)
        crossing = 2.2 + 2.6e6 * 2.2 / 64
        self.assertAlmostEqual(single["bandwidth_hz"] / crossing, 1, delta=0.01)
        self.assertAlmostEqual(model.speed(single), 1, delta=0.01)
        # a second pole ten times above the crossing raises the bandwidth
        with tempfile.TemporaryDirectory() as folder:
            write_open_loop(folder, 2.6e6, 2.2, 1.0, 1 / 64, second=10 * crossing)
            second = model.open_loop(folder)
        self.assertGreater(model.speed(second), 1.03)
        self.assertLess(model.speed(second), 1.2)
        with self.assertRaises(measure.MeasureError):
            model.speed(dict(single, bandwidth_hz=-1.0))

    def test_no_pole_in_the_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_open_loop(folder, 2.6e6, 1e12, 1.0, 1 / 64)
            with self.assertRaises(measure.MeasureError):
                model.open_loop(folder)

    def test_missing_closed_loop_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_open_loop(folder, 2.6e6, 2.2, 1.0, 1 / 64)
            os.remove(os.path.join(folder, "closed.txt"))
            with self.assertRaises(measure.MeasureError):
                model.open_loop(folder)

    def test_offset(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "held_op.txt")
            with open(path, "w") as handle:
                handle.write("out = 2.56e-05\n")
            self.assertAlmostEqual(model.first_stage_offset(path, 64), 4e-7, delta=1e-15)
            with self.assertRaises(measure.MeasureError):
                model.first_stage_offset(path, 0)
            with open(path, "w") as handle:
                handle.write("v(ap) = 1.65\n")
            with self.assertRaises(measure.MeasureError):
                model.first_stage_offset(path, 64)


# NOISE

class NoiseFit(unittest.TestCase):
    def test_white_and_flicker(self):
        for slope in (0.9, 1.0, 1.14):
            with self.subTest(slope), tempfile.TemporaryDirectory() as folder:
                path = os.path.join(folder, "noise_spectrum.txt")
                write_spectrum(path, 18.8e-9, 8.7e3, slope)
                white, corner, found = model.noise_fit(path)
            self.assertAlmostEqual(white / 18.8e-9, 1, delta=1e-3)
            self.assertAlmostEqual(corner / 8.7e3, 1, delta=0.01)
            self.assertAlmostEqual(found, slope, delta=0.006)

    def test_white_alone(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "noise_spectrum.txt")
            write_spectrum(path, 20e-9, 0.0, 1.0)
            white, corner, _ = model.noise_fit(path)
        self.assertAlmostEqual(white / 20e-9, 1, delta=1e-6)
        self.assertLess(corner, 1e-3)

    def test_broken_spectra_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "noise_spectrum.txt")
            cases = {
                "too few points": "frequency en\n1 2e-8\n10 2e-8\n100 2e-8\n",
                "negative density": "frequency en\n1 2e-8\n10 -2e-8\n100 2e-8\n1000 2e-8\n10000 2e-8\n",
                "garbled": "frequency en\n1 2e-8\n10 two\n100 2e-8\n1000 2e-8\n",
                "no column en": "frequency onoise\n1 2e-8\n10 2e-8\n100 2e-8\n1000 2e-8\n",
            }
            for name, text in cases.items():
                with self.subTest(name):
                    with open(path, "w") as handle:
                        handle.write(text)
                    with self.assertRaises(measure.MeasureError):
                        model.noise_fit(path)
            with self.assertRaises(measure.MeasureError):
                model.noise_fit(os.path.join(folder, "no_such_spectrum.txt"))


class LowFrequencyNoise(unittest.TestCase):
    def test_sine_in_the_band(self):
        interval = 0.01
        values = [3.0 + 1e-6 * math.sin(2 * math.pi * 1.0 * n * interval + 0.3) for n in range(1000)]
        peak_to_peak, rms = model.band_peak_to_peak(values, interval, 0.1, 10)
        self.assertAlmostEqual(peak_to_peak, 2e-6, delta=1e-9)
        self.assertAlmostEqual(rms, 1e-6 / math.sqrt(2), delta=1e-10)

    def test_sines_outside_the_band_are_removed(self):
        interval = 0.01
        values = [1e-6 * math.sin(2 * math.pi * 20.0 * n * interval) + 1e-6 * math.sin(2 * math.pi * 0.05 * n * interval)
                  + 2e-7 * math.cos(2 * math.pi * 10.0 * n * interval) for n in range(2000)]
        peak_to_peak, rms = model.band_peak_to_peak(values, interval, 0.1, 10)
        self.assertAlmostEqual(peak_to_peak, 4e-7, delta=1e-9)
        self.assertAlmostEqual(rms, 2e-7 / math.sqrt(2), delta=1e-10)

    def test_white_noise_rms(self):
        generator = random.Random(5)
        interval, count, density = 1 / 960, 9600, 20e-9
        spread = density * math.sqrt(0.5 / interval)
        values = [generator.gauss(0, spread) for _ in range(count)]
        _, rms = model.band_peak_to_peak(values, interval, 0.1, 10)
        self.assertAlmostEqual(rms / (density * math.sqrt(9.9)), 1, delta=0.15)

    def test_records_that_cannot_hold_the_band_fail(self):
        for values, interval in (([0.0] * 3, 0.01), ([0.0] * 100, 0.01), ([0.0] * 1000, 0.1)):
            with self.subTest(len(values)), self.assertRaises(measure.MeasureError):
                model.band_peak_to_peak(values, interval, 0.1, 10)

    def test_noise_run_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "noise.txt")
            with open(path, "w") as handle:
                handle.write("window out\n")
                for n in range(1005):
                    value = 64e-6 * math.sin(2 * math.pi * 2.5 * (n - 2) * 0.01) if 2 <= n < 1002 else 1.0
                    handle.write(f"{n} {value:.12e}\n")
            peak_to_peak, _ = model.lf_noise(path, 0.01, 64, 10.0)
            self.assertAlmostEqual(peak_to_peak, 2e-6, delta=1e-9)
            for gain, seconds in ((0, 10.0), (64, 10.1)):
                with self.subTest(gain=gain, seconds=seconds), self.assertRaises(measure.MeasureError):
                    model.lf_noise(path, 0.01, gain, seconds)
            with open(path, "a") as handle:
                handle.write("1005 nan\n")
            with self.assertRaises(measure.MeasureError):
                model.lf_noise(path, 0.01, 64, 10.0)

    def test_diff_pct(self):
        self.assertAlmostEqual(model.diff_pct(64.064, 64), 0.1, delta=1e-9)
        with self.assertRaises(measure.MeasureError):
            model.diff_pct(64, 0)


# HELD PHASES

def write_held(folder, out, gain, start=None):
    with open(os.path.join(folder, "held_op.txt"), "w") as handle:
        handle.write(f"out = {out:.12e}\n")
    start = out if start is None else start
    with open(os.path.join(folder, "held_step.txt"), "w") as handle:
        handle.write("v-sweep out\n")
        handle.write(f"0.000000000000e+00 {start:.12e}\n")
        handle.write(f"2.000000000000e-03 {start + gain * 2e-3:.12e}\n")


class HeldPhases(unittest.TestCase):
    def test_output_and_gain(self):
        with tempfile.TemporaryDirectory() as folder:
            write_held(folder, 3.2e-4, 64.005)
            out, gain = model.held_output(folder)
        self.assertAlmostEqual(out, 3.2e-4, delta=1e-15)
        self.assertAlmostEqual(gain, 64.005, delta=1e-6)

    def test_offsets_in_both_orders(self):
        # phase A at 64 * (5 uV + 1 mV), phase B at 64 * (5 uV - 1 mV)
        vos, static = model.chop_offsets(64 * 1.005e-3, 64 * -0.995e-3, 64)
        self.assertAlmostEqual(vos, 1e-3, delta=1e-12)
        self.assertAlmostEqual(static, 5e-6, delta=1e-12)
        vos, static = model.chop_offsets(64 * -0.995e-3, 64 * 1.005e-3, 64)
        self.assertAlmostEqual(vos, -1e-3, delta=1e-12)
        self.assertAlmostEqual(static, 5e-6, delta=1e-12)
        with self.assertRaises(measure.MeasureError):
            model.chop_offsets(1e-3, 0, 0)

    def test_broken_runs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_held(folder, 3.2e-4, 64.0, start=3.3e-4)
            with self.assertRaises(measure.MeasureError):
                model.held_output(folder)
            write_held(folder, 3.2e-4, 64.0)
            os.remove(os.path.join(folder, "held_step.txt"))
            with self.assertRaises(measure.MeasureError):
                model.held_output(folder)
            write_held(folder, 3.2e-4, 64.0)
            with open(os.path.join(folder, "held_op.txt"), "w") as handle:
                handle.write("out = three\n")
            with self.assertRaises(measure.MeasureError):
                model.held_output(folder)

    def test_model_held_gains(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "held.txt")
            with open(path, "w") as handle:
                handle.write("code gain64 gain8\n0 63.5 7.94\n16 64.0 8.0\n31 64.5 8.06\n")
            gains = model.model_held_gains(path)
            self.assertEqual(sorted(gains), [0, 16, 31])
            self.assertAlmostEqual(gains[31]["64"], 64.5, delta=1e-12)
            self.assertAlmostEqual(gains[0]["8"], 7.94, delta=1e-12)
            with open(path, "w") as handle:
                handle.write("code gain64 gain8\n0 63.5 7.94\n0 64.0 8.0\n31 64.5 8.06\n")
            with self.assertRaises(measure.MeasureError):
                model.model_held_gains(path)


# CHOPPED WAVEFORMS

PERIOD = 32 / 1.2288e6
HALF_CYCLE = PERIOD / 64


def synthetic_chop(kick_off=3.6e-4, kick_on=-3e-4, square=0.0, tau=1.5e-6, periods=3.0, step=0.0, offset=0.0,
                   points=20):
    """(time, out, steering, settings) of a chopped run: steering +1 for 29 half-cycles, a dump of 3, -1 for 29,
    a dump of 3, starting 24 half-cycles in, so that the period before the step holds two whole dumps; kicks as the model has them, a square wave of +-square/2 and a first-order settling after each
    phase change. A step of step V starts at 1.5 periods and settles with tau. points: samples a half-cycle."""
    dt = HALF_CYCLE / points
    count = int(periods * PERIOD / dt) + 3
    time, out, steering = [], [], []
    level, sign, target = 0.0, 1, 0.0
    step_time = 1.5 * PERIOD
    for n in range(count):
        t = n * dt
        slot = (int(round(t / HALF_CYCLE, 9)) + 24) % 64
        now = 1 if slot < 29 else 0 if slot < 32 else -1 if slot < 61 else 0
        if now != sign:
            level += kick_off * sign + kick_on * now
            sign = now
        goal = offset + sign * square / 2 + (step if t >= step_time else 0.0)
        if sign != 0:
            target = goal
            level = target + (level - target) * math.exp(-dt / tau)
        time.append(t)
        out.append(level)
        steering.append(float(sign))
    given = {"step_time": step_time, "end_time": step_time + 1.0 * PERIOD if periods < 3 else step_time + 1.5 * PERIOD,
             "period": PERIOD}
    return time, out, steering, given


class ChoppedFigures(unittest.TestCase):
    def test_kicks(self):
        for kick_off, kick_on in ((3.6e-4, -3e-4), (-3e-4, 3.6e-4)):
            with self.subTest(kick_off=kick_off):
                time, out, steering, given = synthetic_chop(kick_off, kick_on)
                found_off, found_on = model.kicks(time, out, steering, *model.before_window(given))
                self.assertAlmostEqual(found_off / kick_off, 1, delta=0.01)
                self.assertAlmostEqual(found_on / kick_on, 1, delta=0.05)

    def test_kicks_beside_a_square_wave(self):
        # the square wave that the loop leaves moves the output towards the new phase's level after each dump
        for square in (1e-3, -1e-3):
            with self.subTest(square):
                time, out, steering, given = synthetic_chop(3.6e-4, -3e-4, square=square, tau=1.5e-6, points=200)
                found_off, found_on = model.kicks(time, out, steering, *model.before_window(given), tau=1.5e-6)
                self.assertAlmostEqual(found_off / 3.6e-4, 1, delta=0.02)
                self.assertAlmostEqual(found_on / -3e-4, 1, delta=0.02)
        # where the new level lies beyond the kick, the deviation alone reads the approach as kick
        _, plain_on = model.kicks(time, out, steering, *model.before_window(given))
        self.assertGreater(plain_on / -3e-4, 1.05)

    def test_too_few_dumps_fail(self):
        time, out, steering, given = synthetic_chop()
        with self.assertRaises(measure.MeasureError):
            model.kicks(time, out, steering, 0, 0.3 * PERIOD)

    def test_square_wave_in_both_orders(self):
        for square in (1e-3, -1e-3):
            with self.subTest(square):
                time, out, steering, given = synthetic_chop(square=square)
                found = model.square_wave(time, out, steering, *model.chopping_window(given))
                self.assertAlmostEqual(found, abs(square), delta=2e-5)

    def test_ripple_and_offset(self):
        time, out, steering, given = synthetic_chop(kick_off=0, kick_on=0, square=2e-3, offset=1e-4)
        self.assertAlmostEqual(model.ripple(time, out, given), 2e-3, delta=1e-5)
        self.assertAlmostEqual(model.chop_offset(time, out, given, 64) * 64 / 1e-4, 1, delta=0.02)
        with self.assertRaises(measure.MeasureError):
            model.chop_offset(time, out, given, 0)

    def test_settling(self):
        # first order: the step is within 0.1% after tau * ln(1000), plus any dump that holds it
        for tau in (1e-6, 1.5e-6):
            with self.subTest(tau):
                time, out, steering, given = synthetic_chop(square=1e-3, tau=tau, step=0.128)
                expected = tau * math.log(1000)
                settled = model.settle_time(time, out, given)
                self.assertGreater(settled, expected - 0.05e-6)
                self.assertLess(settled, expected + 3 * HALF_CYCLE + 0.05e-6)

    def test_no_step_fails(self):
        time, out, steering, given = synthetic_chop()
        with self.assertRaises(measure.MeasureError):
            model.settle_time(time, out, given)

    def test_chopped_files(self):
        with tempfile.TemporaryDirectory() as folder:
            time, out, steering, given = synthetic_chop(step=0.128)
            with open(os.path.join(folder, "chopped.txt"), "w") as handle:
                handle.write("time out steering\n")
                for row in zip(time, out, steering):
                    handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
            with open(os.path.join(folder, "settings.txt"), "w") as handle:
                handle.write("".join(f"{name} = {value:.11e}\n" for name, value in given.items()))
            table, found = model.chopped_wave(folder)
            self.assertAlmostEqual(model.step_gain(table["time"], table["out"], found) / 64, 1, delta=1e-4)
            with open(os.path.join(folder, "settings.txt"), "w") as handle:
                handle.write("step_time = 1e-5\n")
            table, found = model.chopped_wave(folder)
            with self.assertRaises(measure.MeasureError):
                model.step_gain(table["time"], table["out"], found)
            os.remove(os.path.join(folder, "chopped.txt"))
            with self.assertRaises(measure.MeasureError):
                model.chopped_wave(folder)


# RIPPLE-REDUCTION LOOP

RRL_TRUE = {"gain": 0.24, "gm3": -9.5e-6, "intercept": 1.0e-9, "edge0": -4e-4, "tau": 3.7e-3, "slew": 18.0,
            "pedestal": -2.2e-4, "slope": 5e-4, "overshoot": 0.016, "droop": -3.4, "reach": 1.96e-6, "knee": 3.4,
            "op": 3.6e-3}


def rrl_leak(level, span, truth):
    """The integrator's level after span seconds of the tanh leak, stepped exactly."""
    scale = truth["slew"] * truth["tau"]
    return scale * math.asinh(math.sinh(level / scale) * math.exp(-span / truth["tau"]))


def pwl_level(points, time):
    """A PWL source's level, held after its last point."""
    if time >= points[-1][0]:
        return points[-1][1]
    return measure._value_at([when for when, _ in points], [level for _, level in points], time)


def write_rrl_run(path, truth=RRL_TRUE, drive_scale=1.0):
    """A block run of rrl built from known parameters: the integrator takes each edge in phase B and the
    switches' charge as steer_b falls, and leaks in between; the hold takes the integrator at half-cycle 1
    and droops after, and Gm3 clamps."""
    period = 32 / 1.2288e6
    half = period / 64
    first = 2e-6
    edges = model.rrl_edges()
    drive = model.rrl_drive(edges, first, period)

    def driven(time):
        return drive_scale * pwl_level(drive, time)

    def correction(held):
        return model.soft_clamp(truth["gm3"] * held + truth["intercept"], truth["reach"], truth["knee"])

    op = truth["op"]
    level, held = 0.0, op
    rows = [(0.0, correction(op), op, op, driven(0.0))]
    for k, edge in enumerate(edges):
        start = first + k * period
        if k > 0:
            step = op + level - (held + truth["droop"] * 63 * half)
            held = op + level + truth["pedestal"] + truth["slope"] * level + truth["overshoot"] * step
        else:
            held = op + level + truth["pedestal"]
        for n in range(64):
            now = held + truth["droop"] * max(n - 1, 0) * half
            rows.append((start + n * half, correction(now), op + level, now, driven(start + n * half)))
            level = rrl_leak(level, half, truth)
            if n == 40:
                level += truth["gain"] * edge
            if n == 62:
                level += truth["gain"] * truth["edge0"]
    with open(path, "w") as handle:
        handle.write("time correction integrator held out\n")
        for row in rows:
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")
    return first, period


class Loop(unittest.TestCase):
    def test_block_run_gives_its_parameters(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "rrl.txt")
            first, period = write_rrl_run(path)
            found = model.rrl_fit(path, first, period)
        truth = RRL_TRUE
        self.assertAlmostEqual(found["rrl_k"] / (truth["gm3"] * truth["gain"]), 1, delta=0.01)
        self.assertAlmostEqual(found["rrl_edge0"] / truth["edge0"], 1, delta=0.03)
        self.assertAlmostEqual(found["rrl_pedestal"] / (truth["gm3"] * truth["pedestal"]), 1, delta=0.03)
        self.assertAlmostEqual(found["rrl_overshoot"] / truth["overshoot"], 1, delta=0.05)
        self.assertAlmostEqual(found["rrl_droop"] / (truth["gm3"] * truth["droop"]), 1, delta=0.01)
        self.assertAlmostEqual(found["rrl_op"] / (truth["gm3"] * truth["op"] + truth["intercept"]), 1, delta=1e-4)
        self.assertAlmostEqual(found["rrl_reach"] / truth["reach"], 1, delta=0.01)
        self.assertAlmostEqual(found["rrl_knee"], truth["knee"], delta=0.1)
        self.assertAlmostEqual(found["rrl_tau"] / truth["tau"], 1, delta=0.1)
        self.assertAlmostEqual(found["rrl_slew"] / (-truth["gm3"] * truth["slew"]), 1, delta=0.1)

    def test_wrong_drive_or_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "rrl.txt")
            first, period = write_rrl_run(path, drive_scale=2.0)
            with self.assertRaises(measure.MeasureError):
                model.rrl_fit(path, first, period)
            first, period = write_rrl_run(path)
            with open(path) as handle:
                text = handle.read()
            with open(path, "w") as handle:
                handle.write(text.replace("integrator", "int_out", 1))
            with self.assertRaises(measure.MeasureError):
                model.rrl_fit(path, first, period)
            with self.assertRaises(measure.MeasureError):
                model.rrl_fit(os.path.join(folder, "no_such_run.txt"), first, period)

    def test_block_that_does_not_integrate_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "rrl.txt")
            first, period = write_rrl_run(path, dict(RRL_TRUE, gain=0.0))
            with self.assertRaises(measure.MeasureError):
                model.rrl_fit(path, first, period)

    def write_loop(self, folder, levels, pedestal=2.1e-4, overshoot=0.033, droop=-2.2):
        """loop.txt of a chopped run: the integrator moves to levels[k] in phase B of period k - 1 and hold k
        takes it at half-cycle 1 of period k, as the model has it."""
        period = 32 / 1.2288e6
        half = period / 64
        given = {"step_time": 5 * period + half + 1e-6, "period": period, "end_time": 7 * period}
        start = given["step_time"] - 5 * period - half
        held, rows = levels[0] + pedestal, []
        for k, level in enumerate(levels):
            if k > 0:
                before = held + droop * 63 * half
                held = level + pedestal + overshoot * (level - before)
            following = levels[min(k + 1, len(levels) - 1)]
            for n in range(64):
                rows.append((start + (k * 64 + n) * half, level if n < 40 else following,
                             held + droop * max(n - 1, 0) * half))
        with open(os.path.join(folder, "loop.txt"), "w") as handle:
            handle.write("time integrator held\n")
            handle.write("0 0 0\n")
            for row in rows:
                handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")
        return given

    def test_hold_in_place(self):
        with tempfile.TemporaryDirectory() as folder:
            given = self.write_loop(folder, [3.9e-3, 0.3e-3, 0.0, -0.15e-3, -0.14e-3])
            pedestal, overshoot, droop = model.hold_in_place(folder, given, -9.5e-6, 0.016)
            self.assertAlmostEqual(pedestal / (-9.5e-6 * 2.1e-4), 1, delta=0.01)
            self.assertAlmostEqual(overshoot / 0.033, 1, delta=0.01)
            self.assertAlmostEqual(droop / (-9.5e-6 * -2.2), 1, delta=0.01)
            # steps too small to tell the overshoot: the one given stands
            given = self.write_loop(folder, [0.1e-3, 0.0, -0.1e-3, 0.0, 0.1e-3], overshoot=0.016)
            pedestal, overshoot, _ = model.hold_in_place(folder, given, -9.5e-6, 0.016)
            self.assertEqual(overshoot, 0.016)
            self.assertAlmostEqual(pedestal / (-9.5e-6 * 2.1e-4), 1, delta=0.01)
            os.remove(os.path.join(folder, "loop.txt"))
            with self.assertRaises(measure.MeasureError):
                model.hold_in_place(folder, given, -9.5e-6, 0.016)

    def test_drive_edges(self):
        period = 32 / 1.2288e6
        half = period / 64
        points = model.rrl_drive([0.02, -0.3], 2e-6, period)
        for k, edge in enumerate((0.02, -0.3)):
            start = 2e-6 + k * period
            self.assertAlmostEqual(pwl_level(points, start + 30 * half), -edge / 2, delta=1e-12)
            self.assertAlmostEqual(pwl_level(points, start + 62 * half), edge / 2, delta=1e-12)
        with self.assertRaises(measure.MeasureError):
            model.rrl_drive([0.02], 2e-6, period, ramp=12e-6)

    def test_leak_in_both_orders(self):
        # linear: the rate is in proportion to the level
        for points in (((0.07, 0.07 / 3e-3), (0.35, 0.35 / 3e-3)), ((0.35, 0.35 / 3e-3), (0.07, 0.07 / 3e-3))):
            with self.subTest(points):
                tau, largest = model.leak_fit(*points)
                self.assertAlmostEqual(tau / 3e-3, 1, delta=1e-9)
                self.assertEqual(largest, 0.0)
        # saturating, towards the operating point from below as well
        rate = [(level, 18 * math.tanh(level / (18 * 3.7e-3))) for level in (0.07, 0.35)]
        for points in (rate, rate[::-1], [(-level, -value) for level, value in rate]):
            with self.subTest(points):
                tau, largest = model.leak_fit(*points)
                self.assertAlmostEqual(tau / 3.7e-3, 1, delta=1e-6)
                self.assertAlmostEqual(largest / 18, 1, delta=1e-6)
        for points in (((0.07, -1.0), (0.35, 5.0)), ((0.07, 1.0), (0.08, 1.1)), ((0.07, 2.0), (0.35, 1.0))):
            with self.subTest(points), self.assertRaises(measure.MeasureError):
                model.leak_fit(*points)

    def test_clamp_fit(self):
        values = [2e-8 * k for k in range(-200, 201, 7)]
        currents = [model.soft_clamp(value, 1.96e-6, 3.4) for value in values]
        reach, knee, error = model.clamp_fit(values, currents)
        self.assertAlmostEqual(reach / 1.96e-6, 1, delta=1e-3)
        self.assertAlmostEqual(knee, 3.4, delta=0.05)
        self.assertLess(error, 1e-10)
        self.assertAlmostEqual(model.soft_clamp(1e-3, 1.96e-6, 3.4) / 1.96e-6, 1, delta=1e-6)
        self.assertAlmostEqual(model.soft_clamp(-1e-9, 1.96e-6, 3.4) / -1e-9, 1, delta=1e-6)
        with self.assertRaises(measure.MeasureError):
            model.clamp_fit(values[:5], [value for value in values[:5]])

    def test_correction_gm(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "held_correction.txt")
            for gm1 in (3.2e-4, -3.2e-4):
                with self.subTest(gm1):
                    moved = -2 * model.RRL_PROBE * 64 / gm1
                    with open(path, "w") as handle:
                        handle.write(f"v-sweep out\n0 1e-3\n1e-08 {1e-3 + moved:.15e}\n")
                    self.assertAlmostEqual(model.correction_gm(folder, 64) / gm1, 1, delta=1e-9)
            with open(path, "w") as handle:
                handle.write("v-sweep out\n0 1e-3\n2e-08 2e-3\n")
            with self.assertRaises(measure.MeasureError):
                model.correction_gm(folder, 64)
            os.remove(path)
            with self.assertRaises(measure.MeasureError):
                model.correction_gm(folder, 64)

    def test_loop_share(self):
        self.assertAlmostEqual(model.loop_share(64, -2.3e-6, 3.2e-4), 0.92, delta=1e-9)
        self.assertAlmostEqual(model.loop_share(64, 2.3e-6, 3.2e-4), -0.92, delta=1e-9)
        with self.assertRaises(measure.MeasureError):
            model.loop_share(64, -2.3e-6, 0)

    def test_windows_on_the_grid(self):
        period = 32 / 1.2288e6
        half = period / 64
        given = {"step_time": period / 128 + 3 * period + half, "period": period}
        start, stop = model.kick_window(given)
        self.assertAlmostEqual((start - period / 128) / half, 2 * 64 - 2, delta=1e-6)
        self.assertAlmostEqual(stop - start, period, delta=1e-15)
        # the synthetic run's phase A ends at half-cycle 5 of each period and phase B at 37
        time, out, steering, synthetic = synthetic_chop(square=2e-3)
        edges = model.sensed_edges(time, out, dict(synthetic, step_time=(231 + 128) * HALF_CYCLE))
        self.assertEqual(len(edges), 2)
        for edge in edges:
            self.assertAlmostEqual(edge / -2e-3, 1, delta=0.01)
        time, out, steering, synthetic = synthetic_chop(square=-2e-3)
        self.assertAlmostEqual(model.sensed_edges(time, out, dict(synthetic, step_time=(231 + 128) * HALF_CYCLE))[0] / 2e-3, 1,
                               delta=0.01)
        with self.assertRaises(measure.MeasureError):
            model.sensed_edges(time[:100], out[:100], dict(synthetic, step_time=(231 + 128) * HALF_CYCLE))

    def test_closed_loop_tau(self):
        held = {"fp_hz": 2.2, "a0": 2.6e6, "ratio": 0.9999}
        self.assertAlmostEqual(model.closed_loop_tau(held, 1 / 64, 1.05)
                               * 2 * math.pi * 2.2 * 1.05 * (1 + 2.6e6 * 0.9999 / 64), 1, delta=1e-12)
        with self.assertRaises(measure.MeasureError):
            model.closed_loop_tau(dict(held, fp_hz=0.0), 1 / 64)


# SEQUENCER IN THE TRANSISTOR RUN

class Sequencer(unittest.TestCase):
    def test_a_sequencer_that_did_not_run_fails(self):
        saved = command_bench.SEQUENCER
        with tempfile.TemporaryDirectory() as folder:
            log = os.path.join(folder, "ngspice.log")
            with open(log, "w") as handle:
                handle.write("Instance: a.xlogic.asequencer   Message: Warning: mismatched XSPICE/co-simulator "
                             "input counts: 2/0.\n")
            try:
                command_bench.SEQUENCER = command_bench.Path(log)
                with self.assertRaises(measure.MeasureError):
                    command_bench.check_run(log)
                with open(log, "w") as handle:
                    handle.write("No. of Data Rows : 5221\n")
                command_bench.check_run(log)
                command_bench.SEQUENCER = command_bench.Path(folder) / "no_such.vvp"
                with self.assertRaises(measure.MeasureError):
                    command_bench.check_run(log)
            finally:
                command_bench.SEQUENCER = saved


# DEFAULTS

MODEL_TEXT = """module m #(
    parameter real    A0        = 2.5e6,          // DC gain
    parameter real    FP        = 0.25,
    parameter real    SPEED64   = 1.0,
    parameter real    R64       = 1.0,
    parameter real    R8        = 1.0,
    parameter real    VOS       = 0.0,
    parameter real    VRES64    = 0.0,
    parameter real    VRES8     = 0.0,
    parameter real    KICK_OFF64 = 0.0,
    parameter real    KICK_ON64  = 0.0,
    parameter real    KICK_OFF8  = 0.0,
    parameter real    KICK_ON8   = 0.0,
    parameter real    EN_WHITE  = 20e-9,
    parameter real    F_CORNER  = 1e3,
    parameter real    FLICKER_SLOPE = 1.0,
    parameter real    FLICKER_LOW_HZ = 1e-3,
    parameter integer RRL       = 1,
    parameter real    RRL_K     = 0.0,             // A/V
    parameter real    RRL_EDGE0 = 0.0,
    parameter real    RRL_PEDESTAL = 0.0,
    parameter real    RRL_OVERSHOOT = 0.0,
    parameter real    RRL_DROOP = 0.0,
    parameter real    RRL_OP    = 0.0,
    parameter real    RRL_REACH = 1e-6,
    parameter real    RRL_KNEE  = 2.0,
    parameter real    RRL_TAU   = 1e-3,
    parameter real    RRL_SLEW  = 0.0,
    parameter real    GM1       = 3e-4
);
    task t;
        // BETAS TT BEGIN
        beta64[0] = 1;
        // BETAS TT END
    endtask
endmodule
"""


def fit_values():
    fit = {"a0": 2.62e6, "fp": 2.2, "speed64": 1.05, "r64": 0.9999, "r8": 0.9998, "vos": 4e-7, "vres64": 1.5e-6, "vres8": -2e-6,
           "kick_off64": 3.6e-4, "kick_on64": -3e-4, "kick_off8": 3.5e-4, "kick_on8": -2e-4, "en_white": 1.88e-8,
           "f_corner": 8760.0, "flicker_slope": 1.14, "gm1": 3.2e-4, "rrl_k": -2.3e-6, "rrl_edge0": -3.8e-4,
           "rrl_pedestal": 2.1e-9, "rrl_overshoot": 0.016, "rrl_droop": 3.2e-5, "rrl_op": -3.4e-8, "rrl_reach": 1.96e-6,
           "rrl_knee": 3.4, "rrl_tau": 3.7e-3, "rrl_slew": 1.7e-4}
    for name in ("64", "8"):
        for code in range(32):
            fit[f"beta{name}_{code}"] = beta_of(name, code)
    return fit


class Defaults(unittest.TestCase):
    def test_fit_written_into_the_model(self):
        text = commit_model_fit.with_fit(MODEL_TEXT, fit_values())
        self.assertIn("parameter real    A0        = 2620000,        // DC gain", text)
        self.assertIn("parameter real    FLICKER_SLOPE = 1.14,", text)
        self.assertIn("parameter real    SPEED64   = 1.05,", text)
        self.assertIn("parameter real    KICK_ON64  = -0.0003,", text)
        self.assertIn("parameter real    VRES8     = -2e-06,", text)
        self.assertIn("parameter real    FLICKER_LOW_HZ = 1e-3,", text)
        self.assertIn("parameter real    RRL_K     = -2.3e-06,        // A/V", text)
        self.assertIn("parameter real    GM1       = 0.00032", text)
        self.assertIn("parameter integer RRL       = 1,", text)
        self.assertIn("        beta64[16] = 0.015625;", text)
        self.assertIn("        beta8[31] = 0.1240625;", text)
        self.assertNotIn("beta64[0] = 1;", text)
        self.assertEqual(commit_model_fit.with_fit(text, fit_values()), text)

    def test_missing_value_or_marker_fails(self):
        fit = fit_values()
        del fit["beta8_5"]
        with self.assertRaises(KeyError):
            commit_model_fit.with_fit(MODEL_TEXT, fit)
        with self.assertRaises(measure.MeasureError):
            commit_model_fit.with_fit(MODEL_TEXT.replace("// BETAS TT END", ""), fit_values())
        with self.assertRaises(measure.MeasureError):
            commit_model_fit.with_fit(MODEL_TEXT.replace("R64", "RX"), fit_values())


# THE MODEL IN ICARUS

def quiet(**given):
    """Plusargs that zero the offset left by chopping and the kicks, but for those given."""
    terms = {name: 0 for name in ("vres64", "vres8", "kick_off64", "kick_on64", "kick_off8", "kick_on8", "rrl")}
    return [f"+{name}={value}" for name, value in {**terms, **given}.items()]


@unittest.skipUnless(shutil.which("iverilog"), "needs Icarus Verilog")
class ModelRuns(unittest.TestCase):
    """The step top of the model bench with the real sequencer, against the model's own equations."""

    def step(self, folder, *plusargs):
        sources = [os.path.join(ROOT, path) for path in
                   ("benches/model_bench.sv", "model/violet_chop_model.sv", "rtl/chop_sequencer.sv")]
        subprocess.run(["iverilog", "-g2012", "-s", "model_step", "-o", "bench.vvp", *sources], cwd=folder,
                       check=True, capture_output=True)
        subprocess.run(["vvp", "-n", "bench.vvp", "+noise=0", *plusargs], cwd=folder, check=True, capture_output=True)
        return trim.chopped_run(folder)

    def test_chopped_gain_is_the_held_equation(self):
        a0, r64, r8, beta64, beta8 = 2e6, 1.001, 0.999, 1 / 64.5, 1 / 7.9
        with tempfile.TemporaryDirectory() as folder:
            gains, levels = self.step(folder, f"+a0={a0}", "+fp=3", f"+r64={r64}", f"+r8={r8}",
                                      f"+beta64_16={beta64}", f"+beta8_16={beta8}", "+vos=5e-6", *quiet())
            table = measure.read_table(os.path.join(folder, "chopped.txt"))
            given = measure.settings(os.path.join(folder, "settings.txt"))
        steering = 11.393 / 13.0208      # the steering share of each half period
        for name, ratio, beta in (("64", r64, beta64), ("8", r8, beta8)):
            loop = a0 * steering * ratio * beta
            expected = 1 / (ratio * beta) * loop / (1 + loop)
            self.assertAlmostEqual(gains[name] / expected, 1, delta=2e-5)
            # the 5 uV first-stage offset chops into a ripple that averages out
            time, output = table["time"], table[f"out{name}"]
            before = measure.average(time, output, given["step_time"] - given["period"], given["step_time"])
            ripple = measure.peak_to_peak(time, output, given["step_time"] - given["period"], given["step_time"])
            self.assertLess(abs(before), 0.02 * 5e-6 / (ratio * beta))
            self.assertGreater(ripple, 10 * abs(before))

    def test_kicks_and_offset_left_by_chopping(self):
        with tempfile.TemporaryDirectory() as folder:
            self.step(folder, "+vos=0", *quiet(kick_off64=1e-3))
            table, given = model.chopped_wave(folder)
            time = table["time"]
            # each dump holds +-1 mV, so the ripple is 2 mV and averages out
            self.assertAlmostEqual(model.ripple(time, table["out64"], given), 2e-3, delta=2e-5)
            self.assertLess(abs(measure.average(time, table["out64"], *model.before_window(given))), 2e-5)
            self.assertLess(model.ripple(time, table["out8"], given), 1e-6)
        with tempfile.TemporaryDirectory() as folder:
            self.step(folder, "+vos=0", *quiet(vres64=5e-6, vres8=-5e-6))
            table, given = model.chopped_wave(folder)
            for name, offset in (("64", 5e-6), ("8", -5e-6)):
                gain = model.step_gain(table["time"], table[f"out{name}"], given)
                found = model.chop_offset(table["time"], table[f"out{name}"], given, gain)
                self.assertAlmostEqual(found / offset, 1, delta=0.01)

    def test_held_top_is_the_held_equation(self):
        a0, r64, r8 = 2e6, 1.001, 0.999
        betas = {"64": {0: 1 / 63, 16: 1 / 64, 31: 1 / 65}, "8": {0: 1 / 7.9, 16: 1 / 8, 31: 1 / 8.1}}
        words = [f"+beta{name}_{code}={beta}" for name, table in betas.items() for code, beta in table.items()]
        sources = [os.path.join(ROOT, path) for path in
                   ("benches/model_bench.sv", "model/violet_chop_model.sv", "rtl/chop_sequencer.sv")]
        with tempfile.TemporaryDirectory() as folder:
            subprocess.run(["iverilog", "-g2012", "-s", "model_held", "-o", "bench.vvp", *sources], cwd=folder,
                           check=True, capture_output=True)
            subprocess.run(["vvp", "-n", "bench.vvp", "+noise=0", f"+a0={a0}", f"+r64={r64}", f"+r8={r8}",
                            "+vres64=1e-4", *words], cwd=folder, check=True, capture_output=True)
            gains = model.model_held_gains(os.path.join(folder, "held.txt"))
        for name, ratio in (("64", r64), ("8", r8)):
            for code, beta in betas[name].items():
                expected = 1 / (ratio * beta) / (1 + 1 / (a0 * ratio * beta))
                self.assertAlmostEqual(gains[code][name] / expected, 1, delta=1e-9)

    def test_trim_code_picks_its_divider_ratio(self):
        with tempfile.TemporaryDirectory() as folder:
            gains, _ = self.step(folder, "+code64=3", "+beta64_3=0.0155", "+beta64_16=0.02", "+a0=1e9", "+fp=0.01",
                                 "+vos=0", *quiet())
        self.assertAlmostEqual(gains["64"] * 0.0155 * commit_model_fit_r64(), 1, delta=1e-5)


class LoopRuns(unittest.TestCase):
    """The model's loop in the step top, against its equations: q = -2 * gain * K / gm1."""

    GAIN = 64 / 1.0001          # settled phase level over the input at a0 = 1e9 (r = 1, beta = 1 / 64)

    def edges(self, *plusargs, rrl=1):
        # plusargs come first: the model takes the first of a name
        words = [*plusargs, "+a0=1e9", "+fp=0.01", "+r64=1", "+beta64_16=0.015625", "+gm1=3e-4", "+rrl_edge0=0",
                 "+rrl_pedestal=0", "+rrl_overshoot=0", "+rrl_droop=0", "+rrl_op=0", "+rrl_reach=1", "+rrl_knee=2",
                 "+rrl_tau=0", "+rrl_slew=0", *quiet(rrl=rrl)]
        with tempfile.TemporaryDirectory() as folder:
            ModelRuns.step(self, folder, *words)
            table, given = model.chopped_wave(folder)
            return model.sensed_edges(table["time"], table["out64"], given)

    def k_for(self, share):
        return -share * 3e-4 / (2 * 64)

    def test_each_sample_removes_q(self):
        for share in (0.5, 0.8):
            with self.subTest(share):
                edges = self.edges("+vos=1e-4", f"+rrl_k={self.k_for(share)}")
                self.assertAlmostEqual(edges[0] / (-2 * self.GAIN * 1e-4), 1, delta=0.01)
                for earlier, later in zip(edges[:2], edges[1:3]):
                    self.assertAlmostEqual(later / earlier, 1 - share, delta=0.01)

    def test_loop_off_and_wrong_sign(self):
        edges = self.edges("+vos=1e-4", f"+rrl_k={self.k_for(0.5)}", rrl=0)
        for edge in edges[:3]:
            self.assertAlmostEqual(edge / (-2 * self.GAIN * 1e-4), 1, delta=0.01)
        edges = self.edges("+vos=1e-4", f"+rrl_k={-self.k_for(0.5)}")
        self.assertAlmostEqual(edges[1] / edges[0], 1.5, delta=0.01)

    def test_clamp(self):
        # the reach corrects 3.33 mV of the 5 mV; the hard clamp leaves the rest
        edges = self.edges("+vos=5e-3", f"+rrl_k={self.k_for(0.5)}", "+rrl_reach=1e-6",
                           "+rrl_knee=60")
        self.assertAlmostEqual(edges[2] / (-2 * self.GAIN * (5e-3 - 1e-6 / 3e-4)), 1, delta=0.01)

    def test_droop(self):
        # the correction ramps from the hold's opening at half-cycle 1: 30 half-cycles to the end of phase A,
        # 62 to the end of phase B, and the output follows it one closed-loop time constant late
        lag = 64 / (2 * math.pi * 0.01 * 1e9) + model.EDGE_LEAD
        edges = self.edges("+vos=0", "+rrl_k=0", "+rrl_droop=1e-3")
        self.assertAlmostEqual(edges[1] / (self.GAIN * 1e-3 * (92 * PERIOD / 64 - 2 * lag) / 3e-4), 1, delta=0.01)

    def test_switch_charge_and_pedestal(self):
        edges = self.edges("+vos=0", f"+rrl_k={self.k_for(1.0)}", "+rrl_edge0=1e-3")
        self.assertAlmostEqual(edges[2] / -1e-3, 1, delta=0.02)
        # without a loop gain the pedestal stays: -I / gm1 at the input
        edges = self.edges("+vos=0", "+rrl_k=0", "+rrl_pedestal=3e-8")
        self.assertAlmostEqual(edges[1] / (2 * self.GAIN * 1e-4), 1, delta=0.01)

    def expected(self, vos, share, tau, slew, count=3):
        """Edges of the loop's own recursion: the hold taken at half-cycle 1 sets the period's correction, the
        integrator leaks and takes the period's edge at half-cycle 63."""
        gm1, k = 3e-4, self.k_for(share)

        def leak(value, span):
            if slew == 0:
                return value * math.exp(-span / tau)
            scale = slew * tau
            return scale * math.asinh(math.sinh(value / scale) * math.exp(-span / tau))

        held, edges = 0.0, []
        for _ in range(count):
            edge = -2 * self.GAIN * (vos - held / gm1)
            edges.append(edge)
            held = leak(leak(held, 62 * PERIOD / 64) + k * edge, 2 * PERIOD / 64)
        return edges

    def test_leak(self):
        for tau, slew in ((10 * PERIOD, 0.0), (PERIOD, 1e-3)):
            with self.subTest(tau=tau, slew=slew):
                edges = self.edges("+vos=1e-3", f"+rrl_k={self.k_for(1.0)}", f"+rrl_tau={tau}", f"+rrl_slew={slew}")
                expected = self.expected(1e-3, 1.0, tau, slew)
                self.assertAlmostEqual(edges[2] / expected[2], 1, delta=0.02)
        # beyond RRL_SLEW * RRL_TAU the leak is far less than linear
        linear = self.expected(1e-3, 1.0, PERIOD, 0.0)
        self.assertLess(edges[2] / linear[2], 0.5)


def commit_model_fit_r64():
    """The model's default R64, read from its source."""
    with open(os.path.join(ROOT, "model", "violet_chop_model.sv")) as handle:
        for line in handle:
            words = line.replace("=", " ").replace(",", " ").split()
            if words[:3] == ["parameter", "real", "R64"]:
                return float(words[3])
    raise AssertionError("the model has no R64 default")


if __name__ == "__main__":
    unittest.main()
