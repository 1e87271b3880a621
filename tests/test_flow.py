# ------------------------------------------------------------------------------
# test_flow.py  Known-answer tests of the flow's report reading
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from kohlinkclock import flowreport
from kohlinkclock.flowreport import FlowReportError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
BENCH = ROOT / "benches" / "flow.py"


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

def test_routing_takes_the_last_count():
    assert flowreport.routing_violations(CASES / "route_clean.log", CASES / "absent.rpt") == 0


def test_routing_counts_agree_with_the_report():
    assert flowreport.routing_violations(CASES / "route_two_left.log", CASES / "route_two_left.rpt") == 2


def test_routing_report_that_disagrees_fails():
    with pytest.raises(FlowReportError, match="lists 2 violations"):
        flowreport.routing_violations(CASES / "route_clean.log", CASES / "route_two_left.rpt")
    with pytest.raises(FlowReportError, match="lists 0 violations"):
        flowreport.routing_violations(CASES / "route_two_left.log", CASES / "absent.rpt")


def test_routing_unfinished_or_garbled_fails():
    with pytest.raises(FlowReportError, match="did not complete"):
        flowreport.routing_violations(CASES / "route_unfinished.log")
    with pytest.raises(FlowReportError, match="not a count"):
        flowreport.routing_violations(CASES / "route_garbled.log")
    with pytest.raises(FlowReportError, match="missing report"):
        flowreport.routing_violations(CASES / "absent.log")


def test_routing_report_with_a_foreign_line_fails():
    text = (CASES / "route_two_left.rpt").read_text() + "total 2\n"
    with pytest.raises(FlowReportError, match="unexpected"):
        flowreport.routing_violations(CASES / "route_two_left.log", text)


# ------------------------------------------------------------------------------
# Antennas
# ------------------------------------------------------------------------------

def test_antennas_take_the_last_check():
    assert flowreport.antenna_violations(CASES / "route_clean.log") == {"nets": 0, "pins": 0}
    assert flowreport.antenna_violations(CASES / "route_two_left.log") == {"nets": 1, "pins": 2}


def test_antennas_missing_fails():
    with pytest.raises(FlowReportError, match="no antenna check"):
        flowreport.antenna_violations(CASES / "route_unfinished.log")


# ------------------------------------------------------------------------------
# Design-rule check
# ------------------------------------------------------------------------------

def test_drc_counts_items():
    assert flowreport.drc_violations(CASES / "drc_clean.lyrdb") == 0
    assert flowreport.drc_violations(CASES / "drc_two.lyrdb") == 2


def test_drc_without_deck_or_cut_short_fails():
    with pytest.raises(FlowReportError, match="no categories"):
        flowreport.drc_violations(CASES / "drc_no_deck.lyrdb")
    with pytest.raises(FlowReportError, match="not XML"):
        flowreport.drc_violations(CASES / "drc_cut.lyrdb")
    with pytest.raises(FlowReportError, match="missing report"):
        flowreport.drc_violations(CASES / "absent.lyrdb")


# ------------------------------------------------------------------------------
# Slack and power at each corner
# ------------------------------------------------------------------------------

def test_corner_report_known_answer():
    corners = flowreport.corner_report(CASES / "corners.rpt")
    assert corners["slow"] == pytest.approx({"setup_slack_ns": 0.3639, "hold_slack_ns": 0.3394, "power_mw": 1.029})
    assert corners["fast"] == pytest.approx({"setup_slack_ns": 1.9095, "hold_slack_ns": 0.1207, "power_mw": 1.4926})


@pytest.mark.parametrize("names", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(names):
    worst = flowreport.worst_corner(flowreport.corner_report(CASES / "corners.rpt"), names)
    assert worst == {"setup_slack_ns": (0.3639, "slow"), "hold_slack_ns": (0.1207, "fast")}

    worst = flowreport.worst_corner(flowreport.corner_report(CASES / "corners_fast_first.rpt"), names)
    assert worst == {"setup_slack_ns": (-0.25, "fast"), "hold_slack_ns": (0.02, "slow")}


def test_corner_report_missing_or_garbled_fails():
    with pytest.raises(FlowReportError, match="fast has no power"):
        flowreport.corner_report(CASES / "corners_no_power.rpt")
    with pytest.raises(FlowReportError, match="line 6"):
        flowreport.corner_report(CASES / "corners_garbled.rpt")
    with pytest.raises(FlowReportError, match="no constrained path"):
        flowreport.corner_report(CASES / "corners_unconstrained.rpt")
    with pytest.raises(FlowReportError, match="lacks fast"):
        flowreport.worst_corner({"slow": {"setup_slack_ns": 1.0, "hold_slack_ns": 1.0}}, ("slow", "fast"))


def test_power_table_with_a_foreign_line_fails():
    text = (CASES / "corners.rpt").read_text().replace("Pad ", "Pads and more ", 1)
    with pytest.raises(FlowReportError, match="unexpected"):
        flowreport.corner_report(text)


# ------------------------------------------------------------------------------
# Cells, area and electrical checks
# ------------------------------------------------------------------------------

def test_cell_usage_leaves_out_tap_and_fill():
    assert flowreport.cell_usage(CASES / "final_report.log") == {"cell_count": 1031, "area_um2": 10824.13}


def test_cell_usage_garbled_or_missing_fails():
    with pytest.raises(FlowReportError, match="no total"):
        flowreport.cell_usage(CASES / "final_report_garbled.log")
    with pytest.raises(FlowReportError, match="no cell type report"):
        flowreport.cell_usage(CASES / "route_clean.log")


def test_electrical_counts():
    assert flowreport.electrical_violations(CASES / "finish.rpt") == {"slew": 0, "fanout": 0, "cap": 3}
    with pytest.raises(FlowReportError, match="no max slew"):
        flowreport.electrical_violations(CASES / "final_report.log")


# ------------------------------------------------------------------------------
# Bench on a flow folder
# ------------------------------------------------------------------------------

def flow_folder(tmp_path, drop=None):
    reports = tmp_path / "reports" / "sky130hd" / "kc_control" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "kc_control" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = {
        logs / "5_2_route.log": "route_clean.log",
        reports / "6_drc.lyrdb": "drc_clean.lyrdb",
        reports / "6_corners.rpt": "corners.rpt",
        reports / "6_finish.rpt": "finish.rpt",
        logs / "6_report.log": "final_report.log",
    }
    for target, case in files.items():
        if case != drop:
            target.write_text((CASES / case).read_text())
    return tmp_path


def run_bench(work):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, str(BENCH), "--work", str(work), "--reports-only"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_bench_prints_figures(tmp_path):
    run = run_bench(flow_folder(tmp_path))
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert figures["violations"] == "0"
    assert float(figures["setup_slack_ns"]) == pytest.approx(0.3639)
    assert float(figures["hold_slack_ns"]) == pytest.approx(0.1207)
    assert figures["cell_count"] == "1031"
    assert float(figures["power_mw"]) == pytest.approx(1.4926)
    assert figures["electrical_violations"] == "3"


@pytest.mark.parametrize("drop", ["route_clean.log", "drc_clean.lyrdb", "corners.rpt", "finish.rpt",
                                  "final_report.log"])
def test_bench_fails_on_a_missing_report(tmp_path, drop):
    run = run_bench(flow_folder(tmp_path, drop))
    assert run.returncode != 0
    assert " = " not in run.stdout
