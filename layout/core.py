#!/usr/bin/env python3
# ==============================================================================
# core.py
# Layout of the potentiostat, integrator and CDS core
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Row, Rows, Sheet, grid  # noqa: E402

# device sizes: PCell, w (um), l (um), fingers
SIZES = {
    "ota.xmb1":     ("nmosHV", 4,   4,   2),
    "ota.xmb2":     ("pmosHV", 8,   4,   2),
    "ota.xm5":      ("pmosHV", 40,  4,   10),
    "ota.xm1":      ("pmosHV", 45,  2,   3),
    "ota.xm2":      ("pmosHV", 45,  2,   3),
    "ota.xm3":      ("nmosHV", 9,   24,  2),
    "ota.xm4":      ("nmosHV", 9,   24,  2),
    "ota.xm6":      ("nmosHV", 3,   2,   2),
    "ota.xm7":      ("pmosHV", 40,  4,   10),
    "ota.xm8":      ("pmosHV", 4,   4,   1),
    "ota.xma":      ("nmosHV", 4,   4,   1),
    "ota.xmb":      ("pmosHV", 4,   4,   1),
    "ota.xmlim":    ("nmosHV", 40,  2,   4),
    "ota.xmi1":     ("pmosHV", 1,   0.5, 1),
    "ota.xmi2":     ("nmosHV", 1,   0.5, 1),
    "ota.xmpd":     ("pmosHV", 1,   0.5, 1),
    "ota.xmod":     ("nmosHV", 1,   0.5, 1),
    "ota.xmvg":     ("nmosHV", 0.5, 0.5, 1),
    "ota.xmmd":     ("nmosHV", 0.5, 0.5, 1),
    "pstat.xmn":    ("nmosHV", 1,   20,  1),
    "pstat.xmh":    ("nmosHV", 2,   0.5, 1),
    "pstat.xmbl":   ("nmosHV", 0.3, 30,  1),
    "pstat.xmbs":   ("nmosHV", 0.5, 0.5, 1),
    "pstat.xmbi1":  ("pmosHV", 0.5, 0.5, 1),
    "pstat.xmbi2":  ("nmosHV", 0.5, 0.5, 1),
    "pstat.xmbu":   ("pmosHV", 0.5, 0.5, 1),
    "pstat.xmbd":   ("nmosHV", 0.3, 100, 1),
    "pstat.xman":   ("nmosHV", 0.3, 30,  1),
    "pstat.xmap":   ("pmosHV", 4,   1,   1),
    "pstat.xmab":   ("pmosHV", 0.3, 5,   1),
    "pstat.xmaq":   ("nmosHV", 20,  1,   2),
    "pstat.xmac":   ("pmosHV", 0.3, 5,   1),
    "pstat.xmad":   ("nmosHV", 0.3, 4,   1),
    "pstat.xmas":   ("nmosHV", 0.3, 4,   1),
    "integ.xmrst":  ("pmosHV", 0.5, 0.5, 1),
    "integ.xmcat":  ("nmosHV", 40,  0.5, 4),
    "cds.xmsn":     ("nmosHV", 1,   0.5, 1),
    "cds.xmsp":     ("pmosHV", 1,   0.5, 1),
    "cds.xmdn":     ("nmosHV", 0.5, 0.5, 1),
    "cds.xmdp":     ("pmosHV", 0.5, 0.5, 1),
    "cds.xmcl":     ("nmosHV", 1,   0.5, 1),
    "cds.xmfol":    ("pmosHV", 20,  1,   4),
    "cds.xmsrc":    ("pmosHV", 32,  4,   4),
    "cds.xmpd":     ("pmosHV", 0.5, 0.5, 1),
}
CAP_UNIT = 18.2          # C_int, C_a and C_hold units, um
CAP_CC   = 24            # Miller capacitor, um
CAP_F    = 8             # feedforward capacitor around Mn, um
CAP_BS   = 26            # settling sink's capacitor, um
R_ISO    = (1, 39)       # w and l of each segment, um
SEGMENTS = 10
R_Z      = (1, 80)


