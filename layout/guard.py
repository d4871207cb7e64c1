#!/usr/bin/env python3
# ==============================================================================
# guard.py
# Layout of the power-down guard
# ==============================================================================

import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Sheet, db, grid  # noqa: E402

# device sizes: PCell, w (um), l (um), fingers
SIZES = {
    "xs1":   ("pmosHV", 0.3, 30,  1), "xs2":   ("pmosHV", 0.3, 30,  1),
    "xs3":   ("pmosHV", 0.3, 30,  1), "xs4":   ("pmosHV", 0.3, 30,  1),
    "xs5":   ("nmosHV", 0.3, 30,  1), "xpull": ("pmosHV", 0.3, 30,  1),
    "xdet":  ("nmosHV", 0.3, 150, 1),
    "xsp1":  ("pmosHV", 0.5, 2,   1), "xsp2":  ("pmosHV", 0.5, 2,   1),
    "xsp3":  ("pmosHV", 0.5, 0.5, 1), "xsn1":  ("nmosHV", 0.5, 2,   1),
    "xsn2":  ("nmosHV", 0.5, 2,   1), "xsn3":  ("nmosHV", 0.5, 0.5, 1),
    "xap":   ("nmosHV", 1,   0.5, 1), "xaa":   ("pmosHV", 2,   0.5, 1),
    "xen1":  ("nmosHV", 2,   0.5, 1), "xen2":  ("nmosHV", 2,   0.5, 1),
    "xen3":  ("pmosHV", 2,   0.5, 1), "xen4":  ("pmosHV", 2,   0.5, 1),
    "xen5":  ("nmosHV", 2,   0.5, 1), "xen6":  ("pmosHV", 4,   0.5, 1),
    "xbl1":  ("nmosHV", 1,   0.5, 1), "xbl2":  ("nmosHV", 1,   0.5, 1),
    "xbl3":  ("pmosHV", 1,   0.5, 1), "xbl4":  ("pmosHV", 1,   0.5, 1),
    "xbl5":  ("nmosHV", 0.5, 0.5, 1), "xbl6":  ("pmosHV", 1,   0.5, 1),
    "xho1":  ("nmosHV", 1,   0.5, 1), "xho2":  ("nmosHV", 1,   0.5, 1),
    "xho3":  ("pmosHV", 4,   0.5, 1), "xho4":  ("pmosHV", 4,   0.5, 1),
    "xho5":  ("nmosHV", 1,   0.5, 1), "xho6":  ("pmosHV", 2,   0.5, 1),
    "xrs1":  ("nmosHV", 1,   0.5, 1), "xrs2":  ("nmosHV", 1,   0.5, 1),
    "xrs3":  ("pmosHV", 4,   0.5, 1), "xrs4":  ("pmosHV", 4,   0.5, 1),
    "xcl1":  ("nmosHV", 1,   0.5, 1), "xcl2":  ("nmosHV", 1,   0.5, 1),
    "xcl3":  ("pmosHV", 4,   0.5, 1), "xcl4":  ("pmosHV", 4,   0.5, 1),
    "xcl5":  ("nmosHV", 1,   0.5, 1), "xcl6":  ("pmosHV", 2,   0.5, 1),
    "xsm1":  ("nmosHV", 1,   0.5, 1), "xsm2":  ("nmosHV", 1,   0.5, 1),
    "xsm3":  ("pmosHV", 4,   0.5, 1), "xsm4":  ("pmosHV", 4,   0.5, 1),
    "xsm5":  ("nmosHV", 1,   0.5, 1), "xsm6":  ("pmosHV", 2,   0.5, 1),
}
KICK = 12                # xkick, um square
TAB  = 1.0               # gate tab of a long device

WIRE   = 0.3             # M3 risers and M2 tracks
BRIDGE = 0.39            # M4 between the bands
PITCH  = 0.8             # track pitch
GAP    = 1.2             # between devices, room for a source riser
STRIP  = 1.0             # tap strip height
WELL   = 0.62            # NWell around P+ and ties in thick oxide (NW.c1, NW.e1)
APART  = 1.8             # between NWells on different nets (NW.b1)

