#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# make_plots.py  datasheet plots from the plot runs
# ------------------------------------------------------------------------------------------------

import argparse
import glob
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import butterfly  # noqa: E402
import wrdata  # noqa: E402

MIN_POINTS = 20
MAX_PNG_BYTES = 120_000
FIGURE_SIZE = (8.0, 5.0)
FIRST_SLOT_END = 19e-9
DPI = 100

HEADER = re.compile(r"^\* run at (\w+), ([-+0-9.eE]+) V, ([-+0-9.eE]+) C(.*)$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------------------------

def run_folder(runs, bench, data_file):
    """The one run of BENCH under the signoff output folder RUNS that holds DATA_FILE."""
    pattern = os.path.join(runs, "spec", bench, "*", data_file)
    found = sorted(glob.glob(pattern))
    if not found:
        raise PlotError(f"no run of {bench} with {data_file} under {runs}")
    if len(found) > 1:
        raise PlotError(f"{len(found)} runs of {bench} under {runs}, expected one")
    return os.path.dirname(found[0])


def run_conditions(folder):
    """(process, vdd, temp, rest) from the first line of the run's deck."""
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as handle:
            first = handle.readline().rstrip("\n")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    match = HEADER.match(first)
    if not match:
        raise PlotError(f"{path}: no run header in {first!r}")
    process, vdd, temp, rest = match.groups()
    return process, float(vdd), float(temp), rest.strip(" ,")


def check_conditions(folder, vdd, temp):
    """Conditions of the run, which must be tt, nominal devices, the plot's supply and temperature."""
    process, run_vdd, run_temp, rest = run_conditions(folder)
    if process != "tt":
        raise PlotError(f"{folder} ran at {process}, expected tt")
    with open(os.path.join(folder, "run.sp")) as handle:
        if ".param MC_MM_SWITCH=0" not in handle.read():
            raise PlotError(f"{folder} ran with mismatch, expected nominal devices")
    if not math.isclose(run_vdd, vdd, abs_tol=1e-6) or not math.isclose(run_temp, temp, abs_tol=1e-6):
        raise PlotError(f"{folder} ran at {run_vdd} V, {run_temp} C, expected {vdd} V, {temp} C")
    words = f"{process}, {run_vdd:g} V, {run_temp:g} C"
    return words + (f", {rest}" if rest else "")


def log_figure(folder, name):
    """The one value printed as NAME = NUMBER in the run's log."""
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    values = []
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            values.append(float(match.group(2)))
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} lines '{name} = number', expected one")
    if not math.isfinite(values[0]):
        raise PlotError(f"{path}: {name} is not finite")
    return values[0]


# ------------------------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns NAMES of a wrdata file written with wr_singlescale and wr_vecnames, as a dict."""
    try:
        columns = wrdata.read_columns(path, names, MIN_POINTS)
    except wrdata.WrdataError as error:
        raise PlotError(str(error))
    return {name: np.array(columns[name]) for name in names}


# ------------------------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------------------------

