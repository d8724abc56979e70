#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# crossings_table.py  figures of the crossing runs as one table
# ------------------------------------------------------------------------------------------------
"""Gather the figures of signoff sim runs into an RST table.

Usage: crossings_table.py [--folder F] [--limits L] [--out T] BENCH:CORNER ...
Each run is F/BENCH_CORNER.out (the output of signoff sim) and its folder F/BENCH_CORNER.
Exits 2 on a missing or garbled run; a run that printed no figure is a miss in the table.
"""

import argparse
import hashlib
import math
import pathlib
import re
import sys
import tomllib

# ------------------------------------------------------------------------------------------------
# Figures read from each bench
# ------------------------------------------------------------------------------------------------

FIGURES = {
    "snm":         ["read_snm_mv"],
    "wm":          ["write_margin_mv"],
    "wm_noassist": ["write_margin_mv"],
    "assist":      ["wl_minus_bl_v", "bl_min_v", "unselected_kept"],
    "saoff":       ["offset_mv"],
    "read_path":   ["wl_ns", "bitline_ns", "sae_ns", "dout_ns", "kickback_mv",
                    "cell_high_min_v", "cell_low_max_v"],
    "macro":       ["bits_right", "read_access_ns", "nbl_v"],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
END_LINE = "Not a sign-off."


class BadRun(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------------------------

def read_limits(path):
    """{figure: (min, max, stretch)} from the rows that judge a single run.

    Rows with a statistic judge a spread of samples, so they give no limit to one nominal run.
    Where two rows share a figure, the tighter bound is kept.
    """
    try:
        rows = tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BadRun(f"cannot read limits {path}: {error}")
    limits = {}
    for row in rows:
        if row.get("statistic"):
            continue
        low, high, stretch = limits.get(row["figure"], (None, None, True))
        if "min" in row:
            low = row["min"] if low is None else max(low, row["min"])
        if "max" in row:
            high = row["max"] if high is None else min(high, row["max"])
        limits[row["figure"]] = (low, high, stretch and bool(row.get("stretch")))
    return limits


def judge(value, limit):
    """(limit text, status) of one figure."""
    if limit is None:
        return "", "" if value is not None else "missed"
    low, high, stretch = limit
    words = []
    if low is not None:
        words.append(f">= {low:g}")
    if high is not None:
        words.append(f"<= {high:g}")
    text = ", ".join(words) + " (stretch)" * stretch
    if value is None:
        return text, "missed"
    within = (low is None or value >= low) and (high is None or value <= high)
    return text, "met" if within else "missed"


# ------------------------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------------------------

def describe_netlist(text):
    """'schematic', or each extracted cell with a short digest of its subcircuit.

    The digest tells runs on one extraction from runs on another while the layout is still changing.
    """
    words = []
    for cell in re.findall(r"(?m)^\* (\w+), extracted by ", text):
        body = re.search(rf"(?ims)^\.subckt {re.escape(cell)}\b.*?^\.ends", text)
        digest = hashlib.md5(body[0].encode()).hexdigest()[:8] if body else "no subckt"
        words.append(f"{cell} extracted ({digest})")
    return ", ".join(words) or "schematic"


def read_run(folder, bench, corner):
    """(conditions, netlist, {figure: value or None}, cause) of one run."""
    name = f"{bench}_{corner}"
    path = folder / f"{name}.out"
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise BadRun(f"{name}: no output {path}")
    if not any(line.startswith(END_LINE) for line in lines):
        raise BadRun(f"{name}: output ends before signoff sim finished")

    label = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}((?: \S+=\S+)*)( mismatch)?: (.*)$")
    found = [match for match in map(label.match, lines) if match]
    if len(found) != 1:
        raise BadRun(f"{name}: {len(found)} summary lines for {bench} at {corner}, expected 1")
    changes, mismatch, summary = found[0].groups()
    if mismatch:
        raise BadRun(f"{name}: a mismatch run, expected --samples 0")

    values, cause = {}, ""
    words = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", summary))
    if not words or re.match(r"\d+ of \d+ runs failed: ", summary):
        cause = summary
    for figure in FIGURES[bench]:
        word = words.get(figure)
        if word is None or word == "none":
            values[figure] = None
            cause = cause or summary
        elif re.fullmatch(NUMBER, word) and not math.isnan(float(word)):
            values[figure] = float(word)
        else:
            raise BadRun(f"{name}: {figure}={word} is not a number")

    decks = sorted((folder / name / "spec" / bench).glob("*/run.sp"))
    if len(decks) > 1:
        raise BadRun(f"{name}: {len(decks)} decks, expected one point")
    conditions, netlist = corner + changes, "not recorded"
    if decks:
        first = decks[0].read_text().split("\n", 1)[0]
        conditions = first.removeprefix("* run at ").strip()
        cells = decks[0].with_name("cells.spice")
        if cells.exists():
            netlist = describe_netlist(cells.read_text())
    return conditions, netlist, values, cause


# ------------------------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------------------------

def table(folder, runs, limits):
    """RST text of every figure of every run, and the number of misses."""
    header = ["bench", "corner", "conditions", "netlist", "figure", "value", "limit", "status"]
    rows, misses = [], 0
    for run in runs:
        bench, _, corner = run.partition(":")
        if bench not in FIGURES or not corner:
            raise BadRun(f"{run}: expected BENCH:CORNER with a bench of {', '.join(FIGURES)}")
        conditions, netlist, values, cause = read_run(folder, bench, corner)
        cause = cause.split("; see ")[0]
        if all(value is None for value in values.values()):
            misses += 1
            rows.append([bench, corner, conditions, netlist, "no figure", "none", "", f"missed: {cause}"])
            continue
        for figure, value in values.items():
            limit_text, status = judge(value, limits.get(f"{bench}.{figure}"))
            shown = "none" if value is None else f"{value:.5g}"
            if value is None:
                misses += 1
                status = f"missed: {cause}" if cause else "missed"
            elif status == "missed":
                misses += 1
            rows.append([bench, corner, conditions, netlist, figure, shown, limit_text, status])

    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(word.ljust(width) for word, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n", misses


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--limits", default="signoff/antler_buffer.limits.toml")
    parser.add_argument("--out", default="build/crossings/table.rst")
    parser.add_argument("runs", nargs="+", metavar="BENCH:CORNER")
    args = parser.parse_args(argv)
    try:
        text, misses = table(pathlib.Path(args.folder), args.runs, read_limits(args.limits))
    except BadRun as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 2
    pathlib.Path(args.out).write_text(text)
    print(text, end="")
    print(f"crossings_table: {len(args.runs)} runs, {misses} misses, table in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
