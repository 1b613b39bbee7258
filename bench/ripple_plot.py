#!/usr/bin/env python3
"""Plot of the ripple phase sweep: step shift and reversed steps against the ripple delay."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ripple_sweep  # noqa: E402


# Points further apart than this are not joined, so a sweep that covers only the CLK edges shows no line
# across the phases it did not run.
GAP_NS = 100.0


def broken(edges, values, gap=GAP_NS):
    """The points with a NaN between any two that lie more than gap apart."""
    xs, ys = [], []
    for index, (edge, value) in enumerate(zip(edges, values)):
        if index and edge - edges[index - 1] > gap:
            xs.append(float("nan"))
            ys.append(float("nan"))
        xs.append(edge)
        ys.append(value)
    return xs, ys


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", help="LABEL=TABLE.csv")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv[1:])

    # imported here so that the sweep and its tests run without matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (shift_axis, reversal_axis) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                                      gridspec_kw={"height_ratios": [3, 1]})
    for item in args.tables:
        label, _, path = item.partition("=")
        if not path:
            print(f"ripple_plot.py: {item} is not LABEL=TABLE", file=sys.stderr)
            return 2
        try:
            rows = ripple_sweep.read_table(path)
        except ripple_sweep.SweepError as error:
            print(f"ripple_plot.py: {error}", file=sys.stderr)
            return 1
        edges = [row["edge_ns"] for row in rows]
        shift_axis.plot(*broken(edges, [row["shift_pct"] for row in rows]), marker=".", markersize=3, linewidth=0.8,
                        label=label)
        reversal_axis.plot(*broken(edges, [row["reversals"] for row in rows]), marker=".", markersize=3, linewidth=0.8)

    for axis in (shift_axis, reversal_axis):
        for edge in (0, 500):
            axis.axvline(edge, color="grey", linewidth=0.5, linestyle=":")
    for limit in (-5, -2.5, 2.5, 5):
        shift_axis.axhline(limit, color="red" if abs(limit) == 5 else "orange", linewidth=0.5)
    shift_axis.set_ylabel("mean step shift (%)")
    shift_axis.legend(fontsize=7)
    shift_axis.set_title("30 mV supply ripple, rising edge at the delay, CLK rises at 500 ns", fontsize=8)
    reversal_axis.set_ylabel("reversed")
    reversal_axis.set_xlabel("ripple delay within the clock period (ns)")
    reversal_axis.set_xlim(0, 1000)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
