#!/usr/bin/env python3
"""Supply-ripple phase sweep of the psr deck, and the step shift at each phase."""

import argparse
import concurrent.futures
import csv
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import steps  # noqa: E402

PERIOD_NS = 1000.0
COARSE_NS = 25.0
FINE_NS = 2.0
REACH_NS = 20.0
EDGES_PER_RUN = 4

# Clock edges seen by the top plates, in ns of the cycle, from a transient at tt: CLK rises at 500
# and falls at 1000 (0), TS (phi2a) opens at 501 and closes at 10, TV (phi1a) closes at 510 and
# opens at 1. The slow corner puts the late ones about 10 ns later, so we reach 10 ns past them.
SWITCH_EDGES_NS = [0.0, 1.0, 10.0, 20.0, 500.0, 501.0, 510.0, 520.0]

FIELDS = ["edge_ns", "shift_pct", "reversals", "quiet_step_uv", "ripple_step_uv"]


class SweepError(Exception):
    pass


def phase_grid(edges_ns=SWITCH_EDGES_NS, period=PERIOD_NS, coarse=COARSE_NS, fine=FINE_NS, reach=REACH_NS):
    """Ripple delays over one period: a coarse lattice, and a fine one near every edge.

    A delay d puts ripple edges at d and d + period/2, so the fine lattice covers each d where
    either edge falls within reach of a switch edge.
    """
    half = period / 2
    windows = [(base - reach, base + reach) for edge in edges_ns for base in (edge, edge + half)]

    def near(point):
        return any(low - 1e-9 <= candidate <= high + 1e-9 for low, high in windows
                   for candidate in (point - period, point, point + period))

    points = {round(index * coarse, 6) for index in range(int(round(period / coarse)))}
    points |= {round(index * fine, 6) for index in range(int(round(period / fine))) if near(index * fine)}
    return sorted(points)


