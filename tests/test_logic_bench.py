"""The logic bench's ADC curves, its behavioural ADC and the wrapper that runs it."""

import filecmp
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import adc_curves  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
LSB = 0.8 / 1024


def read_curve(name):
    curve = {}
    with open(os.path.join(CASES, f"adc_{name}.txt")) as handle:
        for line in handle:
            if line.startswith("#"):
                continue
            fields = line.split()
            curve[int(fields[0])] = float(fields[1])
    return curve


def test_committed_curves_match_the_generator(tmp_path):
    adc_curves.main(["adc_curves.py", str(tmp_path)])
    for name in adc_curves.CURVES:
        file = f"adc_{name}.txt"
        assert filecmp.cmp(tmp_path / file, os.path.join(CASES, file), shallow=False), file


def test_curve_shapes():
    ideal = read_curve("ideal")
    assert len(ideal) == 1023
    assert ideal[1] == pytest.approx(-0.4 + LSB)
    assert ideal[512] == pytest.approx(0.0, abs=1e-12)

    wide = read_curve("wide_narrow")
    assert wide[601] - wide[600] == pytest.approx(2 * LSB)
    assert wide[602] - wide[601] == pytest.approx(0.5 * LSB)
    assert wide[603] == pytest.approx(ideal[603])

    missing = read_curve("missing")
    assert missing[401] == missing[400]
    assert missing[402] - missing[401] == pytest.approx(2 * LSB)

    gain = read_curve("gain_error")
    assert min(code for code, level in gain.items() if level > 0.44) == 1002


ADC_BENCH = """
`timescale 1ns / 1ps
module adc_tb;
    logic sample = 0;
    real vin;
    logic [9:0] code;
    adc_model #(.CURVE("CURVE_FILE")) adc (.sample(sample), .vin(vin), .code(code));
    real levels [0:LAST] = '{LEVELS};
    initial begin
        #1;
        foreach (levels[index]) begin
            vin = levels[index];
            #1 sample = 1;
            #1 sample = 0;
            $display("code %0d", code);
        end
    end
endmodule
"""


def adc_codes(tmp_path, curve, levels):
    bench = tmp_path / "adc_tb.sv"
    text = ADC_BENCH.replace("CURVE_FILE", curve).replace("LAST", str(len(levels) - 1))
    bench.write_text(text.replace("LEVELS", ", ".join(repr(level) for level in levels)))
    binary = tmp_path / "adc.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench),
                    os.path.join(ROOT, "bench", "adc_model.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+cases={CASES}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    return [int(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("code ")]


def test_adc_known_codes(tmp_path):
    # below the span, half an LSB and 1.5 LSB up, either side of 0 V, +0.2 V and above the span
    levels = [-0.5, -0.3996, -0.3988, -0.0001, 0.0, 0.2, 0.45]
    assert adc_codes(tmp_path, "adc_ideal.txt", levels) == [0, 0, 1, 511, 512, 768, 1023]


def test_adc_skips_a_missing_code(tmp_path):
    # code 400 of the missing curve sits at -0.0875 V with no width
    assert adc_codes(tmp_path, "adc_missing.txt", [-0.08751, -0.0875]) == [399, 401]


def test_adc_flicker_is_seeded_and_stays_near_its_edge(tmp_path):
    # 150 uV bands at the transitions into codes 300 and 301, 0.78 mV apart
    levels = [-0.16560] * 20 + [-0.16520] * 5
    first = adc_codes(tmp_path, "adc_flicker.txt", levels)
    assert first == adc_codes(tmp_path, "adc_flicker.txt", levels)
    assert set(first[:20]) == {299, 300}
    assert first[20:] == [300] * 5


def project_copy(tmp_path):
    for folder in ("bench", "logic", "model"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    shutil.copytree(CASES, tmp_path / "tests" / "cases")
    return tmp_path


def run_wrapper(folder, mode="logic"):
    return subprocess.run(["bash", "bench/logic.sh", mode, str(folder / "out")], cwd=folder,
                          capture_output=True, text=True)


def test_wrapper_fails_on_a_missing_curve(tmp_path):
    folder = project_copy(tmp_path)
    os.remove(folder / "tests" / "cases" / "adc_missing.txt")
    result = run_wrapper(folder)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_wrapper_fails_on_a_garbled_curve(tmp_path):
    folder = project_copy(tmp_path)
    path = folder / "tests" / "cases" / "adc_ideal.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[300] = "301 -0.1648x\n"
    path.write_text("".join(lines))
    result = run_wrapper(folder)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_wrapper_fails_on_a_falling_curve(tmp_path):
    folder = project_copy(tmp_path)
    path = folder / "tests" / "cases" / "adc_ideal.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[300] = "300 0.1\n"
    path.write_text("".join(lines))
    assert run_wrapper(folder).returncode != 0


def test_wrapper_fails_when_the_controller_does_not_compile(tmp_path):
    folder = project_copy(tmp_path)
    path = folder / "logic" / "ramp_ctrl.sv"
    path.write_text(path.read_text().replace("endmodule", ""))
    for mode in ("logic", "reset"):
        result = run_wrapper(folder, mode)
        assert result.returncode != 0
        assert " = " not in result.stdout


def test_wrapper_fails_without_a_mode(tmp_path):
    assert run_wrapper(project_copy(tmp_path), "").returncode != 0
