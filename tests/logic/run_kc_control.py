#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_kc_control.py  Builds kc_control in Icarus and runs its cocotb cases
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path[:0] = [str(HERE), str(ROOT)]

from cocotb_tools.runner import get_runner  # noqa: E402

SOURCE = ROOT / "rtl" / "kc_control.sv"
TOP = "kc_control"
MODULE = "kc_control_cases"
SEED = 1


def run(out_dir, cases=None):
    """Build and run; returns the paths of the case records and the results file."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    records = out_dir / "records.jsonl"
    results = out_dir / "results.xml"
    for stale in (records, results):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[SOURCE], hdl_toplevel=TOP, build_dir=out_dir / "sim_build", always=True,
                 timescale=("1ps", "1ps"), log_file=out_dir / "build.log")
    runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=out_dir / "sim_build", test_dir=out_dir,
                results_xml=str(results), seed=SEED, testcase=cases, log_file=out_dir / "sim.log",
                extra_env={"KC_LOGIC_RECORDS": str(records)})
    return records, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build kc_control and run its cocotb cases")
    parser.add_argument("--out", default=str(ROOT / "build" / "runs" / "logic"))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args(argv)
    records, results = run(args.out, args.case)
    print(f"records {records}")
    print(f"results {results}")


if __name__ == "__main__":
    main()
