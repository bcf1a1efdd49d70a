#!/usr/bin/env python3
"""Violations and worst slack of the controller's routed layout, from the flow's own reports."""
import argparse
import json
import math
import re
import sys
from pathlib import Path

DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"
CHECKS = ("setup", "hold")
TIMING_LINE = re.compile(r"(\S+) (setup|hold) (-?\d+(?:\.\d+)?)")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def count(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"the route metrics give {key} as {value!r}, not a count")
    return value


def route_violations(text):
    """Routing DRC errors and antenna-violating nets after the last repair."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError("the route metrics are not a JSON object")
    return count(metrics, DRC_METRIC), count(metrics, ANTENNA_METRIC)


def corner_slacks(text, corners):
    """{(corner, check): slack in ns}, with setup and hold at every corner named."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = TIMING_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unreadable timing line: {line!r}")
        key = (match.group(1), match.group(2))
        if key in slacks:
            raise FlowError(f"{key[1]} at {key[0]} is given twice")
        slacks[key] = float(match.group(3))
    missing = [f"{check} at {corner}" for corner in corners for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"the timing report lacks {', '.join(missing)}")
    unknown = sorted({corner for corner, _ in slacks} - set(corners))
    if unknown:
        raise FlowError(f"the timing report names other corners: {', '.join(unknown)}")
    if not all(math.isfinite(value) for value in slacks.values()):
        raise FlowError("the timing report holds a slack that is not finite")
    return slacks


def figures(metrics_text, timing_text, corners):
    drc, antenna = route_violations(metrics_text)
    slacks = corner_slacks(timing_text, corners)
    lines = [
        ("route_drc_errors", drc),
        ("antenna_nets", antenna),
        ("violations", drc + antenna),
    ]
    for check in CHECKS:
        for corner in corners:
            lines.append((f"{check}_slack_{corner}_ns", slacks[(corner, check)]))
        lines.append((f"{check}_slack_ns", min(slacks[(corner, check)] for corner in corners)))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--metrics", required=True, help="metrics JSON of the detailed-route step (5_2_route.json)")
    parser.add_argument("--timing", required=True, help="worst slack at each corner, from the final report")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    args = parser.parse_args(argv)
    try:
        lines = figures(read_text(args.metrics), read_text(args.timing), args.corners)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
