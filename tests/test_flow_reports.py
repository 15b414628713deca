# ==============================================================================
# test_flow_reports.py : report readers of the flow bench
# ==============================================================================

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flow  # noqa: E402

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

SLACK_GOOD = """\
# corner check slack_ns
slow   setup 18307.2200
slow   hold  0.4512
fast   setup 24414.2400
fast   hold  0.1279
"""

# The slow corner is worse in setup, the fast corner in hold
SLACK_NEGATIVE = """\
slow   setup -1.2500
slow   hold  0.3000
fast   setup 2.5000
fast   hold  -0.0400
"""

# Each corner the worse in one check, the other way round
SLACK_SWAPPED = """\
fast   setup -1.2500
fast   hold  0.3000
slow   setup 2.5000
slow   hold  -0.0400
"""


def route_json(value):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 211,
                       flow.ROUTE_KEY: value})


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_slack_report_gives_each_corner_and_check():
    slacks = flow.corner_slack(SLACK_GOOD)
    assert slacks[("slow", "setup")] == pytest.approx(18307.22)
    assert slacks[("slow", "hold")] == pytest.approx(0.4512)
    assert slacks[("fast", "setup")] == pytest.approx(24414.24)
    assert slacks[("fast", "hold")] == pytest.approx(0.1279)
    assert flow.worst(slacks, "setup") == pytest.approx(18307.22)
    assert flow.worst(slacks, "hold") == pytest.approx(0.1279)


@pytest.mark.parametrize("text, setup, hold", [(SLACK_NEGATIVE, -1.25, -0.04),
                                               (SLACK_SWAPPED, -1.25, -0.04)])
def test_worst_slack_keeps_its_sign_whichever_corner_gives_it(text, setup, hold):
    slacks = flow.corner_slack(text)
    assert flow.worst(slacks, "setup") == pytest.approx(setup)
    assert flow.worst(slacks, "hold") == pytest.approx(hold)


@pytest.mark.parametrize("text", [
    "",
    "# corner check slack_ns\n",
    SLACK_GOOD.replace("fast   hold  0.1279\n", ""),
    SLACK_GOOD + "fast   hold  0.2000\n",
    SLACK_GOOD.replace("0.1279", "INF"),
    SLACK_GOOD.replace("0.1279", "0.1279 ns"),
    SLACK_GOOD.replace("slow   setup", "typ    setup"),
    SLACK_GOOD.replace("fast   hold", "fast   recovery"),
    "worst slack max 18307.22\n",
])
def test_slack_report_rejects_a_missing_or_garbled_line(text):
    with pytest.raises(flow.ReportError):
        flow.corner_slack(text)


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value", [0, 3])
def test_route_metrics_give_the_last_count(value):
    assert flow.route_violations(route_json(value)) == value


@pytest.mark.parametrize("text", [
    "",
    "{",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 211}),
    route_json(-1),
    route_json(2.5),
    route_json("0"),
    route_json(None),
    route_json(True),
    "[0]",
])
def test_route_metrics_reject_a_missing_or_garbled_count(text):
    with pytest.raises(flow.ReportError):
        flow.route_violations(text)


def test_a_missing_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "ROOT", str(tmp_path))
    with pytest.raises(flow.ReportError):
        flow.read(flow.CORNER_SLACK)


def test_a_report_older_than_a_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "ROOT", str(tmp_path))
    report = tmp_path / flow.CORNER_SLACK
    report.parent.mkdir(parents=True)
    report.write_text(SLACK_GOOD)
    source = tmp_path / "rtl" / "cmd_ctrl.sv"
    source.parent.mkdir()
    source.write_text("module cmd_ctrl; endmodule\n")
    os.utime(report, (1000, 1000))
    os.utime(source, (2000, 2000))
    with pytest.raises(flow.ReportError):
        flow.check_fresh(flow.CORNER_SLACK)
    os.utime(report, (3000, 3000))
    flow.check_fresh(flow.CORNER_SLACK)
