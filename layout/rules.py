#!/usr/bin/env python3
# ==============================================================================
# rules.py
# Substrate-tie distance and wide-line spacing of a layout
# ==============================================================================

import math
import sys
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

# kit layers, as in sg13g2.map
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# wide-line rules: name, layers, width above, parallel run above, least space (um)
WIDE_RULES = [
    ("M1.e",   ["Metal1"],                                 0.30,  1.0, 0.22),
    ("M1.f",   ["Metal1"],                                10.00, 10.0, 0.60),
    ("Mn.e",   ["Metal2", "Metal3", "Metal4", "Metal5"],   0.39,  1.0, 0.24),
    ("Mn.f",   ["Metal2", "Metal3", "Metal4", "Metal5"],  10.00, 10.0, 0.60),
    ("TM2.bR", ["TopMetal2"],                              5.00, 50.0, 5.00),
]

# The inscribed polygon reaches cos(pi/128) of the radius between its corners,
# so the distance reads at most 0.03% high, never low.
DISC_CORNERS = 128


class RuleError(Exception):
    pass


# ==============================================================================
# Layout reading
# ==============================================================================

def read_layout(path, top_name):
    """Return (layout, top cell) of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no such file: {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"not a GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuleError(f"no cell {top_name} in {path}")
        return layout, cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}): name one")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# ==============================================================================
# Substrate ties (LU.b)
# ==============================================================================

def substrate_areas(layout, cell):
    """Return (N+ outside NWell, substrate ties), as the kit's deck derives them."""
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    not_substrate = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK)

    nplus = activ - psd - flat(layout, cell, NSD_BLOCK) - not_substrate
    ties = (activ & psd) - not_substrate
    return nplus, ties


def disc(radius):
    step = 2 * math.pi / DISC_CORNERS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISC_CORNERS)])


def within(nplus, ties, radius):
    return (nplus - ties.minkowski_sum(disc(radius))).is_empty()


# Every point of N+ counts, where the kit's deck passes an area that a tie
# reaches anywhere.
def tie_distance(nplus, ties):
    """Largest distance from any point of N+ to its nearest tie, in database units."""
    if nplus.is_empty():
        raise RuleError("no N+ active outside NWell")
    if ties.is_empty():
        raise RuleError("N+ active outside NWell but no substrate tie")
    if (nplus - ties).is_empty():
        return 0

    # bisect on the radius that covers every N+ point
    box = nplus.bbox() + ties.bbox()
    near, far = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while far - near > 1:
        middle = (near + far) // 2
        if within(nplus, ties, middle):
            far = middle
        else:
            near = middle
    return far


# ==============================================================================
# Wide-line spacing
# ==============================================================================

def wide_violations(metal, wide_source, width, run, space):
    """[(marker box, least space)] in database units, one for each place."""
    half = width // 2
    boundary = metal.edges()

    # Check the wide part's own edges against the whole boundary, because a
    # separation check of the metal against its wide part skips shapes that
    # overlap, and so misses two wide lines side by side.
    wide_side = boundary & wide_source.sized(-half).sized(half).edges()
    kept = list(wide_side.separation_check(boundary, space, False, db.Region.Euclidian, None, run + 1, None).each())

    markers = db.Region([pair.polygon(0) for pair in kept])
    markers.merge()
    found = []
    for marker in markers.each():
        box = marker.bbox()
        least = min(pair.distance() for pair in kept if pair.bbox().touches(box))
        found.append((box, least))
    return found


def spacing_violations(layout, cell):
    """[(rule, layer, marker box, least space)] of every wide-line rule."""
    metals = {name: flat(layout, cell, layer) for name, layer in METALS.items()}
    inductor = flat(layout, cell, IND)
    found = []
    for rule, layers, width, run, space in WIDE_RULES:
        for layer in layers:
            metal = metals[layer]
            if metal.is_empty():
                continue

            # an inductor's lines are not wide lines to TM2.bR
            wide_source = metal - inductor if layer == "TopMetal2" else metal
            name = rule.replace("Mn.", f"M{layer[-1]}.")
            limits = (round(value / layout.dbu) for value in (width, run, space))
            for box, least in wide_violations(metal, wide_source, *limits):
                found.append((name, layer, box, least))
    return found


# ==============================================================================
# Main
# ==============================================================================

def main(argv):
    if len(argv) not in (2, 3):
        raise RuleError("usage: rules.py GDS [TOPCELL]")
    layout, cell = read_layout(argv[1], argv[2] if len(argv) == 3 else None)
    dbu = layout.dbu

    distance = tie_distance(*substrate_areas(layout, cell))
    violations = spacing_violations(layout, cell)

    for rule, layer, box, least in violations:
        print(f"{rule} {layer}: space {least * dbu:.3f} um at "
              f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})",
              file=sys.stderr)
    print(f"tie_distance_um = {distance * dbu:.3f}")
    print(f"spacing_violations = {len(violations)}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        sys.exit(1)
