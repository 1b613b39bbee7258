"""Known answers for the ripple phase sweep in bench/ripple_sweep.py."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import ripple_sweep  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_steps import write_levels  # noqa: E402

SCRIPT = os.path.join(ROOT, "bench", "ripple_sweep.py")


def staircase(step, count=16):
    return [index * step for index in range(count + 1)]


# grid

def test_grid_spacing():
    grid = ripple_sweep.phase_grid()
    assert grid == sorted(set(grid))
    assert grid[0] == 0.0 and grid[-1] < 1000.0
    gaps = [b - a for a, b in zip(grid, grid[1:] + [grid[0] + 1000.0])]
    assert max(gaps) <= 25.0
    for edge in ripple_sweep.SWITCH_EDGES_NS:
        for base in (edge, edge + 500.0):
            offsets = sorted(offset for offset in (((point - base + 500.0) % 1000.0) - 500.0 for point in grid)
                             if abs(offset) <= 20.0)
            assert offsets[0] <= -18.0 and offsets[-1] >= 18.0, base
            assert max(b - a for a, b in zip(offsets, offsets[1:])) <= 2.0, base


def test_grid_known_points():
    grid = ripple_sweep.phase_grid()
    assert len(grid) == 100
    for point in (0.0, 480.0, 498.0, 500.0, 540.0, 980.0, 998.0, 50.0, 525.0):
        assert point in grid
    for point in (45.0, 495.0, 542.0, 560.0):
        assert point not in grid


def test_grid_small_case():
    # one edge at 100 ns, period 400: coarse every 100, fine every 10 within 20 of 100 and 300
    grid = ripple_sweep.phase_grid(edges_ns=[100.0], period=400.0, coarse=100.0, fine=10.0, reach=20.0)
    assert grid == [0.0, 80.0, 90.0, 100.0, 110.0, 120.0, 200.0, 280.0, 290.0, 300.0, 310.0, 320.0]


# shift per phase

def test_clock_edge_grid():
    # fine points within 20 ns of the CLK edges only, coarse every 50 ns elsewhere
    grid = ripple_sweep.phase_grid(edges_ns=[0.0, 500.0], coarse=50.0, reach=20.0)
    assert 480.0 in grid and 520.0 in grid and 980.0 in grid and 20.0 in grid and 0.0 in grid
    assert 478.0 not in grid and 522.0 not in grid and 24.0 not in grid and 250.0 in grid
    # 20 coarse points and 42 fine ones (0 to 20, 480 to 520, 980 to 998), two of them shared
    assert len(grid) == len(set(grid)) == 60


def test_one_ns_grid_at_the_clock_edges():
    # the worst-sample sweep: every ns within 10 ns of either CLK edge, and nothing else
    grid = ripple_sweep.phase_grid(edges_ns=[0.0, 500.0], coarse=500.0, fine=1.0, reach=10.0)
    expected = [float(point) for point in list(range(0, 11)) + list(range(490, 511)) + list(range(990, 1000))]
    assert grid == expected
    assert len(grid) == 42


def test_edge_list_option():
    assert ripple_sweep.edge_list("0,500") == [0.0, 500.0]
    for text in ("0,x", "1000", "-5", ""):
        with pytest.raises(Exception):
            ripple_sweep.edge_list(text)


def planned(segments, count=None):
    """Segments as the psr deck writes them, led by its count of planned ripple runs."""
    if count is None:
        count = max(1, sum(1 for name in segments if name != "quiet"))
    return {"planned": [count], **segments}


def test_shift_signs_and_size():
    rows = ripple_sweep.phase_shifts(planned({
        "quiet": staircase(300.0),
        "ripple_495": staircase(315.0),
        "ripple_997.5": staircase(285.0),
    }))
    assert [row["edge_ns"] for row in rows] == [495.0, 997.5]
    assert rows[0]["shift_pct"] == pytest.approx(5.0, abs=1e-9)
    assert rows[1]["shift_pct"] == pytest.approx(-5.0, abs=1e-9)
    assert rows[0]["quiet_step_uv"] == pytest.approx(300.0)
    assert rows[1]["ripple_step_uv"] == pytest.approx(285.0)
    assert rows[0]["reversals"] == 0


def test_reversals_counted():
    levels = staircase(300.0)
    levels[5] = levels[6] + 10.0
    rows = ripple_sweep.phase_shifts(planned({"quiet": staircase(300.0), "ripple_20": levels}))
    assert rows[0]["reversals"] == 1
    assert rows[0]["shift_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("segments", [
    {"ripple_495": staircase(300.0)},
    {"quiet": staircase(300.0)},
    {"quiet": staircase(300.0), "ripple_495": staircase(300.0, 15)},
    {"quiet": staircase(-300.0), "ripple_495": staircase(300.0)},
    {"quiet": staircase(300.0), "ripple_abc": staircase(300.0)},
    {"quiet": staircase(300.0), "noise_495": staircase(300.0)},
])
def test_bad_segments_fail(segments):
    with pytest.raises(ripple_sweep.SweepError):
        ripple_sweep.phase_shifts(planned(segments))


def test_cut_short_run_fails():
    # a run stopped after its first ripple segment, or a file without the deck's count
    segments = {"quiet": staircase(300.0), "ripple_495": staircase(300.0)}
    with pytest.raises(ripple_sweep.SweepError):
        ripple_sweep.phase_shifts(planned(segments, count=4))
    with pytest.raises(ripple_sweep.SweepError):
        ripple_sweep.phase_shifts(segments)
    assert len(ripple_sweep.phase_shifts(planned(segments, count=1))) == 1


# worst phases

def rows_of(pairs):
    return [{"edge_ns": edge, "shift_pct": shift, "reversals": 0, "quiet_step_uv": 300.0,
             "ripple_step_uv": 300.0 * (1 + shift / 100)} for edge, shift in pairs]


def test_worst_either_order():
    pairs = [(100.0, 1.0), (496.0, -3.0), (996.0, 2.0)]
    for order in (pairs, pairs[::-1]):
        worst = ripple_sweep.worst_phases(rows_of(order), 2)
        assert [row["edge_ns"] for row in worst] == [496.0, 996.0]


def test_worst_reversal_first():
    rows = rows_of([(100.0, 4.0), (200.0, 0.5)])
    rows[1]["reversals"] = 1
    for order in (rows, rows[::-1]):
        assert ripple_sweep.worst_phases(order, 1)[0]["edge_ns"] == 200.0


def test_worst_of_nothing_fails():
    with pytest.raises(ripple_sweep.SweepError):
        ripple_sweep.worst_phases([], 2)


# mismatch spread

def test_mismatch_figures():
    figures = ripple_sweep.mismatch_figures([(1.0, 0), (-3.0, 0), (6.0, 2)])
    assert figures["samples"] == 3
    assert figures["min_pct"] == pytest.approx(1.0)
    assert figures["max_pct"] == pytest.approx(6.0)
    assert figures["sigma_pct"] == pytest.approx(((1 - 10 / 3) ** 2 + (3 - 10 / 3) ** 2 + (6 - 10 / 3) ** 2) ** 0.5 / 2 ** 0.5)
    assert figures["reversals"] == 2
    assert figures["over_2.5_pct"] == 2
    assert figures["over_5_pct"] == 1


def test_mismatch_order_does_not_matter():
    pairs = [(0.5, 0), (-2.6, 0), (2.4, 0)]
    assert ripple_sweep.mismatch_figures(pairs) == ripple_sweep.mismatch_figures(pairs[::-1])
    assert ripple_sweep.mismatch_figures(pairs)["max_pct"] == pytest.approx(2.6)


def test_mismatch_of_nothing_fails():
    with pytest.raises(ripple_sweep.SweepError):
        ripple_sweep.mismatch_figures([])


def sample_folder(root, name, segments):
    folder = root / name
    folder.mkdir()
    write_levels(folder / "levels.txt", segments)
    return str(folder)


def test_sample_shifts_take_the_worst_phase(tmp_path):
    # sample 1 is worst at 998 (+2 %), sample 2 at 486 (-3 %), whichever order the phases come in
    first = sample_folder(tmp_path, "tt_sample_1", planned({"quiet": staircase(300.0), "ripple_486": staircase(297.0),
                                                           "ripple_998": staircase(306.0)}))
    second = sample_folder(tmp_path, "tt_sample_2", planned({"quiet": staircase(300.0), "ripple_998": staircase(303.0),
                                                            "ripple_486": staircase(291.0)}))
    shifts = ripple_sweep.sample_shifts([first, second], phases=2)
    assert shifts[0][0] == pytest.approx(2.0)
    assert shifts[1][0] == pytest.approx(-3.0)


def test_worst_samples_by_magnitude():
    folders = ["run/tt_sample_1", "run/tt_sample_10", "run/tt_sample_2", "run/tt_sample_3"]
    shifts = [(0.5, 0), (-2.0, 0), (1.5, 0), (-0.1, 0)]
    assert ripple_sweep.worst_samples(folders, shifts) == [(10, -2.0), (2, 1.5), (1, 0.5)]
    assert ripple_sweep.worst_samples(folders[::-1], shifts[::-1]) == [(10, -2.0), (2, 1.5), (1, 0.5)]
    with pytest.raises(ripple_sweep.SweepError):
        ripple_sweep.worst_samples(["run/tt"], [(0.5, 0)])
    with pytest.raises(ripple_sweep.SweepError):
        ripple_sweep.worst_samples(folders, shifts[:2])


def test_sample_stopped_early_fails(tmp_path):
    # a psr run stopped by its time-out leaves fewer phases than the deck holds
    whole = sample_folder(tmp_path, "tt_sample_1", planned({"quiet": staircase(300.0), "ripple_486": staircase(297.0),
                                                           "ripple_998": staircase(306.0)}))
    stopped = sample_folder(tmp_path, "tt_sample_2", planned({"quiet": staircase(300.0),
                                                             "ripple_486": staircase(297.0)}, count=2))
    assert len(ripple_sweep.sample_shifts([whole], phases=2)) == 1
    with pytest.raises(ripple_sweep.SweepError):
        ripple_sweep.sample_shifts([whole, stopped], phases=2)


# table and script

def test_table_round_trip(tmp_path):
    path = tmp_path / "sweep.csv"
    rows = rows_of([(0.0, 0.25), (498.0, -4.5)])
    ripple_sweep.write_table(str(path), rows)
    back = ripple_sweep.read_table(str(path))
    assert [row["edge_ns"] for row in back] == [0.0, 498.0]
    assert back[1]["shift_pct"] == pytest.approx(-4.5)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("edge_ns,shift_pct,reversals,quiet_step_uv,ripple_step_uv\n495,abc,0,300,300\n")
    with pytest.raises(ripple_sweep.SweepError):
        ripple_sweep.read_table(str(path))
    with pytest.raises(ripple_sweep.SweepError):
        ripple_sweep.read_table(str(tmp_path / "missing.csv"))


def test_script_shifts(tmp_path):
    path = tmp_path / "levels.txt"
    write_levels(path, planned({"quiet": staircase(300.0), "ripple_480": staircase(306.0)}))
    result = subprocess.run([sys.executable, SCRIPT, "shifts", str(path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.split() == ["480", "+2.0000", "0"]


def test_script_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "shifts", str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    result = subprocess.run([sys.executable, SCRIPT, "mismatch", str(tmp_path), "--samples", "30"],
                            capture_output=True, text=True)
    assert result.returncode == 1


def test_plot_breaks_lines_across_unswept_phases():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
    import ripple_plot

    xs, ys = ripple_plot.broken([0.0, 1.0, 490.0, 491.0], [0.1, 0.2, -0.3, 0.4])
    assert xs[:2] == [0.0, 1.0] and xs[3:] == [490.0, 491.0]
    assert xs[2] != xs[2] and ys[2] != ys[2]
    assert ys[3:] == [-0.3, 0.4]
    assert ripple_plot.broken([0.0, 50.0], [1.0, 2.0]) == ([0.0, 50.0], [1.0, 2.0])
