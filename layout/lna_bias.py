# ============================================================================
# lna_bias.py  --  drawn bias block of kerf-lna from SG13G2 PCells
# ============================================================================

import math
import os
import re
import sys

from shapes import (Mos, cuts, layout, ntap, pcell, port, ptap, rect, snap, stack, start,
                    transform, um, via)

top = start("lna_bias")

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "lna_bias.spice")

# ----------------------------------------------------------------------------
# Devices, from cells/lna_bias.spice
# ----------------------------------------------------------------------------

# MOS: total width and fingers as in the netlist, split into parts PCell
# instances that LVS merges again. Bodies are vss and vdd.
#           kind     w (um)   l (um)  ng   parts  gate     drain    source
MOS = {
    "MN1":  ("nmos",    8.0,   1.0,    4,   2,    "nb",    "nb",    "vss"),
    "MN2":  ("nmos",   32.0,   1.0,   16,   4,    "nb",    "pb",    "sb"),
    "MLS":  ("nmos",  160.0,   0.13,  32,   1,    "lp_b",  "sl",    "vss"),
    "MP1":  ("pmos",   16.0,   1.0,    8,   2,    "pb",    "pb",    "vdd"),
    "MP2":  ("pmos",   16.0,   1.0,    8,   2,    "pb",    "nb",    "vdd"),
    "MS1":  ("pmos",    0.5,  16.0,    1,   1,    "pd",    "st",    "vdd"),
    "MS2":  ("nmos",   24.0,   0.13,   3,   1,    "nb",    "st",    "vss"),
    "MS3":  ("nmos",    1.0,   0.5,    1,   1,    "st",    "pb",    "vss"),
    "MQ1":  ("pmos",    2.0,   0.13,   1,   1,    "pd_b",  "pb",    "vdd"),
    "MQ2":  ("nmos",    2.0,   0.13,   1,   1,    "pd",    "nb",    "vss"),
    "MQ3":  ("nmos",    1.0,   0.13,   1,   1,    "pd",    "st",    "vss"),
    "MO2":  ("pmos",   96.0,   1.0,   48,   8,    "pb",    "vb2",   "vdd"),
    "MO3":  ("pmos",   20.0,   1.0,   10,   1,    "pb",    "vbp2r", "vdd"),
    "MOC":  ("pmos",   32.0,   1.0,   16,   4,    "pb",    "vcas",  "vdd"),
    "MNC":  ("nmos",    1.0,   0.13,   1,   1,    "vcas",  "vcas",  "sc"),
    "MCS":  ("nmos",   96.0,   0.13,  16,   1,    "lp_b",  "sc",    "vss"),
    "MON":  ("nmos",   18.0,   1.0,    8,   2,    "nb",    "vbpr",  "vss"),
    "MONL": ("nmos",    9.0,   1.0,    4,   1,    "nb",    "vbpr",  "sml"),
    "MML":  ("nmos",    4.0,   0.13,   1,   1,    "lp",    "sml",   "vss"),
    "MB3P": ("pmos",    2.0,   0.13,   1,   1,    "pd",    "vb3",   "vdd"),
    "MB3N": ("nmos",    1.0,   0.13,   1,   1,    "pd",    "vb3",   "vss"),
}

# Resistors: rsil is folded into series segments that share the length, and
# each extra segment adds two contact ends (9 ohm at 0.5 um). R_B (RBS, RBP
# and the listen segment RLS, RLP) is therefore drawn straight.
#           kind     w (um)   l (um)  segments  ends
RES = {
    "RBS":  ("rsil",    0.5,  61.9,    1,       "sb",    "sb2"),
    "RBP":  ("rppd",    2.0,  11.34,   1,       "sb2",   "sl"),
    "RLS":  ("rsil",    0.5,  55.7,    1,       "sl",    "sl2"),
    "RLP":  ("rppd",    2.0,  10.26,   1,       "sl2",   "vss"),
    "RCS":  ("rsil",    0.5,  80.0,    2,       "sc",    "vss"),
    "RF2":  ("rsil",    0.5,  70.0,    2,       "vbp2r", "vbp2"),
}

# Matched rows, left to right, one letter a PCell instance and D a dummy.
# Every order is its own mirror image, so each device has its centroid in
# the middle of its row.
ROWS = {
    "MN":  ("DBABBABD",            {"A": "MN1", "B": "MN2"}),
    "MON": ("DOLOD",               {"O": "MON", "L": "MONL"}),
    "MP":  ("DOCPOQOCOTOCOQOPCOD", {"P": "MP1", "Q": "MP2", "O": "MO2", "T": "MO3", "C": "MOC"}),
}

