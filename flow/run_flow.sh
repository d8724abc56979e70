#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# run_flow.sh  routed slack and violations of the built antler_ctrl
# ------------------------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow/report}

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# ------------------------------------------------------------------------------------------------
# Routed design of the build
# ------------------------------------------------------------------------------------------------

# The design is routed once, by make ctrl (flow/route.sh). This bench times that routing, whose
# netlist the transistor benches simulate, and does not route a second time.
orfs=$root/build/flow/orfs
results=$orfs/results/sky130hd/antler_ctrl/base
logs=$orfs/logs/sky130hd/antler_ctrl/base
simulated=$root/build/ctrl/antler_ctrl.spice

for tool in make openroad python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile under FLOW_HOME"
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.v" "$logs/5_2_route.log" "$simulated"; do
  [ -f "$file" ] || fail "no $file, run make ctrl first"
done

python3 "$root/scripts/instance_check.py" --top antler_ctrl "$results/6_final.v" "$simulated" \
  || fail "the simulated controller is not the routed one"

# ------------------------------------------------------------------------------------------------
# Routed timing and figures
# ------------------------------------------------------------------------------------------------

mkdir -p "$work/home"
export HOME=$work/home
unset MAKEFLAGS MFLAGS MAKELEVEL

# The report log goes to the bench's own folder, so the build is only read
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" LOG_DIR="$work" \
  RUN_SCRIPT="$root/flow/report_timing.tcl" RUN_LOG_NAME_STEM=7_timing run \
  > "$work/timing.log" 2>&1 || fail "timing report failed, see $work/timing.log"

python3 "$root/flow/flow_figures.py" --timing "$work/7_timing.log" --route "$logs/5_2_route.log" \
  --corners slow fast
