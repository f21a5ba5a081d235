# ============================================================================
# lna_core.py  --  drawn core of kerf-lna from SG13G2 PCells
# ============================================================================

import math
import sys

from shapes import (Mos, cmim, cuts, layout, ntap, pcell, port, ptap, rect, snap, stack, start,
                    transform, um, via)

top = start("lna_core")

# ----------------------------------------------------------------------------
# Device sizes, from cells/lna_match.spice and cells/lna_cancel.spice
# ----------------------------------------------------------------------------

# MOS: total width and fingers as in the netlist. A device is drawn as parts
# PCell instances that share its fingers, and LVS merges them again.
#          kind     w (um)   l (um)   ng   parts
MOS = {
    "M1":   ("nmos",  150.0,   0.13,   30,   1),
    "M4":   ("pmos",  120.0,   0.13,   24,   1),
    "M2A":  ("nmos",  800.0,   0.13,  160,   8),
    "M2B":  ("nmos",  800.0,   0.13,  160,   8),
    "M2AR": ("nmos",   20.0,   0.13,    4,   2),
    "M2BR": ("nmos",   20.0,   0.13,    4,   2),
    "M2AQ": ("nmos",   20.0,   0.13,    4,   2),
    "M2BQ": ("nmos",   20.0,   0.13,    4,   2),
    "M3":   ("nmos",   60.0,   0.13,   12,   1),
    "M5":   ("pmos",  640.0,   0.13,  128,   8),
    "M5R":  ("pmos",   16.0,   0.13,    4,   2),
    "FS2N": ("nmos",    4.0,   0.13,    2,   1),
    "FS2P": ("pmos",    8.0,   0.13,    2,   1),
    "FS3N": ("nmos",    2.0,   0.13,    1,   1),
    "FS3P": ("pmos",    4.0,   0.13,    1,   1),
    "M4R":  ("pmos",    6.0,   0.13,    2,   1),
}

# rsil: total width and length as in the netlist. Series segments share the
# length and parallel segments the width. Each extra series segment adds two
# contact ends to the simulated value (9 ohm at 0.5 um), so only the long
# bias resistors are folded.
#          w (um)   l (um)   segments   joined
RES = {
    "RF":   ( 1.0,    35.2,     1,      "series"),
    "R4":   ( 5.0,    70.0,     1,      "series"),
    "R2":   ( 0.5,   284.0,     8,      "series"),
    "R3":   ( 0.5,   440.0,    10,      "series"),
    "R5":   (20.0,    56.0,     4,      "parallel"),
    "R5R":  ( 0.5,    56.0,     1,      "series"),
    "R4R":  ( 0.5,   140.0,     4,      "series"),
    "RF4":  ( 0.5,   140.0,     4,      "series"),
}

# cmim plates
#          w (um)   l (um)
CAP = {
    "C2A":  (63.0,    63.0),
    "C2B":  (63.0,    63.0),
    "C3":   (45.0,    45.0),
    "CCS":  (50.885,  78.0),
    "CF2A": (43.13,   78.0),
    "CF2B": (43.13,   78.0),
    "CF4":  (43.13,   78.0),
}

# bias-line capacitors in one band over the vdd rail, west to east
BAND = ("CCS", "CF2A", "CF2B", "CF4")

# Column order of the matched rows, left to right. A, R and Q are parts of
# M2A/M2B, M2AR/M2BR and M2AQ/M2BQ; M and R are parts of M5 and M5R; D is a
# dummy. Both orders are mirror images of themselves, so every device has its
# centroid in the middle of its row.
ORDER_M2 = "DAARAQAAQARAAD"
ORDER_M5 = "DMMRMMMMRMMD"

GAP = 0.50          # between PCell instances in a row


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

def mos_part(name):
    # the finger width as the PCell draws it, cut down to the grid
    kind, width, length, ng, parts = MOS[name]
    if ng % parts:
        raise ValueError("%s: %d fingers do not split into %d parts" % (name, ng, parts))
    return kind, math.floor(width / ng * 200 + 1e-6) / 200, length, ng // parts


def mos_width(name):
    kind, finger, length, ng = mos_part(name)
    return 0.30 + (0.38 + length) * ng


def dummy_width(name):
    return 0.30 + (0.38 + MOS[name][2]) * 2


def row_width(order, widths):
    return sum(widths[letter] for letter in order) + GAP * (len(order) - 1)


def tracks(col, count, width):
    # Metal3 tracks spread evenly over a column
    if count == 1:
        c = snap(col.x + col.width / 2)
        return [(c - width / 2, c + width / 2)]
    span = col.width - 0.6 - width
    starts = [snap(col.x + 0.3 + span * i / (count - 1)) for i in range(count)]
    return [(s, s + width) for s in starts]


def check_order(order, letters):
    for letter, name in letters.items():
        if order.count(letter) != MOS[name][4]:
            raise ValueError("%s holds %d parts of %s, the table %d"
                             % (order, order.count(letter), name, MOS[name][4]))


def clear(what, low, high):
    if low < high:
        raise ValueError("%s: %.2f um short" % (what, high - low))


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------

def rsil(name, x, y, rotation=0):
    # heads at the two ends of the chain, then the heads of every segment
    width, length, segments, joined = RES[name]
    x, y = snap(x), snap(y)
    if joined == "series":
        w, l = width, math.floor(length / segments * 200 + 1e-6) / 200
    else:
        w, l = math.floor(width / segments * 200 + 1e-6) / 200, length
    pitch = w + 1.0
    params = {"w": um(w), "l": um(l), "NumberOfSegments": segments,
              "SegmentConnection": "Serial" if joined == "series" else "Parallel",
              "SegmentSpacing": um(pitch)}
    pcell("rsil", params, x, y, rotation)
    heads = []
    for index in range(segments):
        left = index * pitch
        low = (left + 0.02, -0.33, left + w - 0.02, -0.07)
        high = (left + 0.02, l + 0.07, left + w - 0.02, l + 0.33)
        heads.append((transform(rotation, x, y, low), transform(rotation, x, y, high)))
    if joined == "parallel":
        end = heads[0][1]
    else:
        end = heads[-1][1] if segments % 2 else heads[-1][0]
    return heads[0][0], end, heads


# ----------------------------------------------------------------------------
# Matching stage: M1, R_F, M4
# ----------------------------------------------------------------------------

