# ------------------------------------------------------------------------------
# datasheet.py  Datasheet tables from the sign-off reports
# ------------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import json
import math
import re
import sys
import tomllib
from pathlib import Path

GENERATOR = "kohlinkclock/datasheet.py"
MAIN      = "kohlinkclock"

# Words at the end of a row's about text, and what each was simulated on
TAGS = {
    "model":                 ("model",),
    "transistors":           ("transistors",),
    "extracted layout":      ("transistors",),
    "model and transistors": ("model", "transistors"),
    "transistors and model": ("transistors", "model"),
}

# Rows of the settling run, whose oscillator and dividers are behavioural, name the run first
SETTLING_RUN = "settling run"

# Rows with no such words, by the bench that measures them
UNTAGGED = {
    "logic": "RTL in Icarus",
    "flow":  "logic after the stock flow",
}

SIZES          = ("area_um2", "width_um", "height_um")
EXTRACTED_KEYS = ("layout", "extracted", "parasitics", "netlist")
VALUE_COLUMNS  = ("row", "where", "value", "unit", "netlist")
NOT_RUN        = "not run"
BLANK          = "\\-"

MARKS = {
    "electrical": ("electrical table begins", "electrical table ends"),
    "power":      ("power table begins", "power table ends"),
    "area":       ("area table begins", "area table ends"),
    "run":        ("run table begins", "run table ends"),
}


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configurations and limits
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: list = ()

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[-1]

    @property
    def limited(self):
        return self.minimum is not None or self.maximum is not None

    def margin(self, value):
        bars = [value - self.minimum] if self.minimum is not None else []
        bars += [self.maximum - value] if self.maximum is not None else []
        return min(bars, default=0.0)


@dataclasses.dataclass
class Configuration:
    name: str
    corners: list
    rows: list
    benches: dict
    cells: dict

    def extracted(self, cell):
        return any(self.cells.get(cell, {}).get(key) for key in EXTRACTED_KEYS)


def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_configuration(root, path):
    merged = {"spec": [], "corner": [], "bench": [], "cell": [], "library": {}}
    top = read_toml(path)

    def visit(data):
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            visit(read_toml(root / name))
        for key in ("spec", "corner", "bench", "cell"):
            merged[key] += data.get(key, [])
        merged["library"] |= data.get("library", {})

    visit(top)
    corners = [corner["name"] for corner in merged["corner"]]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its limits")

    # A mismatch row with no corners of its own runs at the typical corner alone
    typical = [corner["name"] for corner in merged["corner"] if corner.get("process") == "tt"][:1] or corners[:1]

    rows = []
    for entry in merged["spec"]:
        if "name" not in entry:
            raise DatasheetError(f"{path}: a [[spec]] row has no name")
        samples = entry.get("samples", 0)
        rows.append(Row(name=entry["name"], figure=entry.get("figure", ""), minimum=entry.get("min"),
                        maximum=entry.get("max"), unit=entry.get("unit", ""), about=entry.get("about", ""),
                        stretch=entry.get("stretch", False),
                        corners=entry.get("corners", typical if samples else corners)))

    library = {key: value for key, value in merged["library"].items() if key != "cells"}
    cells = {name: dict(library) for name in merged["library"].get("cells", [])}
    for entry in merged["cell"]:
        cells.setdefault(entry["name"], dict(library)).update(entry)

    benches = {}
    for entry in merged["bench"]:
        held = entry.get("cell", [])
        benches[entry["name"]] = [held] if isinstance(held, str) else list(held)

    return Configuration(top.get("name", path.stem), corners, rows, benches, cells)


def configurations(root):
    paths = sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    found = [load_configuration(root, path) for path in paths]
    if MAIN not in [configuration.name for configuration in found]:
        raise DatasheetError(f"{root / 'signoff'}: no configuration named {MAIN}")
    return sorted(found, key=lambda configuration: configuration.name != MAIN)


