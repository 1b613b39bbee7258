"""Figures of the stock-flow run of ramp_ctrl, from the flow's route reports and our timing logs."""

import os
import re
import sys

CORNERS = ("slow", "fast")

# cell classes of report_cell_usage that are not logic
PHYSICAL_ONLY = ("Fill cell", "Tap cell", "Decap cell", "Antenna cell", "Endcap cell")


class ReportError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def last_int(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no line with {what}")
    return int(found[-1])


def route_violations(route_log, drc_report):
    """Detailed-route DRC markers left at the end, which the log and the marker file must agree on."""
    log_count = last_int(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log,
                         "the detailed router's violation count")
    markers = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if markers != log_count:
        raise ReportError(f"the router logged {log_count} violations but its report holds {markers}")
    return log_count


def antenna_violations(route_log):
    """Pins that break the antenna rule at the last check after routing."""
    nets = last_int(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log, "antenna net violations")
    pins = last_int(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", route_log, "antenna pin violations")
    if nets > pins:
        raise ReportError(f"{nets} antenna nets but only {pins} pins")
    return pins


def slack(text, kind):
    found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one worst {kind} slack, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"worst {kind} slack is {found[0]!r}") from None
    # OpenSTA prints INF when no path is timed
    if value != value or abs(value) == float("inf"):
        raise ReportError(f"worst {kind} slack is {found[0]!r}")
    return value


def cell_usage(text):
    """Cells and their area without fill and tap cells, from report_cell_usage."""
    block = re.search(r"^Cell type report:.*?\n(.*?)^\s*Total\s+(\d+)\s+([\d.]+)\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not block:
        raise ReportError("no cell type report")
    count = 0
    area = 0.0
    for line in block.group(1).splitlines():
        row = re.match(r"^\s*(\S.*?)\s+(\d+)\s+([\d.]+)\s*$", line)
        if not row:
            raise ReportError(f"cannot read cell report line {line!r}")
        if row.group(1) not in PHYSICAL_ONLY:
            count += int(row.group(2))
            area += float(row.group(3))
    if count == 0:
        raise ReportError("the cell report holds no logic")
    return count, area


def timing_figures(text):
    if "unconstrained endpoint" in text:
        raise ReportError("unconstrained endpoints, so the slack does not cover every path")
    figures = {
        "setup": slack(text, "max"),
        "hold": slack(text, "min"),
        "slew": last_int(r"^max slew violation count (\d+)$", text, "the slew violation count"),
        "cap": last_int(r"^max cap violation count (\d+)$", text, "the capacitance violation count"),
    }
    figures["cells"], figures["cell_area"] = cell_usage(text)
    utilization = re.search(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.$", text, re.MULTILINE)
    if not utilization:
        raise ReportError("no design area")
    figures["utilization"] = float(utilization.group(2))
    return figures


def summary(route_log, drc_report, timing):
    """Judged figures and the rest, from the report texts and a dict of timing logs by corner."""
    drc = route_violations(route_log, drc_report)
    antenna = antenna_violations(route_log)
    corners = {name: timing_figures(text) for name, text in timing.items()}
    if not corners:
        raise ReportError("no corner was timed")

    electrical = sum(corner["slew"] + corner["cap"] for corner in corners.values())
    result = {
        "violations": drc + antenna + electrical,
        "setup_slack_ns": min(corner["setup"] for corner in corners.values()),
        "hold_slack_ns": min(corner["hold"] for corner in corners.values()),
        "route_drc": drc,
        "antenna_pins": antenna,
        "slew_cap_violations": electrical,
    }
    for name, corner in corners.items():
        result[f"{name}_setup_slack_ns"] = corner["setup"]
        result[f"{name}_hold_slack_ns"] = corner["hold"]

    # same netlist at every corner
    sizes = {(corner["cells"], round(corner["cell_area"], 2)) for corner in corners.values()}
    if len(sizes) != 1:
        raise ReportError("the corners were timed on different netlists")
    first = next(iter(corners.values()))
    result["cells"] = first["cells"]
    result["cell_area_um2"] = first["cell_area"]
    result["utilization_pct"] = first["utilization"]
    return result


def collect(work, design):
    design_dir = os.path.join("sky130hd", design, "base")
    reports = os.path.join(work, "reports", design_dir)
    logs = os.path.join(work, "logs", design_dir)
    route_log = read_text(os.path.join(logs, "5_2_route.log"))
    drc_report = read_text(os.path.join(reports, "5_route_drc.rpt"))
    timing = {name: read_text(os.path.join(work, f"sta_{name}.log")) for name in CORNERS}
    return summary(route_log, drc_report, timing)


def main(argv):
    columns = None
    if len(argv) == 5 and argv[3] == "--columns":
        try:
            columns = int(argv[4])
        except ValueError:
            columns = 0
        if columns < 1:
            print(f"flow_report: column count {argv[4]!r} is not a positive integer", file=sys.stderr)
            return 2
    elif len(argv) != 3:
        print("usage: flow_report.py WORK_HOME DESIGN [--columns N]", file=sys.stderr)
        return 2
    try:
        figures = collect(argv[1], argv[2])
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    if columns:
        figures["area_per_column_um2"] = figures["cell_area_um2"] / columns
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.3f}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