sheet = Sheet("core")
rect, square, label, stack = sheet.rect, sheet.square, sheet.label, sheet.stack
pcell, place = sheet.pcell, sheet.place


# ------------------------------------------------------------------------------
# Channels of M4 tracks
# ------------------------------------------------------------------------------
# Each channel lists its nets bottom to top: the nets of the row below first,
# those of the row above last, so that risers from the two rows never overlap.
CHANNELS = {
    "c1": ["ap", "ay", "bleed_n", "slow", "nbias", "sink", "SN", "mid"],
    "c2": ["slow", "nd", "n1", "nbias", "SN", "pb", "vg", "gate", "INT", "VREF", "A", "vclamp",
           "VSS", "mid", "VOUT", "ay", "ax"],
    "c3": ["ax", "smp", "smp_b", "clamp", "hold", "bleed", "en_a", "en_b", "bleed_n", "lim", "vg",
           "n1", "gate", "mid", "SN", "VREF", "INT", "vclamp", "H", "VDD", "A"],
    "c4": ["ap", "ax", "rst_b", "smp_b", "smp", "bleed", "en_a", "en_b", "bleed_n", "slow", "pb",
           "lim", "vg", "VOUT", "pbias", "INT", "tail"],
    "c5": ["VREF", "nd", "INT", "A", "H", "VSS", "slow", "gate", "SN", "n1"],
}
wiring = Rows(sheet, SIZES, CHANNELS)
channel_base, points = wiring.channel_base, wiring.points
track_y, channel_top, drop = wiring.track_y, wiring.channel_top, wiring.drop
transistor, mos, dummy = wiring.transistor, wiring.mos, wiring.dummy
tap_strip, tap_drop, own_well = wiring.tap_strip, wiring.tap_drop, wiring.own_well
tm1_down, m5_down = wiring.tm1_down, wiring.m5_down


# ------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------
# row, tallest finger (um), channel above
ROWS = [("n0", 0.3,  "c1"),
        ("n1", 4.5,  "c2"),
        ("n2", 10,   "c3"),
        ("p1", 8,    "c4"),
        ("p2", 15,   "c5")]
row_y, row_height = {}, {}
y = 0.0
for name, height, channel in ROWS:
    row_y[name], row_height[name] = y, height
    channel_base[channel] = y + height + 1.4
    y = channel_top(channel) + 2.6

# row N0: the settling sink's long devices
n0 = Row("nmosHV", row_y["n0"], row_height["n0"], None, "c1")
mos(n0, "pstat.xmbd", "bleed_n", "slow", "VSS")
mos(n0, "pstat.xmbl", "nbias", "sink", "VSS")
mos(n0, "pstat.xman", "nbias", "ap", "VSS")
mos(n0, "pstat.xmad", "ay", "ay", "VSS")
mos(n0, "pstat.xmas", "ay", "SN", "VSS")
tap_strip(n0, -0.5, n0.x)

# row N1: the OTA's loads interdigitated, the bias sink
n1 = Row("nmosHV", row_y["n1"], row_height["n1"], "c1", "c2")
for half in ("ota.xm3", "ota.xm4", "ota.xm4", "ota.xm3"):
    mos(n1, half, "nd", "nd" if half == "ota.xm3" else "n1", "VSS", parts=2)
mos(n1, "pstat.xmbs", "slow", "SN", "sink")
mos(n1, "ota.xmb1", "nbias", "pb", "VSS")
mos(n1, "ota.xma", "vg", "vg", "mid")
tap_strip(n1, -0.5, n1.x)

