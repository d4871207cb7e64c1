# ==============================================================================
# test_reset_test.py
# Tests of the sequencer's reset test script
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "rtl" / "seq.v"


# The script works from its own root, so each test runs it in a copy that
# holds only what it reads.
def make_copy(tmp_path):
    assert NETLIST.is_file(), "make rtl builds the netlist first"
    for folder in ("tb", "rtl"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "build" / "rtl").mkdir(parents=True)
    shutil.copy(NETLIST, tmp_path / "build" / "rtl" / "seq.v")
    return tmp_path


def run(root):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([str(root / "tb" / "reset_test")], capture_output=True,
                          text=True, env=env, cwd=root)


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


# ==============================================================================
# Known answers
# ==============================================================================

def test_clean_design_has_no_unknown_output(tmp_path):
    result = run(make_copy(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "unknown_outputs = 0\n"


# bleed without its reset stays unknown through reset, in the RTL only
def test_output_without_reset_is_counted(tmp_path):
    root = make_copy(tmp_path)
    edit(root / "rtl" / "seq.sv", "      bleed <= 1'b0;\n", "")
    result = run(root)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "unknown_outputs = 1\n"
    assert "rtl unknown: bleed" in result.stderr


# two outputs left undriven in the netlist float, and count as two
def test_netlist_outputs_are_counted(tmp_path):
    root = make_copy(tmp_path)
    netlist = root / "build" / "rtl" / "seq.v"
    edit(netlist, ".Q(bleed)", ".Q()")
    edit(netlist, ".Y(smp)", ".Y()")
    result = run(root)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "unknown_outputs = 2\n"
    assert "netlist unknown: bleed" in result.stderr
    assert "netlist unknown: smp" in result.stderr


# ==============================================================================
# Missing or garbled input
# ==============================================================================

def test_missing_netlist_fails(tmp_path):
    root = make_copy(tmp_path)
    (root / "build" / "rtl" / "seq.v").unlink()
    result = run(root)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_garbled_netlist_fails(tmp_path):
    root = make_copy(tmp_path)
    with open(root / "build" / "rtl" / "seq.v", "a") as netlist:
        netlist.write("module broken (\n")
    result = run(root)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_run_that_stops_fails(tmp_path):
    root = make_copy(tmp_path)
    edit(root / "tb" / "reset_tb.sv", "    at_cycle(RESET_END);\n",
         "    at_cycle(RESET_END);\n    $fatal(1, \"stopped\");\n")
    result = run(root)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
