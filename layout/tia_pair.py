#!/usr/bin/env python3
# TIA pair core layout

import os
import sys

import klayout.db as db

OUT = "build/gds/tia_pair.gds"

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "boundary": (235, 4),
    "li.label": (67, 5), "m1.label": (68, 5), "m2.label": (69, 5),
    "m3.label": (70, 5), "m4.label": (71, 5),
}

# cut sizes and spacings (um)
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.20, 0.20), "via3": (0.20, 0.20),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tia_pair")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
GRID = 5


def nm(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2, trans=None):
    box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    if trans is not None:
        box = box.transformed(trans)
    top.shapes(index[layer]).insert(box)


def label(layer, text, x, y):
    top.shapes(index[layer + ".label"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def cuts(layer, x1, y1, x2, y2, trans=None):
    """Fill a region with the cut layer's squares, centred on the grid."""
    size, space = (nm(v) for v in CUTS[layer])
    low = [nm(min(x1, x2)), nm(min(y1, y2))]
    high = [nm(max(x1, x2)), nm(max(y1, y2))]
    starts, counts = [], []
    for axis in (0, 1):
        span = high[axis] - low[axis]
        count = max((span + space) // (size + space), 0)
        used = count * size + (count - 1) * space
        starts.append(low[axis] + (span - used) // 2 // GRID * GRID)
        counts.append(count)
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = starts[0] + i * (size + space)
            y = starts[1] + j * (size + space)
            box = db.Box(x, y, x + size, y + size)
            if trans is not None:
                box = box.transformed(trans)
            top.shapes(index[layer]).insert(box)


# MOS rows

FINGER_W = 5.0
END_SD = 0.29


def mos_segment(x_left, y0, length, gates, inner_sd, end_sd=END_SD):
    """Draw one diffusion with its gates; return the source/drain strips and gate edges."""
    strips, gate_x = [], []
    x = x_left
    for g in range(gates):
        width = end_sd if g == 0 else inner_sd
        strips.append((x, x + width))
        x += width
        gate_x.append(x)
        x += length
    strips.append((x, x + end_sd))
    x += end_sd
    rect("diff", x_left, y0, x, y0 + FINGER_W)
    for xg in gate_x:
        rect("poly", xg, y0 - 0.55, xg + length, y0 + FINGER_W + 0.13)
    return strips, gate_x


def sd_contact(strip, y0, m1_low=None, m1_high=None):
    """Contact a source/drain strip from diffusion to a 0.26 um metal1 stripe."""
    xc = (strip[0] + strip[1]) / 2
    licon_low, licon_high = y0 + 0.06, y0 + FINGER_W - 0.06
    cuts("licon", xc - 0.085, licon_low, xc + 0.085, licon_high)
    rect("li", xc - 0.085, licon_low + 0.065, xc + 0.085, licon_high - 0.065)
    cuts("mcon", xc - 0.085, licon_low + 0.065, xc + 0.085, licon_high - 0.065)
    low = y0 + 0.195 if m1_low is None else m1_low
    high = y0 + FINGER_W - 0.195 if m1_high is None else m1_high
    rect("m1", xc - 0.13, low, xc + 0.13, high)
    return xc


def gate_contact(xc, y0, stub_to=None):
    """Contact poly below the diffusion at xc; run a metal1 stub down to stub_to."""
    rect("licon", xc - 0.085, y0 - 0.47, xc + 0.085, y0 - 0.30)
    rect("li", xc - 0.165, y0 - 0.50, xc + 0.165, y0 - 0.27)
    if stub_to is not None:
        rect("mcon", xc - 0.085, y0 - 0.47, xc + 0.085, y0 - 0.30)
        rect("m1", xc - 0.13, stub_to, xc + 0.13, y0 - 0.24)


def via1_on_stripe(xc, rail):
    """Drop via1 from a 0.26 um metal1 stripe onto a metal2 rail (y1, y2)."""
    cuts("via1", xc - 0.075, rail[0] + 0.085, xc + 0.075, rail[1] - 0.085)


def via2_stack(x1, y1, x2, y2):
    cuts("via2", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085)


def tap_ring(x1, y1, x2, y2, metal_sides=("left", "right"), width=0.29):
    """Draw a ptap ring around the inner box, with metal1 on the listed sides."""
    ring = db.Region(db.Box(nm(x1 - width), nm(y1 - width), nm(x2 + width), nm(y2 + width)))
    ring -= db.Region(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    top.shapes(index["tap"]).insert(ring)
    top.shapes(index["li"]).insert(ring)
    half = width / 2
    sides = {
        "left": (x1 - width, y1, x1, y2),
        "right": (x2, y1, x2 + width, y2),
        "bottom": (x1, y1 - width, x2, y1),
        "top": (x1, y2, x2, y2 + width),
    }
    for name, (a, b, c, d) in sides.items():
        # keep clear of the corners, where the rows of contacts would meet
        if name in ("left", "right"):
            cuts("licon", (a + c) / 2 - 0.085, b + 0.2, (a + c) / 2 + 0.085, d - 0.2)
        else:
            cuts("licon", a + 0.2, (b + d) / 2 - 0.085, c - 0.2, (b + d) / 2 + 0.085)
    for name in metal_sides:
        a, b, c, d = sides[name]
        if name in ("left", "right"):
            rect("m1", a, b - width, c, d + width)
            cuts("mcon", a + half - 0.085, b, a + half + 0.085, d)
        else:
            rect("m1", a - width, b, c + width, d)
            cuts("mcon", a, b + half - 0.085, c, b + half + 0.085)
    return x1 - width, y1 - width, x2 + width, y2 + width


def implants_for_row(x1, y0, x2, ring_outer):
    """Cover the row with nsdm and its ring with psdm, abutting between them."""
    nsdm = db.Box(nm(x1 - 0.2), nm(y0 - 0.70), nm(x2 + 0.2), nm(y0 + FINGER_W + 0.2))
    top.shapes(index["nsdm"]).insert(nsdm)
    outer = db.Box(*(nm(v) for v in ring_outer)).enlarged(nm(0.125))
    top.shapes(index["psdm"]).insert(db.Region(outer) - db.Region(nsdm))


# Poly resistors


def resistor(xc, yb, width, length, trans=None):
    """Draw a res_high_po stripe along y, body from yb; return its two head boxes."""
    half = width / 2
    rect("poly", xc - half, yb - 2.1, xc + half, yb + length + 2.1, trans)
    rect("polyres", xc - half, yb, xc + half, yb + length, trans)
    slots = max(int((width + 0.1) // 0.71), 1)
    heads = []
    for sign, edge in ((-1, yb), (1, yb + length)):
        near, far = edge + sign * 0.02, edge + sign * 2.02
        for k in range(slots):
            xs = xc + (k - (slots - 1) / 2) * 0.71
            rect("licon", xs - 0.095, near, xs + 0.095, far, trans)
        rect("li", xc - half, edge - sign * 0.06, xc + half, edge + sign * 2.1, trans)
        rect("m1", xc - half + 0.05, edge - sign * 0.035, xc + half - 0.05, edge + sign * 2.07, trans)
        cuts("mcon", xc - half + 0.08, edge + sign * 0.035, xc + half - 0.08, edge + sign * 2.005, trans)
        heads.append((xc - half + 0.05, min(near, far), xc + half - 0.05, max(near, far)))
    return heads


def resistor_layers(x1, y1, x2, y2, trans=None):
    """Add rpm and npc over an array's poly box."""
    rect("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2, trans)
    rect("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095, trans)


def head_to_metal3(head, trans=None, via1_part="far"):
    """Put a metal2 pad on a head, with via1 in one half and via2 in the other."""
    x1, y1, x2, y2 = head
    xm = (x1 + x2) / 2
    rect("m2", x1, y1, x2, y2, trans)
    middle = (y1 + y2) / 2
    upper, lower = (middle + 0.1, y2), (y1, middle - 0.1)
    one, two = (upper, lower) if via1_part == "far" else (lower, upper)
    cuts("via1", x1 + 0.085, one[0] + 0.085, x2 - 0.085, one[1] - 0.085, trans)
    cuts("via2", xm - 0.1, two[0] + 0.085, xm + 0.1, two[1] - 0.085, trans)
    return xm, two


# M1 row: main (A) and dummy (B) fingers in pairs around their drains,
# common centroid, with a shorted dummy pair at each end.
M1_PAIRS = "DABBAABBAABBAD"
M1_L, M1_SD = 0.15, 0.28
M1_Y = 0.0
m1_width = 2 * END_SD + 2 * len(M1_PAIRS) * M1_L + (2 * len(M1_PAIRS) - 1) * M1_SD
m1_x0 = -m1_width / 2
m1_strips, m1_gates = mos_segment(m1_x0, M1_Y, M1_L, 2 * len(M1_PAIRS), M1_SD)

ring_m1 = tap_ring(m1_x0 - 0.4, M1_Y - 0.95, -m1_x0 + 0.4, M1_Y + FINGER_W + 0.4)
implants_for_row(m1_x0, M1_Y, -m1_x0, ring_m1)
rect("npc", m1_x0, M1_Y - 0.57, -m1_x0, M1_Y - 0.20)

# rails around the M1 row
RAIL_OUTP = (5.90, 6.55)
RAIL_OUTN = (6.85, 7.50)
RAIL_INP = (-2.10, -1.45)
RAIL_INN = (-3.05, -2.40)
RAIL_M1_VSS = (2.15, 2.85)

for k, kind in enumerate(M1_PAIRS):
    g1, g2 = m1_gates[2 * k], m1_gates[2 * k + 1]
    rect("poly", g1, M1_Y - 0.55, g2 + M1_L, M1_Y - 0.20)
    drain = m1_strips[2 * k + 1]
    xc = (drain[0] + drain[1]) / 2
    if kind == "D":
        # tie the dummy gates to their own VSS strip in li
        gate_contact(xc, M1_Y)
        rect("li", xc - 0.085, M1_Y - 0.50, xc + 0.085, M1_Y + 0.2)
        sd_contact(drain, M1_Y)
        via1_on_stripe(xc, RAIL_M1_VSS)
        continue
    gate_rail = RAIL_INP if kind == "A" else RAIL_INN
    out_rail = RAIL_OUTP if kind == "A" else RAIL_OUTN
    gate_contact(xc, M1_Y, stub_to=gate_rail[0])
    via1_on_stripe(xc, gate_rail)
    sd_contact(drain, M1_Y, m1_high=out_rail[1])
    via1_on_stripe(xc, out_rail)

# sources and row ends to VSS
for i in range(0, len(m1_strips), 2):
    xc = sd_contact(m1_strips[i], M1_Y)
    via1_on_stripe(xc, RAIL_M1_VSS)
rect("m2", ring_m1[0], RAIL_M1_VSS[0], ring_m1[2], RAIL_M1_VSS[1])
for x in (ring_m1[0] + 0.07, ring_m1[2] - 0.22):
    cuts("via1", x, RAIL_M1_VSS[0] + 0.085, x + 0.15, RAIL_M1_VSS[1] - 0.085)


# Injection row: pairs P (vctl, srcp) and N (vref, srcn) in groups P2 N4 P4 N4 P2,
# the tail (3 fingers) at its left. Every strip sits on a 0.86 um grid that is offset
# by half a pitch from the M1 gate stubs, so drains pass them on the way to their rails.
INJ_L, INJ_SD, INJ_PITCH = 0.5, 0.36, 0.86
INJ_Y = -8.95
GROUPS = [("T", 3), ("P", 2), ("N", 4), ("P", 4), ("N", 4), ("P", 2)]
RAIL_SRCP = (INJ_Y + 1.20, INJ_Y + 1.85)
RAIL_SRCN = (INJ_Y + 2.80, INJ_Y + 3.45)
RAIL_VCTL = (INJ_Y - 1.95, INJ_Y - 1.30)
RAIL_VREF = (INJ_Y - 2.90, INJ_Y - 2.25)

strip_index = -14
segments = []
for kind, fingers in GROUPS:
    x_left = strip_index * INJ_PITCH - INJ_SD / 2
    strips, gates = mos_segment(x_left, INJ_Y, INJ_L, fingers, INJ_SD, end_sd=INJ_SD)
    segments.append((kind, strips, gates))
    strip_index += fingers + 1

inj_x1 = segments[0][1][0][0]
inj_x2 = segments[-1][1][-1][1]
ring_inj = tap_ring(inj_x1 - 0.4, INJ_Y - 0.95, inj_x2 + 0.4, INJ_Y + FINGER_W + 0.4)
implants_for_row(inj_x1, INJ_Y, inj_x2, ring_inj)
rect("npc", inj_x1, INJ_Y - 0.57, inj_x2, INJ_Y - 0.20)

for kind, strips, gates in segments:
    for xg in gates:
        xc = xg + INJ_L / 2
        rail = {"P": RAIL_VCTL, "N": RAIL_VREF, "T": RAIL_VCTL}[kind]
        gate_contact(xc, INJ_Y, stub_to=rail[0])
        via1_on_stripe(xc, rail)
    for i, strip in enumerate(strips):
        source = i % 2 == 0
        if kind == "T":
            # tail: sources to VSS, drains to the tail node
            xc = sd_contact(strip, INJ_Y)
            via1_on_stripe(xc, RAIL_SRCN if source else RAIL_SRCP)
        elif source:
            xc = sd_contact(strip, INJ_Y)
            via1_on_stripe(xc, RAIL_SRCP if kind == "P" else RAIL_SRCN)
        else:
            rail = RAIL_INP if kind == "P" else RAIL_INN
            xc = sd_contact(strip, INJ_Y, m1_high=rail[1])
            via1_on_stripe(xc, rail)

tail_seg = segments[0][1]
first_group = segments[1][1]
tail_rail_x = (tail_seg[0][0] - 0.1, tail_seg[-1][1] + 0.1)
rect("m2", tail_rail_x[0], RAIL_SRCP[0], tail_rail_x[1], RAIL_SRCP[1])
rect("m2", ring_inj[0], RAIL_SRCN[0], tail_rail_x[1], RAIL_SRCN[1])
cuts("via1", ring_inj[0] + 0.07, RAIL_SRCN[0] + 0.085, ring_inj[0] + 0.22, RAIL_SRCN[1] - 0.085)
pair_x = (first_group[0][0] - 0.1, inj_x2 + 0.1)
rect("m2", pair_x[0], RAIL_SRCP[0], pair_x[1], RAIL_SRCP[1])
rect("m2", pair_x[0], RAIL_SRCN[0], pair_x[1], RAIL_SRCN[1])

# gate rails: vctl and vref under the pair, vbn under the tail
tail_gate_x = (segments[0][2][0] - 0.1, segments[0][2][-1] + INJ_L + 0.1)
rect("m2", tail_gate_x[0], RAIL_VCTL[0], tail_gate_x[1], RAIL_VCTL[1])
gate_span = (segments[1][2][0] - 0.1, segments[-1][2][-1] + INJ_L + 0.1)
rect("m2", gate_span[0], RAIL_VCTL[0], gate_span[1], RAIL_VCTL[1])
rect("m2", gate_span[0], RAIL_VREF[0], gate_span[1], RAIL_VREF[1])


# Main resistor array: RD (four parallel stripes a side) and RF, one row of
# stripes on a 2 um pitch, shorted dummies at both ends.
ARRAY = ["d", "RDp", "RDn", "RDn", "RDp", "RFp", "RFn", "RDp", "RDn", "RDn", "RDp", "d"]
SIZES = {"RD": (1.43, 12.8), "RF": (1.41, 9.9), "d": (1.41, 12.8)}  # RD: 4 x 1.43 = 5.72 um of W
ARRAY_PITCH = 2.0
ARRAY_BODY_Y = 10.70
ring_array = None
array_heads = []
for i, name in enumerate(ARRAY):
    width, length = SIZES[name[:2] if name != "d" else "d"]
    xc = (i - (len(ARRAY) - 1) / 2) * ARRAY_PITCH
    array_heads.append((name, xc, resistor(xc, ARRAY_BODY_Y, width, length)))

poly_x = (len(ARRAY) - 1) / 2 * ARRAY_PITCH + SIZES["d"][0] / 2
poly_box = (-poly_x, ARRAY_BODY_Y - 2.1, poly_x, ARRAY_BODY_Y + 12.8 + 2.1)
resistor_layers(*poly_box)
ring_array = tap_ring(poly_box[0] - 0.5, poly_box[1] - 0.5, poly_box[2] + 0.5, poly_box[3] + 0.5)
rect("psdm", ring_array[0] - 0.125, ring_array[1] - 0.125, ring_array[2] + 0.125, ring_array[3] + 0.125)

RAIL_VDD = (ARRAY_BODY_Y + 12.8 + 0.1, ARRAY_BODY_Y + 12.8 + 2.0)
rect("m2", -9.8, RAIL_VDD[0], 9.8, RAIL_VDD[1])
for name, xc, (bottom, upper) in array_heads:
    if name == "d":
        # tie both heads of a dummy to the ring in li
        rect("li", xc - 0.3, ring_array[1], xc + 0.3, bottom[3])
        rect("li", xc - 0.3, upper[1], xc + 0.3, ring_array[3])
        continue
    rail = RAIL_OUTP if name.endswith("p") else RAIL_OUTN
    xm, span = head_to_metal3(bottom, via1_part="far")
    rect("m3", xm - 0.25, rail[0], xm + 0.25, span[1])
    via2_stack(xm - 0.25, rail[0], xm + 0.25, rail[1])
    if name.startswith("RD"):
        cuts("via1", upper[0] + 0.085, RAIL_VDD[0] + 0.085, upper[2] - 0.085, RAIL_VDD[1] - 0.085)
    else:
        # bring the feedback end out on metal3 above the array
        xm, span = head_to_metal3(upper, via1_part="near")
        rect("m3", xm - 0.25, span[0], xm + 0.25, ring_array[3] + 1.0)
        label("m3", "fbp" if name.endswith("p") else "fbn", xm, ring_array[3] + 0.8)
rect("m2", -poly_x, RAIL_OUTP[0], poly_x, RAIL_OUTP[1])
rect("m2", -poly_x, RAIL_OUTN[0], poly_x, RAIL_OUTN[1])


# Degeneration array: RSp and RSn between dummies, stripes along x under the
# injection row; the tail ends on the left, srcp and srcn on the right.
RS_W, RS_L = 1.41, 12.0
RS_X = -9.5
RS_TOP = RAIL_VREF[0] - 1.4
rs_rows = ["d", "RSp", "RSn", "d"]
rs_heads = []
for j, name in enumerate(rs_rows):
    yc = RS_TOP - RS_W / 2 - j * ARRAY_PITCH
    # rotate a vertical stripe onto x: local (u, v) -> (v, -u), then shift
    trans = db.Trans(db.Trans.R270, db.Vector(nm(RS_X), nm(yc)))
    rs_heads.append((name, trans, resistor(0.0, 0.0, RS_W, RS_L, trans)))
rs_box = db.Box(nm(-RS_W / 2), nm(-2.1), nm(RS_W / 2), nm(RS_L + 2.1))
rs_box = rs_box.transformed(rs_heads[0][1]) + rs_box.transformed(rs_heads[-1][1])
rs_poly = [v / 1000 for v in (rs_box.left, rs_box.bottom, rs_box.right, rs_box.top)]
resistor_layers(*rs_poly)
ring_rs = tap_ring(rs_poly[0] - 0.5, rs_poly[1] - 0.5, rs_poly[2] + 0.5, rs_poly[3] + 0.5)
rect("psdm", ring_rs[0] - 0.125, ring_rs[1] - 0.125, ring_rs[2] + 0.125, ring_rs[3] + 0.125)

strap_x = {"tail": -10.55, "srcp": 3.05, "srcn": 4.05}
for name, trans, (left, right) in rs_heads:
    for head, node in ((left, "tail"), (right, "srcp" if name == "RSp" else "srcn")):
        box = db.Box(*(nm(v) for v in head)).transformed(trans)
        x1, y1, x2, y2 = (v / 1000 for v in (box.left, box.bottom, box.right, box.top))
        if name == "d":
            # tie the dummy's heads to the nearer side of the ring in li
            xm = (x1 + x2) / 2
            if y2 > (ring_rs[1] + ring_rs[3]) / 2:
                rect("li", xm - 0.3, y2, xm + 0.3, ring_rs[3])
            else:
                rect("li", xm - 0.3, ring_rs[1], xm + 0.3, y1)
            continue
        rect("m2", x1, y1, x2, y2)
        xm = strap_x[node]
        for a, b in ((x1, xm - 0.4), (xm + 0.4, x2)):
            if b - a > 0.32:
                cuts("via1", a + 0.085, y1 + 0.085, b - 0.085, y2 - 0.085)
        via2_stack(xm - 0.25, y1, xm + 0.25, y2)

# straps from the rails down to the degeneration heads
tail_rs_y = min(b.bottom for n, t, hs in rs_heads if n != "d"
                for b in [db.Box(*(nm(v) for v in hs[0])).transformed(t)]) / 1000
rect("m3", strap_x["tail"] - 0.25, tail_rs_y, strap_x["tail"] + 0.25, RAIL_SRCP[1])
via2_stack(strap_x["tail"] - 0.25, RAIL_SRCP[0], strap_x["tail"] + 0.25, RAIL_SRCP[1])
for node, rail, row in (("srcp", RAIL_SRCP, 1), ("srcn", RAIL_SRCN, 2)):
    name, trans, (left, right) = rs_heads[row]
    box = db.Box(*(nm(v) for v in right)).transformed(trans)
    xm = strap_x[node]
    rect("m3", xm - 0.25, box.bottom / 1000, xm + 0.25, rail[1])
    via2_stack(xm - 0.25, rail[0], xm + 0.25, rail[1])


# Dummy's MIM on the right, and mirror-image input wires: inp leaves its rail
# to the left and inn to the right, each up a via stack to a metal4 strip.
LANDING = 12.2
CAP_X = 15.0
CAP_SIZE = 12.1
cap_y = (RAIL_INN[0] + RAIL_INN[1]) / 2 - CAP_SIZE / 2
rect("m2", -LANDING - 1.2, RAIL_INP[0], pair_x[1], RAIL_INP[1])
rect("m2", pair_x[0], RAIL_INN[0], LANDING + 1.2, RAIL_INN[1])
for sign, rail in ((-1, RAIL_INP), (1, RAIL_INN)):
    xa, xb = sorted((sign * LANDING, sign * (LANDING + 1.2)))
    via2_stack(xa, rail[0], xb, rail[1])
    rect("m3", xa, rail[0] - 0.1, xb, rail[1] + 0.1)
    cuts("via3", xa + 0.09, rail[0] - 0.1 + 0.09, xb - 0.09, rail[1] + 0.1 - 0.09)
    xs = sorted((sign * LANDING, sign * (CAP_X + 0.5)))
    rect("m4", xs[0], rail[0] - 0.1, xs[1], rail[1] + 0.1)

rect("capm", CAP_X, cap_y, CAP_X + CAP_SIZE, cap_y + CAP_SIZE)
rect("m3", CAP_X - 0.2, cap_y - 0.2, CAP_X + CAP_SIZE + 0.2, cap_y + CAP_SIZE + 0.2)
rect("m4", CAP_X + 0.195, cap_y + 0.195, CAP_X + CAP_SIZE - 0.195, cap_y + CAP_SIZE - 0.195)
cuts("via3", CAP_X + 0.26, cap_y + 0.26, CAP_X + CAP_SIZE - 0.26, cap_y + CAP_SIZE - 0.26)


# VSS spine on the left, tied to every ring
SPINE = (-17.0, -16.2)
spine_low, spine_high = ring_rs[1], ring_array[3]
rect("m1", SPINE[0], spine_low, SPINE[1], spine_high)
for ring, y in ((ring_array, 16.0), (ring_m1, 3.5), (ring_inj, INJ_Y + 4.2), (ring_rs, ring_rs[1] + 1.0)):
    rect("m1", SPINE[1] - 0.1, y, ring[0] + 0.29, y + 0.5)


# Ports
label("m4", "inp", -LANDING - 0.6, (RAIL_INP[0] + RAIL_INP[1]) / 2)
label("m2", "inn", LANDING + 0.6, (RAIL_INN[0] + RAIL_INN[1]) / 2)
label("m3", "cref", CAP_X + CAP_SIZE + 0.1, cap_y + 1.0)
label("m2", "outp", -poly_x + 0.3, (RAIL_OUTP[0] + RAIL_OUTP[1]) / 2)
label("m2", "outn", -poly_x + 0.3, (RAIL_OUTN[0] + RAIL_OUTN[1]) / 2)
label("m2", "vctl", gate_span[1] - 0.3, (RAIL_VCTL[0] + RAIL_VCTL[1]) / 2)
label("m2", "vref", gate_span[1] - 0.3, (RAIL_VREF[0] + RAIL_VREF[1]) / 2)
label("m2", "vbn", tail_gate_x[0] + 0.3, (RAIL_VCTL[0] + RAIL_VCTL[1]) / 2)
label("m2", "VDD", 0.0, (RAIL_VDD[0] + RAIL_VDD[1]) / 2)
label("m1", "VSS", (SPINE[0] + SPINE[1]) / 2, (spine_low + spine_high) / 2)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
bbox = top.bbox()
print(f"tia_pair: wrote {OUT}, {bbox.width() / 1000:.2f} x {bbox.height() / 1000:.2f} um")
sys.exit(0)
