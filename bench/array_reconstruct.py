#!/usr/bin/env python3
"""Bit weights, DNL and INL of each column from the array search, against the column's own curve."""

import argparse
import math
import os
import sys

BITS = 10
CODES = 1 << BITS
LAST_CODE = CODES - 1

# largest count taken as read, far above the monitors' own counters
MAX_COUNT = 1 << 20


class ReadoutError(Exception):
    pass


# Target list

# Every code whose lowest zero bit is bit b has the width w_b - sum of the lower weights, so a few
# codes of each b give every weight. A carry's width can fall below zero in a column (down to about
# -2 LSB at bit 9), which makes its code and those under it missing or narrow, and only a run's sum
# down to a code that keeps its width stays linear in the weights. So the codes below the carries of
# bits 6 to 9 come as runs of 2 to 4, and the other codes sit where no large carry is next to them.
# The counts of each b follow the INL error that its weight leaves: about 0.67 of one code's width
# error at worst for this list, and half of it at code 512, which only code 511 measures.
CARRY_RUNS = ((511, 4), (255, 3), (767, 3), (127, 2), (383, 2), (639, 2), (895, 2), (575, 2))
LONE_CODES = {
    6: (191, 447, 831),
    5: (95, 287, 671, 799),
    4: (47, 335, 559, 943),
    3: (103, 295, 727, 919),
    2: (43, 347, 683, 987),
    1: (149,),
}


def target_list():
    codes = set()
    for top, length in CARRY_RUNS:
        codes.update(range(top - length + 1, top + 1))
    for group in LONE_CODES.values():
        codes.update(group)
    return sorted(codes)


def write_targets(handle):
    handle.write("# python3 bench/array_reconstruct.py --targets\n")
    handle.write("# runs below the carries of bits 6 to 9, and codes of bits 1 to 6 away from the large carries\n")
    for code in target_list():
        handle.write(f"{code}\n")


# Readout and truth files

def data_lines(path):
    if not os.path.isfile(path):
        raise ReadoutError(f"no file {path}")
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            yield number, fields


def integer(path, number, text, low=0, high=MAX_COUNT):
    try:
        value = int(text)
    except ValueError:
        raise ReadoutError(f"{path}:{number}: '{text}' is not an integer")
    if not low <= value <= high:
        raise ReadoutError(f"{path}:{number}: {value} is outside {low} to {high}")
    return value


