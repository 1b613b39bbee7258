#!/usr/bin/env python3
"""Settled reset state of the whole circuit at each corner and in each mismatch sample at tt, as .ic lines."""

import argparse
import os
import sys

# The settle deck holds reset for many cycles and stops 0.3 us into a CLK-low phase, as at time 0 of a
# deck. The same phase one cycle earlier shows how far the state still moves.
STOP_US = 40.3
CYCLE_US = 1.0

# corner name, and the supply that the decks tell it by
CORNERS = (("ss_cold", "vdd < 1.75"), ("ff_hot", "vdd > 1.85"), ("tt", None))

# the two presets the state is taken at, and the resolution of the written values
VSTARTS = (-0.4, 0.4)
RESOLUTION_V = 1e-6

# largest movement of a node outside the clock generator over the last cycle
SETTLED_V = 100e-6

# Mismatch samples run at tt alone. A deck picks a sample's state by setting settle_sample to its seed,
# which signoff gives as the sample's number.
SAMPLE_CORNER = "tt"
SAMPLE_TEST = "vdd >= 1.75 && vdd <= 1.85"


class StateError(Exception):
    pass


def read_raw(path):
    """Return (times, {node: values}) of the node voltages in an ASCII ngspice raw file."""
    if not os.path.isfile(path):
        raise StateError(f"no raw file {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        if ":" in lines[index]:
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise StateError(f"{path}: no variable or point count")
    if "real" not in header.get("Flags", ""):
        raise StateError(f"{path}: not a real-valued raw file")
    names = []
    kinds = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise StateError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1])
        kinds.append(fields[2])
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise StateError(f"{path}: no values")
    values = []
    for line in lines[index + 1:]:
        fields = line.split()
        if fields:
            values.append(fields[-1])
    if len(values) != count * points or not names or names[0] != "time":
        raise StateError(f"{path}: {len(values)} values for {count} variables and {points} points")
    try:
        numbers = [float(value) for value in values]
    except ValueError:
        raise StateError(f"{path}: a value is not a number")
    times = numbers[0::count]
    nodes = {}
    for column, (name, kind) in enumerate(zip(names, kinds)):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if column and kind == "voltage" and "#" not in name:
            nodes[name] = numbers[column::count]
    return times, nodes


def value_at(times, values, time):
    """Linear interpolation of one node at a time inside the run."""
    if not times[0] <= time <= times[-1]:
        raise StateError(f"time {time} outside the run")
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            if span <= 0:
                return values[index]
            share = (time - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def wanted(node):
    """Nodes of the device under test and its outputs; the bench's own sources set the rest."""
    return node.startswith("xdut.") or node in ("outp", "outn")


def analog(node):
    """Inner stack nodes of the clock generator float between edges, so they stay out of the check."""
    return not node.startswith("xdut.xclk.")


def settled_state(path, stop_us=STOP_US):
    """The state at the stop and the largest movement of any node over the cycle before it."""
    times, nodes = read_raw(path)
    stop = stop_us * 1e-6
    if abs(times[-1] - stop) > 1e-12:
        raise StateError(f"{path}: the run ends at {times[-1]}, expected {stop}")
    state = {}
    movement = (0.0, None)
    for node, values in nodes.items():
        if not wanted(node):
            continue
        now = values[-1]
        before = value_at(times, values, stop - CYCLE_US * 1e-6)
        state[node] = now
        if analog(node) and abs(now - before) > movement[0]:
            movement = (abs(now - before), node)
    if not state:
        raise StateError(f"{path}: no node of the device")
    return state, movement


def corner_expression(low, high):
    """The node's value as a function of the preset, from the states at the two presets."""
    middle = (low + high) / 2
    slope = (high - low) / (VSTARTS[1] - VSTARTS[0])
    if abs(slope * VSTARTS[1]) < RESOLUTION_V:
        return f"{middle:.6f}"
    return f"({middle:.6f}{slope:+.6f}*vstart)"


def include_lines(states, samples=()):
    """The .ic lines, each choosing its corner's value by the supply, and at tt a sample's by settle_sample."""
    nodes = sorted(states["tt"][0])
    for corner, _ in CORNERS:
        for state in states[corner]:
            if sorted(state) != nodes:
                raise StateError(f"{corner}: the runs hold different nodes")
    for number, pair in enumerate(samples, 1):
        for state in pair:
            if sorted(state) != nodes:
                raise StateError(f"sample {number}: the runs hold different nodes")
    lines = []
    for node in nodes:
        values = {corner: corner_expression(states[corner][0][node], states[corner][1][node])
                  for corner, _ in CORNERS}
        for number in range(len(samples), 0, -1):
            pair = samples[number - 1]
            inner = values[SAMPLE_CORNER]
            values[SAMPLE_CORNER] = (f"settle_sample == {number} ? {corner_expression(pair[0][node], pair[1][node])}"
                                     f" : " + (inner if number == len(samples) else f"({inner})"))
        expression = values["tt"]
        for corner, test in CORNERS:
            if test:
                expression = f"{test} ? {values[corner]} : " + (expression if expression == values["tt"]
                                                                 and not samples else f"({expression})")
        lines.append(f".ic v({node})={{{expression}}}")
    return lines


def parameter_lines(count):
    """settle_sample, which a mismatch deck sets, and settled_sample, 1 where a sample's own state applies."""
    return [".param settle_sample=0",
            f".param settled_sample={{settle_sample >= 1 && settle_sample <= {count} && {SAMPLE_TEST} ? 1 : 0}}"]


def checked_state(path):
    state, (moved, node) = settled_state(path)
    if moved > SETTLED_V:
        raise StateError(f"{path}: {node} still moves by {moved * 1e6:.1f} uV a cycle")
    return state, moved, node


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder with one settle run a corner and preset, CORNER_vstart_V")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples 1 to N at tt")
    parser.add_argument("--sample-run", help="folder with the sample runs, tt_vstart_V_sample_N")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv[1:])
    try:
        if args.samples < 0 or (args.samples and not args.sample_run):
            raise StateError("--samples needs a count and --sample-run")
        states = {}
        for corner, _ in CORNERS:
            states[corner] = []
            for vstart in VSTARTS:
                path = os.path.join(args.run, f"{corner}_vstart_{vstart}", "state.raw")
                state, moved, node = checked_state(path)
                print(f"{corner} vstart {vstart:+.1f} V: {len(state)} nodes, largest movement over the last "
                      f"cycle {moved * 1e6:.2f} uV at {node}")
                states[corner].append(state)
        samples = []
        for number in range(1, args.samples + 1):
            pair = []
            for vstart in VSTARTS:
                path = os.path.join(args.sample_run, f"{SAMPLE_CORNER}_vstart_{vstart}_sample_{number}", "state.raw")
                state, moved, node = checked_state(path)
                print(f"{SAMPLE_CORNER} sample {number} vstart {vstart:+.1f} V: largest movement over the last "
                      f"cycle {moved * 1e6:.2f} uV at {node}")
                pair.append(state)
            samples.append(pair)
        lines = parameter_lines(len(samples)) + include_lines(states, samples)
    except StateError as error:
        print(f"settled_state.py: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write("* Settled reset state at ss_cold, ff_hot and tt, told apart by the supply, with the preset\n"
                     f"* as vstart, and at tt in mismatch samples 1 to {len(samples)} by settle_sample.\n"
                     "* Generated by bench/settled_state.py from bench/settle.sp (make settled).\n")
        handle.write("\n".join(lines) + "\n")
    print(f"{len(lines) - 2} nodes written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
