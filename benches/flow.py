#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py  kc_control through the stock flow: violations, slack, power
# ------------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kohlinkclock import flowreport  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"
PLATFORM = "sky130hd"
DESIGN = "kc_control"
CORNERS = ("slow", "fast")


def report_paths(work):
    variant = Path(PLATFORM) / DESIGN / "base"
    reports = Path(work) / "reports" / variant
    logs = Path(work) / "logs" / variant
    return {
        "route_log": logs / "5_2_route.log",
        "route_report": reports / "5_route_drc.rpt",
        "drc": reports / "6_drc.lyrdb",
        "corners": reports / "6_corners.rpt",
        "finish": reports / "6_finish.rpt",
        "final_log": logs / "6_report.log",
    }


def figures(work):
    """Every figure of the bench from the reports of a finished flow."""
    paths = report_paths(work)
    antennas = flowreport.antenna_violations(paths["route_log"])
    routing = flowreport.routing_violations(paths["route_log"], paths["route_report"])
    drc = flowreport.drc_violations(paths["drc"])
    corners = flowreport.corner_report(paths["corners"])
    worst = flowreport.worst_corner(corners, CORNERS)
    electrical = flowreport.electrical_violations(paths["finish"])
    cells = flowreport.cell_usage(paths["final_log"])

    result = {
        "routing_violations": routing,
        "antenna_violations": antennas["nets"],
        "drc_violations": drc,
        "violations": routing + antennas["nets"] + drc,
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = corners[corner]["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = corners[corner]["hold_slack_ns"]
    result["setup_slack_ns"] = worst["setup_slack_ns"][0]
    result["hold_slack_ns"] = worst["hold_slack_ns"][0]
    result["electrical_violations"] = sum(electrical.values())
    result.update(cells)
    for corner in CORNERS:
        result[f"power_{corner}_mw"] = round(corners[corner]["power_mw"], 4)
    result["power_mw"] = max(result[f"power_{corner}_mw"] for corner in CORNERS)
    notes = [f"worst setup at {worst['setup_slack_ns'][1]}, worst hold at {worst['hold_slack_ns'][1]}",
             f"antenna pins {antennas['pins']}; slew {electrical['slew']}, capacitance {electrical['cap']}, "
             f"fanout {electrical['fanout']} violators"]
    return result, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="kc_control through the stock OpenROAD flow")
    parser.add_argument("--work", help="flow folder (default $SIGNOFF_DIR/flow, else build/flow/bench)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of a finished flow in --work")
    args = parser.parse_args(argv)
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = Path(args.work) if args.work else run_dir / ("flow" if os.environ.get("SIGNOFF_DIR") else "bench")

    if not args.reports_only:
        log = work.parent / f"{work.name}_run.log"
        work.parent.mkdir(parents=True, exist_ok=True)
        start = time.monotonic()
        with open(log, "w") as stream:
            run = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        minutes = (time.monotonic() - start) / 60
        if run.returncode != 0:
            print("".join(log.read_text(errors="replace").splitlines(keepends=True)[-40:]))
            print(f"flow bench: run.sh stopped with status {run.returncode} after {minutes:.1f} min (log {log})",
                  file=sys.stderr)
            return 1
        print(f"flow ran for {minutes:.1f} min in {work}")

    try:
        result, notes = figures(work)
    except flowreport.FlowReportError as error:
        print(f"flow bench could not read the flow's reports: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
