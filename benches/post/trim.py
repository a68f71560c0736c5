"""Gain of both ranges from the trim testbenches, and the search for the trim codes."""

import os
import re

import measure

BRIDGE_STEP = 2e-3
NOMINAL = {"64": 64, "8": 8}
CODES = 32
MIDDLE = 16
CHOPPED_RUNS = 5
AMPLIFIERS = ("x64.", "x8.")
SAME_DRAW = 10e-6  # V at the output; another mismatch draw moves it by about a millivolt


def error_pct(gain, nominal):
    return 100 * (gain / nominal - 1)


# HELD SWEEP

def held_sweep(path):
    """({range: {code: gain}}, {range: {code: output without signal}}) from the held-phase sweep."""
    table = measure.read_table(path)
    codes, signals = measure.column(table, "v(code)"), measure.column(table, "v(sig)")
    outputs = {name: measure.column(table, f"out{name}") for name in NOMINAL}
    points = {}
    for row, (code, signal) in enumerate(zip(codes, signals)):
        whole = round(code)
        if abs(code - whole) > 1e-6 or not 0 <= whole < CODES:
            raise measure.MeasureError(f"{path}: row {row + 1} has code {code:.6g}, not one of 0 to {CODES - 1}")
        if abs(signal) < 1e-9:
            stepped = False
        elif abs(signal - BRIDGE_STEP) < 1e-9:
            stepped = True
        else:
            raise measure.MeasureError(f"{path}: row {row + 1} has a bridge signal of {signal:.6g} V")
        if (whole, stepped) in points:
            raise measure.MeasureError(f"{path}: code {whole} appears twice {'with' if stepped else 'without'} the step")
        points[whole, stepped] = (signal, {name: outputs[name][row] for name in NOMINAL})
    missing = sorted({code for code in range(CODES) for stepped in (False, True) if (code, stepped) not in points})
    if missing:
        raise measure.MeasureError(f"{path}: the sweep missed codes {', '.join(map(str, missing))}")
    gains, levels = {name: {} for name in NOMINAL}, {name: {} for name in NOMINAL}
    for code in range(CODES):
        (zero, before), (step, after) = points[code, False], points[code, True]
        for name in NOMINAL:
            gains[name][code] = (after[name] - before[name]) / (step - zero)
            levels[name][code] = before[name]
    return gains, levels


def nodesets(path, prefixes=AMPLIFIERS):
    """'.nodeset' lines for the nodes named with one of prefixes (the amplifiers' by default) in a
    'print all' of an operating point; an empty prefix takes every node."""
    given = measure.settings(path)
    lines = [f".nodeset v({name}) = {value:.9g}" for name, value in given.items()
             if name.startswith(prefixes) and "#" not in name]
    if not lines:
        raise measure.MeasureError(f"{path} holds no node named with {' or '.join(map(repr, prefixes))}")
    return lines


def step_pct(gains, nominal):
    """Mean gain change per code over the whole range, in % of nominal."""
    return 100 * (gains[CODES - 1] - gains[0]) / (CODES - 1) / nominal


# CHOPPED RUN

def chopped_wave(folder):
    """(table, settings) of a chopped step run, the transistors' or the model's."""
    given = measure.settings(os.path.join(folder, "settings.txt"))
    table = measure.read_table(os.path.join(folder, "chopped.txt"))
    time = measure.column(table, "time")
    if time[0] != 0:
        raise measure.MeasureError(f"{folder}: the run starts at {time[0]:.6g} s, not at its operating point")
    return table, given


def step_gain(time, wave, given):
    """Gain from the chop-period averages before and after the bridge step."""
    before, after = measure.step_levels(time, wave, given["step_time"], given["end_time"], given["period"])
    return (after - before) / BRIDGE_STEP


def chopped_run(folder):
    """({range: gain}, {range: output at the operating point}) of a chopped run."""
    table, given = chopped_wave(folder)
    gains, levels = {}, {}
    for name in NOMINAL:
        wave = measure.column(table, f"out{name}")
        gains[name] = step_gain(table["time"], wave, given)
        levels[name] = wave[0]
    return gains, levels