def read_pending(root):
    path = root / "signoff" / "pending"
    if not path.is_file():
        raise DatasheetError(f"{path}: no pending list")
    reasons = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            reasons[key] = reason.strip()
    return reasons


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Value:
    where: str
    number: float
    netlist: str


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not a finite number")
    return value


def load_report(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no report; a whole 'signoff run' of the configuration writes it")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not a report ({error})") from None
    missing = [key for key in ("version", "name", "verdict", "checks", "figures") if key not in report]
    if missing:
        raise DatasheetError(f"{path}: the report has no {', '.join(missing)}")
    if report["verdict"] == "PARTIAL" or report.get("not_run"):
        raise DatasheetError(f"{path}: a partial run (not run: {', '.join(report.get('not_run', []))}), not a whole one")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: the report has no spec check")
    return report


def load_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no table of figures beside the report")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not set(VALUE_COLUMNS) <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
        for line, entry in enumerate(reader, 2):
            if None in entry.values() or None in entry:
                raise DatasheetError(f"{path}, line {line}: not {len(VALUE_COLUMNS)} fields")
            figure = number(entry["value"], f"{path}, line {line}, row {entry['row']}")
            values.setdefault(entry["row"], []).append(Value(entry["where"], figure, entry["netlist"]))
    return values


def stretch_notes(report):
    found = {}
    for note in report["checks"]["spec"].get("notes", []):
        if match := re.match(r"stretch row (\S+), ([^:]+): ", note):
            found[match[1]] = match[2]
    return found


# ------------------------------------------------------------------------------
# Rows as judged
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Judged:
    row: Row
    by_corner: dict
    source: str
    status: str
    pending: str = ""


def corner_of(value, corners):
    # A size has no corner, so it is given under the first
    word = value.where.split(" ", 1)[0]
    return word if word in corners else corners[0]


def worst(row, values):
    if row.limited:
        return min(values, key=lambda value: row.margin(value.number))
    return max(values, key=lambda value: abs(value.number))


def transistor_source(configuration, row, values):
    netlists = {value.netlist for value in values}
    if netlists == {"layout"}:
        return "extracted layout"
    # A configuration of kind models labels every value schematic, while a drawn cell that a bench
    # lists is still simulated from its extraction
    drawn = [cell for cell in configuration.benches.get(row.bench, []) if configuration.extracted(cell)]
    if not drawn:
        return "schematic"
    if len(drawn) == len(configuration.benches[row.bench]):
        return "extracted layout"
    return "schematic, " + ", ".join(drawn) + " extracted"


def source_tag(row):
    """The closing bracket of a row's about text where it names a source, else None."""
    tag = re.search(r"\s*\(([^()]*)\)\s*$", row.about)
    return tag if tag and (tag[1] in TAGS or tag[1].startswith(SETTLING_RUN)) else None


def source_of(configuration, row, values):
    if row.quantity in SIZES:
        return "layout"
    tag = source_tag(row)
    if tag and tag[1].startswith(SETTLING_RUN):
        return f"{SETTLING_RUN}, {transistor_source(configuration, row, values)}"
    if tag:
        words = ["model" if word == "model" else transistor_source(configuration, row, values) for word in TAGS[tag[1]]]
        return " and ".join(words)
    if row.bench in UNTAGGED:
        return UNTAGGED[row.bench]
    raise DatasheetError(f"row {row.name}: its about text names no source and bench {row.bench} is not a logic bench")


