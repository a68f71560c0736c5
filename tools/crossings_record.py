#!/usr/bin/env python3
"""Write doc/crossings.rst from the logs that make crossings leaves, one log per crossing."""

import datetime
import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
JUDGED = re.compile(r"^(\S+) (\S*) ?\((.*?)\) at (\S+)")
RUN = re.compile(r"^(\w+) (\S+)( ramp=\S+)?: (.*)$")
FIGURES = re.compile(r"^\w+=\S+(, \w+=\S+)*$")

# Cases that earlier crossing runs found and that were mended before the run
# recorded; each stays in the record with its fix.
MENDED = [
    ("ss_bcs_hot", "headroom 80 mV (at least 100): the CMFB tail of the second stage ran short",
     "the tail is split into a sense and a reference tail with the degeneration between them (192 mV after)"),
    ("ss_cold_3v6", "noise not measured: the operating point of the two-amplifier deck failed",
     "one amplifier, whose bridge resistors are made noisy between the two analyses"),
    ("ss_bcs_cold", "noise not measured: the operating point failed with gminfactor=3 and itl6=1000",
     "the solver options are back to ngspice's gmin and source stepping, with itl1=1000"),
    ("ss_bcs_cold", "closed_loop gave no figures: with KLU the operating point met a singular matrix in the unpowered "
     "start-up amplifier", "closed_loop uses ngspice's sparse solver"),
    ("ss_bcs_cold and ss_cold_3v6", "closed_loop gave no figures: ngspice stopped on 'timestep too small' at a "
     "phase buffer's output of the start-up amplifier, 6.0 and 6.5 us into the supply ramp",
     "each phase line carries its wire load of 10 fF; the same deck then ran to its end at both crossings"),
]


class RecordError(Exception):
    """A log that can't be read as signoff's report of a crossing."""


def read_log(path, crossing):
    """(rows, failures) of one crossing's log.

    rows maps a row name to (status, value, unit, limit); value is None where
    signoff measured nothing. failures lists the bench runs that gave no figures.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"can't read {path}: {error.strerror}") from None
    rows, failures = {}, []
    for line in lines:
        match = ROW.match(line)
        if match:
            name, status, rest = match.groups()
            if status == "not measured":
                rows[name] = (status, None, "", rest)
                continue
            judged = JUDGED.match(rest)
            if not judged or judged.group(4) != crossing:
                raise RecordError(f"{path}: can't read the row line '{line}'")
            value, unit, limit, _ = judged.groups()
            try:
                float(value)
            except ValueError:
                raise RecordError(f"{path}: '{value}' in '{line}' is not a number") from None
            rows[name] = (status, value, unit, limit)
            continue
        match = RUN.match(line)
        if match and match.group(2) == crossing and not FIGURES.match(match.group(4)):
            failures.append(f"{match.group(1)}{match.group(3) or ''}: {match.group(4)}")
    if not rows:
        raise RecordError(f"{path} holds no row of the specification")
    return rows, failures


def cell(entry):
    if entry is None:
        return "not run"
    status, value, unit, _ = entry
    if value is None:
        return "not measured"
    return f"{value} ({'met' if status.startswith('met') else 'MISSED'})"


def read_crossing(folder, crossing):
    """(rows, failures) of a crossing's main log and of its closed_loop log, whose rows win where both have one."""
    rows, failures = read_log(Path(folder) / f"{crossing}.log", crossing)
    separate = Path(folder) / f"{crossing}.closed_loop.log"
    if separate.exists():
        loop_rows, loop_failures = read_log(separate, crossing)
        rows.update(loop_rows)
        failures = [text for text in failures if not text.startswith("closed_loop")] + loop_failures
    return rows, failures


def record(folder, crossings, command, day):
    logs = {crossing: read_crossing(folder, crossing) for crossing in crossings}
    names = sorted({name for rows, _ in logs.values() for name in rows})
    limits = {}
    for rows, _ in logs.values():
        for name, (_, value, unit, limit) in rows.items():
            if value is not None:
                limits.setdefault(name, f"{limit} {unit}".strip())

    lines = [
        ".. Written by tools/crossings_record.py from the logs of make crossings. Rerun the target, do not edit.",
        "",
        "Crossings",
        "=========",
        "",
        f"We ran each block's benches once at the crossings that the specification's ranges allow "
        f"beyond the five corners, on {day}, with ``{command}``. Mismatch is off. Each figure is "
        f"signoff's, judged against the row's limit, and says whether it was met.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
    ]
    lines += [f"     - {crossing}" for crossing in crossings]
    for name in names:
        lines.append(f"   * - {name}")
        lines.append(f"     - {limits.get(name, '')}")
        lines += [f"     - {cell(logs[crossing][0].get(name))}" for crossing in crossings]

    misses = [(crossing, name, entry) for crossing in crossings for name, entry in sorted(logs[crossing][0].items())
              if entry[1] is None or not entry[0].startswith("met")]
    failures = [(crossing, text) for crossing in crossings for text in logs[crossing][1]]
    lines += ["", "Mended before this run", "----------------------", ""]
    lines += [f"- {crossing}, {seen}. Fix: {fix}." for crossing, seen, fix in MENDED]
    lines += ["", "Misses and failed runs", "----------------------", ""]
    if not misses and not failures:
        lines.append("Every row was measured and met at every crossing.")
    for crossing, name, (status, value, unit, rest) in misses:
        detail = f"{value} {unit} against {rest}" if value is not None else rest.split(":")[0]
        lines.append(f"- {name} at {crossing}, {status}: {detail}")
    for crossing, text in failures:
        lines.append(f"- run at {crossing}, {text}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) < 3:
        sys.exit("usage: crossings_record.py FOLDER COMMAND CROSSING ...")
    folder, command, crossings = arguments[0], arguments[1], arguments[2:]
    try:
        sys.stdout.write(record(folder, crossings, command, datetime.date.today().isoformat()))
    except RecordError as error:
        sys.exit(f"crossings_record: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
