#!/usr/bin/env python3
"""Writes doc/mc_trim.rst from the output of make mc-trim in build/mc_trim."""

import argparse
import datetime
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import measure  # noqa: E402
import trim  # noqa: E402

SEEDS = [str(seed) for seed in range(1, 21)]
HOLD_CORNERS = ["slow_cold", "slow_hot", "fast_cold", "fast_hot"]
CORNERS = ["tt"] + HOLD_CORNERS
BOUND = 0.3
PICK_FIGURES = ["code64", "code8", "residual64_pct", "residual8_pct", "cpu_min"]
HOLD_FIGURES = ["code64", "code8", "gain64_error_pct", "gain8_error_pct", "second_try", "cpu_min"]


# RESULTS

def read_result(stem, names):
    """(figures, None) from stem.txt, or (None, reason) when the run failed or left nothing."""
    failed, done = stem.with_suffix(".failed"), stem.with_suffix(".txt")
    if failed.exists():
        return None, failed.read_text().strip().replace(f"{ROOT}/", "") or "failed, without a message"
    if not done.exists():
        return None, "no result: the run did not finish or did not start"
    try:
        given = measure.settings(done)
        return {name: given[name] for name in names}, None
    except measure.MeasureError as error:
        return None, str(error)


def collect(folder, seeds, corners):
    """(picks by seed, held results by (seed, corner), [(where, reason)] of every run without a result)."""
    folder = Path(folder)
    picks, held, failures = {}, {}, []
    for seed in seeds:
        figures, reason = read_result(folder / "codes" / f"seed_{seed}", PICK_FIGURES)
        if figures is None:
            failures.append((f"sample {seed} at tt", reason))
        else:
            picks[seed] = figures
    for seed in seeds:
        for corner in corners:
            figures, reason = read_result(folder / "held" / f"seed_{seed}_{corner}", HOLD_FIGURES)
            if figures is None:
                failures.append((f"sample {seed} at {corner}", reason))
                continue
            pick = picks.get(seed)
            if pick and (figures["code64"], figures["code8"]) != (pick["code64"], pick["code8"]):
                failures.append((f"sample {seed} at {corner}", "held codes differ from the codes picked at tt"))
                continue
            held[seed, corner] = figures
    return picks, held, failures


def worst(results, figure):
    """((seed, corner), value) of the largest |value| of figure; of equal ones, the lowest seed."""
    if not results:
        raise measure.MeasureError(f"no results of {figure}")
    where = max(results, key=lambda key: (abs(results[key][figure]), -int(key[0])))
    return where, results[where][figure]


def flags(pick):
    """The ranges of a sample that sit at the end of the trim."""
    return [f"gain {name} at code {int(pick[f'code{name}'])}" for name in trim.NOMINAL
            if int(pick[f"code{name}"]) in (0, trim.CODES - 1)]


# DOCUMENT

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def percent(value):
    return f"{value:+.3f}"


def errors_by_corner(picks, held):
    """{(seed, corner): {range: gain error in %}}, tt from the pick step's final chopped run."""
    errors = {(seed, "tt"): {name: pick[f"residual{name}_pct"] for name in trim.NOMINAL} for seed, pick in picks.items()}
    for key, result in held.items():
        errors[key] = {name: result[f"gain{name}_error_pct"] for name in trim.NOMINAL}
    return errors


def range_table(name, picks, held, errors, seeds):
    rows = []
    for seed in seeds:
        pick = picks.get(seed)
        row = [seed, int(pick[f"code{name}"]) if pick else "failed"]
        for corner in CORNERS:
            if (seed, corner) not in errors:
                row.append("failed")
                continue
            again = held.get((seed, corner), {}).get("second_try")
            row.append(percent(errors[seed, corner][name]) + (" (2)" if again else ""))
        rows.append(row)
    return table(["Sample", "Code"] + CORNERS, rows)


