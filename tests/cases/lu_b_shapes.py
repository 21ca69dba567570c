# Test shapes for tests/latchup.py (the rule LU.b), each with its answer known by hand; written by
# tests/test_latchup.py into a folder of its own for each case (SACTICK_CASES/CASE/CELL.gds):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tests/cases/lu_b_shapes.py
# Boxes in um: Activ (1/0) alone is N+ Activ, Activ under pSD (14/0) a substrate tie, NWell 31/0.
#   beside:   N+ 0..2 x 0..2, tie 3..4 x 0..2: the N+ edge at x = 0 is 3.0 um from the tie
#   diagonal: N+ 0..2 x 0..2, tie 5..6 x 6..7: the corner (0, 0) is sqrt(5^2 + 6^2) = 7.810 um
#             from the tie's corner (5, 6) (a box grown square would read 6.0)
#   two_ab:   N+ A 0..1 x 0..1 and N+ B 22.5..23.5 x 0..1, tie 2..3 x 0..1; A written first:
#             B's far edge is 20.5 um from the tie, one part beyond 20 um
#   two_ba:   the same shapes, B written first
#   in_well:  beside's shapes, and an N+ Activ 40..42 x 0..2 and a P+ Activ 44..45 x 0..2 inside
#             an NWell 39..46 x -1..3: neither is outside NWell, so the answer stays 3.0 um
#   empty:    a top cell with no shapes (tests/latchup.py must fail)
#   no_tie:   N+ 0..2 x 0..2 alone (must fail: no substrate tie)
import os

import pya

OUT = os.environ["SACTICK_CASES"]
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
NPLUS = [(ACTIV, (0, 0, 2, 2))]
A = [(ACTIV, (0, 0, 1, 1))]
B = [(ACTIV, (22.5, 0, 23.5, 1))]


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0, y0, x1, y1))]


CASES = {
    "beside": NPLUS + tie(3, 0, 4, 2),
    "diagonal": NPLUS + tie(5, 6, 6, 7),
    "two_ab": A + B + tie(2, 0, 3, 1),
    "two_ba": B + A + tie(2, 0, 3, 1),
    "in_well": NPLUS + tie(3, 0, 4, 2) + [(ACTIV, (40, 0, 42, 2))] + tie(44, 0, 45, 2)
    + [(NWELL, (39, -1, 46, 3))],
    "empty": [],
    "no_tie": NPLUS,
}

for case, shapes in CASES.items():
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(case)
    for (layer, (x0, y0, x1, y1)) in shapes:
        top.shapes(ly.layer(*layer)).insert(pya.DBox(x0, y0, x1, y1))
    os.makedirs(os.path.join(OUT, case), exist_ok=True)
    ly.write(os.path.join(OUT, case, case + ".gds"))
    print("wrote %s/%s.gds (%d shapes)" % (case, case, len(shapes)))