sheet = Sheet("guard")
rect, square, label, stack = sheet.rect, sheet.square, sheet.label, sheet.stack


def device(name):
    """The PCell of a device, its finger height and its active's width."""
    kind, w, l, ng = SIZES[name]
    cell = sheet.pcell(kind, w=f"{grid(w)}u", l=f"{l}u", ng=ng)
    active = max(sheet.shapes_of(cell, "activ"), key=lambda box: box.area())
    return cell, active.height(), active.width()


def tallest(names):
    return max(device(name)[1] for name in names)


# ------------------------------------------------------------------------------
# One band: ptap strip, NMOS row, channel, PMOS row, ntap strip
# ------------------------------------------------------------------------------
class Band:
    """NMOS face the channel from below and PMOS from above, so gates and
    drains rise to M2 tracks through M3 risers. Each entry of tracks lists
    the nets that share one track, bottom to top; their spans must not meet."""

    def __init__(self, base, tracks, n_height, p_height):
        self.tracks = {net: i for i, nets in enumerate(tracks) for net in nets.split()}
        self.ptap_y = base
        self.n_top = base + STRIP + 1.0 + n_height
        self.track0 = self.n_top + 1.2
        self.p_bot = self.track0 + PITCH * (len(tracks) - 1) + 1.2
        self.ntap_y = self.p_bot + p_height + 1.0
        self.top = self.ntap_y + STRIP + WELL
        self.spans = defaultdict(list)

    def track_y(self, net):
        return self.track0 + PITCH * self.tracks[net]

    def reach(self, net, x):
        self.spans[net].append(x)

    def riser(self, net, layer, x, y):
        """Joins a pin at (x, y) to its track by an M3 riser."""
        ty = self.track_y(net)
        stack(net, x, y, layer, "m3")
        rect("m3", x - WIRE / 2, min(y, ty) - 0.15, x + WIRE / 2, max(y, ty) + 0.15, net)
        stack(net, x, ty, "m2", "m3")
        self.reach(net, x)

    def mos(self, name, x, g, d, s, tie=True, lift=False):
        """Places one PCell with its active from x, source on the left. A tied
        source runs to the tap strip on the far side, a lifted one rises to
        its track left of the device."""
        kind = SIZES[name][0]
        cell, wf, width = device(name)
        up = kind == "nmosHV"
        y = self.n_top - wf if up else self.p_bot
        where = db.DTrans(db.DTrans.R0 if up else db.DTrans.M0, db.DVector(grid(x), grid(y + wf * (not up))))
        sheet.top.insert(db.DCellInstArray(cell.cell_index(), where))
        stripes = sorted((box.transformed(where) for box in sheet.shapes_of(cell, "m1")), key=lambda box: box.left)
        gates = sorted((box.transformed(where) for box in sheet.shapes_of(cell, "poly")), key=lambda box: box.left)
        lo, hi = gates[0].left, gates[-1].right

        # A long single gate is contacted by a short tab at its middle, as a
        # bar along its length would add capacitance on stack1 to stack4.
        if len(gates) == 1 and gates[0].width() > TAB:
            centre = gates[0].center().x
            lo, hi = centre - TAB / 2, centre + TAB / 2

        # poly contacts on the channel side
        side = 1 if up else -1
        edge = y + wf if up else y
        for gate in gates:
            rect("poly", max(gate.left, lo), edge + side * 0.78, min(gate.right, hi),
                 gate.top if up else gate.bottom)
            square("cont", gate.center().x, edge + side * 0.59, 0.16)
        rect("poly", lo, edge + side * 0.4, hi, edge + side * 0.78)
        rect("m1", lo, edge + side * 0.44, hi, edge + side * 0.74, g)
        self.riser(g, "m1", gates[0].center().x, edge + side * 0.59)

        # sources
        sources, drains = stripes[0::2], stripes[1::2]
        middle = y + wf / 2
        if tie:
            for stripe in sources:
                if up:
                    rect("m1", stripe.left, self.ptap_y + STRIP - 0.1, stripe.right, stripe.bottom, s)
                else:
                    rect("m1", stripe.left, stripe.top, stripe.right, self.ntap_y + 0.1, s)
        if lift:
            self.bar(s, sources, middle, -1)

        # drains
        self.bar(d, drains, middle, 1)

    def bar(self, net, stripes, y, sign):
        """Joins stripes on M2 at y and rises beside the outermost one, right
        of them for a positive sign and left for a negative one."""
        centres = sorted(stripe.center().x for stripe in stripes)
        for cx in centres:
            rect("m1", cx - 0.105, y - 0.225, cx + 0.105, y + 0.225, net)
            square("v1", cx, y, 0.19)
        inner, outer = (centres[0], centres[-1]) if sign > 0 else (centres[-1], centres[0])
        rx = outer + sign * 0.35
        rect("m2", inner - sign * 0.2, y - 0.15, rx + sign * 0.15, y + 0.15, net)
        self.riser(net, "m2", rx, y)

    def draw_tracks(self):
        for net, xs in self.spans.items():
            y = self.track_y(net)
            rect("m2", min(xs) - 0.2, y - WIRE / 2, max(max(xs) + 0.2, min(xs) + 0.3), y + WIRE / 2, net)


