"""The loop_gain bench: the loops at gain 8 held in phase A, from nodesets for every node.

Each ac analysis solves its own operating point, and from the deck's few
nodesets each of the seventeen took gmin stepping, nine tenths of the run. The
circuit is therefore solved once alone (Bench.settle), and the deck starts
every analysis from that solution.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "benches"))

import loop_gain  # noqa: E402
from command_bench import report  # noqa: E402


def figures(bench):
    settled = bench.settle("loop_gain", "loop_gain.sp")
    return loop_gain.figures(bench.simulate("loop_gain", "loop_gain.sp", settled))


if __name__ == "__main__":
    report("loop_gain", figures)
