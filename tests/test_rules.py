# ==============================================================================
# test_rules.py
# Tests of the tie-distance and wide-line spacing measure
# ==============================================================================

import math
import os
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

ACTIV       = (1, 0)
NSD         = (7, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL1   = (126, 0)
TOPMETAL2   = (134, 0)

# one N+ square 1 um from its tie, far from every test's metal
DEVICE = [(ACTIV, (-100, -100, -99, -99)),
          (ACTIV, (-98, -100, -97, -99)), (PSD, (-98, -100, -97, -99))]


# ==============================================================================
# GDS writing
# ==============================================================================

# The layouts are written here without klayout, so a fault of its writer cannot
# hide one of its reader.
def record(kind, data_type, payload=b""):
    if len(payload) % 2:
        payload += b"\0"
    return struct.pack(">HBB", 4 + len(payload), kind, data_type) + payload


def real8(value):
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + round(value * 2 ** 56).to_bytes(7, "big")


def boundary(layer, box):
    x1, y1, x2, y2 = (round(value * 1000) for value in box)
    points = [x1, y1, x2, y1, x2, y2, x1, y2, x1, y1]
    return (record(0x08, 0) + record(0x0D, 2, struct.pack(">h", layer[0]))
            + record(0x0E, 2, struct.pack(">h", layer[1]))
            + record(0x10, 3, struct.pack(f">{len(points)}i", *points)) + record(0x11, 0))


def reference(name, x, y):
    return (record(0x0A, 0) + record(0x12, 6, name.encode())
            + record(0x10, 3, struct.pack(">2i", round(x * 1000), round(y * 1000))) + record(0x11, 0))


def write_gds(path, cells):
    """cells: {name: [(layer, (x1, y1, x2, y2) um) or (cell name, x, y)]}, written in order."""
    stamp = struct.pack(">12h", 2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0)
    data = record(0x00, 2, struct.pack(">h", 600)) + record(0x01, 2, stamp)
    data += record(0x02, 6, b"test") + record(0x03, 5, real8(1e-3) + real8(1e-9))
    for name, shapes in cells.items():
        data += record(0x05, 2, stamp) + record(0x06, 6, name.encode())
        for shape in shapes:
            data += reference(*shape) if isinstance(shape[0], str) else boundary(*shape)
        data += record(0x07, 0)
    path.write_bytes(data + record(0x04, 0))
    return path


# ==============================================================================
# Running
# ==============================================================================

def measure(path, *args):
    return subprocess.run([PYTHON, str(SCRIPT), str(path), *args],
                          capture_output=True, text=True, cwd=ROOT)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def layout(tmp_path, shapes, device=True, name="top.gds"):
    return write_gds(tmp_path / name, {"top": shapes + (DEVICE if device else [])})


def tie(box):
    return [(ACTIV, box), (PSD, box)]


def pair(layer, width, space, run, width_2=None):
    """Two lines along x, the second above the first."""
    width_2 = width if width_2 is None else width_2
    return [(layer, (0, 0, run, width)), (layer, (0, width + space, run, width + space + width_2))]


def violations(tmp_path, shapes):
    result = measure(layout(tmp_path, shapes))
    return int(figures(result)["spacing_violations"]), result.stderr


# ==============================================================================
# Substrate ties
# ==============================================================================

# The farthest N+ point is the square's far edge, 1 um beyond its near edge.
@pytest.mark.parametrize("gap, distance", [(14, 15), (24, 25)])
def test_tie_distance_is_that_of_the_farthest_point(tmp_path, gap, distance):
    shapes = [(ACTIV, (0, 0, 1, 1))] + tie((1 + gap, 0, 2 + gap, 1))
    result = figures(measure(layout(tmp_path, shapes, device=False)))
    assert result["tie_distance_um"] == pytest.approx(distance, abs=0.01)


def test_tie_distance_is_euclidean(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1))] + tie((13, 10, 14, 11))
    result = figures(measure(layout(tmp_path, shapes, device=False)))
    assert result["tie_distance_um"] == pytest.approx(math.hypot(13, 10), abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_area_is_found_in_either_order(tmp_path, order):
    near, far = [(ACTIV, (-12, 0, -11, 1))], [(ACTIV, (19, 0, 20, 1))]
    shapes = (near + far)[::order] + tie((0, 0, 1, 1))
    result = figures(measure(layout(tmp_path, shapes, device=False)))
    assert result["tie_distance_um"] == pytest.approx(19, abs=0.01)


def test_nearest_tie_counts(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1))] + tie((-31, 0, -30, 1)) + tie((10, 0, 11, 1))
    result = figures(measure(layout(tmp_path, shapes, device=False)))
    assert result["tie_distance_um"] == pytest.approx(10, abs=0.01)


