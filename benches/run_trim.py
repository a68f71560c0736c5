"""The trim bench: picks both trim codes of one circuit at its corner, or holds codes picked earlier."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import trim  # noqa: E402
from command_bench import Bench, cpu_minutes  # noqa: E402


class TrimBench(Bench):
    def __init__(self):
        super().__init__()
        self.count = 0
        self.nodesets = []

    def held(self):
        run = self.simulate("held", "trim_held.sp")
        self.nodesets = trim.nodesets(run / "held_op.txt")
        return trim.held_sweep(run / "held.txt")

    def chopped(self, codes):
        self.count += 1
        parameters = [f".param trial64 = {codes['64']}", f".param trial8 = {codes['8']}", *self.nodesets]
        run = self.simulate(f"chopped_{self.count}_{codes['64']}_{codes['8']}", "trim_chopped.sp", parameters)
        return trim.chopped_run(run)


def pick(bench, nominal_run):
    held_gains, held_levels = bench.held()
    chopped = {}

    def chop(codes):
        gains, levels = bench.chopped(codes)
        trim.check_same_draw(held_levels, levels, {name: trim.MIDDLE for name in trim.NOMINAL})
        chopped[codes["64"], codes["8"]] = gains
        return gains

    codes, _ = trim.search(held_gains, chop, trim.held_start(held_gains))
    final = chopped[codes["64"], codes["8"]]
    figures = {f"code{name}": codes[name] for name in trim.NOMINAL}
    for name, nominal in trim.NOMINAL.items():
        figures[f"residual{name}_pct"] = trim.error_pct(final[name], nominal)
    if nominal_run:
        middle = {name: trim.MIDDLE for name in trim.NOMINAL}
        if (trim.MIDDLE, trim.MIDDLE) not in chopped:
            chop(middle)
        for name, nominal in trim.NOMINAL.items():
            figures[f"code16_error{name}_pct"] = trim.error_pct(chopped[trim.MIDDLE, trim.MIDDLE][name], nominal)
    for name, nominal in trim.NOMINAL.items():
        figures[f"held16_error{name}_pct"] = trim.error_pct(held_gains[name][trim.MIDDLE], nominal)
    for name, nominal in trim.NOMINAL.items():
        figures[f"step{name}_pct"] = trim.step_pct(held_gains[name], nominal)
    figures["codes_at_end"] = sum(code in (0, trim.CODES - 1) for code in codes.values())
    figures["chopped_runs"] = bench.count
    if nominal_run:
        committed = trim.committed_codes(ROOT / "benches" / "fixture.inc")
        figures["codes_moved"] = sum(abs(codes[name] - committed[name]) for name in trim.NOMINAL)
    return figures


def hold(bench, codes_folder):
    codes = trim.printed_codes(codes_folder / f"seed_{bench.seed}.txt")

    # The held deck's own operating point failed more often at slow_cold than
    # the chopped deck's, so it is run only to give a failed chopped run a
    # nodeset for its second try.
    second_try = 0
    try:
        gains, _ = bench.chopped(codes)
    except measure.MeasureError as cold:
        second_try = 1
        try:
            _, held_levels = bench.held()
            gains, levels = bench.chopped(codes)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{cold}; from the held operating point: {error}") from None
        trim.check_same_draw(held_levels, levels, {name: trim.MIDDLE for name in trim.NOMINAL})
    figures = {f"code{name}": codes[name] for name in trim.NOMINAL}
    for name, nominal in trim.NOMINAL.items():
        figures[f"gain{name}_error_pct"] = trim.error_pct(gains[name], nominal)
    figures["second_try"] = second_try
    return figures


def write_figures(path, figures):
    path.write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", type=Path, help="write each sample's picks to RECORD/codes/seed_N.txt")
    parser.add_argument("--hold", type=Path, help="run at the codes in HOLD/codes/seed_N.txt, results in HOLD/held")
    options = parser.parse_args()
    shared = options.record or options.hold
    outcome = None
    try:
        bench = TrimBench()
        if shared and not bench.seed:
            raise measure.MeasureError("--record and --hold need a mismatch sample (SIGNOFF_SEED)")
        if options.hold:
            outcome = ROOT / options.hold / "held" / f"seed_{bench.seed}_{bench.corner}"
            figures = hold(bench, ROOT / options.hold / "codes")
        else:
            if options.record:
                outcome = ROOT / options.record / "codes" / f"seed_{bench.seed}"
            figures = pick(bench, nominal_run=not options.record)
        figures["cpu_min"] = cpu_minutes()
    except (measure.MeasureError, OSError) as error:
        if outcome:
            outcome.parent.mkdir(parents=True, exist_ok=True)
            outcome.with_suffix(".failed").write_text(f"{error}\n")
        sys.exit(f"trim: {error}")
    if outcome:
        outcome.parent.mkdir(parents=True, exist_ok=True)
        outcome.with_suffix(".failed").unlink(missing_ok=True)
        write_figures(outcome.with_suffix(".txt"), figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
