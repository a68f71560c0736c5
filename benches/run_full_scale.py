"""The full_scale bench: held-phase DC sweeps of both ranges in both phases, each from its settled point."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "benches"))

import full_scale  # noqa: E402
from command_bench import report, side_by_side  # noqa: E402

RANGES = {"64": 1, "8": 0}
PHASES = {"a": 0, "b": 1}


def sweep(bench, range_name, phase_name):
    name = f"g{range_name}_{phase_name}"
    parameters = [f".param full_scale_range = {RANGES[range_name]}", f".param full_scale_phase = {PHASES[phase_name]}"]
    settled = bench.settle(name, "full_scale.sp", parameters)
    return bench.simulate(name, "full_scale.sp", [*parameters, *settled])


def figures(bench):
    runs = side_by_side([lambda r=r, p=p: sweep(bench, r, p) for r in RANGES for p in PHASES])
    folders = dict(zip([(r, p) for r in RANGES for p in PHASES], runs))
    found = {}
    for range_name in RANGES:
        found.update(full_scale.figures(f"g{range_name}", folders[range_name, "a"], folders[range_name, "b"]))
    return found


if __name__ == "__main__":
    report("full_scale", figures)
