"""Start-up time of the bias reference, and its start-up leg in the running state, from the bias_startup testbench."""

import math
import os

import measure

BAND = 0.02
RUNNING = 10e-6
UNITS = 8


def leg_share(times, leg, reference, span):
    """Largest ratio of the start-up leg's current to the reference over the last span of the run."""
    start = times[-1] - span
    if start <= times[0]:
        raise measure.MeasureError(f"the run is shorter than the {span:.3g} s running window")
    ratios = []
    for time, through_leg, through_reference in zip(times, leg, reference):
        if time < start:
            continue
        if not through_reference > 0:
            raise measure.MeasureError(f"the reference carries {through_reference:.3g} A at {time:.6g} s")
        ratios.append(abs(through_leg) / through_reference)
    return max(ratios)


def law_current(unit, unit_gm, resistor_voltage):
    """n UT ln(units) / R of the beta multiplier, with n UT read as Id/gm of one unit."""
    if not (unit > 0 and unit_gm > 0 and resistor_voltage > 0):
        raise measure.MeasureError("the beta multiplier's unit is not conducting")
    resistance = resistor_voltage / (UNITS * unit)
    return unit / unit_gm * math.log(UNITS) / resistance


def figures(folder):
    given = measure.settings(os.path.join(folder, "settings.txt"))
    table = measure.read_table(os.path.join(folder, "bias_startup.txt"))
    times = measure.column(table, "time")
    final = given["final"]
    settle = measure.last_outside(times, measure.column(table, "i(vprobe)"),
                                  final, BAND * abs(final), given["ramp_end"])
    reference = measure.column(table, "reference")
    share = leg_share(times, measure.column(table, "leg"), reference, RUNNING)
    law = law_current(measure.column(table, "unit")[-1],
                      measure.column(table, "unit_gm")[-1], measure.column(table, "resistor")[-1])
    return {"final_ua": 1e6 * final, "settle_us": 1e6 * settle, "leg_pct": 100 * share,
            "reference_ua": 1e6 * reference[-1], "law_ua": 1e6 * law}


if __name__ == "__main__":
    measure.report("bias_startup", figures)
