import json
import shutil
from pathlib import Path

import pytest

from arl import flow_reports
from arl.flow_reports import FlowReportError

CASES = Path(__file__).resolve().parent / "cases"


def flow_folders(tmp_path, corners="flow_corners.rpt", drc=None, route="flow_route.json"):
    """A log and a report folder laid out as the flow leaves them."""
    logs = tmp_path / "logs"
    reports = tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    shutil.copy(CASES / corners, reports / "6_finish_corners.rpt")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    shutil.copy(CASES / route, logs / "5_2_route.json")
    if drc is None:
        (reports / "5_route_drc.rpt").write_text("")
    else:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    return logs, reports


# CORNER SLACKS
def test_known_slacks():
    slacks = flow_reports.read_corner_slacks(CASES / "flow_corners.rpt")
    assert slacks["setup", "slow"] == pytest.approx(5.0956, abs=1e-6)
    assert slacks["hold", "slow"] == pytest.approx(0.3529, abs=1e-6)
    assert slacks["setup", "fast"] == pytest.approx(5.5234, abs=1e-6)
    assert slacks["hold", "fast"] == pytest.approx(0.1168, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    slacks = flow_reports.read_corner_slacks(CASES / "flow_corners_negative.rpt")
    assert slacks["setup", "slow"] == pytest.approx(-0.25, abs=1e-6)
    assert flow_reports.worst_slack(slacks, "setup") == (pytest.approx(-0.25), "slow")


@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("worse", ["slow", "fast"])
@pytest.mark.parametrize("first", ["slow", "fast"])
def test_worst_corner_in_both_orders(tmp_path, check, worse, first):
    values = {"slow": 0.8, "fast": 0.8}
    values[worse] = 0.3
    other = {"setup": "hold", "hold": "setup"}[check]
    order = [first, "fast" if first == "slow" else "slow"]
    lines = []
    for corner in order:
        lines.append(f"{check} {corner} {values[corner]:.4f}")
        lines.append(f"{other} {corner} 2.0000")
    report = tmp_path / "corners.rpt"
    report.write_text("\n".join(lines) + "\n")
    slacks = flow_reports.read_corner_slacks(report)
    assert flow_reports.worst_slack(slacks, check) == (pytest.approx(0.3), worse)


def test_garbled_slack_line():
    with pytest.raises(FlowReportError, match="line 4: cannot parse"):
        flow_reports.read_corner_slacks(CASES / "flow_corners_garbled.rpt")


def test_missing_corner():
    with pytest.raises(FlowReportError, match="no hold slack at the fast corner"):
        flow_reports.read_corner_slacks(CASES / "flow_corners_short.rpt")


def test_missing_corner_report(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        flow_reports.read_corner_slacks(tmp_path / "6_finish_corners.rpt")


def test_repeated_corner(tmp_path):
    report = tmp_path / "corners.rpt"
    report.write_text((CASES / "flow_corners.rpt").read_text() + "hold fast 0.5000\n")
    with pytest.raises(FlowReportError, match="given twice"):
        flow_reports.read_corner_slacks(report)


# ROUTE VIOLATIONS
def test_route_violations_counted():
    assert flow_reports.count_route_violations(CASES / "flow_route_drc.rpt") == 2


def test_empty_route_report_is_clean(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow_reports.count_route_violations(report) == 0


def test_garbled_route_report(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("route aborted\n")
    with pytest.raises(FlowReportError, match="no violation entry"):
        flow_reports.count_route_violations(report)


def test_missing_route_report(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        flow_reports.count_route_violations(tmp_path / "5_route_drc.rpt")


# WHOLE RUN
def test_figures_of_a_clean_run(tmp_path):
    result, _ = flow_reports.figures(*flow_folders(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(5.0956, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(0.1168, abs=1e-6)
    assert result["route_violations"] == 0


def test_slack_must_agree_with_metrics(tmp_path):
    logs, reports = flow_folders(tmp_path, corners="flow_corners_negative.rpt")
    with pytest.raises(FlowReportError, match="finish metrics give"):
        flow_reports.figures(logs, reports)


def test_violations_must_agree_with_metrics(tmp_path):
    logs, reports = flow_folders(tmp_path, drc="flow_route_drc.rpt")
    with pytest.raises(FlowReportError, match="route metrics give 0"):
        flow_reports.figures(logs, reports)


def test_missing_metric(tmp_path):
    logs, reports = flow_folders(tmp_path)
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": 5.0956}))
    with pytest.raises(FlowReportError, match="no finish__timing__hold__ws"):
        flow_reports.figures(logs, reports)


def test_garbled_metrics(tmp_path):
    logs, reports = flow_folders(tmp_path)
    (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FlowReportError, match="no JSON"):
        flow_reports.figures(logs, reports)


def test_main_prints_figures(tmp_path, capsys):
    logs, reports = flow_folders(tmp_path)
    assert flow_reports.main(["--logs", str(logs), "--reports", str(reports)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 5.0956",
        "hold_slack_ns = 0.1168",
        "route_violations = 0",
    ]


def test_main_fails_without_reports(tmp_path, capsys):
    assert flow_reports.main(["--logs", str(tmp_path), "--reports", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err
