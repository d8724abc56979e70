#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# run_model.py  block runs, the real-number model and a transistor read
# ------------------------------------------------------------------------------------------------
"""The model bench: simulates the blocks at one corner, runs the model and the controller's bench
with their figures, and compares the model's read access and bitline development with a whole-path
transistor read at the same corner.

Run by signoff as a command bench, in the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP set. Exits 1 when any simulation fails.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import access_pattern as ap  # noqa: E402
import macro_reads  # noqa: E402
import wrdata  # noqa: E402

STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)

# least differential that the model senses: six sigmas of the offset limit
SENSE_SIGMAS = 6
OFFSET_SIGMA_V = 0.008

# Bitline development is timed from the word line at half swing to splits of 10% and 50% of the
# supply, the two points of the bitline block's fit. The 50% interval is judged, and the 10% one is
# printed beside it.
BITLINE_SHARES = (0.1, 0.5)
WORD_LINE = "xm.wl10"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------------

def subckt_names(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def inline(path, seen=None):
    """A project file with its project includes inlined and its .end dropped."""
    seen = set() if seen is None else seen
    path = (ROOT / path) if not pathlib.Path(path).is_absolute() else pathlib.Path(path)
    if path in seen:
        return ""
    seen.add(path)
    if not path.is_file():
        raise BenchError(f"missing file {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.append(inline(match.group(1), seen))
        elif not END.match(line):
            lines.append(line)
    return "\n".join(lines)


def drop_subckts(text, names):
    """Remove the definitions of the named subcircuits, which the netlist under test supplies."""
    kept = []
    skipping = False
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        elif ENDS.match(line):
            skipping = False
    return "\n".join(kept)


def make_deck(title, body_path, env):
    netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    body = drop_subckts(inline(body_path), subckt_names(netlist))
    cells = pathlib.Path(env["PDK_ROOT"]) / STD_CELLS
    if not cells.is_file():
        raise BenchError(f"missing kit cells {cells}")
    return "\n".join([
        f"* {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {cells}",
        body,
        ".end",
        "",
    ])


def run_deck(name, body_path, env, work):
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(make_deck(f"model bench block {name}", body_path, env))
    run_env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT, env=run_env)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    return printed_figures(log.read_text())


def printed_figures(text):
    """Every 'name = number' line of a log; a value that is not a number is left out."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def need(figures, names, block):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{block} printed no {', '.join(missing)}")
    values = [figures[name] for name in names]
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{block} printed a value that is not finite")
    return values


# ------------------------------------------------------------------------------------------------
# Model parameters from the block figures
# ------------------------------------------------------------------------------------------------

def sense_fit(large_ns, small_ns, dv_large, dv_small):
    """T_SA0 at dv_large and TAU_SA of t = T_SA0 + TAU_SA ln(dv_large / dv)."""
    if not 0 < dv_small < dv_large:
        raise BenchError("sense points out of order")
    tau = (small_ns - large_ns) / math.log(dv_large / dv_small)
    if tau <= 0:
        raise BenchError(f"sense delay does not grow at the small differential ({small_ns} ns "
                         f"against {large_ns} ns)")
    return large_ns, tau


def model_parameters(blocks, vdd):
    half_ns, wl_ns, sae_ns = need(blocks["control"],
                                  ["block_half_ns", "block_wl_ns", "block_sae_ns"], "control")
    tau_bl, t_bl = need(blocks["bitline"], ["block_tau_bl_ns", "block_t_bl_ns"], "bitline")
    sense = need(blocks["sense"], ["block_sa_rise_large_ns", "block_sa_fall_large_ns",
                                   "block_sa_rise_small_ns", "block_sa_fall_small_ns"], "sense")
    (bl_min,) = need(blocks["assist"], ["bl_min_v"], "assist")
    (margin,) = need(blocks["wm"], ["write_margin_mv"], "wm")

    # the slower of the two DOUT edges, as the read access takes the worst bit
    dv_large = 0.9 * vdd
    dv_small = 0.25 * vdd
    t_sa0, tau_sa = sense_fit(max(sense[0], sense[1]), max(sense[2], sense[3]), dv_large, dv_small)
    return {
        "T_WL": wl_ns,
        "T_BL": t_bl,
        "TAU_BL": tau_bl,
        "T_SAE": sae_ns,
        "T_SA0": t_sa0,
        "TAU_SA": tau_sa,
        "DV_REF": dv_large,
        "DV_SENSE": SENSE_SIGMAS * OFFSET_SIGMA_V,
        "V_NBL": bl_min,
        "WM_MV": margin,
    }, half_ns


