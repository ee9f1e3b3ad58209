"""Calibration logic flow figures"""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
PROBLEM_LINE = re.compile(r"^(Warning|Error|\[WARNING|\[ERROR)")
VIOLATION_LINE = re.compile(r"^\s*violation type:")


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: report missing")
    return path.read_text()


def timing_slack(path):
    """Worst setup and hold slack in ns from one corner's timing report"""
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if PROBLEM_LINE.match(line):
            raise ReportError(f"{path}:{number}: {line}")
        if line.startswith("worst slack"):
            match = SLACK_LINE.match(line)
            if not match:
                raise ReportError(f"{path}:{number}: unparsed slack line '{line}'")
            if match.group(1) in slack:
                raise ReportError(f"{path}:{number}: second {match.group(1)} slack")
            slack[match.group(1)] = float(match.group(2))
    for kind in ("max", "min"):
        if kind not in slack:
            raise ReportError(f"{path}: no worst {kind} slack")
    return slack["max"], slack["min"]


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: no number for {key}")
    return value


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def route_violations(metrics_path, drc_path):
    """Violations left after detailed routing, from its metrics and its DRC report"""
    counted = metric(read_metrics(metrics_path), "detailedroute__route__drc_errors", metrics_path)
    listed = sum(1 for line in read_text(drc_path).splitlines() if VIOLATION_LINE.match(line))
    if counted != int(counted) or counted < 0:
        raise ReportError(f"{metrics_path}: violation count {counted}")
    if listed != counted:
        raise ReportError(f"{drc_path}: {listed} violations listed, {int(counted)} counted")
    return int(counted)


def design_size(metrics_path):
    """Standard cell count and area of the finished layout, fill excluded"""
    metrics = read_metrics(metrics_path)
    count = metric(metrics, "finish__design__instance__count__stdcell", metrics_path)
    area = metric(metrics, "finish__design__instance__area__stdcell", metrics_path)
    return int(count), area


def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    values = {}
    for corner in CORNERS:
        setup, hold = timing_slack(reports / f"final_timing_{corner}.rpt")
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
    values["route_violations"] = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    values["cell_count"], values["cell_area_um2"] = design_size(logs / "6_report.json")
    return values


def main(arguments):
    if len(arguments) != 2:
        print("usage: report.py REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(*arguments)
    except ReportError as error:
        print(f"cal_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
