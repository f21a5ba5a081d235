# ============================================================================
# kerf_lna.py  --  kerf-lna macro from its three drawn leaves
# ============================================================================

import os
import sys

import klayout.db as db

from shapes import LAYERS, METALS, PIN, cuts, layer, layout, nm, pcell, pin, rect, snap, stack, start, um

top = start("kerf_lna")

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# lna_core at the bottom with rfout on its west edge and rfin inside its east
# part, lna_bias above it, lna_ctrl above the west end of the bias. The bias
# lines run in a channel along the west side and a short one along the east.
LEAVES    = ("lna_core", "lna_bias", "lna_ctrl")
BLOCK_GAP = 4.0      # between leaves, and from a leaf to a channel track
STRAP     = 8.0      # TopMetal1 supply straps on the west and east sides
STRAP_GAP = 2.0
TRACK     = 0.5      # Metal3 channel tracks
PITCH     = 1.3
RUN_PITCH = 1.2      # Metal2 runs between the bias and the control block
MARGIN    = 4.0      # below the core and above the control block
RF_WIDTH  = 5.0      # rfin on TopMetal2, wide enough for four TopVia2 cuts
TM2_WIDE_SPACE = 5.0 # TopMetal2 beside a line wider than 5 um (TM2.bR)

# West channel tracks, outermost first. Lines that reach the control block
# lie outermost, so that the runs between the bias and the control block
# cross no line that ends lower.
WEST = ["fs", "fs_b", "pd", "pd_b", "lp", "lp_b", "vbp2", "vcas", "vb2", "vbp2r"]
EAST = ["vb3", "vbp", "vbpr"]

# the control block's lines to the bias lines of the core, by side
CTRL_EAST = ["vbp"]

# a point on the core's TopMetal1 strap from the X line to the C2B plate,
# in the core's own um
X_STRAP_X = 143.0
X_STRAP_Y = 9.0

# spacing kept from other shapes of a leaf where a macro wire crosses it
CLEAR = 0.6

# antenna diode on X under the rfin landing, the kit's least dantenna
DIODE      = 0.48
DIODE_KEEP = 1.0     # from every front-end shape and Metal1 of the macro
DIODE_STEP = 0.25    # grid of the places tried in the landing

# resistor bodies: RES, PolyRes and EXTBlock
RESISTORS = [(24, 0), (128, 0), (111, 0)]

