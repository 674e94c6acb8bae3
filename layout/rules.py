# Latch-up and wide-metal rule check

"""Check two of the kit's layout rules on a drawn cell.

Usage: rules.py GDS CELL

Prints lu_b_violations, the count of N+ active areas outside any NWell of which some part
lies farther than 20 um from a substrate tie (LU.b), and wide_metal_violations, the count of
spacing errors beside wide lines (M1.e, M1.f, Mn.e, Mn.f and TM2.bR). Exits non-zero when the
file or the cell cannot be read.
"""

import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSD_block": (7, 21), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}

# Reach of a substrate tie in um (LU.b)
TIE_REACH = 20.0
# Sides of the polygon that stands in for the reach's circle
# The polygon lies inside the circle, so the check errs by at most 0.03 um on the strict side.
REACH_SIDES = 64

# Wide-metal rules: (rule, layer, spacing, width above, parallel run above), in um
# TopMetal1 has no wide-line rule in the kit's deck: its spacing is 1.64 um at any width.
WIDE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
] + [
    (f"M{number}.{letter}", f"Metal{number}", spacing, width, run)
    for number in range(2, 6)
    for letter, spacing, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


def fail(message):
    print(f"rules: error: {message}", file=sys.stderr)
    sys.exit(2)


def read(path, name):
    """Flat regions of every layer of the cell."""
    if not Path(path).is_file():
        fail(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"{path} cannot be read: {error}")
    cell = layout.cell(name)
    if cell is None:
        fail(f"{path} has no cell {name}")
    regions = {}
    for layer, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[layer] = region.merged()
    return layout, regions


def reach(layout, radius):
    """A polygon inside the circle of the given radius, on the layout's grid."""
    steps = radius / layout.dbu
    points = [db.Point(round(steps * math.cos(2 * math.pi * (k + 0.5) / REACH_SIDES)),
                       round(steps * math.sin(2 * math.pi * (k + 0.5) / REACH_SIDES)))
              for k in range(REACH_SIDES)]
    return db.Polygon(points)


def latch_up(layout, regions):
    """N+ areas outside NWell with some part beyond the reach of every tie."""
    outside_well = regions["Activ"] - regions["NWell"]
    n_plus = (outside_well - regions["pSD"] - regions["nSD_block"]).merged()
    ties = ((outside_well & regions["pSD"]).merged()).interacting(regions["Cont"])
    covered = ties.minkowski_sum(reach(layout, TIE_REACH)).merged() if not ties.is_empty() else db.Region()
    beyond = n_plus - covered
    violations = n_plus.interacting(beyond)
    print(f"rules: LU.b: {n_plus.count()} N+ areas outside NWell, {ties.count()} substrate ties, "
          f"{violations.count()} with a part beyond {TIE_REACH:g} um")
    return violations.count()


def wide_metal(layout, regions):
    """Spacing errors beside wide lines, one for each merged error area."""
    total = 0
    for rule, layer, spacing, width, run in WIDE_RULES:
        metal = regions[layer]
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half)
        # The run must exceed the rule's figure, so the least projection is one grid step more.
        # Unshielded, because the wide part's edges lie on the metal's own edges and would
        # shield every pair; the kit's deck misses these errors that way.
        pairs = metal.separation_check(
            wide, round(spacing / layout.dbu), False, db.Region.Projection, None,
            round(run / layout.dbu) + 1, None, False)
        errors = pairs.polygons(1).merged()
        if errors.count():
            for box in [polygon.bbox() for polygon in errors.each()]:
                print(f"rules: {rule}: {layer} closer than {spacing:g} um beside a line wider than "
                      f"{width:g} um at {box.to_dtype(layout.dbu)}")
        total += errors.count()
    return total


def main(arguments):
    if len(arguments) != 2:
        fail("usage: rules.py GDS CELL")
    layout, regions = read(arguments[0], arguments[1])
    lu_b = latch_up(layout, regions)
    wide = wide_metal(layout, regions)
    print(f"lu_b_violations = {lu_b}")
    print(f"wide_metal_violations = {wide}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