# ------------------------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------------------------

def write_parameters(parameters, vdd, work):
    lines = ["// corner_parameters.svh: written by model/run_model.py for one corner"]
    overrides = ", ".join(f".{name}({value:.6g})" for name, value in parameters.items())
    lines.append(f"`define MODEL_PARAMETERS {overrides}")
    lines.append(f"`define MODEL_VDD {vdd:.6g}")
    lines.append(f"`define MODEL_BITLINE_LOW {BITLINE_SHARES[0]:.6g}")
    lines.append(f"`define MODEL_BITLINE_HIGH {BITLINE_SHARES[1]:.6g}")
    (work / "corner_parameters.svh").write_text("\n".join(lines) + "\n")


def run_model(parameters, vdd, work):
    """Read access, assist depth and bitline development time of the model at one corner."""
    write_parameters(parameters, vdd, work)

    binary = work / "model_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-I", str(work), "-o", str(binary),
                       str(ROOT / "rtl/antler_ctrl.sv"), str(ROOT / "model/antler_buffer_model.sv"),
                       str(ROOT / "model/model_tb.sv")]
    result = subprocess.run(compile_command, cwd=work, capture_output=True, text=True)
    (work / "model_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model did not compile, see {work / 'model_compile.log'}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=work, capture_output=True, text=True)
    (work / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model run failed, see {work / 'model_run.log'}")
    figures = printed_figures(result.stdout)
    if figures.get("model_errors", 1) != 0:
        raise BenchError(f"model read back wrong data, see {work / 'model_run.log'}")
    names = ["model_read_access_ns", "model_nbl_v", "model_bitline_low_ns", "model_bitline_high_ns"]
    access, nbl, low, high = need(figures, names, "model")
    return access, nbl, (low, high)


def run_ctrl_bench(parameters, vdd, work):
    """Failures of the controller's bench against the model on this corner's parameters."""
    write_parameters(parameters, vdd, work)
    binary = work / "ctrl_model_tb.vvp"
    log = work / "ctrl_model_tb.log"
    compile_command = ["iverilog", "-g2012", "-DMODEL_CORNER", "-I", str(work), "-o", str(binary),
                       str(ROOT / "benches/ctrl/ctrl_model_tb.sv"),
                       str(ROOT / "model/antler_buffer_model.sv"), str(ROOT / "rtl/antler_ctrl.sv")]
    result = subprocess.run(compile_command, cwd=work, capture_output=True, text=True)
    (work / "ctrl_model_tb.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"controller bench did not compile, see {work / 'ctrl_model_tb.compile.log'}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=work, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"controller bench stopped with an error, see {log}")
    return bench_failures(result.stdout, log)


def bench_failures(text, log):
    counts = [line for line in text.splitlines() if line.startswith("failures")]
    if len(counts) != 1:
        raise BenchError(f"controller bench printed {len(counts)} failure counts, not one, see {log}")
    match = re.fullmatch(r"failures = (\d+)", counts[0].strip())
    if not match:
        raise BenchError(f"controller bench printed '{counts[0].strip()}', see {log}")
    return int(match.group(1))


# ------------------------------------------------------------------------------------------------
# Transistor read
# ------------------------------------------------------------------------------------------------

def transistor_read(env, work):
    run_deck("read", "model/blocks/read.sp", env, work)
    columns = macro_reads.read_table(str(work / "model_read.dat"))
    slots = ap.model_read()
    bits_right, access_ns = macro_reads.score(columns, slots, ap.PRELOAD["model_read"])
    bits = len(slots) * ap.BITS
    if bits_right != bits:
        raise BenchError(f"transistor read got {bits_right} of {bits} bits right")
    return access_ns


def bitline_split_ns(columns, start_s, word, split_v):
    """Word line at half swing to the slowest column's bitlines split by split_v, in ns.

    columns holds time, vdd, the word line and bl0 to blb15; start_s is the access clock edge. Each
    column must split in the direction of its bit of word (a 1 pulls BLB down).
    """
    needed = ["time", "vdd", WORD_LINE]
    needed += [f"xm.{line}{bit}" for bit in range(ap.BITS) for line in ("bl", "blb")]
    missing = [name for name in needed if name not in columns]
    if missing:
        raise BenchError(f"bitline record lacks {' '.join(missing)}")
    time = columns["time"]
    if len(time) < 2 or any(b <= a for a, b in zip(time, time[1:])):
        raise BenchError("bitline record: time does not increase")
    supply = sorted(columns["vdd"])[len(columns["vdd"]) // 2]
    if not 0 < split_v < supply:
        raise BenchError(f"split {split_v} V is not inside the supply of {supply} V")

    rises = [t for t in wrdata.crossings(time, columns[WORD_LINE], supply / 2) if t >= start_s]
    if not rises:
        raise BenchError("the word line never rose through half the supply")
    opened = rises[0]

    slowest = 0.0
    for bit in range(ap.BITS):
        sign = 1.0 if (word >> bit) & 1 else -1.0
        split = [sign * (high - low)
                 for high, low in zip(columns[f"xm.bl{bit}"], columns[f"xm.blb{bit}"])]
        if abs(wrdata.value_at(time, split, opened)) >= split_v:
            raise BenchError(f"column {bit} was already split when the word line opened")
        reached = [t for t in wrdata.crossings(time, split, split_v) if t > opened]
        if not reached:
            raise BenchError(f"column {bit} never split by {split_v} V towards its data")
        slowest = max(slowest, reached[0] - opened)
    return slowest * 1e9


def transistor_bitline(work):
    columns = wrdata.read_columns(work / "model_bitlines.dat", min_rows=2)
    for name in ("time", "clk", "vdd"):
        if name not in columns:
            raise BenchError(f"bitline record lacks {name}")
    supply = sorted(columns["vdd"])[len(columns["vdd"]) // 2]
    ((slot, _row, word),) = ap.expected_reads(ap.model_read(), ap.PRELOAD["model_read"])
    nominal = ap.slot_start_ns(slot) * 1e-9
    edges = [t for t in wrdata.crossings(columns["time"], columns["clk"], supply / 2)
             if nominal <= t <= nominal + macro_reads.EDGE_WINDOW_NS * 1e-9]
    if not edges:
        raise BenchError("bitline record has no access clock edge")
    return tuple(bitline_split_ns(columns, edges[0], word, share * supply)
                 for share in BITLINE_SHARES)


def error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise BenchError("transistor figure is not positive")
    return abs(model_ns - transistor_ns) / transistor_ns * 100.0


# ------------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------------

def main():
    env = dict(os.environ)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
        if not env.get(name):
            print(f"run_model: {name} is not set", file=sys.stderr)
            return 1
    work = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    try:
        blocks = {
            "control": run_deck("control", "model/blocks/control.sp", env, work),
            "bitline": run_deck("bitline", "model/blocks/bitline.sp", env, work),
            "sense": run_deck("sense", "model/blocks/sense.sp", env, work),
            "assist": run_deck("assist", "benches/assist.sp", env, work),
            "wm": run_deck("wm", "benches/wm.sp", env, work),
        }
        parameters, _half_ns = model_parameters(blocks, vdd)
        model_ns, model_nbl, model_bitline_ns = run_model(parameters, vdd, work)
        ctrl_failures = run_ctrl_bench(parameters, vdd, work)
        transistor_ns = transistor_read(env, work)
        error = error_pct(model_ns, transistor_ns)
        transistor_bitline_ns = transistor_bitline(work)
        bitline_low_error = error_pct(model_bitline_ns[0], transistor_bitline_ns[0])
        bitline_error = error_pct(model_bitline_ns[1], transistor_bitline_ns[1])
    except (BenchError, macro_reads.BadInput, wrdata.WrdataError, OSError, ValueError) as problem:
        print(f"run_model: {problem}", file=sys.stderr)
        return 1

    print(f"model_read_access_ns = {model_ns:.4f}")
    print(f"transistor_read_access_ns = {transistor_ns:.4f}")
    print(f"read_access_error_pct = {error:.3f}")
    print(f"assist_depth_v = {model_nbl:.4f}")
    print(f"write_margin_mv = {parameters['WM_MV']:.2f}")
    print(f"model_bitline_low_ns = {model_bitline_ns[0]:.4f}")
    print(f"transistor_bitline_low_ns = {transistor_bitline_ns[0]:.4f}")
    print(f"model_bitline_high_ns = {model_bitline_ns[1]:.4f}")
    print(f"transistor_bitline_high_ns = {transistor_bitline_ns[1]:.4f}")
    print(f"bitline_low_error_pct = {bitline_low_error:.3f}")
    print(f"bitline_error_pct = {bitline_error:.3f}")
    print(f"ctrl_failures = {ctrl_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
