#!/usr/bin/env python3
# ==============================================================================
# bias.py
# Layout of the beta-multiplier reference and clamp level
# ==============================================================================

import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Row, Rows, Sheet  # noqa: E402

# device sizes: PCell, w (um), l (um), fingers
SIZES = {
    "xmi1": ("nmosHV", 1,   0.5, 1),
    "xmi2": ("pmosHV", 2,   0.5, 1),
    "xmn1": ("nmosHV", 2,   4,   1),
    "xmn2": ("nmosHV", 8,   4,   4),
    "xmp1": ("pmosHV", 4,   4,   1),
    "xmp2": ("pmosHV", 4,   4,   1),
    "xmq1": ("nmosHV", 20,  2,   2),
    "xmq2": ("nmosHV", 160, 2,   16),
    "xmq3": ("nmosHV", 40,  1,   4),
    "xmq4": ("pmosHV", 4,   16,  1),
    "xmq5": ("pmosHV", 4,   16,  1),
    "xmq8": ("pmosHV", 4,   16,  1),
    "xmu":  ("pmosHV", 20,  4,   2),
    "xmq6": ("pmosHV", 8,   16,  2),
    "xmq7": ("pmosHV", 8,   16,  2),
    "xmf":  ("pmosHV", 20,  2,   2),
    "xmk1": ("pmosHV", 0.3, 100, 1),
    "xmk2": ("nmosHV", 2,   1,   1),
    "xmk3": ("nmosHV", 0.3, 100, 1),
    "xms1": ("pmosHV", 0.3, 100, 1),
    "xms2": ("nmosHV", 2,   1,   1),
    "xms3": ("nmosHV", 0.5, 4,   1),
    "xmd1": ("nmosHV", 1,   0.5, 1),
    "xmd2": ("pmosHV", 1,   0.5, 1),
    "xmd3": ("nmosHV", 1,   0.5, 1),
    "xmd4": ("nmosHV", 1,   0.5, 1),
    "xmd5": ("nmosHV", 1,   0.5, 1),
    "xmd6": ("pmosHV", 1,   0.5, 1),
    "xmd7": ("nmosHV", 1,   0.5, 1),
}

# Every ratio resistor is cut from one rppd segment: 26, 40 and 167 of them
# give xr2, xrx and xr3 within 0.1% of their lengths and their ratios within
# 0.08%. xr1 sets the current alone and keeps its own segment.
SEGMENT  = 28.08
COUNTS   = {"xr2": 26, "xrx": 40, "xr3": 167}
R1       = (14, 28.57)   # xr1: segments, length (um)
ENDS_OF  = {"xr2": ("src2", "VSS"), "xrx": ("u", "ng2"), "xr3": ("vgate", "VSS"), "xr1": ("src", "VSS")}
R_PITCH  = 2.0
CAP_GATE = 50            # xc2, um
CAP_HOLD = 36            # xc1, um

PITCH  = 0.8             # track pitch

sheet = Sheet("bias")
rect, square, label, stack = sheet.rect, sheet.square, sheet.label, sheet.stack
pcell, place = sheet.pcell, sheet.place


# ------------------------------------------------------------------------------
# Channels of M4 tracks
# ------------------------------------------------------------------------------
# Each channel lists its nets bottom to top: the nets of the row below first,
# those of the row above last, so that risers from the two rows never overlap.
CHANNELS = {
    "ca": ["ng2", "vgate", "VSS", "src2", "src", "u", "casc", "vclamp"],
    "c1": ["nbias", "pbias", "ng2", "pg2", "VSS", "vgate"],
    "c2": ["kick", "kick2", "en_a", "en_b", "nbias", "pbias", "pg2", "vclamp", "ng2", "vgate", "u"],
    "c3": ["kick", "kick2", "en_b"],
}
wiring = Rows(sheet, SIZES, CHANNELS)
channel_base, points = wiring.channel_base, wiring.points
track_y, channel_top, drop = wiring.track_y, wiring.channel_top, wiring.drop
transistor, mos, dummy = wiring.transistor, wiring.mos, wiring.dummy
tap_strip, tap_drop, own_well = wiring.tap_strip, wiring.tap_drop, wiring.own_well
tm1_down, m5_down = wiring.tm1_down, wiring.m5_down


# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------
# Two rows of segments, each mirror-symmetric about its middle, with a dummy
# at each end. Row B sits half a pitch to the right of row A, so that the
# stubs of the two rows into the channel between them never meet.
def spread(counts):
    """Orders segments so that each resistor is spread evenly, mirrored about
    the middle; resistors with an odd count take the middle places."""
    half = {name: count // 2 for name, count in counts.items()}
    middle = [name for name, count in counts.items() if count % 2]
    assert len(middle) <= 2, counts
    total = sum(half.values())
    order, placed = [], defaultdict(int)
    for place_index in range(total):
        name = max(half, key=lambda n: (place_index + 1) * half[n] / total - placed[n])
        order.append(name)
        placed[name] += 1
    return order + middle + order[::-1]


ROW_A = spread({"xr2": 13, "xrx": 20, "xr3": 84})
ROW_B = spread({"xr2": 13, "xrx": 20, "xr3": 83})
assert all(ROW_A.count(n) + ROW_B.count(n) == c for n, c in COUNTS.items())

TRACK0 = 1.03            # first jumper track from the segment body
SIDE   = ["xr2", "xrx", "xr3"]
CROSS  = ["xr2", "xrx", "xr3", "xr1"]


def head_y(y, length, side):
    return y + length + 0.28 if side == "top" else y - 0.28


def track(y, length, side, index):
    return y + length + TRACK0 + PITCH * index if side == "top" else y - TRACK0 - PITCH * index


def stub(x, y_from, y_to, net):
    """Metal1 from a segment's head to a Metal2 track, and the via."""
    rect("m1", x - 0.15, min(y_from, y_to) - 0.15, x + 0.15, max(y_from, y_to) + 0.15, net)
    square("v1", x, y_to, 0.19)


def jumper(x1, x2, y, net):
    rect("m2", min(x1, x2) - 0.2, y - 0.15, max(x1, x2) + 0.2, y + 0.15, net)


# segments of every resistor in the order of its chain: (row, x, y, length)
r1_x = 2.0
main_x = r1_x + R_PITCH * (R1[0] // 2) + 2.0
row_b_y = 4.6
middle = 2 * TRACK0 + PITCH * (len(SIDE) * 2 + len(CROSS) - 1)
row_a_y = row_b_y + SEGMENT + middle
chains = defaultdict(list)
for column in range(R1[0] // 2):
    chains["xr1"].append(("A", r1_x + R_PITCH * column, row_a_y, R1[1]))
for column in reversed(range(R1[0] // 2)):
    chains["xr1"].append(("B", r1_x + R_PITCH * column + R_PITCH / 2, row_b_y, R1[1]))
dummies = []
for row, order, offset, y in (("A", ROW_A, 0, row_a_y), ("B", ROW_B, R_PITCH / 2, row_b_y)):
    columns = ["dummy"] + order + ["dummy"]
    positions = [main_x + offset + R_PITCH * c for c in range(len(columns))]
    for name, x in zip(columns, positions):
        if name == "dummy":
            dummies.append((row, x, y))
    found = [(name, x) for name, x in zip(columns, positions) if name != "dummy"]
    if row == "B":
        found.reverse()
    for name, x in found:
        chains[name].append((row, x, y, SEGMENT))
array_right = max(x for row, x, y in dummies) + 1.0

segment = pcell("rppd", w="1u", l=f"{SEGMENT}u", b=0)
r1_segment = pcell("rppd", w="1u", l=f"{R1[1]}u", b=0)
for name, chain in chains.items():
    for row, x, y, length in chain:
        place(r1_segment if name == "xr1" else segment, x, y)
for row, x, y in dummies:
    place(segment, x, y)

# A chain enters row A from the side that lets it leave row A at its bottom,
# so that it crosses to row B in the middle channel.
terminals = []
bus_y = row_b_y - TRACK0 - PITCH * len(SIDE) - 0.2
for name, chain in chains.items():
    side = "top" if sum(row == "A" for row, *_ in chain) % 2 else "bottom"
    first, last = ENDS_OF[name]
    terminals.append((first, chain[0], side))
    for index in range(len(chain) - 1):
        here, there = chain[index], chain[index + 1]
        exit_side = "bottom" if side == "top" else "top"
        net = f"{name}_{index + 1}"
        xa, xb = here[1] + 0.5, there[1] + 0.5
        if here[0] != there[0]:
            assert exit_side == "bottom", name
            ty = row_b_y + SEGMENT + TRACK0 + PITCH * (len(SIDE) + len(CROSS) - 1 - CROSS.index(name))
            stub(xa, head_y(here[2], here[3], "bottom"), ty, net)
            stub(xb, head_y(there[2], there[3], "top"), ty, net)
            jumper(xa, xb, ty, net)
            side = "top"
            continue
        if abs(here[1] - there[1]) < R_PITCH + 0.01:
            yh = head_y(here[2], here[3], exit_side)
            rect("m1", min(here[1], there[1]) + 0.02, yh - 0.15, max(here[1], there[1]) + 0.98, yh + 0.15, net)
        else:
            ty = track(here[2], here[3], exit_side, SIDE.index(name))
            stub(xa, head_y(here[2], here[3], exit_side), ty, net)
            stub(xb, head_y(there[2], there[3], exit_side), ty, net)
            jumper(xa, xb, ty, net)
        side = exit_side
    exit_side = "bottom" if side == "top" else "top"
    terminals.append((last, chain[-1], exit_side))

# dummies on VSS: both heads strapped on the outer side, row B's to the bus
for row, x, y in dummies:
    outer = x - 0.6 if x < (main_x + array_right) / 2 else x + 1.6
    rect("m1", outer - 0.15, bus_y if row == "B" else y - 0.43, outer + 0.15, y + SEGMENT + 0.43, "VSS")
    for yh in (y - 0.28, y + SEGMENT + 0.28):
        rect("m1", min(outer, x) - 0.15, yh - 0.15, max(outer, x + 1) + 0.15, yh + 0.15, "VSS")
    if row == "A":
        terminals.append(("VSS", (row, x, y, SEGMENT), "top"))
rect("m1", -0.9, bus_y - 0.3, array_right, bus_y + 0.3, "VSS")


# ------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------
# row, tallest finger (um), channel below, channel above
array_top = track(row_a_y, SEGMENT, "top", len(SIDE) - 1) + 0.6
channel_base["ca"] = array_top
ROWS = [("n1", 10,  "ca", "c1"),
        ("n0", 2,   "c1", "c2"),
        ("p1", 4,   "c2", "c3"),
        ("p2", 0.3, "c3", None)]
rows = {}
y = channel_top("ca") + 2.6
for name, height, below, above in ROWS:
    rows[name] = Row("nmosHV" if name[0] == "n" else "pmosHV", y, height, below, above)
    if above:
        channel_base[above] = y + height + 1.4
        y = channel_top(above) + 2.6
n1, n0, p1, p2 = (rows[name] for name in ("n1", "n0", "p1", "p2"))

# row N1: the K = 4 pair as a common centroid, the second multiplier's pair
# and cascode, and the two PMOS in own wells
n1.x = 0.6
dummy(n1, "xmn1", "left", "VSS")
for unit in "BBABB":
    if unit == "A":
        mos(n1, "xmn1", "nbias", "nbias", "VSS")
    else:
        mos(n1, "xmn2", "nbias", "pbias", "src", parts=4)
dummy(n1, "xmn1", "right", "VSS")
n1.x += 1.0
mos(n1, "xmq2", "ng2", "casc", "src2", parts=2, drain_down=True)
mos(n1, "xmq1", "ng2", "ng2", "VSS")
mos(n1, "xmq2", "ng2", "casc", "src2", parts=2, drain_down=True)
mos(n1, "xmq3", "nbias", "pg2", "casc")
tap_strip(n1, -0.5, n1.x)
tap_drop("VSS", n1, n1.x - 1.0, "ca")
n1.x += 2.0
own_well(n1, "xmu", "VSS", "VSS", "u")
n1.x += 2.0
own_well(n1, "xmf", "vgate", "VSS", "vclamp")
n1_right = n1.x

# row N0: start-up, power-down switches and the enable inverter
n0.x = 0.6
mos(n0, "xmk3", "kick2", "pg2", "VSS")
mos(n0, "xms3", "kick", "pbias", "VSS")
mos(n0, "xmk2", "vclamp", "kick2", "VSS")
mos(n0, "xms2", "nbias", "kick", "VSS")
mos(n0, "xmi1", "en_a", "en_b", "VSS")
mos(n0, "xmd1", "en_b", "nbias", "VSS")
mos(n0, "xmd3", "en_b", "kick", "VSS")
mos(n0, "xmd4", "en_b", "vclamp", "VSS")
mos(n0, "xmd5", "en_b", "ng2", "VSS")
mos(n0, "xmd7", "en_b", "kick2", "VSS")
tap_strip(n0, -0.5, n0.x)
tap_drop("VSS", n0, n0.x - 1.0, "c1")

# row P1: mirrors side by side, the clamp loop's units symmetric about xmq5
p1.x = 0.6
for name, g, d in (("xmp2", "pbias", "pbias"), ("xmp1", "pbias", "nbias")):
    mos(p1, name, g, d, "VDD", gate_down=True, drain_down=True)
for name in ("xmq6", "xmq7", "xmq4", "xmq5", "xmq8", "xmq7", "xmq6"):
    drain = {"xmq6": "vgate", "xmq7": "vclamp", "xmq4": "ng2", "xmq5": "pg2", "xmq8": "u"}[name]
    mos(p1, name, "pg2", drain, "VDD", parts=2 if name in ("xmq6", "xmq7") else 1,
        gate_down=True, drain_down=True)
mos(p1, "xmi2", "en_a", "en_b", "VDD", gate_down=True, drain_down=True)
mos(p1, "xmd2", "en_a", "pbias", "VDD", gate_down=True, drain_down=True)
mos(p1, "xmd6", "en_a", "pg2", "VDD", gate_down=True, drain_down=True)
tap_strip(p1, -0.5, p1.x)

# row P2: the weak pull-ups of both start-ups
p2.x = 0.6
mos(p2, "xmk1", "en_b", "kick2", "VDD", gate_down=True, drain_down=True)
mos(p2, "xms1", "en_b", "kick", "VDD", gate_down=True, drain_down=True)
tap_strip(p2, -0.5, p2.x)

# supplies and wells
rect("m1", -0.9, bus_y - 0.3, -0.2, n0.strip_y + 0.97, "VSS")
rect("m1", -0.9, p1.strip_y + 0.03, -0.2, p2.strip_y + 0.97, "VDD")
label("m1", "VSS", -0.6, n0.strip_y + 0.5)
label("m1", "VDD", -0.6, p1.strip_y + 0.5)
p_right = max(p1.x, p2.x)
rect("nwell", -1.4, p1.strip_y - 0.9, p_right + 0.8, p2.y + p2.height + 1.2)
rect("tgo", -1.6, n1.strip_y - 0.8, max(p_right, n1_right, n0.x) + 1.0, p2.y + p2.height + 1.6)

# ------------------------------------------------------------------------------
# Resistor terminals
# ------------------------------------------------------------------------------
for net, (row, x, y, length), side in terminals:
    yh = head_y(y, length, side)
    if net == "VSS" and row == "B" and side == "bottom":
        rect("m1", x + 0.35, bus_y, x + 0.65, yh, "VSS")
    else:
        drop(net, "m1", x + 0.5, yh, "ca")

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# xc1 sits beside row P1, xc2 beside the long devices of row P2
cap_y = channel_top("ca") + 3.0
CAPS = [(CAP_HOLD, "vclamp", max(n1_right, n0.x, p1.x) + 4.0),
        (CAP_GATE, "vgate",  p2.x + 3.0)]


for size, top_net, x in CAPS:
    place(pcell("cmim", w=f"{size}u", l=f"{size}u"), x, cap_y)
    m5_down("VSS", x + 3, cap_y - 0.6, "ca")
    tm1_down(top_net, x + size - 6, cap_y + 1.5, cap_y - 2.0)
    m5_down(top_net, x + size - 6, cap_y - 2.0, "ca", width=0.64)

# ------------------------------------------------------------------------------
# Risers between channels, tracks, port labels
# ------------------------------------------------------------------------------
# Metal5 risers between xc1 and the devices; VSS needs none, because its
# tracks join the tap strips
RISERS = ["nbias", "pbias", "ng2", "pg2", "u", "vgate", "vclamp", "en_b", "kick", "kick2"]
for index, net in enumerate(RISERS):
    wiring.riser(net, 120 + 1.5 * index)
wiring.tracks()
wiring.label_ports(["en_a", "nbias", "pbias", "vclamp"])


sys.exit(sheet.write(sys.argv[1]))
