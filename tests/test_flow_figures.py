"""Tests of the flow report parser"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow_figures  # noqa: E402
from flow_figures import ReportError  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "flow_figures.py"
CASES = Path(__file__).resolve().parent / "cases" / "flow"


def slacks(name):
    return flow_figures.corner_slacks((CASES / name).read_text())


def test_clean_run_gives_its_figures():
    found = flow_figures.figures(CASES / "clean", CASES / "clean", CASES / "clean")
    assert found["violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(4.8710)
    assert found["hold_slack_ns"] == pytest.approx(0.2138)
    assert found["slacks"][("slow", "hold")] == pytest.approx(0.7018)


def test_drc_markers_and_antenna_nets_add_up():
    found = flow_figures.figures(CASES / "dirty", CASES / "dirty", CASES / "dirty")
    assert (found["drc"], found["antenna"], found["violations"]) == (2, 1, 3)


def test_last_route_iteration_counts():
    text = (CASES / "clean" / "5_2_route.log").read_text()
    assert flow_figures.route_log_counts(text) == (0, 0)


@pytest.mark.parametrize("name", ["slack_slow_worse.rpt", "slack_fast_worse.rpt"])
def test_worst_corner_is_picked_in_either_order(name):
    setup, hold = flow_figures.worst_slacks(slacks(name))
    assert setup == pytest.approx(1.25)
    assert hold == pytest.approx(0.30)


def test_negative_slack_stays_negative():
    setup, hold = flow_figures.worst_slacks(slacks("slack_negative.rpt"))
    assert setup == pytest.approx(-0.42)
    assert hold == pytest.approx(-0.035)


def test_missing_corner_raises():
    with pytest.raises(ReportError, match="fast setup"):
        flow_figures.worst_slacks(slacks("slack_no_fast.rpt"))


@pytest.mark.parametrize("name", ["slack_garbled.rpt", "slack_unconstrained.rpt"])
def test_unreadable_slack_raises(name):
    with pytest.raises(ReportError):
        slacks(name)


def test_garbled_drc_report_raises():
    with pytest.raises(ReportError):
        flow_figures.drc_markers((CASES / "drc_garbled.rpt").read_text())


def test_route_log_cut_short_raises():
    with pytest.raises(ReportError, match="final violation count"):
        flow_figures.route_log_counts((CASES / "route_cut_short.log").read_text())


def test_missing_derate_raises():
    with pytest.raises(ReportError, match="early"):
        flow_figures.check_derate((CASES / "no_derate.sdc").read_text())


def test_log_and_report_that_disagree_raise(tmp_path):
    for name in ("5_route_drc.rpt", "6_final.sdc", "6_corner_slack.rpt"):
        shutil.copy(CASES / "clean" / name, tmp_path)
    shutil.copy(CASES / "dirty" / "5_2_route.log", tmp_path)
    with pytest.raises(ReportError, match="2 DRC violations"):
        flow_figures.figures(tmp_path, tmp_path, tmp_path)


def test_missing_report_raises(tmp_path):
    for name in ("5_route_drc.rpt", "5_2_route.log", "6_final.sdc"):
        shutil.copy(CASES / "clean" / name, tmp_path)
    with pytest.raises(ReportError, match="missing report"):
        flow_figures.figures(tmp_path, tmp_path, tmp_path)


def test_command_fails_without_reports(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "violations =" not in result.stdout


def test_command_prints_figures(tmp_path):
    for folder in ("reports", "logs", "results"):
        shutil.copytree(CASES / "clean", tmp_path / folder / flow_figures.FLOW_PATH)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "violations = 0" in lines
    assert "setup_slack_ns = 4.8710" in lines
    assert "hold_slack_ns = 0.2138" in lines
