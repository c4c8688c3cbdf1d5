#!/usr/bin/env python3
"""Figures of the conversion logic's flow rows, from the flow's reports and logs."""

import argparse
import math
import re
import sys
from pathlib import Path


class FlowError(Exception):
    """A report or log that is missing, incomplete or garbled."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is no number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def count(text, what):
    value = number(text, what)
    if value != int(value) or value < 0:
        raise FlowError(f"{what}: '{text}' is no count")
    return int(value)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(route_log, drc_report):
    """Detailed router's violations: its last count, which the DRC report must list."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$",
                        route_log, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    last = count(counts[-1], "detailed-route violations")
    listed = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if listed != last:
        raise FlowError(f"the DRC report lists {listed} violations, the route log {last}")
    return last


def antenna_violations(route_log):
    """Nets that break the antenna rule in the router's last check."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations", route_log)
    if not counts:
        raise FlowError("the detailed-route log gives no antenna check")
    return count(counts[-1], "antenna net violations")


def path_slacks(report, side):
    """Slacks of the reported paths of one side (max: setup, min: hold)."""
    slacks = []
    for block in re.split(r"^Startpoint:", report, flags=re.MULTILINE)[1:]:
        kind = re.search(r"^Path Type: (max|min)\s*$", block, re.MULTILINE)
        if not kind:
            raise FlowError("a path without its type")
        if kind.group(1) != side:
            continue
        slack = re.search(r"^\s*(\S+)\s+slack \((?:VIOLATED|MET)\)\s*$", block, re.MULTILINE)
        if not slack:
            raise FlowError("a path without its slack")
        slacks.append(number(slack.group(1), "path slack"))
    return slacks


STROBES = ("clk1", "clk2")


def gate_margins(report, check):
    """Setup or hold margin of each strobe gate's enable against its clock."""
    margins = {}
    for port, setup, hold in re.findall(
            r"^strobe gate (\S+) setup (\S+) hold (\S+)\s*$", report, re.MULTILINE):
        if port in margins:
            raise FlowError(f"strobe gate {port} appears twice")
        margins[port] = number(setup if check == "setup" else hold, f"strobe gate {port} {check}")
    missing = [port for port in STROBES if port not in margins]
    if missing:
        raise FlowError(f"no strobe gate check for {', '.join(missing)}")
    return margins


def worst_slack(report, corner, check):
    """Worst setup or hold slack of one corner's timing report, in ns.

    The worst of the listed paths must agree with the report's own worst;
    the strobe gates' margins count as slacks too.
    """
    head = re.search(r"^corner (\S+)\s*$", report, re.MULTILINE)
    if not head or head.group(1) != corner:
        raise FlowError(f"the report is not of the {corner} corner")
    summary = re.search(rf"^worst {check} slack (\S+)\s*$", report, re.MULTILINE)
    if not summary:
        raise FlowError(f"the {corner} report gives no worst {check} slack")
    stated = number(summary.group(1), f"worst {check} slack")
    slacks = path_slacks(report, "max" if check == "setup" else "min")
    if not slacks:
        raise FlowError(f"the {corner} report lists no {check} path")
    worst = min(slacks)
    if abs(worst - stated) > 0.001:
        raise FlowError(f"worst {check} path {worst} ns against the stated {stated} ns")
    return min(worst, *gate_margins(report, check).values())


def flow_figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    route_log = read(logs / "5_2_route.log")
    drc = route_violations(route_log, read(reports / "5_route_drc.rpt"))
    antennas = antenna_violations(route_log)
    return {
        "violations": drc + antennas,
        "setup_slack_ns": worst_slack(read(reports / "7_sta_slow.rpt"), "slow", "setup"),
        "hold_slack_ns": worst_slack(read(reports / "7_sta_fast.rpt"), "fast", "hold"),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", required=True, help="the flow's REPORTS_DIR")
    parser.add_argument("--logs", required=True, help="the flow's LOG_DIR")
    args = parser.parse_args()
    try:
        figures = flow_figures(args.reports, args.logs)
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
