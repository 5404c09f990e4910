import json

import pytest

from tools import flow_bench


def write_reports(work, drc_listed=0, worst_setup="398.37"):
    logs = work / "logs" / flow_bench.DESIGN
    reports = work / "reports" / flow_bench.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": 398.374, "finish__timing__hold__ws": 0.105,
        "finish__design__instance__area__stdcell": 3812.05}))
    (reports / "6_finish.rpt").write_text(f"worst slack max {worst_setup}\n")
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}))
    (reports / "5_route_drc.rpt").write_text("  violation type: Short\n" * drc_listed)
    (logs / "5_2_route.log").write_text("[INFO ANT-0002] Found 0 net violations.\n")


def test_reports_are_read(tmp_path):
    write_reports(tmp_path)
    assert flow_bench.slack(tmp_path) == (398.374, 0.105, 3812.05)
    assert flow_bench.violations(tmp_path) == (0, 0)


def test_missing_report_fails(tmp_path):
    write_reports(tmp_path)
    (tmp_path / "logs" / flow_bench.DESIGN / "6_report.json").unlink()
    with pytest.raises(flow_bench.FlowError):
        flow_bench.slack(tmp_path)


def test_unread_slack_fails(tmp_path):
    write_reports(tmp_path)
    (tmp_path / "logs" / flow_bench.DESIGN / "6_report.json").write_text('{"finish__timing__setup__ws": "n/a"}')
    with pytest.raises(flow_bench.FlowError):
        flow_bench.slack(tmp_path)


def test_disagreeing_setup_report_fails(tmp_path):
    write_reports(tmp_path, worst_setup="12.0")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.slack(tmp_path)


def test_drc_report_must_match_metrics(tmp_path):
    write_reports(tmp_path, drc_listed=2)
    with pytest.raises(flow_bench.FlowError):
        flow_bench.violations(tmp_path)


def test_missing_antenna_check_fails(tmp_path):
    write_reports(tmp_path)
    (tmp_path / "logs" / flow_bench.DESIGN / "5_2_route.log").write_text("")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.violations(tmp_path)
