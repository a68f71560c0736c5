"""The loop_gain bench: the loops at gain 8 held in phase A, from nodesets for every node.

Each ac analysis solves its own operating point, and from the deck's few
nodesets each of the sixteen took gmin stepping, nine tenths of the run. The
circuit is therefore solved once alone (Bench.settle), and the deck starts
every analysis from that solution.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "benches"))

import loop_gain  # noqa: E402
import measure  # noqa: E402
from command_bench import Bench, cpu_minutes  # noqa: E402


def main():
    try:
        bench = Bench()
        settled = bench.settle("loop_gain", "loop_gain.sp")
        figures = loop_gain.figures(bench.simulate("loop_gain", "loop_gain.sp", settled))
        figures["cpu_min"] = cpu_minutes()
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"loop_gain: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
