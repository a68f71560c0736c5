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
PERIODS_BEFORE_STEP = 5  # whole chop periods from the reset release to the bridge step in the chopped decks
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


def closed_loop_tau(held, beta, speed=1.0):
    """The model's closed-loop time constant in one range: 1 / (2 pi FP k (1 + A0 r beta))."""
    rate = 2 * math.pi * held["fp_hz"] * speed * (1 + held["a0"] * held["ratio"] * beta)
    if not rate > 0:
        raise measure.MeasureError(f"a closed loop of {rate:.3g} rad/s has no time constant")
    return 1 / rate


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


def kicks(time, wave, steering, start, stop, tau=0.0):
    """(KICK_OFF, KICK_ON) of the model from the dumps of a chopped run without signal, from start to stop.

    The output is read EDGE_LEAD before steering opens and again before it
    closes: the dump holds the kick of the opening. The kick of the closing is
    the largest deviation in the KICK_SPAN after it, from the level held. Each
    is taken times the sign of the phase that ends or starts, and averaged.

    Where the phases settle to different levels (a square wave, which the
    ripple-reduction loop leaves for a few periods), the output also heads
    for the new phase's level in that span. Given tau, the closed loop's time
    constant, that approach is taken off first, as a first-order step to the
    level that the phase reaches before its end.
    """
    found = dumps(time, steering, start, stop)
    if len(found) < 2:
        raise measure.MeasureError(f"{len(found)} dumps from {start:.6g} to {stop:.6g} s, too few for the kicks")
    ends = [edge for edge, was, now in steering_edges(time, steering, time[0], time[-1]) if was != 0 and now == 0]
    offs, ons = [], []
    for opened, before, closed, after in found:
        held = measure._value_at(time, wave, closed - EDGE_LEAD)
        offs.append(before * (held - measure._value_at(time, wave, opened - EDGE_LEAD)))
        approach = 0.0
        if tau > 0:
            later = [edge for edge in ends if edge > closed + KICK_SPAN]
            if not later:
                raise measure.MeasureError(f"the phase that starts at {closed:.6g} s does not end within the run")
            approach = measure._value_at(time, wave, later[0] - EDGE_LEAD) - held
        span_time, span = measure._window(time, wave, closed, closed + KICK_SPAN)
        deviations = [value - held for value in span]
        if tau > 0:
            deviations = [deviation - approach * (1 - math.exp(-(when - closed) / tau))
                          for when, deviation in zip(span_time, deviations)]
        ons.append(after * max(deviations, key=abs))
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


# RIPPLE-REDUCTION LOOP

HALF_CYCLES = 64        # a chop period on the sequencer's grid
RRL_SMALL = 0.02        # edge of the small-signal periods, V
RRL_MIDDLE = 0.15
RRL_LARGE = 0.3         # drives Gm3 to its reach within a few periods
# (name, A-to-B edge in V, periods) of the block run, in order
RRL_SEGMENTS = (
    ("rest", 0.0, 2),
    ("up", RRL_SMALL, 3),
    ("down", -RRL_SMALL, 3),
    ("drift", 0.0, 3),
    ("middle", RRL_MIDDLE, 2),
    ("leak_middle", 0.0, 5),
    ("high", RRL_LARGE, 4),
    ("leak_high", 0.0, 5),
    ("fall", -RRL_LARGE, 10),
)
RRL_READ = 20           # half-cycle of each period where the correction and the hold are read
RRL_BEFORE_HOLD = -0.5  # where the integrator is read for the hold: after steer_b falls, before the sample
RRL_LATE = 62           # where the hold is read again for its droop
RRL_OPENS = 1           # the half-cycle in which the hold opens
RRL_DELAY = 10e-9       # from a steering edge to the start of the output's ramp
RRL_RAMP = 2e-6
RRL_PROBE = 10e-9       # held runs: current into f1 and out of f2, A
RRL_QUIET_STEP = 1e-3   # a hold step this small shows the pedestal alone, V
RRL_REACH_LEVEL = 0.1   # integrator levels that the loop uses, V
KNEES = [1.0 + 0.05 * k for k in range(181)]    # clamp knees tried, 1 to 10


