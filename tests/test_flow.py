"""Tests of the controller flow's measurement code (scripts/flow_figures.py). The flow itself
is not run here: it is the bench 'flow' of signoff/witness_therm.toml."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flow_figures as ff  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_route_violations_three():
    # three entries in the router's report, 3 in the metric (iterations 32 and 6 before it)
    assert ff.route_violations(text("flow_drc_three.rpt"), text("flow_route_three.json")) == 3


def test_route_violations_clean_report_is_empty():
    assert ff.route_violations("", '{"detailedroute__route__drc_errors": 0}') == 0


def test_route_report_and_metric_must_agree():
    with pytest.raises(ff.FigureError):
        ff.route_violations("", text("flow_route_three.json"))
    with pytest.raises(ff.FigureError):
        ff.route_violations(text("flow_drc_three.rpt"), '{"detailedroute__route__drc_errors": 0}')


@pytest.mark.parametrize("report, metrics", [
    ("flow_drc_three.rpt", "flow_route_no_count.json"),   # the metric is missing
    ("flow_drc_garbled.rpt", "flow_route_three.json"),    # a line the parser does not know
])
def test_route_missing_or_garbled_fails(report, metrics):
    with pytest.raises(ff.FigureError):
        ff.route_violations(text(report), text(metrics))


@pytest.mark.parametrize("metrics", ["not json", "{}", '{"detailedroute__route__drc_errors": -1}',
                                     '{"detailedroute__route__drc_errors": 3.5}',
                                     '{"detailedroute__route__drc_errors": "3"}'])
def test_route_metric_not_a_count_fails(metrics):
    with pytest.raises(ff.FigureError):
        ff.route_violations("", metrics)


@pytest.mark.parametrize("name", ["flow_setup_slow.log", "flow_setup_slow_reversed.log"])
def test_setup_worst_of_three_in_either_order(name):
    # paths of 40.25, 12.5 and 31 ns: the worst is 12.5 whichever comes first
    assert ff.worst_slack(text(name), "max", "slow") == pytest.approx(12.5, abs=1e-9)


def test_hold_negative_slack_stays_negative():
    assert ff.worst_slack(text("flow_hold_fast_violated.log"), "min", "fast") == pytest.approx(-0.0421, abs=1e-9)


@pytest.mark.parametrize("name", ["flow_hold_fast_truncated.log", "flow_hold_fast_garbled.log"])
def test_hold_truncated_or_garbled_fails(name):
    with pytest.raises(ff.FigureError):
        ff.worst_slack(text(name), "min", "fast")


def test_wrong_check_or_corner_fails():
    log = text("flow_setup_slow.log")
    with pytest.raises(ff.FigureError):
        ff.worst_slack(log, "min", "slow")     # a setup report read as hold
    with pytest.raises(ff.FigureError):
        ff.worst_slack(log, "max", "fast")     # the slow Liberty where the fast one was due


def test_sign_and_status_must_agree():
    log = text("flow_hold_fast_violated.log").replace("-0.0421   slack (VIOLATED)", "0.0421   slack (VIOLATED)")
    with pytest.raises(ff.FigureError):
        ff.worst_slack(log, "min", "fast")


def test_paths_and_stated_worst_must_agree():
    # the report lists fewer paths than the timer's worst: the worst path is missing
    log = text("flow_setup_slow.log").replace("worst slack max 12.5000", "worst slack max 6.2500")
    with pytest.raises(ff.FigureError):
        ff.worst_slack(log, "max", "slow")


def test_no_derate_fails():
    log = text("flow_setup_slow.log").replace("derate early 0.95 late 1.05", "derate early 1.00 late 1.00")
    with pytest.raises(ff.FigureError):
        ff.worst_slack(log, "max", "slow")


def test_main_prints_three_figures(capsys):
    assert ff.main(["--drc-report", str(CASES / "flow_drc_three.rpt"),
                    "--route-metrics", str(CASES / "flow_route_three.json"),
                    "--setup", str(CASES / "flow_setup_slow.log"),
                    "--hold", str(CASES / "flow_hold_fast_violated.log")]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert figures == ["route_violations = 3", "setup_slack_ns = 12.5000", "hold_slack_ns = -0.0421"]


def test_main_missing_report_prints_no_figure(capsys, tmp_path):
    assert ff.main(["--drc-report", str(CASES / "flow_drc_three.rpt"),
                    "--route-metrics", str(CASES / "flow_route_three.json"),
                    "--setup", str(CASES / "flow_setup_slow.log"),
                    "--hold", str(tmp_path / "absent.log")]) == 1
    out = capsys.readouterr()
    assert " = " not in out.out
    assert "FAILED" in out.err
