#!/usr/bin/env python3
"""Measure the SG13G2 latch-up rule LU.b and the wide-metal spacing rules on a GDS."""

import argparse
import math
import sys

import klayout.db as db

# GDS layer and datatype, as in the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# SG13G2 Layout Rules, section 7.2 (LU.b)
LU_B_DISTANCE_UM = 20.0

# SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25. A space below the minimum fails
# where either line is wider than the width limit over a run longer than the run limit.
WIDE_RULES = [
    # rule, layer, width um, run um, min space um
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# The ties are grown with a 256-gon drawn inside the true circle, so a distance can
# come out up to 2 nm long at 20 um.
DISK_SIDES = 256


class InputError(Exception):
    pass


def load_top(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    if layout.cells() == 0:
        raise InputError(f"{path} holds no cells")

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise InputError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops)
            raise InputError(f"{path} has {len(tops)} top cells ({names}), choose one with --cell")
        top = tops[0]

    if top.bbox().empty():
        raise InputError(f"cell {top.name} in {path} is empty")
    return layout, top


def read_layers(layout, top):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(top.begin_shapes_rec(index)).merged()
    return regions


def disk(radius):
    points = []
    for k in range(DISK_SIDES):
        angle = 2 * math.pi * k / DISK_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def grow(region, radius):
    if radius <= 0:
        return region.dup()
    return region.minkowski_sum(disk(radius)).merged()


def um(value, dbu):
    return f"{value * dbu:.3f}"


# LU.b
#
# N+ Activ in PWell is Activ under neither pSD nor nSD:block, outside NWell and
# PWell:block, the same split of Activ as the kit's main DRC deck makes. A substrate
# tie is Activ under pSD in that same PWell, and only a tap that holds a Cont counts,
# because an uncontacted tap does not hold the substrate at ground.
#
# We flag every part of N+ beyond 20 um, as the rule is worded. The kit's deck flags
# only N+ shapes that have no part at all within reach of a tie.

def nplus_and_ties(regions):
    pwell_excluded = regions["NWell"] + regions["PWell.block"]
    nplus = (regions["Activ"] - regions["pSD"] - regions["nSD.block"] - pwell_excluded).merged()
    taps = ((regions["Activ"] & regions["pSD"]) - pwell_excluded).merged()
    ties = taps.interacting(regions["Cont"])
    return nplus, ties


def worst_distance(nplus, ties, bound):
    """Largest distance in dbu from any N+ point to the nearest tie, by bisection."""
    if nplus.is_empty():
        return 0
    if ties.is_empty():
        return math.inf

    def covered(radius):
        return (nplus - grow(ties, radius)).is_empty()

    low, high = 0, bound
    if covered(low):
        return 0
    while not covered(high):
        high *= 2
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def check_lu_b(regions, dbu):
    nplus, ties = nplus_and_ties(regions)
    limit = round(LU_B_DISTANCE_UM / dbu)
    if ties.is_empty():
        outside = nplus.dup()
    else:
        outside = (nplus - grow(ties, limit)).merged()

    extent = (nplus + ties).bbox()
    bound = max(1, round(math.hypot(extent.width(), extent.height())))
    worst = worst_distance(nplus, ties, bound)

    figures = [
        ("lu_b_nplus_shapes", str(nplus.count())),
        ("lu_b_substrate_ties", str(ties.count())),
        ("lu_b_worst_distance_um", "inf" if math.isinf(worst) else um(worst, dbu)),
        ("lu_b_violations", str(outside.count())),
    ]
    places = []
    for polygon in outside.each():
        box = polygon.bbox()
        centre = box.center()
        places.append(
            f"LU.b at ({um(centre.x, dbu)}, {um(centre.y, dbu)}) um: N+ Activ of "
            f"{um(box.width(), dbu)} x {um(box.height(), dbu)} um lies beyond "
            f"{LU_B_DISTANCE_UM:g} um of a substrate tie"
        )
    return figures, places, outside.count()


# wide-metal spacing
#
# The wide part of a layer is what survives shrinking and regrowing by half the
# width limit. A space pair fails when the part of either edge that borders the
# wide part, measured along the pair, is longer than the run limit.

def wide_space_pairs(metal, wide, run_limit, space_limit):
    pairs = metal.space_check(space_limit, metrics=db.Metrics.Projection)
    failures = []
    for pair in pairs.each():
        run = 0
        for edge in (pair.first, pair.second):
            for part in (db.Edges([edge]) & wide).merged().each():
                run = max(run, part.length())
        if run > run_limit:
            failures.append((pair, run))
    return failures


def check_wide_spacing(regions, dbu):
    figures = []
    places = []
    total = 0
    for rule, layer, width_um, run_um, space_um in WIDE_RULES:
        metal = regions[layer]
        half = round(width_um / dbu / 2)

        # TM2.bR is not checked within IND, so inductor turns do not count as wide lines
        source = metal - regions["IND"] if layer == "TopMetal2" else metal
        wide = source.sized(-half).sized(half)

        failures = []
        if not wide.is_empty():
            failures = wide_space_pairs(metal, wide, round(run_um / dbu), round(space_um / dbu))
        figures.append((rule.lower().replace(".", "_") + "_violations", str(len(failures))))
        total += len(failures)

        for pair, run in failures:
            centre = pair.bbox().center()
            places.append(
                f"{rule} at ({um(centre.x, dbu)}, {um(centre.y, dbu)}) um: {layer} space "
                f"{um(pair.distance(), dbu)} um over a run of {um(run, dbu)} um beside a line "
                f"wider than {width_um:g} um, minimum {space_um:g} um"
            )
    figures.append(("wide_space_violations", str(total)))
    return figures, places, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, top = load_top(args.gds, args.cell)
    except InputError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2

    dbu = layout.dbu
    regions = read_layers(layout, top)
    if all(region.is_empty() for region in regions.values()):
        print(f"rule_check: cell {top.name} has no shapes on any layer these rules use", file=sys.stderr)
        return 2

    lu_figures, lu_places, lu_count = check_lu_b(regions, dbu)
    wide_figures, wide_places, wide_count = check_wide_spacing(regions, dbu)

    for name, value in lu_figures + wide_figures:
        print(f"{name} = {value}")
    for line in lu_places + wide_places:
        print(line)
    return 1 if lu_count or wide_count else 0


if __name__ == "__main__":
    sys.exit(main())
