# ============================================================================
# lna_ctrl.py  --  drawn control block of kerf-lna
# ============================================================================

import os
import sys

import klayout.db as db

from shapes import CUT_SIZES, Mos, cuts, layout, nm, ntap, port, ptap, rect, snap, stack, start

top = start("lna_ctrl")

STDCELLS = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# ----------------------------------------------------------------------------
# Cells and devices, from cells/lna_ctrl.spice
# ----------------------------------------------------------------------------

# kit cells in one row, west to east
#   instance  cell             A         X or Y
ROW = [
    ("XBLP",  "sg13g2_buf_1",  "lp_in",  "lp"),
    ("XILP",  "sg13g2_inv_1",  "lp",     "lp_b"),
    ("XBFS",  "sg13g2_buf_2",  "fs_in",  "fs"),
    ("XIFS",  "sg13g2_inv_2",  "fs",     "fs_b"),
    ("XBPD",  "sg13g2_buf_2",  "pd_in",  "pd"),
    ("XIPD",  "sg13g2_inv_2",  "pd",     "pd_b"),
]

# Via1 centres on the kit's pin shapes, and each cell's width
#                   width   A (x, y)          output (x, y)
CELLS = {
    "sg13g2_buf_1": (1.92,  (0.480, 2.095),   (1.450, 2.600)),
    "sg13g2_buf_2": (2.40,  (1.945, 1.680),   (0.950, 1.685)),
    "sg13g2_inv_1": (1.44,  (0.455, 1.685),   (0.970, 1.000)),
    "sg13g2_inv_2": (1.92,  (0.445, 1.685),   (1.230, 1.685)),
}

# power-down clamps, west to east
#          kind     w (um)   l (um)   ng   drain    gate
CLAMPS = [
    ("XCCS",  "nmos",   1.0,     0.13,    1,   "vcas",  "pd"),
    ("XCB2",  "nmos",   2.0,     0.13,    1,   "vb2",   "pd"),
    ("XCBP",  "pmos",   2.0,     0.13,    1,   "vbp",   "pd_b"),
    ("XCBP2", "pmos",   4.0,     0.13,    1,   "vbp2",  "pd_b"),
]

# ----------------------------------------------------------------------------
# Dimensions
# ----------------------------------------------------------------------------

TRACK = 0.26        # Metal2 tracks from the kit's pins

# heights in the row's own frame, its vss rail on y = 0
ROW_HEIGHT = 3.78
SOUTH      = -4.0   # outline, south ports from here
VSS_BAR    = (-3.0, -1.0)
PD_B_LINE  = (0.04, 0.40)
LINK_LINE  = (2.80, 3.16)
VDD_BAR    = (4.6, 6.6)
NORTH      = 7.6    # outline, north ports up to here


# ----------------------------------------------------------------------------
# Kit cells and PCells
# ----------------------------------------------------------------------------

def cut(name, x, y):
    size = CUT_SIZES[name][0]
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, False, nm(x), nm(y))))


library = db.Layout()
library.read(STDCELLS)


def kit_cell(name):
    # copied once from the kit's GDS, never redrawn
    if not layout.has_cell(name):
        layout.create_cell(name).copy_tree(library.cell(name))
    return layout.cell(layout.cell_by_name(name))


class Clamp(Mos):
    # one finger: strip 0 is the source, strip 1 the drain

    def __init__(self, kind, x, y, finger, length):
        super().__init__(kind, x, y, finger, length, 1)

    def gate(self, side):
        # Metal2 wider than the bar, to hold a Via2 from the pd lines
        bar = super().gate(side, metal="Metal1")
        c = self.gate_centre(0)
        cut("Via1", c, self.out(side, 0.38))
        rect("Metal2", c - 0.23, bar[1], c + 0.23, bar[3])
        return c

    def drain(self, y1, y2):
        # Via1 on the drain strip, Metal2 out to a track east of the device
        c = self.strip(1)
        rect("Metal1", c - 0.105, y1, c + 0.105, y2)
        cuts("Via1", c - 0.095, y1 + 0.05, c + 0.095, y2 - 0.05, grid=False)
        x1 = snap(self.x + self.width + 0.3)
        rect("Metal2", c - 0.155, y1, x1 + 0.4, y2)
        return x1


# ----------------------------------------------------------------------------
# Row of kit cells
# ----------------------------------------------------------------------------

def draw_row():
    # Every pin gets a Metal2 track: block inputs run north, outputs south,
    # and nets used inside the block also rise to the link line.
    tracks = {}
    x = 0.0
    for instance, name, net_in, net_out in ROW:
        width, pin_in, pin_out = CELLS[name]
        place(kit_cell(name), x, 0.0)
        for net, (px, py), role in ((net_in, pin_in, "in"), (net_out, pin_out, "out")):
            tracks.setdefault(net, []).append((snap(x + px), py, role))
        x += width
    return tracks, x


def route_row(tracks, ports_south):
    links = {}
    for net, pins in tracks.items():
        for x, y, role in pins:
            cut("Via1", x, y)
            low, high = y - 0.15, y + 0.15
            if net.endswith("_in"):
                high = NORTH - 1.0
            if net in ports_south and role == "out":
                low = SOUTH + 1.0
            if len(pins) > 1:
                high = max(high, LINK_LINE[1])
                cut("Via2", x, (LINK_LINE[0] + LINK_LINE[1]) / 2)
                links.setdefault(net, []).append(x)
            rect("Metal2", x - TRACK / 2, low, x + TRACK / 2, high)
    for net, xs in links.items():
        links[net] = rect("Metal3", min(xs) - 0.15, LINK_LINE[0], max(xs) + 0.15, LINK_LINE[1])
    return links


