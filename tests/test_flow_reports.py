import json

import pytest

from meas import flow_reports

CORNERS = ("slow", "fast_cold", "fast_hot")

SLACK_TABLE = """corner check slack_ns endpoint
slow setup 17.9929 CODE[8]$_DFFE_PN0P_/RESET_B
slow hold 0.6431 sync[1]$_DFF_PN0_/D
fast_cold setup 19.4167 CODE[8]$_DFFE_PN0P_/RESET_B
fast_cold hold 0.1558 sync[1]$_DFF_PN0_/D
fast_hot setup 19.4431 CODE[8]$_DFFE_PN0P_/RESET_B
fast_hot hold 0.1692 sync[1]$_DFF_PN0_/D
"""

ROUTE_METRICS = {
    "detailedroute__route__drc_errors__iter:0": 59,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna_diodes_count": 0,
    "detailedroute__antenna__violating__nets": 0,
    "detailedroute__antenna__violating__pins": 0,
}

FINAL_SDC = """current_design sequencer
create_clock -name clk -period 2500.0000 [get_ports {CLK}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def table(rows):
    return "corner check slack_ns endpoint\n" + "".join(f"{row} pin/D\n" for row in rows)


# SLACK TABLE

def full_table(slow, fast_cold, fast_hot, order=CORNERS):
    rows = {"slow": slow, "fast_cold": fast_cold, "fast_hot": fast_hot}
    return table([f"{corner} {check} {value}" for corner in order
                  for check, value in zip(("setup", "hold"), rows[corner])])


def test_known_table():
    slacks = flow_reports.corner_slacks(SLACK_TABLE, CORNERS)
    assert slacks[("slow", "setup")] == pytest.approx(17.9929)
    assert slacks[("fast_cold", "hold")] == pytest.approx(0.1558)
    assert slacks[("fast_hot", "hold")] == pytest.approx(0.1692)
    assert flow_reports.worst_slack(slacks, "setup") == (pytest.approx(17.9929), "slow")
    assert flow_reports.worst_slack(slacks, "hold") == (pytest.approx(0.1558), "fast_cold")


def test_known_figures():
    slacks = flow_reports.corner_slacks(SLACK_TABLE, CORNERS)
    figures = dict(flow_reports.slack_figures(slacks, CORNERS))
    assert figures == {
        "setup_slack_slow_ns": pytest.approx(17.9929),
        "setup_slack_fast_cold_ns": pytest.approx(19.4167),
        "setup_slack_fast_hot_ns": pytest.approx(19.4431),
        "hold_slack_slow_ns": pytest.approx(0.6431),
        "hold_slack_fast_cold_ns": pytest.approx(0.1558),
        "hold_slack_fast_hot_ns": pytest.approx(0.1692),
        "setup_slack_ns": pytest.approx(17.9929),
        "hold_slack_ns": pytest.approx(0.1558),
    }


def test_worst_is_picked_in_either_order():
    first = table(["slow setup 1.5", "slow hold -0.2", "fast_cold setup 2.5", "fast_cold hold 0.3",
                   "fast_hot setup 3.5", "fast_hot hold 0.4"])
    second = table(["fast_hot setup 3.5", "fast_hot hold 0.4", "fast_cold setup 2.5", "fast_cold hold 0.3",
                    "slow setup 1.5", "slow hold -0.2"])
    third = table(["slow setup 2.5", "slow hold 0.3", "fast_cold setup 1.5", "fast_cold hold -0.2",
                   "fast_hot setup 3.5", "fast_hot hold 0.4"])
    for text, corner in ((first, "slow"), (second, "slow"), (third, "fast_cold")):
        slacks = flow_reports.corner_slacks(text, CORNERS)
        assert flow_reports.worst_slack(slacks, "setup") == (pytest.approx(1.5), corner)
        assert flow_reports.worst_slack(slacks, "hold") == (pytest.approx(-0.2), corner)


def test_worst_hold_of_the_two_fast_corners_in_either_order():
    for order in (CORNERS, tuple(reversed(CORNERS))):
        colder = flow_reports.corner_slacks(full_table((9, 0.5), (10, 0.12), (10, 0.2), order), CORNERS)
        hotter = flow_reports.corner_slacks(full_table((9, 0.5), (10, 0.2), (10, 0.12), order), CORNERS)
        assert flow_reports.worst_slack(colder, "hold") == (pytest.approx(0.12), "fast_cold")
        assert flow_reports.worst_slack(hotter, "hold") == (pytest.approx(0.12), "fast_hot")
        assert dict(flow_reports.slack_figures(colder, CORNERS))["hold_slack_ns"] == pytest.approx(0.12)
        assert dict(flow_reports.slack_figures(hotter, CORNERS))["hold_slack_ns"] == pytest.approx(0.12)
        assert dict(flow_reports.slack_figures(colder, CORNERS))["hold_slack_fast_hot_ns"] == pytest.approx(0.2)
        assert dict(flow_reports.slack_figures(hotter, CORNERS))["hold_slack_fast_cold_ns"] == pytest.approx(0.2)


def test_missing_corner_or_check_fails():
    with pytest.raises(flow_reports.FlowReportError, match="hold at fast_hot"):
        flow_reports.corner_slacks(full_table((1, 1), (1, 1), (1, 1)).replace("fast_hot hold 1 pin/D\n", ""),
                                   CORNERS)
    with pytest.raises(flow_reports.FlowReportError, match="at fast_cold"):
        flow_reports.corner_slacks(table(["slow setup 1", "slow hold 1", "fast_hot setup 1", "fast_hot hold 1"]),
                                   CORNERS)
    with pytest.raises(flow_reports.FlowReportError, match="unknown corner fast"):
        flow_reports.corner_slacks(table(["slow setup 1", "slow hold 1", "fast setup 1", "fast hold 1"]), CORNERS)


def test_figures_of_a_missing_corner_fail():
    slacks = flow_reports.corner_slacks(SLACK_TABLE, CORNERS)
    del slacks[("fast_cold", "hold")]
    with pytest.raises(flow_reports.FlowReportError, match="hold slack at fast_cold"):
        flow_reports.slack_figures(slacks, CORNERS)


def test_missing_or_empty_table_fails():
    with pytest.raises(flow_reports.FlowReportError, match="header"):
        flow_reports.corner_slacks("", CORNERS)
    with pytest.raises(flow_reports.FlowReportError, match="header"):
        flow_reports.corner_slacks(SLACK_TABLE.split("\n", 1)[1], CORNERS)


def test_garbled_table_fails():
    for row in ["slow setup 1.2.3", "slow setup nan", "slow setup", "typical setup 1", "slow recovery 1"]:
        text = table([row, "slow hold 1", "fast_cold setup 1", "fast_cold hold 1", "fast_hot setup 1",
                      "fast_hot hold 1"])
        with pytest.raises(flow_reports.FlowReportError):
            flow_reports.corner_slacks(text, CORNERS)


def test_repeated_line_fails():
    text = full_table((1, 1), (1, 1), (1, 1)) + "slow setup 2 pin/D\n"
    with pytest.raises(flow_reports.FlowReportError, match="twice"):
        flow_reports.corner_slacks(text, CORNERS)


# ROUTE METRICS

def test_known_route_metrics():
    assert flow_reports.route_violations(json.dumps(ROUTE_METRICS)) == 0


def test_drc_and_antenna_add():
    metrics = dict(ROUTE_METRICS)
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 2
    assert flow_reports.route_violations(json.dumps(metrics)) == 5


def test_missing_route_metric_fails():
    for key in flow_reports.ROUTE_METRICS:
        metrics = {name: value for name, value in ROUTE_METRICS.items() if name != key}
        with pytest.raises(flow_reports.FlowReportError, match="lack"):
            flow_reports.route_violations(json.dumps(metrics))


def test_garbled_route_metrics_fail():
    for value in ["0", 1.5, -1, None, True]:
        metrics = dict(ROUTE_METRICS)
        metrics["detailedroute__route__drc_errors"] = value
        with pytest.raises(flow_reports.FlowReportError):
            flow_reports.route_violations(json.dumps(metrics))
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.route_violations('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.route_violations("[]")


# DERATES

def test_known_derates():
    assert flow_reports.derates(FINAL_SDC) == (pytest.approx(0.95), pytest.approx(1.05))


def test_missing_or_garbled_derate_fails():
    with pytest.raises(flow_reports.FlowReportError, match="late"):
        flow_reports.derates(FINAL_SDC.replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(flow_reports.FlowReportError, match="not a number"):
        flow_reports.derates(FINAL_SDC.replace("1.0500", "1.05x"))
    with pytest.raises(flow_reports.FlowReportError, match="twice"):
        flow_reports.derates(FINAL_SDC + "set_timing_derate -early 0.9000\n")
