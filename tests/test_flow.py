# ==============================================================================
# test_flow.py             Reading the flow's route and timing reports
# ==============================================================================

import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 41.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

TIMING_LOG = """\
[INFO RCX-0045] Extract 1204 nets, 5311 rsegs, 5311 caps, 9012 ccs
worst slack max {setup}
worst slack min {hold}
"""


def route_folder(tmp_path, metric, last):
    (tmp_path / "5_2_route.json").write_text(
        json.dumps({"detailedroute__route__drc_errors": metric}))
    (tmp_path / "5_2_route.log").write_text(ROUTE_LOG.format(last=last))
    return str(tmp_path)


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def test_route_violations_read_from_metric_and_log(tmp_path):
    assert flow.route_violations(route_folder(tmp_path, 0, 0)) == 0


def test_route_violations_take_the_last_iteration(tmp_path):
    assert flow.route_violations(route_folder(tmp_path, 3, 3)) == 3


@pytest.mark.parametrize("metric, last", [(0, 2), (2, 0)])
def test_route_violations_metric_and_log_must_agree(tmp_path, metric, last):
    with pytest.raises(flow.FlowError):
        flow.route_violations(route_folder(tmp_path, metric, last))


def test_route_violations_missing_metrics_fail(tmp_path):
    (tmp_path / "5_2_route.log").write_text(ROUTE_LOG.format(last=0))
    with pytest.raises(flow.FlowError):
        flow.route_violations(str(tmp_path))


def test_route_violations_unfinished_route_fails(tmp_path):
    folder = route_folder(tmp_path, 0, 0)
    (tmp_path / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(folder)


def test_route_violations_garbled_metric_fails(tmp_path):
    (tmp_path / "5_2_route.json").write_text("{\"detailedroute__route__drc_errors\": ")
    (tmp_path / "5_2_route.log").write_text(ROUTE_LOG.format(last=0))
    with pytest.raises(ValueError):
        flow.route_violations(str(tmp_path))


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def fake_report(text):
    def report(folder, environment, odb, name, mode, lib, rules):
        return text
    return report


@pytest.mark.parametrize("setup, hold", [(0.7107, -0.0213), (-1.25, 0.2803)])
def test_slack_signs_and_order_kept(monkeypatch, setup, hold):
    monkeypatch.setattr(flow, "report", fake_report(TIMING_LOG.format(setup=setup, hold=hold)))
    assert flow.timing("", {}, "", "slow", "", "") == (setup, hold)


def test_slack_missing_hold_fails(monkeypatch):
    text = TIMING_LOG.format(setup=0.5, hold=0.1).replace("worst slack min 0.1\n", "")
    monkeypatch.setattr(flow, "report", fake_report(text))
    with pytest.raises(flow.FlowError):
        flow.timing("", {}, "", "slow", "", "")


def test_slack_garbled_value_fails(monkeypatch):
    monkeypatch.setattr(flow, "report", fake_report(TIMING_LOG.format(setup="n/a", hold=0.1)))
    with pytest.raises(flow.FlowError):
        flow.timing("", {}, "", "slow", "", "")
