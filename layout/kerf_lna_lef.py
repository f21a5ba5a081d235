# ============================================================================
# kerf_lna_lef.py  --  LEF abstract of the kerf-lna macro from its GDS
# ============================================================================

import sys

import klayout.db as db

#          direction  use
PINS = {
    "rfin":  ("INPUT",  "ANALOG"),
    "rfout": ("OUTPUT", "ANALOG"),
    "pd":    ("INPUT",  "SIGNAL"),
    "fs":    ("INPUT",  "SIGNAL"),
    "lp":    ("INPUT",  "SIGNAL"),
    "vdd":   ("INOUT",  "POWER"),
    "vss":   ("INOUT",  "GROUND"),
}

#               GDS layer
METALS = {
    "Metal1":    8,
    "Metal2":    10,
    "Metal3":    30,
    "Metal4":    50,
    "Metal5":    67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
PIN = 2

# cut below each metal
#            GDS layer
CUTS = {
    "Metal1":    6,      # Cont
    "Metal2":    19,
    "Metal3":    29,
    "Metal4":    49,
    "Metal5":    66,
    "TopMetal1": 125,
    "TopMetal2": 133,
}
ACTIV     = 1
GAT_POLY  = 5
RESISTORS = (24, 128)    # RES and PolyRes, which split poly at a resistor body

SIGNALS = [net for net, (direction, use) in PINS.items() if use not in ("POWER", "GROUND")]


def um(value):
    return "%.3f" % (value / 1000.0)


def rects(region):
    # Manhattan shapes as rectangles
    pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    return sorted((p.bbox() for p in pieces.each()), key=lambda b: (b.bottom, b.left))


def line(box):
    return "RECT %s %s %s %s ;" % (um(box.left), um(box.bottom), um(box.right), um(box.top))


def read_pins(gds, name):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(name)
    if cell is None:
        raise ValueError("%s holds no cell %s" % (gds, name))
    outline = cell.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise ValueError("%s: outline starts at (%d, %d) nm, not at the origin"
                         % (name, outline.left, outline.bottom))

    # pin boxes by net and metal, from the top cell's pin shapes
    pins = {net: {} for net in PINS}
    for metal, number in METALS.items():
        shapes = cell.shapes(layout.layer(number, PIN))
        boxes = [s.bbox() for s in shapes.each() if s.is_box()]
        for s in shapes.each():
            if not s.is_text():
                continue
            net = s.text.string
            if net not in PINS:
                raise ValueError("%s: label %s is not a pin of the macro" % (name, net))
            found = [b for b in boxes if b.contains(db.Point(s.text.x, s.text.y))]
            if len(found) != 1:
                raise ValueError("%s: label %s on %s lies in %d pin boxes" % (name, net, metal, len(found)))
            boxes_of_net = pins[net].setdefault(metal, [])
            if found[0] not in boxes_of_net:
                boxes_of_net.append(found[0])
    for net, found in pins.items():
        if not found:
            raise ValueError("%s: pin %s is not drawn" % (name, net))

    return outline, pins


# ----------------------------------------------------------------------------
# Antenna areas
# ----------------------------------------------------------------------------

def antenna_areas(gds, name, pins):
    # Gate area (poly over Activ) and diffusion area (Activ beside the
    # gates, contacted) on each signal pin's net, in um2. Poly under a
    # resistor marker joins nothing, so R_F does not join X to Y.
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(name)
    cell.flatten(True)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def shapes(number):
        return netlist.make_layer(layout.layer(number, 0))

    activ, poly = shapes(ACTIV), shapes(GAT_POLY)
    resistors = db.Region()
    for number in RESISTORS:
        resistors += db.Region(cell.begin_shapes_rec(layout.layer(number, 0)))
    gate = poly & activ
    diffusion = activ - poly
    wiring = poly - resistors - gate
    netlist.register(gate, "gate")
    netlist.register(diffusion, "diffusion")
    netlist.register(wiring, "poly")
    for region in (gate, diffusion, wiring):
        netlist.connect(region)
    netlist.connect(gate, wiring)

    below = None
    metals = {}
    for metal, number in METALS.items():
        cut, layer = shapes(CUTS[metal]), shapes(number)
        metals[metal] = layer
        netlist.connect(cut)
        netlist.connect(layer)
        netlist.connect(cut, layer)
        if below is None:
            netlist.connect(cut, wiring)
            netlist.connect(cut, diffusion)
        else:
            netlist.connect(below, cut)
        below = layer
    netlist.extract_netlist()

    areas = {}
    for net in SIGNALS:
        found = set()
        for metal, boxes in pins[net].items():
            for box in boxes:
                probed = netlist.probe_net(metals[metal], box.center())
                if probed is None:
                    raise ValueError("%s: pin %s has no %s under its centre" % (name, net, metal))
                found.add(probed.cluster_id)
                held = probed
        if len(found) != 1:
            raise ValueError("%s: pin %s lies on %d nets" % (name, net, len(found)))
        area = [netlist.shapes_of_net(held, region, True).merged().area() * 1e-6
                for region in (gate, diffusion)]
        areas[net] = tuple(area)
    return areas


def abstract(outline, pins, name, areas):
    text = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            "MACRO %s" % name, "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
            "  FOREIGN %s 0 0 ;" % name,
            "  SIZE %s BY %s ;" % (um(outline.width()), um(outline.height())),
            "  SYMMETRY X Y ;"]
    for net, (direction, use) in PINS.items():
        text += ["  PIN %s" % net, "    DIRECTION %s ;" % direction, "    USE %s ;" % use]
        if use in ("POWER", "GROUND"):
            text.append("    SHAPE ABUTMENT ;")
        gate, diffusion = areas.get(net, (0.0, 0.0))
        if gate > 0:
            text.append("    ANTENNAGATEAREA %.4f ;" % gate)
        if diffusion > 0:
            text.append("    ANTENNADIFFAREA %.4f ;" % diffusion)
        for metal, boxes in pins[net].items():
            text += ["    PORT", "      LAYER %s ;" % metal]
            text += ["        " + line(b) for b in boxes]
            text.append("    END")
        text.append("  END %s" % net)

    # Every metal but the pins is an obstruction over the whole outline, so
    # nothing is routed over the RF nets.
    text.append("  OBS")
    for metal, number in METALS.items():
        free = db.Region(outline)
        for net in pins:
            for box in pins[net].get(metal, []):
                free -= db.Region(box)
        text.append("    LAYER %s ;" % metal)
        text += ["      " + line(b) for b in rects(free)]
    text += ["  END", "END %s" % name, "", "END LIBRARY", ""]
    return "\n".join(text)


