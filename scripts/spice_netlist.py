#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# spice_netlist.py  Yosys JSON netlist to sky130_fd_sc_hd SPICE
# ------------------------------------------------------------------------------------------------
"""Write a mapped Yosys netlist as a SPICE subcircuit of sky130_fd_sc_hd cells.

Every instance is written in the kit's own SPICE port order, which is read from the kit's
cell netlist, not in Verilog order. Body pins go to the rails (VPB to VPWR, VNB to VGND).
"""

import argparse
import json
import os
import re
import sys

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RAILS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
CONSTANTS = {"0": "VGND", "1": "VPWR"}


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# Kit cell ports
# ------------------------------------------------------------------------------------------------

def read_kit_ports(path):
    """Return {cell: [ports]} from the .subckt lines of a SPICE library."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error}")

    # Join continuation lines
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


# ------------------------------------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------------------------------------

def spice_name(name):
    """Make a Yosys wire name usable as a SPICE node (bus[3] -> bus_3)."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class NetNames:
    """Map Yosys bit numbers to unique SPICE node names (SPICE folds case)."""

    def __init__(self):
        self.by_bit = {}
        self.taken = {"vpwr", "vgnd", "0"}

    def claim(self, name):
        if name.lower() in self.taken:
            raise NetlistError(f"node name {name} is used twice")
        self.taken.add(name.lower())

    def bind(self, bit, name):
        self.claim(name)
        self.by_bit[bit] = name

    def fresh(self, stem):
        name, count = stem, 1
        while name.lower() in self.taken:
            name = f"{stem}_{count}"
            count += 1
        self.claim(name)
        return name

    def of(self, bit, where):
        if isinstance(bit, str):
            if bit in CONSTANTS:
                return CONSTANTS[bit]
            raise NetlistError(f"{where} is tied to '{bit}', an undefined level")
        if bit not in self.by_bit:
            self.by_bit[bit] = self.fresh(f"n{bit}")
        return self.by_bit[bit]


def port_bits(module, order=None):
    """Return [(spice port, bit, direction)] in declaration or given order, buses LSB first."""
    declared = module["ports"]
    if order is None:
        order = list(declared)
    else:
        missing = [name for name in declared if name not in order]
        unknown = [name for name in order if name not in declared]
        if missing or unknown or len(set(order)) != len(order):
            raise NetlistError(f"port order {' '.join(order)} does not list the ports "
                               f"{' '.join(declared)} once each")
    result = []
    for name in order:
        port = declared[name]
        bits = port["bits"]
        for index, bit in enumerate(bits):
            label = f"{name}{index}" if len(bits) > 1 else name
            result.append((spice_name(label), bit, port["direction"]))
    return result


# ------------------------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------------------------

def wrap(words, indent="+ ", width=96):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def pin_direction(design, cell, pin):
    """Direction of a cell pin, from the instance or else from the cell's own module."""
    if pin in cell.get("port_directions", {}):
        return cell["port_directions"][pin]
    module = design["modules"].get(cell.get("type"), {})
    return module.get("ports", {}).get(pin, {}).get("direction")


def convert(design, top, kit_ports, source="netlist", order=None):
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} not found in {source}")
    module = modules[top]
    names = NetNames()

    # Ports
    ports = port_bits(module, order)
    for label, bit, direction in ports:
        if direction not in ("input", "output"):
            raise NetlistError(f"port {label} is {direction}; only inputs and outputs are placed")
        if not isinstance(bit, int):
            raise NetlistError(f"port {label} is tied to constant '{bit}' and has no cell to drive it")
        if bit in names.by_bit:
            raise NetlistError(f"ports {names.by_bit[bit]} and {label} are one net")
        names.bind(bit, label)
    for label in RAILS.values():
        if label in (port[0] for port in ports):
            raise NetlistError(f"port {label} clashes with a supply rail")

    # Named inner nets
    for name, net in module.get("netnames", {}).items():
        if net.get("hide_name", 0):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names.by_bit:
                label = f"{name}[{index}]" if len(net["bits"]) > 1 else name
                names.by_bit[bit] = names.fresh(spice_name(label))

    # Instances
    lines, count = [], 0
    for cell_name, cell in module.get("cells", {}).items():
        kind = cell.get("type", "")
        if kind not in kit_ports:
            raise NetlistError(f"cell {cell_name} is of type {kind}, which is not in the kit")
        connections = cell.get("connections", {})
        for pin in connections:
            if pin not in kit_ports[kind]:
                raise NetlistError(f"cell {cell_name} ({kind}) has pin {pin}, which the kit cell lacks")

        count += 1
        stem = "x" + spice_name(cell_name) if not cell.get("hide_name", 0) else f"x{count}"
        instance = names.fresh(stem)
        nodes = []
        for pin in kit_ports[kind]:
            if pin in RAILS:
                nodes.append(RAILS[pin])
                continue
            bits = connections.get(pin)
            if bits is None or len(bits) == 0:
                # A routed netlist leaves clock-tree load cells without an output net
                if pin_direction(design, cell, pin) == "output":
                    nodes.append(names.fresh(f"{instance}_{pin}_open"))
                    continue
                raise NetlistError(f"cell {cell_name} ({kind}) leaves pin {pin} unconnected")
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is {len(bits)} bits wide")
            nodes.append(names.of(bits[0], f"cell {cell_name} pin {pin}"))
        lines.extend(wrap([instance] + nodes + [kind]))

    if count == 0:
        raise NetlistError(f"module {top} holds no cells")

    header = wrap([".subckt", top] + [port[0] for port in ports] + ["VPWR", "VGND"])
    return header + lines + [f".ends {top}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", help="kit SPICE cell library (default: from $PDK_ROOT)")
    parser.add_argument("--port-order", help="subcircuit ports by Verilog name (default: as declared)")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        cells = args.cells
        if cells is None:
            if "PDK_ROOT" not in os.environ:
                raise NetlistError("PDK_ROOT is not set and --cells is not given")
            cells = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
        kit_ports = read_kit_ports(cells)
        try:
            with open(args.netlist) as handle:
                design = json.load(handle)
        except (OSError, ValueError) as error:
            raise NetlistError(f"cannot read {args.netlist}: {error}")
        order = args.port_order.split() if args.port_order is not None else None
        body = convert(design, args.top, kit_ports, args.netlist, order)
    except NetlistError as error:
        print(f"spice_netlist: error: {error}", file=sys.stderr)
        if os.path.exists(args.output):
            os.remove(args.output)
        return 1

    title = (f"* {os.path.basename(args.output)} generated by scripts/spice_netlist.py "
             f"from {args.netlist}, do not edit")
    with open(args.output, "w") as handle:
        handle.write("\n".join([title] + body) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
