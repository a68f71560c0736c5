"""Delays, duty distortion and phase-line kick of the phase paths in the level_shift testbench."""

import os

import measure

# PHASES
# (phase, step of its rising edge, step of its falling edge, gate of the NMOS
# side, gate of the PMOS side, rails of the NMOS side or None for full swing)
PHASES = [
    ("chop_a", 1, 8, "ca", "ca_b", None),
    ("chop_b", 9, 16, "cb", "cb_b", None),
    ("steer_a", 2, 7, "sa_n", "sa_p", ("von_n", "voff_n", "von_p", "voff_p")),
    ("steer_b", 10, 15, "sb_n", "sb_p", ("von_n", "voff_n", "von_p", "voff_p")),
    ("dump", 7, 10, "dx_n", "dx_p", ("von_n", "voff_n", "von_p", "voff_p")),
]


def crossing(times, values, level, rising, start, stop):
    """First time in [start, stop] at which the waveform passes level going up (rising) or down."""
    if not stop > start:
        raise measure.MeasureError(f"a window from {start:.6g} to {stop:.6g} s is empty")
    for k in range(len(times) - 1):
        if times[k + 1] < start or times[k] > stop:
            continue
        before, after = values[k] - level, values[k + 1] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            when = times[k] + (times[k + 1] - times[k]) * before / (before - after)
            if start <= when <= stop:
                return when
    raise measure.MeasureError(
        f"the waveform does not {'rise' if rising else 'fall'} through {level:.4g} V "
        f"between {start:.6g} and {stop:.6g} s")


def reversal(times, values, rising, start, stop):
    """Largest move against the edge's direction in [start, stop], from the furthest point reached before it."""
    if not stop > start:
        raise measure.MeasureError(f"a window from {start:.6g} to {stop:.6g} s is empty")
    inside = [v if rising else -v for t, v in zip(times, values) if start <= t <= stop]
    if len(inside) < 2:
        raise measure.MeasureError(f"fewer than two points between {start:.6g} and {stop:.6g} s")
    furthest, largest = inside[0], 0.0
    for value in inside:
        furthest = max(furthest, value)
        largest = max(largest, furthest - value)
    return largest


def gate_level(table, rails, side, when):
    """Switching level of a gate: the middle of its two rails just before the edge, or of vdda."""
    if rails is None:
        return None
    on, off = (rails[0], rails[1]) if side == "n" else (rails[2], rails[3])
    times = measure.column(table, "time")
    return 0.5 * (measure._value_at(times, measure.column(table, f"v({on})"), when)
                  + measure._value_at(times, measure.column(table, f"v({off})"), when))


def path(table, given, phase, up, down, gates, rails):
    """Delays (s) from the logic's edge at the buffer input to each gate's turn-on and turn-off, and the line's kick (V)."""
    times = measure.column(table, "time")
    first, step = given["first_edge"], given["step"]
    logic = measure.column(table, f"v({phase}_raw)")
    line = measure.column(table, f"v({phase})")
    middle = given["vddd_level"] / 2
    found = {}
    kicks = []
    for edge, rising in ((up, True), (down, False)):
        start, stop = first + edge * step, first + (edge + 1) * step
        source = crossing(times, logic, middle, rising, start, stop)
        passed = crossing(times, line, middle, rising, start, stop)
        kicks.append(reversal(times, line, rising, passed, stop))
        for side, gate in zip("np", gates):
            level = gate_level(table, rails, side, start)
            if level is None:
                level = given["vdda_level"] / 2
            # an NMOS gate turns on rising, a PMOS gate falling
            turns_up = rising == (side == "n")
            arrival = crossing(times, measure.column(table, f"v({gate})"), level, turns_up, source, stop)
            found[(side, "rise" if rising else "fall")] = arrival - source
    return found, max(kicks)


def figures(folder):
    given = measure.settings(os.path.join(folder, "settings.txt"))
    table = measure.read_table(os.path.join(folder, "level_shift.txt"))
    results, skews, kicks = {}, {}, {}
    for phase, up, down, gate_n, gate_p, rails in PHASES:
        delays, kick = path(table, given, phase, up, down, (gate_n, gate_p), rails)
        for side in "np":
            rise, fall = delays[(side, "rise")], delays[(side, "fall")]
            results[f"{phase}_{side}_rise_ns"] = 1e9 * rise
            results[f"{phase}_{side}_fall_ns"] = 1e9 * fall
            skews[(phase, side)] = 1e9 * (rise - fall)
        kicks[phase] = 1e3 * kick
        results[f"{phase}_kick_mv"] = kicks[phase]
    results["skew_ns"] = measure.worst([skews[(phase, side)] for phase in ("steer_a", "steer_b") for side in "np"])
    results["chop_skew_ns"] = measure.worst([skews[(phase, side)] for phase in ("chop_a", "chop_b") for side in "np"])
    results["dump_skew_ns"] = measure.worst([skews[("dump", side)] for side in "np"])
    # phase B's steering time less phase A's, at each gate
    results["phase_skew_ns"] = measure.worst([skews[("steer_a", side)] - skews[("steer_b", side)] for side in "np"])
    results["kick_mv"] = max(kicks.values())
    return results


if __name__ == "__main__":
    measure.report("level_shift", figures)
