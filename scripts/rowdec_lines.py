#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# rowdec_lines.py  score the word lines of the row decoder bench
# ------------------------------------------------------------------------------------------------
"""Score the row decoder bench from its wrdata file.

Usage: rowdec_lines.py [FILE]; FILE defaults to $SIGNOFF_DIR/rowdec_lines.dat.

Each rising edge of WLE starts a slot that runs to the next one. The address is read from a0 to
a3 as WLE falls, and the slot is right when its own word line rises above half the supply and no
other line does.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import wrdata  # noqa: E402

LINES = 16
ADDRESS_BITS = 4


class BadInput(Exception):
    pass


def score(columns):
    """Slots right, the lowest peak of a selected line and the highest peak of any other line."""
    time = columns["time"]
    supply = sorted(columns["vdd"])[len(columns["vdd"]) // 2]
    if supply <= 0:
        raise BadInput("supply column is not positive")
    half = supply / 2

    starts = wrdata.crossings(time, columns["wle"], half)
    ends = wrdata.crossings(time, columns["wle"], half, rising=False)
    if len(starts) < LINES:
        raise BadInput(f"{len(starts)} WLE pulses, expected at least {LINES}")

    right = 0
    selected_low = None
    other_high = None
    seen = set()
    for number, start in enumerate(starts):
        stop = starts[number + 1] if number + 1 < len(starts) else time[-1]
        falls = [end for end in ends if start < end < stop]
        if not falls:
            raise BadInput(f"WLE pulse at {start:.4g} s does not fall inside its slot")
        address = 0
        for bit in range(ADDRESS_BITS):
            if wrdata.value_at(time, columns[f"a{bit}"], falls[0]) > half:
                address |= 1 << bit
        seen.add(address)

        window = [i for i, t in enumerate(time) if start <= t < stop]
        peaks = [max(columns[f"wl{line}"][i] for i in window) for line in range(LINES)]
        others = [peak for line, peak in enumerate(peaks) if line != address]
        if peaks[address] > half and max(others) <= half:
            right += 1
        selected_low = peaks[address] if selected_low is None else min(selected_low, peaks[address])
        other_high = max(others) if other_high is None else max(other_high, max(others))

    if len(seen) != LINES:
        raise BadInput(f"the bench visited {len(seen)} of {LINES} addresses")
    return right, selected_low, other_high


def main(argv):
    if len(argv) > 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    names = ["time", "vdd", "wle"] + [f"a{bit}" for bit in range(ADDRESS_BITS)]
    names += [f"wl{line}" for line in range(LINES)]
    try:
        path = wrdata.bench_table(argv[1] if len(argv) == 2 else None, "rowdec_lines.dat")
        columns = wrdata.read_columns(path, names, min_rows=2)
        right, selected_low, other_high = score(columns)
    except (wrdata.WrdataError, BadInput) as error:
        print(f"rowdec_lines: {error}", file=sys.stderr)
        return 1
    print(f"rows_right = {right}")
    print(f"selected_min_v = {selected_low:.4f}")
    print(f"unselected_max_v = {other_high:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
