#!/usr/bin/env python3
"""Gives the hv MOS of chosen cells mismatch drawn by device name, the same in a schematic and its extraction."""

import argparse
import math
import os
import random
import re
import sys

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUFFIXES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
            ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))


class MismatchError(Exception):
    """A netlist or a kit file that can't be given named draws."""


# NETLISTS

def number(text):
    word = text.lower()
    for suffix, scale in SUFFIXES:
        head = word[:len(word) - len(suffix)]
        if word.endswith(suffix) and head:
            try:
                return float(head) * scale
            except ValueError:
                break
    try:
        return float(word)
    except ValueError:
        raise MismatchError(f"'{text}' is not a number") from None


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(line):
    """(name, nets, model, {parameter: text}) of an hv MOS instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or words[5] not in MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise MismatchError(f"'{word}' in '{line.strip()}' is not a parameter")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise MismatchError(f"{words[0]} has no {key}")
    return words[0], words[1:5], words[5], parameters


def cells(lines):
    """{cell: [(line index, device)]} of the hv MOS in each subcircuit."""
    found, current = {}, None
    for index, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current = words[1]
            found.setdefault(current, [])
        elif head == ".ends":
            current = None
        elif current is not None:
            parsed = device(line)
            if parsed:
                found[current].append((index, parsed))
    return found


def instance_counts(lines):
    """{subcircuit: how many instance lines name it}."""
    counts = {}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0].lower().startswith("x"):
            counts[words[-1]] = counts.get(words[-1], 0) + 1
    return counts


# KIT

def kit_sigmas(path):
    """{model: {delvto, factuo, dw, dl}} from the kit's mismatch parameters."""
    text = read(path)
    sigmas = {}
    for model, prefix in (("sg13_hv_nmos", "sg13g2_hv_nmos"), ("sg13_hv_pmos", "sg13g2_hv_pmos")):
        sigmas[model] = {}
        for key in ("delvto", "factuo", "dw", "dl"):
            match = re.search(rf"\.param\s+{prefix}_{key}_mm\s*=\s*(\S+)", text)
            if not match:
                raise MismatchError(f"{path} has no {prefix}_{key}_mm")
            sigmas[model][key] = number(match.group(1))
    return sigmas


def named_models(path):
    """The kit's nominal hv MOS subcircuits, renamed NAME_named, with delvto and factuo as parameters dvt and fuo."""
    text = read(path)
    folder = os.path.dirname(os.path.abspath(path))
    blocks = []
    for model in MODELS:
        match = re.search(rf"^\.subckt {model} d g s b\n.*?^\.ends", text, re.S | re.M)
        if not match:
            raise MismatchError(f"{path} has no subcircuit {model}")
        block = match.group(0)
        header, rest = block.split("\n", 1)
        parameters, body = rest.split("\n", 1)
        if not parameters.startswith("+"):
            raise MismatchError(f"{model} in {path} has no parameter line after its header")
        delvto, factuo = block.count("delvto=0"), block.count("factuo=1")
        if delvto == 0 or delvto != factuo:
            raise MismatchError(f"{model} in {path} does not set delvto=0 and factuo=1 in each branch")
        body = body.replace("delvto=0", "delvto=dvt").replace("factuo=1", "factuo=fuo")
        body = re.sub(r"^(\s*\.include\s+)(\S+)", lambda found: found.group(1) + os.path.join(folder, found.group(2)),
                      body, flags=re.M)
        blocks.append(f"{header.replace(model, model + '_named', 1)}\n{parameters} dvt=0 fuo=1\n{body}")
    return "\n\n".join(blocks) + "\n"


# DRAWS

def draw(seed, cell, name, model, width, length, multiplier, sigmas):
    """(delvto, factuo, dw, dl) of one device as the kit's agauss calls would draw them for its size."""
    generator = random.Random(f"{seed}/{cell}/{name}")
    area = multiplier * width * length * 1e12
    kit = sigmas[model]
    return (generator.gauss(0.0, 1.0) * kit["delvto"] / math.sqrt(area),
            1.0 + generator.gauss(0.0, 1.0) * kit["factuo"] / math.sqrt(area),
            generator.gauss(0.0, 1.0) * kit["dw"],
            generator.gauss(0.0, 1.0) * kit["dl"])


def group_key(nets, model, parameters):
    drain, gate, source, body = nets
    return model, gate, body, frozenset((drain, source)), round(number(parameters["l"]) * 1e9)


def is_dummy(nets):
    return len(set(nets)) == 1


