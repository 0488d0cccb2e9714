#!/usr/bin/env python3
"""Worst LU.b distance and worst space beside wide lines of an IHP SG13G2 layout."""

import argparse
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# Layers come from the kit's KLayout layer properties (sg13g2.lyp), because sg13g2.map holds only
# the routing layers. Rule values come from the kit's DRC rule table, read at run time.
KIT_TECH = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech")
LAYER_PROPERTIES = "sg13g2.lyp"
RULE_TABLE = os.path.join("drc", "rule_decks", "sg13g2_tech_default.json")

# Kit layout rules LU.b (section 7.2), M1.e and M1.f (5.16), Mn.e and Mn.f (5.17) and TM2.bR
# (5.25), with the derivations of the kit's KLayout DRC deck:
#   pwell    = chip extent - PWell.block - NWell - the 1 nm rim of DigiSub
#   nact_fet = (Activ - pSD - nSD.block) & pwell     (N+ area outside a well)
#   ptap     = (Activ & pSD) & pwell                 (substrate tie)
#   wide     = metal opened by half the width limit (TopMetal2 less IND first)
#   space    = metal to wide, over a parallel run above the run limit
LUB_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "DigiSub.drawing"]

# rule, section, layer, value key, width key, run key, excluded layer
WIDE_RULES = [("M1.e", "5.16", "Metal1.drawing", "M1_e", "M1_e_w", "M1_e_cr", None),
              ("M1.f", "5.16", "Metal1.drawing", "M1_f", "M1_f_w", "M1_f_cr", None)]
for suffix in ("e", "f"):
    for number in range(2, 6):
        WIDE_RULES.append((f"M{number}.{suffix}", "5.17", f"Metal{number}.drawing",
                           f"Mn_{suffix}", f"Mn_{suffix}_w", f"Mn_{suffix}_cr", None))
WIDE_RULES.append(("TM2.bR", "5.25", "TopMetal2.drawing", "TM2_bR", "TM2_bR_w", "TM2_bR_cr", "IND.drawing"))

# Pairs are searched up to twice the limit, so a margin up to the limit itself is seen.
SEARCH_FACTOR = 2.0

# Discs are polygons: a coarse one to bracket the distance, then one short of the true disc by
# at most DISC_TOLERANCE (um)
COARSE_SIDES = 16
DISC_TOLERANCE = 0.001


class MeasureError(Exception):
    pass


def figure(name, value):
    print(f"{name} = {value:.4f}".rstrip("0").rstrip("."))