def draw_match(x0, y0):
    # X runs along the bottom of M1 to R_F, which rises beside M1 and M4
    kind, finger, length, ng = mos_part("M1")
    m1 = Mos(kind, x0, y0, finger, length, ng)
    m1.gate("bottom")
    m1.extend("D", "top", m1.top + 1.25)
    m1.band("S", m1.y + 0.25, m1.y + 2.25)

    # Y rail between M1 and M4
    rail = (m1.top + 0.25, m1.top + 1.25)
    strap_x = snap(m1.x + m1.width + 0.35)
    rect("Metal1", m1.strip(1) - 0.08, rail[0], strap_x + 1.0, rail[1])

    kind, finger, length, ng = mos_part("M4")
    m4 = Mos(kind, x0, m1.top + 1.55, finger, length, ng)
    m4.extend("D", "bottom", rail[0] + 0.5)
    s4_band = m4.band("S", m4.top - 2.25, m4.top - 0.25)
    vbp = m4.gate("top")
    well_tap = ntap(m4.x, m4.top + 1.0, m4.width, 1.0)
    rect("NWell", m4.x - 0.31, m4.y - 0.31, m4.x + m4.width + 0.31, well_tap[3] + 0.35)

    # R_F from the X line up beside the Y strap
    rf_low, rf_high, _ = rsil("RF", strap_x + 1.6, m1.y - 0.25)
    # two cuts on R_F's foot, since one Via1 alone adds about 20 ohm to R_F
    c = snap((rf_low[0] + rf_low[2]) / 2)
    for dx in (-0.24, 0.24):
        rect("Via1", c + dx - 0.095, m1.y - 0.545, c + dx + 0.095, m1.y - 0.355)
    x_line = rect("Metal2", m1.x - 2.4, m1.y - 0.56, rf_low[2] + 0.5, m1.y - 0.20)

    # Y strap in Metal3 from the rail to the top of R_F
    # It widens west over M4, since its resistance adds to R_F's.
    wide = strap_x - 2.65
    stack("Metal1", "Metal3", wide, rail[0], strap_x + 1.0, rail[1])
    head = (rf_high[1] - 0.15, rf_high[3] + 0.15)
    rect("Metal1", wide, head[0], rf_high[2], head[1])
    stack("Metal1", "Metal3", wide, head[0], strap_x + 1.0, head[1])
    rect("Metal3", wide, rail[0], strap_x + 1.0, head[1])
    y_strap = (strap_x, rail[0], strap_x + 1.0, head[1])

    # substrate tie under the X line
    # M1's sources come down to the vss sheet under the tie in Metal3 bridges
    # over the X line, and X comes down from TopMetal1 between them, so that
    # neither M1's source return nor its gate line is a narrow strip.
    sub_tap = ptap(m1.x, m1.y - 2.2, m1.width, 1.0)
    sheet_top = m1.y - 1.85
    x, end = m1.x + 0.2, m1.x + m1.width - 0.2
    while True:
        rect("Metal3", x, m1.y - 10.5, x + 1.0, m1.y + 2.25)
        via("Via2", x, x + 1.0, m1.y + 0.25, m1.y + 2.25)
        via("Via2", x, x + 1.0, m1.y - 10.5, sheet_top)
        if x + 1.3 + 1.3 + 0.3 + 1.0 > end:
            break
        stack("Metal2", "Metal3", x + 1.3, m1.y - 1.6, x + 2.6, m1.y - 0.2)
        stack("Metal3", "TopMetal1", x + 1.3, m1.y - 7.0, x + 2.6, m1.y - 0.2)
        x += 2.9

    return {"m1": m1, "m4": m4, "x_line": x_line, "y_strap": y_strap, "vbp": vbp,
            "s4_band": s4_band, "well_tap": well_tap, "sub_tap": sub_tap, "sheet_top": sheet_top}


# ----------------------------------------------------------------------------
# Common-source path: M2A under the cascode M2B, replicas among them
# ----------------------------------------------------------------------------

