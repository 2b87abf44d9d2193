#!/usr/bin/env python3
"""Substrate tie distance (LU.b) and wide-metal spacing of a GDS on IHP SG13G2."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"

TIE_DISTANCE_UM = 20.0

# name, layer, width above which a line is wide, parallel run above which the rule applies, space
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

BASE_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
               "DigiSub.drawing"]


class RuleError(Exception):
    """A kit, a GDS or a top cell that cannot be read."""


def kit_layers(kit_root):
    """Layer name (such as Metal1.drawing) to (layer, datatype), from the kit's KLayout layer file."""
    path = Path(kit_root) / LAYER_PROPERTIES
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"kit layer file {path} cannot be read ({error})") from error
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        if layer.isdigit() and datatype.isdigit():
            layers[name.strip()] = (int(layer), int(datatype))
    needed = BASE_LAYERS + sorted({f"{rule[1]}.drawing" for rule in WIDE_RULES})
    missing = [name for name in needed if name not in layers]
    if missing:
        raise RuleError(f"kit layer file {path} has no {', '.join(missing)}")
    return layers


def read_top(gds, top_name=None):
    path = Path(gds)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot be read ({error})") from error
    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError(f"{path}: no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --top")
        top = layout.cell(tops[0])
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top.name} is empty")
    return layout, top


def flat_region(layout, top, layers, name):
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    # The polygon is inscribed in the circle with vertices on the axes, so a tie exactly
    # 20 um away along x or y still counts and no diagonal distance is let through.
    count = 128
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                       round(radius * math.sin(2 * math.pi * k / count))) for k in range(count)]
    return db.Polygon(points)


def tie_distance(layout, top, layers):
    def get(name):
        return flat_region(layout, top, layers, name)

    activ, psd = get("Activ.drawing"), get("pSD.drawing")
    digisub = get("DigiSub.drawing")
    digisub_edge = digisub - digisub.sized(-1)
    pwell = db.Region(top.bbox()) - get("PWell.block") - get("NWell.drawing") - digisub_edge

    n_active = (activ - (psd + get("nSD.block"))) & pwell
    ties = activ & psd & pwell
    reach = ties.minkowski_sum(circle(TIE_DISTANCE_UM / layout.dbu)) if not ties.is_empty() else db.Region()
    far = (n_active - reach).merged()

    found = []
    for polygon in far.each():
        box = polygon.bbox()
        found.append(f"LU.b  N+ area outside n-well at ({box.left * layout.dbu:.3f}, "
                     f"{box.bottom * layout.dbu:.3f}) to ({box.right * layout.dbu:.3f}, "
                     f"{box.top * layout.dbu:.3f}) um lies over {TIE_DISTANCE_UM:g} um from a substrate tie")
    return found


def wide_spacing(layout, top, layers, rule):
    name, layer_name, width, run, space = rule
    metal = flat_region(layout, top, layers, f"{layer_name}.drawing")
    if metal.is_empty():
        return []
    dbu = layout.dbu
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                   round(run / dbu) + 1, None)
    found = []
    for pair in pairs.each():
        box = pair.bbox()
        found.append(f"{name}  {layer_name} space {pair.distance() * dbu:.3f} um beside a line wider "
                     f"than {width:g} um (run over {run:g} um) at ({box.center().x * dbu:.3f}, "
                     f"{box.center().y * dbu:.3f}), needs {space:g} um")
    return found


def check(gds, top_name=None, kit_root=None):
    """Violations as {rule: [line, ...]}, every rule present, for the GDS's top cell."""
    if kit_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise RuleError("PDK_ROOT is not set")
        kit_root = Path(pdk_root) / "ihp-sg13g2"
    layers = kit_layers(kit_root)
    layout, top = read_top(gds, top_name)
    results = {"LU.b": tie_distance(layout, top, layers)}
    for rule in WIDE_RULES:
        results[rule[0]] = wide_spacing(layout, top, layers, rule)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only one)")
    parser.add_argument("--kit", help="kit folder (default: $PDK_ROOT/ihp-sg13g2)")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, args.top, args.kit)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for lines in results.values():
        for line in lines:
            print(line)
    for name, lines in results.items():
        print(f"{name}: {len(lines)} violation{'' if len(lines) == 1 else 's'}")
    return 1 if any(results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
