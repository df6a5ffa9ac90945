"""Report parsing of the flow bench"""

import pytest

import flow
from blocks import BenchError

CORNER_SLACK = """slow setup 5.3542
slow hold 0.3204
fast setup 6.9300
fast hold -0.0125
"""

ROUTE_DRC = """violation type: Metal Spacing
	srcs: net:VDD net:n[0]
	bbox = (109.7900, 49.1250) - (110.0900, 49.1500) on Layer met3
violation type: Short
	srcs: net:cal_fail net:VDD
	bbox = (109.7900, 60.0050) - (110.7300, 60.0300) on Layer met3
"""


# corner slack
def test_corner_slack_known_answer():
    slack = flow.parse_corner_slack(CORNER_SLACK)
    assert slack == {("slow", "setup"): 5.3542, ("slow", "hold"): 0.3204,
                     ("fast", "setup"): 6.93, ("fast", "hold"): -0.0125}
    assert flow.worst_slack(slack, "setup") == 5.3542
    assert flow.worst_slack(slack, "hold") == -0.0125


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(order):
    values = {"slow": (1.5, 0.25), "fast": (2.5, 0.125)}
    text = "".join(f"{corner} setup {values[corner][0]}\n{corner} hold {values[corner][1]}\n" for corner in order)
    slack = flow.parse_corner_slack(text)
    assert flow.worst_slack(slack, "setup") == 1.5
    assert flow.worst_slack(slack, "hold") == 0.125


def test_missing_corner_raises():
    with pytest.raises(BenchError, match="hold at fast"):
        flow.parse_corner_slack("slow setup 1.0\nslow hold 0.2\nfast setup 2.0\n")


@pytest.mark.parametrize("text", ["", "slow setup 1.0\nslow hold 0.2\nfast setup 2.0\nfast hold nan\n",
                                  "slow setup 1.0\nslow hold 0.2\nfast setup 2.0\nfast hold 0.1\nfast hold 0.3\n",
                                  "slow setup 1.0\nslow hold 0.2\nfast setup 2.0\nfast hold 0.1\ntyp setup 3.0\n"])
def test_garbled_corner_report_raises(text):
    with pytest.raises(BenchError):
        flow.parse_corner_slack(text)


def test_flow_metrics_must_agree():
    slack = flow.parse_corner_slack(CORNER_SLACK)
    flow.check_against_metrics(slack, {"finish__timing__setup__ws": 5.35422, "finish__timing__hold__ws": -0.01249})
    with pytest.raises(BenchError, match="hold"):
        flow.check_against_metrics(slack, {"finish__timing__setup__ws": 5.35422, "finish__timing__hold__ws": 0.3204})
    with pytest.raises(BenchError, match="lack"):
        flow.check_against_metrics(slack, {"finish__timing__setup__ws": 5.35422})


# route violations
def test_route_violations_counted():
    assert flow.count_route_violations(ROUTE_DRC) == 2


def test_clean_route_report_is_empty():
    assert flow.count_route_violations("") == 0


@pytest.mark.parametrize("text", ["[ERROR DRT-0001] report cut short\n", "\tsrcs: net:VDD net:n[0]\n",
                                  ROUTE_DRC + "total 2\n"])
def test_garbled_route_report_raises(text):
    with pytest.raises(BenchError):
        flow.count_route_violations(text)


def test_metric_must_be_a_number():
    assert flow.metric({"detailedroute__route__drc_errors": 3}, "detailedroute__route__drc_errors") == 3
    for value in (None, "0", True, float("nan")):
        with pytest.raises(BenchError):
            flow.metric({"detailedroute__route__drc_errors": value}, "detailedroute__route__drc_errors")


def test_missing_report_raises(tmp_path):
    with pytest.raises(BenchError, match="wrote no"):
        flow.read_text(tmp_path / "6_corner_slack.rpt")
    (tmp_path / "6_report.json").write_text("{\"finish__timing")
    with pytest.raises(BenchError, match="not JSON"):
        flow.read_metrics(tmp_path / "6_report.json")
