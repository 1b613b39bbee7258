"""The array bench's column ADC and the wrapper that runs the bench and the reconstruction."""

import os
import shutil
import stat
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = 0.8 / 1024

ADC_BENCH = """
`timescale 1ns / 1ps
module adc_tb;
    logic sample = 0;
    real vin = 0.0;
    logic [9:0] code;
    array_adc #(.COLUMN(COLUMN_INDEX), .SEED(1), .NOISE_LSB(NOISE_VALUE)) adc (.sample(sample), .enable(1'b1), .vin(vin),
                                                                       .code(code));
    task automatic read_at(input real level);
        vin = level;
        #1 sample = 1;
        #1 sample = 0;
    endtask
    initial begin
        #1;
        for (int index = 0; index < 10; index++) $display("weight %.12e", adc.weight[index]);
        $display("offset %.12e", adc.offset_lsb);
        $display("gain %.12e", adc.gain);
        for (int value = 1; value < 1024; value++) $display("transition %0d %.12e", value, adc.transition[value]);
        STIMULUS
    end
endmodule
"""


def run_adc(tmp_path, stimulus, column=3, noise=0.0):
    bench = tmp_path / "adc_tb.sv"
    text = ADC_BENCH.replace("COLUMN_INDEX", str(column)).replace("NOISE_VALUE", repr(noise))
    bench.write_text(text.replace("STIMULUS", stimulus))
    binary = tmp_path / "adc.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench),
                    os.path.join(ROOT, "bench", "array_adc.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    values = {"weight": [], "transition": {}, "code": []}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[0] == "weight":
            values["weight"].append(float(fields[1]))
        elif fields[0] in ("offset", "gain"):
            values[fields[0]] = float(fields[1])
        elif fields[0] == "transition":
            values["transition"][int(fields[1])] = float(fields[2])
        elif fields[0] == "code":
            values["code"].append(int(fields[1]))
    return values


# column 13 of seed 1 has two missing codes, where a bit sum falls below that of a lower code
@pytest.mark.parametrize("column", [3, 13])
def test_adc_transitions_follow_its_weights(tmp_path, column):
    adc = run_adc(tmp_path, "", column)
    weights = adc["weight"]
    assert len(weights) == 10
    sums = [sum(weight for bit, weight in enumerate(weights) if value >> bit & 1) for value in range(1024)]
    least = sums[1023]
    for value in range(1023, 0, -1):
        least = min(least, sums[value])
        expected = (least - 512 - adc["offset"]) * LSB / adc["gain"]
        assert adc["transition"][value] == pytest.approx(expected, abs=1e-12), value

    # whole-LSB weights within their spread, offset within 4 LSB, gain within 1 %
    for bit, weight in enumerate(weights):
        assert abs(weight - 2 ** bit) <= 0.65
    assert abs(adc["offset"]) <= 4.0
    assert abs(adc["gain"] - 1.0) <= 0.01


def test_adc_reads_each_side_of_its_transitions(tmp_path):
    codes = [1, 255, 256, 511, 512, 767, 1023]
    adc = run_adc(tmp_path, "")
    lines = []
    for value in codes:
        level = adc["transition"][value]
        lines.append(f"read_at({level - 1e-9!r}); $display(\"code %0d\", code);")
        lines.append(f"read_at({level + 1e-9!r}); $display(\"code %0d\", code);")
    read = run_adc(tmp_path, "\n".join(lines))["code"]
    for index, value in enumerate(codes):
        below, above = read[2 * index], read[2 * index + 1]
        assert below < value <= above, value
    # below the span and above it
    assert run_adc(tmp_path, 'read_at(-0.45); $display("code %0d", code); '
                             'read_at(0.45); $display("code %0d", code);')["code"] == [0, 1023]


def test_adc_noise_is_seeded_and_of_its_size(tmp_path):
    # 0.15 LSB above a transition reads the upper code in 84 % of the samples at 0.15 LSB rms
    adc = run_adc(tmp_path, "")
    level = adc["transition"][512] + 0.15 * LSB
    stimulus = f'for (int index = 0; index < 4000; index++) begin read_at({level!r}); $display("code %0d", code); end'
    first = run_adc(tmp_path, stimulus, noise=0.15)["code"]
    assert first == run_adc(tmp_path, stimulus, noise=0.15)["code"]
    assert set(first) <= {511, 512}
    assert sum(code == 512 for code in first) / len(first) == pytest.approx(0.841, abs=0.025)


# The wrapper, with the simulation replaced by a script that writes what a finished run leaves.
FAKE_VVP = """#!/bin/bash
case "${FAKE_RUN:-good}" in
    crash) echo "case normal_tt pass"; exit 3 ;;
    unfinished) echo "failures = 0"; echo "test_cycles = 100"; exit 0 ;;
esac
for run in normal_tt normal_step_150 normal_step_400; do
    [ "${FAKE_RUN:-good}" = "no_truth" ] && [ "$run" = "normal_step_400" ] || echo "case $run" > "$run.truth.txt"
    echo "case $run" > "$run.readout.txt"
done
echo "case normal_tt            pass"
[ "${FAKE_RUN:-good}" = "failing" ] && echo "failures = 3" || echo "failures = 0"
echo "test_cycles = 22465"
echo "array bench ended"
"""

RECONSTRUCT = {
    "good": "print('inl_error_lsb = 0.21')\nprint('dnl_error_lsb = 0.12')\nprint('codes_measured_pct = 3.9')\n",
    "crash": "raise SystemExit(2)\n",
    "silent": "print('dnl_error_lsb = 0.12')\n",
}


def project_copy(tmp_path, reconstruct="good"):
    folder = tmp_path / "project"
    for name in ("bench", "logic", "model"):
        shutil.copytree(os.path.join(ROOT, name), folder / name)
    (folder / "bench" / "array_reconstruct.py").write_text(RECONSTRUCT[reconstruct])
    (folder / "tests" / "cases").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "tests", "cases", "array_targets.txt"), folder / "tests" / "cases")
    tools = tmp_path / "tools"
    tools.mkdir()
    vvp = tools / "vvp"
    vvp.write_text(FAKE_VVP)
    vvp.chmod(vvp.stat().st_mode | stat.S_IEXEC)
    return folder, tools