def check_same_draw(held_levels, chopped_levels, codes):
    """Fail unless each chopped amplifier starts where the held sweep had it at the same codes.

    Both decks solve their operating point in phase A without signal, so a
    difference means that the two runs drew different mismatch.
    """
    for name, code in codes.items():
        difference = chopped_levels[name] - held_levels[name][code]
        if abs(difference) > SAME_DRAW:
            raise measure.MeasureError(
                f"gain {name} at code {code}: the chopped run starts {1e6 * difference:.1f} uV away from the held sweep, "
                "so it is not the same circuit")


# SEARCH

def predicted_errors(held, measured, nominal):
    """{code: gain error in %} expected chopped: the held curve scaled through the nearest code run chopped.

    Codes run chopped keep their own error. Of two equally near codes the lower is taken.
    """
    if not measured:
        raise measure.MeasureError("no chopped run to scale the held curve by")
    errors = {}
    for code in range(CODES):
        anchor = min(measured, key=lambda known: (abs(known - code), known))
        errors[code] = error_pct(held[code] * measured[anchor] / held[anchor], nominal)
    return errors


def best_code(errors):
    """Code of the smallest |error|; a tie goes to the code nearer 16, then to the lower."""
    if not errors:
        raise measure.MeasureError("no codes to pick from")
    return min(errors, key=lambda code: (abs(errors[code]), abs(code - MIDDLE), code))


def search(held, chop, start, limit=CHOPPED_RUNS):
    """({range: code}, [(codes, gains) of each chopped run]) of a search that ends on a chopped run at its picks.

    chop(codes) runs one chopped transient at {range: code} and returns {range: gain}.
    The held curve only proposes codes. The search stops when the proposal is the
    pair just run, so every pick is the best of the codes measured chopped and no
    code next to it is expected to be better.
    """
    measured = {name: {} for name in NOMINAL}
    codes, runs = dict(start), []
    while True:
        if len(runs) == limit:
            tried = "; ".join(f"{run[0]['64']}, {run[0]['8']}" for run in runs)
            raise measure.MeasureError(f"the search did not settle in {limit} chopped runs (codes tried: {tried})")
        gains = chop(dict(codes))
        runs.append((dict(codes), gains))
        for name in NOMINAL:
            measured[name][codes[name]] = gains[name]
        proposed = {name: best_code(predicted_errors(held[name], measured[name], NOMINAL[name])) for name in NOMINAL}
        if proposed == codes:
            return codes, runs
        codes = proposed


def held_start(held):
    """{range: code} of the smallest held-phase gain error."""
    return {name: best_code({code: error_pct(gain, NOMINAL[name]) for code, gain in held[name].items()})
            for name in NOMINAL}


# CODES

def printed_codes(path):
    """{range: code} of the 'codeR = N' lines in a file of figures."""
    given = measure.settings(path)
    codes = {}
    for name in NOMINAL:
        code = given[f"code{name}"]
        if code != int(code) or not 0 <= code < CODES:
            raise measure.MeasureError(f"{path}: code{name} = {code:g} is not a trim code")
        codes[name] = int(code)
    return codes


def committed_codes(path):
    """{range: code} of the '.param trimR_code = N' lines of the fixture."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if re.match(r"\.param\s+trim\w*_code\b", line)]
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error.strerror}") from None
    found = {}
    for line in lines:
        names = {f"trim{name}_code": name for name in NOMINAL}
        if len(line) != 4 or line[1] not in names or line[2] != "=":
            raise measure.MeasureError(f"{path}: '{' '.join(line)}' is not a trim code")
        try:
            code = int(line[3])
        except ValueError:
            raise measure.MeasureError(f"{path}: '{' '.join(line)}' has no whole code") from None
        if not 0 <= code < CODES or names[line[1]] in found:
            raise measure.MeasureError(f"{path}: '{' '.join(line)}' is out of range or repeated")
        found[names[line[1]]] = code
    if set(found) != set(NOMINAL):
        raise measure.MeasureError(f"{path} commits codes for gains {', '.join(sorted(found)) or 'none'}, not 64 and 8")
    return found
