#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# instance_check.py  routed Verilog against simulated SPICE, instance by instance
# ------------------------------------------------------------------------------------------------
"""Compare the instances (name and cell) of a structural Verilog module and a SPICE subcircuit.

A Verilog instance NAME is expected in the SPICE as x followed by the writer's node form of NAME.
"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_netlist import spice_name  # noqa: E402


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# Structural Verilog
# ------------------------------------------------------------------------------------------------

TOKEN = re.compile(r"\s*(\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{}.,;:=])")
DECLARATIONS = {"input", "output", "inout", "wire", "supply0", "supply1", "tri"}


def tokens(text, source):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    result, position = [], 0
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise CheckError(f"{source}:{line}: unreadable text '{text[position:position + 20].strip()}'")
        result.append(match.group(1))
        position = match.end()
    return result


def statements(words, source):
    current = []
    for word in words:
        if word == ";":
            yield current
            current = []
        elif word == "endmodule" and not current:
            yield [word]
        else:
            current.append(word)
    if current:
        raise CheckError(f"{source}: text after the last ';': {' '.join(current[:6])}")


def verilog_instances(text, top, source="Verilog"):
    """[(instance, cell)] of module top in a structural netlist."""
    found, inside, done = [], False, False
    for statement in statements(tokens(text, source), source):
        head = statement[0]
        if head == "module":
            inside = len(statement) > 1 and statement[1].lstrip("\\") == top and not done
            continue
        if head == "endmodule":
            if inside:
                done = True
            inside = False
            continue
        if not inside:
            continue
        if head in DECLARATIONS or head == "assign":
            continue
        if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
            raise CheckError(f"{source}: unparsed statement '{' '.join(statement[:6])}'")
        found.append((statement[1].lstrip("\\"), head))
    if not done:
        raise CheckError(f"{source}: module {top} not found or not closed")
    return found


# ------------------------------------------------------------------------------------------------
# SPICE subcircuit
# ------------------------------------------------------------------------------------------------

def spice_instances(text, top, source="SPICE"):
    """[(instance, cell)] of subcircuit top, each an x line."""
    text = re.sub(r"\n\+", " ", text)
    found, inside, done = [], False, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise CheckError(f"{source}: .subckt without a name")
            inside = words[1] == top and not done
        elif keyword == ".ends":
            if inside:
                done = True
            inside = False
        elif inside:
            if keyword[0] != "x" or len(words) < 2:
                raise CheckError(f"{source}: line '{line.strip()[:40]}' is not a cell instance")
            found.append((words[0], words[-1]))
    if not done:
        raise CheckError(f"{source}: subcircuit {top} not found or not closed")
    return found


# ------------------------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------------------------

def differences(routed, simulated):
    """Lines naming every instance that is missing, extra, repeated or of another cell."""
    expected = {}
    problems = []
    for name, cell in routed:
        key = "x" + spice_name(name)
        if key.lower() in expected:
            problems.append(f"routed instance {name} appears twice as {key}")
        expected[key.lower()] = (name, cell)
    seen = {}
    for name, cell in simulated:
        if name.lower() in seen:
            problems.append(f"simulated instance {name} appears twice")
        seen[name.lower()] = (name, cell)
    for key, (name, cell) in expected.items():
        if key not in seen:
            problems.append(f"routed {name} ({cell}) is not simulated")
        elif seen[key][1] != cell:
            problems.append(f"{name} is {cell} when routed and {seen[key][1]} when simulated")
    for key, (name, cell) in seen.items():
        if key not in expected:
            problems.append(f"simulated {name} ({cell}) is not in the routed design")
    if not routed:
        problems.append("the routed module holds no instance")
    return problems


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("routed", help="structural Verilog of the routed design")
    parser.add_argument("simulated", help="SPICE netlist that the benches include")
    parser.add_argument("--top", required=True)
    args = parser.parse_args(argv)
    try:
        routed = verilog_instances(read(args.routed), args.top, args.routed)
        simulated = spice_instances(read(args.simulated), args.top, args.simulated)
    except CheckError as error:
        print(f"instance_check: error: {error}", file=sys.stderr)
        return 1
    problems = differences(routed, simulated)
    for problem in problems:
        print(f"instance_check: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"instances = {len(routed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
