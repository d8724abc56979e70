#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# run_flow.sh  antler_ctrl through ORFS to routed slack
# ------------------------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# ------------------------------------------------------------------------------------------------
# Tools and kit
# ------------------------------------------------------------------------------------------------

for tool in make openroad yosys klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile under FLOW_HOME"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "no sky130A under PDK_ROOT"

# ------------------------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------------------------

# Earlier results are removed so that no stale report is read. HOME points into the work folder
# because KLayout and OpenROAD keep settings there.
orfs=$work/orfs
rm -rf "$orfs" "$work/home"
mkdir -p "$orfs" "$work/home"
cd "$orfs"

# A parallel make above this script would hand its job server to the flow
unset MAKEFLAGS MFLAGS MAKELEVEL

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2)
export HOME=$work/home

"${flow[@]}" finish > "$work/flow.log" 2>&1 || fail "flow failed, see $work/flow.log"

# ------------------------------------------------------------------------------------------------
# Routed timing and figures
# ------------------------------------------------------------------------------------------------

logs=$orfs/logs/sky130hd/antler_ctrl/base
"${flow[@]}" run RUN_SCRIPT="$root/flow/report_timing.tcl" RUN_LOG_NAME_STEM=7_timing \
  > "$work/timing.log" 2>&1 || fail "timing report failed, see $work/timing.log"

python3 "$root/flow/flow_figures.py" --timing "$logs/7_timing.log" --route "$logs/5_2_route.log" \
  --corners slow fast
