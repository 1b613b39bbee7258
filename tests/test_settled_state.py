import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import settled_state  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "bench", "settled_state.py")
TIMES = [39.2e-6, 39.3e-6, 39.8e-6, 40.3e-6]
# xdut.o1p rises 20 uV over the last cycle; the clock-generator stack node moves 5 mV and is not checked
NODES = {"v(xdut.o1p)": [0.74, 0.74, 0.74001, 0.74002], "v(xdut.xclk.run_request_p0)": [1.3, 1.3, 1.302, 1.305],
         "v(outp)": [0.9, 0.9, 0.9, 0.9], "v(clk_s)": [1.8, 0, 0, 0], "vdd#branch": [-1e-4] * 4}


def write_raw(path, nodes, flags="real", drop=0):
    """A small ASCII raw file in ngspice's layout, written for each test."""
    lines = ["Title: * settle test case", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(nodes) + 1}", f"No. Points: {len(TIMES)}", "Variables:", "\t0\ttime\ttime"]
    for index, name in enumerate(nodes, 1):
        lines.append(f"\t{index}\t{name}\t{'current' if '#branch' in name else 'voltage'}")
    lines.append("Values:")
    values = []
    for point, time in enumerate(TIMES):
        values.append(f" {point}\t{time:.12e}")
        values.extend(f"\t{nodes[name][point]:.12e}" for name in nodes)
    if drop:
        values = values[:-drop]
    with open(path, "w") as handle:
        handle.write("\n".join(lines + values) + "\n")


@pytest.fixture
def case(tmp_path):
    moving = dict(NODES)
    moving["v(xdut.o1p)"] = [0.74, 0.74, 0.7405, 0.7410]
    write_raw(tmp_path / "settled.raw", NODES)
    write_raw(tmp_path / "moving.raw", moving)
    write_raw(tmp_path / "cut.raw", NODES, drop=3)
    write_raw(tmp_path / "complex.raw", NODES, flags="complex")
    return lambda name: str(tmp_path / name)


def test_raw_reads_voltages_only(case):
    times, nodes = settled_state.read_raw(case("settled.raw"))
    assert times == pytest.approx([39.2e-6, 39.3e-6, 39.8e-6, 40.3e-6])
    assert sorted(nodes) == ["clk_s", "outp", "xdut.o1p", "xdut.xclk.run_request_p0"]
    assert nodes["xdut.o1p"][-1] == pytest.approx(0.74002)


@pytest.mark.parametrize("name", ["cut.raw", "complex.raw", "missing.raw"])
def test_bad_raw_fails(case, name):
    with pytest.raises(settled_state.StateError):
        settled_state.read_raw(case(name))


def test_interpolation():
    times = [0.0, 1.0, 3.0]
    values = [0.0, 2.0, -2.0]
    assert settled_state.value_at(times, values, 0.5) == pytest.approx(1.0)
    assert settled_state.value_at(times, values, 2.0) == pytest.approx(0.0)
    with pytest.raises(settled_state.StateError):
        settled_state.value_at(times, values, 3.5)


def test_state_and_movement(case):
    state, (moved, node) = settled_state.settled_state(case("settled.raw"))
    # the bench's clock source is left out; the clock generator's stack node is kept but not checked
    assert sorted(state) == ["outp", "xdut.o1p", "xdut.xclk.run_request_p0"]
    assert moved == pytest.approx(20e-6, rel=1e-6)
    assert node == "xdut.o1p"
    with pytest.raises(settled_state.StateError):
        settled_state.settled_state(case("settled.raw"), stop_us=41.3)


def test_preset_slope_sign():
    assert settled_state.corner_expression(0.7, 0.9) == "(0.800000+0.250000*vstart)"
    assert settled_state.corner_expression(0.9, 0.7) == "(0.800000-0.250000*vstart)"
    assert settled_state.corner_expression(0.75, 0.75 + 1e-7) == "0.750000"


def test_corner_choice_by_supply():
    def states(value):
        return [{"xdut.cmc2": value}, {"xdut.cmc2": value}]

    lines = settled_state.include_lines({"tt": states(0.759), "ss_cold": states(0.785), "ff_hot": states(0.725)})
    assert lines == [".ic v(xdut.cmc2)={vdd > 1.85 ? 0.725000 : (vdd < 1.75 ? 0.785000 : 0.759000)}"]
    for vdd, expected in ((1.71, 0.785), (1.8, 0.759), (1.89, 0.725)):
        text = lines[0].split("=", 1)[1].strip("{}").replace("vdd", str(vdd))
        assert eval(text.replace(" ? ", " and ").replace(" : ", " or ")) == pytest.approx(expected)


def test_unequal_node_sets_fail():
    with pytest.raises(settled_state.StateError):
        settled_state.include_lines({"tt": [{"a": 1.0}, {"a": 1.0}], "ss_cold": [{"a": 1.0}, {"b": 1.0}],
                                     "ff_hot": [{"a": 1.0}, {"a": 1.0}]})


def write_runs(case, folder, names, raw_name, skip=None):
    """One settle run folder for each (name, vstart) but skip, each holding the same raw file."""
    for name in names:
        for vstart in (-0.4, 0.4):
            if (name, vstart) == skip:
                continue
            run = folder / name.format(vstart=vstart)
            run.mkdir(parents=True)
            (run / "state.raw").write_text(open(case(raw_name)).read())