def ntap(x1, y, x2, net):
    """An ntap1 strip whose Metal1 is widened to the PCell's own, because the
    PMOS source stripes meet it at its ends and would leave a sliver (M1.a)."""
    sheet.tap("ntap1", x1, y, x2, net, STRIP)
    rect("m1", x1 + 0.07, y + 0.03, x2 - 0.07, y + STRIP - 0.03, net)


def bridge(net, x, lower, y1, y2):
    """An M4 line from a pin on lower at (x, y1) to one at (x, y2)."""
    stack(net, x, y1, lower, "m4")
    stack(net, x, y2, lower, "m4")
    rect("m4", x - BRIDGE / 2, min(y1, y2) - 0.15, x + BRIDGE / 2, max(y1, y2) + 0.15, net)


# ------------------------------------------------------------------------------
# Band 1: detector
# ------------------------------------------------------------------------------
# xs2 to xs4 sit in wells of their own, tied to their sources; xs1 and xpull
# share the VDD well on the right, next to the drain of xdet.
detector = Band(0.0, ["VDD_DIG", "sense", "stack4", "stack3", "stack2", "stack1"],
                tallest(["xdet", "xs5"]), tallest(["xs1", "xpull"]))
long_w = device("xs1")[2]
own = long_w + 2 * WELL + APART + 0.2

x = 0.0
for name, source, node in (("xs4", "stack3", "stack4"), ("xs3", "stack2", "stack3"),
                           ("xs2", "stack1", "stack2")):
    detector.mos(name, x, node, node, source, lift=True)
    ntap(x, detector.ntap_y, x + long_w, source)
    rect("nwell", x - WELL, detector.p_bot - WELL, x + long_w + WELL, detector.top)
    x += own
vdd_well = x
detector.mos("xs1", x, "stack1", "stack1", "VDD")
x += long_w + GAP
detector.mos("xpull", x, "stack1", "sense", "VDD")
x += long_w
ntap(vdd_well, detector.ntap_y, x, "VDD")
rect("nwell", vdd_well - WELL, detector.p_bot - WELL, x + WELL, detector.top)
p_right = x

det_w = device("xdet")[2]
xs5_x = p_right - det_w - GAP - long_w
detector.mos("xdet", p_right - det_w, "VDD_DIG", "sense", "VSS")
detector.mos("xs5", xs5_x, "stack4", "stack4", "VSS")
left = min(xs5_x, 0.0) - 1.0
sheet.tap("ptap1", left, detector.ptap_y, p_right + 0.5, "VSS", STRIP)

