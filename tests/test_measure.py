"""Tests of the testbenches' measurement code, on signals with known answers."""

import cmath
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

import bias_startup  # noqa: E402
import closed_loop  # noqa: E402
import core_offset  # noqa: E402
import lockup  # noqa: E402
import loop_gain  # noqa: E402
import measure  # noqa: E402
import offset  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 32 / 1.2288e6


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_settings(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {value:.12e}\n")


def square(t, low, high, period, delay=0.0):
    """low for the first half of each period after delay, high for the second."""
    return high if ((t - delay) / period) % 1 >= 0.5 else low


def grid(stop, step):
    """Even steps from zero to stop, which is the last point."""
    count = int(math.ceil(stop / step - 1e-9))
    return [k * stop / count for k in range(count + 1)]


def ripple(t, amplitude):
    return amplitude * math.sin(2 * math.pi * t / PERIOD)


# TABLES

class Tables(unittest.TestCase):
    def test_real_and_complex_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ac.txt")
            write_table(path, ["frequency", "load", "load", "gain"], [[10, 1, -2, 5], [100, 3, 4, 6]])
            table = measure.read_table(path)
        self.assertEqual(table["load"], [complex(1, -2), complex(3, 4)])
        self.assertEqual(table["gain"], [5, 6])

    def test_garbled_tables_fail(self):
        for name in ("table_garbled.txt", "table_ragged.txt", "table_unordered.txt", "no_such_table.txt"):
            with self.subTest(name), self.assertRaises(measure.MeasureError):
                measure.read_table(os.path.join(CASES, name))

    def test_missing_column_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.column({"time": [0, 1]}, "out")

    def test_settings(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "settings.txt")
            with open(path, "w") as handle:
                handle.write("end_time = 1.5e-04\n\nxinput.xmca.nsg13_hv_nmos 0.2\n")
            given = measure.settings(path)
        self.assertEqual(given["end_time"], 1.5e-4)
        self.assertEqual(given["xinput.xmca.nsg13_hv_nmos"], 0.2)
        with self.assertRaises(measure.MeasureError):
            given["period"]
        with self.assertRaises(measure.MeasureError):
            measure.settings(os.path.join(CASES, "settings_garbled.txt"))


# TIME DOMAIN

class TimeDomain(unittest.TestCase):
    def test_average_of_a_ramp_is_its_midpoint(self):
        times = grid(1.0, 0.01)
        self.assertAlmostEqual(measure.average(times, [2 * t for t in times], 0.2, 0.6), 0.8, places=12)

    def test_average_interpolates_between_samples(self):
        times, values = [0.0, 1.0, 2.0], [0.0, 1.0, 0.0]
        self.assertAlmostEqual(measure.average(times, values, 0.5, 1.5), 0.75, places=12)

    def test_average_over_whole_periods_removes_the_ripple(self):
        times = grid(4 * PERIOD, PERIOD / 640)
        values = [1e-3 + square(t, -0.2, 0.2, PERIOD, PERIOD / 1280) for t in times]
        self.assertAlmostEqual(measure.average(times, values, PERIOD, 3 * PERIOD), 1e-3, delta=2e-6)

    def test_window_outside_the_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.average([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)
        with self.assertRaises(measure.MeasureError):
            measure.average([0.0, 1.0], [0.0, 1.0], 0.6, 0.4)

    def test_peak_to_peak(self):
        times = grid(2 * PERIOD, PERIOD / 640)
        values = [square(t, -0.1, 0.3, PERIOD, PERIOD / 1280) for t in times]
        self.assertAlmostEqual(measure.peak_to_peak(times, values, PERIOD, 2 * PERIOD), 0.4, places=12)

    def test_settle_time_of_an_exponential(self):
        tau, start = 20e-6, 10e-6
        times = grid(170e-6, 50e-9)
        values = [0.128 * (1 - math.exp(-max(t - start, 0) / tau)) for t in times]
        stride = PERIOD / 8
        settle = measure.settle_time(times, values, 0.128, 0.01, PERIOD, start, stride)
        # A one-period average of the exponential is within 1% once the window starts 4.6 tau minus a little
        self.assertGreater(settle, 4.0 * tau + PERIOD - 2 * stride)
        self.assertLess(settle, 4.7 * tau + PERIOD + stride)

    def test_settle_time_of_a_negative_output(self):
        start = 10e-6
        times = grid(170e-6, 50e-9)
        values = [-0.128 * (1 - math.exp(-max(t - start, 0) / 20e-6)) for t in times]
        positive = measure.settle_time(times, [-v for v in values], 0.128, 0.01, PERIOD, start, PERIOD / 8)
        self.assertEqual(measure.settle_time(times, values, -0.128, 0.01, PERIOD, start, PERIOD / 8), positive)

    def test_settle_time_counts_the_last_excursion(self):
        start = 10e-6
        times = grid(170e-6, 50e-9)
        values = [0.128 + (0.05 if 100e-6 < t < 102e-6 else 0.0) for t in times]
        settle = measure.settle_time(times, values, 0.128, 0.01, PERIOD, start, PERIOD / 8)
        self.assertGreater(settle, 100e-6 + PERIOD - start - PERIOD / 8)
        self.assertLess(settle, 102e-6 + PERIOD - start + PERIOD / 8)

    def test_output_stuck_at_a_wrong_level_never_settles(self):
        times = grid(170e-6, 50e-9)
        settle = measure.settle_time(times, [0.1] * len(times), 0.128, 0.01, PERIOD, 10e-6, PERIOD / 8)
        self.assertGreater(settle, 160e-6)

    def test_settle_time_needs_a_whole_period(self):
        times = grid(20e-6, 50e-9)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(times, [1.0] * len(times), 1.0, 0.01, PERIOD, 10e-6, PERIOD / 8)

    def test_last_outside(self):
        times = grid(100e-6, 100e-9)
        values = [0.0 if t < 30.05e-6 else 7.5e-6 for t in times]
        self.assertAlmostEqual(measure.last_outside(times, values, 7.5e-6, 0.15e-6, 10e-6), 20e-6, delta=1e-12)
        self.assertEqual(measure.last_outside(times, values, 7.5e-6, 0.15e-6, 40e-6), 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.last_outside(times, values, 7.5e-6, 0.0, 0.0)


# LOOP GAIN

def two_pole_loop(frequencies, dc, first, second):
    return [dc / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


def sweep():
    return [0.01 * 10 ** (k / 20) for k in range(201)]


def unity_crossing(dc, first, second):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole_loop([middle], dc, first, second)[0]) > 1:
            low = middle
        else:
            high = middle
    return low


class LoopGain(unittest.TestCase):
    def test_middlebrook_recovers_the_loaded_loop_gain(self):
        # An amplifier a behind output impedance Zo into a load ZL, with r = Zo / ZL
        for a, r in ((1e4, 0.3), (50 - 20j, 2.0)):
            voltage_ratio, current_ratio = a + r, (a + 1) / r
            self.assertAlmostEqual(measure.middlebrook(voltage_ratio, current_ratio), a / (1 + r))

    def test_phase_margin_of_a_two_pole_loop(self):
        frequencies = sweep()
        loop = two_pole_loop(frequencies, 1e5, 10, 2e6)
        margin, crossing = measure.phase_margin(frequencies, loop)
        expected_crossing = unity_crossing(1e5, 10, 2e6)
        expected = 180 - math.degrees(math.atan(expected_crossing / 10) + math.atan(expected_crossing / 2e6))
        self.assertAlmostEqual(margin, expected, delta=0.2)
        self.assertAlmostEqual(crossing, expected_crossing, delta=0.01 * expected_crossing)

    def test_phase_margin_picks_the_first_crossing(self):
        frequencies = sweep()
        loop = two_pole_loop(frequencies, 1e5, 10, 2e6)
        inverted = [-value for value in loop]
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(frequencies, [value / 1e6 for value in loop])
        # A loop of the other sign is 180 degrees off, which must show, not pass
        self.assertAlmostEqual(measure.phase_margin(frequencies, inverted)[0] - measure.phase_margin(frequencies, loop)[0],
                               180, delta=0.5)

    def test_phase_margin_at_the_first_of_two_crossings(self):
        frequencies = sweep()
        loop = two_pole_loop(frequencies, 1e5, 10, 2e6)
        bumped = [value * (1 + 3 * math.exp(-(math.log10(f / 5e6)) ** 2 / 0.01)) for f, value in zip(frequencies, loop)]
        self.assertAlmostEqual(measure.phase_margin(frequencies, bumped)[1], measure.phase_margin(frequencies, loop)[1],
                               delta=1e3)

    def test_loop_that_never_crosses_fails(self):
        frequencies = sweep()
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(frequencies, [1e5] * len(frequencies))

    def test_lowest_in_both_orders(self):
        self.assertEqual(measure.lowest({"tail": 0.3, "sink": 0.12}), ("sink", 0.12))
        self.assertEqual(measure.lowest({"sink": 0.12, "tail": 0.3}), ("sink", 0.12))
        with self.assertRaises(measure.MeasureError):
            measure.lowest({})


# TESTBENCH FIGURES

class BenchFigures(unittest.TestCase):
    def test_closed_loop(self):
        step, end = 1.63 * PERIOD, 3.63 * PERIOD
        ramp, stride, edge = 10e-6, 4 / 1.2288e6, 0.25 / 1.2288e6
        startup_end = edge + stride * math.ceil((170e-6 - edge) / stride)
        with tempfile.TemporaryDirectory() as top:
            folders = {name: os.path.join(top, name) for name in ("gain64", "gain8", "startup")}
            for name, start, rise, before, after in (("gain64", 0.001, 0.1279, -190e-6, -200e-6),
                                                     ("gain8", -0.002, 0.01601, -180e-6, -181e-6)):
                rows = [[t, start + ripple(t, 0.05) + (rise if t >= step + 1e-6 else 0.0),
                         after if t >= step + 1e-6 else before] for t in grid(end, 25e-9)]
                os.mkdir(folders[name])
                write_table(os.path.join(folders[name], "closed_loop.txt"), ["time", "out", "i(vdda)"], rows)
                write_settings(os.path.join(folders[name], "settings.txt"),
                               {"step_time": step, "end_time": end, "period": PERIOD})
            os.mkdir(folders["startup"])
            rows = [[t, 0.1289 * (1 - math.exp(-max(t - ramp, 0) / 10e-6)) + ripple(t, 0.05)]
                    for t in grid(startup_end, 25e-9)]
            write_table(os.path.join(folders["startup"], "closed_loop.txt"), ["time", "out"], rows)
            write_settings(os.path.join(folders["startup"], "settings.txt"),
                           {"end_time": startup_end, "period": PERIOD, "ramp_end": ramp, "stride": stride, "grid": edge,
                            "boundary": edge + 11.5 / 1.2288e6})
            found = closed_loop.figures(folders["gain64"], folders["gain8"], folders["startup"])
            swapped = closed_loop.figures(folders["gain8"], folders["gain64"], folders["startup"])
            os.remove(os.path.join(folders["gain8"], "settings.txt"))
            with self.assertRaises(measure.MeasureError):
                closed_loop.figures(folders["gain64"], folders["gain8"], folders["startup"])
        self.assertAlmostEqual(found["gain64"], 63.95, delta=0.001)
        self.assertAlmostEqual(found["gain8"], 8.005, delta=0.0005)
        self.assertAlmostEqual(found["gain64_error_pct"], -0.078125, delta=0.001)
        self.assertAlmostEqual(found["gain8_error_pct"], 0.0625, delta=0.005)
        self.assertAlmostEqual(found["idd_ua"], 200, delta=0.5)
        # the same ripple in every period after the ramp
        self.assertAlmostEqual(found["startup_ripple_pct"], 0, delta=1)
        self.assertGreater(found["settle_us"], 40)
        self.assertLess(found["settle_us"], 80)
        # judged against the gain-8 output, the start-up run never settles within 1%
        self.assertAlmostEqual(swapped["idd_ua"], 181, delta=0.5)
        self.assertGreater(swapped["settle_us"], 160)

    def test_offset(self):
        end = 5 * PERIOD
        times = grid(end, PERIOD / 640)
        values = [64 * 3e-6 + square(t, -0.2, 0.25, PERIOD, PERIOD / 1280) - 0.025 for t in times]
        with tempfile.TemporaryDirectory() as folder:
            write_table(os.path.join(folder, "offset.txt"), ["time", "out"], [[t, v] for t, v in zip(times, values)])
            write_settings(os.path.join(folder, "settings.txt"), {"end_time": end, "period": PERIOD, "gain": 64})
            found = offset.figures(folder)
            write_settings(os.path.join(folder, "settings.txt"), {"end_time": end, "period": PERIOD, "gain": 8})
            at_gain8 = offset.figures(folder)
            write_settings(os.path.join(folder, "settings.txt"), {"end_time": end, "period": PERIOD})
            with self.assertRaises(measure.MeasureError):
                offset.figures(folder)
        self.assertAlmostEqual(found["vos_uv"], 3.0, delta=0.05)
        self.assertAlmostEqual(found["ripple_mvpp"], 450, delta=0.1)
        self.assertAlmostEqual(at_gain8["vos_uv"], 24.0, delta=0.4)

    def test_core_offset(self):
        end = 5 * PERIOD
        times = grid(end, PERIOD / 640)
        # 2 nA of chopped first-stage offset current on 6.5 nA of residual; the
        # first periods carry a settling error that the window must leave out.
        values = [6.5e-9 + square(t, -2e-9, 2e-9, PERIOD) + (1e-6 if t < 2 * PERIOD else 0.0) for t in times]
        with tempfile.TemporaryDirectory() as folder:
            write_table(os.path.join(folder, "core_offset.txt"), ["time", "through"], [[t, v] for t, v in zip(times, values)])
            write_settings(os.path.join(folder, "settings.txt"), {"end_time": end, "period": PERIOD, "transconductance": 325e-6})
            found = core_offset.figures(folder)
            write_settings(os.path.join(folder, "settings.txt"), {"end_time": end, "period": PERIOD, "transconductance": -325e-6})
            with self.assertRaises(measure.MeasureError):
                core_offset.figures(folder)
            write_settings(os.path.join(folder, "settings.txt"), {"end_time": end, "period": PERIOD})
            with self.assertRaises(measure.MeasureError):
                core_offset.figures(folder)
        self.assertAlmostEqual(found["vos_uv"], 20.0, delta=0.01)
        self.assertAlmostEqual(found["current_na"], 6.5, delta=0.002)
        self.assertAlmostEqual(found["gm_us"], 325.0, delta=1e-9)

    def test_bias_startup(self):
        times = grid(110e-6, 100e-9)
        reference = [0.0 if t < 14e-6 else 7.5e-6 for t in times]
        leg = [2e-6 if t < 14e-6 else (1.5e-8 if t > 105e-6 else 3e-8) for t in times]
        unit, unit_gm = 7.5e-6 / 8, 7.5e-6 / 8 / 0.035
        resistor = math.log(8) * 0.035
        names = ["time", "i(vprobe)", "leg", "reference", "unit", "unit_gm", "resistor"]
        rows = [[t, r, g, r, unit, unit_gm, resistor] for t, r, g in zip(times, reference, leg)]
        with tempfile.TemporaryDirectory() as folder:
            write_table(os.path.join(folder, "bias_startup.txt"), names, rows)
            write_settings(os.path.join(folder, "settings.txt"), {"final": 7.5e-6, "ramp_end": 10e-6})
            found = bias_startup.figures(folder)
            write_table(os.path.join(folder, "bias_startup.txt"), names[:3] + names[4:],
                        [row[:3] + row[4:] for row in rows])
            with self.assertRaises(measure.MeasureError):
                bias_startup.figures(folder)
        self.assertAlmostEqual(found["settle_us"], 3.9, delta=0.01)
        self.assertAlmostEqual(found["final_ua"], 7.5, delta=1e-9)
        self.assertAlmostEqual(found["leg_pct"], 0.4, delta=1e-6)
        self.assertAlmostEqual(found["reference_ua"], 7.5, delta=1e-9)
        self.assertAlmostEqual(found["law_ua"], 7.5, delta=1e-6)

    def test_bias_startup_leg_window(self):
        times = grid(20e-6, 1e-6)
        reference = [5e-6] * len(times)
        early = [1e-6 if t < 15e-6 else 0.0 for t in times]
        late = [0.0 if t < 15e-6 else 1e-6 for t in times]
        self.assertEqual(bias_startup.leg_share(times, early, reference, 4e-6), 0.0)
        self.assertAlmostEqual(bias_startup.leg_share(times, late, reference, 4e-6), 0.2)
        with self.assertRaises(measure.MeasureError):
            bias_startup.leg_share(times, late, [0.0] * len(times), 4e-6)
        with self.assertRaises(measure.MeasureError):
            bias_startup.leg_share(times, late, reference, 30e-6)

    def test_lockup(self):
        times = grid(160e-6, 100e-9)
        rows = [[t, 0.128 if t > 30e-6 else 0.0, 1.65 if t > 45e-6 else 3.3] for t in times]
        with tempfile.TemporaryDirectory() as folder:
            write_table(os.path.join(folder, "lockup.txt"), ["time", "out", "cm"], rows)
            write_settings(os.path.join(folder, "settings.txt"), {"final": 0.128, "final_cm": 1.65})
            found = lockup.figures(folder)
        self.assertAlmostEqual(found["recover_us"], 45.0, delta=0.01)
        self.assertEqual(found["start_cm"], 3.3)

    def test_loop_gain(self):
        frequencies = sweep()
        loop = two_pole_loop(frequencies, 10 ** (97 / 20), 10, 3e6)
        common = two_pole_loop(frequencies, 10 ** (50 / 20), 1000, 1e6)
        expected_crossing = unity_crossing(10 ** (97 / 20), 10, 3e6)
        beta = 1 / 8
        with tempfile.TemporaryDirectory() as folder:
            for name, gain in (("diff", loop), ("cm", common)):
                # Ideal injection point (r = 0 side): the voltage ratio is the loop gain, the current ratio infinite
                write_table(os.path.join(folder, f"{name}_voltage.txt"),
                            ["frequency", "amplifier", "amplifier", "load", "load", "feedback", "feedback"],
                            [[f, (-t).real, (-t).imag, 1, 0, beta, 0] for f, t in zip(frequencies, gain)])
                write_table(os.path.join(folder, f"{name}_current.txt"), ["frequency", "back", "back"],
                            [[f, 1 - 1e-12, 0] for f in frequencies])
            with open(os.path.join(folder, "headroom.txt"), "w") as handle:
                handle.write("\nxinput.xmsa1.nsg13_hv_nmos 0.25\nxinput.xmca.nsg13_hv_nmos 0.14\n")
            # The second pole falls as the load rises
            loads = {"22p": 22.0, "47p": 47.0, "1n": 1000.0}
            for name, load in loads.items():
                heavier = two_pole_loop(frequencies, 10 ** (97 / 20), 10, 3e6 * 10 / load)
                write_table(os.path.join(folder, f"load_{name}_voltage.txt"),
                            ["frequency", "amplifier", "amplifier", "load", "load", "feedback", "feedback"],
                            [[f, (-t).real, (-t).imag, 1, 0, beta, 0] for f, t in zip(frequencies, heavier)])
                write_table(os.path.join(folder, f"load_{name}_current.txt"), ["frequency", "back", "back"],
                            [[f, 1 - 1e-12, 0] for f in frequencies])
            with open(os.path.join(folder, "loads.txt"), "w") as handle:
                handle.write("\n22p\n47p\n1n\n")
            found = loop_gain.figures(folder)
            margins = {}
            for load in (22.0, 47.0, 1000.0):
                crossing = unity_crossing(10 ** (97 / 20), 10, 3e6 * 10 / load)
                margins[load] = 180 - math.degrees(math.atan(crossing / 10) + math.atan(crossing * load / 3e7))
                self.assertAlmostEqual(found[f"pm_{load:g}pf_deg"], margins[load], delta=0.3)
            self.assertLess(margins[47.0], 55)
            self.assertGreater(margins[22.0], 55)
            self.assertGreater(found["load_limit_pf"], 22)
            self.assertLess(found["load_limit_pf"], 47)
            os.remove(os.path.join(folder, "loads.txt"))
            with self.assertRaises(measure.MeasureError):
                loop_gain.figures(folder)
        self.assertAlmostEqual(found["loop_db"], 97, delta=0.01)
        self.assertAlmostEqual(found["aol_db"], 97 + 20 * math.log10(8), delta=0.01)
        self.assertAlmostEqual(found["headroom_mv"], 140, delta=1e-6)
        expected = 180 - math.degrees(math.atan(expected_crossing / 10) + math.atan(expected_crossing / 3e6))
        self.assertAlmostEqual(found["pm_deg"], expected, delta=0.3)
        self.assertAlmostEqual(found["fu_khz"], expected_crossing / 1e3, delta=0.01 * expected_crossing / 1e3)
        common_crossing = unity_crossing(10 ** (50 / 20), 1000, 1e6)
        expected = 180 - math.degrees(math.atan(common_crossing / 1000) + math.atan(common_crossing / 1e6))
        self.assertAlmostEqual(found["cm_pm_deg"], expected, delta=0.3)

    def test_load_limit_in_both_orders(self):
        rising = {10.0: 70.0, 100.0: 60.0, 1000.0: 50.0}
        falling = dict(reversed(list(rising.items())))
        expected = math.exp(math.log(100) + 0.5 * math.log(10))
        self.assertAlmostEqual(loop_gain.load_limit(rising), expected, delta=1e-6)
        self.assertAlmostEqual(loop_gain.load_limit(falling), expected, delta=1e-6)
        self.assertIsNone(loop_gain.load_limit({10.0: 70.0, 1000.0: 56.0}))
        with self.assertRaises(measure.MeasureError):
            loop_gain.load_limit({10.0: 50.0, 100.0: 40.0})

    def test_load_names(self):
        self.assertEqual(loop_gain.load_pf("22p"), 22.0)
        self.assertEqual(loop_gain.load_pf("1n"), 1000.0)
        for garbled in ("22", "22u", "p", ""):
            with self.assertRaises(measure.MeasureError):
                loop_gain.load_pf(garbled)


if __name__ == "__main__":
    unittest.main()
