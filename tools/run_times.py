#!/usr/bin/env python3
"""Minutes that each bench of a sign-off run took, from the run folders that signoff leaves."""

import argparse
import sys
from pathlib import Path

CPU_FIGURES = ("cpu_min", "cpu_minutes")


class RunTimesError(Exception):
    """A run folder whose time can't be read."""


def printed_cpu(log):
    """Minutes of CPU that a command printed as cpu_min or cpu_minutes, or None if it printed neither."""
    try:
        lines = log.read_text(errors="replace").splitlines()
    except OSError as error:
        raise RunTimesError(f"can't read {log}: {error.strerror}") from None
    found = []
    for line in lines:
        name, equals, value = line.partition("=")
        if equals and name.strip() in CPU_FIGURES:
            try:
                found.append(float(value))
            except ValueError:
                raise RunTimesError(f"{log}: '{line.strip()}' is not a number of minutes") from None
    if len(found) > 1:
        raise RunTimesError(f"{log} prints its CPU time {len(found)} times")
    return found[0] if found else None


def run_minutes(folder):
    """(minutes, 'cpu' or 'wall') of one run.

    A command bench that prints its CPU time gives that. Any other run gives the wall time from the
    command line that signoff wrote when it started the tool to the last write of the tool's log.
    """
    for log in (folder / "command.log", folder / "run.log"):
        started = log.with_name(log.name + ".cmd")
        if log.is_file() and started.is_file():
            cpu = printed_cpu(log) if log.name == "command.log" else None
            if cpu is not None:
                return cpu, "cpu"
            wall = (log.stat().st_mtime - started.stat().st_mtime) / 60
            if wall < 0:
                raise RunTimesError(f"{log} is older than {started}")
            return wall, "wall"
    raise RunTimesError(f"{folder} holds no run log with the command that started it")


def bench_minutes(spec):
    """{bench: (runs, summed minutes, longest run in minutes, kind)} of a run's spec folder."""
    if not spec.is_dir():
        raise RunTimesError(f"{spec} is not a folder of runs")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_minutes(point) for point in sorted(path for path in bench.iterdir() if path.is_dir())]
        if not runs:
            raise RunTimesError(f"{bench} holds no run")
        kinds = {kind for _, kind in runs}
        if len(kinds) > 1:
            raise RunTimesError(f"the runs of {bench} give both CPU and wall times")
        minutes = [value for value, _ in runs]
        found[bench.name] = (len(runs), sum(minutes), max(minutes), kinds.pop())
    if not found:
        raise RunTimesError(f"{spec} holds no bench")
    return found


def table(times):
    lines = ["| Bench | Runs | Minutes, all runs | Longest run (min) | Time |", "|---|---|---|---|---|"]
    for bench, (runs, total, longest, kind) in times.items():
        what = "CPU, as the bench prints it" if kind == "cpu" else "wall time of each run"
        lines.append(f"| {bench} | {runs} | {total:.1f} | {longest:.1f} | {what} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Print the minutes of each bench of a sign-off run as a table.")
    parser.add_argument("run", type=Path, help="a signoff output folder, such as build/signoff/violet_chop")
    options = parser.parse_args()
    try:
        print("\n".join(table(bench_minutes(options.run / "spec"))))
    except RunTimesError as error:
        sys.exit(f"run_times: {error}")


if __name__ == "__main__":
    main()