# NMOS band and PMOS band, west to east
NBAND = ["MCS", "MNC", "MML", "MON", "MS2", "MS3", "MQ3", "MQ2", "MB3N", "MN", "MLS"]
PBAND = ["MP", "MS1", "MQ1", "MB3P"]

# ----------------------------------------------------------------------------
# Dimensions
# ----------------------------------------------------------------------------

WIDTH  = 204.0      # the core's width, since the block stands on it
GAP    = 0.50       # between PCell instances in a row
SPACE  = 1.50       # between devices of a band
RAIL   = 2.50       # vss and vdd rails
TRACK  = 0.40       # channel tracks (Metal4) and risers (Metal3)
PITCH  = 0.90       # channel track pitch
DROP   = 0.60       # Metal5 drops into the channel
CLEAR  = 0.30       # between risers of different nets
WEST   = 6.00       # the control drops run west of the PMOS well


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def centre(box):
    return snap((box[0] + box[2]) / 2)


# ----------------------------------------------------------------------------
# Table against the schematic
# ----------------------------------------------------------------------------

def read_schematic():
    devices = {}
    for line in open(SCHEMATIC):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        params = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
        nodes = [f for f in fields[1:] if "=" not in f]
        devices[fields[0][1:].upper()] = (nodes[:-1], nodes[-1], params)
    return devices


def check_table():
    # every device of the netlist once, with its nets and sizes
    devices = read_schematic()
    drawn = set(MOS) | set(RES)
    if drawn != set(devices):
        raise ValueError("table and schematic differ in %s" % sorted(drawn ^ set(devices)))
    for name, (kind, w, l, ng, parts, gate, drain, source) in MOS.items():
        nodes, model, p = devices[name]
        body = "vss" if kind == "nmos" else "vdd"
        wanted = ([drain, gate, source, body], "sg13_lv_" + kind, (w, l, ng))
        found = (nodes, model, (float(p["w"]), float(p["l"]), int(p.get("ng", 1))))
        if wanted != found:
            raise ValueError("%s: table %s, schematic %s" % (name, wanted, found))
    for name, (kind, w, l, segments, a, b) in RES.items():
        nodes, model, p = devices[name]
        if (nodes, model, float(p["w"]), float(p["l"])) != ([a, b, "vss"], kind, w, l):
            raise ValueError("%s differs from the schematic" % name)


def check_order(order, letters):
    finger = {mos_part(name)[1:3] for name in letters.values()}
    if len(finger) != 1:
        raise ValueError("%s mixes fingers %s" % (order, sorted(finger)))
    for letter, name in letters.items():
        if order.count(letter) != MOS[name][4]:
            raise ValueError("%s holds %d parts of %s, the table %d"
                             % (order, order.count(letter), name, MOS[name][4]))
    if order[0] != "D" or order != order[::-1]:
        raise ValueError("%s is not its own mirror image between dummies" % order)


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

