"""Known answers for the INL curve of the datasheet plot."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import array_reconstruct  # noqa: E402
import datasheet_plots  # noqa: E402


def test_straight_ramp_has_no_inl():
    levels = [-400000.0 + 273.0 * k for k in range(2931)]
    volts, distance = datasheet_plots.inl_curve(levels)
    assert volts[0] == pytest.approx(-0.4)
    assert max(abs(value) for value in distance) < 1e-9


def test_known_bow_and_its_sign():
    count = 2000
    for bow in (0.5, -0.5):
        # parabola through both ends with its vertex bow mV off the line
        levels = [-400000.0 + 400.0 * k + bow * 1000.0 * 4 * k * (count - k) / count ** 2
                  for k in range(count + 1)]
        _, distance = datasheet_plots.inl_curve(levels)
        assert distance[count // 2] == pytest.approx(bow, rel=1e-6)


def test_short_traverse_fails():
    with pytest.raises(datasheet_plots.steps.LevelError):
        datasheet_plots.inl_curve([0.0, 273.0])


# estimated against true INL of the array bench

def write_inl_table(path, errors, codes=1023):
    columns = {}
    for column, error in enumerate(errors):
        true = [0.4 * ((code % 256) / 128.0 - 1.0) for code in range(1, codes + 1)]
        estimated = list(true)
        estimated[300 + column] += error
        columns[column] = {"inl": estimated, "true_inl": true}
    array_reconstruct.write_table(str(path), "normal_tt", columns)


def test_array_table_gives_the_four_worst_columns(tmp_path):
    path = tmp_path / "normal_tt.inl.txt"
    write_inl_table(path, [0.05, 0.31, -0.12, 0.02, -0.44, 0.2])
    columns = datasheet_plots.read_inl_table(str(path))
    assert sorted(columns) == list(range(6))
    assert columns[1][0][0] == 1 and len(columns[1][1]) == 1023
    assert datasheet_plots.worst_columns(columns) == [4, 1, 5, 2]


def test_array_table_that_lacks_codes_or_columns_fails(tmp_path):
    short = tmp_path / "short.inl.txt"
    write_inl_table(short, [0.1] * 4, codes=1000)
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_inl_table(str(short))
    few = tmp_path / "few.inl.txt"
    write_inl_table(few, [0.1] * 3)
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.worst_columns(datasheet_plots.read_inl_table(str(few)))
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_inl_table(str(tmp_path / "none.inl.txt"))
