# ------------------------------------------------------------------------------------------------
# wrdata.py  reader of ngspice wrdata tables
# ------------------------------------------------------------------------------------------------
"""Columns of a file written by wrdata with wr_singlescale and wr_vecnames, and readings of them."""

import math
import os
import pathlib


class WrdataError(Exception):
    pass


def read_columns(path, names=(), min_rows=1):
    """Every column as a list of floats, keyed by its vector name in lower case, with v(x) read as x.

    Fails on a missing or empty file, a row of the wrong width, a value that is not a finite number,
    fewer than min_rows rows, or a missing column of names.
    """
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise WrdataError(f"cannot read {path}: {error}")
    lines = [line.split() for line in lines if line.strip()]
    if not lines:
        raise WrdataError(f"{path} is empty")

    header = [name.lower() for name in lines[0]]
    header = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header]
    missing = [name for name in names if name not in header]
    if missing:
        raise WrdataError(f"{path} lacks the columns {', '.join(missing)}")

    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WrdataError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WrdataError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{path}:{number}: not a finite number")
        for name, value in zip(header, values):
            columns[name].append(value)
    rows = len(lines) - 1
    if rows < min_rows:
        raise WrdataError(f"{path} holds {rows} points, fewer than {min_rows}")
    return columns


def bench_table(path, name):
    """path if given, else the file name in the run folder that signoff gives in SIGNOFF_DIR."""
    if path:
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WrdataError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def value_at(time, values, t):
    """Linear interpolation; t must lie inside the record."""
    if t < time[0] or t > time[-1]:
        raise WrdataError(f"time {t * 1e9:.3f} ns outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= t:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (t - time[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, rising=True):
    """Times at which values cross level in the direction asked, by linear interpolation."""
    found = []
    for index in range(1, len(time)):
        a, b = values[index - 1], values[index]
        if (a < level <= b) if rising else (a > level >= b):
            share = (level - a) / (b - a)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found