def draw_cascode(xc, yc):
    # Each column holds one part of a lower device under the same part of its
    # cascode, their drain and source strips joined by a Metal1 rail.
    lower = {"A": "M2A", "R": "M2AR", "Q": "M2AQ"}
    upper = {"A": "M2B", "R": "M2BR", "Q": "M2BQ"}
    check_order(ORDER_M2, lower)
    check_order(ORDER_M2, upper)
    parts = {letter: mos_part(name) for letter, name in lower.items()}
    for letter, name in upper.items():
        if mos_part(name) != parts[letter]:
            raise ValueError("%s must match %s finger for finger" % (name, lower[letter]))
    parts["D"] = ("nmos", parts["A"][1], parts["A"][2], 2)
    longest = max(p[1] for p in parts.values())
    shortest = min(p[1] for p in parts.values())

    # heights: lower parts stand on yc, upper parts hang from yt
    xc, yc = snap(xc), snap(yc)
    rail = (yc + longest + 0.25, yc + longest + 2.75)
    yt = rail[1] + 0.25 + longest
    band_a = (yc + 0.25, yc + min(3.00, shortest - 0.25))
    band_b = (yt - 2.25, yt - 0.25)
    vb2_low = (yc - 1.40, yc - 1.00)
    vb2_high = (yt + 0.90, yt + 1.30)
    vbp2r_line = (yt + 1.70, yt + 2.10)
    out_rail = (yt + 2.50, yt + 3.70)
    z2_line = (rail[0] + 0.10, rail[0] + 0.60)
    z2r_line = (rail[0] + 0.90, rail[0] + 1.35)
    z2q_line = (rail[0] + 1.80, rail[0] + 2.25)

    x = xc
    columns = []
    for letter in ORDER_M2:
        kind, f, l, ng = parts[letter]
        a = Mos(kind, x, yc, f, l, ng)
        b = Mos(kind, x, yt - f, f, l, ng)
        columns.append((letter, a, b))
        x += a.width + GAP
    x_end = x - GAP
    g2_stacks = []

    for letter, a, b in columns:
        x1, x2 = a.x, a.x + a.width
        if letter == "D":
            a.dummy("bottom")
            a.band("S", *band_a)
            b.dummy("top")
            b.band("all", b.y + 0.25, yt - 0.25)
            rect("Metal2", x1, band_a[0], x2, yt - 0.25)
            continue

        # lower part: gate at the bottom, drains up into the rail
        bar = a.gate("bottom")
        a.extend("D", "top", rail[0] + 0.5)
        a.band("S", *band_a)
        if letter == "A":
            for t1, t2 in tracks(a, 3, 1.0):
                g2_stacks.append(stack("Metal2", "Metal5", t1, bar[1], t2, bar[3]))
        else:
            c = snap((x1 + x2) / 2)
            rect("Metal2", c - 0.2, vb2_low[0], c + 0.2, bar[3])
            via("Via2", c - 0.2, c + 0.2, *vb2_low)

        # rail of the column, tied to the line of its kind
        rect("Metal1", a.strip(0) - 0.08, rail[0], a.strip(a.ng) + 0.08, rail[1])
        if letter == "A":
            cuts("Via1", a.strip(0), z2_line[0] + 0.05, a.strip(a.ng), z2_line[1] - 0.05)
        else:
            rect("Metal2", x1 + 0.1, z2r_line[0], x2 - 0.1, z2q_line[1])
            cuts("Via1", x1 + 0.15, z2r_line[0] + 0.05, x2 - 0.15, z2q_line[1] - 0.05)
            via("Via2", x1 + 0.15, x2 - 0.15, *(z2r_line if letter == "R" else z2q_line))

        # upper part: sources down into the rail, gate on top
        b.extend("S", "bottom", rail[1] - 0.5)
        band = b.band("D", *band_b)
        rect("Metal2", x1 + 0.1, band[1], x2 - 0.1, band[3])
        b.gate("top")
        if letter == "A":
            for t1, t2 in tracks(b, 5, 0.6):
                rect("Metal3", t1, band_b[0], t2, out_rail[1])
                via("Via2", t1, t2, *band_b)
                via("Via2", t1, t2, *out_rail)
        else:
            (t1, t2), = tracks(b, 1, 0.4)
            line = vb2_high if letter == "R" else vbp2r_line
            rect("Metal3", t1, band_b[0], t2, line[1])
            via("Via2", t1, t2, *band_b)
            via("Via3", t1, t2, *line)

    # lines along the rows
    def span(letter):
        cols = [a for l, a, b in columns if l == letter]
        return cols[0].x, cols[-1].x + cols[-1].width

    first, last = columns[1][2], columns[-2][2]
    stack("Metal2", "Metal5", xc - 2.2, band_a[0], x_end + 2.2, band_a[1])
    rect("Metal2", span("A")[0], z2_line[0], span("A")[1], z2_line[1])
    rect("Metal3", span("R")[0] + 0.1, z2r_line[0], span("R")[1] - 0.1, z2r_line[1])
    rect("Metal3", span("Q")[0] + 0.1, z2q_line[0], span("Q")[1] - 0.1, z2q_line[1])
    vcas = (first.gate_centre(0) - 0.13, yt + 0.20, last.gate_centre(last.ng - 1) + 0.13, yt + 0.56)
    rect("Metal2", vcas[0], yt + 0.20, vcas[2], yt + 1.90)
    rect("Metal4", xc - 3.2, vb2_high[0], span("R")[1], vb2_high[1])
    rect("Metal3", xc - 3.2, vb2_low[0], max(span("R")[1], span("Q")[1]), vb2_low[1])
    rect("Metal3", xc - 3.2, vb2_low[0], xc - 2.6, vb2_high[1])
    via("Via3", xc - 3.2, xc - 2.6, *vb2_high)
    stack("Metal1", "Metal2", xc - 0.3, out_rail[0], x_end + 0.3, out_rail[1])
    # Metal3 over the rail joins the M2B tracks' own cuts
    rect("Metal3", xc - 0.3, out_rail[0], x_end + 0.3, out_rail[1])

    # substrate tie under the rows, joined to the sources at both ends
    sub_tap = ptap(xc - 2.2, yc - 3.2, x_end - xc + 4.4, 1.0)
    for t1 in (xc - 2.2, x_end + 0.8):
        rect("Metal1", t1, yc - 3.2, t1 + 1.4, band_a[1])
        rect("Metal2", t1, yc - 3.2, t1 + 1.4, band_a[1])
        cuts("Via1", t1 + 0.05, yc - 3.05, t1 + 1.35, yc - 2.35)
        cuts("Via1", t1 + 0.05, band_a[0] + 0.05, t1 + 1.35, band_a[1] - 0.05)

    return {"columns": columns, "x_end": x_end, "yt": yt, "g2_stacks": g2_stacks,
            "vb2_low": vb2_low, "vb2_high": vb2_high, "vbp2r_line": vbp2r_line,
            "out_rail": out_rail, "vcas": vcas, "sub_tap": sub_tap, "band_a": band_a}


# ----------------------------------------------------------------------------
# PMOS source: M5 with M5R among its parts, R5 and R5R above
# ----------------------------------------------------------------------------

def draw_source(xm, rows):
    main, replica = mos_part("M5"), mos_part("M5R")
    check_order(ORDER_M5, {"M": "M5", "R": "M5R"})
    finger = main[1]
    parts = {"M": main, "R": replica, "D": ("pmos", finger, main[2], 2)}
    out_rail = rows["out_rail"]
    yp = out_rail[1] + 0.30
    ytop = yp + finger
    band_s = (ytop - 2.25, ytop - 0.25)
    well_tap_y = ytop + 1.0
    s5r_line = (ytop + 2.40, ytop + 2.80)
    s5_bus = (ytop + 3.20, ytop + 6.20)

    x = snap(xm)
    columns = []
    for letter in ORDER_M5:
        kind, f, l, ng = parts[letter]
        columns.append((letter, Mos(kind, x, yp, f, l, ng)))
        x += columns[-1][1].width + GAP
    x_end = x - GAP

    # R5R's s5r riser comes down over the row, so no s5 track may lie there
    xo = snap((columns[0][1].x + x_end) / 2 + RES["R5R"][1] / 2)
    riser = (xo - RES["R5R"][1] - 2.13, xo - RES["R5R"][1] - 1.13)

    for letter, m in columns:
        x1, x2 = m.x, m.x + m.width
        if letter == "D":
            bar = m.dummy("top")
            rect("Metal1", bar[0], bar[1], bar[2], well_tap_y + 0.5)
        elif letter == "M":
            m.extend("D", "bottom", out_rail[1] - 0.6)
            m.band("S", *band_s)
            rect("Metal2", x1 + 0.1, band_s[0], x2 - 0.1, band_s[1])
            bar = m.gate("top")
            slots = tracks(m, 7, 0.5)
            for t1, t2 in slots[1::2]:
                stack("Metal2", "Metal4", t1, bar[1], t2, bar[3])
            for t1, t2 in slots[0::2]:
                if t2 > riser[0] - 0.3 and t1 < riser[1] + 0.3:
                    continue
                rect("Metal3", t1, band_s[0], t2, s5_bus[1])
                via("Via2", t1, t2, *band_s)
                via("Via3", t1, t2, *s5_bus)
        else:
            d_band = m.band("D", yp + 0.25, yp + m.finger / 2 - 0.25)
            s_band = m.band("S", yp + m.finger / 2 + 0.25, yp + m.finger - 0.25)
            rect("Metal2", x1 + 0.1, d_band[1], x2 - 0.1, d_band[3])
            bar = m.gate("top")
            rect("Metal2", x1 + 0.1, bar[1], x2 - 0.1, bar[3])
            # straps 0.39 um wide, kept the kit's space beside a line wider
            # than 0.39 um (Mn.e, 0.24 um) apart
            (a1, a2), (b1, b2) = (x1 + 0.15, x1 + 0.54), (x2 - 0.54, x2 - 0.15)
            if b1 - a2 < 0.24 - 1e-6:
                raise ValueError("%s: straps %.2f um apart" % (letter, b1 - a2))

            # diode: vbp2r comes up in Metal4 over the rfout tracks, then
            # Metal3 joins drain and gate
            rect("Metal4", a1, rows["vbp2r_line"][0], a2, d_band[3])
            rect("Metal3", a1, d_band[1], a2, bar[3])
            via("Via3", a1, a2, d_band[1], d_band[3])
            via("Via2", a1, a2, d_band[1], d_band[3])
            via("Via2", a1, a2, bar[1], bar[3])

            # source up to the s5r line
            rect("Metal3", b1, s_band[1], b2, s5r_line[1])
            via("Via2", b1, b2, s_band[1], s_band[3])
            via("Via3", b1, b2, *s5r_line)

    # lines along the row
    mains = [m for l, m in columns if l == "M"]
    reps = [m for l, m in columns if l == "R"]
    # vbp2 along the row on Metal4 to TopMetal1, where the filter's plates
    # come down to it
    vbp2 = (mains[0].x, ytop + 0.20, mains[-1].x + mains[-1].width, ytop + 0.56)
    stack("Metal4", "TopMetal1", vbp2[0], ytop + 0.20, vbp2[2], ytop + 2.00)
    for (l1, m1), (l2, m2) in zip(columns, columns[1:]):
        if l1 == l2 == "M":
            rect("Metal2", m1.x + m1.width - 0.1, band_s[0], m2.x + 0.1, band_s[1])
    rect("Metal4", reps[0].x, s5r_line[0], reps[-1].x + reps[-1].width, s5r_line[1])
    ends = [m.x for m in reps] + [m.x + m.width for m in reps]
    ends += [a.x for l, a, b in rows["columns"] if l == "Q"]
    ends += [a.x + a.width for l, a, b in rows["columns"] if l == "Q"]
    vbp2r = rect("Metal4", min(ends), rows["vbp2r_line"][0], max(ends), rows["vbp2r_line"][1])
    stack("Metal4", "Metal5", columns[0][1].x, s5_bus[0], x_end, s5_bus[1])
    well_tap = ntap(columns[0][1].x, well_tap_y, x_end - columns[0][1].x, 1.0)
    rect("NWell", columns[0][1].x - 0.31, yp - 0.31, x_end + 0.31, well_tap_y + 1.35)
    rect("pSD", columns[0][1].x - 0.18, yp - 0.30, x_end + 0.18, ytop + 0.30)

    # R5R and R5 lie along the row, s5r and s5 at the left ends, vdd right
    r5r_y = s5_bus[1] + 1.2
    r5r = rsil("R5R", xo, r5r_y, rotation=1)
    r5 = rsil("R5", xo, r5r_y + RES["R5R"][0] + 2.0, rotation=1)
    return {"columns": columns, "x_end": x_end, "yp": yp, "vbp2": vbp2, "vbp2r": vbp2r,
            "s5r_line": s5r_line, "s5_bus": s5_bus, "well_tap": well_tap,
            "r5r": r5r, "r5": r5, "reps": reps, "riser": riser}


