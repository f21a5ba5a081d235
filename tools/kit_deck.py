# ============================================================================
# kit_deck.py  --  kit's antenna or density deck on a GDS
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

RUN_DRC = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"

#            option            deck           last line of a whole run
MODES = {
    "antenna": ("--antenna_only", "antenna.drc", "Completed running Antenna checks."),
    "density": ("--density_only", "density.drc", "Completed running Density checks."),
}

# The antenna deck declares every rule in its report, so a report without
# the cumulative metal rules did not come from a whole run.
ANTENNA_RULES = ["Ant.b_" + metal for metal in
                 ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")]

# cumulative ratio that each Ant.b and Ant.e rule judges
CUMULATIVE = {"Metal1": "m1_ratio", "Metal2": "sum_m1_m2", "Metal3": "sum_m1_m3",
              "Metal4": "sum_m1_m4", "Metal5": "sum_m1_m5", "TopMetal1": "sum_m1_tm1",
              "TopMetal2": "sum_m1_tm2"}

PLACE = re.compile(r"^(polygon|box|edge|edge-pair): \((.*)\)$")
FLOAT = re.compile(r"^\[#(\w+)\] float: (\S+)$")
TEXT  = re.compile(r"^text: '(.*)'$")


class ReportError(Exception):
    pass


@dataclass
class Violation:
    rule:   str
    box:    tuple
    ratio:  float = None
    detail: str = ""

    def line(self):
        place = "(%.2f, %.2f) to (%.2f, %.2f) um" % self.box
        extra = ""
        if self.ratio is not None:
            extra = ", ratio %.1f" % self.ratio
        elif self.detail:
            extra = ", " + self.detail
        return "%-18s %s%s" % (self.rule, place, extra)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def bounding_box(kind, text):
    points = []
    for pair in re.split(r"[;/]", text):
        try:
            x, y = (float(v) for v in pair.split(","))
        except ValueError:
            raise ReportError("unreadable %s: %s" % (kind, text))
        points.append((x, y))
    xs, ys = [p[0] for p in points], [p[1] for p in points]
    return (min(xs), min(ys), max(xs), max(ys))


def violation(item):
    category = item.findtext("category")
    values = [v.text or "" for v in item.iter("value")]
    if not category or not values:
        raise ReportError("an item without a rule or a place")
    rule = category.strip("'")
    place = PLACE.match(values[0])
    if not place:
        raise ReportError("%s: no place in %r" % (rule, values[0]))
    found = Violation(rule, bounding_box(place.group(1), place.group(2)))

    floats = {}
    texts = []
    for value in values[1:]:
        number = FLOAT.match(value)
        if number:
            floats[number.group(1)] = float(number.group(2))
            continue
        text = TEXT.match(value)
        if text:
            texts.append(text.group(1))
    metal = rule.split("_", 1)[1] if rule.startswith(("Ant.b_", "Ant.e_")) else None
    if metal:
        if CUMULATIVE.get(metal) not in floats:
            raise ReportError("%s: no cumulative ratio in the item" % rule)
        found.ratio = floats[CUMULATIVE[metal]]
    for text in texts:
        if text.startswith("ratio_percent"):
            found.detail = "density " + text.split(":", 1)[1].strip() + " %"
    return found


def read_report(path, mode, cell):
    path = Path(path)
    if not path.is_file():
        raise ReportError("%s: report missing" % path)
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError("%s: %s" % (path, error))
    if root.tag != "report-database":
        raise ReportError("%s: not a KLayout report database" % path)
    deck = MODES[mode][1]
    generator = root.findtext("generator") or ""
    if not generator.rstrip("'").endswith(deck):
        raise ReportError("%s: written by %r, not by %s" % (path, generator, deck))
    if root.findtext("top-cell") != cell:
        raise ReportError("%s: top cell %r, not %s" % (path, root.findtext("top-cell"), cell))

    declared = {c.findtext("name") for c in root.iter("category")}
    if mode == "antenna":
        missing = [rule for rule in ANTENNA_RULES if rule not in declared]
        if missing:
            raise ReportError("%s: rules %s are not in the report" % (path, ", ".join(missing)))
    items = root.find("items")
    if items is None:
        raise ReportError("%s: no items section" % path)
    found = [violation(item) for item in items.findall("item")]
    for v in found:
        if v.rule not in declared:
            raise ReportError("%s: rule %s is not declared in the report" % (path, v.rule))
    return found


def worst(violations):
    # the violation with the largest antenna ratio, or None
    rated = [v for v in violations if v.ratio is not None]
    return max(rated, key=lambda v: v.ratio) if rated else None


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run_deck(mode, gds, cell, folder):
    option, deck, last = MODES[mode]
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / RUN_DRC).is_file():
        raise ReportError("PDK_ROOT holds no %s" % RUN_DRC)
    if not Path(gds).is_file():
        raise ReportError("%s: layout missing" % gds)
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # One thread: the deck takes its rule threads from --density_thr.
    command = [sys.executable, str(Path(root) / RUN_DRC), "--path=%s" % gds, "--topcell=%s" % cell,
               option, "--density_thr=1", "--run_dir=%s" % folder]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)

    # run_drc.py exits 1 on violations, so its status alone says little
    if result.returncode not in (0, 1) or last not in result.stdout + result.stderr:
        raise ReportError("%s deck did not finish (status %d), see %s"
                          % (mode, result.returncode, folder / "run.log"))
    reports = sorted(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        raise ReportError("%s: %d report databases, expected one" % (folder, len(reports)))
    return reports[0]


def main(argv):
    if len(argv) != 5 or argv[1] not in MODES:
        print("usage: kit_deck.py antenna|density GDS CELL RUN_DIR", file=sys.stderr)
        return 2
    mode, gds, cell, folder = argv[1:]
    try:
        report = run_deck(mode, gds, cell, folder)
        violations = read_report(report, mode, cell)
    except ReportError as error:
        print("kit_deck: %s" % error, file=sys.stderr)
        return 1

    for v in violations:
        print(v.line())
    highest = worst(violations)
    if highest is not None:
        print("highest ratio %.1f (%s)" % (highest.ratio, highest.rule))
    print("%s rules on %s: %d violations (%s)" % (mode, gds, len(violations), report))
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
