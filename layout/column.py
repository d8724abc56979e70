# ------------------------------------------------------------------------------------------------
# column.py  column periphery layout, SKY130
# ------------------------------------------------------------------------------------------------

import copy
import sys

import klayout.db as db

# boost capacitor (um), top plate nbl, bottom plate plate
MIM_W = 2.4
MIM_L = 2.4

# ------------------------------------------------------------------------------------------------
# Layers and rules (nm)
# ------------------------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "npc": (95, 20), "boundary": (235, 4),
    "met2_label": (69, 5), "met3_label": (70, 5),
}

SD         = 290    # source/drain stripe width
CUT        = 170    # licon and mcon
INNER_BAR  = (360, 690)
TRACK_0    = 900    # first channel track from a row's inner diffusion edge
PITCH      = 440    # channel track pitch
TRACK_W    = 300
HALF_GAP   = 500    # between the nmos and pmos halves of a channel
M1_W       = 260
JUMPER_W   = 370
X_START    = 1200

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("column")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return int(round(value / 5.0)) * 5


# axis of the island being drawn mirrored, empty otherwise
MIRROR = []


def box(layer, x1, y1, x2, y2):
    x1, x2 = snap(x1), snap(x2)
    if MIRROR:
        x1, x2 = 2 * MIRROR[-1] - x1, 2 * MIRROR[-1] - x2
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(index[layer]).insert(db.Box(x1, y1, x2, y2))


