#!/usr/bin/env python3
"""Print the sequencer flow's figures from its reports.

usage: figures.py 6_report.json 5_2_route.json FINAL.log
"""

import json
import math
import re
import sys

SLACK_KEYS = ("finish__timing__setup__ws", "finish__timing__hold__ws")
VIOLATION_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
UNROUTED = re.compile(r"unrouted_nets\s*=\s*(.*)")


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


def figures(report_path, route_path, final_path):
    slack = worst_slack(load_metrics(report_path))
    violations = route_violations(load_metrics(route_path))
    try:
        with open(final_path) as source:
            violations += unrouted_nets(source.read())
    except OSError as error:
        raise FigureError(f"{final_path}: {error}") from None
    return slack, violations


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        slack, violations = figures(*argv[1:])
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"slack_ns = {slack:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
