"""Gain in both ranges, start-up time and supply current from the closed_loop testbench."""

import os

import measure

BRIDGE_STEP = 2e-3


def figures(folder):
    given = measure.settings(os.path.join(folder, "settings.txt"))
    table = measure.read_table(os.path.join(folder, "closed_loop.txt"))
    time = measure.column(table, "time")
    end, period, ramp, stride, grid = (given[name] for name in ("end_time", "period", "ramp_end", "stride", "grid"))

    def gain(output):
        before, after = measure.step_levels(time, measure.column(table, output), end - 2 * period, end, period)
        return after, (after - before) / BRIDGE_STEP

    final64, gain64 = gain("out64")
    _, gain8 = gain("out8")
    supply = measure.average(time, measure.column(table, "i(vdda64)"), end - period, end)
    settle = measure.settle_time(time, measure.column(table, "out_up"), final64, 0.01, period, ramp, stride, grid)
    return {
        "gain64": gain64,
        "gain8": gain8,
        "gain64_error_pct": 100 * (gain64 / 64 - 1),
        "gain8_error_pct": 100 * (gain8 / 8 - 1),
        "idd_ua": -1e6 * supply,
        "settle_us": 1e6 * settle,
    }


if __name__ == "__main__":
    measure.report("closed_loop", figures)
