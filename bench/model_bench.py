#!/usr/bin/env python3
"""Model bench: block runs for the parameters of ramp_model.sv, the model in Icarus, and transistor windows."""

import os
import re
import resource
import subprocess
import sys
import time
import tomllib

import model_figures
from steps import LevelError, read_levels

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]

# deck, the file it writes, and what the run is
RUNS = {
    "model_amp": ("amp.txt", "ac run of the core with its switches"),
    "model_params": ("params.txt", "transient of the whole circuit"),
    "model_windows": ("windows.txt", "transient of the whole circuit"),
}

VERILOG = ["model/ramp_model.sv", "logic/ramp_ctrl.sv", "bench/model_tb.sv"]

# Lines added inside ramp_top for a deck. model_params moves the level without a release by taking
# charge off one summing node and putting it on the other, up from move_up and back from move_down,
# which the deck's move_* parameters set.
MOVE_WAVE = ("pwl(0 0 {move_up} 0 {move_up+100n} {move_charge/move_time} {move_up+move_time}"
             " {move_charge/move_time} {move_up+move_time+100n} 0 {move_down} 0 {move_down+100n}"
             " {-move_charge/move_time} {move_down+move_time} {-move_charge/move_time} {move_down+move_time+100n} 0)")
INSIDE_TOP = {
    "model_params": [f"IMOVEP SP VSS {MOVE_WAVE}", f"IMOVEN VSS SN {MOVE_WAVE}"],
}


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def top_wiring(inside=()):
    lines = open(os.path.join(ROOT, "netlist", "ramp_top.spice")).read().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt ramp_top"))
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return lines[start:end] + list(inside) + [lines[end]]


def spice_options(header):
    """The [spice] option line, unless the header already holds it."""
    if re.search(r"^\.options?\s.*reltol", open(header).read(), re.I | re.M):
        return []
    with open(os.path.join(ROOT, "signoff", "ramp.toml"), "rb") as handle:
        return [".option " + tomllib.load(handle)["spice"]["options"]]


def prepare(name, folder, header, netlist):
    """Our deck with the corner's header and cells in place of the netlist includes."""
    lines = open(os.path.join(ROOT, "bench", name + ".sp")).read().splitlines()
    deck = [lines[0]]
    cells_placed = False
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not match:
            deck.append(line)
            continue
        target = match.group(1).strip("\"'")
        if target.startswith("../netlist/"):
            if not cells_placed:
                deck += [f".include {header}"] + spice_options(header) + [f".include {netlist}"]
                cells_placed = True
            if target.endswith("ramp_top.spice"):
                deck += top_wiring(INSIDE_TOP.get(name, ()))
            continue
        deck.append(f".include {os.path.join(ROOT, 'bench', target)}")
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def start_spice(name, folder, header, netlist):
    """Start one ngspice run of our deck, one thread, in the background."""
    output, _ = RUNS[name]
    deck = prepare(name, folder, header, netlist)
    result_path = os.path.join(folder, output)
    if os.path.exists(result_path):
        os.remove(result_path)
    log_path = os.path.join(folder, name + ".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return {"name": name, "process": process, "log": log_path, "result": result_path}


def finish_spice(run):
    """Wait for a run and return its levels and CPU seconds."""
    _, status, usage = os.wait4(run["process"].pid, 0)
    run["process"].returncode = os.waitstatus_to_exitcode(status)
    spent = usage.ru_utime + usage.ru_stime
    text = open(run["log"]).read()
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)
              or re.search(r"measure failed|timestep too small|simulation interrupted", line, re.I)]
    if run["process"].returncode != 0 or errors:
        raise BenchError(f"{run['name']}: ngspice exit {run['process'].returncode}; " + "; ".join(errors[:3]))
    return read_levels(run["result"]), spent


def stop_all(runs):
    for run in runs:
        if run["process"].returncode is None:
            run["process"].kill()
            run["process"].wait()


def run_model(folder, values):
    defines = []
    for key, value in values.items():
        defines += ["-P", f"model_tb.{key}={value:.10g}"]
    image = os.path.join(folder, "model_tb.vvp")
    sources = [os.path.join(ROOT, path) for path in VERILOG]
    before = cpu_seconds()
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", image] + defines + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog: " + compiled.stderr.strip())
    levels_path = os.path.join(folder, "model_levels.txt")
    if os.path.exists(levels_path):
        os.remove(levels_path)
    ran = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True)
    if ran.returncode != 0:
        raise BenchError("vvp: " + ran.stderr.strip())
    segments = read_levels(levels_path)
    if segments.get("limit") != [0, 0] or segments.get("done") != [1, 1]:
        raise BenchError("a linearity run hit its step limit or did not finish")
    return segments, cpu_seconds() - before


