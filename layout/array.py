# ------------------------------------------------------------------------------------------------
# array.py  16 x 16 bitcell array and its dummy edge cell
# ------------------------------------------------------------------------------------------------

import sys

import klayout.db as db

LAYERS = {
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "boundary": (235, 4), "met1_label": (68, 5), "met2_label": (69, 5),
}

# ------------------------------------------------------------------------------------------------
# Floorplan (nm)
# ------------------------------------------------------------------------------------------------

ROWS    = 16
COLUMNS = 16

# bitcell, as drawn by layout/bitcell.py
WIDTH    = 2840
HEIGHT   = 2650
BL_X     = 370
BLB_X    = WIDTH - BL_X
BL_Y     = 960
WL_X     = 490
WL_Y     = 1530
P_TAP_LI = (255, 95)
VSS_RAIL = 415
VDDA_RAIL = 230

# The rails run on past column 15 by one pitch, where the dummy column will stand, to two met2
# straps that join the rows' VSS and VDDA rails.
DUMMY      = WIDTH
STRAP_W    = 800
VDDA_STRAP = COLUMNS * WIDTH + DUMMY + 300
VSS_STRAP  = VDDA_STRAP + STRAP_W + 400
VIA        = 150

bitcell_path, array_path, edge_path = sys.argv[1:4]

# ------------------------------------------------------------------------------------------------
# Edge cell
# ------------------------------------------------------------------------------------------------

# The edge cell is the bitcell less its bitline contacts and word-line cuts, with each access gate
# tied to the corner p-tap by an li strap. The bitline met2 and the word-line met1 still cross it,
# so live lines pass through a dummy row or column to the periphery and the drivers.
edge_layout = db.Layout()
edge_layout.read(bitcell_path)
edge = edge_layout.cell("bitcell")
edge.name = "bitcell_edge"
edge_index = {name: edge_layout.layer(*number) for name, number in LAYERS.items()}


def remove(layers, area):
    for name in layers:
        shapes = edge.shapes(edge_index[name])
        doomed = [shape for shape in shapes.each() if shape.bbox().inside(area)]
        for shape in doomed:
            shapes.erase(shape)


for mirror in (False, True):
    def place(x1, y1, x2, y2):
        if mirror:
            x1, x2 = WIDTH - x2, WIDTH - x1
        return db.Box(x1, y1, x2, y2)

    remove(("licon", "mcon", "li", "met1", "via"), place(BL_X - 170, BL_Y - 150, BL_X + 170, BL_Y + 150))
    remove(("mcon",), place(WL_X - 90, WL_Y - 90, WL_X + 90, WL_Y + 90))
    edge.shapes(edge_index["li"]).insert(place(WL_X - 85, P_TAP_LI[1], WL_X + 85, WL_Y + 165))

labels = edge.shapes(edge_index["met1_label"]), edge.shapes(edge_index["met2_label"])
for shapes in labels:
    doomed = [shape for shape in shapes.each() if shape.text_string in ("BL", "BLB", "WL")]
    for shape in doomed:
        shapes.erase(shape)
edge_layout.write(edge_path)

# ------------------------------------------------------------------------------------------------
# Tiling
# ------------------------------------------------------------------------------------------------

# Odd columns mirror about x and odd rows about y, so the columns read BL BLB | BLB BL and pairs of
# rows share a VDDA rail, pairs across a row boundary a VSS rail.
layout = db.Layout()
layout.read(bitcell_path)
bitcell = layout.cell("bitcell")
array = layout.create_cell("array")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
flips = {(0, 0): db.Trans.R0, (1, 0): db.Trans.M90, (0, 1): db.Trans.M0, (1, 1): db.Trans.R180}
for row in range(ROWS):
    for column in range(COLUMNS):
        x = (column + column % 2) * WIDTH
        y = (row + row % 2) * HEIGHT
        array.insert(db.CellInstArray(bitcell.cell_index(), db.Trans(flips[column % 2, row % 2], x, y)))


def box(layer, x1, y1, x2, y2):
    array.shapes(index[layer]).insert(db.Box(x1, y1, x2, y2))


def label(layer, text, x, y):
    array.shapes(index[layer]).insert(db.Text(text, db.Trans(x, y)))


def line_x(column, offset):
    return column * WIDTH + offset if column % 2 == 0 else (column + 1) * WIDTH - offset


def line_y(row, offset):
    return row * HEIGHT + offset if row % 2 == 0 else (row + 1) * HEIGHT - offset


# ------------------------------------------------------------------------------------------------
# Rail straps
# ------------------------------------------------------------------------------------------------

right = COLUMNS * WIDTH
top = ROWS * HEIGHT
rails = {"VSS": [], "VDDA": []}
for boundary in range(ROWS + 1):
    y = boundary * HEIGHT
    name, half = ("VSS", VSS_RAIL) if boundary % 2 == 0 else ("VDDA", VDDA_RAIL)
    rails[name].append((max(y - half, 0), min(y + half, top)))

for name, strap in (("VDDA", VDDA_STRAP), ("VSS", VSS_STRAP)):
    box("met2", strap, 0, strap + STRAP_W, top)
    for low, high in rails[name]:
        box("met1", right, low, strap + STRAP_W, high)
        centre = (low + high) // 20 * 10
        for x in (strap + 200, strap + STRAP_W - 200):
            box("via", x - VIA // 2, centre - VIA // 2, x + VIA // 2, centre + VIA // 2)
    label("met2_label", name, strap + STRAP_W // 2, top // 2)

# ------------------------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------------------------

# bitlines at the periphery edge, word lines at the driver edge
for column in range(COLUMNS):
    label("met2_label", f"BL{column}", line_x(column, BL_X), 200)
    label("met2_label", f"BLB{column}", line_x(column, BLB_X), 200)
for row in range(ROWS):
    label("met1_label", f"WL{row}", 200, line_y(row, WL_Y))

box("boundary", 0, 0, VSS_STRAP + STRAP_W, top)

# ------------------------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------------------------

layout.write(array_path)
extent = array.bbox()
width, height = extent.width() / 1000, extent.height() / 1000
print(f"array {width:.3f} x {height:.3f} um, {width * height:.1f} um2"
      f" ({COLUMNS * ROWS} cells, {COLUMNS * WIDTH * ROWS * HEIGHT / 1e6:.1f} um2 of cells)")
