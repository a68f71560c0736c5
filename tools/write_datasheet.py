#!/usr/bin/env python3
"""Write the datasheet and its plots from a sign-off run of the whole amplifier and the datasheet's own runs."""

import argparse
import csv
import math
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "benches"))

import loop_gain  # noqa: E402
import measure  # noqa: E402
import run_flow  # noqa: E402
import trim  # noqa: E402

TYPICAL = "tt"
FIELDS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
LOGIC_VIEWS = {"sequencer": "RTL in Icarus", "flow": "routed sequencer"}
LF_NOISE = "model.lf_noise_uvpp"
MODEL_BENCHES = ("model", "model_ripple")
CLOCK_HZ = 1.2288e6

PINS = [
    ("vdda, vssa", "supply", "3.0 to 3.6 V", "analog supply and ground"),
    ("vddd", "supply", "1.08 to 1.32 V", "logic supply, low side of the level shifters"),
    ("inp, inn", "input", "vdda/2 common mode, a few mV differential", "bridge, up to 2 kOhm a side"),
    ("outp, outn", "output", "vdda/2 common mode",
     "at least 1.0 V differential each way at 3.0 V, 10 pF each; gain within 0.1% of its small-signal value to 1.0 V at gain 64 and 0.3 V at gain 8"),
    ("chop_a, chop_b", "input", "vddd logic", "input and feedback chopper phases"),
    ("steer_a, steer_b", "input", "vddd logic", "output steering phases"),
    ("dump", "input", "vddd logic", "crossover: the cascode current goes to the supplies"),
    ("rrl_sample", "input", "vddd logic", "ripple loop hold, high for one half-cycle in the dump that ends each chop period"),
    ("range", "input, static", "vddd logic", "1 selects gain 64, 0 gain 8"),
    ("rrl", "input, static", "vddd logic",
     "1 turns the ripple-reduction loop on (every bench), 0 resets its integrator and nulls its transconductor's input, tail current still on"),
    ("trim64_4 .. trim64_0", "input, static", "vddd logic", "gain trim at gain 64, about 0.05% a step, gain rises with the code"),
    ("trim8_4 .. trim8_0", "input, static", "vddd logic", "gain trim at gain 8, the same steps"),
]

SEQUENCER_PINS = (
    "The sequencer's inputs are clk (1.2288 MHz, a chop rate of 38.4 kHz) and rst_n. While rst_n is low it holds "
    "chop_a, steer_a and rrl_sample high, so the amplifier runs unchopped in phase A and the ripple loop's hold "
    "follows its integrator. The output settles from the release of rst_n, not from the end of the supply ramp: the "
    "amplifier starts chopping at the release, and the ripple loop takes the output's slewing after it for ripple. "
    "The start-up figures hold with rst_n released at the end of the supply ramp; the start-up run releases it "
    "1.19 us after."
)

# CHARACTERISTICS
# One line of the table for each entry, and for each of its `at` points. Rows
# that share a figure share a line, so that min and max span the corners and
# the mismatch run together.
Parameter = namedtuple("Parameter", "name rows conditions digits at", defaults=(4, None))

PARAMETERS = [
    Parameter("Closed-loop gain, gain 64", ("function_typ", "function"),
              "2 mV bridge step through 2 kOhm, committed trim codes", 6),
    Parameter("Gain error, gain 64", ("gain_error_g64",), "trim codes picked at tt and held"),
    Parameter("Gain error, gain 8", ("gain_error_g8",), "trim codes picked at tt and held"),
    Parameter("Gain error, gain 64, ripple loop off", ("loop_off_gain_error",), "rrl low"),
    Parameter("Residual input offset, gain 64", ("offset", "offset_mc"), "untrimmed, inputs balanced"),
    Parameter("Chop ripple at the output, gain 64", ("ripple_nominal", "ripple"), "inputs balanced"),
    Parameter("Large-signal gain against small-signal, gain 64", ("full_scale_g64", "full_scale_g64_mc"),
              "DC, held phases averaged, to 1.0 V differential out each way"),
    Parameter("Large-signal gain against small-signal, gain 8", ("full_scale_g8", "full_scale_g8_mc"),
              "DC, held phases averaged, to 0.3 V differential out each way"),
    Parameter("Input noise density, gain 64", ("noise",), "estimate, .noise held in phase A at 38.4 kHz"),
    Parameter("Input noise, 0.1 to 10 Hz, gain 64", ("lf_noise",), "peak to peak"),
    Parameter("Supply current", ("supply_current",), "vdda 3.3 V, whole chop periods"),
    Parameter("Start-up time, gain 64", ("startup",),
              "10 us supply ramp, rst_n released 1.19 us after it, output to 1% of final"),
    Parameter("Start-up ripple against its settled value, gain 64", ("startup_ripple",),
              "last chop period ending within 100 us of the 10 us ramp's end, against the run's last"),
    Parameter("Bias start-up time", ("bias_startup",), "reference current to 2% of final",
              at={"ramp=10u": "after a 10 us supply ramp", "ramp=1m": "after a 1 ms supply ramp"}),
    Parameter("Bias start-up leg in operation", ("bias_startup_leg",), "share of the reference, end of the run after a 10 us supply ramp"),
    Parameter("Phase margin", ("phase_margin",), "gain 8, 10 pF on each output"),
    Parameter("Common-mode phase margin", ("cm_phase_margin",), "gain 8, 10 pF on each output"),
    Parameter("Open-loop gain", ("open_loop_gain",), "differential, 0.01 Hz"),
    Parameter("Headroom of current sources and cascodes", ("headroom",), "smallest Vds - Vdsat, held in phase A"),
    Parameter("Recovery from both outputs at vdda", ("lockup_recovery",), "gain 64, to 1% and 20 mV"),
    Parameter("Duty distortion at the steering gates", ("duty_distortion", "duty_distortion_mc"),
              "rise less fall delay from the logic's edge, worst of both steering phases"),
    Parameter("Steering time, phase B less phase A", ("phase_skew_mc",), "each phase with its own shifter and drivers"),
    Parameter("Trim residual, gain 64", ("trim_residual_g64",), "chopped, at the code picked"),
    Parameter("Trim residual, gain 8", ("trim_residual_g8",), "chopped, at the code picked"),
    Parameter("Codes picked off the committed pair", ("trim_codes_committed",), "sum over both ranges"),
    Parameter("Model against transistors, gain 64", ("model_gain_g64",), "chopped closed-loop gain, model fitted at each corner"),
    Parameter("Model against transistors, gain 8", ("model_gain_g8",), "chopped closed-loop gain, model fitted at each corner"),
    Parameter("Model against transistors, settling", ("model_settle_g64",),
              "gain 64, 2 mV step to 0.1%, the ripple of the period before taken off"),
    Parameter("Model against transistors, ripple", ("model_ripple_mc",),
              "gain 64, the model's offset from each mismatch sample's own held runs"),
    Parameter("Sequencer testbench failures", ("sequencer_bench",), "64 chop periods around the model"),
    Parameter("Unknown sequencer outputs after reset", ("sequencer_reset",), "reset at 14 points of the period"),
    Parameter("Detailed-route violations", ("flow_violations",), "stock OpenROAD flow"),
    Parameter("Setup slack", ("setup_slack_slow",), "worst path"),
    Parameter("Hold slack", ("hold_slack_slow",), "worst path"),
    Parameter("Setup slack", ("setup_slack_fast",), "worst path"),
    Parameter("Hold slack", ("hold_slack_fast",), "worst path"),
]


