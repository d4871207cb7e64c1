# ==============================================================================
# draw.py
# Drawing helpers shared by the layout scripts
# ==============================================================================

import os
import sys
from collections import defaultdict

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the library SG13_dev

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0),   "nwell": (31, 0), "tgo":   (44, 0),
    "poly":  (5, 0),   "cont":  (6, 0),
    "m1":    (8, 0),   "v1":   (19, 0),  "m2":    (10, 0),  "v2":  (29, 0),
    "m3":    (30, 0),  "v3":   (49, 0),  "m4":    (50, 0),  "v4":  (66, 0),
    "m5":    (67, 0),  "tv1":  (125, 0), "tm1":   (126, 0),
}
LABELS   = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25),
            "tm1": (126, 25)}
METALS   = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS     = {"m1": ("v1", 0.19), "m2": ("v2", 0.19), "m3": ("v3", 0.19),
            "m4": ("v4", 0.19), "m5": ("tv1", 0.42)}
PADS     = {"m1": 0.29, "m2": 0.39, "m3": 0.39, "m4": 0.39, "m5": 0.64, "tm1": 1.64}
ENDS     = {"m3": (0.3, 0.39), "m4": (0.39, 0.3), "m5": (0.3, 0.39)}
SPACINGS = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64}


def grid(value):
    return round(value / 0.005) * 0.005