def rrl_edges():
    """The A-to-B edge of every period of the block run, V."""
    return [edge for _, edge, count in RRL_SEGMENTS for _ in range(count)]


def rrl_periods(name):
    """Indices of the periods of one segment of the block run."""
    start = 0
    for segment, _, count in RRL_SEGMENTS:
        if segment == name:
            return list(range(start, start + count))
        start += count
    raise measure.MeasureError(f"the block run has no segment {name}")


def rrl_drive(edges, first, period, delay=RRL_DELAY, ramp=RRL_RAMP):
    """PWL points (time, differential output) that give period k the A-to-B edge edges[k].

    Phase A of period k sits at -edges[k] / 2 and phase B at +edges[k] / 2.
    Each level is reached by a ramp that starts delay after steer_a or
    steer_b rises (half-cycles 2 and 34), so the A-to-B edge falls wholly
    in phase B and the B-to-A edge in phase A, where the plates are parked.
    """
    half = period / HALF_CYCLES
    if not delay + ramp < 28 * half:
        raise measure.MeasureError(f"a ramp of {ramp:.3g} s after {delay:.3g} s does not end inside its phase")
    level = -edges[0] / 2 if edges else 0.0
    points = [(0.0, level)]
    for k, edge in enumerate(edges):
        for half_cycle, target in ((2, -edge / 2), (34, edge / 2)):
            start = first + k * period + half_cycle * half + delay
            points += [(start, level), (start + ramp, target)]
            level = target
    return points


def rrl_readings(path, first, period, edges):
    """(operating point, readings) of the block run, each a dict of correction, integrator and held.

    The operating point is the first row. The readings are taken at
    RRL_READ of each period, the integrator once more as the hold samples
    it (sampled), and the hold once more late in the period (held_late).
    The edge that the drive gave each period is checked against edges.
    """
    table = measure.read_table(path)
    time = measure.column(table, "time")
    columns = {name: measure.column(table, name) for name in ("correction", "integrator", "held", "out")}
    if time[0] != 0:
        raise measure.MeasureError(f"{path} starts at {time[0]:.3g} s, not at the operating point")
    half = period / HALF_CYCLES
    readings = []
    for k, edge in enumerate(edges):
        start = first + k * period

        def at(name, half_cycle):
            return measure._value_at(time, columns[name], start + half_cycle * half)

        driven = at("out", 62.5) - at("out", 30.5)
        if abs(driven - edge) > 1e-6:
            raise measure.MeasureError(f"{path}: period {k} has an edge of {driven:.4g} V, not {edge:.4g} V")
        reading = {name: at(name, RRL_READ) for name in ("correction", "integrator", "held")}
        reading["sampled"] = at("integrator", RRL_BEFORE_HOLD)
        reading["held_late"] = at("held", RRL_LATE)
        readings.append(reading)
    return {name: values[0] for name, values in columns.items()}, readings


def least_squares_line(xs, ys):
    """(slope, intercept) of the least-squares line."""
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if count < 2 or spread == 0:
        raise measure.MeasureError("a line needs two points at different places")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def soft_clamp(value, reach, knee):
    """value / (1 + |value / reach|^knee)^(1 / knee): linear near zero, reach at the most."""
    return value / (1 + abs(value / reach) ** knee) ** (1 / knee)


def clamp_fit(values, currents):
    """(reach, knee, rms error) of currents = soft_clamp(values, reach, knee), by search."""
    largest = max(abs(current) for current in currents)
    if largest == 0 or max(abs(value) for value in values) < 1.2 * largest:
        raise measure.MeasureError("the block run did not drive Gm3 into its clamp")
    best = None
    for knee in KNEES:
        low, high = largest, 3 * largest
        for _ in range(60):
            # the error is unimodal in the reach: golden-section search
            one, two = high - 0.618 * (high - low), low + 0.618 * (high - low)
            errors = [sum((current - soft_clamp(value, reach, knee)) ** 2 for value, current in zip(values, currents))
                      for reach in (one, two)]
            low, high = (low, two) if errors[0] < errors[1] else (one, high)
        reach = (low + high) / 2
        error = sum((current - soft_clamp(value, reach, knee)) ** 2 for value, current in zip(values, currents))
        if best is None or error < best[0]:
            best = (error, reach, knee)
    error, reach, knee = best
    return reach, knee, math.sqrt(error / len(values))