class DatasheetError(Exception):
    """A run folder that can't give the datasheet a figure it needs."""


# CONFIGURATION

Config = namedtuple("Config", "rows benches corners cells layouts typical")


def load_toml(path):
    """A configuration with the files that it includes, their lists joined."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    included = data.pop("include", [])
    merged = {}
    for name in [included] if isinstance(included, str) else included:
        for key, value in load_toml(ROOT / name).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in data.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def read_config(path):
    data = load_toml(path)
    corners = [corner["name"] for corner in data.get("corner", [])]
    typical = [corner for corner in data.get("corner", []) if corner["name"] == TYPICAL]
    if not typical or "vdd" not in typical[0] or "temp" not in typical[0]:
        raise DatasheetError(f"{path} has no corner {TYPICAL} with its supply and temperature")
    return Config(
        rows={spec["name"]: spec for spec in data.get("spec", [])},
        benches={bench["name"]: bench for bench in data.get("bench", [])},
        corners=corners,
        cells=list(data.get("library", {}).get("cells", [])),
        layouts={cell["name"] for cell in data.get("cell", []) if "layout" in cell},
        typical=f"{typical[0]['vdd']:g} V and {typical[0]['temp']:g} C",
    )


def read_pending(path):
    """{key: reason} of signoff/pending."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    pending = {}
    for line in lines:
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


# READING THE RUNS

Entry = namedtuple("Entry", "where value unit netlist")
Point = namedtuple("Point", "corner changes sample")


def read_values(path):
    """{row: [Entry]} of signoff's values.csv."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            rows = list(reader)
            header = reader.fieldnames
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    if not rows or header != FIELDS:
        raise DatasheetError(f"{path} is not signoff's table of values")
    found = {}
    for number, row in enumerate(rows, 2):
        if None in row or any(row[field] is None for field in FIELDS):
            raise DatasheetError(f"{path}: line {number} has another width than its header")
        try:
            value = float(row["value"])
        except ValueError:
            raise DatasheetError(f"{path}: '{row['value']}' of {row['row']} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {row['row']} at {row['where']} is {row['value']}")
        if not row["netlist"].strip():
            raise DatasheetError(f"{path}: {row['row']} at {row['where']} names no netlist")
        found.setdefault(row["row"], []).append(Entry(row["where"], value, row["unit"], row["netlist"].strip()))
    return found


def parse_point(where, corners):
    """Point of a run as values.csv spells it: 'tt', 'tt ramp=10u', 'tt sample 17'."""
    words = where.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"'{where}' starts with no corner of the configuration")
    changes, sample, rest = [], None, words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit() and sample is None:
            sample = int(rest.pop(0))
        elif re.fullmatch(r"\w+=\S+", word) and sample is None:
            changes.append(word)
        else:
            raise DatasheetError(f"'{where}' is not a corner, its conditions and a sample")
    return Point(words[0], tuple(changes), sample)


def point_folder(where):
    """The run folder's name that signoff gives a point."""
    return re.sub(r"[^\w.+-]", "_", where)


def figures(path):
    """{name: value} of a bench's post.log or command.log."""
    try:
        return dict(measure.settings(path))
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def first_error(log):
    """The first ngspice error of a failed run, and the node of its first singular-matrix warning."""
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError as error:
        return f"Its log can't be read ({error.strerror})."
    errors = [line.strip() for line in lines if line.startswith("Error")]
    singular = [line.split("check node")[-1].strip() for line in lines if "singular matrix" in line]
    text = f"ngspice: {errors[0].rstrip('.')}." if errors else "ngspice gave no error line."
    return text + (f" The matrix was singular at {singular[0]}." if singular else "")


# VIEWS

