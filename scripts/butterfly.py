#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# butterfly.py  read SNM from the butterfly curves
# ------------------------------------------------------------------------------------------------

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import wrdata  # noqa: E402

DATA_FILE = "butterfly.dat"
COLUMNS = ("in_a", "out_a", "in_b", "out_b")
MIN_POINTS = 20
GRID_POINTS = 4001


class ButterflyError(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------------------------

def read_curves(path):
    """Return (in_a, out_a, in_b, out_b) as arrays from a wrdata file with vector names."""
    try:
        columns = wrdata.read_columns(path, COLUMNS, MIN_POINTS)
    except wrdata.WrdataError as error:
        raise ButterflyError(str(error))
    return tuple(np.array(columns[name]) for name in COLUMNS)


# ------------------------------------------------------------------------------------------------
# Largest squares
# ------------------------------------------------------------------------------------------------

def along_diagonals(swept, driven, name, swept_is_x):
    """Parametrise one transfer curve by c = x - y, which grows strictly along the diagonal."""
    order = np.argsort(swept, kind="stable")
    swept, driven = swept[order], driven[order]
    if np.any(np.diff(swept) <= 0):
        raise ButterflyError(f"curve {name} repeats a swept value")
    x, y = (swept, driven) if swept_is_x else (driven, swept)
    c = x - y
    if not swept_is_x:
        c, x = c[::-1], x[::-1]
    if np.any(np.diff(c) <= 0):
        raise ButterflyError(f"curve {name} is not a falling transfer curve")
    return c, x


def lobe_squares(in_a, out_a, in_b, out_b):
    """Sides of the largest squares in the two lobes, (upper left, lower right).

    The plane is (x, y) = (QB, Q). Half a gives Q from QB, half b gives QB from Q. Along each line
    x - y = c the horizontal distance between the curves is the side of the square whose diagonal
    joins them, and that square lies inside the lobe because both curves fall monotonically.
    """
    c_a, x_a = along_diagonals(in_a, out_a, "a", swept_is_x=True)
    c_b, x_b = along_diagonals(in_b, out_b, "b", swept_is_x=False)

    low, high = max(c_a[0], c_b[0]), min(c_a[-1], c_b[-1])
    if not high > low:
        raise ButterflyError("the curves share no diagonal")
    c = np.linspace(low, high, GRID_POINTS)
    side = np.interp(c, c_a, x_a) - np.interp(c, c_b, x_b)

    # The upper-left lobe is where curve a lies beyond curve b (positive side). A cell with a
    # single stable state leaves one sign out.
    if not np.any(side > 0) or not np.any(side < 0):
        raise ButterflyError("one lobe is missing: the cell is not bistable")
    return float(np.max(side)), float(-np.min(side))


# ------------------------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("butterfly.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        upper, lower = lobe_squares(*read_curves(os.path.join(folder, DATA_FILE)))
    except ButterflyError as error:
        print(f"butterfly.py: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {1000 * min(upper, lower):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
