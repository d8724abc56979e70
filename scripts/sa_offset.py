#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# sa_offset.py  offset of larger magnitude over both histories
# ------------------------------------------------------------------------------------------------
"""Print offset_mv, the one of offset_after_0_mv and offset_after_1_mv of larger magnitude.

Usage: sa_offset.py [LOG]; LOG defaults to $SIGNOFF_DIR/run.log.

Each figure must stand exactly once in the log as "name = number". On equal magnitudes the offset
after a 0 is taken.
"""

import math
import os
import re
import sys

NAMES = ("offset_after_0_mv", "offset_after_1_mv")


class BadInput(Exception):
    pass


def figures(text):
    """The two offsets in mV, in the order of NAMES."""
    values = []
    for name in NAMES:
        lines = re.findall(rf"(?m)^\s*{name}\s*=(.*)$", text)
        if len(lines) != 1:
            raise BadInput(f"{name} stands {len(lines)} times in the log, expected once")
        try:
            value = float(lines[0])
        except ValueError:
            raise BadInput(f"{name} is not a number: {lines[0].strip()!r}")
        if not math.isfinite(value):
            raise BadInput(f"{name} is {value}")
        values.append(value)
    return values


def larger(after_0, after_1):
    return after_1 if abs(after_1) > abs(after_0) else after_0


def main(argv):
    if len(argv) > 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        if len(argv) == 2:
            path = argv[1]
        elif os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
        else:
            raise BadInput("SIGNOFF_DIR is not set")
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise BadInput(f"cannot read {path}: {error.strerror}")
        after_0, after_1 = figures(text)
    except BadInput as error:
        print(f"sa_offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {larger(after_0, after_1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
