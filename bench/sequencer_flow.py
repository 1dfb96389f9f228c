"""Slack at each corner, worst slack and routing violations of the sequencer after the stock flow (make flow)."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import flow_reports  # noqa: E402

CORNERS = ("slow", "fast_cold", "fast_hot")
DERATES = (0.95, 1.05)
STAGE = "sky130hd/sequencer/base"
SOURCES = ["rtl/sequencer.sv", "flow/run.sh", "flow/config.mk", "flow/constraint.sdc",
           "flow/clock_gate.tcl", "flow/clock_gate_map.v", "flow/corner_slack.tcl"]


def read(path):
    if not os.path.isfile(path):
        raise SystemExit(f"missing {path}; run make flow")
    with open(path) as handle:
        return handle.read()


def main(work):
    slack_report = os.path.join(work, "reports", STAGE, "6_corner_slack.rpt")
    route_metrics = os.path.join(work, "logs", STAGE, "5_2_route.json")
    final_sdc = os.path.join(work, "results", STAGE, "6_final.sdc")

    # Reports older than a source belong to another design.
    built = os.path.getmtime(slack_report) if os.path.isfile(slack_report) else None
    for source in SOURCES:
        if built is not None and os.path.getmtime(os.path.join(ROOT, source)) > built:
            raise SystemExit(f"{source} is newer than {slack_report}; run make flow")

    try:
        early, late = flow_reports.derates(read(final_sdc))
        slacks = flow_reports.corner_slacks(read(slack_report), CORNERS)
        setup_corner = flow_reports.worst_slack(slacks, "setup")[1]
        hold_corner = flow_reports.worst_slack(slacks, "hold")[1]
        figures = flow_reports.slack_figures(slacks, CORNERS)
        violations = flow_reports.route_violations(read(route_metrics))
    except flow_reports.FlowReportError as error:
        raise SystemExit(f"sequencer_flow: {error}")
    if (early, late) != DERATES:
        raise SystemExit(f"the final SDC derates by {early} and {late}, not by {DERATES[0]} and {DERATES[1]}")

    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main(os.environ.get("FLOW_WORK", os.path.join(ROOT, "build", "flow")))
