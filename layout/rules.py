#!/usr/bin/env python3
# hipramp layout rule measurements

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# rule values
TIE_DISTANCE_UM = 20.0
WIDE_RULES = [
    # name, layer, width above, run above, space at least
    ("m1_e", "Metal1", 0.3, 1.0, 0.22),
    ("m1_f", "Metal1", 10.0, 10.0, 0.6),
    ("m2_e", "Metal2", 0.39, 1.0, 0.24),
    ("m2_f", "Metal2", 10.0, 10.0, 0.6),
    ("m3_e", "Metal3", 0.39, 1.0, 0.24),
    ("m3_f", "Metal3", 10.0, 10.0, 0.6),
    ("m4_e", "Metal4", 0.39, 1.0, 0.24),
    ("m4_f", "Metal4", 10.0, 10.0, 0.6),
    ("m5_e", "Metal5", 0.39, 1.0, 0.24),
    ("m5_f", "Metal5", 10.0, 10.0, 0.6),
    ("tm2_br", "TopMetal2", 5.0, 50.0, 5.0),
]

# Search this many times the required space, so that the smallest space is
# reported even where it meets the rule.
SEARCH_FACTOR = 4

# The tie cover is grown by a polygon inscribed in the circle, so the distance
# reads high by at most 1 - cos(pi/256), 1.5 nm at 20 um.
CIRCLE_POINTS = 256

LAYER_NAMES = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
               "Cont.drawing", "Metal1.drawing", "Metal2.drawing", "Metal3.drawing",
               "Metal4.drawing", "Metal5.drawing", "TopMetal2.drawing"]


class MeasureError(Exception):
    pass


def progress(text):
    print(f"rules: {text}", file=sys.stderr, flush=True)


# Read layer numbers from the kit's layer properties
def read_layer_map(path):
    if not os.path.isfile(path):
        raise MeasureError(f"layer map {path} is missing")
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError) as error:
        raise MeasureError(f"layer map {path} cannot be read: {error}")
    numbers = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if name in LAYER_NAMES and source:
            layer, datatype = source.split("@")[0].split("/")
            numbers[name] = (int(layer), int(datatype))
    missing = [name for name in LAYER_NAMES if name not in numbers]
    if missing:
        raise MeasureError(f"layer map {path} lacks {', '.join(missing)}")
    return numbers


def load_top(path, top_name):
    if not os.path.isfile(path):
        raise MeasureError(f"layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"layout {path} cannot be read: {error}")
    if top_name:
        if not layout.has_cell(top_name):
            raise MeasureError(f"layout {path} has no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"layout {path} has {len(tops)} top cells; name one")
    return layout, tops[0]


def flat_region(layout, top, numbers, name):
    layer, datatype = numbers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


# Find the largest distance from N+ outside a well to a contacted tie
def tie_distance(layers, dbu):
    # Take N+ as the kit's deck does, Activ outside pSD and nSD:block, so
    # Activ under nSD counts and so does Activ under no implant layer.
    wells = layers["NWell.drawing"] + layers["PWell.block"]
    n_plus = layers["Activ.drawing"] - layers["pSD.drawing"] - layers["nSD.block"] - wells
    ties = (layers["Activ.drawing"] & layers["pSD.drawing"]) - wells
    contacted = ties.interacting(layers["Cont.drawing"] & ties)
    areas = n_plus.count()
    if areas == 0:
        return areas, None
    if contacted.is_empty():
        raise MeasureError(f"{areas} N+ areas outside a well but no contacted substrate tie")

    # Bracket the distance by the extent of both, then halve down to 2 nm.
    extent = n_plus.bbox() + contacted.bbox()
    low = 0
    high = int(1.01 * math.hypot(extent.width(), extent.height())) + 2
    if not (n_plus - contacted.minkowski_sum(circle(high))).is_empty():
        raise MeasureError("the tie cover does not reach every N+ area at the layout's own extent")
    while high - low > 2:
        middle = (low + high) // 2
        if (n_plus - contacted.minkowski_sum(circle(middle))).is_empty():
            high = middle
        else:
            low = middle
    return areas, high * dbu


# Find the smallest space beside a wide line over a long run
def wide_space(metal, dbu, width, run, space):
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, None

    # Turn shielding off, because the edges of a wide line coincide with its
    # own metal edges and would hide the space between two wide lines.
    pairs = metal.separation_check(
        wide, round(SEARCH_FACTOR * space / dbu),
        metrics=db.Region.Projection,
        min_projection=round(run / dbu) + 1,
        shielded=False)
    if pairs.is_empty():
        return 0, None
    return pairs.count(), min(pair.distance() for pair in pairs.each()) * dbu


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing measurements")
    parser.add_argument("layout")
    parser.add_argument("top", nargs="?", default="")
    parser.add_argument("--layers", default=os.path.join(
        os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    arguments = parser.parse_args()

    try:
        numbers = read_layer_map(arguments.layers)
        layout, top = load_top(arguments.layout, arguments.top)
        progress(f"{arguments.layout}, cell {top.name}")
        layers = {name: flat_region(layout, top, numbers, name) for name in LAYER_NAMES}

        # Refuse an empty cell, because every rule would hold on it.
        if all(region.is_empty() for region in layers.values()):
            raise MeasureError(f"cell {top.name} has no shape on the measured layers")
        violations = []

        # latch-up tie distance
        areas, distance = tie_distance(layers, layout.dbu)
        print(f"lu_b_areas = {areas}")
        if distance is None:
            progress("LU.b: no N+ area outside a well")
        else:
            print(f"lu_b_distance_um = {distance:.3f}")
            verdict = "met" if distance <= TIE_DISTANCE_UM else "VIOLATED"
            progress(f"LU.b: {distance:.3f} um from a tie, at most {TIE_DISTANCE_UM:g} um, {verdict}")
            if distance > TIE_DISTANCE_UM:
                violations.append("lu_b")

        # wide-line spacing
        for name, layer, width, run, space in WIDE_RULES:
            runs, smallest = wide_space(layers[f"{layer}.drawing"], layout.dbu, width, run, space)
            print(f"{name}_runs = {runs}")
            if smallest is None:
                progress(f"{name}: no {layer} line wider than {width:g} um runs over {run:g} um "
                         f"within {SEARCH_FACTOR * space:g} um of other {layer}")
                continue
            print(f"{name}_space_um = {smallest:.3f}")
            verdict = "met" if smallest >= space - 1e-9 else "VIOLATED"
            progress(f"{name}: {smallest:.3f} um beside {layer} wider than {width:g} um, "
                     f"at least {space:g} um, {verdict}")
            if verdict != "met":
                violations.append(name)
    except MeasureError as error:
        progress(f"cannot measure: {error}")
        return 2

    if violations:
        progress(f"violated: {' '.join(violations)}")
        return 1
    progress("every rule met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
