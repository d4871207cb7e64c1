#!/usr/bin/env python3
# ==============================================================================
# extract.py
# Netlist from the kit's LVS deck and capacitance tables
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from collections import defaultdict

import klayout.db as db

DECK = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs")

# nominal values of the kit's Magic extraction tables, aF/um2 and aF/um
METALS   = {"m1": ((8, 0), (8, 25)), "m2": ((10, 0), (10, 25)), "m3": ((30, 0), (30, 25))}
CUTS     = {("m1", "m2"): (19, 0), ("m2", "m3"): (29, 0)}
AREA     = {"m1": 35.015, "m2": 18.180, "m3": 11.994}
FRINGE   = {"m1": 39.585, "m2": 34.798, "m3": 31.352}
OVERLAP  = {("m2", "m1"): 67.225, ("m3", "m2"): 67.225, ("m3", "m1"): 23.122}
UNUSED   = [(50, 0), (67, 0), (126, 0), (134, 0)]

# The deck writes the kit's ESD diodes as VSS VDD PAD (diodevdd) and VDD VSS
# PAD (diodevss); their models take VDD PAD VSS.
ESD_PINS = {"diodevdd": (1, 2, 0), "diodevss": (0, 2, 1)}


class ExtractError(Exception):
    pass


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def run_deck(gds, top, folder):
    """The kit's LVS deck in flat mode; gives the path of its netlist."""
    os.makedirs(folder, exist_ok=True)
    netlist, log = os.path.join(folder, "devices.cir"), os.path.join(folder, "deck.log")
    values = {"input": gds, "topcell": top, "target_netlist": netlist, "report": os.path.join(folder, "deck.lvsdb"),
              "log": os.devnull, "run_mode": "flat", "thr": 1, "net_only": "true", "no_simplify": "true",
              "top_lvl_pins": "true"}
    argv = ["klayout", "-b", "-r", DECK] + [word for key, value in values.items() for word in ("-rd", f"{key}={value}")]
    with open(log, "w") as stream:
        done = subprocess.run(argv, stdout=stream, stderr=subprocess.STDOUT)
    with open(log) as stream:
        if done.returncode or "LVS Total Run time" not in stream.read() or not os.path.isfile(netlist):
            raise ExtractError(f"the kit's LVS deck stopped early; see {log}")
    return netlist


def net(word):
    return "n" + word[1:] if word.startswith("$") else word


def devices(path):
    """The deck's devices as instances of the kit's subcircuits."""
    with open(path) as stream:
        text = stream.read().replace("\n+", " ")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        name, values = words[0].replace("$", ""), dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [net(word) for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model in ("dantenna", "dpantenna"):
            area, perimeter = number(values["A"]) * 1e12, number(values["P"]) * 1e6
            half = perimeter / 2
            length = (half - math.sqrt(half * half - 4 * area)) / 2
            lines.append(f"X{name} {' '.join(nodes)} {model} w={area / length:.6g}u l={length:.6g}u")
        elif model == "rppd":
            lines.append(f"X{name} {' '.join(nodes)} rppd w={values['w']} l={values['l']} b={values['b']}")
        elif model[:8] in ESD_PINS:
            lines.append(f"X{name} {' '.join(nodes[i] for i in ESD_PINS[model[:8]])} {model}")
        else:
            raise ExtractError(f"no rule for the deck's device '{line.strip()}'")
    return lines


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    if not match:
        raise ExtractError(f"cannot read the number '{text}'")
    return float(match[1]) * scale.get(match[2], 1)


# ------------------------------------------------------------------------------
# Wire capacitance
# ------------------------------------------------------------------------------
def metal_nets(gds, top):
    """{net: {metal: Region}} of the labelled nets, traced through the
    metals and vias only; the count of unlabelled nets is also returned."""
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(top)
    for layer in UNUSED:
        index = layout.find_layer(*layer)
        if index is not None and not db.Region(cell.begin_shapes_rec(index)).is_empty():
            raise ExtractError(f"layer {layer[0]}/{layer[1]} carries shapes, and it has no table here")
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    drawn = {}
    for metal, (shapes, labels) in METALS.items():
        drawn[metal] = tracer.make_layer(layout.layer(*shapes), metal)
        text = tracer.make_text_layer(layout.layer(*labels), metal + "_label")
        tracer.connect(drawn[metal])
        tracer.connect(drawn[metal], text)
    for (lower, upper), layer in CUTS.items():
        cut = tracer.make_layer(layout.layer(*layer), f"{lower}_{upper}")
        tracer.connect(cut)
        tracer.connect(drawn[lower], cut)
        tracer.connect(cut, drawn[upper])
    tracer.extract_netlist()
    circuit = tracer.netlist().circuit_by_name(top)
    found, unnamed = {}, 0
    for each in circuit.each_net():
        if not each.name:
            unnamed += 1
            continue
        found[each.name] = {metal: tracer.shapes_of_net(each, layer, True) for metal, layer in drawn.items()}
    return found, unnamed


def capacitors(nets, ground):
    """{(net, other): farads}: area and fringe to the substrate, which is
    ground, and overlap between metals of different nets. Sidewall coupling
    is left out."""
    order = list(METALS)
    whole = {metal: sum((regions[metal] for regions in nets.values()), db.Region()).merged() for metal in order}
    found = defaultdict(float)
    for name, regions in nets.items():
        for level, metal in enumerate(order):
            region = regions[metal].merged()
            if region.is_empty():
                continue
            below = sum((whole[lower] for lower in order[:level]), db.Region())
            found[name, ground] += (region - below).area() * 1e-6 * AREA[metal] + region.perimeter() * 1e-3 * FRINGE[metal]
            between = db.Region()
            for lower in reversed(order[:level]):
                for other, their in nets.items():
                    if other != name:
                        found[name, other] += ((region & their[lower]) - between).area() * 1e-6 * OVERLAP[metal, lower]
                between += whole[lower]
    joined = defaultdict(float)
    for (a, b), attofarads in found.items():
        if a != b and attofarads > 0:
            joined[tuple(sorted((a, b)))] += attofarads * 1e-18
    return joined


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def ports_of(schematic, top):
    with open(schematic) as stream:
        for line in stream:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == top:
                return words[2:]
    raise ExtractError(f"no .subckt {top} in {schematic}")


def main(argv):
    if len(argv) != 5:
        raise ExtractError("usage: extract.py GDS TOP SCHEMATIC OUT")
    gds, top, schematic, out = argv[1:]
    ports = ports_of(schematic, top)
    lines = devices(run_deck(gds, top, os.path.join(os.path.dirname(os.path.abspath(out)), top)))
    nets, unnamed = metal_nets(gds, top)
    used = {word for line in lines for word in line.split()[1:]}
    if missing := [port for port in ports if port not in nets]:
        raise ExtractError(f"no labelled metal for the ports {' '.join(missing)}")
    if strays := sorted(set(nets) - used - set(ports)):
        raise ExtractError(f"labelled nets that no device uses: {' '.join(strays)}")
    ground = next(port for port in ports if port.upper() in ("VSS", "GND"))
    caps = capacitors(nets, ground)
    lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(caps.items()))]
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as stream:
        stream.write(f"* {top}, devices by the kit's LVS deck, wiring by layout/extract.py\n")
        stream.write(f".subckt {top} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {top}\n")
    total = sum(caps.values())
    print(f"{out}: {sum(1 for line in lines if line.startswith('X'))} devices, {total * 1e15:.4g} fF of wiring, "
          f"{unnamed} unlabelled metal nets left out")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ExtractError as error:
        print(f"extract.py: {error}", file=sys.stderr)
        sys.exit(1)
