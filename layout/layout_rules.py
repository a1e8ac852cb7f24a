#!/usr/bin/env python3
# ============================================================================
# layout_rules.py   latch-up tie distance and wide-line spacing on a GDS
# ============================================================================

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

# SG13G2 Layout Rules, section 7.2 (LU.b)
TIE_DISTANCE_UM = 20.0

# SG13G2 Layout Rules, sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and
# 5.25 (TM2.bR): name, layer, wider than, run above, space (um). The kit
# leaves IND regions out of TM2.bR; they are checked here like any other.
WIDE_CHECKS = [
    ("metal1_wide",         "Metal1.drawing",     0.30,  1.0, 0.22),
    ("metal1_very_wide",    "Metal1.drawing",    10.0,  10.0, 0.60),
    ("metal2_wide",         "Metal2.drawing",     0.39,  1.0, 0.24),
    ("metal2_very_wide",    "Metal2.drawing",    10.0,  10.0, 0.60),
    ("metal3_wide",         "Metal3.drawing",     0.39,  1.0, 0.24),
    ("metal3_very_wide",    "Metal3.drawing",    10.0,  10.0, 0.60),
    ("metal4_wide",         "Metal4.drawing",     0.39,  1.0, 0.24),
    ("metal4_very_wide",    "Metal4.drawing",    10.0,  10.0, 0.60),
    ("metal5_wide",         "Metal5.drawing",     0.39,  1.0, 0.24),
    ("metal5_very_wide",    "Metal5.drawing",    10.0,  10.0, 0.60),
    ("topmetal2_wide",      "TopMetal2.drawing",  5.0,  50.0, 5.00),
]

# Spaces are searched out to this many times the limit. A wide line with
# nothing nearer reports no space rather than a number.
SEARCH_FACTOR = 10

# Sides of the polygon that stands in for a circle when ties are grown. Its
# vertices lie on the circle, so a distance reads at most 0.03 % high.
CIRCLE_SIDES = 128

FRONT_END_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block",
                    "NWell.drawing", "PWell.block"]


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def default_layer_map():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RuleError("PDK_ROOT is not set and no --layer-map was given")
    return os.path.join(kit, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_map(path, names):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the layer map {path}: {error}")

    # KLayout layer properties: <name>Activ.drawing</name> <source>1/0@1</source>
    sources = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source:
            sources[name.strip()] = source.split("@")[0].strip()

    layers = {}
    for name in names:
        if name not in sources:
            raise RuleError(f"layer {name} has no mapping in {path}")
        try:
            number, datatype = (int(part) for part in sources[name].split("/"))
        except ValueError:
            raise RuleError(f"layer {name} has an unusable source '{sources[name]}' in {path}")
        layers[name] = (number, datatype)
    return layers


def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no such GDS: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        raise RuleError(f"{path} has no cell named {top_name}")
    return layout, top


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# ----------------------------------------------------------------------------
# LU.b: N+ Activ in PWell against pSD-Activ substrate ties
# ----------------------------------------------------------------------------

def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def beyond(nplus, ties, distance):
    grown = ties.minkowski_sum(circle(distance)).merged()
    return nplus - grown


def tie_distance(nplus, ties):
    """Largest distance (dbu) from any point of nplus to ties, or None."""
    if nplus.is_empty() or ties.is_empty():
        return None

    # Bisect on the grown ties down to one database unit.
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def latch_up_figures(layout, top, layers):
    activ = flat_region(layout, top, layers["Activ.drawing"])
    psd = flat_region(layout, top, layers["pSD.drawing"])
    nsd_block = flat_region(layout, top, layers["nSD.block"])
    nwell = flat_region(layout, top, layers["NWell.drawing"])
    pwell_block = flat_region(layout, top, layers["PWell.block"])

    # PWell is wherever neither NWell nor PWell:block is drawn
    in_well = nwell + pwell_block
    nplus = (activ - psd - nsd_block) - in_well
    ties = (activ & psd) - in_well

    limit = round(TIE_DISTANCE_UM / layout.dbu)
    worst = tie_distance(nplus, ties)
    if nplus.is_empty():
        violations = 0
    elif ties.is_empty():
        violations = nplus.count()
    else:
        violations = beyond(nplus, ties, limit).count()

    lines = []
    if nplus.is_empty():
        lines.append("lu_b_worst_um = none, no N+ Activ outside NWell")
    elif worst is None:
        lines.append("lu_b_worst_um = none, no substrate tie")
    else:
        lines.append(f"lu_b_worst_um = {worst * layout.dbu:.3f}")
    lines.append(f"lu_b_limit_um = {TIE_DISTANCE_UM:.3f}")
    lines.append(f"lu_b_violations = {violations}")
    return lines, violations


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

def wide_space(metal, width, run, space, dbu):
    """Smallest space beside lines wider than width (dbu, or None), the
    number of places closer than space, and the number of wide lines."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, 0, 0

    # The wide lines are part of the metal, so their own edges would shield
    # every neighbour: shielding is turned off, and places are counted as
    # merged markers so that a pair seen through a nearer one is not counted
    # twice.
    pairs = wide.separation_check(metal, round(SEARCH_FACTOR * space / dbu),
                                  min_projection=round(run / dbu) + 1, shielded=False)
    distances = [pair.distance() for pair in pairs.each()]
    limit = round(space / dbu)
    markers = db.Region()
    for pair in pairs.each():
        if pair.distance() < limit:
            markers.insert(pair.polygon(1))
    return (min(distances) if distances else None), markers.merged().count(), wide.count()


def wide_space_figures(layout, top, layers):
    lines = []
    violations = 0
    for name, layer, width, run, space in WIDE_CHECKS:
        metal = flat_region(layout, top, layers[layer])
        smallest, count, lines_found = wide_space(metal, width, run, space, layout.dbu)
        if lines_found == 0:
            lines.append(f"{name}_space_min_um = none, no line wider than {width:g} um")
        elif smallest is None:
            lines.append(f"{name}_space_min_um = none within {SEARCH_FACTOR * space:g} um")
        else:
            lines.append(f"{name}_space_min_um = {smallest * layout.dbu:.3f}")
        lines.append(f"{name}_space_limit_um = {space:.3f}")
        lines.append(f"{name}_violations = {count}")
        violations += count
    return lines, violations


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules of SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--layer-map", help="KLayout layer properties (default: the kit's sg13g2.lyp under PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        names = FRONT_END_LAYERS + sorted({check[1] for check in WIDE_CHECKS})
        layers = read_layer_map(arguments.layer_map or default_layer_map(), names)
        layout, top = read_layout(arguments.gds, arguments.top)
        latch_lines, latch_violations = latch_up_figures(layout, top, layers)
        wide_lines, wide_violations = wide_space_figures(layout, top, layers)
    except RuleError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2

    for line in latch_lines + wide_lines:
        print(line)
    return 1 if latch_violations + wide_violations else 0


if __name__ == "__main__":
    sys.exit(main())
