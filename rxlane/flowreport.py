"""Figures from the ORFS flow's final reports: routing DRC, antenna and slack at each corner."""

import re
from pathlib import Path

DRC_REPORT = "5_route_drc.rpt"
ROUTE_LOG = "5_2_route.log"
ANTENNA_REPORT = "drt_antennas.log"
SLACK_REPORT = "6_corner_slack.rpt"
FINAL_LOG = "6_report.log"
CHECKS = ("setup", "hold")

DRC_TYPE = re.compile(r"^violation type: \S.*$")
DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox = \(|comment:)")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+\.\d+)$")
CELL_ROW = re.compile(r"^\s+([A-Z][\w -]*?)\s+(\d+)\s+\d+\.\d+\s*$")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def drc_violations(text):
    """Number of violations in the detailed router's DRC report; an empty report has none."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if DRC_TYPE.match(line):
            count += 1
        elif line.strip() and not (count and DRC_DETAIL.match(line)):
            raise ReportError(f"DRC report line {number} not understood: {line.strip()[:80]}")
    return count


def antenna_violations(text):
    """Net violations that the routing log's last antenna check found.

    Every check_antennas in the detailed routing step logs a count, and the last one checks the
    final routing, after any repair loop."""
    counts = [int(match[1]) for match in map(ANTENNA_NETS.search, text.splitlines()) if match]
    if not counts:
        raise ReportError("routing log has no antenna check")
    return counts[-1]


def corner_slack(text, corners):
    """{(corner, check): worst slack in ns} from the flow's per-corner slack report."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise ReportError(f"slack report line {number} not understood: {line.strip()[:80]}")
        key = (match[1], match[2])
        if key in found:
            raise ReportError(f"slack report gives {key[0]} {key[1]} twice")
        found[key] = float(match[3])
    wanted = {(corner, check) for corner in corners for check in CHECKS}
    if set(found) != wanted:
        missing = sorted(wanted - set(found))
        extra = sorted(set(found) - wanted)
        raise ReportError(f"slack report: missing {missing}, unexpected {extra}")
    return found


def cell_count(text):
    """Placed cells from report_cell_usage in the final log, less fill and tap cells."""
    rows = {}
    for line in text.splitlines():
        match = CELL_ROW.match(line)
        if match:
            rows[match[1]] = int(match[2])
    if "Total" not in rows:
        raise ReportError("final log has no cell usage total")
    return rows["Total"] - rows.get("Fill cell", 0) - rows.get("Tap cell", 0)


def figures(reports, logs, corners):
    """The flow's figures from its report and log folders."""
    slack = corner_slack(read(Path(reports) / SLACK_REPORT), corners)
    drc = drc_violations(read(Path(reports) / DRC_REPORT))
    read(Path(reports) / ANTENNA_REPORT)
    antenna = antenna_violations(read(Path(logs) / ROUTE_LOG))
    result = {
        "drc_violations": drc,
        "antenna_violations": antenna,
        "violations": drc + antenna,
        "setup_slack_ns": min(slack[corner, "setup"] for corner in corners),
        "hold_slack_ns": min(slack[corner, "hold"] for corner in corners),
        "cells": cell_count(read(Path(logs) / FINAL_LOG)),
    }
    for (corner, check), value in sorted(slack.items()):
        result[f"{check}_slack_{corner}_ns"] = value
    return result
