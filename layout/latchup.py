"""LU.b part by part: every part of an N+ diffusion outside the n-well lies within 20 um of a p+ substrate tie.

The kit's KLayout deck, which signoff runs, flags only an N+ diffusion that no tie reaches at all, so a tall
device with a tie along one side passes there. This check stands in for the rest of the rule.

The layers follow the kit's deck: N+ diffusion is Activ without pSD or nSD:block, a tie is Activ with pSD,
and both count only outside NWell and PWell:block. A tie reaches over a 64-sided polygon inside the circle of
20 um, so a part beyond 20 um is never passed.

    python3 layout/latchup.py GDS [GDS ...]    exit 1 on a far part, 2 on a file that can't be read
"""
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
REACH_UM = 20.0
SIDES = 64


def layer_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def reach_polygon(dbu):
    radius = REACH_UM / dbu
    return db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / SIDES)),
                                int(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])


def far_parts(layout):
    """N+ diffusion beyond a tie's reach, as a merged region of the only top cell, and the count of diffusions."""
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"expected one top cell, found {len(tops)}")
    top = tops[0]
    pwell = db.Region(top.bbox()) - layer_region(layout, top, NWELL) - layer_region(layout, top, PWELL_BLOCK)
    activ = layer_region(layout, top, ACTIV)
    psd = layer_region(layout, top, PSD)
    nact = ((activ - psd - layer_region(layout, top, NSD_BLOCK)) & pwell).merged()
    ties = (activ & psd & pwell).merged()
    # convex pieces, so that each sum with the reach polygon is exact and the union fills any hole of a ring
    reach = ties.decompose_convex_to_region().minkowski_sum(reach_polygon(layout.dbu))
    return (nact - reach).merged(), nact.count()


def check(path):
    """Lines to print and the number of far parts in one GDS file."""
    layout = db.Layout()
    layout.read(str(path))
    far, count = far_parts(layout)
    dbu = layout.dbu
    lines = []
    for polygon in far.each():
        box = polygon.bbox()
        lines.append(f"{path}: LU.b part at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}), "
                     f"{box.width() * dbu:.2f} x {box.height() * dbu:.2f} um, more than {REACH_UM:g} um from a p+ tie")
    lines.append(f"{path}: {far.count()} far parts in {count} N+ diffusions outside the n-well")
    return lines, far.count()


def main(paths):
    if not paths:
        print("usage: latchup.py GDS [GDS ...]")
        return 2
    status = 0
    for path in paths:
        try:
            lines, far = check(path)
        except (RuntimeError, ValueError, OSError) as error:
            print(f"{path}: can't be checked: {error}")
            return 2
        print("\n".join(lines))
        if far:
            status = 1
    print("LU.b part by part:", "FAIL" if status else "pass")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
