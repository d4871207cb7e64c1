# ==============================================================================
# test_sweep_points.py
# Tests of the make sweep input parser
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "run"))

import sweep_points  # noqa: E402


def test_default_range():
    start, step, stop = sweep_points.points("0:5n:50n")
    assert (start, step, stop) == (0.0, pytest.approx(5e-9, rel=1e-12, abs=0), pytest.approx(50e-9, rel=1e-12, abs=0))


def test_suffixes_and_plain_numbers_agree():
    plain = sweep_points.points("1e-9:2.5e-9:21e-9")
    scaled = sweep_points.points("1n:2.5n:21n")
    assert plain == pytest.approx(scaled, rel=1e-12, abs=0)


def test_picoamps_scale():
    start, step, stop = sweep_points.points("0:100p:1n")
    assert step == pytest.approx(1e-10, rel=1e-12, abs=0)
    assert stop == pytest.approx(1e-9, rel=1e-12, abs=0)


@pytest.mark.parametrize("spec", ["0:5n", "0:5x:50n", "50n:5n:0", "0:0:50n", "0:5n:5n", "0:1p:50n", "0:5n:2u", "a:b:c", ""])
def test_bad_ranges_fail(spec):
    with pytest.raises(ValueError):
        sweep_points.points(spec)


def test_command_line():
    good = subprocess.run([sys.executable, str(ROOT / "benches/run/sweep_points.py"), "0:5n:50n"], capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.split() == ["--at", "istart=0", "--at", "istep=5e-09", "--at", "istop=5e-08"]
    bad = subprocess.run([sys.executable, str(ROOT / "benches/run/sweep_points.py"), "0:5n"], capture_output=True, text=True)
    assert bad.returncode == 2 and "START:STEP:STOP" in bad.stderr
