"""Known answers for the stock-flow figures of flow/flow_report.py."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import flow_report  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")
SCRIPT = os.path.join(ROOT, "flow", "flow_report.py")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def timing(slow="sta_slow.log", fast="sta_fast.log"):
    return {"slow": case(slow), "fast": case(fast)}


# known answers

def test_clean_run():
    figures = flow_report.summary(case("route_clean.log"), case("route_clean.rpt"),
                                  timing("sta_fast.log", "sta_fast.log"))
    assert figures["violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(40.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.12)


def test_violations_add_up():
    # 2 route markers, 3 antenna pins at the last check, 1 slew violation at slow
    figures = flow_report.summary(case("route_dirty.log"), case("route_dirty.rpt"), timing())
    assert figures["route_drc"] == 2
    assert figures["antenna_pins"] == 3
    assert figures["slew_cap_violations"] == 1
    assert figures["violations"] == 6


def test_cells_leave_out_fill_and_taps():
    figures = flow_report.summary(case("route_clean.log"), case("route_clean.rpt"), timing())
    assert figures["cells"] == 354
    assert figures["cell_area_um2"] == pytest.approx(4057.64)
    assert figures["utilization_pct"] == pytest.approx(46.0)


def test_negative_hold_slack_keeps_its_sign():
    figures = flow_report.summary(case("route_clean.log"), case("route_clean.rpt"),
                                  timing("sta_hold_miss.log", "sta_fast.log"))
    assert figures["hold_slack_ns"] == pytest.approx(-0.3)


# worst of unequal corners, both orders

@pytest.mark.parametrize("slow, fast", [("sta_slow.log", "sta_fast.log"), ("sta_fast.log", "sta_slow.log")])
def test_worst_slack_either_order(slow, fast):
    figures = flow_report.summary(case("route_clean.log"), case("route_clean.rpt"), timing(slow, fast))
    assert figures["setup_slack_ns"] == pytest.approx(12.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.12)
    assert figures["slew_cap_violations"] == 1


# missing or garbled input

@pytest.mark.parametrize("slow", ["sta_no_path.log", "sta_garbled_count.log", "sta_no_cells.log",
                                  "sta_unconstrained.log", "route_clean.rpt"])
def test_bad_timing_log_fails(slow):
    with pytest.raises(flow_report.ReportError):
        flow_report.summary(case("route_clean.log"), case("route_clean.rpt"), timing(slow, "sta_fast.log"))


def test_missing_router_count_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.summary(case("route_no_count.log"), case("route_clean.rpt"), timing())


def test_log_and_markers_must_agree():
    with pytest.raises(flow_report.ReportError):
        flow_report.summary(case("route_clean.log"), case("route_dirty.rpt"), timing())


def test_no_antenna_check_fails():
    route_log = "\n".join(line for line in case("route_clean.log").splitlines() if "ANT-0001" not in line)
    with pytest.raises(flow_report.ReportError):
        flow_report.summary(route_log, case("route_clean.rpt"), timing())


def test_no_corner_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.summary(case("route_clean.log"), case("route_clean.rpt"), {})


# the script on a work folder

def work_folder(root, drop=None, design="ramp_ctrl"):
    design = os.path.join("sky130hd", design, "base")
    files = {
        os.path.join("logs", design, "5_2_route.log"): "route_dirty.log",
        os.path.join("reports", design, "5_route_drc.rpt"): "route_dirty.rpt",
        "sta_slow.log": "sta_slow.log",
        "sta_fast.log": "sta_fast.log",
    }
    for target, source in files.items():
        if target == drop:
            continue
        path = os.path.join(root, target)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        shutil.copy(os.path.join(CASES, source), path)
    return str(root)


def run_script(work, *options, design="ramp_ctrl"):
    return subprocess.run([sys.executable, SCRIPT, work, design, *options], capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    result = run_script(work_folder(tmp_path))
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["violations"] == "6"
    assert float(lines["setup_slack_ns"]) == pytest.approx(12.5)
    assert float(lines["hold_slack_ns"]) == pytest.approx(0.12)


@pytest.mark.parametrize("drop", ["sta_fast.log", os.path.join("reports", "sky130hd", "ramp_ctrl", "base",
                                                                "5_route_drc.rpt")])
def test_script_fails_without_a_report(tmp_path, drop):
    result = run_script(work_folder(tmp_path, drop=drop))
    assert result.returncode != 0
    assert result.stdout == ""


def test_area_per_column(tmp_path):
    work = work_folder(tmp_path, design="ramp_array_ctrl")
    whole = dict(line.split(" = ") for line in run_script(work, design="ramp_array_ctrl").stdout.splitlines())
    result = run_script(work, "--columns", "16", design="ramp_array_ctrl")
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["area_per_column_um2"]) == pytest.approx(float(whole["cell_area_um2"]) / 16, abs=1e-3)
    assert "area_per_column_um2" not in whole


def test_other_design_folder_fails(tmp_path):
    result = run_script(work_folder(tmp_path), design="ramp_array_ctrl")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("count", ["0", "-16", "sixteen"])
def test_bad_column_count_fails(tmp_path, count):
    result = run_script(work_folder(tmp_path), "--columns", count)
    assert result.returncode != 0
    assert result.stdout == ""
