"""Slack and routing figures read from the reports of the stock OpenROAD flow."""

import json
import math
import re


class FlowReportError(ValueError):
    pass


SLACK_HEADER = ["corner", "check", "slack_ns", "endpoint"]
CHECKS = ("setup", "hold")
ROUTE_METRICS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)


def corner_slacks(text, corners):
    """Slack of each corner and check from the table that flow/corner_slack.tcl writes.

    Returns {(corner, check): slack in ns}. Every corner in `corners` must have exactly one
    setup and one hold line, and no other corner may appear.
    """
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != SLACK_HEADER:
        raise FlowReportError("the slack table has no header line")
    slacks = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(SLACK_HEADER):
            raise FlowReportError(f"line {number}: expected {len(SLACK_HEADER)} fields, got {len(fields)}")
        corner, check, value = fields[:3]
        if corner not in corners:
            raise FlowReportError(f"line {number}: unknown corner {corner}")
        if check not in CHECKS:
            raise FlowReportError(f"line {number}: unknown check {check}")
        if (corner, check) in slacks:
            raise FlowReportError(f"line {number}: {check} at {corner} is given twice")
        slacks[(corner, check)] = _number(value, f"line {number}")
    missing = [f"{check} at {corner}" for corner in corners for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowReportError("the slack table lacks " + ", ".join(missing))
    return slacks


def worst_slack(slacks, check):
    """Least slack of one check over every corner, with the corner where it occurs."""
    found = [(value, corner) for (corner, kind), value in slacks.items() if kind == check]
    if not found:
        raise FlowReportError(f"no {check} slack")
    value, corner = min(found)
    return value, corner


def slack_figures(slacks, corners):
    """Figures of the slack table: each check at each corner, then the worst of each check.

    Returns [(name, value in ns)] with names such as hold_slack_fast_cold_ns and hold_slack_ns.
    """
    figures = []
    for check in CHECKS:
        for corner in corners:
            if (corner, check) not in slacks:
                raise FlowReportError(f"no {check} slack at {corner}")
            figures.append((f"{check}_slack_{corner}_ns", slacks[(corner, check)]))
    for check in CHECKS:
        figures.append((f"{check}_slack_ns", worst_slack(slacks, check)[0]))
    return figures


def route_violations(text):
    """Routing DRC errors plus nets that break the antenna rule, from the route stage's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"the route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError("the route metrics are not a JSON object")
    total = 0
    for key in ROUTE_METRICS:
        if key not in metrics:
            raise FlowReportError(f"the route metrics lack {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowReportError(f"{key} is not a count: {value!r}")
        total += value
    return total


def derates(text):
    """Early and late derates that an SDC written by OpenSTA sets on cells and nets together."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*set_timing_derate\s+-(early|late)\s+(\S+)\s*", line)
        if match:
            kind, value = match.groups()
            if kind in found:
                raise FlowReportError(f"the {kind} derate is set twice")
            found[kind] = _number(value, f"the {kind} derate")
    for kind in ("early", "late"):
        if kind not in found:
            raise FlowReportError(f"no {kind} derate on cells and nets")
    return found["early"], found["late"]


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: {text!r} is not finite")
    return value
