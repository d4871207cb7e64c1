#!/usr/bin/env python3
# ==============================================================================
# noise.py
# Frame noise at VOUT from the noise bench
# ==============================================================================

import math
import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
WINDOW = 100e-6
MIN_POINTS = 10

TERMS = ("kelvin", "r_iso", "r_s", "c_dl", "c_int", "g_cds",
         "c_clamp", "g_clamp", "c_tg", "g_tg")


class NoiseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------
def read_spectrum(path):
    """Return frequency (Hz) and power density (V^2/Hz) from a two-column file."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as err:
        raise NoiseError(f"{path}: {err.strerror}") from None

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            row = [float(field) for field in fields]
        except ValueError:
            raise NoiseError(f"{path}:{number}: expected frequency and density, "
                             f"got {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise NoiseError(f"{path}:{number}: value is not finite")
        rows.append(row)

    if len(rows) < MIN_POINTS:
        raise NoiseError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    freq, density = np.array(rows).T
    if freq[0] < 0:
        raise NoiseError(f"{path}: negative frequency {freq[0]:g}")
    step = np.flatnonzero(np.diff(freq) <= 0)
    if step.size:
        raise NoiseError(f"{path}: frequency does not increase after {freq[step[0]]:g} Hz")
    below = np.flatnonzero(density < 0)
    if below.size:
        raise NoiseError(f"{path}: negative density at {freq[below[0]]:g} Hz")
    return freq, density


def read_terms(path):
    """Return the bench's scalars from `name = value` lines."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as err:
        raise NoiseError(f"{path}: {err.strerror}") from None

    terms = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, sign, value = line.partition("=")
        try:
            if not sign:
                raise ValueError
            terms[name.strip()] = float(value)
        except ValueError:
            raise NoiseError(f"{path}:{number}: expected name = number, "
                             f"got {line.strip()!r}") from None

    missing = [name for name in TERMS if name not in terms]
    if missing:
        raise NoiseError(f"{path}: missing {', '.join(missing)}")
    bad = [name for name in TERMS if not terms[name] > 0 or not math.isfinite(terms[name])]
    if bad:
        raise NoiseError(f"{path}: not a positive number: {', '.join(bad)}")
    return terms


# ------------------------------------------------------------------------------
# Weighted integral
# ------------------------------------------------------------------------------
def band_variance(freq, density):
    """Integral of a density taken as linear between points and flat below."""
    head = density[0] * freq[0]
    return head + float(np.sum((density[:-1] + density[1:]) * np.diff(freq) / 2))


def cds_variance(freq, density, window=WINDOW):
    """Variance of x(t + window) - x(t) for a one-sided density of x.

    The density is taken as linear between points, flat from zero up to the
    first point and zero above the last. The weight 4 sin^2(pi f T) is
    integrated in closed form on each interval, so the result does not depend
    on how the points fall against its ripple.
    """
    omega = 2 * math.pi * window
    start, stop = freq[:-1], freq[1:]
    low, high = density[:-1], density[1:]
    slope = (high - low) / (stop - start)

    flat = (low + high) * (stop - start)
    ripple = (high * np.sin(omega * stop) - low * np.sin(omega * start)) / omega \
        + slope * (np.cos(omega * stop) - np.cos(omega * start)) / omega ** 2
    head = 2 * density[0] * (freq[0] - math.sin(omega * freq[0]) / omega)
    return head + float(np.sum(flat - 2 * ripple))


# ------------------------------------------------------------------------------
# Frame figures
# ------------------------------------------------------------------------------
def frame_noise(loop, electrode, vclamp, follower, terms):
    """Return the figures in uV rms at VOUT, and supporting values."""
    kt = BOLTZMANN * terms["kelvin"]
    charge_gain = terms["g_cds"] / terms["c_int"]

    electrode_var = cds_variance(*electrode)
    loop_var = cds_variance(*loop)
    if loop_var < electrode_var * (1 - 1e-6):
        raise NoiseError("the whole loop is quieter than its electrode share")
    # The loop's other noise is booked to the OTA, as its bias and Mn add little.
    electrode_fc = 1e15 * terms["c_dl"] * math.sqrt(electrode_var)
    electrode = 1e6 * terms["c_dl"] * math.sqrt(electrode_var) * charge_gain
    ota = 1e6 * terms["c_dl"] * math.sqrt(max(loop_var - electrode_var, 0.0)) * charge_gain

    tau = (terms["r_iso"] + terms["r_s"]) * terms["c_dl"]
    formula = 1e6 * math.sqrt(2 * kt * terms["c_dl"] * (1 - math.exp(-WINDOW / tau))) \
        * charge_gain

    tg = 1e6 * math.sqrt(kt * terms["c_tg"]) * terms["g_tg"]
    clamp = 1e6 * math.sqrt(kt * terms["c_clamp"]) * terms["g_clamp"]
    budgeted = math.sqrt(electrode ** 2 + ota ** 2 + tg ** 2 + clamp ** 2)

    # The clamp level frozen on H and the follower's own noise in the hold
    # phase are sampled once, so they take the whole band without weighting.
    follower_gain = terms["g_clamp"] * terms["c_clamp"]
    level = 1e6 * math.sqrt(band_variance(*vclamp)) * follower_gain
    buffer = 1e6 * math.sqrt(band_variance(*follower))
    out = math.sqrt(budgeted ** 2 + level ** 2 + buffer ** 2)

    return {
        "electrode_uv": electrode,
        "electrode_formula_uv": formula,
        "ota_uv": ota,
        "tg_uv": tg,
        "clamp_uv": clamp,
        "vclamp_uv": level,
        "follower_uv": buffer,
        "budgeted_uv": budgeted,
        "out_uv": out,
        "electrode_fc": electrode_fc,
        "tau_e_us": 1e6 * tau,
        "c_int_pf": 1e12 * terms["c_int"],
        "cds_gain": terms["g_cds"],
    }


# The bench writes its files into its run folder, which sign-off names in
# SIGNOFF_DIR. By hand the folder is the argument.
def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("usage: noise.py RUNDIR (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2

    try:
        loop = read_spectrum(os.path.join(folder, "noise_loop.txt"))
        electrode = read_spectrum(os.path.join(folder, "noise_electrode.txt"))
        vclamp = read_spectrum(os.path.join(folder, "noise_vclamp.txt"))
        follower = read_spectrum(os.path.join(folder, "noise_follower.txt"))
        terms = read_terms(os.path.join(folder, "noise_terms.txt"))
        figures = frame_noise(loop, electrode, vclamp, follower, terms)
    except NoiseError as err:
        print(f"noise.py: {err}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
