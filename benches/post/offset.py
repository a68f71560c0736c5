"""Residual input offset and chop ripple from the offset testbench."""

import os

import measure


def figures(folder):
    given = measure.settings(os.path.join(folder, "settings.txt"))
    table = measure.read_table(os.path.join(folder, "offset.txt"))
    time, output = measure.column(table, "time"), measure.column(table, "out")
    end, period = given["end_time"], given["period"]
    return {
        "vos_uv": 1e6 * measure.average(time, output, end - 2 * period, end) / given["gain"],
        "ripple_mvpp": 1e3 * measure.peak_to_peak(time, output, end - period, end),
    }


if __name__ == "__main__":
    measure.report("offset", figures)
