"""Known answers for the INL curve of the datasheet plot."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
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
