"""Known answers for the model figures and parameters of bench/model_figures.py."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import model_figures  # noqa: E402
from steps import LevelError  # noqa: E402
from test_steps import write_levels  # noqa: E402

SCRIPT = os.path.join(ROOT, "bench", "model_figures.py")
STEP_UV = 273.0
TRAVERSE_STEPS = 2930


def ramp(count, step=STEP_UV, start=-400000.0, bow=0.0):
    """Levels in uV of a ramp bowed by `bow` uV at its middle, endpoint fit."""
    return [start + step * index + 4.0 * bow * index / count * (1.0 - index / count)
            for index in range(count + 1)]


def windows(steps):
    return {name: ramp(16, step=steps[name], start=0.0) for name in model_figures.STARTS}


def run_script(*paths):
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)


def model_levels(bow_up=0.0, bow_down=0.0, steps=None):
    segments = {"up": ramp(TRAVERSE_STEPS, bow=bow_up),
                "down": ramp(TRAVERSE_STEPS, step=-STEP_UV, start=400000.0, bow=bow_down)}
    segments.update(windows(steps or {"low": STEP_UV, "mid": STEP_UV, "high": STEP_UV}))
    return segments


# INL

def test_straight_ramp_has_no_inl():
    assert model_figures.inl(ramp(TRAVERSE_STEPS)) == pytest.approx(0.0, abs=1e-6)


def test_known_bow():
    assert model_figures.inl(ramp(TRAVERSE_STEPS, bow=370.0)) == pytest.approx(370.0, rel=1e-6)


def test_bow_twice_as_large_reads_twice():
    assert model_figures.inl(ramp(TRAVERSE_STEPS, bow=740.0)) == pytest.approx(740.0, rel=1e-6)


def test_bow_of_either_sign_and_direction():
    assert model_figures.inl(ramp(TRAVERSE_STEPS, bow=-370.0)) == pytest.approx(370.0, rel=1e-6)
    down = ramp(TRAVERSE_STEPS, step=-STEP_UV, start=400000.0, bow=370.0)
    assert model_figures.inl(down) == pytest.approx(370.0, rel=1e-6)


def test_step_in_flight_is_not_a_bend():
    levels = ramp(TRAVERSE_STEPS)
    assert model_figures.inl([levels[0]] + levels) == pytest.approx(0.0, abs=1e-6)
    # the same with 5 nV of leakage in the repeated level
    assert model_figures.inl([levels[0] - 0.005] + levels) == pytest.approx(0.0, abs=1e-6)


def test_one_sided_bend():
    # steps grow by 10 % in the second half, so the middle sits 500 uV below the line to 21 mV
    levels = ramp(100, step=100.0, start=0.0)
    levels += [levels[-1] + 110.0 * (index + 1) for index in range(100)]
    assert model_figures.inl(levels) == pytest.approx(500.0, rel=1e-9)


def test_traverse_that_does_not_move_fails():
    with pytest.raises(LevelError):
        model_figures.inl([5.0, 5.0, 5.0, 5.0])
    with pytest.raises(LevelError):
        model_figures.inl([5.0, 6.0])


# agreement with the transistors

def test_equal_steps_agree():
    steps = {"low": 273.7, "mid": 273.7, "high": 273.6}
    assert model_figures.step_error(steps, dict(steps)) == 0.0


def test_factor_of_two_is_caught():
    transistor = {"low": 273.0, "mid": 273.0, "high": 273.0}
    model = {name: 2 * value for name, value in transistor.items()}
    assert model_figures.step_error(model, transistor) == pytest.approx(100.0)
    half = {name: value / 2 for name, value in transistor.items()}
    assert model_figures.step_error(half, transistor) == pytest.approx(50.0)


def test_swapped_sign_is_caught():
    transistor = {"low": 273.0, "mid": 273.0, "high": 273.0}
    model = {name: -value for name, value in transistor.items()}
    assert model_figures.step_error(model, transistor) == pytest.approx(200.0)


def test_worst_start_in_both_orders():
    transistor = {"low": 270.0, "mid": 273.0, "high": 276.0}
    first = {"low": 270.0 * 1.01, "mid": 273.0, "high": 276.0 * 0.98}
    second = {"low": 270.0 * 0.98, "mid": 273.0, "high": 276.0 * 1.01}
    assert model_figures.step_error(first, transistor) == pytest.approx(2.0)
    assert model_figures.step_error(second, transistor) == pytest.approx(2.0)
    reordered = {name: transistor[name] for name in ("high", "mid", "low")}
    assert model_figures.step_error(first, reordered) == pytest.approx(2.0)


def test_worst_traverse_in_both_orders():
    first, _, _ = model_figures.model_figures(model_levels(bow_up=300.0, bow_down=900.0),
                                              windows({"low": STEP_UV, "mid": STEP_UV, "high": STEP_UV}))
    second, _, _ = model_figures.model_figures(model_levels(bow_up=900.0, bow_down=300.0),
                                               windows({"low": STEP_UV, "mid": STEP_UV, "high": STEP_UV}))
    assert first["inl_mv"] == pytest.approx(0.9, rel=1e-6)
    assert second["inl_mv"] == pytest.approx(0.9, rel=1e-6)


def test_transistor_step_that_is_not_positive_fails():
    with pytest.raises(LevelError):
        model_figures.step_error({"low": 273.0}, {"low": 0.0})
    with pytest.raises(LevelError):
        model_figures.step_error({"low": 273.0}, {"low": -273.0})


def test_different_starts_fail():
    with pytest.raises(LevelError):
        model_figures.step_error({"low": 273.0}, {"high": 273.0})


# transistor windows from both decks

def test_windows_come_from_their_decks():
    params, windows = release_tables(window_steps=(270.0, 273.0, 276.0))
    steps = model_figures.window_steps(model_figures.transistor_windows(params, windows))
    assert steps == pytest.approx({"low": 270.0, "mid": 273.0, "high": 276.0}, rel=1e-9)


def test_missing_transistor_window_fails():
    params, windows = release_tables()
    del params["window"]
    with pytest.raises(LevelError):
        model_figures.transistor_windows(params, windows)
    params, windows = release_tables()
    windows["high"] = windows["high"][:-1]
    with pytest.raises(LevelError):
        model_figures.transistor_windows(params, windows)


def test_settling_by_start():
    params, windows = release_tables()
    assert model_figures.settling(params, windows) == {"low": 1.1, "mid": 0.2, "high": 26.1}
    del windows["settle"]
    with pytest.raises(LevelError):
        model_figures.settling(params, windows)


# the script

def write_decks(tmp_path, window_steps=(273.0, 273.0, 273.0)):
    params, windows = release_tables(window_steps=window_steps)
    paths = tmp_path / "params.txt", tmp_path / "windows.txt"
    for path, segments in zip(paths, (params, windows)):
        write_levels(path, segments)
    return [str(path) for path in paths]


def test_script_prints_both_figures(tmp_path):
    model = tmp_path / "model.txt"
    write_levels(model, model_levels(bow_up=370.0, steps={"low": 270.0, "mid": 273.0, "high": 273.0}))
    result = run_script(str(model), *write_decks(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["inl_mv"]) == pytest.approx(0.37, rel=1e-5)
    assert float(figures["step_error_pct"]) == pytest.approx(300.0 / 273.0, rel=1e-5)


def test_script_reads_the_high_window_from_model_windows(tmp_path):
    model = tmp_path / "model.txt"
    write_levels(model, model_levels())
    result = run_script(str(model), *write_decks(tmp_path, window_steps=(273.0, 273.0, 2 * 273.0)))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["step_error_pct"]) == pytest.approx(50.0, rel=1e-5)


def failing(result):
    return result.returncode != 0 and "=" not in result.stdout


def test_missing_file_fails(tmp_path):
    assert failing(run_script(str(tmp_path / "none.txt"), *write_decks(tmp_path)))
    model = tmp_path / "model.txt"
    write_levels(model, model_levels())
    params, _ = write_decks(tmp_path)
    assert failing(run_script(str(model), params, str(tmp_path / "none.txt")))
    assert failing(run_script(str(model), params))


def test_missing_traverse_fails(tmp_path):
    model = tmp_path / "model.txt"
    segments = model_levels()
    del segments["down"]
    write_levels(model, segments)
    assert failing(run_script(str(model), *write_decks(tmp_path)))


def test_short_window_fails(tmp_path):
    model = tmp_path / "model.txt"
    write_levels(model, model_levels())
    params, windows = release_tables()
    windows["mid"] = windows["mid"][:-1]
    write_levels(tmp_path / "params.txt", params)
    write_levels(tmp_path / "windows.txt", windows)
    assert failing(run_script(str(model), str(tmp_path / "params.txt"), str(tmp_path / "windows.txt")))


def test_garbled_value_fails(tmp_path):
    model = tmp_path / "model.txt"
    write_levels(model, model_levels())
    params, windows = write_decks(tmp_path)
    with open(windows) as handle:
        text = handle.read().replace("high 3 ", "high 3 x", 1)
    with open(windows, "w") as handle:
        handle.write(text)
    assert failing(run_script(str(model), params, windows))


# parameters from the block runs

def amp_table(dc_fF=1.0, cf_fF=8000.0, swap=False):
    """A symmetric core: Ci1 140 fF, Ci2 140 fF + dc, 20 fF more on each top plate."""
    ci1, ci2 = 140.0, 140.0 + dc_fF
    if swap:
        ci1, ci2 = ci2, ci1
    top = ci1 + ci2 + 20.0
    summing = cf_fF + 2000.0 + 100.0
    rows = {
        "tp": [-top, 0, 0, 0, 0, 0, ci1, ci2, 0, 0, 0, 0],
        "tn": [0, -top, 0, 0, 0, 0, 0, 0, ci1, ci2, 0, 0],
        "sp": [0, 0, -summing, 0, cf_fF, 0, 0, 0, 0, 0, 2000.0, 0],
        "sn": [0, 0, 0, -summing, 0, cf_fF, 0, 0, 0, 0, 0, 2000.0],
        "ap": [0, 0, 2000.0, 0, 0, 0, 0, 0, 0, 0, -2100.0, 0],
        "an": [0, 0, 0, 2000.0, 0, 0, 0, 0, 0, 0, 0, -2100.0],
    }
    rows["gain"] = [100.0]
    return rows


LEVEL_FIRSTS = (-396000.0, 374000.0, -391000.0)


def release_tables(steps=(273.0, 273.0, 273.0), offsets=(0.0, 0.0, 0.0), stopped=(0.0, 0.0), levels=LEVEL_FIRSTS,
                   window_steps=(STEP_UV, STEP_UV, STEP_UV)):
    """model_params: the release at -0.4 V, its window, and 8 steps at -0.4, +0.37 and -0.4 V.
    model_windows: the releases at 0 and +0.4 V, their windows, and the held level."""
    params = {"settle": [1.1], "offset": [offsets[0]], "start": [-400000.0], "level": list(levels),
              "window": ramp(16, step=window_steps[0], start=0.0)}
    for name, step in zip(("low", "high", "back"), steps):
        params[name] = [step * index for index in range(9)]
    windows = {"settle": [0.2, 26.1], "offset": list(offsets[1:]), "start": [0.0, 400000.0],
               "mid": ramp(16, step=window_steps[1], start=0.0), "high": ramp(16, step=window_steps[2], start=0.0),
               "stopped": list(stopped)}
    return params, windows


def level_span(steps, levels=LEVEL_FIRSTS):
    """Mean level of the high steps less that of both low ones, in V; 8 steps sit 3.5 steps above the first."""
    middles = [(first + 3.5 * step) * 1e-6 for first, step in zip(levels, steps)]
    return middles[1] - (middles[0] + middles[2]) / 2


def test_gain_from_capacitor_ratio():
    values = model_figures.parameters(amp_table(), *release_tables())
    # each side 1 fF over 8 pF, both sides, 1 V, less 1e-5 of charge transfer at 100 dB
    assert values["ideal_step"] == pytest.approx(250e-6, rel=1e-9)
    assert values["model"]["GAIN"] == pytest.approx(250e-6, rel=1e-4)
    assert values["model"]["GAIN"] < 250e-6
    doubled = model_figures.parameters(amp_table(dc_fF=2.0), *release_tables())
    assert doubled["ideal_step"] == pytest.approx(500e-6, rel=1e-9)


def test_swapped_capacitors_fail():
    with pytest.raises(LevelError):
        model_figures.parameters(amp_table(swap=True), *release_tables())


def test_level_slope_from_one_release():
    # the first top-plate switch: 238 uV at -0.4 V and 307 uV at +0.37 V
    steps = (238.0, 307.0, 238.0)
    values = model_figures.parameters(amp_table(), *release_tables(steps=steps))
    # the held fraction, which the model applies apart, is taken out
    held = values["model"]["ALPHA"]
    assert 0 < 1.0 - held < 1e-6
    assert values["model"]["LEVEL_SLOPE"] == pytest.approx(69e-6 / level_span(steps) + 1.0 - held, rel=1e-6)
    falling = (307.0, 238.0, 307.0)
    values = model_figures.parameters(amp_table(), *release_tables(steps=falling))
    assert values["model"]["LEVEL_SLOPE"] == pytest.approx(-69e-6 / level_span(falling) + 1.0 - held, rel=1e-6)


def test_drift_in_time_is_not_a_slope():
    # the step rises by 0.1 uV from each level to the next in time, and the high level adds 0.3 uV
    steps = (273.2, 273.6, 273.4)
    values = model_figures.parameters(amp_table(), *release_tables(steps=steps))
    held = values["model"]["ALPHA"]
    assert values["model"]["LEVEL_SLOPE"] == pytest.approx(0.3e-6 / level_span(steps) + 1.0 - held, rel=1e-6)
    flat = model_figures.parameters(amp_table(), *release_tables(steps=(273.2, 273.3, 273.4)))
    assert flat["model"]["LEVEL_SLOPE"] == pytest.approx(1.0 - held, rel=1e-6)


def test_level_slope_holds_no_release_offset():
    steps = (273.2, 273.5, 273.2)
    plain = model_figures.parameters(amp_table(), *release_tables(steps=steps))
    offset = model_figures.parameters(amp_table(), *release_tables(steps=steps, offsets=(-15.6, -8.7, -2.1)))
    assert offset["model"]["LEVEL_SLOPE"] == pytest.approx(plain["model"]["LEVEL_SLOPE"], rel=1e-9)


def test_level_that_did_not_move_fails():
    with pytest.raises(LevelError):
        model_figures.parameters(amp_table(), *release_tables(levels=(-396000.0, -390000.0, -391000.0)))
    with pytest.raises(LevelError):
        model_figures.parameters(amp_table(), *release_tables(levels=(-396000.0, 374000.0, 300000.0)))
    with pytest.raises(LevelError):
        model_figures.parameters(amp_table(), *release_tables(levels=(374000.0, -396000.0, 374000.0)))


def test_offsets_fit_through_three_levels():
    values = model_figures.parameters(amp_table(), *release_tables(offsets=(-15.6, -8.7, -2.1)))
    charge_gain = values["charge_gain"]
    assert charge_gain == pytest.approx(301.0 / 8000.0, rel=1e-9)
    model = values["model"]
    for level, offset in ((-0.4, -15.6e-6), (0.0, -8.7e-6), (0.4, -2.1e-6)):
        fitted = model["OFFSET_V"] + model["OFFSET_SLOPE"] * level + model["OFFSET_CURVE"] * level ** 2
        assert fitted == pytest.approx(charge_gain * offset, rel=1e-6)


def test_leak_per_cycle():
    values = model_figures.parameters(amp_table(), *release_tables(stopped=(0.0, -20.0)))
    assert values["model"]["LEAK_V"] == pytest.approx(-1e-6, rel=1e-9)
    rising = model_figures.parameters(amp_table(), *release_tables(stopped=(0.0, 40.0)))
    assert rising["model"]["LEAK_V"] == pytest.approx(2e-6, rel=1e-9)


def test_offsets_keep_their_starts():
    values = model_figures.parameters(amp_table(), *release_tables(offsets=(0.85, -0.23, -1.28)))
    assert list(values["offsets"]) == ["low", "mid", "high"]
    assert [value * 1e6 for value in values["offsets"].values()] == pytest.approx([0.85, -0.23, -1.28], rel=1e-9)


def test_missing_block_figure_fails():
    amp = amp_table()
    del amp["sn"]
    with pytest.raises(LevelError):
        model_figures.parameters(amp, *release_tables())
    params, windows = release_tables()
    windows["offset"] = windows["offset"][:1]
    with pytest.raises(LevelError):
        model_figures.parameters(amp_table(), params, windows)
    params, windows = release_tables()
    params["high"] = params["high"][:-1]
    with pytest.raises(LevelError):
        model_figures.parameters(amp_table(), params, windows)
    params, windows = release_tables()
    del windows["stopped"]
    with pytest.raises(LevelError):
        model_figures.parameters(amp_table(), params, windows)


def test_three_releases_in_one_deck_fail():
    # the earlier model_params held all three releases and the held level
    params, windows = release_tables()
    params["offset"] = [0.0, 0.0, 0.0]
    params["start"] = [-400000.0, 0.0, 400000.0]
    with pytest.raises(LevelError):
        model_figures.parameters(amp_table(), params, windows)


def test_decks_swapped_fail():
    params, windows = release_tables()
    with pytest.raises(LevelError):
        model_figures.parameters(amp_table(), windows, params)
    with pytest.raises(LevelError):
        model_figures.transistor_windows(windows, params)


def test_bench_without_its_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "model_bench.py")],
                            capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert failing(result)
