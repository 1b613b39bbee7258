"""Known answers for the step figures of bench/steps.py."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import steps  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "bench", "steps.py")


def write_levels(path, segments):
    with open(path, "w") as handle:
        handle.write("# levels in uV\n")
        for name, levels in segments.items():
            for index, value in enumerate(levels):
                handle.write(f"{name} {index} {value:.6f}\n")


def staircase(steps_uv, start=0.0):
    levels = [start]
    for step in steps_uv:
        levels.append(levels[-1] + step)
    return levels


def run_script(mode, path):
    return subprocess.run([sys.executable, SCRIPT, mode, path], capture_output=True, text=True)


def figures_of(output):
    result = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# window

def window_run(steps_uv, start=0.0, offset=0.0):
    return {"run": staircase(steps_uv, start=start), "offset": [offset]}


def test_window_even_staircase():
    figures = steps.window_figures(window_run([260.0] * 64, start=-400000.0))
    assert figures["step_mean_uv"] == pytest.approx(260.0, abs=1e-9)
    assert figures["step_dev_pct"] == pytest.approx(0.0, abs=1e-9)


def test_window_worst_deviation_either_order():
    high_first = [260.0] * 64
    high_first[10] = 312.0
    high_first[40] = 182.0
    low_first = [260.0] * 64
    low_first[10] = 182.0
    low_first[40] = 312.0
    mean = (64 * 260.0 - 26.0) / 64
    expected = (mean - 182.0) / mean * 100.0
    for steps_uv in (high_first, low_first):
        figures = steps.window_figures(window_run(steps_uv))
        assert figures["step_mean_uv"] == pytest.approx(mean, rel=1e-9)
        assert figures["step_dev_pct"] == pytest.approx(expected, rel=1e-9)


def test_window_falling_staircase_is_refused():
    # an up window that falls has the wrong sign, and must not read as a small deviation
    with pytest.raises(steps.LevelError):
        steps.window_figures(window_run([-260.0] * 64))


def test_window_counts_levels():
    with pytest.raises(steps.LevelError):
        steps.window_figures(window_run([260.0] * 63))


def test_window_level_part_takes_out_the_release_offset():
    # 0.0377 of +100 uV is 3.77 uV of each up step
    for offset, expected in ((100.0, 256.23), (-100.0, 263.77), (0.0, 260.0)):
        figures = steps.window_figures(window_run([260.0] * 64, offset=offset))
        assert figures["step_mean_uv"] == pytest.approx(260.0, abs=1e-9)
        assert figures["step_level_uv"] == pytest.approx(expected, abs=1e-6)


def test_window_settling_keeps_its_sign():
    # first step against the mean of the last 16: 3.7 uV above 258 is +1.434 %, and below is -1.434 %
    for first, expected in ((261.7, 3.7 / 258.0 * 100.0), (254.3, -3.7 / 258.0 * 100.0)):
        figures = steps.window_figures(window_run([first] + [250.0] * 47 + [258.0] * 16))
        assert figures["step_settle_pct"] == pytest.approx(expected, rel=1e-9)


def test_window_settling_reads_only_the_last_16():
    # a slow start in steps 2 to 48 must not enter the reference mean
    figures = steps.window_figures(window_run([260.0] + [200.0] * 47 + [260.0] * 16))
    assert figures["step_settle_pct"] == pytest.approx(0.0, abs=1e-9)


def test_window_needs_the_offset():
    with pytest.raises(steps.LevelError):
        steps.window_figures({"run": staircase([260.0] * 64)})
    with pytest.raises(steps.LevelError):
        steps.window_figures({"run": staircase([260.0] * 64), "offset": [5.0, 6.0]})


def test_window_script_prints_figures(tmp_path):
    path = tmp_path / "levels.txt"
    write_levels(path, window_run([130.0, 390.0] * 32, offset=-50.0))
    result = run_script("window", str(path))
    assert result.returncode == 0
    figures = figures_of(result.stdout)
    assert figures["step_mean_uv"] == pytest.approx(260.0, rel=1e-5)
    assert figures["step_dev_pct"] == pytest.approx(50.0, rel=1e-5)
    assert figures["step_level_uv"] == pytest.approx(261.885, rel=1e-5)
    assert figures["step_settle_pct"] == pytest.approx(-50.0, rel=1e-5)


# columns

def columns_run(steps_uv, sag=4.0, errors=None, offset=0.0):
    """A window with its levels before sampling (sag uV under each held level) and 16 columns that
    hold those levels, plus errors {(column, level): uV}."""
    segments = window_run(steps_uv, offset=offset)
    segments["ahead"] = [level - sag for level in segments["run"]]
    for column in range(16):
        segments[f"column{column}"] = [level + (errors or {}).get((column, index), 0.0)
                                       for index, level in enumerate(segments["ahead"])]
    return segments


def test_columns_exact_samples_read_zero():
    figures = steps.columns_figures(columns_run([260.0] * 64))
    assert figures["column_settle_uv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["step_mean_uv"] == pytest.approx(260.0, abs=1e-9)
    assert figures["step_dev_pct"] == pytest.approx(0.0, abs=1e-9)


def test_columns_worst_error_either_sign():
    # against the level before sampling, not the held level 4 uV above it
    for low, high, expected in ((-12.5, 7.5, 12.5), (-7.5, 12.5, 12.5), (-3.0, 2.0, 3.0)):
        errors = {(3, 10): low, (15, 64): high}
        figures = steps.columns_figures(columns_run([260.0] * 64, errors=errors))
        assert figures["column_settle_uv"] == pytest.approx(expected, abs=1e-9)


def test_columns_step_rows_as_the_window():
    run = columns_run([130.0, 390.0] * 32, offset=-50.0)
    figures = steps.columns_figures(run)
    window = steps.window_figures(run)
    assert figures == {**window, "column_settle_uv": pytest.approx(0.0, abs=1e-9)}
    assert figures["step_dev_pct"] == pytest.approx(50.0, rel=1e-9)


def test_columns_refuses_missing_or_short_columns():
    run = columns_run([260.0] * 64)
    del run["column15"]
    with pytest.raises(steps.LevelError):
        steps.columns_figures(run)
    run = columns_run([260.0] * 64)
    run["column7"] = run["column7"][:-1]
    with pytest.raises(steps.LevelError):
        steps.columns_figures(run)
    run = columns_run([260.0] * 64)
    del run["ahead"]
    with pytest.raises(steps.LevelError):
        steps.columns_figures(run)
    run = columns_run([260.0] * 64)
    run["column16"] = run["column0"]
    with pytest.raises(steps.LevelError):
        steps.columns_figures(run)


def test_columns_script_prints_figures(tmp_path):
    path = tmp_path / "levels.txt"
    write_levels(path, columns_run([260.0] * 64, errors={(9, 33): -6.25}))
    result = run_script("columns", str(path))
    assert result.returncode == 0
    figures = figures_of(result.stdout)
    assert figures["column_settle_uv"] == pytest.approx(6.25, rel=1e-5)
    assert figures["step_mean_uv"] == pytest.approx(260.0, rel=1e-5)
    with open(path, "a") as handle:
        handle.write("column4 65 ten\n")
    garbled = run_script("columns", str(path))
    assert garbled.returncode != 0
    assert garbled.stdout == ""
    missing = run_script("columns", str(tmp_path / "absent.txt"))
    assert missing.returncode != 0
    assert missing.stdout == ""


# refresh

def test_refresh_mean_step():
    figures = steps.refresh_figures({"after": staircase([250.0, 270.0] * 4, start=-3000.0)})
    assert figures == {"step_mean_uv": pytest.approx(260.0, abs=1e-9)}


def test_refresh_refuses_bad_segments():
    with pytest.raises(steps.LevelError):
        steps.refresh_figures({"after": staircase([-260.0] * 8)})
    with pytest.raises(steps.LevelError):
        steps.refresh_figures({"after": staircase([260.0] * 7)})
    with pytest.raises(steps.LevelError):
        steps.refresh_figures({"run": staircase([260.0] * 8)})


def test_refresh_script_refuses_garbled_levels():
    garbled = run_script("refresh", os.path.join(CASES, "garbled_value.txt"))
    assert garbled.returncode != 0
    assert garbled.stdout == ""


# release gaps of the refresh deck

def release(aza=7.0, azab=7.9, azs=9.1, azsb=9.3, run=10.8, runb=10.4):
    return {"aza": aza, "azab": azab, "azs": azs, "azsb": azsb, "run": run, "runb": runb}


def write_crossings(path, releases):
    levels = {"aza": 1.524, "azab": 0.604, "azs": 1.524, "azsb": 0.604, "run": 1.524, "runb": 0.604}
    with open(path, "w") as handle:
        handle.write("# release crossings\n")
        for index, crossings in enumerate(releases):
            for name, time in crossings.items():
                handle.write(f"{index} {name} {levels[name]} {time}\n")


def test_release_gaps_known_answer():
    # AZA open at 7.9 (AZAB), AZS open at 9.3 (AZSB), RUN on at 10.4 (RUNB)
    figures = steps.release_gaps([release()] * 4)
    assert figures["aza_azs_gap_ns"] == pytest.approx(1.4, abs=1e-9)
    assert figures["azs_run_gap_ns"] == pytest.approx(1.1, abs=1e-9)
    assert figures["release_gap_ns"] == pytest.approx(1.1, abs=1e-9)


def test_release_gaps_take_the_later_off_and_the_earlier_on_either_order():
    # the later of the two gates opens a switch, the earlier of RUN and RUNB closes RUN
    swapped = release(aza=7.9, azab=7.0, azs=9.3, azsb=9.1, run=10.4, runb=10.8)
    assert steps.release_gaps([swapped] * 4) == steps.release_gaps([release()] * 4)
    late_aza = release(aza=8.6)
    assert steps.release_gaps([late_aza] * 4)["aza_azs_gap_ns"] == pytest.approx(0.7, abs=1e-9)
    early_run = release(run=9.8)
    assert steps.release_gaps([early_run] * 4)["azs_run_gap_ns"] == pytest.approx(0.5, abs=1e-9)


def test_release_gaps_smallest_release_either_order():
    tight_first = release(azs=8.4, azsb=8.3)
    tight_last = release(run=9.6, runb=9.9)
    for releases in ([tight_first, release(), release(), tight_last],
                     [tight_last, release(), release(), tight_first]):
        figures = steps.release_gaps(releases)
        assert figures["aza_azs_gap_ns"] == pytest.approx(0.5, abs=1e-9)
        assert figures["azs_run_gap_ns"] == pytest.approx(0.3, abs=1e-9)
        assert figures["release_gap_ns"] == pytest.approx(0.3, abs=1e-9)


def test_release_gaps_keep_the_sign_of_a_broken_order():
    # AZS open before the AZA switch, and RUN on before AZS is open
    figures = steps.release_gaps([release(azs=7.5, azsb=7.6, run=7.2, runb=7.4)] * 4)
    assert figures["aza_azs_gap_ns"] == pytest.approx(-0.3, abs=1e-9)
    assert figures["azs_run_gap_ns"] == pytest.approx(-0.4, abs=1e-9)
    assert figures["release_gap_ns"] == pytest.approx(-0.4, abs=1e-9)


def test_release_skews_known_answer():
    # NMOS gate less PMOS gate: AZA 7.0 - 7.9, AZS 9.1 - 9.3, RUN 10.8 - 10.4
    figures = steps.release_skews([release()] * 4)
    assert figures["aza_skew_ns"] == pytest.approx(-0.9, abs=1e-9)
    assert figures["azs_skew_ns"] == pytest.approx(-0.2, abs=1e-9)
    assert figures["run_skew_ns"] == pytest.approx(0.4, abs=1e-9)


def test_release_skews_worst_magnitude_either_order():
    # a late PMOS half in one release and a late NMOS half in another: the larger wins with its sign
    late_pmos = release(aza=7.0, azab=7.3, azs=9.0, azsb=9.6, run=10.0, runb=10.1)
    late_nmos = release(aza=7.5, azab=7.0, azs=9.4, azsb=9.2, run=10.9, runb=10.1)
    for releases in ([late_pmos, late_nmos, late_pmos, late_pmos],
                     [late_nmos, late_pmos, late_pmos, late_pmos]):
        figures = steps.release_skews(releases)
        assert figures["aza_skew_ns"] == pytest.approx(0.5, abs=1e-9)
        assert figures["azs_skew_ns"] == pytest.approx(-0.6, abs=1e-9)
        assert figures["run_skew_ns"] == pytest.approx(0.8, abs=1e-9)


def test_refresh_script_refuses_garbled_crossings(tmp_path):
    write_levels(tmp_path / "levels.txt", {"after": staircase([271.5] * 8)})
    write_crossings(tmp_path / "release.txt", [release()] * 4)
    with open(tmp_path / "release.txt", "a") as handle:
        handle.write("3 runb 0.604 ten\n")
    garbled = run_script("refresh", str(tmp_path / "levels.txt"))
    assert garbled.returncode != 0
    assert garbled.stdout == ""
    write_crossings(tmp_path / "release.txt", [release()] * 3 + [{"aza": 7.0, "azab": 7.9}])
    short = run_script("refresh", str(tmp_path / "levels.txt"))
    assert short.returncode != 0
    assert short.stdout == ""


def test_read_crossings_round_trip(tmp_path):
    path = tmp_path / "release.txt"
    releases = [release(), release(azs=8.4), release(), release(runb=9.9)]
    write_crossings(path, releases)
    assert steps.read_crossings(str(path)) == releases


@pytest.mark.parametrize("name", ["release_missing_line.txt", "release_garbled.txt",
                                  "release_not_crossed.txt", "empty.txt"])
def test_read_crossings_refuses_bad_files(name):
    with pytest.raises(steps.LevelError):
        steps.read_crossings(os.path.join(CASES, name))


def test_read_crossings_refuses_missing_file_and_repeats(tmp_path):
    with pytest.raises(steps.LevelError):
        steps.read_crossings(str(tmp_path / "release.txt"))
    path = tmp_path / "release.txt"
    write_crossings(path, [release()] * 3)
    with pytest.raises(steps.LevelError):
        steps.read_crossings(str(path))
    with open(path, "a") as handle:
        handle.write("2 azs 1.524 9.2\n")
    with pytest.raises(steps.LevelError):
        steps.read_crossings(str(path))


def test_refresh_script_prints_release_gaps(tmp_path):
    write_levels(tmp_path / "levels.txt", {"after": staircase([271.5] * 8)})
    write_crossings(tmp_path / "release.txt", [release(), release(), release(azsb=9.6), release()])
    result = run_script("refresh", str(tmp_path / "levels.txt"))
    assert result.returncode == 0
    assert figures_of(result.stdout) == {"step_mean_uv": pytest.approx(271.5, rel=1e-5),
                                         "aza_azs_gap_ns": pytest.approx(1.4, abs=1e-5),
                                         "azs_run_gap_ns": pytest.approx(0.8, abs=1e-5),
                                         "release_gap_ns": pytest.approx(0.8, abs=1e-5),
                                         "aza_skew_ns": pytest.approx(-0.9, abs=1e-5),
                                         "azs_skew_ns": pytest.approx(-0.5, abs=1e-5),
                                         "run_skew_ns": pytest.approx(0.4, abs=1e-5)}
    os.remove(tmp_path / "release.txt")
    missing = run_script("refresh", str(tmp_path / "levels.txt"))
    assert missing.returncode != 0
    assert missing.stdout == ""


# psr

def test_psr_shift_and_reversals():
    quiet = staircase([260.0] * 16)
    slower = staircase([247.0] * 16)
    reversed_once = [260.0] * 16
    reversed_once[5] = -20.0
    reversed_once[6] = 540.0
    figures = steps.psr_figures({
        "planned": [2],
        "quiet": quiet,
        "ripple1": slower,
        "ripple2": staircase(reversed_once),
    })
    assert figures["shift_pct"] == pytest.approx(5.0, rel=1e-9)
    assert figures["reversals"] == 1


def test_psr_worst_shift_either_order():
    quiet = staircase([260.0] * 16)
    low = staircase([247.0] * 16)
    high = staircase([280.8] * 16)
    for first, second in ((low, high), (high, low)):
        figures = steps.psr_figures({"planned": [2], "quiet": quiet, "ripple1": first, "ripple2": second})
        assert figures["shift_pct"] == pytest.approx(8.0, rel=1e-9)


def test_psr_needs_both_runs():
    with pytest.raises(steps.LevelError):
        steps.psr_figures({"quiet": staircase([260.0] * 16)})
    with pytest.raises(steps.LevelError):
        steps.psr_figures({"planned": [1], "ripple1": staircase([260.0] * 16)})


def test_psr_file_cut_short_fails(tmp_path):
    # the deck planned four ripple runs and was stopped after the second
    path = tmp_path / "levels.txt"
    whole = {"planned": [2], "quiet": staircase([260.0] * 16), "ripple_998": staircase([247.0] * 16),
             "ripple_498": staircase([260.0] * 16)}
    write_levels(path, whole)
    result = run_script("psr", str(path))
    assert result.returncode == 0
    assert figures_of(result.stdout) == {"shift_pct": pytest.approx(5.0, rel=1e-5), "reversals": 0}
    write_levels(path, {**whole, "planned": [4]})
    cut = run_script("psr", str(path))
    assert cut.returncode != 0
    assert cut.stdout == ""
    write_levels(path, {name: levels for name, levels in whole.items() if name != "planned"})
    uncounted = run_script("psr", str(path))
    assert uncounted.returncode != 0
    assert uncounted.stdout == ""


# top

def controlled_run(up_count=33, down_count=35, reset=32, refresh=2, step=260.0, up_steps=None,
                   down_steps=None, jump=0.0, tail=3):
    """Segments of a controller-driven run, cycle by cycle, as the top deck writes them."""
    plan = [(1, 1, 0, 1)] * reset + [(0, 0, 0, 1)]
    plan += [(0, 0, 1, 1)] * up_count + [(0, 1, 0, 0)] * refresh + [(0, 0, 0, 0)]
    plan += [(0, 0, 1, 0)] * down_count + [(0, 0, 0, 0)] * tail
    up_steps = list(up_steps or [step] * up_count)
    down_steps = list(down_steps or [-step] * down_count)
    segments = {name: [] for name in ("rst", "az", "step", "up", "level")}
    held = 0.0
    moves = {}
    for k, (rst, az, stepping, up) in enumerate(plan):
        if stepping:
            moves[k + 1] = up_steps.pop(0) if up else down_steps.pop(0)
        held += moves.get(k, 0.0)
        # a refresh that moves the held level
        if k > 0 and plan[k - 1][1] and not plan[k - 1][0] and not az:
            held += jump
        for name, value in zip(("rst", "az", "step", "up"), (rst, az, stepping, up)):
            segments[name].append(float(value))
        segments["level"].append(0.0 if (rst or az) else held)
    return segments


def test_top_clean_run():
    assert steps.top_figures(controlled_run())["bad_steps"] == 0


def test_top_takes_legs_from_the_controls():
    for up_count, down_count in ((32, 36), (36, 32), (34, 35)):
        assert steps.top_figures(controlled_run(up_count, down_count))["bad_steps"] == 0


def test_top_counts_each_fault():
    up_steps = [260.0] * 33
    up_steps[3] = 140.0
    up_steps[7] = -260.0
    up_steps[9] = 410.0
    down_steps = [-260.0] * 35
    down_steps[0] = 260.0
    down_steps[30] = -120.0
    run = controlled_run(up_steps=up_steps, down_steps=down_steps)
    assert steps.top_figures(run)["bad_steps"] == 5


def test_top_last_step_is_read_after_the_refresh():
    # the level after the last up step is first read once auto-zero is released
    up_steps = [260.0] * 33
    up_steps[-1] = 500.0
    assert steps.top_figures(controlled_run(up_steps=up_steps))["bad_steps"] == 1


def test_top_refresh_jump():
    for jump in (300.0, -300.0):
        assert steps.top_figures(controlled_run(jump=jump))["bad_steps"] == 1


def test_top_edges_of_the_step_window():
    run = controlled_run(32, 32, up_steps=[150.0, 400.0] * 16, down_steps=[-150.0, -400.0] * 16)
    assert steps.top_figures(run)["bad_steps"] == 0


def test_top_leg_length_out_of_range():
    for up_count, down_count in ((31, 35), (33, 37), (37, 31)):
        figures = steps.top_figures(controlled_run(up_count, down_count))
        expected = (up_count not in range(32, 37)) + (down_count not in range(32, 37))
        assert figures["bad_steps"] == expected


def test_top_short_reset_and_missing_refresh():
    assert steps.top_figures(controlled_run(reset=31))["bad_steps"] == 1
    assert steps.top_figures(controlled_run(refresh=0))["bad_steps"] == 1


def test_top_missing_or_swapped_legs():
    run = controlled_run()
    swapped = dict(run)
    swapped["up"] = [1.0 - value for value in run["up"]]
    swapped["level"] = [-value for value in run["level"]]
    assert steps.top_figures(swapped)["bad_steps"] == 2
    one_leg = controlled_run(down_count=0, tail=5)
    assert steps.top_figures(one_leg)["bad_steps"] == 1


def test_top_refuses_bad_controls():
    run = controlled_run()
    run["step"][40] = 1.8
    with pytest.raises(steps.LevelError):
        steps.top_figures(run)
    run = controlled_run()
    del run["az"][-1]
    with pytest.raises(steps.LevelError):
        steps.top_figures(run)
    run = controlled_run()
    del run["up"]
    with pytest.raises(steps.LevelError):
        steps.top_figures(run)


def test_top_script_prints_figures(tmp_path):
    path = tmp_path / "levels.txt"
    write_levels(path, controlled_run(up_steps=[260.0] * 32 + [100.0]))
    result = run_script("top", str(path))
    assert result.returncode == 0
    assert figures_of(result.stdout) == {"bad_steps": 1}


# bad input

@pytest.mark.parametrize("name", [
    "garbled_value.txt", "skipped_index.txt", "extra_field.txt", "empty.txt", "nan_level.txt",
])
def test_bad_file_fails_without_figures(name):
    result = run_script("window", os.path.join(CASES, name))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script("top", str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_unknown_mode_fails(tmp_path):
    path = tmp_path / "levels.txt"
    write_levels(path, {"run": staircase([260.0] * 64)})
    result = run_script("stairs", str(path))
    assert result.returncode != 0
    assert result.stdout == ""


# startup

def startup_segments(cm1_settle, cm2_settle, first_step=260.0, first_fall=43, cycles=47):
    cm1 = [600000.0 + (50000.0 if k < cm1_settle else 500.0 * (k % 2)) for k in range(cycles)]
    cm2 = [900000.0 - (30000.0 if k < cm2_settle else 0.0) for k in range(cycles)]
    segments = {name: [] for name in ("rst", "az", "step", "up", "level")}
    held = 0.0
    for k in range(cycles):
        reset = k < first_fall - 1
        stepping = k >= first_fall
        if k == first_fall + 1:
            held += first_step
        elif k > first_fall + 1:
            held += 260.0
        for name, value in (("rst", reset), ("az", reset), ("step", stepping), ("up", True)):
            segments[name].append(float(value))
        segments["level"].append(0.0 if reset else held)
    segments["cm1"] = cm1
    segments["cm2"] = cm2
    return segments


def test_startup_step_sets_the_time():
    figures = steps.startup_figures(startup_segments(20, 12))
    assert figures["settle_us"] == pytest.approx(44.99, abs=1e-9)


def test_startup_first_step_from_the_controls():
    figures = steps.startup_figures(startup_segments(20, 12, first_fall=40))
    assert figures["settle_us"] == pytest.approx(41.99, abs=1e-9)


def test_startup_common_mode_settling_either_order():
    for cm1_settle, cm2_settle in ((20, 12), (12, 20)):
        figures = steps.startup_figures(startup_segments(cm1_settle, cm2_settle))
        assert figures["cm_settle_us"] == pytest.approx(20.99, abs=1e-9)


def test_startup_late_common_mode_fails_either_order():
    for cm1_settle, cm2_settle in ((30, 40), (40, 30)):
        figures = steps.startup_figures(startup_segments(cm1_settle, cm2_settle))
        assert figures["settle_us"] == pytest.approx(44.99, abs=1e-9)
    with pytest.raises(steps.LevelError):
        steps.startup_figures(startup_segments(45, 10))
    with pytest.raises(steps.LevelError):
        steps.startup_figures(startup_segments(10, 45))


def test_startup_settled_index():
    assert steps.settled_index([5.0, 3.0, 1.0, 1.0, 1.0], 0.5) == 2
    assert steps.settled_index([1.0, 1.0, 1.0], 0.5) == 0
    assert steps.settled_index([1.0, 9.0, 1.0], 0.5) == 2


def test_startup_wrong_first_step():
    for step in (-260.0, 100.0, 520.0):
        with pytest.raises(steps.LevelError):
            steps.startup_figures(startup_segments(10, 10, first_step=step))


def test_startup_needs_a_step():
    with pytest.raises(steps.LevelError):
        steps.startup_figures(startup_segments(10, 10, first_fall=60))
    segments = startup_segments(10, 10)
    del segments["cm2"]
    with pytest.raises(steps.LevelError):
        steps.startup_figures(segments)


# tolerance comparison

def test_step_change_largest_either_order():
    base = staircase([260.0] * 64)
    moved = [260.0] * 64
    moved[3] = 260.4
    moved[50] = 259.1
    for first, second in ((base, staircase(moved)), (staircase(moved), base)):
        figures = steps.step_change({"run": first}, {"run": second})
        assert figures["step_change_uv"] == pytest.approx(0.9, abs=1e-9)


def test_step_change_ignores_a_common_offset():
    base = staircase([260.0] * 64)
    shifted = [level + 35.0 for level in base]
    assert steps.step_change({"run": base}, {"run": shifted})["step_change_uv"] == pytest.approx(0.0)


def test_step_change_needs_matching_runs(tmp_path):
    with pytest.raises(steps.LevelError):
        steps.step_change({"run": staircase([260.0] * 64)}, {"run": staircase([260.0] * 63)})
    with pytest.raises(steps.LevelError):
        steps.step_change({"run": staircase([260.0] * 64)}, {"up": staircase([260.0] * 64)})
    path = tmp_path / "levels.txt"
    write_levels(path, {"run": staircase([260.0] * 64)})
    result = subprocess.run([sys.executable, SCRIPT, "compare", str(path),
                             os.path.join(CASES, "garbled_value.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
