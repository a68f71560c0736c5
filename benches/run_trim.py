"""The trim bench: picks both trim codes of one circuit at its corner, or holds codes picked earlier."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import measure  # noqa: E402
import trim  # noqa: E402

SEQUENCER = ROOT / "build" / "rtl" / "chop_sequencer.vvp"

# d_cosim without the sequencer image only warns, and the phases then stay low
FAILED_RUN = ("Error", "aborted", "could not be simulated", "mismatched XSPICE/co-simulator")


def check_run(log, returncode=0):
    """Fails on an ngspice run that exited non-zero or logged a failure, and when the sequencer image is missing."""
    if not SEQUENCER.is_file():
        raise measure.MeasureError(f"{SEQUENCER} is missing: make rtl builds it")
    with open(log, errors="replace") as handle:
        failed = [line.strip() for line in handle if any(mark in line for mark in FAILED_RUN)]
    if returncode or failed:
        reason = failed[0] if failed else f"ngspice exited with {returncode}"
        raise measure.MeasureError(f"{log}: {reason}")


class Bench:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        except KeyError as name:
            raise measure.MeasureError(f"{name} is not set: run this through signoff") from None
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.count = 0
        self.nodesets = []

        # $ROOT is not substituted in a command's own decks. ngspice lowercases the
        # sequencer's path in the deck, so the decks, each in a folder of its own
        # below this one, reach the image through a link with a lowercase name here.
        link = self.folder / "chop_sequencer.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(SEQUENCER)
        drive = (ROOT / "benches" / "sequencer_drive.inc").read_text().replace(
            "$ROOT/build/rtl/chop_sequencer.vvp", "../chop_sequencer.vvp")
        if "$ROOT" in drive:
            raise measure.MeasureError("benches/sequencer_drive.inc names $ROOT other than in the sequencer's path")
        (self.folder / "sequencer_drive.inc").write_text(drive)
        self.includes = [
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'spice' / 'violet_chop.spice'}",
            f".include {self.folder / 'sequencer_drive.inc'}",
            f".include {ROOT / 'benches' / 'fixture.inc'}",
        ]

    def run_deck(self, name, deck, log, title, body, parameters=()):
        """Writes title, the includes, parameters and body as deck in the folder name and runs it there."""
        run = self.folder / name
        run.mkdir(exist_ok=True)
        (run / deck).write_text("\n".join([title, *self.includes, *parameters, *body]) + "\n")
        with open(run / log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck], cwd=run, stdout=handle, stderr=subprocess.STDOUT)
        check_run(run / log, done.returncode)
        return run

    def simulate(self, name, template, parameters=()):
        """Runs one deck from a template in its own folder and returns that folder."""
        title, *body = (ROOT / "benches" / template).read_text().splitlines()
        return self.run_deck(name, "deck.sp", "ngspice.log", title, body, parameters)

    def settle(self, name, template, parameters=()):
        """'.nodeset' lines for every node of a template's circuit at the operating point of a power-up.

        The circuit part of the template runs with its supplies ramped over 10 us in a 40 us transient
        whose end is the operating point, where Newton from the deck's own nodesets fails (at slow_cold
        it did, and gmin and source stepping failed after it). An AC or noise analysis after that ramp
        found no gain at all, so the template's own deck starts again from these nodesets, and Newton
        then lands on the same point in a few iterations.
        """
        title, *body = (ROOT / "benches" / template).read_text().splitlines()
        if ".control" not in body:
            raise measure.MeasureError(f"{template} has no .control line")
        circuit = body[:body.index(".control")]
        control = [".control", "set num_threads=1", "optran 1 0 0 10n 40u 10u", "op",
                   "print all > settled_op.txt", ".endc", ".end"]
        run = self.run_deck(name, "settle.sp", "settle.log", title, [*circuit, *control], parameters)
        return trim.nodesets(run / "settled_op.txt", prefixes=("",))

    def held(self):
        run = self.simulate("held", "trim_held.sp")
        self.nodesets = trim.nodesets(run / "held_op.txt")
        return trim.held_sweep(run / "held.txt")

    def chopped(self, codes):
        self.count += 1
        parameters = [f".param trial64 = {codes['64']}", f".param trial8 = {codes['8']}", *self.nodesets]
        run = self.simulate(f"chopped_{self.count}_{codes['64']}_{codes['8']}", "trim_chopped.sp", parameters)
        return trim.chopped_run(run)


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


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
        bench = Bench()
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
