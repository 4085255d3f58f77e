"""Slack and routing figures of the sequencer's OpenROAD flow."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNER_LINE = re.compile(r"^corner (\w+)$")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
LIMIT_LINE = re.compile(r"^max (slew|cap|fanout) violation count (\S+)$")
LIMITS = ("slew", "cap", "fanout")
TOOL_MESSAGE = re.compile(r"^(\[?WARNING|Warning|\[?ERROR|Error)\b")
VIOLATION_LINE = re.compile(r"^\s*violation type:", re.I)
DRC_METRIC = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")


class FlowReportError(Exception):
    """A flow report that is missing or cannot be read."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    print(f"flow_report: reading {path}", flush=True)
    return path.read_text()


def slack(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: slack {text!r} is no number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: slack {text} is not finite, so no path was timed")
    return value


def read_timing(path):
    """Corner name and its worst setup and hold slacks from one timing log."""
    corner = None
    slacks = {}
    limits = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path}:{number}"
        line = line.strip()
        if TOOL_MESSAGE.match(line):
            raise FlowReportError(f"{where}: {line}")
        match = CORNER_LINE.match(line)
        if match:
            if corner is not None:
                raise FlowReportError(f"{where}: a second corner line")
            corner = match.group(1)
            continue
        match = SLACK_LINE.match(line)
        if match:
            if corner is None:
                raise FlowReportError(f"{where}: a slack before the corner line")
            kind = "setup" if match.group(1) == "max" else "hold"
            if kind in slacks:
                raise FlowReportError(f"{where}: a second {kind} slack")
            slacks[kind] = slack(match.group(2), where)
            continue
        match = LIMIT_LINE.match(line)
        if match:
            kind, count = match.groups()
            if kind in limits:
                raise FlowReportError(f"{where}: a second max {kind} count")
            if not count.isdigit():
                raise FlowReportError(f"{where}: max {kind} count {count!r} is no count")
            limits[kind] = int(count)
    if corner is None:
        raise FlowReportError(f"{path}: no corner line")
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise FlowReportError(f"{path}: no {kind} slack")
    for kind in LIMITS:
        if kind not in limits:
            raise FlowReportError(f"{path}: no max {kind} count")
        if limits[kind]:
            raise FlowReportError(f"{path}: {limits[kind]} max {kind} violations at {corner}")
    return corner, slacks


def worst_slacks(paths):
    """Worst setup and hold slack over one timing log for each corner."""
    found = {}
    for path in paths:
        corner, slacks = read_timing(path)
        if corner in found:
            raise FlowReportError(f"{path}: corner {corner} timed twice")
        found[corner] = slacks
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowReportError(f"no timing at {', '.join(missing)}")
    return {kind: min(slacks[kind] for slacks in found.values()) for kind in ("setup", "hold")}


def route_violations(report, metrics):
    """Violations left by the detailed router, which its report and its metric must agree on."""
    listed = sum(1 for line in read_text(report).splitlines() if VIOLATION_LINE.match(line))
    try:
        data = json.loads(read_text(metrics))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{metrics}: {error}") from None
    if not isinstance(data, dict) or DRC_METRIC not in data:
        raise FlowReportError(f"{metrics}: no {DRC_METRIC}")
    counted = data[DRC_METRIC]
    if isinstance(counted, bool) or not isinstance(counted, int) or counted < 0:
        raise FlowReportError(f"{metrics}: {DRC_METRIC} is {counted!r}")
    if counted != listed:
        raise FlowReportError(f"{report} lists {listed} violations where {metrics} counts {counted}")
    return counted


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", nargs="+", required=True, help="one timing log a corner")
    parser.add_argument("--drc", required=True, help="the detailed router's violation report")
    parser.add_argument("--route-metrics", required=True, help="the routing step's metrics")
    options = parser.parse_args(argv)
    try:
        slacks = worst_slacks(options.timing)
        violations = route_violations(options.drc, options.route_metrics)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
