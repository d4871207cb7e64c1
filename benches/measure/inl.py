#!/usr/bin/env python3
# ==============================================================================
# inl.py
# Best-fit line and INL of the input sweep
# ==============================================================================

import math
import os
import re
import sys

FULL_SCALE_NA = 50.0

LINE = re.compile(r"^\s*sweep_(iin_na|swing_v)_(\d+)\s*=(.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NON_FINITE = re.compile(r"[-+]?(nan|inf|infinity)", re.IGNORECASE)


class SweepError(Exception):
    pass


# ==============================================================================
# Log reading
# ==============================================================================

def parse_value(text, name):
    text = text.strip()
    if NUMBER.fullmatch(text) and math.isfinite(float(text)):
        return float(text)
    if NUMBER.fullmatch(text) or NON_FINITE.fullmatch(text):
        raise SweepError(f"{name} is not finite ({text})")
    raise SweepError(f"{name} is not a number ({text!r})")


def read_points(text):
    """Return the (input in nA, swing in V) pairs of a log, in index order."""
    columns = {"iin_na": {}, "swing_v": {}}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        column, index, value = match.groups()
        name = f"sweep_{column}_{index}"
        key = int(index)
        if key in columns[column]:
            raise SweepError(f"{name} is printed twice")
        columns[column][key] = parse_value(value, name)

    currents, swings = columns["iin_na"], columns["swing_v"]
    unpaired = sorted(set(currents) ^ set(swings))
    if unpaired:
        key = unpaired[0]
        lack = "swing_v" if key in currents else "iin_na"
        raise SweepError(f"point {key:02d} has no sweep_{lack}")
    if len(currents) < 3:
        raise SweepError(f"{len(currents)} sweep points, a line fit needs at least 3")
    return [(currents[key], swings[key]) for key in sorted(currents)]


# ==============================================================================
# Line fit
# ==============================================================================

def fit(points):
    """Least-squares line of swing against input: (gain V/nA, offset V, INL %FS)."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in points)
    if sxx == 0.0:
        raise SweepError("every point has the same input current")
    gain = sxy / sxx
    offset = mean_y - gain * mean_x

    # full scale is the fitted swing change over 0 to 50 nA, whatever the sweep
    full_scale = abs(gain) * FULL_SCALE_NA
    if full_scale == 0.0:
        raise SweepError("the fitted line is flat, so full scale is zero")
    worst = max(abs(y - (offset + gain * x)) for x, y in points)
    return gain, offset, 100.0 * worst / full_scale


# ==============================================================================
# Main
# ==============================================================================

def main(argv):
    if len(argv) > 2:
        raise SweepError("usage: inl.py [RUN_LOG]")
    if len(argv) == 2:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        raise SweepError("no log: give its path or set SIGNOFF_DIR")
    try:
        with open(path, encoding="utf-8", errors="replace") as log:
            text = log.read()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None

    gain, offset, inl = fit(read_points(text))
    print(f"inl_pct_fs = {inl:.6g}")
    print(f"gain_mv_per_na = {gain * 1e3:.6g}")
    print(f"offset_mv = {offset * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except SweepError as error:
        print(f"inl.py: {error}", file=sys.stderr)
        sys.exit(1)
