# ------------------------------------------------------------------------------------------------
# bitcell.py  6T SRAM bitcell layout, SKY130 logic rules
# ------------------------------------------------------------------------------------------------

import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20), "boundary": (235, 4),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5),
}

# ------------------------------------------------------------------------------------------------
# Floorplan (nm)
# ------------------------------------------------------------------------------------------------

# The cell is the tiling pitch. Columns mirror about x = 0 and x = WIDTH, rows about y = 0 and
# y = HEIGHT, so a shape either runs to the edge, where its mirror image continues it, or keeps
# half a spacing from it.
WIDTH  = 2840
HEIGHT = 2650
AXIS   = WIDTH // 2

CUT    = 170
GATE_L = 180

# columns of the left half: contact and gate centres
BL_X   = 370     # bitline contact
PG_X   = 600     # access gate, WL
Q_X    = 830     # storage node contact
INV_X  = 1170    # pull-down and pull-up gate
RAIL_X = AXIS    # VSS and VDDA contacts, shared by both halves

# rows
N_LOW, N_HIGH = 235, 1235      # pull-down diffusion, W 1.0
PG_LOW        = 685            # access diffusion, W 0.55
P_LOW, P_HIGH = 1915, 2415     # pull-up diffusion, W 0.5
WELL_LOW      = 1735
IMPLANT_SPLIT = 1750
PG_EDGE       = 225            # access diffusion, from the cell edge
PD_EDGE       = 815            # pull-down diffusion, 0.27 um from the corner tap
P_EDGE        = 700

CROSS_Y   = 1510               # cross-couple gate contacts, between the diffusions
WL_Y      = 1530               # word-line poly contact
BL_Y      = 960
VSS_CUTS  = (385, 745)
TOP_CUT   = 2270               # pull-up contacts

# Corner taps, one of each kind in each half. Magic's rules want a tap in every well and within
# 15 um of every diffusion, so the lone cell carries its own; each sits wholly inside the cell.
P_TAP = (135, 135, 545, 385)
N_TAP = (180, 1960, 430, 2370)
TAP_IMPLANT = (670, 510)

# metal
VSS_RAIL  = (0, 415)
WL_STRAP  = (1415, 1645)
VDDA_RAIL = (HEIGHT - 230, HEIGHT)

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("bitcell")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}

MIRROR = [False]


def box(layer, x1, y1, x2, y2):
    if MIRROR[-1]:
        x1, x2 = WIDTH - x1, WIDTH - x2
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    cell.shapes(index[layer]).insert(db.Box(x1, y1, x2, y2))


def cut(layer, x, y, size=CUT):
    box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def label(layer, text, x, y):
    if MIRROR[-1]:
        x = WIDTH - x
    cell.shapes(index[layer]).insert(db.Text(text, db.Trans(x, y)))


# ------------------------------------------------------------------------------------------------
# Half cell
# ------------------------------------------------------------------------------------------------

