#!/usr/bin/env python3
# ==============================================================================
# wake_band.py
# Wake-up time from EN to the electrode's 1 mV band
# ==============================================================================
"""Read each electrode's record (files wake_*.txt: time, electrode error against
its settled value, time again and EN, as ngspice's wrdata writes two vectors)
and print t_us for each, in file-name order: the time from EN's rising edge to
the last moment that the error is outside the band. A record that ends outside
the band prints its whole length after EN, which is less than the true time,
and settled = 0.
"""

import math
import sys
from pathlib import Path

import run_folder

BAND_V = 1e-3
MIN_POINTS = 5


class WakeError(Exception):
    pass


def read_record(path):
    """Return [(time, error, en)] with rising times."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise WakeError(f"{path}:{number}: expected time, error, time and EN")
        try:
            time, error, again, enable = map(float, words)
        except ValueError:
            raise WakeError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(map(math.isfinite, (time, error, again, enable))):
            raise WakeError(f"{path}:{number}: value is not finite")
        if time != again or rows and time <= rows[-1][0]:
            raise WakeError(f"{path}:{number}: times must rise and agree between the columns")
        rows.append((time, error, enable))
    if len(rows) < MIN_POINTS:
        raise WakeError(f"{path}: {len(rows)} points, at least {MIN_POINTS} are needed")
    return rows


def enable_time(rows):
    """Time of EN's first rising crossing of half its highest level."""
    half = max(enable for _, _, enable in rows) / 2
    if half <= 0:
        raise WakeError("EN never rises")
    for (time0, _, level0), (time1, _, level1) in zip(rows, rows[1:]):
        if level0 < half <= level1:
            return time0 + (half - level0) / (level1 - level0) * (time1 - time0)
    raise WakeError("EN never rises")


def wake_time(rows):
    """(time from EN to the last exit of the band in seconds, settled at the end)."""
    start = enable_time(rows)
    after = [(time, error) for time, error, _ in rows if time >= start]
    if not after:
        raise WakeError("the record ends before EN rises")
    if abs(after[-1][1]) > BAND_V:
        return after[-1][0] - start, False
    last = start
    for (time0, error0), (time1, error1) in zip(after, after[1:]):
        if abs(error0) > BAND_V >= abs(error1):
            share = (abs(error0) - BAND_V) / (abs(error0) - abs(error1))
            last = time0 + share * (time1 - time0)
    return last - start, True


def main(argv):
    code, results = run_folder.measure_each(argv, "wake_", lambda path: wake_time(read_record(path)), WakeError)
    for name, (seconds, settled) in results:
        print(f"electrode {name}")
        print(f"t_us = {seconds * 1e6:.6g}")
        print(f"settled = {int(settled)}")
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv))
