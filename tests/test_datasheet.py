# ------------------------------------------------------------------------------
# test_datasheet.py  Datasheet tables from a hand-written report
# ------------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from kohlinkclock import datasheet

CASE = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture
def case(tmp_path):
    root = tmp_path / "tests" / "cases" / "datasheet"
    shutil.copytree(CASE, root)
    return root


def render(root):
    return datasheet.render(root, root / "reports", "abc1234", "2026-12-21")


def tables(text):
    found, rows = [], None
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            rows = []
            found.append(rows)
        elif line.startswith("   * - ") and rows is not None:
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
    return [{row[0]: dict(zip(table[0], row)) for row in table[1:]} for table in found]


def edit_report(root, name, change):
    path = root / "reports" / name / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


# ------------------------------------------------------------------------------
# Rows and corners
# ------------------------------------------------------------------------------

def test_settling_run_rows_name_the_run():
    configuration = datasheet.Configuration(name="pll", corners=["tt"], rows=[],
                                            benches={"settle": ["kc_ring", "kc_pump"]},
                                            cells={"kc_pump": {"layout": "pump.gds"}})
    values = [datasheet.Value(where="tt", number=1.0, netlist="")]
    for about in ("Lock held (settling run)", "Ratio in lock (settling run; detector and pump on transistors)"):
        row = datasheet.Row(name="lock", figure="settle.phase_wander_ps", about=about)
        assert datasheet.source_of(configuration, row, values) == "settling run, schematic, kc_pump extracted"
        assert datasheet.about_text(row) in ("Lock held", "Ratio in lock")
    row = datasheet.Row(name="lock", figure="settle.phase_wander_ps", about="Lock held (a settled run)")
    with pytest.raises(datasheet.DatasheetError, match="names no source"):
        datasheet.source_of(configuration, row, values)


def test_rows_and_corners(case):
    main, _, pump = tables(render(case))[:3]
    assert list(main) == ["ring_fmin", "ring_fmax", "loop_crossover", "jitter_stretch", "reference_spur",
                          "power", "duty_mismatch", "logic_failures", "pump_area"]
    assert main["ring_fmin"] == {"Row": "ring_fmin", "Parameter": "Lowest ring frequency over bands and control window",
                                 "Limit": "at most 570", "Unit": "MHz", "tt": "412.5", "slow": "388",
                                 "Source": "schematic", "Status": "met"}
    assert main["ring_fmax"]["slow"] == "861.2"
    assert main["logic_failures"]["Source"] == "RTL in Icarus"
    assert pump["pump_charge_error"]["Source"] == "extracted layout"
    assert pump["pump_charge_error"]["slow"] == "9.4"


def test_corner_outside_row(case):
    main = tables(render(case))[0]
    assert main["power"]["tt"] == "4.2"
    assert main["power"]["slow"] == "not run"


def test_worst_sample_at_each_corner(case):
    main = tables(render(case))[0]
    assert main["duty_mismatch"]["tt"] == "47.9"
    assert main["duty_mismatch"]["slow"] == "53"


def test_worst_in_both_orders():
    row = datasheet.Row("duty", "buffer.duty_pct", minimum=45, maximum=55)
    low, high = datasheet.Value("tt", 46.0, "schematic"), datasheet.Value("tt", 53.5, "schematic")
    assert datasheet.worst(row, [low, high]) is low
    assert datasheet.worst(row, [high, low]) is low
    ceiling = datasheet.Row("fmin", "ring.fmin_mhz", maximum=570)
    slow, fast = datasheet.Value("slow", 380.0, "schematic"), datasheet.Value("fast", 410.0, "schematic")
    assert datasheet.worst(ceiling, [slow, fast]) is fast
    assert datasheet.worst(ceiling, [fast, slow]) is fast


# ------------------------------------------------------------------------------
# Status
# ------------------------------------------------------------------------------

def test_pending_row_shows_its_figure(case):
    main, open_rows = tables(render(case))[:2]
    assert main["loop_crossover"]["tt"] == "2.31"
    assert main["loop_crossover"]["slow"] == "1.94"
    assert main["loop_crossover"]["Status"] == "not met (pending)"
    assert open_rows["loop_crossover"]["Reason"] == "model bench: 1.94 MHz at slow, under the limit"