def join(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def bench_of(spec):
    return spec["figure"].split(".")[0]


def bench_cells(config, folder, bench, where):
    """The cells of a bench: a command bench's cell list, or the subcircuits in a deck run's cells.spice."""
    entry = config.benches.get(bench)
    if entry is None:
        raise DatasheetError(f"the configuration has no [[bench]] named {bench}")
    if "command" in entry:
        cells = entry.get("cell", [])
        return [cells] if isinstance(cells, str) else list(cells)
    path = folder / "spec" / bench / point_folder(where) / "cells.spice"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    return re.findall(r"(?im)^\.subckt\s+(\S+)", text)


def circuit(config, netlist, cells):
    """How the library's cells of a run were simulated."""
    own = [cell for cell in config.cells if cell in cells]
    extracted = [cell for cell in own if cell in config.layouts]
    plain = [cell for cell in own if cell not in config.layouts]

    # A schematic netlist with every cell drawn is a --schematic run.
    if netlist == "schematic" and extracted and plain:
        return f"{join(extracted)} extracted, other blocks schematic"
    if netlist == "schematic":
        return f"{own[0]} schematic alone" if len(own) == 1 else f"schematic of {join(own)}"
    if plain:
        raise DatasheetError(f"a netlist labelled {netlist} holds the schematic of {join(plain)}")
    return f"{join(extracted)} extracted"


def describe(config, spec, netlist, cells):
    """The view of one run of a row."""
    if netlist not in NETLISTS:
        raise DatasheetError(f"row {spec['name']}: '{netlist}' is not a netlist that signoff names")
    bench = bench_of(spec)
    if spec["figure"] == LF_NOISE:
        return "model alone"
    if not any(cell in config.cells for cell in cells):
        if bench in LOGIC_VIEWS:
            return LOGIC_VIEWS[bench]
        raise DatasheetError(f"bench {bench} holds none of the library's cells, and it has no view of its own")
    text = circuit(config, netlist, cells)
    return f"model against transistors ({text})" if bench in MODEL_BENCHES else f"transistors, {text}"


class Run:
    """A folder that signoff sim or signoff run left, read against its configuration."""

    def __init__(self, folder, config, name):
        self.folder, self.config, self.name = Path(folder), config, name
        self.values = read_values(self.folder / "spec" / "values.csv")

    def entries(self, row):
        return self.values.get(row, [])

    def view(self, row):
        """The view of a row, the same in each of its runs."""
        spec = self.config.rows[row]
        entries = self.entries(row)
        if not entries:
            raise DatasheetError(f"row {row} has no values in {self.name}, so its view is unknown")
        views = {}
        for entry in entries:
            cells = bench_cells(self.config, self.folder, bench_of(spec), entry.where)
            views.setdefault(describe(self.config, spec, entry.netlist, cells), entry.where)
        if len(views) > 1:
            raise DatasheetError(f"row {row} ran on several netlists: "
                                 + ", ".join(f"{view} at {where}" for view, where in views.items()))
        return next(iter(views))

    def bench_view(self, bench):
        """The view of a bench's transistor runs, from the rows that it measures."""
        views = {self.view(name) for name, spec in self.config.rows.items()
                 if bench_of(spec) == bench and spec["figure"] != LF_NOISE and self.entries(name)}
        if len(views) != 1:
            found = ", ".join(sorted(views)) or "no row with values"
            raise DatasheetError(f"bench {bench} in {self.name} has no single view ({found})")
        return views.pop()

    def run_figures(self, bench, where, log, *names):
        """{name: value} of a run's post.log or command.log, which must give every one of names."""
        path = self.folder / "spec" / bench / point_folder(where) / log
        given = figures(path)
        missing = [name for name in names if name not in given]
        if missing:
            raise DatasheetError(f"{path} gives no {join(missing)}")
        return given


# CHARACTERISTICS

def worst(entries, spec):
    """(where, value) of the entry with the least margin to the row's limits."""
    if not entries:
        raise DatasheetError(f"row {spec['name']} has no values")

    def margin(entry):
        value = entry[1]
        gaps = []
        if "min" in spec:
            gaps.append(value - spec["min"])
        if "max" in spec:
            gaps.append(spec["max"] - value)
        return min(gaps) if gaps else 0.0

    return tuple(min(entries, key=margin)[:2])


def met(value, spec):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def limit_text(spec, unit=True):
    unit = f" {spec['unit']}" if unit and spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def number(value, digits=4):
    """value to digits significant figures, without an exponent between 1e-5 and 1e6."""
    if value == 0:
        return "0"
    rounded = float(f"{value:.{digits}g}")
    if not 1e-5 <= abs(rounded) < 1e6:
        return f"{rounded:.{digits}g}"
    places = max(0, digits - 1 - math.floor(math.log10(abs(rounded))))
    text = f"{rounded:.{places}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def span(points, corners):
    """Where a line's min and max come from."""
    nominal = [corner for corner in corners if any(p.corner == corner and p.sample is None for p in points)]
    samples = [p for p in points if p.sample is not None]
    if nominal == [TYPICAL] and not samples:
        return f"{TYPICAL} only"
    parts = []
    if len(nominal) == len(corners):
        parts.append(f"{len(corners)} corners")
    elif nominal:
        parts.append(join(nominal))
    if samples:
        sampled = [corner for corner in corners if any(p.corner == corner for p in samples)]
        parts.append(f"{len(samples)} mismatch samples at {join(sampled)}")
    return "over " + " and ".join(parts)


def liberty_corner(figure):
    """'slow Liberty corner (1.08 V, 125 C)' for a flow figure that names one of the flow's corners."""
    words = figure.split(".", 1)[-1].split("_")
    named = [corner for corner in run_flow.CORNER_LIBS if corner in words]
    if not named:
        return "slow and fast Liberty corners"
    library = run_flow.CORNER_LIBS[named[0]]
    match = re.search(r"_(\d+)p(\d+)V_(m?)(\d+)C\.lib$", library)
    if not match:
        raise DatasheetError(f"the Liberty file {library} names no supply and temperature")
    volts = float(f"{match[1]}.{match[2]}")
    temperature = -int(match[4]) if match[3] else int(match[4])
    return f"{named[0]} Liberty corner ({volts:g} V, {temperature} C), {derate()}"


def derate(path=ROOT / "flow" / "slack.tcl"):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    match = re.search(r"(?m)^set_timing_derate -late (\S+)", text)
    if not match:
        raise DatasheetError(f"{path} sets no late derate")
    return f"{100 * (float(match[1]) - 1):g}% derate"


def noise_record(run, entries):
    """Seed and record length of the model's 0.1 to 10 Hz noise runs, from each run's command.log."""
    seeds, records = set(), set()
    for entry in entries:
        given = run.run_figures("model", entry.where, "command.log", "lf_noise_seed", "lf_noise_record_s")
        seeds.add(given["lf_noise_seed"])
        records.add(given["lf_noise_record_s"])
    seed = "seed " + ", ".join(f"{value:g}" for value in sorted(seeds))
    record = " or ".join(f"{value:g}" for value in sorted(records))
    return f"model estimate from one {record} s record, {seed}"


def line_cells(run, parameter, rows, entries, changes):
    """Conditions, min, typ, max, unit and limit of one line."""
    config = run.config
    specs = [config.rows[name] for name in rows]
    no_corners = any("no_corners" in config.benches.get(bench_of(spec), {}) for spec in specs)
    values = {}
    for _, entry, point in entries:
        if values.setdefault(entry.where, (point, entry.value))[1] != entry.value:
            raise DatasheetError(f"rows {join(rows)} give two values at {entry.where}")
    units = {spec.get("unit", "") for spec in specs}
    if len(units) > 1:
        raise DatasheetError(f"rows {join(rows)} share a line in other units")

    conditions = [parameter.conditions]
    if changes:
        conditions.append(parameter.at[changes])
    for name in rows:
        spec = config.rows[name]
        if spec["figure"] == LF_NOISE and run.entries(name):
            conditions.append(noise_record(run, run.entries(name)))
        if bench_of(spec) == "flow" and spec["figure"] != "flow.route_violations":
            conditions.append(liberty_corner(spec["figure"]))
    if values and not no_corners:
        conditions.append(span([point for point, _ in values.values()], config.corners))

    low = typical = high = ""
    digits = parameter.digits
    measured = [value for _, value in values.values()]
    if no_corners and len(measured) == 1:
        spec = specs[0]
        if "min" in spec and "max" not in spec:
            low = number(measured[0], digits)
        elif "max" in spec and "min" not in spec:
            high = number(measured[0], digits)
        else:
            typical = number(measured[0], digits)
    elif measured:
        nominal = [value for point, value in values.values() if point.corner == TYPICAL and point.sample is None]
        typical = number(nominal[0], digits) if nominal else ""
        if len(measured) > 1:
            low, high = number(min(measured), digits), number(max(measured), digits)

    limits = []
    bare = {limit_text(spec, unit=False) for spec in specs}
    for spec in specs:
        text = limit_text(spec, unit=False)
        if len(specs) > 1 and spec.get("corners") == [TYPICAL]:
            text += f" at {TYPICAL}"
        elif len(bare) > 1 and "samples" in spec:
            text += " over mismatch"
        if spec.get("stretch"):
            text += ", stretch"
        if text not in limits:
            limits.append(text)
    return [", ".join(part for part in conditions if part), low, typical, high, units.pop(), ", ".join(limits)]


def characteristics(run, pending):
    """(table lines, footnote lines, open items) of the characteristics."""
    config = run.config
    placed = {name for parameter in PARAMETERS for name in parameter.rows}
    unplaced = [name for name in config.rows if name not in placed]
    if unplaced:
        raise DatasheetError(f"rows {join(unplaced)} have no line in the datasheet's PARAMETERS")
    body, notes, open_items = [], [], []
    for parameter in PARAMETERS:
        rows = [name for name in parameter.rows if name in config.rows]
        if not rows:
            continue
        marks = ""
        for name in rows:
            about = config.rows[name].get("about") or config.rows[name].get("reason")
            if about:
                notes.append(f'[^{len(notes) + 1}]: Row {name} reads "{about}".')
                marks += f"[^{len(notes)}]"

        lines = {}
        for name in rows:
            for entry in run.entries(name):
                point = parse_point(entry.where, config.corners)
                if point.changes and (not parameter.at or point.changes[0] not in parameter.at or len(point.changes) > 1):
                    raise DatasheetError(f"row {name} at {entry.where}: the datasheet has no words for its conditions")
                lines.setdefault(point.changes[0] if point.changes else None, []).append((name, entry, point))
        views = {run.view(name) for name in rows if run.entries(name)}
        if len(views) > 1:
            raise DatasheetError(f"rows {join(rows)} share a line and ran on several netlists")
        view = views.pop() if views else "not measured"
        order = list(parameter.at or []) + [None]
        for changes in sorted(lines, key=order.index) or [None]:
            cells = line_cells(run, parameter, rows, lines.get(changes, []), changes)
            body.append([parameter.name + marks] + cells + [view])

        for name in rows:
            spec = config.rows[name]
            label = f"{parameter.name} ({name})"
            entries = run.entries(name)
            if not entries:
                reason = pending.get(f"violet_chop:spec:{name}", "no value in this run")
                open_items.append(f"- {label}: not measured. {reason[:1].upper()}{reason[1:].rstrip('.')}.")
                continue
            where, value = worst([(entry.where, entry.value) for entry in entries], spec)
            if not met(value, spec):
                unit = f" {spec['unit']}" if spec.get("unit") else ""
                stretch = " (stretch row)" if spec.get("stretch") else ""
                open_items.append(f"- {label}: {number(value)}{unit} at {where}, against {limit_text(spec)}{stretch}.")
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "View"]
    return table(header, body), notes, open_items


