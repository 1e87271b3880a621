#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py  kc_control testbench around the loop model
# ------------------------------------------------------------------------------

import argparse
import json
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tests" / "logic" / "run_kc_control.py"
PYTHON = ROOT / "build" / "venv" / "bin" / "python"

CASES = (
    "reset_unknowns",
    "registers",
    "calibrate_n12_reference_stopped_high",
    "calibrate_n14_reference_stopped_low",
    "calibrate_n16_divider_stopped",
    "reference_step_relock",
    "reference_stopped_in_search",
    "manual_codes",
    "lock_window_edges",
    "reference_lost_divider_range",
    "unreachable_band",
    "gain_outside_table",
)
RESET_CASE = "reset_unknowns"
RECORD_KEYS = {"case", "checks", "unknown_outputs", "calibration_failure_reported", "summary"}
CHECK_KEYS = {"name", "passed", "detail"}


class ResultsError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Case records and the results file
# ------------------------------------------------------------------------------

def read_records(path):
    """Case records written by the cocotb cases, one JSON object a line, keyed by case."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no case records at {path}")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise ResultsError(f"{path}:{number}: not JSON ({error})") from None
        if not isinstance(record, dict) or set(record) != RECORD_KEYS:
            raise ResultsError(f"{path}:{number}: a record needs exactly the keys {sorted(RECORD_KEYS)}")
        name = record["case"]
        if not isinstance(name, str) or not name:
            raise ResultsError(f"{path}:{number}: case name missing")
        if name in records:
            raise ResultsError(f"{path}:{number}: case {name} recorded twice")
        checks = record["checks"]
        if not isinstance(checks, list) or not checks:
            raise ResultsError(f"{path}:{number}: case {name} has no checks")
        for check in checks:
            if (not isinstance(check, dict) or set(check) != CHECK_KEYS or not isinstance(check["name"], str)
                    or not isinstance(check["passed"], bool) or not isinstance(check["detail"], str)):
                raise ResultsError(f"{path}:{number}: case {name} holds a malformed check")
        unknown = record["unknown_outputs"]
        if unknown is not None and (isinstance(unknown, bool) or not isinstance(unknown, int) or unknown < 0):
            raise ResultsError(f"{path}:{number}: unknown_outputs must be a count or null")
        reported = record["calibration_failure_reported"]
        if reported is not None and not isinstance(reported, bool):
            raise ResultsError(f"{path}:{number}: calibration_failure_reported must be true, false or null")
        if not isinstance(record["summary"], str):
            raise ResultsError(f"{path}:{number}: summary must be text")
        records[name] = record
    if not records:
        raise ResultsError(f"{path} holds no case records")
    return records


def read_results(path):
    """Pass or fail of each cocotb test from its xUnit results file, keyed by test name."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no results file at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ResultsError(f"{path}: not XML ({error})") from None
    results = {}
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise ResultsError(f"{path}: a testcase has no name")
        bad = any(testcase.find(tag) is not None for tag in ("failure", "error", "skipped"))
        results[name] = not bad
    if not results:
        raise ResultsError(f"{path} holds no testcases")
    return results


def summarise(records, results, cases=CASES):
    """Figures and one line a case. A case that did not run, or stopped, counts as a failure."""
    failures = 0
    calibration_failures = 0
    lines = []
    for name in list(cases) + sorted(set(records) - set(cases)):
        record = records.get(name)
        if record is None:
            failures += 1
            state = "stopped" if name in results else "did not run"
            lines.append(f"case {name} {state}, no record")
            continue
        checks = record["checks"]
        missed = [check for check in checks if not check["passed"]]
        passed = len(checks) - len(missed)
        if not results.get(name, False) and not missed:
            missed = [{"name": "cocotb reports the case failed", "detail": ""}]
        failures += len(missed)
        if record["calibration_failure_reported"] and not missed:
            calibration_failures += 1
        lines.append(f"case {name} passed {passed} of {len(checks)} checks, {record['summary']}")
        for check in missed:
            detail = f" ({check['detail']})" if check["detail"] else ""
            lines.append(f"  miss {check['name']}{detail}")

    reset = records.get(RESET_CASE)
    if reset is None or reset["unknown_outputs"] is None:
        raise ResultsError(f"the reset case {RESET_CASE} gave no count of unknown outputs")
    lines = [line.replace("=", ":") for line in lines]
    return {"failures": failures, "unknown_outputs": reset["unknown_outputs"],
            "failed_calibration_cases": calibration_failures}, lines


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="kc_control cocotb testbench")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/runs/logic/bench)")
    args = parser.parse_args(argv)
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic" / "bench")
    out.mkdir(parents=True, exist_ok=True)
    python = PYTHON if PYTHON.exists() else Path(sys.executable)

    for stale in ("records.jsonl", "results.xml"):
        (out / stale).unlink(missing_ok=True)

    start = time.monotonic()
    run = subprocess.run([str(python), str(RUNNER), "--out", str(out)], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (out / "runner.log").write_text(run.stdout)
    seconds = time.monotonic() - start

    try:
        records = read_records(out / "records.jsonl")
        results = read_results(out / "results.xml")
        figures, lines = summarise(records, results)
    except ResultsError as error:
        print(run.stdout[-3000:])
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"Icarus and cocotb ran for {seconds:.0f} s, runner exit status {run.returncode}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
