# ============================================================================
# wide_space_layout.py  --  lines with known wide-line spacing violations
# ============================================================================

# Writes a GDS of one cell, wide_space, that the check's test reads. With
# the kit's values (Mn.e 0.24 um beside a line wider than 0.39 um over more
# than 1.0 um, M1.e 0.22 um beside 0.3 um over 1.0 um, Mn.f 0.6 um beside
# 10 um over 10 um, TM2.bR 5.0 um beside 5.0 um over 50 um) it holds
# exactly one violation of each of M1.e, M3.e, M2.f and TM2.bR, at the
# centres listed in EXPECTED, and beside each a pair that passes:
#
#   Metal3  0.40 and 0.40 um lines 0.22 um apart over 3 um      M3.e
#           0.38 and 0.38 um lines 0.22 um apart over 3 um      none (Mn.b)
#           0.40 and 0.40 um lines 0.24 um apart over 3 um      none
#           0.40 and 0.40 um lines 0.22 um apart over 0.9 um    none
#   Metal1  0.31 um beside 0.20 um, 0.20 um apart over 2 um     M1.e
#           0.30 um beside 0.30 um, 0.20 um apart over 2 um     none
#   Metal2  12 um beside 1 um, 0.5 um apart over 20 um          M2.f
#           12 um beside 1 um, 0.5 um apart over 9 um           none
#   TopMetal2  8 and 8 um lines 2 um apart over 60 um           TM2.bR
#              8 and 4 um lines 5 um apart over 60 um           none
#              8 and 8 um lines 2 um apart over 60 um, both
#              under the inductor marker                        none
#
# With "clean", only the pairs that pass are drawn.

import sys

EXPECTED = {"M3.e": (0.51, 1.5), "M1.e": (20.41, 1.0), "M2.f": (42.25, 10.0),
            "TM2.bR": (109.0, 30.0)}


def main(path, clean):
    # KLayout's module is imported here, so that the test, which runs
    # without it, can read EXPECTED
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("wide_space")

    def box(number, x1, y1, x2, y2):
        cell.shapes(layout.layer(number, 0)).insert(db.DBox(x1, y1, x2, y2))

    if not clean:
        box(30, 0.0, 0.0, 0.4, 3.0)
        box(30, 0.62, 0.0, 1.02, 3.0)
        box(8, 20.0, 0.0, 20.31, 2.0)
        box(8, 20.51, 0.0, 20.71, 2.0)
        box(10, 30.0, 0.0, 42.0, 20.0)
        box(10, 42.5, 0.0, 43.5, 20.0)
        box(134, 100.0, 0.0, 108.0, 60.0)
        box(134, 110.0, 0.0, 118.0, 60.0)
    box(30, 5.0, 0.0, 5.38, 3.0)
    box(30, 5.6, 0.0, 5.98, 3.0)
    box(30, 10.0, 0.0, 10.4, 3.0)
    box(30, 10.64, 0.0, 11.04, 3.0)
    box(30, 15.0, 0.0, 15.4, 3.0)
    box(30, 15.62, 2.1, 16.02, 5.0)
    box(8, 25.0, 0.0, 25.3, 2.0)
    box(8, 25.5, 0.0, 25.8, 2.0)
    box(10, 30.0, 30.0, 42.0, 50.0)
    box(10, 42.5, 41.0, 43.5, 50.0)
    box(134, 130.0, 0.0, 138.0, 60.0)
    box(134, 143.0, 0.0, 147.0, 60.0)
    box(134, 160.0, 0.0, 168.0, 60.0)
    box(134, 170.0, 0.0, 178.0, 60.0)
    box(27, 159.0, -1.0, 179.0, 61.0)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1], "clean" in sys.argv[2:])
