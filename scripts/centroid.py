#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# centroid.py  gate centroid separation of the sense pairs
# ------------------------------------------------------------------------------------------------

import math
import os
import sys

import klayout.db as db

DRAWN = {
    "nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
STACK  = ["poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# figure, polarity, gate nets of the two devices, gate length (um) or None for any
PAIRS = [
    ("input_pair_um",   "n", ("BL", "BLB"),     None),
    ("latch_n_pair_um", "n", ("out_p", "out_n"), 0.30),
    ("latch_p_pair_um", "p", ("out_p", "out_n"), 0.35),
]


def fail(message):
    print(f"centroid: {message}", file=sys.stderr)
    sys.exit(1)


def centroid(polygon):
    """Area and centroid of a polygon without holes, by the shoelace formula."""
    points = list(polygon.each_point_hull())
    area = sx = sy = 0.0
    for (a, b) in zip(points, points[1:] + points[:1]):
        cross = a.x * b.y - b.x * a.y
        area += cross
        sx += (a.x + b.x) * cross
        sy += (a.y + b.y) * cross
    area /= 2
    return abs(area), sx / (6 * area), sy / (6 * area)


def gate_length(polygon):
    """Channel length of a rectangular gate: its shorter side."""
    box = polygon.bbox()
    return min(box.width(), box.height())


def gates_by_net(path):
    """(net name, polarity, gate length in um, polygon) of every gate, poly AND diff."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells")
    top = tops[0]
    dbu = layout.dbu

    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: netlist.make_layer(layout.layer(*number), name) for name, number in DRAWN.items()}
    for name in STACK:
        netlist.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        netlist.connect(layers[lower], layers[upper])
    for name, number in LABELS.items():
        text = netlist.make_text_layer(layout.layer(*number), name + "_label")
        netlist.connect(layers[name], text)
    netlist.extract_netlist()

    def flat(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*DRAWN[name])))

    gates = (flat("poly") & flat("diff")).merged()
    nwell = flat("nwell")
    found = []
    for polygon in gates.each():
        area, x, y = centroid(polygon)
        probe = db.Point(int(round(x)), int(round(y)))
        if not polygon.inside(probe):
            fail(f"gate at {polygon.bbox()} is not convex enough to probe")
        net = netlist.probe_net(layers["poly"], probe)
        name = net.expanded_name() if net is not None else ""
        polarity = "p" if not nwell.interacting(db.Region(polygon)).is_empty() else "n"
        found.append((name, polarity, gate_length(polygon) * dbu, area, x * dbu, y * dbu))
    return found


def separation(gates, polarity, nets, length):
    """Distance (um) between the area centroids of the two nets' gates."""
    centres = []
    for net in nets:
        chosen = [gate for gate in gates if gate[0] == net and gate[1] == polarity
                  and (length is None or math.isclose(gate[2], length, abs_tol=1e-4))]
        if not chosen:
            fail(f"no {polarity}mos gate on a net labelled {net}")
        area = sum(gate[3] for gate in chosen)
        centres.append((sum(gate[3] * gate[4] for gate in chosen) / area,
                        sum(gate[3] * gate[5] for gate in chosen) / area))
    (xa, ya), (xb, yb) = centres
    return math.hypot(xa - xb, ya - yb)


def main():
    if len(sys.argv) != 2:
        fail("usage: centroid.py LAYOUT.gds")
    path = sys.argv[1]
    if not os.path.isfile(path):
        fail(f"no layout at {path}")
    gates = gates_by_net(path)
    figures = [(figure, separation(gates, polarity, nets, length)) for figure, polarity, nets, length in PAIRS]
    for figure, value in figures:
        print(f"{figure} = {value:.4f}")


if __name__ == "__main__":
    main()