def half(node, bitline):
    """One inverter, its access device and a pair of corner taps, left of the axis."""

    # diffusions, the access device in the upper part of the pull-down's strip
    box("diff", PG_EDGE, PG_LOW, AXIS, N_HIGH)
    box("diff", PD_EDGE, N_LOW, AXIS, N_HIGH)
    box("diff", P_EDGE, P_LOW, AXIS, P_HIGH)

    # access gate, its word-line contact above the access diffusion
    box("poly", PG_X - GATE_L // 2, PG_LOW - 130, PG_X + GATE_L // 2, WL_Y + 165)
    box("poly", 355, WL_Y - 165, 625, WL_Y + 165)
    cut("licon", 490, WL_Y)
    cut("mcon", 490, WL_Y)
    box("li", 405, WL_Y - 165, 575, WL_Y + 165)

    # inverter gate, from the pull-down up through the pull-up
    box("poly", INV_X - GATE_L // 2, N_LOW - 130, INV_X + GATE_L // 2, P_HIGH + 130)
    box("poly", INV_X - 135, CROSS_Y - 165, INV_X + 135, CROSS_Y + 165)
    cut("licon", INV_X, CROSS_Y)

    # bitline contact, up to the met2 bitline
    cut("licon", BL_X, BL_Y)
    cut("mcon", BL_X, BL_Y)
    box("li", BL_X - 165, BL_Y - 85, BL_X + 165, BL_Y + 85)
    box("met1", BL_X - 160, BL_Y - 145, BL_X + 160, BL_Y + 145)
    cut("via", BL_X, BL_Y, 150)
    box("met2", BL_X - 130, 0, BL_X + 130, HEIGHT)
    label("met2_label", bitline, BL_X, BL_Y)

    # storage node, both drains
    for y in (BL_Y, TOP_CUT):
        cut("licon", Q_X, y)
    box("li", Q_X - 85, BL_Y - 165, Q_X + 85, TOP_CUT + 165)
    label("li_label", node, Q_X, CROSS_Y)

    # substrate tap onto the VSS rail, well tap onto the VDDA rail
    for tap in (P_TAP, N_TAP):
        x, y = (tap[0] + tap[2]) // 2, (tap[1] + tap[3]) // 2
        box("tap", *tap)
        cut("licon", x, y)
        cut("mcon", x, y)
        box("li", x - 85, y - 165, x + 85, y + 165)
    box("met1", 190, (N_TAP[1] + N_TAP[3]) // 2 - 145, 420, HEIGHT)
    box("psdm", 0, 0, *TAP_IMPLANT)
    box("nsdm", 0, IMPLANT_SPLIT, P_EDGE - 125, HEIGHT)


# left half stores q, right half qb
half("q", "BL")
MIRROR.append(True)
half("qb", "BLB")
MIRROR.pop()

# ------------------------------------------------------------------------------------------------
# Shared contacts, rails and word line
# ------------------------------------------------------------------------------------------------

# VSS, the two pull-downs' common source
for y in VSS_CUTS:
    cut("licon", RAIL_X, y)
    cut("mcon", RAIL_X, y)
box("li", RAIL_X - 165, VSS_CUTS[0] - 85, RAIL_X + 165, VSS_CUTS[1] + 85)
box("met1", RAIL_X - 115, 0, RAIL_X + 115, VSS_CUTS[1] + 145)

# VDDA, the two pull-ups' common source
cut("licon", RAIL_X, TOP_CUT)
cut("mcon", RAIL_X, TOP_CUT)
box("li", RAIL_X - 165, TOP_CUT - 85, RAIL_X + 165, TOP_CUT + 85)
box("met1", RAIL_X - 115, TOP_CUT - 145, RAIL_X + 115, HEIGHT)

# Cross-couple. It is point symmetric, not mirrored: q crosses low, over the top of the pull-down
# strip, and qb high, over the foot of the pull-up strip.
box("li", Q_X - 85, 1005, WIDTH - INV_X + 85, 1175)
box("li", WIDTH - INV_X - 85, 1005, WIDTH - INV_X + 85, CROSS_Y + 165)
box("li", INV_X - 85, CROSS_Y - 165, INV_X + 85, 2015)
box("li", INV_X - 85, 1845, WIDTH - Q_X + 85, 2015)

# one nitride cut over all four gate contacts
box("npc", 305, CROSS_Y - 185, WIDTH - 305, WL_Y + 185)

# rails and word-line strap along the row
box("met1", 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
box("met1", 0, WL_STRAP[0], WIDTH, WL_STRAP[1])
box("met1", 0, VDDA_RAIL[0], WIDTH, VDDA_RAIL[1])
label("met1_label", "VSS", AXIS, 200)
label("met1_label", "WL", AXIS, (WL_STRAP[0] + WL_STRAP[1]) // 2)
label("met1_label", "VDDA", AXIS, HEIGHT - 115)

# ------------------------------------------------------------------------------------------------
# Wells and implants
# ------------------------------------------------------------------------------------------------

# The well and the implants run to the edges, where the neighbours' copies continue them.
box("nwell", 0, WELL_LOW, WIDTH, HEIGHT)
implants = {
    "nsdm": db.Region(db.Box(0, 0, WIDTH, IMPLANT_SPLIT)),
    "psdm": db.Region(db.Box(P_EDGE - 125, IMPLANT_SPLIT, WIDTH - P_EDGE + 125, HEIGHT)),
}
implants["nsdm"] -= db.Region(cell.shapes(index["psdm"]))
for name, region in implants.items():
    cell.shapes(index[name]).insert(region)
box("boundary", 0, 0, WIDTH, HEIGHT)

# ------------------------------------------------------------------------------------------------
# Output, and a mirrored 4 x 4 tile for abutment checks
# ------------------------------------------------------------------------------------------------

layout.write(sys.argv[1])
print(f"bitcell {WIDTH / 1000:.3f} x {HEIGHT / 1000:.3f} um, {WIDTH * HEIGHT / 1e6:.2f} um2")

if len(sys.argv) > 2:
    tile = layout.create_cell("bitcell_tile")
    flips = {(0, 0): db.Trans.R0, (1, 0): db.Trans.M90, (0, 1): db.Trans.M0, (1, 1): db.Trans.R180}
    for row in range(4):
        for column in range(4):
            x = (column + column % 2) * WIDTH
            y = (row + row % 2) * HEIGHT
            tile.insert(db.CellInstArray(cell.cell_index(), db.Trans(flips[column % 2, row % 2], x, y)))
    layout.write(sys.argv[2])