def edge_list(text):
    """Switch edges in ns from a list such as '0,500'."""
    try:
        edges = [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of edges in ns: {text}")
    if any(edge < 0 or edge >= PERIOD_NS for edge in edges):
        raise argparse.ArgumentTypeError(f"edges must lie within one period: {text}")
    return edges


def segment_edge(name):
    """The ripple delay in ns of a psr segment name such as ripple_495 or ripple_497.5."""
    match = re.fullmatch(r"ripple_(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", name)
    if not match:
        raise SweepError(f"segment {name} names no ripple delay")
    return float(match[1])


def phase_shifts(segments):
    """Signed shift of the mean step (%) and reversed steps for each ripple segment."""
    if "quiet" not in segments:
        raise SweepError("no quiet segment")
    try:
        planned = steps.planned_ripple_runs(segments)
    except steps.LevelError as error:
        raise SweepError(str(error))
    segments = {name: levels for name, levels in segments.items() if name != "planned"}
    if len(segments) - 1 != planned:
        raise SweepError(f"{len(segments) - 1} ripple segments, the deck planned {planned}")
    for name, levels in segments.items():
        if len(levels) != steps.PSR_LEVELS:
            raise SweepError(f"segment {name}: {len(levels)} levels, expected {steps.PSR_LEVELS}")
    quiet = steps.mean(steps.steps_of(segments["quiet"]))
    if quiet <= 0:
        raise SweepError("quiet mean step is not positive")
    rows = []
    for name, levels in segments.items():
        if name == "quiet":
            continue
        ripple_steps = steps.steps_of(levels)
        ripple = steps.mean(ripple_steps)
        rows.append({"edge_ns": segment_edge(name),
                     "shift_pct": (ripple - quiet) / quiet * 100.0,
                     "reversals": sum(1 for step in ripple_steps if step < 0),
                     "quiet_step_uv": quiet,
                     "ripple_step_uv": ripple})
    if not rows:
        raise SweepError("no ripple segment")
    return sorted(rows, key=lambda row: row["edge_ns"])


def worst_phases(rows, count):
    """The count phases of largest shift magnitude, worst first; reversals rank ahead of any shift."""
    if not rows:
        raise SweepError("no phases to rank")
    ranked = sorted(rows, key=lambda row: (-row["reversals"], -abs(row["shift_pct"]), row["edge_ns"]))
    return ranked[:count]


def read_table(path):
    if not os.path.isfile(path):
        raise SweepError(f"no table {path}")
    rows = []
    with open(path) as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            try:
                rows.append({"edge_ns": float(row["edge_ns"]), "shift_pct": float(row["shift_pct"]),
                             "reversals": int(row["reversals"]), "quiet_step_uv": float(row["quiet_step_uv"]),
                             "ripple_step_uv": float(row["ripple_step_uv"])})
            except (KeyError, TypeError, ValueError):
                raise SweepError(f"{path}:{number}: not a sweep row")
    if not rows:
        raise SweepError(f"{path}: no rows")
    return rows


def write_table(path, rows):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({"edge_ns": f"{row['edge_ns']:g}", "shift_pct": f"{row['shift_pct']:.4f}",
                             "reversals": row["reversals"], "quiet_step_uv": f"{row['quiet_step_uv']:.3f}",
                             "ripple_step_uv": f"{row['ripple_step_uv']:.3f}"})


def mismatch_figures(shifts, limits=(2.5, 5.0)):
    """Spread of the step-shift magnitude over a mismatch run, from one (shift %, reversals) pair a sample."""
    if not shifts:
        raise SweepError("no samples")
    magnitudes = [abs(shift) for shift, _ in shifts]
    average = sum(magnitudes) / len(magnitudes)
    # sample deviation, as signoff prints it
    sigma = (sum((value - average) ** 2 for value in magnitudes) / max(len(magnitudes) - 1, 1)) ** 0.5
    figures = {"samples": len(magnitudes), "min_pct": min(magnitudes), "max_pct": max(magnitudes),
               "sigma_pct": sigma, "reversals": sum(reversed_steps for _, reversed_steps in shifts)}
    for limit in limits:
        figures[f"over_{limit:g}_pct"] = sum(1 for magnitude in magnitudes if magnitude > limit)
    return figures


def worst_samples(folders, shifts, count=3):
    """Sample numbers of the largest shift magnitudes, worst first, from folders named ..._sample_N."""
    if len(folders) != len(shifts) or not shifts:
        raise SweepError("one shift a sample folder is needed")
    numbers = []
    for folder in folders:
        match = re.search(r"_sample_(\d+)$", folder)
        if not match:
            raise SweepError(f"{folder} names no sample")
        numbers.append(int(match[1]))
    ranked = sorted(zip(numbers, shifts), key=lambda item: (-abs(item[1][0]), item[0]))
    return [(number, shift) for number, (shift, _) in ranked[:count]]


def sample_shifts(folders, phases=EDGES_PER_RUN):
    """Worst phase of each sample folder of a psr run: the largest shift magnitude, and all reversals.

    The psr deck writes its levels as it goes, so a run stopped early leaves a file with fewer phases.
    """
    result = []
    for folder in folders:
        rows = phase_shifts(steps.read_levels(os.path.join(folder, "levels.txt")))
        if len(rows) != phases:
            raise SweepError(f"{folder}: {len(rows)} ripple phases, expected {phases}")
        worst = max(rows, key=lambda row: abs(row["shift_pct"]))
        result.append((worst["shift_pct"], sum(row["reversals"] for row in rows)))
    return result


# running

def base_run(config, corner, sample, first_edge, out, jobs):
    """One signoff run of the psr deck, which leaves the deck and netlist of this corner and sample."""
    # every other phase of the deck is switched off, so the base run holds the first edge alone
    unused = [argument for index in range(2, EDGES_PER_RUN + 1) for argument in ("--at", f"ripple_edge{index}=-1")]
    command = ["signoff", "sim", config, "psr", "--corner", corner, "-j", str(jobs), "--out", out,
               "--samples", str(sample), "--at", f"ripple_edge1={first_edge:g}n", *unused]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    runs = os.path.join(out, "spec", "psr")
    wanted = f"_sample_{sample}" if sample else ""
    folders = [name for name in os.listdir(runs) if name.startswith(corner) and
               (name.endswith(wanted) if sample else "sample" not in name)] if os.path.isdir(runs) else []
    if len(folders) != 1:
        raise SweepError(f"base run left {len(folders)} folders for {corner} sample {sample}:\n{result.stdout}{result.stderr}")
    folder = os.path.join(runs, folders[0])
    for name in ("run.sp", "cells.spice", "levels.txt"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise SweepError(f"base run left no {name} in {folder}")
    return folder


def write_worker(base, spiceinit, folder, edges):
    os.makedirs(folder, exist_ok=True)
    deck = open(os.path.join(base, "run.sp")).read()
    values = list(edges) + [-1] * (EDGES_PER_RUN - len(edges))
    line = ".param " + " ".join(f"ripple_edge{index + 1}={value:g}n" if value >= 0 else f"ripple_edge{index + 1}=-1"
                                for index, value in enumerate(values))
    head, end = deck.rstrip().rsplit("\n", 1)
    if end.strip().lower() != ".end":
        raise SweepError(f"{base}/run.sp does not end with .end")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"{head}\n{line}\n.end\n")
    shutil.copy(os.path.join(base, "cells.spice"), folder)
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))


