#!/usr/bin/env python3
"""Print the sequencer flow's figures from its reports.

usage: figures.py 6_report.json 5_2_route.json FINAL.log PIN_LABEL.lyrdb
"""

import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree

SLACK_KEYS = ("finish__timing__setup__ws", "finish__timing__hold__ws")
VIOLATION_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
UNROUTED = re.compile(r"unrouted_nets\s*=\s*(.*)")
TOP_CELL = "menbias_seq"


class FigureError(Exception):
    pass


def load_metrics(path):
    try:
        with open(path) as source:
            metrics = json.load(source)
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FigureError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key):
    if key not in metrics:
        raise FigureError(f"no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{key} is {value!r}, not a number")
    return float(value)


def count(metrics, key):
    value = number(metrics, key)
    if value < 0 or value != int(value):
        raise FigureError(f"{key} is {value!r}, not a count")
    return int(value)


def worst_slack(report):
    return min(number(report, key) for key in SLACK_KEYS)


def route_violations(route):
    return sum(count(route, key) for key in VIOLATION_KEYS)


def unrouted_nets(text):
    found = [match.group(1).strip() for line in text.splitlines()
             if (match := UNROUTED.fullmatch(line.strip()))]
    if len(found) != 1:
        raise FigureError(f"{len(found)} lines give unrouted_nets, not one")
    if not found[0].isdigit():
        raise FigureError(f"unrouted_nets is {found[0]!r}, not a count")
    return int(found[0])


# KLayout's report database holds one item for each marker, or one for several with a
# multiplicity above 1.
def pin_markers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FigureError(f"{path}: {error}") from None
    if root.tag != "report-database":
        raise FigureError(f"{path}: not a KLayout report database")
    top_cell = root.findtext("top-cell")
    if top_cell != TOP_CELL:
        raise FigureError(f"{path}: the report is for cell {top_cell!r}, not {TOP_CELL}")
    items = root.find("items")
    if items is None:
        raise FigureError(f"{path}: no list of items")

    markers = 0
    for item in items:
        if item.tag != "item":
            raise FigureError(f"{path}: {item.tag} among the items")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise FigureError(f"{path}: an item with multiplicity {multiplicity!r}")
        markers += int(multiplicity)
    return markers


def figures(report_path, route_path, final_path, pins_path):
    report = load_metrics(report_path)
    slacks = [number(report, key) for key in SLACK_KEYS]
    violations = route_violations(load_metrics(route_path))
    try:
        with open(final_path) as source:
            violations += unrouted_nets(source.read())
    except OSError as error:
        raise FigureError(f"{final_path}: {error}") from None
    markers = pin_markers(pins_path)
    return slacks, violations + markers, markers


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        (setup, hold), violations, markers = figures(*argv[1:])
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"slack_ns = {min(setup, hold):.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"pin_markers = {markers}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
