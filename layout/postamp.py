#!/usr/bin/env python3
# Post-amplifier layout

import klayout.db as db

import draw

OUT = "build/gds/postamp.gds"

layout, top = draw.new_layout("postamp")
pen = draw.Pen(top)


# Pair rails (metal2, y spans)
PAIR_W, PAIR_L, PAIR_SD = 6.25, 0.15, 0.28
PAIR_Y = 0.0
RAIL_OUTN = (PAIR_W + 0.90, PAIR_W + 1.55)
RAIL_OUTP = (PAIR_W + 2.35, PAIR_W + 3.00)
RAIL_TAIL = (0.60, 3.00)
RAIL_INP = (-2.10, -1.45)
RAIL_INN = (-3.55, -2.90)


# Pair row: XM1 (A: gate inp, drain outn) and XM2 (B: gate inn, drain outp)
# in pairs of 6.25 um fingers around their drains, with a dummy pair at each end
# (D) shorted on tail. The order is its own mirror image, so both halves
# share the row's centre, and the A and B pairs on each side of it have equal
# sums of their distances and of their squared distances from the centre: the
# tail rail's drop, which grows towards the row's middle, then lands alike on
# both halves.
HALF_ORDER = "ABBABAAB"  # from the row's centre outward
PAIRS = "D" + HALF_ORDER[::-1] + HALF_ORDER + "D"
pair_strips, pair_gates, ring_pair, pair_x0 = pen.centred_row(2 * len(PAIRS), PAIR_Y, PAIR_W, PAIR_L, PAIR_SD)
pen.rect("lvtn", pair_x0 - 0.2, PAIR_Y - 0.75, -pair_x0 + 0.2, PAIR_Y + PAIR_W + 0.2)

# Sources are contacted to li over the whole finger, drains over their upper
# DRAIN_CONTACT um only: a drain's li beside its two sources' li put 8 fF on
# each output (5 fF of it saved here, 2.6 % of bandwidth at slow_cold), and
# the drain's diffusion in series costs nothing at a current source's output.
# Metal1 covers a source's lower part and a drain's upper part, so that the
# drains' metal1 runs beside no tail metal1.
SOURCE_M1 = (PAIR_Y + 0.195, PAIR_Y + PAIR_W - 1.3)
DRAIN_M1_LOW = PAIR_Y + PAIR_W - 0.9
DRAIN_CONTACT = 1.6


def pair_contact(strip, m1_low, m1_high, mcon_high, li_low=PAIR_Y + 0.125):
    xc = (strip[0] + strip[1]) / 2
    pen.cuts("licon", xc - 0.085, li_low + 0.08, xc + 0.085, PAIR_Y + PAIR_W - 0.205)
    pen.rect("li", xc - 0.085, li_low, xc + 0.085, PAIR_Y + PAIR_W - 0.125)
    pen.cuts("mcon", xc - 0.085, m1_low + 0.06, xc + 0.085, mcon_high)
    pen.rect("m1", xc - 0.13, m1_low, xc + 0.13, m1_high)
    return xc


# join each pair's gates under its drain and contact them there
for k, kind in enumerate(PAIRS):
    g1, g2 = pair_gates[2 * k], pair_gates[2 * k + 1]
    pen.rect("poly", g1, PAIR_Y - 0.55, g2 + PAIR_L, PAIR_Y - 0.20)
    drain = pair_strips[2 * k + 1]
    if kind == "D":
        # gate tied to its drain by li, drain on tail with the sources
        xc = pair_contact(drain, *SOURCE_M1, SOURCE_M1[1] - 0.06)
        pen.gate_contact(xc, PAIR_Y)
        pen.rect("li", xc - 0.085, PAIR_Y - 0.50, xc + 0.085, PAIR_Y + 0.2)
        pen.via1_on_stripe(xc, RAIL_TAIL)
        continue
    gate_rail, out_rail = (RAIL_INP, RAIL_OUTN) if kind == "A" else (RAIL_INN, RAIL_OUTP)
    drain_li_low = PAIR_Y + PAIR_W - DRAIN_CONTACT
    xc = pair_contact(drain, DRAIN_M1_LOW, out_rail[1], PAIR_Y + PAIR_W - 0.255, drain_li_low)
    pen.gate_contact(xc, PAIR_Y, stub_to=gate_rail[0])
    pen.via1_on_stripe(xc, gate_rail)
    pen.via1_on_stripe(xc, out_rail)