def corner_run(case, root, raw_name, skip=None):
    corners = ("tt", "ss_cold", "ff_hot")
    skip = skip and (f"{skip[0]}_vstart_{{vstart}}", skip[1])
    write_runs(case, root / "runs", [f"{corner}_vstart_{{vstart}}" for corner in corners], raw_name, skip)


def test_script_writes_the_include(case, tmp_path):
    corner_run(case, tmp_path, "settled.raw")
    out = tmp_path / "settled.inc"
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "runs"), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    lines = [line for line in out.read_text().splitlines() if line.startswith(".ic")]
    assert len(lines) == 3
    assert ".ic v(xdut.o1p)={vdd > 1.85 ? 0.740020 : (vdd < 1.75 ? 0.740020 : 0.740020)}" in lines


@pytest.mark.parametrize("raw_name, skip", [("moving.raw", None), ("settled.raw", ("ff_hot", 0.4))])
def test_script_refuses_unsettled_or_missing_runs(case, tmp_path, raw_name, skip):
    corner_run(case, tmp_path, raw_name, skip)
    out = tmp_path / "settled.inc"
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "runs"), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not out.exists()


def sample_states(value):
    return [{"xdut.cmc2": value - 0.001}, {"xdut.cmc2": value + 0.001}]


def spice_value(lines, vdd, sample, vstart):
    """Evaluate an .ic expression and settled_sample in ngspice itself, as a deck would."""
    expression = lines[-1].split("=", 1)[1]
    deck = ["* settled state expression", f".param vdd={vdd} vstart={vstart}"] + lines[:2]
    deck = [line.replace("settle_sample=0", f"settle_sample={sample}") for line in deck]
    deck += [f".param state={expression}", ".csparam state={state}", ".csparam chosen={settled_sample}",
             "V1 a 0 1", "R1 a 0 1", ".control", "echo \"state = $&state chosen = $&chosen\"", ".endc", ".end"]
    result = subprocess.run(["ngspice", "-b"], input="\n".join(deck) + "\n", capture_output=True, text=True)
    words = [line.split() for line in result.stdout.splitlines() if line.startswith("state =")]
    assert words, result.stdout + result.stderr
    return float(words[0][2]), int(float(words[0][5]))


def test_sample_choice_in_ngspice():
    corners = {"tt": sample_states(0.759), "ss_cold": sample_states(0.785), "ff_hot": sample_states(0.725)}
    samples = [sample_states(0.70), sample_states(0.80)]
    lines = settled_state.parameter_lines(2) + settled_state.include_lines(corners, samples)
    # each sample at tt gets its own state with its own preset slope, any other sample the corner's
    assert spice_value(lines, 1.8, 0, 0.4) == (pytest.approx(0.760), 0)
    assert spice_value(lines, 1.8, 1, -0.4) == (pytest.approx(0.699), 1)
    assert spice_value(lines, 1.8, 2, 0.4) == (pytest.approx(0.801), 1)
    assert spice_value(lines, 1.8, 3, 0.0) == (pytest.approx(0.759), 0)
    # the samples were taken at tt, so the other corners keep their own state
    assert spice_value(lines, 1.71, 2, 0.0) == (pytest.approx(0.785), 0)
    assert spice_value(lines, 1.89, 1, 0.0) == (pytest.approx(0.725), 0)


def sample_run(case, root, count, raw_name="settled.raw", skip=None):
    skip = skip and (f"tt_vstart_{{vstart}}_sample_{skip[0]}", skip[1])
    names = [f"tt_vstart_{{vstart}}_sample_{number}" for number in range(1, count + 1)]
    write_runs(case, root / "samples", names, raw_name, skip)


def test_script_writes_the_samples(case, tmp_path):
    corner_run(case, tmp_path, "settled.raw")
    sample_run(case, tmp_path, 2)
    out = tmp_path / "settled.inc"
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "runs"), "--samples", "2", "--sample-run",
                             str(tmp_path / "samples"), "--out", str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert ".param settled_sample={settle_sample >= 1 && settle_sample <= 2 && vdd >= 1.75 && vdd <= 1.85 ? 1 : 0}" in text
    assert "settle_sample == 1 ? 0.740020 : (settle_sample == 2 ? 0.740020 : 0.740020)" in text


@pytest.mark.parametrize("raw_name, skip, arguments", [
    ("settled.raw", (2, 0.4), ["--samples", "2"]),
    ("moving.raw", None, ["--samples", "2"]),
    ("settled.raw", None, ["--samples", "3"]),
])
def test_script_refuses_bad_sample_runs(case, tmp_path, raw_name, skip, arguments):
    corner_run(case, tmp_path, "settled.raw")
    sample_run(case, tmp_path, 2, raw_name, skip)
    out = tmp_path / "settled.inc"
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "runs"), *arguments, "--sample-run",
                             str(tmp_path / "samples"), "--out", str(out)], capture_output=True, text=True)
    assert result.returncode != 0
    assert not out.exists()


def test_samples_need_their_folder(case, tmp_path):
    corner_run(case, tmp_path, "settled.raw")
    out = tmp_path / "settled.inc"
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "runs"), "--samples", "2", "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not out.exists()