class Channel:
    # Metal4 tracks between the two bands, one for each net. Risers come up
    # from the NMOS band and down from the PMOS band in Metal3, drops come
    # down from the passives in Metal5.

    def __init__(self):
        self.risers = []    # net, x1, x2, bar, side
        self.drops = []     # net, x1, x2, y top
        self.reach = {}     # net, x the track must run to

    def free(self, net, lo, hi, prefer, side):
        # the place nearest prefer clear of other nets' risers: of both bands
        # if there is one, else of its own band only
        def clear(x, others):
            return all(x + TRACK + CLEAR <= r[1] or x >= r[2] + CLEAR
                       for r in others if r[0] != net)
        steps = int((hi - lo - TRACK) / 0.05 + 1e-6)
        places = sorted((snap(lo + 0.05 * k) for k in range(steps + 1)),
                        key=lambda x: abs(x + TRACK / 2 - prefer))
        for others in (self.risers, [r for r in self.risers if r[4] == side]):
            for x in places:
                if clear(x, others):
                    return x
        raise ValueError("%s: no room for a riser between %.2f and %.2f" % (net, lo, hi))

    def riser(self, net, lo, hi, prefer, bar, side):
        x = self.free(net, lo, hi, prefer, side)
        self.risers.append((net, x, x + TRACK, bar, side))
        return x

    def drop(self, net, x1, y_top):
        self.drops.append((net, x1, x1 + DROP, y_top))

    def order(self):
        # An NMOS riser that shares its x with a PMOS riser of another net
        # needs its track below that one. Nets of the NMOS band alone go low.
        nets = sorted({r[0] for r in self.risers} | {d[0] for d in self.drops})
        below = {net: set() for net in nets}
        for n in (r for r in self.risers if r[4] == "n"):
            for p in (r for r in self.risers if r[4] == "p"):
                if n[0] != p[0] and n[1] < p[2] + CLEAR and p[1] < n[2] + CLEAR:
                    below[p[0]].add(n[0])
        weight = {net: (any(r[0] == net and r[4] == "p" for r in self.risers)
                        or any(d[0] == net for d in self.drops),
                        not any(r[0] == net and r[4] == "n" for r in self.risers), net)
                  for net in nets}
        placed = []
        while len(placed) < len(nets):
            ready = [n for n in nets if n not in placed and below[n] <= set(placed)]
            if not ready:
                raise ValueError("channel: crossing risers form a loop among %s"
                                 % sorted(set(nets) - set(placed)))
            placed.append(min(ready, key=weight.get))
        return placed

    def draw(self, y0):
        tracks = {}
        for index, net in enumerate(self.order()):
            y1 = snap(y0 + index * PITCH)
            tracks[net] = (y1, y1 + TRACK)
        for net, (y1, y2) in tracks.items():
            xs = [r[1] for r in self.risers if r[0] == net] + [d[1] for d in self.drops if d[0] == net]
            xe = [r[2] for r in self.risers if r[0] == net] + [d[2] for d in self.drops if d[0] == net]
            if net in self.reach:
                xs.append(self.reach[net])
                xe.append(self.reach[net])
            rect("Metal4", min(xs), y1, max(xe), y2)
        for net, x1, x2, bar, side in self.risers:
            y1, y2 = tracks[net]
            if side == "n":
                rect("Metal3", x1, bar[1], x2, y2)
            else:
                rect("Metal3", x1, y1, x2, bar[3])
            via("Via2", x1, x2, bar[1], bar[3])
            via("Via3", x1, x2, y1, y2)
        for net, x1, x2, y_top in self.drops:
            y1, y2 = tracks[net]
            rect("Metal5", x1, y1, x2, y_top)
            via("Via4", x1, x2, y1, y2)
        self.check()
        return tracks

    def check(self):
        # risers of different nets must not touch where both run
        for i, a in enumerate(self.risers):
            for b in self.risers[i + 1:]:
                if a[0] != b[0] and a[4] == b[4] and a[1] < b[2] + 0.21 and b[1] < a[2] + 0.21:
                    raise ValueError("risers of %s and %s touch at x = %.2f" % (a[0], b[0], a[1]))
        drops = sorted(self.drops, key=lambda d: d[1])
        for a, b in zip(drops, drops[1:]):
            if b[1] < a[2] + 0.3:
                raise ValueError("drops of %s and %s touch at x = %.2f" % (a[0], b[0], b[1]))


channel = Channel()


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

def mos_part(name):
    # the finger width as the PCell draws it, cut down to the grid
    kind, width, length, ng, parts = MOS[name][:5]
    if ng % parts:
        raise ValueError("%s: %d fingers do not split into %d parts" % (name, ng, parts))
    return kind, math.floor(width / ng * 200 + 1e-6) / 200, length, ng // parts


# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------

