"""Tests of the level_shift testbench's measurement code, on waveforms with known delays."""

import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

import level_shift  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

FIRST, STEP = 200e-9, 0.5 / 1.2288e6
VDDA, VDDD = 3.3, 1.2
RAILS = {"von_n": 1.8, "voff_n": 0.8, "von_p": 2.1, "voff_p": 3.1}

# TRANSITIONS
# (phase, initial level, steps at which it changes) as in the deck
SCHEDULE = {
    "chop_a": (0, [1, 8]),
    "chop_b": (1, [0, 9, 16]),
    "steer_a": (0, [2, 7]),
    "steer_b": (0, [10, 15]),
    "dump": (1, [2, 7, 10, 15]),
}
GATES = {
    "chop_a": ("ca", "ca_b"),
    "chop_b": ("cb", "cb_b"),
    "steer_a": ("sa_n", "sa_p"),
    "steer_b": ("sb_n", "sb_p"),
    "dump": ("dx_n", "dx_p"),
}

# DELAYS
# ns from the logic's crossing to each gate's crossing, at the phase's rise and fall
DELAYS = {
    ("chop_a", "n"): (0.7, 2.7), ("chop_a", "p"): (2.0, 1.3),
    ("chop_b", "n"): (0.8, 2.0), ("chop_b", "p"): (2.1, 1.3),
    ("steer_a", "n"): (1.5, 1.0), ("steer_a", "p"): (1.2, 1.2),
    ("steer_b", "n"): (2.0, 0.5), ("steer_b", "p"): (1.0, 1.8),
    ("dump", "n"): (1.4, 1.1), ("dump", "p"): (1.3, 1.7),
}


def at(step):
    return FIRST + step * STEP


class Waveform:
    """Piecewise linear: a start level and a list of (time, level) corners."""

    def __init__(self, level):
        self.corners = [(0.0, level)]

    def ramp(self, start, width, level):
        self.corners += [(start, self.corners[-1][1]), (start + width, level)]

    def __call__(self, time):
        corners = self.corners
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= time <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return corners[-1][1]


def build(delays=DELAYS, kicks=None):
    """{column: Waveform}: the logic and line of every phase and the gates it drives."""
    kicks = kicks or {}
    waves = {}
    for phase, (initial, steps) in SCHEDULE.items():
        logic, line = Waveform(VDDD * initial), Waveform(VDDD * initial)
        gate_n, gate_p = GATES[phase]
        if phase.startswith("chop"):
            levels_n, levels_p = (0.0, VDDA), (VDDA, 0.0)
        else:
            levels_n, levels_p = (RAILS["voff_n"], RAILS["von_n"]), (RAILS["voff_p"], RAILS["von_p"])
        n, p = Waveform(levels_n[initial]), Waveform(levels_p[initial])
        level = initial
        for step in steps:
            level = 1 - level
            # the logic crosses vddd/2 half-way through its 1 ns ramp
            logic.ramp(at(step), 1e-9, VDDD * level)
            line.ramp(at(step) + 0.2e-9, 0.4e-9, VDDD * level)
            if (phase, step) in kicks:
                size = kicks[(phase, step)] * (1 if level else -1)
                line.ramp(at(step) + 1.0e-9, 0.3e-9, VDDD * level - size)
                line.ramp(at(step) + 1.6e-9, 0.3e-9, VDDD * level)
            crossed = at(step) + 0.5e-9
            for wave, side, levels in ((n, "n", levels_n), (p, "p", levels_p)):
                delay = 1e-9 * delays[(phase, side)][0 if level else 1]
                wave.ramp(crossed + delay - 0.2e-9, 0.4e-9, levels[level])
        waves[f"v({phase}_raw)"], waves[f"v({phase})"] = logic, line
        waves[f"v({gate_n})"], waves[f"v({gate_p})"] = n, p
    for rail, value in RAILS.items():
        waves[f"v({rail})"] = Waveform(value)
    return waves


