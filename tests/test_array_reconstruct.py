"""Known answers for the array reconstruction of bench/array_reconstruct.py."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import array_reconstruct as reconstruct  # noqa: E402

SCRIPT = os.path.join(ROOT, "bench", "array_reconstruct.py")
TARGETS = os.path.join(ROOT, "tests", "cases", "array_targets.txt")
LSB_V = 0.8 / 1024
REFERENCES = (64, 960)
EXCURSIONS = 8

# Carry widths w_b - sum of the lower weights, in LSB, in eighths so that every count is exact.
# The carry of bit 9 is 1.25 LSB short, so codes 510 and 511 are missing and 509 is 0.875 LSB
# wide, and that of bit 8 half an LSB short, so code 255 is missing and 254 half an LSB wide.
CARRY_WIDTHS = [1.0, 1.125, 0.875, 1.25, 0.75, 1.0, 1.5, 0.625, -0.5, -1.25]

# Up and down steps of an eighth and a sixteenth of an LSB: e is a third of g, so swapped up and
# down counts read every width 25 % wide.
UP_LSB = 0.125
DOWN_LSB = 0.0625


def weights_of(carry_widths):
    weights = []
    for width in carry_widths:
        weights.append(width + sum(weights))
    return weights


def exact_readout(weights, columns=2, case="exact"):
    """Counts a column reads when every level lands exactly on the grid of its steps."""
    transitions = [0.0] + reconstruct.transitions_of(weights)
    distance = transitions[REFERENCES[1]] - transitions[REFERENCES[0]]
    half = EXCURSIONS // 2
    lines = [f"case {case}", f"columns {columns}", f"excursions {EXCURSIONS}",
             f"references {REFERENCES[0]} {REFERENCES[1]}"]
    for column in range(columns):
        lines.append(f"calibration {column} {round(distance / UP_LSB)} {round(distance / DOWN_LSB)} 0")
    for code in reconstruct.target_list():
        width = transitions[code + 1] - transitions[code]
        for column in range(columns):
            lines.append(f"target {code} {column} {round(half * width / UP_LSB)} {round(half * width / DOWN_LSB)} 0")
    lines.append("cycles 14600")
    return "\n".join(lines) + "\n"


def exact_truth(weights, columns=2, case="exact", offset_lsb=-3.5, gain=1.008):
    lines = [f"case {case}", f"columns {columns}", f"lsb_v {LSB_V:.9e}"]
    for column in range(columns):
        for code, level in enumerate(reconstruct.transitions_of(weights), 1):
            volts = -0.4 + (offset_lsb + column + gain * level) * LSB_V
            lines.append(f"transition {column} {code} {volts:.12f}")
    return "\n".join(lines) + "\n"


def write_pair(folder, readout, truth, case="exact"):
    readout_path = folder / f"{case}.readout.txt"
    truth_path = folder / f"{case}.truth.txt"
    readout_path.write_text(readout)
    truth_path.write_text(truth)
    return str(readout_path), str(truth_path)


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def figures_of(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


# exact counts

def test_exact_counts_give_the_weights_back(tmp_path):
    weights = weights_of(CARRY_WIDTHS)
    readout = reconstruct.read_readout(write_pair(tmp_path, exact_readout(weights), "")[0])
    transitions = [0.0] + reconstruct.transitions_of(weights)
    scale = (REFERENCES[1] - REFERENCES[0]) / (transitions[REFERENCES[1]] - transitions[REFERENCES[0]])
    fitted, offset = reconstruct.fit_weights(reconstruct.code_widths(readout, 1), REFERENCES)
    assert fitted == pytest.approx([weight * scale for weight in weights], abs=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-9)


def test_exact_counts_give_the_true_curve(tmp_path):
    weights = weights_of(CARRY_WIDTHS)
    pair = write_pair(tmp_path, exact_readout(weights), exact_truth(weights))
    result = run_script(*pair)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["inl_error_lsb"] == pytest.approx(0.0, abs=1e-4)
    assert figures["dnl_error_lsb"] == pytest.approx(0.0, abs=1e-4)
    assert figures["codes_measured_pct"] == pytest.approx(40 / 1023 * 100, abs=1e-3)
    table = (tmp_path / "exact.inl.txt").read_text().splitlines()
    assert len([line for line in table if not line.startswith("#")]) == 2 * 1023


def test_missing_codes_and_their_neighbours():
    weights = weights_of(CARRY_WIDTHS)
    transitions = [0.0] + reconstruct.transitions_of(weights)
    widths = {code: transitions[code + 1] - transitions[code] for code in (254, 255, 509, 510, 511)}
    assert widths == pytest.approx({254: 0.5, 255: 0.0, 509: 0.875, 510: 0.0, 511: 0.0}, abs=1e-12)


def test_step_counts_and_directions_are_used_as_they_must_be(tmp_path):
    # the known answer is tight: doubled up steps or swapped up and down counts move the weights
    weights = weights_of(CARRY_WIDTHS)
    readout = reconstruct.read_readout(write_pair(tmp_path, exact_readout(weights), "")[0])
    right, _ = reconstruct.fit_weights(reconstruct.code_widths(readout, 0), REFERENCES)

    doubled = dict(readout)
    doubled["calibration"] = {column: (2 * up, down, stuck)
                              for column, (up, down, stuck) in readout["calibration"].items()}
    swapped = dict(readout)
    swapped["targets"] = [(code, {column: (down, up, stuck) for column, (up, down, stuck) in block.items()})
                          for code, block in readout["targets"]]
    for wrong in (doubled, swapped):
        fitted, _ = reconstruct.fit_weights(reconstruct.code_widths(wrong, 0), REFERENCES)
        carries = [weight - sum(fitted[:bit]) for bit, weight in enumerate(fitted)]
        true_carries = [weight - sum(right[:bit]) for bit, weight in enumerate(right)]
        assert max(abs(a - b) for a, b in zip(carries, true_carries)) > 0.1


def test_targets_file_is_the_program_list():
    result = run_script("--targets")
    assert result.returncode == 0
    with open(TARGETS) as handle:
        assert handle.read() == result.stdout
    codes = reconstruct.target_list()
    assert codes == sorted(set(codes)) and len(codes) == 40
    assert all(1 <= code < 1023 for code in codes)


# inputs that must fail

def mutated(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("change", [
    ("target 510 1 ", "target 510 1x "),
    ("target 510 1 ", "target 510 0 "),
    ("calibration 1 ", "# calibration 1 "),
    ("excursions 8", "excursions 7"),
    ("columns 2", "columns 3"),
    ("target 43 0 ", "target 43 0 -"),
    ("cycles 14600", "cycles"),
])
def test_garbled_readout_fails(tmp_path, change):
    weights = weights_of(CARRY_WIDTHS)
    readout = mutated(exact_readout(weights), *change)
    result = run_script(*write_pair(tmp_path, readout, exact_truth(weights)))
    assert result.returncode != 0
    assert "inl_error_lsb" not in result.stdout
    assert "array_reconstruct.py:" in result.stderr


def test_stuck_column_fails_unless_allowed(tmp_path):
    weights = weights_of(CARRY_WIDTHS)
    readout = exact_readout(weights)
    stuck_line = next(line for line in readout.splitlines() if line.startswith("target 639 1 "))
    readout = mutated(readout, stuck_line, stuck_line[:-1] + "1")
    pair = write_pair(tmp_path, readout, exact_truth(weights))
    assert run_script(*pair).returncode != 0
    allowed = run_script("--allow-stuck", *pair)
    assert allowed.returncode == 0, allowed.stderr
    assert "1 columns" in allowed.stdout


def test_truth_that_does_not_match_fails(tmp_path):
    weights = weights_of(CARRY_WIDTHS)
    short = exact_truth(weights).rsplit("\n", 2)[0] + "\n"
    other_case = exact_truth(weights, case="other")
    one_column = exact_truth(weights, columns=1)
    for truth in (short, other_case, one_column):
        result = run_script(*write_pair(tmp_path, exact_readout(weights), truth))
        assert result.returncode != 0 and "inl_error_lsb" not in result.stdout


def test_missing_file_or_odd_argument_count_fails(tmp_path):
    weights = weights_of(CARRY_WIDTHS)
    readout, truth = write_pair(tmp_path, exact_readout(weights), exact_truth(weights))
    assert run_script(readout, str(tmp_path / "none.truth.txt")).returncode != 0
    assert run_script(readout).returncode != 0
    assert run_script(readout, truth, readout).returncode != 0