class Band:
    # Devices with their gates toward the channel and their drain and source
    # bars on the far side, the source bar outermost. Supply sources link to
    # the band's supply line; every other terminal gets a riser.

    def __init__(self, kind, edge, supply_line):
        self.kind, self.edge, self.line = kind, edge, supply_line
        self.side = "n" if kind == "nmos" else "p"
        self.supply = "vss" if kind == "nmos" else "vdd"
        self.toward = "top" if kind == "nmos" else "bottom"
        self.away = "bottom" if kind == "nmos" else "top"
        sign = -1 if kind == "nmos" else 1
        self.levels = {"D": sorted((edge + sign * 0.35, edge + sign * 0.75)),
                       "S": sorted((edge + sign * 1.05, edge + sign * 1.45))}
        self.parts = []

    def place(self, name, x, finger=None, length=None, ng=None):
        if name is not None:
            kind, finger, length, ng = mos_part(name)
        y = self.edge if self.kind == "nmos" else self.edge - finger
        m = Mos(self.kind, x, y, finger, length, ng)
        self.parts.append(m)
        return m

    def bars(self, m, which):
        level = self.levels[which]
        m.extend(which, self.away, level[0] if self.kind == "nmos" else level[1])
        return m.band(which, *level)

    def link(self, bar):
        # source bar to the supply line
        if self.kind == "nmos":
            rect("Metal2", bar[0], self.line[1], bar[2], bar[3])
        else:
            rect("Metal2", bar[0], bar[1], bar[2], self.line[0])

    def pin(self, net, bar, lo, hi, prefer):
        x = channel.riser(net, lo, hi, prefer, bar, self.side)
        rect("Metal2", min(bar[0], x), bar[1], max(bar[2], x + TRACK), bar[3])
        return x

    def dummy(self, m):
        m.dummy(self.toward)
        level = self.levels["S"]
        m.extend("all", self.away, level[0] if self.kind == "nmos" else level[1])
        self.link(m.band("all", *level))

    def device(self, name, x):
        # one device alone, its risers side by side from its west edge on
        m = self.place(name, x)
        gate, drain, source = MOS[name][5:]
        pins = [("G", gate), ("D", drain)] + ([("S", source)] if source != self.supply else [])
        span = max(m.width, 0.2 + 0.8 * len(pins))
        bars = {"G": m.gate(self.toward), "D": self.bars(m, "D"), "S": self.bars(m, "S")}
        if source == self.supply:
            self.link(bars["S"])
        for which, net in pins:
            self.pin(net, bars[which], m.x, m.x + span, centre(bars[which]))
        return m.x + span

    def row(self, key, x):
        # a matched row: one gate line over the parts, a riser from every
        # drain and every source off the supply, two from the gate line
        order, letters = ROWS[key]
        check_order(order, letters)
        kind, finger, length, ng = mos_part(letters[order[1]])
        columns = []
        for letter in order:
            if letter == "D":
                m = self.place(None, x, finger, length, 2)
                self.dummy(m)
            else:
                m = self.place(letters[letter], x)
            columns.append((letter, m))
            x += m.width + GAP
        gates = [m.gate(self.toward) for letter, m in columns[1:-1]]
        line = rect("Metal2", gates[0][0], gates[0][1], gates[-1][2], gates[-1][3])
        gate_net = MOS[letters[order[1]]][5]
        for letter, m in columns[1:-1]:
            name = letters[letter]
            drain, source = MOS[name][6:]
            d = self.bars(m, "D")
            s = self.bars(m, "S")
            mid = m.x + m.width / 2
            if source == self.supply:
                self.link(s)
                self.pin(drain, d, m.x, m.x + m.width, mid)
            else:
                self.pin(drain, d, m.x, m.x + m.width, mid - 0.7)
                self.pin(source, s, m.x, m.x + m.width, mid + 0.7)
        first, last = columns[1][1], columns[-2][1]
        self.pin(gate_net, line, first.x - GAP, first.x + first.width, first.x - GAP / 2)
        self.pin(gate_net, line, last.x, last.x + last.width + GAP, last.x + last.width + GAP / 2)
        return x - GAP

    def draw(self, names, x):
        for name in names:
            x = (self.row(name, x) if name in ROWS else self.device(name, x)) + SPACE
        return x - SPACE


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------

# head contacts from the body end: near and far edge of the Metal1
HEADS = {"rsil": (0.07, 0.33), "rppd": (0.13, 0.43)}


def resistor(name, x, y, rotation=0):
    # the two end heads of the chain, each segment as long as the others
    kind, w, length, segments = RES[name][:4]
    x, y = snap(x), snap(y)
    l = math.floor(length / segments * 200 + 1e-6) / 200
    pitch = w + 1.0
    params = {"w": um(w), "l": um(l)}
    if kind == "rsil":
        params.update({"NumberOfSegments": segments, "SegmentConnection": "Serial",
                       "SegmentSpacing": um(pitch)})
    pcell(kind, params, x, y, rotation)
    near, far = HEADS[kind]
    last = (segments - 1) * pitch
    first = (0.02, -far, w - 0.02, -near)
    end = (last + 0.02, -far, last + w - 0.02, -near) if segments % 2 == 0 else \
          (last + 0.02, l + near, last + w - 0.02, l + far)
    return transform(rotation, x, y, first), transform(rotation, x, y, end)




