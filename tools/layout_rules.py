import argparse
import math
import os
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_NAMES = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
    "ind": "IND.drawing",
}

# LU.b
TIE_REACH = 20.0
CIRCLE_POINTS = 256

# WIDE-LINE SPACING
# (rule, layer, wider than, run above, space), all in um, from the kit's rule table
WIDE_RULES = [
    ("M1.e", "metal1", 0.3, 1.0, 0.22),
    ("M1.f", "metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "topmetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def kit_layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer table cannot be read")
    path = pathlib.Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not path.is_file():
        raise RuleError(f"no layer table at {path}")
    return path


def kit_layers(lyp=None):
    """Layer and datatype of each name in LAYER_NAMES, read from the kit's .lyp."""
    path = pathlib.Path(lyp) if lyp else kit_layer_file()
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the layer table {path}: {error}") from None
    sources = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source:
            sources[name.strip()] = source.strip()
    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise RuleError(f"{path} has no layer {name}")
        layer, datatype = sources[name].split("@")[0].split("/")
        layers[key] = (int(layer), int(datatype))
    return layers


def load_cell(gds, cell_name):
    path = pathlib.Path(gds)
    if not path.is_file():
        raise RuleError(f"no GDS at {path}")
    if path.stat().st_size == 0:
        raise RuleError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise RuleError(f"{path} has no cell {cell_name} (cells: {names})")
    if cell.bbox().empty():
        raise RuleError(f"cell {cell_name} in {path} holds no shapes")
    return layout, cell


def region(layout, cell, layers, key):
    layer, datatype = layers[key]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius_dbu):
    # circumscribed, so the polygon never falls short of the radius
    outer = radius_dbu / math.cos(math.pi / CIRCLE_POINTS)
    points = [
        db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / CIRCLE_POINTS)),
                 round(outer * math.sin(2 * math.pi * (k + 0.5) / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def check_latchup(layout, cell, layers):
    dbu = layout.dbu
    activ = region(layout, cell, layers, "activ")
    psd = region(layout, cell, layers, "psd")
    nwell = region(layout, cell, layers, "nwell")
    cont = region(layout, cell, layers, "cont")
    metal1 = region(layout, cell, layers, "metal1")

    # nSD.block removes the n implant as in the kit's deck
    nplus = activ - psd - region(layout, cell, layers, "nsd_block") - nwell
    tied_contacts = cont & metal1
    ties = ((activ & psd) - nwell).interacting(tied_contacts).merged()

    reach = db.Region()
    reach.insert(ties)
    disc = circle(TIE_REACH / dbu)
    for polygon in ties.each():
        for edge in polygon.each_edge():
            reach.insert(disc.minkowski_sum(edge, False))
    reach.merge()

    violations = []
    for polygon in (nplus - reach).each():
        violations.append(f"LU.b: N+ Activ more than {TIE_REACH:g} um from a tied substrate tap at "
                          f"{place(polygon.bbox(), dbu)}")
    return violations, len(nplus), len(ties)


def check_wide_spacing(layout, cell, layers):
    dbu = layout.dbu
    violations = []
    for rule, key, width, run, space in WIDE_RULES:
        metal = region(layout, cell, layers, key)
        if key == "topmetal2":
            # the kit does not check this rule inside inductors
            metal = metal - region(layout, cell, layers, "ind")
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        # Shielding is off because with it two wide lines hide each other, as the wide part
        # coincides with its own line. Each such pair then comes twice and is kept once.
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian,
                                       None, round(run / dbu) + 1, None, False)
        seen = set()
        for pair in pairs.each():
            edges = tuple(sorted(tuple(sorted(((edge.x1, edge.y1), (edge.x2, edge.y2))))
                               for edge in (pair.first, pair.second)))
            if edges in seen:
                continue
            seen.add(edges)
            distance = pair.distance() * dbu
            violations.append(f"{rule}: {LAYER_NAMES[key].split('.')[0]} space {distance:.3f} um "
                              f"beside a line wider than {width:g} um over a run above {run:g} um, "
                              f"needs {space:g} um, at {place(pair.bbox(), dbu)}")
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--lyp", help="layer table, by default the kit's sg13g2.lyp under PDK_ROOT")
    arguments = parser.parse_args(argv)

    try:
        layers = kit_layers(arguments.lyp)
        layout, cell = load_cell(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    latchup, nplus_count, tie_count = check_latchup(layout, cell, layers)
    spacing = check_wide_spacing(layout, cell, layers)
    for line in latchup + spacing:
        print(line)
    print(f"LU.b checked: {len(latchup)} violations, {nplus_count} N+ areas, {tie_count} tied taps")
    print(f"wide-line spacing checked: {len(spacing)} violations")
    if latchup or spacing:
        print(f"FAIL {arguments.cell}")
        return 1
    print(f"PASS {arguments.cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
