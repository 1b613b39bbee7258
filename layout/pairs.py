#!/usr/bin/env python3
"""P/N pair table of the extracted ramp_core: pairs.py NETLIST [--cell ramp_core]."""

import argparse
import re
import sys

PAIRS = [
    ("AP", "AN"), ("SP", "SN"), ("FP", "FN"), ("TP", "TN"), ("B1P", "B1N"), ("B2P", "B2N"),
    ("O1P", "O1N"), ("OP", "ON"), ("XP", "XN"), ("YP", "YN"), ("ZP", "ZN"),
]
SHARED = ["VDD", "VSS", "TAIL", "VBN", "VBP", "VBNC", "VBPC", "CMC1", "CMC2"]

# within 2 % of the pair's mean or 0.05 fF, whichever is larger
RELATIVE_TOLERANCE = 0.02
ABSOLUTE_TOLERANCE = 0.05e-15

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(Exception):
    pass


def parse_value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    unit = match.group(2).lower()
    if unit:
        if unit.startswith("meg"):
            return value * 1e6
        if unit[0] not in SUFFIXES:
            raise ValueError(text)
        value *= SUFFIXES[unit[0]]
    return value


def read_couplings(path, cell="ramp_core"):
    """Return {(net, net): farads} from the Cw lines of CELL's subcircuit, names upper case."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")

    couplings = {}
    inside = False
    found = False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            inside = True
            found = True
            continue
        if keyword == ".ends" and inside:
            inside = False
            continue
        if not inside or not keyword.startswith("cw"):
            continue
        if len(fields) != 4:
            raise NetlistError(f"{path}:{number}: expected 'Cw<n> NET NET value'")
        first, second = fields[1].upper(), fields[2].upper()
        try:
            value = parse_value(fields[3])
        except ValueError:
            raise NetlistError(f"{path}:{number}: not a capacitance: {fields[3]}")
        if value < 0 or value != value or value > 1e-9:
            raise NetlistError(f"{path}:{number}: capacitance out of range: {fields[3]}")
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        couplings[key] = couplings.get(key, 0.0) + value

    if not found:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if not couplings:
        raise NetlistError(f"{path}: no coupling capacitors in {cell}")
    return couplings


def coupling(couplings, first, second):
    return couplings.get(tuple(sorted((first, second))), 0.0)


def total(couplings, net):
    return sum(value for key, value in couplings.items() if net in key)


def twin_pairs(couplings, required=PAIRS):
    """The required pairs, and any other NETP/NETN couple of nets that are not shared."""
    nets = {net for key in couplings for net in key}
    pairs = list(required)
    listed = {net for pair in PAIRS for net in pair} | set(SHARED)
    for net in sorted(nets):
        if net.endswith("P") and net not in listed:
            twin = net[:-1] + "N"
            if twin in nets and twin not in listed:
                pairs.append((net, twin))
    return pairs


def tolerance(first, second):
    return max(RELATIVE_TOLERANCE * (first + second) / 2, ABSOLUTE_TOLERANCE)


def pair_table(couplings, required=PAIRS):
    """Rows (pair, entry, P value, N value, difference, tolerance) for every pair."""
    nets = {net for key in couplings for net in key}
    pairs = twin_pairs(couplings, required)
    missing = [net for pair in pairs for net in pair if net not in nets]
    if missing:
        raise NetlistError("no capacitors on " + ", ".join(missing))

    rows = []
    for p_net, n_net in pairs:
        label = f"{p_net}/{n_net}"
        entries = [("total", total(couplings, p_net), total(couplings, n_net))]
        for shared in SHARED:
            entries.append((shared, coupling(couplings, p_net, shared), coupling(couplings, n_net, shared)))
        entries.append(("each other", coupling(couplings, p_net, n_net), coupling(couplings, p_net, n_net)))
        for other_p, other_n in pairs:
            if (other_p, other_n) == (p_net, n_net):
                continue
            entries.append((f"{other_p} vs {other_n}",
                            coupling(couplings, p_net, other_p), coupling(couplings, n_net, other_n)))
            entries.append((f"{other_n} vs {other_p}",
                            coupling(couplings, p_net, other_n), coupling(couplings, n_net, other_p)))
        for entry, p_value, n_value in entries:
            if entry != "total" and p_value == 0 and n_value == 0:
                continue
            rows.append((label, entry, p_value, n_value, p_value - n_value, tolerance(p_value, n_value)))
    return rows


def worst(rows):
    """Largest |difference| over tolerance, and the row it comes from."""
    return max(((abs(row[4]) / row[5], row) for row in rows), key=lambda item: item[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="ramp_core")
    parser.add_argument("--pairs", help="required pairs instead of the core's, as AP/AN,SP/SN")
    parser.add_argument("--all", action="store_true", help="print entries within tolerance too")
    arguments = parser.parse_args()

    required = PAIRS
    if arguments.pairs:
        required = [tuple(pair.upper().split("/")) for pair in arguments.pairs.split(",")]
        if any(len(pair) != 2 for pair in required):
            sys.exit(f"pairs.py: pairs are written P/N: {arguments.pairs}")
    try:
        rows = pair_table(read_couplings(arguments.netlist, arguments.cell), required)
    except NetlistError as error:
        sys.exit(f"pairs.py: {error}")

    print(f"{'pair':10} {'entry':14} {'P fF':>9} {'N fF':>9} {'P-N fF':>9} {'tol fF':>7}")
    over = 0
    for label, entry, p_value, n_value, difference, limit in rows:
        bad = abs(difference) > limit
        over += bad
        if bad or entry == "total" or arguments.all:
            print(f"{label:10} {entry:14} {p_value*1e15:9.3f} {n_value*1e15:9.3f} "
                  f"{difference*1e15:9.3f} {limit*1e15:7.3f} {'OVER' if bad else 'ok'}")
    ratio, row = worst(rows)
    excess = max(max(abs(row[4]) - row[5] for row in rows), 0.0)
    print(f"# {len(rows)} entries, {over} over tolerance, worst {row[0]} {row[1]}")
    print(f"pair_entries_over = {over}")
    print(f"pair_excess_ff = {excess*1e15:.4f}")
    print(f"pair_worst_ratio = {ratio:.4f}")


if __name__ == "__main__":
    main()
