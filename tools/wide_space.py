# ============================================================================
# wide_space.py  --  the kit's spacing rules beside wide metal lines
# ============================================================================
#
# The kit's deck checks M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR
# as a separation of the metal from its own wide part (the part left after
# an opening by half the width limit), with KLayout's shielding, which is
# on by default. On tests/cases/wide_space_layout.py it finds the M1.e and
# M2.f cases, a wide line beside a narrow one, and neither the M3.e nor the
# TM2.bR case, two wide lines (doc/design_notes.rst, note 51). This is the
# same check with shielding off and the rule values read from the kit's own
# table. A pair of lines that are both wide is found from each side; it is
# counted once.

import json
import os
import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

#          rule      layer       key in the table, marker kept out of the wide part
RULES = [("M1.e",    (8, 0),   "M1_e",  None),
         ("M1.f",    (8, 0),   "M1_f",  None)] + \
        [("M%d.%s" % (n, r), (number, 0), "Mn_" + r, None)
         for r in ("e", "f") for n, number in ((2, 10), (3, 30), (4, 50), (5, 67))] + \
        [("TM2.bR",  (134, 0), "TM2_bR", (27, 0))]    # ind, as in the kit's deck

DBU = 0.001


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

def rule_values():
    # space, width and run of every rule, in um, from the kit's table
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "") / TABLE
    if not root or not path.is_file():
        raise CheckError("PDK_ROOT holds no %s" % TABLE)
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise CheckError("%s: unreadable (%s)" % (path, error))
    values = {}
    for rule, number, key, marker in RULES:
        try:
            values[rule] = tuple(float(table[key + suffix]) for suffix in ("", "_w", "_cr"))
        except (KeyError, TypeError, ValueError):
            raise CheckError("%s: no %s, %s_w and %s_cr" % (path, key, key, key))
    return values


def text(space, width, run):
    return ("Min. space beside a line wider than %s um, over a run of more than %s um, is %s um"
            % (width, run, space))


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def nm(value):
    return int(round(value / DBU))


def violations(cell, layout, rule, number, marker, space, width, run):
    # centres of the places where a line runs closer than space beside a
    # line wider than width for more than run
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*number)))
    body = metal
    if marker is not None:
        body = metal - db.Region(cell.begin_shapes_rec(layout.layer(*marker)))
    half = nm(width / 2)
    wide = body.sized(-half).sized(half)
    # other, d, whole_edges, metrics, ignore_angle, min_projection,
    # max_projection, shielded
    pairs = metal.separation_check(wide, nm(space), False, db.Metrics.Projection, None,
                                   nm(run) + 1, None, False)
    places = set()
    for pair in pairs.each():
        box = pair.bbox()
        places.add((box.left, box.bottom, box.right, box.top))
    return sorted(((l + r) / 2 * DBU, (b + t) / 2 * DBU) for l, b, r, t in places)


def check(gds, name, values):
    if not Path(gds).is_file():
        raise CheckError("%s: layout missing" % gds)
    layout = db.Layout()
    layout.read(str(gds))
    if abs(layout.dbu - DBU) > 1e-9:
        raise CheckError("%s: database unit %g um, not %g" % (gds, layout.dbu, DBU))
    cell = layout.cell(name)
    if cell is None:
        raise CheckError("%s: no cell %s" % (gds, name))
    found = []
    for rule, number, key, marker in RULES:
        space, width, run = values[rule]
        places = violations(cell, layout, rule, number, marker, space, width, run)
        if places:
            found.append((rule, text(space, width, run), places))
    return found


def main(argv):
    if len(argv) < 3 or len(argv) % 2 != 1:
        print("usage: wide_space.py GDS CELL [GDS CELL ...]", file=sys.stderr)
        return 2
    try:
        values = rule_values()
        results = [(gds, name, check(gds, name, values))
                   for gds, name in zip(argv[1::2], argv[2::2])]
    except CheckError as error:
        print("wide_space: %s" % error, file=sys.stderr)
        return 1

    status = 0
    for gds, name, found in results:
        for rule, words, places in found:
            where = ", ".join("(%g, %g)" % (round(x, 3), round(y, 3)) for x, y in places)
            print("%s/%s: %d of '%s' at %s" % (name, rule, len(places), words, where))
        print("%s: %d rules on %s, %d violations"
              % (gds, len(RULES), name, sum(len(p) for r, w, p in found)))
        status = status or (1 if found else 0)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
