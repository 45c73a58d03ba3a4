import shutil
from pathlib import Path

import pytest

from rxlane import flowreport

CASES = Path(__file__).parent / "cases"
CORNERS = ("slow", "fast")


def case(name):
    return (CASES / name).read_text()


def flow_folders(tmp_path, slack="flow_corner_slack.rpt"):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / "flow_drc_three.rpt", reports / flowreport.DRC_REPORT)
    (reports / flowreport.ANTENNA_REPORT).write_text("")
    shutil.copy(CASES / slack, reports / flowreport.SLACK_REPORT)
    shutil.copy(CASES / "flow_route_antenna.log", logs / flowreport.ROUTE_LOG)
    shutil.copy(CASES / "flow_cell_usage.log", logs / flowreport.FINAL_LOG)
    return reports, logs


def test_drc_count():
    assert flowreport.drc_violations(case("flow_drc_three.rpt")) == 3
    assert flowreport.drc_violations("") == 0


def test_drc_garbled_fails():
    with pytest.raises(flowreport.ReportError):
        flowreport.drc_violations(case("flow_drc_garbled.rpt"))


def test_antenna_takes_last_check():
    assert flowreport.antenna_violations(case("flow_route_antenna.log")) == 1


def test_antenna_without_check_fails():
    with pytest.raises(flowreport.ReportError):
        flowreport.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_corner_slack_keeps_sign():
    slack = flowreport.corner_slack(case("flow_corner_slack.rpt"), CORNERS)
    assert slack["slow", "setup"] == pytest.approx(-0.4213)
    assert slack["fast", "hold"] == pytest.approx(0.0612)


def test_corner_slack_garbled_fails():
    with pytest.raises(flowreport.ReportError):
        flowreport.corner_slack(case("flow_corner_slack_garbled.rpt"), CORNERS)


def test_corner_slack_missing_corner_fails():
    text = "\n".join(line for line in case("flow_corner_slack.rpt").splitlines() if not line.startswith("fast hold"))
    with pytest.raises(flowreport.ReportError):
        flowreport.corner_slack(text, CORNERS)


def test_cell_count():
    assert flowreport.cell_count(case("flow_cell_usage.log")) == 3737 - 812 - 354


def test_figures(tmp_path):
    figures = flowreport.figures(*flow_folders(tmp_path), CORNERS)
    assert figures["violations"] == 4
    assert figures["setup_slack_ns"] == pytest.approx(-0.4213)
    assert figures["hold_slack_ns"] == pytest.approx(0.0612)
    assert figures["setup_slack_fast_ns"] == pytest.approx(2.8077)


@pytest.mark.parametrize("missing", [flowreport.SLACK_REPORT, flowreport.DRC_REPORT, flowreport.ANTENNA_REPORT])
def test_missing_report_fails(tmp_path, missing):
    reports, logs = flow_folders(tmp_path)
    (reports / missing).unlink()
    with pytest.raises(flowreport.ReportError):
        flowreport.figures(reports, logs, CORNERS)


def test_missing_log_fails(tmp_path):
    reports, logs = flow_folders(tmp_path)
    (logs / flowreport.ROUTE_LOG).unlink()
    with pytest.raises(flowreport.ReportError):
        flowreport.figures(reports, logs, CORNERS)