# ----------------------------------------------------------------------------
# Follower M3, fast-settle switches, coupling capacitors
# ----------------------------------------------------------------------------

def draw_follower(x, yp, out_rail):
    kind, finger, length, ng = mos_part("M3")
    m3 = Mos(kind, x, yp, finger, length, ng)
    m3.extend("S", "bottom", out_rail[1] - 0.6)
    band = m3.band("D", m3.top - 2.25, m3.top - 0.25)
    vdd_band = rect("Metal2", m3.x + 0.1, band[1], m3.x + m3.width - 0.1, band[3])
    g3_bar = m3.gate("top")
    sub_tap = ptap(m3.x + m3.width + 0.6, yp, 1.0, finger)
    return {"m3": m3, "vdd_band": vdd_band, "g3_bar": g3_bar, "sub_tap": sub_tap}


def draw_switch(prefix, x, y):
    # NMOS and PMOS of one transmission gate side by side, sources on the
    # coupling node, drains on the bias line; each gate bar runs out into the
    # space between them, where its riser goes up
    kind, finger, length, ng = mos_part(prefix + "N")
    n = Mos(kind, x, y, finger, length, ng)
    kind, finger, length, ng = mos_part(prefix + "P")
    p = Mos(kind, n.x + n.width + 2.5, y, finger, length, ng)
    result = {"n": n, "p": p}
    for key, m in (("n", n), ("p", p)):
        bar = m.gate("top")
        if key == "n":
            riser = (n.x + n.width + 0.5, n.x + n.width + 1.0)
        else:
            riser = (p.x - 1.0, p.x - 0.5)
        rect("Metal2", min(bar[0], riser[0]), bar[1], max(bar[2], riser[1]), bar[3])
        result[key + "_gate"] = (riser[0], bar[1], riser[1], bar[3])
        result[key + "_s"] = m.band("S", m.y + 0.25, m.y + 0.85)
        d = m.band("D", m.top - 0.85, m.top - 0.25)
        c = snap((d[0] + d[2]) / 2)
        result[key + "_d"] = (c - 0.25, d[1], c + 0.25, d[3])
        via("Via2", c - 0.25, c + 0.25, d[1], d[3])
    result["sub_tap"] = ptap(n.x, y - 2.0, n.width, 1.0)
    result["well_tap"] = ntap(p.x, y - 2.3, p.width, 1.0)
    rect("NWell", p.x - 0.31, y - 2.54, p.x + max(p.width, 1.0) + 0.31, p.top + 0.31)
    return result


def drain_risers(switch, y2):
    # Metal3 from both drains up to a Metal2 line that ends at y2
    for key in ("n_d", "p_d"):
        d = switch[key]
        rect("Metal3", d[0], d[1], d[2], y2)
        via("Via2", d[0], d[2], y2 - 0.6, y2)


def draw_c2(x, y):
    # C2A and C2B side by side; a Metal5 bar along their top edge joins the
    # bottom plates and takes the straps from the M2A gates
    plate_a, bottom_a = cmim(CAP["C2A"], x + 0.6, y + 0.6)
    plate_b, bottom_b = cmim(CAP["C2B"], bottom_a[2] + 1.6, y + 0.6)
    bar = rect("Metal5", bottom_a[0], bottom_a[3] - 0.6, bottom_b[2], bottom_a[3] + 0.4)
    middle = (plate_a[1] + plate_a[3]) / 2
    rect("TopMetal1", plate_a[2] - 1.0, middle - 4.0, plate_b[0] + 1.0, middle + 4.0)
    return {"plate_b": plate_b, "bottom_a": bottom_a, "bottom_b": bottom_b, "g2_bar": bar}


