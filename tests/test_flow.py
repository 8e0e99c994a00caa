# ------------------------------------------------------------------------------
# test_flow.py   report readers of the logic flow script
# ------------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

VIOLATION = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 20.1, 31.5 ) - ( 20.3, 31.7 ) on Layer Metal2
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 155,
                       "detailedroute__route__drc_errors": count})


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------
def test_clean_route():
    assert flow.route_violations("", metrics(0)) == 0


def test_violations_counted():
    assert flow.route_violations(VIOLATION * 3, metrics(3)) == 3


def test_report_and_metrics_disagree():
    with pytest.raises(flow.FlowError):
        flow.route_violations(VIOLATION, metrics(0))
    with pytest.raises(flow.FlowError):
        flow.route_violations("", metrics(2))


@pytest.mark.parametrize("report", ["garbled\n", VIOLATION + "Total: 1\n"])
def test_unread_report_line(report):
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, metrics(1))


@pytest.mark.parametrize("text", ["", "{", json.dumps({"other": 0}),
                                  json.dumps({"detailedroute__route__drc_errors": "0"}),
                                  json.dumps({"detailedroute__route__drc_errors": None})])
def test_unread_metrics(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations("", text)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def test_slacks_read():
    text = "[INFO ORD-0030] Using 2 thread(s).\nsetup_slack_ns = 1.8483\nhold_slack_ns = -0.0250\n"
    assert flow.slacks(text) == (1.8483, -0.025)


def test_slacks_either_order():
    assert flow.slacks("hold_slack_ns = 0.3\nsetup_slack_ns = 2.5\n") == (2.5, 0.3)


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 1.0\n",
    "hold_slack_ns = 1.0\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = abc\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = nan\n",
    "setup_slack_ns = inf\nhold_slack_ns = 1.0\n",
    "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 1.0\n",
    "Error: sta.tcl, 6 cannot read file\n",
])
def test_slacks_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.slacks(text)
