#------------------------------------------------------------------------------
# rules.py   Latch-up tie reach and wide-metal spacing checks
#------------------------------------------------------------------------------
import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from collections import namedtuple
from pathlib import Path

import klayout.db as db

TIE_REACH = 20.0   # um, LU.b
CIRCLE    = 256    # vertices of the reach circle, inside it by 1.5 nm at 20 um

# rule, layers, wider than (um), run above (um), least space (um)
SPACING = [
    ("M1.e",   ["Metal1"],                                0.30,   1.0,  0.22),
    ("Mn.e",   ["Metal2", "Metal3", "Metal4", "Metal5"],  0.39,   1.0,  0.24),
    ("M1.f",   ["Metal1"],                               10.0,   10.0,  0.60),
    ("Mn.f",   ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0,   10.0,  0.60),
    ("TM2.bR", ["TopMetal2"],                             5.0,   50.0,  5.00),
]

FRONT = ["Activ", "pSD", "nSD.block", "NWell", "PWell.block"]
METAL = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

Violation = namedtuple("Violation", "rule layer x y value")


class RuleError(Exception):
    pass


#------------------------------------------------------------------------------
# inputs
#------------------------------------------------------------------------------
def kit_layers(properties=None):
    """GDS layer and datatype of each name the checks use, from the kit's .lyp."""
    if properties is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RuleError("PDK_ROOT is not set")
        properties = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    try:
        tree = ElementTree.parse(properties)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"layer map {properties}: {error}")

    sources = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            sources[name] = (int(layer), int(datatype))

    numbers = {}
    for name in FRONT + METAL:
        full = name if "." in name else name + ".drawing"
        if full not in sources:
            raise RuleError(f"layer map {properties} has no {full}")
        numbers[name] = sources[full]
    return numbers


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            raise RuleError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: {error}")
    if not layout.has_cell(cell_name):
        raise RuleError(f"{path}: no cell {cell_name}")
    return layout, layout.cell(cell_name)


def flat(layout, cell, number):
    """Merged shapes of one layer over the whole hierarchy below cell."""
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


#------------------------------------------------------------------------------
# LU.b
#------------------------------------------------------------------------------
def latchup(layout, cell, numbers):
    """Parts of N+ Activ in the P substrate beyond reach of every substrate tie.

    N+ includes the channel under a gate, as the kit's own LU.b does.
    """
    layer = {name: flat(layout, cell, numbers[name]) for name in FRONT}
    wells = layer["NWell"] + layer["PWell.block"]
    nplus = layer["Activ"] - layer["pSD"] - layer["nSD.block"] - wells
    ties  = (layer["Activ"] & layer["pSD"]) - wells

    reach  = round(TIE_REACH / layout.dbu)
    circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), CIRCLE)
    covered = ties.minkowski_sum(circle)

    found = []
    for part in (nplus - covered).each_merged():
        box = part.bbox().to_dtype(layout.dbu)
        found.append(Violation("LU.b", "Activ", box.center().x, box.center().y,
                               f"{box.width():.3f} x {box.height():.3f} um "
                               f"beyond {TIE_REACH:g} um of a tie"))
    return found


#------------------------------------------------------------------------------
# wide-metal spacing
#------------------------------------------------------------------------------
def wide_spacing(layout, cell, numbers, rule, layers, width, run, space):
    """Gaps under space between a line wider than width and any metal beside it.

    The wide part is what survives an opening by half the width. Shielding is
    off because it would hide the gap between two wide lines. Each such gap is
    then found from both lines, so gaps are kept once by their box.
    """
    dbu = layout.dbu
    half = round(width / dbu / 2)
    found = {}
    for name in layers:
        metal = flat(layout, cell, numbers[name])
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round(space / dbu), False,
                                       db.Metrics.Projection, None,
                                       round(run / dbu) + 1, None, False)
        for pair in pairs.each():
            box = pair.bbox()
            gap = pair.distance() * dbu
            parallel = max(box.width(), box.height()) * dbu
            centre = box.to_dtype(dbu).center()
            found[(name, box.left, box.bottom, box.right, box.top)] = Violation(
                rule, name, centre.x, centre.y,
                f"space {gap:.3f} um, run {parallel:.3f} um, least {space:g} um")
    return list(found.values())


#------------------------------------------------------------------------------
# all rules
#------------------------------------------------------------------------------
def check(path, cell_name="regard", properties=None):
    """Every violation, and the rules run, for one GDS."""
    numbers = kit_layers(properties)
    layout, cell = load(path, cell_name)
    for name in ("Activ", "Metal1"):
        if flat(layout, cell, numbers[name]).is_empty():
            raise RuleError(f"{path}: {cell_name} has no {name} at {numbers[name]}")

    violations = latchup(layout, cell, numbers)
    for rule in SPACING:
        violations += wide_spacing(layout, cell, numbers, *rule)
    return violations, ["LU.b"] + [rule[0] for rule in SPACING]


def main(argv=None):
    parser = argparse.ArgumentParser(description="REGARD layout rules")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="regard")
    parser.add_argument("--layers", help="kit layer properties (.lyp)")
    arguments = parser.parse_args(argv)

    try:
        violations, rules = check(arguments.gds, arguments.cell, arguments.layers)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        print("RULES FAIL")
        return 2

    for violation in sorted(violations):
        print(f"{violation.rule:7} {violation.layer:9} "
              f"({violation.x:10.3f}, {violation.y:10.3f}) um   {violation.value}")
    for rule in rules:
        count = sum(violation.rule == rule for violation in violations)
        print(f"{rule:7} {count} violations")
    print("RULES FAIL" if violations else "RULES PASS")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
