#!/usr/bin/env python3
# ==============================================================================
# lshv.py
# Layout of the 1.2 V to VDD level shifter
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Sheet, db, grid  # noqa: E402

# device sizes: PCell, w (um), l (um), fingers
SIZES = {
    "xmp0": ("pmosHV", 4,   0.5, 1),
    "xmn0": ("nmosHV", 1,   0.5, 1),
    "xmn1": ("nmosHV", 8,   0.5, 2),
    "xmn2": ("nmosHV", 8,   0.5, 2),
    "xmp1": ("pmosHV", 0.5, 2,   1),
    "xmp2": ("pmosHV", 0.5, 2,   1),
    "xmk1": ("nmosHV", 0.3, 2,   1),
    "xmk2": ("nmosHV", 0.3, 2,   1),
    "xmp3": ("pmosHV", 3,   0.5, 1),
    "xmn3": ("nmosHV", 1.5, 0.5, 1),
    "xmp4": ("pmosHV", 3,   0.5, 1),
    "xmn4": ("nmosHV", 1.5, 0.5, 1),
}

WIRE   = 0.3             # M3 risers and M2 tracks
PITCH  = 0.8             # track pitch
GAP    = 0.8             # between devices in a row
STRIP  = 1.0             # tap strip height
WELL   = 0.62            # NWell around P+ and ties in thick oxide (NW.c1, NW.e1)
APART  = 1.8             # between NWells on different nets (NW.b1)

TRACKS = ["in", "in_b", "x", "y", "out", "out_b"]
N_TOP  = 0.0             # top of every NMOS active
TRACK0 = N_TOP + 1.2
P_BOT  = TRACK0 + PITCH * (len(TRACKS) - 1) + 1.2

sheet = Sheet("lshv")
rect, square, label, stack = sheet.rect, sheet.square, sheet.label, sheet.stack
spans = {}


def track_y(net):
    return TRACK0 + PITCH * TRACKS.index(net)


# ------------------------------------------------------------------------------
# Devices and risers
# ------------------------------------------------------------------------------
def riser(net, layer, x, y):
    """Joins a pin at (x, y) to its M2 track by an M3 riser."""
    ty = track_y(net)
    stack(net, x, y, layer, "m3")
    low, high = min(y, ty), max(y, ty)
    rect("m3", x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15, net)
    stack(net, x, ty, "m2", "m3")
    spans.setdefault(net, []).append(x)


def device(name):
    """The PCell of a device, its finger height and its active's width."""
    kind, w, l, ng = SIZES[name]
    cell = sheet.pcell(kind, w=f"{grid(w)}u", l=f"{l}u", ng=ng)
    active = max(sheet.shapes_of(cell, "activ"), key=lambda box: box.area())
    return cell, active.height(), active.width()


def mos(name, x, g, d, s, mirror=False):
    """Places one PCell with its active from x, facing the channel: NMOS below
    it with the active's top at N_TOP, PMOS above it with the active's bottom
    at P_BOT. A mirrored device is drawn as the image of its partner left of
    the axis, risers included."""
    kind = SIZES[name][0]
    cell, wf, width = device(name)
    up = kind == "nmosHV"
    y = N_TOP - wf if up else P_BOT
    turn = {(False, True): db.DTrans.R0, (True, True): db.DTrans.M90,
            (False, False): db.DTrans.M0, (True, False): db.DTrans.R180}[mirror, up]
    where = db.DTrans(turn, db.DVector(grid(x + width * mirror), grid(y + wf * (not up))))
    sheet.top.insert(db.DCellInstArray(cell.cell_index(), where))
    sign = -1 if mirror else 1
    stripes = sorted((box.transformed(where) for box in sheet.shapes_of(cell, "m1")),
                     key=lambda box: sign * box.left)
    gates = sorted((box.transformed(where) for box in sheet.shapes_of(cell, "poly")),
                   key=lambda box: sign * box.left)
    lo, hi = min(gate.left for gate in gates), max(gate.right for gate in gates)

    # poly contacts on the channel side
    side = 1 if up else -1
    edge = y + wf if up else y
    for gate in gates:
        rect("poly", gate.left, edge + side * 0.78, gate.right, gate.top if up else gate.bottom)
        square("cont", gate.center().x, edge + side * 0.59, 0.16)
    rect("poly", lo, edge + side * 0.4, hi, edge + side * 0.78)
    rect("m1", lo, edge + side * 0.44, hi, edge + side * 0.74, g)
    riser(g, "m1", gates[0].center().x, edge + side * 0.59)

    # sources run to the tap strip on the far side
    strip = strip_y[kind]
    for stripe in stripes[0::2]:
        if up:
            rect("m1", stripe.left, strip + STRIP - 0.1, stripe.right, stripe.bottom, s)
        else:
            rect("m1", stripe.left, stripe.top, stripe.right, strip + 0.1, s)

    # drains joined on M2 at mid-finger
    yd = y + wf / 2
    drains = stripes[1::2]
    for stripe in drains:
        cx = stripe.center().x
        rect("m1", cx - 0.105, yd - 0.225, cx + 0.105, yd + 0.225, d)
        square("v1", cx, yd, 0.19)
    dx = drains[-1].center().x + sign * 0.35
    rect("m2", drains[0].center().x - sign * 0.2, yd - 0.15, dx + sign * 0.15, yd + 0.15, d)
    riser(d, "m2", dx, yd)


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# The latch and its buffers are mirrored about AXIS: each device on the right
# is the image of its partner on the left, PMOS above NMOS of the same nets.
N_BOTTOM = N_TOP - max(w / ng for kind, w, l, ng in SIZES.values() if kind == "nmosHV")
P_TOP = P_BOT + max(w / ng for kind, w, l, ng in SIZES.values() if kind == "pmosHV")
strip_y = {"nmosHV": N_BOTTOM - 1.0 - STRIP, "pmosHV": P_TOP + 1.0}

