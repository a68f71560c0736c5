import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "chop_sequencer"
PLATFORM = "ihp-sg13g2"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")


class FlowError(Exception):
    pass


# REPORT PARSING
def route_violations(metrics_path):
    """Detailed-route DRC violations left after the last routing pass."""
    try:
        metrics = json.loads(Path(metrics_path).read_text())
        count = metrics["detailedroute__route__drc_errors"]
    except (OSError, ValueError, TypeError, KeyError) as error:
        raise FlowError(f"{metrics_path}: no violation count ({error})") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{metrics_path}: violation count {count!r} is not a count")
    return count


def worst_slacks(report_path):
    """(setup, hold) worst slack in ns from one corner's OpenSTA log."""
    try:
        text = Path(report_path).read_text()
    except OSError as error:
        raise FlowError(f"{report_path}: {error}") from None
    slacks = {}
    for line in text.splitlines():
        if line.startswith(("Error", "Warning")):
            raise FlowError(f"{report_path}: {line.strip()}")
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in slacks:
            raise FlowError(f"{report_path}: two {kind} slack lines")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise FlowError(f"{report_path}: {line.strip()!r} holds no number") from None
        # OpenSTA gives INF where no path ends under a check
        if not math.isfinite(slacks[kind]):
            raise FlowError(f"{report_path}: no {kind} path was timed")
    missing = {"max", "min"} - slacks.keys()
    if missing:
        raise FlowError(f"{report_path}: no {' or '.join(sorted(missing))} slack line")
    return slacks["max"], slacks["min"]


# FLOW
def run_stock_flow(work, environment):
    """Runs the flow into work and returns its wall time in seconds."""
    # Earlier results are removed first, so that no report of another run is read as this one's
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-C", environment["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}"]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"the stock flow exited with {done.returncode}, see {work / 'flow.log'}")
    return time.monotonic() - start


def judge_corner(work, results, corner, environment):
    library = Path(environment["PDK_ROOT"]) / PLATFORM / "libs.ref/sg13g2_stdcell/lib" / CORNER_LIBS[corner]
    report = work / f"slack_{corner}.log"
    environment = dict(environment, SLACK_LIB=str(library), SLACK_RESULTS=str(results),
                       SLACK_SDC=str(FLOW / "constraint.sdc"))
    with open(report, "w") as log:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "slack.tcl")],
                              env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"OpenSTA exited with {done.returncode} at the {corner} corner, see {report}")
    return worst_slacks(report)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "flow_run"))
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    if not environment.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")

    wall = run_stock_flow(work, environment)
    results = work / "results" / PLATFORM / DESIGN / "base"
    violations = route_violations(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json")
    figures = {"route_violations": violations}
    for corner in CORNER_LIBS:
        setup, hold = judge_corner(work, results, corner, environment)
        figures[f"setup_{corner}_ns"] = setup
        figures[f"hold_{corner}_ns"] = hold

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["wall_minutes"] = round(wall / 60, 2)
    figures["cpu_minutes"] = round((used.ru_utime + used.ru_stime) / 60, 2)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
