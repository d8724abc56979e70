#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# tap_distance.py  worst distance from diffusion to its well tap
# ------------------------------------------------------------------------------------------------

import math
import os
import sys

import klayout.db as db

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
LICON = (66, 44)

# The distance is Euclidean, from any point of a diffusion to the nearest tap contact. Each contact
# grows by a polygon inscribed in the circle of that radius, so a slanted distance reads high by at
# most 1 / cos(pi / SIDES) (0.03% at 128) and one along x or y is exact.
SIDES      = 128
RESOLUTION = 1       # bisection step, dbu


def fail(message):
    print(f"tap_distance: {message}", file=sys.stderr)
    sys.exit(1)


def read(path, name):
    if not os.path.isfile(path):
        fail(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    if name is not None:
        if not layout.has_cell(name):
            fail(f"{path} has no cell {name}")
        return layout, layout.cell(name)
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells")
    return layout, tops[0]


def disk(radius):
    """A polygon inscribed in the circle of this radius (dbu)."""
    points = [db.Point(int(round(radius * math.cos(2 * math.pi * k / SIDES))),
                       int(round(radius * math.sin(2 * math.pi * k / SIDES))))
              for k in range(SIDES)]
    return db.Polygon(points)


def covered(diffusion, contacts, radius):
    if radius == 0:
        return (diffusion - contacts).is_empty()
    reach = contacts.minkowski_sum(disk(radius)) + contacts
    return (diffusion - reach.merged()).is_empty()


def distance(diffusion, contacts, dbu):
    """Farthest point of diffusion from the nearest of contacts, in um."""
    if covered(diffusion, contacts, 0):
        return 0.0

    # Small radii are cheap, so the upper bound doubles from 1 um before the bisection.
    low, high = 0, int(round(1.0 / dbu))
    while not covered(diffusion, contacts, high):
        low, high = high, 2 * high
    while high - low > RESOLUTION:
        middle = (low + high) // 2
        if covered(diffusion, contacts, middle):
            high = middle
        else:
            low = middle
    return high * dbu


def worst_distances(layout, top):
    """Distances of n diffusion to p-tap contacts and of p diffusion (in nwell) to n-tap contacts,
    as the kit's latch-up rules pair them. A kind of diffusion that is not drawn gives None."""
    def flat(number):
        return db.Region(top.begin_shapes_rec(layout.layer(*number))).merged()

    well = flat(NWELL)
    diffusion = flat(DIFF)
    if diffusion.is_empty():
        fail("no diffusion (65/20)")
    taps = flat(TAP)
    contacts = flat(LICON).inside(taps)
    if contacts.is_empty():
        fail("no tap contact (66/44 on 65/44)")

    figures = {}
    for name, kind, tap_kind, own in (("ndiff_ptap_um", diffusion - well, "p-tap", contacts.outside(well)),
                                      ("pdiff_ntap_um", diffusion & well, "n-tap", contacts.inside(well))):
        if kind.is_empty():
            figures[name] = None
            continue
        if own.is_empty():
            fail(f"{name.split('_')[0]} is drawn and no {tap_kind} contact is")
        figures[name] = distance(kind, own, layout.dbu)
    return figures


def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: tap_distance.py LAYOUT.gds [CELL]")
    layout, top = read(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None)
    figures = worst_distances(layout, top)
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.3f}")
    print(f"tap_distance_um = {max(value for value in figures.values() if value is not None):.3f}")


if __name__ == "__main__":
    main()
