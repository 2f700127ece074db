#!/usr/bin/env python3
import math
import os
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# RULES IN UM
LU_B_REACH = 20.0
# rule, layer, least space, beside lines wider than, over a parallel run above
WIDE_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                   (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))
LISTED = 20


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, cell_name):
    if not os.path.isfile(path):
        fail(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells; name one")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        fail(f"{path} has no cell {cell_name}")
    return layout, cell


def region(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def circle(radius):
    """A 64-gon with its corners on the circle, so it never reaches past the radius by more than rounding."""
    angles = [2 * math.pi * step / 64 for step in range(64)]
    return db.Polygon([db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))) for angle in angles])


def lu_b(cell):
    dbu = cell.layout().dbu

    # Wells as the kit derives them
    digisub = region(cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = db.Region(cell.bbox()) - region(cell, PWELL_BLOCK) - region(cell, NWELL) - digisub_gap

    # N+ areas and substrate ties
    activ = region(cell, ACTIV)
    psd = region(cell, PSD)
    nplus = (activ - psd - region(cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell

    # Reach of the ties
    # Swept edge by edge: the sum over whole ties takes ten times longer on a tie grid with holes.
    disc = db.Region(circle(LU_B_REACH / dbu))
    reach = ties.dup()
    for edge in ties.edges().each():
        reach.insert(disc.minkowski_sum(edge))

    # Parts beyond reach, one violation per N+ area
    beyond = nplus - reach
    found = []
    for area in nplus.interacting(beyond).each():
        centre = (beyond & db.Region(area)).bbox().center()
        found.append(f"LU.b N+Activ beyond {LU_B_REACH:g} um of a substrate tie at "
                     f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")
    return found


def wide_spacing(cell):
    dbu = cell.layout().dbu
    found = []
    for rule, name, space, width, run in WIDE_RULES:
        metal = region(cell, METALS[name])
        if metal.is_empty():
            continue

        # Wide lines by opening
        half = round(width / 2 / dbu)
        lines = metal - region(cell, IND) if name == "TopMetal2" else metal
        wide = lines.sized(-half).sized(half)

        # Unshielded: a line's own edge hides its wide edge, which misses the gap between two wide lines.
        # Two wide lines then give the gap twice, so markers are merged: one violation per gap.
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        for marker in pairs.polygons(1).merged().each():
            centre = marker.bbox().center()
            found.append(f"{rule} {name} space below {space:g} um at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")
    return found


def report(figure, found):
    print(f"{figure} = {len(found)}")
    for line in sorted(found)[:LISTED]:
        print(f"  {line}")
    if len(found) > LISTED:
        print(f"  and {len(found) - LISTED} more")


def main(arguments):
    if len(arguments) not in (1, 2):
        fail("usage: rules.py GDS [CELL]")
    # The layout is held here: a cell is dead once its layout is collected.
    layout, cell = load(arguments[0], arguments[1] if len(arguments) == 2 else None)

    # A layout without the layers would pass unmeasured
    for name, layer in (("Activ", ACTIV), ("Metal1", METALS["Metal1"])):
        if region(cell, layer).is_empty():
            fail(f"cell {cell.name} has no {name} ({layer[0]}/{layer[1]})")

    latchup = lu_b(cell)
    spacing = wide_spacing(cell)
    report("lu_b_violations", latchup)
    report("wide_space_violations", spacing)
    return 0 if not latchup and not spacing else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
