#!/usr/bin/env python3
# ==============================================================================
# sweep_points.py
# Input steps of make sweep from START:STEP:STOP
# ==============================================================================
import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
LIMIT = 1e-6        # no input above 1 uA is meaningful for a 50 nA channel
MOST_POINTS = 101


def amps(text):
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([fpnum]?)A?\s*", text)
    if not match:
        raise ValueError(f"'{text}' is not a current (examples: 0, 5n, 2.5e-9)")
    return float(match[1]) * SCALE[match[2]]


def points(spec):
    parts = spec.split(":")
    if len(parts) != 3:
        raise ValueError(f"IIN='{spec}' must be START:STEP:STOP, for example 0:5n:50n")
    start, step, stop = map(amps, parts)
    if step <= 0 or stop <= start:
        raise ValueError(f"IIN='{spec}' needs STEP > 0 and STOP > START")
    if stop > LIMIT:
        raise ValueError(f"IIN='{spec}' goes above {LIMIT:g} A")
    count = int(round((stop - start) / step)) + 1
    if count < 3 or count > MOST_POINTS:
        raise ValueError(f"IIN='{spec}' gives {count} points; 3 to {MOST_POINTS} are allowed")
    return start, step, stop


def main(argv):
    if len(argv) != 2:
        print("usage: sweep_points.py START:STEP:STOP", file=sys.stderr)
        return 2
    try:
        start, step, stop = points(argv[1])
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"--at istart={start:g} --at istep={step:g} --at istop={stop:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
