# ============================================================================
# lef_antenna_layout.py  --  small macro with known antenna areas
# ============================================================================

# Writes a GDS that the LEF writer's test reads. Gate and diffusion areas on
# each pin's net, in um2:
#
#   rfin   gate 0.50 (poly 0.5 wide over 1 um of Activ), diffusion 0.25 (diode)
#   rfout  gate 0,    diffusion 0.70 (the drain beside rfin's gate)
#   pd     gate 0.20 (poly 0.2 wide over 1 um of Activ), joined to rfin's
#          poly only through a resistor body, which must not count
#   fs, lp, vdd, vss  nothing
#
# With "bare", fs's pin box is drawn without metal under it.

import sys

import klayout.db as db

#          layer, datatype
LAYERS = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "Metal1":  (8, 0),
    "Metal2":  (10, 0),
    "Via1":    (19, 0),
    "RES":     (24, 0),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("kerf_lna")


def rect(name, x1, y1, x2, y2, datatype=None):
    number, kind = LAYERS[name]
    index = layout.layer(number, kind if datatype is None else datatype)
    top.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def pin(net, metal, x1, y1, x2, y2, bare=False):
    if not bare:
        rect(metal, x1, y1, x2, y2)
    rect(metal, x1, y1, x2, y2, datatype=2)
    index = layout.layer(LAYERS[metal][0], 2)
    top.shapes(index).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


bare = len(sys.argv) > 2 and sys.argv[2] == "bare"

# supplies at the outline's corners
pin("vss", "Metal1", 0.0, 0.0, 1.0, 1.0)
pin("vdd", "Metal1", 19.0, 19.0, 20.0, 20.0)

# rfin's device: poly over Activ, its head contacted to rfin's Metal1
rect("Activ", 2.0, 2.0, 4.0, 3.0)
rect("GatPoly", 2.8, 1.5, 3.3, 4.6)
rect("Cont", 2.97, 4.2, 3.13, 4.36)
rect("Metal1", 0.0, 4.0, 6.5, 4.6)
pin("rfin", "Metal1", 0.0, 4.0, 0.5, 4.6)

# diode on rfin
rect("Activ", 6.0, 2.0, 6.5, 2.5)
rect("Cont", 6.17, 2.17, 6.33, 2.33)
rect("Metal1", 6.0, 2.0, 6.5, 4.6)

# rfout from the drain east of the gate
rect("Cont", 3.57, 2.42, 3.73, 2.58)
rect("Metal1", 3.5, 2.35, 3.8, 2.65)
rect("Via1", 3.555, 2.405, 3.745, 2.595)
rect("Metal2", 3.5, 0.0, 3.8, 2.65)
pin("rfout", "Metal2", 3.5, 0.0, 3.8, 0.5)

# a resistor body from rfin's poly to pd's poly
rect("GatPoly", 2.8, 4.6, 3.3, 7.5)
rect("RES", 2.8, 5.0, 3.3, 6.5)

# pd's device
rect("GatPoly", 2.8, 7.0, 9.1, 7.5)
rect("GatPoly", 8.9, 7.0, 9.1, 9.5)
rect("Activ", 8.5, 8.0, 9.5, 9.0)
rect("Cont", 5.0, 7.17, 5.16, 7.33)
rect("Metal1", 4.9, 7.07, 5.26, 7.43)
rect("Via1", 4.985, 7.155, 5.175, 7.345)
rect("Metal2", 4.9, 7.07, 5.26, 20.0)
pin("pd", "Metal2", 4.9, 19.5, 5.26, 20.0)

# fs and lp lead nowhere
pin("fs", "Metal2", 12.0, 19.5, 12.4, 20.0, bare=bare)
rect("Metal2", 14.0, 19.0, 14.4, 20.0)
pin("lp", "Metal2", 14.0, 19.5, 14.4, 20.0)

layout.write(sys.argv[1])
