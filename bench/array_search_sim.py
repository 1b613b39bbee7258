#!/usr/bin/env python3
"""Development tool, not a sign-off figure: a Python model of the array search to choose the target list."""

# The ramp here takes exact steps of g + e up and g - e down, without the model's leak and level
# slope, and never holds for a readout, so its cycle counts leave out the calibration and the holds.

import argparse
import bisect
import os
import random
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import array_reconstruct as reconstruct  # noqa: E402

LSB_UV = 0.8e6 / 1024
NOISE_LSB = 0.15
COLUMNS = 16
REFERENCES = (32, 992)
STUCK_BOUND = 96


# largest weight error of each bit in LSB, drawn uniformly, as bench/array_adc.sv draws them
WEIGHT_SPREAD = (0.05, 0.05, 0.1, 0.15, 0.25, 0.35, 0.45, 0.55, 0.6, 0.65)


def make_column(rng, spread):
    """Lower transitions of codes 1 to 1023 in LSB above the bottom of the span."""
    weights = [2 ** bit + spread * limit * rng.uniform(-1.0, 1.0) for bit, limit in enumerate(WEIGHT_SPREAD)]
    offset = rng.uniform(-4.0, 4.0)
    gain = 1.0 + rng.uniform(-0.01, 0.01)
    return [(level - offset) / gain for level in reconstruct.transitions_of(weights)]


class Array:
    """The ramp and the reads of every column, in LSB."""

    def __init__(self, curves, up_lsb, down_lsb, rng, level):
        self.curves = curves
        self.up = up_lsb
        self.down = down_lsb
        self.rng = rng
        self.level = level
        self.in_flight = None
        self.direction = True
        self.moved_up = True

    def read(self):
        return [bisect.bisect_right(curve, self.level + self.rng.gauss(0.0, NOISE_LSB)) for curve in self.curves]

    def advance(self, direction):
        """Launch a step in this direction; the one launched at the fall before moves now."""
        if self.in_flight is not None:
            self.level += self.up if self.in_flight else -self.down
            self.moved_up = self.in_flight
        self.in_flight = direction
        self.direction = direction


def calibrate(array, references):
    low, high = references
    count = len(array.curves)
    first = {key: [None] * count for key in ("up_low", "up_high", "down_high", "down_low")}
    index = 0
    array.level = min(curve[low - 1] for curve in array.curves) - 8.0
    array.in_flight = None
    while True:
        codes = array.read()
        for column, code in enumerate(codes):
            if code >= low and first["up_low"][column] is None:
                first["up_low"][column] = index
            if code >= high and first["up_high"][column] is None:
                first["up_high"][column] = index
        if all(value is not None for value in first["up_high"]) and array.level > max(
                curve[high - 1] for curve in array.curves) + 4.0:
            break
        array.advance(True)
        index += 1
    while True:
        array.advance(False)
        index += 1
        codes = array.read()
        for column, code in enumerate(codes):
            if code <= high - 1 and first["down_high"][column] is None:
                first["down_high"][column] = index
            if code <= low - 1 and first["down_low"][column] is None:
                first["down_low"][column] = index
        if all(value is not None for value in first["down_low"]) and array.level < min(
                curve[low - 1] for curve in array.curves) - 4.0:
            break
    return {column: (first["up_high"][column] - first["up_low"][column],
                     first["down_low"][column] - first["down_high"][column], False) for column in range(count)}


def search(array, targets, excursions, by_motion=True):
    count = len(array.curves)
    blocks = []
    cycles = 0
    for target in targets:
        hits = [[0, 0] for _ in range(count)]
        stuck = [False] * count

        # move without counting until every column reads below the target
        while True:
            codes = array.read()
            cycles += 1
            if all(code < target for code in codes):
                break
            array.advance(False)

        direction = True
        array.advance(direction)
        for _ in range(excursions):
            passed = [False] * count
            since_half = None
            while True:
                codes = array.read()
                cycles += 1
                counting = array.direction
                tally = array.moved_up if by_motion else counting
                for column, code in enumerate(codes):
                    if code == target:
                        hits[column][0 if tally else 1] += 1
                    if (code > target) if counting else (code < target):
                        passed[column] = True
                active = [column for column in range(count) if not stuck[column]]
                done = sum(passed[column] for column in active)
                if since_half is None and 2 * done >= len(active):
                    since_half = 0
                if done == len(active):
                    break
                if since_half is not None:
                    since_half += 1
                    if since_half > STUCK_BOUND:
                        for column in active:
                            if not passed[column]:
                                stuck[column] = True
                        break
                array.advance(direction)
            direction = not direction
            array.advance(direction)
        blocks.append((target, {column: (hits[column][0], hits[column][1], stuck[column]) for column in range(count)}))
    return blocks, cycles


def run(seed, targets, step_uv, offset_uv, excursions=8, spread=1.0, by_motion=True):
    rng = random.Random(seed)
    curves = [make_column(rng, spread) for _ in range(COLUMNS)]
    up = (step_uv + offset_uv) / LSB_UV
    down = (step_uv - offset_uv) / LSB_UV
    array = Array(curves, up, down, rng, 0.0)
    calibration = calibrate(array, REFERENCES)
    array.level = min(curve[targets[0] - 1] for curve in curves) - 3.0
    array.in_flight = None
    blocks, cycles = search(array, targets, excursions, by_motion)
    readout = {"path": f"seed {seed}", "case": "sim", "columns": COLUMNS, "excursions": excursions,
               "references": REFERENCES, "calibration": calibration, "targets": blocks, "cycles": cycles}
    truth = {"path": f"seed {seed}", "case": "sim", "columns": COLUMNS, "lsb_v": 1.0,
             "curves": {column: curve for column, curve in enumerate(curves)}}
    return reconstruct.compare(readout, truth, allow_stuck=True), readout


def read_targets(path):
    return [int(fields[0]) for _, fields in reconstruct.data_lines(path)]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--targets", help="target list file (default: the program's own list)")
    parser.add_argument("--steps", default="150,273.18,400", help="ramp steps in uV")
    parser.add_argument("--offsets", default="11.7,-11.7,0", help="release offsets e in uV")
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--excursions", type=int, default=8)
    parser.add_argument("--by-register", action="store_true",
                        help="count the level read just after a reversal in the new excursion, not the one that made it")
    parser.add_argument("--spread", type=float, default=1.0, help="scale of the weight errors of the bench's columns")
    args = parser.parse_args(argv[1:])

    targets = read_targets(args.targets) if args.targets else reconstruct.target_list()
    print(f"# {len(targets)} targets, {args.excursions} excursions, {args.seeds} arrays of {COLUMNS} columns")
    print(f"{'step uV':>8} {'e uV':>6} {'inl worst':>10} {'inl mean':>9} {'dnl worst':>10} {'search cycles':>14} {'stuck':>6}")
    for step in (float(text) for text in args.steps.split(",")):
        for offset in (float(text) for text in args.offsets.split(",")):
            inl = []
            dnl = []
            cycles = []
            stuck = 0
            for seed in range(args.first_seed, args.first_seed + args.seeds):
                result, readout = run(seed, targets, step, offset, args.excursions, args.spread,
                                      not args.by_register)
                inl.append(result["inl_error_lsb"])
                dnl.append(result["dnl_error_lsb"])
                cycles.append(readout["cycles"])
                stuck += COLUMNS - len(result["columns"])
            print(f"{step:>8.2f} {offset:>6.1f} {max(inl):>10.3f} {sum(inl) / len(inl):>9.3f} {max(dnl):>10.3f}"
                  f" {max(cycles):>14d} {stuck:>6d}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
