# ==============================================================================
# test_wake_band.py
# Tests of the wake bench's 1 mV band
# ==============================================================================

import math
import shutil
from pathlib import Path

import pytest

from scriptrun import all_values as values, run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure" / "wake_band.py"
CASES = ROOT / "tests" / "cases"

ENABLE_S = 5e-6
RELEASE_S = 27e-6
TAU_S = 10e-6


def run(*args, signoff_dir=None):
    return run_script(SCRIPT, *args, signoff_dir=signoff_dir)


def write_record(path, error, stop=100e-6, step=0.05e-6):
    with open(path, "w") as file:
        for index in range(int(round(stop / step)) + 1):
            time = index * step
            enable = 1.2 if time >= ENABLE_S + 2e-9 else 0.0
            file.write(f" {time:.8e} {error(time):.8e} {time:.8e} {enable:.8e}\n")


def relaxation(step_v):
    return lambda time: step_v * math.exp(-(time - RELEASE_S) / TAU_S) if time >= RELEASE_S else 0.0


# ==============================================================================
# Known answers
# ==============================================================================

@pytest.mark.parametrize("step_v", [5e-3, -5e-3])
def test_exponential_relaxation(tmp_path, step_v):
    write_record(tmp_path / "wake_a.txt", relaxation(step_v))
    found = values(run(tmp_path))
    expected_us = (RELEASE_S + TAU_S * math.log(5.0) - ENABLE_S) * 1e6
    assert found["t_us"] == [pytest.approx(expected_us, abs=0.05)]
    assert found["settled"] == [1]


def test_inside_the_band_reads_zero(tmp_path):
    write_record(tmp_path / "wake_a.txt", relaxation(0.9e-3))
    assert values(run(tmp_path))["t_us"] == [0]


def test_error_before_enable_is_ignored(tmp_path):
    write_record(tmp_path / "wake_a.txt", lambda time: 20e-3 if time < ENABLE_S else 0.0)
    assert values(run(tmp_path))["t_us"] == [0]


def test_last_exit_is_taken(tmp_path):
    # a second excursion after the first relaxation sets the time
    first = relaxation(5e-3)
    write_record(tmp_path / "wake_a.txt", lambda time: first(time) + (2e-3 if 60e-6 <= time < 61e-6 else 0.0))
    assert values(run(tmp_path))["t_us"] == [pytest.approx(61.0 - 5.0, abs=0.1)]


def test_unsettled_record_reads_its_length(tmp_path):
    write_record(tmp_path / "wake_a.txt", lambda time: 3e-3 if time >= RELEASE_S else 0.0)
    found = values(run(tmp_path))
    assert found["settled"] == [0]
    assert found["t_us"] == [pytest.approx(100.0 - 5.0, abs=0.1)]


def test_files_in_name_order_with_unequal_times(tmp_path):
    write_record(tmp_path / "wake_a.txt", relaxation(5e-3))
    write_record(tmp_path / "wake_b.txt", relaxation(2e-3))
    forward = values(run(tmp_path))["t_us"]
    (tmp_path / "wake_a.txt").rename(tmp_path / "wake_c.txt")
    backward = values(run(tmp_path))["t_us"]
    assert forward == backward[::-1]
    assert forward[0] > forward[1]


def test_signoff_dir_is_read(tmp_path):
    write_record(tmp_path / "wake_a.txt", relaxation(5e-3))
    assert len(values(run(signoff_dir=tmp_path))["t_us"]) == 1


# ==============================================================================
# Inputs that must fail
# ==============================================================================

@pytest.mark.parametrize("case", ["wake_garbled.txt", "wake_no_enable.txt", "wake_time_backwards.txt"])
def test_bad_input_fails(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "wake_a.txt")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "t_us" not in result.stdout


def test_empty_folder_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_missing_folder_fails(tmp_path):
    assert run(tmp_path / "absent").returncode != 0
