"""The model bench's fit to block runs, and its figures: gain, settling and ripple against the transistors,
and low-frequency noise."""

import cmath
import math
import os
import statistics

import measure
from loop_gain import loop
from trim import BRIDGE_STEP, chopped_wave, step_gain  # noqa: F401

CODES = 32
RANGES = {"64": 64, "8": 8}
STEP_SPREAD = 0.01      # largest step of a divider table off the median step, as a fraction of it
SETTLE_BAND = 1e-3      # settling band, a fraction of the step
EDGE_LEAD = 50e-9       # before an edge, where the output is read as undisturbed
KICK_SPAN = 200e-9      # after steering resumes, where the largest deviation is the kick


# DIVIDER

def divider_betas(path):
    """{range: {code: (fbp - fbn) / (outp - outn)}} from the divider deck's sweep, each from a step at its code."""
    table = measure.read_table(path)
    points = {}
    for row, values in enumerate(zip(*(measure.column(table, name) for name in ("is64", "code", "stepped", "out", "fb")))):
        is64, code, stepped, out, fb = values
        flags = [round(value) for value in (is64, code, stepped)]
        if any(abs(value - flag) > 1e-6 for value, flag in zip((is64, code, stepped), flags)):
            raise measure.MeasureError(f"{path}: row {row + 1} has a range, code or step that is not whole")
        name, code, stepped = ("64" if flags[0] else "8"), flags[1], flags[2]
        if not 0 <= code < CODES or stepped not in (0, 1):
            raise measure.MeasureError(f"{path}: row {row + 1} has code {code} and step {stepped}")
        if (name, code, stepped) in points:
            raise measure.MeasureError(f"{path}: gain {name} code {code} appears twice {'with' if stepped else 'without'} the step")
        points[name, code, stepped] = (out, fb)
    missing = [f"{name}/{code}" for name in RANGES for code in range(CODES)
               for stepped in (0, 1) if (name, code, stepped) not in points]
    if missing:
        raise measure.MeasureError(f"{path}: the sweep missed {', '.join(sorted(set(missing)))}")
    betas = {name: {} for name in RANGES}
    for name in RANGES:
        for code in range(CODES):
            (out0, fb0), (out1, fb1) = points[name, code, 0], points[name, code, 1]
            if abs(out1 - out0) < 1e-6:
                raise measure.MeasureError(f"{path}: gain {name} code {code} has no output step")
            betas[name][code] = (fb1 - fb0) / (out1 - out0)
        spread = step_spread(betas[name])
        if spread > STEP_SPREAD:
            raise measure.MeasureError(f"{path}: a step of the gain-{name} table is {100 * spread:.3g}% off the median "
                                       f"step, over {100 * STEP_SPREAD:g}%")
    return betas


def step_spread(table):
    """Largest |step / median step - 1| of a table {code: value} over its codes in order."""
    codes = sorted(table)
    steps = [table[later] - table[earlier] for earlier, later in zip(codes, codes[1:])]
    if len(steps) < 2:
        raise measure.MeasureError(f"a table of {len(codes)} codes has no steps to compare")
    median = statistics.median(steps)
    if median == 0:
        raise measure.MeasureError("the table's median step is zero")
    return max(abs(step / median - 1) for step in steps)


# OPEN LOOP

def crossing_down(frequencies, magnitudes, level):
    """First frequency where the magnitude falls through level, interpolated on log scales."""
    for k in range(len(magnitudes) - 1):
        if magnitudes[k] > level >= magnitudes[k + 1]:
            share = math.log(magnitudes[k] / level) / math.log(magnitudes[k] / magnitudes[k + 1])
            return math.exp(math.log(frequencies[k]) + share * math.log(frequencies[k + 1] / frequencies[k]))
    raise measure.MeasureError(f"the magnitude does not fall through {level:.4g} from {frequencies[0]:.3g} "
                               f"to {frequencies[-1]:.3g} Hz")


def corner(frequency, magnitudes, flat):
    """The corner of a single pole read at the first point past it: |H| = flat / sqrt(1 + (f / corner)^2)."""
    crossing_down(frequency, magnitudes, flat / math.sqrt(2))
    past = next(k for k, value in enumerate(magnitudes) if value <= flat / math.sqrt(2))
    return frequency[past] / math.sqrt((flat / magnitudes[past]) ** 2 - 1)


