#!/usr/bin/env python3
# Offset loop layout

import draw

OUT = "build/gds/offset_loop.gds"

layout, top = draw.new_layout("offset_loop")
pen = draw.Pen(top)


# Channels between the rows: metal2 rails, nets listed from the row below up.
# The lower row's drains come up to the first rails and the upper row's gates
# down to the last, so their metal1 stubs never meet.
RAIL_H, RAIL_PITCH = 0.5, 0.7
NETS = {
    "c1": ["drive", "mirror", "vbn"],
    "c2": ["gatep", "gaten", "tail", "pd", "loadp", "loadn", "inp", "inn"],
    "c3": ["loadp", "loadn", "tail", "VDD", "vctl", "gatep", "gaten"],
    "c4": ["drive", "mirror", "loadp", "loadn", "VDD"],
}
CHANNELS = {}
spans = {}


# place a channel from its lowest rail up; returns its top
def channel(name, base):
    base = round(base, 3)
    CHANNELS[name] = (base, NETS[name])
    return base + (len(NETS[name]) - 1) * RAIL_PITCH + RAIL_H


# row origin above a channel whose top is at y: 0.3 um gap, ring, gate contacts
def row_above(y):
    return round(y + 0.3 + 0.29 + 0.95, 3)


# channel base above a row of the given width
def channel_above(y0, width, well=0.0):
    return y0 + width + 0.4 + 0.29 + well + 0.4


def rail(channel, net):
    base, nets = CHANNELS[channel]
    y = base + nets.index(net) * RAIL_PITCH
    return round(y, 3), round(y + RAIL_H, 3)


# widen a rail's span to cover x1..x2
def reach(channel, net, x1, x2):
    low, high = spans.get((channel, net), (x1, x2))
    spans[(channel, net)] = (min(low, x1), max(high, x2))


# contact a source/drain strip and take it up to its rail
def up(strip, y0, width, channel, net):
    high = rail(channel, net)[1]
    if width < 0.6:
        xc = narrow_contact(strip, y0, width, high)
    else:
        xc = pen.sd_contact(strip, y0, width, m1_high=high)
    pen.via1_on_stripe(xc, rail(channel, net))
    reach(channel, net, xc - 0.13, xc + 0.13)


# contact a gate under the row and take it down to its rail
def down(xc, y0, channel, net):
    low = rail(channel, net)
    pen.gate_contact(xc, y0, stub_to=low[0])
    pen.via1_on_stripe(xc, low)
    reach(channel, net, xc - 0.13, xc + 0.13)


