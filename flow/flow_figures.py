#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# flow_figures.py  routed slack and violations from the flow's logs
# ------------------------------------------------------------------------------------------------

import argparse
import math
import re
import sys


class ReportError(Exception):
    pass


SECTION = re.compile(r"^== (\S+(?: \S+)?)\s*$")
SLACK_ROW = re.compile(r"^(\S+)\s+(\S+)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


def sections(text):
    """Lines of each '== NAME' section of the timing log, in order."""
    found = {}
    name = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            name = match.group(1)
            if name in found:
                raise ReportError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "end" not in found:
        raise ReportError("timing log has no '== end' line, so the report stopped early")
    return found


def group_slacks(lines, title):
    """Worst slack of a slack_only table: one row per path group."""
    rows = [line.strip() for line in lines if line.strip()]
    if len(rows) < 3 or rows[0].split() != ["Group", "Slack"] or set(rows[1]) != {"-"}:
        raise ReportError(f"section '{title}' holds no slack table")
    worst = None
    for row in rows[2:]:
        match = SLACK_ROW.match(row)
        if not match:
            raise ReportError(f"section '{title}': unparsed line '{row}'")
        try:
            slack = float(match.group(2))
        except ValueError:
            raise ReportError(f"section '{title}': slack '{match.group(2)}' is not a number")
        if not math.isfinite(slack):
            raise ReportError(f"section '{title}': group {match.group(1)} has no constrained path")
        worst = slack if worst is None else min(worst, slack)
    return worst


def corner_slacks(text, corners):
    """{corner: (setup, hold)} from the timing log, after a clean check_setup."""
    found = sections(text)
    if "check_setup" not in found:
        raise ReportError("timing log has no check_setup section")
    complaints = [line.strip() for line in found["check_setup"] if line.strip()]
    if complaints:
        raise ReportError(f"check_setup: {complaints[0]}")
    slacks = {}
    for corner in corners:
        setup, hold = f"{corner} setup", f"{corner} hold"
        for title in (setup, hold):
            if title not in found:
                raise ReportError(f"timing log has no '{title}' section")
        slacks[corner] = (group_slacks(found[setup], setup), group_slacks(found[hold], hold))
    return slacks


def route_violations(text):
    """Violations left by the last detailed routing run in the log."""
    lines = text.splitlines()
    done = [index for index, line in enumerate(lines) if line.strip() == ROUTE_DONE]
    if not done:
        raise ReportError("routing log never completes detailed routing")
    counts = [int(match.group(1)) for line in lines[:done[-1]] for match in [VIOLATIONS.search(line)] if match]
    if not counts:
        raise ReportError("routing log gives no violation count")
    return counts[-1]


def figures(timing_text, route_text, corners):
    """(worst setup, worst hold, violations) over the corners."""
    slacks = corner_slacks(timing_text, corners)
    setup = min(slack[0] for slack in slacks.values())
    hold = min(slack[1] for slack in slacks.values())
    return setup, hold, route_violations(route_text)


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--timing", required=True)
    parser.add_argument("--route", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    options = parser.parse_args()
    try:
        setup, hold, violations = figures(read(options.timing), read(options.route), options.corners)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
