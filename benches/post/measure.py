"""Figures of merit from the tables that the testbenches write with ngspice's wrdata."""

import cmath
import math
import os
import sys


class MeasureError(Exception):
    """A table or a waveform that can't give the figure asked for."""


# TABLES

def read_table(path):
    """{column name: values} of a wrdata file written with wr_singlescale and wr_vecnames.

    A name that heads two adjacent columns is a complex vector (real, imaginary).
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} has {len(lines)} lines, too few for a waveform")
    names, rows = lines[0], lines[1:]
    try:
        rows = [[float(word) for word in row] for row in rows]
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path} has rows of another width than its {len(names)} names")
    if any(math.isnan(value) for row in rows for value in row):
        raise MeasureError(f"{path} holds nan")
    table, column = {}, 0
    while column < len(names):
        name = names[column]
        values = [row[column] for row in rows]
        if column + 1 < len(names) and names[column + 1] == name:
            values = [complex(re, row[column + 1]) for re, row in zip(values, rows)]
            column += 1
        table[name] = values
        column += 1
    scale = table[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: its first column, {names[0]}, does not rise")
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"the table has no column {name}; it has {', '.join(table)}")
    return table[name]


# TIME DOMAIN

def _value_at(times, values, when):
    """Linear interpolation inside the waveform."""
    slack = 1e-6 * (times[-1] - times[0])
    if not times[0] - slack <= when <= times[-1] + slack:
        raise MeasureError(f"{when:.6g} s lies outside the run, {times[0]:.6g} to {times[-1]:.6g} s")
    when = min(max(when, times[0]), times[-1])
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if times[middle] <= when else (low, middle)
    span = times[high] - times[low]
    share = (when - times[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def _window(times, values, start, stop):
    """The waveform between start and stop, with both ends interpolated."""
    if not stop > start:
        raise MeasureError(f"a window from {start:.6g} to {stop:.6g} s is empty")
    inside = [(t, v) for t, v in zip(times, values) if start < t < stop]
    return ([start] + [t for t, _ in inside] + [stop],
            [_value_at(times, values, start)] + [v for _, v in inside] + [_value_at(times, values, stop)])


def average(times, values, start, stop):
    """Mean of the waveform from start to stop, by the trapezoidal rule."""
    t, v = _window(times, values, start, stop)
    area = sum((t[k + 1] - t[k]) * (v[k + 1] + v[k]) / 2 for k in range(len(t) - 1))
    return area / (stop - start)


def step_levels(times, values, step_time, end, period):
    """One-period averages of a step response: the one ending at step_time and the one ending at end."""
    if not end - period >= step_time:
        raise MeasureError(f"the last period before {end:.6g} s starts before the step at {step_time:.6g} s")
    return average(times, values, step_time - period, step_time), average(times, values, end - period, end)


def peak_to_peak(times, values, start, stop):
    _, v = _window(times, values, start, stop)
    return max(v) - min(v)


def settle_time(times, values, final, tolerance, period, start, stride, grid=0.0):
    """Time from start until every one-period average is within tolerance (a fraction) of final.

    Window ends lie on grid + k * stride, the first one a whole period after
    start, and run to the end of the waveform. The answer is counted to the
    window end after the last one outside the band, so a waveform that never
    settles gives the whole run and more.
    """
    if final == 0:
        raise MeasureError("a final value of zero gives no band to settle in")
    end = grid + stride * math.ceil((start + period - grid) / stride - 1e-9)
    if end > times[-1] * (1 + 1e-12):
        raise MeasureError("the run ends before one whole period after the start")
    settled = end
    while end <= times[-1] * (1 + 1e-12):
        if abs(average(times, values, end - period, min(end, times[-1])) - final) > tolerance * abs(final):
            settled = end + stride
        end += stride
    return settled - start


def last_outside(times, values, final, band, start):
    """Time from start to the last sample further than band from final, or zero if none is."""
    if not band > 0:
        raise MeasureError(f"a band of {band:.3g} is no band")
    outside = [t for t, v in zip(times, values) if abs(v - final) > band]
    return max(0.0, max(outside, default=start) - start)


# LOOP GAIN

def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection ratios at one point of the loop."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequencies, loop):
    """(phase margin in degrees, unity-gain frequency) at the first fall of |loop| through 1."""
    magnitudes = [abs(value) for value in loop]
    if magnitudes[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitudes[0]:.3g} at {frequencies[0]:.3g} Hz, not above 1")
    phases, turns = [], 0.0
    for value in loop:
        phase = math.degrees(cmath.phase(value)) + turns
        if phases and abs(phase - phases[-1]) > 180:
            turns -= 360 * round((phase - phases[-1]) / 360)
            phase = math.degrees(cmath.phase(value)) + turns
        phases.append(phase)
    for k in range(len(loop) - 1):
        if magnitudes[k] > 1 >= magnitudes[k + 1]:
            share = math.log(magnitudes[k]) / (math.log(magnitudes[k]) - math.log(magnitudes[k + 1]))
            crossing = math.exp(math.log(frequencies[k]) + share * (math.log(frequencies[k + 1]) - math.log(frequencies[k])))
            phase = phases[k] + share * (phases[k + 1] - phases[k])
            return 180 + phase - 360 * round(phases[0] / 360), crossing
    raise MeasureError(f"the loop gain stays above 1 up to {frequencies[-1]:.3g} Hz")


class Settings(dict):
    def __missing__(self, name):
        raise MeasureError(f"the testbench wrote no setting {name}; it wrote {', '.join(self) or 'none'}")


def settings(path):
    """{name: number} of a file of 'name value' or 'name = value' lines that a testbench wrote."""
    try:
        with open(path) as handle:
            lines = [line.replace(" = ", " ").split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    found = Settings()
    for line in lines:
        try:
            name, value = line
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: '{' '.join(line)}' is not a name and a number") from None
    return found


def lowest(margins):
    """(name, value) of the smallest of {name: value}."""
    if not margins:
        raise MeasureError("no device margins were given")
    name = min(margins, key=margins.get)
    return name, margins[name]


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("there are no values to pick a worst from")
    return max(values, key=abs)


def decibels(value):
    if value == 0:
        raise MeasureError("zero has no value in decibels")
    return 20 * math.log10(abs(value))


# REPORT

def report(bench, figures):
    """Print a bench's figures as 'name = value' for the sign-off log, from the tables in $SIGNOFF_DIR."""
    try:
        results = figures(os.environ["SIGNOFF_DIR"])
    except (KeyError, MeasureError) as error:
        sys.exit(f"{bench}: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