# one contact on a strip narrower than 0.6 um, with metal1 up to m1_high
def narrow_contact(strip, y0, width, m1_high):
    xc = (strip[0] + strip[1]) / 2
    yc = y0 + width / 2
    pen.rect("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    pen.rect("li", xc - 0.085, yc - 0.165, xc + 0.085, yc + 0.165)
    pen.rect("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    pen.rect("m1", xc - 0.13, yc - 0.145, xc + 0.13, m1_high)
    return xc


# tie a source strip to the ring above it in local interconnect
def tie(strip, y0, width, ring):
    xc = (strip[0] + strip[1]) / 2
    if width < 0.6:
        yc = y0 + width / 2
        pen.rect("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        low = yc - 0.165
    else:
        pen.cuts("licon", xc - 0.085, y0 + 0.205, xc + 0.085, y0 + width - 0.205)
        low = y0 + 0.125
    pen.rect("li", xc - 0.085, low, xc + 0.085, ring[3] - 0.1)


# metal3 strap joining a net's rails in two channels, with via2 on each
def strap(x, net, *channels):
    ys = [y for channel in channels for y in rail(channel, net)]
    pen.rect("m3", x - 0.25, min(ys), x + 0.25, max(ys))
    for channel in channels:
        y1, y2 = rail(channel, net)
        pen.via2_in(x - 0.25, y1, x + 0.25, y2)
        reach(channel, net, x - 0.25, x + 0.25)


# a row's ring, implants and gate-contact npc
def finish_row(x1, x2, y0, width, kind="n"):
    ring = pen.tap_ring(x1 - 0.4, y0 - 0.95, x2 + 0.4, y0 + width + 0.4)
    pen.row_implants(x1, y0, x2, width, ring, kind=kind)
    pen.rect("npc", x1, y0 - 0.57, x2, y0 - 0.20)
    return ring


def strip_centre(strip):
    return (strip[0] + strip[1]) / 2


# Pre-filter: XRp (P) and XRn (N) as eight stripes each, interleaved in pairs so
# that both share one centroid, between shorted dummies. Each chain runs up one
# stripe and down the next; both ends of a chain are bottom heads.
PATTERN = "dPNNPPNNPPNNPPNNPd"
STRIPE_W, STRIPE_L, STRIPE_PITCH = 0.35, 24.6, 1.0
STRIPE_X0 = 0.965
STRIPE_YB = 2.89
stripe_x = [STRIPE_X0 + k * STRIPE_PITCH for k in range(len(PATTERN))]
heads = [pen.resistor(x, STRIPE_YB, STRIPE_W, STRIPE_L) for x in stripe_x]
ring_array = pen.resistor_array_layers(
    stripe_x[0] - STRIPE_W / 2, STRIPE_YB - 2.1, stripe_x[-1] + STRIPE_W / 2, STRIPE_YB + STRIPE_L + 2.1)

# tie the dummies' heads to the ring
for k in (0, len(PATTERN) - 1):
    pen.tie_to_ring(stripe_x[k], STRIPE_W, heads[k], ring_array)

# join neighbours of one chain in metal1, and jump over the other chain in metal2
LINKS = {"top": [(2, 3), (6, 7), (10, 11), (14, 15)], "bottom": [(4, 5), (8, 9), (12, 13)]}
JUMPS = {"top": [(1, 4), (5, 8), (9, 12), (13, 16)], "bottom": [(3, 6), (7, 10), (11, 14)]}
JUMP_Y = {"top": (28.3, 28.8), "bottom": (1.0, 1.5)}
END = {"top": 1, "bottom": 0}


def via1_pad(x, span):
    pen.rect("m1", x - 0.16, span[0], x + 0.16, span[1])
    pen.rect("via1", x - 0.075, sum(span) / 2 - 0.075, x + 0.075, sum(span) / 2 + 0.075)


for side in ("top", "bottom"):
    for a, b in LINKS[side]:
        head_a, head_b = heads[a][END[side]], heads[b][END[side]]
        pen.rect("m1", head_a[0], head_a[1], head_b[2], head_a[3])
    span = JUMP_Y[side]
    for a, b in JUMPS[side]:
        for k in (a, b):
            via1_pad(stripe_x[k], span)
        pen.rect("m2", stripe_x[a] - 0.16, span[0], stripe_x[b] + 0.16, span[1])

# chain ends: senp and senn leave to the left, inp and inn to the right
TERMINAL_Y = {"senp": (1.0, 1.5), "senn": (1.8, 2.3), "inn": (1.0, 1.5), "inp": (1.8, 2.3)}
TERMINAL_K = {"senp": 1, "senn": 2, "inn": 15, "inp": 16}
STRAP_X = {"inp": 19.75, "inn": 20.55}
for net, k in TERMINAL_K.items():
    span = TERMINAL_Y[net]
    via1_pad(stripe_x[k], span)
    if net in STRAP_X:
        pen.rect("m2", stripe_x[k] - 0.16, span[0], STRAP_X[net] + 0.25, span[1])
        pen.via2_in(STRAP_X[net] - 0.25, span[0], STRAP_X[net] + 0.25, span[1])
    else:
        pen.rect("m2", 0.3, span[0], stripe_x[k] + 0.16, span[1])
        pen.label("m2", net, 0.6, sum(span) / 2)
print(f"offset_loop: pre-filter, {len(PATTERN)} stripes of {STRIPE_L} um")


# Mirror stack row: XM8 over XM8S and XM7 over XM7S in one diffusion, mirror
# images about their common VSS strip. All four gates are on mirror, joined by a
# poly band under the row and tied to XM7's drain in local interconnect.
N3_Y, N3_W, N3_L = 1.24, 0.5, 10.0
c1_top = channel("c1", channel_above(N3_Y, N3_W))
n3_x = 43.73
n3_strips, n3_gates = pen.mos_segment(n3_x, N3_Y, N3_W, N3_L, 4, 0.36)
ring_n3 = finish_row(n3_strips[0][0], n3_strips[-1][1], N3_Y, N3_W)
up(n3_strips[0], N3_Y, N3_W, "c1", "drive")
up(n3_strips[4], N3_Y, N3_W, "c1", "mirror")
tie(n3_strips[2], N3_Y, N3_W, ring_n3)
pen.rect("poly", n3_gates[0], N3_Y - 0.55, n3_gates[-1] + N3_L, N3_Y - 0.20)
gate_x = n3_gates[-1] + N3_L - 0.3
mirror_x = strip_centre(n3_strips[4])
pen.rect("licon", gate_x - 0.085, N3_Y - 0.47, gate_x + 0.085, N3_Y - 0.30)
pen.rect("li", gate_x - 0.165, N3_Y - 0.50, mirror_x + 0.085, N3_Y - 0.27)
pen.rect("li", mirror_x - 0.085, N3_Y - 0.50, mirror_x + 0.085, N3_Y + N3_W / 2)
print("offset_loop: mirror stack, 4 gates")


# Bias row: XMS1 and XMS2 about their shared VSS strip, XMT beside them
N2_Y, N2_W, N2_L = row_above(c1_top), 1.0, 20.0
TAIL_L = 20.0
c2_top = channel("c2", channel_above(N2_Y, N2_W))
n2_x = 33.24
sinks_strips, sinks_gates = pen.mos_segment(n2_x, N2_Y, N2_W, N2_L, 2, 0.36)
tail_x = sinks_strips[-1][1] + 1.0
tail_strips, tail_gates = pen.mos_segment(tail_x, N2_Y, N2_W, TAIL_L, 1, 0.36)
ring_n2 = finish_row(n2_x, tail_strips[-1][1], N2_Y, N2_W)
up(sinks_strips[0], N2_Y, N2_W, "c2", "gatep")
up(sinks_strips[2], N2_Y, N2_W, "c2", "gaten")
up(tail_strips[0], N2_Y, N2_W, "c2", "tail")
tie(sinks_strips[1], N2_Y, N2_W, ring_n2)
tie(tail_strips[1], N2_Y, N2_W, ring_n2)
for xg in sinks_gates:
    down(xg + N2_L / 2, N2_Y, "c1", "vbn")
down(tail_gates[0] + TAIL_L / 2, N2_Y, "c1", "vbn")
print("offset_loop: bias row, 3 gates")


# OTA row: the followers, the input pair in common centroid (A B B A, XM1 on
# the outer gates, XM2 on the inner, sources shared) and XMoff
N1_Y = row_above(c2_top)
PAIR_W, PAIR_L = 5.0, 5.0
c3_top = channel("c3", channel_above(N1_Y, PAIR_W))
pair_x = 53.67
pair_strips, pair_gates = pen.mos_segment(pair_x, N1_Y, PAIR_W, PAIR_L, 4, 0.36)
for strip, net in zip(pair_strips, ["loadp", "tail", "loadn", "tail", "loadp"]):
    up(strip, N1_Y, PAIR_W, "c3", net)
for xg, net in zip(pair_gates, ["inp", "inn", "inn", "inp"]):
    down(xg + PAIR_L / 2, N1_Y, "c2", net)

FOLLOWER_W, FOLLOWER_L = 1.0, 2.0
follower_x = pair_x - 2.0 - (2 * draw.END_SD + 2 * FOLLOWER_L + 0.36)
follower_strips, follower_gates = pen.mos_segment(follower_x, N1_Y, FOLLOWER_W, FOLLOWER_L, 2, 0.36)
for strip, net in zip(follower_strips, ["gatep", "VDD", "gaten"]):
    up(strip, N1_Y, FOLLOWER_W, "c3", net)
for xg, net in zip(follower_gates, ["loadp", "loadn"]):
    down(xg + FOLLOWER_L / 2, N1_Y, "c2", net)

OFF_W, OFF_L = 0.42, 4.0
off_x = pair_strips[-1][1] + 2.0
off_strips, off_gates = pen.mos_segment(off_x, N1_Y, OFF_W, OFF_L, 1, 0.36)
ring_n1 = finish_row(follower_x, off_strips[-1][1], N1_Y, PAIR_W)
up(off_strips[0], N1_Y, OFF_W, "c3", "vctl")
tie(off_strips[1], N1_Y, OFF_W, ring_n1)
down(off_gates[0] + OFF_L / 2, N1_Y, "c2", "pd")
reach("c2", "pd", off_strips[0][0], off_strips[-1][1])
print("offset_loop: OTA row, pair, followers and XMoff")


# Load row (pfet): XM5 and XM3 about their VDD strip on gatep, XM4 and XM6 the
# mirror image on gaten, so each mirror pair sits side by side
P_Y, P_W, P_L = row_above(c3_top), 4.0, 20.0
c4_top = channel("c4", channel_above(P_Y, P_W, well=0.18))
p_x = 23.06
left_strips, left_gates = pen.mos_segment(p_x, P_Y, P_W, P_L, 2, 0.36)
right_x = left_strips[-1][1] + 1.0
right_strips, right_gates = pen.mos_segment(right_x, P_Y, P_W, P_L, 2, 0.36)
ring_p = finish_row(p_x, right_strips[-1][1], P_Y, P_W, kind="p")
for strip, net in zip(left_strips + right_strips, ["drive", "VDD", "loadp", "loadn", "VDD", "mirror"]):
    up(strip, P_Y, P_W, "c4", net)
for xg, net in zip(left_gates + right_gates, ["gatep", "gatep", "gaten", "gaten"]):
    down(xg + P_L / 2, P_Y, "c3", net)

# tie the n-well ring to VDD at its left side
vdd = rail("c4", "VDD")
pen.rect("m1", ring_p[0], ring_p[3] - 0.29, ring_p[0] + 0.29, vdd[1])
pen.cuts("via1", ring_p[0] + 0.07, vdd[0] + 0.085, ring_p[0] + 0.22, vdd[1] - 0.085)
reach("c4", "VDD", ring_p[0], ring_p[0] + 0.29)
print("offset_loop: load row, 4 gates")


# Straps between channels
strap(24.0, "drive", "c1", "c4")
strap(36.0, "gatep", "c2", "c3")
strap(44.5, "VDD", "c3", "c4")
strap(45.5, "loadp", "c2", "c3", "c4")
strap(58.0, "loadn", "c2", "c3", "c4")
strap(72.0, "tail", "c2", "c3")
strap(78.5, "gaten", "c2", "c3")
strap(100.0, "mirror", "c1", "c4")

# pre-filter outputs up to their rails
for net, x in STRAP_X.items():
    inner = rail("c2", net)
    pen.rect("m3", x - 0.25, TERMINAL_Y[net][0], x + 0.25, inner[1])
    pen.via2_in(x - 0.25, inner[0], x + 0.25, inner[1])
    reach("c2", net, x - 0.25, x + 0.25)


# VSS: the array ring's right side is the spine, with a metal1 bar to each row's ring
spine = (ring_array[2] - 0.29, ring_array[2])
for ring in (ring_n3, ring_n2, ring_n1):
    pen.rect("m1", spine[0], ring[1] + 0.5, ring[0] + 0.29, ring[1] + 1.0)


# Integrating capacitor: seven 30 um MIMs with their bottom plates joined on
# vref in metal3 and their top plates on vctl by metal4 straps. The first
# place of the lower row holds XCcp and XCcn.
# MIM spacing: 0.84 um between top plates on one bottom plate, and 1.48 um
# between those on different plates, so that each keeps 1.34 um from the
# other's metal3 and the plates 1.2 um apart.
CAP, CC, CF = 30.0, 16.0, 11.2
SAME_PLATE, OTHER_PLATE = 0.84, 1.48
cc_x = [0.14, 0.14 + CC + SAME_PLATE]
ROW_Y = [round(c4_top + 1.34, 3)]
ROW_Y.append(ROW_Y[0] + CAP + SAME_PLATE)
first_x = cc_x[1] + CC + OTHER_PLATE
COLUMN_X = [round(first_x + (k - 1) * (CAP + SAME_PLATE), 3) for k in range(4)]
cint = [(x, ROW_Y[1]) for x in COLUMN_X] + [(x, ROW_Y[0]) for x in COLUMN_X[1:]]
for x, y in cint:
    pen.rect("capm", x, y, x + CAP, y + CAP)
right = COLUMN_X[-1] + CAP + 0.14
pen.rect("m3", COLUMN_X[0] - 0.14, ROW_Y[1] - 0.14, right, ROW_Y[1] + CAP + 0.14)
pen.rect("m3", COLUMN_X[1] - 0.14, ROW_Y[0] - 0.14, right, ROW_Y[1])

# fill the plate's inner corner, where the two rows' plates face each other diagonally
pen.rect("m3", COLUMN_X[0] + CAP - 1.4, ROW_Y[0] + CAP - 1.4, COLUMN_X[1], ROW_Y[1])

# top plates: a metal4 strap through each row, joined in the middle column
for y in ROW_Y:
    xs = [x for x, row in cint if row == y]
    middle = y + CAP / 2
    pen.rect("m4", min(xs), middle - 1.0, max(xs) + CAP, middle + 1.0)
    for x in xs:
        pen.cuts("via3", x + 0.3, middle - 0.9, x + CAP - 0.3, middle + 0.9)
link_x = COLUMN_X[2] + CAP / 2
pen.rect("m4", link_x - 1.0, ROW_Y[0] + CAP / 2 - 1.0, link_x + 1.0, ROW_Y[1] + CAP / 2 + 1.0)

# vctl down to XMoff's rail
VCTL_X = 104.5
vctl = rail("c3", "vctl")
pen.rect("m4", VCTL_X - 0.3, vctl[0], VCTL_X + 0.3, ROW_Y[0] + CAP / 2)
pen.stack(VCTL_X - 0.3, vctl[0], VCTL_X + 0.3, vctl[1], low="m2")
reach("c3", "vctl", VCTL_X - 0.3, VCTL_X + 0.3)
print("offset_loop: Cint, 7 MIMs of 30 um")


# Follower compensation: XCcp and XCcn side by side on one VDD bottom plate
cc_y = ROW_Y[0]
pen.rect("capm", cc_x[0], cc_y, cc_x[0] + CC, cc_y + CC)
pen.rect("capm", cc_x[1], cc_y, cc_x[1] + CC, cc_y + CC)
pen.rect("m3", cc_x[0] - 0.14, cc_y - 0.14, cc_x[1] + CC + 0.14, cc_y + CC + 0.14)

# bottom plate down to the VDD rail between the two
tab_x = cc_x[0] + CC + SAME_PLATE / 2
pen.rect("m3", tab_x - 0.3, vdd[0], tab_x + 0.3, cc_y)
pen.via2_in(tab_x - 0.3, vdd[0], tab_x + 0.3, vdd[1])
reach("c4", "VDD", tab_x - 0.3, tab_x + 0.3)

# top plates down to loadp and loadn
for x, net in ((cc_x[0] + 7.7, "loadp"), (cc_x[1] + 7.7, "loadn")):
    low = rail("c4", net)
    pen.rect("m4", x - 0.4, cc_y + 0.3, x + 0.4, cc_y + 1.1)
    pen.cuts("via3", x - 0.3, cc_y + 0.4, x + 0.3, cc_y + 1.0)
    pen.rect("m4", x - 0.3, low[0], x + 0.3, cc_y + 1.1)
    pen.stack(x - 0.3, low[0], x + 0.3, low[1], low="m2")
    reach("c4", net, x - 0.3, x + 0.3)
print("offset_loop: XCcp and XCcn, 16 um")


# Pre-filter capacitors right of the rows: XCf1 (top inp, bottom inn) under
# XCf2 (top inn, bottom inp)
CF_X = 113.5
CF_Y = [9.0, 9.0 + CF + OTHER_PLATE]
for y in CF_Y:
    pen.mim(CF_X, y, CF, CF)
inp_x, inn_x = (108.8, 109.4), (111.2, 111.9)
inp, inn = rail("c2", "inp"), rail("c2", "inn")
pen.stack(inp_x[0], inp[0], inp_x[1], inp[1], low="m2")
pen.stack(inn_x[0], inn[0], inn_x[1], inn[1], low="m2")
reach("c2", "inp", *inp_x)
reach("c2", "inn", *inn_x)

# XCf1: bottom plate to inn by a metal3 tab, top plate to inp by metal4 under it
pen.rect("m3", inn_x[0], inn[0] - 0.06, CF_X, inn[1] + 0.06)
pad_y = CF_Y[0] + 0.3
pen.rect("m4", CF_X + 0.3, pad_y, CF_X + 1.1, pad_y + 0.8)
pen.cuts("via3", CF_X + 0.4, pad_y + 0.1, CF_X + 1.0, pad_y + 0.7)
pen.rect("m4", inp_x[0], pad_y, CF_X + 1.1, pad_y + 0.8)
pen.rect("m4", inp_x[0], pad_y, inp_x[1], inp[1])

# XCf2: top plate to inn by metal4, bottom plate to inp by metal3 left of the tab
pad_y = CF_Y[1] + 0.3
pen.rect("m4", CF_X + 0.3, pad_y, CF_X + 1.1, pad_y + 0.8)
pen.cuts("via3", CF_X + 0.4, pad_y + 0.1, CF_X + 1.0, pad_y + 0.7)
pen.rect("m4", inn_x[0], pad_y, CF_X + 1.1, pad_y + 0.8)
pen.rect("m4", inn_x[0], inn[0], inn_x[1], pad_y + 0.8)
bottom_y = CF_Y[1] + 2.5
pen.rect("m3", inp_x[0], bottom_y, CF_X, bottom_y + 0.6)
pen.rect("m3", inp_x[0], inp[0], inp_x[1], bottom_y + 0.6)
print("offset_loop: XCf1 and XCf2, 11.2 um")


# Rails
for (channel, net), (x1, x2) in spans.items():
    y1, y2 = rail(channel, net)
    pen.rect("m2", x1, y1, x2, y2)


# Port labels
def label_rail(channel, net, text=None):
    x1, x2 = spans[(channel, net)]
    pen.label("m2", text or net, x1 + 0.3, sum(rail(channel, net)) / 2)


label_rail("c4", "drive")
label_rail("c1", "vbn")
label_rail("c2", "pd")
label_rail("c4", "VDD")
pen.label("m4", "vctl", VCTL_X, vctl[1] + 2.0)
pen.label("m3", "vref", COLUMN_X[0] + 1.0, ROW_Y[1] + 1.0)
pen.label("m1", "VSS", sum(spine) / 2, 10.0)

# inner nodes that the block bench probes
label_rail("c4", "loadp")
label_rail("c4", "loadn")

draw.write(layout, OUT)
bbox = top.dbbox()
print(f"offset_loop: wrote {OUT}, {bbox.width():.2f} x {bbox.height():.2f} um")