def run_worker(folder):
    with open(os.path.join(folder, "run.log"), "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise SweepError(f"ngspice failed in {folder} (exit {code})")
    return folder


def sweep(args):
    grid = phase_grid(edges_ns=args.edges, coarse=args.coarse, fine=args.fine, reach=args.reach)
    out = os.path.abspath(args.out)
    if os.path.isdir(out):
        shutil.rmtree(out)
    base = base_run(args.config, args.corner, args.sample, grid[0], os.path.join(out, "base"), args.jobs)
    spiceinit = os.path.join(out, "base", "spice", ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise SweepError(f"no {spiceinit}")
    rest = grid[1:]
    chunks = [rest[index:index + EDGES_PER_RUN] for index in range(0, len(rest), EDGES_PER_RUN)]
    folders = []
    for number, edges in enumerate(chunks):
        folder = os.path.join(out, "phases", f"{number:03d}")
        write_worker(base, spiceinit, folder, edges)
        folders.append(folder)
    print(f"{len(grid)} phases, {len(chunks)} runs of up to {EDGES_PER_RUN} on {args.jobs} workers", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for folder in pool.map(run_worker, folders):
            print(f"done {os.path.relpath(folder, out)}", flush=True)

    rows = []
    quiet = None
    for folder in [base] + folders:
        found = phase_shifts(steps.read_levels(os.path.join(folder, "levels.txt")))
        # every worker repeats the same quiet run, so its step must agree exactly
        if quiet is not None and abs(found[0]["quiet_step_uv"] - quiet) > 1e-3:
            raise SweepError(f"{folder}: quiet step {found[0]['quiet_step_uv']} differs from {quiet}")
        quiet = found[0]["quiet_step_uv"]
        rows.extend(found)
    rows.sort(key=lambda row: row["edge_ns"])
    seen = [row["edge_ns"] for row in rows]
    if len(seen) != len(grid) or any(abs(a - b) > 1e-6 for a, b in zip(seen, grid)):
        raise SweepError("the runs did not return every phase of the grid")
    write_table(args.table, rows)
    print(f"wrote {args.table}")
    for row in worst_phases(rows, 4):
        print(f"worst: edge {row['edge_ns']:g} ns, shift {row['shift_pct']:+.3f} %, {row['reversals']} reversed")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="sweep one corner and sample")
    run.add_argument("--config", default="signoff/ramp.toml")
    run.add_argument("--corner", default="tt")
    run.add_argument("--sample", type=int, default=0, help="mismatch sample, 0 for none")
    run.add_argument("--jobs", type=int, default=4)
    run.add_argument("--out", required=True)
    run.add_argument("--table", required=True)
    run.add_argument("--edges", type=edge_list, default=SWITCH_EDGES_NS,
                     help="switch edges in ns, with commas, that get the fine lattice")
    run.add_argument("--coarse", type=float, default=COARSE_NS, help="coarse lattice in ns")
    run.add_argument("--fine", type=float, default=FINE_NS, help="fine lattice in ns")
    run.add_argument("--reach", type=float, default=REACH_NS, help="reach of the fine lattice in ns")
    worst = commands.add_parser("worst", help="worst phases of a table")
    worst.add_argument("table")
    worst.add_argument("--count", type=int, default=2)
    levels = commands.add_parser("shifts", help="shift per phase of one psr levels file")
    levels.add_argument("levels")
    spread = commands.add_parser("mismatch", help="shift spread over the sample folders of a psr run")
    spread.add_argument("runs", help="the spec/psr folder of a signoff sim run")
    spread.add_argument("--samples", type=int, required=True)
    spread.add_argument("--phases", type=int, default=EDGES_PER_RUN, help="ripple phases each sample must hold")
    args = parser.parse_args(argv[1:])
    try:
        if args.command == "run":
            sweep(args)
        elif args.command == "worst":
            for row in worst_phases(read_table(args.table), args.count):
                print(f"{row['edge_ns']:g} {row['shift_pct']:+.4f} {row['reversals']}")
        elif args.command == "mismatch":
            folders = sorted(os.path.join(args.runs, name) for name in os.listdir(args.runs)
                             if re.search(r"_sample_\d+$", name)) if os.path.isdir(args.runs) else []
            if len(folders) != args.samples:
                raise SweepError(f"{args.runs}: {len(folders)} sample folders, expected {args.samples}")
            shifts = sample_shifts(folders, args.phases)
            for name, value in mismatch_figures(shifts).items():
                print(f"{name} = {value:.4g}")
            for number, shift in worst_samples(folders, shifts):
                print(f"worst sample {number}: {shift:+.4f} %")
        else:
            for row in phase_shifts(steps.read_levels(args.levels)):
                print(f"{row['edge_ns']:g} {row['shift_pct']:+.4f} {row['reversals']}")
    except (SweepError, steps.LevelError) as error:
        print(f"ripple_sweep.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