def leak_fit(low, high):
    """(time constant in s, largest rate in the level's unit a second) of a leak
    rate = largest * tanh(level / (largest * time constant)), from two (level, rate) points.

    A largest rate of zero stands for a linear leak: the two points are in
    proportion or the higher one leaks more than in proportion.
    """
    (level_low, rate_low), (level_high, rate_high) = sorted([low, high], key=lambda point: abs(point[0]))
    if not (level_low * rate_low > 0 and level_high * rate_high > 0):
        raise measure.MeasureError(f"the leak does not pull both levels ({level_low:.3g} and {level_high:.3g}) "
                                   "back towards the operating point")
    level_low, rate_low, level_high, rate_high = (abs(value) for value in (level_low, rate_low, level_high, rate_high))
    if not level_high > 1.5 * level_low:
        raise measure.MeasureError("the two leak levels are too close together to tell the leak's shape")
    ratio = rate_high / rate_low
    if ratio >= level_high / level_low:
        return level_low / rate_low, 0.0
    if ratio <= 1:
        raise measure.MeasureError(f"the leak is no larger at {level_high:.3g} than at {level_low:.3g}")
    # tanh(level_high / a) / tanh(level_low / a) falls from level_high / level_low to 1 as a shrinks
    low, high = math.log(level_low * 1e-3), math.log(level_high * 1e3)
    for _ in range(200):
        middle = (low + high) / 2
        scale = math.exp(middle)
        if math.tanh(level_high / scale) / math.tanh(level_low / scale) > ratio:
            high = middle
        else:
            low = middle
    scale = math.exp((low + high) / 2)
    largest = rate_low / math.tanh(level_low / scale)
    return scale / largest, largest


