#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_rules.py     Latch-up tie distance and wide-line spacing
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

import klayout.db as db

# ---- layers ------------------------------------------------------------------

# GDS numbers as the kit's KLayout layer properties give them (Activ.drawing 1/0)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal1": (126, 0),
    "topmetal2": (134, 0),
}

# The via above each metal, bottom to top
VIAS = {
    "metal1": (19, 0),
    "metal2": (29, 0),
    "metal3": (49, 0),
    "metal4": (66, 0),
    "metal5": (125, 0),
    "topmetal1": (133, 0),
}

PIN_DATATYPE = 2
TEXT_DATATYPE = 25

REQUIRED = {"Activ": ACTIV, "pSD": PSD, "Cont": CONT, "Metal1": METALS["metal1"]}

# ---- rules -------------------------------------------------------------------

LU_B_REACH_UM = 20.0
GROUND = "VSS"

# name, layer, wider than (um), parallel run above (um), minimum space (um)
WIDE_RULES = [
    ("m1_e", "metal1", 0.30, 1.0, 0.22),
    ("m1_f", "metal1", 10.0, 10.0, 0.60),
]
for number in range(2, 6):
    WIDE_RULES += [
        (f"m{number}_e", f"metal{number}", 0.39, 1.0, 0.24),
        (f"m{number}_f", f"metal{number}", 10.0, 10.0, 0.60),
    ]
WIDE_RULES.append(("tm2_br", "topmetal2", 5.0, 50.0, 5.0))

# The disc that sets the tie's reach is an inscribed polygon with vertices on
# the axes, so a reach along x or y is exact and a diagonal one is short by at
# most 0.12 %. The error can only add violations.
DISC_VERTICES = 64


class InputError(Exception):
    pass


# ---- input -------------------------------------------------------------------