def document(folder, command, seeds, note=""):
    folder = Path(folder)
    picks, held, failures = collect(folder, seeds, HOLD_CORNERS)
    errors = errors_by_corner(picks, held)
    start, end = (int((folder / name).read_text()) for name in ("start", "end"))
    cpu = sum(result["cpu_min"] for result in list(picks.values()) + list(held.values()))
    date = datetime.datetime.fromtimestamp(start, datetime.timezone.utc).strftime("%Y-%m-%d")

    lines = ["Trim under mismatch", "===================", ""]
    lines += [
        "This record is written by tools/write_mc_trim_record.py from the output of ``make mc-trim`` and is not "
        "edited by hand. Every figure is from the schematic, with estimated wire loads.",
        "",
        "Each of the 20 fixed-seed mismatch samples (seeds 1 to 20, the draws of the offset_mc row) is trimmed at "
        "tt, 27 C, by the trim bench, and its codes are then held at the other four corners. The gain error comes "
        "from a chopped closed-loop run from the operating point, as chop-period averages before and after a 2 mV "
        "bridge step.",
        "",
        "How the codes travel",
        "--------------------",
        "",
        "- The pick step runs the bench mc_pick of benches/mc_trim.toml (``benches/run_trim.py --record "
        "build/mc_trim``) at tt for every sample. Each run writes the codes it picked, with the residuals of its "
        "final chopped run, to build/mc_trim/codes/seed_N.txt, where N is the sample's seed ($SIGNOFF_SEED).",
        "- The hold step runs the bench mc_hold (``benches/run_trim.py --hold build/mc_trim``) for every sample at "
        "slow_cold, slow_hot, fast_cold and fast_hot. Each run reads seed_N.txt of its own seed, runs one chopped "
        "transient at those codes and writes build/mc_trim/held/seed_N_CORNER.txt. A seed without codes fails its "
        "hold runs.",
        "- The tt column is the residual of the pick step's final chopped run, which is the hold run at tt: the "
        "same deck at the same codes and draw. It is not run a second time.",
        "- Every deck places the phase buffers and the two amplifiers in the same order, so a seed draws the same "
        "mismatch in the held sweep, in each chopped run and at every corner. Each chopped run checks that its "
        "amplifiers start within 10 uV of the operating point that a held sweep of the same sample found at code 16, "
        "at tt in the pick step and at its own corner in the hold step.",
        "",
        "Run",
        "---",
        "",
    ]
    if note:
        lines += [note.strip(), ""]
    lines += table(["Item", "Value"], [
        ["Command", f"``{command}``"],
        ["Date (UTC)", date],
        ["Wall time", f"{(end - start) / 60:.0f} min"],
        ["CPU time of the simulations", f"{cpu:.0f} min"],
        ["Pick runs with a result", f"{len(picks)} of {len(seeds)}"],
        ["Hold runs with a result", f"{len(held)} of {len(seeds) * len(HOLD_CORNERS)}"],
    ])

    for name in trim.NOMINAL:
        lines += [f"Gain {name}", "-" * (5 + len(name)), ""]
        lines += ["Gain error in % with the code picked at tt held. (2) marks a hold run whose cold operating point "
                  "failed and which ran again from the held deck's operating point at its corner.", ""]
        lines += range_table(name, picks, held, errors, seeds)

    lines += ["Worst case", "----------", ""]
    rows, beyond = [], []
    for name in trim.NOMINAL:
        for corner in CORNERS:
            results = {key: value for key, value in errors.items() if key[1] == corner}
            if not results:
                rows.append([name, corner, "no result", ""])
                continue
            (seed, _), value = worst(results, name)
            rows.append([name, corner, percent(value), seed])
        beyond += [(seed, corner, name, value[name]) for (seed, corner), value in errors.items()
                   if abs(value[name]) > BOUND]
    lines += table(["Gain", "Corner", "Worst error (%)", "Sample"], rows)
    if beyond:
        lines += [f"Outside {BOUND}%:", ""]
        lines += [f"- sample {seed} at {corner}, gain {name}: {percent(value)}%" for seed, corner, name, value
                  in sorted(beyond, key=lambda item: (int(item[0]), item[1], item[2]))]
    else:
        lines += [f"Every result lies within {BOUND}%."]
    lines += [""]

    lines += ["Flagged samples", "---------------", ""]
    flagged = [(seed, flags(pick)) for seed, pick in picks.items() if flags(pick)]
    if flagged:
        lines += [f"- sample {seed}: {', '.join(marks)}" for seed, marks in flagged]
    else:
        lines += ["No sample needs code 0 or 31."]
    lines += [""]

    lines += ["Failures", "--------", ""]
    if failures:
        lines += [f"- {where}: {reason}" for where, reason in failures]
    else:
        lines += ["Every run gave a result."]
    return "\n".join(lines) + "\n", bool(failures or beyond)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("record", type=Path)
    parser.add_argument("--command", default="make mc-trim")
    parser.add_argument("--note", type=Path, help="a paragraph on how this run went, placed under Run")
    options = parser.parse_args()
    try:
        note = options.note.read_text() if options.note else ""
        text, missed = document(options.folder, options.command, SEEDS, note)
    except (measure.MeasureError, OSError, ValueError) as error:
        sys.exit(f"write_mc_trim_record: {error}")
    options.record.write_text(text)
    print(f"{options.record}: written" + (", with failures or results outside the bound" if missed else ""))
    sys.exit(1 if missed else 0)


if __name__ == "__main__":
    main()