INPUT_X = 0.0
INPUT_W = device("xmp0")[2]
left = INPUT_X + INPUT_W + 2 * WELL + APART + 0.2
widths = {name: device(name)[2] for name in ("xmn3", "xmk1", "xmn1")}
origin = {}
x = left
for name in ("xmn3", "xmk1", "xmn1"):
    origin[name] = x
    x += widths[name] + GAP
AXIS = x - GAP / 2


def image(name):
    return 2 * AXIS - origin[name] - widths[name]


# input inverter in its own VDD_DIG well
mos("xmn0", INPUT_X, "in", "in_b", "VSS")
mos("xmp0", INPUT_X, "in", "in_b", "VDD_DIG")

# latch
mos("xmn1", origin["xmn1"], "in", "x", "VSS")
mos("xmn2", image("xmn1"), "in_b", "y", "VSS", mirror=True)
mos("xmk1", origin["xmk1"], "y", "x", "VSS")
mos("xmk2", image("xmk1"), "x", "y", "VSS", mirror=True)
mos("xmp1", origin["xmk1"], "y", "x", "VDD")
mos("xmp2", image("xmk1"), "x", "y", "VDD", mirror=True)

# output buffers
mos("xmn3", origin["xmn3"], "x", "out", "VSS")
mos("xmn4", image("xmn3"), "y", "out_b", "VSS", mirror=True)
mos("xmp3", origin["xmn3"], "x", "out", "VDD")
mos("xmp4", image("xmn3"), "y", "out_b", "VDD", mirror=True)
right = image("xmn3") + widths["xmn3"]

# ------------------------------------------------------------------------------
# Taps, wells and tracks
# ------------------------------------------------------------------------------
sheet.tap("ptap1", INPUT_X - 0.3, strip_y["nmosHV"], right + 0.3, "VSS", STRIP)

# The PMOS source stripes meet the ntap strips at their ends, so each strip's
# Metal1 is widened to the PCell's own to avoid a sliver under M1.a.
for net, x1, x2 in (("VDD_DIG", INPUT_X, INPUT_X + INPUT_W), ("VDD", left, right)):
    sheet.tap("ntap1", x1, strip_y["pmosHV"], x2, net, STRIP)
    rect("m1", x1 + 0.07, strip_y["pmosHV"] + 0.03, x2 - 0.07, strip_y["pmosHV"] + STRIP - 0.03, net)
well_top = strip_y["pmosHV"] + STRIP + WELL
rect("nwell", INPUT_X - WELL, P_BOT - WELL, INPUT_X + INPUT_W + WELL, well_top)
rect("nwell", left - WELL, P_BOT - WELL, right + WELL, well_top)
rect("tgo", INPUT_X - 1.2, strip_y["nmosHV"] - 0.6, right + 1.2, well_top + 0.6)

for net, xs in spans.items():
    y = track_y(net)
    rect("m2", min(xs) - 0.2, y - WIRE / 2, max(max(xs) + 0.2, min(xs) + 0.3), y + WIRE / 2, net)

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------
label("m1", "VSS", (INPUT_X + right) / 2, strip_y["nmosHV"] + STRIP / 2)
label("m1", "VDD", (left + right) / 2, strip_y["pmosHV"] + STRIP / 2)
label("m1", "VDD_DIG", INPUT_X + INPUT_W / 2, strip_y["pmosHV"] + STRIP / 2)
for net in ("in", "out", "out_b"):
    label("m2", net, min(spans[net]), track_y(net))

sys.exit(sheet.write(sys.argv[1]))