def draw_c3(x, y):
    # C3 with R3 above it and FS3 beside R3's heads
    plate, bottom = cmim(CAP["C3"], x + 0.6, y + 0.6)
    r3_x, r3_y = snap(bottom[2] - 1.0), snap(bottom[3] + 1.5)
    g3_head, vb3_head, _ = rsil("R3", r3_x, r3_y, rotation=1)

    # g3 from the first head down onto the bottom plate
    rect("Metal1", g3_head[0], g3_head[1], r3_x + 1.6, g3_head[3])
    stack("Metal1", "Metal5", r3_x + 0.6, r3_y - 0.8, r3_x + 1.6, g3_head[3])
    rect("Metal5", r3_x + 0.6, bottom[3] - 1.0, r3_x + 1.6, r3_y - 0.8)

    switch = draw_switch("FS3", r3_x + 2.4, r3_y + 1.6)
    rect("Metal2", r3_x + 0.6, r3_y - 0.8, r3_x + 1.6, switch["n_s"][3])
    rect("Metal2", r3_x + 0.6, switch["n_s"][1], switch["p_s"][2], switch["n_s"][3])

    # vb3 from the last head and both drains
    rect("Metal1", vb3_head[0], vb3_head[1], r3_x + 1.6, vb3_head[3])
    stack("Metal1", "Metal2", r3_x + 0.6, vb3_head[3] - 0.5, r3_x + 1.6, vb3_head[3] + 0.1)
    line_top = vb3_head[3] + 0.1
    drain_risers(switch, line_top)
    vb3 = rect("Metal2", r3_x + 0.6, line_top - 0.6, switch["p_d"][2], line_top)
    return {"plate": plate, "bottom": bottom, "switch": switch, "vb3": vb3}


def draw_r2(x, y):
    # FS2 with its top at y and R2 under it; R2's first head is vb2, its last g2
    fs_y = y - mos_part("FS2P")[1] - 2.0
    r2_y = fs_y - 3.5 - RES["R2"][1] / RES["R2"][2]
    clear("R2 above the vss rail", r2_y - 1.0, 0.0)
    vb2_head, g2_head, _ = rsil("R2", x, r2_y)
    switch = draw_switch("FS2", x + 0.5, fs_y)

    # g2: both switch sources and the last head, in Metal2 along the right
    g2_x = snap(g2_head[2] + 0.8)
    stack("Metal1", "Metal2", g2_head[0], g2_head[1] - 0.2, g2_head[2], g2_head[3] + 0.1)
    rect("Metal2", g2_head[0], g2_head[1] - 0.2, g2_x + 1.0, g2_head[3] + 0.1)
    rect("Metal2", g2_x, g2_head[1] - 0.2, g2_x + 1.0, switch["n_s"][3])
    rect("Metal2", switch["n_s"][0], switch["n_s"][1], g2_x + 1.0, switch["n_s"][3])
    g2 = stack("Metal2", "Metal5", g2_x, g2_head[1] - 0.2, g2_x + 1.0, g2_head[1] + 1.6)

    # vb2: both drains and the first head, in Metal3 along the left
    vb2_x = snap(vb2_head[0] - 1.6)
    rect("Metal1", vb2_x, vb2_head[1], vb2_head[2], vb2_head[3])
    stack("Metal1", "Metal3", vb2_x, vb2_head[1] - 0.2, vb2_x + 1.0, vb2_head[3] + 0.2)
    line_top = max(switch["n_gate"][3], switch["p_gate"][3]) + 1.0
    drain_risers(switch, line_top)
    rect("Metal2", vb2_x, line_top - 0.6, switch["p_d"][2], line_top)
    via("Via2", vb2_x, vb2_x + 1.0, line_top - 0.6, line_top)
    vb2 = rect("Metal3", vb2_x, vb2_head[1] - 0.2, vb2_x + 1.0, line_top)
    return {"switch": switch, "g2": g2, "vb2": vb2}


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def draw_core():
    # C2 at the bottom with the M2 rows centred above it
    c2 = draw_c2(16.0, 0.0)
    c2_left, c2_right = c2["bottom_a"][0], c2["bottom_b"][2]
    width_m2 = row_width(ORDER_M2, {"A": mos_width("M2A"), "R": mos_width("M2AR"),
                                    "Q": mos_width("M2AQ"), "D": dummy_width("M2A")})
    xc = (c2_left + c2_right - width_m2) / 2
    rows = draw_cascode(xc, c2["bottom_a"][3] + 3.8)
    for s in rows["g2_stacks"]:
        rect("Metal5", s[0], c2["g2_bar"][1], s[2], s[3])

    # M5 row above, centred where the follower still fits at its right end,
    # since both stand on the output rail
    width_m5 = row_width(ORDER_M5, {"M": mos_width("M5"), "R": mos_width("M5R"),
                                    "D": dummy_width("M5")})
    xm = min(xc + (width_m2 - width_m5) / 2,
             rows["x_end"] + 0.3 - mos_width("M3") - 2.0 - width_m5)
    clear("M5 row past the output rail", xm, xc - 0.3)
    source = draw_source(xm, rows)
    follower = draw_follower(source["x_end"] + 2.0, source["yp"], rows["out_rail"])

    # matching stage right of C2B, X onto the C2B top plate
    x0, y0 = c2_right + 3.3, 10.0
    match = draw_match(x0, y0)
    stack("Metal2", "TopMetal1", x0 - 2.4, y0 - 2.0, x0 - 0.6, y0 - 0.2)
    rect("TopMetal1", c2["plate_b"][2] - 2.0, y0 - 2.0, match["m1"].x + match["m1"].width, y0 - 0.2)
    rect("TopMetal1", match["m1"].x, y0 - 7.0, match["m1"].x + match["m1"].width, y0 - 0.2)

    # C3 above the matching stage, Y onto its top plate
    strap = match["y_strap"]
    c3 = draw_c3(x0 - 1.5, strap[3] + 2.2)
    stack("Metal3", "TopMetal1", strap[0] - 0.4, strap[3], strap[0] + 1.4, strap[3] + 1.8)
    rect("TopMetal1", strap[0] - 0.4, strap[3], strap[0] + 1.4, c3["plate"][1] + 1.0)

    # g3 from the follower gate to the C3 bottom plate
    # Wide and with many cuts, because the line's resistance sits in series
    # with M3's gate and its noise reaches rfout uncancelled.
    g3, tap = follower["g3_bar"], follower["sub_tap"]
    rect("Metal2", g3[0], g3[1], tap[2] + 4.0, g3[1] + 1.8)
    stack("Metal2", "Metal5", tap[2] - 0.35, g3[1], tap[2] + 4.0, g3[1] + 1.8)
    plate = c3["bottom"]
    rect("Metal5", tap[2] - 0.35, g3[1] - 2.0, plate[0] + 2.0, g3[1] + 4.0)

    # R4 beside C3, from the M4 sources up toward vdd
    s4 = match["s4_band"]
    r4 = rsil("R4", c3["bottom"][2] + 1.5, (s4[1] + s4[3]) / 2 + 0.2)
    r4_low = r4[0]
    rect("Metal1", r4_low[0], s4[1] - 2.3, r4_low[2], r4_low[3])
    cuts("Via1", r4_low[0] + 0.05, s4[1] - 2.2, r4_low[2] - 0.05, r4_low[3] - 0.035)

    # s4 from the M4 sources to R4 on Metal2 and Metal4, several um wide
    # A few ohms here add to R4 and move M4's current, which is M1's, off
    # the replica's in the bias.
    line = (s4[1] - 2.3, match["vbp"][1] - 0.35)
    rect("Metal2", s4[0], line[0], r4_low[2], line[1])
    stack("Metal2", "Metal4", s4[2] - 3.0, line[0], s4[2], line[1])
    stack("Metal2", "Metal4", r4_low[0], line[0], r4_low[2], line[1])
    rect("Metal4", s4[2] - 3.0, line[0], r4_low[2], line[1])
    clear("R4 under FS3", c3["switch"]["well_tap"][1] - 0.5, r4[1][3])

    # R2 and FS2 left of C2A, g2 onto the C2A bottom plate
    r2 = draw_r2(3.0, rows["sub_tap"][1] - 1.5)
    rect("Metal5", r2["g2"][0], r2["g2"][1], c2_left + 1.0, r2["g2"][3])

    return {"c2": c2, "rows": rows, "source": source, "follower": follower, "match": match,
            "c3": c3, "r2": r2, "r4": r4, "xc": rows["columns"][0][1].x}


