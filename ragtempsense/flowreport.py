"""Slack and violations of the routed control."""

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN = "ragtempsense_control"
STAGE_PATH = Path("sky130hd") / DESIGN / "base"
GATES = ("latch_gate", "done_gate")
FLOW_INPUTS = ("rtl/ragtempsense_control.sv", "flow/config.mk", "flow/ragtempsense_control.sdc",
               "flow/final_report.tcl", "flow/run_flow.sh")

NUMBER = r"(-?\d+(?:\.\d+)?)"
SLACKS = ("setup_slack_ns", "hold_slack_ns", "gating_setup_slack_ns", "gating_hold_slack_ns")
CORNER_LINE = re.compile(rf"^({'|'.join(SLACKS)}) (\w+) {NUMBER}$")
COUNT_LINE = re.compile(r"^(antenna_nets|cells|gating_cells) (\d+)$")
GATING_END = re.compile(r"^Endpoint: (\S+)\s+"
                        r"\(rising clock gating-check end-point clocked by [^)]*\)\n"
                        r"Path Group: \S+\nPath Type: (max|min)\nCorner: (\w+)$", re.MULTILINE)
GATING_SLACK = re.compile(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)$", re.MULTILINE)
AREA_LINE = re.compile(rf"^(cell_area_um2|die_area_um2) {NUMBER}$")


class FlowReportError(Exception):
    pass


def read_final_report(path):
    """Read the final report: slack at each corner, antenna nets, cells and area."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"no final report {path}")
    slack = {name: {} for name in SLACKS}
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.match(line)
        if match:
            name, corner, value = match.groups()
            if corner not in CORNERS:
                raise FlowReportError(f"{path}:{number}: unknown corner {corner}")
            if corner in slack[name]:
                raise FlowReportError(f"{path}:{number}: {name} {corner} given twice")
            slack[name][corner] = float(value)
            continue
        match = COUNT_LINE.match(line) or AREA_LINE.match(line)
        if match:
            name, value = match.groups()
            if name in values:
                raise FlowReportError(f"{path}:{number}: {name} given twice")
            values[name] = float(value) if "." in value else int(value)
            continue
        raise FlowReportError(f"{path}:{number}: unparsed line: {line}")

    for name, by_corner in slack.items():
        missing = [corner for corner in CORNERS if corner not in by_corner]
        if missing:
            raise FlowReportError(f"{path}: no {name} for {', '.join(missing)}")
    for name in ("antenna_nets", "cells", "gating_cells", "cell_area_um2", "die_area_um2"):
        if name not in values:
            raise FlowReportError(f"{path}: no {name}")
    return slack, values


def count_route_drc(report_path, metrics_path):
    """Count the detailed router's violations in its report, checked against its metrics."""
    report_path = Path(report_path)
    metrics_path = Path(metrics_path)
    if not report_path.is_file():
        raise FlowReportError(f"no routing DRC report {report_path}")
    if not metrics_path.is_file():
        raise FlowReportError(f"no routing metrics {metrics_path}")

    counted = sum(1 for line in report_path.read_text().splitlines()
                  if line.startswith("violation type:"))
    try:
        metrics = json.loads(metrics_path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{metrics_path}: {error}") from error
    stated = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(stated, int):
        raise FlowReportError(f"{metrics_path}: no detailedroute__route__drc_errors")

    # An empty report means no violation only when the router says so too.
    if counted != stated:
        raise FlowReportError(f"{report_path} lists {counted} violations, "
                              f"the router's metrics {stated}")
    return counted


def read_gating_report(path, gating_cells):
    """Check that every clock gate's enable is timed for setup and hold at both corners."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"no clock-gating report {path}")
    if gating_cells != len(GATES):
        raise FlowReportError(f"{gating_cells} clock gates in the block, expected {len(GATES)} "
                              f"({', '.join(GATES)})")
    text = path.read_text()
    found = {}
    for match in GATING_END.finditer(text):
        key = match.groups()
        found[key] = found.get(key, 0) + 1
    missing = [f"{gate} {delay} {corner}" for gate in GATES for delay in ("max", "min")
               for corner in CORNERS if (gate, delay, corner) not in found]
    if missing:
        raise FlowReportError(f"{path}: no clock-gating check for {', '.join(missing)}")
    extra = sorted(set(found) - {(g, d, c) for g in GATES for d in ("max", "min") for c in CORNERS})
    if extra:
        raise FlowReportError(f"{path}: unexpected clock-gating checks {extra}")
    slacks = GATING_SLACK.findall(text)
    if len(slacks) != sum(found.values()):
        raise FlowReportError(f"{path}: {sum(found.values())} clock-gating paths "
                              f"but {len(slacks)} slack lines")
    return sum(found.values())


def check_fresh(root, report_path):
    """Refuse a report older than the RTL or the flow settings that made it."""
    built = Path(report_path).stat().st_mtime
    stale = [name for name in FLOW_INPUTS
             if (Path(root) / name).is_file() and (Path(root) / name).stat().st_mtime > built]
    if stale:
        raise FlowReportError(f"{report_path} is older than {', '.join(stale)}; run make flow")


def summarise(work, root=None):
    work = Path(work)
    final_report = work / "reports" / STAGE_PATH / f"{DESIGN}_final.rpt"
    drc_report = work / "reports" / STAGE_PATH / "5_route_drc.rpt"
    gating_report = work / "reports" / STAGE_PATH / f"{DESIGN}_gating.rpt"
    route_metrics = work / "logs" / STAGE_PATH / "5_2_route.json"

    print(f"flow: reading {final_report}")
    slack, values = read_final_report(final_report)
    if root is not None:
        check_fresh(root, final_report)
    print(f"flow: reading {gating_report}")
    gating_paths = read_gating_report(gating_report, values["gating_cells"])
    print(f"flow: reading {drc_report}")
    drc = count_route_drc(drc_report, route_metrics)

    for corner in CORNERS:
        print(f"flow: {corner} corner, setup slack {slack['setup_slack_ns'][corner]:.4f} ns, "
              f"hold slack {slack['hold_slack_ns'][corner]:.4f} ns")
        print(f"flow: {corner} corner, clock-gating setup slack "
              f"{slack['gating_setup_slack_ns'][corner]:.4f} ns, "
              f"hold slack {slack['gating_hold_slack_ns'][corner]:.4f} ns")
    print(f"flow: {gating_paths} clock-gating paths timed on {values['gating_cells']} clock gates")
    print(f"flow: {drc} routing DRC violations, {values['antenna_nets']} antenna nets")
    print(f"flow: {values['cells']} cells, {values['cell_area_um2']:.1f} um2 of cells "
          f"on a {values['die_area_um2']:.1f} um2 die")
    return {
        "setup_slack_ns": min(slack["setup_slack_ns"].values()),
        "hold_slack_ns": min(slack["hold_slack_ns"].values()),
        "gating_setup_slack_ns": min(slack["gating_setup_slack_ns"].values()),
        "gating_hold_slack_ns": min(slack["gating_hold_slack_ns"].values()),
        "violations": drc + values["antenna_nets"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", default="build/flow", help="the flow's work area")
    parser.add_argument("--root", default=".", help="project root, for the age check")
    args = parser.parse_args(argv)
    try:
        figures = summarise(args.work, args.root)
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"gating_setup_slack_ns = {figures['gating_setup_slack_ns']:.4f}")
    print(f"gating_hold_slack_ns = {figures['gating_hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
