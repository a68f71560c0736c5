"""The closed_loop bench: the gain of each range from the operating point and the start-up at gain 64,
each amplifier in a deck of its own with its own sequencer, the three side by side."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "benches"))

import closed_loop  # noqa: E402
from command_bench import report, side_by_side  # noqa: E402


def figures(bench):
    return closed_loop.figures(*side_by_side([
        lambda: bench.simulate("gain64", "closed_loop_gain.sp", [".param range_bit = 1"]),
        lambda: bench.simulate("gain8", "closed_loop_gain.sp", [".param range_bit = 0"]),
        lambda: bench.simulate("startup", "closed_loop_startup.sp"),
    ]))


if __name__ == "__main__":
    report("closed_loop", figures)