def judge(configuration, report, values, reasons):
    name = configuration.name
    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    stretched = stretch_notes(report)
    judged = []
    for row in configuration.rows:
        item = items.get(row.name)
        if row.stretch and row.name not in stretched:
            raise DatasheetError(f"stretch row {row.name} of configuration {name} is not in its report")
        if not row.stretch and item is None:
            raise DatasheetError(f"row {row.name} of configuration {name} is not in its report")

        found = values.get(row.name, [])
        figure = report["figures"].get(f"spec.{row.name}", report["figures"].get(f"spec.{row.name}.schematic"))
        if figure is not None:
            figure = number(figure, f"figure spec.{row.name} of the report")
            if not any(math.isclose(figure, value.number, rel_tol=1e-9, abs_tol=1e-12) for value in found):
                raise DatasheetError(f"row {row.name}: the report's figure {figure:g} is not among its values")
        elif found:
            raise DatasheetError(f"row {row.name}: values are given but the report has no figure")

        by_corner = {}
        for value in found:
            by_corner.setdefault(corner_of(value, configuration.corners), []).append(value)
        within = bool(found) and all(row.margin(value.number) >= 0 for value in found)

        if not found:
            status = "not measured"
        elif not row.limited:
            status = "measured"
        else:
            status = "met" if within else "not met"
        if item is not None and item["status"] == "pass" and status != "met":
            raise DatasheetError(f"row {row.name}: the report passes it, but its values are {status} against the limits of {name}")

        pending = ""
        if item is not None and "pending" in item:
            pending = reasons.get(f"{name}:spec:{row.name}", item["pending"])
            status += " (pending)"
        elif item is not None and item.get("may_stand"):
            status += " (out of reach)"
        if row.stretch and row.limited:
            status += " (stretch)"

        judged.append(Judged(row, by_corner, source_of(configuration, row, found), status, pending))
    return judged


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def figure_text(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{figure_text(row.minimum)} to {figure_text(row.maximum)}"
    if row.minimum is not None:
        return f"at least {figure_text(row.minimum)}"
    if row.maximum is not None:
        return f"at most {figure_text(row.maximum)}"
    return "printed"


def about_text(row):
    tag = source_tag(row)
    return row.about[:tag.start()] if tag else row.about or row.name


def corner_text(judged, corner):
    if corner not in judged.row.corners:
        return NOT_RUN
    values = judged.by_corner.get(corner)
    if not values:
        return "no value"
    if judged.row.limited or len(values) == 1:
        return figure_text(worst(judged.row, values).number)
    numbers = sorted(value.number for value in values)
    return f"{figure_text(numbers[0])} to {figure_text(numbers[-1])}"


def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, widths)), ""]
    for line in [header, *lines]:
        cells = [str(cell).replace("\n", " ") or BLANK for cell in line]

        # A cell of punctuation alone, such as %, would read as a section rule
        cells = ["\\" + cell if re.fullmatch(r"[^\w\s\\]+", cell) else cell for cell in cells]
        text.append("   * - " + cells[0])
        text += ["     - " + cell for cell in cells[1:]]
    return text + [""]


def marked(part, lines):
    begin, end = MARKS[part]
    return [f".. {begin}", "", *lines, f".. {end}", ""]


def case_warning(paths):
    # Reports under tests/cases are this generator's own test input, never a run of the design
    if not any("tests/cases" in path.as_posix() for path in paths):
        return []
    return ["These tables were generated from the generator's own hand-written test reports, not from a "
            "sign-off run, so none of their figures belongs to the design.", ""]


def electrical_part(configuration, judged, corners):
    header = ["Row", "Parameter", "Limit", "Unit", *corners, "Source", "Status"]
    lines = [[one.row.name, about_text(one.row), limit_text(one.row), one.row.unit,
              *(corner_text(one, corner) for corner in corners), one.source, one.status] for one in judged]
    text = [f"The table gives the rows of configuration {configuration.name} at each of its corners. "
            "Where a corner has several runs (mismatch samples), the worst of them is given.", ""]
    text += list_table(header, lines, [14, 30, 8, 5, *[7] * len(corners), 12, 10])

    open_rows = [one for one in judged if one.pending]
    if open_rows:
        text += [f"The rows of configuration {configuration.name} below stand open in the pending list, for the reason given.", ""]
        text += list_table(["Row", "Reason"], [[one.row.name, one.pending] for one in open_rows], [16, 84])
    return text


