import pathlib
import shutil

import pytest

from proquad import flow
from proquad.flow import FlowError

CASES = pathlib.Path(__file__).parent / "cases"
REPORTS = pathlib.Path("reports/sky130hd/trim_register/base")
LOGS = pathlib.Path("logs/sky130hd/trim_register/base")


@pytest.fixture
def home(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASES / "flow", folder)
    return folder


def test_reports_give_the_figures(home):
    figures = flow.figures(home)
    assert figures["setup_slack_slow_ns"] == pytest.approx(7.8234)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.8903)
    assert figures["setup_slack_fast_ns"] == pytest.approx(9.1970)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.2414)
    assert figures["route_violations"] == 0
    assert figures["cell_count"] == 269
    assert figures["cell_area_um2"] == pytest.approx(2531.18)


@pytest.mark.parametrize("report", [
    REPORTS / "6_corner_slack.rpt",
    REPORTS / "6_finish.rpt",
    REPORTS / "5_route_drc.rpt",
    LOGS / "6_report.json",
    LOGS / "5_2_route.json",
])
def test_missing_report_fails(home, report):
    (home / report).unlink()
    with pytest.raises(FlowError, match="cannot read"):
        flow.figures(home)


def test_truncated_corner_report_fails(home):
    path = home / REPORTS / "6_corner_slack.rpt"
    text = path.read_text()
    path.write_text(text[:text.index("corner fast min")])
    with pytest.raises(FlowError, match="no hold slack at corner fast"):
        flow.figures(home)


def test_garbled_slack_line_fails(home):
    path = home / REPORTS / "6_corner_slack.rpt"
    path.write_text(path.read_text().replace("0.2414", "0.24#4"))
    with pytest.raises(FlowError, match="unreadable slack line"):
        flow.figures(home)


def test_corner_report_must_agree_with_the_flow(home):
    path = home / REPORTS / "6_finish.rpt"
    path.write_text(path.read_text().replace("worst slack max 7.82", "worst slack max 6.50"))
    with pytest.raises(FlowError, match="differs"):
        flow.figures(home)


def test_finish_report_without_worst_slack_fails(home):
    path = home / REPORTS / "6_finish.rpt"
    path.write_text(path.read_text().replace("worst slack max 7.82", ""))
    with pytest.raises(FlowError, match="0 worst setup slack lines"):
        flow.figures(home)


def test_metric_missing_from_json_fails(home):
    path = home / LOGS / "5_2_route.json"
    path.write_text('{"detailedroute__route__wirelength": 4300}')
    with pytest.raises(FlowError, match="drc_errors"):
        flow.figures(home)


def test_truncated_json_fails(home):
    path = home / LOGS / "6_report.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(FlowError, match="not JSON"):
        flow.figures(home)


def test_route_violations_are_counted(home):
    shutil.copy(CASES / "flow_route_drc_two.rpt", home / REPORTS / "5_route_drc.rpt")
    path = home / LOGS / "5_2_route.json"
    path.write_text(path.read_text().replace('"detailedroute__route__drc_errors": 0',
                                              '"detailedroute__route__drc_errors": 2'))
    assert flow.figures(home)["route_violations"] == 2


def test_route_report_must_agree_with_its_metric(home):
    shutil.copy(CASES / "flow_route_drc_two.rpt", home / REPORTS / "5_route_drc.rpt")
    with pytest.raises(FlowError, match="lists 2 violations"):
        flow.figures(home)


def test_report_only_without_a_run_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main(["--report-only"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_flow_without_its_home_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert flow.main([]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err
