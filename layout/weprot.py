#!/usr/bin/env python3
# ==============================================================================
# weprot.py
# Layout of the ESD protection of WE
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import extract  # noqa: E402
from draw import LAYERS, Sheet, db, grid  # noqa: E402

LAYERS.setdefault("psd", (14, 0))
LAYERS.setdefault("nbulay", (32, 0))

STRIPE  = (27.78, 1.26)  # w along x, l along y, um
PAIR    = 0.6            # between the two stripes of a diode
CLEAR   = 0.6            # stripe to its ring
RING    = 0.6            # ring width
WELL    = 0.4            # NWell beyond a ring, and ptap to an NWell
HOLE    = 0.61           # inner ring to the NWell of the isolated p-well
BOX     = 1.05           # NWell ring of the isolated p-well
STRIP   = 1.0            # VSS ptap strip around the pad diodes
ESD     = (37.05, 14.32) # the kit's 4 kV ESD diodes, turned
FOOT    = 2.31           # their foot pin below the cell
HEAD    = 1.185          # their head pin above it
BUS     = 4.0            # Metal3 buses
PITCH   = 0.5            # via arrays
R_HOLD  = (1, 55, 7)     # w, l, segments: 385 um in all
R_SER   = (2, 7.7)

sheet = Sheet("weprot")
rect, square, label, stack = sheet.rect, sheet.square, sheet.label, sheet.stack
pcell, place = sheet.pcell, sheet.place

PAIR_H = 2 * STRIPE[1] + PAIR
AROUND = CLEAR + RING


