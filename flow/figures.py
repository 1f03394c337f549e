#!/usr/bin/env python3
"""Route violations and worst slack of the search logic, read from the stock flow's reports."""
import argparse
import re
import sys

CHECKS = {"setup": "max", "hold": "min"}

VIOLATION_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.")
SECTION = re.compile(r"^corner (\S+) (\S+)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_CORNER = re.compile(r"^Corner: (\S+)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$")


class FlowReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def route_violations(log_text, drc_text):
    counts = []
    done = False
    for line in log_text.splitlines():
        if "DRT-0199" in line:
            match = VIOLATION_COUNT.match(line)
            if not match:
                raise FlowReportError(f"unreadable violation count in the route log: {line!r}")
            if done:
                raise FlowReportError("a violation count follows the end of detailed routing")
            counts.append(int(match.group(1)))
        elif ROUTE_DONE.match(line):
            done = True
    if not counts:
        raise FlowReportError("the route log has no violation count")
    if not done:
        raise FlowReportError("the route log does not reach the end of detailed routing")

    # the last iteration's count must agree with the report that it wrote
    listed = 0
    for line in drc_text.splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line.startswith("\t"):
            raise FlowReportError(f"unreadable line in the route DRC report: {line!r}")
    if listed != counts[-1]:
        raise FlowReportError(f"the route log counts {counts[-1]} violations and its report lists {listed}")
    return listed


def corner_slacks(report_text, corners):
    sections = {}
    current = None
    for line in report_text.splitlines():
        match = SECTION.match(line)
        if match:
            corner, check = match.groups()
            if corner not in corners or check not in CHECKS:
                raise FlowReportError(f"unknown section in the slack report: {line!r}")
            if (corner, check) in sections:
                raise FlowReportError(f"section {corner} {check} appears twice")
            current = (corner, check)
            sections[current] = []
            continue
        if current is None:
            if line.strip():
                raise FlowReportError(f"text ahead of the first section: {line!r}")
            continue
        corner, check = current

        match = PATH_CORNER.match(line)
        if match and match.group(1) != corner:
            raise FlowReportError(f"a path of corner {match.group(1)} under {corner} {check}")
        match = PATH_TYPE.match(line)
        if match and match.group(1) != CHECKS[check]:
            raise FlowReportError(f"a {match.group(1)} path under {corner} {check}")
        if line.strip() == "No paths found.":
            raise FlowReportError(f"no timed path under {corner} {check}")

        if "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowReportError(f"unreadable slack line under {corner} {check}: {line!r}")
            value = float(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise FlowReportError(f"slack {value} marked {match.group(2)} under {corner} {check}")
            sections[current].append(value)

    slacks = {}
    for corner in corners:
        for check in CHECKS:
            values = sections.get((corner, check))
            if not values:
                raise FlowReportError(f"no slack under {corner} {check}")
            slacks[corner, check] = min(values)
    return slacks


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--slack-report", required=True)
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    options = parser.parse_args()

    try:
        violations = route_violations(read(options.route_log), read(options.drc_report))
        slacks = corner_slacks(read(options.slack_report), options.corners)
    except FlowReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for (corner, check), value in slacks.items():
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"worst_slack_ns = {min(slacks.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
