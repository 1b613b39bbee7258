#!/bin/bash
# Runs the array controller's Icarus bench and the reconstruction: bench/array.sh [output folder]
set -u

root=$(pwd)
out=${1:-${SIGNOFF_DIR:-build/array}}
sources="bench/array_tb.sv bench/array_case.sv bench/array_adc.sv bench/array_tester.sv logic/ramp_array_ctrl.sv
 logic/column_monitor.sv model/ramp_model.sv"
normal_runs="normal_tt normal_step_150 normal_step_400"

# the tester's list, written by bench/array_reconstruct.py --targets
targets="$root/tests/cases/array_targets.txt"
if [ ! -s "$targets" ]; then
    echo "array.sh: the target list $targets is missing" >&2
    exit 1
fi

# CPU seconds of the children so far, user and system, from the times builtin of this shell
children_cpu() {
    tail -1 "$1" | awk '{ total = 0; for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } printf "%.1f", total }'
}

mkdir -p "$out" || exit 1
log="$out/array.log"

# compile
if ! iverilog -g2012 -o "$out/array.vvp" $sources > "$out/array.compile.log" 2>&1; then
    cat "$out/array.compile.log" >&2
    echo "array.sh: the bench does not compile" >&2
    exit 1
fi

# simulate
rm -f "$out"/*.readout.txt "$out"/*.truth.txt
times > "$out/array.times"
before=$(children_cpu "$out/array.times")
(cd "$out" && exec vvp -n array.vvp "+targets=$targets") > "$log" 2>&1
status=$?
times > "$out/array.times"
after=$(children_cpu "$out/array.times")

# A figure counts only from a run that reached its last line.
for figure in failures test_cycles; do
    if [ "$(grep -cE "^$figure = [0-9]+$" "$log")" -ne 1 ]; then
        status=1
    fi
done
if [ "$status" -ne 0 ] || ! grep -qx "array bench ended" "$log"; then
    cat "$log" >&2
    echo "array.sh: the bench ended with status $status, without its summary" >&2
    exit 1
fi
grep -v -E "^(failures|test_cycles) = " "$log"
echo "Icarus CPU time: $(awk -v a="$after" -v b="$before" 'BEGIN { printf "%.1f", a - b }') s"

# reconstruction of the normal runs
# A controller that fails its cases (a planted fault, say) can leave readouts that the reconstruction
# rejects. The failures already fail the bench's row, and with no inl_error_lsb its own row fails as not
# measured, so the script ends normally there. With no failure, a reconstruction that fails is an error.
bench_failures=$(sed -n 's/^failures = //p' "$log")
reconstruction_failed() {
    echo "array.sh: $1" >&2
    if [ "$bench_failures" -eq 0 ]; then
        exit 1
    fi
    grep -E "^(failures|test_cycles) = " "$log"
    exit 0
}
pairs=""
for run in $normal_runs; do
    for kind in readout truth; do
        if [ ! -s "$out/$run.$kind.txt" ]; then
            reconstruction_failed "$out/$run.$kind.txt is missing"
        fi
    done
    pairs="$pairs $out/$run.readout.txt $out/$run.truth.txt"
done
if ! figures=$(python3 bench/array_reconstruct.py $pairs); then
    echo "$figures" | grep -v " = "
    reconstruction_failed "the reconstruction failed"
fi
if [ "$(echo "$figures" | grep -cE "^inl_error_lsb = [-+0-9.eE]+$")" -ne 1 ]; then
    echo "$figures" | grep -v " = "
    reconstruction_failed "the reconstruction printed no inl_error_lsb"
fi
grep -E "^(failures|test_cycles) = " "$log"
echo "$figures"
