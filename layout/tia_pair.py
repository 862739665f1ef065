#!/usr/bin/env python3
# TIA pair core layout

import klayout.db as db

import draw

OUT = "build/gds/tia_pair.gds"
FINGER_W = 5.0

layout, top = draw.new_layout("tia_pair")
pen = draw.Pen(top)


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
m1_strips, m1_gates, ring_m1, m1_x0 = pen.centred_row(2 * len(M1_PAIRS), M1_Y, FINGER_W, M1_L, M1_SD)

# join each pair's gates under its drain and contact them there
for k, kind in enumerate(M1_PAIRS):
    g1, g2 = m1_gates[2 * k], m1_gates[2 * k + 1]
    pen.rect("poly", g1, M1_Y - 0.55, g2 + M1_L, M1_Y - 0.20)
    drain = m1_strips[2 * k + 1]
    xc = (drain[0] + drain[1]) / 2
    if kind == "D":
        pen.gate_contact(xc, M1_Y)
        pen.rect("li", xc - 0.085, M1_Y - 0.50, xc + 0.085, M1_Y + 0.2)
        pen.sd_contact(drain, M1_Y, FINGER_W)
        pen.via1_on_stripe(xc, RAIL_M1_VSS)
        continue
    gate_rail, out_rail = (RAIL_INP, RAIL_OUTP) if kind == "A" else (RAIL_INN, RAIL_OUTN)
    pen.gate_contact(xc, M1_Y, stub_to=gate_rail[0])
    pen.via1_on_stripe(xc, gate_rail)
    pen.sd_contact(drain, M1_Y, FINGER_W, m1_high=out_rail[1])
    pen.via1_on_stripe(xc, out_rail)

# tie sources and row ends to VSS over the row
for strip in m1_strips[::2]:
    pen.via1_on_stripe(pen.sd_contact(strip, M1_Y, FINGER_W), RAIL_M1_VSS)
pen.rect("m2", ring_m1[0], RAIL_M1_VSS[0], ring_m1[2], RAIL_M1_VSS[1])
for x in (ring_m1[0] + 0.07, ring_m1[2] - 0.22):
    pen.cuts("via1", x, RAIL_M1_VSS[0] + 0.085, x + 0.15, RAIL_M1_VSS[1] - 0.085)
print(f"tia_pair: M1 row, {len(m1_gates)} gates in {-2 * m1_x0:.2f} um")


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
    strips, gates = pen.mos_segment(x_left, INJ_Y, FINGER_W, INJ_L, fingers, INJ_SD, end_sd=INJ_SD)
    segments.append((kind, strips, gates))
    strip_index += fingers + 1
inj_x1, inj_x2 = segments[0][1][0][0], segments[-1][1][-1][1]
ring_inj = pen.tap_ring(inj_x1 - 0.4, INJ_Y - 0.95, inj_x2 + 0.4, INJ_Y + FINGER_W + 0.4)
pen.row_implants(inj_x1, INJ_Y, inj_x2, FINGER_W, ring_inj)
pen.rect("npc", inj_x1, INJ_Y - 0.57, inj_x2, INJ_Y - 0.20)

# contact gates down to their rails and strips to theirs
for kind, strips, gates in segments:
    for xg in gates:
        rail = RAIL_VREF if kind == "N" else RAIL_VCTL
        pen.gate_contact(xg + INJ_L / 2, INJ_Y, stub_to=rail[0])
        pen.via1_on_stripe(xg + INJ_L / 2, rail)
    for i, strip in enumerate(strips):
        source = i % 2 == 0
        if kind == "T":
            pen.via1_on_stripe(pen.sd_contact(strip, INJ_Y, FINGER_W), RAIL_SRCN if source else RAIL_SRCP)
        elif source:
            pen.via1_on_stripe(pen.sd_contact(strip, INJ_Y, FINGER_W), RAIL_SRCP if kind == "P" else RAIL_SRCN)
        else:
            rail = RAIL_INP if kind == "P" else RAIL_INN
            pen.via1_on_stripe(pen.sd_contact(strip, INJ_Y, FINGER_W, m1_high=rail[1]), rail)

# source rails: tail and VSS over the tail, srcp and srcn over the pair
tail_strips, tail_gates = segments[0][1], segments[0][2]
tail_x2 = tail_strips[-1][1] + 0.1
pair_x = (segments[1][1][0][0] - 0.1, inj_x2 + 0.1)
pen.rect("m2", tail_strips[0][0] - 0.1, RAIL_SRCP[0], tail_x2, RAIL_SRCP[1])
pen.rect("m2", ring_inj[0], RAIL_SRCN[0], tail_x2, RAIL_SRCN[1])
pen.cuts("via1", ring_inj[0] + 0.07, RAIL_SRCN[0] + 0.085, ring_inj[0] + 0.22, RAIL_SRCN[1] - 0.085)
pen.rect("m2", pair_x[0], RAIL_SRCP[0], pair_x[1], RAIL_SRCP[1])
pen.rect("m2", pair_x[0], RAIL_SRCN[0], pair_x[1], RAIL_SRCN[1])