def side(outline, box):
    edges = {"west": box.left == outline.left, "east": box.right == outline.right,
             "south": box.bottom == outline.bottom, "north": box.top == outline.top}
    found = [edge for edge, reached in edges.items() if reached]
    if not found:
        raise ValueError("pin box %s reaches no edge" % box)
    if sorted(found) in (["north", "south"], ["east", "west"]):
        return " to ".join(sorted(found, key=list(edges).index))

    # a pin in a corner belongs to the edge that it runs along
    along = {"west": box.height(), "east": box.height(), "south": box.width(), "north": box.width()}
    return max(found, key=lambda edge: along[edge])


def pin_table(outline, pins, gds, name):
    # reStructuredText table of the pins, one row a pin box
    rows = []
    for net, (direction, use) in PINS.items():
        for metal, boxes in pins[net].items():
            for box in boxes:
                rows.append((net, direction.lower(), side(outline, box), metal,
                             "%.2f" % ((box.left + box.right) / 2000.0),
                             "%.2f" % ((box.bottom + box.top) / 2000.0),
                             "%.2f x %.2f" % (box.width() / 1000.0, box.height() / 1000.0)))
    head = ("Pin", "Direction", "Side", "Layer", "x (um)", "y (um)", "Size (um)")
    widths = [max(len(row[i]) for row in rows + [head]) for i in range(len(head))]
    rule = "  ".join("=" * w for w in widths)
    lines = [".. Generated by layout/kerf_lna_lef.py (make macro-pins) from %s. Edits are lost." % gds, "",
             "The %s macro is %.2f by %.2f um, with its origin at the lower left corner"
             % (name, outline.width() / 1000.0, outline.height() / 1000.0),
             "and x to the east. Its pins are listed below, one row a pin shape.", "",
             rule, "  ".join(h.ljust(w) for h, w in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule, ""])


if __name__ == "__main__":
    gds, name, lef = sys.argv[1:4]
    outline, pins = read_pins(gds, name)
    areas = antenna_areas(gds, name, pins)
    with open(lef, "w") as output:
        output.write(abstract(outline, pins, name, areas))
    if len(sys.argv) > 4:
        with open(sys.argv[4], "w") as output:
            output.write(pin_table(outline, pins, gds, name))
