# ==============================================================================
# latchup.py    N+ diffusion out of reach of a substrate tie, in drawn cells
# ==============================================================================
#
# The kit's latch-up rule LU.b: no portion of N+ Activ outside NWell may lie
# more than 20 um from a substrate tie (P+ Activ outside NWell). Every part
# of the diffusion is measured, not each shape as a whole, so a long finger
# with a tie near one end only is found. The 20 um reach is a 64-sided
# polygon inside the circle, so a part found may lie up to 0.03 um nearer.
#
#     python3 scripts/latchup.py build/layout/*.gds
#
# prints each cell's parts out of reach and exits 1 if there are any.

import argparse
import math
import sys

import klayout.db as db

REACH_UM = 20.0
SIDES    = 64

# Drawing layers of the kit (layer, datatype)
ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)


def reach(dbu):
    """The 20 um disc about the origin, as a polygon inside it, in database units."""
    radius = REACH_UM / dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    # A vertex rounded outward could reach past the circle: pull each in by one unit
    return db.Polygon([db.Point(p.x - (p.x > 0) + (p.x < 0), p.y - (p.y > 0) + (p.y < 0)) for p in points])


def out_of_reach(path):
    """Boxes (um) of the parts of N+ Activ outside NWell that lie beyond
    20 um of every substrate tie, in the top cell of a GDS file."""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    def region(pair):
        index = layout.find_layer(*pair)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    activ = region(ACTIV)
    if activ.is_empty():
        raise ValueError(f"{path}: no Activ")
    frame = db.Region(top.bbox().enlarged(round(2 * REACH_UM / layout.dbu)))
    substrate = frame - region(PWELL_BLOCK) - region(NWELL)
    p_plus = activ & region(PSD)
    n_plus = activ - region(PSD) - region(NSD_BLOCK)
    ties = (p_plus & substrate).merged()
    n_fet = (n_plus & substrate).merged()
    covered = ties.minkowski_sum(reach(layout.dbu))
    far = (n_fet - covered).merged()
    return [tuple(round(v * layout.dbu, 3) for v in (b.left, b.bottom, b.right, b.top))
            for b in (polygon.bbox() for polygon in far.each())]


def main():
    parser = argparse.ArgumentParser(
        description=f"Parts of N+ Activ outside NWell beyond {REACH_UM:g} um of a substrate tie")
    parser.add_argument("gds", nargs="+", help="drawn cells, one top cell each")
    arguments = parser.parse_args()
    failed = False
    for path in arguments.gds:
        parts = out_of_reach(path)
        print(f"{path}: {len(parts)} part(s) of N+ Activ beyond {REACH_UM:g} um of a substrate tie")
        for part in parts:
            print("    x %.3f to %.3f, y %.3f to %.3f um" % (part[0], part[2], part[1], part[3]))
        failed = failed or bool(parts)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
