#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# macro_reads.py  bits read right and read access of a macro run
# ------------------------------------------------------------------------------------------------
"""Score the reads of a macro bench from its wrdata file.

Usage: macro_reads.py PATTERN [FILE]; FILE defaults to $SIGNOFF_DIR/macro_reads.dat.
Prints bits_right and read_access_ns, or nothing and exits 2 on bad input.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import access_pattern as ap  # noqa: E402
import wrdata  # noqa: E402

SETTLE_BAND = 0.1           # share of the supply around the final rail
SAMPLE_BEFORE_END_NS = 0.5  # DOUT is sampled this long before the next slot's E0
EDGE_WINDOW_NS = 3.0        # the access edge lies this close after the nominal E0


class BadInput(Exception):
    pass


def read_table(path):
    """wrdata file with vector names and one time column."""
    try:
        columns = wrdata.read_columns(path, min_rows=2)
    except wrdata.WrdataError as error:
        raise BadInput(str(error))
    needed = ["time", "clk", "vdd"] + [f"dout{bit}" for bit in range(ap.BITS)]
    missing = [name for name in needed if name not in columns]
    if missing:
        raise BadInput(f"{path}: missing columns {' '.join(missing)}")
    time = columns["time"]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise BadInput(f"{path}: time does not increase")
    return columns


def settle_time(time, values, start, stop, rail, band):
    """Last moment in [start, stop] at which values enter the band around rail for good."""
    last_out = None
    for index in range(len(time)):
        t = time[index]
        if t < start:
            continue
        if t > stop:
            break
        if abs(values[index] - rail) > band:
            last_out = index
    if last_out is None:
        return start
    if last_out + 1 >= len(time) or time[last_out + 1] > stop:
        return None
    a, b = values[last_out], values[last_out + 1]
    edge = rail - band if rail > a else rail + band
    share = (edge - a) / (b - a) if b != a else 1.0
    return time[last_out] + share * (time[last_out + 1] - time[last_out])


def score(columns, slots, preload=None):
    time = columns["time"]
    supply = sorted(columns["vdd"])[len(columns["vdd"]) // 2]
    if supply <= 0:
        raise BadInput("supply column is not positive")
    edges = wrdata.crossings(time, columns["clk"], supply / 2)
    reads = ap.expected_reads(slots, preload)
    if not reads:
        raise BadInput("pattern has no read")

    bits_right = 0
    worst_access = 0.0
    previous = None
    previous_word = None
    for slot, _row, word in reads:
        nominal = ap.slot_start_ns(slot) * 1e-9
        found = [t for t in edges if nominal <= t <= nominal + EDGE_WINDOW_NS * 1e-9]
        if not found:
            raise BadInput(f"no access clock edge for slot {slot}")
        start = found[0]
        sample = (ap.slot_start_ns(slot + 1) - SAMPLE_BEFORE_END_NS) * 1e-9
        measured = []
        for bit in range(ap.BITS):
            dout = columns[f"dout{bit}"]
            level = 1 if wrdata.value_at(time, dout, sample) > supply / 2 else 0
            measured.append(level)
            expected = (word >> bit) & 1
            moved = (previous is None or expected == (previous_word >> bit) & 1
                     or level != previous[bit])
            if level == expected and moved:
                bits_right += 1
            rail = supply if expected else 0.0
            settled = settle_time(time, dout, start, sample, rail, SETTLE_BAND * supply)
            access = (sample if settled is None else settled) - start
            worst_access = max(worst_access, access)
        previous = measured
        previous_word = word
    return bits_right, worst_access * 1e9


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ap.PATTERNS:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        path = wrdata.bench_table(argv[2] if len(argv) == 3 else None, "macro_reads.dat")
        bits_right, access_ns = score(read_table(path), ap.PATTERNS[argv[1]](),
                                      ap.PRELOAD.get(argv[1]))
    except (BadInput, wrdata.WrdataError) as error:
        print(f"macro_reads: {error}", file=sys.stderr)
        return 2
    print(f"bits_right = {bits_right}")
    print(f"read_access_ns = {access_ns:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