# row N2: regulating NMOS, second stage, clamp, switches, two PMOS in own wells
n2 = Row("nmosHV", row_y["n2"], row_height["n2"], "c2", "c3")
mos(n2, "pstat.xmn", "gate", "INT", "SN")
mos(n2, "ota.xmlim", "vg", "lim", "gate")
mos(n2, "ota.xm6", "n1", "gate", "VSS")
mos(n2, "ota.xmod", "en_b", "gate", "VSS")
mos(n2, "integ.xmcat", "vclamp", "VDD", "INT")
mos(n2, "ota.xmi2", "en_a", "en_b", "VSS")
mos(n2, "ota.xmvg", "en_b", "vg", "VSS")
mos(n2, "ota.xmmd", "en_b", "mid", "VSS")
mos(n2, "pstat.xmh", "hold", "SN", "VREF", drain_down=True)   # SN away from the bleed riser
mos(n2, "pstat.xmbi2", "bleed", "bleed_n", "VSS")
mos(n2, "cds.xmsn", "smp", "INT", "A")
mos(n2, "cds.xmdn", "smp_b", "A", "A", shorted=True)
mos(n2, "cds.xmcl", "clamp", "H", "vclamp")
mos(n2, "pstat.xmaq", "gate", "ax", "VREF")
tap_strip(n2, -0.5, n2.x)
tap_drop("VSS", n2, n2.x - 1.0, "c2")
n2.x += 2.0
own_well(n2, "ota.xmb", "VREF", "VSS", "mid")
n2.x += 3.0
own_well(n2, "cds.xmfol", "H", "VSS", "VOUT")
n2.x += 3.0
own_well(n2, "pstat.xmac", "VREF", "ay", "ax")
n2_right = n2.x

# row P1: current sources, power-down and reset switches
p1 = Row("pmosHV", row_y["p1"], row_height["p1"], "c3", "c4")
mos(p1, "ota.xm5", "pb", "tail", "VDD")
mos(p1, "ota.xm7", "pb", "lim", "VDD")
mos(p1, "ota.xmb2", "pb", "pb", "VDD")
mos(p1, "ota.xm8", "pb", "vg", "VDD")
mos(p1, "ota.xmpd", "en_a", "pb", "VDD")
mos(p1, "ota.xmi1", "en_a", "en_b", "VDD")
mos(p1, "cds.xmsrc", "pbias", "VOUT", "VDD")
mos(p1, "cds.xmpd", "en_a", "pbias", "VDD")
mos(p1, "pstat.xmbi1", "bleed", "bleed_n", "VDD")
mos(p1, "pstat.xmbu", "bleed_n", "slow", "VDD")
mos(p1, "integ.xmrst", "rst_b", "INT", "VDD")
mos(p1, "cds.xmsp", "smp_b", "INT", "A")
mos(p1, "cds.xmdp", "smp", "A", "A", shorted=True)
mos(p1, "pstat.xmap", "ap", "ap", "VDD")
mos(p1, "pstat.xmab", "ap", "ax", "VDD")
tap_strip(p1, -0.5, p1.x)
tap_drop("VDD", p1, p1.x - 1.0, "c3")

# row P2: the input pair, common centroid, a dummy at each end
p2 = Row("pmosHV", row_y["p2"], row_height["p2"], "c4", "c5")
p2.x = 0.6
dummy(p2, "ota.xm1", "left")
for unit in "abbaabbaabbaabba":
    name = "ota.xm1" if unit == "a" else "ota.xm2"
    mos(p2, name, "VREF" if unit == "a" else "SN", "n1" if unit == "a" else "nd", "tail")
dummy(p2, "ota.xm1", "right")
tap_strip(p2, -0.5, p2.x)

# supplies and wells
rect("m1", -0.9, n0.strip_y + 0.03, -0.2, n2.strip_y + 0.97, "VSS")
rect("m1", -0.9, p1.strip_y + 0.03, -0.2, p2.strip_y + 0.97, "VDD")
label("m1", "VSS", -0.6, n0.strip_y + 0.5)
label("m1", "VDD", -0.6, p1.strip_y + 0.5)
p_right = max(p1.x, p2.x)
rect("nwell", -1.4, p1.strip_y - 0.9, p_right + 0.8, p2.y + p2.height + 0.62)
rect("tgo", -1.6, n0.strip_y - 0.8, max(p_right, n2_right, n0.x, n1.x) + 1.0, p2.y + p2.height + 1.2)

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# C_int (I), C_a (A) and C_hold (H) share one unit; the bottom plates of the two
# lower rows are one VSS plate, those of the top row one plate on A.
ARRAY = ["IIII",
         "IIAI",
         "HHHH"]