def open_loop(folder):
    """Open-loop figures of one range held in phase A: Ab and Af at the lowest frequency, the pole and the
    gain-bandwidth of Ab, the divider ratio in place, and the held closed-loop gain and its bandwidth."""
    frequency, loop_gain, voltage = loop(folder, "diff_voltage.txt", "diff_current.txt")
    closed_table = measure.read_table(os.path.join(folder, "closed.txt"))
    if measure.column(closed_table, "frequency") != frequency:
        raise measure.MeasureError(f"{folder}: closed.txt is at other frequencies than the loop gain runs")
    closed = measure.column(closed_table, "closed")
    bridge = measure.column(closed_table, "bridge")
    if abs(bridge[0]) < 0.5:
        raise measure.MeasureError(f"{folder}: the bridge passes {abs(bridge[0]):.3g} of the signal to the inputs")
    load = measure.column(voltage, "load")
    if abs(load[0]) == 0:
        raise measure.MeasureError(f"{folder}: the loop gain run has no output at {frequency[0]:.3g} Hz")
    beta = (measure.column(voltage, "feedback")[0] / load[0]).real
    bridge_gain = [g * (1 + t) / b for g, t, b in zip(closed, loop_gain, bridge)]
    magnitudes = [abs(value) for value in bridge_gain]
    if not magnitudes[0] > 0 or not beta > 0:
        raise measure.MeasureError(f"{folder}: open-loop gain {magnitudes[0]:.3g} and divider ratio {beta:.3g} "
                                   "must be positive")
    # DC gain and pole together: the lowest frequency already sits a little way
    # up the pole.
    a0 = magnitudes[0]
    for _ in range(3):
        pole = corner(frequency, magnitudes, a0)
        a0 = magnitudes[0] * math.sqrt(1 + (frequency[0] / pole) ** 2)
    af = abs(loop_gain[0]) / beta * math.sqrt(1 + (frequency[0] / pole) ** 2)
    unity = crossing_down(frequency, magnitudes, 1.0)
    held_gain = [abs(c / b) for c, b in zip(closed, bridge)]
    return {
        "a0": a0,
        "fp_hz": pole,
        "gbw_hz": a0 * pole,
        "unity_hz": unity,
        "ratio": af / a0,
        "beta_insitu": beta,
        "gain_held": abs(closed[0] / bridge[0]),
        "bandwidth_hz": corner(frequency, held_gain, held_gain[0]),
    }


def speed(held):
    """The held closed-loop bandwidth over that of one pole whose loop crosses where the held one does."""
    single = held["fp_hz"] + held["gbw_hz"] * held["ratio"] * held["beta_insitu"]
    if not single > 0 or not held["bandwidth_hz"] > 0:
        raise measure.MeasureError(f"closed-loop bandwidths of {held['bandwidth_hz']:.3g} and {single:.3g} Hz")
    return held["bandwidth_hz"] / single


def first_stage_offset(path, gain):
    """Input-referred offset from the held operating point's differential output."""
    if gain == 0:
        raise measure.MeasureError("a held gain of zero refers no offset to the input")
    return measure.settings(path)["out"] / gain


# NOISE

SLOPES = [0.5 + 0.01 * k for k in range(131)]   # flicker slopes tried, 0.5 to 1.8


def noise_fit(path, low=0.1, high=1e6):
    """(white density in V/rtHz, flicker corner in Hz, flicker slope) of the spectrum between low and high Hz.

    The fit is en^2 = white^2 * (1 + (corner / f)^slope). For each slope
    tried, least squares on the relative error of en^2, which is linear in
    white^2 and white^2 * corner^slope; the slope with the least error wins.
    """
    table = measure.read_table(path)
    points = [(f, e) for f, e in zip(measure.column(table, "frequency"), measure.column(table, "en"))
              if low <= f <= high]
    if len(points) < 4:
        raise measure.MeasureError(f"{path} has {len(points)} points from {low:g} to {high:g} Hz, too few to fit")
    if any(not density > 0 for _, density in points):
        raise measure.MeasureError(f"{path} holds a noise density that is not positive")
    points = [(f, e * e) for f, e in points]
    best = None
    for slope in SLOPES:
        # minimise sum((x / S + y / (f^slope S) - 1)^2) over x = white^2, y = white^2 * corner^slope
        rows = [(1 / s, 1 / (f ** slope * s)) for f, s in points]
        s11 = sum(a * a for a, _ in rows)
        s12 = sum(a * b for a, b in rows)
        s22 = sum(b * b for _, b in rows)
        b1 = sum(a for a, _ in rows)
        b2 = sum(b for _, b in rows)
        determinant = s11 * s22 - s12 * s12
        if determinant <= 1e-12 * s11 * s22:
            continue
        white2 = (b1 * s22 - b2 * s12) / determinant
        flicker = (s11 * b2 - s12 * b1) / determinant
        if not white2 > 0:
            continue
        flicker = max(flicker, 0.0)
        error = sum((white2 * a + flicker * b - 1) ** 2 for a, b in rows)
        if best is None or error < best[0]:
            best = (error, white2, flicker, slope)
    if best is None:
        raise measure.MeasureError(f"{path}: the fit finds no white noise floor")
    _, white2, flicker, slope = best
    return math.sqrt(white2), (flicker / white2) ** (1 / slope), slope


