# ==============================================================================
# test_phase_margin.py
# Tests of the loop bench's phase-margin search
# ==============================================================================

import math
import shutil
from pathlib import Path

import pytest

from scriptrun import all_values, run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure" / "phase_margin.py"
CASES = ROOT / "tests" / "cases"


def run(*args, signoff_dir=None):
    return run_script(SCRIPT, *args, signoff_dir=signoff_dir)


def write_loop(path, gain, start=1e2, stop=1e9, per_decade=40):
    decades = math.log10(stop / start)
    count = int(round(decades * per_decade)) + 1
    with open(path, "w") as file:
        for index in range(count):
            frequency = start * 10 ** (index / per_decade)
            value = gain(2j * math.pi * frequency)
            file.write(f" {frequency:.8e}  {value.real:.8e} {value.imag:.8e} \n")


def two_pole(crossover_hz, margin_deg):
    """Integrator with a second pole placed for the given margin at the given crossover."""
    crossover = 2 * math.pi * crossover_hz
    pole = crossover / math.tan(math.radians(90 - margin_deg))
    gain = crossover * math.sqrt(1 + (crossover / pole) ** 2)
    return lambda s: gain / (s * (1 + s / pole))


# ==============================================================================
# Known answers
# ==============================================================================

@pytest.mark.parametrize("margin_deg", [30.0, 60.0, 75.0])
def test_two_pole_loop(tmp_path, margin_deg):
    write_loop(tmp_path / "loop_a.txt", two_pole(1e6, margin_deg))
    values = all_values(run(tmp_path))
    assert values["pm_deg"] == [pytest.approx(margin_deg, abs=0.2)]
    assert values["ugf_hz"] == [pytest.approx(1e6, rel=0.01)]


def test_phase_unwrapped_past_minus_180(tmp_path):
    # three poles: -270 degrees at high frequency, a negative margin at crossover
    crossover = 2 * math.pi * 1e5
    pole = crossover
    gain_at_crossover = abs(1 / (1j * crossover * (1 + 1j * crossover / pole) ** 2))
    write_loop(tmp_path / "loop_a.txt", lambda s: 1 / gain_at_crossover / (s * (1 + s / pole) ** 2))
    values = all_values(run(tmp_path))
    assert values["pm_deg"] == [pytest.approx(0.0, abs=0.3)]


def notched(loop, notch_hz, depth):
    notch = 2 * math.pi * notch_hz
    return lambda s: loop(s) * (s * s + depth * notch * s + notch ** 2) / (s * s + 0.5 * notch * s + notch ** 2)


def test_last_falling_crossing_is_taken(tmp_path):
    # the notch takes the gain of 100 at 10 kHz down to 0.2, so it crosses unity
    # three times before the true crossover at 1 MHz
    loop = notched(two_pole(1e6, 60.0), 1e4, 0.001)
    assert abs(loop(2j * math.pi * 1e4)) < 1
    write_loop(tmp_path / "loop_a.txt", loop)
    values = all_values(run(tmp_path))
    assert values["ugf_hz"] == [pytest.approx(1e6, rel=0.02)]
    assert values["pm_deg"] == [pytest.approx(60.0, abs=0.5)]


def test_files_in_name_order_with_unequal_margins(tmp_path):
    write_loop(tmp_path / "loop_a.txt", two_pole(1e6, 40.0))
    write_loop(tmp_path / "loop_b.txt", two_pole(2e5, 70.0))
    forward = all_values(run(tmp_path))
    assert forward["pm_deg"] == [pytest.approx(40.0, abs=0.2), pytest.approx(70.0, abs=0.2)]
    (tmp_path / "loop_a.txt").rename(tmp_path / "loop_c.txt")
    backward = all_values(run(tmp_path))
    assert backward["pm_deg"] == [pytest.approx(70.0, abs=0.2), pytest.approx(40.0, abs=0.2)]


def test_signoff_dir_is_read(tmp_path):
    write_loop(tmp_path / "loop_a.txt", two_pole(1e6, 60.0))
    values = all_values(run(signoff_dir=tmp_path))
    assert values["pm_deg"] == [pytest.approx(60.0, abs=0.2)]


# ==============================================================================
# Inputs that must fail
# ==============================================================================

@pytest.mark.parametrize("case", ["loop_garbled.txt", "loop_falling_frequency.txt", "loop_no_crossing.txt"])
def test_bad_input_fails(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "loop_a.txt")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_empty_folder_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0


def test_missing_folder_fails(tmp_path):
    result = run(tmp_path / "absent")
    assert result.returncode != 0
