#!/usr/bin/env python3
"""Step figures from the held output levels that a staircase deck writes."""

import os
import sys

# ADC-side window of a good step, in uV
STEP_MIN_UV = 150.0
STEP_MAX_UV = 400.0

# Share of the summing-node offset that each step carries, the charge_gain printed by the
# noise bench at tt. It takes the release offset out of the window's mean step.
CHARGE_GAIN = 0.0377

# levels each deck must leave: segment name and count
EXPECTED = {
    "window": {"run": 65, "offset": 1},
    "refresh": {"after": 9},
}
PSR_LEVELS = 17

# The columns deck writes, for each level of its window, the held level just before the samplers
# close (ahead) and what each column holds at the end of sampling (column0 to column15).
COLUMNS = 16
COLUMN_NAMES = tuple(f"column{index}" for index in range(COLUMNS))
EXPECTED["columns"] = {**EXPECTED["window"], "ahead": 65, **{name: 65 for name in COLUMN_NAMES}}

# The settling after a release compares the first step with the mean of the window's last steps.
SETTLED_STEPS = 16

# Gate crossings that the refresh deck writes for each of its releases, in ns after the CLK rise
# that ends auto-zero. A switch is open once the later of its two gates has crossed, and RUN starts
# to close at the earlier of its two.
RELEASE_LINES = ("aza", "azab", "azs", "azsb", "run", "runb")
RELEASE_COUNT = 4
RELEASE_WINDOW_NS = 200.0

# NMOS and PMOS gate lines of each switch pair, for the skew between its two halves
SWITCH_GATES = {"aza": ("aza", "azab"), "azs": ("azs", "azsb"), "run": ("run", "runb")}

# Controller-driven decks write, for every cycle k, the controls launched at fall k and the
# held level late in phi1 of cycle k (sampled at k + 0.99 us). With one step always in flight a
# leg over a 32-step code takes 32 to 36 steps.
CONTROLS = ("rst", "az", "step", "up")
LEG_MIN_STEPS = 32
LEG_MAX_STEPS = 36
RESET_HOLD_CYCLES = 32
SAMPLE_US = 0.99
CM_SETTLED_UV = 2000.0


class LevelError(Exception):
    pass


def read_levels(path):
    """Return {segment: [levels in uV]} from lines 'segment index value'."""
    if not os.path.isfile(path):
        raise LevelError(f"no level file {path}")
    segments = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 3:
                raise LevelError(f"{path}:{number}: expected 'segment index value'")
            name, index, value = fields
            try:
                index = int(float(index))
                value = float(value)
            except ValueError:
                raise LevelError(f"{path}:{number}: not a number")
            if value != value or abs(value) > 1e7:
                raise LevelError(f"{path}:{number}: level out of range")
            levels = segments.setdefault(name, [])
            if index != len(levels):
                raise LevelError(f"{path}:{number}: index {index} out of order")
            levels.append(value)
    if not segments:
        raise LevelError(f"{path}: no levels")
    return segments


def steps_of(levels):
    return [b - a for a, b in zip(levels, levels[1:])]


def mean(values):
    return sum(values) / len(values)


def check_counts(segments, expected):
    for name, count in expected.items():
        got = len(segments.get(name, []))
        if got != count:
            raise LevelError(f"segment {name}: {got} levels, expected {count}")


def window_figures(segments):
    check_counts(segments, EXPECTED["window"])
    steps = steps_of(segments["run"])
    step_mean = mean(steps)
    if step_mean <= 0:
        raise LevelError("mean step is not positive, so its deviation has no meaning")
    deviation = max(abs(step - step_mean) for step in steps) / step_mean * 100.0
    level_part = step_mean - CHARGE_GAIN * segments["offset"][0]
    settled = mean(steps[-SETTLED_STEPS:])
    settle = (steps[0] - settled) / settled * 100.0
    return {"step_mean_uv": step_mean, "step_dev_pct": deviation, "step_level_uv": level_part,
            "step_settle_pct": settle}


def columns_figures(segments):
    """Window figures with the samplers, and the largest error of a column's sample in uV."""
    check_counts(segments, EXPECTED["columns"])
    extra = sorted(set(segments) - set(EXPECTED["columns"]))
    if extra:
        raise LevelError(f"unexpected segments {', '.join(extra)}")
    figures = window_figures(segments)
    ahead = segments["ahead"]
    figures["column_settle_uv"] = max(abs(held - before) for name in COLUMN_NAMES
                                      for held, before in zip(segments[name], ahead))
    return figures


def refresh_figures(segments):
    check_counts(segments, EXPECTED["refresh"])
    step_mean = mean(steps_of(segments["after"]))
    if step_mean <= 0:
        raise LevelError("mean step after the refresh is not positive")
    return {"step_mean_uv": step_mean}