def band(values, interval, low, high):
    """{bin: complex amplitude} of the record's sinusoids from low to high Hz, both included.

    The record is taken as one period of a periodic signal, so bin k lies at
    k / (len(values) * interval) Hz, and a sinusoid of amplitude A in bin k
    gives a value of magnitude A there.
    """
    count = len(values)
    if count < 4:
        raise measure.MeasureError(f"a record of {count} samples is too short")
    span = count * interval
    first, last = math.ceil(low * span - 1e-6), math.floor(high * span + 1e-6)
    if low * span < 1 - 1e-6 or last >= count / 2 or last < first:
        raise measure.MeasureError(f"a record of {count} samples over {span:.4g} s can't hold {low:g} to {high:g} Hz")
    mean = sum(values) / count
    centred = [value - mean for value in values]
    turns = [cmath.exp(-2j * math.pi * n / count) for n in range(count)]
    return {k: 2 / count * sum(value * turns[(k * n) % count] for n, value in enumerate(centred))
            for k in range(first, last + 1)}


def band_peak_to_peak(values, interval, low, high):
    """(peak to peak, rms) of the record after a brick-wall band-pass from low to high Hz."""
    count = len(values)
    bins = band(values, interval, low, high)
    turns = [cmath.exp(2j * math.pi * n / count) for n in range(count)]
    filtered = [sum((amplitude * turns[(k * n) % count]).real for k, amplitude in bins.items()) for n in range(count)]
    return max(filtered) - min(filtered), math.sqrt(sum(abs(amplitude) ** 2 / 2 for amplitude in bins.values()))


def lf_noise(path, window, gain, seconds, low=0.1, high=10.0, skip=2):
    """(peak to peak, rms) in V, input-referred, of seconds of the noise run's window averages after the first skip."""
    if gain == 0:
        raise measure.MeasureError("a gain of zero refers no noise to the input")
    count = round(seconds / window)
    table = measure.read_table(path)
    values = [value / gain for value in measure.column(table, "out")[skip:skip + count]]
    if len(values) < count:
        raise measure.MeasureError(f"{path} holds {len(values)} windows after the first {skip}, not {count}")
    return band_peak_to_peak(values, window, low, high)


# HELD OUTPUTS

def held_output(folder):
    """(output without signal, gain) of a held run of benches/model_held.sp."""
    out = measure.settings(os.path.join(folder, "held_op.txt"))["out"]
    table = measure.read_table(os.path.join(folder, "held_step.txt"))
    sweep, wave = next(iter(table.values())), measure.column(table, "out")
    if len(wave) != 2 or abs(sweep[1] - sweep[0] - BRIDGE_STEP) > 1e-9:
        raise measure.MeasureError(f"{folder}: held_step.txt is not the two points of a {BRIDGE_STEP:g} V step")
    if abs(wave[0] - out) > 1e-6:
        raise measure.MeasureError(f"{folder}: the step starts {1e6 * (wave[0] - out):.3g} uV away from the operating point")
    return out, (wave[1] - wave[0]) / BRIDGE_STEP


def chop_offsets(phase_a, phase_b, gain):
    """(first-stage offset, offset left by chopping), input-referred, from the outputs held in each phase.

    Chopping turns the half-difference into a square wave and keeps the mean.
    """
    if gain == 0:
        raise measure.MeasureError("a held gain of zero refers no offset to the input")
    return (phase_a - phase_b) / (2 * gain), (phase_a + phase_b) / (2 * gain)


def model_held_gains(path):
    """{code: {range: gain}} of the model held in phase A (the model_held top)."""
    table = measure.read_table(path)
    gains = {}
    for row, code in enumerate(measure.column(table, "code")):
        if code != round(code) or not 0 <= code < CODES or round(code) in gains:
            raise measure.MeasureError(f"{path}: row {row + 1} has code {code:g}")
        gains[round(code)] = {name: measure.column(table, f"gain{name}")[row] for name in RANGES}
    return gains