# ----------------------------------------------------------------------------
# Bias-line capacitors
# ----------------------------------------------------------------------------

def draw_band(p, vdd_rail):
    # CCS, CF2A, CF2B and CF4 side by side over the vdd rail, top plates on
    # their lines, which come down to the rows on the top metals
    rows, source, match = p["rows"], p["source"], p["match"]
    y = snap(vdd_rail[1] + 1.3)
    x = 10.0
    caps = {}
    for name in BAND:
        caps[name] = cmim(CAP[name], x + 0.6, y + 0.6)
        x = caps[name][1][2] + 1.6

    # vdd plates down into the rail
    for name in ("CF2A", "CF2B", "CF4"):
        bottom = caps[name][1]
        rect("Metal5", bottom[0] + 1.0, vdd_rail[0], bottom[2] - 1.0, bottom[1] + 1.0)

    # vbp2: TopMetal1 from both plates down to the line along the M5 row
    a, b = caps["CF2A"][0], caps["CF2B"][0]
    line = source["vbp2"]
    # in straps of 20 um at most, since wider TopMetal1 needs slits
    x1, x2 = snap(max(a[0] + 1.0, line[0] + 1.0)), snap(min(b[2] - 1.0, line[2] - 1.0))
    count = math.ceil((x2 - x1 + 2.0) / 22.0)
    width = snap((x2 - x1 - 2.0 * (count - 1)) / count)
    for k in range(count):
        left = snap(x1 + k * (width + 2.0))
        rect("TopMetal1", left, line[1], left + width, a[1] + 1.0)

    # vcas: TopMetal1 from the CCS plate down west of the rows, then through
    # a stack onto the vcas line's run to the west edge
    plate = caps["CCS"][0]
    vcas = rows["vcas"]
    # its top kept 0.24 um below the vbp2r line, the kit's space beside a
    # line wider than 0.39 um (Mn.e), with room for one TopVia1 cut
    drop = (11.0, vcas[1], 27.0, snap(rows["vbp2r_line"][0] - 0.24))
    if drop[3] - drop[1] < 1.26 - 1e-6:
        raise ValueError("vcas drop: %.2f um high holds no TopVia1 cut" % (drop[3] - drop[1]))
    clear("vcas drop west of the rows", p["xc"] - 3.2 - 0.6, drop[2])
    stack("Metal2", "TopMetal1", *drop)
    rect("TopMetal1", drop[0], drop[1], drop[2], plate[1] + 1.0)

    # vss plate of CCS out west to a TopMetal2 strap that runs down onto
    # M2A's source band, clear of the ports on the west edge
    bottom = caps["CCS"][1]
    band = rows["band_a"]
    tab = (4.5, bottom[1] + 2.0, 8.5, bottom[1] + 6.0)
    rect("Metal5", tab[0], tab[1], bottom[0] + 1.0, tab[3])
    stack("Metal5", "TopMetal2", *tab)
    rect("TopMetal2", tab[0], band[0], tab[2], tab[3])

    # vbp: TopMetal2 from the CF4 plate down to a tower on M4's gate bar
    plate = caps["CF4"][0]
    bar = match["vbp"]
    m4 = match["m4"]
    tower = (snap(bar[0] + 0.3), bar[1], snap(bar[2] - 0.3), bar[1] + 2.2)
    strap = (snap(plate[0] + 1.0), tower[1], snap(plate[0] + 9.0), plate[1] + 4.0)
    via("Via2", tower[0], tower[2], bar[1], bar[3])
    stack("Metal3", "TopMetal2", *tower)
    rect("TopMetal2", tower[0], tower[1], strap[2], tower[3])
    rect("TopMetal2", *strap)
    stack("TopMetal1", "TopMetal2", strap[0], plate[1] + 1.0, strap[2], strap[3])
    p["vbp_strap"] = strap
    return caps


# ----------------------------------------------------------------------------
# M4's replica
# ----------------------------------------------------------------------------

