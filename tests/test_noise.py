# ==============================================================================
# test_noise.py
# Tests of the frame noise integral
# ==============================================================================

import importlib.util
import math
import os
import shutil
from pathlib import Path

import pytest

from scriptrun import figures, run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure" / "noise.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("noise", SCRIPT)
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)

WINDOW = 100e-6
KT = 1.380649e-23 * 300.15


def run(*args, signoff_dir=None):
    return run_script(SCRIPT, *args, signoff_dir=signoff_dir)


def run_folder(folder, loop="noise_pole.txt", electrode="noise_pole.txt",
               vclamp="noise_white.txt", follower="noise_white.txt"):
    for case, name in ((loop, "noise_loop.txt"), (electrode, "noise_electrode.txt"),
                       (vclamp, "noise_vclamp.txt"), (follower, "noise_follower.txt"),
                       ("noise_terms.txt", "noise_terms.txt")):
        shutil.copy(CASES / case, folder / name)
    return folder


# ==============================================================================
# Known answers
# ==============================================================================

# 4e-16 V^2/Hz from zero to F = 23.4 kHz. The weight 4 sin^2(pi f T) integrates
# to 2F - sin(2 pi F T)/(pi T), and F T = 2.34 keeps the second part in play.
def test_white_density_through_cds():
    freq, density = noise.read_spectrum(CASES / "noise_white.txt")
    top = 23.4e3
    exact = 4e-16 * (2 * top - math.sin(2 * math.pi * top * WINDOW) / (math.pi * WINDOW))
    assert noise.cds_variance(freq, density) == pytest.approx(exact, rel=1e-9, abs=0)


def test_white_density_over_band():
    freq, density = noise.read_spectrum(CASES / "noise_white.txt")
    assert noise.band_variance(freq, density) == pytest.approx(4e-16 * 23.4e3, rel=1e-9, abs=0)


# 4kTR through a 120 kOhm, 220 pF low pass: x(t + T) - x(t) has the variance
# 2 kT/C (1 - exp(-T/tau)), and the whole band holds kT/C.
def test_single_pole_through_cds():
    freq, density = noise.read_spectrum(CASES / "noise_pole.txt")
    tau = 120e3 * 220e-12
    exact = 2 * KT / 220e-12 * (1 - math.exp(-WINDOW / tau))
    assert noise.cds_variance(freq, density) == pytest.approx(exact, rel=1e-3, abs=0)
    assert noise.band_variance(freq, density) == pytest.approx(KT / 220e-12, rel=1e-3, abs=0)


def test_frame_figures(tmp_path):
    result = figures(run(run_folder(tmp_path)))
    assert result["electrode_uv"] == pytest.approx(result["electrode_formula_uv"], rel=1e-3)
    assert result["ota_uv"] == 0
    gain = 0.987 / 4.1e-12
    assert result["tg_uv"] == pytest.approx(1e6 * math.sqrt(KT * 4.7e-13) * 1.81e12, rel=1e-5)
    assert result["clamp_uv"] == pytest.approx(1e6 * math.sqrt(KT * 1.37e-12) * 7.3e11, rel=1e-5)
    assert result["follower_uv"] == pytest.approx(1e6 * math.sqrt(4e-16 * 23.4e3), rel=1e-5)
    assert result["electrode_fc"] == pytest.approx(
        1e9 * result["electrode_uv"] / gain, rel=1e-5)
    terms = ("electrode_uv", "ota_uv", "tg_uv", "clamp_uv", "vclamp_uv", "follower_uv")
    assert result["out_uv"] == pytest.approx(
        math.sqrt(sum(result[name] ** 2 for name in terms)), rel=1e-5)


def test_loop_share_is_quadrature_difference(tmp_path):
    result = figures(run(run_folder(tmp_path, electrode="noise_white.txt")))
    whole = figures(run(run_folder(tmp_path)))
    assert result["ota_uv"] ** 2 == pytest.approx(
        whole["electrode_uv"] ** 2 - result["electrode_uv"] ** 2, rel=1e-5)


def test_folder_from_signoff_dir(tmp_path):
    assert figures(run(signoff_dir=run_folder(tmp_path))) == figures(run(tmp_path))


# ==============================================================================
# Failures
# ==============================================================================

@pytest.mark.parametrize("case, message", [
    ("noise_garbled.txt", "expected frequency and density"),
    ("noise_decreasing.txt", "does not increase"),
    ("noise_repeated.txt", "does not increase"),
    ("noise_negative.txt", "negative density"),
    ("noise_short.txt", "at least"),
])
def test_bad_spectrum_fails(tmp_path, case, message):
    result = run(run_folder(tmp_path, loop=case))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_loop_below_electrode_fails(tmp_path):
    result = run(run_folder(tmp_path, loop="noise_white.txt"))
    assert result.returncode != 0
    assert "quieter" in result.stderr


def test_missing_spectrum_fails(tmp_path):
    os.remove(run_folder(tmp_path) / "noise_follower.txt")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "noise_follower.txt" in result.stderr


def test_missing_term_fails(tmp_path):
    terms = run_folder(tmp_path) / "noise_terms.txt"
    terms.write_text("".join(line for line in terms.read_text().splitlines(True)
                             if not line.startswith("c_tg")))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "c_tg" in result.stderr


def test_no_folder_fails():
    assert run().returncode != 0
