# ==============================================================================
# test_flow_figures.py
# Tests of the flow's figures and its script
# ==============================================================================

import os
import subprocess
from pathlib import Path

import pytest

from scriptrun import figures, run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "figures.py"
CASES = ROOT / "tests" / "cases"


def run(report="flow_report.log", route="flow_route.log", sdc="flow_final.sdc"):
    return run_script(SCRIPT, CASES / report, CASES / route, CASES / sdc)


# ==============================================================================
# Known answers
# ==============================================================================

# Every corner has its own slack, so a swapped corner or check shows. The
# leakage of 48 nW is 40 nA at 1.2 V.
def test_figures_of_a_clean_run():
    result = figures(run())
    assert result == {
        "setup_slack_ns": pytest.approx(298.8503, abs=1e-9),
        "hold_slack_ns": pytest.approx(0.1473, abs=1e-9),
        "setup_slack_fast_ns": pytest.approx(299.4006, abs=1e-9),
        "hold_slack_slow_ns": pytest.approx(0.4255, abs=1e-9),
        "violations": 0,
        "derate_pct": pytest.approx(5.0, abs=1e-9),
        "i_leak_seq_na": pytest.approx(40.0, abs=1e-6),
    }


# lines in another order, with negative slack at the judged corners
def test_negative_slack_keeps_its_sign():
    result = figures(run(report="flow_report_negative.log"))
    assert result["setup_slack_ns"] == pytest.approx(-1.25, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(-0.031, abs=1e-9)
    assert result["setup_slack_fast_ns"] == pytest.approx(2.5, abs=1e-9)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.08, abs=1e-9)
    assert result["i_leak_seq_na"] == pytest.approx(100.0, abs=1e-6)


# the last iteration counts, not the smallest or the largest
@pytest.mark.parametrize("route, count", [
    ("flow_route.log", 0),
    ("flow_route_rising.log", 2),
])
def test_violations_from_last_iteration(route, count):
    assert figures(run(route=route))["violations"] == count


# the smaller of the early and late derates, whichever it is
@pytest.mark.parametrize("sdc, derate", [
    ("flow_final.sdc", 5.0),
    ("flow_derate_early.sdc", 4.0),
    ("flow_derate_late.sdc", 3.0),
])
def test_derate_is_the_smaller_side(sdc, derate):
    assert figures(run(sdc=sdc))["derate_pct"] == pytest.approx(derate, abs=1e-9)


# ==============================================================================
# Bad input
# ==============================================================================

@pytest.mark.parametrize("files, message", [
    ({"report": "flow_report_no_hold.log"}, "no hold slack at fast"),
    ({"report": "flow_report_garbled.log"}, "hold slack at fast is not a number"),
    ({"report": "flow_report_ps.log"}, "setup slack at slow is in ps"),
    ({"report": "flow_report_untimed.log"}, "no path is timed"),
    ({"report": "flow_report_no_power.log"}, "0 power reports"),
    ({"report": "flow_report_power_garbled.log"}, "leakage power is not"),
    ({"route": "flow_route_garbled.log"}, "unreadable DRT-0199 line"),
    ({"route": "flow_route_none.log"}, "no DRT-0199 line"),
    ({"sdc": "flow_derate_no_late.sdc"}, "no late derate"),
    ({"sdc": "flow_derate_garbled.sdc"}, "derate factor is not a number"),
])
def test_bad_input_fails(files, message):
    result = run(**files)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_repeated_slack_fails(tmp_path):
    report = (CASES / "flow_report.log").read_text()
    (tmp_path / "report.log").write_text(report + "corner_slack slow setup 1.0 ns\n")
    result = run(report=tmp_path / "report.log")
    assert result.returncode != 0
    assert "printed twice" in result.stderr
    assert " = " not in result.stdout


def test_missing_log_fails(tmp_path):
    result = run(route=tmp_path / "5_2_route.log")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert " = " not in result.stdout


def test_no_arguments_fails():
    result = run_script(SCRIPT)
    assert result.returncode != 0
    assert "usage" in result.stderr


# ==============================================================================
# Flow script
# ==============================================================================

# A flow that cannot start must print no figure, even over an old run's logs.
def test_failed_flow_prints_no_figure(tmp_path):
    old = tmp_path / "run" / "flow" / "logs" / "ihp-sg13g2" / "seq" / "base"
    old.mkdir(parents=True)
    (old / "5_2_route.log").write_text((CASES / "flow_route.log").read_text())
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"),
               SIGNOFF_DIR=str(tmp_path / "run"), PDK_ROOT=os.environ.get("PDK_ROOT", "/"))
    result = subprocess.run([ROOT / "flow" / "run"], capture_output=True, text=True,
                            env=env, cwd=ROOT)
    assert result.returncode != 0
    assert "the flow failed" in result.stderr
    assert " = " not in result.stdout
    assert not (old / "5_2_route.log").exists()