def rrl_fit(path, first, period):
    """The model's loop parameters from the block run, and figures of the fit.

    The integrator (int_out less ref) gives the state: its steps for the
    small edges give the integrator's gain, and periods without an edge give
    the charge that the switches move each period (edge0) and, away from
    the operating point, the leak. The hold against the integrator gives the
    hold's pedestal and how far it overshoots a step. The correction against
    the hold gives Gm3's transconductance and, where Gm3 runs out, its clamp.
    """
    edges = rrl_edges()
    op, readings = rrl_readings(path, first, period, edges)
    integrator = [reading["integrator"] - op["integrator"] for reading in readings]
    holds = [reading["held"] for reading in readings]
    corrections = [reading["correction"] for reading in readings]

    def steps(name, values):
        return [values[k + 1] - values[k] for k in rrl_periods(name) if k + 1 < len(values)]

    def mean(values):
        if not values:
            raise measure.MeasureError("a segment of the block run has no whole period")
        return sum(values) / len(values)

    # INTEGRATOR AND GM3
    gain = (mean(steps("up", integrator)) - mean(steps("down", integrator))) / (2 * RRL_SMALL)
    small = rrl_periods("rest") + rrl_periods("up") + rrl_periods("down") + rrl_periods("drift")
    gm3, intercept = least_squares_line([holds[k] for k in small], [corrections[k] for k in small])
    if gain <= 0 or gm3 == 0:
        raise measure.MeasureError(f"integrator gain {gain:.3g} V/V and Gm3 {gm3:.3g} S: the block does not integrate")

    # SWITCH CHARGE AND LEAK
    # The drift of a period without an edge is the switches' charge less the
    # leak. Near the operating point the leak is small, so the two are
    # parted by turns.
    quiet = [k for name in ("rest", "drift") for k in rrl_periods(name) if k + 1 < len(integrator)]
    tau, slew = math.inf, 0.0

    def leaked(level):
        if math.isinf(tau):
            return 0.0
        if slew == 0:
            return level / tau * period
        return slew * math.tanh(level / (slew * tau)) * period

    for _ in range(10):
        edge0 = mean([integrator[k + 1] - integrator[k] + leaked(integrator[k]) for k in quiet]) / gain
        levels = []
        for name in ("leak_middle", "leak_high"):
            periods = [k for k in rrl_periods(name) if k + 1 < len(integrator)]
            level = mean([(integrator[k] + integrator[k + 1]) / 2 for k in periods])
            rate = -(mean(steps(name, integrator)) - gain * edge0) / period
            levels.append((level, rate))
        tau, slew = leak_fit(*levels)

    # HOLD
    # The hold drifts while open (droop). Referred back to its opening,
    # held - integrator = pedestal + slope * level + overshoot * step, the
    # integrator as sampled and the step its move since the hold before.
    # Periods within the loop's reach of the operating point whose step is
    # nearly zero give the pedestal and its slope, the others the overshoot.
    # The first hold comes after the long one of the reset state and is left
    # out.
    half = period / HALF_CYCLES
    near = [k for k in range(len(readings)) if abs(readings[k]["sampled"] - op["integrator"]) < RRL_REACH_LEVEL]
    droop = mean([(readings[k]["held_late"] - holds[k]) / ((RRL_LATE - RRL_READ) * half) for k in near])
    opened = [hold - droop * (RRL_READ - RRL_OPENS) * half for hold in holds]
    quiet_holds, stepped = [], []
    for k in near:
        if k == 0:
            continue
        sampled = readings[k]["sampled"]
        step = sampled - (opened[k - 1] + droop * (HALF_CYCLES - RRL_OPENS + RRL_BEFORE_HOLD) * half)
        point = (sampled - op["integrator"], step, opened[k] - sampled)
        (quiet_holds if abs(step) < RRL_QUIET_STEP else stepped).append(point)
    level_slope, pedestal = least_squares_line([level for level, _, _ in quiet_holds],
                                               [offset for _, _, offset in quiet_holds])
    if not stepped:
        raise measure.MeasureError("the block run has no hold step near the operating point")
    overshoot = (sum(step * (offset - pedestal - level_slope * level) for level, step, offset in stepped)
                 / sum(step * step for _, step, _ in stepped))
    hold_rms = math.sqrt(mean([(offset - pedestal - level_slope * level - overshoot * step) ** 2
                               for level, step, offset in quiet_holds + stepped]))

    # CLAMP
    reach, knee, clamp_rms = clamp_fit([gm3 * hold + intercept for hold in holds], corrections)

    direct = (mean(steps("up", corrections)) - mean(steps("down", corrections))) / (2 * RRL_SMALL)
    return {
        "rrl_k": gm3 * gain,
        "rrl_edge0": edge0,
        "rrl_pedestal": gm3 * pedestal,
        "rrl_overshoot": overshoot,
        "rrl_droop": gm3 * droop,
        "rrl_op": gm3 * op["held"] + intercept,
        "rrl_reach": reach,
        "rrl_knee": knee,
        "rrl_tau": tau,
        "rrl_slew": abs(gm3) * slew,
        "rrl_gm3_us": 1e6 * gm3,
        "rrl_integrator_gain": gain,
        "rrl_k_direct": direct,
        "rrl_hold_slope": level_slope,
        "rrl_hold_rms_uv": 1e6 * hold_rms,
        "rrl_clamp_rms_na": 1e9 * clamp_rms,
        "rrl_reach_seen_ua": 1e6 * max(abs(current) for current in corrections),
        "rrl_correction_op_na": 1e9 * op["correction"],
    }


