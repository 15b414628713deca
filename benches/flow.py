#!/usr/bin/env python3
# ==============================================================================
# flow.py : routed violations and corner slack of the logic
# ==============================================================================
"""Reads the reports that `make flow` left under build/flow: the detailed
router's violation count and the worst setup and hold slack of each corner,
timed after extraction with the 5 % derate of the constraints. Prints each
corner's slack, then route_violations, setup_slack_ns and hold_slack_ns, the
worst of the slow and fast corners. Exits non-zero when a report is missing,
empty, garbled or older than the sources of the flow."""

import glob
import json
import math
import os
import re
import sys

ROOT    = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
WORK    = os.path.join("build", "flow")
LOGS    = os.path.join(WORK, "logs", "sky130hd", "cmd_logic", "base")
REPORTS = os.path.join(WORK, "reports", "sky130hd", "cmd_logic", "base")

ROUTE_METRICS = os.path.join(LOGS, "5_2_route.json")
FINAL_METRICS = os.path.join(LOGS, "6_report.json")
CORNER_SLACK  = os.path.join(REPORTS, "6_corner_slack.rpt")
SOURCES       = ["rtl/*.sv", "flow/cmd_logic/*"]

CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")

ROUTE_KEY = "detailedroute__route__drc_errors"
DIE_KEY   = "finish__design__die__area"
CELLS_KEY = "finish__design__instance__count__stdcell"

SLACK_LINE = re.compile(r"^(\S+)\s+(\S+)\s+(-?\d+(?:\.\d+)?)$")


class ReportError(Exception):
    """A report that is missing, empty, garbled or stale."""


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def metric(text, key, name):
    """One numeric metric of an ORFS JSON metrics file."""
    if not text.strip():
        raise ReportError(f"{name} is empty")
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{name} is not JSON ({error})") from error
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"{name} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{name} gives {key} = {value!r}")
    return value


def route_violations(text, name="route metrics"):
    """Violations left by the detailed router, a whole count."""
    value = metric(text, ROUTE_KEY, name)
    if value != int(value) or value < 0:
        raise ReportError(f"{name} gives {ROUTE_KEY} = {value!r}, not a count")
    return int(value)


def corner_slack(text, name="corner slack report"):
    """{(corner, check): slack in ns}, each of the slow and fast corners'
    setup and hold slack exactly once."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = SLACK_LINE.match(line)
        if not match or match.group(1) not in CORNERS or match.group(2) not in CHECKS:
            raise ReportError(f"{name}: unreadable line {line!r}")
        key = (match.group(1), match.group(2))
        if key in found:
            raise ReportError(f"{name}: {key[0]} {key[1]} given twice")
        found[key] = float(match.group(3))
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in found]
    if missing:
        raise ReportError(f"{name}: no {', '.join(missing)} slack")
    return found


def worst(slacks, check):
    """Worst slack of one check over the corners."""
    return min(slacks[(corner, check)] for corner in CORNERS)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read(path):
    full = os.path.join(ROOT, path)
    if not os.path.isfile(full):
        raise ReportError(f"{path} is missing (make flow)")
    with open(full) as handle:
        return handle.read()


def check_fresh(path):
    """The report must be newer than every source of the flow."""
    made = os.path.getmtime(os.path.join(ROOT, path))
    for pattern in SOURCES:
        for source in glob.glob(os.path.join(ROOT, pattern)):
            if os.path.getmtime(source) > made:
                raise ReportError(f"{path} is older than {os.path.relpath(source, ROOT)} (make flow)")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    for path in (ROUTE_METRICS, FINAL_METRICS, CORNER_SLACK):
        read(path)
        check_fresh(path)
    violations = route_violations(read(ROUTE_METRICS), ROUTE_METRICS)
    slacks = corner_slack(read(CORNER_SLACK), CORNER_SLACK)
    die = metric(read(FINAL_METRICS), DIE_KEY, FINAL_METRICS)
    cells = metric(read(FINAL_METRICS), CELLS_KEY, FINAL_METRICS)

    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}")
    print(f"die_area_um2 = {die:.1f}")
    print(f"cell_count = {int(cells)}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        sys.exit(f"flow: {error}")