# sources on the tail rail over the row
for strip in pair_strips[::2]:
    pen.via1_on_stripe(pair_contact(strip, *SOURCE_M1, SOURCE_M1[1] - 0.06), RAIL_TAIL)
pen.rect("m2", pair_x0 - 0.1, RAIL_INP[0], -pair_x0 + 0.1, RAIL_INP[1])
pen.rect("m2", pair_x0 - 0.1, RAIL_INN[0], -pair_x0 + 0.1, RAIL_INN[1])
print(f"postamp: pair row, {len(pair_gates)} gates in {-2 * pair_x0:.2f} um")


# Tail: XM3 as 50 fingers of 5 um, the bias unit's own width, so that it
# mirrors vbn at exactly 50 units. Two rows of 25 sit under the pair, the
# lower one turned through 180 degrees about the vbn rail between them, so
# that both face it with their gates and the pair draws its current
# symmetrically through two straps.
TAIL_W, TAIL_L, TAIL_SD = 5.0, 0.5, 0.28
TAIL_GATES = 25
TAIL_Y = PAIR_Y - 9.6
RAIL_TAIL_ROW = (TAIL_Y + 2.90, TAIL_Y + 4.30)
RAIL_VSS = (TAIL_Y + 0.60, TAIL_Y + 2.00)
RAIL_VBN = (TAIL_Y - 1.42, TAIL_Y - 0.77)
VBN_MIDDLE = sum(RAIL_VBN) / 2
tail_length = 2 * draw.END_SD + TAIL_GATES * TAIL_L + (TAIL_GATES - 1) * TAIL_SD
tail_x0 = -tail_length / 2
turned = draw.Pen(top, db.Trans(db.Trans.R180, db.Vector(0, draw.nm(2 * VBN_MIDDLE))))


def draw_tail_row(row):
    strips, gates = row.mos_segment(tail_x0, TAIL_Y, TAIL_W, TAIL_L, TAIL_GATES, TAIL_SD)
    ring = row.tap_ring(tail_x0 - 0.4, TAIL_Y - 0.95, -tail_x0 + 0.4, TAIL_Y + TAIL_W + 0.4)
    row.row_implants(tail_x0, TAIL_Y, -tail_x0, TAIL_W, ring)
    row.rect("npc", tail_x0, TAIL_Y - 0.57, -tail_x0, TAIL_Y - 0.20)
    for xg in gates:
        row.gate_contact(xg + TAIL_L / 2, TAIL_Y, stub_to=RAIL_VBN[0])
        row.via1_on_stripe(xg + TAIL_L / 2, RAIL_VBN)
    for i, strip in enumerate(strips):
        xc = row.sd_contact(strip, TAIL_Y, TAIL_W)
        row.via1_on_stripe(xc, RAIL_VSS if i % 2 == 0 else RAIL_TAIL_ROW)

    # rails over the row, and the ring's sides on the VSS rail
    row.rect("m2", ring[0], RAIL_VSS[0], ring[2], RAIL_VSS[1])
    row.rect("m2", tail_x0 - 0.1, RAIL_TAIL_ROW[0], -tail_x0 + 0.1, RAIL_TAIL_ROW[1])
    for x in (ring[0] + 0.07, ring[2] - 0.22):
        row.cuts("via1", x, RAIL_VSS[0] + 0.085, x + 0.15, RAIL_VSS[1] - 0.085)
    return ring


ring_tail = draw_tail_row(pen)
draw_tail_row(turned)
pen.rect("m2", ring_tail[0], RAIL_VBN[0], ring_tail[2], RAIL_VBN[1])

# Join both rows' tail rails to the pair's on metal3 at each end, and the
# rows' shared ring to the pair's ring on metal1.
STRAP_X = (-tail_x0 - 1.2, -tail_x0 - 0.2)
strap_low = 2 * VBN_MIDDLE - RAIL_TAIL_ROW[1]
pen.rect("m2", -STRAP_X[1], RAIL_TAIL[0], STRAP_X[1], RAIL_TAIL[1])
for sign in (1, -1):
    xa, xb = sorted((sign * STRAP_X[0], sign * STRAP_X[1]))
    pen.rect("m3", xa, strap_low, xb, RAIL_TAIL[1])
    pen.via2_in(xa, RAIL_TAIL[0], xb, RAIL_TAIL[1])
    pen.via2_in(xa, RAIL_TAIL_ROW[0], xb, RAIL_TAIL_ROW[1])
    pen.via2_in(xa, strap_low, xb, strap_low + RAIL_TAIL_ROW[1] - RAIL_TAIL_ROW[0])
    xa, xb = sorted((sign * (ring_pair[2] - 0.29), sign * ring_tail[2]))
    pen.rect("m1", xa, ring_tail[3] - 0.29, xb, ring_pair[1] + 0.29)