def report(parameters, spent):
    sides = parameters["capacitors"]
    model = parameters["model"]
    amp_cpu = f"{spent['model_amp']:.0f} s"
    print(f"# amplifier gain {parameters['gain_db']:.2f} dB, integrating load, from ac run model_amp ({amp_cpu})")
    for name, values in sides.items():
        print(f"# side {name}: CF {values['cf'] * 1e15:.1f} fF, switched {values['switched'] * 1e15:.2f} fF,"
              f" island {values['island'] * 1e15:.1f} fF, C_AZ {values['caz'] * 1e15:.1f} fF,"
              f" amplifier input {values['amplifier'] * 1e15:.1f} fF, from ac run model_amp")
    print(f"# ideal step {parameters['ideal_step'] * 1e6:.3f} uV, charge transfer {parameters['transfer']:.8f},"
          f" charge gain {parameters['charge_gain']:.5f}, from ac run model_amp")
    offsets = ", ".join(f"{value * 1e6:.2f}" for value in parameters["offsets"].values())
    print(f"# summing-node offsets after release at -0.4, 0, +0.4 V: {offsets} uV, from transients"
          f" model_params ({spent['model_params']:.0f} s) and model_windows ({spent['model_windows']:.0f} s)")
    for name, (level, part) in parameters["level_parts"].items():
        print(f"# level part of the step at {level:+.4f} V: {part * 1e6:.3f} uV, from transient model_params")
    sources = {
        "GAIN": "ideal step and charge transfer, ac run model_amp",
        "VREF": "bench reference, 1.0 V",
        "ALPHA": "gain and capacitors, ac run model_amp",
        "LEAK_V": "held level with the clock stopped, transient model_windows",
        "LEVEL_SLOPE": "level parts at -0.4, +0.37 and -0.4 V after one release, transient model_params",
        "OFFSET_V": "offsets and charge gain, transients model_params and model_windows and ac run model_amp",
        "OFFSET_SLOPE": "same",
        "OFFSET_CURVE": "same",
    }
    for key, value in model.items():
        print(f"# parameter {key} is {value:.6e} from {sources[key]}")


def main():
    try:
        folder = setting("SIGNOFF_DIR")
        header = setting("SIGNOFF_HEADER")
        netlist = setting("SIGNOFF_NETLIST")
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(SPICEINIT) + f"\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")

        # The three ngspice runs are independent and each takes one thread. signoff counts a command as
        # one core, so they run one after another unless MODEL_JOBS allows more side by side.
        jobs = int(os.environ.get("MODEL_JOBS", "1"))
        if jobs < 1:
            raise BenchError(f"MODEL_JOBS is {jobs}, not a count of runs")
        spent = {}
        started = time.monotonic()
        waiting = list(RUNS)
        runs = {}

        def fill():
            while waiting and sum(run["process"].returncode is None for run in runs.values()) < jobs:
                name = waiting.pop(0)
                runs[name] = start_spice(name, folder, header, netlist)

        try:
            fill()
            amp, spent["model_amp"] = finish_spice(runs["model_amp"])
            fill()
            params, spent["model_params"] = finish_spice(runs["model_params"])
            fill()
            windows, spent["model_windows"] = finish_spice(runs["model_windows"])
        finally:
            stop_all(runs.values())
        parameters = model_figures.parameters(amp, params, windows)
        report(parameters, spent)
        model, spent["icarus"] = run_model(folder, parameters["model"])
        wall = time.monotonic() - started
        transistors = model_figures.transistor_windows(params, windows)
        settle = model_figures.settling(params, windows)
        figures, model_steps, transistor_steps = model_figures.model_figures(model, transistors)
    except (BenchError, LevelError, OSError, KeyError, StopIteration, ValueError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    moves = ", ".join(f"{value:.1f}" for value in settle.values())
    print(f"# transistor windows from -0.4 V in model_params and from 0 and +0.4 V in model_windows,"
          f" common modes moved {moves} uV over the last reset cycle")
    for name in model_figures.STARTS:
        print(f"# mean step from {model_figures.STARTS[name]:+.1f} V: model {model_steps[name]:.3f} uV,"
              f" transistors {transistor_steps[name]:.3f} uV")
    print(f"# wall {wall:.0f} s, cpu {sum(spent.values()):.0f} s: " + ", ".join(f"{key} {value:.1f} s" for key, value in spent.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
