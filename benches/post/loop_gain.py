"""Phase margins, loop and open-loop gain, and the smallest current-source headroom from the loop_gain testbench."""

import os

import measure


def loop(folder, voltage_run, current_run):
    """Middlebrook's loop gain from a voltage run and a current run, each a table of (amplifier side, load side, back current)."""
    voltage = measure.read_table(os.path.join(folder, voltage_run))
    current = measure.read_table(os.path.join(folder, current_run))
    frequency = measure.column(voltage, "frequency")
    if measure.column(current, "frequency") != frequency:
        raise measure.MeasureError(f"{voltage_run} and {current_run} are at other frequencies")
    voltage_ratio = [-a / b for a, b in zip(measure.column(voltage, "amplifier"), measure.column(voltage, "load"))]
    current_ratio = [i / (1 - i) for i in measure.column(current, "back")]
    return frequency, [measure.middlebrook(v, i) for v, i in zip(voltage_ratio, current_ratio)], voltage


def figures(folder):
    frequency, differential, voltage = loop(folder, "diff_voltage.txt", "diff_current.txt")
    pm, crossing = measure.phase_margin(frequency, differential)
    beta = measure.column(voltage, "feedback")[0] / measure.column(voltage, "load")[0]
    _, common = loop(folder, "cm_voltage.txt", "cm_current.txt")[:2]
    cm_pm, cm_crossing = measure.phase_margin(frequency, common)
    margins = measure.settings(os.path.join(folder, "headroom.txt"))
    return {
        "pm_deg": pm,
        "fu_khz": crossing / 1e3,
        "loop_db": measure.decibels(differential[0]),
        "aol_db": measure.decibels(differential[0] / beta),
        "cm_pm_deg": cm_pm,
        "cm_fu_khz": cm_crossing / 1e3,
        "headroom_mv": 1e3 * measure.lowest(margins)[1],
    }


if __name__ == "__main__":
    measure.report("loop_gain", figures)
