# ==============================================================================
# test_model_inl.py
# Tests of the model record's line fit
# ==============================================================================

from pathlib import Path

import pytest

from scriptrun import figures, run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "inl_record.py"
CASES = ROOT / "tests" / "cases"


def run(*args):
    return run_script(SCRIPT, *args)


# ==============================================================================
# Known answers
# ==============================================================================

# one electrode as in the sweep's bump case (1.0% FS, 24 mV/nA), the other a
# straight 20 mV/nA line; the worst is reported whichever comes first
@pytest.mark.parametrize("case", ["model_record_worst_first.txt", "model_record_worst_last.txt"])
def test_worst_electrode_is_reported(case):
    result = figures(run(CASES / case))
    assert result["inl_pct_fs"] == pytest.approx(1.0, abs=1e-6)
    assert result["rs10k_cdl100p_gain_mv_per_na"] in (pytest.approx(24.0, abs=1e-6), pytest.approx(20.0, abs=1e-6))
    assert result["gain_min_mv_per_na"] == pytest.approx(20.0, abs=1e-6)
    assert result["gain_max_mv_per_na"] == pytest.approx(24.0, abs=1e-6)


def test_electrodes_are_kept_apart():
    result = figures(run(CASES / "model_record_worst_first.txt"))
    assert result["rs10k_cdl100p_inl_pct_fs"] == pytest.approx(1.0, abs=1e-6)
    assert result["rs100k_cdl1000p_inl_pct_fs"] == pytest.approx(0.0, abs=1e-6)


def test_falling_line_keeps_its_sign():
    result = figures(run(CASES / "model_record_falling.txt"))
    assert result["rs20k_cdl220p_gain_mv_per_na"] == pytest.approx(-24.0, abs=1e-6)
    assert result["inl_pct_fs"] == pytest.approx(0.0, abs=1e-6)


# ==============================================================================
# Bad input
# ==============================================================================

@pytest.mark.parametrize("case, message", [
    ("model_record_garbled.txt", "line 5 is not four numbers"),
    ("model_record_two_points.txt", "at least 3"),
    ("model_record_empty.txt", "holds no points"),
])
def test_bad_record_fails(case, message):
    result = run(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "inl_pct_fs" not in result.stdout


def test_missing_record_fails(tmp_path):
    result = run(tmp_path / "record.txt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