# ------------------------------------------------------------------------------
# One drawn cell
# ------------------------------------------------------------------------------
class Sheet:
    """The top cell of one block. Shapes given a net are kept per layer and
    net, so that check() can name two nets drawn too close."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.drawn = defaultdict(db.Region)
        self.pcells = {}

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        if net is not None:
            self.drawn[layer, net].insert(box.to_itype(self.layout.dbu))

    def square(self, layer, x, y, size, net=None):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def label(self, layer, net, x, y):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(net, grid(x), grid(y)))

    def stack(self, net, x, y, lower, upper):
        """Vias from lower to upper metal. Where a riser or a track goes on
        from an end of the stack, that end's pad keeps to the wire's width."""
        i, j = METALS.index(lower), METALS.index(upper)
        for metal in METALS[i:j + 1]:
            if metal in (lower, upper) and metal in ENDS and not (metal == "m5" and upper == "tm1"):
                w, h = ENDS[metal]
                self.rect(metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2, net)
            else:
                self.square(metal, x, y, PADS[metal], net)
        for metal in METALS[i:j]:
            cut, size = CUTS[metal]
            self.square(cut, x, y, size)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(grid(x), grid(y))))

    def shapes_of(self, cell, layer):
        boxes = []
        for shape in cell.shapes(self.layout.layer(*LAYERS[layer])).each():
            if shape.is_box() or shape.is_polygon():
                boxes.append(shape.dbbox())
        return boxes

    def transistor(self, kind, w, l, ng, x, y):
        """Places a MOS PCell with a poly bar and contacts above its gates,
        and gives its Metal1 stripes, gates and finger height."""
        cell = self.pcell(kind, w=f"{grid(w)}u", l=f"{l}u", ng=ng)
        self.place(cell, x, y)
        stripes = [b.moved(x, y) for b in sorted(self.shapes_of(cell, "m1"), key=lambda b: b.left)]
        gates = [b.moved(x, y) for b in sorted(self.shapes_of(cell, "poly"), key=lambda b: b.left)]
        wf = stripes[0].height()
        for gate in gates:
            self.rect("poly", gate.left, gate.top, gate.right, y + wf + 0.78)
            self.square("cont", gate.center().x, y + wf + 0.59, 0.16)
        self.rect("poly", gates[0].left, y + wf + 0.4, gates[-1].right, y + wf + 0.78)
        return stripes, gates, wf

    def tap(self, kind, x1, y, x2, net, height=1.0):
        """A ptap1 or ntap1 strip from x1 to x2 with its Metal1 on net."""
        self.place(self.pcell(kind, w=f"{grid(x2 - x1)}u", l=f"{height}u"), x1, y)
        self.rect("m1", x1 + 0.16, y + 0.03, x2 - 0.16, y + height - 0.03, net)

    # --------------------------------------------------------------------------
    # Wiring check and output
    # --------------------------------------------------------------------------
    def check(self):
        """Compares the nets drawn here with one another before the kit's
        decks run, so that a short between two wires names its nets."""
        failures = 0
        for layer, space in SPACINGS.items():
            nets = {net: region.merged() for (lay, net), region in self.drawn.items() if lay == layer}
            names = sorted(nets)
            for i, a in enumerate(names):
                for b in names[i + 1:]:
                    near = nets[a].sized(int(space * 1000) - 1) & nets[b]
                    if not near.is_empty():
                        box = near.bbox().to_dtype(self.layout.dbu)
                        print(f"{layer}: {a} and {b} closer than {space} um near {box.center()}")
                        failures += 1
        return failures

    def write(self, path):
        """Checks the wiring, writes the GDS and prints the cell's box;
        returns the exit status."""
        failures = self.check()
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
        print(f"{self.top.name}: {self.top.dbbox()}, {failures} wiring conflicts")
        return 1 if failures else 0


# ------------------------------------------------------------------------------
# Rows of transistors between channels of tracks
# ------------------------------------------------------------------------------
class Row:
    def __init__(self, kind, y, height, below, above):
        self.kind, self.y, self.height, self.below, self.above = kind, y, height, below, above
        self.tap = "VSS" if kind == "nmosHV" else "VDD"
        self.x = 0.0

    @property
    def strip_y(self):
        return self.y - 2.1


class Rows:
    """Rows of MOS PCells on one sheet, joined by Metal3 risers to Metal4
    tracks in the channels between the rows. channels lists each channel's
    nets bottom to top, and sizes gives each device's PCell, w, l and ng."""

    WIRE  = 0.3              # M3 risers and M4 tracks
    PITCH = 0.8              # track pitch
    GAP   = 0.8              # between devices in a row
    STRIP = 1.0              # tap strip height

    def __init__(self, sheet, sizes, channels):
        self.sheet, self.sizes, self.channels = sheet, sizes, channels
        self.channel_base = {}
        self.points = defaultdict(list)

    def track_y(self, channel, net):
        return self.channel_base[channel] + 0.6 + self.PITCH * self.channels[channel].index(net)

    def channel_top(self, channel):
        return self.channel_base[channel] + 0.6 + self.PITCH * len(self.channels[channel])

    def drop(self, net, layer, x, y, channel):
        """Connects a pin on layer at (x, y) to its track by an M3 riser."""
        sheet, ty = self.sheet, self.track_y(channel, net)
        sheet.stack(net, x, y, layer, "m3")
        low, high = min(y, ty), max(y, ty)
        if high - low < 0.5:
            high = low + 0.5
        sheet.rect("m3", x - self.WIRE / 2, low - 0.15, x + self.WIRE / 2, high + 0.15, net)
        sheet.stack(net, x, ty, "m3", "m4")
        self.points[channel, net].append(x)

    def transistor(self, row, name, parts=1):
        """Places a MOS PCell at the row's next place and gives its stripes,
        gates and finger height."""
        kind, w, l, ng = self.sizes[name]
        stripes, gates, wf = self.sheet.transistor(kind, w / parts, l, ng // parts, row.x, row.y)
        assert wf < row.height + 0.001, name
        return stripes, gates, wf

    def mos(self, row, name, g, d, s, parts=1, shorted=False, drain_down=False, gate_down=False):
        """Draws one transistor of the row and joins it to its tracks.

        Gates and drains rise to the channel above unless sent down, sources
        drop to the channel below unless they are on the row's tap net, which
        joins the tap strip. A device drawn in parts places one part, with w
        and ng divided. A shorted device has its drain on its source bar."""
        rect, square, drop = self.sheet.rect, self.sheet.square, self.drop
        x0, y0 = row.x, row.y
        stripes, gates, wf = self.transistor(row, name, parts)
        right = stripes[-1].right + 0.07
        rect("m1", gates[0].left, y0 + wf + 0.44, gates[-1].right, y0 + wf + 0.74, g)

        # source bar
        sources = stripes if shorted else stripes[0::2]
        for stripe in sources:
            rect("m1", stripe.left, y0, stripe.right, y0 - 0.7, s)
        rect("m1", sources[0].left, y0 - 0.7, sources[-1].right, y0 - 0.4, s)
        if s == row.tap:
            rect("m1", sources[0].left, y0 - 0.7, sources[-1].right, row.strip_y + 0.5, s)
        else:
            drop(s, "m1", stripes[0].center().x, y0 - 0.55, row.below)

        # drain bar
        if not shorted:
            yd = y0 + wf / 2
            drains = stripes[1::2]
            for stripe in drains:
                cx = stripe.center().x
                rect("m1", cx - 0.105, yd - 0.225, cx + 0.105, yd + 0.225, d)
                square("v1", cx, yd, 0.19)
            dx = drains[-1].center().x + 0.35
            rect("m2", drains[0].center().x - 0.2, yd - 0.15, dx + 0.15, yd + 0.15, d)
            drop(d, "m2", dx, yd, row.below if drain_down else row.above)

        drop(g, "m1", gates[0].center().x, y0 + wf + 0.59, row.below if gate_down else row.above)
        row.x = right + self.GAP
        return x0, right, wf

    def dummy(self, row, name, side, net="VDD"):
        """A unit with every terminal on net, at one end of a group."""
        rect = self.sheet.rect
        x0, y0 = row.x, row.y
        stripes, gates, wf = self.transistor(row, name)
        right = stripes[-1].right + 0.07
        for stripe in stripes:
            rect("m1", stripe.left, y0, stripe.right, y0 - 0.7, net)
        rail = x0 - 0.45 if side == "left" else right + 0.15
        rect("m1", rail, y0 - 0.7, rail + 0.3, y0 + wf + 0.74, net)
        left, outer = min(rail, x0), rail + 0.3
        rect("m1", left, y0 + wf + 0.44, max(outer, gates[-1].right), y0 + wf + 0.74, net)
        rect("m1", left, row.strip_y + 0.5, max(outer, right), y0 - 0.4, net)
        row.x = right + self.GAP

    def tap_strip(self, row, x1, x2):
        kind = "ptap1" if row.kind == "nmosHV" else "ntap1"
        self.sheet.tap(kind, x1, row.strip_y, x2, row.tap, self.STRIP)

    def tap_drop(self, net, row, x, channel):
        self.drop(net, "m1", x, row.strip_y + 0.5, channel)

    def own_well(self, row, name, g, d, s):
        """A PMOS in its own well, body on its source, among the NMOS of a row."""
        well = Row("pmosHV", row.y, row.height, row.below, row.above)
        well.tap = s
        well.x = row.x + 1.2
        left, right, wf = self.mos(well, name, g, d, s, drain_down=True)
        self.sheet.tap("ntap1", left, row.strip_y, right, s, self.STRIP)
        self.sheet.rect("nwell", left - 1.0, row.strip_y - 0.9, right + 1.0, row.y + wf + 1.0)
        self.tap_drop(s, row, left + 0.4, row.below)
        row.x = right + 1.2 + self.GAP

    def tm1_down(self, net, x, y_from, y_to):
        """TopMetal1 down from a top plate, then TopVia1 onto a Metal5 pad."""
        self.sheet.rect("tm1", x - 0.82, y_to - 0.82, x + 0.82, y_from, net)
        self.sheet.stack(net, x, y_to, "m5", "tm1")

    def m5_down(self, net, x, y_from, channel, width=1.0):
        ty = self.track_y(channel, net)
        self.sheet.rect("m5", x - width / 2, ty - 0.2, x + width / 2, y_from, net)
        self.sheet.stack(net, x, ty, "m4", "m5")
        self.points[channel, net].append(x)

    def riser(self, net, x):
        """A Metal5 riser at x joining the net's tracks in every channel."""
        channels = [c for c in self.channels if self.points.get((c, net))]
        assert len(channels) > 1, net
        ys = [self.track_y(c, net) for c in channels]
        self.sheet.rect("m5", x - self.WIRE / 2, min(ys) - 0.15, x + self.WIRE / 2, max(ys) + 0.15, net)
        for channel in channels:
            self.sheet.stack(net, x, self.track_y(channel, net), "m4", "m5")
            self.points[channel, net].append(x)

    def tracks(self):
        """Draws each track from its leftmost to its rightmost connection."""
        for (channel, net), xs in self.points.items():
            y = self.track_y(channel, net)
            x1, x2 = min(xs) - 0.2, max(xs) + 0.2
            if x2 - x1 < 0.5:
                x2 = x1 + 0.5
            self.sheet.rect("m4", x1, y - self.WIRE / 2, x2, y + self.WIRE / 2, net)

    def label_ports(self, nets):
        """Labels each port at the left end of its track in its lowest channel."""
        for net in nets:
            channel = next(c for c in self.channels if self.points.get((c, net)))
            self.sheet.label("m4", net, min(self.points[channel, net]), self.track_y(channel, net))
