"""Slack and routing figures of the sequencer's flow."""

import shutil
from pathlib import Path

import pytest

from jerlo import flow_report
from jerlo.flow_report import FlowReportError

CASES = Path(__file__).parent / "cases" / "flow"


@pytest.fixture
def cases(tmp_path):
    copy = tmp_path / "flow"
    shutil.copytree(CASES, copy)
    return copy


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# known answers

def test_known_corner():
    corner, slacks = flow_report.read_timing(CASES / "timing_slow.log")
    assert corner == "slow"
    assert slacks == {"setup": pytest.approx(8.5), "hold": pytest.approx(0.3)}


def test_worst_of_slow_and_fast():
    slacks = flow_report.worst_slacks([CASES / "timing_slow.log", CASES / "timing_fast.log"])
    assert slacks["setup"] == pytest.approx(8.5)
    assert slacks["hold"] == pytest.approx(0.12)


def test_route_counts():
    assert flow_report.route_violations(CASES / "route_drc_clean.rpt", CASES / "route_clean.json") == 0
    assert flow_report.route_violations(CASES / "route_drc_two.rpt", CASES / "route_two.json") == 2


def test_main_prints_figures(capsys):
    status = flow_report.main(["--timing", str(CASES / "timing_slow.log"), str(CASES / "timing_fast.log"),
                               "--drc", str(CASES / "route_drc_clean.rpt"),
                               "--route-metrics", str(CASES / "route_clean.json")])
    printed = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "setup_slack_ns = 8.5000" in printed
    assert "hold_slack_ns = 0.1200" in printed
    assert "route_violations = 0" in printed


# worst pick in both orders

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_either_order(order):
    paths = [CASES / f"timing_{corner}.log" for corner in order]
    assert flow_report.worst_slacks(paths) == {"setup": pytest.approx(8.5), "hold": pytest.approx(0.12)}


def test_negative_slack_is_the_worst(cases):
    replace(cases / "timing_fast.log", "worst slack max 12.2500", "worst slack max -0.4000")
    slacks = flow_report.worst_slacks([cases / "timing_slow.log", cases / "timing_fast.log"])
    assert slacks["setup"] == pytest.approx(-0.4)


# missing and garbled reports

def test_missing_corner_fails():
    with pytest.raises(FlowReportError, match="no timing at fast"):
        flow_report.worst_slacks([CASES / "timing_slow.log"])


def test_same_corner_twice_fails():
    with pytest.raises(FlowReportError, match="timed twice"):
        flow_report.worst_slacks([CASES / "timing_slow.log", CASES / "timing_slow.log"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        flow_report.read_timing(tmp_path / "timing_slow.log")


@pytest.mark.parametrize("old, new, message", [
    ("worst slack min 0.3000\n", "", "no hold slack"),
    ("worst slack max 8.5000\n", "", "no setup slack"),
    ("corner slow\n", "", "before the corner line"),
    ("worst slack max 8.5000", "worst slack max 8,5", "no number"),
    ("worst slack max 8.5000", "worst slack max INF", "not finite"),
    ("worst slack min 0.3000", "worst slack min 0.3000\nworst slack min 0.2000", "second hold"),
    ("corner slow", "Warning: There is 1 input port missing set_input_delay.\ncorner slow", "Warning"),
    ("corner slow", "[ERROR STA-0001] no such file\ncorner slow", "ERROR"),
    ("max fanout violation count 0\n", "", "no max fanout count"),
    ("max slew violation count 0", "max slew violation count 3", "3 max slew violations at slow"),
    ("max cap violation count 0", "max cap violation count -1", "is no count"),
    ("max cap violation count 0", "max cap violation count 0\nmax cap violation count 0", "second max cap"),
])
def test_garbled_timing_fails(cases, old, new, message):
    replace(cases / "timing_slow.log", old, new)
    with pytest.raises(FlowReportError, match=message):
        flow_report.read_timing(cases / "timing_slow.log")


def test_empty_timing_fails(cases):
    (cases / "timing_slow.log").write_text("")
    with pytest.raises(FlowReportError, match="no corner line"):
        flow_report.read_timing(cases / "timing_slow.log")


def test_missing_drc_report_fails(cases):
    (cases / "route_drc_clean.rpt").unlink()
    with pytest.raises(FlowReportError, match="missing"):
        flow_report.route_violations(cases / "route_drc_clean.rpt", cases / "route_clean.json")


def test_report_and_metric_disagree_fails():
    with pytest.raises(FlowReportError, match="lists 2 violations where"):
        flow_report.route_violations(CASES / "route_drc_two.rpt", CASES / "route_clean.json")


@pytest.mark.parametrize("text, message", [
    ('{"detailedroute__route__drc_errors__iter:0": 40}', "no detailedroute__route__drc_errors"),
    ('{"detailedroute__route__drc_errors": "0"}', "is '0'"),
    ('{"detailedroute__route__drc_errors": -1}', "is -1"),
    ('{"detailedroute__route__drc_errors": 0', "Expecting"),
    ('[0]', "no detailedroute__route__drc_errors"),
])
def test_garbled_metrics_fail(cases, text, message):
    (cases / "route_clean.json").write_text(text)
    with pytest.raises(FlowReportError, match=message):
        flow_report.route_violations(cases / "route_drc_clean.rpt", cases / "route_clean.json")


def test_main_fails_on_a_missing_report(cases, capsys):
    (cases / "route_clean.json").unlink()
    status = flow_report.main(["--timing", str(cases / "timing_slow.log"), str(cases / "timing_fast.log"),
                               "--drc", str(cases / "route_drc_clean.rpt"),
                               "--route-metrics", str(cases / "route_clean.json")])
    assert status == 1
    assert "route_violations" not in capsys.readouterr().out
