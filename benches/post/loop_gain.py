"""Phase margins, loop and open-loop gain, and the smallest current-source headroom from the loop_gain testbench."""

import math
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


MARGIN_DEG = 55
LOADS_PF = {"p": 1.0, "n": 1e3}


def load_pf(text):
    """A capacitance written as ngspice takes it (22p, 1n) in pF."""
    try:
        return float(text[:-1]) * LOADS_PF[text[-1]]
    except (KeyError, ValueError, IndexError):
        raise measure.MeasureError(f"'{text}' is not a load in pF or nF") from None


def load_limit(margins):
    """Load in pF where the margin falls through MARGIN_DEG, log-interpolated, from {load: margin}; None if it never does."""
    loads = sorted(margins)
    if margins[loads[0]] < MARGIN_DEG:
        raise measure.MeasureError(f"the margin is {margins[loads[0]]:.3g} deg already at {loads[0]:g} pF")
    for lighter, heavier in zip(loads, loads[1:]):
        if margins[heavier] < MARGIN_DEG:
            share = (margins[lighter] - MARGIN_DEG) / (margins[lighter] - margins[heavier])
            return math.exp(math.log(lighter) + share * (math.log(heavier) - math.log(lighter)))
    return None


def load_sweep(folder, margin_at_10p):
    try:
        with open(os.path.join(folder, "loads.txt")) as handle:
            names = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"can't read loads.txt: {error.strerror}") from None
    if not names:
        raise measure.MeasureError("loads.txt names no load")
    margins = {10.0: margin_at_10p}
    for name in names:
        frequency, differential, _ = loop(folder, f"load_{name}_voltage.txt", f"load_{name}_current.txt")
        margins[load_pf(name)] = measure.phase_margin(frequency, differential)[0]
    found = {f"pm_{load:g}pf_deg": margin for load, margin in margins.items() if load != 10.0}
    limit = load_limit(margins)
    if limit is not None:
        found["load_limit_pf"] = limit
    return found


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
        **load_sweep(folder, pm),
    }

