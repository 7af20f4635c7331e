import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
STAGES = "ihp-sg13g2/cal_search/base"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(r"^FIGURE (\S+) (\S+)\s*$", re.MULTILINE)
_ANY_FIGURE = re.compile(r"^FIGURE\b.*$", re.MULTILINE)
_DRC_ITEM = re.compile(r"^violation type:", re.MULTILINE)
_ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", re.MULTILINE)
_KLAYOUT_COUNT = re.compile(r"^Number of DRC errors: (\d+)\s*$", re.MULTILINE)

# Electrical checks, counted as violations
ELECTRICAL = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
COUNTS = ("setup_violations", "hold_violations", "constraints_clean", "cells") + ELECTRICAL
AREAS = ("cell_area_um2", "core_area_um2")
# OpenSTA reports a slack of about 1e30 where no path is constrained.
LARGEST_SLACK_NS = 1e6


class FlowError(ValueError):
    pass


def corner_figures(text, corner):
    """The FIGURE lines of one corner's timing session, checked for completeness."""
    figures = {}
    for line in _ANY_FIGURE.findall(text):
        match = _FIGURE.match(line)
        if match is None:
            raise FlowError(f"{corner}: garbled line {line!r}")
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"{corner}: {name} appears twice")
        figures[name] = value
    if figures.get("corner") != corner:
        raise FlowError(f"{corner}: the log is of corner {figures.get('corner')!r}")
    found = {}
    for name in SLACKS + AREAS:
        value = _number(figures, name, corner)
        if not math.isfinite(value) or (name in SLACKS and abs(value) >= LARGEST_SLACK_NS):
            raise FlowError(f"{corner}: {name} is {figures[name]}, so no path or cell was found")
        found[name] = value
    for name in COUNTS:
        value = _number(figures, name, corner)
        if value != int(value) or value < 0:
            raise FlowError(f"{corner}: {name} is not a count: {figures[name]}")
        found[name] = int(value)
    if found["constraints_clean"] not in (0, 1):
        raise FlowError(f"{corner}: constraints_clean is {found['constraints_clean']}")
    if found["cells"] == 0 or found["core_area_um2"] <= 0:
        raise FlowError(f"{corner}: no cells or no core")
    return found


def _number(figures, name, corner):
    if name not in figures:
        raise FlowError(f"{corner}: {name} is missing")
    if not re.fullmatch(_NUMBER, figures[name]):
        raise FlowError(f"{corner}: {name} is not a number: {figures[name]!r}")
    return float(figures[name])


def routing_drc(report, metrics):
    """Violations left by the detailed router, from its report and its metrics, which must agree."""
    count = len(_DRC_ITEM.findall(report))
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("the detailed router's metrics hold no DRC count")
    metric = metrics["detailedroute__route__drc_errors"]
    if not isinstance(metric, int) or metric != count:
        raise FlowError(f"the DRC report lists {count} violations and the metrics {metric}")
    return count


def antenna_violations(log):
    """Nets that break the antenna rule at the last check of the routing stage."""
    found = _ANTENNA.findall(log)
    if not found:
        raise FlowError("the routing log holds no antenna check")
    return int(found[-1])


def klayout_drc(database, log):
    """Violations of the kit's rule deck on the final GDS, the larger of the log's count and the report's items."""
    counts = _KLAYOUT_COUNT.findall(log)
    if not counts:
        raise FlowError("the KLayout DRC log holds no error count")
    try:
        root = ElementTree.fromstring(database)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC report does not parse: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None:
        raise FlowError("the KLayout DRC report is not a report database")
    items = len(root.findall("items/item"))
    return max(int(counts[-1]), items)


def summarise(corners, drc, antennas, gds_drc):
    """Bench figures and comment lines. corners maps each corner's name to its figures."""
    if sorted(corners) != sorted(CORNERS):
        raise FlowError(f"expected corners {CORNERS}, found {sorted(corners)}")
    electrical = sum(figures[name] for figures in corners.values() for name in ELECTRICAL)
    unconstrained = sum(1 - figures["constraints_clean"] for figures in corners.values())
    violations = drc + antennas + gds_drc + electrical + unconstrained
    setup = min(figures["setup_slack_ns"] for figures in corners.values())
    hold = min(figures["hold_slack_ns"] for figures in corners.values())
    lines = [
        f"violations = {violations}",
        f"setup_slack_ns = {setup:.4f}",
        f"hold_slack_ns = {hold:.4f}",
    ]
    for name in CORNERS:
        figures = corners[name]
        lines.append(
            f"# {name}: setup {figures['setup_slack_ns']:.4f} ns, hold {figures['hold_slack_ns']:.4f} ns, "
            f"failing endpoints {figures['setup_violations']} setup and {figures['hold_violations']} hold, "
            f"slew {figures['max_slew_violations']}, capacitance {figures['max_capacitance_violations']}, "
            f"fanout {figures['max_fanout_violations']}, check_setup {'clean' if figures['constraints_clean'] else 'NOT clean'}")
    figures = corners[CORNERS[0]]
    lines.append(f"# routing DRC {drc}, antenna nets {antennas}, KLayout DRC on the GDS {gds_drc}")
    lines.append(f"# cells {figures['cells']}, cell area {figures['cell_area_um2']:.1f} um2, "
                 f"core {figures['core_area_um2']:.1f} um2, utilisation "
                 f"{100 * figures['cell_area_um2'] / figures['core_area_um2']:.1f} %")
    return lines


def collect(out):
    """Figures of a flow run whose results, logs and reports are under out."""
    out = Path(out)
    logs = out / "logs" / STAGES
    reports = out / "reports" / STAGES
    try:
        metrics = json.loads((logs / "5_2_route.json").read_text())
        drc = routing_drc((reports / "5_route_drc.rpt").read_text(), metrics)
        antennas = antenna_violations((logs / "5_2_route.log").read_text())
        gds_drc = klayout_drc((out / "drc.lyrdb").read_text(), (out / "drc.log").read_text())
        corners = {name: corner_figures((out / f"timing_{name}.log").read_text(), name) for name in CORNERS}
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(str(error)) from None
    return summarise(corners, drc, antennas, gds_drc)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: flow_figures.py OUT")
    try:
        print("\n".join(collect(sys.argv[1])))
    except FlowError as error:
        sys.exit(f"flow figures: {error}")