# gate rails: vbn under the tail, vctl and vref under the pair
vbn_x = (tail_gates[0] - 0.1, tail_gates[-1] + INJ_L + 0.1)
gate_x = (segments[1][2][0] - 0.1, segments[-1][2][-1] + INJ_L + 0.1)
pen.rect("m2", vbn_x[0], RAIL_VCTL[0], vbn_x[1], RAIL_VCTL[1])
pen.rect("m2", gate_x[0], RAIL_VCTL[0], gate_x[1], RAIL_VCTL[1])
pen.rect("m2", gate_x[0], RAIL_VREF[0], gate_x[1], RAIL_VREF[1])
print(f"tia_pair: injection row, {sum(len(s[2]) for s in segments)} gates in {inj_x2 - inj_x1:.2f} um")


# Main resistor array: RD as four parallel stripes a side and RF as two, each
# side in common centroid, on one 2 um pitch between shorted dummies; bottom
# heads on outp and outn, RD's top heads on vddp and vddn.
ARRAY = ["d", "RDp", "RDn", "RDn", "RDp", "RFp", "RFn", "RFn", "RFp", "RDp", "RDn", "RDn", "RDp", "d"]
SIZES = {"RD": (1.43, 12.8), "RF": (0.71, 9.97), "d": (1.41, 12.8)}  # RD: 4 x 1.43 = 5.72 um, RF: 2 x 0.71 = 1.42 um at L = 9.97 um
ARRAY_PITCH = 2.0
ARRAY_Y = 10.70
RAIL_VDDP = (ARRAY_Y + 12.9, ARRAY_Y + 13.75)
RAIL_VDDN = (ARRAY_Y + 13.95, ARRAY_Y + 14.8)

array, ring_array = pen.resistor_row(ARRAY, SIZES, ARRAY_PITCH, ARRAY_Y)
array_x = array[-1][1] + SIZES["d"][0] / 2

pen.rect("m2", -array_x, RAIL_OUTP[0], array_x, RAIL_OUTP[1])
pen.rect("m2", -array_x, RAIL_OUTN[0], array_x, RAIL_OUTN[1])
for name, xc, (bottom, upper) in array:
    if name == "d":
        pen.tie_to_ring(xc, SIZES["d"][0], (bottom, upper), ring_array)
        continue
    pen.head_to_rail(bottom, RAIL_OUTP if name.endswith("p") else RAIL_OUTN)
    if name.startswith("RD"):
        top_rail = RAIL_VDDP if name.endswith("p") else RAIL_VDDN
        pen.cuts("via1", upper[0] + 0.085, top_rail[0] + 0.085, upper[2] - 0.085, top_rail[1] - 0.085)
    else:
        # bring fbp and fbn out on metal3 over the supply rails
        xm, span = pen.head_to_metal3(upper, via2_low=False)
        pen.rect("m3", xm - 0.25, span[0], xm + 0.25, ring_array[3] + 1.0)
        pen.label("m3", "fb" + name[-1], xm, ring_array[3] + 0.8)

# join each side's two RF stripes in metal4 over the risers, fbn inside fbp
for side, y in (("n", ring_array[3] - 0.6), ("p", ring_array[3] + 0.3)):
    risers = [xc for name, xc, _ in array if name == "RF" + side]
    pen.rect("m4", min(risers) - 0.25, y, max(risers) + 0.25, y + 0.6)
    for xc in risers:
        pen.cuts("via3", xc - 0.1, y + 0.05, xc + 0.1, y + 0.55)
print(f"tia_pair: resistor array, {len(ARRAY)} stripes")


# Power-down headers: XHN right of the array, XHP its mirror image. Each is
# drawn upside down, gates on top, so that pd and VDD cross the core above the
# fbp and fbn joins and overlap neither.
HEADER_W, HEADER_L, HEADER_SD = 8.0, 0.2, 0.28
HEADER_GATES = 24
HEADER_X = 18.1
HEADER_TOP = ARRAY_Y + 15.05
RAIL_PD = (ring_array[3] + 1.16, ring_array[3] + 1.56)
RAIL_VDD = (ring_array[3] + 1.71, ring_array[3] + 2.71)
header_pens = {
    "n": draw.Pen(top, db.Trans(db.Trans.M0, db.Vector(0, draw.nm(HEADER_TOP)))),
    "p": draw.Pen(top, db.Trans(db.Trans.R180, db.Vector(0, draw.nm(HEADER_TOP)))),
}


