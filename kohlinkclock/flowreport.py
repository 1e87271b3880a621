# ------------------------------------------------------------------------------
# flowreport.py  Violations, slack, cells and power from the flow
# ------------------------------------------------------------------------------

import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class FlowReportError(ValueError):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PHYSICAL_ONLY = ("Tap cell", "Fill cell", "Decap cell", "Endcap cell")

# Lines of report_power's table other than its total
POWER_LINES = (
    r"Group\s+Internal\s+Switching\s+Leakage\s+Total",
    r"Power\s+Power\s+Power\s+Power \(Watts\)",
    r"-+",
    rf"[A-Za-z]+(?:\s+{NUMBER}){{4}}\s+{NUMBER}%",
    rf"(?:{NUMBER}%\s*){{3}}",
)

# OpenSTA gives about 1e30 for a scene with no constrained path, so no slack may read above this
SLACK_LIMIT_NS = 1e6


def _text(source):
    """The text of a report, given as a path or as the text itself."""
    if isinstance(source, Path):
        if not source.is_file():
            raise FlowReportError(f"missing report {source}")
        return source.read_text(errors="replace")
    if not isinstance(source, str):
        raise FlowReportError("a report must be a path or its text")
    return source


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: {text!r} is not finite")
    return value


def _count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowReportError(f"{what}: {text!r} is not a count")
    return int(text)


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

def routing_violations(log, report=None):
    """Violations left by the detailed router, from its log and its report.

    The log's last count stands. The report lists each violation and is absent
    or empty when there is none, so its count must agree with the log's.
    """
    text = _text(log)
    if "Complete detail routing" not in text:
        raise FlowReportError("route log: detailed routing did not complete")
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowReportError("route log: no violation count")
    violations = _count(counts[-1], "route log violation count")

    if report is not None:
        listed = 0
        if not isinstance(report, Path) or report.is_file():
            for number, line in enumerate(_text(report).splitlines(), start=1):
                stripped = line.strip()
                if not stripped:
                    continue
                if stripped.startswith("violation type:"):
                    listed += 1
                elif not re.match(r"(srcs:|bbox\s*=|comment:|congestion information:)", stripped):
                    raise FlowReportError(f"route report line {number}: unexpected {stripped!r}")
        if listed != violations:
            raise FlowReportError(f"route report lists {listed} violations and the log counts {violations}")
    return violations


# ------------------------------------------------------------------------------
# Antennas
# ------------------------------------------------------------------------------

def antenna_violations(log):
    """Nets and pins that break the antenna rule at the last check in the route log."""
    text = _text(log)
    nets = re.findall(r"ANT-0002\]\s+Found\s+(\S+)\s+net violations", text)
    pins = re.findall(r"ANT-0001\]\s+Found\s+(\S+)\s+pin violations", text)
    if not nets or not pins:
        raise FlowReportError("route log: no antenna check")
    return {"nets": _count(nets[-1], "antenna nets"), "pins": _count(pins[-1], "antenna pins")}


# ------------------------------------------------------------------------------
# Design-rule check of the final layout
# ------------------------------------------------------------------------------

def drc_violations(report):
    """Items in KLayout's report database of the final layout."""
    text = _text(report)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"DRC report is not XML ({error})") from None
    if root.tag != "report-database":
        raise FlowReportError(f"DRC report: root is {root.tag!r}, not report-database")
    if root.find("categories") is None:
        raise FlowReportError("DRC report has no categories: the rule deck did not run")
    items = root.find("items")
    if items is None:
        raise FlowReportError("DRC report has no items section")
    return len(items.findall("item"))


# ------------------------------------------------------------------------------
# Slack and power at each corner
# ------------------------------------------------------------------------------

def corner_report(report):
    """{corner: {setup_slack_ns, hold_slack_ns, power_mw}} from the hook's report."""
    corners = {}
    section = None
    for number, line in enumerate(_text(report).splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        where = f"corner report line {number}"
        if words[0] in ("corner", "power") and len(words) == 2:
            section = (words[0], words[1])
            entry = corners.setdefault(words[1], {})
            key = "setup_slack_ns" if words[0] == "corner" else "power_mw"
            if key in entry:
                raise FlowReportError(f"{where}: {words[0]} {words[1]} given twice")
            entry[key] = None
            continue
        if section is None:
            raise FlowReportError(f"{where}: text before the first corner")
        kind, corner = section
        entry = corners[corner]
        if kind == "corner":
            if len(words) != 2 or words[0] not in ("setup_slack", "hold_slack"):
                raise FlowReportError(f"{where}: unexpected {line.strip()!r}")
            value = _number(words[1], where)
            if abs(value) > SLACK_LIMIT_NS:
                raise FlowReportError(f"{where}: {words[0]} {words[1]} means no constrained path")
            entry[f"{words[0]}_ns"] = value
        elif words[0] == "Total":
            if len(words) != 6:
                raise FlowReportError(f"{where}: unexpected {line.strip()!r}")
            entry["power_mw"] = _number(words[4], where) * 1e3
        elif not any(re.fullmatch(pattern, line.strip()) for pattern in POWER_LINES):
            raise FlowReportError(f"{where}: unexpected {line.strip()!r}")

    if not corners:
        raise FlowReportError("corner report is empty")
    for corner, entry in corners.items():
        for key in ("setup_slack_ns", "hold_slack_ns", "power_mw"):
            if entry.get(key) is None:
                raise FlowReportError(f"corner report: {corner} has no {key.rsplit('_', 1)[0]}")
    return corners


def worst_corner(corners, names):
    """Least setup and hold slack over the named corners, with the corner of each."""
    missing = [name for name in names if name not in corners]
    if missing:
        raise FlowReportError(f"corner report lacks {', '.join(missing)}")
    if not names:
        raise FlowReportError("no corner named")
    worst = {}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        corner = min(names, key=lambda name: corners[name][key])
        worst[key] = (corners[corner][key], corner)
    return worst


# ------------------------------------------------------------------------------
# Cells and area
# ------------------------------------------------------------------------------

def cell_usage(log):
    """Logic cells and their area from the final report's cell table, without tap and fill cells."""
    text = _text(log)
    tables = text.split("Cell type report:")
    if len(tables) < 2:
        raise FlowReportError("final log: no cell type report")
    rows = {}
    for line in tables[-1].splitlines()[1:]:
        match = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not match:
            break
        rows[match.group(1)] = (int(match.group(2)), _number(match.group(3), "cell area"))
    if "Total" not in rows:
        raise FlowReportError("final log: cell type report has no total")
    count, area = rows["Total"]
    for name, (rows_count, rows_area) in rows.items():
        if name != "Total" and name.startswith(PHYSICAL_ONLY):
            count -= rows_count
            area -= rows_area
    if count <= 0 or area <= 0:
        raise FlowReportError("final log: no logic cells")
    return {"cell_count": count, "area_um2": round(area, 2)}


# ------------------------------------------------------------------------------
# Slew, capacitance and fanout
# ------------------------------------------------------------------------------

def electrical_violations(report):
    """Slew, capacitance and fanout violators in the final timing report."""
    text = _text(report)
    counts = {}
    for kind in ("slew", "fanout", "cap"):
        found = re.findall(rf"^max {kind} violation count\s+(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise FlowReportError(f"final report: no max {kind} violation count")
        counts[kind] = _count(found[-1], f"max {kind} violation count")
    return counts