# ----------------------------------------------------------------------------
# Power-down clamps
# ----------------------------------------------------------------------------

def draw_clamps(x0):
    # NMOS hang from the link line, gates on top; PMOS stand on the pd_b
    # line, gates below. Each drain leaves by a Metal2 track to its east.
    devices = {}
    x = x0
    for instance, kind, width, length, ng, drain, gate in CLAMPS:
        line = {"nmos": "pd", "pmos": "pd_b"}[kind]
        if ng != 1 or gate != line:
            raise ValueError("%s: only one finger gated by %s is drawn" % (instance, line))
        if kind == "pmos" and all(d[0].kind == "nmos" for d in devices.values()):
            x = snap(x + 0.6)
        if kind == "nmos":
            m = Clamp(kind, x, LINK_LINE[0] - 0.20 - width, width, length)
            c = m.gate("top")
            band = (m.y + 0.25, m.y + min(0.85, width - 0.25))
        else:
            m = Clamp(kind, x, PD_B_LINE[0] + 0.56, width, length)
            c = m.gate("bottom")
            band = (m.top - min(0.85, width - 0.25), m.top - 0.25)
        track = m.drain(*band)
        devices[instance] = (m, c, track, band)
        x = track + 0.4 + 0.4
    return devices, x - 0.4


# ----------------------------------------------------------------------------
# Floorplan and wiring
# ----------------------------------------------------------------------------

def draw_block():
    tracks, row_end = draw_row()
    south = [net_out for instance, name, net_in, net_out in ROW]
    links = route_row(tracks, south)

    devices, east = draw_clamps(row_end + 1.6)
    east = snap(east + 0.2)
    nmos = [d for d in devices.values() if d[0].kind == "nmos"]
    pmos = [d for d in devices.values() if d[0].kind == "pmos"]

    # pd on to the NMOS gates, pd_b from its track to the PMOS gates
    pd = links["pd"]
    rect("Metal3", pd[0], pd[1], nmos[-1][1] + 0.15, pd[3])
    for m, c, track, band in nmos:
        cut("Via2", c, (LINK_LINE[0] + LINK_LINE[1]) / 2)
    pd_b = tracks["pd_b"][0][0]
    line_y = (PD_B_LINE[0] + PD_B_LINE[1]) / 2
    rect("Metal3", pd_b - 0.15, PD_B_LINE[0], pmos[-1][1] + 0.15, PD_B_LINE[1])
    cut("Via2", pd_b, line_y)
    for m, c, track, band in pmos:
        cut("Via2", c, line_y)

    # clamp drains down to the south edge
    for instance, kind, width, length, ng, drain, gate in CLAMPS:
        m, c, track, band = devices[instance]
        rect("Metal2", track, SOUTH + 1.0, track + 0.4, band[1] + 0.4)
        south.append(drain)
        tracks[drain] = [(track + 0.2, None, "out")]

    # substrate tie under the NMOS, in the vss bar
    strap = (row_end + 0.3, row_end + 1.0)
    sub = ptap(strap[0], VSS_BAR[0] + 0.5, nmos[-1][0].x + nmos[-1][0].width - strap[0], 1.0)
    for m, c, track, band in nmos:
        m.extend("S", "bottom", sub[3])
    stack("Metal1", "Metal3", sub[0], sub[1], strap[1] + 0.5, sub[3], grid=False)

    # well tie over the PMOS, in the vdd bar
    first, last = pmos[0][0], pmos[-1][0]
    well = ntap(first.x, VDD_BAR[0] + 0.4, last.x + last.width - first.x, 1.0)
    for m, c, track, band in pmos:
        m.extend("S", "top", well[1])
    stack("Metal1", "Metal3", *well, grid=False)
    rect("NWell", first.x - 0.31, PD_B_LINE[0] - 0.2, last.x + last.width + 0.31, well[3] + 0.46)

    # row rails out to the straps east of the row, then up to the bars
    rect("Metal1", row_end - 0.5, -0.22, strap[1], 0.22)
    rect("Metal1", strap[0], sub[1], strap[1], 0.22)
    rect("Metal1", row_end - 0.5, ROW_HEIGHT - 0.22, strap[1], ROW_HEIGHT + 0.22)
    rect("Metal1", strap[0], ROW_HEIGHT - 0.22, strap[1], VDD_BAR[1])
    stack("Metal1", "Metal3", strap[0], VDD_BAR[0], strap[1], VDD_BAR[1], grid=False)

    # supply bars across the block
    west = -0.24
    port("vss", "Metal3", west, VSS_BAR[0], east, VSS_BAR[1])
    port("vdd", "Metal3", west, VDD_BAR[0], east, VDD_BAR[1])

    # signal ports, north and south
    for net, pins in tracks.items():
        x = [x for x, y, role in pins if role == ("in" if net.endswith("_in") else "out")][0]
        if net.endswith("_in"):
            port(net, "Metal2", x - 0.2, NORTH - 1.0, x + 0.2, NORTH)
        elif net in south:
            port(net, "Metal2", x - 0.2, SOUTH, x + 0.2, SOUTH + 1.0)


if __name__ == "__main__":
    draw_block()
    layout.write(sys.argv[1])