# ------------------------------------------------------------------------------
# Band 2: Schmitt trigger, absent and the forcing gates
# ------------------------------------------------------------------------------
# Each column holds an NMOS and the PMOS above it: name, gate, drain, source.
# A source on the other row's supply, or on an inner node, is lifted.
COLUMNS = [
    (("xsm5", "smp_b",   "smp",     "VSS"),     ("xsm6", "smp_b",   "smp",     "VDD")),
    (("xsm2", "absent",  "smp_b",   "VSS"),     ("xsm4", "absent",  "smp_b",   "smp_m")),
    (("xsm1", "smp_i",   "smp_b",   "VSS"),     ("xsm3", "smp_i",   "smp_m",   "VDD")),
    (("xcl5", "clamp_n", "clamp",   "VSS"),     ("xcl6", "clamp_n", "clamp",   "VDD")),
    (("xcl2", "absent",  "clamp_n", "VSS"),     ("xcl4", "absent",  "clamp_n", "clamp_m")),
    (("xcl1", "clamp_i", "clamp_n", "VSS"),     ("xcl3", "clamp_i", "clamp_m", "VDD")),
    (("xrs2", "absent",  "rst_b",   "VSS"),     ("xrs4", "absent",  "rst_b",   "rst_m")),
    (("xrs1", "rst_i",   "rst_b",   "VSS"),     ("xrs3", "rst_i",   "rst_m",   "VDD")),
    (("xho5", "hold_n",  "hold",    "VSS"),     ("xho6", "hold_n",  "hold",    "VDD")),
    (("xho2", "absent",  "hold_n",  "VSS"),     ("xho4", "absent",  "hold_n",  "hold_m")),
    (("xho1", "hold_i",  "hold_n",  "VSS"),     ("xho3", "hold_i",  "hold_m",  "VDD")),
    (("xbl5", "bl_n",    "bleed",   "VSS"),     ("xbl6", "bl_n",    "bleed",   "VDD")),
    (("xbl2", "present", "bl_m",    "VSS"),     ("xbl4", "present", "bl_n",    "VDD")),
    (("xbl1", "bleed_i", "bl_n",    "bl_m"),    ("xbl3", "bleed_i", "bl_n",    "VDD")),
    (("xen5", "en_n",    "en_a",    "VSS"),     ("xen6", "en_n",    "en_a",    "VDD")),
    (("xen2", "present", "en_m",    "VSS"),     ("xen4", "present", "en_n",    "VDD")),
    (("xen1", "en_i",    "en_n",    "en_m"),    ("xen3", "en_i",    "en_n",    "VDD")),
    (("xap",  "present", "absent",  "VSS"),     ("xaa",  "present", "absent",  "VDD")),
    (("xsn3", "present", "sch_n",   "VDD"),     ("xsp3", "present", "sch_p",   "VSS")),
    (("xsn2", "sense",   "present", "sch_n"),   ("xsp2", "sense",   "present", "sch_p")),
    (("xsn1", "sense",   "sch_n",   "VSS"),     ("xsp1", "sense",   "sch_p",   "VDD")),
]
# Where the two rows of a column lift or drain different nets at one x, the
# NMOS net's track lies below the PMOS net's, so the risers never overlap.
TRACKS = ["sense", "VDD", "VSS", "sch_n en_m bl_m", "sch_p en_n bl_n", "present", "absent",
          "en_i bleed_i hold_i rst_i clamp_i smp_i",
          "en_a bleed hold_n rst_b clamp_n smp_b",
          "hold_m rst_m clamp_m smp_m",
          "hold clamp smp"]

base = detector.top + 1.0
logic = Band(base, TRACKS, tallest(nmos[0] for nmos, pmos in COLUMNS),
             tallest(pmos[0] for nmos, pmos in COLUMNS))
