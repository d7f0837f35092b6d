"""Violations and worst slacks of the sequencer's OpenROAD run."""

import argparse
import json
import math
import re
import sys

ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SLACK_LINE = re.compile(r"(\w+) (setup|hold)_slack_ns = (\S+)")
DIE_LINE = re.compile(r"die_um = \S+ x \S+")

# OpenSTA gives a huge slack where no path is timed
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


def violations(metrics):
    total = 0
    for key in ROUTE_COUNTS:
        count = metrics.get(key)
        if type(count) is not int or count < 0:
            raise FlowError(f"route metrics: {key} is {count!r}, not a count")
        total += count
    return total


def worst_slacks(text):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or DIE_LINE.fullmatch(line):
            continue
        match = SLACK_LINE.fullmatch(line)
        if not match:
            raise FlowError(f"slack report line {number} not understood: {line!r}")
        corner, check, value = match.groups()
        if corner not in CORNERS:
            raise FlowError(f"slack report line {number}: unknown corner {corner}")
        if (corner, check) in found:
            raise FlowError(f"slack report line {number}: {corner} {check} given twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"slack report line {number}: {value!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= UNTIMED_NS:
            raise FlowError(f"slack report line {number}: {corner} {check} slack {value} means no timed path")
        found[corner, check] = slack

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise FlowError(f"slack report lacks {', '.join(missing)}")
    return {check: min(found[corner, check] for corner in CORNERS) for check in CHECKS}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the sequencer's OpenROAD run")
    parser.add_argument("route_metrics", help="the flow's 5_2_route.json")
    parser.add_argument("slack_report", help="sequencer_slack.txt written by flow/slack.tcl")
    args = parser.parse_args(argv)
    try:
        with open(args.route_metrics) as file:
            metrics = json.load(file)
        if not isinstance(metrics, dict):
            raise FlowError(f"{args.route_metrics}: not a table of metrics")
        with open(args.slack_report) as file:
            slacks = worst_slacks(file.read())
        count = violations(metrics)
    except (OSError, ValueError, FlowError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"violations = {count}")
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
