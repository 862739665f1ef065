#!/usr/bin/env python3
# TIA pair core layout

import os

import klayout.db as db

OUT = "build/gds/tia_pair.gds"

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "m1.label": (68, 5), "m2.label": (69, 5), "m3.label": (70, 5), "m4.label": (71, 5),
}

# cut size and spacing, um
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.20, 0.20), "via3": (0.20, 0.20),
}

GRID = 5  # nm
FINGER_W = 5.0
END_SD = 0.29

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tia_pair")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


# Drawing primitives

def nm(value):
    return int(round(value * 1000))


def to_box(x1, y1, x2, y2, trans=None):
    box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    return box if trans is None else box.transformed(trans)


def to_um(box):
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


def rect(layer, x1, y1, x2, y2, trans=None):
    top.shapes(index[layer]).insert(to_box(x1, y1, x2, y2, trans))


def label(layer, text, x, y):
    top.shapes(index[layer + ".label"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


# fill a box with cuts, centred on the grid
def cuts(layer, x1, y1, x2, y2, trans=None):
    size, space = (nm(v) for v in CUTS[layer])
    area = to_box(x1, y1, x2, y2)
    low, span = (area.left, area.bottom), (area.width(), area.height())
    starts, counts = [], []
    for axis in (0, 1):
        count = max((span[axis] + space) // (size + space), 0)
        used = count * size + (count - 1) * space
        starts.append(low[axis] + (span[axis] - used) // 2 // GRID * GRID)
        counts.append(count)
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = starts[0] + i * (size + space)
            y = starts[1] + j * (size + space)
            box = db.Box(x, y, x + size, y + size)
            top.shapes(index[layer]).insert(box if trans is None else box.transformed(trans))


def via1_on_stripe(xc, rail):
    cuts("via1", xc - 0.075, rail[0] + 0.085, xc + 0.075, rail[1] - 0.085)


def via2_in(x1, y1, x2, y2):
    cuts("via2", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085)


# MOS rows

# one diffusion with its gates; returns strip edges and gate edges
def mos_segment(x_left, y0, length, gates, inner_sd, end_sd=END_SD):
    strips, gate_x = [], []
    x = x_left
    for g in range(gates):
        width = end_sd if g == 0 else inner_sd
        strips.append((x, x + width))
        x += width
        gate_x.append(x)
        x += length
    strips.append((x, x + end_sd))
    rect("diff", x_left, y0, x + end_sd, y0 + FINGER_W)
    for xg in gate_x:
        rect("poly", xg, y0 - 0.55, xg + length, y0 + FINGER_W + 0.13)
    return strips, gate_x


# contact a source/drain strip up to a 0.26 um metal1 stripe
def sd_contact(strip, y0, m1_high=None):
    xc = (strip[0] + strip[1]) / 2
    cuts("licon", xc - 0.085, y0 + 0.06, xc + 0.085, y0 + FINGER_W - 0.06)
    rect("li", xc - 0.085, y0 + 0.125, xc + 0.085, y0 + FINGER_W - 0.125)
    cuts("mcon", xc - 0.085, y0 + 0.125, xc + 0.085, y0 + FINGER_W - 0.125)
    high = y0 + FINGER_W - 0.195 if m1_high is None else m1_high
    rect("m1", xc - 0.13, y0 + 0.195, xc + 0.13, high)
    return xc


# contact poly under the diffusion, with a metal1 stub down to stub_to
def gate_contact(xc, y0, stub_to=None):
    rect("licon", xc - 0.085, y0 - 0.47, xc + 0.085, y0 - 0.30)
    rect("li", xc - 0.165, y0 - 0.50, xc + 0.165, y0 - 0.27)
    if stub_to is not None:
        rect("mcon", xc - 0.085, y0 - 0.47, xc + 0.085, y0 - 0.30)
        rect("m1", xc - 0.13, stub_to, xc + 0.13, y0 - 0.24)


# ptap ring around an inner box, metal1 on the sides named
def tap_ring(x1, y1, x2, y2, metal_sides=("left", "right"), width=0.29):
    ring = db.Region(to_box(x1 - width, y1 - width, x2 + width, y2 + width))
    ring -= db.Region(to_box(x1, y1, x2, y2))
    top.shapes(index["tap"]).insert(ring)
    top.shapes(index["li"]).insert(ring)
    sides = {
        "left": (x1 - width, y1, x1, y2),
        "right": (x2, y1, x2 + width, y2),
        "bottom": (x1, y1 - width, x2, y1),
        "top": (x1, y2, x2, y2 + width),
    }
    for name, (a, b, c, d) in sides.items():
        # Stop 0.2 um short of the corners, where two rows of contacts would meet.
        if name in ("left", "right"):
            cuts("licon", (a + c) / 2 - 0.085, b + 0.2, (a + c) / 2 + 0.085, d - 0.2)
        else:
            cuts("licon", a + 0.2, (b + d) / 2 - 0.085, c - 0.2, (b + d) / 2 + 0.085)
    for name in metal_sides:
        a, b, c, d = sides[name]
        rect("m1", a, b - width, c, d + width)
        cuts("mcon", (a + c) / 2 - 0.085, b, (a + c) / 2 + 0.085, d)
    return x1 - width, y1 - width, x2 + width, y2 + width


# nsdm over a row, psdm over its ring, abutting
def row_implants(x1, y0, x2, ring):
    nsdm = to_box(x1 - 0.2, y0 - 0.70, x2 + 0.2, y0 + FINGER_W + 0.2)
    top.shapes(index["nsdm"]).insert(nsdm)
    outer = to_box(*ring).enlarged(nm(0.125))
    top.shapes(index["psdm"]).insert(db.Region(outer) - db.Region(nsdm))


# Poly resistors

# res_high_po stripe along y from yb; returns its two heads' metal1 boxes
def resistor(xc, yb, width, length, trans=None):
    half = width / 2
    rect("poly", xc - half, yb - 2.1, xc + half, yb + length + 2.1, trans)
    rect("polyres", xc - half, yb, xc + half, yb + length, trans)
    slots = max(int((width + 0.1) // 0.71), 1)
    heads = []
    for sign, edge in ((-1, yb), (1, yb + length)):
        for k in range(slots):
            xs = xc + (k - (slots - 1) / 2) * 0.71
            rect("licon", xs - 0.095, edge + sign * 0.02, xs + 0.095, edge + sign * 2.02, trans)
        rect("li", xc - half, edge - sign * 0.06, xc + half, edge + sign * 2.1, trans)
        rect("m1", xc - half + 0.05, edge - sign * 0.035, xc + half - 0.05, edge + sign * 2.07, trans)
        cuts("mcon", xc - half + 0.08, edge + sign * 0.035, xc + half - 0.08, edge + sign * 2.005, trans)
        head = to_box(xc - half + 0.05, edge + sign * 0.02, xc + half - 0.05, edge + sign * 2.02, trans)
        heads.append(to_um(head))
    return heads


# rpm, npc and psdm over an array, and its ring
def resistor_array_layers(x1, y1, x2, y2):
    rect("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    rect("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    ring = tap_ring(x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
    rect("psdm", ring[0] - 0.125, ring[1] - 0.125, ring[2] + 0.125, ring[3] + 0.125)
    return ring


# metal2 pad on a vertical head: via1 in one half, via2 in the other
def head_to_metal3(head, via2_low):
    x1, y1, x2, y2 = head
    xm, middle = (x1 + x2) / 2, (y1 + y2) / 2
    rect("m2", x1, y1, x2, y2)
    via1_span, via2_span = ((middle + 0.1, y2), (y1, middle - 0.1))
    if not via2_low:
        via1_span, via2_span = via2_span, via1_span
    cuts("via1", x1 + 0.085, via1_span[0] + 0.085, x2 - 0.085, via1_span[1] - 0.085)
    cuts("via2", xm - 0.1, via2_span[0] + 0.085, xm + 0.1, via2_span[1] - 0.085)
    return xm, via2_span


# Rails (metal2, y spans)
RAIL_OUTP = (5.90, 6.55)
RAIL_OUTN = (6.85, 7.50)
RAIL_M1_VSS = (2.15, 2.85)
RAIL_INP = (-2.10, -1.45)
RAIL_INN = (-3.05, -2.40)


# M1 row: main (A) and dummy (B) fingers in pairs around their drains, in a
# common-centroid order, with a shorted pair at each end (D).
M1_PAIRS = "DABBAABBAABBAD"
M1_L, M1_SD = 0.15, 0.28
M1_Y = 0.0
m1_length = 2 * END_SD + 2 * len(M1_PAIRS) * M1_L + (2 * len(M1_PAIRS) - 1) * M1_SD
m1_x0 = -m1_length / 2
m1_strips, m1_gates = mos_segment(m1_x0, M1_Y, M1_L, 2 * len(M1_PAIRS), M1_SD)
ring_m1 = tap_ring(m1_x0 - 0.4, M1_Y - 0.95, -m1_x0 + 0.4, M1_Y + FINGER_W + 0.4)
row_implants(m1_x0, M1_Y, -m1_x0, ring_m1)
rect("npc", m1_x0, M1_Y - 0.57, -m1_x0, M1_Y - 0.20)

# join each pair's gates under its drain and contact them there
for k, kind in enumerate(M1_PAIRS):
    g1, g2 = m1_gates[2 * k], m1_gates[2 * k + 1]
    rect("poly", g1, M1_Y - 0.55, g2 + M1_L, M1_Y - 0.20)
    drain = m1_strips[2 * k + 1]
    xc = (drain[0] + drain[1]) / 2
    if kind == "D":
        gate_contact(xc, M1_Y)
        rect("li", xc - 0.085, M1_Y - 0.50, xc + 0.085, M1_Y + 0.2)
        sd_contact(drain, M1_Y)
        via1_on_stripe(xc, RAIL_M1_VSS)
        continue
    gate_rail, out_rail = (RAIL_INP, RAIL_OUTP) if kind == "A" else (RAIL_INN, RAIL_OUTN)
    gate_contact(xc, M1_Y, stub_to=gate_rail[0])
    via1_on_stripe(xc, gate_rail)
    sd_contact(drain, M1_Y, m1_high=out_rail[1])
    via1_on_stripe(xc, out_rail)

# tie sources and row ends to VSS over the row
for strip in m1_strips[::2]:
    via1_on_stripe(sd_contact(strip, M1_Y), RAIL_M1_VSS)
rect("m2", ring_m1[0], RAIL_M1_VSS[0], ring_m1[2], RAIL_M1_VSS[1])
for x in (ring_m1[0] + 0.07, ring_m1[2] - 0.22):
    cuts("via1", x, RAIL_M1_VSS[0] + 0.085, x + 0.15, RAIL_M1_VSS[1] - 0.085)
print(f"tia_pair: M1 row, {len(m1_gates)} gates in {m1_length:.2f} um")


# Injection row: P (vctl, srcp) and N (vref, srcn) in groups P2 N4 P4 N4 P2,
# the tail to their left. Strips sit on a 0.86 um grid half a pitch away from
# the M1 gate stubs, so the drains pass between the stubs to their rails.
INJ_L, INJ_SD, INJ_PITCH = 0.5, 0.36, 0.86
INJ_Y = -8.95
GROUPS = [("T", 3), ("P", 2), ("N", 4), ("P", 4), ("N", 4), ("P", 2)]
RAIL_SRCP = (INJ_Y + 1.20, INJ_Y + 1.85)
RAIL_SRCN = (INJ_Y + 2.80, INJ_Y + 3.45)
RAIL_VCTL = (INJ_Y - 1.95, INJ_Y - 1.30)
RAIL_VREF = (INJ_Y - 2.90, INJ_Y - 2.25)

segments = []
strip_index = -14
for kind, fingers in GROUPS:
    x_left = strip_index * INJ_PITCH - INJ_SD / 2
    strips, gates = mos_segment(x_left, INJ_Y, INJ_L, fingers, INJ_SD, end_sd=INJ_SD)
    segments.append((kind, strips, gates))
    strip_index += fingers + 1
inj_x1, inj_x2 = segments[0][1][0][0], segments[-1][1][-1][1]
ring_inj = tap_ring(inj_x1 - 0.4, INJ_Y - 0.95, inj_x2 + 0.4, INJ_Y + FINGER_W + 0.4)
row_implants(inj_x1, INJ_Y, inj_x2, ring_inj)
rect("npc", inj_x1, INJ_Y - 0.57, inj_x2, INJ_Y - 0.20)

# contact gates down to their rails and strips to theirs
for kind, strips, gates in segments:
    for xg in gates:
        rail = RAIL_VREF if kind == "N" else RAIL_VCTL
        gate_contact(xg + INJ_L / 2, INJ_Y, stub_to=rail[0])
        via1_on_stripe(xg + INJ_L / 2, rail)
    for i, strip in enumerate(strips):
        source = i % 2 == 0
        if kind == "T":
            via1_on_stripe(sd_contact(strip, INJ_Y), RAIL_SRCN if source else RAIL_SRCP)
        elif source:
            via1_on_stripe(sd_contact(strip, INJ_Y), RAIL_SRCP if kind == "P" else RAIL_SRCN)
        else:
            rail = RAIL_INP if kind == "P" else RAIL_INN
            via1_on_stripe(sd_contact(strip, INJ_Y, m1_high=rail[1]), rail)

# source rails: tail and VSS over the tail, srcp and srcn over the pair
tail_strips, tail_gates = segments[0][1], segments[0][2]
tail_x2 = tail_strips[-1][1] + 0.1
pair_x = (segments[1][1][0][0] - 0.1, inj_x2 + 0.1)
rect("m2", tail_strips[0][0] - 0.1, RAIL_SRCP[0], tail_x2, RAIL_SRCP[1])
rect("m2", ring_inj[0], RAIL_SRCN[0], tail_x2, RAIL_SRCN[1])
cuts("via1", ring_inj[0] + 0.07, RAIL_SRCN[0] + 0.085, ring_inj[0] + 0.22, RAIL_SRCN[1] - 0.085)
rect("m2", pair_x[0], RAIL_SRCP[0], pair_x[1], RAIL_SRCP[1])
rect("m2", pair_x[0], RAIL_SRCN[0], pair_x[1], RAIL_SRCN[1])

# gate rails: vbn under the tail, vctl and vref under the pair
vbn_x = (tail_gates[0] - 0.1, tail_gates[-1] + INJ_L + 0.1)
gate_x = (segments[1][2][0] - 0.1, segments[-1][2][-1] + INJ_L + 0.1)
rect("m2", vbn_x[0], RAIL_VCTL[0], vbn_x[1], RAIL_VCTL[1])
rect("m2", gate_x[0], RAIL_VCTL[0], gate_x[1], RAIL_VCTL[1])
rect("m2", gate_x[0], RAIL_VREF[0], gate_x[1], RAIL_VREF[1])
print(f"tia_pair: injection row, {sum(len(s[2]) for s in segments)} gates in {inj_x2 - inj_x1:.2f} um")


# Main resistor array: RD as four parallel stripes a side and RF, on one 2 um
# pitch between shorted dummies; bottom heads on outp and outn.
ARRAY = ["d", "RDp", "RDn", "RDn", "RDp", "RFp", "RFn", "RDp", "RDn", "RDn", "RDp", "d"]
SIZES = {"RD": (1.43, 12.8), "RF": (1.41, 9.9), "d": (1.41, 12.8)}  # RD: 4 x 1.43 = 5.72 um
ARRAY_PITCH = 2.0
ARRAY_Y = 10.70
RAIL_VDD = (ARRAY_Y + 12.9, ARRAY_Y + 14.8)

array = []
for i, name in enumerate(ARRAY):
    width, length = SIZES[name.rstrip("pn")]
    xc = (i - (len(ARRAY) - 1) / 2) * ARRAY_PITCH
    array.append((name, xc, resistor(xc, ARRAY_Y, width, length)))
array_x = array[-1][1] + SIZES["d"][0] / 2
ring_array = resistor_array_layers(-array_x, ARRAY_Y - 2.1, array_x, ARRAY_Y + 12.8 + 2.1)

rect("m2", -array_x, RAIL_OUTP[0], array_x, RAIL_OUTP[1])
rect("m2", -array_x, RAIL_OUTN[0], array_x, RAIL_OUTN[1])
rect("m2", -9.8, RAIL_VDD[0], 9.8, RAIL_VDD[1])
for name, xc, (bottom, upper) in array:
    if name == "d":
        rect("li", xc - 0.3, ring_array[1], xc + 0.3, bottom[3])
        rect("li", xc - 0.3, upper[1], xc + 0.3, ring_array[3])
        continue
    rail = RAIL_OUTP if name.endswith("p") else RAIL_OUTN
    xm, span = head_to_metal3(bottom, via2_low=True)
    rect("m3", xm - 0.25, rail[0], xm + 0.25, span[1])
    via2_in(xm - 0.25, rail[0], xm + 0.25, rail[1])
    if name.startswith("RD"):
        cuts("via1", upper[0] + 0.085, RAIL_VDD[0] + 0.085, upper[2] - 0.085, RAIL_VDD[1] - 0.085)
    else:
        # bring fbp and fbn out on metal3 over the VDD rail
        xm, span = head_to_metal3(upper, via2_low=False)
        rect("m3", xm - 0.25, span[0], xm + 0.25, ring_array[3] + 1.0)
        label("m3", "fb" + name[-1], xm, ring_array[3] + 0.8)
print(f"tia_pair: resistor array, {len(ARRAY)} stripes")


# Degeneration array: RSp and RSn between dummies, along x under the injection
# row, the tail on their left heads and srcp and srcn on their right.
RS_W, RS_L = 1.41, 12.0
RS_X = -9.5
RS_TOP = RAIL_VREF[0] - 1.4
STRAP_X = {"tail": -10.55, "srcp": 3.05, "srcn": 4.05}
STRAP_RAIL = {"tail": RAIL_SRCP, "srcp": RAIL_SRCP, "srcn": RAIL_SRCN}

degeneration = []
for j, name in enumerate(["d", "RSp", "RSn", "d"]):
    # turn a stripe drawn along y onto x
    trans = db.Trans(db.Trans.R270, db.Vector(nm(RS_X), nm(RS_TOP - RS_W / 2 - j * ARRAY_PITCH)))
    degeneration.append((name, resistor(0.0, 0.0, RS_W, RS_L, trans)))
rs_y1 = RS_TOP - RS_W - 3 * ARRAY_PITCH
ring_rs = resistor_array_layers(RS_X - 2.1, rs_y1, RS_X + RS_L + 2.1, RS_TOP)

strap_low = {}
for j, (name, heads) in enumerate(degeneration):
    for (x1, y1, x2, y2), node in zip(heads, ("tail", "srcp" if name == "RSp" else "srcn")):
        if name == "d":
            # tie the dummy's heads to the nearer side of the ring
            xm = (x1 + x2) / 2
            if j == 0:
                rect("li", xm - 0.3, y2, xm + 0.3, ring_rs[3])
            else:
                rect("li", xm - 0.3, ring_rs[1], xm + 0.3, y1)
            continue
        rect("m2", x1, y1, x2, y2)
        xm = STRAP_X[node]
        for a, b in ((x1, xm - 0.4), (xm + 0.4, x2)):
            if b - a > 0.32:
                cuts("via1", a + 0.085, y1 + 0.085, b - 0.085, y2 - 0.085)
        via2_in(xm - 0.25, y1, xm + 0.25, y2)
        strap_low[node] = min(strap_low.get(node, y1), y1)

# run metal3 straps from the source rails down to the heads
for node, xm in STRAP_X.items():
    rail = STRAP_RAIL[node]
    rect("m3", xm - 0.25, strap_low[node], xm + 0.25, rail[1])
    via2_in(xm - 0.25, rail[0], xm + 0.25, rail[1])
print("tia_pair: degeneration array, 4 stripes")


# Dummy's MIM on the right. inp and inn leave their rails as mirror images,
# each by a via stack at 12.2 um from the centre to a metal4 strip.
LANDING = 12.2
CAP_X = 15.0
CAP_SIZE = 12.1
cap_y = (RAIL_INN[0] + RAIL_INN[1]) / 2 - CAP_SIZE / 2
rect("m2", -LANDING - 1.2, RAIL_INP[0], pair_x[1], RAIL_INP[1])
rect("m2", pair_x[0], RAIL_INN[0], LANDING + 1.2, RAIL_INN[1])
for sign, rail in ((-1, RAIL_INP), (1, RAIL_INN)):
    xa, xb = sorted((sign * LANDING, sign * (LANDING + 1.2)))
    via2_in(xa, rail[0], xb, rail[1])
    rect("m3", xa, rail[0] - 0.1, xb, rail[1] + 0.1)
    cuts("via3", xa + 0.09, rail[0] - 0.01, xb - 0.09, rail[1] + 0.01)
    rect("m4", sign * LANDING, rail[0] - 0.1, sign * (CAP_X + 0.5), rail[1] + 0.1)

rect("capm", CAP_X, cap_y, CAP_X + CAP_SIZE, cap_y + CAP_SIZE)
rect("m3", CAP_X - 0.2, cap_y - 0.2, CAP_X + CAP_SIZE + 0.2, cap_y + CAP_SIZE + 0.2)

# Contact the top plate with one small pad where the lead arrives. Magic counts
# metal4 over the plate as wiring from inn to cref (12 fF for a full plate, 2 fF
# for an edge strap), which the plate screens in silicon; 2 fF on inn alone took
# ground_gain at tt from -62 dB to -40 dB.
pad_y = (RAIL_INN[0] + RAIL_INN[1]) / 2 - 0.365
rect("m4", CAP_X + 0.195, pad_y, CAP_X + 0.925, pad_y + 0.73)
cuts("via3", CAP_X + 0.26, pad_y + 0.065, CAP_X + 0.86, pad_y + 0.665)
print(f"tia_pair: MIM {CAP_SIZE} x {CAP_SIZE} um")


# VSS spine on the left, tied to every ring
SPINE = (-17.0, -16.2)
rect("m1", SPINE[0], ring_rs[1], SPINE[1], ring_array[3])
for ring, y in ((ring_array, 16.0), (ring_m1, 3.5), (ring_inj, INJ_Y + 4.2), (ring_rs, ring_rs[1] + 1.0)):
    rect("m1", SPINE[1] - 0.1, y, ring[0] + 0.29, y + 0.5)


# Port labels
label("m4", "inp", -LANDING - 0.6, sum(RAIL_INP) / 2)
label("m2", "inn", LANDING + 0.6, sum(RAIL_INN) / 2)
label("m3", "cref", CAP_X + CAP_SIZE + 0.1, cap_y + 1.0)
label("m2", "outp", -array_x + 0.3, sum(RAIL_OUTP) / 2)
label("m2", "outn", -array_x + 0.3, sum(RAIL_OUTN) / 2)
label("m2", "vctl", gate_x[1] - 0.3, sum(RAIL_VCTL) / 2)
label("m2", "vref", gate_x[1] - 0.3, sum(RAIL_VREF) / 2)
label("m2", "vbn", vbn_x[0] + 0.3, sum(RAIL_VCTL) / 2)
label("m2", "VDD", 0.0, sum(RAIL_VDD) / 2)
label("m1", "VSS", sum(SPINE) / 2, (ring_rs[1] + ring_array[3]) / 2)

# write without timestamps, so that a rebuild is byte for byte the same
os.makedirs(os.path.dirname(OUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(OUT, options)
bbox = top.dbbox()
print(f"tia_pair: wrote {OUT}, {bbox.width():.2f} x {bbox.height():.2f} um")
