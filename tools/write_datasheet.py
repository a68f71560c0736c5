#!/usr/bin/env python3
"""Write the datasheet and its plots from a sign-off run of the whole amplifier and a datasheet run."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import loop_gain  # noqa: E402
import measure  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]

PINS = [
    ("vdda, vssa", "supply", "3.0 to 3.6 V", "analog supply and ground"),
    ("vddd", "supply", "1.08 to 1.32 V", "logic supply, low side of the level shifters"),
    ("inp, inn", "input", "vdda/2 common mode, a few mV differential", "bridge, up to 2 kOhm a side"),
    ("outp, outn", "output", "vdda/2 common mode", "at least 1.0 V differential each way at 3.0 V, 10 pF each"),
    ("chop_a, chop_b", "input", "vddd logic", "input and feedback chopper phases"),
    ("steer_a, steer_b", "input", "vddd logic", "output steering phases"),
    ("dump", "input", "vddd logic", "crossover: the cascode current goes to the supplies"),
    ("range", "input, static", "vddd logic", "1 selects gain 64, 0 gain 8"),
    ("trim64_4 .. trim64_0", "input, static", "vddd logic", "gain trim at gain 64, about 0.05% a step, gain rises with the code"),
    ("trim8_4 .. trim8_0", "input, static", "vddd logic", "gain trim at gain 8, the same steps"),
]


class DatasheetError(Exception):
    """A run folder that can't give the datasheet a figure it needs."""


# READING THE RUNS

def read_values(path):
    """{row: [(where, value, unit)]} of signoff's values.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path} is not signoff's table of values")
    found = {}
    for row in rows:
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: '{row['value']}' of {row['row']} is not a number") from None
        found.setdefault(row["row"], []).append((row["where"], value, row["unit"]))
    return found


def read_rows(config):
    """{row name: [[spec]] entry} of a configuration and the files that it includes."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"can't read {config}: {error}") from None
    included = data.get("include", [])
    rows = {}
    for name in [included] if isinstance(included, str) else included:
        rows.update(read_rows(ROOT / name))
    rows.update({spec["name"]: spec for spec in data.get("spec", [])})
    return rows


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

    return min(entries, key=margin)[:2]


def met(value, spec):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def view(spec):
    bench = spec["figure"].split(".")[0]
    if spec["name"] == "lf_noise":
        return "model"
    if bench == "model":
        return "model against transistors"
    if bench == "sequencer":
        return "RTL in Icarus"
    if bench == "flow":
        return "routed sequencer"
    return "transistors, input stage extracted"


# PLOTS

