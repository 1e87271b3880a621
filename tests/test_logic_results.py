# ------------------------------------------------------------------------------
# test_logic_results.py  Case records and results file of the logic bench
# ------------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

CASES = ("reset_unknowns", "calibrate", "unreachable_band")


def record(case, passed=(True,), unknown=None, reported=None):
    checks = [{"name": f"check {index}", "passed": value, "detail": ""} for index, value in enumerate(passed)]
    return {"case": case, "checks": checks, "unknown_outputs": unknown,
            "calibration_failure_reported": reported, "summary": f"{case} summary"}


def write_records(path, records):
    path.write_text("".join(json.dumps(item) + "\n" for item in records))
    return path


def write_results(path, outcomes):
    cases = []
    for name, passed in outcomes.items():
        failure = "" if passed else '<failure message="checks failed"/>'
        cases.append(f'<testcase classname="kc_control_cases" name="{name}">{failure}</testcase>')
    path.write_text(f'<testsuites><testsuite name="all">{"".join(cases)}</testsuite></testsuites>')
    return path


@pytest.fixture
def good(tmp_path):
    records = write_records(tmp_path / "records.jsonl", [
        record("reset_unknowns", unknown=2),
        record("calibrate", passed=(True, False, False)),
        record("unreachable_band", reported=True),
    ])
    results = write_results(tmp_path / "results.xml",
                            {"reset_unknowns": True, "calibrate": False, "unreachable_band": True})
    return records, results


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_figures_count_failed_checks_unknowns_and_reported_failures(good):
    records, results = good
    figures, lines = logic.summarise(logic.read_records(records), logic.read_results(results), CASES)
    assert figures == {"failures": 2, "unknown_outputs": 2, "failed_calibration_cases": 1}
    assert "case calibrate passed 1 of 3 checks, calibrate summary" in lines
    assert sum(line.startswith("  miss") for line in lines) == 2


def test_missing_case_and_unflagged_failure_count(tmp_path):
    records = write_records(tmp_path / "records.jsonl", [
        record("reset_unknowns", unknown=0),
        record("unreachable_band", reported=True),
    ])
    results = write_results(tmp_path / "results.xml", {"reset_unknowns": True, "unreachable_band": False})
    figures, lines = logic.summarise(logic.read_records(records), logic.read_results(results), CASES)
    # calibrate never ran, and cocotb failed unreachable_band although its checks passed
    assert figures == {"failures": 2, "unknown_outputs": 0, "failed_calibration_cases": 0}
    assert "case calibrate did not run, no record" in lines


def test_reported_failure_with_a_missed_check_does_not_count(tmp_path):
    records = write_records(tmp_path / "records.jsonl", [
        record("reset_unknowns", unknown=0),
        record("calibrate"),
        record("unreachable_band", passed=(True, False), reported=True),
    ])
    results = write_results(tmp_path / "results.xml", dict.fromkeys(CASES, True))
    figures, _ = logic.summarise(logic.read_records(records), logic.read_results(results), CASES)
    assert figures["failed_calibration_cases"] == 0 and figures["failures"] == 1


def test_lines_never_carry_figure_syntax(tmp_path):
    item = record("reset_unknowns", unknown=0)
    item["summary"] = "count = 3"
    records = write_records(tmp_path / "records.jsonl", [item])
    results = write_results(tmp_path / "results.xml", {"reset_unknowns": True})
    _, lines = logic.summarise(logic.read_records(records), logic.read_results(results), ("reset_unknowns",))
    assert not any("=" in line for line in lines)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_files_fail(tmp_path):
    with pytest.raises(logic.ResultsError):
        logic.read_records(tmp_path / "absent.jsonl")
    with pytest.raises(logic.ResultsError):
        logic.read_results(tmp_path / "absent.xml")


@pytest.mark.parametrize("text", [
    "",
    "{not json\n",
    '["a list"]\n',
    '{"case": "x", "checks": []}\n',
])
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "records.jsonl"
    path.write_text(text)
    with pytest.raises(logic.ResultsError):
        logic.read_records(path)


@pytest.mark.parametrize("change", [
    lambda item: item.update(checks=[]),
    lambda item: item.update(checks=[{"name": "x", "passed": "yes", "detail": ""}]),
    lambda item: item.update(unknown_outputs=-1),
    lambda item: item.update(unknown_outputs=True),
    lambda item: item.update(calibration_failure_reported=1),
    lambda item: item.update(case=""),
    lambda item: item.pop("summary"),
])
def test_malformed_records_fail(tmp_path, change):
    item = record("calibrate")
    change(item)
    path = write_records(tmp_path / "records.jsonl", [item])
    with pytest.raises(logic.ResultsError):
        logic.read_records(path)


def test_duplicate_case_fails(tmp_path):
    path = write_records(tmp_path / "records.jsonl", [record("calibrate"), record("calibrate")])
    with pytest.raises(logic.ResultsError):
        logic.read_records(path)


@pytest.mark.parametrize("text", ["", "<testsuites>", "<testsuites></testsuites>",
                                  '<testsuites><testcase classname="x"/></testsuites>'])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(logic.ResultsError):
        logic.read_results(path)


def test_missing_reset_count_fails(tmp_path):
    records = write_records(tmp_path / "records.jsonl", [record("reset_unknowns")])
    results = write_results(tmp_path / "results.xml", {"reset_unknowns": True})
    with pytest.raises(logic.ResultsError):
        logic.summarise(logic.read_records(records), logic.read_results(results), ("reset_unknowns",))


def test_skipped_test_is_not_a_pass(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="calibrate"><skipped/></testcase></testsuite></testsuites>')
    assert logic.read_results(path) == {"calibrate": False}