def cut(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(index[layer]).insert(db.Text(text, db.Trans(snap(x), snap(y))))


def spread(length, size, space, edge):
    """Centres of as many cuts as fit along length, centred on 0."""
    count = max(1, int((length - 2 * edge - size) // (size + space)) + 1)
    span = (count - 1) * (size + space)
    return [-span / 2 + i * (size + space) for i in range(count)]


# ------------------------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------------------------

class Island:
    """One diffusion with its fingers. Gates of the first finger's net meet in a bar on the channel
    side, those of a second net in a bar on the rail side. A stripe net written ~name is a series
    node and gets no contacts."""

    def __init__(self, name, stripes, gates, w, l, hvt=False, twin=None):
        self.name, self.twin, self.axis = name, twin, None
        self.stripes = stripes.split()
        gates = gates.split()
        self.gates = gates * (len(self.stripes) - 1) if len(gates) == 1 else gates
        assert len(self.gates) == len(self.stripes) - 1, name
        self.w, self.l, self.hvt = int(w * 1000), int(l * 1000), hvt
        self.inner = self.gates[0]
        self.outer = next((net for net in self.gates if net != self.inner), None)

    def plan(self, supply):
        self.supply = supply
        self.tap_stripe = next((i for i, net in enumerate(self.stripes) if net == supply), None)
        self.left_column = self.tap_stripe is None
        self.left = 465 if self.left_column else 40
        self.right = 465 if self.outer else 40
        self.width = len(self.gates) * (SD + self.l) + SD

    def stripe_x(self, i):
        return self.x0 + i * (SD + self.l)

    def extent(self):
        start, end = self.x0 - self.left, self.x0 + self.width + self.right
        if self.axis is None:
            return start, end
        return 2 * self.axis - end, 2 * self.axis - start

    def mirrored(self, axis):
        """The matched device on the far side of axis, drawn as this island's mirror image."""
        other = copy.copy(self)
        other.name, other.twin, other.axis = self.twin, self.name, axis
        other.stripes = [twin(net) for net in self.stripes]
        other.gates = [twin(net) for net in self.gates]
        other.inner = twin(self.inner)
        other.outer = twin(self.outer) if self.outer else None
        return other


class Row:
    def __init__(self, kind, islands):
        self.kind = kind
        self.sign = 1 if kind == "n" else -1
        self.supply = "VSS" if kind == "n" else "VDD"
        self.islands = islands
        self.wmax = max(island.w for island in islands)
        self.outer = any(island.outer for island in islands)

        # a rail-side gate bar needs room between the diffusion and the tap
        self.tap_top = -(self.wmax + (990 if self.outer else 340))
        self.rail = self.tap_top - 205
        x, previous, hvt = X_START, None, None
        for island in islands:
            island.plan(self.supply)
            if previous is not None:
                x += previous.right + 280 + island.left + (600 if island.hvt != hvt else 0)
            else:
                x += island.left
            island.x0 = x
            x += island.width
            previous, hvt = island, island.hvt
        self.x_begin = X_START
        self.x_end = x + previous.right

    def natural_axis(self):
        last = self.islands[-1]
        return last.x0 + last.width + last.right + 140

    def mirror(self, axis):
        """Shift the islands so the last one ends at axis, then add their mirror images."""
        shift = axis - self.natural_axis()
        assert shift >= 0, shift
        for island in self.islands:
            island.x0 += shift
        self.islands += [island.mirrored(axis) for island in reversed(self.islands)]
        self.x_begin = X_START + shift
        self.x_end = 2 * axis - self.x_begin

    def y(self, local):
        return self.y_edge + self.sign * local

    def box(self, layer, x1, l1, x2, l2):
        box(layer, x1, self.y(l1), x2, self.y(l2))

    def cut(self, layer, x, local, size):
        cut(layer, x, self.y(local), size)


def gate_contact(row, x, low, high, pins, net):
    """Licon, li, mcon and met1 on a poly bar spanning local y low..high."""
    centre = (low + high) / 2
    row.box("poly", x - 165, low, x + 165, high)
    row.box("npc", x - 185, centre - 185, x + 185, centre + 185)
    row.box("li", x - 165, centre - 85, x + 165, centre + 85)
    row.cut("licon", x, centre, CUT)
    row.cut("mcon", x, centre, CUT)
    pins.append((net, x, centre - 145))


def draw_island(row, island, pins):
    if island.axis is not None:
        own = []
        MIRROR.append(island.axis)
        draw_island_shapes(row, island, own)
        MIRROR.pop()
        pins += [(net, 2 * island.axis - x, local) for net, x, local in own]
    else:
        draw_island_shapes(row, island, pins)


def draw_island_shapes(row, island, pins):
    w, l = island.w, island.l
    x0 = island.x0
    row.box("diff", x0, -w, x0 + island.width, 0)

    # source and drain stripes
    licons = [c - w / 2 for c in spread(w, CUT, CUT, 60)]
    li_low = min(licons) - 85 - 80
    li_high = max(licons) + 85 + 80
    if li_high - li_low < 400:
        middle = (li_low + li_high) / 2
        li_low, li_high = middle - 200, middle + 200
    mcons = [c + (li_low + li_high) / 2 for c in spread(li_high - li_low, CUT, 190, 0)]
    for i, net in enumerate(island.stripes):
        x = island.stripe_x(i) + SD / 2
        low, high = min(mcons) - 85 - 60, max(mcons) + 85 + 60
        if net.startswith("~"):
            continue
        for y in licons:
            row.cut("licon", x, y, CUT)
        row.box("li", x - 85, li_low, x + 85, li_high)
        for y in mcons:
            row.cut("mcon", x, y, CUT)
        if net == row.supply:
            row.box("met1", x - M1_W / 2, row.rail, x + M1_W / 2, high)
        else:
            row.box("met1", x - M1_W / 2, low, x + M1_W / 2, high)
            pins.append((net, x, low))

    # gates
    outer_low, outer_high = -w - 690, -w - 360
    for i, net in enumerate(island.gates):
        x = island.stripe_x(i) + SD
        if net == island.inner:
            row.box("poly", x, -w - 130, x + l, INNER_BAR[1])
        else:
            row.box("poly", x, outer_low, x + l, 130)
    inner_x = [island.stripe_x(i) + SD for i, net in enumerate(island.gates) if net == island.inner]
    if island.left_column:
        contact = x0 - 280
    else:
        contact = island.stripe_x(island.tap_stripe) + SD / 2
    row.box("poly", min(inner_x + [contact - 165]), INNER_BAR[0], max(inner_x) + l, INNER_BAR[1])
    gate_contact(row, contact, *INNER_BAR, pins, island.inner)
    if island.outer:
        outer_x = [island.stripe_x(i) + SD for i, net in enumerate(island.gates) if net == island.outer]
        contact = x0 + island.width + 280
        row.box("poly", min(outer_x), outer_low, contact, outer_high)
        gate_contact(row, contact, outer_low, outer_high, pins, island.outer)


def draw_row(row, width):
    pins = []
    for island in row.islands:
        draw_island(row, island, pins)

    # implants, wells and threshold
    x_low, x_high = row.x_begin - 400, row.x_end + 400
    device_implant, tap_implant = ("nsdm", "psdm") if row.kind == "n" else ("psdm", "nsdm")
    row.box(device_implant, x_low, -row.wmax - 125, x_high, 125)
    tap_low, tap_high = 700, width - 700
    row.box("tap", tap_low, row.tap_top - 410, tap_high, row.tap_top)
    row.box(tap_implant, tap_low - 125, row.tap_top - 535, tap_high + 125, row.tap_top + 125)
    if row.kind == "p":
        row.box("nwell", tap_low - 300, row.tap_top - 710, tap_high + 300, 300)
    groups = []
    for start, end in sorted(island.extent() for island in row.islands if island.hvt):
        start, end = start - 150, end + 150
        if groups and groups[-1][1] >= start - 400:
            groups[-1][1] = max(groups[-1][1], end)
        else:
            groups.append([start, end])
    for start, end in groups:
        row.box("hvtp", start, -row.wmax - (800 if row.outer else 300), end, 300)

    # tap strip and supply rail
    cuts = range(tap_low + 200, tap_high - 200, 680)
    for x in cuts:
        row.cut("licon", x, row.rail, CUT)
        row.cut("mcon", x, row.rail, CUT)
    row.box("li", cuts[0] - 165, row.rail - 85, cuts[-1] + 165, row.rail + 85)
    row.box("met1", 50, row.rail - 240, width - 50, row.rail + 240)
    return pins


# ------------------------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------------------------

# Matched nets of the sense amplifier. Its left half holds the "1" devices and the right half is
# their mirror image with these nets exchanged.
PAIRS = {"BL": "BLB", "int1": "int2", "out_n": "out_p", "set": "reset", "DOUT": "dout_n"}
PAIRS.update({second: first for first, second in list(PAIRS.items())})


def twin(net):
    return PAIRS.get(net, net)


# name, stripe nets, gate nets by finger, finger w and l (um), high threshold, mirrored device
# Sense rows list their left half from the outside in, the tail is split across the axis.
sense_n = Row("n", [
    Island("xkeep1.xn", "VSS DOUT",                        "dout_n",          0.42, 0.50, twin="xkeep2.xn"),
    Island("xdownb",    "VSS dout_n",                      "set",             1.50, 0.15, twin="xdown"),
    Island("xbufn.xn",  "VSS set",                         "out_n",           0.84, 0.15, twin="xbufp.xn"),
    Island("xln1",      "int1 out_n int1 out_n int1",      "out_p",           4.00, 0.30, twin="xln2"),  # wide fingers, offset sigma
    Island("xin1",      "tail int1 tail int1 tail",        "BL",              2.50, 0.40, twin="xin2"),
    Island("xtail.a",   "VSS tail VSS",                    "SAE",             1.50, 0.15, twin="xtail.b"),
])
sense_p = Row("p", [
    Island("xkeep1.xp", "VDD DOUT",                        "dout_n",          0.84, 0.15, True, twin="xkeep2.xp"),
    Island("xup",       "DOUT VDD DOUT",                   "out_n",           2.00, 0.15, True, twin="xupb"),
    Island("xbufn.xp",  "set VDD set",                     "out_n",           1.75, 0.15, True, twin="xbufp.xp"),
    Island("xlp1",      "VDD out_n VDD out_n VDD",         "out_p",           2.50, 0.30, twin="xlp2"),  # regeneration at sf_cold
    Island("xrs1.3",    "out_n VDD int1",                  "SAE",             1.68, 0.15, twin="xrs2.4"),  # full reset at ss_cold
])
driver_n = Row("n", [
    Island("xwden.xn",  "VSS wde_n",                       "WDE",             0.42, 0.15),
    Island("xdn.xn",    "VSS d_n",                         "D",               0.42, 0.15),
    Island("xgbl.xn",   "VSS gbl VSS",                     "D wde_n",         0.64, 0.15),
    Island("xgblb.xn",  "VSS gblb VSS",                    "d_n wde_n",       0.64, 0.15),
    Island("xbst.xn",   "VSS clamp_g",                     "BOOST",           1.00, 0.15),
    Island("xdly1.xn",  "VSS dly1",                        "clamp_g",         1.00, 0.15),
    Island("xdly2.xn",  "VSS dly2",                        "dly1",            0.84, 0.15),
    Island("xdly3.xn",  "VSS dly3",                        "dly2",            1.00, 0.15),
    Island("xplate.xn", "plate VSS plate",                 "dly3",            2.00, 0.15),
    Island("xclamp",    "nbl VSS nbl",                     "clamp_g",         2.00, 0.15),
    Island("xpdbl",     "BL nbl",                          "gbl",             2.00, 0.15),
    Island("xpdblb",    "nbl BLB",                         "gblb",            2.00, 0.15),
])
driver_p = Row("p", [
    Island("xwden.xp",  "VDD wde_n",                       "WDE",             0.84, 0.15, True),
    Island("xdn.xp",    "VDD d_n",                         "D",               0.84, 0.15, True),
    Island("xgbl.xp",   "VDD ~mid gbl",                    "D wde_n",         1.26, 0.15, True),
    Island("xgblb.xp",  "VDD ~midb gblb",                  "d_n wde_n",       1.26, 0.15, True),
    Island("xbst.xp",   "VDD clamp_g",                     "BOOST",           2.00, 0.15, True),
    Island("xdly1.xp",  "VDD dly1",                        "clamp_g",         1.00, 0.15, True),
    Island("xdly2.xp",  "VDD dly2",                        "dly1",            1.68, 0.15, True),
    Island("xdly3.xp",  "dly3 VDD dly3",                   "dly2",            1.50, 0.15, True),
    Island("xplate.xp", "plate VDD plate",                 "dly3",            2.00, 0.15, True),
    Island("xpbl",      "VDD BL",                          "PRE_N",           1.50, 0.15),
    Island("xpeq",      "BL BLB",                          "PRE_N",           0.84, 0.15),
    Island("xpblb",     "VDD BLB",                         "PRE_N",           1.50, 0.15),
])

# ------------------------------------------------------------------------------------------------
# Channel tracks and jumpers
# ------------------------------------------------------------------------------------------------

# Tracks are numbered from each row into the channel, nets sharing a track lie apart along it.
# Jumpers (x in um) join a net's nmos and pmos tracks in met3. The plate track holds nothing else,
# so the capacitor can grow without meeting another net. Sense tracks name the left half's net,
# the mirrored half puts the matched net on the same track.
SENSE_TRACKS = {
    "n": [["int1"], ["out_n"], ["set"], ["out_p"], ["tail"], ["DOUT"], ["dout_n"], ["SAE"], ["BL"]],
    "p": [["out_n"], ["SAE"], ["out_p"], ["int1"], ["set"], ["DOUT"], ["dout_n"]],
}

# The cross-coupled nets change track under the axis. The first net of each pair jumps over in
# met3, the second stays in met2.
SENSE_CROSSINGS = [("n", "DOUT", "dout_n"), ("n", "out_n", "out_p")]
CROSS_REACH     = 560
JUMPER_PITCH    = 760
JUMPER_CLEAR    = 1250    # from the axis, clear of the bitline drops and crossings

DRIVER_TRACKS = {
    "n": [["plate"], ["WDE", "D", "gblb"], ["wde_n", "BOOST", "dly1", "dly3", "nbl"], ["d_n", "clamp_g", "BL", "BLB"],
          ["gbl"], ["dly2"]],
    "p": [["WDE", "D", "gbl", "gblb", "BOOST", "dly1", "dly3", "PRE_N"], ["wde_n", "clamp_g", "dly2", "plate", "BL"],
          ["d_n", "BLB"]],
}
DRIVER_JUMPERS = {
    "WDE":   1.385, "D":      3.020, "d_n":    4.220, "wde_n":  4.975, "gbl":   5.695, "gblb": 6.450,
    "BOOST": 7.475, "clamp_g": 8.240, "dly1":  9.330, "dly2":  10.420, "dly3": 11.730, "plate": 12.495,
}


def track_y(tier, side, number):
    if side == "n":
        return tier["n_row"].y_edge + TRACK_0 + number * PITCH
    return tier["p_row"].y_edge - TRACK_0 - number * PITCH


def via1(x, y):
    cut("via", x, y, 150)


def via2(x, y):
    cut("via2", x, y, 200)


def draw_channel(tier, reach):
    """Pins run in met1 to their net's met2 track, met3 jumpers join the two halves."""
    tracks = {side: {net: number for number, nets in enumerate(rows) for net in nets}
              for side, rows in tier["tracks"].items()}
    spans = {key: list(values) for key, values in reach.items()}
    for side in ("n", "p"):
        row = tier[side + "_row"]
        for net, x, local in tier["pins"][side]:
            y = track_y(tier, side, tracks[side][net])
            box("met1", x - M1_W / 2, row.y(local), x + M1_W / 2, y + row.sign * (75 + 85))
            via1(x, y)
            spans.setdefault((side, net), []).append(x)
    for net, x in tier["jumpers"].items():
        ends = []
        for side in ("n", "p"):
            if net in tracks[side]:
                y = track_y(tier, side, tracks[side][net])
                via2(x, y)
                spans.setdefault((side, net), []).append(x)
                ends.append(y)
        if len(ends) == 2:
            box("met3", x - JUMPER_W / 2, min(ends) - 185, x + JUMPER_W / 2, max(ends) + 185)
    for (side, net), xs in spans.items():
        y = track_y(tier, side, tracks[side][net])
        box("met2", min(xs) - 200, y - TRACK_W / 2, max(xs) + 200, y + TRACK_W / 2)


def draw_mirror_channel(tier, axis):
    """Channel of a mirrored tier. Each net's left and right parts are routed as mirror images."""
    slot = {side: {net: number for number, nets in enumerate(rows) for net in nets}
            for side, rows in tier["tracks"].items()}
    segments = {}

    def segment(side, net, x):
        left = x < axis
        half = "both" if twin(net) == net else ("left" if left else "right")
        number = slot[side][net if left else twin(net)]
        return segments.setdefault((side, net, half), [number, []])[1]

    # pins down to their tracks
    reach = {}
    for side in ("n", "p"):
        row = tier[side + "_row"]
        for net, x, local in tier["pins"][side]:
            y = track_y(tier, side, slot[side][net if x < axis else twin(net)])
            box("met1", x - M1_W / 2, row.y(local), x + M1_W / 2, y + row.sign * (75 + 85))
            via1(x, y)
            segment(side, net, x).append(x)
            if x < axis:
                reach.setdefault(net, {}).setdefault(side, []).append(x)

    # jumpers of the left half, placed from the axis outwards, and their mirror images
    wanted = []
    for net, sides in reach.items():
        if len(sides) == 2:
            low = max(min(xs) for xs in sides.values())
            high = min(max(xs) for xs in sides.values())
            wanted.append(((low + high) / 2, net))
    jumpers, limit = [], axis - JUMPER_CLEAR
    for x, net in sorted(wanted, reverse=True):
        limit = snap(min(x, limit))
        jumpers.append((net, limit))
        limit -= JUMPER_PITCH
    jumpers += [(twin(net), 2 * axis - x) for net, x in jumpers]
    for net, x in jumpers:
        ends = []
        for side in ("n", "p"):
            y = track_y(tier, side, slot[side][net if x < axis else twin(net)])
            via2(x, y)
            segment(side, net, x).append(x)
            ends.append(y)
        box("met3", x - JUMPER_W / 2, min(ends) - 185, x + JUMPER_W / 2, max(ends) + 185)

    # bitline drops onto the input gate tracks
    for net, x in tier["bitlines"].items():
        via2(x, track_y(tier, "n", slot["n"]["BL"]))
        segment("n", net, x).append(x)

    # crossings under the axis, the met3 hop runs midway between the two tracks
    for side, over, under in tier["crossings"]:
        y_left = track_y(tier, side, slot[side][over])
        y_right = track_y(tier, side, slot[side][under])
        y_middle = (y_left + y_right) / 2
        segments[(side, over, "left")][1].append(axis - CROSS_REACH)
        segments[(side, over, "right")][1].append(axis + CROSS_REACH)
        via2(axis - CROSS_REACH, y_left)
        via2(axis + CROSS_REACH, y_right)
        for x, y in ((axis - CROSS_REACH, y_left), (axis + CROSS_REACH, y_right)):
            box("met3", x - 185, min(y, y_middle) - 185, x + 185, max(y, y_middle) + 185)
        box("met3", axis - CROSS_REACH - 185, y_middle - 185, axis + CROSS_REACH + 185, y_middle + 185)
        segments[(side, under, "left")][1].append(axis - 50)
        segments[(side, under, "right")][1].append(axis + 50)
        box("met2", axis - 150, min(y_left, y_right) - 150, axis + 150, max(y_left, y_right) + 150)

    for (side, net, half), (number, xs) in segments.items():
        y = track_y(tier, side, number)
        box("met2", min(xs) - 200, y - TRACK_W / 2, max(xs) + 200, y + TRACK_W / 2)


def stack(tier, base):
    """Row edges from the bottom rail up; returns the top of the pmos well."""
    n_row, p_row = tier["n_row"], tier["p_row"]
    n_row.y_edge = base + 300 - n_row.rail
    top_n = n_row.y_edge + TRACK_0 + (len(tier["tracks"]["n"]) - 1) * PITCH
    p_row.y_edge = top_n + HALF_GAP + TRACK_0 + (len(tier["tracks"]["p"]) - 1) * PITCH
    return p_row.y_edge - p_row.tap_top + 710


def find(row, name):
    return next(island for island in row.islands if island.name == name)


def track_of(tier, side, net):
    return next(number for number, nets in enumerate(tier["tracks"][side]) if net in nets)


def in_nm(jumpers):
    return {net: snap(x * 1000) for net, x in jumpers.items()}


# ------------------------------------------------------------------------------------------------
# Places
# ------------------------------------------------------------------------------------------------

# The sense axis is the middle of the column, so taps, rails and implants are mirrored too.
driver_width = max(row.x_end for row in (driver_n, driver_p)) + X_START
axis = 5 * -(-max(sense_n.natural_axis(), sense_p.natural_axis(), driver_width / 2) // 5)
width = 2 * axis
sense_n.mirror(axis)
sense_p.mirror(axis)

bl_x = snap(find(driver_p, "xpeq").x0 + SD / 2)
blb_x = bl_x + 800
nbl_x = snap(find(driver_n, "xclamp").x0 + 800)
capm_x0 = find(driver_n, "xdly2.xn").x0
capm_x1 = capm_x0 + snap(MIM_W * 1000)
plate_x = capm_x1 + 500

sense = {"n_row": sense_n, "p_row": sense_p, "tracks": SENSE_TRACKS, "crossings": SENSE_CROSSINGS,
         "bitlines": {"BL": axis - 400, "BLB": axis + 400}}
driver = {"n_row": driver_n, "p_row": driver_p, "tracks": DRIVER_TRACKS,
          "jumpers": {"BL": bl_x, "BLB": blb_x, "nbl": nbl_x, **in_nm(DRIVER_JUMPERS)}}
height = stack(driver, stack(sense, 0) + 400) + 300

# ------------------------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------------------------

for tier in (sense, driver):
    tier["pins"] = {"n": draw_row(tier["n_row"], width), "p": draw_row(tier["p_row"], width)}
draw_mirror_channel(sense, axis)
draw_channel(driver, {("n", "plate"): [plate_x]})

# ------------------------------------------------------------------------------------------------
# Bitlines
# ------------------------------------------------------------------------------------------------

# The bitlines rise beside the sense axis and step over to the driver columns in met4 across the
# pmos tap. The steps stay low because the lower legs pass within 1.2 um of the capacitor's bottom
# plate otherwise (capm.2b_a). BL steps higher, so its upper leg never meets the lower leg of BLB.
sense_bl = track_y(sense, "n", track_of(sense, "n", "BL"))
step_y = sense_p.y(sense_p.rail) - 250
for net, low_x, high_x, y in (("BL", axis - 400, bl_x, step_y), ("BLB", axis + 400, blb_x, step_y - 640)):
    box("met3", low_x - 200, sense_bl - 200, low_x + 200, y + 200)
    box("met4", min(low_x, high_x) - 200, y - 170, max(low_x, high_x) + 200, y + 170)
    cut("via3", low_x, y, 200)
    cut("via3", high_x, y, 200)
    box("met3", high_x - 200, y - 200, high_x + 200, height)
    label("met3_label", net, high_x, height - 200)

# ------------------------------------------------------------------------------------------------
# Boost capacitor over the driver pull-downs
# ------------------------------------------------------------------------------------------------

# The plate top stays 1.2 um from every met3 of the channel above, as capm.2b asks.
capm_y1 = driver_n.y_edge - 690
capm_y0 = capm_y1 - snap(MIM_L * 1000)
box("capm", capm_x0, capm_y0, capm_x1, capm_y1)
box("met3", capm_x0 - 140, capm_y0 - 140, capm_x1 + 800, capm_y1 + 140)
box("met4", capm_x0, capm_y0, capm_x1, capm_y1)
for dx in spread(MIM_W * 1000, 200, 350, 200):
    for dy in spread(MIM_L * 1000, 200, 350, 200):
        cut("via3", (capm_x0 + capm_x1) / 2 + dx, (capm_y0 + capm_y1) / 2 + dy, 200)

# bottom plate up to its track
for dy in spread(MIM_L * 1000, 200, 300, 200):
    via2(plate_x, (capm_y0 + capm_y1) / 2 + dy)
box("met2", plate_x - 150, capm_y0, plate_x + 150, track_y(driver, "n", track_of(driver, "n", "plate")))

# top plate across to the nbl track
nbl_y = track_y(driver, "n", track_of(driver, "n", "nbl"))
box("met3", nbl_x - 250, nbl_y - 250, nbl_x + 250, nbl_y + 650)
cut("via3", nbl_x, nbl_y + 400, 200)
box("met4", capm_x0, capm_y1 - 600, nbl_x + 300, capm_y1)
box("met4", nbl_x - 300, capm_y1 - 600, nbl_x + 300, nbl_y + 650)

# ------------------------------------------------------------------------------------------------
# Supplies and pins
# ------------------------------------------------------------------------------------------------

rails = {"VSS": [row.y(row.rail) for row in (sense_n, driver_n)],
         "VDD": [row.y(row.rail) for row in (sense_p, driver_p)]}
for net, x in (("VSS", 400), ("VDD", width - 400)):
    box("met2", x - 300, min(rails[net]) - 240, x + 300, max(rails[net]) + 240)
    for y in rails[net]:
        via1(x - 160, y)
        via1(x + 160, y)
    label("met2_label", net, x, rails[net][0])

# control and output pins on their tracks
for tier, nets in ((sense, ("SAE", "DOUT")), (driver, ("PRE_N", "WDE", "BOOST", "D"))):
    for net in nets:
        side = "n" if any(net in group for group in tier["tracks"]["n"]) else "p"
        x = min(x for name, x, _ in tier["pins"][side] if name == net)
        label("met2_label", net, x, track_y(tier, side, track_of(tier, side, net)))

box("boundary", 0, 0, width, height)
layout.write(sys.argv[1])
print(f"column {width / 1000:.2f} x {height / 1000:.2f} um, {width * height / 1e6:.1f} um2")