def pad(x, y):
    # Metal1 to Metal5 under a head, centred on x, top at y
    return stack("Metal1", "Metal5", x - DROP / 2, y - 0.7, x + DROP / 2, y)


def head_down(head, x):
    # Metal1 from a head down to a pad at x, from which a drop can start
    rect("Metal1", min(head[0], x - DROP / 2), head[1] - 0.9, max(head[2], x + DROP / 2), head[3])
    return pad(x, head[1] - 0.2)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def draw_bands():
    # NMOS band on the vss rail, the channel, then the PMOS band in its well
    vss_line = (1.0, 4.0)
    n_edge = 6.0
    nband = Band("nmos", n_edge, vss_line)
    tallest_n = max(mos_part(n)[1] for n in MOS if MOS[n][0] == "nmos")
    ring_north = snap(n_edge + tallest_n + 1.3)
    channel_y = ring_north + 1.6

    # The PMOS band goes in first, so that NMOS risers can keep clear of its
    # risers. Its place follows from the track count, one track a net.
    nets = {MOS[n][i] for n in MOS for i in (5, 6, 7)} - {"vss", "vdd"}
    nets |= {net for r in RES.values() for net in r[4:]} - {"vss", "vdd", "sb2", "sl2"}
    tallest_p = max(mos_part(n)[1] for n in MOS if MOS[n][0] == "pmos")
    well_bottom = snap(channel_y + (len(nets) - 1) * PITCH + TRACK + 0.6)
    p_edge = snap(well_bottom + 0.31 + tallest_p + 0.7)
    vdd_line = (p_edge + 1.9, p_edge + 2.9)
    pband = Band("pmos", p_edge, vdd_line)
    p_start = WEST
    p_end = pband.draw(PBAND, p_start)
    n_end = nband.draw(NBAND, 3.0)
    if max(p_end, n_end) > WIDTH - 4.0:
        raise ValueError("bands %.1f and %.1f um long, %.1f um at most"
                         % (p_end, n_end, WIDTH - 4.0))

    # substrate ring around the NMOS band, vss line over its south side
    x1, x2 = 1.0, snap(n_end + 1.5)
    south = ptap(x1, 3.0, x2 - x1, 1.0)
    north = ptap(x1, ring_north, x2 - x1, 1.0)
    for x in (x1, x2 - 1.0):
        ptap(x, 4.5, 1.0, ring_north - 5.0)
        rect("Metal1", x + 0.08, south[1], x + 0.92, north[3])
    rect("Metal2", x1, vss_line[0], x2, vss_line[1])
    cuts("Via1", south[0] + 0.05, south[1] + 0.05, south[2] - 0.05, south[3] - 0.05)
    cuts("Via2", x1 + 0.05, vss_line[0] + 0.05, x2 - 0.05, RAIL - 0.05)

    # well and tie of the PMOS band, vdd line over the tie
    bottoms = [m.y for m in pband.parts]
    tap = ntap(p_start, vdd_line[0], p_end - p_start, 1.0)
    rect("Metal2", p_start, vdd_line[0], WIDTH - 0.5, vdd_line[1])
    cuts("Via1", tap[0] + 0.05, tap[1] + 0.05, tap[2] - 0.05, tap[3] - 0.05)
    well = rect("NWell", p_start - 0.5, min(bottoms) - 0.31, p_end + 0.5, vdd_line[1] + 0.4)
    rect("pSD", p_start - 0.18, min(bottoms) - 0.30, p_end + 0.18, p_edge + 0.30)
    if well[1] < well_bottom - 1e-6:
        raise ValueError("PMOS well %.2f um into the channel" % (well_bottom - well[1]))
    return {"channel_y": channel_y, "vdd_line": vdd_line, "well": well, "nets": nets}


def draw_rb(x, y):
    # R_B in two straight strips: RBS then RBP above, RLP then RLS below,
    # both ending on sl at the east; sb at the upper west end, vss at the
    # lower one
    upper, lower = y + 4.0, y + 1.0
    rbs = resistor("RBS", x, upper + 0.25, rotation=3)
    rbp = resistor("RBP", rbs[1][2] + 1.2 + 0.43, upper + 1.0, rotation=3)
    east = rbp[1][2]
    rls = resistor("RLS", east - RES["RLS"][2] - 0.33, lower + 0.25, rotation=3)
    rlp = resistor("RLP", rls[0][0] - 1.2 - RES["RLP"][2] - 0.43, lower + 1.0, rotation=3)

    # joints in Metal1
    rect("Metal1", rbs[1][0], rbs[1][1], rbp[0][2], rbs[1][3])
    rect("Metal1", rlp[1][0], rls[0][1], rls[0][2], rls[0][3])
    sl = rect("Metal1", rls[1][0], rls[1][1], east + 1.2, rbp[1][3])
    return {"sb": rbs[0], "sl": sl, "vss": rlp[0], "east": east + 1.2}