def assign(cell, targets, reference):
    """[(target, reference device, share of its width)] mapping each target device onto a reference device.

    A target that the reference names is that device. Otherwise the targets of one group
    (same model, gate, body, length and drain and source in either order) are the fingers of the
    reference devices of that group, taken in name order, ng fingers each. Targets tied on all four
    terminals are dummies and keep the kit's nominal device.
    """
    by_name = {device[0]: device for device in reference}
    if all(target[0] in by_name for target in targets):
        if len(targets) != len(reference):
            raise MismatchError(f"{cell} has {len(targets)} devices, its reference {len(reference)}")
        return [(target, by_name[target[0]], 1.0) for target in targets]
    groups = {}
    for device in sorted(reference, key=lambda item: item[0]):
        groups.setdefault(group_key(device[1], device[2], device[3]), ([], []))[0].append(device)
    pairs = []
    for target in targets:
        key = group_key(target[1], target[2], target[3])
        if key in groups:
            groups[key][1].append(target)
        elif not is_dummy(target[1]):
            raise MismatchError(f"{cell}: {target[0]} ({' '.join(target[1])} {target[2]}) matches no device of the reference")
    for key, (devices, fingers) in groups.items():
        needed = sum(int(round(number(item[3].get("ng", "1")))) for item in devices)
        if len(fingers) != needed:
            raise MismatchError(f"{cell}: {len(fingers)} devices on {' '.join(sorted(key[3]))} (gate {key[1]}), "
                                f"the reference has {needed} fingers there")
        position = 0
        for item in devices:
            count = int(round(number(item[3].get("ng", "1"))))
            finger_width = number(item[3]["w"]) / count
            for finger in fingers[position:position + count]:
                width = number(finger[3]["w"])
                if abs(width - finger_width) > 0.01 * finger_width:
                    raise MismatchError(f"{cell}: {finger[0]} is {width * 1e6:g} um wide, "
                                        f"a finger of {item[0]} {finger_width * 1e6:g} um")
                pairs.append((finger, item, 1.0 / count))
            position += count
    return pairs


def rewrite(target, width, length, draws):
    name, nets, model, parameters = target
    delvto, factuo = draws[:2]
    parameters = dict(parameters)
    parameters["w"] = f"{width:.10e}"
    parameters["l"] = f"{length:.10e}"
    parameters["dvt"] = f"{delvto:.10e}"
    parameters["fuo"] = f"{factuo:.10f}"
    words = [name] + nets + [model + "_named"] + [f"{key}={value}" for key, value in parameters.items()]
    return " ".join(words)


def apply(text, seed, chosen, references, sigmas, models_text, deck_text):
    """The netlist with named draws in the chosen cells, and {cell: devices drawn}."""
    lines = logical_lines(text)
    found = cells(lines)
    counts = instance_counts(lines + logical_lines(deck_text))
    drawn = {}
    for cell in chosen:
        if cell not in found:
            raise MismatchError(f"the netlist has no subcircuit {cell}")
        if counts.get(cell, 0) != 1:
            raise MismatchError(f"{cell} is instanced {counts.get(cell, 0)} times, and every instance would share its draws")
        targets = [parsed for _, parsed in found[cell]]
        if not targets:
            raise MismatchError(f"{cell} holds no hv MOS")
        reference = references.get(cell, targets)
        index_of = {id(parsed): index for index, parsed in found[cell]}
        drawn[cell] = 0
        for target, item, share in assign(cell, targets, reference):
            name, _, model, parameters = item
            multiplier = number(parameters.get("m", "1"))
            width, length = number(parameters["w"]), number(parameters["l"])
            draws = draw(seed, cell, name, model, width, length, multiplier, sigmas)
            target_width = number(target[3]["w"]) + share * draws[2]
            lines[index_of[id(target)]] = rewrite(target, target_width, number(target[3]["l"]) + draws[3], draws)
            drawn[cell] += 1
    return "\n".join(lines) + "\n\n* NAMED DRAWS\n" + models_text, drawn


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MismatchError(f"can't read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="cells of a deck, as signoff writes them")
    parser.add_argument("output")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--cells", nargs="+", required=True, help="cells to draw; each must be instanced once")
    parser.add_argument("--reference", action="append", default=[], metavar="CELL=NETLIST",
                        help="the schematic whose device names a cell's draws follow")
    parser.add_argument("--deck", required=True, help="the deck that instances the cells, for the instance count")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                      "ihp-sg13g2/libs.tech/ngspice/models"))
    args = parser.parse_args(argv)
    try:
        references = {}
        for item in args.reference:
            cell, equals, path = item.partition("=")
            if not equals:
                raise MismatchError(f"--reference {item} is not CELL=NETLIST")
            found = cells(logical_lines(read(path)))
            if cell not in found:
                raise MismatchError(f"{path} has no subcircuit {cell}")
            references[cell] = [parsed for _, parsed in found[cell]]
        sigmas = kit_sigmas(os.path.join(args.kit, "sg13g2_moshv_mismatch.lib"))
        models_text = named_models(os.path.join(args.kit, "sg13g2_moshv_mod.lib"))
        text, drawn = apply(read(args.netlist), args.seed, args.cells, references, sigmas, models_text,
                            read(args.deck))
        with open(args.output, "w") as handle:
            handle.write(text)
    except MismatchError as error:
        print(f"named_mismatch: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"named_mismatch: {error}", file=sys.stderr)
        return 1
    for cell, count in drawn.items():
        print(f"{cell}: {count} devices drawn with seed {args.seed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