# TRIM

def record_codes(path):
    """(title, view, {range: (lowest, highest code)}, samples) of the record Trim under mismatch."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    view = re.search(r"Every figure is from the ([a-z ]+?)[,.]", " ".join(lines))
    if not lines or not view:
        raise DatasheetError(f"{path} says nothing of the view of its figures")
    codes, section = {}, None
    for line, under in zip(lines, lines[1:] + [""]):
        if re.fullmatch(r"-+", under) and len(under) == len(line):
            section = line.strip()
            continue
        match = re.fullmatch(r"\s*(\d+)\s+(\d+)\s.*", line)
        if match and section in (f"Gain {name}" for name in trim.NOMINAL):
            code = int(match[2])
            if not 0 <= code < trim.CODES:
                raise DatasheetError(f"{path}: '{line.strip()}' holds no trim code")
            codes.setdefault(section.split()[1], {})[int(match[1])] = code
    missing = [name for name in trim.NOMINAL if name not in codes]
    if missing:
        raise DatasheetError(f"{path} has no codes for gain {join(missing)}")
    samples = {len(picks) for picks in codes.values()}
    if len(samples) != 1:
        raise DatasheetError(f"{path} lists another number of samples in each range")
    reach = {name: (min(picks.values()), max(picks.values())) for name, picks in codes.items()}
    return lines[0].strip(), view[1], reach, samples.pop()


def step_windows(given):
    """(period, periods from the step to the end) of a step run's settings."""
    missing = [name for name in ("step_time", "end_time", "period") if name not in given]
    if missing:
        raise DatasheetError(f"the step run's settings give no {join(missing)}")
    period, step, end = given["period"], given["step_time"], given["end_time"]
    periods = (end - step) / period
    if period <= 0 or abs(periods - round(periods)) > 1e-3 or round(periods) < 2:
        raise DatasheetError(f"the step run ends {periods:.6g} chop periods after its step, not a whole number of two or more")
    return period, round(periods)


def trim_reach(step_pct):
    """(lowest, highest) gain change in % that codes 0 to 31 reach about code 16."""
    return -trim.MIDDLE * step_pct, (trim.CODES - 1 - trim.MIDDLE) * step_pct


def signed(value):
    return f"{value:+.2f}"


def per_range(words):
    """'X in both ranges', or 'X at gain 64 and Y at gain 8'."""
    if len(set(words.values())) == 1:
        return f"{next(iter(words.values()))} in both ranges"
    return join([f"{text} at gain {name}" for name, text in words.items()])