def load(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable ({error})") from None
    if not layout.has_cell(top_name):
        raise InputError(f"{path}: no cell named {top_name}")
    return layout, layout.cell(top_name)


def subckt_ports(path, top_name):
    """Ports of the netlist's subcircuit TOP, continuation lines joined."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == top_name:
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return [word for word in words[2:] if "=" not in word]
    raise InputError(f"{path}: no subcircuit named {top_name}")


def labels(layout, cell):
    names = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            names.add(shape.text_string)
    return names


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ---- LU.b --------------------------------------------------------------------

def disc(radius):
    points = []
    for k in range(DISC_VERTICES):
        angle = 2 * math.pi * k / DISC_VERTICES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def metal(layout, cell, name):
    """A metal's drawn and pin shapes."""
    number, _ = METALS[name]
    return region(layout, cell, (number, 0)) + region(layout, cell, (number, PIN_DATATYPE))


def ground_points(layout, cell):
    """Metal name and place of every label GROUND on a metal's text or pin layer."""
    points = []
    for name, (number, _) in METALS.items():
        for datatype in (TEXT_DATATYPE, PIN_DATATYPE):
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for text in db.Texts(cell.begin_shapes_rec(index)).each():
                if text.string == GROUND:
                    points.append((name, text.position()))
    return points


def tied_taps(layout, cell, taps):
    """The taps whose contacts reach a metal labelled GROUND through the via stack.

    Device diffusion and gate poly conduct as well, so that a path through a
    contacted diffusion or a poly jumper is followed. The MIM dielectric is left
    out, so a capacitor's plates stay apart.
    """
    gatpoly = region(layout, cell, GATPOLY)
    layers = {
        "tap": taps,
        "diffusion": region(layout, cell, ACTIV) - taps - gatpoly,
        "poly": gatpoly,
        "cont": region(layout, cell, CONT),
    }
    for name in METALS:
        layers[name] = metal(layout, cell, name)
    for name, via in VIAS.items():
        layers[f"via_{name}"] = region(layout, cell, via)

    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    for name, shapes in layers.items():
        extractor.register(shapes, name)

    # Conducting layers and the cuts between them
    for name in ["tap", "diffusion", "poly"] + list(METALS):
        extractor.connect(layers[name])
    for lower in ("tap", "diffusion", "poly"):
        extractor.connect(layers[lower], layers["cont"])
    extractor.connect(layers["cont"], layers["metal1"])
    names = list(METALS)
    for lower, upper in zip(names, names[1:]):
        extractor.connect(layers[lower], layers[f"via_{lower}"])
        extractor.connect(layers[f"via_{lower}"], layers[upper])
    extractor.extract_netlist()

    # Taps on a net that holds a GROUND label
    points = ground_points(layout, cell)
    if not points:
        raise InputError(f"cell {cell.name} has no label {GROUND} on a metal, so no tap can be shown tied")
    tied = db.Region()
    grounds = 0
    for name, point in points:
        net = extractor.probe_net(layers[name], point)
        if net is None:
            continue
        grounds += 1
        tied += extractor.shapes_of_net(net, layers["tap"], True)
    if grounds == 0:
        raise InputError(f"no label {GROUND} of cell {cell.name} lies on its metal, so no tap can be shown tied")
    return taps.interacting(tied)


def latch_up(layout, cell):
    """N+ area outside a well farther than the reach from every tied substrate tap.

    The derivations are those of the kit's KLayout DRC deck (section General
    Derivations, used by rule LU.b of its latch-up table 7.2): pwell is the
    cell's extent outside NWell, PWell:block and the DigiSub boundary, N+ is
    Activ not covered by pSD or nSD:block, and a substrate tap is Activ under
    pSD in pwell and not under GatPoly. A tap ties the substrate only where it
    is joined by metal to a net labelled GROUND, because an unwired ring
    merely touches the substrate.
    """
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    extent = db.Region(cell.bbox())
    digisub = region(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = extent - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK) - digisub_gap

    nplus = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    taps = ((activ & psd) & pwell) - region(layout, cell, GATPOLY)
    ties = tied_taps(layout, cell, taps)

    reach = ties.minkowski_sum(disc(LU_B_REACH_UM / dbu)).merged() if not ties.is_empty() else db.Region()
    far = (nplus - reach).merged()
    return {"nplus": nplus.count(), "taps": taps.count(), "ties": ties.count(), "violations": far}


# ---- wide-line spacing -------------------------------------------------------

def wide_space(metal, wider_than, run_above, space, dbu):
    half = round(wider_than / dbu / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return db.Region()

    # Shielding stays off: with it, the edge that a wide line shares with its
    # own metal hides a second wide line from the check.
    pairs = metal.separation_check(
        wide, round(space / dbu), False, db.Metrics.Euclidian, None,
        round(run_above / dbu) + 1, None, False)
    return pairs.polygons().merged()


# ---- report ------------------------------------------------------------------

def report_places(name, markers, dbu, limit=5):
    for polygon in list(markers.each())[:limit]:
        box = polygon.bbox()
        print(f"{name}: violation at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
              f" to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um", file=sys.stderr)


def measure(path, top_name, netlist=None):
    layout, cell = load(path, top_name)
    if netlist is not None:
        unlabelled = [port for port in subckt_ports(netlist, top_name) if port not in labels(layout, cell)]
        if unlabelled:
            raise InputError(f"{path}: ports {' '.join(unlabelled)} of {netlist} have no label in {top_name}, "
                             "so this GDS is not that circuit's")
    missing = [name for name, layer in REQUIRED.items() if region(layout, cell, layer).is_empty()]
    if missing:
        raise InputError(f"{path}: cell {top_name} has no {' or '.join(missing)}, so the rules can't be judged")

    figures = {}
    lu_b = latch_up(layout, cell)
    figures["lu_b_nplus_areas"] = lu_b["nplus"]
    figures["lu_b_substrate_taps"] = lu_b["taps"]
    figures["lu_b_substrate_ties"] = lu_b["ties"]
    figures["lu_b_violations"] = lu_b["violations"].count()
    report_places("LU.b", lu_b["violations"], layout.dbu)

    total = 0
    for name, metal_name, wider_than, run_above, space in WIDE_RULES:
        metal = region(layout, cell, METALS[metal_name])
        markers = wide_space(metal, wider_than, run_above, space, layout.dbu)
        figures[f"{name}_violations"] = markers.count()
        report_places(name, markers, layout.dbu)
        total += markers.count()
    figures["wide_space_violations"] = total
    return figures


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--netlist", help="netlist whose subcircuit TOP must have every port labelled in the GDS")
    args = parser.parse_args()

    try:
        figures = measure(args.gds, args.top, args.netlist)
    except InputError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
