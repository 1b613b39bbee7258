#!/usr/bin/env python3
"""Endpoint-fit INL and step trend of a whole-span traverse, transistors against the model."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model_figures import traverse  # noqa: E402
from steps import LevelError, mean, read_levels, steps_of  # noqa: E402

# a whole span of about 273 uV steps over 0.8 V has 2,930; fewer means the run stopped early
MIN_STEPS = 2900


def signed_inl(levels):
    """Level minus the endpoint line where that distance is largest, in the levels' unit."""
    levels = traverse(levels)
    count = len(levels) - 1
    slope = (levels[-1] - levels[0]) / count
    distances = [level - (levels[0] + slope * index) for index, level in enumerate(levels)]
    return max(distances, key=abs)


def step_trend(levels):
    """First and last step of the least-squares line through the steps against their index."""
    steps = steps_of(traverse(levels))
    count = len(steps)
    if count < 3:
        raise LevelError("a trend needs at least three steps")
    middle = (count - 1) / 2.0
    average = mean(steps)
    spread = sum((index - middle) ** 2 for index in range(count))
    slope = sum((index - middle) * (step - average) for index, step in enumerate(steps)) / spread
    return average - slope * middle, average + slope * middle


def figures(levels, min_steps=MIN_STEPS):
    levels = traverse(levels)
    if len(levels) - 1 < min_steps:
        raise LevelError(f"{len(levels) - 1} steps, a whole span needs at least {min_steps}")
    if not levels[-1] > levels[0]:
        raise LevelError("the traverse does not go up")
    first, last = step_trend(levels)
    return {"inl_mv": signed_inl(levels) / 1000.0, "steps": len(levels) - 1,
            "first_step_uv": first, "last_step_uv": last}


def compare(transistor_levels, model_levels, min_steps=MIN_STEPS):
    if "up" not in transistor_levels:
        raise LevelError("the transistor traverse has no segment up")
    if "up" not in model_levels:
        raise LevelError("the model levels have no segment up")
    return {"transistors": figures(transistor_levels["up"], min_steps),
            "model": figures(model_levels["up"], min_steps)}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("transistors", help="traverse.txt of the transistor run")
    parser.add_argument("model", help="model_levels.txt of the model bench at the same corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv[1:])
    try:
        result = compare(read_levels(args.transistors), read_levels(args.model))
    except LevelError as error:
        print(f"traverse.py: {error}", file=sys.stderr)
        return 1
    print(f"# whole-span traverse at {args.corner}, circuit of {args.commit}, core extracted")
    print(f"{'source':<12} {'steps':>6} {'INL (mV)':>9} {'first step (uV)':>16} {'last step (uV)':>15}")
    for source, values in result.items():
        print(f"{source:<12} {values['steps']:>6d} {values['inl_mv']:>+9.3f} {values['first_step_uv']:>16.2f}"
              f" {values['last_step_uv']:>15.2f}")
    for source, values in result.items():
        print(f"{source}_inl_mv = {values['inl_mv']:.6g}")
        print(f"{source}_step_change_uv = {values['last_step_uv'] - values['first_step_uv']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