def trim_procedure(given, settings, record, typical):
    """Lines of the production trim, from the trim run's figures, the step run's settings and the record."""
    steps = {name: given[f"step{name}_pct"] for name in trim.NOMINAL}
    if any(step == 0 for step in steps.values()) or len({step > 0 for step in steps.values()}) > 1:
        raise DatasheetError("the trim run's steps per code do not move both gains the same way")
    rising = next(iter(steps.values())) > 0
    period, periods = step_windows(settings)
    title, view, codes, samples = record
    ranges = sorted(trim.NOMINAL, key=lambda name: -trim.NOMINAL[name])
    step_words = per_range({name: f"{number(abs(steps[name]), 2)}%" for name in ranges})
    reaches = {name: trim_reach(steps[name]) for name in ranges}
    reach_words = per_range({name: f"{signed(min(reaches[name]))}% to {signed(max(reaches[name]))}%" for name in ranges})
    largest = max(abs(value) for pair in reaches.values() for value in pair)
    needed = join([f"{codes[name][0]} to {codes[name][1]} at gain {name}" for name in ranges])
    lowest, highest = min(low for low, _ in codes.values()), max(high for _, high in codes.values())
    ends = "none needed code 0 or 31" if 0 < lowest and highest < trim.CODES - 1 else "some needed an end code"
    after = "one period" if periods == 2 else f"{periods - 1} periods"
    return [
        "### Production trim",
        "",
        f"Each part is trimmed once, at {typical} with the sequencer clocked, and its codes are then held "
        "over supply and temperature. The two ranges are trimmed one after the other, each starting from code 16.",
        "",
        "1. Select the range, set its code to 16 and let the amplifier start up.",
        f"2. With the bridge input steady, average outp - outn over one whole chop period ({1e6 * period:.2f} us, "
        f"{round(period * CLOCK_HZ)} clock cycles) that ends at the step.",
        f"3. Step the bridge input by {1e3 * trim.BRIDGE_STEP:g} mV. Wait {after} and average outp - outn over the next "
        f"whole chop period, which ends {periods} periods after the step.",
        f"4. The gain is the change of the two averages over {1e3 * trim.BRIDGE_STEP:g} mV, and its error is taken "
        "against the nominal 64 or 8.",
        f"5. A code step moves the gain by about {step_words}, and the gain {'rises' if rising else 'falls'} with the "
        "code. Move the code by the error over the step, rounded, "
        f"{'down' if rising else 'up'} for a gain that reads high and {'up' if rising else 'down'} for one that reads low.",
        "6. Measure again at the new code, and repeat from step 2 until step 5 leaves the code where it is. "
        f"The trim bench's search ends the same way, within {trim.CHOPPED_RUNS} chopped runs.",
        "",
        f"About code 16, codes 0 to {trim.CODES - 1} reach {reach_words}, so the trim covers about plus or minus "
        f"{largest:.1f}% of gain error. A part whose error at code 16 lies outside that reach can't be trimmed. "
        f"In the record {title}, sections Gain 64 and Gain 8, the {samples} fixed-seed mismatch samples at tt, "
        f"simulated from the {view}, needed codes {needed}, so {lowest} to {highest} in all, and {ends}.",
    ]


# RIPPLE LOOP

LOOP_OFF = ("offset_rrl", 0.0)
SHOWN_PERIODS = 5

Side = namedtuple("Side", "name view corners samples folders")
RippleLoop = namedtuple("RippleLoop", "on off worst seed failed")


def offset_folders(run, change=None):
    """{(corner, sample): folder} of a run's offset runs, sample None at the corners.

    signoff names a folder for its point ('tt', 'tt_sample_3', 'tt_offset_range_0.0'). Where a point has both a
    change and a sample, either order is taken, and a folder that names no point of the run fails."""
    top = run.folder / "spec" / "offset"
    if not top.is_dir():
        raise DatasheetError(f"{run.name} has no offset runs ({top} is missing)")
    corner = "(?P<corner>" + "|".join(re.escape(name) for name in sorted(run.config.corners, key=len, reverse=True)) + ")"
    sample = r"_sample_(?P<sample>\d+)"
    if change:
        at = rf"_{re.escape(change[0])}_(?P<value>[-+.\w]+?)"
        patterns = [rf"{corner}{at}(?:{sample})?", rf"{corner}{sample}{at}"]
    else:
        patterns = [rf"{corner}(?:{sample})?"]
    wanted = f" with {change[0]}={change[1]:g}" if change else ""

    found = {}
    for folder in sorted(path for path in top.iterdir() if path.is_dir()):
        match = next((hit for hit in (re.fullmatch(pattern, folder.name) for pattern in patterns) if hit), None)
        if not match:
            raise DatasheetError(f"{folder} in {run.name} is no offset run at a corner{wanted}")
        if change:
            try:
                value = float(match["value"])
            except ValueError:
                value = None
            if value != change[1]:
                raise DatasheetError(f"{folder} in {run.name} sets {change[0]} to {match['value']}, not {change[1]:g}")
        key = (match["corner"], int(match["sample"]) if match["sample"] else None)
        if key in found:
            raise DatasheetError(f"{run.name} has two offset runs for one point: {found[key].name} and {folder.name}")
        found[key] = folder

    missing = [name for name in run.config.corners if (name, None) not in found]
    if missing:
        raise DatasheetError(f"{run.name} has no offset run{wanted} at {join(missing)}")
    elsewhere = sorted({name for name, number in found if number is not None and name != TYPICAL})
    if elsewhere:
        raise DatasheetError(f"{run.name} has mismatch samples at {join(elsewhere)}, not only at {TYPICAL}")
    if not any(number is not None for _, number in found):
        raise DatasheetError(f"{run.name} has no mismatch samples of the offset bench")
    return found


def ripple_side(run, folders, label):
    """(Side, [lines for the runs that failed]) of one run's chop ripple."""
    corners, samples, failed = {}, {}, []
    for (corner, number), folder in folders.items():
        where = corner if number is None else f"{corner} sample {number}"
        if not (folder / "post.log").exists():
            failed.append(f"- Chop ripple, {label}, at {where}: no figure. {first_error(folder / 'run.log')}")
            continue
        given = figures(folder / "post.log")
        if "ripple_mvpp" not in given:
            raise DatasheetError(f"{folder / 'post.log'} gives no ripple_mvpp")
        if number is None:
            corners[corner] = given["ripple_mvpp"]
        else:
            samples[number] = given["ripple_mvpp"]
    return Side(run.name, run.bench_view("offset"), corners, samples, folders), failed


def worst_sample(ripples):
    """The sample of largest ripple among (sample, value) pairs, the lower number on a tie."""
    if not ripples:
        raise DatasheetError("no mismatch sample has a ripple figure")
    return max(ripples, key=lambda pair: (pair[1], -pair[0]))[0]


def run_seed(folder):
    try:
        text = (folder / "run.sp").read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"can't read {folder / 'run.sp'}: {error.strerror}") from None
    seeds = set(re.findall(r"(?im)^\.option\b.*?\bseed=(\d+)", text))
    if len(seeds) != 1:
        raise DatasheetError(f"{folder / 'run.sp'} sets {len(seeds)} seeds, not one")
    return int(seeds.pop())


def ripple_loop(ci, loop_off):
    """The chop ripple of both runs of the offset bench, loop on and loop off, and the sample to plot."""
    folders = [offset_folders(ci), offset_folders(loop_off, LOOP_OFF)]
    numbers = [sorted(number for _, number in found if number is not None) for found in folders]
    if numbers[0] != numbers[1]:
        raise DatasheetError(f"the {ci.name} and the {loop_off.name} ran other mismatch samples")
    on, failed_on = ripple_side(ci, folders[0], "ripple loop on")
    off, failed_off = ripple_side(loop_off, folders[1], "ripple loop off")
    worst = worst_sample(list(off.samples.items()))
    if worst not in on.samples:
        raise DatasheetError(f"sample {worst}, the largest ripple with the loop off, has no figure with the loop on")

    # Sample N of two runs is the same draw only on the same netlist and seed.
    if on.view != off.view:
        raise DatasheetError(f"sample {worst} ran on {on.view} with the loop on and on {off.view} with it off")
    seeds = {run_seed(side.folders[(TYPICAL, worst)]) for side in (on, off)}
    if len(seeds) != 1:
        raise DatasheetError(f"sample {worst} ran with seeds {join([str(seed) for seed in sorted(seeds)])}")
    return RippleLoop(on, off, worst, seeds.pop(), failed_on + failed_off)


