# The kit's latch-up rule LU.b on each drawn cell, which the sign-off command's DRC deck
# (sg13g2_maximal.drc, with its latch-up rules) does not hold: every part of N+ Activ outside
# NWell lies within 20.0 um of a substrate tie (P+ Activ outside NWell). tests/test_latchup.py
# runs it on build/gds, on a planted fault and on the shapes of tests/cases/lu_b_shapes.py.
# Run from the project root (SACTICK_GDS names the GDS folder, default build/gds):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tests/latchup.py
# Prints one line for each CELL.gds in the folder:
#   lu_b CELL parts=N worst_um=D ties=T [x0,y0,x1,y1 um of each part beyond 20 um]
# D is the largest distance from any point of the cell's N+ Activ to its nearest tie, to 10 nm:
# the smallest radius that covers all of it. The distance is Euclidean: each tie is grown by a
# 128-gon inscribed in the circle, never by a box; the 128-gon falls short of the circle by up to
# 6 nm at 20 um, so the check errs towards a miss (a part at 19.994 um may be flagged).
# A folder with no GDS, a file with no single top cell or with no Activ at all, and a cell with N+
# Activ and no tie, print a line "lu_b CELL error=WHY" (no tie: with the count of its N+ parts)
# and exit 1.
import glob
import os
import sys

import pya

LIMIT = 20000                                   # nm, LU.b
GDS = os.environ.get("SACTICK_GDS", "build/gds")


def grown(ties, r):
    disc = pya.Polygon.ellipse(pya.Box(-r, -r, r, r), 128)
    out = pya.Region()
    for p in ties.each():
        out.insert(p.minkowski_sum(disc, False))
    return out.merged()


def check(path):
    """(parts beyond LIMIT, worst distance in um, ties, boxes of those parts); raises ValueError
    where the layout can't be measured."""
    ly = pya.Layout()
    ly.read(path)
    if len(ly.top_cells()) != 1:
        raise ValueError("%d top cells" % len(ly.top_cells()))
    top = ly.top_cell()

    def layer(n, d=0):
        return pya.Region(top.begin_shapes_rec(ly.layer(n, d)))

    activ, psd, nwell = layer(1), layer(14), layer(31)
    if activ.is_empty():
        raise ValueError("no Activ")
    # substrate: everything outside NWell and the PWell block (46/21), as the kit's deck derives it
    pwell = pya.Region(top.bbox().enlarged(30000, 30000)) - layer(46, 21) - nwell
    nact = ((activ - psd - layer(7, 21)) & pwell).merged()      # N+ Activ outside NWell
    ties = ((activ & psd) & pwell).merged()                     # P+ Activ outside NWell
    if nact.is_empty():
        return 0, 0.0, ties.count(), []
    if ties.is_empty():
        raise ValueError("no tie for %d parts of N+ Activ" % nact.count())
    beyond = nact - grown(ties, LIMIT)
    lo, hi = 0, LIMIT
    if not beyond.is_empty():
        lo, hi = LIMIT, 2 * LIMIT
        while not (nact - grown(ties, hi)).is_empty():
            lo, hi = hi, 2 * hi
    while hi - lo > 10:
        mid = (lo + hi) // 2
        if (nact - grown(ties, mid)).is_empty():
            hi = mid
        else:
            lo = mid
    return beyond.count(), hi / 1000.0, ties.count(), [p.bbox() for p in beyond.each()]


paths = sorted(glob.glob(os.path.join(GDS, "*.gds")))
if not paths:
    print("lu_b - error=no_GDS_in_%s" % GDS)
    sys.exit(1)
failed = False
for path in paths:
    cell = os.path.basename(path)[:-4]
    try:
        n, worst, nties, boxes = check(path)
    except (ValueError, RuntimeError) as e:
        print("lu_b %s error=%s" % (cell, str(e).replace(" ", "_")))
        failed = True
        continue
    where = " ".join("%.3f,%.3f,%.3f,%.3f" % (b.left / 1e3, b.bottom / 1e3, b.right / 1e3,
                                               b.top / 1e3) for b in boxes)
    print(("lu_b %s parts=%d worst_um=%.3f ties=%d %s" % (cell, n, worst, nties, where)).rstrip())
sys.exit(1 if failed else 0)