def draw_replica(p, vdd_line, right):
    # R4R and RF4 folded over R3, with both ends of each at the east, and
    # the diode M4R east of them. R4R's vdd end joins the vdd line up the
    # east edge a few um above R4's, so that the two see the same supply.
    x = snap(p["r4"][0][0] - 8.9)
    y = snap(p["c3"]["vb3"][3] + 1.5)
    r4r_vdd, r4r_s4r, _ = rsil("R4R", x, y, rotation=1)
    rf4_vbpr, rf4_vbp, _ = rsil("RF4", x, y + 7.0, rotation=1)

    # diode, drain strip up into its own gate bar
    kind, finger, length, ng = mos_part("M4R")
    m = Mos(kind, x + 2.5, r4r_s4r[1] - 0.5, finger, length, ng)
    m.band("S", m.y + 0.25, m.y + 1.0)
    m.extend("D", "top", m.top + 0.3)
    bar = m.gate("top")
    tap = ntap(m.x, m.y - 2.4, m.width, 1.0)
    rect("NWell", m.x - 0.31, tap[1] - 0.35, m.x + m.width + 0.31, m.top + 0.31)

    # s4r: the source band to R4R's end
    head = r4r_s4r
    rect("Metal1", head[0] - 0.1, head[1], x + 1.4, head[3])
    rect("Metal2", x + 0.8, m.y + 0.25, m.x + m.width - 0.1, m.y + 1.0)
    via("Via1", x + 0.8, x + 1.4, m.y + 0.25, m.y + 1.0)
    rect("Metal1", x + 0.8, head[1], x + 1.4, m.y + 1.0)

    # vbpr: the gate bar to RF4's end, and on to the east edge
    head = rf4_vbpr
    rect("Metal1", head[0] - 0.1, head[1], x + 1.4, head[3])
    rect("Metal1", x + 0.8, bar[1] - 0.2, x + 1.4, head[3])
    rect("Metal2", x + 0.8, bar[1], right, bar[3])
    via("Via1", x + 0.8, x + 1.4, bar[1], bar[3])
    rect("Metal1", x + 0.6, bar[1] - 0.3, x + 1.6, bar[3] + 0.3)
    port("vbpr", "Metal2", right - 1.0, bar[1], right, bar[3])

    # vdd: R4R's end and the well tie to the east edge's vdd line
    head = r4r_vdd
    line = (head[1] - 0.2, head[1] + 0.5)
    rect("Metal1", head[0] - 0.1, line[0], x + 1.4, head[3])
    rect("Metal2", x + 0.8, line[0], vdd_line[1], line[1])
    via("Via1", x + 0.8, x + 1.4, *line)
    rect("Metal1", tap[0], line[0], tap[0] + 0.6, tap[3])
    via("Via1", tap[0], tap[0] + 0.6, *line)
    stack("Metal2", "Metal3", vdd_line[0], line[0], vdd_line[1], line[1])

    # vbp: RF4's far end up to TopMetal2 and west to the CF4 strap
    head = rf4_vbp
    tower = (x + 1.0, head[3] - 2.0, x + 5.0, head[3])
    rect("Metal1", head[0] - 0.1, head[1], tower[0] + 0.5, head[3])
    stack("Metal1", "TopMetal2", *tower)
    rect("TopMetal2", p["vbp_strap"][0], tower[1], tower[2], tower[3])


# ----------------------------------------------------------------------------
# Supplies, bias lines and ports
# ----------------------------------------------------------------------------

