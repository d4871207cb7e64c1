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