def draw_filters(x, y):
    # filter and replica resistors upright, both ends at the foot
    heads = {}
    for name in ("RCS", "RF2"):
        a, b = resistor(name, x, y + 1.5)
        heads[name] = (a, b)
        x = b[2] + 3.0
    return heads


def draw_block():
    bands = draw_bands()
    channel_y, vdd_line = bands["channel_y"], bands["vdd_line"]

    # R_B and the filters above the PMOS band
    y_f = snap(bands["well"][3] + 1.5)
    rb = draw_rb(78.0, y_f)
    filters = draw_filters(snap(rb["east"] + 14.0), y_f)
    height = snap(top.dbbox().top + 1.5 + RAIL)

    # rails
    stack("Metal3", "Metal5", 0.0, 0.0, WIDTH, RAIL)
    stack("Metal3", "Metal5", 0.0, height - RAIL, WIDTH, height)
    for x1 in (0.0, WIDTH - 2.0):
        port("vss", "Metal4", x1, 0.0, x1 + 2.0, RAIL)
        port("vdd", "Metal4", x1, height - RAIL, x1 + 2.0, height)

    # vdd down the east edge to the PMOS band's line
    stack("Metal3", "Metal4", WIDTH - 2.5, vdd_line[0], WIDTH - 0.5, height - RAIL)
    via("Via2", WIDTH - 2.5, WIDTH - 0.5, *vdd_line)

    # R_B: sb and sl into the channel, its foot down to the rail
    for net in ("sb", "sl"):
        head = rb[net]
        x = snap(head[0] - DROP - 0.4) if net == "sb" else snap(head[2] + 0.4)
        head_down(head, x + DROP / 2)
        channel.drop(net, x, head[1] - 0.2)
    head = rb["vss"]
    x = snap(head[0] - DROP - 0.4)
    head_down(head, x + DROP / 2)
    rect("Metal5", x, 0.0, x + DROP, head[1] - 0.2)

    # filters: each end to its own drop, vdd onto the vdd line, vss down to
    # the rail
    for name, (a, b) in filters.items():
        for head, net in zip((a, b), RES[name][4:]):
            x = snap(centre(head) - DROP / 2)
            head_down(head, x + DROP / 2)
            top_y = head[1] - 0.2
            if net == "vss":
                rect("Metal5", x, 0.0, x + DROP, top_y)
            elif net == "vdd":
                rect("Metal5", x, vdd_line[0], x + DROP, top_y)
                stack("Metal2", "Metal5", x, vdd_line[0], x + DROP, vdd_line[1])
            else:
                channel.drop(net, x, top_y)

    # controls: ports on the west edge in the upper half, drops into the channel
    for index, net in enumerate(("pd", "pd_b", "lp", "lp_b")):
        x = 0.6 + 1.0 * index
        y = snap(height / 2 + 6.0 + 2.0 * index)
        rect("Metal4", 0.0, y, x + DROP, y + 0.6)
        port(net, "Metal4", 0.0, y, 1.2, y + 0.6)
        via("Via4", x, x + DROP, y, y + 0.6)
        channel.drop(net, x, y + 0.6)

    # signal ports on the channel's tracks
    for net in ("vb2", "vcas", "vbp2r", "vbp2"):
        channel.reach[net] = 0.0
    for net in ("vbpr", "vb3"):
        channel.reach[net] = WIDTH
    tracks = channel.draw(channel_y)
    for net in ("vb2", "vcas", "vbp2r", "vbp2"):
        port(net, "Metal4", 0.0, tracks[net][0], 1.2, tracks[net][1])
    for net in ("vbpr", "vb3"):
        port(net, "Metal4", WIDTH - 1.2, tracks[net][0], WIDTH, tracks[net][1])

    if set(tracks) != bands["nets"]:
        raise ValueError("channel nets %s, table nets %s" % (sorted(tracks), sorted(bands["nets"])))


if __name__ == "__main__":
    check_table()
    draw_block()
    layout.write(sys.argv[1])