def test_missing_figure_is_not_measured(case):
    main = tables(render(case))[0]
    assert main["reference_spur"]["tt"] == "no value"
    assert main["reference_spur"]["Status"] == "not measured (pending)"
    assert main["pump_area"]["Status"] == "not measured"


def test_stretch_row_missed(case):
    assert tables(render(case))[0]["jitter_stretch"]["Status"] == "not met (stretch)"


def test_drawn_pump_changes_the_source(case):
    config = case / "signoff" / "kohlinkclock.toml"
    config.write_text(config.read_text() + '\n[[cell]]\nname   = "kc_pump"\nlayout = "build/gds/kc_pump.gds"\n')
    main = tables(render(case))[0]
    assert main["power"]["Source"] == "schematic, kc_pump extracted"
    assert main["ring_fmin"]["Source"] == "schematic"
    assert main["loop_crossover"]["Source"] == "model"


def test_area_and_run(case):
    text = render(case)
    named = {key: table for table in tables(text) for key in table}
    assert named["kc_pump.area_um2"]["kc_pump.area_um2"]["Value"] == "61205"
    assert named["kohlinkclock"]["kohlinkclock"]["Verdict"] == "OPEN"
    assert named["kc_pump"]["kc_pump"]["Verdict"] == "PASS"
    assert "not from a sign-off run" in text
    assert "commit abc1234" not in text
    assert text.splitlines()[1].endswith("Generated by kohlinkclock/datasheet.py, do not edit")


def test_run_report_has_no_test_case_warning(case, tmp_path):
    root = tmp_path / "project"
    shutil.copytree(case, root)
    text = render(root)
    assert "not from a sign-off run" not in text
    assert "run at commit abc1234 on 2026-12-21" in text


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_report_fails(case):
    (case / "reports" / "kc_pump" / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no report"):
        render(case)


def test_missing_row_fails(case):
    edit_report(case, "kohlinkclock", lambda report: report["checks"]["spec"]["items"].pop(1))
    with pytest.raises(datasheet.DatasheetError, match="row ring_fmax .* not in its report"):
        render(case)


def test_missing_stretch_row_fails(case):
    edit_report(case, "kohlinkclock", lambda report: report["checks"]["spec"]["notes"].pop(0))
    with pytest.raises(datasheet.DatasheetError, match="stretch row jitter_stretch"):
        render(case)


def test_garbled_figure_fails(case):
    values = case / "reports" / "kohlinkclock" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("412.5", "41x.5"))
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        render(case)


def test_garbled_report_fails(case):
    path = case / "reports" / "kohlinkclock" / "report.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(datasheet.DatasheetError, match="not a report"):
        render(case)


def test_partial_run_fails(case):
    edit_report(case, "kohlinkclock", lambda report: report.update(verdict="PARTIAL", not_run=["spec"]))
    with pytest.raises(datasheet.DatasheetError, match="partial run"):
        render(case)


def test_report_of_another_configuration_fails(case):
    edit_report(case, "kc_pump", lambda report: report.update(name="kohlinkclock"))
    with pytest.raises(datasheet.DatasheetError, match="a report of kohlinkclock, not of kc_pump"):
        render(case)


def test_figure_from_another_run_fails(case):
    edit_report(case, "kohlinkclock", lambda report: report["figures"].update({"spec.ring_fmin": 400.0}))
    with pytest.raises(datasheet.DatasheetError, match="not among its values"):
        render(case)


def test_pass_outside_limit_fails(case):
    values = case / "reports" / "kohlinkclock" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("ring_fmin,slow,388.0", "ring_fmin,slow,588.0"))
    with pytest.raises(datasheet.DatasheetError, match="passes it"):
        render(case)


def test_missing_pending_list_fails(case):
    (case / "signoff" / "pending").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no pending list"):
        render(case)


def test_command_exits_non_zero(case, capsys):
    (case / "reports" / "kohlinkclock" / "report.json").unlink()
    out = case / "table.rst"
    code = datasheet.main(["--commit", "abc1234", "--date", "2026-12-21", "--root", str(case),
                           "--reports", str(case / "reports"), "--out", str(out)])
    assert code == 1
    assert "no report" in capsys.readouterr().err
    assert not out.exists()
