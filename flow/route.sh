#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# route.sh  antler_ctrl through ORFS to the routed netlist
# ------------------------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow

fail() {
  echo "route: $*" >&2
  exit 1
}

# ------------------------------------------------------------------------------------------------
# Tools and kit
# ------------------------------------------------------------------------------------------------

for tool in make openroad yosys klayout; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile under FLOW_HOME"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "no sky130A under PDK_ROOT"

# ------------------------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------------------------

# Earlier results are removed, so that a failed run leaves no routed netlist behind for make or
# the benches to take. HOME points into the work folder because KLayout and OpenROAD keep
# settings there.
orfs=$work/orfs
rm -rf "$orfs" "$work/home"
mkdir -p "$orfs" "$work/home"
cd "$orfs"

# A parallel make above this script would hand its job server to the flow
unset MAKEFLAGS MFLAGS MAKELEVEL

export HOME=$work/home
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { rm -rf "$orfs/results"; fail "flow failed, see $work/flow.log"; }
