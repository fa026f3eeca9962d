import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import report  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run(route_drc, route_log, final_drc, slacks):
    arguments = [sys.executable, os.path.join(ROOT, "flow", "report.py"),
                 "--route-drc", case(route_drc), "--route-log", case(route_log),
                 "--final-drc", case(final_drc), "--slack"] + [case(name) for name in slacks]
    return subprocess.run(arguments, capture_output=True, text=True)


def parse(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


# routing and antenna

def test_route_violations_counted():
    assert report.route_violations(case("route_drc_two.rpt")) == 2
    assert report.route_violations(case("route_drc_clean.rpt")) == 0


def test_route_report_garbled_or_missing():
    with pytest.raises(report.ReportError):
        report.route_violations(case("route_drc_garbled.rpt"))
    with pytest.raises(report.ReportError):
        report.route_violations(case("route_drc_none.rpt"))


def test_last_antenna_check_counts():
    assert report.antenna_violations(case("route_antenna.log")) == 1


def test_antenna_check_absent():
    with pytest.raises(report.ReportError):
        report.antenna_violations(case("route_no_antenna.log"))


# final drc

def test_final_drc_leaves_out_chip_level_density():
    counted, chip_level = report.final_drc_violations(case("drc_mixed.lyrdb"))
    assert counted == 3
    assert chip_level == {"M1.j/k": 1, "M2Fil.h/k": 1}


def test_final_drc_clean():
    assert report.final_drc_violations(case("drc_clean.lyrdb")) == (0, {})


@pytest.mark.parametrize("name", ["drc_truncated.lyrdb", "drc_unknown_rule.lyrdb", "route_drc_two.rpt",
                                  "drc_none.lyrdb"])
def test_final_drc_unreadable(name):
    with pytest.raises(report.ReportError):
        report.final_drc_violations(case(name))


# slack

def test_worst_slack_in_either_order():
    both = [case("slack_margin.txt"), case("slack_tight.txt")]
    assert report.worst_slacks(both) == (12.5, -0.042)
    assert report.worst_slacks(both[::-1]) == (12.5, -0.042)


def test_setup_and_hold_from_different_corners():
    both = [case("slack_margin.txt"), case("slack_fast_hold.txt")]
    assert report.worst_slacks(both) == (77.7628, 0.0979)
    assert report.worst_slacks(both[::-1]) == (77.7628, 0.0979)


@pytest.mark.parametrize("name", ["slack_no_hold.txt", "slack_unconstrained.txt", "slack_garbled.txt",
                                  "slack_none.txt"])
def test_slack_unreadable(name):
    with pytest.raises(report.ReportError):
        report.worst_slacks([case("slack_margin.txt"), case(name)])


def test_no_slack_file():
    with pytest.raises(report.ReportError):
        report.worst_slacks([])


# command line

def test_figures_printed():
    result = run("route_drc_two.rpt", "route_antenna.log", "drc_mixed.lyrdb",
                 ["slack_margin.txt", "slack_tight.txt"])
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout) == {"violations": 6, "setup_slack_ns": 12.5, "hold_slack_ns": -0.042}


def test_clean_design_printed():
    result = run("route_drc_clean.rpt", "route_antenna.log", "drc_clean.lyrdb",
                 ["slack_tight.txt", "slack_margin.txt"])
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout) == {"violations": 1, "setup_slack_ns": 12.5, "hold_slack_ns": -0.042}


@pytest.mark.parametrize("broken", [
    ("route_drc_none.rpt", "route_antenna.log", "drc_clean.lyrdb", ["slack_margin.txt"]),
    ("route_drc_clean.rpt", "route_no_antenna.log", "drc_clean.lyrdb", ["slack_margin.txt"]),
    ("route_drc_clean.rpt", "route_antenna.log", "drc_truncated.lyrdb", ["slack_margin.txt"]),
    ("route_drc_clean.rpt", "route_antenna.log", "drc_clean.lyrdb", ["slack_margin.txt", "slack_garbled.txt"]),
])
def test_broken_input_fails(broken):
    result = run(*broken)
    assert result.returncode != 0
    assert result.stdout == ""


# flow's own slack

def test_flow_slacks():
    assert report.flow_slacks(case("metrics_final.json")) == (77.7631, 0.0959683)


@pytest.mark.parametrize("name", ["metrics_no_slack.json", "slack_margin.txt", "metrics_none.json"])
def test_flow_slacks_unreadable(name):
    with pytest.raises(report.ReportError):
        report.flow_slacks(case(name))