# a y span of the core in the headers' own frame
def header_span(rail):
    return HEADER_TOP - rail[1], HEADER_TOP - rail[0]


def draw_header(side):
    header = header_pens[side]
    strips, gates = header.mos_segment(HEADER_X, 0.0, HEADER_W, HEADER_L, HEADER_GATES, HEADER_SD)
    x2 = strips[-1][1]
    ring = header.tap_ring(HEADER_X - 0.4, -0.95, x2 + 0.4, HEADER_W + 0.4)
    header.row_implants(HEADER_X, 0.0, x2, HEADER_W, ring, kind="p")
    header.rect("npc", HEADER_X, -0.57, x2, -0.20)
    pd_rail, vdd_rail = header_span(RAIL_PD), header_span(RAIL_VDD)
    drain_rail = header_span((RAIL_VDDP[0], RAIL_VDDN[1]))

    # join each pair's gates beside its drain and take them up to pd
    for k in range(HEADER_GATES // 2):
        header.rect("poly", gates[2 * k], -0.55, gates[2 * k + 1] + HEADER_L, -0.20)
        drain = strips[2 * k + 1]
        xc = (drain[0] + drain[1]) / 2
        header.gate_contact(xc, 0.0, stub_to=pd_rail[0])
        header.via1_on_stripe(xc, pd_rail)

    # drains on the side's RD rail, sources up to VDD
    for i, strip in enumerate(strips):
        xc = header.sd_contact(strip, 0.0, HEADER_W)
        if i % 2:
            header.via1_on_stripe(xc, drain_rail)
        else:
            header.rect("m1", xc - 0.13, vdd_rail[0], xc + 0.13, 0.3)
            header.via1_on_stripe(xc, vdd_rail)
    header.rect("m2", HEADER_X, drain_rail[0], x2, drain_rail[1])

    # tie the n-well ring's outer side to VDD
    header.rect("m1", ring[2] - 0.29, vdd_rail[0], ring[2], ring[1] + 0.29)
    header.cuts("via1", ring[2] - 0.22, vdd_rail[0] + 0.085, ring[2] - 0.07, vdd_rail[1] - 0.085)
    return x2


for side in ("n", "p"):
    header_x2 = draw_header(side)

# vddp and vddn from the headers across every RD head, as mirror images
rd_reach = max(upper[2] for name, _, (_, upper) in array if name.startswith("RD"))
pen.rect("m2", -HEADER_X - 1.0, RAIL_VDDP[0], rd_reach, RAIL_VDDP[1])
pen.rect("m2", -rd_reach, RAIL_VDDN[0], HEADER_X + 1.0, RAIL_VDDN[1])
pen.rect("m2", -header_x2, RAIL_PD[0], header_x2, RAIL_PD[1])
print(f"tia_pair: headers, 2 x {HEADER_GATES} gates in {header_x2 - HEADER_X:.2f} um")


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
    trans = db.Trans(db.Trans.R270, db.Vector(draw.nm(RS_X), draw.nm(RS_TOP - RS_W / 2 - j * ARRAY_PITCH)))
    degeneration.append((name, pen.resistor(0.0, 0.0, RS_W, RS_L, trans)))
rs_y1 = RS_TOP - RS_W - 3 * ARRAY_PITCH
ring_rs = pen.resistor_array_layers(RS_X - 2.1, rs_y1, RS_X + RS_L + 2.1, RS_TOP)

strap_low = {}
for j, (name, heads) in enumerate(degeneration):
    for (x1, y1, x2, y2), node in zip(heads, ("tail", "srcp" if name == "RSp" else "srcn")):
        if name == "d":
            # tie the dummy's heads to the nearer side of the ring
            xm = (x1 + x2) / 2
            if j == 0:
                pen.rect("li", xm - 0.3, y2, xm + 0.3, ring_rs[3])
            else:
                pen.rect("li", xm - 0.3, ring_rs[1], xm + 0.3, y1)
            continue
        pen.rect("m2", x1, y1, x2, y2)
        xm = STRAP_X[node]
        for a, b in ((x1, xm - 0.4), (xm + 0.4, x2)):
            if b - a > 0.32:
                pen.cuts("via1", a + 0.085, y1 + 0.085, b - 0.085, y2 - 0.085)
        pen.via2_in(xm - 0.25, y1, xm + 0.25, y2)
        strap_low[node] = min(strap_low.get(node, y1), y1)

# run metal3 straps from the source rails down to the heads
for node, xm in STRAP_X.items():
    rail = STRAP_RAIL[node]
    pen.rect("m3", xm - 0.25, strap_low[node], xm + 0.25, rail[1])
    pen.via2_in(xm - 0.25, rail[0], xm + 0.25, rail[1])
print("tia_pair: degeneration array, 4 stripes")


# Dummy's MIM on the right. inp and inn leave their rails as mirror images,
# each by a via stack at 12.2 um from the centre to a metal4 strip.
LANDING = 12.2
CAP_X = 16.0
CAP_SIZE = 12.1
cap_y = (RAIL_INN[0] + RAIL_INN[1]) / 2 - CAP_SIZE / 2
pen.rect("m2", -LANDING - 1.2, RAIL_INP[0], pair_x[1], RAIL_INP[1])
pen.rect("m2", pair_x[0], RAIL_INN[0], LANDING + 1.2, RAIL_INN[1])
for sign, rail in ((-1, RAIL_INP), (1, RAIL_INN)):
    xa, xb = sorted((sign * LANDING, sign * (LANDING + 1.2)))
    pen.via2_in(xa, rail[0], xb, rail[1])
    pen.rect("m3", xa, rail[0] - 0.1, xb, rail[1] + 0.1)
    pen.cuts("via3", xa + 0.09, rail[0] - 0.01, xb - 0.09, rail[1] + 0.01)
    pen.rect("m4", sign * LANDING, rail[0] - 0.1, sign * (CAP_X + 0.5), rail[1] + 0.1)

pen.rect("capm", CAP_X, cap_y, CAP_X + CAP_SIZE, cap_y + CAP_SIZE)
pen.rect("m3", CAP_X - 0.2, cap_y - 0.2, CAP_X + CAP_SIZE + 0.2, cap_y + CAP_SIZE + 0.2)

# Contact the top plate with one small pad where the lead arrives. Magic counts
# metal4 over the plate as wiring from inn to cref (12 fF for a full plate, 2 fF
# for an edge strap), which the plate screens in silicon; 2 fF on inn alone took
# ground_gain at tt from -62 dB to -40 dB.
pad_y = (RAIL_INN[0] + RAIL_INN[1]) / 2 - 0.365
pen.rect("m4", CAP_X + 0.195, pad_y, CAP_X + 0.925, pad_y + 0.73)
pen.cuts("via3", CAP_X + 0.26, pad_y + 0.065, CAP_X + 0.86, pad_y + 0.665)
print(f"tia_pair: MIM {CAP_SIZE} x {CAP_SIZE} um")


# VSS spine on the left, tied to every ring. It stops at the array's tie,
# short of vddp and XHP, so that both headers see the same surroundings.
SPINE = (-17.0, -16.2)
pen.rect("m1", SPINE[0], ring_rs[1], SPINE[1], 16.5)
for ring, y in ((ring_array, 16.0), (ring_m1, 3.5), (ring_inj, INJ_Y + 4.2), (ring_rs, ring_rs[1] + 1.0)):
    pen.rect("m1", SPINE[1] - 0.1, y, ring[0] + 0.29, y + 0.5)


# Trim banks: XBANKN on the right, XBANKP its mirror image about the pair's
# axis, so each unit has its twin of the same bit at the mirrored place. A bank
# is 8 columns by 4 rows of unit MIMs above one row of 32 switches, the four
# switches under a column serving its four rows. Bits 1 to 4 are centred on the
# array by point symmetry; bit 0 and D, a shorted dummy (MIM and switch on
# cref) in the 32nd place, are a symmetric pair.
TRIM_MAP = ["04342434", "42434143", "34143424", "4342434D"]  # rows from the switches up, columns outward
UNIT_PITCH = 0.86
COLUMN = 4 * UNIT_PITCH
ROW_PITCH = 3.64
UNIT_CAP = 1.73
CAP_INSET = (COLUMN - UNIT_CAP) / 2
# Column 3 starts under each input's lead, so the lead drops into the array in
# a column gap, clear of the injection row's ring on the left.
LEAD_X = 13.8
BANK_X = LEAD_X - 3 * COLUMN
ROW0_Y = -36.3
SW_W, SW_L, SW_SD = 7.0, 0.15, 0.28
LINE_X = [1.06, 1.50, 1.94, 2.38]  # drain lines under a column, row 0 to 3
JOG_LOW, JOG_HIGH = ROW0_Y - 1.6, ROW0_Y - 1.0
FET_Y = JOG_LOW - 0.45 - 0.69 - SW_W
RAIL_CREF = (FET_Y + 3.15, FET_Y + 3.85)
GATE_LINE_TOP = FET_Y - 1.24 - 0.6
GATE_LINES = [(GATE_LINE_TOP - 0.9 * bit - 0.5, GATE_LINE_TOP - 0.9 * bit) for bit in range(5)]
bank_pens = {"n": pen, "p": draw.Pen(top, db.Trans(db.Trans.M90))}
bank_x2 = BANK_X + 8 * COLUMN + SW_SD / 2
CREF_X = (bank_x2 + 1.36, bank_x2 + 2.36)


def draw_bank(side):
    bank = bank_pens[side]

    # unit MIMs, each plate with a tab below for its drain line
    for row, bits in enumerate(TRIM_MAP):
        unit_y = ROW0_Y + ROW_PITCH * row
        for column, bit in enumerate(bits):
            x0 = BANK_X + COLUMN * column
            cap_x = x0 + CAP_INSET
            bank.mim(cap_x, unit_y, UNIT_CAP, UNIT_CAP)
            bank.rect("m3", cap_x - 0.14, unit_y - 0.45, cap_x + UNIT_CAP + 0.14, unit_y)
            line = x0 + LINE_X[row]
            bank.rect("via2", line - 0.1, unit_y - 0.36, line + 0.1, unit_y - 0.16)
            strap = (unit_y + 0.5, unit_y + 1.3)
            if bit == "D":
                # short the dummy's plates together through a tab on its outer side
                right = cap_x + UNIT_CAP
                bank.rect("m3", right, strap[0], right + 0.45, strap[1])
                bank.rect("m4", right - 0.61, strap[0], right + 0.42, strap[1])
                bank.cuts("via3", right - 0.54, strap[0] + 0.09, right - 0.34, strap[1] - 0.09)
                bank.cuts("via3", right + 0.15, strap[0] + 0.09, right + 0.35, strap[1] - 0.09)
            else:
                bank.cuts("via3", cap_x + 0.2, strap[0] + 0.09, cap_x + UNIT_CAP - 0.2, strap[1] - 0.09)
        # top plates of a row on one metal4 strap
        last = bits.rstrip("D")
        strap_x2 = BANK_X + COLUMN * (len(last) - 1) + CAP_INSET + UNIT_CAP
        bank.rect("m4", BANK_X + CAP_INSET, unit_y + 0.5, strap_x2, unit_y + 1.3)

    # the input's lead runs down the column gap to the lowest strap
    bank.rect("m4", LEAD_X - 0.4, ROW0_Y + 0.5, LEAD_X + 0.4, RAIL_INP[1] + 0.1)

    # switches: sources on cref, gate pairs joined under their drain
    strips, gates = bank.mos_segment(BANK_X - SW_SD / 2, FET_Y, SW_W, SW_L, 64, SW_SD, end_sd=SW_SD)
    for source in strips[::2]:
        bank.via1_on_stripe(bank.sd_contact(source, FET_Y, SW_W), RAIL_CREF)
    for unit in range(32):
        column, row = divmod(unit, 4)
        bit = TRIM_MAP[row][column]
        x0 = BANK_X + COLUMN * column
        drain = strips[2 * unit + 1]
        xd = (drain[0] + drain[1]) / 2
        bank.rect("poly", gates[2 * unit], FET_Y - 0.55, gates[2 * unit + 1] + SW_L, FET_Y - 0.20)
        line = x0 + LINE_X[row]

        # drain up to its line, jogged inward in metal1 below the array
        jog = JOG_HIGH if row in (0, 3) else JOG_LOW
        bank.sd_contact(drain, FET_Y, SW_W, m1_high=jog + 0.13)
        bank.rect("m1", min(xd, line) - 0.13, jog - 0.13, max(xd, line) + 0.13, jog + 0.13)
        bank.rect("m1", line - 0.13, min(jog - 0.13, JOG_HIGH - 0.16), line + 0.13, JOG_HIGH + 0.16)
        bank.rect("via1", line - 0.075, JOG_HIGH - 0.075, line + 0.075, JOG_HIGH + 0.075)
        bank.rect("m2", line - 0.14, JOG_HIGH - 0.16, line + 0.14, ROW0_Y + ROW_PITCH * row - 0.075)

        if bit == "D":
            # the dummy's gate and drain go to cref with its sources
            bank.gate_contact(xd, FET_Y)
            bank.rect("li", xd - 0.085, FET_Y - 0.50, xd + 0.085, FET_Y + 0.2)
            bank.via1_on_stripe(xd, RAIL_CREF)
            continue
        gate_line = GATE_LINES[int(bit)]
        bank.gate_contact(xd, FET_Y, stub_to=gate_line[0])
        bank.via1_on_stripe(xd, gate_line)

    # gate lines, from the decoder's outputs to the far end
    for low, high in GATE_LINES:
        bank.rect("m2", BANK_X - 0.3, low, BANK_X + COLUMN * 8, high)


for side in ("n", "p"):
    draw_bank(side)

# one n-well on vddf round both switch rows, and the cref rail through them
ring_trim = pen.tap_ring(-bank_x2 - 0.4, FET_Y - 0.95, bank_x2 + 0.4, FET_Y + SW_W + 0.4)
pen.row_implants(-bank_x2, FET_Y, bank_x2, SW_W, ring_trim, kind="p")
pen.rect("npc", -bank_x2, FET_Y - 0.57, bank_x2, FET_Y - 0.20)
pen.rect("m2", -CREF_X[1], RAIL_CREF[0], CREF_X[1], RAIL_CREF[1])
pen.rect("mcon", -0.085, ring_trim[1] + 0.06, 0.085, ring_trim[1] + 0.23)
print(f"tia_pair: trim banks, 2 x 32 units, switch rows {2 * bank_x2:.2f} um")


# Decoder below the gate lines: XDN0 to XDN4 on the right under their bank's
# lines, XDP0 to XDP4 mirrored on the left, and XSEL between. Each output
# rises at a source's x of the switch row, clear of the switches' gate stubs.
DEC_TOP = GATE_LINES[-1][0] - 1.0
TAP_N = DEC_TOP - 0.145
P_Y = DEC_TOP - 1.56
N_TOP = P_Y - 5.95
N_Y = N_TOP - 2.0
TAP_P = N_Y - 0.415
INPUTS = ["seln", "trim5", "trim0", "trim1", "trim2", "trim3", "trim4"]
INPUT_Y = {name: N_TOP + 1.0 + 0.7 * j for j, name in enumerate(INPUTS)}
RAIL_VLOW = (N_Y + 0.65, N_Y + 1.35)
DEC_X = BANK_X + 12.42
NAND = [(0.0, 0.29), (0.44, 1.10), (1.25, 1.54)]  # strips; gates a and b between them


def draw_nand(cell_pen, bit, b_input):
    out_x = BANK_X + 3 * bit * UNIT_PITCH
    x0 = out_x - 0.77
    strips = [(x0 + a, x0 + b) for a, b in NAND]
    cell_pen.rect("diff", x0, N_Y, x0 + 1.54, N_Y + 2.0)
    cell_pen.rect("diff", x0, P_Y, x0 + 1.54, P_Y + 1.0)
    for (gate, name) in ((x0 + 0.29, f"trim{bit}"), (x0 + 1.10, b_input)):
        cell_pen.rect("poly", gate, N_Y - 0.13, gate + 0.15, P_Y + 1.13)
        cell_pen.poly_to_metal2(gate + 0.075, INPUT_Y[name])

    # nfets: out, then the stack down to vlow
    cell_pen.sd_contact(strips[0], N_Y, 2.0, m1_high=N_TOP + 0.56)
    cell_pen.via1_on_stripe(cell_pen.sd_contact(strips[2], N_Y, 2.0), RAIL_VLOW)
    cell_pen.rect("m1", x0 + 0.015, N_TOP + 0.30, out_x + 0.13, N_TOP + 0.56)

    # pfets: sources on the n-tap by li, output up to its gate line
    for strip in (strips[0], strips[2]):
        xc = (strip[0] + strip[1]) / 2
        cell_pen.cuts("licon", xc - 0.085, P_Y + 0.205, xc + 0.085, P_Y + 0.795)
        cell_pen.rect("li", xc - 0.085, P_Y + 0.125, xc + 0.085, TAP_N)
    line = GATE_LINES[bit]
    cell_pen.sd_contact(strips[1], P_Y, 1.0, m1_high=line[1])
    cell_pen.rect("m1", out_x - 0.13, N_TOP + 0.30, out_x + 0.13, P_Y + 0.5)
    cell_pen.via1_on_stripe(out_x, line)


for bit in range(5):
    draw_nand(bank_pens["n"], bit, "seln")
    draw_nand(bank_pens["p"], bit, "trim5")

# XSEL: trim5 to seln, source on VSS; its output is contacted off centre, clear of the gate's pad
sel_x = -0.52
pen.rect("diff", sel_x, N_Y + 1.0, sel_x + 1.04, N_Y + 2.0)
pen.rect("diff", sel_x, P_Y, sel_x + 1.04, P_Y + 1.0)
pen.rect("poly", sel_x + 0.6, N_Y + 0.87, sel_x + 0.75, P_Y + 1.13)
pen.poly_to_metal2(sel_x + 0.675, INPUT_Y["trim5"])
pen.sd_contact((sel_x, sel_x + 0.6), N_Y + 1.0, 1.0, m1_high=P_Y + 0.5, xc=sel_x + 0.2)
pen.sd_contact((sel_x, sel_x + 0.6), P_Y, 1.0, xc=sel_x + 0.2)
pen.rect("via1", sel_x + 0.125, INPUT_Y["seln"] - 0.075, sel_x + 0.275, INPUT_Y["seln"] + 0.075)
pen.cuts("licon", sel_x + 0.81, N_Y + 1.205, sel_x + 0.98, N_Y + 1.795)
pen.rect("li", sel_x + 0.81, TAP_P, sel_x + 0.98, N_Y + 1.875)
pen.cuts("licon", sel_x + 0.81, P_Y + 0.205, sel_x + 0.98, P_Y + 0.795)
pen.rect("li", sel_x + 0.81, P_Y + 0.125, sel_x + 0.98, TAP_N)

# taps, wells, implants and the decoder's rails
pen.tap_strip(-DEC_X, DEC_X, TAP_N)
pen.tap_strip(-DEC_X, DEC_X, TAP_P)
pen.rect("nwell", -DEC_X - 0.18, P_Y - 0.4, DEC_X + 0.18, TAP_N + 0.325)
pen.rect("psdm", -DEC_X - 0.13, P_Y - 0.4, DEC_X + 0.13, P_Y + 1.13)
pen.rect("nsdm", -DEC_X - 0.13, P_Y + 1.13, DEC_X + 0.13, TAP_N + 0.275)
pen.rect("nsdm", -DEC_X - 0.13, N_Y - 0.13, DEC_X + 0.13, N_TOP + 0.4)
pen.rect("npc", -DEC_X, N_TOP + 0.7, DEC_X, P_Y - 0.4)
for name, y in INPUT_Y.items():
    pen.rect("m2", -DEC_X + 0.7, y - 0.16, DEC_X - 0.7, y + 0.16)
pen.rect("m2", -DEC_X, RAIL_VLOW[0], DEC_X - 0.7, RAIL_VLOW[1])

# vddf from the switches' n-well ring down to the decoder's n-tap
pen.rect("m1", -0.3, TAP_N - 0.3, 0.3, ring_trim[1] + 0.29)
pen.cuts("mcon", -0.3, TAP_N - 0.145, 0.3, TAP_N + 0.145)
print("tia_pair: decoder, 11 gates")


# Supply filters: the six RF stripes and RL along x under the decoder, RL on
# top; XCF (vddf) on the right and XCL (vlow) on the left, both on cref.
FILTER_W, FILTER_L = 0.35, 17.0
FILTER_PITCH = 1.0
filter_top = TAP_P - 0.145 - 0.54 - 0.79
filter_y = [filter_top - FILTER_W / 2 - k * FILTER_PITCH for k in range(7)]
filter_heads = []
for y in filter_y:
    trans = db.Trans(db.Trans.R270, db.Vector(draw.nm(-FILTER_L / 2), draw.nm(y)))
    filter_heads.append(pen.resistor(0.0, 0.0, FILTER_W, FILTER_L, trans))
half = FILTER_L / 2 + 2.1
ring_filter = pen.resistor_array_layers(-half, filter_y[-1] - FILTER_W / 2, half, filter_top)
for sign in (1, -1):
    pen.rect("li", sign * (half + 0.1), ring_filter[3] - 0.1, sign * (half + 0.5), TAP_P)
pen.rect("psdm", -DEC_X - 0.13, ring_filter[3], DEC_X + 0.13, N_Y - 0.13)

# chain RF1 (lowest) to RF6 by alternate ends; RL from the ring to vlow
for k in range(1, 6):
    end = 0 if k % 2 == 1 else 1
    upper, lower = filter_heads[k][end], filter_heads[k + 1][end]
    pen.rect("m1", upper[0], lower[1], upper[2], upper[3])
pen.rect("li", filter_heads[0][1][2], filter_y[0] - 0.175, ring_filter[2] - 0.29, filter_y[0] + 0.175)


# via1 row on a head along x, and metal2 from it to x_to
def head_to_metal2(head, x_to):
    x1, y1, x2, y2 = head
    yc = (y1 + y2) / 2
    pen.rect("m1", x1, yc - 0.16, x2, yc + 0.16)
    pen.cuts("via1", x1 + 0.085, yc - 0.075, x2 - 0.085, yc + 0.075)
    pen.rect("m2", min(x1, x_to), yc - 0.3, max(x2, x_to), yc + 0.3)


VFILT_X = (DEC_X - 0.7, DEC_X - 0.1)
head_to_metal2(filter_heads[1][1], VFILT_X[1])
pen.stack(VFILT_X[0], filter_y[1] - 0.3, VFILT_X[1], filter_y[1] + 0.3, low="m2")
head_to_metal2(filter_heads[0][0], -VFILT_X[1])
pen.stack(-VFILT_X[1], filter_y[0] - 0.3, -VFILT_X[0], filter_y[0] + 0.3, low="m2")
pen.stack(-VFILT_X[1], RAIL_VLOW[0], -VFILT_X[0], RAIL_VLOW[1], low="m2")
pen.stack(VFILT_X[0], TAP_N - 0.3, VFILT_X[1], TAP_N + 0.3, low="m1")
pen.rect("mcon", VFILT_X[0] + 0.2, TAP_N - 0.085, VFILT_X[0] + 0.37, TAP_N + 0.085)

# filter MIMs with a top-plate pad at the corner nearest the decoder
FILTER_CAPS = [(15.0, 1), (20.0, -1)]  # XCF on vddf, XCL on vlow
for size, sign in FILTER_CAPS:
    inner = sign * (DEC_X + 1.4)
    x1 = min(inner, inner + sign * size)
    pen.mim(x1, DEC_TOP - size, size, size)
    pad_x = inner + sign * 0.2
    pen.rect("m4", min(sign * VFILT_X[0], pad_x + sign * 0.73), DEC_TOP - 0.93,
             max(sign * VFILT_X[0], pad_x + sign * 0.73), DEC_TOP - 0.2)
    pen.cuts("via3", min(pad_x, pad_x + sign * 0.73) + 0.065, DEC_TOP - 0.865,
             max(pad_x, pad_x + sign * 0.73) - 0.065, DEC_TOP - 0.265)
    low_y = filter_y[1] if sign > 0 else filter_y[0]
    pen.rect("m4", sign * VFILT_X[0], low_y - 0.3, sign * VFILT_X[1], DEC_TOP - 0.2)
print("tia_pair: filters, 7 stripes and 2 MIMs")


# cref from the dummy's MIM down both sides, through the switch rows' rail to
# XCF and XCL; the left run mirrors the right one past the banks.
cref_top = cap_y - 0.2 + 1.2
pen.rect("m3", CAP_X + CAP_SIZE, cap_y - 0.2, CREF_X[1], cref_top)
for sign in (1, -1):
    xa, xb = sorted((sign * CREF_X[0], sign * CREF_X[1]))
    pen.rect("m3", xa, DEC_TOP - 2.0, xb, cref_top)
    pen.via2_in(xa, RAIL_CREF[0], xb, RAIL_CREF[1])
pen.rect("m3", CREF_X[0] - 1.0, DEC_TOP - 2.0, CREF_X[1], DEC_TOP + 0.14)

# VDD across the top and down the right edge to RF1
VDD_X = (CREF_X[1] + 3.2, CREF_X[1] + 4.0)
pen.rect("m2", -VDD_X[1], RAIL_VDD[0], VDD_X[1], RAIL_VDD[1])
pen.rect("m2", VDD_X[0], filter_y[6] - 0.3, VDD_X[1], RAIL_VDD[1])
head_to_metal2(filter_heads[6][1], VDD_X[0])

# VSS spine down the left edge to the filter ring
SPINE_LOW = (-VDD_X[1], -VDD_X[0])
bottom = min(ring_filter[1], DEC_TOP - FILTER_CAPS[1][0] - 0.14) - 0.8
pen.rect("m1", SPINE[0], ring_rs[1] - 1.5, SPINE[1], ring_rs[1])
pen.rect("m1", SPINE_LOW[0], ring_rs[1] - 1.5, SPINE[1], ring_rs[1] - 0.9)
pen.rect("m1", SPINE_LOW[0], bottom, SPINE_LOW[1], ring_rs[1] - 0.9)
pen.rect("m1", SPINE_LOW[0], bottom, ring_filter[0] + 0.29, bottom + 0.6)
pen.rect("m1", ring_filter[0], bottom, ring_filter[0] + 0.29, ring_filter[1])


# Port labels
pen.label("m4", "inp", -LANDING - 0.6, sum(RAIL_INP) / 2)
pen.label("m2", "inn", LANDING + 0.6, sum(RAIL_INN) / 2)
pen.label("m3", "cref", CAP_X + CAP_SIZE + 0.1, cap_y + 1.0)
pen.label("m2", "outp", -array_x + 0.3, sum(RAIL_OUTP) / 2)
pen.label("m2", "outn", -array_x + 0.3, sum(RAIL_OUTN) / 2)
pen.label("m2", "vctl", gate_x[1] - 0.3, sum(RAIL_VCTL) / 2)
pen.label("m2", "vref", gate_x[1] - 0.3, sum(RAIL_VREF) / 2)
pen.label("m2", "vbn", vbn_x[0] + 0.3, sum(RAIL_VCTL) / 2)
pen.label("m2", "VDD", 0.0, sum(RAIL_VDD) / 2)
pen.label("m2", "pd", 0.0, sum(RAIL_PD) / 2)
pen.label("m1", "VSS", sum(SPINE) / 2, (ring_rs[1] + ring_array[3]) / 2)
for name in INPUTS[1:]:
    pen.label("m2", name, DEC_X - 1.2, INPUT_Y[name])

# RD's supply nodes, named for readers of the GDS
pen.label("m2", "vddp", -HEADER_X + 0.5, sum(RAIL_VDDP) / 2)
pen.label("m2", "vddn", HEADER_X - 0.5, sum(RAIL_VDDN) / 2)

draw.write(layout, OUT)
bbox = top.dbbox()
print(f"tia_pair: wrote {OUT}, {bbox.width():.2f} x {bbox.height():.2f} um")
