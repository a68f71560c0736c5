"""Large-signal gain against small-signal gain from the held-phase DC sweeps of the full_scale testbench."""

import os

import measure

LINEAR_PCT = 0.1  # deviation that bounds the linear swing

# A point that Newton can't reach from its neighbour, or the first from the
# settled point, is solved again from scratch, and these notes show it. That
# can land on another branch (the lock-up state is one), so they void the sweep.
RESTARTS = ("gmin stepping", "source stepping", "Transient op")


def check_log(path):
    try:
        with open(path, errors="replace") as handle:
            restarts = [line.strip() for line in handle if any(mark in line for mark in RESTARTS)]
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error.strerror}") from None
    if restarts:
        raise measure.MeasureError(f"{path}: a sweep point was solved afresh ({restarts[0]})")


def half(path):
    """(inputs, outputs) of one half of a sweep, which starts at zero signal and moves away from it."""
    table = measure.read_table(path)
    inputs, outputs = measure.column(table, "vin"), measure.column(table, "out")
    if inputs[0] != 0:
        raise measure.MeasureError(f"{path} starts at {inputs[0]:.6g} V, not at zero signal")
    rising = [b - a for a, b in zip(inputs, inputs[1:])]
    if not (all(step > 0 for step in rising) or all(step < 0 for step in rising)):
        raise measure.MeasureError(f"{path}: the signal does not move steadily away from zero")
    return inputs, outputs


def curve(folder):
    """(inputs, outputs) of one phase in rising order, from its two halves."""
    check_log(os.path.join(folder, "ngspice.log"))
    rise_in, rise_out = half(os.path.join(folder, "rise.txt"))
    fall_in, fall_out = half(os.path.join(folder, "fall.txt"))
    if not (rise_in[-1] > 0 > fall_in[-1]):
        raise measure.MeasureError(f"{folder}: the rising half does not rise or the falling half does not fall")
    if abs(rise_out[0] - fall_out[0]) > 1e-6:
        raise measure.MeasureError(
            f"{folder}: the halves start {abs(rise_out[0] - fall_out[0]):.3g} V apart at zero signal")
    return fall_in[:0:-1] + rise_in, fall_out[:0:-1] + rise_out


def mean(first, second):
    """The mean of two curves on one grid of inputs."""
    if len(first[0]) != len(second[0]) or any(abs(a - b) > 1e-12 for a, b in zip(first[0], second[0])):
        raise measure.MeasureError("the two phases were swept over different inputs")
    return first[0], [(a + b) / 2 for a, b in zip(first[1], second[1])]


def small_signal(inputs, outputs):
    """(index of zero signal, slope at zero) by the central difference of its two neighbours."""
    if 0 not in inputs:
        raise measure.MeasureError("the sweep has no point at zero signal")
    zero = inputs.index(0)
    if not 0 < zero < len(inputs) - 1:
        raise measure.MeasureError("the sweep does not reach both sides of zero signal")
    slope = (outputs[zero + 1] - outputs[zero - 1]) / (inputs[zero + 1] - inputs[zero - 1])
    if slope == 0:
        raise measure.MeasureError("the output does not move with the signal")
    return zero, slope


def profile(inputs, outputs, full_scale):
    """[(swing, deviation in %)] on each side of zero out to the full-scale swing, outward from zero.

    The swing is the output's change from zero signal, and the deviation is the
    large-signal gain's (swing over input) from the small-signal gain. The last
    entry of each side lies at exactly the full scale, interpolated.
    """
    if not full_scale > 0:
        raise measure.MeasureError(f"a full scale of {full_scale:.3g} V is no swing")
    zero, slope = small_signal(inputs, outputs)
    sides = []
    for direction in (1, -1):
        points, index = [], zero + direction
        while 0 <= index < len(inputs):
            swing = abs(outputs[index] - outputs[zero])
            deviation = 100 * ((outputs[index] - outputs[zero]) / inputs[index] / slope - 1)
            if swing >= full_scale:
                if not points:
                    raise measure.MeasureError("the first step of the sweep already passes the full scale")
                if swing > full_scale:
                    last_swing, last_deviation = points[-1]
                    share = (full_scale - last_swing) / (swing - last_swing)
                    deviation = last_deviation + share * (deviation - last_deviation)
                points.append((full_scale, deviation))
                break
            points.append((swing, deviation))
            index += direction
        else:
            side = "positive" if direction > 0 else "negative"
            reached = points[-1][0] if points else 0.0
            raise measure.MeasureError(
                f"the {side} half reaches a swing of {reached:.4g} V, short of the {full_scale:.4g} V full scale")
        sides.append(points)
    return sides


def largest_deviation(inputs, outputs, full_scale):
    return measure.worst([deviation for side in profile(inputs, outputs, full_scale) for _, deviation in side])


def linear_swing(inputs, outputs, full_scale, limit=LINEAR_PCT):
    """The largest swing, each way, up to which the deviation stays within limit (at most the full scale)."""
    reach = []
    for side in profile(inputs, outputs, full_scale):
        last_swing, last_deviation, found = 0.0, 0.0, full_scale
        for swing, deviation in side:
            if abs(deviation) > limit:
                bound = limit if deviation > 0 else -limit
                found = last_swing + (swing - last_swing) * (bound - last_deviation) / (deviation - last_deviation)
                break
            last_swing, last_deviation = swing, deviation
        reach.append(found)
    return min(reach)


def figures(name, phase_a, phase_b):
    """Figures of one range, from the folders of its two held phases."""
    given = measure.settings(os.path.join(phase_a, "settings.txt"))
    if measure.settings(os.path.join(phase_b, "settings.txt")) != given:
        raise measure.MeasureError(f"{name}: the two phases were swept with other settings")
    full_scale = given["full_scale"]
    curves, found = {}, {}
    for phase, folder in (("a", phase_a), ("b", phase_b)):
        try:
            curves[phase] = curve(folder)
            found[f"{name}_dev_{phase}_pct"] = largest_deviation(*curves[phase], full_scale)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name}, phase {phase.upper()} held: {error}") from None
    both = mean(curves["a"], curves["b"])
    return {
        f"{name}_dev_pct": largest_deviation(*both, full_scale),
        **found,
        f"{name}_gain": small_signal(*both)[1],
        f"{name}_linear_v": linear_swing(*both, full_scale),
        f"{name}_full_scale_v": full_scale,
    }
