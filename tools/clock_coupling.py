#!/usr/bin/env python3
"""Coupling of each chopper clock to both nets of every pair, from an extracted netlist."""

import argparse
import re
import sys

CLOCKS = ("ca", "ca_b", "cb", "cb_b")
PAIRS = (("inp", "inn"), ("fbp", "fbn"), ("ga", "gb"), ("fa", "fb"))
SCALES = {"meg": 1e6, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk])?[a-z]*")


class CouplingError(Exception):
    """A netlist whose coupling capacitors can't be read."""


def farads(word):
    """A SPICE value; letters after its scale suffix (a unit) are ignored."""
    match = VALUE.fullmatch(word.lower())
    if not match:
        raise ValueError(word)
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def couplings(lines, subckt):
    """{frozenset of two nets: farads} summed over the capacitors of one subcircuit."""
    found, inside, seen = {}, False, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            seen = seen or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("c"):
            continue
        if len(words) < 4:
            raise CouplingError(f"line {number}: a capacitor needs two nets and a value: {line.strip()}")
        first, second, value = words[1], words[2], words[3]
        try:
            capacitance = farads(value)
        except ValueError:
            capacitance = -1.0
        if not capacitance >= 0:
            raise CouplingError(f"line {number}: '{value}' is not a capacitance")
        if first == second:
            continue
        key = frozenset((first, second))
        found[key] = found.get(key, 0.0) + capacitance
    if not seen:
        raise CouplingError(f"the netlist has no subcircuit {subckt}")
    return found


def table(found):
    """Rows of (clock, first net, second net, fF to first, fF to second, difference in %)."""
    nets = {net for key in found for net in key}
    missing = [net for net in CLOCKS + tuple(net for pair in PAIRS for net in pair) if net not in nets]
    if missing:
        raise CouplingError(f"no capacitor reaches {', '.join(missing)}")
    rows = []
    for clock in CLOCKS:
        for first, second in PAIRS:
            to_first = 1e15 * found.get(frozenset((clock, first)), 0.0)
            to_second = 1e15 * found.get(frozenset((clock, second)), 0.0)
            mean = (to_first + to_second) / 2
            difference = 100 * (to_first - to_second) / mean if mean else 0.0
            rows.append((clock, first, second, to_first, to_second, difference))
    return rows


def worst(rows):
    """The row whose two couplings differ most in fF."""
    if not rows:
        raise CouplingError("no rows to compare")
    return max(rows, key=lambda row: abs(row[3] - row[4]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--subckt", default="input_stage")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            rows = table(couplings(handle.readlines(), args.subckt))
    except OSError as error:
        print(f"clock_coupling: can't read {args.netlist}: {error.strerror}", file=sys.stderr)
        return 1
    except CouplingError as error:
        print(f"clock_coupling: {args.netlist}: {error}", file=sys.stderr)
        return 1
    print("| Clock | Pair | To first (fF) | To second (fF) | Difference (%) |")
    print("|---|---|---|---|---|")
    for clock, first, second, to_first, to_second, difference in rows:
        print(f"| {clock} | {first} / {second} | {to_first:.3f} | {to_second:.3f} | {difference:+.1f} |")
    clock, first, second, to_first, to_second, _ = worst(rows)
    print(f"\nworst: {clock} to {first} / {second}, {to_first - to_second:+.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