def ripple_trace(folder):
    """(time, output) of an offset run over its last SHOWN_PERIODS chop periods."""
    try:
        table = measure.read_table(folder / "offset.txt")
        time, output = measure.column(table, "time"), measure.column(table, "out")
    except measure.MeasureError as error:
        raise DatasheetError(f"{folder / 'offset.txt'}: {error}") from None
    given = figures(folder / "settings.txt")
    missing = [name for name in ("end_time", "period") if name not in given]
    if missing:
        raise DatasheetError(f"{folder / 'settings.txt'} gives no {join(missing)}")
    start = given["end_time"] - SHOWN_PERIODS * given["period"]
    shown = [(t, v) for t, v in zip(time, output) if t >= start]
    if len(shown) < 10 or time[0] > start or time[-1] < given["end_time"] * (1 - 1e-9):
        raise DatasheetError(f"{folder / 'offset.txt'} does not cover its last {SHOWN_PERIODS} chop periods")
    return [t for t, _ in shown], [v for _, v in shown]


# PLOTS

def step_trace(folder):
    """(time, output, settings) of the gain-64 step run, from two chop periods before the step to its end."""
    table = measure.read_table(folder / "closed_loop.txt")
    given = figures(folder / "settings.txt")
    step_windows(given)
    time, output = measure.column(table, "time"), measure.column(table, "out")
    start = given["step_time"] - 2 * given["period"]
    shown = [(t, v) for t, v in zip(time, output) if t >= start]
    if len(shown) < 10 or time[-1] < given["end_time"] * (1 - 1e-9):
        raise DatasheetError(f"{folder / 'closed_loop.txt'} ends before its step run")
    return [t for t, _ in shown], [v for _, v in shown], given


