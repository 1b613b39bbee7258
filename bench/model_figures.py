#!/usr/bin/env python3
"""Model parameters from block runs, and the model's INL and agreement with the transistors."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from steps import LevelError, mean, read_levels  # noqa: E402

# columns of each row in the capacitance table of model_amp.sp
CAP_COLUMNS = ["tp", "tn", "sp", "sn", "fp", "fn", "b1p", "b2p", "b1n", "b2n", "ap", "an"]
CAP_ROWS = ["tp", "tn", "sp", "sn", "ap", "an"]

# window starts, as segment names of the level files, and levels of a 16-step window
STARTS = {"low": -0.4, "mid": 0.0, "high": 0.4}
WINDOW_LEVELS = 17

# steps at each level of the single-release part of model_params.sp, in time order, and the least
# move between them
LEVELS = ("low", "high", "back")
LEVEL_STEPS = 8
MIN_LEVEL_SPAN_V = 0.5

# seconds between reads of the held level with the clock stopped, in model_windows.sp
STOPPED_HOLD_S = 20e-6
CLOCK_PERIOD_S = 1e-6


def need(segments, name, count):
    levels = segments.get(name)
    if levels is None or len(levels) != count:
        got = 0 if levels is None else len(levels)
        raise LevelError(f"segment {name}: {got} values, expected {count}")
    return levels


# Figures of the model against the transistors

def traverse(levels):
    """Levels of one traverse, from the last level held before the first step.

    The step in flight after the hold cycle leaves the first level read twice, apart from the
    leakage, so a level less than half a mean step from the first has not stepped yet.
    """
    if len(levels) < 3 or levels[-1] == levels[0]:
        raise LevelError("a traverse needs at least two steps")
    half_step = abs(levels[-1] - levels[0]) / (len(levels) - 1) / 2
    start = 0
    while start + 1 < len(levels) and abs(levels[start + 1] - levels[0]) < half_step:
        start += 1
    levels = levels[start:]
    if len(levels) < 3:
        raise LevelError("a traverse needs at least two steps")
    return levels


def inl(levels):
    """Largest distance of a level from the line through the first and last, endpoint fit."""
    levels = traverse(levels)
    count = len(levels) - 1
    slope = (levels[-1] - levels[0]) / count
    return max(abs(level - (levels[0] + slope * index)) for index, level in enumerate(levels))


def mean_step(levels):
    if len(levels) < 2:
        raise LevelError("a mean step needs two levels")
    return (levels[-1] - levels[0]) / (len(levels) - 1)


def step_error(model_steps, transistor_steps):
    """Largest |model - transistor| / transistor mean step, in %, over the common starts."""
    if not transistor_steps or sorted(model_steps) != sorted(transistor_steps):
        raise LevelError("model and transistor windows hold different starts")
    error = 0.0
    for name, transistor in transistor_steps.items():
        if not transistor > 0:
            raise LevelError(f"transistor mean step from {name} is not positive")
        error = max(error, abs(model_steps[name] - transistor) / transistor * 100.0)
    return error


def window_steps(segments):
    return {name: mean_step(need(segments, name, WINDOW_LEVELS)) for name in STARTS}


def transistor_windows(param_segments, window_segments):
    """The three transistor windows: the first 16 steps of model_params and both of model_windows."""
    return {"low": need(param_segments, "window", WINDOW_LEVELS),
            "mid": need(window_segments, "mid", WINDOW_LEVELS),
            "high": need(window_segments, "high", WINDOW_LEVELS)}


def settling(param_segments, window_segments):
    """Common-mode movement over the last reset cycle before each window, in uV, by start."""
    moves = need(param_segments, "settle", 1) + need(window_segments, "settle", 2)
    return dict(zip(STARTS, moves))


def model_figures(model_segments, transistor_segments):
    """inl_mv over both traverses, and step_error_pct over the three windows."""
    worst = max(inl(model_segments.get(name, [])) for name in ("up", "down"))
    model_steps = window_steps(model_segments)
    transistor_steps = window_steps(transistor_segments)
    return {"inl_mv": worst / 1000.0,
            "step_error_pct": step_error(model_steps, transistor_steps)}, model_steps, transistor_steps


# Parameters from the block runs

def capacitances(segments):
    """Rows of the capacitance table in F, keyed by (driven node, other node)."""
    table = {}
    for row in CAP_ROWS:
        values = need(segments, row, len(CAP_COLUMNS))
        for column, value in zip(CAP_COLUMNS, values):
            table[(row, column)] = value * 1e-15
    return table


def side(table, top, summing, feedback):
    """One side's capacitors: the island of top plate and summing node, and the loop around it."""
    top_total = -table[(top, top)]
    summing_total = -table[(summing, summing)]
    between = table[(top, summing)]
    amplifier = "ap" if summing == "sp" else "an"
    return {
        "cf": table[(summing, feedback)],
        "switched": top_total - between,
        "island": top_total + summing_total - 2 * between,
        "caz": table[(summing, amplifier)],
        "amplifier": -table[(amplifier, amplifier)],
    }


