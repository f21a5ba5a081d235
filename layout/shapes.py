# ============================================================================
# shapes.py  --  drawing helpers shared by the layout scripts
# ============================================================================

import atexit
import math
import os
import shutil
import sys
import tempfile

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
PIN = 2

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut above each metal: size, space, enclosure below and above
# Via1 to Via4 take the space of large arrays everywhere, which is never wrong.
#                 cut        size   space  below  above
CUTS = {
    "Metal1":    ("Via1",    0.19,  0.29,  0.05,  0.05),
    "Metal2":    ("Via2",    0.19,  0.29,  0.05,  0.05),
    "Metal3":    ("Via3",    0.19,  0.29,  0.05,  0.05),
    "Metal4":    ("Via4",    0.19,  0.29,  0.05,  0.05),
    "Metal5":    ("TopVia1", 0.42,  0.42,  0.10,  0.42),
    "TopMetal1": ("TopVia2", 0.90,  1.06,  0.50,  0.50),
}

CUT_SIZES = {cut: (size, space) for cut, size, space, below, above in CUTS.values()}

SD_OFF = 0.15       # first source/drain strip centre from the Activ edge

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
top = None


# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

def start(name, kit=True):
    # the top cell, and the kit's PCell library unless a script draws none
    global top
    if kit:
        # The kit's PCell library writes and deletes a file of a fixed name in
        # the temporary folder as it loads, so two layout builds at once (fault
        # builds run in parallel) break each other. Each build gets a folder of
        # its own.
        tempfile.tempdir = tempfile.mkdtemp(prefix=name + "_")
        atexit.register(shutil.rmtree, tempfile.tempdir, True)
        root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
        sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]
        import sg13g2_pycell_lib  # noqa: F401, registers the library SG13_dev
    top = layout.create_cell(name)
    return top


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def snap(value):
    # the kit's 5 nm grid
    return round(value * 200) / 200


def nm(value):
    return int(round(value * 200)) * 5


def um(value):
    return "%gu" % value


def rect(name, x1, y1, x2, y2):
    box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer[name]).insert(db.Box(*[nm(v) for v in box]))
    return box


def cut_positions(size, pitch, low, high, grid=True):
    # With grid, and where the span holds two cuts or more, the cuts lie on a
    # grid common to the whole cell, so that the arrays of overlapping stacks
    # coincide. They are centred in the span otherwise.
    first = math.ceil((low - 1e-6) / pitch)
    last = math.floor((high - size + 1e-6) / pitch)
    if grid and last > first:
        return [k * pitch for k in range(first, last + 1)]
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    offset = snap((low + high - size - (count - 1) * pitch) / 2)
    return [offset + k * pitch for k in range(count)]


def cuts(name, x1, y1, x2, y2, grid=True):
    size, space = CUT_SIZES[name]
    for x in cut_positions(size, size + space, x1, x2, grid):
        for y in cut_positions(size, size + space, y1, y2, grid):
            rect(name, x, y, x + size, y + size)


def via(name, x1, x2, y1, y2):
    # cuts where a track crosses a bar, inside both by 0.05 um
    cuts(name, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)


def stack(lower, upper, x1, y1, x2, y2, grid=True):
    # the same rectangle on every metal from lower to upper, cuts between
    first, last = sorted((METALS.index(lower), METALS.index(upper)))
    for index in range(first, last + 1):
        rect(METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        name, size, space, below, above = CUTS[METALS[index]]
        margin = max(below, above)
        cuts(name, x1 + margin, y1 + margin, x2 - margin, y2 - margin, grid)
    return (x1, y1, x2, y2)


def pin(net, metal, x1, y1, x2, y2):
    # pin box and label, without the wire under them
    shapes = top.shapes(layout.layer(LAYERS[metal][0], PIN))
    shapes.insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    shapes.insert(db.Text(net, db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2))))


def port(net, metal, x1, y1, x2, y2):
    rect(metal, x1, y1, x2, y2)
    pin(net, metal, x1, y1, x2, y2)


def transform(rotation, x, y, box):
    b = db.DCplxTrans(1, 90 * rotation, False, x, y) * db.DBox(*box)
    return (b.left, b.bottom, b.right, b.top)


