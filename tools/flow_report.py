#!/usr/bin/env python3
"""Figures of the stock flow's reports"""

import re
import sys

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
ROUTE_DONE = "Complete detail routing"
VIOLATIONS = re.compile(r"Number of violations = (\S+?)\.?$")
SLACK = re.compile(r"^worst slack (max|min) (.*)$")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def route_violations(text):
    # Take the count of the last iteration, from a route that finished after it
    count = None
    finished = False
    for line in text.splitlines():
        match = VIOLATIONS.search(line.strip())
        if match:
            count = match.group(1)
            finished = False
        elif ROUTE_DONE in line:
            finished = True
    if count is None:
        raise ReportError("no violation count in the route log")
    if not finished:
        raise ReportError("detailed routing did not complete")
    if not re.fullmatch(r"\d+", count):
        raise ReportError(f"unreadable violation count '{count}'")
    return int(count)


def worst_slack(text):
    slacks = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in slacks:
            raise ReportError(f"worst {kind} slack given twice")
        if not re.fullmatch(NUMBER, value.strip()):
            raise ReportError(f"unreadable worst {kind} slack '{value.strip()}'")
        slacks[kind] = float(value)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ReportError(f"no worst {kind} slack in the timing report")
    return min(slacks.values())


def figures(route_log, slow_report, fast_report):
    return {
        "route_violations": route_violations(read(route_log)),
        "slow_slack_ns": worst_slack(read(slow_report)),
        "fast_slack_ns": worst_slack(read(fast_report)),
    }


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: flow_report.py ROUTE_LOG SLOW_REPORT FAST_REPORT")
    try:
        values = figures(*argv[1:])
    except ReportError as error:
        sys.exit(f"flow_report: {error}")
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
