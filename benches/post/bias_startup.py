"""Start-up time of the bias reference from the bias_startup testbench."""

import os

import measure

BAND = 0.02


def figures(folder):
    given = measure.settings(os.path.join(folder, "settings.txt"))
    table = measure.read_table(os.path.join(folder, "bias_startup.txt"))
    final = given["final"]
    settle = measure.last_outside(measure.column(table, "time"), measure.column(table, "i(vprobe)"),
                                  final, BAND * abs(final), given["ramp_end"])
    return {"final_ua": 1e6 * final, "settle_us": 1e6 * settle}


if __name__ == "__main__":
    measure.report("bias_startup", figures)
