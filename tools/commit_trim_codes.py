#!/usr/bin/env python3
"""Writes the codes that the trim bench printed at tt into the fixture's trim code lines."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import measure  # noqa: E402
import trim  # noqa: E402


def with_codes(text, codes):
    """The fixture's text with both trim code lines set to codes."""
    for name, code in codes.items():
        text, count = re.subn(rf"^\.param trim{name}_code = \d+$", f".param trim{name}_code = {code}", text, flags=re.M)
        if count != 1:
            raise measure.MeasureError(f"the fixture has {count} lines '.param trim{name}_code = N', not one")
    return text


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: commit_trim_codes.py TRIM_LOG FIXTURE")
    log, fixture = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        codes = trim.printed_codes(log)
        fixture.write_text(with_codes(fixture.read_text(), codes))
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"commit_trim_codes: {error}")
    print(f"{fixture}: gain 64 at code {codes['64']}, gain 8 at code {codes['8']}")


if __name__ == "__main__":
    main()