UNIT_PITCH = CAP_UNIT + 2.8
ROW_GAP    = 3.0         # room for C_a's top plate to reach the plate on A
BRIDGE     = 2.0         # TopMetal1 between top plates
ax = 10.0
ay = channel_top("c5") + 3.6


def unit_origin(col, row):
    return ax + UNIT_PITCH * col, ay + UNIT_PITCH * row + (ROW_GAP if row == 2 else 0)


unit = pcell("cmim", w=f"{CAP_UNIT}u", l=f"{CAP_UNIT}u")
for row, kinds in enumerate(ARRAY):
    for col, kind in enumerate(kinds):
        place(unit, *unit_origin(col, row))
array_right = ax + UNIT_PITCH * 3 + CAP_UNIT + 0.6
array_top = ay + UNIT_PITCH * 2 + ROW_GAP + CAP_UNIT + 0.6

# bottom plates
rect("m5", ax - 0.6, ay - 0.6, array_right, ay + UNIT_PITCH + CAP_UNIT + 0.6, "VSS")
h_row = ay + UNIT_PITCH * 2 + ROW_GAP
rect("m5", ax - 0.6, h_row - 0.6, array_right, array_top, "A")

# top plates joined by TopMetal1 bridges
for row, kinds in enumerate(ARRAY):
    for col, kind in enumerate(kinds):
        x, y = unit_origin(col, row)
        net = {"I": "INT", "A": "A", "H": "H"}[kind]
        middle = CAP_UNIT / 2
        if col + 1 < len(kinds) and kinds[col + 1] == kind:
            rect("tm1", x + CAP_UNIT - 0.28, y + middle - BRIDGE / 2,
                 x + UNIT_PITCH + 0.28, y + middle + BRIDGE / 2, net)
        if row + 1 < len(ARRAY) and ARRAY[row + 1][col] == kind:
            upper = unit_origin(col, row + 1)[1]
            rect("tm1", x + middle - BRIDGE / 2, y + CAP_UNIT - 0.28,
                 x + middle + BRIDGE / 2, upper + 0.28, net)

# C_a's top plate onto the plate on A
xa, ya = unit_origin(ARRAY[1].index("A"), 1)
rect("m5", xa + 4, h_row - 2.9, xa + 14, h_row, "A")
rect("tm1", xa + 6, ya + CAP_UNIT - 1.0, xa + 12, h_row - 1.6, "A")
square("tv1", xa + 9, h_row - 2.4, 0.42)

# drops to the channel above the pair
m5_down("VSS", ax + 52, ay - 0.6, "c5")
tm1_down("INT", ax + UNIT_PITCH + 9, ay + 1.5, ay - 2.5)
m5_down("INT", ax + UNIT_PITCH + 9, ay - 2.5, "c5")
rect("m5", ax - 2.6, h_row + 5, ax - 0.3, h_row + 7, "A")
m5_down("A", ax - 2.1, h_row + 7, "c5")
rect("tm1", ax - 6.0, h_row + 8, ax + 1.0, h_row + 9.64, "H")
tm1_down("H", ax - 5.18, h_row + 9.64, ay - 2.5)
m5_down("H", ax - 5.18, ay - 2.5, "c5")