def test_area_in_a_placed_cell(tmp_path):
    path = write_gds(tmp_path / "placed.gds", {
        "device": [(ACTIV, (0, 0, 1, 1))],
        "top": [("device", 5, 0)] + tie((-12, 0, -11, 1)),
    })
    assert figures(measure(path))["tie_distance_um"] == pytest.approx(17, abs=0.01)


# Each decoy would give 5 um if it were taken for a tie or an N+ area.
@pytest.mark.parametrize("decoy", [
    [(ACTIV, (5, 0, 6, 1)), (PSD, (5, 0, 6, 1)), (NWELL, (4, -1, 7, 2))],
    [(ACTIV, (5, 0, 6, 1)), (PSD, (5, 0, 6, 1)), (PWELL_BLOCK, (4, -1, 7, 2))],
], ids=["p+ in nwell", "p+ in pwell block"])
def test_p_plus_off_substrate_is_no_tie(tmp_path, decoy):
    shapes = [(ACTIV, (0, 0, 1, 1))] + tie((25, 0, 26, 1)) + decoy
    result = figures(measure(layout(tmp_path, shapes, device=False)))
    assert result["tie_distance_um"] == pytest.approx(25, abs=0.01)


@pytest.mark.parametrize("decoy", [
    [(ACTIV, (-45, 0, -44, 1)), (NWELL, (-46, -1, -43, 2))],
    [(ACTIV, (-45, 0, -44, 1)), (NSD_BLOCK, (-46, -1, -43, 2))],
    [(ACTIV, (-45, 0, -44, 1)), (PSD, (-46, -1, -43, 2))],
], ids=["active in nwell", "active under nsd block", "active under psd"])
def test_active_that_is_no_n_plus_is_left_out(tmp_path, decoy):
    shapes = [(ACTIV, (0, 0, 1, 1))] + tie((15, 0, 16, 1)) + decoy
    result = figures(measure(layout(tmp_path, shapes, device=False)))
    assert result["tie_distance_um"] == pytest.approx(15, abs=0.01)


def test_n_plus_needs_no_nsd(tmp_path):
    with_nsd = [(ACTIV, (0, 0, 1, 1)), (NSD, (0, 0, 1, 1))] + tie((15, 0, 16, 1))
    without = [(ACTIV, (0, 0, 1, 1))] + tie((15, 0, 16, 1))
    assert (figures(measure(layout(tmp_path, with_nsd, device=False, name="a.gds")))
            == figures(measure(layout(tmp_path, without, device=False, name="b.gds"))))


# ==============================================================================
# Wide-line spacing
# ==============================================================================

@pytest.mark.parametrize("layer, space, count", [
    (METAL1, 0.21, 1), (METAL1, 0.23, 0),
    (METAL2, 0.23, 1), (METAL2, 0.25, 0),
    (METAL3, 0.23, 1), (METAL4, 0.23, 1), (METAL5, 0.23, 1),
])
def test_wide_pair(tmp_path, layer, space, count):
    assert violations(tmp_path, pair(layer, 0.5, space, 5))[0] == count


def test_narrow_line_beside_a_wide_one(tmp_path):
    assert violations(tmp_path, pair(METAL1, 0.5, 0.21, 5, width_2=0.16))[0] == 1


def test_notch_of_one_shape(tmp_path):
    shapes = [(METAL1, (0, 0, 5, 0.5)), (METAL1, (0, 0, 0.5, 1.21)), (METAL1, (0, 0.71, 5, 1.21))]
    assert violations(tmp_path, shapes)[0] == 1


