"""Known answers for the P/N pair table of layout/pairs.py."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import pairs  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "pairs")
SCRIPT = os.path.join(ROOT, "layout", "pairs.py")


def run_script(case, *options):
    return subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case), *options],
                          capture_output=True, text=True)


def figures_of(output):
    result = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            result[name] = float(value)
    return result


def entry(rows, label, name):
    found = [row for row in rows if row[0] == label and row[1] == name]
    assert len(found) == 1
    return found[0]


def test_values_with_and_without_suffixes():
    assert pairs.parse_value("1.5f") == pytest.approx(1.5e-15)
    assert pairs.parse_value("2p") == pytest.approx(2e-12)
    assert pairs.parse_value("3.2e-16") == pytest.approx(3.2e-16)
    with pytest.raises(ValueError):
        pairs.parse_value("one")


def test_tolerance_is_two_percent_or_five_hundredths_of_a_femtofarad():
    assert pairs.tolerance(100e-15, 100e-15) == pytest.approx(2e-15)
    assert pairs.tolerance(99e-15, 101e-15) == pytest.approx(2e-15)
    assert pairs.tolerance(1e-15, 1.2e-15) == pytest.approx(0.05e-15)


def test_balanced_netlist_known_answers():
    couplings = pairs.read_couplings(os.path.join(CASES, "balanced.spice"))
    rows = pairs.pair_table(couplings, [("AP", "AN"), ("SP", "SN")])

    # only ramp_core's lines count, not the other subcircuit's 9 fF
    _, _, p_value, n_value, difference, limit = entry(rows, "AP/AN", "total")
    assert p_value == pytest.approx(8.40e-15)
    assert n_value == pytest.approx(8.50e-15)
    assert difference == pytest.approx(-0.10e-15)
    assert limit == pytest.approx(0.169e-15)
    assert entry(rows, "AP/AN", "VDD")[2:4] == pytest.approx((1.00e-15, 1.01e-15))
    assert entry(rows, "AP/AN", "SN vs SP")[2:4] == pytest.approx((0.10e-15, 0.12e-15))
    assert entry(rows, "SP/SN", "AN vs AP")[2:4] == pytest.approx((0.12e-15, 0.10e-15))

    # QP/QN is found as a twin, VBP is shared and is not one
    assert entry(rows, "QP/QN", "total")[2:4] == pytest.approx((1e-15, 1e-15))
    assert not [row for row in rows if row[0].startswith("VBP")]

    ratio, worst_row = pairs.worst(rows)
    assert ratio == pytest.approx(0.10 / 0.169, rel=1e-3)
    assert worst_row[:2] == ("AP/AN", "total")


def test_balanced_netlist_script_figures():
    result = run_script("balanced.spice", "--pairs", "AP/AN,SP/SN")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["pair_entries_over"] == 0
    assert figures["pair_excess_ff"] == 0
    assert figures["pair_worst_ratio"] == pytest.approx(0.5917, abs=1e-4)


def test_unbalanced_netlist_script_figures():
    result = run_script("unbalanced.spice", "--pairs", "AP/AN,SP/SN,FP/FN")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["pair_entries_over"] == 4
    assert figures["pair_excess_ff"] == pytest.approx(0.95)
    assert figures["pair_worst_ratio"] == pytest.approx(20.0)
    assert "AP/AN      VDD" in result.stdout and "OVER" in result.stdout


def test_swapped_pair_gives_the_same_worst_with_the_other_sign():
    couplings = pairs.read_couplings(os.path.join(CASES, "unbalanced.spice"))
    straight = pairs.pair_table(couplings, [("AP", "AN")])
    swapped = pairs.pair_table(couplings, [("AN", "AP")])
    assert entry(straight, "AP/AN", "VDD")[4] == pytest.approx(-1e-15)
    assert entry(swapped, "AN/AP", "VDD")[4] == pytest.approx(1e-15)
    assert pairs.worst(straight)[0] == pytest.approx(pairs.worst(swapped)[0])


def test_worst_is_found_in_either_order():
    small = ("A/B", "VDD", 1e-15, 1.01e-15, -0.01e-15, 0.05e-15)
    large = ("A/B", "VSS", 1e-15, 1.3e-15, -0.3e-15, 0.05e-15)
    assert pairs.worst([small, large])[1] is large
    assert pairs.worst([large, small])[1] is large
    assert pairs.worst([small, large])[0] == pytest.approx(6.0)


@pytest.mark.parametrize("case", ["garbled.spice", "short_line.spice", "no_core.spice", "missing_twin.spice"])
def test_bad_netlists_fail(case):
    result = run_script(case, "--pairs", "AP/AN")
    assert result.returncode != 0
    assert "pair_worst_ratio" not in result.stdout


def test_missing_file_fails():
    result = run_script("no_such_file.spice")
    assert result.returncode != 0


def test_core_pairs_are_required():
    # a netlist without the core's other pairs must not pass on AP/AN alone
    result = run_script("balanced.spice")
    assert result.returncode != 0
    assert "no capacitors on" in result.stderr
