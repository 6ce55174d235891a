#!/usr/bin/env python3
# ==============================================================================
# flow_figures.py    Violations and worst slacks from the flow's reports
# ==============================================================================
"""Read the sequencer's route log, DRC report and timing reports.

The detailed router's last violation count must agree with the markers in
its DRC report, and the antenna check's last net count is added to it. Each
timing report is an OpenSTA report_checks listing, and the smallest slack
over all reports of a kind is kept. A missing file, a missing count or a
slack line that does not read stops the script with no figure.
"""

import argparse
import re
import sys
from pathlib import Path

ROUTED = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
MARKER = re.compile(r"^violation type:", re.MULTILINE)
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as err:
        raise ValueError(f"{path}: {err.strerror}") from err


def violations(route_log, drc_report):
    """Routing and antenna violations left after detailed route."""
    log = read(route_log)
    routed = ROUTED.findall(log)
    antenna = ANTENNA.findall(log)
    if not routed:
        raise ValueError(f"{route_log}: no violation count of the detailed router")
    if not antenna:
        raise ValueError(f"{route_log}: no antenna check")
    markers = len(MARKER.findall(read(drc_report)))
    if markers != int(routed[-1]):
        raise ValueError(f"{drc_report}: {markers} markers against "
                         f"{routed[-1]} violations in the route log")
    return int(routed[-1]) + int(antenna[-1])


def worst_slack(report):
    """Smallest slack of one report_checks listing, as (value, text)."""
    found = []
    for line in read(report).splitlines():
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ValueError(f"{report}: unreadable slack line: {line.strip()}")
        text, status = match.groups()
        value = float(text)
        if (status == "MET") != (value >= 0):
            raise ValueError(f"{report}: slack {text} marked {status}")
        found.append((value, text))
    if not found:
        raise ValueError(f"{report}: no timed path")
    return min(found)


def worst(reports):
    return min(worst_slack(report) for report in reports)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--setup", nargs="+", required=True)
    parser.add_argument("--hold", nargs="+", required=True)
    args = parser.parse_args()
    try:
        count = violations(args.route_log, args.drc_report)
        setup = worst(args.setup)
        hold = worst(args.hold)
    except ValueError as err:
        print(f"flow_figures: {err}", file=sys.stderr)
        return 1
    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup[1]}")
    print(f"hold_slack_ns = {hold[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