def real(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise ReadoutError(f"{path}:{number}: '{text}' is not a number")
    if not math.isfinite(value):
        raise ReadoutError(f"{path}:{number}: '{text}' is not finite")
    return value


class Lines:
    """The data lines of a file, taken one keyword at a time in their order."""

    def __init__(self, path):
        self.path = path
        self.lines = list(data_lines(path))
        self.index = 0

    def peek(self):
        if self.index < len(self.lines):
            return self.lines[self.index][1][0]
        return None

    def take(self, keyword, count):
        if self.index >= len(self.lines):
            raise ReadoutError(f"{self.path}: ends where a '{keyword}' line was due")
        number, fields = self.lines[self.index]
        if fields[0] != keyword:
            raise ReadoutError(f"{self.path}:{number}: '{fields[0]}' where a '{keyword}' line was due")
        if len(fields) != count + 1:
            raise ReadoutError(f"{self.path}:{number}: '{keyword}' takes {count} fields, not {len(fields) - 1}")
        self.index += 1
        return number, fields[1:]

    def end(self):
        if self.index < len(self.lines):
            number, fields = self.lines[self.index]
            raise ReadoutError(f"{self.path}:{number}: '{fields[0]}' after the last line")


def column_block(lines, keyword, count, columns, code=None):
    """One line a column, each column once; a target block also shares its code."""
    path = lines.path
    block = {}
    for _ in range(columns):
        number, fields = lines.take(keyword, count)
        if code is not None:
            line_code = integer(path, number, fields[0], 0, LAST_CODE)
            if line_code != code:
                raise ReadoutError(f"{path}:{number}: target {line_code} inside the block of target {code}")
            fields = fields[1:]
        column = integer(path, number, fields[0], 0, columns - 1)
        if column in block:
            raise ReadoutError(f"{path}:{number}: column {column} given twice")
        up, down = (integer(path, number, text) for text in fields[1:3])
        stuck = integer(path, number, fields[3], 0, 1)
        block[column] = (up, down, bool(stuck))
    return block


def read_readout(path):
    lines = Lines(path)
    _, (case,) = lines.take("case", 1)
    number, fields = lines.take("columns", 1)
    columns = integer(path, number, fields[0], 1, 4096)
    number, fields = lines.take("excursions", 1)
    excursions = integer(path, number, fields[0], 2, 254)
    if excursions % 2:
        raise ReadoutError(f"{path}:{number}: an odd count of excursions")
    number, fields = lines.take("references", 2)
    low, high = (integer(path, number, text, 1, LAST_CODE) for text in fields)
    if low >= high:
        raise ReadoutError(f"{path}:{number}: reference {low} is not below {high}")

    calibration = column_block(lines, "calibration", 4, columns)

    targets = []
    while lines.peek() == "target":
        number, fields = lines.lines[lines.index]
        code = integer(path, number, fields[1] if len(fields) > 1 else "", 0, LAST_CODE)
        if targets and code <= targets[-1][0]:
            raise ReadoutError(f"{path}:{number}: target {code} does not follow {targets[-1][0]}")
        targets.append((code, column_block(lines, "target", 5, columns, code)))
    if not targets:
        raise ReadoutError(f"{path}: no target lines")

    number, fields = lines.take("cycles", 1)
    cycles = integer(path, number, fields[0], 1, 1 << 40)
    lines.end()
    return {"path": path, "case": case, "columns": columns, "excursions": excursions,
            "references": (low, high), "calibration": calibration, "targets": targets, "cycles": cycles}


def read_truth(path):
    lines = Lines(path)
    _, (case,) = lines.take("case", 1)
    number, fields = lines.take("columns", 1)
    columns = integer(path, number, fields[0], 1, 4096)
    number, fields = lines.take("lsb_v", 1)
    lsb = real(path, number, fields[0])
    if not lsb > 0:
        raise ReadoutError(f"{path}:{number}: lsb_v must be positive")

    curves = {}
    while lines.peek() == "transition":
        number, fields = lines.take("transition", 3)
        column = integer(path, number, fields[0], 0, columns - 1)
        code = integer(path, number, fields[1], 1, LAST_CODE)
        volts = real(path, number, fields[2])
        curve = curves.setdefault(column, [])
        if code != len(curve) + 1:
            raise ReadoutError(f"{path}:{number}: code {code} of column {column} where {len(curve) + 1} was due")
        if curve and volts < curve[-1]:
            raise ReadoutError(f"{path}:{number}: transition {code} of column {column} falls")
        curve.append(volts)
    lines.end()

    for column in range(columns):
        got = len(curves.get(column, []))
        if got != LAST_CODE:
            raise ReadoutError(f"{path}: column {column} has {got} of {LAST_CODE} transitions")
    return {"path": path, "case": case, "columns": columns, "lsb_v": lsb, "curves": curves}


# Fit of the bit weights

def bits_of(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def runs_of(codes):
    """Runs of consecutive codes, as (first, last)."""
    runs = []
    for code in sorted(codes):
        if runs and code == runs[-1][1] + 1:
            runs[-1][1] = code
        else:
            runs.append([code, code])
    return [tuple(run) for run in runs]


def code_widths(readout, column):
    """Width of each target code of one column, in mean code widths between the two references."""
    low, high = readout["references"]
    up_steps, down_steps, _ = readout["calibration"][column]
    if up_steps == 0 or down_steps == 0:
        raise ReadoutError(f"{readout['path']}: column {column} has no calibration count")
    half = readout["excursions"] // 2
    widths = {}
    for code, block in readout["targets"]:
        hits_up, hits_down, _ = block[column]
        up = hits_up / half / up_steps
        down = hits_down / half / down_steps
        widths[code] = (up + down) / 2 * (high - low)
    return widths


def least_squares(rows, values):
    """Least squares by modified Gram-Schmidt, or None for a rank-deficient system."""
    count = len(rows[0])
    target = list(values)
    columns = [[row[index] for row in rows] for index in range(count)]
    norms = [math.sqrt(sum(entry * entry for entry in column)) for column in columns]
    upper = [[0.0] * count for _ in range(count)]
    for index in range(count):
        column = columns[index]
        length = math.sqrt(sum(entry * entry for entry in column))
        if norms[index] == 0 or length < 1e-9 * norms[index]:
            return None
        upper[index][index] = length
        column = [entry / length for entry in column]
        columns[index] = column
        for later in range(index + 1, count):
            product = sum(a * b for a, b in zip(column, columns[later]))
            upper[index][later] = product
            columns[later] = [b - product * a for a, b in zip(column, columns[later])]
        product = sum(a * b for a, b in zip(column, target))
        target = [b - product * a for a, b in zip(column, target)]
        upper[index].append(product)
    solution = [0.0] * count
    for index in reversed(range(count)):
        rest = sum(upper[index][later] * solution[later] for later in range(index + 1, count))
        solution[index] = (upper[index][count] - rest) / upper[index][index]
    return solution


def fit_weights(widths, references):
    """Bit weights in mean code widths between the references, and the width offset of a read code.

    A code that was read at least once has a width, so its lower transition is the DAC sum of its
    own bits, and each such code gives one equation from its transition to the next transition of
    that kind in its run of consecutive targets (or the run's top). A code never read is missing or
    nearly so, and adds its zero width to the code below it. We fit a width offset common to every
    read code beside the weights, so that a bias the reversals might leave in each count goes into
    the gain, which the endpoint fit removes, and the calibration distance keeps it out of the weights.
    """
    rows = []
    values = []
    for first, last in runs_of(widths):
        read = [code for code in range(first, last + 1) if widths[code] > 0]
        for lower, upper in zip(read, read[1:] + [last + 1]):
            difference = [high - low for high, low in zip(bits_of(upper), bits_of(lower))]
            rows.append(difference + [1])
            values.append(widths[lower])
    low, high = references
    rows.append([upper - lower for upper, lower in zip(bits_of(high), bits_of(low))] + [0])
    values.append(high - low)
    solution = least_squares(rows, values)
    if solution is None:
        raise ReadoutError("the codes read do not give every bit weight")
    return solution[:BITS], solution[BITS]


def transitions_of(weights):
    """Lower transitions of codes 1 to 1023: the least DAC sum of the code or any code above it."""
    sums = [sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1) for code in range(CODES)]
    lowest = sums[LAST_CODE]
    transitions = [0.0] * CODES
    for code in range(LAST_CODE, 0, -1):
        lowest = min(lowest, sums[code])
        transitions[code] = lowest
    return transitions[1:]


def endpoint_curves(transitions):
    """INL of codes 1 to 1023 and DNL of codes 1 to 1022, in LSB of the endpoint fit."""
    lsb = (transitions[-1] - transitions[0]) / (len(transitions) - 1)
    if not lsb > 0:
        raise ReadoutError("the curve does not rise between codes 1 and 1023")
    inl = [(level - transitions[0]) / lsb - index for index, level in enumerate(transitions)]
    dnl = [(upper - lower) / lsb - 1 for lower, upper in zip(transitions, transitions[1:])]
    return inl, dnl


# Comparison

def stuck_columns(readout):
    stuck = {column for column, (_, _, flag) in readout["calibration"].items() if flag}
    for _, block in readout["targets"]:
        stuck.update(column for column, (_, _, flag) in block.items() if flag)
    return stuck


def compare(readout, truth, allow_stuck=False):
    if readout["case"] != truth["case"]:
        raise ReadoutError(f"{readout['path']} is case {readout['case']}, {truth['path']} is {truth['case']}")
    if readout["columns"] != truth["columns"]:
        raise ReadoutError(f"{readout['path']} has {readout['columns']} columns, {truth['path']} {truth['columns']}")
    for code, _ in readout["targets"]:
        if not 1 <= code < LAST_CODE:
            raise ReadoutError(f"{readout['path']}: target {code} has no width to measure")
    stuck = stuck_columns(readout)
    if stuck and not allow_stuck:
        raise ReadoutError(f"{readout['path']}: columns {sorted(stuck)} stuck in a run that must have none")
    judged = [column for column in range(readout["columns"]) if column not in stuck]
    if not judged:
        raise ReadoutError(f"{readout['path']}: every column is stuck")

    table = {}
    inl_error = 0.0
    dnl_error = 0.0
    for column in judged:
        weights, offset = fit_weights(code_widths(readout, column), readout["references"])
        inl, dnl = endpoint_curves(transitions_of(weights))
        true_curve = truth["curves"][column]
        lsb = (true_curve[-1] - true_curve[0]) / (LAST_CODE - 1)
        if not 0.5 < lsb / truth["lsb_v"] < 2.0:
            raise ReadoutError(f"{truth['path']}: column {column} has an LSB of {lsb:.4g} V against lsb_v")
        true_inl, true_dnl = endpoint_curves(true_curve)
        inl_error = max(inl_error, max(abs(a - b) for a, b in zip(inl, true_inl)))
        dnl_error = max(dnl_error, max(abs(a - b) for a, b in zip(dnl, true_dnl)))
        table[column] = {"weights": weights, "offset": offset, "inl": inl, "true_inl": true_inl}
    codes = {code for code, _ in readout["targets"]}
    return {"inl_error_lsb": inl_error, "dnl_error_lsb": dnl_error,
            "codes_measured_pct": len(codes) / LAST_CODE * 100.0, "columns": table}


def table_path(readout_path):
    suffix = ".readout.txt"
    base = readout_path[:-len(suffix)] if readout_path.endswith(suffix) else readout_path
    return base + ".inl.txt"


def write_table(path, case, columns):
    with open(path, "w") as handle:
        handle.write(f"# case {case}: estimated and true INL (LSB, endpoint fit) of every judged column\n")
        handle.write("# column code estimated true\n")
        for column, result in sorted(columns.items()):
            for code, (estimated, true) in enumerate(zip(result["inl"], result["true_inl"]), 1):
                handle.write(f"{column} {code} {estimated:.5f} {true:.5f}\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="*", help="pairs of <case>.readout.txt <case>.truth.txt")
    parser.add_argument("--targets", action="store_true", help="print the target list and stop")
    parser.add_argument("--allow-stuck", action="store_true",
                        help="judge only the columns that are not stuck, for the stuck cases")
    parser.add_argument("--no-table", action="store_true", help="write no <case>.inl.txt beside the readout")
    args = parser.parse_args(argv[1:])

    if args.targets:
        write_targets(sys.stdout)
        return 0
    if not args.files or len(args.files) % 2:
        print("array_reconstruct.py: give pairs of readout and truth files", file=sys.stderr)
        return 2

    results = []
    try:
        for readout_path, truth_path in zip(args.files[::2], args.files[1::2]):
            readout = read_readout(readout_path)
            truth = read_truth(truth_path)
            results.append((readout_path, readout["case"], compare(readout, truth, args.allow_stuck)))
    except ReadoutError as error:
        print(f"array_reconstruct.py: {error}", file=sys.stderr)
        return 1

    for readout_path, case, result in results:
        print(f"# {case}: inl error {result['inl_error_lsb']:.3f} LSB, dnl error {result['dnl_error_lsb']:.3f} LSB, "
              f"{len(result['columns'])} columns")
        if not args.no_table:
            write_table(table_path(readout_path), case, result["columns"])
    for name in ("inl_error_lsb", "dnl_error_lsb", "codes_measured_pct"):
        print(f"{name} = {max(result[name] for _, _, result in results):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