def test_narrow_pair_is_left_alone(tmp_path):
    assert violations(tmp_path, pair(METAL1, 0.16, 0.19, 5))[0] == 0


@pytest.mark.parametrize("layer, width, space, count", [
    (METAL1, 0.30, 0.21, 0), (METAL1, 0.31, 0.21, 1),
    (METAL2, 0.39, 0.23, 0), (METAL2, 0.40, 0.23, 1),
])
def test_width_threshold(tmp_path, layer, width, space, count):
    assert violations(tmp_path, pair(layer, width, space, 5))[0] == count


@pytest.mark.parametrize("run, count", [(1.0, 0), (1.01, 1)])
def test_run_threshold(tmp_path, run, count):
    assert violations(tmp_path, pair(METAL1, 0.5, 0.21, run))[0] == count


def test_run_is_the_overlap_of_offset_lines(tmp_path):
    shapes = [(METAL2, (0, 0, 5, 0.5)), (METAL2, (3.99, 0.73, 9, 1.23))]
    assert violations(tmp_path, shapes)[0] == 1
    shapes = [(METAL2, (0, 0, 5, 0.5)), (METAL2, (4, 0.73, 9, 1.23))]
    assert violations(tmp_path, shapes)[0] == 0


@pytest.mark.parametrize("layer", [METAL1, METAL2])
@pytest.mark.parametrize("space, count", [(0.5, 1), (0.7, 0)])
def test_ten_micron_pair(tmp_path, layer, space, count):
    assert violations(tmp_path, pair(layer, 10.5, space, 20))[0] == count


@pytest.mark.parametrize("width, run, count", [
    (10.0, 20, 0), (10.01, 20, 1),
    (12.0, 10.0, 0), (12.0, 10.01, 1),
])
def test_ten_micron_thresholds(tmp_path, width, run, count):
    assert violations(tmp_path, pair(METAL3, width, 0.5, run))[0] == count


@pytest.mark.parametrize("width, space, run, count", [
    (5.01, 4.9, 60, 1), (5.01, 5.1, 60, 0),
    (5.0, 4.9, 60, 0), (5.01, 4.9, 50, 0), (5.01, 4.9, 50.01, 1),
])
def test_top_metal_2(tmp_path, width, space, run, count):
    assert violations(tmp_path, pair(TOPMETAL2, width, space, run))[0] == count


def test_top_metal_1_has_no_such_rule(tmp_path):
    assert violations(tmp_path, pair(TOPMETAL1, 6, 4.9, 60))[0] == 0


def test_each_place_is_counted_and_named(tmp_path):
    shapes = pair(METAL1, 0.5, 0.21, 5) + [(METAL2, (0, 20, 5, 20.5)), (METAL2, (0, 20.73, 5, 21.23))]
    count, stderr = violations(tmp_path, shapes)
    assert count == 2
    lines = stderr.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("M1.e Metal1: space 0.210 um at (0.000, 0.500; 5.000, 0.710)")
    assert lines[1].startswith("M2.e Metal2: space 0.230 um at (0.000, 20.500; 5.000, 20.730)")


# ==============================================================================
# Bad input
# ==============================================================================

def failed(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_file(tmp_path):
    failed(measure(tmp_path / "none.gds"), "no such file")


def test_text_file(tmp_path):
    failed(measure(CASES / "rules_not_gds.txt"), "not a GDS file")


def test_truncated_gds(tmp_path):
    path = layout(tmp_path, [])
    path.write_bytes(path.read_bytes()[:60])
    failed(measure(path), "cannot read")


def test_missing_top_cell(tmp_path):
    failed(measure(layout(tmp_path, []), "core"), "no cell core")


def test_two_top_cells_and_no_name(tmp_path):
    path = write_gds(tmp_path / "two.gds", {"top": DEVICE, "other": DEVICE})
    failed(measure(path), "2 top cells")
    assert "tie_distance_um" in measure(path, "other").stdout


def test_no_n_plus(tmp_path):
    failed(measure(layout(tmp_path, tie((0, 0, 1, 1)), device=False)), "no N+")


def test_n_plus_without_tie(tmp_path):
    failed(measure(layout(tmp_path, [(ACTIV, (0, 0, 1, 1))], device=False)), "no substrate tie")
