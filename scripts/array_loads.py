#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# array_loads.py  drawn array line loads against the lone cells
# ------------------------------------------------------------------------------------------------

import os
import re
import sys

MACRO = "netlists/antler_buffer.sp"
ROWS  = 16
WIDTH = 16

BITLINES   = [f"BL{column}" for column in range(WIDTH)] + [f"BLB{column}" for column in range(WIDTH)]
WORD_LINES = [f"WL{row}" for row in range(ROWS)]
CELL_NETS  = ["BL", "BLB", "WL"]

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}

# A number, an optional scale, then an optional unit name that SPICE ignores (1.4fF, 2e-15F).
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def fail(message):
    print(f"array_loads: {message}", file=sys.stderr)
    sys.exit(1)


def value_of(text):
    """Value of a SPICE number in base units, or None."""
    match = VALUE.match(text)
    if match is None:
        return None
    number, scale = match.groups()
    return float(number) * (SCALE[scale.lower()] if scale else 1.0)


def statements(path):
    """Lines of a SPICE file with continuations joined and comments dropped, with line numbers."""
    if not os.path.isfile(path):
        fail(f"no netlist at {path}")
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read {path}: {error}")

    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                fail(f"{path}:{number}: continuation with no line before it")
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([number, line])
    return joined


def capacitor(path, number, line):
    """(node, node, farads) of a capacitor statement."""
    fields = line.split()
    if len(fields) != 4:
        fail(f"{path}:{number}: capacitor is not 'NAME NODE NODE VALUE': {line}")
    farads = value_of(fields[3])
    if farads is None:
        fail(f"{path}:{number}: capacitor value {fields[3]} cannot be read")
    return fields[1].upper(), fields[2].upper(), farads


def subcircuits(path, names):
    """Ports and capacitors of each named subcircuit in a flat netlist."""
    found = {}
    inside = None
    for number, line in statements(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                fail(f"{path}:{number}: .subckt with no name")
            name = fields[1].lower()
            if name in found:
                fail(f"{path}:{number}: subcircuit {name} is defined twice")
            inside = name if name in names else None
            if inside is not None:
                found[inside] = {"ports": {port.upper() for port in fields[2:] if "=" not in port},
                                 "capacitors": []}
        elif keyword == ".ends":
            inside = None
        elif inside is not None and keyword.startswith("c"):
            found[inside]["capacitors"].append(capacitor(path, number, line))

    for name in names:
        if name not in found:
            fail(f"{path} holds no subcircuit {name}")
    return found


def loads(subcircuit, nets, path, name):
    """Total capacitance (fF) on each net, every capacitor counted on both of its nodes."""
    missing = [net for net in nets if net not in subcircuit["ports"]]
    if missing:
        fail(f"{path}: subcircuit {name} has no net {' '.join(missing)}")
    total = dict.fromkeys(nets, 0.0)
    for first, second, farads in subcircuit["capacitors"]:
        if first == second:
            continue
        for node in (first, second):
            if node in total:
                total[node] += farads * 1e15
    empty = [net for net in nets if total[net] <= 0.0]
    if empty:
        fail(f"{path}: {' '.join(empty)} of {name} has no capacitance")
    return total


def coupling(path):
    """Neighbour coupling (fF) that the macro top adds to each bitline."""
    added = dict.fromkeys(BITLINES, 0.0)
    for number, line in statements(path):
        if not line.lower().startswith("cn_"):
            continue
        first, second, farads = capacitor(path, number, line)
        for node in (first, second):
            if node not in added:
                fail(f"{path}:{number}: {line.split()[0]} ends on {node}, which is no bitline")
            added[node] += farads * 1e15
    return added


def error_pct(drawn, modelled):
    return abs(drawn - modelled) / drawn * 100


def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: array_loads.py NETLIST [MACRO]")
    netlist = sys.argv[1]
    macro = sys.argv[2] if len(sys.argv) == 3 else MACRO

    # drawn and lone-cell loads
    found = subcircuits(netlist, ("array", "bitcell"))
    drawn = loads(found["array"], BITLINES + WORD_LINES, netlist, "array")
    cell = loads(found["bitcell"], CELL_NETS, netlist, "bitcell")
    added = coupling(macro)

    # simulated model of each line
    modelled = {}
    for column in range(WIDTH):
        modelled[f"BL{column}"] = ROWS * cell["BL"] + added[f"BL{column}"]
        modelled[f"BLB{column}"] = ROWS * cell["BLB"] + added[f"BLB{column}"]
    for row in range(ROWS):
        modelled[f"WL{row}"] = WIDTH * cell["WL"]

    bitline_error = max(error_pct(drawn[net], modelled[net]) for net in BITLINES)
    word_line_error = max(error_pct(drawn[net], modelled[net]) for net in WORD_LINES)

    figures = [
        ("bl15_drawn_ff",            drawn["BL15"]),
        ("blb15_drawn_ff",           drawn["BLB15"]),
        ("wl0_drawn_ff",             drawn["WL0"]),
        ("bitline_cells_ff",         ROWS * cell["BL"]),
        ("word_line_cells_ff",       WIDTH * cell["WL"]),
        ("bitline_load_error_pct",   bitline_error),
        ("word_line_load_error_pct", word_line_error),
    ]
    for name, value in figures:
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
