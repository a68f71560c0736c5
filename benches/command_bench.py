"""Decks of the command benches, written from templates into folders of their own and run in ngspice."""

import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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


def workers():
    """Decks that may run at once: one for each core that this process may use."""
    return max(1, len(os.sched_getaffinity(0)))


def side_by_side(calls):
    """The results of zero-argument calls, in order, each run on a thread of its own, at most workers() at a time.

    Every call runs to its end before the first error, if any, is raised.
    """
    with ThreadPoolExecutor(workers()) as pool:
        futures = [pool.submit(call) for call in calls]
    return [future.result() for future in futures]


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def report(name, figures, digits=6):
    """Prints the figures that figures(Bench()) gives and the CPU time as 'name = value' lines for signoff,
    or exits non-zero with the first error of the runs."""
    try:
        found = figures(Bench())
        found["cpu_min"] = cpu_minutes()
    except (measure.MeasureError, OSError, ValueError) as error:
        sys.exit(f"{name}: {error}")
    for figure, value in found.items():
        print(f"{figure} = {value:.{digits}g}")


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
        """'.nodeset' lines for every node of a template's circuit at its operating point.

        The circuit part of the template is solved alone. Plain Newton from the deck's own nodesets
        failed at tt and at slow_cold on a floating interpolator node, so ngspice starts with gmin stepping,
        then tries source stepping, and where both fail (at slow_cold they did) ramps the supplies over
        10 us in a 40 us transient whose end is the operating point. An AC or noise analysis after that
        ramp found no gain at all, so the template's own deck starts again from these nodesets, and
        Newton then lands on the same point in a few iterations.
        """
        title, *body = (ROOT / "benches" / template).read_text().splitlines()
        if ".control" not in body:
            raise measure.MeasureError(f"{template} has no .control line")
        circuit = body[:body.index(".control")]
        control = [".control", "set num_threads=1", "optran 0 1 1 10n 40u 10u", "op",
                   "print all > settled_op.txt", ".endc", ".end"]
        run = self.run_deck(name, "settle.sp", "settle.log", title, [*circuit, *control], parameters)
        return trim.nodesets(run / "settled_op.txt", prefixes=("",))
