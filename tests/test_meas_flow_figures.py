import json
import shutil
from pathlib import Path

import pytest

from meas import flow_figures
from meas.flow_figures import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def corner(name="slow", **changes):
    figures = {
        "setup_slack_ns": 17.2461, "hold_slack_ns": 0.4049, "setup_violations": 0, "hold_violations": 0,
        "constraints_clean": 1, "max_slew_violations": 0, "max_capacitance_violations": 0,
        "max_fanout_violations": 0, "cells": 261, "cell_area_um2": 3748.6, "core_area_um2": 9765.1,
    }
    figures.update(changes)
    return figures


def figure(lines, name):
    values = [line.split(" = ")[1] for line in lines if line.startswith(f"{name} = ")]
    assert len(values) == 1
    return float(values[0])


# ONE CORNER'S TIMING SESSION

def test_corner_figures_from_a_session():
    found = flow_figures.corner_figures(case("timing_fast.log"), "fast")
    assert found["setup_slack_ns"] == pytest.approx(18.0264)
    assert found["hold_slack_ns"] == pytest.approx(0.1260)
    assert found["cells"] == 261
    assert found["constraints_clean"] == 1


def test_corner_name_must_match():
    with pytest.raises(FlowError, match="corner"):
        flow_figures.corner_figures(case("timing_fast.log"), "slow")


@pytest.mark.parametrize("name", ["hold_slack_ns", "max_fanout_violations", "core_area_um2"])
def test_missing_figure_fails(name):
    text = "".join(line for line in case("timing_slow.log").splitlines(keepends=True) if f" {name} " not in line)
    with pytest.raises(FlowError, match=name):
        flow_figures.corner_figures(text, "slow")


def test_unconstrained_slack_fails():
    text = case("timing_slow.log").replace("setup_slack_ns 17.2461", "setup_slack_ns 1000000000000000019884624838656.0000")
    with pytest.raises(FlowError, match="no path"):
        flow_figures.corner_figures(text, "slow")


@pytest.mark.parametrize("old, new", [("hold_slack_ns 0.4049", "hold_slack_ns INF"),
                                      ("cells 261", "cells 26 1"),
                                      ("max_slew_violations 0", "max_slew_violations 0.5")])
def test_garbled_figure_fails(old, new):
    with pytest.raises(FlowError):
        flow_figures.corner_figures(case("timing_slow.log").replace(old, new), "slow")


def test_repeated_figure_fails():
    with pytest.raises(FlowError, match="twice"):
        flow_figures.corner_figures(case("timing_slow.log") + "FIGURE cells 300\n", "slow")


# ROUTING DRC AND ANTENNAS

def test_routing_drc_counts_the_report():
    assert flow_figures.routing_drc(case("route_drc_iter1.rpt"), {"detailedroute__route__drc_errors": 9}) == 9
    assert flow_figures.routing_drc("", {"detailedroute__route__drc_errors": 0}) == 0


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": 0},
                                     {"detailedroute__route__drc_errors": "9"}])
def test_routing_drc_needs_agreeing_metrics(metrics):
    with pytest.raises(FlowError):
        flow_figures.routing_drc(case("route_drc_iter1.rpt"), metrics)


def test_antenna_takes_the_last_check():
    earlier = "[INFO ANT-0002] Found 3 net violations.\n"
    assert flow_figures.antenna_violations(earlier + case("route_clean.log")) == 0
    assert flow_figures.antenna_violations(case("route_clean.log") + earlier) == 3


def test_antenna_check_missing_fails():
    with pytest.raises(FlowError, match="antenna"):
        flow_figures.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


# KLAYOUT DRC

def test_klayout_counts():
    assert flow_figures.klayout_drc(case("drc_density.lyrdb"), case("drc_density.log")) == 15
    assert flow_figures.klayout_drc(case("drc_clean.lyrdb"), case("drc_clean.log")) == 0


def test_klayout_takes_the_larger_count():
    assert flow_figures.klayout_drc(case("drc_density.lyrdb"), case("drc_clean.log")) == 15
    assert flow_figures.klayout_drc(case("drc_clean.lyrdb"), case("drc_density.log")) == 15


def test_klayout_garbled_report_fails():
    with pytest.raises(FlowError, match="parse"):
        flow_figures.klayout_drc(case("drc_density.lyrdb")[:-200], case("drc_density.log"))


def test_klayout_log_without_count_fails():
    log = case("drc_clean.log").replace("Number of DRC errors: 0", "")
    with pytest.raises(FlowError, match="count"):
        flow_figures.klayout_drc(case("drc_clean.lyrdb"), log)


# WORST OVER CORNERS AND THE VIOLATION SUM

@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_slack_over_corners(slow_first):
    corners = {"slow": corner(setup_slack_ns=-0.3, hold_slack_ns=0.4),
               "fast": corner(setup_slack_ns=0.2, hold_slack_ns=-0.05)}
    if not slow_first:
        corners = dict(reversed(list(corners.items())))
    lines = flow_figures.summarise(corners, 0, 0, 0)
    assert figure(lines, "setup_slack_ns") == pytest.approx(-0.3)
    assert figure(lines, "hold_slack_ns") == pytest.approx(-0.05)


def test_violations_add_up():
    corners = {"slow": corner(max_slew_violations=1), "fast": corner(max_fanout_violations=2, constraints_clean=0)}
    lines = flow_figures.summarise(corners, 4, 1, 3)
    assert figure(lines, "violations") == 12


def test_clean_run_has_no_violations_and_its_utilisation():
    lines = flow_figures.summarise({"slow": corner(), "fast": corner()}, 0, 0, 0)
    assert figure(lines, "violations") == 0
    assert "utilisation 38.4 %" in lines[-1]


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="corners"):
        flow_figures.summarise({"slow": corner()}, 0, 0, 0)


# A WHOLE RUN FOLDER

def run_folder(root):
    logs = root / "logs" / flow_figures.STAGES
    reports = root / "reports" / flow_figures.STAGES
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "route_clean.json", logs / "5_2_route.json")
    shutil.copy(CASES / "route_clean.log", logs / "5_2_route.log")
    (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "drc_clean.lyrdb", root / "drc.lyrdb")
    shutil.copy(CASES / "drc_clean.log", root / "drc.log")
    for name in flow_figures.CORNERS:
        shutil.copy(CASES / f"timing_{name}.log", root / f"timing_{name}.log")
    return root


def test_collect_from_a_run(tmp_path):
    lines = flow_figures.collect(run_folder(tmp_path))
    assert figure(lines, "violations") == 0
    assert figure(lines, "setup_slack_ns") == pytest.approx(17.2461)
    assert figure(lines, "hold_slack_ns") == pytest.approx(0.1260)


@pytest.mark.parametrize("name", ["timing_fast.log", "drc.lyrdb", "reports/" + flow_figures.STAGES + "/5_route_drc.rpt"])
def test_collect_missing_report_fails(tmp_path, name):
    (run_folder(tmp_path) / name).unlink()
    with pytest.raises(FlowError):
        flow_figures.collect(tmp_path)


def test_collect_garbled_metrics_fails(tmp_path):
    path = run_folder(tmp_path) / "logs" / flow_figures.STAGES / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 0})[:-3])
    with pytest.raises(FlowError):
        flow_figures.collect(tmp_path)
