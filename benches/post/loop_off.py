"""Gain at gain 64 and chop ripple of the loop_off testbench, rrl low."""

import os

import measure
from trim import step_gain


def figures(folder):
    given = measure.settings(os.path.join(folder, "settings.txt"))
    table = measure.read_table(os.path.join(folder, "loop_off.txt"))
    time, output = measure.column(table, "time"), measure.column(table, "out")
    gain = step_gain(time, output, given)
    step, period = given["step_time"], given["period"]
    return {
        "gain64": gain,
        "gain64_error_pct": 100 * (gain / 64 - 1),
        "ripple_mvpp": 1e3 * measure.peak_to_peak(time, output, step - period, step),
    }


if __name__ == "__main__":
    measure.report("loop_off", figures)
