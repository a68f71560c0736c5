"""Gain in both ranges, supply current and start-up time from the three runs of the closed_loop bench."""

import math
import os

import measure
from trim import step_gain


def gain_run(folder):
    """(output after the step, gain, supply current) of a gain run from its operating point."""
    given = measure.settings(os.path.join(folder, "settings.txt"))
    table = measure.read_table(os.path.join(folder, "closed_loop.txt"))
    time, output = measure.column(table, "time"), measure.column(table, "out")
    end, period = given["end_time"], given["period"]
    after = measure.average(time, output, end - period, end)
    supply = measure.average(time, measure.column(table, "i(vdda)"), end - period, end)
    return after, step_gain(time, output, given), -supply


def settle(folder, final):
    """Start-up time of the run after the supply ramp, against the settled output final."""
    given = measure.settings(os.path.join(folder, "settings.txt"))
    table = measure.read_table(os.path.join(folder, "closed_loop.txt"))
    return measure.settle_time(measure.column(table, "time"), measure.column(table, "out"), final, 0.01,
                               given["period"], given["ramp_end"], given["stride"], given["grid"])


def startup_ripple(folder, after_ramp=100e-6):
    """Ripple of the last chop period that ends within after_ramp of the ramp's end, in % off that of the run's last period."""
    given = measure.settings(os.path.join(folder, "settings.txt"))
    table = measure.read_table(os.path.join(folder, "closed_loop.txt"))
    time, output = measure.column(table, "time"), measure.column(table, "out")
    period, boundary = given["period"], given["boundary"]
    early = boundary + period * math.floor((given["ramp_end"] + after_ramp - boundary) / period + 1e-9)
    last = boundary + period * math.floor((time[-1] - boundary) / period + 1e-9)
    if early - period < given["ramp_end"] or early > last - period:
        raise measure.MeasureError("no whole chop period between the ramp's end and the run's last one")
    settled = measure.peak_to_peak(time, output, last - period, last)
    return 100 * (measure.peak_to_peak(time, output, early - period, early) / settled - 1)


def figures(gain64_folder, gain8_folder, startup_folder):
    final64, gain64, supply = gain_run(gain64_folder)
    _, gain8, _ = gain_run(gain8_folder)
    return {
        "gain64": gain64,
        "gain8": gain8,
        "gain64_error_pct": 100 * (gain64 / 64 - 1),
        "gain8_error_pct": 100 * (gain8 / 8 - 1),
        "idd_ua": 1e6 * supply,
        "settle_us": 1e6 * settle(startup_folder, final64),
        "startup_ripple_pct": startup_ripple(startup_folder),
    }