def read_crossings(path):
    """Return one {line: time in ns} for each release, from lines 'release line level time'."""
    if not os.path.isfile(path):
        raise LevelError(f"no crossing file {path}")
    releases = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 4:
                raise LevelError(f"{path}:{number}: expected 'release line level time'")
            release, name, level, time = fields
            try:
                release = int(release)
                level = float(level)
                time = float(time)
            except ValueError:
                raise LevelError(f"{path}:{number}: not a number")
            if name not in RELEASE_LINES:
                raise LevelError(f"{path}:{number}: unknown line {name}")
            if not 0.0 < level < 2.0:
                raise LevelError(f"{path}:{number}: gate level {level} V out of range")
            if not 0.0 < time <= RELEASE_WINDOW_NS:
                raise LevelError(f"{path}:{number}: {name} did not cross within the release")
            crossings = releases.setdefault(release, {})
            if name in crossings:
                raise LevelError(f"{path}:{number}: {name} given twice for release {release}")
            crossings[name] = time
    if sorted(releases) != list(range(RELEASE_COUNT)):
        raise LevelError(f"{path}: releases {sorted(releases)}, expected 0 to {RELEASE_COUNT - 1}")
    for release, crossings in releases.items():
        missing = [name for name in RELEASE_LINES if name not in crossings]
        if missing:
            raise LevelError(f"{path}: release {release} has no {', '.join(missing)}")
    return [releases[release] for release in range(RELEASE_COUNT)]


def release_gaps(releases):
    """Smallest gaps over the releases: AZA switch open to AZS switch open, and AZS open to RUN on."""
    aza_azs = []
    azs_run = []
    for crossings in releases:
        aza_open = max(crossings["aza"], crossings["azab"])
        azs_open = max(crossings["azs"], crossings["azsb"])
        run_on = min(crossings["run"], crossings["runb"])
        aza_azs.append(azs_open - aza_open)
        azs_run.append(run_on - azs_open)
    return {"aza_azs_gap_ns": min(aza_azs), "azs_run_gap_ns": min(azs_run),
            "release_gap_ns": min(aza_azs + azs_run)}


def planned_ripple_runs(segments):
    """The count of ripple runs that the psr deck wrote before its first run."""
    planned = segments.get("planned", [])
    if len(planned) != 1 or planned[0] != int(planned[0]) or planned[0] < 1:
        raise LevelError("no count of planned ripple runs")
    return int(planned[0])


def release_skews(releases):
    """Worst turn-off skew of each switch over the releases, NMOS gate less PMOS gate, keeping its sign."""
    figures = {}
    for switch, (nmos, pmos) in SWITCH_GATES.items():
        skews = [crossings[nmos] - crossings[pmos] for crossings in releases]
        figures[f"{switch}_skew_ns"] = max(skews, key=abs)
    return figures


def psr_figures(segments):
    if "quiet" not in segments:
        raise LevelError("no quiet segment")
    rippled = sorted(name for name in segments if name.startswith("ripple"))
    if not rippled:
        raise LevelError("no ripple segment")
    if len(rippled) != planned_ripple_runs(segments):
        raise LevelError(f"{len(rippled)} ripple segments, the deck planned {planned_ripple_runs(segments)}")
    for name in ["quiet"] + rippled:
        if len(segments[name]) != PSR_LEVELS:
            raise LevelError(f"segment {name}: {len(segments[name])} levels, expected {PSR_LEVELS}")
    quiet_mean = mean(steps_of(segments["quiet"]))
    if quiet_mean <= 0:
        raise LevelError("quiet mean step is not positive")
    shift = 0.0
    reversals = 0
    for name in rippled:
        steps = steps_of(segments[name])
        shift = max(shift, abs(mean(steps) - quiet_mean) / quiet_mean * 100.0)
        reversals += sum(1 for step in steps if step < 0)
    return {"shift_pct": shift, "reversals": reversals}


def control_cycles(segments, extra=()):
    """Per-cycle controls and levels, checked for equal lengths and 0/1 controls."""
    names = CONTROLS + ("level",) + tuple(extra)
    for name in names:
        if name not in segments:
            raise LevelError(f"no segment {name}")
    count = len(segments["level"])
    for name in names:
        if len(segments[name]) != count:
            raise LevelError(f"segment {name}: {len(segments[name])} cycles, expected {count}")
    cycles = []
    for k in range(count):
        bits = {}
        for name in CONTROLS:
            value = segments[name][k]
            if value not in (0.0, 1.0):
                raise LevelError(f"control {name} of cycle {k} is {value}, not 0 or 1")
            bits[name] = value == 1.0
        cycles.append(bits)
    return cycles


def legs_of(cycles):
    """Runs of STEP cycles in one direction, as (up, first, last) cycle numbers."""
    legs = []
    for k, bits in enumerate(cycles):
        if not bits["step"]:
            continue
        if legs and legs[-1][2] == k - 1 and legs[-1][0] == bits["up"]:
            legs[-1][2] = k
        else:
            legs.append([bits["up"], k, k])
    return [tuple(leg) for leg in legs]


def held_level(cycles, levels, k):
    """Level after the controls launched before fall k, from the first read at or after k that
    shows no preset or auto-zero."""
    for m in range(k, len(cycles)):
        if not cycles[m]["rst"] and not cycles[m]["az"]:
            return levels[m]
    raise LevelError(f"no level read after cycle {k}")


