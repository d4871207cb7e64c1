#!/usr/bin/env python3
# ==============================================================================
# phase_margin.py
# Unity-gain frequency and phase margin of the loop bench
# ==============================================================================
"""Read the loop gain of each electrode (files loop_*.txt: frequency, real and
imaginary part, as ngspice's wrdata writes them) and print ugf_hz and pm_deg for
each, in file-name order. The crossing taken is the last one where the gain
falls through unity, and the phase is unwrapped from the lowest frequency.
"""

import math
import sys
from pathlib import Path

import run_folder

MIN_POINTS = 5


class LoopError(Exception):
    pass


# ==============================================================================
# Reading
# ==============================================================================

def read_loop(path):
    """Return [(frequency, complex gain)] of one file, frequencies rising."""
    points = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise LoopError(f"{path}:{number}: expected frequency, real and imaginary part")
        try:
            frequency, real, imaginary = map(float, words)
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(map(math.isfinite, (frequency, real, imaginary))):
            raise LoopError(f"{path}:{number}: value is not finite")
        if frequency <= 0 or points and frequency <= points[-1][0]:
            raise LoopError(f"{path}:{number}: frequencies must be positive and rising")
        points.append((frequency, complex(real, imaginary)))
    if len(points) < MIN_POINTS:
        raise LoopError(f"{path}: {len(points)} points, at least {MIN_POINTS} are needed")
    return points


# ==============================================================================
# Crossing
# ==============================================================================

def unwrapped_phase(gains):
    """Phase in degrees, continuous from the first point's principal value."""
    phases = [math.degrees(math.atan2(gains[0].imag, gains[0].real))]
    for gain in gains[1:]:
        step = math.degrees(math.atan2(gain.imag, gain.real)) - phases[-1]
        step -= 360.0 * round(step / 360.0)
        phases.append(phases[-1] + step)
    return phases


def margin(points):
    """(unity-gain frequency, phase margin in degrees) at the last falling crossing."""
    frequencies = [frequency for frequency, _ in points]
    gains = [gain for _, gain in points]
    if any(gain == 0 for gain in gains):
        raise LoopError("the loop gain is exactly zero at some frequency")
    levels = [20.0 * math.log10(abs(gain)) for gain in gains]
    phases = unwrapped_phase(gains)
    crossing = None
    for index in range(len(levels) - 1):
        if levels[index] >= 0.0 > levels[index + 1]:
            crossing = index
    if crossing is None:
        raise LoopError("the loop gain never falls through unity")
    low, high = crossing, crossing + 1
    share = levels[low] / (levels[low] - levels[high])
    log_frequency = math.log10(frequencies[low]) + share * (math.log10(frequencies[high]) - math.log10(frequencies[low]))
    phase = phases[low] + share * (phases[high] - phases[low])
    return 10.0 ** log_frequency, 180.0 + phase


def main(argv):
    code, results = run_folder.measure_each(argv, "loop_", lambda path: margin(read_loop(path)), LoopError)
    for name, (frequency, phase_margin) in results:
        print(f"electrode {name}")
        print(f"ugf_hz = {frequency:.6g}")
        print(f"pm_deg = {phase_margin:.6g}")
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv))