def island_charge(table, top, summing):
    """Charge into one island per volt of reference for UP high, from every bottom plate."""
    swing = {"b1p": 1.0, "b2p": -1.0, "b1n": -1.0, "b2n": 1.0}
    return -sum((table[(top, plate)] + table[(summing, plate)]) * move for plate, move in swing.items())


def parameters(amp_segments, param_segments, window_segments):
    """Model parameters and the figures they come from."""
    gain_db = need(amp_segments, "gain", 1)[0]
    if not 20.0 < gain_db < 200.0:
        raise LevelError(f"amplifier gain {gain_db} dB is out of range")
    gain = 10.0 ** (gain_db / 20.0)
    table = capacitances(amp_segments)
    sides = {"p": side(table, "tp", "sp", "fp"), "n": side(table, "tn", "sn", "fn")}
    for name, values in sides.items():
        for key, value in values.items():
            if not value > 0:
                raise LevelError(f"capacitance {key} of side {name} is not positive")

    # charge transfer and held fraction, each side behind its auto-zero capacitor
    transfer = {}
    alpha = {}
    for name, values in sides.items():
        loop_gain = gain * values["caz"] / values["amplifier"] * values["cf"] / values["island"]
        transfer[name] = 1.0 / (1.0 + 1.0 / loop_gain)
        alpha[name] = (1.0 + (1.0 - values["switched"] / values["island"]) / loop_gain) * transfer[name]
    ideal = (island_charge(table, "tp", "sp") / sides["p"]["cf"]
             - island_charge(table, "tn", "sn") / sides["n"]["cf"])
    if not ideal > 0:
        raise LevelError("the capacitors give no positive step for UP high")
    step_gain = ideal * mean(list(transfer.values()))
    held = mean(list(alpha.values()))
    charge_gain = mean([values["switched"] / values["cf"] for values in sides.values()])

    # release offset per step at each auto-zero level, -0.4 V from model_params and 0 and +0.4 V
    # from model_windows
    offsets = [value * 1e-6 for value in need(param_segments, "offset", 1) + need(window_segments, "offset", 2)]
    starts = [value * 1e-6 for value in need(param_segments, "start", 1) + need(window_segments, "start", 2)]
    releases = [charge_gain * offset for offset in offsets]
    constant, slope, curve = quadratic(starts, releases)

    # held level with the clock stopped
    stopped = need(window_segments, "stopped", 2)
    leak = (stopped[1] - stopped[0]) * 1e-6 / STOPPED_HOLD_S * CLOCK_PERIOD_S

    # Level part of the step at levels reached from the same release at -0.4 V: the mean step less what
    # the release offset, the held fraction and the leakage put in, at the mean level of those steps.
    # The release part is the same in all, so the slope holds none of it. The level goes up and comes
    # back, and the slope is taken against the mean of the two low levels, which takes out a drift
    # that goes on in time at the same rate.
    firsts = need(param_segments, "level", len(LEVELS))
    level_parts = {}
    for index, name in enumerate(LEVELS):
        levels = [firsts[index] * 1e-6 + value * 1e-6 for value in need(param_segments, name, LEVEL_STEPS + 1)]
        step = mean_step(levels)
        middle = mean(levels[:-1])
        level_parts[name] = (middle, step - releases[0] - leak - (held - 1.0) * middle)
    low_level = mean([level_parts[name][0] for name in ("low", "back")])
    low_part = mean([level_parts[name][1] for name in ("low", "back")])
    high_level, high_part = level_parts["high"]
    for name in ("low", "back"):
        if not high_level - level_parts[name][0] > MIN_LEVEL_SPAN_V:
            raise LevelError(f"the level moved by {high_level - level_parts[name][0]:.3f} V, too little for a slope")
    level_slope = (high_part - low_part) / (high_level - low_level)

    return {
        "gain_db": gain_db,
        "capacitors": sides,
        "ideal_step": ideal,
        "transfer": mean(list(transfer.values())),
        "charge_gain": charge_gain,
        "offsets": dict(zip(STARTS, offsets)),
        "level_parts": level_parts,
        "model": {
            "GAIN": step_gain,
            "VREF": 1.0,
            "ALPHA": held,
            "LEAK_V": leak,
            "LEVEL_SLOPE": level_slope,
            "OFFSET_V": constant,
            "OFFSET_SLOPE": slope,
            "OFFSET_CURVE": curve,
        },
    }


def quadratic(xs, ys):
    """Coefficients c0, c1, c2 of the parabola through three points."""
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    if min(abs(x1 - x0), abs(x2 - x1), abs(x2 - x0)) < 1e-3:
        raise LevelError("auto-zero levels too close for a fit")
    d01 = (y1 - y0) / (x1 - x0)
    d12 = (y2 - y1) / (x2 - x1)
    c2 = (d12 - d01) / (x2 - x0)
    c1 = d01 - c2 * (x0 + x1)
    c0 = y0 - c1 * x0 - c2 * x0 * x0
    return c0, c1, c2


def main(argv):
    if len(argv) != 4:
        print("usage: model_figures.py MODEL_LEVELS PARAMS WINDOWS", file=sys.stderr)
        return 2
    try:
        transistors = transistor_windows(read_levels(argv[2]), read_levels(argv[3]))
        figures, _, _ = model_figures(read_levels(argv[1]), transistors)
    except LevelError as error:
        print(f"model_figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
