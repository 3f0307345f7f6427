import json

import pytest

from pautherm import flow_report

FINAL = {
    "finish__timing__setup__ws": 5.53391,
    "finish__timing__hold__ws": 0.132331,
    "finish__design__instance__count": 583,
    "finish__design__instance__count__class:fill_cell": 2970,
}
VIOLATION = """violation type: Short
	srcs: net12 net40
	bbox = ( 30.2, 41.5 ) - ( 30.5, 41.8 ) on Layer Metal2
"""


def write_run(work, final=FINAL, route=0, listed=""):
    logs = work / "logs" / flow_report.STAGE
    reports = work / "reports" / flow_report.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if final is not None:
        (logs / "6_report.json").write_text(json.dumps(final))
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": route}))
    if listed is not None:
        (reports / "5_route_drc.rpt").write_text(listed)


def test_clean_run_prints_three_figures(tmp_path, capsys):
    write_run(tmp_path)
    assert flow_report.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 5.5339",
        "hold_slack_ns = 0.1323",
        "route_violations = 0",
    ]


def test_violations_are_counted(tmp_path):
    write_run(tmp_path, route=2, listed=VIOLATION * 2)
    assert flow_report.figures(tmp_path)["route_violations"] == 2


def test_negative_slack_is_kept(tmp_path):
    write_run(tmp_path, final={**FINAL, "finish__timing__hold__ws": -0.04})
    assert flow_report.figures(tmp_path)["hold_slack_ns"] == -0.04


@pytest.mark.parametrize("missing", ["final", "route", "listed"])
def test_missing_report_fails(tmp_path, capsys, missing):
    write_run(tmp_path, **{missing: None})
    assert flow_report.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "is missing" in captured.err


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_missing_slack_fails(tmp_path, capsys, key):
    write_run(tmp_path, final={name: value for name, value in FINAL.items() if name != key})
    assert flow_report.main([str(tmp_path)]) == 1
    assert key in capsys.readouterr().err


@pytest.mark.parametrize("value", [None, "5.5", float("inf"), True])
def test_slack_that_is_no_number_fails(tmp_path, value):
    write_run(tmp_path, final={**FINAL, "finish__timing__setup__ws": value})
    with pytest.raises(flow_report.FlowReportError, match="not a number"):
        flow_report.figures(tmp_path)


def test_garbled_metrics_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "logs" / flow_report.STAGE / "6_report.json").write_text('{"finish__timing__setup__ws": 5.5')
    with pytest.raises(flow_report.FlowReportError, match="not JSON"):
        flow_report.figures(tmp_path)


def test_count_and_report_that_disagree_fail(tmp_path):
    write_run(tmp_path, route=0, listed=VIOLATION)
    with pytest.raises(flow_report.FlowReportError, match="lists 1"):
        flow_report.figures(tmp_path)
