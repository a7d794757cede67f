"""Tests of the flow bench's figures."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lector_rail import flow

CASE = Path(__file__).parent / "cases" / "flow_run"
REPORTS = Path("reports/ihp-sg13g2/lr_control/base")
LOGS = Path("logs/ihp-sg13g2/lr_control/base")


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASE, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def figures(folder, capsys):
    flow.main(folder)
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_run_reads_its_figures(run, capsys):
    printed = figures(run, capsys)
    assert printed["route_violations"] == 3
    assert printed["setup_slack_slow_ns"] == pytest.approx(596.3711)
    assert printed["hold_slack_fast_ns"] == pytest.approx(0.1067)
    assert printed["worst_slack_ns"] == pytest.approx(0.1067)
    assert printed["dem_select_paths"] == 0
    assert printed["logic_supply_ua"] == pytest.approx(10.0, abs=1e-3)
    assert printed["logic_supply_slow_ua"] == pytest.approx(8.0, abs=1e-3)
    assert printed["logic_supply_fast_ua"] == pytest.approx(10.0, abs=1e-3)


@pytest.mark.parametrize("slow, fast", [("0.3000", "-0.0500"), ("-0.0500", "0.3000")])
def test_worst_slack_is_the_lowest_in_either_order(run, capsys, slow, fast):
    edit(run / "timing.log", "hold_slack slow 0.2549", f"hold_slack slow {slow}")
    edit(run / "timing.log", "hold_slack fast 0.1067", f"hold_slack fast {fast}")
    assert figures(run, capsys)["worst_slack_ns"] == pytest.approx(-0.05)


def test_setup_slack_counts_too(run, capsys):
    edit(run / "timing.log", "setup_slack fast 598.5918", "setup_slack fast -1.2500")
    assert figures(run, capsys)["worst_slack_ns"] == pytest.approx(-1.25)


@pytest.mark.parametrize("missing", ["timing.log", REPORTS / "6_finish.rpt", REPORTS / "5_route_drc.rpt",
                                     LOGS / "5_2_route.json"])
def test_missing_report_fails(run, missing):
    (run / missing).unlink()
    with pytest.raises(flow.ReportError):
        flow.main(run)


@pytest.mark.parametrize("old, new", [
    ("hold_slack fast 0.1067", "hold_slack fast 0.1O67"),
    ("hold_slack fast 0.1067", ""),
    ("untimed_lines 0", "untimed_lines 3"),
    ("untimed_lines 0", ""),
    ("dem_select_paths 0", "dem_select_paths"),
    ("power typical", "power"),
    ("Total                7.000000e-06", "Totals               7.000000e-06"),
])
def test_garbled_timing_fails(run, old, new):
    edit(run / "timing.log", old, new)
    with pytest.raises(flow.ReportError):
        flow.main(run)


def test_dem_paths_are_read(run, capsys):
    edit(run / "timing.log", "dem_select_paths 0", "dem_select_paths 24")
    assert figures(run, capsys)["dem_select_paths"] == 24


def test_router_list_must_agree_with_its_count(run):
    edit(run / LOGS / "5_2_route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 1')
    with pytest.raises(flow.ReportError):
        flow.main(run)


def test_router_count_must_be_there(run):
    edit(run / LOGS / "5_2_route.json", '"detailedroute__antenna__violating__nets": 1,', "")
    with pytest.raises(flow.ReportError):
        flow.main(run)


def test_corner_power_must_be_there(run):
    edit(run / REPORTS / "6_finish.rpt", "Corner: fast", "Corner: typical")
    with pytest.raises(flow.ReportError):
        flow.main(run)


def test_command_fails_without_a_run(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lector_rail.flow", str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing report" in result.stderr
