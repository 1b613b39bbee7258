#!/usr/bin/env python3
"""Datasheet curves from a sign-off run's values and level files."""

import argparse
import csv
import os
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import model_figures  # noqa: E402
import steps  # noqa: E402


class PlotError(Exception):
    pass


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise PlotError(f"no values file {path}")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def rows_named(values, name):
    rows = [row for row in values if row["row"] == name]
    if not rows:
        raise PlotError(f"no values of row {name}")
    return rows


def where_fields(where):
    """'tt vstart=-0.4 sample 2' -> ('tt', {'vstart': '-0.4'}, 2)"""
    words = where.split()
    fields = {}
    sample = 0
    index = 1
    while index < len(words):
        if words[index] == "sample":
            sample = int(words[index + 1])
            index += 2
            continue
        key, _, value = words[index].partition("=")
        fields[key] = value
        index += 1
    return words[0], fields, sample


def read_columns(path, count):
    if not os.path.isfile(path):
        raise PlotError(f"no data file {path}")
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) < count:
                raise PlotError(f"{path}: short line")
            rows.append([float(field) for field in fields])
    if not rows:
        raise PlotError(f"{path}: no data")
    return rows


def step_against_start(plt, values, out):
    figure, axis = plt.subplots(figsize=(4.8, 3.2))
    for corner in CORNERS:
        points = []
        for row in rows_named(values, "step_mean"):
            name, fields, sample = where_fields(row["where"])
            if name == corner and not sample:
                points.append((float(fields["vstart"]), float(row["value"])))
        points.sort()
        axis.plot([p[0] for p in points], [p[1] for p in points], marker="o", label=corner)
    axis.set_xlabel("window start (V)")
    axis.set_ylabel("mean step (uV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def step_over_mismatch(plt, values, out):
    figure, axis = plt.subplots(figsize=(4.8, 3.2))
    starts = {}
    for row in rows_named(values, "step_mean_mismatch"):
        _, fields, sample = where_fields(row["where"])
        starts.setdefault(fields["vstart"], []).append((sample, float(row["value"])))
    for start, points in sorted(starts.items(), key=lambda item: float(item[0])):
        points.sort()
        axis.plot([p[0] for p in points], [p[1] for p in points], marker="o", linestyle="none",
                  label=f"start {float(start):+.1f} V")
    axis.axhspan(150, 400, color="green", alpha=0.08)
    axis.set_ylim(140, 410)
    axis.set_xlabel("mismatch sample (tt)")
    axis.set_ylabel("mean step (uV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def loop_gain(plt, run, out):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(4.8, 4.4), sharex=True)
    for corner in CORNERS:
        rows = read_columns(os.path.join(run, "spec", "loop", corner, "loop.txt"), 5)
        frequency = [row[0] for row in rows]
        gain_axis.semilogx(frequency, [row[1] for row in rows], label=f"{corner} integrating")
        phase_axis.semilogx(frequency, [row[2] for row in rows])
        gain_axis.semilogx(frequency, [row[3] for row in rows], linestyle="--", label=f"{corner} auto-zero")
        phase_axis.semilogx(frequency, [row[4] for row in rows], linestyle="--")
    gain_axis.axhline(0, color="black", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("loop phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(fontsize=6, ncol=2)
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def ripple_shift(plt, tables, out):
    figure, axis = plt.subplots(figsize=(4.8, 3.2))
    for label, path in tables:
        if not os.path.isfile(path):
            raise PlotError(f"no ripple table {path}")
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise PlotError(f"{path}: no rows")
        axis.plot([float(row["edge_ns"]) for row in rows], [float(row["shift_pct"]) for row in rows],
                  linewidth=0.8, label=label)
    axis.axhline(5, color="red", linewidth=0.6)
    axis.axhline(-5, color="red", linewidth=0.6)
    axis.set_xlabel("ripple edge after the CLK rise (ns)")
    axis.set_ylabel("step shift (%)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def inl_curve(levels_uv):
    """Output level in V and distance from the endpoint line in mV of one traverse."""
    levels = model_figures.traverse(levels_uv)
    slope = (levels[-1] - levels[0]) / (len(levels) - 1)
    return ([level * 1e-6 for level in levels],
            [(level - (levels[0] + slope * index)) * 1e-3 for index, level in enumerate(levels)])


def model_inl(plt, run, out):
    figure, axis = plt.subplots(figsize=(4.8, 3.2))
    for corner in CORNERS:
        path = os.path.join(run, "spec", "model", corner, "model_levels.txt")
        try:
            segments = steps.read_levels(path)
        except steps.LevelError as error:
            raise PlotError(str(error))
        if "up" not in segments:
            raise PlotError(f"{path}: no up traverse")
        level, distance = inl_curve(segments["up"])
        axis.plot(level, distance, label=corner)
    axis.set_xlabel("output level (V)")
    axis.set_ylabel("INL, endpoint fit (mV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def read_inl_table(path):
    """{column: (codes, estimated INL, true INL)} from the table that array_reconstruct.py writes."""
    if not os.path.isfile(path):
        raise PlotError(f"no INL table {path}")
    columns = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 4:
                raise PlotError(f"{path}: expected 'column code estimated true'")
            codes, estimated, true = columns.setdefault(int(fields[0]), ([], [], []))
            codes.append(int(fields[1]))
            estimated.append(float(fields[2]))
            true.append(float(fields[3]))
    for column, (codes, _, _) in columns.items():
        if codes != list(range(1, 1024)):
            raise PlotError(f"{path}: column {column} lacks codes")
    return columns


def estimate_error(columns, column):
    _, estimated, true = columns[column]
    return max(abs(a - b) for a, b in zip(estimated, true))


def worst_columns(columns, count=4):
    """The columns whose estimate lies farthest from their true INL, worst first."""
    if len(columns) < count:
        raise PlotError(f"{len(columns)} columns in the INL table, {count} wanted")
    return sorted(columns, key=lambda column: estimate_error(columns, column), reverse=True)[:count]


def array_inl(plt, folder, case, out):
    columns = read_inl_table(os.path.join(folder, f"{case}.inl.txt"))
    chosen = worst_columns(columns)
    figure, axes = plt.subplots(len(chosen), 1, figsize=(4.8, 6.4), sharex=True)
    for axis, column in zip(axes, chosen):
        codes, estimated, true = columns[column]
        axis.plot(codes, true, linewidth=0.8, label="true")
        axis.plot(codes, estimated, linewidth=0.8, linestyle="--", label="estimated from the search")
        axis.set_ylabel(f"column {column}\nINL (LSB)", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_title(f"array bench, case {case}: the four worst estimates", fontsize=8)
    axes[0].legend(fontsize=7)
    axes[-1].set_xlabel("code")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="sign-off run folder, e.g. build/signoff/ramp")
    parser.add_argument("--ripple", nargs="+", required=True, help="LABEL=TABLE.csv of the ripple sweep")
    parser.add_argument("--array", required=True, help="run folder of the array bench, e.g. build/array")
    parser.add_argument("--array-case", default="normal_tt", help="case whose INL table is plotted")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv[1:])

    tables = []
    for item in args.ripple:
        label, _, path = item.partition("=")
        if not path:
            print(f"datasheet_plots.py: {item} is not LABEL=TABLE", file=sys.stderr)
            return 2
        tables.append((label, path))

    # imported here so that a missing input fails before matplotlib is needed
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.makedirs(args.out, exist_ok=True)
    try:
        values = read_values(args.run)
        step_against_start(plt, values, os.path.join(args.out, "step_start.png"))
        step_over_mismatch(plt, values, os.path.join(args.out, "step_mismatch.png"))
        loop_gain(plt, args.run, os.path.join(args.out, "loop.png"))
        ripple_shift(plt, tables, os.path.join(args.out, "ripple.png"))
        model_inl(plt, args.run, os.path.join(args.out, "inl.png"))
        array_inl(plt, args.array, args.array_case, os.path.join(args.out, "array_inl.png"))
    except (PlotError, steps.LevelError, KeyError, ValueError) as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
