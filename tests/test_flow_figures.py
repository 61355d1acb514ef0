import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_figures  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 9.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
Total wire length = 2767 um.
"""


def run(tmp_path, setup=116.65, hold=0.147118, errors=0, last=None, drc=""):
    logs = tmp_path / "logs"
    reports = tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__tns": 0,
        "finish__timing__setup__ws": setup,
        "finish__timing__hold__ws": hold,
    }))
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors__iter:0": 33,
        "detailedroute__route__drc_errors": errors,
    }))
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(last=errors if last is None else last))
    (reports / "5_route_drc.rpt").write_text(drc)
    return logs, reports


def test_known_run(tmp_path):
    found = flow_figures.figures(*run(tmp_path))
    assert found == {"setup_slack_ns": 116.65, "hold_slack_ns": pytest.approx(0.147118), "route_violations": 0}


def test_setup_and_hold_not_swapped(tmp_path):
    found = flow_figures.figures(*run(tmp_path, setup=0.3, hold=-0.02))
    assert found["setup_slack_ns"] == 0.3
    assert found["hold_slack_ns"] == -0.02


def test_violations_counted(tmp_path):
    found = flow_figures.figures(*run(tmp_path, errors=7, drc="violation type: Short\n"))
    assert found["route_violations"] == 7


def test_route_log_disagrees(tmp_path):
    with pytest.raises(flow_figures.ReportError, match="route log"):
        flow_figures.figures(*run(tmp_path, errors=0, last=3))


def test_drc_report_not_empty(tmp_path):
    with pytest.raises(flow_figures.ReportError, match="lists violations"):
        flow_figures.figures(*run(tmp_path, drc="violation type: Short\n"))


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json", "5_2_route.log"])
def test_missing_log(tmp_path, name):
    logs, reports = run(tmp_path)
    (logs / name).unlink()
    with pytest.raises(flow_figures.ReportError, match="missing"):
        flow_figures.figures(logs, reports)


def test_missing_drc_report(tmp_path):
    logs, reports = run(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(flow_figures.ReportError, match="missing"):
        flow_figures.figures(logs, reports)


def test_garbled_json(tmp_path):
    logs, reports = run(tmp_path)
    (logs / "6_report.json").write_text('{"finish__timing__setup__ws": 1.2,')
    with pytest.raises(flow_figures.ReportError, match="unreadable"):
        flow_figures.figures(logs, reports)


@pytest.mark.parametrize("value", ["N/A", None, 1e30, float("inf")])
def test_slack_not_a_number(tmp_path, value):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(*run(tmp_path, hold=value))


def test_slack_absent(tmp_path):
    logs, reports = run(tmp_path)
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": 1.0}))
    with pytest.raises(flow_figures.ReportError, match="hold__ws"):
        flow_figures.figures(logs, reports)


def test_route_log_without_count(tmp_path):
    logs, reports = run(tmp_path)
    (logs / "5_2_route.log").write_text("[INFO DRT-0195] Start 1st optimization iteration.\n")
    with pytest.raises(flow_figures.ReportError, match="no line"):
        flow_figures.figures(logs, reports)


def test_command_fails_on_missing_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["flow_figures.py", str(tmp_path), "sky130hd", "asstrim_ctrl"])
    assert flow_figures.main() == 1
    assert "missing" in capsys.readouterr().err