def finish(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def plot_step(pyplot, folder, path):
    time, output, given = step_trace(folder)
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    axes.plot([1e6 * t for t in time], [1e3 * v for v in output], linewidth=0.8)
    period, step, end = given["period"], given["step_time"], given["end_time"]
    for start, stop in ((step - period, step), (end - period, end)):
        axes.axvspan(1e6 * start, 1e6 * stop, color="grey", alpha=0.15, linewidth=0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title("Gain 64, 2 mV bridge step, tt (averaging windows shaded)")
    axes.grid(alpha=0.3)
    finish(pyplot, figure, path)


def plot_loop(pyplot, folder, path):
    frequency, loop, _ = loop_gain.loop(str(folder), "diff_voltage.txt", "diff_current.txt")
    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    magnitude.semilogx(frequency, [measure.decibels(value) for value in loop], linewidth=0.9)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("Differential loop gain at gain 8, 10 pF a side, tt")
    magnitude.grid(alpha=0.3)
    phases = []
    for value in loop:
        angle = math.degrees(math.atan2(value.imag, value.real))
        if phases:
            angle -= 360 * round((angle - phases[-1]) / 360)
        phases.append(angle)
    phase.semilogx(frequency, phases, linewidth=0.9)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3)
    finish(pyplot, figure, path)


def plot_noise(pyplot, folder, path):
    table = measure.read_table(folder / "noise_spectrum.txt")
    frequency, density = measure.column(table, "frequency"), measure.column(table, "inoise_spectrum")
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    axes.loglog(frequency, [1e9 * value for value in density], linewidth=0.9)
    axes.axvline(38.4e3, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Input noise held in phase A, gain 64, tt (chop rate dashed)")
    axes.grid(alpha=0.3, which="both")
    finish(pyplot, figure, path)


def plot_ripple(pyplot, loop, path):
    point = (TYPICAL, loop.worst)
    traces = [ripple_trace(side.folders[point]) for side in (loop.off, loop.on)]
    figure, axes = pyplot.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for plot, (time, output), state in zip(axes, traces, ("off", "on")):
        plot.plot([1e6 * t for t in time], [1e3 * v for v in output], linewidth=0.8)
        plot.set_ylabel(f"loop {state} (mV)")
        plot.grid(alpha=0.3)
    axes[0].set_title(f"outp - outn at gain 64, mismatch sample {loop.worst} at {TYPICAL}")
    axes[1].set_xlabel("time (us)")
    finish(pyplot, figure, path)


def plots(ci, loop, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    spec = ci.folder / "spec"
    plot_step(pyplot, spec / "closed_loop" / TYPICAL / "gain64", out / "datasheet_step.png")
    plot_loop(pyplot, spec / "loop_gain" / TYPICAL / "loop_gain", out / "datasheet_loop_gain.png")
    plot_noise(pyplot, spec / "noise" / TYPICAL, out / "datasheet_noise.png")
    plot_ripple(pyplot, loop, out / "datasheet_ripple.png")


# TEXT

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def pins_section():
    return ["## Pins", "", *table(["Pin", "Direction", "Range", "Function"], PINS), "", SEQUENCER_PINS]


def gain8_offsets(extra):
    """({corner: offset in uV}, [lines for the runs that failed]) of the gain-8 offset run."""
    found, failed = {}, []
    for corner in extra.config.corners:
        folders = sorted((extra.folder / "spec" / "offset").glob(f"{corner}_offset_range_*"))
        if len(folders) != 1:
            raise DatasheetError(f"{extra.name} has {len(folders)} gain-8 offset runs at {corner}, not one")
        try:
            found[corner] = figures(folders[0] / "post.log")["vos_uv"]
        except (DatasheetError, KeyError):
            failed.append(f"- Residual offset at gain 8 at {corner}: no figure. {first_error(folders[0] / 'run.log')}")
    return found, failed


def ripple_lines(loop, corners):
    """The section on the ripple-reduction loop."""
    on, off, worst = loop.on, loop.off, loop.worst
    samples = len([number for _, number in on.folders if number is not None])

    def row(side, state):
        values = list(side.samples.values())
        spread = f"{number(min(values), 3)} to {number(max(values), 3)}" if values else "no figure"
        cells = [number(side.corners[corner], 3) if corner in side.corners else "no figure" for corner in corners]
        return [f"{state} (mVpp)"] + cells + [spread, side.view]

    return [
        "## Ripple-reduction loop",
        "",
        "The first stage's offset is a DC current at the folding nodes, which the output chopper turns into a square "
        "wave at the outputs. Two sense capacitors on the outputs feed the A-to-B edge of each chop period into an "
        "integrator. A hold takes the integrator once a period, in the dump that ends the period, and a clamped "
        "transconductor injects the held correction into the folding nodes, ahead of the output chopper. The "
        "correction is constant over each whole chop period, and at gain 64 the loop removes about 0.9 of the "
        "remaining ripple in each period. With rrl low the integrator is held in reset and the transconductor's "
        "input is nulled, while its tail current stays on.",
        "",
        "The ripple is taken at gain 64 with the inputs balanced, peak to peak over the fifth and last chop period of "
        f"each offset run. Loop on is from the {on.name}, and loop off from the {off.name}, which runs the same "
        f"corners and {samples} fixed-seed mismatch samples at {TYPICAL} with rrl low.",
        "",
        *table(["Ripple loop"] + corners + [f"{samples} mismatch samples at {TYPICAL}", "View"],
               [row(on, "on"), row(off, "off")]),
        "",
        f"![Differential output of mismatch sample {worst}, ripple loop off and on](datasheet_ripple.png)",
        "",
        f"Mismatch sample {worst} at {TYPICAL}, the largest ripple with the loop off "
        f"({number(off.samples[worst], 3)} mVpp, and {number(on.samples[worst], 3)} mVpp with it on), from just "
        f"before the reset release to the end of each run. The upper trace is from the {off.name} and the lower "
        f"from the {on.name}, both with seed {loop.seed}. View of both: {on.view}.",
    ]


def text(ci, extra, loop, pending, record):
    """The datasheet's text, from the sign-off run, the gain-8 run, the loop-off run and the record of the mismatch trim."""
    corners = ci.config.corners
    offset64 = {corner: ci.run_figures("offset", corner, "post.log", "vos_uv")["vos_uv"] for corner in corners}
    offset8, failed8 = gain8_offsets(extra)
    stability = {corner: ci.run_figures("loop_gain", corner, "command.log", "pm_deg", "fu_khz", "cm_pm_deg")
                 for corner in corners}
    trimmed = ci.run_figures("trim", TYPICAL, "command.log", *(f"{figure}{name}{unit}" for name in trim.NOMINAL
                             for figure, unit in (("code", ""), ("residual", "_pct"), ("step", "_pct"))))
    settings = figures(ci.folder / "spec" / "closed_loop" / TYPICAL / "gain64" / "settings.txt")
    mismatch = [entry.value for entry in ci.entries("offset_mc")]
    if not mismatch:
        raise DatasheetError(f"{ci.name} has no mismatch samples of the offset")
    body, notes, open_items = characteristics(ci, pending)
    transistors = {bench: ci.bench_view(bench) for bench in ("offset", "loop_gain", "trim", "closed_loop", "noise")}
    view8 = extra.view("offset")

    def figure(values, corner, digits=3):
        return number(values[corner], digits) if corner in values else "no figure"

    return [
        "<!-- Written by tools/write_datasheet.py (make datasheet). Rerun it, do not edit. -->",
        "",
        "# violet-chop datasheet",
        "",
        "violet-chop is a chopper-stabilized instrumentation amplifier for resistive bridges on IHP SG13G2, with "
        "gains of 64 and 8, a 5-bit gain trim in each range and a residual input offset of at most 20 uV untrimmed. "
        "The analog part runs on sg13_hv devices from 3.0 to 3.6 V, and its chop sequencer is sg13g2_stdcell logic "
        "on 1.2 V. The first stage is a chopped differential-difference folded cascode whose output chopper steers "
        "current inside the cascode, and a Miller second stage with resistive common-mode sense drives the outputs.",
        "",
        f"Every figure below comes from the {ci.name}, unless it names the {extra.name}, the {loop.off.name} or "
        "a record. The View column and the caption of each curve give what that run simulated for the figure, as "
        "the run recorded it. signoff labels a netlist with some blocks extracted and the others schematic as a "
        "schematic, and the schematic blocks carry estimated wire loads.",
        "",
        *pins_section(),
        "",
        "## Characteristics",
        "",
        f"Typ is the figure at {TYPICAL}, {ci.config.typical}. Min and max span the corners and mismatch samples that the "
        "conditions name, and a row run at one point has only its typ. The logic rows give their one figure on the "
        "side that their limit bounds. The footnotes give each sign-off row's own wording.",
        "",
        *body,
        "",
        *notes,
        "",
        "The noise density is an estimate: ngspice has no periodic noise analysis, so it is .noise of the amplifier "
        "held in phase A at 38.4 kHz.",
        "",
        "## Residual offset in both ranges",
        "",
        "Input-referred, averaged over two whole chop periods with the inputs balanced. Gain 64 is from the "
        f"{ci.name}, gain 8 from the {extra.name}. Over the {len(mismatch)} fixed-seed mismatch samples at tt the gain-64 "
        f"offset lies between {number(min(mismatch), 3)} and {number(max(mismatch), 3)} uV.",
        "",
        *table(["Range"] + corners + ["View"], [
            ["gain 64 (uV)"] + [figure(offset64, corner) for corner in corners] + [transistors["offset"]],
            ["gain 8 (uV)"] + [figure(offset8, corner) for corner in corners] + [view8],
        ]),
        "",
        *ripple_lines(loop, corners),
        "",
        "## Stability and load",
        "",
        "At gain 8, the range with the most loop gain, with each output loaded to ground. The largest load keeps "
        "a 55 deg margin, interpolated between the loads run (10, 22, 47, 100, 220, 470 pF and 1 nF). "
        f"View of the loop_gain runs: {transistors['loop_gain']}.",
        "",
        *table(["Figure"] + corners, [
            ["phase margin at 10 pF (deg)"] + [number(stability[c]["pm_deg"], 3) for c in corners],
            ["unity loop gain at 10 pF (kHz)"] + [number(stability[c]["fu_khz"], 4) for c in corners],
            ["common-mode phase margin (deg)"] + [number(stability[c]["cm_pm_deg"], 3) for c in corners],
            ["largest load for 55 deg (pF)"] + [
                number(stability[c]["load_limit_pf"], 3) if "load_limit_pf" in stability[c] else "over 1000"
                for c in corners],
        ]),
        "",
        "## Trim",
        "",
        "Each range has one trimmed tap, a 32-unit interpolating string across a short segment of the feedback "
        "divider, and code 16 is nominal. The trim bench picks the codes at tt and 27 C: a DC sweep of the amplifier "
        "held in phase A gives the gain at every code, and chopped closed-loop runs at the proposed codes confirm "
        f"the pick. View of the trim run at tt: {transistors['trim']}.",
        "",
        *table(["Figure", "Gain 64", "Gain 8"], [
            ["code picked", f"{trimmed['code64']:g}", f"{trimmed['code8']:g}"],
            ["residual gain error at that code (%)", number(trimmed["residual64_pct"], 3), number(trimmed["residual8_pct"], 3)],
            ["gain change per code (%)", number(trimmed["step64_pct"], 3), number(trimmed["step8_pct"], 3)],
        ]),
        "",
        *trim_procedure(trimmed, settings, record, ci.config.typical),
        "",
        "## Curves",
        "",
        "![Closed-loop output at gain 64 around the 2 mV step](datasheet_step.png)",
        "",
        f"The gain-64 run of closed_loop at tt. View: {transistors['closed_loop']}. The shaded chop periods are "
        "the averages that give the gain.",
        "",
        "![Loop gain at gain 8](datasheet_loop_gain.png)",
        "",
        f"The loop_gain run at tt. View: {transistors['loop_gain']}.",
        "",
        "![Input noise spectrum held in phase A](datasheet_noise.png)",
        "",
        f"The noise run at tt. View: {transistors['noise']}.",
        "",
        "![The drawn input stage](input_stage_layout.png)",
        "",
        "## Unmet, stretch and open figures",
        "",
        *(open_items + failed8 + loop.failed or ["Every row was measured and met."]),
    ]


# RESTATING A DATASHEET OF THE CIRCUIT BEFORE THE RIPPLE LOOP
# make datasheet needs a finished sign-off run of the circuit as it is. Until
# it has run on the circuit with the ripple-reduction loop, the committed
# datasheet is one that an earlier version of this writer wrote before the
# loop, and restate() brings it to what is true now: a sentence under its run's
# name that says which circuit its figures are of, this writer's pins section,
# and the start-up row from a run of the circuit with the loop.

RESTATED = ("<!-- Written by tools/write_datasheet.py (make datasheet), then restated by tools/write_datasheet.py "
            "restate (make datasheet-restate). Rerun make datasheet, do not edit. -->")
BEFORE_LOOP = ("The {run} was of the circuit before the ripple-reduction loop, so the figures and curves below are of "
               "that circuit, except the start-up row, which names its run; the pins section and the README's "
               "Results give the circuit as it is.")


def restate(lines, startup_run, startup):
    """The lines of a datasheet written before the ripple loop, restated; startup is (min, typ, max) in us."""
    lines = list(lines)
    if not lines or not lines[0].startswith("<!-- Written by tools/write_datasheet.py"):
        raise DatasheetError("the datasheet does not start with the writer's header")
    lines[0] = RESTATED
    said = [(k, match.group(1)) for k, line in enumerate(lines)
            if (match := re.match(r"Every figure below comes from the (.+?), unless", line))]
    if len(said) != 1:
        raise DatasheetError("the datasheet does not name its run once")
    (k, run), = said
    after = k + 2
    if after < len(lines) and lines[after].startswith(f"The {run} was of "):
        lines[after] = BEFORE_LOOP.format(run=run)
    else:
        lines[after:after] = [BEFORE_LOOP.format(run=run), ""]

    heads = [k for k, line in enumerate(lines) if line.startswith("## ")]
    pins = [k for k in heads if lines[k] == "## Pins"]
    if len(pins) != 1 or pins[0] == heads[-1]:
        raise DatasheetError("the datasheet has no pins section followed by another")
    following = heads[heads.index(pins[0]) + 1]
    lines[pins[0]:following] = pins_section() + [""]

    parameter = next(entry for entry in PARAMETERS if entry.rows == ("startup",))
    rows = [k for k, line in enumerate(lines) if line.startswith(f"| {parameter.name}[^")]
    if len(rows) != 1:
        raise DatasheetError(f"the datasheet has no single line {parameter.name}")
    cells = lines[rows[0]].split(" | ")
    if len(cells) != 8:
        raise DatasheetError(f"the line {parameter.name} has {len(cells)} cells, not 8")
    low, typical, high = startup
    cells[1:5] = [f"{parameter.conditions}, over 5 corners, {startup_run}, with the ripple loop", low, typical, high]
    lines[rows[0]] = " | ".join(cells)
    return lines


def write(ci_folder, extra_folder, loop_off_folder, run_name, extra_name, loop_off_name, out,
          config=ROOT / "signoff" / "violet_chop.toml", pending=ROOT / "signoff" / "pending",
          record=ROOT / "doc" / "mc_trim.rst"):
    configuration = read_config(config)
    ci = Run(ci_folder, configuration, run_name)
    extra = Run(extra_folder, configuration, extra_name)
    loop = ripple_loop(ci, Run(loop_off_folder, configuration, loop_off_name))
    lines = text(ci, extra, loop, read_pending(pending), record_codes(record))
    out.mkdir(parents=True, exist_ok=True)
    plots(ci, loop, out)
    (out / "datasheet.md").write_text("\n".join(lines) + "\n")


def restate_main(arguments):
    parser = argparse.ArgumentParser(prog="write_datasheet.py restate",
                                     description="Restate a datasheet written before the ripple loop, in place.")
    parser.add_argument("datasheet", type=Path)
    parser.add_argument("--startup-run", required=True, help="name of the run that gives the start-up row")
    parser.add_argument("--startup", nargs=3, required=True, metavar=("MIN", "TYP", "MAX"),
                        help="the start-up row's figures in us, as that run's record gives them")
    options = parser.parse_args(arguments)
    try:
        for figure in options.startup:
            float(figure)
        lines = restate(options.datasheet.read_text().splitlines(), options.startup_run, options.startup)
    except (DatasheetError, OSError, ValueError) as error:
        sys.exit(f"datasheet: {error}")
    options.datasheet.write_text("\n".join(lines) + "\n")


def main():
    if sys.argv[1:2] == ["restate"]:
        restate_main(sys.argv[2:])
        return
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots.")
    parser.add_argument("ci", type=Path, help="signoff's folder of the whole amplifier (build/signoff/violet_chop)")
    parser.add_argument("extra", type=Path, help="the datasheet run's folder (build/datasheet)")
    parser.add_argument("out", type=Path, help="folder for datasheet.md and the plots")
    parser.add_argument("--run", required=True, help="name of the sign-off run, as the datasheet cites it")
    parser.add_argument("--extra-run", required=True, help="name of the gain-8 offset run")
    parser.add_argument("--loop-off", type=Path, required=True,
                        help="folder of the offset run with the ripple loop off (build/datasheet_loop_off)")
    parser.add_argument("--loop-off-run", required=True, help="name of the loop-off run")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "violet_chop.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "mc_trim.rst",
                        help="the record of the mismatch trim")
    options = parser.parse_args()
    try:
        write(options.ci, options.extra, options.loop_off, options.run, options.extra_run, options.loop_off_run,
              options.out, options.config, options.pending, options.record)
    except (DatasheetError, measure.MeasureError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