def run_wrapper(folder, tools=None, fake_run="good"):
    environment = dict(os.environ, FAKE_RUN=fake_run)
    if tools is not None:
        environment["PATH"] = f"{tools}{os.pathsep}{environment['PATH']}"
    return subprocess.run(["bash", "bench/array.sh", str(folder / "out")], cwd=folder, env=environment,
                          capture_output=True, text=True)


def figures(output):
    return [line.split(" = ")[0] for line in output.splitlines() if " = " in line]


def test_wrapper_prints_each_figure_once(tmp_path):
    folder, tools = project_copy(tmp_path)
    result = run_wrapper(folder, tools)
    assert result.returncode == 0, result.stderr
    assert sorted(figures(result.stdout)) == ["codes_measured_pct", "dnl_error_lsb", "failures",
                                              "inl_error_lsb", "test_cycles"]
    assert "inl_error_lsb = 0.21" in result.stdout


@pytest.mark.parametrize("fake_run", ["crash", "unfinished", "no_truth"])
def test_wrapper_fails_on_a_broken_run(tmp_path, fake_run):
    folder, tools = project_copy(tmp_path)
    result = run_wrapper(folder, tools, fake_run)
    assert result.returncode != 0
    assert figures(result.stdout) == []


@pytest.mark.parametrize("reconstruct", ["crash", "silent"])
def test_wrapper_fails_without_the_reconstruction(tmp_path, reconstruct):
    folder, tools = project_copy(tmp_path, reconstruct)
    result = run_wrapper(folder, tools)
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_wrapper_fails_when_the_controller_does_not_compile(tmp_path):
    folder, tools = project_copy(tmp_path)
    path = folder / "logic" / "ramp_array_ctrl.sv"
    path.write_text(path.read_text().replace("endmodule", ""))
    result = run_wrapper(folder, tools)
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_wrapper_fails_on_a_garbled_target_list(tmp_path):
    # the real simulation, which stops at time 0 on the list
    folder, _ = project_copy(tmp_path)
    (folder / "tests" / "cases" / "array_targets.txt").write_text("# test list\n255\n5x1\n767\n")
    result = run_wrapper(folder)
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_wrapper_fails_without_the_target_list(tmp_path):
    folder, tools = project_copy(tmp_path)
    os.remove(folder / "tests" / "cases" / "array_targets.txt")
    result = run_wrapper(folder, tools)
    assert result.returncode != 0
    assert "target list" in result.stderr
    assert figures(result.stdout) == []


# A failing controller keeps its failure count, and the INL row is left without a figure.
@pytest.mark.parametrize("reconstruct", ["crash", "silent"])
def test_wrapper_keeps_the_failures_of_a_failing_bench(tmp_path, reconstruct):
    folder, tools = project_copy(tmp_path, reconstruct=reconstruct)
    result = run_wrapper(folder, tools, fake_run="failing")
    assert result.returncode == 0, result.stderr
    assert "failures = 3" in result.stdout
    assert sorted(figures(result.stdout)) == ["failures", "test_cycles"]
