#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_report.py      Slack and violations of the sequencer flow
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from collections import Counter

CORNER_LINE = re.compile(r"^corner = (\S+)\s*$")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
CHECK_WARNING = re.compile(r"^(Warning|Error)\b")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
CELL_LINE = re.compile(r"^\s*(sg13g2_\w+)\s+\S+\s*\(")


class ReportError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {what} {path}: {error.strerror}")


# ---- timing -----------------------------------------------------------------------

def read_timing(path):
    """Return (corner, setup slack, hold slack) in ns from one corner's report."""
    corners = []
    slack = {"max": [], "min": []}
    for number, line in enumerate(read_text(path, "timing report").splitlines(), 1):
        if CHECK_WARNING.match(line):
            raise ReportError(f"{path}:{number}: {line.strip()}")
        match = CORNER_LINE.match(line)
        if match:
            corners.append(match.group(1))
            continue
        match = SLACK_LINE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ReportError(f"{path}:{number}: unparsed slack '{match.group(2)}'")
            if not math.isfinite(value) or abs(value) >= 1e29:
                raise ReportError(f"{path}:{number}: slack {match.group(2)} means no path was timed")
            slack[match.group(1)].append(value)

    if len(corners) != 1:
        raise ReportError(f"{path}: expected one 'corner =' line, found {len(corners)}")
    for kind, name in (("max", "setup"), ("min", "hold")):
        if len(slack[kind]) != 1:
            raise ReportError(f"{path}: expected one 'worst slack {kind}' line ({name}), found {len(slack[kind])}")
    return corners[0], slack["max"][0], slack["min"][0]


def worst_slack(paths, corners):
    found = {}
    for path in paths:
        corner, setup, hold = read_timing(path)
        if corner in found:
            raise ReportError(f"{path}: corner {corner} is reported twice")
        found[corner] = (setup, hold)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise ReportError(f"no timing report of corner {' '.join(missing)}")
    return found


# ---- routing ------------------------------------------------------------------------

def route_violations(path):
    text = read_text(path, "route metrics")
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}:{error.lineno}: garbled JSON, {error.msg}")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: no count '{key}'")
        total += value
    return total


# ---- netlists -----------------------------------------------------------------------

def cell_counts(path):
    counts = Counter(match.group(1) for line in read_text(path, "netlist").splitlines()
                     if (match := CELL_LINE.match(line)))
    if not counts:
        raise ReportError(f"{path}: no sg13g2 cell instances")
    return counts


def describe(counts):
    return ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items())) or "none"


# ---- main ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the slack and violations of the sequencer flow.")
    parser.add_argument("--timing", nargs="+", required=True, help="one timing report a corner")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"], help="corners that must be reported")
    parser.add_argument("--route", required=True, help="metrics JSON of detailed routing")
    parser.add_argument("--synthesised", help="netlist that the flow was given")
    parser.add_argument("--routed", help="netlist that the flow wrote")
    arguments = parser.parse_args(argv)

    try:
        slack = worst_slack(arguments.timing, arguments.corners)
        violations = route_violations(arguments.route)
        if arguments.synthesised and arguments.routed:
            given = cell_counts(arguments.synthesised)
            routed = cell_counts(arguments.routed)
    except ReportError as error:
        print(f"flow_report: error: {error}", file=sys.stderr)
        return 1

    for corner in arguments.corners:
        setup, hold = slack[corner]
        print(f"flow: {corner} corner, setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    if arguments.synthesised and arguments.routed:
        print(f"flow: cells added to the synthesised netlist: {describe(routed - given)}")
        print(f"flow: cells removed from the synthesised netlist: {describe(given - routed)}")

    print(f"setup_slack_ns = {min(slack[corner][0] for corner in arguments.corners):.4f}")
    print(f"hold_slack_ns = {min(slack[corner][1] for corner in arguments.corners):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
