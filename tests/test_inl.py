# ==============================================================================
# test_inl.py
# Tests of the sweep line fit
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from scriptrun import figures, run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure" / "inl.py"
CASES = ROOT / "tests" / "cases"


def run(*args, signoff_dir=None):
    return run_script(SCRIPT, *args, signoff_dir=signoff_dir)


# ==============================================================================
# Known answers
# ==============================================================================

# 0.1 V + 24 mV/nA with 13.2 mV added at 25 nA, the middle of the sweep. The
# bump leaves the slope alone and lifts the line by 1/11 of itself, so the
# residual there is 12 mV, 1.0% of the 1.2 V full scale.
def test_bump_gives_known_inl():
    result = figures(run(CASES / "inl_bump.txt"))
    assert result["inl_pct_fs"] == pytest.approx(1.0, abs=1e-6)
    assert result["gain_mv_per_na"] == pytest.approx(24.0, abs=1e-6)
    assert result["offset_mv"] == pytest.approx(101.2, abs=1e-6)


# 1.3 V - 24 mV/nA with the bump negative
def test_falling_line_gives_positive_inl():
    result = figures(run(CASES / "inl_falling.txt"))
    assert result["inl_pct_fs"] == pytest.approx(1.0, abs=1e-6)
    assert result["gain_mv_per_na"] == pytest.approx(-24.0, abs=1e-6)
    assert result["offset_mv"] == pytest.approx(1298.8, abs=1e-6)


def test_point_order_does_not_matter():
    assert figures(run(CASES / "inl_shuffled.txt")) == figures(run(CASES / "inl_bump.txt"))


def test_log_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "inl_bump.txt", tmp_path / "run.log")
    result = figures(run(signoff_dir=tmp_path))
    assert result["inl_pct_fs"] == pytest.approx(1.0, abs=1e-6)


# ==============================================================================
# Bad input
# ==============================================================================

@pytest.mark.parametrize("case, message", [
    ("inl_two_points.txt", "at least 3"),
    ("inl_unpaired.txt", "point 02 has no sweep_swing_v"),
    ("inl_garbled.txt", "sweep_swing_v_02 is not a number"),
    ("inl_duplicate.txt", "sweep_swing_v_03 is printed twice"),
    ("inl_nonfinite.txt", "sweep_swing_v_01 is not finite"),
])
def test_bad_log_fails(case, message):
    result = run(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "inl_pct_fs" not in result.stdout


def test_missing_log_fails(tmp_path):
    result = run(tmp_path / "run.log")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_no_log_named_fails():
    result = run()
    assert result.returncode != 0
    assert "no log" in result.stderr
