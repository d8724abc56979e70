# ------------------------------------------------------------------------------------------------
# column.py  column periphery layout, SKY130
# ------------------------------------------------------------------------------------------------

import copy
import sys

import klayout.db as db

# MIM capacitors on the NBL node (um), top plates nbl
BOOST_W   = 3.55    # bottom plate plate
BOOST_L   = 3.55
DIVIDER_W = 4.3     # bottom plate VSS
DIVIDER_L = 4.3

# ------------------------------------------------------------------------------------------------
# Layers and rules (nm)
# ------------------------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "lvtn": (125, 44), "npc": (95, 20), "boundary": (235, 4),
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

DUMMY      = "~"    # gate of a dummy finger, tied to the stripe outside it

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("column")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}

# cell being drawn
TARGET = [top]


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
    TARGET[-1].shapes(index[layer]).insert(db.Box(x1, y1, x2, y2))


def cut(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    TARGET[-1].shapes(index[layer]).insert(db.Text(text, db.Trans(snap(x), snap(y))))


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
    node and gets no contacts. A dummy finger (gate ~) is tied to the stripe outside it, on the
    rail side at the island's first finger and on the channel side elsewhere, clear of both bars."""

    def __init__(self, name, stripes, gates, w, l, hvt=False, twin=None, lvt=False):
        self.name, self.twin, self.axis, self.lvt = name, twin, None, lvt
        self.stripes = stripes.split()
        gates = gates.split()
        self.gates = gates * (len(self.stripes) - 1) if len(gates) == 1 else gates
        assert len(self.gates) == len(self.stripes) - 1, name
        self.w, self.l, self.hvt = int(round(w * 1000)), int(round(l * 1000)), hvt
        live = [net for net in self.gates if net != DUMMY]
        self.inner = live[0] if live else None
        self.outer = next((net for net in live if net != self.inner), None)

    def plan(self, supply):
        self.supply = supply
        self.tap_stripe = next((i for i, net in enumerate(self.stripes) if net == supply), None)
        self.left_column = self.tap_stripe is None and self.inner is not None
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
    """Islands of one polarity. The outer islands are listed from the outside in and repeated as
    their mirror images across the axis, the centre islands stand once, in order, between them."""

    def __init__(self, kind, outside, centre):
        self.kind = kind
        self.sign = 1 if kind == "n" else -1
        self.supply = "VSS" if kind == "n" else "VDD"
        self.outside, self.centre = outside, centre
        self.islands = outside + centre
        self.wmax = max(island.w for island in self.islands)
        self.outer = any(island.outer for island in self.islands)
        for island in self.islands:
            island.plan(self.supply)

        # a rail-side gate bar needs room between the diffusion and the tap
        self.tap_top = -(self.wmax + (990 if self.outer else 340))
        self.rail = self.tap_top - 205

    @staticmethod
    def gap(before, after):
        return before.right + 280 + after.left + (600 if before.hvt != after.hvt else 0)

    def place(self, axis):
        """Centre islands centred on axis, outer islands and their mirror images around them."""
        x, previous = 0, None
        for island in self.centre:
            x += self.gap(previous, island) if previous else 0
            island.x0 = x
            x += island.width
            previous = island
        span = self.centre[0].left + x + self.centre[-1].right
        span += span % 10
        start = snap(axis - span / 2)
        for island in self.centre:
            island.x0 += start + self.centre[0].left

        after = self.centre[0]
        for island in reversed(self.outside):
            island.x0 = after.x0 - self.gap(island, after) - island.width
            after = island
        self.islands = self.outside + self.centre + [island.mirrored(axis) for island in reversed(self.outside)]
        self.x_begin = min(island.extent()[0] for island in self.islands)
        self.x_end = max(island.extent()[1] for island in self.islands)
        return axis - self.x_begin

    def y(self, local):
        return self.y_edge + self.sign * local

    def box(self, layer, x1, l1, x2, l2):
        box(layer, x1, self.y(l1), x2, self.y(l2))

    def cut(self, layer, x, local, size):
        cut(layer, x, self.y(local), size)


class DriverRow(Row):
    """A row drawn once from X_START, left to right."""

    def __init__(self, kind, islands):
        super().__init__(kind, [], islands)
        x, previous = X_START, None
        for island in islands:
            x += self.gap(previous, island) if previous else island.left
            island.x0 = x
            x += island.width
            previous = island
        self.x_begin = X_START
        self.x_end = x + previous.right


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
        if net == DUMMY:
            draw_dummy(row, island, i, li_low, li_high)
        elif net == island.inner:
            row.box("poly", x, -w - 130, x + l, INNER_BAR[1])
        else:
            row.box("poly", x, outer_low, x + l, 130)
    if island.inner is None:
        return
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


def draw_dummy(row, island, i, li_low, li_high):
    """Dummy finger i, its gate taken through licon and li to the stripe outside it."""
    w, l = island.w, island.l
    x = island.stripe_x(i) + SD
    if i == 0 and len(island.gates) > 1:
        stripe, low, high = 0, -w - 690, 130
        pad = (-w - 690, -w - 360)
        li = (pad[0] + 165 - 85 - 80, li_low)
    else:
        stripe, low, high = i + 1, -w - 130, INNER_BAR[1]
        pad = INNER_BAR
        li = (li_high, pad[1] - 165 + 85 + 80)
    centre_x = island.stripe_x(stripe) + SD / 2
    centre_y = (pad[0] + pad[1]) / 2
    row.box("poly", x, low, x + l, high)
    row.box("poly", centre_x - 165, pad[0], centre_x + 165, pad[1])
    row.box("npc", centre_x - 185, centre_y - 185, centre_x + 185, centre_y + 185)
    row.cut("licon", centre_x, centre_y, CUT)
    row.box("li", centre_x - 85, li[0], centre_x + 85, li[1])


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
    for island in row.islands:
        if island.lvt:
            start, end = island.x0 - 180, island.x0 + island.width + 180
            row.box("lvtn", start, -row.wmax - (800 if row.outer else 300), end, 300)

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

# Matched nets of the sense amplifier. The outer devices of its left half are the "1" devices and
# their mirror images across the axis are the "2" devices, with these nets exchanged.
PAIRS = {"BL": "BLB", "int1": "int2", "out_n": "out_p", "set": "reset", "DOUT": "dout_n"}
PAIRS.update({second: first for first, second in list(PAIRS.items())})


def twin(net):
    return PAIRS.get(net, net)


def abba(source, drain_a, drain_b, fingers):
    """Stripes of two devices sharing a source, A B B A with fingers each, between dummies."""
    assert fingers % 4 == 0, fingers
    stripes = [source, source]
    for drain, count in ((drain_a, fingers // 2), (drain_b, fingers), (drain_a, fingers // 2)):
        stripes += [drain if k % 2 == 0 else source for k in range(count)]
    return " ".join(stripes + [source])


def abba_gates(gate_a, gate_b, fingers):
    half = [gate_a] * (fingers // 2)
    return " ".join([DUMMY] + half + [gate_b] * fingers + half + [DUMMY])


def sense_amp_rows(input_pair=(2.50, 4), latch_n=(4.00, 4), latch_p=(2.50, 4)):
    """Rows of the sense amplifier. Each matched pair is given as finger width (um) and fingers per
    device, and is drawn A B B A with a dummy finger at each end."""
    in_w, in_fingers = input_pair
    ln_w, ln_fingers = latch_n
    lp_w, lp_fingers = latch_p
    assert ln_fingers % 2 == 0, ln_fingers
    half = ln_fingers // 2

    def latch_half(name, source, drain, gate):
        stripes = [source if k % 2 == 0 else drain for k in range(half + 1)]
        return Island(name, " ".join(stripes), gate, ln_w, 0.30)

    inputs = Island("xin", abba("tail", "int1", "int2", in_fingers), abba_gates("BL", "BLB", in_fingers),
                    in_w, 0.40)
    n_row = Row("n", [
        Island("xkeep1.xn", "VSS DOUT",                    "dout_n",          0.42, 0.50, twin="xkeep2.xn"),
        Island("xdownb",    "VSS dout_n",                  "set",             1.50, 0.15, twin="xdown"),
        Island("xbufn.xn",  "VSS set",                     "out_n",           0.84, 0.15, twin="xbufp.xn"),
        Island("xtail.a",   "VSS tail VSS",                "SAE",             1.50, 0.15, twin="xtail.b"),
    ], [
        Island("xln.dummy", "VSS VSS",                     DUMMY,             ln_w, 0.30),
        latch_half("xln1.a", "int1", "out_n", "out_p"),
        latch_half("xln2.a", "int2", "out_p", "out_n"),
        inputs,
        latch_half("xln2.b", "int2", "out_p", "out_n"),
        latch_half("xln1.b", "int1", "out_n", "out_p"),
        Island("xln.dummy", "VSS VSS",                     DUMMY,             ln_w, 0.30),
    ])
    p_row = Row("p", [
        Island("xkeep1.xp", "VDD DOUT",                    "dout_n",          0.84, 0.15, True, twin="xkeep2.xp"),
        Island("xup",       "DOUT VDD DOUT",               "out_n",           2.00, 0.15, True, twin="xupb"),
        Island("xbufn.xp",  "set VDD set",                 "out_n",           1.75, 0.15, True, twin="xbufp.xp"),
        Island("xrs1.3",    "out_n VDD int1",              "SAE",             1.68, 0.15, twin="xrs2.4"),  # full reset at ss_cold
    ], [
        Island("xlp",       abba("VDD", "out_n", "out_p", lp_fingers), abba_gates("out_p", "out_n", lp_fingers),
               lp_w, 0.35, lvt=True),
    ])
    return n_row, p_row


# name, stripe nets, gate nets by finger, finger w and l (um), high threshold
driver_n = DriverRow("n", [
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
driver_p = DriverRow("p", [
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
# so it runs out to the capacitors beside the driver without meeting another net. Every matched
# sense net keeps one track on each side, and the pairs are nested about int1 and int2, so each net
# has its twin's neighbours and the extracted loads of a pair differ by under 1 fF.
SENSE_TRACKS = {
    "n": [["tail"], ["set", "reset"], ["DOUT"], ["out_n"], ["int1"], ["int2"], ["out_p"], ["dout_n"], ["SAE"],
          ["BL", "BLB"]],
    "p": [["SAE"], ["set", "reset"], ["DOUT"], ["out_n"], ["int1"], ["int2"], ["out_p"], ["dout_n"]],
}
SENSE_LEFT   = ["int1", "out_n", "set", "DOUT"]    # jumpers left of the axis, twins mirrored
BALANCED     = [("int1", "int2"), ("out_n", "out_p"), ("DOUT", "dout_n")]
LABELLED     = ["out_n", "out_p"]    # net labels for the centroid check
RISE_OFFSET  = 600     # bitline riser beside its input gate contact
JUMPER_PITCH = 760
JUMPER_CLEAR = 1250    # from the axis, clear of the SAE jumper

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


def draw_sense_channel(tier, axis, rise):
    """Pins run in met1 to their own track. Jumpers of the left half are mirrored for their twins,
    SAE crosses on the axis, and a matched pair's tracks are drawn to the same length."""
    slot = {side: {net: number for number, nets in enumerate(rows) for net in nets}
            for side, rows in tier["tracks"].items()}
    spans = {("n", net): [x] for net, x in rise.items()}
    for side in ("n", "p"):
        row = tier[side + "_row"]
        for net, x, local in tier["pins"][side]:
            y = track_y(tier, side, slot[side][net])
            box("met1", x - M1_W / 2, row.y(local), x + M1_W / 2, y + row.sign * (75 + 85))
            via1(x, y)
            spans.setdefault((side, net), []).append(x)

    # jumper slots left of the axis, clear of both bitline risers
    slots = []
    for k in range(60):
        x = axis - JUMPER_CLEAR - k * JUMPER_PITCH
        if all(abs(x - r) >= JUMPER_PITCH and abs(2 * axis - x - r) >= JUMPER_PITCH for r in rise.values()):
            slots.append(x)
    wanted = []
    for net in SENSE_LEFT:
        xs = [x for side in ("n", "p") for x in spans[(side, net)] if x < axis] or spans[("n", net)]
        wanted.append((sum(xs) / len(xs), net))
    jumpers = [("SAE", axis)]
    for x, net in sorted(wanted, reverse=True):
        place = min(slots, key=lambda slot_x: abs(slot_x - x))
        slots.remove(place)
        jumpers += [(net, place), (twin(net), 2 * axis - place)]
    for net, x in jumpers:
        ends = []
        for side in ("n", "p"):
            y = track_y(tier, side, slot[side][net])
            via2(x, y)
            spans[(side, net)].append(x)
            ends.append(y)
        box("met3", x - JUMPER_W / 2, min(ends) - 185, x + JUMPER_W / 2, max(ends) + 185)

    # tracks, matched pairs to a common length
    reach = {key: (min(xs) - 200, max(xs) + 200) for key, xs in spans.items()}
    for first, second in BALANCED:
        for side in ("n", "p"):
            both = reach[(side, first)] + reach[(side, second)]
            reach[(side, first)] = reach[(side, second)] = (min(both), max(both))
    for (side, net), (start, end) in reach.items():
        y = track_y(tier, side, slot[side][net])
        box("met2", start, y - TRACK_W / 2, end, y + TRACK_W / 2)
        if net in LABELLED and side == "n":
            label("met2_label", net, start + 200, y)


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

# The sense axis is the middle of the column, so its outer devices, taps and rails are mirrored too.
sense_n, sense_p = sense_amp_rows()
driver_width = max(row.x_end for row in (driver_n, driver_p)) + X_START
half_width = max(row.place(0) for row in (sense_n, sense_p)) + X_START
axis = 5 * -(-max(half_width, driver_width / 2) // 5)
width = 2 * axis
sense_n.place(axis)
sense_p.place(axis)

bl_x = snap(find(driver_p, "xpeq").x0 + SD / 2)
blb_x = bl_x + 800
nbl_x = snap(find(driver_n, "xclamp").x0 + 800)

sense = {"n_row": sense_n, "p_row": sense_p, "tracks": SENSE_TRACKS}
driver = {"n_row": driver_n, "p_row": driver_p, "tracks": DRIVER_TRACKS,
          "jumpers": {"BL": bl_x, "BLB": blb_x, "nbl": nbl_x, **in_nm(DRIVER_JUMPERS)}}
height = stack(driver, stack(sense, 0) + 400) + 300

# Both capacitors stand right of the BLB leg, where the driver rows hold no devices. Each capm keeps
# 1.48 um from met3 of another net, 0.14 um more than Magic's capm.11, so the two bottom plates lie
# 1.34 um apart.
MIM_CLEAR     = 1480
MIM_ENCLOSURE = 140
plate_y = track_y(driver, "n", track_of(driver, "n", "plate"))
nbl_y = track_y(driver, "n", track_of(driver, "n", "nbl"))
boost_x0 = blb_x + 200 + MIM_CLEAR
boost_x1 = boost_x0 + snap(BOOST_W * 1000)
boost_y0 = plate_y + 500
boost_y1 = boost_y0 + snap(BOOST_L * 1000)
divider_x0 = boost_x1 + MIM_ENCLOSURE + MIM_CLEAR
divider_x1 = divider_x0 + snap(DIVIDER_W * 1000)
divider_y1 = boost_y1
divider_y0 = divider_y1 - snap(DIVIDER_L * 1000)
plate_vias = [(boost_x0 + boost_x1) / 2 + dx for dx in spread(BOOST_W * 1000, 200, 300, 200)]

# ------------------------------------------------------------------------------------------------
# Sense amplifier cell
# ------------------------------------------------------------------------------------------------

# The amplifier is its own cell, as wide as the column, placed at the origin.
sense_cell = layout.create_cell("sense_amp")
TARGET.append(sense_cell)
sense["pins"] = {"n": draw_row(sense_n, width), "p": draw_row(sense_p, width)}
contacts = {net: x for net, x, _ in sense["pins"]["n"] if net in ("BL", "BLB")}
rise = {"BL": contacts["BL"] - RISE_OFFSET, "BLB": contacts["BLB"] + RISE_OFFSET}
draw_sense_channel(sense, axis, rise)
TARGET.pop()
top.insert(db.CellInstArray(sense_cell.cell_index(), db.Trans()))

# ------------------------------------------------------------------------------------------------
# Driver rows and channel
# ------------------------------------------------------------------------------------------------

driver["pins"] = {"n": draw_row(driver_n, width), "p": draw_row(driver_p, width)}
draw_channel(driver, {("n", "plate"): plate_vias})

# ------------------------------------------------------------------------------------------------
# Bitlines
# ------------------------------------------------------------------------------------------------

# The bitlines rise beside the input pair's gate contacts and step over to the driver columns in
# met4 across the pmos tap. BL steps higher, so its upper leg never meets the lower leg of BLB.
sense_bl = track_y(sense, "n", track_of(sense, "n", "BL"))
step_y = sense_p.y(sense_p.rail) - 250
for net in ("BL", "BLB"):
    via2(rise[net], sense_bl)
for net, high_x, y in (("BL", bl_x, step_y), ("BLB", blb_x, step_y - 640)):
    low_x = rise[net]
    box("met3", low_x - 200, sense_bl - 200, low_x + 200, y + 200)
    box("met4", min(low_x, high_x) - 200, y - 170, max(low_x, high_x) + 200, y + 170)
    cut("via3", low_x, y, 200)
    cut("via3", high_x, y, 200)
    box("met3", high_x - 200, y - 200, high_x + 200, height)
    label("met3_label", net, high_x, height - 200)

# ------------------------------------------------------------------------------------------------
# Supplies and pins
# ------------------------------------------------------------------------------------------------

rails = {"VSS": [row.y(row.rail) for row in (sense_n, driver_n)],
         "VDD": [row.y(row.rail) for row in (sense_p, driver_p)]}


def rail_stack(x, y, met3=True):
    """Via1 pair from a met1 rail to a met2 pad, and via2 pair up to met3."""
    box("met2", x - 300, y - 385, x + 300, y + 385)
    via1(x - 160, y)
    via1(x + 160, y)
    if met3:
        via2(x, y - 200)
        via2(x, y + 200)


# Each supply has a met2 strap on one side and a met3 strap on the other, so both rails of the
# sense amplifier are fed from both ends. A met3 strap leaves its rail beside the other supply's
# met2 strap, where that strap would otherwise take its via landing.
for net, x in (("VSS", 400), ("VDD", width - 400)):
    box("met2", x - 300, min(rails[net]) - 240, x + 300, max(rails[net]) + 240)
    for y in rails[net]:
        via1(x - 160, y)
        via1(x + 160, y)
    label("met2_label", net, x, rails[net][0])
for net, x, side in (("VDD", 400, 1), ("VSS", width - 400, -1)):
    low, high = min(rails[net]), max(rails[net])
    shifted = x + side * 740
    jog = low if net == "VDD" else high
    rail_stack(shifted, jog)
    rail_stack(x, high if net == "VDD" else low)
    box("met3", x - 300, low - 385, x + 300, high + 385)
    box("met3", min(x, shifted) - 300, jog - 385, max(x, shifted) + 300, jog + 385)

# control and output pins on their tracks
for tier, nets in ((sense, ("SAE", "DOUT")), (driver, ("PRE_N", "WDE", "BOOST", "D"))):
    for net in nets:
        side = "n" if any(net in group for group in tier["tracks"]["n"]) else "p"
        x = min(x for name, x, _ in tier["pins"][side] if name == net)
        label("met2_label", net, x, track_y(tier, side, track_of(tier, side, net)))

# ------------------------------------------------------------------------------------------------
# Boost and divider capacitors beside the driver
# ------------------------------------------------------------------------------------------------

def draw_mim(x0, y0, x1, y1):
    """Capm with its met4 top plate and via3 array, and the met3 bottom plate that encloses it."""
    box("capm", x0, y0, x1, y1)
    box("met4", x0, y0, x1, y1)
    for dx in spread(x1 - x0, 200, 350, 200):
        for dy in spread(y1 - y0, 200, 350, 200):
            cut("via3", (x0 + x1) / 2 + dx, (y0 + y1) / 2 + dy, 200)
    box("met3", x0 - MIM_ENCLOSURE, y0 - MIM_ENCLOSURE, x1 + MIM_ENCLOSURE, y1 + MIM_ENCLOSURE)


# boost, bottom plate down onto the plate track
draw_mim(boost_x0, boost_y0, boost_x1, boost_y1)
box("met3", boost_x0 - MIM_ENCLOSURE, plate_y - 250, boost_x1 + MIM_ENCLOSURE, boost_y0)
for x in plate_vias:
    via2(x, plate_y)

# divider, bottom plate down onto the VSS rail of the driver
draw_mim(divider_x0, divider_y0, divider_x1, divider_y1)
driver_vss = driver_n.y(driver_n.rail)
box("met3", divider_x0 - MIM_ENCLOSURE, driver_vss - 385, divider_x1 + MIM_ENCLOSURE, divider_y0)
for dx in spread(DIVIDER_W * 1000, 600, 400, 0):
    rail_stack((divider_x0 + divider_x1) / 2 + dx, driver_vss)

# top plates across the bitline legs to the nbl jumper
box("met3", nbl_x - 250, nbl_y - 250, nbl_x + 250, nbl_y + 650)
cut("via3", nbl_x, nbl_y + 400, 200)
box("met4", nbl_x - 300, nbl_y + 100, divider_x0 + 300, nbl_y + 700)

box("boundary", 0, 0, width, height)
layout.write(sys.argv[1])
print(f"column {width / 1000:.2f} x {height / 1000:.2f} um, {width * height / 1e6:.1f} um2")