def write_run(folder, waves, end=None):
    end = end or at(17)
    times = {0.0, end}
    for wave in waves.values():
        times.update(t for t, _ in wave.corners if 0 <= t <= end)
    times.update(k * 5e-9 for k in range(int(end / 5e-9)))
    times = sorted(times)
    keep = [times[0]] + [t for earlier, t in zip(times, times[1:]) if t - earlier > 1e-15]
    names = ["time"] + list(waves)
    with open(os.path.join(folder, "level_shift.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for t in keep:
            handle.write(" ".join(f"{value:.15e}" for value in [t] + [waves[name](t) for name in waves]) + "\n")
    with open(os.path.join(folder, "settings.txt"), "w") as handle:
        handle.write(f"first_edge = {FIRST:.12e}\nstep = {STEP:.12e}\n")
        handle.write(f"vdda_level = {VDDA:.12e}\nvddd_level = {VDDD:.12e}\n")


def run(waves, **options):
    with tempfile.TemporaryDirectory() as folder:
        write_run(folder, waves, **options)
        return level_shift.figures(folder)


class Crossing(unittest.TestCase):
    def test_rising_and_falling_ramps(self):
        times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0]
        self.assertAlmostEqual(level_shift.crossing(times, values, 0.25, True, 0.0, 3.0), 0.25)
        self.assertAlmostEqual(level_shift.crossing(times, values, 0.25, False, 0.0, 3.0), 2.75)

    def test_the_window_starts_the_search(self):
        times, values = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 0.0, 1.0, 1.0]
        self.assertAlmostEqual(level_shift.crossing(times, values, 0.5, True, 1.5, 4.0), 2.5)

    def test_no_crossing_fails(self):
        with self.assertRaises(measure.MeasureError):
            level_shift.crossing([0.0, 1.0, 2.0], [0.0, 0.4, 0.3], 0.5, True, 0.0, 2.0)


class Reversal(unittest.TestCase):
    def test_dip_after_a_rise(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        self.assertAlmostEqual(level_shift.reversal(times, [0.0, 1.0, 0.97, 1.0, 1.0], True, 0.0, 4.0), 0.03)

    def test_bump_after_a_fall(self):
        times = [0.0, 1.0, 2.0, 3.0]
        self.assertAlmostEqual(level_shift.reversal(times, [1.0, 0.0, 0.02, 0.0], False, 0.0, 3.0), 0.02)

    def test_a_clean_edge_has_none(self):
        self.assertEqual(level_shift.reversal([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], True, 0.0, 2.0), 0.0)


class Worst(unittest.TestCase):
    def test_both_orders_and_signs(self):
        self.assertEqual(measure.worst([0.5, -1.5]), -1.5)
        self.assertEqual(measure.worst([-1.5, 0.5]), -1.5)
        self.assertEqual(measure.worst([1.5, -0.5]), 1.5)
        self.assertEqual(measure.worst([-0.5, 1.5]), 1.5)

    def test_nothing_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst([])


class Figures(unittest.TestCase):
    def test_known_delays(self):
        found = run(build(kicks={("steer_b", 10): 0.03, ("dump", 10): 0.01}))
        self.assertAlmostEqual(found["steer_b_n_rise_ns"], 2.0, places=3)
        self.assertAlmostEqual(found["steer_b_n_fall_ns"], 0.5, places=3)
        self.assertAlmostEqual(found["steer_b_p_fall_ns"], 1.8, places=3)
        self.assertAlmostEqual(found["chop_b_n_fall_ns"], 2.0, places=3)
        self.assertAlmostEqual(found["dump_p_rise_ns"], 1.3, places=3)
        self.assertAlmostEqual(found["skew_ns"], 1.5, places=3)
        self.assertAlmostEqual(found["chop_skew_ns"], -2.0, places=3)
        self.assertAlmostEqual(found["dump_skew_ns"], -0.4, places=3)
        self.assertAlmostEqual(found["phase_skew_ns"], -1.0, places=3)
        self.assertAlmostEqual(found["steer_b_kick_mv"], 30, places=3)
        self.assertAlmostEqual(found["dump_kick_mv"], 10, places=3)
        self.assertAlmostEqual(found["kick_mv"], 30, places=3)
        self.assertAlmostEqual(found["steer_a_kick_mv"], 0, places=6)

    def test_worst_skew_in_either_phase(self):
        delays = dict(DELAYS)
        delays[("steer_a", "p")] = (0.5, 2.5)
        self.assertAlmostEqual(run(build(delays))["skew_ns"], -2.0, places=3)
        delays[("steer_a", "p")] = (2.5, 0.3)
        self.assertAlmostEqual(run(build(delays))["skew_ns"], 2.2, places=3)

    def test_a_gate_that_never_turns_off_fails(self):
        waves = build()
        waves["v(sb_p)"] = Waveform(RAILS["voff_p"])
        waves["v(sb_p)"].ramp(at(10) + 1.5e-9, 0.4e-9, RAILS["von_p"])
        with self.assertRaises(measure.MeasureError):
            run(waves)

    def test_a_missing_column_fails(self):
        waves = build()
        del waves["v(dx_n)"]
        with self.assertRaises(measure.MeasureError):
            run(waves)

    def test_a_run_that_stops_early_fails(self):
        with self.assertRaises(measure.MeasureError):
            run(build(), end=at(12))

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, build())
            shutil.copy(os.path.join(CASES, "level_shift_garbled.txt"), os.path.join(folder, "level_shift.txt"))
            with self.assertRaises(measure.MeasureError):
                level_shift.figures(folder)

    def test_missing_settings_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, build())
            os.remove(os.path.join(folder, "settings.txt"))
            with self.assertRaises(measure.MeasureError):
                level_shift.figures(folder)


if __name__ == "__main__":
    unittest.main()
