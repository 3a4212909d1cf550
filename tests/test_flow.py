import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run  # noqa: E402

SLOW = """[INFO RCX-0045] Extract 80 nets, 374 rsegs, 374 caps, 378 ccs
setup_slack_ns = 10.055854211725531
hold_slack_ns = 0.7201
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
antenna_violations = 0
"""
FAST = SLOW.replace("10.055854211725531", "9.99311506274037").replace("0.7201", "0.2393")

DRC = """violation type: Short
\tsrcs: net:_35_ net:_36_
\tbbox = (32.3600, 42.2150) - (32.4950, 42.4450) on Layer met1
violation type: Short
\tsrcs: net:_35_ net:_36_
\tbbox = (32.3600, 42.2600) - (32.4950, 42.4000) on Layer met1
"""


# GOOD REPORTS
def test_corner_figures():
    figures = run.corner_figures(SLOW)
    assert figures == {"setup_slack_ns": pytest.approx(10.0559, abs=1e-4), "hold_slack_ns": 0.7201,
                       "antenna_violations": 0}


def test_drc_report(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(DRC)
    assert run.drc_report_count(report) == 2
    report.write_text("")
    assert run.drc_report_count(report) == 0


def test_drc_metric(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 25,
                                   "detailedroute__route__drc_errors": 3}))
    assert run.drc_metric(metrics) == 3


# WORST CORNER
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_corners(order):
    texts = {"slow": SLOW, "fast": FAST.replace("antenna_violations = 0", "antenna_violations = 2")}
    figures = run.worst({corner: run.corner_figures(texts[corner]) for corner in order})
    assert figures["setup_slack_ns"] == pytest.approx(9.9931, abs=1e-4)
    assert figures["hold_slack_ns"] == 0.2393
    assert figures["antenna_violations"] == 2


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_negative_slack(order):
    texts = {"slow": SLOW.replace("= 10.055854211725531", "= -0.5"), "fast": FAST.replace("= 0.2393", "= -0.01")}
    figures = run.worst({corner: run.corner_figures(texts[corner]) for corner in order})
    assert figures["setup_slack_ns"] == -0.5
    assert figures["hold_slack_ns"] == -0.01


# MISSING OR GARBLED
@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("hold_slack_ns = 0.7201\n", ""),
    SLOW.replace("antenna_violations = 0", "antenna_violations ="),
    SLOW.replace("0.7201", "abc"),
    SLOW.replace("10.055854211725531", "INF"),
    SLOW.replace("0.7201", "1.0000000433293989e+39"),
    SLOW.replace("antenna_violations = 0", "antenna_violations = 1.5"),
])
def test_bad_timing_output(text):
    with pytest.raises(run.FlowError):
        run.corner_figures(text)


def test_no_corner():
    with pytest.raises(run.FlowError):
        run.worst({})


def test_missing_drc_report(tmp_path):
    with pytest.raises(run.FlowError):
        run.drc_report_count(tmp_path / "5_route_drc.rpt")


def test_garbled_drc_report(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("Short at met1\n")
    with pytest.raises(run.FlowError):
        run.drc_report_count(report)


@pytest.mark.parametrize("text", [None, "", "{", json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
                                  json.dumps({"detailedroute__route__drc_errors": "none"}),
                                  json.dumps({"detailedroute__route__drc_errors": -1})])
def test_bad_drc_metric(tmp_path, text):
    metrics = tmp_path / "5_2_route.json"
    if text is not None:
        metrics.write_text(text)
    with pytest.raises(run.FlowError):
        run.drc_metric(metrics)