# front-end layers kept clear of the diode: shapes.py's own, nSD, the diode
# marker and the resistor bodies
FRONT_END = [LAYERS[name] for name in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Via1")] + \
            [(7, 0), (99, 31)] + RESISTORS

# No-fill markers over the core, every MIM, every resistor body and the
# macro's RF wires: the kit's NoMetFiller for every metal, GatPoly's own
# marker for poly and Activ, whose filler keeps out of it too. Magic reads
# the metals' and Activ's own markers (datatype 23) as obstructions, which
# hide the wires' capacitance from the extraction and, on Activ, break the
# devices under them. Front-end fill beside the bias's resistors broke
# their extraction as well.
NO_METAL_FILL = (160, 0)
NO_POLY_FILL  = (5, 23)
MIM           = (36, 0)
FILL_MARGIN   = 2.0

# ----------------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------------

class Leaf:
    # a leaf read from its GDS, its ports found from its own pin shapes

    def __init__(self, name, folder):
        options = db.LoadLayoutOptions()
        options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
        layout.read(os.path.join(folder, name + ".gds"), options)
        self.cell = layout.cell(name)
        if self.cell is None:
            raise ValueError("%s.gds holds no cell %s" % (name, name))
        box = self.cell.dbbox()
        self.left, self.bottom, self.width, self.height = box.left, box.bottom, box.width(), box.height()
        self.ports = {}
        for metal in METALS:
            shapes = self.cell.shapes(layout.layer(LAYERS[metal][0], PIN))
            boxes = [s.dbbox() for s in shapes.each() if s.is_box()]
            for s in shapes.each():
                if not s.is_text():
                    continue
                point = db.DPoint(s.dtext.x, s.dtext.y)
                found = [b for b in boxes if b.contains(point)]
                if not found:
                    raise ValueError("%s: label %s has no pin box" % (name, s.dtext.string))
                self.ports.setdefault(s.dtext.string, []).append((metal, found[0]))
        self.x = self.y = 0.0
        self.merged = {}

    def place(self, x, y):
        # x and y of the lower left corner of the leaf's outline
        self.x, self.y = snap(x - self.left), snap(y - self.bottom)
        top.insert(db.CellInstArray(self.cell.cell_index(),
                                    db.Trans(db.Point(nm(self.x), nm(self.y)))))

    def outline(self):
        return (self.x + self.left, self.y + self.bottom,
                self.x + self.left + self.width, self.y + self.bottom + self.height)

    def port(self, net, side=None):
        # the port box on the given side of the outline, in macro coordinates
        x1, y1, x2, y2 = self.outline()
        found = []
        for metal, b in self.ports.get(net, []):
            box = (self.x + b.left, self.y + b.bottom, self.x + b.right, self.y + b.top)
            edge = {"west": abs(box[0] - x1), "east": abs(box[2] - x2),
                    "south": abs(box[1] - y1), "north": abs(box[3] - y2)}
            if side is None or edge[side] < 0.01:
                found.append((metal, box))
        if len(found) != 1:
            raise ValueError("%s: %d ports %s on side %s" % (self.cell.name, len(found), net, side))
        return found[0]

    def shapes(self, metal, box):
        # the leaf's own merged shapes of one metal that come near box
        if metal not in self.merged:
            region = db.Region(self.cell.begin_shapes_rec(layer[metal])).merged()
            self.merged[metal] = region.transformed(db.Trans(db.Point(nm(self.x), nm(self.y))))
        region = self.merged[metal]
        near = db.Box(*[nm(v) for v in (box[0] - CLEAR, box[1] - CLEAR, box[2] + CLEAR, box[3] + CLEAR)])
        return list(region.interacting(db.Region(near)).each())


def clear_of(leaf, metal, box, what, own=None):
    # a macro wire over a leaf meets none of its shapes but its own net's
    for polygon in leaf.shapes(metal, box):
        if own is not None and polygon.inside(db.Point(nm(own[0]), nm(own[1]))):
            continue
        b = polygon.bbox()
        raise ValueError("%s: %s meets %s at (%.2f, %.2f, %.2f, %.2f)" % (
            what, metal, leaf.cell.name, b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))


# ----------------------------------------------------------------------------
# Channel wiring
# ----------------------------------------------------------------------------

def stub(metal, box, edge_x, track_x):
    # From a port on a leaf's west or east edge along its own row to a track,
    # on Metal2 or Metal4, which cross the Metal3 tracks. A port on another
    # metal is first stacked up to Metal4.
    if metal not in ("Metal2", "Metal4"):
        stack(metal, "Metal4", *box, grid=False)
        metal = "Metal4"
    height = max(box[3] - box[1], 0.4)
    y1 = snap((box[1] + box[3] - height) / 2)
    y2 = snap(y1 + height)
    rect(metal, min(edge_x, track_x), y1, max(edge_x, track_x + TRACK), y2)
    stack(metal, "Metal3", track_x, y1, track_x + TRACK, y2, grid=False)
    return (y1 + y2) / 2


def track(x, y1, y2):
    rect("Metal3", x, min(y1, y2) - 0.3, x + TRACK, max(y1, y2) + 0.3)


def rail(leaf, net, spans, box):
    # The rail that holds a supply port is carried out from both its ends to
    # the straps, on its highest metal. A rail on Metal3 alone, which the
    # tracks use, is first stacked up to Metal5 at its ends.
    centre = db.Point(nm((box[0] + box[2]) / 2), nm((box[1] + box[3]) / 2))
    band = db.Box(nm(leaf.x + leaf.left - 50), nm(box[1]), nm(leaf.x + leaf.left + leaf.width + 50), nm(box[3]))
    for metal in ("TopMetal2", "Metal5", "Metal4", "Metal2", "Metal1", "Metal3"):
        held = [p for p in leaf.shapes(metal, box) if p.inside(centre)]
        if held:
            break
    else:
        raise ValueError("%s: %s port lies on no rail" % (leaf.cell.name, net))
    bar = (db.Region(held[0]) & db.Region(band)).bbox()
    x_west, x_east = bar.left / 1000, bar.right / 1000
    y1, y2 = box[1], box[3]
    ox1, oy1, ox2, oy2 = leaf.outline()
    joined = 0
    for (x1, x2), end, edge in zip(spans, (x_west, x_east), (ox1, ox2)):
        # a rail that stops inside the leaf is taken out on one side only
        if metal == "TopMetal2" and abs(end - edge) > 0.01:
            continue
        joined += 1
        inside = (min(end, edge), y1, max(end, edge), y2)
        wire = metal
        if metal == "Metal3":
            lift = (end, y1, end + 1.6, y2) if end == x_west else (end - 1.6, y1, end, y2)
            for level in ("Metal4", "Metal5"):
                clear_of(leaf, level, lift, "%s %s rail" % (leaf.cell.name, net))
            stack("Metal3", "Metal5", *lift, grid=False)
            wire = "Metal5"
        if inside[2] - inside[0] > 0.01:
            clear_of(leaf, wire, inside, "%s %s rail" % (leaf.cell.name, net), own=(end, (y1 + y2) / 2))
        rect(wire, min(x1, end), y1, max(x2, end), y2)
        stack(wire, "TopMetal1", x1, y1, x2, y2, grid=False)
    if not joined:
        raise ValueError("%s: %s rail reaches no edge" % (leaf.cell.name, net))


# ----------------------------------------------------------------------------
# Antenna diode and fill markers
# ----------------------------------------------------------------------------

def front_end(box, keep):
    # the macro's front-end shapes and Metal1 within keep of box, so far
    near = db.Box(*[nm(v) for v in (box[0] - keep, box[1] - keep, box[2] + keep, box[3] + keep)])
    found = db.Region()
    for number in FRONT_END:
        found += db.Region(top.begin_shapes_rec_touching(layout.layer(*number), near))
    return found & db.Region(near)


def antenna_diode(landing, metal):
    # The place in the landing nearest its centre that keeps DIODE_KEEP from
    # every front-end shape. The diode is stacked up to the landing's lowest
    # metal, so it joins X before any metal above it is etched.
    x1, y1, x2, y2 = landing
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    steps = int((x2 - x1 - DIODE) / 2 / DIODE_STEP)
    places = sorted(((cx + i * DIODE_STEP, cy + j * DIODE_STEP)
                     for i in range(-steps, steps + 1) for j in range(-steps, steps + 1)),
                    key=lambda p: (p[0] - cx) ** 2 + (p[1] - cy) ** 2)
    for px, py in places:
        box = (snap(px - DIODE / 2), snap(py - DIODE / 2), snap(px + DIODE / 2), snap(py + DIODE / 2))
        if front_end(box, DIODE_KEEP).is_empty():
            break
    else:
        raise ValueError("antenna diode: no place in the rfin landing keeps %.2f um from the core" % DIODE_KEEP)

    # The dantenna goes without its diode marker (99/31). Magic's resistance
    # extraction, which the macro's rows use, crashes on the marked device,
    # while the kit's antenna deck counts any contacted diffusion on a net.
    # LVS then sees a plain n+ junction on X and no device.
    pcell("dantenna", {"w": um(DIODE), "l": um(DIODE), "addRecLayer": "f"}, box[0], box[1])
    stack("Metal1", metal, *box, grid=False)
    return box


def no_fill(leaves, wires, width, height):
    core = leaves[0]
    region = db.Region(db.Box(*[nm(v) for v in core.outline()]))
    for leaf in leaves:
        for number in [MIM] + RESISTORS:
            found = db.Region(leaf.cell.begin_shapes_rec(layout.layer(*number))).merged()
            found = found.transformed(db.Trans(db.Point(nm(leaf.x), nm(leaf.y))))
            region += found.sized(nm(FILL_MARGIN))
    for box in wires:
        region += db.Region(db.Box(*[nm(v) for v in box])).sized(nm(FILL_MARGIN))
    region = (region & db.Region(db.Box(0, 0, nm(width), nm(height)))).merged()
    for marker in (NO_METAL_FILL, NO_POLY_FILL):
        top.shapes(layout.layer(*marker)).insert(region)
    return region

# ----------------------------------------------------------------------------
# Macro
# ----------------------------------------------------------------------------

def build(folder):
    core, bias, ctrl = (Leaf(name, folder) for name in LEAVES)

    west_x = [STRAP * 2 + STRAP_GAP * 2 + PITCH * i for i in range(len(WEST))]
    core_x = snap(west_x[-1] + TRACK + BLOCK_GAP)
    core.place(core_x, MARGIN)
    c = core.outline()
    bias.place(core_x, c[3] + BLOCK_GAP)
    b = bias.outline()
    right = max(c[2], b[2])
    east_x = [snap(right + BLOCK_GAP + PITCH * i) for i in range(len(EAST))]

    # runs between the bias and the control block, one Metal2 row per line
    ctrl_lines = [net for net in WEST if net in ctrl.ports] + \
                 [net for net in CTRL_EAST if net in ctrl.ports]
    run_y = {net: snap(b[3] + BLOCK_GAP + RUN_PITCH * i) for i, net in enumerate(ctrl_lines)}
    ctrl.place(core_x, max(run_y.values()) + BLOCK_GAP)
    k = ctrl.outline()
    if max(run_y.values()) + 0.25 > k[1] - 1.5:
        raise ValueError("runs reach into the control block")
    width = snap(east_x[-1] + TRACK + BLOCK_GAP + STRAP * 2 + STRAP_GAP * 2)
    height = snap(k[3] + MARGIN)

    # west channel: stubs from the core's and the bias's west ports
    reach = {}
    for net, x in zip(WEST, west_x):
        ys = []
        for leaf in (core, bias):
            if net in leaf.ports:
                metal, box = leaf.port(net, "west")
                ys.append(stub(metal, box, box[0], x + TRACK))
        reach[net] = ys

    # east channel
    for net, x in zip(EAST, east_x):
        ys = []
        for leaf in (core, bias):
            if net in leaf.ports:
                metal, box = leaf.port(net, "east")
                ys.append(stub(metal, box, box[2], x))
        reach[net] = ys

    # control block's south ports down to their runs, then along to a track
    tracks = dict(zip(WEST, west_x))
    tracks.update(zip(EAST, east_x))
    for net in ctrl_lines:
        metal, box = ctrl.port(net, "south")
        cx = snap((box[0] + box[2]) / 2)
        y = run_y[net]
        # down on the port's own metal out of the block before the first via,
        # since the block's rails lie close above its ports
        drop = snap(k[1] - 1.0)
        rect(metal, box[0], drop - 0.25, box[2], box[3])
        if metal != "Metal3":
            stack(metal, "Metal3", cx - TRACK / 2, drop - 0.25, cx + TRACK / 2, drop + 0.25, grid=False)
        rect("Metal3", cx - TRACK / 2, y - 0.25, cx + TRACK / 2, drop + 0.25)
        stack("Metal2", "Metal3", cx - TRACK / 2, y - 0.25, cx + TRACK / 2, y + 0.25, grid=False)
        x = tracks[net]
        rect("Metal2", min(x, cx), y - 0.2, max(x + TRACK, cx), y + 0.2)
        stack("Metal2", "Metal3", x, y - 0.25, x + TRACK, y + 0.25, grid=False)
        reach[net].append(y)

    for net in WEST + EAST:
        if len(reach[net]) < 2:
            raise ValueError("line %s reaches %d leaf" % (net, len(reach[net])))
        track(tracks[net], min(reach[net]), max(reach[net]))

    # rfout straight out of the west edge
    metal, box = core.port("rfout", "west")
    rfout = rect(metal, 0.0, box[1], box[0], box[3])
    pin("rfout", metal, 0.0, box[1], 2.0, box[3])

    # rfin up to TopMetal2 east of the core's port, then out of the east edge
    metal, box = core.port("rfin")
    x1, y1 = snap(box[2] - 0.3), snap((box[1] + box[3]) / 2 - RF_WIDTH / 2)
    landing = (x1, y1, x1 + RF_WIDTH, y1 + RF_WIDTH)
    for level in METALS[METALS.index(metal) + 1:]:
        clear_of(core, level, landing, "rfin landing")
    clear_of(core, metal, landing, "rfin landing", own=((box[0] + box[2]) / 2, (box[1] + box[3]) / 2))
    antenna_diode(landing, metal)
    stack(metal, "TopMetal2", *landing, grid=False)

    # TopMetal1 from the landing straight to the core's X strap on C2B, so
    # that C2's current does not run along the narrow X line under M1
    west = snap(core.x + X_STRAP_X)
    point = (core.x + X_STRAP_X + 0.5, core.y + X_STRAP_Y)
    if not any(p.inside(db.Point(nm(point[0]), nm(point[1])))
               for p in core.shapes("TopMetal1", (point[0], point[1], point[0], point[1]))):
        raise ValueError("X link: no TopMetal1 of the core at (%.2f, %.2f)" % point)
    link = (west, landing[1], landing[0] + 0.5, landing[3])
    clear_of(core, "TopMetal1", link, "X link", own=point)
    rect("TopMetal1", *link)
    rfin = rect("TopMetal2", landing[0], landing[1], width, landing[3])
    pin("rfin", "TopMetal2", width - 3.0, landing[1], width, landing[3])

    # pd, fs and lp straight out of the north edge
    for net, inner in (("pd", "pd_in"), ("fs", "fs_in"), ("lp", "lp_in")):
        metal, box = ctrl.port(inner, "north")
        rect(metal, box[0], box[1], box[2], height)
        pin(net, metal, box[0], height - 1.0, box[2], height)

    # supply straps on both sides, vss outermost
    straps = {
        "vss": [(0.0, STRAP), (width - STRAP, width)],
        "vdd": [(STRAP + STRAP_GAP, 2 * STRAP + STRAP_GAP),
                (width - 2 * STRAP - STRAP_GAP, width - STRAP - STRAP_GAP)],
    }
    # Each strap is a pin over its whole length. The extraction ties a supply
    # where its labels are, so each strap is labelled at both ends, not in
    # its middle, far from the core.
    pins = top.shapes(layout.layer(LAYERS["TopMetal1"][0], PIN))
    for net, spans in straps.items():
        for x1, x2 in spans:
            rect("TopMetal1", x1, 0.0, x2, height)
            pins.insert(db.Box(nm(x1), 0, nm(x2), nm(height)))
            for y in (1.0, height - 1.0):
                pins.insert(db.Text(net, db.Trans(nm((x1 + x2) / 2), nm(y))))

    # vss apron under the core, from strap to strap
    # It widens the core's bottom rail, which carries M1's and the follower's
    # return, on every metal up to Metal5 and on TopMetal2, which passes over
    # the vdd straps. It joins the rail in plain metal, since the core places
    # its cuts on a grid of its own.
    c = core.outline()
    low, high = 0.5, snap(c[1] - 0.4)
    for x1, x2 in straps["vss"]:
        stack("Metal1", "TopMetal2", x1, low, x2, high, grid=False)
    inner = (2 * STRAP + STRAP_GAP + 2.0, width - 2 * STRAP - STRAP_GAP - 2.0)
    stack("Metal1", "Metal5", STRAP + 0.5, low, width - STRAP - 0.5, high, grid=False)
    stack("Metal5", "TopMetal2", inner[0], low, inner[1], high, grid=False)
    for level in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"):
        rect(level, 0.0, low, width, high)
    for level in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        rect(level, c[0], high, c[2], c[1] + 1.0)

    # every leaf's rails out to the straps of their net
    for leaf in (core, bias, ctrl):
        for net, spans in straps.items():
            bands = {}
            for metal, b in leaf.ports[net]:
                box = (leaf.x + b.left, leaf.y + b.bottom, leaf.x + b.right, leaf.y + b.top)
                bands.setdefault((snap(box[1]), snap(box[3])), box)
            for box in bands.values():
                if box[3] - box[1] < 1.6:
                    raise ValueError("%s: %s port is %.2f um high" % (leaf.cell.name, net, box[3] - box[1]))
                rail(leaf, net, spans, box)

    # TopMetal2 over the west straps
    # The core's ground and supply reach the macro's pins along these straps,
    # and rfin leaves on TopMetal2 over the east ones, which keep TopMetal1
    # alone. On vss it runs the whole height, and its cuts fill the
    # stretches that the rails' own cuts leave free. On vdd it stops short of
    # the vss rails that cross it on TopMetal2, and keeps TM2_WIDE_SPACE
    # from the vss line, the kit's space beside a TopMetal2 line wider than
    # 5 um over a run of more than 50 um (TM2.bR), so it is 5 um wide.
    x1, x2 = straps["vss"][0]
    rect("TopMetal2", x1, 0.0, x2, height)
    for low, high in free(x1, x2, height, "TopVia2", 1.06):
        cuts("TopVia2", x1 + 0.5, low, x2 - 0.5, high, grid=False)
    x1, x2 = straps["vdd"][0]
    x1 = max(x1, straps["vss"][0][1] + TM2_WIDE_SPACE)
    for low, high in free(x1, x2, height, "TopMetal2", 2.0):
        rect("TopMetal2", x1, low, x2, high)
        if high - low > 2.0:
            cuts("TopVia2", x1 + 0.5, low + 0.5, x2 - 0.5, high - 0.5, grid=False)

    no_fill((core, bias, ctrl), (rfout, rfin, link), width, height)
    return core, bias, ctrl


def free(x1, x2, height, name, space):
    # stretches of a strap that the shapes of one layer already on it leave
    # free, each at least 0.9 um long
    taken = sorted((b.bottom / 1000, b.top / 1000)
                   for b in (s.bbox() for s in top.shapes(layer[name]).each())
                   if b.right > nm(x1) and b.left < nm(x2))
    stretches, y = [], 0.5
    for low, high in taken + [(height - 0.5 + space, height)]:
        if low - space - y >= 0.9:
            stretches.append((snap(y), snap(low - space)))
        y = max(y, high + space)
    return stretches


if __name__ == "__main__":
    output = sys.argv[1]
    build(os.path.dirname(output) or ".")
    layout.write(output)
