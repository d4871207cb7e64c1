#!/usr/bin/env python3
# ==============================================================================
# figures.py
# Slack, violations, derate and leakage from the flow's logs
# ==============================================================================

import math
import re
import sys
from decimal import Decimal, InvalidOperation

VDD_DIG_V = 1.2

# OpenSTA prints a slack of 1e30 when no path is timed
UNTIMED_NS = 1e29

SLACK = re.compile(r"^corner_slack\s+(\S+)\s+(setup|hold)\s+(\S+)\s+(\S+)\s*$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
POWER_MARK = "power_down_report typ"


class FlowError(Exception):
    pass


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{name} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise FlowError(f"{name} is not finite ({text})")
    return value


# ==============================================================================
# Slack
# ==============================================================================

def read_slack(text):
    """{(corner, check): slack in ns} from the hook's corner_slack lines."""
    slack = {}
    for line in text.splitlines():
        if not line.startswith("corner_slack"):
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"unreadable slack line: {line.strip()!r}")
        corner, check, value, unit = match.groups()
        name = f"{check} slack at {corner}"
        if unit != "ns":
            raise FlowError(f"{name} is in {unit}, not ns")
        if (corner, check) in slack:
            raise FlowError(f"{name} is printed twice")
        slack[(corner, check)] = number(value, name)
    return slack


def corner_slack(slack, corner, check):
    name = f"{check} slack at {corner}"
    if (corner, check) not in slack:
        raise FlowError(f"no {name} in the final report")
    value = slack[(corner, check)]
    if abs(value) >= UNTIMED_NS:
        raise FlowError(f"{name} is {value:g}, so no path is timed")
    return value


# ==============================================================================
# Routing violations
# ==============================================================================

def read_violations(text):
    """The count on the last DRT-0199 line of the detailed-routing log."""
    lines = [line for line in text.splitlines() if "DRT-0199" in line]
    if not lines:
        raise FlowError("no DRT-0199 line in the routing log")
    match = VIOLATIONS.search(lines[-1])
    if not match:
        raise FlowError(f"unreadable DRT-0199 line: {lines[-1].strip()!r}")
    return int(match.group(1))


# ==============================================================================
# Derate
# ==============================================================================

def derate_factor(line):
    """(early, late, factor) of one set_timing_derate line."""
    words = line.split()[1:]
    flags = [word for word in words if word.startswith("-")]
    values = [word for word in words if not word.startswith(("-", "[", "{"))]
    if not values:
        raise FlowError(f"no factor in {line.strip()!r}")
    try:
        factor = Decimal(values[0])
    except InvalidOperation:
        raise FlowError(f"derate factor is not a number ({values[0]!r})") from None
    if not factor.is_finite() or factor <= 0:
        raise FlowError(f"derate factor {values[0]} is out of range")

    # a line with neither flag sets both
    early = "-early" in flags or "-late" not in flags
    late = "-late" in flags or "-early" not in flags
    return early, late, factor


def read_derate(text):
    """Smallest early or late derate of the final SDC, in percent."""
    margins = {"early": [], "late": []}
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        early, late, factor = derate_factor(line)
        if early:
            margins["early"].append((1 - factor) * 100)
        if late:
            margins["late"].append((factor - 1) * 100)
    for side, found in margins.items():
        if not found:
            raise FlowError(f"no {side} derate in the final SDC")
    return min(margins["early"] + margins["late"])


# ==============================================================================
# Power-down leakage
# ==============================================================================

def read_leakage(text):
    """Total leakage in W of the report_power that follows the hook's mark."""
    lines = text.splitlines()
    marks = [index for index, line in enumerate(lines) if line.strip() == POWER_MARK]
    if len(marks) != 1:
        raise FlowError(f"{len(marks)} power reports at the typical corner, expected 1")

    header = False
    for line in lines[marks[0] + 1:]:
        if "(Watts)" in line:
            header = True
        if line.startswith("Total"):
            if not header:
                raise FlowError("the power report has no (Watts) header")
            words = line.split()
            if len(words) != 6 or not words[5].endswith("%"):
                raise FlowError(f"unreadable power total: {line.strip()!r}")
            leakage = number(words[3], "leakage power")
            if leakage < 0:
                raise FlowError(f"leakage power is negative ({words[3]})")
            return leakage
    raise FlowError("no Total line in the power report")


# ==============================================================================
# Main
# ==============================================================================

def read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as log:
            return log.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def main(argv):
    if len(argv) != 4:
        raise FlowError("usage: figures.py REPORT_LOG ROUTE_LOG FINAL_SDC")
    report, route, sdc = (read(path) for path in argv[1:])

    slack = read_slack(report)
    figures = [
        ("setup_slack_ns", f"{corner_slack(slack, 'slow', 'setup'):.4f}"),
        ("hold_slack_ns", f"{corner_slack(slack, 'fast', 'hold'):.4f}"),
        ("setup_slack_fast_ns", f"{corner_slack(slack, 'fast', 'setup'):.4f}"),
        ("hold_slack_slow_ns", f"{corner_slack(slack, 'slow', 'hold'):.4f}"),
        ("violations", f"{read_violations(route)}"),
        ("derate_pct", f"{read_derate(sdc).normalize():f}"),
        ("i_leak_seq_na", f"{read_leakage(report) / VDD_DIG_V * 1e9:.4g}"),
    ]

    # every figure is read before the first is printed
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FlowError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        sys.exit(1)
