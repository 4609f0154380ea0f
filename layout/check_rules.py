#!/usr/bin/env python3
import argparse
import math
import sys

import klayout.db as db

# GDS layers of the kit's KLayout technology (drawing purpose)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
# Without these the rules below cannot be judged at all; an absent upper metal has no lines.
REQUIRED = ("Activ", "pSD", "Metal1")

LU_B_UM = 20.0

# layer, width above (um), parallel run above (um), least space (um)
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for _metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES += [(_metal, 0.39, 1.0, 0.24), (_metal, 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TopMetal2", 5.0, 50.0, 5.0))

# spaces are searched up to this multiple of the limit, so that a figure near the limit is exact
SEARCH = 3.0
# sides of the polygon that stands for a circle when growing the substrate ties
CIRCLE_SIDES = 256


class CannotRun(Exception):
    pass


def read(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # KLayout raises RuntimeError for an unreadable or garbled file
        raise CannotRun(f"cannot read {path}: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CannotRun(f"{path} has no cell {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise CannotRun(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    missing = [name for name in REQUIRED if regions[name].is_empty()]
    if missing:
        raise CannotRun(f"{path} ({cell.name}) has no shapes on {', '.join(missing)}")
    return layout.dbu, cell.name, regions


def circle(radius, dbu):
    """A polygon around a circle of radius (dbu), so that it reaches at least radius everywhere."""
    outer = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = [db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / CIRCLE_SIDES)),
                       round(outer * math.sin(2 * math.pi * (k + 0.5) / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def lu_b(regions, dbu):
    """Largest distance (um) from any part of an N+ area outside the n-well to a substrate tie.

    N+ is Activ without pSD, a substrate tie is P+ Activ outside the well and off the gates. The
    distance is the smallest growth of the ties that covers every N+ area, found by bisection.
    Returns (distance, where) with where the box of the last uncovered part, or (0, None).
    """
    nplus = regions["Activ"] - regions["pSD"] - regions["NWell"]
    ties = (regions["Activ"] & regions["pSD"]) - regions["NWell"] - regions["GatPoly"]
    if nplus.is_empty():
        return 0.0, None
    if ties.is_empty():
        raise CannotRun("N+ areas lie outside the n-well but there is no substrate tie")
    outline = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(outline.width(), outline.height())) + 2
    where = None

    def uncovered(reach):
        if reach == 0:
            return nplus - ties
        return nplus - ties.minkowski_sum(circle(reach, dbu))

    if not uncovered(high).is_empty():
        raise CannotRun("the growth of the substrate ties did not cover the N+ areas")
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(middle)
        if left.is_empty():
            high = middle
        else:
            low, where = middle, left.bbox()
    return high * dbu, where


def wide_space(regions, dbu, metal, width, run, limit):
    """Least space (um) between a part of metal wider than width and other metal, over a
    parallel run above run; None if nothing lies within SEARCH x limit."""
    shapes = regions[metal]
    if shapes.is_empty():
        return None, None
    half = int(round(width / 2 / dbu))
    wide = shapes.sized(-half).sized(half)
    if wide.is_empty():
        return None, None
    # Unshielded: a wide line coincides with its own copy in shapes, which would otherwise hide
    # every pair between two wide lines. A pair behind a nearer edge is never the least.
    pairs = shapes.separation_check(wide, int(round(SEARCH * limit / dbu)), False, db.Metrics.Euclidian,
                                    None, int(round(run / dbu)) + 1, None, False)
    best, where = None, None
    for pair in pairs.each():
        if best is None or pair.distance() < best:
            best, where = pair.distance(), pair.bbox()
    return (None, None) if best is None else (best * dbu, where)


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and the wide-line spaces of the kit, measured on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    options = parser.parse_args(argv)
    try:
        dbu, name, regions = read(options.gds, options.cell)
        failed = []

        distance, where = lu_b(regions, dbu)
        print(f"lu_b_max_um = {distance:.3f}  (limit {LU_B_UM:g}; {name})")
        if distance > LU_B_UM:
            failed.append(f"LU.b: N+ at {place(where, dbu)} lies {distance:.3f} um from a substrate tie")

        for metal, width, run, limit in WIDE_RULES:
            space, where = wide_space(regions, dbu, metal, width, run, limit)
            figure = f"{metal.lower()}_{'wide10' if width >= 10 else 'wide'}_space_um"
            rule = f"limit {limit:g}, lines wider than {width:g} um, run above {run:g} um"
            if space is None:
                state = "no shapes" if regions[metal].is_empty() else f"none within {SEARCH * limit:g} um"
                print(f"{figure} = none  ({state}; {rule})")
                continue
            print(f"{figure} = {space:.3f}  ({rule})")
            if space < limit - 1e-9:
                failed.append(f"{metal}: {space:.3f} um beside a line wider than {width:g} um at {place(where, dbu)}")
    except CannotRun as error:
        print(f"check_rules: cannot run: {error}", file=sys.stderr)
        return 2
    for line in failed:
        print(f"VIOLATION {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