def leg_levels(cycles, levels, first, last):
    """Held levels before the leg's first step and after each of its steps.

    The step launched at fall j moves in phi2 of the next cycle and is held from cycle j + 1."""
    return [held_level(cycles, levels, first)] + [held_level(cycles, levels, j + 1)
                                                   for j in range(first, last + 1)]


def reset_hold(cycles):
    count = 0
    for bits in cycles:
        if not (bits["rst"] and bits["az"]):
            break
        count += 1
    return count


def bad_steps_of(steps_uv, up):
    sign = 1.0 if up else -1.0
    return sum(1 for step in steps_uv if not STEP_MIN_UV <= sign * step <= STEP_MAX_UV)


def top_figures(segments):
    """Bad steps of a controller-driven run: one leg up, an auto-zero refresh, one leg down.

    Each step outside the window counts, and so does each missing or extra leg, a leg outside
    32 to 36 steps, a reset hold under 32 cycles and a missing refresh between the legs."""
    cycles = control_cycles(segments)
    levels = segments["level"]
    legs = legs_of(cycles)
    bad = 0
    if reset_hold(cycles) < RESET_HOLD_CYCLES:
        bad += 1
    bad += abs(len(legs) - 2)
    for number, (up, first, last) in enumerate(legs[:2]):
        if up != (number == 0):
            bad += 1
        count = last - first + 1
        if not LEG_MIN_STEPS <= count <= LEG_MAX_STEPS:
            bad += 1
        bad += bad_steps_of(steps_of(leg_levels(cycles, levels, first, last)), up)
    if len(legs) >= 2:
        between = cycles[legs[0][2] + 1:legs[1][1]]
        if not any(bits["az"] and not bits["rst"] for bits in between):
            bad += 1
    return {"bad_steps": bad}


def settled_index(values, tolerance):
    """First index from which every later value stays within tolerance of the last."""
    final = values[-1]
    index = len(values) - 1
    while index > 0 and abs(values[index - 1] - final) <= tolerance:
        index -= 1
    return index


def startup_figures(segments):
    """Time from the supply ramp to both common modes settled and a correct first step."""
    cycles = control_cycles(segments, extra=("cm1", "cm2"))
    legs = legs_of(cycles)
    if not legs:
        raise LevelError("the controller took no step")
    up, first, last = legs[0]
    if first + 1 >= len(cycles):
        raise LevelError("the first step is not read before the end")
    cm_cycle = max(settled_index(segments["cm1"], CM_SETTLED_UV),
                   settled_index(segments["cm2"], CM_SETTLED_UV))
    if cm_cycle >= first:
        raise LevelError("common modes still moving when the steps start")
    step = steps_of(leg_levels(cycles, segments["level"], first, first))[0]
    if bad_steps_of([step], up):
        raise LevelError(f"first step of {step:.1f} uV is not a correct step")
    # the step launched at fall j is held from cycle j + 1
    step_cycle = first + 1
    return {"settle_us": max(cm_cycle, step_cycle) + SAMPLE_US,
            "cm_settle_us": cm_cycle + SAMPLE_US}


FIGURES = {"window": window_figures, "columns": columns_figures, "refresh": refresh_figures, "psr": psr_figures,
           "top": top_figures, "startup": startup_figures}


def step_change(first, second):
    """Largest change of any step between two runs of the same deck, in uV."""
    if sorted(first) != sorted(second):
        raise LevelError("the two runs hold different segments")
    change = 0.0
    for name in first:
        if len(first[name]) != len(second[name]):
            raise LevelError(f"segment {name}: the runs hold different counts")
        for a, b in zip(steps_of(first[name]), steps_of(second[name])):
            change = max(change, abs(a - b))
    return {"step_change_uv": change}


def show(segments):
    for name, levels in segments.items():
        print(f"{name:>8} {'level':>6} {'held uV':>12} {'step uV':>10}")
        for index, level in enumerate(levels):
            step = f"{level - levels[index - 1]:10.1f}" if index else ""
            print(f"{name:>8} {index:6d} {level:12.1f} {step}")


def main(argv):
    if len(argv) == 4 and argv[1] == "compare":
        try:
            figures = step_change(read_levels(argv[2]), read_levels(argv[3]))
        except LevelError as error:
            print(f"steps.py: {error}", file=sys.stderr)
            return 1
        print(f"step_change_uv = {figures['step_change_uv']:.6g}")
        return 0
    if len(argv) == 3 and argv[1] == "show":
        try:
            show(read_levels(argv[2]))
        except LevelError as error:
            print(f"steps.py: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) not in (2, 3) or argv[1] not in FIGURES:
        print("usage: steps.py window|columns|refresh|psr|top|startup [levels file], or compare FILE FILE, or show FILE", file=sys.stderr)
        return 2
    if len(argv) == 3:
        path = argv[2]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "levels.txt")
    try:
        figures = FIGURES[argv[1]](read_levels(path))
        if argv[1] == "refresh":
            crossings = os.path.join(os.path.dirname(path), "release.txt")
            releases = read_crossings(crossings)
            figures.update(release_gaps(releases))
            figures.update(release_skews(releases))
    except LevelError as error:
        print(f"steps.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
