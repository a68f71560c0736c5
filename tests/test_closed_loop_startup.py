"""Tests of the start-up ripple figure of the closed_loop bench, on square waves with known amplitudes."""

import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

import closed_loop  # noqa: E402
import measure  # noqa: E402

PERIOD = 26e-6
BOUNDARY = 9.5e-6
RAMP_END = 10e-6
POINTS = 64


def write_run(folder, amplitudes, ramp_end=RAMP_END, garble=False):
    """A square wave of one amplitude in each chop period from BOUNDARY on.

    Each period starts in the dump at the B level of the period before, as
    the amplifier's output does.
    """
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "settings.txt"), "w") as handle:
        handle.write(f"period = {PERIOD:.10e}\nboundary = {BOUNDARY:.10e}\nramp_end = {ramp_end:.10e}\n")
    with open(os.path.join(folder, "closed_loop.txt"), "w") as handle:
        handle.write(" time out\n")
        for k, amplitude in enumerate(amplitudes):
            for i in range(POINTS):
                time = BOUNDARY + (k + i / POINTS) * PERIOD
                if i == 0:
                    level = -amplitudes[max(k - 1, 0)]
                else:
                    level = amplitude if i < POINTS // 2 else -amplitude
                handle.write(f" {time:.12e} {level:.12e}\n")
        time = BOUNDARY + len(amplitudes) * PERIOD
        handle.write(f" {time:.12e} {'x' if garble else f'{-amplitudes[-1]:.12e}'}\n")


class StartupRipple(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_answer(self):
        # Periods end at 35.5, 61.5, 87.5, 113.5, 139.5 and 165.5 us, so the one
        # ending within 100 us of the ramp's end (110 us) is the third.
        write_run(self.folder, [5e-3, 1.1e-3, 1.1e-3, 1.0e-3, 1.0e-3, 1.0e-3])
        self.assertAlmostEqual(closed_loop.startup_ripple(self.folder), 10.0, places=6)

    def test_sign_follows_the_early_period(self):
        write_run(self.folder, [5e-3, 0.5e-3, 0.5e-3, 1.0e-3, 1.0e-3, 1.0e-3])
        self.assertAlmostEqual(closed_loop.startup_ripple(self.folder), -50.0, places=6)

    def test_too_short_a_run_fails(self):
        write_run(self.folder, [5e-3, 3e-3, 1.0e-3])
        with self.assertRaises(measure.MeasureError):
            closed_loop.startup_ripple(self.folder)

    def test_garbled_run_fails(self):
        write_run(self.folder, [5e-3, 3e-3, 1.1e-3, 1.0e-3, 1.0e-3, 1.0e-3], garble=True)
        with self.assertRaises(Exception):
            closed_loop.startup_ripple(self.folder)

    def test_missing_setting_fails(self):
        write_run(self.folder, [5e-3, 3e-3, 1.1e-3, 1.0e-3, 1.0e-3, 1.0e-3])
        with open(os.path.join(self.folder, "settings.txt"), "w") as handle:
            handle.write(f"period = {PERIOD:.10e}\n")
        with self.assertRaises(Exception):
            closed_loop.startup_ripple(self.folder)


if __name__ == "__main__":
    unittest.main()