# ----------------------------------------------------------------------------
# Kit PCells
# ----------------------------------------------------------------------------

def pcell(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, nm(x), nm(y))))
    return cell


def ptap(x, y, w, l):
    x, y = snap(x), snap(y)
    pcell("ptap1", {"w": um(w), "l": um(l)}, x, y)
    return rect("Metal1", x + 0.08, y + 0.11, x + w - 0.08, y + l - 0.11)


def ntap(x, y, w, l):
    # at least 1 um wide, for the buried n layer the PCell draws (NBL.a)
    x, y = snap(x), snap(y)
    pcell("ntap1", {"w": um(max(w, 1.0)), "l": um(l)}, x, y)
    return rect("Metal1", x + 0.08, y + 0.11, x + max(w, 1.0) - 0.08, y + l - 0.11)


def cmim(size, x, y):
    # top plate (TopMetal1) and bottom plate (Metal5) as the PCell draws them
    w, l = size[:2]
    x, y = snap(x), snap(y)
    cell = pcell("cmim", {"w": um(w), "l": um(l)}, x, y)
    plates = []
    for metal in ("TopMetal1", "Metal5"):
        b = cell.dbbox_per_layer(layer[metal])
        plates.append((x + b.left, y + b.bottom, x + b.right, y + b.top))
    return plates


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

class Mos:
    # one PCell instance, its strips numbered from 0 with the sources even

    def __init__(self, kind, x, y, finger, length, ng):
        self.kind, self.x, self.y = kind, snap(x), snap(y)
        self.finger, self.length, self.ng = finger, length, ng
        self.pitch = 0.38 + length
        self.width = 0.30 + self.pitch * ng
        self.top = self.y + finger
        pcell(kind, {"w": um(finger * ng), "l": um(length), "ng": str(ng)}, self.x, self.y)

    def strip(self, k):
        return self.x + SD_OFF + self.pitch * k

    def strips(self, which):
        ks = range(self.ng + 1)
        if which == "S":
            return [k for k in ks if k % 2 == 0]
        if which == "D":
            return [k for k in ks if k % 2 == 1]
        return list(ks)

    def gate_centre(self, i):
        return self.x + 0.34 + self.pitch * i + self.length / 2

    def edge(self, side):
        return self.y if side == "bottom" else self.top

    def out(self, side, distance):
        return self.edge(side) + (-distance if side == "bottom" else distance)

    def gate(self, side, metal="Metal2"):
        # poly strap past the finger ends, a contact on each finger, then a
        # Metal1 bar with a Metal2 bar over it
        first, last = self.gate_centre(0), self.gate_centre(self.ng - 1)
        rect("GatPoly", first - 0.15, self.out(side, 0.18), last + 0.15, self.out(side, 0.53))
        bar = rect("Metal1", first - 0.13, self.out(side, 0.20), last + 0.13, self.out(side, 0.56))
        for i in range(self.ng):
            c = self.gate_centre(i)
            rect("Cont", c - 0.08, self.out(side, 0.30), c + 0.08, self.out(side, 0.46))
            if metal == "Metal2":
                rect("Via1", c - 0.095, self.out(side, 0.285), c + 0.095, self.out(side, 0.475))
        if metal == "Metal2":
            rect("Metal2", *bar)
        return bar

    def band(self, which, y1, y2):
        # Via1 on every strip of one kind over y1 to y2, one Metal2 bar over all
        ks = self.strips(which)
        for k in ks:
            c = self.strip(k)
            rect("Metal1", c - 0.105, y1, c + 0.105, y2)
            cuts("Via1", c - 0.095, y1 + 0.05, c + 0.095, y2 - 0.05)
        return rect("Metal2", self.strip(ks[0]) - 0.155, y1, self.strip(ks[-1]) + 0.155, y2)

    def extend(self, which, side, to):
        for k in self.strips(which):
            c = self.strip(k)
            rect("Metal1", c - 0.08, self.edge(side), c + 0.08, to)

    def dummy(self, side):
        # gate and every strip joined in Metal1
        bar = self.gate(side, metal="Metal1")
        self.extend("all", side, self.out(side, 0.30))
        return rect("Metal1", self.strip(0) - 0.08, bar[1], self.strip(self.ng) + 0.08, bar[3])
