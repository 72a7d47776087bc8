"""Decoder flow report tests"""
import shutil
from pathlib import Path

import pytest

from tekwake import flow
from tekwake.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, figures="flow_figures_known.rpt", route="flow_route_known.json",
                drc="flow_drc_known.lyrdb", status="1"):
    reports = tmp_path / "reports" / flow.DESIGN
    logs = tmp_path / "logs" / flow.DESIGN
    for folder in (reports, logs, tmp_path / "drc"):
        folder.mkdir(parents=True)
    for source, target in ((figures, reports / "6_decoder_figures.rpt"),
                           (route, logs / "5_2_route.json"),
                           (drc, tmp_path / flow.DRC_REPORT)):
        if source:
            shutil.copy(CASES / source, target)
    if status is not None:
        (tmp_path / flow.DRC_STATUS).write_text(status + "\n")
    return tmp_path


# Known reports
def test_figures_known():
    slack, antenna = flow.read_figures(case("flow_figures_known.rpt"))
    assert slack == {("slow", "setup"): 0.75, ("slow", "hold"): 0.31,
                     ("fast", "setup"): 1.6, ("fast", "hold"): -0.12}
    assert antenna == 2


def test_route_known():
    assert flow.route_drc(case("flow_route_known.json")) == 3


def test_klayout_known():
    assert flow.klayout_drc(case("flow_drc_known.lyrdb"), "1\n") == {"M2.b": 1, "V1.c1": 2, "Ant.b_Metal1": 1}
    assert flow.klayout_drc(case("flow_drc_clean.lyrdb"), "0\n") == {}


def test_folder_figures(tmp_path):
    result = flow.figures(work_folder(tmp_path))
    assert result["violations"] == 9
    assert result["setup_slack_ns"] == pytest.approx(0.75, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(-0.12, abs=1e-9)


def test_main_prints_three_figures(tmp_path, capsys):
    assert flow.main([str(work_folder(tmp_path))]) == 0
    printed = capsys.readouterr().out.split("\n")
    assert printed[:3] == ["violations = 9", "setup_slack_ns = 0.75", "hold_slack_ns = -0.12"]


# Reports that must fail
@pytest.mark.parametrize("name", [
    "flow_figures_unconstrained.rpt",
    "flow_figures_missing_corner.rpt",
    "flow_figures_garbled.rpt",
    "flow_figures_untimed_output.rpt",
    "flow_figures_no_antenna.rpt",
])
def test_bad_figures_fail(name):
    with pytest.raises(FlowError):
        flow.read_figures(case(name))


def test_repeated_figure_fails():
    text = case("flow_figures_known.rpt")
    with pytest.raises(FlowError, match="twice"):
        flow.read_figures(text + "slack slow setup 2.0000 ns\n")


def test_empty_figures_fail():
    with pytest.raises(FlowError):
        flow.read_figures("")


@pytest.mark.parametrize("name", ["flow_route_missing_count.json", "flow_route_truncated.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(FlowError):
        flow.route_drc(case(name))


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": 0.5}',
                                  '{"detailedroute__route__drc_errors": "0"}',
                                  '[0]'])
def test_odd_route_counts_fail(text):
    with pytest.raises(FlowError):
        flow.route_drc(text)


@pytest.mark.parametrize("name", ["flow_drc_truncated.lyrdb", "flow_drc_no_antenna.lyrdb"])
def test_bad_klayout_reports_fail(name):
    with pytest.raises(FlowError):
        flow.klayout_drc(case(name), "0")


@pytest.mark.parametrize("name, status", [("flow_drc_clean.lyrdb", "1"), ("flow_drc_known.lyrdb", "0"),
                                          ("flow_drc_clean.lyrdb", "2"), ("flow_drc_clean.lyrdb", "")])
def test_klayout_status_must_agree(name, status):
    with pytest.raises(FlowError, match="exited"):
        flow.klayout_drc(case(name), status)


@pytest.mark.parametrize("missing", ["figures", "route", "drc", "status"])
def test_missing_report_fails_without_figures(tmp_path, capsys, missing):
    assert flow.main([str(work_folder(tmp_path, **{missing: None}))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "FAIL" in captured.err
