#!/usr/bin/env python3
"""Our own measurement of two SG13G2 rules on a GDS: LU.b and the spacing beside wide metal."""
import argparse
import math
import sys

import klayout.db as db

# GDS layer and datatype, from the kit's layer map
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, CONT = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH = 20.0

# layer, part wider than (um), run longer than (um), least space (um)
WIDE_SPACING = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
WIDE_SPACING += [(metal, width, run, space) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")
                 for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))]
WIDE_SPACING += [("TopMetal2", 5.0, 50.0, 5.0)]


class Unreadable(Exception):
    pass


def load(path, name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unreadable(f"{path}: {error}")
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise Unreadable(f"{path}: no cell {name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Unreadable(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    return layout, cell


def shapes(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius_dbu, points=256):
    # Vertices on the circle, so the disc is a little smaller than the true reach and never lenient
    return db.Polygon([db.Point(round(radius_dbu * math.cos(2 * math.pi * i / points)),
                                round(radius_dbu * math.sin(2 * math.pi * i / points))) for i in range(points)])


def latchup(layout, cell, reach=TIE_REACH):
    """LU.b: parts of N+ Activ in the PWell farther than reach from a contacted P+ tie in the PWell.

    As in the kit's deck, N+ Activ is Activ outside pSD and nSD:block, the PWell is wherever
    there is neither NWell nor PWell:block, and a tie is Activ in pSD within the PWell. We ask
    for a contact on the tie as well, because an uncontacted ring ties nothing."""
    activ = shapes(layout, cell, ACTIV)
    outside = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    nplus = (activ - shapes(layout, cell, PSD) - shapes(layout, cell, NSD_BLOCK)) - outside
    ties = ((activ & shapes(layout, cell, PSD)) - outside).interacting(shapes(layout, cell, CONT))
    covered = db.Region()
    for tie in ties.each():
        covered.insert(db.Region(tie).minkowski_sum(circle(reach / layout.dbu)))
    far = nplus - covered.merged()
    return nplus.count(), ties.count(), far


def overlap(a, b):
    """Length over which two edges run side by side, measured along the first."""
    direction = db.DVector(a.dx(), a.dy()) * (1.0 / a.length())
    ends = sorted(db.DVector(p - a.p1).sprod(direction)
                  for p in (b.p1, b.p2))
    return max(0.0, min(a.length(), ends[1]) - max(0.0, ends[0]))


def wide_spacing(layout, cell, metal, width, run, space):
    """Edge pairs closer than space where one edge bounds a part wider than width and the two run
    side by side over more than run. The pairs come from a plain space check, so wide lines facing
    each other count too, and each is kept by the length of its wide part alone."""
    region = shapes(layout, cell, METALS[metal])
    half = round(width / layout.dbu / 2)
    wide_edges = region.sized(-half).sized(half).edges()
    found = db.EdgePairs()
    if wide_edges.is_empty():
        return found
    limit = run / layout.dbu
    for pair in region.space_check(round(space / layout.dbu)).each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            if any(overlap(part, other) > limit for part in (db.Edges([edge]) & wide_edges).each()):
                found.insert(pair)
                break
    return found


def check(path, name=None, out=sys.stdout):
    """Prints every rule's result and returns the number of violations."""
    layout, cell = load(path, name)
    violations = 0

    areas, ties, far = latchup(layout, cell)
    if far.is_empty():
        print(f"LU.b: pass, {areas} N+ areas outside NWell, {ties} substrate ties", file=out)
    else:
        violations += far.count()
        where = ", ".join(f"({p.bbox().center().x * layout.dbu:.3f}, {p.bbox().center().y * layout.dbu:.3f})"
                          for p in list(far.each())[:5])
        print(f"LU.b: FAIL, {far.count()} parts of N+ Activ farther than {TIE_REACH:g} um from a tie, at {where}",
              file=out)

    for metal, width, run, space in WIDE_SPACING:
        pairs = wide_spacing(layout, cell, metal, width, run, space)
        rule = f"{metal} space {space:g} um beside wider than {width:g} um over more than {run:g} um"
        if pairs.is_empty():
            print(f"{rule}: pass", file=out)
            continue
        violations += pairs.count()
        worst = min(pair.distance() for pair in pairs.each()) * layout.dbu
        where = ", ".join(f"({pair.bbox().center().x * layout.dbu:.3f}, {pair.bbox().center().y * layout.dbu:.3f})"
                          for pair in list(pairs.each())[:5])
        print(f"{rule}: FAIL, {pairs.count()} places, worst {worst:.3f} um, at {where}", file=out)
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        violations = check(args.gds, args.cell)
    except Unreadable as error:
        print(f"kit_rules: cannot read {error}", file=sys.stderr)
        return 2
    print(f"kit_rules: {violations} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
