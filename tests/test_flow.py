import pathlib
import shutil

import pytest

from nyadel import flow
from nyadel.waveform import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def run_folder(tmp_path, checks="checks_slow_first.log", finish="finish_counts.rpt",
               drc="route_drc.rpt", route="route_unfinished.log"):
    reports = tmp_path / "reports" / flow.RUN
    logs = tmp_path / "logs" / flow.RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / checks, logs / f"{flow.CHECKS_LOG}.log")
    shutil.copy(CASES / finish, reports / "6_finish.rpt")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / route, logs / "5_2_route.log")
    return tmp_path


def test_negative_setup_slack_keeps_its_sign():
    slacks = flow.corner_slacks(case("checks_slow_first.log"))
    assert slacks["setup"] == {"slow": -0.125, "fast": 3.2}
    assert slacks["hold"] == {"slow": 0.6387, "fast": 0.1534}


def test_worse_corner_is_picked_in_either_order(tmp_path):
    for name in ("checks_slow_first.log", "checks_fast_first.log"):
        figures = flow.measure(run_folder(tmp_path / name, checks=name))
        assert figures["setup_slack_ns"] == -0.125
        assert figures["hold_slack_ns"] == 0.1534


def test_violations_add_up(tmp_path):
    counts = flow.final_counts(case("finish_counts.rpt"))
    assert counts == {"slew_violations": 2, "capacitance_violations": 1, "fanout_violations": 0,
                      "setup_violations": 1, "hold_violations": 3}
    figures = flow.measure(run_folder(tmp_path, checks="checks_fast_first.log"))
    assert figures["drc_violations"] == 2
    assert figures["antenna_violations"] == 2
    assert figures["violations"] == 2 + 2 + 7


def test_clean_run_counts_zero(tmp_path):
    figures = flow.measure(run_folder(tmp_path, finish="finish_clean.rpt", drc="route_drc_clean.rpt",
                                      route="route_clean.log"))
    assert figures["violations"] == 0
    assert figures["setup_slack_slow_ns"] == -0.125


def test_drc_report_must_match_the_router():
    assert flow.drc_count(case("route_drc.rpt"), case("route_unfinished.log")) == 2
    with pytest.raises(MeasurementError):
        flow.drc_count(case("route_drc.rpt"), case("route_clean.log"))
    with pytest.raises(MeasurementError):
        flow.drc_count(case("route_drc_clean.rpt"), "")


@pytest.mark.parametrize("name", ["checks_one_corner.log", "checks_no_path.log", "checks_garbled.log"])
def test_incomplete_slacks_fail(name):
    with pytest.raises(MeasurementError):
        flow.corner_slacks(case(name))


@pytest.mark.parametrize("name", ["finish_missing.rpt", "finish_garbled.rpt"])
def test_incomplete_final_report_fails(name):
    with pytest.raises(MeasurementError):
        flow.final_counts(case(name))


def test_missing_reports_fail(tmp_path):
    with pytest.raises(MeasurementError):
        flow.antenna_count(case("checks_garbled.log"))
    folder = run_folder(tmp_path)
    (folder / "reports" / flow.RUN / "6_finish.rpt").unlink()
    with pytest.raises(MeasurementError):
        flow.measure(folder)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="openroad"):
        flow.run_flow(tmp_path / "work")
    assert not (tmp_path / "work").exists()