widths = [max(device(nmos[0])[2], device(pmos[0])[2]) for nmos, pmos in COLUMNS]
logic_w = sum(widths) + GAP * (len(widths) - 1)
logic_left = p_right - logic_w
strip_x = logic_left - 2.0

x = logic_left
for (nmos, pmos), width in zip(COLUMNS, widths):
    logic.mos(nmos[0], x, *nmos[1:], tie=nmos[3] == "VSS", lift=nmos[3] != "VSS")
    logic.mos(pmos[0], x, *pmos[1:], tie=pmos[3] == "VDD", lift=pmos[3] != "VDD")
    x += width + GAP

# supplies for the lifted sources at the left end
logic.riser("VSS", "m1", strip_x, logic.ptap_y + STRIP / 2)
logic.riser("VDD", "m1", strip_x + 0.8, logic.ntap_y + STRIP / 2)
sheet.tap("ptap1", strip_x - 0.5, logic.ptap_y, p_right + 0.5, "VSS", STRIP)
ntap(strip_x - 0.5, logic.ntap_y, p_right, "VDD")
rect("nwell", strip_x - 0.5 - WELL, logic.p_bot - WELL, p_right + WELL, logic.top)

# ------------------------------------------------------------------------------
# xkick, left of band 2: bottom plate on stack1, top plate on VDD_DIG
# ------------------------------------------------------------------------------
kx, ky = strip_x - KICK - 6.0, base + 2.0
sheet.place(sheet.pcell("cmim", w=f"{KICK}u", l=f"{KICK}u"), kx, ky)
drop_x = kx + 2.0
rect("m5", drop_x - WIRE / 2, detector.track_y("stack1") - 0.2, drop_x + WIRE / 2, ky, "stack1")
stack("stack1", drop_x, detector.track_y("stack1"), "m2", "m5")
detector.reach("stack1", drop_x)

dig_x = kx + KICK - 2.0
pad_y = ky - 2.5
rect("tm1", dig_x - 0.82, pad_y - 0.82, dig_x + 0.82, ky + 1.5, "VDD_DIG")
stack("VDD_DIG", dig_x, pad_y, "m5", "tm1")
rect("m5", dig_x - WIRE / 2, detector.track_y("VDD_DIG") - 0.2, dig_x + WIRE / 2, pad_y, "VDD_DIG")
stack("VDD_DIG", dig_x, detector.track_y("VDD_DIG"), "m2", "m5")
detector.reach("VDD_DIG", dig_x)

# ------------------------------------------------------------------------------
# Between the bands, tracks, well oxide and port labels
# ------------------------------------------------------------------------------
sense_x = max(logic.spans["sense"])
bridge("sense", sense_x, "m2", detector.track_y("sense"), logic.track_y("sense"))
detector.reach("sense", sense_x)
logic.reach("sense", sense_x)
bridge("VSS", strip_x, "m1", detector.ptap_y + STRIP / 2, logic.ptap_y + STRIP / 2)
bridge("VDD", p_right - 2.0, "m1", detector.ntap_y + STRIP / 2, logic.ntap_y + STRIP / 2)

detector.draw_tracks()
logic.draw_tracks()
rect("tgo", left - 1.0, detector.ptap_y - 0.6, p_right + 1.5, logic.top + 0.6)

label("m1", "VSS", p_right, detector.ptap_y + STRIP / 2)
label("m1", "VDD", p_right - 1.0, logic.ntap_y + STRIP / 2)
label("m2", "VDD_DIG", min(detector.spans["VDD_DIG"]), detector.track_y("VDD_DIG"))
for net in ("en_i", "hold_i", "bleed_i", "rst_i", "clamp_i", "smp_i",
            "en_a", "hold", "bleed", "rst_b", "clamp", "smp", "smp_b"):
    label("m2", net, min(logic.spans[net]), logic.track_y(net))

sys.exit(sheet.write(sys.argv[1]))
