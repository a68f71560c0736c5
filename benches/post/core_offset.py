"""Residual offset of the input stage alone from the core_offset testbench."""

import os

import measure


def figures(folder):
    given = measure.settings(os.path.join(folder, "settings.txt"))
    table = measure.read_table(os.path.join(folder, "core_offset.txt"))
    time, through = measure.column(table, "time"), measure.column(table, "through")
    end, period, transconductance = given["end_time"], given["period"], given["transconductance"]
    if not transconductance > 0:
        raise measure.MeasureError(f"the held stage's transconductance reads {transconductance:.3g} S")
    current = measure.average(time, through, end - 2 * period, end)
    return {
        "vos_uv": 1e6 * current / transconductance,
        "current_na": 1e9 * current,
        "gm_us": 1e6 * transconductance,
    }


if __name__ == "__main__":
    measure.report("core_offset", figures)
