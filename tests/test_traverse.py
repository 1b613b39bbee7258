"""Known answers for the traverse comparison of bench/traverse.py."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import traverse  # noqa: E402
from steps import LevelError  # noqa: E402
from test_steps import staircase, write_levels  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "bench", "traverse.py")
COUNT = 2930


def growing(first, last, count=COUNT, start=-400000.0):
    """Levels of a ramp whose steps change linearly from first to last."""
    return staircase([first + (last - first) * index / (count - 1) for index in range(count)], start=start)


def run_script(transistors, model):
    return subprocess.run([sys.executable, SCRIPT, transistors, model, "--corner", "tt", "--commit", "abc1234"],
                          capture_output=True, text=True)


# INL with its sign

def test_straight_ramp():
    figures = traverse.figures(growing(273.6, 273.6))
    assert figures["inl_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["first_step_uv"] == pytest.approx(273.6)
    assert figures["last_step_uv"] == pytest.approx(273.6)
    assert figures["steps"] == COUNT


def test_growing_steps_bend_below_the_line():
    # steps growing by 0.31 uV over N steps sit 0.31 N / 8 below the endpoint line at the middle
    figures = traverse.figures(growing(273.60, 273.91))
    assert figures["inl_mv"] == pytest.approx(-0.31 * COUNT / 8 / 1000, rel=1e-3)
    assert figures["first_step_uv"] == pytest.approx(273.60, abs=1e-9)
    assert figures["last_step_uv"] == pytest.approx(273.91, abs=1e-9)


def test_shrinking_steps_bend_above_the_line():
    figures = traverse.figures(growing(273.64, 273.43))
    assert figures["inl_mv"] == pytest.approx(0.21 * COUNT / 8 / 1000, rel=1e-3)
    assert figures["last_step_uv"] - figures["first_step_uv"] == pytest.approx(-0.21, abs=1e-9)


def test_twice_the_trend_reads_twice():
    once = traverse.figures(growing(273.6, 273.9))
    twice = traverse.figures(growing(273.6, 274.2))
    assert twice["inl_mv"] == pytest.approx(2 * once["inl_mv"], rel=1e-6)


def test_largest_distance_keeps_its_sign_in_both_orders():
    levels = growing(273.0, 273.0)
    above_first = list(levels)
    above_first[700] += 30.0
    above_first[2200] -= 50.0
    below_first = list(levels)
    below_first[700] -= 50.0
    below_first[2200] += 30.0
    assert traverse.signed_inl(above_first) == pytest.approx(-50.0, abs=1e-6)
    assert traverse.signed_inl(below_first) == pytest.approx(-50.0, abs=1e-6)
    above_first[2200] += 100.0
    assert traverse.signed_inl(above_first) == pytest.approx(50.0, abs=1e-6)


def test_level_read_twice_after_the_hold_is_not_a_step():
    levels = growing(273.6, 273.9)
    figures = traverse.figures([levels[0]] + levels)
    assert figures["steps"] == COUNT
    assert figures["first_step_uv"] == pytest.approx(273.6, abs=1e-9)


# runs that can't be judged

def test_short_run_fails():
    with pytest.raises(LevelError):
        traverse.figures(growing(273.6, 273.6, count=1000))


def test_downward_run_fails():
    with pytest.raises(LevelError):
        traverse.figures(growing(-273.6, -273.6, start=400000.0))


def test_missing_segment_fails():
    with pytest.raises(LevelError):
        traverse.compare({"down": growing(273.6, 273.6)}, {"up": growing(273.6, 273.6)})
    with pytest.raises(LevelError):
        traverse.compare({"up": growing(273.6, 273.6)}, {"low": growing(273.6, 273.6)})


def test_script_prints_both(tmp_path):
    transistors = tmp_path / "traverse.txt"
    model = tmp_path / "model_levels.txt"
    write_levels(transistors, {"up": growing(273.60, 273.91)})
    write_levels(model, {"up": growing(273.64, 273.43)})
    result = run_script(str(transistors), str(model))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["transistors_inl_mv"]) == pytest.approx(-0.1135, abs=2e-4)
    assert float(figures["model_inl_mv"]) == pytest.approx(0.0769, abs=2e-4)
    assert float(figures["transistors_step_change_uv"]) == pytest.approx(0.31, abs=1e-4)
    assert float(figures["model_step_change_uv"]) == pytest.approx(-0.21, abs=1e-4)


def test_script_fails_on_garbled_or_missing_file(tmp_path):
    model = tmp_path / "model_levels.txt"
    write_levels(model, {"up": growing(273.6, 273.6)})
    garbled = run_script(os.path.join(CASES, "garbled_value.txt"), str(model))
    assert garbled.returncode != 0 and "transistors_inl_mv" not in garbled.stdout
    missing = run_script(str(tmp_path / "none.txt"), str(model))
    assert missing.returncode != 0 and "transistors_inl_mv" not in missing.stdout