def read_layer_map(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise MeasureError(f"cannot read layer map {path}: {error}")
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        layer, _, datatype = source.split("@")[0].strip().partition("/")
        if layer.isdigit() and datatype.isdigit():
            layers[name.strip()] = (int(layer), int(datatype))
    return layers


def read_rule_values(path):
    try:
        with open(path) as stream:
            return json.load(stream)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise MeasureError(f"cannot read rule table {path}: {error}")


def rule_value(rules, key):
    if key not in rules:
        raise MeasureError(f"rule value {key} missing from the kit's rule table")
    return float(rules[key])


def load_top_cell(path, top_name):
    if not os.path.isfile(path):
        raise MeasureError(f"no such layout file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise MeasureError(f"no cell {top_name} in {path}")
        return layout, cell
    tops = list(layout.top_cells())
    if not tops:
        raise MeasureError(f"no top cell in {path}")
    if len(tops) > 1:
        names = " ".join(cell.name for cell in tops[:10])
        raise MeasureError(f"{len(tops)} top cells in {path} ({names} ...), name one")
    return layout, tops[0]


class FlatLayers:
    def __init__(self, layout, cell, layer_map):
        self.layout = layout
        self.cell = cell
        self.layer_map = layer_map
        self.cache = {}

    def __getitem__(self, name):
        if name not in self.cache:
            index = self.layout.find_layer(*self.layer_map[name])
            region = db.Region()
            if index is not None:
                region = db.Region(self.cell.begin_shapes_rec(index))
            self.cache[name] = region
        return self.cache[name]


def disc(radius, sides):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def fine_sides(radius, dbu):
    shortfall = DISC_TOLERANCE / dbu
    if radius <= shortfall:
        return COARSE_SIDES
    return max(COARSE_SIDES, math.ceil(math.pi / math.acos(1.0 - shortfall / radius)))


def smallest_reach(subject, ties, leftover, dbu, limit):
    """Smallest radius (dbu) at which leftover(subject, grown ties) is empty, and the leftover just below it."""

    def remains(part, radius, sides):
        near = ties.interacting(part.extents(radius))
        return leftover(part, near.minkowski_sum(disc(radius, sides)))

    def bisect(part, low, high, sides):
        while high - low > 1:
            middle = (low + high) // 2
            rest = remains(part, middle, sides)
            if rest.is_empty():
                high = middle
            else:
                low, part = middle, rest
        return low, high, part

    # bracket by doubling
    everything = subject
    low, high = 0, round(1.0 / dbu)
    while True:
        rest = remains(subject, high, COARSE_SIDES)
        if rest.is_empty():
            break
        low, subject = high, rest
        high *= 2
        if high > limit:
            raise MeasureError("LU.b search ran past the layout's extent")
    _, high, _ = bisect(subject, low, high, COARSE_SIDES)

    # A polygon inside the disc reaches no farther than the disc, so each answer is an upper bound,
    # and the true one is at least that times cos(pi / sides). Each refinement starts there, from
    # the leftover of the coarser polygon, which holds the finer one's.
    coarser = COARSE_SIDES
    for sides in (4 * COARSE_SIDES, fine_sides(high, dbu)):
        low = max(0, math.floor(high * math.cos(math.pi / coarser)) - 2)
        subject = everything
        if low > 0:
            rest = remains(remains(everything, low, coarser), low, sides)
            if rest.is_empty():
                low = 0
            else:
                subject = rest
        _, high, subject = bisect(subject, low, high, sides)
        coarser = sides
    return high, subject


def point_text(x, y):
    return f"({x:.3f}, {y:.3f})"


def measure_latchup(layers, rules, dbu):
    limit = rule_value(rules, "LU_b")
    print(f"LU.b (7.2): every part of N+ Activ in PWell within {limit:g} um of a pSD tie in PWell")

    chip = db.Region(layers.cell.bbox())
    digisub = layers["DigiSub.drawing"]
    digisub_rim = digisub - digisub.sized(-round(0.001 / dbu))
    pwell = chip - layers["PWell.block"] - layers["NWell.drawing"] - digisub_rim
    activ = layers["Activ.drawing"]
    nplus = (activ - (layers["pSD.drawing"] + layers["nSD.block"])) & pwell
    ties = (activ & layers["pSD.drawing"]) & pwell

    if nplus.is_empty():
        print("LU.b: no N+ Activ in PWell, the rule does not apply")
        return None
    if ties.is_empty():
        raise MeasureError(f"LU.b: {nplus.count()} N+ areas in PWell and no substrate tie at all")
    figure("lub_nplus_areas", nplus.count())
    figure("lub_tie_areas", ties.count())

    extent = chip.bbox()
    search_limit = 2 * (extent.width() + extent.height()) + round(2.0 / dbu)

    # farthest point of any N+ area
    reach, rest = smallest_reach(nplus, ties, lambda part, grown: part - grown, dbu, search_limit)
    margin = (round(limit / dbu) - reach) * dbu
    figure("lub_distance_um", reach * dbu)
    figure("lub_limit_um", limit)
    figure("lub_margin_um", margin)
    center = max(rest.each(), key=lambda polygon: polygon.area()).bbox().center()
    print(f"LU.b worst at {point_text(center.x * dbu, center.y * dbu)} um")

    # The kit's deck flags an N+ area only when no part of it is within the limit, so its
    # figure is the nearest point of the worst area. It is printed beside ours for comparison.
    reach, rest = smallest_reach(nplus, ties, lambda part, grown: part.not_interacting(grown), dbu,
                                 search_limit)
    figure("lub_nearest_distance_um", reach * dbu)
    return margin


def measure_wide_space(layers, rules, dbu):
    margins = []
    for rule, section, layer, value_key, width_key, run_key, excluded in WIDE_RULES:
        limit = rule_value(rules, value_key)
        width = rule_value(rules, width_key)
        run = rule_value(rules, run_key)
        metal_name = layer.split(".")[0]
        label = rule.lower().replace(".", "_")
        print(f"{rule} ({section}): {limit:g} um beside {metal_name} wider than {width:g} um "
              f"over a run above {run:g} um")

        metal = layers[layer]
        candidates = metal - layers[excluded] if excluded else metal
        half_width = round(width / 2 / dbu)
        wide = candidates.sized(-half_width).sized(half_width)
        if wide.is_empty():
            print(f"{rule}: no {metal_name} wider than {width:g} um")
            continue

        # Shielding is off. With it on (the default, as in the kit's deck) KLayout 0.30 pairs
        # no edge that the wide part shares with its own line, so a narrow line beside a wide
        # one is still flagged but two wide lines are not (tests/kit_wide_space_test.py).
        window = round(SEARCH_FACTOR * limit / dbu)
        min_run = round(run / dbu) + round(0.001 / dbu)
        pairs = metal.separation_check(wide, window, False, db.Region.Euclidian, None, min_run, None, False)
        if pairs.is_empty():
            print(f"{rule}: no wide {metal_name} pair closer than {window * dbu:g} um "
                  f"over a run above {run:g} um")
            continue

        worst = min(pairs.each(), key=lambda pair: pair.distance())
        margin = (worst.distance() - round(limit / dbu)) * dbu
        figure(f"{label}_space_um", worst.distance() * dbu)
        figure(f"{label}_limit_um", limit)
        figure(f"{label}_margin_um", margin)
        first = worst.first.bbox().center()
        second = worst.second.bbox().center()
        print(f"{rule} worst at {point_text(first.x * dbu, first.y * dbu)} to "
              f"{point_text(second.x * dbu, second.y * dbu)} um")
        margins.append(margin)

    if margins:
        figure("wide_space_margin_um", min(margins))
    else:
        print("wide space: no wide line has a neighbour within the search window")
    return min(margins) if margins else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout file")
    parser.add_argument("top", nargs="?", help="top cell (default: the single top cell)")
    parser.add_argument("--layer-map", help="KLayout layer properties file (default: the kit's)")
    parser.add_argument("--check", action="store_true", help="exit 1 when a margin is negative")
    arguments = parser.parse_args()

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise MeasureError("PDK_ROOT is not set")
        tech = os.path.join(pdk_root, KIT_TECH)
        map_path = arguments.layer_map or os.path.join(tech, LAYER_PROPERTIES)
        layer_map = read_layer_map(map_path)
        rules = read_rule_values(os.path.join(tech, RULE_TABLE))

        needed = LUB_LAYERS + [rule[2] for rule in WIDE_RULES] + ["IND.drawing"]
        missing = sorted({name for name in needed if name not in layer_map})
        if missing:
            raise MeasureError(f"layers {' '.join(missing)} missing from the layer map {map_path}")

        layout, cell = load_top_cell(arguments.gds, arguments.top)
        layers = FlatLayers(layout, cell, layer_map)
        print(f"layout: {arguments.gds}, top cell {cell.name}, layer map {map_path}")

        margins = [measure_latchup(layers, rules, layout.dbu), measure_wide_space(layers, rules, layout.dbu)]
    except MeasureError as error:
        print(f"rule_margins: error: {error}", file=sys.stderr)
        return 2

    measured = [margin for margin in margins if margin is not None]
    if measured:
        figure("worst_margin_um", min(measured))
    if arguments.check and any(margin < 0 for margin in measured):
        print("rule_margins: a margin is negative")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