print(f"postamp: tail, 2 rows of {TAIL_GATES} gates of {TAIL_W} um")


# Load array: RL as four parallel stripes a side (4 x 1.43 = 5.72 um at
# L = 7 um), in common centroid between shorted dummies; bottom heads on
# outn and outp, top heads on VDD.
RL_L = 7.0
ARRAY = ["d", "RLn", "RLp", "RLp", "RLn", "RLn", "RLp", "RLp", "RLn", "d"]
SIZES = {"RL": (1.43, RL_L), "d": (1.41, RL_L)}
ARRAY_PITCH = 2.0
ARRAY_Y = PAIR_Y + PAIR_W + 5.4
RAIL_VDD = (ARRAY_Y + RL_L + 0.1, ARRAY_Y + RL_L + 1.95)

array, ring_array = pen.resistor_row(ARRAY, SIZES, ARRAY_PITCH, ARRAY_Y)
array_x = array[-1][1] + SIZES["d"][0] / 2

for name, xc, (bottom, upper) in array:
    if name == "d":
        pen.tie_to_ring(xc, SIZES["d"][0], (bottom, upper), ring_array)
        continue
    pen.head_to_rail(bottom, RAIL_OUTP if name.endswith("p") else RAIL_OUTN)
    pen.cuts("via1", upper[0] + 0.085, RAIL_VDD[0] + 0.085, upper[2] - 0.085, RAIL_VDD[1] - 0.085)
pen.rect("m2", -array_x, RAIL_VDD[0], array_x, RAIL_VDD[1])

# the array's ring to the pair's ring
for sign in (1, -1):
    xa, xb = sorted((sign * (ring_array[2] - 0.29), sign * ring_pair[2]))
    pen.rect("m1", xa, ring_pair[3] - 0.29, xb, ring_array[1] + 0.29)
print(f"postamp: load array, {len(ARRAY)} stripes")


# Outputs: both rails span the drains and the risers; outp leaves on the
# left and outn on the right, as mirror images.
edge = max(ring_tail[2], ring_array[2])
out_x = -pair_x0 + 0.1
pen.rect("m2", -edge, RAIL_OUTP[0], out_x, RAIL_OUTP[1])
pen.rect("m2", -out_x, RAIL_OUTN[0], edge, RAIL_OUTN[1])

# Inputs leave downward on metal3 over the tail, as mirror images about the
# pair's axis.
INPUT_X = 1.0
input_low = 2 * VBN_MIDDLE - ring_tail[3]
for sign, rail in ((-1, RAIL_INP), (1, RAIL_INN)):
    xa, xb = sorted((sign * INPUT_X, sign * (INPUT_X + 0.6)))
    pen.rect("m3", xa, input_low, xb, rail[1])
    pen.via2_in(xa, rail[0], xb, rail[1])


# Port labels
pen.label("m3", "inp", -INPUT_X - 0.3, input_low + 0.3)
pen.label("m3", "inn", INPUT_X + 0.3, input_low + 0.3)
pen.label("m2", "outp", -edge + 0.3, sum(RAIL_OUTP) / 2)
pen.label("m2", "outn", edge - 0.3, sum(RAIL_OUTN) / 2)
pen.label("m2", "vbn", ring_tail[0] + 1.0, VBN_MIDDLE)
pen.label("m2", "VDD", 0.0, sum(RAIL_VDD) / 2)
pen.label("m2", "VSS", 0.0, sum(RAIL_VSS) / 2)
pen.label("m2", "tail", 0.0, sum(RAIL_TAIL) / 2)

draw.write(layout, OUT)
bbox = top.dbbox()
print(f"postamp: wrote {OUT}, {bbox.width():.2f} x {bbox.height():.2f} um")