# CHOPPED RUNS

def before_window(given):
    """The chop period before the step, inputs balanced."""
    return given["step_time"] - given["period"], given["step_time"]


def ripple(time, wave, given):
    """Peak to peak of the output over the chop period before the step."""
    return measure.peak_to_peak(time, wave, *before_window(given))


def chop_offset(time, wave, given, gain):
    """Input-referred chop-period average of the output before the step."""
    if gain == 0:
        raise measure.MeasureError("a gain of zero refers no offset to the input")
    return measure.average(time, wave, *before_window(given)) / gain


def steering_edges(time, steering, start, stop):
    """[(time, sign before, sign after)] where the steering line crosses half its swing, from start to stop."""
    signs = [1 if value > 0.5 else -1 if value < -0.5 else 0 for value in steering]
    edges = []
    for k in range(1, len(time)):
        if signs[k] != signs[k - 1] and start < time[k] < stop:
            edges.append((time[k], signs[k - 1], signs[k]))
    return edges


def dumps(time, steering, start, stop):
    """[(time steering opens, sign before, time it closes, sign after)] of the dumps wholly from start to stop."""
    edges = steering_edges(time, steering, start, stop)
    found = []
    for (opened, before, off), (closed, _, after) in zip(edges, edges[1:]):
        if before != 0 and off == 0 and after != 0:
            found.append((opened, before, closed, after))
    return found


def kicks(time, wave, steering, start, stop):
    """(KICK_OFF, KICK_ON) of the model from the dumps of a chopped run without signal, from start to stop.

    The output is read EDGE_LEAD before steering opens and again before it
    closes: the dump holds the kick of the opening. The kick of the closing is
    the largest deviation in the KICK_SPAN after it, from the level held. Each
    is taken times the sign of the phase that ends or starts, and averaged.
    """
    found = dumps(time, steering, start, stop)
    if len(found) < 2:
        raise measure.MeasureError(f"{len(found)} dumps from {start:.6g} to {stop:.6g} s, too few for the kicks")
    offs, ons = [], []
    for opened, before, closed, after in found:
        held = measure._value_at(time, wave, closed - EDGE_LEAD)
        offs.append(before * (held - measure._value_at(time, wave, opened - EDGE_LEAD)))
        _, span = measure._window(time, wave, closed, closed + KICK_SPAN)
        largest = max(span, key=lambda value: abs(value - held))
        ons.append(after * (largest - held))
    return sum(offs) / len(offs), sum(ons) / len(ons)


def square_wave(time, wave, steering, start, stop):
    """Peak to peak of the square-wave part of a ripple: the output's mean over the second half of each whole
    steering interval from start to stop, phase A's less phase B's."""
    edges = steering_edges(time, steering, start, stop)
    means = {1: [], -1: []}
    for (began, _, sign), (ended, _, _) in zip(edges, edges[1:]):
        if sign != 0:
            means[sign].append(measure.average(time, wave, (began + ended) / 2, ended))
    if not means[1] or not means[-1]:
        raise measure.MeasureError(f"no whole steering interval of both phases from {start:.6g} to {stop:.6g} s")
    return abs(sum(means[1]) / len(means[1]) - sum(means[-1]) / len(means[-1]))


def chopping_window(given):
    """From a quarter period after chopping starts to the step: a whole interval of each phase."""
    return given["step_time"] - 1.5 * given["period"], given["step_time"]


def settle_time(time, wave, given, band=SETTLE_BAND):
    """Time from the step to the last sample further than band times the step from its final value.

    The ripple repeats every chop period, so the output one, or two, periods
    earlier is taken off first: what remains is the step response. The step is
    the difference of the chop-period averages before and after it.
    """
    step_time, end, period = given["step_time"], given["end_time"], given["period"]
    before, after = measure.step_levels(time, wave, step_time, end, period)
    final = after - before
    if abs(final) <= ripple(time, wave, given):
        raise measure.MeasureError(f"the output steps by {1e3 * final:.3g} mV, within its own ripple")
    last = step_time
    for t, value in zip(time, wave):
        if step_time < t <= end:
            earlier = t - period * math.ceil((t - step_time) / period)
            if abs(value - measure._value_at(time, wave, earlier) - final) > band * abs(final):
                last = t
    return last - step_time


# COMPARISON

def diff_pct(model, transistors):
    if transistors == 0:
        raise measure.MeasureError("the transistor figure is zero")
    return 100 * (model / transistors - 1)