def crossing(time, values, level, rising, after=None):
    """First time after AFTER at which VALUES crosses LEVEL in the given direction, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    for index in edges:
        start, end = values[index], values[index + 1]
        moment = time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])
        if after is None or moment >= after:
            return float(moment)
    direction = "rising" if rising else "falling"
    since = f" after {after:g}" if after is not None else ""
    raise PlotError(f"no {direction} crossing of {level:g}{since}")


def lobe_boxes(in_a, out_a, in_b, out_b):
    """Largest square of each lobe as (x, y, side), upper left first, in the plane (QB, Q).

    The side is the one that butterfly.lobe_squares finds. Along the diagonal x - y = c where it
    is largest, the two curve points are opposite corners of the square.
    """
    c_a, x_a = butterfly.along_diagonals(in_a, out_a, "a", swept_is_x=True)
    c_b, x_b = butterfly.along_diagonals(in_b, out_b, "b", swept_is_x=False)
    low, high = max(c_a[0], c_b[0]), min(c_a[-1], c_b[-1])
    if not high > low:
        raise PlotError("the curves share no diagonal")
    c = np.linspace(low, high, butterfly.GRID_POINTS)
    corner_a = np.interp(c, c_a, x_a)
    corner_b = np.interp(c, c_b, x_b)
    side = corner_a - corner_b
    if not np.any(side > 0) or not np.any(side < 0):
        raise PlotError("one lobe is missing: the cell is not bistable")

    boxes = []
    for index in (int(np.argmax(side)), int(np.argmin(side))):
        x = min(corner_a[index], corner_b[index])
        boxes.append((float(x), float(x - c[index]), float(abs(side[index]))))
    return boxes


def trial_passed(data, path):
    """A trial writes a 0 into row 0 and then a 1: QB high at the end of the first slot, low at the end."""
    time, qb, half = data["time"], data["qb"], 0.5 * data["vdda"][-1]
    if time[-1] < FIRST_SLOT_END:
        raise PlotError(f"{path}: the trial ends before its first slot does")
    first = np.interp(FIRST_SLOT_END, time, qb)
    return bool(first > half and qb[-1] < half)


def bisect_trials(folder):
    """Trials of the write-margin replay in order, as dicts with the level and the verdict."""
    paths = glob.glob(os.path.join(folder, "trial_*.dat"))
    numbers = []
    for path in paths:
        match = re.fullmatch(r"trial_(\d+)\.dat", os.path.basename(path))
        if not match:
            raise PlotError(f"{path}: not a trial file name")
        numbers.append(int(match.group(1)))
    if not numbers:
        raise PlotError(f"no trial files in {folder}")
    if sorted(numbers) != list(range(1, len(numbers) + 1)):
        raise PlotError(f"{folder}: trials {sorted(numbers)} are not numbered 1 to {len(numbers)}")

    trials = []
    for number in range(1, len(numbers) + 1):
        path = os.path.join(folder, f"trial_{number}.dat")
        data = read_wrdata(path, ("time", "qb", "wl", "vdda", "wl_rise", "passed"))
        rise = data["wl_rise"]
        marked = data["passed"]
        if np.ptp(rise) > 1e-12 or np.ptp(marked) > 0 or marked[0] not in (0.0, 1.0):
            raise PlotError(f"{path}: level or verdict changes within the trial")
        passed = trial_passed(data, path)
        if passed != bool(marked[0]):
            verdict = "passes" if passed else "fails"
            raise PlotError(f"{path}: the waveform {verdict}, the search said otherwise")
        trials.append({"number": number, "rise": float(rise[0]), "passed": passed, "data": data})
    return trials


def found_rise(trials):
    """Middle of the last interval between the lowest passing and the highest failing level."""
    passes = [trial["rise"] for trial in trials if trial["passed"]]
    fails = [trial["rise"] for trial in trials if not trial["passed"]]
    if not passes or not fails:
        raise PlotError("the trials need a pass and a failure to bracket the level")
    low, high = max(fails), min(passes)
    if not low < high:
        raise PlotError(f"a level of {low:g} V failed above a pass at {high:g} V")
    return (low + high) / 2


# ------------------------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    size = os.path.getsize(path)
    if size > MAX_PNG_BYTES:
        raise PlotError(f"{path} is {size} bytes, more than {MAX_PNG_BYTES}")


def draw_butterfly(runs, out):
    folder = run_folder(runs, "plot_butterfly", "butterfly.dat")
    words = check_conditions(folder, 1.95, 125)
    try:
        in_a, out_a, in_b, out_b = butterfly.read_curves(os.path.join(folder, "butterfly.dat"))
    except butterfly.ButterflyError as error:
        raise PlotError(str(error))
    boxes = lobe_boxes(in_a, out_a, in_b, out_b)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(in_a, out_a, color="tab:blue", label="Q against forced QB")
    axes.plot(out_b, in_b, color="tab:orange", label="QB against forced Q")
    for (x, y, side), colour in zip(boxes, ("tab:green", "tab:red")):
        axes.add_patch(plt.Rectangle((x, y), side, side, fill=False, color=colour, linewidth=1.5))
        axes.annotate(f"{1000 * side:.0f} mV", (x + side / 2, y + side / 2), ha="center",
                      va="center", color=colour, fontsize=10)
    snm = min(side for _, _, side in boxes)
    axes.set_xlabel("QB (V)")
    axes.set_ylabel("Q (V)")
    axes.set_aspect("equal")
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(f"Read butterfly of the accessed cell, plot_butterfly on the snm.sp rig\n"
                   f"{words}, nominal devices, read SNM {1000 * snm:.0f} mV (smaller square)")
    figure.tight_layout()
    save(figure, out)
    plt.close(figure)
    return folder


def draw_write_margin(runs, out):
    folder = run_folder(runs, "plot_write_margin", "trial_1.dat")
    words = check_conditions(folder, 1.4, -40)
    _, vdd, _, _ = run_conditions(folder)
    trials = bisect_trials(folder)
    rise = found_rise(trials)
    margin_mv = log_figure(folder, "write_margin_mv")
    if abs(-1000 * rise - margin_mv) > 0.5:
        raise PlotError(f"the trials bracket {-1000 * rise:.1f} mV, the search printed {margin_mv:.1f} mV")

    plt = pyplot()
    figure, (waves, levels) = plt.subplots(1, 2, figsize=FIGURE_SIZE, gridspec_kw={"width_ratios": [2, 1]})
    for trial in trials:
        data = trial["data"]
        colour, line, verdict = ("tab:blue", "-", "writes") if trial["passed"] else ("tab:red", "--", "fails")
        waves.plot(1e9 * data["time"], data["qb"], color=colour, linestyle=line, linewidth=1.2,
                   label=f"{trial['number']}: WL {vdd + trial['rise']:.3f} V, {verdict}")
    waves.set_xlabel("time (ns)")
    waves.set_ylabel("QB of row 0 (V)")
    waves.legend(loc="center right", fontsize=7)

    for trial in trials:
        marker = ("o", "tab:blue") if trial["passed"] else ("x", "tab:red")
        levels.plot(trial["number"], vdd + trial["rise"], marker[0], color=marker[1], markersize=7)
    levels.axhline(vdd + rise, color="black", linewidth=1)
    levels.annotate(f"found {vdd + rise:.3f} V\nmargin {margin_mv:.0f} mV", (0.5, vdd + rise),
                    xytext=(0, 6), textcoords="offset points", fontsize=8, va="bottom")
    levels.set_xlabel("trial")
    levels.set_ylabel("WL level (V)")
    levels.set_xticks([trial["number"] for trial in trials])
    levels.set_xlim(0.3, len(trials) + 0.7)

    figure.suptitle(f"Write-margin search, plot_write_margin on the write_margin.sp rig\n"
                    f"{words}, nominal devices, o writes, x fails")
    figure.tight_layout()
    save(figure, out)
    plt.close(figure)
    return folder


def draw_nbl(runs, out):
    folder = run_folder(runs, "plot_nbl", "nbl.dat")
    words = check_conditions(folder, 1.4, -40)
    _, vdd, _, _ = run_conditions(folder)
    data = read_wrdata(os.path.join(folder, "nbl.dat"), ("time", "bl", "boost", "wl", "q", "qb"))
    if np.max(data["boost"]) < 0.5 * vdd:
        raise PlotError(f"{folder}: BOOST never rose, the write ran without the assist")
    lowest = int(np.argmin(data["bl"]))

    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    time = 1e9 * data["time"]
    axes.plot(time, data["wl"], color="tab:gray", label="WL0")
    axes.plot(time, data["boost"], color="tab:purple", label="BOOST")
    axes.plot(time, data["bl"], color="tab:red", linewidth=1.6, label="BL (written 0)")
    axes.plot(time, data["q"], color="tab:blue", label="Q, row 0")
    axes.plot(time, data["qb"], color="tab:green", label="QB, row 0")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.annotate(f"BL {1000 * data['bl'][lowest]:.0f} mV", (time[lowest], data["bl"][lowest]),
                  xytext=(10, -4), textcoords="offset points", fontsize=8, color="tab:red", va="top")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.legend(loc="center right", fontsize=8)
    axes.set_title(f"Negative-bitline write of 0 into row 0, plot_nbl on the write_column.sp rig\n"
                   f"{words}, ASSIST high, extracted bitcell and column, nominal devices")
    figure.tight_layout()
    save(figure, out)
    plt.close(figure)
    return folder


READ_EDGE_NS = 70.0
READ_WINDOW_NS = (68.0, 79.0)


def draw_read(runs, out):
    folder = run_folder(runs, "plot_read", "read.dat")
    words = check_conditions(folder, 1.8, 27)
    _, vdd, _, _ = run_conditions(folder)
    data = read_wrdata(os.path.join(folder, "read.dat"), ("time", "clk", "wl", "bl", "blb", "sae", "dout"))
    after = (READ_EDGE_NS - 2.5) * 1e-9
    edge = crossing(data["time"], data["clk"], vdd / 2, rising=True, after=after)
    valid = crossing(data["time"], data["dout"], vdd / 2, rising=True, after=after)

    plt = pyplot()
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=FIGURE_SIZE)
    time = 1e9 * data["time"]
    window = (time >= READ_WINDOW_NS[0]) & (time <= READ_WINDOW_NS[1])
    top.plot(time[window], data["clk"][window], color="black", label="CLK")
    top.plot(time[window], data["wl"][window], color="tab:gray", label="WL10")
    middle.plot(time[window], data["bl"][window], color="tab:blue", label="BL0")
    middle.plot(time[window], data["blb"][window], color="tab:red", label="BLB0")
    bottom.plot(time[window], data["sae"][window], color="tab:purple", label="SAE")
    bottom.plot(time[window], data["dout"][window], color="tab:green", label="DOUT0")
    for axes in (top, middle, bottom):
        axes.set_ylabel("V")
        axes.legend(loc="center right", fontsize=7)
        for moment in (edge, valid):
            axes.axvline(1e9 * moment, color="black", linewidth=0.6, linestyle=":")
    bottom.annotate(f"CLK to DOUT0 {1e9 * (valid - edge):.2f} ns", (1e9 * valid, vdd / 2),
                    xytext=(6, 0), textcoords="offset points", fontsize=8, va="center")
    bottom.set_xlabel("time (ns)")
    bottom.set_xlim(*READ_WINDOW_NS)
    top.set_title(f"Read of row 10 (bit 0 holds 1), plot_read on the read_path.sp macro rig\n"
                  f"{words}, transistors, extracted bitcell and column, nominal devices")
    figure.tight_layout()
    save(figure, out)
    plt.close(figure)
    return folder


PLOTS = {
    "butterfly": draw_butterfly,
    "write_margin": draw_write_margin,
    "nbl": draw_nbl,
    "read": draw_read,
}


# ------------------------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the plot runs.")
    parser.add_argument("--runs", default="build/signoff",
                        help="folder holding plots_NAME, the signoff output of each plot's run")
    parser.add_argument("--out", default="doc", help="folder for NAME.png")
    parser.add_argument("plots", nargs="*", default=list(PLOTS), help=f"some of {', '.join(PLOTS)}")
    arguments = parser.parse_args()

    status = 0
    for name in arguments.plots:
        if name not in PLOTS:
            print(f"make_plots.py: no plot {name}", file=sys.stderr)
            status = 1
            continue
        out = os.path.join(arguments.out, f"{name}.png")
        try:
            folder = PLOTS[name](os.path.join(arguments.runs, f"plots_{name}"), out)
        except PlotError as error:
            print(f"make_plots.py: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{out} from {folder}")
    return status


if __name__ == "__main__":
    sys.exit(main())
