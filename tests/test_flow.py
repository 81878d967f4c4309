"""The flow bench's readings of the routing report and the timing logs."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import flow  # noqa: E402


def test_slack_is_read_in_ns():
    log = "OpenROAD banner\nworst_slack_ns = 2.7519245549001425e-8\n"
    assert flow.worst_slack_ns(log) == pytest.approx(27.519245549)


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slack_ns("worst_slack_ns = -1.5e-10\n") == pytest.approx(-0.15)


@pytest.mark.parametrize("log", ["", "worst_slack_ns = nan\n", "worst_slack_ns = 1e-9\nworst_slack_ns = 2e-9\n",
                                 "worst_slack_ns = fast\n", "worst_slack_ns = 1e30\n"])
def test_missing_or_garbled_slack_fails(log):
    with pytest.raises(flow.FlowError):
        flow.worst_slack_ns(log)


def test_violations_come_from_the_final_count(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 86,
                                   "detailedroute__route__drc_errors": 3}))
    assert flow.route_violations(metrics) == 3


@pytest.mark.parametrize("text", ["{}", "not json", '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": "none"}'])
def test_missing_or_garbled_violations_fail(tmp_path, text):
    metrics = tmp_path / "route.json"
    metrics.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "absent.json")
