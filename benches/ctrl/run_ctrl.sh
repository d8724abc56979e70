#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# run_ctrl.sh  controller bench against the model, and reset test
# ------------------------------------------------------------------------------------------------

set -u -o pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/ctrl_bench}
mkdir -p "$work" || exit 1
work=$(cd "$work" && pwd)
cd "$root" || exit 1

# ------------------------------------------------------------------------------------------------
# Compile and run one bench
# ------------------------------------------------------------------------------------------------

# Bench lines go to a log of their own. Only failures, unknowns and the model's own messages are
# echoed, with any equals sign replaced, so that nothing but the two figures reads like a figure.
simulate() {
  local name=$1 figure=$2
  shift 2
  rm -f "$work/$name.vvp" "$work/$name.log"

  if ! iverilog -g2012 -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1; then
    echo "error: $name does not compile (log in $work/$name.compile.log)" >&2
    sed 's/^/  /' "$work/$name.compile.log" >&2
    return 1
  fi

  if ! vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1; then
    echo "error: $name stopped with an error (log in $work/$name.log)" >&2
    grep -E '^(FAIL|UNKNOWN|model)' "$work/$name.log" | tr '=' ':'
    tail -n 5 "$work/$name.log" >&2
    return 1
  fi

  grep -E '^(FAIL|UNKNOWN|model)' "$work/$name.log" | tr '=' ':'

  local count
  count=$(grep -c -E "^$figure = [0-9]+\$" "$work/$name.log")
  if [ "$count" != 1 ]; then
    echo "error: $name printed $count lines of $figure, not one" >&2
    return 1
  fi
  return 0
}

# ------------------------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------------------------

status=0

simulate ctrl_model_tb failures \
  benches/ctrl/ctrl_model_tb.sv model/antler_buffer_model.sv rtl/antler_ctrl.sv || status=1

simulate ctrl_reset_tb reset_unknowns \
  benches/ctrl/ctrl_reset_tb.sv rtl/antler_ctrl.sv || status=1

if [ "$status" != 0 ]; then
  exit 1
fi

grep -E '^failures = [0-9]+$' "$work/ctrl_model_tb.log"
grep -E '^reset_unknowns = [0-9]+$' "$work/ctrl_reset_tb.log"
