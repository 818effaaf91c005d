#!/usr/bin/env python3
"""Controller flow figures."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROUTE_METRIC = "detailedroute__route__drc_errors"
SLACK_NAMES = ("setup_slack_ns", "hold_slack_ns")


class FigureError(Exception):
    pass


def route_violations(path):
    """Return the final detailed-route violation count from the route step's metrics."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: {error}") from error
    count = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FigureError(f"{path}: no count under {ROUTE_METRIC}")
    return count


def corner_slacks(path):
    """Return the setup and hold slack that corner_slack.tcl printed, in ns."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{path}: {error}") from error
    slacks = {}
    for name in SLACK_NAMES:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FigureError(f"{path}: {len(values)} lines of {name}, expected one")
        try:
            value = float(values[0])
        except ValueError as error:
            raise FigureError(f"{path}: {name} = {values[0]} is not a number") from error
        # OpenSTA gives a huge slack where no path is timed
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FigureError(f"{path}: {name} = {values[0]}, no path timed")
        slacks[name] = value
    return slacks


def flow_figures(route_json, slow_log, fast_log):
    slow = corner_slacks(slow_log)
    fast = corner_slacks(fast_log)
    return {
        "route_violations": route_violations(route_json),
        "setup_slack_slow_ns": slow["setup_slack_ns"],
        "setup_slack_fast_ns": fast["setup_slack_ns"],
        "hold_slack_slow_ns": slow["hold_slack_ns"],
        "hold_slack_fast_ns": fast["hold_slack_ns"],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("route_json", help="the route step's metrics (5_2_route.json)")
    parser.add_argument("slow_log", help="corner_slack.tcl's log at the slow corner")
    parser.add_argument("fast_log", help="corner_slack.tcl's log at the fast corner")
    arguments = parser.parse_args()
    try:
        figures = flow_figures(arguments.route_json, arguments.slow_log, arguments.fast_log)
    except FigureError as error:
        print(f"flow figures unread: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
