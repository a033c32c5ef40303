import argparse
import math
import os
import sys

import klayout.db as kdb

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_DISTANCE = 20.0     # LU.b
CIRCLE_POINTS = 256     # the inscribed polygon falls 1.5 nm short of 20 um

# layer, (gds layer, datatype), wider than, space, parallel run above (um)
WIDE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.30, 0.22, 1.0),
    ("M1.f", "Metal1", (8, 0), 10.0, 0.60, 10.0),
]
for number, gds in [(2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))]:
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", gds, 0.39, 0.24, 1.0),
        (f"M{number}.f", f"Metal{number}", gds, 10.0, 0.60, 10.0),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", (134, 0), 5.0, 5.0, 50.0))


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"no such layout: {path}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if cell_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one with --cell")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{path} has no cell {cell_name}")
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius_dbu):
    """A polygon inside the circle of this radius, so coverage is never overstated."""
    points = [kdb.Point(round(radius_dbu * math.cos(2 * math.pi * i / CIRCLE_POINTS)),
                        round(radius_dbu * math.sin(2 * math.pi * i / CIRCLE_POINTS)))
              for i in range(CIRCLE_POINTS)]
    return kdb.Polygon(points)


# LATCH-UP
def uncovered(nplus, ties, radius_dbu):
    if ties.is_empty():
        return nplus
    return nplus - ties.minkowski_sum(disc(radius_dbu))


def tie_distance(layout, cell, limit=TIE_DISTANCE):
    """Farthest reach from N+ active outside every n-well to a p+ substrate tie, in um.

    Returns the distance (within 10 nm; None when there is no N+ area, inf when there is no
    tie) and the boxes of N+ area beyond the limit.
    """
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return None, []
    if ties.is_empty():
        return math.inf, [box for box in nplus.each()]
    dbu = layout.dbu
    beyond = uncovered(nplus, ties, round(limit / dbu))
    low, high = 0, round(limit / dbu)
    if not beyond.is_empty():
        extent = nplus.bbox() + ties.bbox()
        low, high = round(limit / dbu), math.ceil(math.hypot(extent.width(), extent.height())) + 1
    while high - low > round(0.01 / dbu):
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, [polygon.bbox() for polygon in beyond.each()]


# WIDE-LINE SPACING
def wide_spacing(layout, cell):
    """Every space beside a wide line that is under its rule, as (rule, space um, box)."""
    dbu = layout.dbu
    found = set()
    for rule, _, pair, wider, space, run in WIDE_RULES:
        metal = region(layout, cell, pair)
        if metal.is_empty():
            continue

        # An opening by half the width keeps exactly the parts wider than it.
        half = round(wider / dbu / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        near = metal.separation_check(wide, round(space / dbu), False, kdb.Metrics.Projection, None,
                                      round(run / dbu) + 1, None)
        for edges in near.each():
            found.add((rule, round(edges.distance() * dbu, 6), edges.bbox()))
    return sorted(found, key=lambda item: (item[1], item[0], item[2].left, item[2].bottom))


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b tie distance and wide-line spacing of an IHP SG13G2 layout")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu
    failed = False

    distance, beyond = tie_distance(layout, cell)
    if distance is None:
        print("tie_distance_um = none (no N+ area outside the wells)")
    else:
        print(f"tie_distance_um = {distance:.2f}")
    for box in beyond:
        failed = True
        print(f"LU.b: N+ area more than {TIE_DISTANCE:g} um from a substrate tie at "
              f"({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) to ({box.right * dbu:.2f}, {box.top * dbu:.2f})")

    spaces = wide_spacing(layout, cell)
    print(f"wide_space_violations = {len(spaces)}")
    if spaces:
        failed = True
        print(f"wide_space_min_um = {min(space for _, space, _ in spaces):.3f}")
    for rule, space, box in sorted(spaces, key=lambda item: item[1]):
        print(f"{rule}: {space:.3f} um at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