def correction_gm(folder, gain):
    """Transconductance that refers a differential current at the folding nodes to the bridge input, S.

    The held deck's icorr puts RRL_PROBE into f1 and takes it from f2, a
    differential current of twice that. The sign is the model's: the
    correction I moves the input-referred offset by -I / gm1.
    """
    table = measure.read_table(os.path.join(folder, "held_correction.txt"))
    sweep, wave = next(iter(table.values())), measure.column(table, "out")
    if len(wave) != 2 or abs(sweep[1] - sweep[0] - RRL_PROBE) > 1e-15:
        raise measure.MeasureError(f"{folder}: held_correction.txt is not the two points of a {RRL_PROBE:g} A probe")
    moved = wave[1] - wave[0]
    if moved == 0 or gain == 0:
        raise measure.MeasureError(f"{folder}: the probe current does not move the output")
    return -2 * RRL_PROBE * gain / moved


def loop_share(gain, k, gm1):
    """q: the share of the ripple that one sample of the loop removes, -2 * gain * K / gm1."""
    if gm1 == 0:
        raise measure.MeasureError("a transconductance of zero refers no correction to the input")
    return -2 * gain * k / gm1


def kick_window(given):
    """A chop period that ends three half-cycles before the step, so that it holds two whole dumps (half-cycles
    63 to 2 and 31 to 34) and not the one in which the step starts."""
    half = given["period"] / HALF_CYCLES
    return given["step_time"] - given["period"] - 3 * half, given["step_time"] - 3 * half


def sensed_edges(time, wave, given, lead=EDGE_LEAD):
    """[A-to-B edge of each whole chop period of a chopped run]: the output just before steer_b falls less the
    output just before steer_a falls (half-cycles 63 and 31). Period 0 starts PERIODS_BEFORE_STEP periods and a
    half-cycle before the step, with the first period of chopping."""
    period = given["period"]
    half = period / HALF_CYCLES
    start = given["step_time"] - PERIODS_BEFORE_STEP * period - half
    edges = []
    k = 0
    while start + k * period + 63 * half <= time[-1]:
        ends = [measure._value_at(time, wave, start + k * period + n * half - lead) for n in (31, 63)]
        edges.append(ends[1] - ends[0])
        k += 1
    if not edges:
        raise measure.MeasureError("the run holds no whole phase B")
    return edges


def hold_in_place(folder, given, gm3, overshoot):
    """(pedestal in A, overshoot, droop in A/s) of the loop's hold in a chopped run of the whole amplifier.

    The hold opens at half-cycle 1, while the input chopper switches, which
    the block run does not have. Its droop is read in phase A. Referred back
    to its opening, held - integrator = pedestal + overshoot * step for each
    hold after the first, the step being the integrator's move since the
    hold before. Where the steps are all small, the overshoot given (the
    block's) is kept and only the pedestal is fitted.
    """
    table = measure.read_table(os.path.join(folder, "loop.txt"))
    time, integrator, held = (measure.column(table, name) for name in ("time", "integrator", "held"))
    period = given["period"]
    half = period / HALF_CYCLES
    start = given["step_time"] - PERIODS_BEFORE_STEP * period - half
    count = int((time[-1] - start) // period)
    if count < 3:
        raise measure.MeasureError(f"{folder}: loop.txt holds {count} whole chop periods, too few for the hold")

    def at(values, k, half_cycle):
        return measure._value_at(time, values, start + k * period + half_cycle * half)

    droop = sum((at(held, k, 30) - at(held, k, 8)) / (22 * half) for k in range(1, count)) / (count - 1)
    steps, offsets = [], []
    for k in range(1, count):
        sampled = at(integrator, k - 1, HALF_CYCLES + RRL_BEFORE_HOLD)
        opened = at(held, k, RRL_READ) - droop * (RRL_READ - RRL_OPENS) * half
        before = at(held, k - 1, RRL_READ) + droop * (HALF_CYCLES + RRL_BEFORE_HOLD - RRL_READ) * half
        steps.append(sampled - before)
        offsets.append(opened - sampled)
    if max(steps) - min(steps) >= RRL_QUIET_STEP:
        overshoot, pedestal = least_squares_line(steps, offsets)
    else:
        pedestal = sum(offset - overshoot * step for step, offset in zip(steps, offsets)) / len(steps)
    return gm3 * pedestal, overshoot, gm3 * droop
