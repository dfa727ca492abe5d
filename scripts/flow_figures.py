"""Figures of the flow bench, each read from a tool's own report. A missing or garbled report raises."""
import re
import xml.etree.ElementTree as ElementTree

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureMissing(Exception):
    pass


def worst_slack(reports):
    """Least of the setup and hold slacks over OpenSTA reports (one a corner), in ns.

    Each report must hold 'worst slack max X' and 'worst slack min Y' (report_worst_slack).
    """
    if not reports:
        raise FigureMissing("no timing report")
    slacks = []
    for name, text in reports.items():
        for check in ("max", "min"):
            found = re.findall(rf"(?m)^worst slack {check} ({NUMBER})\s*$", text or "")
            if len(found) != 1:
                raise FigureMissing(f"{name}: {len(found)} lines 'worst slack {check}', not one")
            slacks.append(float(found[0]))
    return min(slacks)


def route_violations(log):
    """Violations left by TritonRoute: the last 'Number of violations' of a finished detailed route."""
    text = log or ""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FigureMissing("the detailed route did not finish")
    found = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text)
    if not found:
        raise FigureMissing("no 'Number of violations' line in the route log")
    return int(found[-1])


def drc_markers(lyrdb):
    """Markers in a KLayout report database (.lyrdb): the items of the run."""
    try:
        root = ElementTree.fromstring(lyrdb or "")
    except ElementTree.ParseError as error:
        raise FigureMissing(f"the DRC report is not XML: {error}") from None
    if root.tag != "report-database":
        raise FigureMissing(f"the DRC report's root is {root.tag}, not report-database")
    items = root.find("items")
    if items is None or root.find("categories") is None:
        raise FigureMissing("the DRC report has no items or no categories")
    return sum(1 for item in items if item.tag == "item")


# xref lines of a .lvsdb: X( circuits and subcircuits, N( nets, P( pins, D( devices
_XREF_ENTRY = re.compile(r"^\s*([XNPD])\((\S+) (\S+) ([^\s()]+)\)?\s*$")
_GOOD = {"1", "W"}  # match, match with warning


def lvs_errors(lvsdb, log):
    """Unmatched circuits, subcircuits, nets, pins and devices in the cross-reference of a KLayout
    .lvsdb, held against the run's own verdict in its log."""
    text = lvsdb or ""
    start = re.search(r"(?m)^Z\($", text)
    if not text.startswith("#%lvsdb-klayout") or not start:
        raise FigureMissing("the LVS database has no cross-reference")
    entries = [match for match in map(_XREF_ENTRY.match, text[start.end():].split("\n")) if match]
    if not any(entry[1] == "X" for entry in entries):
        raise FigureMissing("the LVS cross-reference pairs no circuit")
    errors = sum(1 for entry in entries if entry[4] not in _GOOD)
    matched = re.search(r"Netlists match|netlists match", log or "")
    differ = re.search(r"Netlists don't match|netlists do not match", log or "")
    if bool(matched) == bool(differ):
        raise FigureMissing("the LVS log gives no single verdict")
    if bool(differ) != (errors > 0):
        raise FigureMissing(f"the LVS log says the netlists {'differ' if differ else 'match'}, "
                            f"but the cross-reference has {errors} unmatched entries")
    return errors


def total_power_uw(report):
    """Total power of OpenSTA's report_power, in uW."""
    text = report or ""
    if not re.search(r"(?m)^Group\s+Internal\s+Switching\s+Leakage\s+Total", text):
        raise FigureMissing("no report_power table")
    found = re.findall(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$", text)
    if len(found) != 1:
        raise FigureMissing(f"{len(found)} 'Total' rows in report_power, not one")
    return float(found[0][3]) * 1e6


def unannotated_pins(report):
    """Pins without activity from the VCD, from report_activity_annotation."""
    found = re.findall(r"(?m)^unannotated\s+(\d+)\s*$", report or "")
    if len(found) != 1 or not re.search(r"(?m)^vcd\s+\d+\s*$", report or ""):
        raise FigureMissing("no activity annotation report")
    return int(found[0])


def input_antenna_cells(netlist, top="sar_ctrl", nets=("clk", "pd", "bias_ready", "comp")):
    """Antenna diode cells of the routed netlist that sit on the named inputs of top.

    Those inputs stay driven from always-on nodes while the logic's rail is clamped, and a diode
    cell's P+ junction to the rail would conduct from them.
    """
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", netlist or "", flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(rf"\bmodule\s+{top}\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise FigureMissing(f"the netlist holds no module {top}")
    body = module[2]
    inputs = set()
    for names in re.findall(r"\binput\s+(?:\[\d+:\d+\]\s*)?([^;]+);", body):
        inputs.update(name.strip() for name in names.split(","))
    missing = [net for net in nets if net not in inputs]
    if missing:
        raise FigureMissing(f"{top} declares no input {', '.join(missing)}")
    count = 0
    for cell, pins in re.findall(r"(?m)^\s*(sg13g2_antenna\w*)\s+\S+\s*\((.*?)\)\s*;", body, re.S):
        connected = re.findall(r"\.\w+\s*\(\s*\\?([^\s()]+)\s*\)", pins)
        if not connected:
            raise FigureMissing(f"an instance of {cell} has no readable pin")
        count += sum(1 for net in connected if net in nets)
    return count
