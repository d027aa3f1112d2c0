#!/usr/bin/env python3
"""Print the routing, timing and area figures of a finished OpenROAD flow of test_control."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

DESIGN = Path("sky130hd") / "test_control" / "base"
SLACK_REPORTS = {
    "setup_slack_ns": ("sta_setup_slow.rpt", "setup at slow", "max"),
    "hold_slack_ns": ("sta_hold_fast.rpt", "hold at fast", "min"),
}
AREAS = {
    "die_area_um2": "finish__design__die__area",
    "core_area_um2": "finish__design__core__area",
    "cell_area_um2": "finish__design__instance__area",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def drc_violations(route_log, drc_report):
    counts = re.findall(r"Number of violations = (\d+)\.", read_text(route_log))
    if not counts:
        raise ReportError(f"{route_log} gives no count of violations")
    listed = len(re.findall(r"^\s*violation type:", read_text(drc_report), flags=re.MULTILINE))
    return max(int(counts[-1]), listed)


def worst_slack(path, heading, kind):
    text = read_text(path)
    if not text.startswith(heading):
        raise ReportError(f"{path} does not begin with '{heading}'")
    if re.search(r"^Warning", text, flags=re.MULTILINE):
        raise ReportError(f"{path} holds a warning from the timer")
    summary = re.findall(rf"^worst slack {kind} (\S+)$", text, flags=re.MULTILINE)
    if len(summary) != 1:
        raise ReportError(f"{path} must hold one 'worst slack {kind}' line, found {len(summary)}")
    paths = re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)", text, flags=re.MULTILINE)
    if not paths:
        raise ReportError(f"{path} reports no timed path")
    try:
        values = [float(value) for value in summary + paths]
    except ValueError as error:
        raise ReportError(f"{path}: {error}") from error
    if not all(math.isfinite(value) for value in values):
        raise ReportError(f"{path} gives a slack that is not finite")
    return min(values)


def areas(metrics_path):
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path} is not valid JSON: {error}") from error
    figures = {}
    for figure, key in AREAS.items():
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ReportError(f"{metrics_path} has no usable {key}")
        figures[figure] = value
    return figures


def figures(work):
    logs = Path(work) / "logs" / DESIGN
    reports = Path(work) / "reports" / DESIGN
    values = {"drc_violations": drc_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")}
    for figure, (name, heading, kind) in SLACK_REPORTS.items():
        values[figure] = worst_slack(reports / name, heading, kind)
    values.update(areas(logs / "6_report.json"))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="WORK_HOME of the flow run")
    arguments = parser.parse_args(argv)
    try:
        values = figures(arguments.work)
    except ReportError as error:
        print(f"flow_figures: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
