#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SEQUENCER = "rtl/chop_sequencer.sv"
MODEL = "model/violet_chop_model.sv"
BENCH = "benches/sequencer_tb.sv"
RESET_TEST = "benches/sequencer_reset_tb.sv"

BENCH_CHECKS = ("phase_order", "chop_overlap", "dump_window", "steering", "chop_period", "model_gain",
                "rrl_sample")
RESET_CHECKS = ("unknown",)

CHECK_LINE = re.compile(r"check (\w+) +(\d+) failures in +(\d+)")


class BenchError(Exception):
    pass


# PARSING
def read_figure(text, name):
    values = []
    for line in text.splitlines():
        if not line.startswith(name + " ="):
            continue
        match = re.fullmatch(re.escape(name) + r" = (\d+)", line.strip())
        if not match:
            raise BenchError(f"garbled figure line: {line!r}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise BenchError(f"{name}: expected one figure line, found {len(values)}")
    return values[0]


def read_checks(text, names):
    checks = {}
    for line in text.splitlines():
        if not line.startswith("check "):
            continue
        match = CHECK_LINE.fullmatch(line.strip())
        if not match:
            raise BenchError(f"garbled check line: {line!r}")
        name, failures, count = match.group(1), int(match.group(2)), int(match.group(3))
        if name not in names:
            raise BenchError(f"unknown check {name}")
        if name in checks:
            raise BenchError(f"check {name} reported twice")
        checks[name] = (failures, count)

    missing = [name for name in names if name not in checks]
    if missing:
        raise BenchError("checks not reported: " + ", ".join(missing))
    idle = [name for name, (_, count) in checks.items() if count == 0]
    if idle:
        raise BenchError("checks that evaluated nothing: " + ", ".join(idle))
    return checks


def read_result(text, figure, names):
    """The figure, once it agrees with the sum of the checks' failures."""
    total = read_figure(text, figure)
    checks = read_checks(text, names)
    counted = sum(failures for failures, _ in checks.values())
    if counted != total:
        raise BenchError(f"{figure} = {total}, but the checks count {counted}")
    return total, checks


# BUILD AND RUN
def simulate(root, out, top, sources):
    missing = [source for source in sources if not (root / source).is_file()]
    if missing:
        raise BenchError("missing source: " + ", ".join(missing))

    image = out / f"{top}.vvp"
    log = out / f"{top}.log"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(root / source) for source in sources],
        capture_output=True, text=True)
    if build.returncode != 0:
        sys.stderr.write(build.stdout + build.stderr)
        raise BenchError(f"iverilog failed on {top} with status {build.returncode}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=out)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout[-4000:] + run.stderr)
        raise BenchError(f"vvp stopped on {top} with status {run.returncode}")
    return run.stdout


def main(argv=None, root=ROOT):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.out:
        print("run_sequencer: no run folder (--out or SIGNOFF_DIR)", file=sys.stderr)
        return 2

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        if not (root / MODEL).is_file():
            raise BenchError(f"{MODEL} is missing; the bench runs the sequencer around the model")
        bench_log = simulate(root, out, "sequencer_tb", [SEQUENCER, MODEL, BENCH])
        reset_log = simulate(root, out, "sequencer_reset_tb", [SEQUENCER, RESET_TEST])
        failures, bench_checks = read_result(bench_log, "failures", BENCH_CHECKS)
        unknown, reset_checks = read_result(reset_log, "unknown_outputs", RESET_CHECKS)
    except BenchError as error:
        print(f"run_sequencer: {error}", file=sys.stderr)
        return 1

    for name, (count, evaluated) in {**bench_checks, **reset_checks}.items():
        print(f"check {name} {count} failures in {evaluated}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
