from pathlib import Path

import pytest

from denvmod import flow

CASES = Path(__file__).parent / "cases" / "flow"


def test_slack_of_each_corner():
    slack = flow.parse_slack(flow.read(CASES / "corner_slack.rpt"))
    assert slack == {"setup_slack_slow_ns": -0.042, "hold_slack_slow_ns": 0.2988,
                     "setup_slack_fast_ns": 0.6395, "hold_slack_fast_ns": 0.1257}


@pytest.mark.parametrize("name", ["corner_slack_garbled.rpt", "corner_slack_short.rpt", "corner_slack_untimed.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(flow.read(CASES / name))


def test_route_violations():
    assert flow.parse_route(flow.read(CASES / "route.json")) == 3


def test_route_count_missing_fails():
    with pytest.raises(flow.FlowError, match="no count"):
        flow.parse_route(flow.read(CASES / "route_missing.json"))


def test_garbled_route_metrics_fail():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.parse_route(flow.read(CASES / "corner_slack.rpt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no flow report"):
        flow.figures(tmp_path, tmp_path)
