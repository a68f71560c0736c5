#!/usr/bin/env python3
"""Writes the fit that the model bench printed at tt into the model's defaults."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import measure  # noqa: E402
import model  # noqa: E402

# printed name: the model's parameter
PARAMETERS = {"a0": "A0", "fp": "FP", "speed64": "SPEED64", "r64": "R64", "r8": "R8", "vos": "VOS",
              "vres64": "VRES64", "vres8": "VRES8", "kick_off64": "KICK_OFF64", "kick_on64": "KICK_ON64",
              "kick_off8": "KICK_OFF8", "kick_on8": "KICK_ON8", "en_white": "EN_WHITE", "f_corner": "F_CORNER",
              "flicker_slope": "FLICKER_SLOPE", "gm1": "GM1", "rrl_k": "RRL_K", "rrl_edge0": "RRL_EDGE0",
              "rrl_pedestal": "RRL_PEDESTAL", "rrl_overshoot": "RRL_OVERSHOOT", "rrl_droop": "RRL_DROOP",
              "rrl_op": "RRL_OP", "rrl_reach": "RRL_REACH", "rrl_knee": "RRL_KNEE",
              "rrl_tau": "RRL_TAU", "rrl_slew": "RRL_SLEW"}
BEGIN, END = "// BETAS TT BEGIN", "// BETAS TT END"


def with_fit(text, fit):
    """The model's text with its parameter defaults and divider table set to fit ({printed name: value})."""
    for name, parameter in PARAMETERS.items():
        pattern = rf"^(\s*parameter real\s+{parameter}\s*=\s*)([^,\s]+)(,?)([ \t]*)(//.*)?$"

        def value(match):
            head = f"{match.group(1)}{fit[name]:.9g}{match.group(3)}"
            if not match.group(5):
                return head
            # the comment stays in its column where the value leaves room
            column = len(match.group(0)) - len(match.group(5))
            return head + " " * max(1, column - len(head)) + match.group(5)

        text, count = re.subn(pattern, value, text, flags=re.M)
        if count != 1:
            raise measure.MeasureError(f"the model has {count} defaults of {parameter}, not one")
    lines = text.split("\n")
    starts = [k for k, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [k for k, line in enumerate(lines) if line.strip() == END]
    if len(starts) != 1 or len(ends) != 1 or not starts[0] < ends[0]:
        raise measure.MeasureError(f"the model has no single divider table between '{BEGIN}' and '{END}'")
    indent = lines[starts[0]][:len(lines[starts[0]]) - len(lines[starts[0]].lstrip())]
    table = [f"{indent}beta{name}[{code}] = {fit[f'beta{name}_{code}']:.12g};"
             for name in model.RANGES for code in range(model.CODES)]
    return "\n".join(lines[:starts[0] + 1] + table + lines[ends[0]:])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: commit_model_fit.py MODEL_LOG MODEL")
    log, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        fit = measure.settings(log)
        target.write_text(with_fit(target.read_text(), fit))
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"commit_model_fit: {error}")
    print(f"{target}: defaults from {log}")


if __name__ == "__main__":
    main()
