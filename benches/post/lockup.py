"""Recovery time from both outputs at vdda, from the lockup testbench."""

import os

import measure

DIFFERENTIAL_BAND = 0.01
COMMON_MODE_BAND = 0.02


def figures(folder):
    given = measure.settings(os.path.join(folder, "settings.txt"))
    table = measure.read_table(os.path.join(folder, "lockup.txt"))
    time = measure.column(table, "time")
    final, final_cm = given["final"], given["final_cm"]
    differential = measure.last_outside(time, measure.column(table, "out"), final, DIFFERENTIAL_BAND * abs(final), 0.0)
    common = measure.last_outside(time, measure.column(table, "cm"), final_cm, COMMON_MODE_BAND, 0.0)
    return {"start_cm": measure.column(table, "cm")[0], "recover_us": 1e6 * max(differential, common)}


if __name__ == "__main__":
    measure.report("lockup", figures)