# settling sink's capacitor, Miller capacitor
bx = array_right + 5.2
place(pcell("cmim", w=f"{CAP_BS}u", l=f"{CAP_BS}u"), bx, ay)
m5_down("VSS", bx + 5, ay - 0.6, "c5")
tm1_down("slow", bx + 15, ay + 1.5, ay - 2.5)
m5_down("slow", bx + 15, ay - 2.5, "c5")
cy = ay + CAP_BS + 4
place(pcell("cmim", w=f"{CAP_CC}u", l=f"{CAP_CC}u"), bx, cy)
rect("m5", bx - 2.4, cy + 5, bx - 0.3, cy + 7, "gate")
m5_down("gate", bx - 2.0, cy + 7, "c5", width=0.8)

# feedforward capacitor beside the settling sink's, bottom plate on SN, top
# plate on the gate
fx = bx + CAP_BS + 2.0
place(pcell("cmim", w=f"{CAP_F}u", l=f"{CAP_F}u"), fx, ay)
m5_down("SN", fx + 2.0, ay - 0.6, "c5")
gate_x = fx + CAP_F + 2.0
rect("tm1", fx + CAP_F - 1.64, ay + CAP_F / 2 - 0.82, gate_x + 0.82, ay + CAP_F / 2 + 0.82, "gate")
stack("gate", gate_x, ay + CAP_F / 2, "m5", "tm1")
m5_down("gate", gate_x, ay + CAP_F / 2, "c5", width=0.5)

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
rx = gate_x + 2.5
place(pcell("rppd", w=f"{R_Z[0]}u", l=f"{R_Z[1]}u", b=0), rx, ay)
drop("n1", "m1", rx + 0.5, ay - 0.28, "c5")
z_top = ay + R_Z[1] + 0.28
stack("cz", rx + 0.5, z_top, "m1", "tm1")
rect("tm1", rx - 0.32, cy + 10, rx + 1.32, z_top + 0.82, "cz")
rect("tm1", bx + CAP_CC - 2, cy + 10, rx + 1.32, cy + 11.64, "cz")

# R_iso: segments side by side, joined alternately at top and bottom
iso_x = rx + 3.0
segment = pcell("rppd", w=f"{R_ISO[0]}u", l=f"{R_ISO[1]}u", b=0)
for i in range(SEGMENTS):
    place(segment, iso_x + 2.0 * i, ay)
for i in range(SEGMENTS - 1):
    x = iso_x + 2.0 * i
    y = ay + R_ISO[1] + 0.13 if i % 2 == 0 else ay - 0.43
    rect("m1", x + 0.02, y, x + 2.98, y + 0.3, f"iso{i + 1}")
drop("SN", "m1", iso_x + 0.5, ay - 0.28, "c5")
label("m1", "WE", iso_x + 2.0 * (SEGMENTS - 1) + 0.5, ay - 0.28)

# ------------------------------------------------------------------------------
# Risers between channels, tracks, port labels
# ------------------------------------------------------------------------------
# x of each net's Metal5 riser, near its pins
# The risers run in parallel across every channel, so the switching pairs sit
# together, away from SN, A and the OTA's high-impedance node n1, with quiet
# nets between. Beside bleed_n, SN took a 9 fC kick when the settling sink
# turned off, and beside smp, A took 8 fC at the sample edge.
RISERS = {
    "nd":      30,    "lim":     31,    "gate":    38,    "INT":     40,    "vclamp":  42,
    "en_a":    45,    "en_b":    47,    "n1":      50,    "mid":     51.5,  "bleed_n": 53,
    "bleed":   54,    "smp":     55.5,  "smp_b":   56.5,  "VREF":    57.5,  "SN":      58.5,
    "A":       60.5,  "VSS":     62,    "H":       64,    "VOUT":    76,    "vg":      105.5,
    "pb":      108,   "slow":    112,   "nbias":   113,   "ap":      33,    "ax":      34.5,
    "ay":      36,
}
for net, x in RISERS.items():
    wiring.riser(net, x)
wiring.tracks()
wiring.label_ports(["en_a", "hold", "bleed", "rst_b", "smp", "smp_b", "clamp", "nbias", "pbias",
                   "vclamp", "VREF", "VOUT"])


sys.exit(sheet.write(sys.argv[1]))
