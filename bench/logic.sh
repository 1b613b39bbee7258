#!/bin/bash
# Runs one of the controller's Icarus benches: bench/logic.sh logic|reset [output folder]
set -u

mode=${1:-}
root=$(pwd)
out=${2:-${SIGNOFF_DIR:-build/logic}}

case "$mode" in
    logic)
        sources="bench/logic_tb.sv bench/logic_case.sv bench/adc_model.sv logic/ramp_ctrl.sv model/ramp_model.sv"
        figure="failures"
        ending="logic bench ended"
        ;;
    reset)
        sources="bench/logic_reset_tb.sv logic/ramp_ctrl.sv"
        figure="unknown_outputs"
        ending="logic reset test ended"
        ;;
    *)
        echo "usage: bench/logic.sh logic|reset [output folder]" >&2
        exit 2
        ;;
esac

mkdir -p "$out" || exit 1
log="$out/$mode.log"

# compile
if ! iverilog -g2012 -o "$out/$mode.vvp" $sources > "$out/$mode.compile.log" 2>&1; then
    cat "$out/$mode.compile.log" >&2
    echo "logic.sh: $mode does not compile" >&2
    exit 1
fi

# simulate
(cd "$out" && vvp -n "$mode.vvp" "+cases=$root/tests/cases") > "$log" 2>&1
status=$?

# A figure counts only from a run that reached its last line.
figures=$(grep -cE "^$figure = [0-9]+$" "$log")
if [ "$status" -ne 0 ] || ! grep -qx "$ending" "$log" || [ "$figures" -ne 1 ]; then
    cat "$log" >&2
    echo "logic.sh: $mode ended with status $status, without its summary" >&2
    exit 1
fi

cat "$log"