def power_part(judged, reports):
    rows = [one for one in judged if one.row.quantity.startswith("power")]
    text = []
    if rows:
        corners = list(dict.fromkeys(corner for one in rows for corner in one.row.corners))
        text += ["The table gives the power rows as judged, in mW.", ""]
        text += list_table(["Row", "Parameter", *corners, "Source", "Status"],
                           [[one.row.name, about_text(one.row), *(corner_text(one, corner) for corner in corners),
                             one.source, one.status] for one in rows], [14, 36, *[8] * len(corners), 12, 10])
    blocks = {key: value for report in reports.values() for key, value in report["figures"].items()
              if "power" in key and not key.startswith("spec.")}
    if blocks:
        text += ["The table gives the power of each block that the reports hold, in mW.", ""]
        text += list_table(["Figure", "Power"], [[key, figure_text(number(value, key))] for key, value in blocks.items()], [60, 40])
    else:
        text += ["The reports hold no power by block.", ""]
    return text


def area_part(judged, reports):
    lines = []
    for one in judged:
        if one.row.quantity in SIZES and one.by_corner:
            value = next(iter(one.by_corner.values()))[0]
            lines.append([one.row.figure, figure_text(value.number), one.row.unit, f"row {one.row.name}"])
    for name, report in reports.items():
        for key, value in report["figures"].items():
            if re.fullmatch(r"\w+\.(area_um2|width_um|height_um|wiring_fF)", key) and key not in [line[0] for line in lines]:
                unit = {"area_um2": "um2", "width_um": "um", "height_um": "um", "wiring_fF": "fF"}[key.split(".")[1]]
                lines.append([key, figure_text(number(value, key)), unit, f"drawn checks of {name}"])
    if not lines:
        return ["The reports hold no drawn block, so no area is given.", ""]
    return ["The table gives the size of each drawn block from its layout.", ""] + list_table(
        ["Figure", "Value", "Unit", "From"], lines, [30, 20, 10, 40])


def run_part(reports, paths, commit, date):
    text = case_warning(paths.values())
    if text:
        text += ["The tables were read from the reports below.", ""]
    else:
        text += [f"The tables were read from the reports below, of the run at commit {commit} on {date}.", ""]
    lines = [[name, path.as_posix(), reports[name]["version"], reports[name]["verdict"]] for name, path in paths.items()]
    return text + list_table(["Configuration", "Report", "signoff", "Verdict"], lines, [20, 50, 10, 20])


def render(root, reports_folder, commit, date):
    reasons = read_pending(root)
    reports, paths, judged, electrical = {}, {}, [], []
    for configuration in configurations(root):
        path = reports_folder / configuration.name / "report.json"
        report = load_report(path)
        if report["name"] != configuration.name:
            raise DatasheetError(f"{path}: a report of {report['name']}, not of {configuration.name}")
        values = load_values(path.parent / "spec" / "values.csv")
        reports[configuration.name], paths[configuration.name] = report, path
        rows = judge(configuration, report, values, reasons)
        judged += rows
        electrical += electrical_part(configuration, rows, configuration.corners)

    rule = ".. " + "-" * 78
    header = [rule, ".. datasheet_electrical.rst  Generated by " + GENERATOR + ", do not edit", rule]
    header += [f".. Read from {path.as_posix()}" for path in paths.values()]
    if case_warning(paths.values()):
        header += [".. These reports are the generator's hand-written test case, not a sign-off run."]
    text = header + [""]
    text += marked("electrical", case_warning(paths.values()) + electrical)
    text += marked("power", power_part(judged, reports))
    text += marked("area", area_part(judged, reports))
    text += marked("run", run_part(reports, paths, commit, date))
    return "\n".join(text).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the generated tables of the datasheet from the sign-off reports.")
    parser.add_argument("--commit", required=True, help="commit of the sign-off run")
    parser.add_argument("--date", required=True, help="date of the sign-off run")
    parser.add_argument("--root", type=Path, default=Path("."), help="project root with signoff/")
    parser.add_argument("--reports", type=Path, default=Path("build/signoff"), help="folder of CONFIG/report.json")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet_electrical.rst"))
    args = parser.parse_args(argv)
    try:
        text = render(args.root, args.reports, args.commit, args.date)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
