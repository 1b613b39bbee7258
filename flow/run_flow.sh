#!/usr/bin/env bash
# One controller through the stock flow, then timed at the slow and fast corners:
# flow/run_flow.sh ramp_ctrl | ramp_array_ctrl COLUMNS
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
design=${1:?usage: flow/run_flow.sh DESIGN [COLUMNS]}
columns=${2:-}
config=$root/flow/$design.mk
constraints=$root/flow/$design.sdc
work=$root/build/flow/$design
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

fail() {
  echo "flow: $1" >&2
  if [ -f "$2" ]; then
    tail -n 30 "$2" >&2
  fi
  exit 1
}

[ -f "$config" ] || fail "no flow configuration $config" ""
[ -f "$constraints" ] || fail "no constraints $constraints" ""

# Empty the work folder first, so that a stale result is never timed.
rm -rf "$work"
mkdir -p "$work"

# stock flow, without its lvs target, on the threads its configuration sets
flow_make=(make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work")
"${flow_make[@]}" finish > "$work/flow.log" 2>&1 || fail "the stock flow failed" "$work/flow.log"
results=$work/results/sky130hd/$design/base

# sign-off timing, one corner a session
libraries=$("${flow_make[@]}" -s print-SLOW_LIB_FILES print-FAST_LIB_FILES) \
  || fail "cannot read the corner libraries from $config" ""
slow_lib=$(sed -n 's/^SLOW_LIB_FILES: *//p' <<< "$libraries")
fast_lib=$(sed -n 's/^FAST_LIB_FILES: *//p' <<< "$libraries")
for corner in slow fast; do
  lib_var=${corner}_lib
  [ -f "${!lib_var}" ] || fail "no Liberty for the $corner corner (${!lib_var})" ""
  RESULTS_DIR=$results SDC_FILE=$constraints STA_LIB_FILE=${!lib_var} \
    openroad -threads 2 -exit -no_init "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed" "$work/sta_$corner.log"
done

python3 "$root/flow/flow_report.py" "$work" "$design" ${columns:+--columns "$columns"}