# ------------------------------------------------------------------------------
# Block-local helpers
# ------------------------------------------------------------------------------
def vias(cut, x1, y1, x2, y2, margin=0.1):
    """Cuts on a lattice of PITCH inside a box. The lattice is shared by the
    whole cell, so that overlapping boxes never give cuts closer than
    PITCH."""
    size = 0.19
    low_x, high_x = x1 + margin + size / 2, x2 - margin - size / 2
    low_y, high_y = y1 + margin + size / 2, y2 - margin - size / 2
    assert high_x >= low_x and high_y >= low_y, (cut, x1, y1, x2, y2)
    columns = range(int(-(-low_x // PITCH)), int(high_x // PITCH) + 1)
    rows = range(int(-(-low_y // PITCH)), int(high_y // PITCH) + 1)
    assert columns and rows, (cut, x1, y1, x2, y2)
    for i in columns:
        for j in rows:
            placed[cut].add((i, j))


placed = {"v1": set(), "v2": set()}


def place_vias():
    for cut, points in placed.items():
        for i, j in points:
            square(cut, i * PITCH, j * PITCH, 0.19)


def tie(kind, x1, y1, x2, y2, net):
    """A tap of Activ with one row of contacts along its length and Metal1
    over it; kind p has pSD."""
    rect("activ", x1, y1, x2, y2)
    if kind == "p":
        rect("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    rect("m1", x1, y1, x2, y2, net)
    size, step = 0.16, 0.36
    along_x = x2 - x1 >= y2 - y1
    length = (x2 - x1) if along_x else (y2 - y1)
    count = int((length - 0.14 - size) / step) + 1
    start = ((x1 + x2) if along_x else (y1 + y2)) / 2 - (count - 1) * step / 2
    for i in range(count):
        if along_x:
            square("cont", start + i * step, (y1 + y2) / 2, size)
        else:
            square("cont", (x1 + x2) / 2, start + i * step, size)


def ring(kind, x1, y1, x2, y2, width, net):
    """A closed tap ring whose outer edge is the box. The sides stop short of
    the top and bottom, so that no two contact rows meet at a corner."""
    tie(kind, x1, y1, x2, y1 + width, net)
    tie(kind, x1, y2 - width, x2, y2, net)
    for left in (x1, x2 - width):
        tie(kind, left, y1 + width + 0.3, left + width, y2 - width - 0.3, net)
        rect("activ", left, y1 + width - 0.01, left + width, y2 - width + 0.01)
        rect("m1", left, y1 + width - 0.01, left + width, y2 - width + 0.01, net)
    if kind == "p":
        rect("psd", x1 - 0.03, y1 - 0.03, x1 + width + 0.03, y2 + 0.03)
        rect("psd", x2 - width - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


def stripes(model, x, y, net):
    """Two diode stripes of the kit's PCell, one over the other, with Metal1
    over each one's contacts and Via1 up to the Metal2 plate."""
    cell = pcell(model, w=f"{STRIPE[0]}u", l=f"{STRIPE[1]}u")
    for yy in (y, y + STRIPE[1] + PAIR):
        place(cell, x, yy)
        rect("m1", x + 0.16, yy + 0.16, x + STRIPE[0] - 0.16, yy + STRIPE[1] - 0.16, net)
        for row in (0.425, 0.835):
            for i in range(55):
                square("v1", x + 0.39 + 0.5 * i, yy + row, 0.19)
    if model == "dpantenna":
        rect("psd", x - 0.18, y - 0.18, x + STRIPE[0] + 0.18, y + PAIR_H + 0.18)
    return x + 0.16, y + 0.16, x + STRIPE[0] - 0.16, y + PAIR_H - 0.16


def isolated_well(x1, y1, x2, y2):
    """The layers of the kit's isolbox around a hole: nBuLay under it, an
    NWell ring on VDD with its N+ tie. The kit's diode recognition and
    isolbox text are left out, so that no extractor sees a device."""
    rect("nbulay", x1 - 0.65, y1 - 0.65, x2 + 0.65, y2 + 0.65)
    rect("nwell", x1 - BOX, y1 - BOX, x2 + BOX, y1)
    rect("nwell", x1 - BOX, y2, x2 + BOX, y2 + BOX)
    rect("nwell", x1 - BOX, y1, x1, y2)
    rect("nwell", x2, y1, x2 + BOX, y2)
    ring("n", x1 - 0.81, y1 - 0.81, x2 + 0.81, y2 + 0.81, 0.57, "VDD")


def esd(model, x, y):
    """The kit's ESD diode turned a quarter left, its lower left corner at
    (x, y); gives its pins as boxes: the Metal2 foot and head, then the
    Metal1 pin of its ring."""
    cell = pcell("esd", model=model)
    trans = db.DTrans(db.DTrans.R90, db.DVector(grid(x) + cell.dbbox().height(), grid(y)))
    sheet.top.insert(db.DCellInstArray(cell.cell_index(), trans))
    pins = {}
    for layer in ((10, 2), (8, 2)):
        boxes = [trans * shape.dbbox() for shape in cell.shapes(sheet.layout.layer(*layer)).each()]
        pins[layer] = sorted(boxes, key=lambda box: box.bottom)
    return (*pins[10, 2], *pins[8, 2])


def rotated(cell, x, y):
    sheet.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(grid(x), grid(y)))))


# ------------------------------------------------------------------------------
# Pad diodes, inside a VSS ring
# ------------------------------------------------------------------------------
# Both pad diodes' stripes span x = 0 to STRIPE[0]. The kit's ESD diodes for
# the rails sit below and above them.
OUTER_X1 = -(AROUND + HOLE + BOX + WELL + STRIP)
OUTER_X2 = STRIPE[0] - OUTER_X1
ESD_X    = (OUTER_X1 + OUTER_X2 - ESD[0]) / 2
ESD_Y    = FOOT

y = ESD_Y + ESD[1] + WELL
strips = [(y, y + STRIP)]
y += STRIP + WELL

# pad diode down: N+ on PAD in the isolated p-well on shield, in a VDD box
y_box = y + BOX + HOLE + AROUND
hole = (-AROUND - HOLE, y_box - AROUND - HOLE, STRIPE[0] + AROUND + HOLE, y_box + PAIR_H + AROUND + HOLE)
isolated_well(*hole)
ddn = stripes("dantenna", 0, y_box, "PAD")
ring("p", -AROUND, y_box - AROUND, STRIPE[0] + AROUND, y_box + PAIR_H + AROUND, RING, "shield")
y = hole[3] + BOX + WELL
strips.append((y, y + STRIP))
y += STRIP + WELL

# pad diode up: P+ on PAD in an NWell on shield
y_stripe = y + WELL + AROUND
dup = stripes("dpantenna", 0, y_stripe, "PAD")
dup_ring = (-AROUND, y_stripe - AROUND, STRIPE[0] + AROUND, y_stripe + PAIR_H + AROUND)
ring("n", *dup_ring, RING, "shield")
rect("nwell", dup_ring[0] - WELL, dup_ring[1] - WELL, dup_ring[2] + WELL, dup_ring[3] + WELL)
y = dup_ring[3] + 2 * WELL
strips.append((y, y + STRIP))
TOP = y + STRIP

for y1, y2 in strips:
    tie("p", OUTER_X1, y1, OUTER_X2, y2, "VSS")
for left in (OUTER_X1, OUTER_X2 - STRIP):
    for (_, low), (high, _) in zip(strips, strips[1:]):
        tie("p", left, low + 0.3, left + STRIP, high - 0.3, "VSS")
        rect("activ", left, low - 0.01, left + STRIP, high + 0.01)
        rect("m1", left, low - 0.01, left + STRIP, high + 0.01, "VSS")
    rect("psd", left - 0.03, strips[0][0] - 0.03, left + STRIP + 0.03, TOP + 0.03)

# ------------------------------------------------------------------------------
# Rail diodes
# ------------------------------------------------------------------------------
# Turned, the diode to VSS has shield at its foot, VSS at its head and its
# VDD ring's pin on the left; the diode to VDD has shield at its foot, VDD at
# its head and its VSS ring's pin on the right.
dvss_shield, dvss_vss, dvss_vdd = esd("diodevss_4kv", ESD_X, ESD_Y)
ESD_Y2 = TOP + FOOT + 0.6
dvdd_shield, dvdd_vdd, dvdd_vss = esd("diodevdd_4kv", ESD_X, ESD_Y2)

# ------------------------------------------------------------------------------
# Buses and plates
# ------------------------------------------------------------------------------
# PAD and VDD leave to the left, shield and VSS to the right, each on a
# Metal2 plate as tall as its diode allows, into a Metal3 bus.
LEFT       = min(OUTER_X1, ESD_X)
RIGHT      = max(OUTER_X2, ESD_X + ESD[0])
PAD_BUS    = (LEFT - 1.0 - BUS, LEFT - 1.0)
VDD_BUS    = (PAD_BUS[0] - 1.0 - BUS, PAD_BUS[0] - 1.0)
VSS_BUS    = (RIGHT + 1.0, RIGHT + 1.0 + BUS)
SHIELD_BUS = (VSS_BUS[1] + 1.0, VSS_BUS[1] + 1.0 + BUS)
BUS_TOP    = ESD_Y2 + ESD[1] + HEAD
BUS_Y      = {"VDD": (0, BUS_TOP), "PAD": (-4.5, strips[-1][0]),
              "VSS": (0, BUS_TOP), "shield": (-1.0, BUS_TOP)}


def plate(net, x1, y1, x2, y2, bus):
    """A Metal2 plate from x1 to x2, with Via2 where it meets the bus."""
    rect("m2", x1, y1, x2, y2, net)
    vias("v2", max(x1, bus[0]), y1, min(x2, bus[1]), y2)


for net, bus in (("VDD", VDD_BUS), ("PAD", PAD_BUS), ("VSS", VSS_BUS), ("shield", SHIELD_BUS)):
    rect("m3", bus[0], BUS_Y[net][0], bus[1], BUS_Y[net][1], net)
    label("m3", net, (bus[0] + bus[1]) / 2, BUS_Y[net][1] - 1.0)

# pad stripes
for box in (ddn, dup):
    plate("PAD", PAD_BUS[0], box[1], box[2], box[3], PAD_BUS)

# the up diode's well to shield on the right
x1, y1, x2, y2 = dup_ring
rect("m1", x2 - RING, y1, OUTER_X2 - STRIP - 0.6, y2, "shield")
vias("v1", x2 - RING, y1, OUTER_X2 - STRIP - 0.6, y2)
plate("shield", x2 - RING, y1, SHIELD_BUS[1], y2, SHIELD_BUS)

# isolated p-well: its ring to shield on the right; the box's NWell to VDD on
# the left, above and below the PAD plate
x1, y1 = -AROUND, y_box - AROUND
x2, y2 = STRIPE[0] + AROUND, y_box + PAIR_H + AROUND
inner = hole[2] + 0.24 - 0.25
rect("m1", x2 - RING, y1, inner, y2, "shield")
vias("v1", x2 - RING, y1, inner, y2)
plate("shield", x2 - RING, y1, SHIELD_BUS[1], y2, SHIELD_BUS)
box_m1 = (OUTER_X1 + STRIP + 0.3, hole[0] - 0.24)
rect("m1", box_m1[0], hole[1] - 0.81, box_m1[1], hole[3] + 0.81, "VDD")
for low, high in ((hole[1] - 0.81, ddn[1] - 0.3), (ddn[3] + 0.3, hole[3] + 0.81)):
    vias("v1", box_m1[0], low, box_m1[1], high, 0.06)
    plate("VDD", VDD_BUS[0], low, box_m1[1], high, VDD_BUS)

# VSS strips through the right side of the ring
for y1, y2 in strips:
    vias("v1", OUTER_X2 - STRIP, y1, OUTER_X2, y2)
    plate("VSS", OUTER_X2 - STRIP, y1, VSS_BUS[1], y2, VSS_BUS)

# rail diodes: shield feet and the heads, then the ring pins through Via1
for pin in (dvss_shield, dvdd_shield):
    plate("shield", pin.left, pin.bottom, SHIELD_BUS[1], pin.top, SHIELD_BUS)
plate("VSS", dvss_vss.left, dvss_vss.bottom, VSS_BUS[1], dvss_vss.top, VSS_BUS)
plate("VDD", VDD_BUS[0], dvdd_vdd.bottom, dvdd_vdd.right, dvdd_vdd.top, VDD_BUS)
vias("v1", dvss_vdd.left, dvss_vdd.bottom, dvss_vdd.right, dvss_vdd.top)
plate("VDD", VDD_BUS[0], dvss_vdd.bottom, dvss_vdd.right, dvss_vdd.top, VDD_BUS)
low = dvdd_shield.top + 0.4
vias("v1", dvdd_vss.left, low, dvdd_vss.right, dvdd_vss.top)
plate("VSS", dvdd_vss.left, low, VSS_BUS[1], dvdd_vss.top, VSS_BUS)

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
# rhold: segments side by side right of the shield bus, joined alternately at
# top and bottom; shield at the first one's foot, VREF at the last one's head.
# The joints carry labels, as shield does on its bus, so that the project's
# extraction can name every net.
w, length, count = R_HOLD
hx, hy = SHIELD_BUS[1] + 1.5, 0.0
segment = pcell("rppd", w=f"{w}u", l=f"{length}u", b=0)
for i in range(count):
    place(segment, hx + 2.0 * i, hy)
for i in range(count - 1):
    x = hx + 2.0 * i
    yj = hy + length + 0.13 if i % 2 == 0 else hy - 0.43
    rect("m1", x + 0.02, yj, x + 2.98, yj + 0.3, f"hold{i + 1}")
    label("m1", f"hold{i + 1}", x + 1.5, yj + 0.15)
rect("m1", SHIELD_BUS[0] + 1.0, hy - 0.43, hx + 0.98, hy - 0.13, "shield")
stack("shield", SHIELD_BUS[0] + 1.5, hy - 0.28, "m1", "m3")
rect("m2", SHIELD_BUS[0] + 1.305, hy - 0.475, SHIELD_BUS[0] + 1.695, dvss_shield.bottom + 0.1, "shield")
label("m1", "VREF", hx + 2.0 * (count - 1) + 0.5, hy + length + 0.28)

# rser: lies along x under the diodes, PAD at its left end
w, length = R_SER
sx, sy = PAD_BUS[0] + 1.0 + length, BUS_Y["PAD"][0] + 1.0
rotated(pcell("rppd", w=f"{w}u", l=f"{length}u", b=0), sx, sy)
stack("PAD", sx - length - 0.28, sy + 1.0, "m1", "m3")
rect("m1", sx + 0.13, sy + 0.02, sx + 1.5, sy + 1.98, "WE")
label("m1", "WE", sx + 0.8, sy + 1.0)

place_vias()
status = sheet.write(sys.argv[1])

# The kit's ESD diodes are beyond Magic, so signoff simulates the project's
# own extraction, which is written beside the GDS's folder.
if status == 0:
    gds = os.path.abspath(sys.argv[1])
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = os.path.join(os.path.dirname(os.path.dirname(gds)), "pex", "weprot.spice")
    try:
        extract.main(["extract.py", gds, "weprot", os.path.join(root, "cells", "weprot.spice"), out])
    except extract.ExtractError as error:
        print(f"extract.py: {error}", file=sys.stderr)
        status = 1
sys.exit(status)
