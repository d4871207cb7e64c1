# ==============================================================================
# test_model_fit.py
# Tests of the channel model's parameter fit
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

VDD = 3.3
VREF = 0.5

# the channel as the model writes it
TRUE = {
    "c_eff_pf": 4.0,
    "leak_pa": 10.0,
    "clamp_delay_fc": 2.0,
    "vclamp_v": 1.6,
    "clamp_step_mv": -3.0,
    "cds_loss_pct": 2.0,
    "sample_step_mv": -0.2,
    "feedthrough_pct": 1.0,
    "follower_gain": 0.99,
    "follower_offset_mv": 800.0,
    "r_iso_kohm": 100.0,
    "we_offset_mv": -0.5,
}


def channel_copy(current, p):
    c_eff = p["c_eff_pf"] * 1e-12
    rate = (current + p["leak_pa"] * 1e-12) / c_eff
    a_ref = VDD - p["clamp_delay_fc"] * 1e-15 / c_eff - current * (fit.T_CLAMP_FALL - fit.T_RESET_FALL) / c_eff
    int_open = a_ref - rate * (fit.T_SAMPLE_FALL - fit.T_CLAMP_FALL)
    gain = 1.0 - p["cds_loss_pct"] * 1e-2
    t_reset_rise = 106.0025e-6
    times = [index * 0.05e-6 for index in range(int(108.2e-6 / 0.05e-6) + 1)]
    waves = {name: (times, []) for name in ("int", "a", "h", "vout", "we")}
    for t in times:
        if t < fit.T_CLAMP_FALL:
            int_v = a_v = VDD
            h_v = p["vclamp_v"]
        else:
            int_v = a_ref - rate * (t - fit.T_CLAMP_FALL)
            if t >= t_reset_rise:
                int_v = VDD
            if t < fit.T_SAMPLE_FALL:
                a_v = int_v
            else:
                a_v = int_open + p["sample_step_mv"] * 1e-3 + p["feedthrough_pct"] * 1e-2 * (int_v - int_open)
            h_v = p["vclamp_v"] + p["clamp_step_mv"] * 1e-3 + gain * (a_v - a_ref)
        vout = h_v + p["follower_offset_mv"] * 1e-3 + (p["follower_gain"] - 1.0) * (h_v - p["vclamp_v"])
        we = VREF + p["we_offset_mv"] * 1e-3 - current * p["r_iso_kohm"] * 1e3
        for name, value in (("int", int_v), ("a", a_v), ("h", h_v), ("vout", vout), ("we", we)):
            waves[name][1].append(value)
    return {"i": current, "vref": VREF, **waves}


def fitted(p):
    return fit.fit([channel_copy(current, p) for current in fit.FIT_CURRENTS], VDD)


# ==============================================================================
# Known answers
# ==============================================================================

def test_fit_returns_the_channel():
    result = fitted(TRUE)
    for name, value in TRUE.items():
        assert result[name] == pytest.approx(value, rel=1e-3, abs=1e-3), name


# a doubled capacitor and a leak of the other sign must both show
def test_fit_follows_capacitance_and_leak_sign():
    changed = dict(TRUE, c_eff_pf=8.0, leak_pa=-10.0)
    result = fitted(changed)
    assert result["c_eff_pf"] == pytest.approx(8.0, rel=1e-3)
    assert result["leak_pa"] == pytest.approx(-10.0, rel=1e-3)


def test_fit_follows_divider_and_follower():
    changed = dict(TRUE, cds_loss_pct=4.0, follower_gain=0.95, follower_offset_mv=-400.0)
    result = fitted(changed)
    assert result["cds_loss_pct"] == pytest.approx(4.0, rel=1e-3)
    assert result["follower_gain"] == pytest.approx(0.95, rel=1e-4)
    assert result["follower_offset_mv"] == pytest.approx(-400.0, rel=1e-4)


# ==============================================================================
# Bad input
# ==============================================================================

def test_fit_needs_a_zero_copy():
    copies = [channel_copy(current, TRUE) for current in (10e-9, 20e-9, 40e-9)]
    with pytest.raises(fit.FitError, match="zero input"):
        fit.fit(copies, VDD)


def test_rising_integrator_fails():
    copies = [channel_copy(current, TRUE) for current in fit.FIT_CURRENTS]
    for copy in copies:
        times, values = copy["int"]
        copy["int"] = (times, [2 * VDD - value for value in values])
    with pytest.raises(fit.FitError, match="does not fall"):
        fit.fit(copies, VDD)


def test_garbled_waves_fail():
    with pytest.raises(fit.FitError, match="line 2 is not numbers"):
        fit.read_waves(CASES / "model_waves_garbled.txt", 1)


def test_wrong_column_count_fails():
    with pytest.raises(fit.FitError, match="columns"):
        fit.read_waves(CASES / "model_waves_garbled.txt", 2)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read_waves(tmp_path / "blocks.txt", 1)


def test_outside_signoff_fails(tmp_path):
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "fit.py")], capture_output=True,
                            text=True, env=env, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert "err_pct_fs" not in result.stdout
