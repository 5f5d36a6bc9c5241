#!/usr/bin/env python3
# ==============================================================================
# layout_rules.py  latch-up and wide-metal spacing margins of a GDS
# ==============================================================================
import argparse
import math
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (sg13g2.lyp)
# ------------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
IND         = (27, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)
BOUNDARY    = (189, 0)

# ------------------------------------------------------------------------------
# Rules (sg13g2_tech_default.json, 7_2_latchup.drc, 5_16 to 5_25 decks)
# ------------------------------------------------------------------------------
LU_B_DISTANCE = 20.0  # LU.b

# name, layer, space, wider than, run more than
SPACE_RULES = [
    ("m1_e",   METAL1,    0.22, 0.30, 1.0),   # M1.e
    ("m1_f",   METAL1,    0.60, 10.0, 10.0),  # M1.f
    ("m2_e",   METAL2,    0.24, 0.39, 1.0),   # Mn.e
    ("m2_f",   METAL2,    0.60, 10.0, 10.0),  # Mn.f
    ("m3_e",   METAL3,    0.24, 0.39, 1.0),   # Mn.e
    ("m3_f",   METAL3,    0.60, 10.0, 10.0),  # Mn.f
    ("m4_e",   METAL4,    0.24, 0.39, 1.0),   # Mn.e
    ("m4_f",   METAL4,    0.60, 10.0, 10.0),  # Mn.f
    ("m5_e",   METAL5,    0.24, 0.39, 1.0),   # Mn.e
    ("m5_f",   METAL5,    0.60, 10.0, 10.0),  # Mn.f
    ("tm2_br", TOPMETAL2, 5.00, 5.0,  50.0),  # TM2.bR
]

# Pairs further apart than the required space plus this are not looked for.
SEARCH_WINDOW = 10.0

# Many-sided disk for the latch-up reach. Its corners lie on the circle, so the
# reach is short by at most 2 nm at 20 um and the margin errs low.
DISK_SIDES = 256


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read layout {path}: {error}") from None
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"layout {path} holds no cell")
    return layout, tops


def tile(layout, tops, columns, rows):
    """An array of the top cell abutted at the pitch of its prBoundary."""
    if len(tops) != 1:
        raise LayoutError(f"cannot tile {len(tops)} top cells")
    index = layout.find_layer(*BOUNDARY)
    boundary = db.Box() if index is None else tops[0].bbox_per_layer(index)
    if boundary.empty():
        raise LayoutError(f"cell {tops[0].name} has no prBoundary {BOUNDARY[0]}/{BOUNDARY[1]} to tile by")
    array = layout.create_cell("array")
    array.insert(db.CellInstArray(tops[0].cell_index(), db.Trans(),
                                  db.Vector(boundary.width(), 0), db.Vector(0, boundary.height()),
                                  columns, rows))
    return [array]


def region(layout, tops, layer):
    index = layout.find_layer(*layer)
    shapes = db.Region()
    if index is not None:
        for top in tops:
            shapes += db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# ------------------------------------------------------------------------------
# LU.b: reach of the substrate ties over the N+ area
# ------------------------------------------------------------------------------
def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
              for k in range(DISK_SIDES)]
    return db.Polygon(points)


def lu_b_distance(layout, tops):
    """Largest distance (dbu) from any N+ point in the P-well to a tie."""
    nwell = region(layout, tops, NWELL)
    chip = db.Region()
    for top in tops:
        chip.insert(top.bbox())
    pwell = chip - region(layout, tops, PWELL_BLOCK) - nwell
    activ = region(layout, tops, ACTIV)
    psd = region(layout, tops, PSD)

    # N+ is Activ outside pSD and nSD.block, a tie is P+ Activ in the P-well
    nplus = (activ - psd - region(layout, tops, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    # Search for the least reach that covers every N+ point. The kit's deck
    # flags only N+ areas that no sized tie touches, which passes a long area
    # whose far end is out of reach, so it is not followed here.
    def covered(reach):
        return (nplus - ties.minkowski_sum(disk(reach))).is_empty()

    low, high = 0, 1
    while not covered(high):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


# ------------------------------------------------------------------------------
# Wide-metal space
# ------------------------------------------------------------------------------
def run_length(pair):
    """Length over which the two edges of a pair face each other."""
    first, second = pair.first, pair.second
    direction = db.DVector(first.d()) / first.length()

    def span(edge):
        ends = [db.DVector(point - first.p1) for point in (edge.p1, edge.p2)]
        return sorted(end.sprod(direction) for end in ends)

    a, b = span(first), span(second)
    return max(0.0, min(a[1], b[1]) - max(a[0], b[0]))


def least_space(layout, tops, layer, space, width, run):
    """Least space (um) beside a line wider than width over a longer run."""
    dbu = layout.dbu
    metal = region(layout, tops, layer)

    # TM2.bR exempts inductors from the wide line
    wide = metal - region(layout, tops, IND) if layer == TOPMETAL2 else metal

    # The opening keeps only the parts wider than the threshold. A part exactly
    # at the threshold shrinks to nothing and is dropped, as the rule says.
    half = round(width / 2 / dbu)
    wide = wide.sized(-half).sized(half)

    # Check without shielding. With it, a wide line's own outline hides the
    # line from the check.
    reach = round((space + SEARCH_WINDOW) / dbu)
    pairs = metal.separation_check(wide, reach, False, db.Metrics.Projection,
                                   None, None, None, False)
    limit = round(run / dbu)
    spaces = [pair.distance() for pair in pairs.each() if run_length(pair) > limit]
    return min(spaces) * dbu if spaces else None


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal space rules of a GDS.",
        epilog="Exit status is 1 when a margin is negative and 2 when the "
               "layout cannot be read.")
    parser.add_argument("gds", nargs="?", default="build/gds/core.gds")
    parser.add_argument("--tile", nargs=2, type=int, metavar=("COLUMNS", "ROWS"),
                        help="measure an array of the cell, abutted at its prBoundary")
    arguments = parser.parse_args()

    try:
        layout, tops = load(arguments.gds)
        if arguments.tile:
            tops = tile(layout, tops, *arguments.tile)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    margins = []
    distance = lu_b_distance(layout, tops)
    if distance is None:
        print("lu_b_margin_um: none (no N+ area outside an N-well)")
    else:
        margins.append(LU_B_DISTANCE - distance * layout.dbu)
        print(f"lu_b_margin_um = {margins[-1]:.3f}")

    for name, layer, space, width, run in SPACE_RULES:
        measured = least_space(layout, tops, layer, space, width, run)
        if measured is None:
            print(f"{name}_space_margin_um: none (no line wider than {width} um "
                  f"faces another within {space + SEARCH_WINDOW:g} um over a run above {run} um)")
        else:
            margins.append(measured - space)
            print(f"{name}_space_margin_um = {margins[-1]:.3f}")

    return 1 if any(margin < 0 for margin in margins) else 0


if __name__ == "__main__":
    sys.exit(main())
