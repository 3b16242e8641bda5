"""Flow bench: reading the final reports of the OpenROAD flow."""

import shutil
from pathlib import Path

import pytest

from jabtick.benches import flow
from jabtick.corner import BenchError

CASES = Path(__file__).parent / "cases" / "flow"
CORNERS = ["slow", "fast"]


def case(tmp_path, name):
    """The clean reports with the named case's files in place of theirs."""
    folder = tmp_path / name
    shutil.copytree(CASES / "clean", folder)
    if name != "clean":
        for path in (CASES / name).iterdir():
            shutil.copy(path, folder / path.name)
    return folder


def figures_of(tmp_path, name):
    folder = case(tmp_path, name)
    return flow.figures(folder, folder, CORNERS)


def test_clean_reports(tmp_path):
    result = figures_of(tmp_path, "clean")
    assert result == pytest.approx({
        "setup_slack_ns": 0.0124107, "hold_slack_ns": 0.0192524, "violations": 0, "cells": 13677,
        "cell_area_um2": 1526.54, "utilization_pct": 51.0662, "power_slow_mw": 35.6145, "power_fast_mw": 51.0668})
    assert isinstance(result["violations"], int) and isinstance(result["cells"], int)


def test_setup_miss_at_one_corner_is_the_worst(tmp_path, capsys):
    result = figures_of(tmp_path, "setup_one_corner")
    assert result["setup_slack_ns"] == pytest.approx(-0.0375018)
    assert result["hold_slack_ns"] == pytest.approx(0.0192524)
    assert flow.worst_paths(CASES / "setup_one_corner" / "6_finish.rpt")["setup"] == (-37.5, "fast")
    assert "worst setup path at the fast corner" in capsys.readouterr().err


def test_hold_miss(tmp_path):
    result = figures_of(tmp_path, "hold_miss")
    assert result["hold_slack_ns"] == pytest.approx(-0.00418391)
    assert result["setup_slack_ns"] == pytest.approx(0.0124107)


def test_a_repeated_slack_key_gives_its_worst_value():
    setup, hold = flow.read_slack(CASES / "repeated_slack" / "6_report.json", 1e-3)
    assert setup == pytest.approx(-0.00320441)
    assert hold == pytest.approx(0.0192524)


def test_drc_errors_left_after_the_last_iteration(tmp_path):
    route = flow.read_route(CASES / "drc_left" / "5_2_route.json")
    assert route == {"iterations": 64, "drc": 3, "antenna": 0}
    assert figures_of(tmp_path, "drc_left")["violations"] == 3


def test_antenna_violations_count_from_the_last_check(tmp_path):
    assert flow.read_route(CASES / "antenna" / "5_2_route.json")["antenna"] == 2
    assert figures_of(tmp_path, "antenna")["violations"] == 2


def test_placement_violations_count(tmp_path):
    assert figures_of(tmp_path, "placement")["violations"] == 2


def test_slew_and_capacitance_violations_count(tmp_path):
    assert figures_of(tmp_path, "drv")["violations"] == 4


def test_a_missing_key_fails(tmp_path):
    with pytest.raises(BenchError, match="finish__timing__hold__ws"):
        figures_of(tmp_path, "missing_key")


def test_a_garbled_file_fails_naming_it(tmp_path):
    with pytest.raises(BenchError, match=r"6_report\.json is not readable JSON"):
        figures_of(tmp_path, "garbled")


def test_one_power_value_for_two_corners_fails(tmp_path):
    with pytest.raises(BenchError, match="1 values of finish__power__total"):
        figures_of(tmp_path, "one_power_value")


def test_a_missing_time_unit_fails(tmp_path):
    with pytest.raises(BenchError, match="run__flow__platform__time_units"):
        figures_of(tmp_path, "no_time_unit")


def test_metrics_that_disagree_with_the_text_report_fail(tmp_path):
    folder = case(tmp_path, "clean")
    shutil.copy(CASES / "setup_one_corner" / "6_report.json", folder)
    with pytest.raises(BenchError, match="worst setup path of 6_finish.rpt"):
        flow.figures(folder, folder, CORNERS)


def test_a_truncated_text_report_fails(tmp_path):
    with pytest.raises(BenchError, match="no section 'finish report_checks -path_delay max'"):
        figures_of(tmp_path, "truncated_report")


def test_no_timed_path_fails(tmp_path):
    with pytest.raises(BenchError, match="holds no path with a slack"):
        figures_of(tmp_path, "no_paths")


def test_a_missing_report_fails(tmp_path):
    folder = case(tmp_path, "clean")
    (folder / "5_3_fillcell.json").unlink()
    with pytest.raises(BenchError, match="5_3_fillcell.json"):
        flow.figures(folder, folder, CORNERS)


def test_corners_of_the_configuration():
    assert flow.read_corners() == CORNERS
    with pytest.raises(BenchError, match="sets no CORNERS"):
        flow.read_corners(CASES / "no_corners.mk")


def test_a_failing_flow_stops_the_bench_with_its_stage(tmp_path, monkeypatch, capsys):
    # An inherited -n would make the stand-in flow print its recipe and pass
    monkeypatch.setenv("FLOW_HOME", str(CASES / "failing_flow"))
    monkeypatch.setenv("MAKEFLAGS", "n")
    with pytest.raises(BenchError, match="failed in stage 2_1_floorplan with exit code 2"):
        flow.run_flow(tmp_path / "orfs")
    error = capsys.readouterr().err
    assert "stage 2_1_floorplan (floorplan.tcl)" in error
    assert "IFP-0024" in error


def test_a_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(BenchError, match="holds no OpenROAD flow Makefile"):
        flow.run_flow(tmp_path / "orfs")


def test_supply_drop_of_each_net():
    drops = flow.read_ir_drop(CASES / "clean" / "6_report.json")
    assert drops == pytest.approx({("VDD", "slow"): 80.2856, ("VSS", "slow"): 81.9941})
    assert flow.read_ir_drop(CASES / "clean" / "5_3_fillcell.json") == {}