def route_core(p):
    rows, source, follower, match, c3, r2 = (p[k] for k in ("rows", "source", "follower",
                                                          "match", "c3", "r2"))
    xc = p["xc"]
    right = snap(p["r4"][0][2] + 4.0)
    r5_heads = source["r5"][2]
    ceiling = max(r5_heads[-1][0][3] + 0.5, top.dbbox().top + 0.3)
    fs_line = (ceiling + 1.5, ceiling + 1.9)
    fs_b_line = (ceiling + 2.3, ceiling + 2.7)
    vdd_rail = (ceiling + 3.3, ceiling + 6.3)
    vss_rail = (-3.0, -1.0)

    # vdd rail over the rows, vss rail at the bottom
    stack("Metal3", "Metal5", 0.0, vdd_rail[0], right, vdd_rail[1])
    draw_band(p, vdd_rail)
    stack("Metal1", "Metal5", 0.0, vss_rail[0], right, vss_rail[1])
    port("vdd", "Metal4", 0.0, vdd_rail[0], 2.0, vdd_rail[1])
    port("vss", "Metal2", 0.0, vss_rail[0], 2.0, vss_rail[1])

    # M2A's sources out of the west edge on TopMetal2
    # The strips that join the row's source band to the bottom rail are
    # several ohms, shared with M1, and degenerate M2A, so the band is
    # carried up to TopMetal2 and out to the macro's supply strap.
    # The TopMetal2 over the band is widened up over the rows, clear of C2's
    # top plate, since 0.2 ohm in M2A's source return costs about 2% of gm2.
    band = rows["band_a"]
    # Metal5 and TopMetal1 run on over the rows, for more cuts up to TopMetal2
    stack("Metal5", "TopMetal2", xc - 2.2, band[0], rows["x_end"] + 2.2, rows["yt"] - 0.5)
    sheet = (snap(p["c2"]["plate_b"][3] + 1.6), snap(rows["out_rail"][0] - 1.0))
    rect("TopMetal2", 0.0, sheet[0], rows["x_end"] + 2.2, sheet[1])
    port("vss", "TopMetal2", 0.0, sheet[0], 2.0, sheet[1])

    # s5 and s5r to the left heads of R5 and R5R
    r5r_low, r5r_high, _ = source["r5r"]
    left = source["riser"][0]
    s5_bus, s5r_line = source["s5_bus"], source["s5r_line"]
    rect("Metal1", left, r5_heads[0][1][1], r5_heads[0][1][2], r5_heads[-1][1][3])
    stack("Metal1", "Metal5", left, r5_heads[0][1][1], left + 1.6, r5_heads[-1][1][3])
    rect("Metal4", left, s5_bus[1] - 0.5, left + 1.6, r5_heads[0][1][1])
    rect("Metal5", left, s5_bus[1] - 0.5, left + 1.6, r5_heads[0][1][1])
    rect("Metal1", left, r5r_high[1] - 0.2, r5r_high[2], r5r_high[3] + 0.2)
    stack("Metal1", "Metal3", left, r5r_high[1] - 0.2, left + 1.0, r5r_high[3] + 0.2)
    rect("Metal3", left, s5r_line[0], left + 1.0, r5r_high[3] + 0.2)
    via("Via3", left, left + 1.0, *s5r_line)
    rect("Metal4", left, s5r_line[0], source["reps"][0].x + 0.5, s5r_line[1])

    # vdd to the right heads of R5 and R5R
    vdd_x = r5r_low[0]
    rect("Metal1", vdd_x, r5_heads[0][0][1], vdd_x + 2.0, r5_heads[-1][0][3])
    stack("Metal1", "Metal3", vdd_x + 0.6, r5_heads[0][0][1], vdd_x + 2.0, r5_heads[-1][0][3])
    rect("Metal1", vdd_x, r5r_low[1] - 0.2, vdd_x + 2.0, r5r_low[3] + 0.2)
    stack("Metal1", "Metal3", vdd_x + 0.6, r5r_low[1] - 0.2, vdd_x + 2.0, r5r_low[3] + 0.2)
    rect("Metal3", vdd_x + 0.6, r5r_low[1] - 0.2, vdd_x + 2.0, vdd_rail[1])

    # vdd to both ends of the M5 well tie and to the follower drain
    tap = source["well_tap"]
    for x1 in (tap[0], tap[2] - 1.0):
        stack("Metal1", "Metal3", x1, tap[1], x1 + 1.0, tap[3])
        rect("Metal3", x1, tap[1], x1 + 1.0, vdd_rail[1])
    band = follower["vdd_band"]
    for t1, t2 in tracks(follower["m3"], 3, 0.6):
        rect("Metal3", t1, band[1], t2, vdd_rail[1])
        via("Via2", t1, t2, band[1], band[3])

    # vss from the follower tie down to the M2A source band
    tap = follower["sub_tap"]
    x1 = rows["x_end"] + 1.0
    rect("Metal1", tap[0], tap[1], x1 + 1.0, tap[3])
    stack("Metal1", "Metal3", x1, tap[1], x1 + 1.0, tap[3])
    rect("Metal3", x1, rows["band_a"][0], x1 + 1.0, tap[3])

    # vss from the right end of the M2 rows down to the M1 sources
    m1 = match["m1"]
    sub = rows["sub_tap"]
    v1, v2 = p["c2"]["bottom_b"][2] + 0.3, p["c2"]["bottom_b"][2] + 1.7
    stack("Metal1", "Metal2", rows["x_end"] + 0.8, sub[1], v2, sub[3])
    stack("Metal1", "Metal4", v1, m1.y + 0.25, v2, sub[1] - 0.4)
    rect("Metal1", v1, sub[1] - 0.4, v2, sub[1])
    rect("Metal2", v1, sub[1] - 0.4, v2, sub[1])
    rect("Metal2", v1, m1.y + 0.25, m1.x + 0.5, m1.y + 1.75)

    # vss sheet from the M1 substrate tie to the bottom rail
    tap = match["sub_tap"]
    stack("Metal1", "Metal2", tap[0], vss_rail[0], tap[2], match["sheet_top"])
    rect("Metal1", tap[0], vss_rail[0], tap[2], tap[3])

    # vdd up the right edge from the M4 well tie, R4 and the FS3 well tie
    vx1, vx2 = right - 2.0, right
    well = match["well_tap"]
    rect("Metal2", well[0], well[1], vx2, well[3])
    cuts("Via1", well[0] + 0.05, well[1] + 0.05, well[2] - 0.05, well[3] - 0.05)
    stack("Metal2", "Metal4", vx1, well[1], vx2, well[3])
    rect("Metal3", vx1, well[1], vx2, vdd_rail[1])
    rect("Metal4", vx1, well[1], vx2, vdd_rail[1])
    stack("Metal3", "Metal4", vx1, well[3] + 0.5, vx2, vdd_rail[0] - 0.5)
    # R4's vdd end on a pad of many cuts, since a few ohms here carry M1's
    # current and set it apart from the replica's
    r4_high = p["r4"][1]
    rect("Metal1", r4_high[0], r4_high[1] - 0.2, vx2, r4_high[3] + 0.2)
    stack("Metal1", "Metal4", r4_high[0], r4_high[1] - 0.2, vx2, r4_high[3] + 2.6)
    well = c3["switch"]["well_tap"]
    rect("Metal1", well[0], well[1], vx2, well[3])
    stack("Metal1", "Metal3", vx1, well[1], vx2, well[3])

    # vss up the right edge in Metal5 to the FS3 substrate tie
    sx1, sx2 = vx1 - 1.8, vx1 - 0.4
    stack("Metal1", "Metal5", sx1, vss_rail[0], sx2, vss_rail[1])
    tap = c3["switch"]["sub_tap"]
    stack("Metal1", "Metal5", tap[0], tap[1], tap[2], tap[3])
    rect("Metal5", tap[0], tap[1], sx2, tap[3])
    rect("Metal5", sx1, vss_rail[0], sx2, tap[3])

    # FS2 ties: vss down the left edge, vdd up in Metal5
    switch = r2["switch"]
    tap = switch["sub_tap"]
    rect("Metal1", 0.2, tap[1], tap[2], tap[3])
    rect("Metal1", 0.2, vss_rail[0], 1.0, rows["sub_tap"][3])
    well = switch["well_tap"]
    stack("Metal1", "Metal5", well[0], well[1], well[2], well[3])
    rect("Metal5", well[0], well[1], well[2], vdd_rail[1])

    # vss from the left end of the M2 rows to the left edge
    stack("Metal1", "Metal2", 0.2, sub[1], xc - 2.2, sub[3])

    # M4's replica over R3, R4R's vdd end on the vdd line that feeds R4
    draw_replica(p, (vx1, vx2), right)

    # fs and fs_b along the top to both switches
    rect("Metal2", 0.0, fs_line[0], right, fs_line[1])
    rect("Metal2", 0.0, fs_b_line[0], right, fs_b_line[1])
    port("fs", "Metal2", 0.0, fs_line[0], 1.0, fs_line[1])
    port("fs_b", "Metal2", 0.0, fs_b_line[0], 1.0, fs_b_line[1])
    for switch in (r2["switch"], c3["switch"]):
        for key, line in (("n_gate", fs_line), ("p_gate", fs_b_line)):
            bar = switch[key]
            c = snap((bar[0] + bar[2]) / 2)
            via("Via2", c - 0.25, c + 0.25, bar[1], bar[3])
            rect("Metal3", c - 0.25, bar[1], c + 0.25, line[1])
            via("Via2", c - 0.25, c + 0.25, *line)

    # vb2 from the rows to R2 and FS2
    vb2, low = r2["vb2"], rows["vb2_low"]
    rect("Metal3", vb2[0], vb2[1], vb2[2], low[1])
    rect("Metal2", 0.0, low[0], xc - 2.6, low[1])
    via("Via2", vb2[0], vb2[2], *low)
    via("Via2", xc - 3.2, xc - 2.6, *low)
    port("vb2", "Metal2", 0.0, low[0], 1.0, low[1])

    # bias lines and rfout out of the left edge
    vcas = rows["vcas"]
    rect("Metal2", 0.0, vcas[1], vcas[0], vcas[3])
    port("vcas", "Metal2", 0.0, vcas[1], 1.0, vcas[3])
    line = rows["vbp2r_line"]
    rect("Metal4", 0.0, line[0], source["vbp2r"][0], line[1])
    port("vbp2r", "Metal4", 0.0, line[0], 1.0, line[1])
    rail = rows["out_rail"]
    exit = (rail[0], snap(rail[0] + 3.0))
    rect("Metal2", 0.0, exit[0], xc, exit[1])
    port("rfout", "Metal2", 0.0, exit[0], 1.0, exit[1])
    line = source["vbp2"]
    rect("Metal4", 0.0, line[1], line[0], line[3])
    port("vbp2", "Metal4", 0.0, line[1], 1.0, line[3])

    # rfin on the X line beyond R_F, vbp and vb3 out of the right edge
    x_line = match["x_line"]
    port("rfin", "Metal2", x_line[2] - 0.5, x_line[1], x_line[2], x_line[3])
    vbp = match["vbp"]
    rect("Metal2", vbp[0], vbp[1], right, vbp[3])
    port("vbp", "Metal2", right - 1.0, vbp[1], right, vbp[3])
    vb3 = c3["vb3"]
    rect("Metal2", vb3[0], vb3[1], right, vb3[3])
    port("vb3", "Metal2", right - 1.0, vb3[1], right, vb3[3])


if __name__ == "__main__":
    route_core(draw_core())
    layout.write(sys.argv[1])
