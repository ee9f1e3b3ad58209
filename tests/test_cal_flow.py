"""Tests of the flow report reader"""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from flow import report

CASES = Path(__file__).parent / "cases" / "cal_flow"
KNOWN = CASES / "known"
READER = Path(__file__).parent.parent / "flow" / "report.py"


def known_copy(tmp_path):
    folder = tmp_path / "reports"
    shutil.copytree(KNOWN, folder)
    return folder


def run_reader(folder):
    return subprocess.run([sys.executable, str(READER), str(folder), str(folder)],
                          capture_output=True, text=True)


def test_known_reports_give_each_corner_its_own_figures():
    values = report.figures(KNOWN, KNOWN)
    assert values["setup_slack_slow_ns"] == pytest.approx(999.6096)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.2778)
    assert values["setup_slack_fast_ns"] == pytest.approx(999.8409)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.1173)
    assert values["route_violations"] == 0
    assert values["cell_count"] == 193
    assert values["cell_area_um2"] == pytest.approx(3117.14)


def test_negative_slack_keeps_its_sign(tmp_path):
    folder = known_copy(tmp_path)
    path = folder / "final_timing_fast.rpt"
    path.write_text(path.read_text().replace("worst slack min 0.1173", "worst slack min -0.0520"))
    setup, hold = report.timing_slack(path)
    assert setup == pytest.approx(999.8409)
    assert hold == pytest.approx(-0.0520)


def test_listed_violations_are_counted(tmp_path):
    folder = known_copy(tmp_path)
    shutil.copy(CASES / "route_drc_two.rpt", folder / "5_route_drc.rpt")
    metrics = json.loads((folder / "5_2_route.json").read_text())
    metrics["detailedroute__route__drc_errors"] = 2
    (folder / "5_2_route.json").write_text(json.dumps(metrics))
    assert report.route_violations(folder / "5_2_route.json", folder / "5_route_drc.rpt") == 2


def test_violations_that_disagree_fail(tmp_path):
    folder = known_copy(tmp_path)
    shutil.copy(CASES / "route_drc_two.rpt", folder / "5_route_drc.rpt")
    with pytest.raises(report.ReportError, match="2 violations listed, 0 counted"):
        report.route_violations(folder / "5_2_route.json", folder / "5_route_drc.rpt")


def test_garbled_slack_fails():
    with pytest.raises(report.ReportError, match="unparsed slack line"):
        report.timing_slack(CASES / "garbled_timing.rpt")


def test_warning_in_timing_report_fails(tmp_path):
    folder = known_copy(tmp_path)
    path = folder / "final_timing_slow.rpt"
    path.write_text("Warning: There are 2 unconstrained endpoints.\n" + path.read_text())
    with pytest.raises(report.ReportError, match="unconstrained endpoints"):
        report.timing_slack(path)


def test_missing_hold_slack_fails(tmp_path):
    folder = known_copy(tmp_path)
    path = folder / "final_timing_slow.rpt"
    path.write_text(path.read_text().replace("worst slack min 0.2778\n", ""))
    with pytest.raises(report.ReportError, match="no worst min slack"):
        report.timing_slack(path)


@pytest.mark.parametrize("name", ["final_timing_fast.rpt", "5_route_drc.rpt", "5_2_route.json",
                                  "6_report.json"])
def test_missing_report_fails_the_command(tmp_path, name):
    folder = known_copy(tmp_path)
    (folder / name).unlink()
    result = run_reader(folder)
    assert result.returncode != 0
    assert "report missing" in result.stderr
    assert " = " not in result.stdout


def test_garbled_metrics_fail_the_command(tmp_path):
    folder = known_copy(tmp_path)
    (folder / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    result = run_reader(folder)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_command_prints_the_figures(tmp_path):
    result = run_reader(KNOWN)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[:5] == ["setup_slack_slow_ns = 999.61", "hold_slack_slow_ns = 0.2778",
                         "setup_slack_fast_ns = 999.841", "hold_slack_fast_ns = 0.1173",
                         "route_violations = 0"]