def finish(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def plot_step(pyplot, folder, path):
    table = measure.read_table(folder / "closed_loop.txt")
    given = figures(folder / "settings.txt")
    time, output = measure.column(table, "time"), measure.column(table, "out64")
    start = given["end_time"] - 4 * given["period"]
    shown = [(t, v) for t, v in zip(time, output) if t >= start]
    if len(shown) < 10:
        raise DatasheetError("closed_loop.txt ends before its gain run")
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    axes.plot([1e6 * t for t, _ in shown], [1e3 * v for _, v in shown], linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title("Gain 64, 2 mV bridge step, tt")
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


# TEXT

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def number(value, digits=4):
    return f"{value:.{digits}g}"


def characteristics(values, rows, pending):
    lines, open_items = [], []
    body = []
    for name, spec in rows.items():
        entries = values.get(name, [])
        if not entries:
            reason = pending.get(f"violet_chop:spec:{name}", "no value in this run")
            open_items.append(f"- {spec.get('about', name.replace('_', ' '))}: not measured. {reason}")
            continue
        where, value = worst(entries, spec)
        status = "met" if met(value, spec) else "unmet"
        if spec.get("stretch"):
            status += " (stretch)"
        if status.startswith("unmet"):
            open_items.append(f"- {spec.get('about', name.replace('_', ' '))}: {number(value)} {spec.get('unit', '')} at {where}, "
                              f"against {limit_text(spec)}{' (stretch row)' if spec.get('stretch') else ''}.")
        body.append([spec.get("about", name.replace("_", " ")), limit_text(spec), f"{number(value, 6)} {spec.get('unit', '')}".strip(),
                     where, view(spec), status])
    lines += table(["Figure", "Limit", "Worst", "Where", "View", "Status"], body)
    return lines, open_items


def write(ci, extra, run_name, extra_name, out):
    rows = read_rows(ROOT / "signoff" / "violet_chop.toml")
    values = read_values(ci / "spec" / "values.csv")
    pending = read_pending(ROOT / "signoff" / "pending")
    spec = ci / "spec"

    offset64 = {corner: figures(spec / "offset" / corner / "post.log")["vos_uv"] for corner in CORNERS}
    offset8, failed8 = {}, []
    for corner in CORNERS:
        folder = extra / "spec" / "offset" / f"{corner}_offset_range_0.0"
        try:
            offset8[corner] = figures(folder / "post.log")["vos_uv"]
        except DatasheetError:
            failed8.append(f"- Residual offset at gain 8 at {corner}: no figure. {first_error(folder / 'run.log')}")
    stability = {corner: figures(spec / "loop_gain" / corner / "post.log") for corner in CORNERS}
    trim = figures(spec / "trim" / "tt" / "command.log")
    mismatch = [value for _, value, _ in values.get("offset_mc", [])]
    if not mismatch:
        raise DatasheetError("the run has no mismatch samples of the offset")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    out.mkdir(parents=True, exist_ok=True)
    plot_step(pyplot, spec / "closed_loop" / "tt", out / "datasheet_step.png")
    plot_loop(pyplot, spec / "loop_gain" / "tt", out / "datasheet_loop_gain.png")
    plot_noise(pyplot, spec / "noise" / "tt", out / "datasheet_noise.png")

    lines = [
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
        f"Every figure below comes from the {run_name}, unless it names the {extra_name}. In those runs the input "
        "stage is its extracted layout and every other block is its schematic with estimated wire loads; signoff "
        "labels such a netlist as a schematic. Model figures come from the real-number model, and the sequencer's "
        "from its RTL.",
        "",
        "## Pins",
        "",
        *table(["Pin", "Direction", "Range", "Function"], PINS),
        "",
        "The sequencer's inputs are clk (1.2288 MHz, a chop rate of 38.4 kHz) and rst_n.",
        "",
        "## Characteristics",
        "",
    ]
    body, open_items = characteristics(values, rows, pending)
    lines += body
    lines += [
        "",
        "The noise figure is an estimate: ngspice has no periodic noise analysis, so it is .noise of the amplifier "
        "held in phase A at 38.4 kHz.",
        "",
        "## Residual offset in both ranges",
        "",
        "Input-referred, averaged over two whole chop periods with the inputs balanced. Gain 64 is from the "
        f"{run_name}, gain 8 from the {extra_name}. Over the {len(mismatch)} fixed-seed mismatch samples at tt the gain-64 "
        f"offset lies between {number(min(mismatch), 3)} and {number(max(mismatch), 3)} uV.",
        "",
        *table(["Range"] + CORNERS, [
            ["gain 64 (uV)"] + [number(offset64[corner], 3) for corner in CORNERS],
            ["gain 8 (uV)"] + [number(offset8[corner], 3) if corner in offset8 else "no figure" for corner in CORNERS],
        ]),
        "",
        "## Stability and load",
        "",
        "At gain 8, the range with the most loop gain, with each output loaded to ground. The largest load keeps "
        "a 55 deg margin, interpolated between the loads run (10, 22, 47, 100, 220, 470 pF and 1 nF).",
        "",
        *table(["Figure"] + CORNERS, [
            ["phase margin at 10 pF (deg)"] + [number(stability[c]["pm_deg"], 3) for c in CORNERS],
            ["unity loop gain at 10 pF (kHz)"] + [number(stability[c]["fu_khz"], 3) for c in CORNERS],
            ["common-mode phase margin (deg)"] + [number(stability[c]["cm_pm_deg"], 3) for c in CORNERS],
            ["largest load for 55 deg (pF)"] + [
                number(stability[c]["load_limit_pf"], 3) if "load_limit_pf" in stability[c] else "over 1000"
                for c in CORNERS],
        ]),
        "",
        "## Trim",
        "",
        "Each range has one trimmed tap, a 32-unit interpolating string across a short segment of the feedback "
        "divider, so that a code step moves the gain by about 0.05% and code 16 is nominal. The codes are picked "
        "once, at tt and 27 C: a DC sweep of the amplifier held in phase A gives the gain at every code, and "
        "chopped closed-loop runs at the proposed codes confirm the pick. The codes are then held at every corner.",
        "",
        *table(["Figure", "Gain 64", "Gain 8"], [
            ["code picked", f"{trim['code64']:g}", f"{trim['code8']:g}"],
            ["residual gain error at that code (%)", number(trim["residual64_pct"], 3), number(trim["residual8_pct"], 3)],
            ["gain change per code (%)", number(trim["step64_pct"], 3), number(trim["step8_pct"], 3)],
        ]),
        "",
        "## Curves",
        "",
        "![Closed-loop output at gain 64 around the 2 mV step](datasheet_step.png)",
        "",
        "![Loop gain at gain 8](datasheet_loop_gain.png)",
        "",
        "![Input noise spectrum held in phase A](datasheet_noise.png)",
        "",
        "![The drawn input stage](input_stage_layout.png)",
        "",
        "## Unmet, stretch and open figures",
        "",
    ]
    lines += open_items + failed8 or ["Every row was measured and met."]
    (out / "datasheet.md").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots.")
    parser.add_argument("ci", type=Path, help="signoff's folder of the whole amplifier (build/signoff/violet_chop)")
    parser.add_argument("extra", type=Path, help="the datasheet run's folder (build/datasheet)")
    parser.add_argument("out", type=Path, help="folder for datasheet.md and the plots")
    parser.add_argument("--run", required=True, help="name of the sign-off run, as the datasheet cites it")
    parser.add_argument("--extra-run", required=True, help="name of the datasheet run")
    options = parser.parse_args()
    try:
        write(options.ci, options.extra, options.run, options.extra_run, options.out)
    except (DatasheetError, measure.MeasureError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
