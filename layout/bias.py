#!/usr/bin/env python3
# Bias block layout

import klayout.db as db

import draw

OUT = "build/gds/bias.gds"
SD = 0.36
FINGER_W = 10.0
RAIL_W, RAIL_PITCH = 0.5, 0.9
ROW_GAP = 0.85  # diffusion edge to the nearest rail
RING_GAP = 0.95  # diffusion edge to the ring where no rail lies between

layout, top = draw.new_layout("bias")
pen = draw.Pen(top)


# Rows and their rails

# rails of one zone from y upward; returns net -> (y1, y2) and the zone's top
def zone(y, nets):
    rails = {}
    for k, net in enumerate(nets):
        rails[net] = (y + k * RAIL_PITCH, y + k * RAIL_PITCH + RAIL_W)
    return rails, y + len(nets) * RAIL_PITCH - (RAIL_PITCH - RAIL_W)


# contact a strip and run metal1 to its rail, above or below the row
def strip_to_rail(cell_pen, xc, y0, width, rail):
    if width >= 0.6:
        if rail[0] > y0:
            cell_pen.sd_contact((xc - 0.1, xc + 0.1), y0, width, m1_high=rail[1], xc=xc)
        else:
            cell_pen.sd_contact((xc - 0.1, xc + 0.1), y0, width, xc=xc)
            cell_pen.rect("m1", xc - 0.13, rail[0], xc + 0.13, y0 + 0.5)
    else:
        # narrow devices take one cut in the middle of the strip
        yc = y0 + width / 2
        cell_pen.rect("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        cell_pen.rect("li", xc - 0.085, yc - 0.165, xc + 0.085, yc + 0.165)
        cell_pen.rect("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        cell_pen.rect("m1", xc - 0.13, min(rail[0], yc - 0.145), xc + 0.13, max(rail[1], yc + 0.145))
    land(cell_pen, xc, rail)


# contact a gate on the side of its rail, with a metal1 stub to the rail
def gate_to_rail(cell_pen, xg, length, y0, width, rail):
    xc = xg + length / 2
    if rail[0] > y0:
        edge, sign = y0 + width, 1
        cell_pen.rect("poly", xg, edge, xg + length, edge + 0.55)
    else:
        edge, sign = y0, -1
    cell_pen.rect("licon", xc - 0.085, edge + sign * 0.30, xc + 0.085, edge + sign * 0.47)
    cell_pen.rect("li", xc - 0.165, edge + sign * 0.27, xc + 0.165, edge + sign * 0.50)
    cell_pen.rect("mcon", xc - 0.085, edge + sign * 0.30, xc + 0.085, edge + sign * 0.47)
    far = rail[1] if sign > 0 else rail[0]
    cell_pen.rect("m1", xc - 0.13, edge + sign * 0.24, xc + 0.13, far)
    land(cell_pen, xc, rail)
    return sign


# land a metal1 stub on its rail, by via1 on metal2 or by mcon on a shielded li rail
def land(cell_pen, xc, rail):
    if len(rail) > 2:
        cell_pen.cuts("mcon", xc - 0.085, rail[0] + 0.085, xc + 0.085, rail[1] - 0.085)
    else:
        cell_pen.via1_on_stripe(xc, rail)


# one diffusion: strips and gates by net (a strip of None stays bare); returns its right edge
def segment(cell_pen, x, y0, width, length, strips, gates, rails):
    edges, gate_x = cell_pen.mos_segment(x, y0, width, length, len(gates), SD, end_sd=SD)
    for (a, b), net in zip(edges, strips):
        if net is not None:
            strip_to_rail(cell_pen, (a + b) / 2, y0, width, rails[net])
    sides = set()
    for xg, net in zip(gate_x, gates):
        sides.add(gate_to_rail(cell_pen, xg, length, y0, width, rails[net]))
    for sign in sides:
        edge = y0 + width if sign > 0 else y0
        cell_pen.rect("npc", x, edge + sign * 0.20, edges[-1][1], edge + sign * 0.57)
    return edges[-1][1]


def segment_width(gates, length):
    return (gates + 1) * SD + gates * length


# Layers that must lie wholly inside or wholly outside a MIM (capm.10)
BODY_LAYERS = ("nwell", "diff", "tap", "poly", "li", "m1")


class Group:
    """A ring of devices with its rails, drawn in its own cell"""

    def __init__(self, name, kind):
        self.cell = layout.create_cell(name)
        self.pen = draw.Pen(self.cell)
        self.kind = kind
        self.rails = []

    def add_rails(self, rails, start=None, end=None):
        self.rails += [(net, y1, y2, start, end) for net, (y1, y2) in rails.items()]

    # tap ring round an inner box, with the implants and the n-well
    def ring(self, x1, y1, x2, y2):
        ring = self.pen.tap_ring(x1, y1, x2, y2)
        inner = draw.to_box(x1, y1, x2, y2).enlarged(draw.nm(-0.2))
        outer = draw.to_box(*ring).enlarged(draw.nm(0.125))
        row_layer, ring_layer = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        self.pen.region(row_layer, db.Region(inner))
        self.pen.region(ring_layer, db.Region(outer) - db.Region(inner))
        if self.kind == "p":
            self.pen.region("nwell", db.Region(draw.to_box(*ring).enlarged(draw.nm(0.18))))
        return ring

    # rails across the ring, the tie net to the ring's metal1 sides; the body
    # is what a MIM over the group must cover
    def finish(self, ring, tie):
        for net, ya, yb, start, end in self.rails:
            self.pen.rect("m2", ring[0] if start is None else start, ya, ring[2] if end is None else end, yb)
            if net == tie:
                for xs in (ring[0], ring[2] - 0.29):
                    self.pen.rect("m1", xs, min(ya, ring[1]), xs + 0.29, max(yb, ring[3]))
                    self.pen.cuts("via1", xs + 0.07, ya + 0.085, xs + 0.22, yb - 0.085)
        self.ring = ring
        body = db.Box()
        for name in BODY_LAYERS:
            body += self.cell.bbox_per_layer(self.pen.index[name])
        self.body = draw.to_um(body)


# NMOS core: XM1 in the middle of the eight XM2 units, three rows of three.
# The outer rows are drawn with their drains down, so the rows share the
# zones between them; XM1c and XM2c sit above in the order A BB A.
UNIT_GATES, UNIT_L = 4, 1.0
UNIT_PITCH = segment_width(UNIT_GATES, UNIT_L) + 1.0
CORE_MAP = ["222", "212", "222"]  # rows from the bottom
CORE_X = 0.5


def draw_core():
    group = Group("bias_core", "n")
    cell_pen = group.pen
    y = 0.5
    zones = [["lower_right"], ["degen", "ngate", "VSS"], ["lower_left", "lower_right"],
             ["degen", "ngate", "ncascode", "lower_right", "lower_left"], ["ngate", "pcascode"]]
    rails = []
    rows_y = []
    for k, nets in enumerate(zones):
        zone_rails, y = zone(y, nets)
        rails.append(zone_rails)
        group.add_rails({net: rail for net, rail in zone_rails.items() if net != "pcascode"})
        if k < 4:
            y += ROW_GAP
            rows_y.append(y)
            y += FINGER_W + ROW_GAP
    for row, kinds in enumerate(CORE_MAP):
        y0 = rows_y[row]
        below, above = rails[row], rails[row + 1]
        gate_side = above if row % 2 == 0 else below
        drain_side = below if row % 2 == 0 else above
        for column, kind in enumerate(kinds):
            source, drain = ("VSS", "lower_left") if kind == "1" else ("degen", "lower_right")
            row_rails = {"ngate": gate_side["ngate"], source: gate_side[source], drain: drain_side[drain]}
            strips = [source, drain, source, drain, source]
            segment(cell_pen, CORE_X + column * UNIT_PITCH, y0, FINGER_W, UNIT_L, strips, ["ngate"] * 4, row_rails)

    # cascodes: A on lower_left to ngate, B on lower_right to pcascode
    below, above = rails[3], rails[4]
    row_rails = {"ncascode": below["ncascode"], "lower_left": below["lower_left"],
                 "lower_right": below["lower_right"], "ngate": above["ngate"], "pcascode": above["pcascode"]}
    width = 3 * UNIT_PITCH - 1.0
    cascode_width = 2 * segment_width(2, UNIT_L) + segment_width(4, UNIT_L) + 2.0
    x = CORE_X + (width - cascode_width) / 2
    for kind, gates in (("A", 2), ("B", 4), ("A", 2)):
        source, drain = ("lower_left", "ngate") if kind == "A" else ("lower_right", "pcascode")
        strips = [source if i % 2 == 0 else drain for i in range(gates + 1)]
        if kind == "B":
            # start pcascode's rail at XM2c, to keep it short
            group.add_rails({"pcascode": above["pcascode"]}, start=x)
        x = segment(cell_pen, x, rows_y[3], FINGER_W, UNIT_L, strips, ["ncascode"] * gates, row_rails) + 1.0
    group.finish(group.ring(0, 0, CORE_X + width + 0.5, y + 0.4), "VSS")
    return group


# PMOS mirror: each unit stacks mirror and cascode in one diffusion (VDD,
# pgate, mid, pcascode, drain, pcascode, mid, pgate, VDD). Units of every
# branch are interleaved in two rows, each symmetric about the centre line.
# Row B sits one strip pitch right of row A, so that no drain stub of one
# row meets a stub of the other on its way to the shared zone. Each row has
# its own pcascode rail beside it in that zone.
MIRROR_ROWS = ["ABCDCFCDCBA", "BACECCECAB"]
MIRROR_DRAIN = {"A": "ncascode", "B": "pgate", "C": "vbn_raw", "D": "vref_raw", "E": "ibias_raw", "F": "sense"}
MIRROR_MID = {"A": "left", "B": "right", "C": "vbn_cas", "D": "vref_cas", "E": "ibias_cas"}
MIRROR_L = 1.0


def mirror_row(units):
    strips, gates = ["VDD", "VDD"], ["VDD"]
    for unit in units:
        drain = MIRROR_DRAIN[unit]
        if unit == "F":
            strips += [drain, "VDD"]
            gates += ["pgate", "pgate"]
        else:
            mid = MIRROR_MID[unit]
            strips += [mid, drain, mid, "VDD"]
            gates += ["pgate", "pcascode", "pcascode", "pgate"]
    return strips + ["VDD"], gates + ["VDD"]


# A mirror gate sits at about 1/gm of the core's diode, so its wiring must
# see VDD rather than VSS or a quiet net, or VDD ripple reaches every copy.
# Its rail is li over the n-well under a VDD metal2 shield, which reaches
# over the stubs to the row and which the MIM's VSS plate then sees instead;
# the net rises to metal2 at exit_x only.
def shielded_rail(group, net, rail, exit_x, ring_x, row_edge):
    cell_pen = group.pen
    y1, y2 = rail
    cell_pen.rect("li", 0.2, y1, exit_x + 0.17, y2)
    cell_pen.rect("m2", ring_x, min(y1, row_edge), exit_x - 0.3, max(y2, row_edge))
    cell_pen.cuts("via1", ring_x + 0.07, y1 + 0.085, ring_x + 0.22, y2 - 0.085)
    cell_pen.rect("m1", exit_x - 0.13, y1, exit_x + 0.13, y2)
    cell_pen.cuts("mcon", exit_x - 0.085, y1 + 0.085, exit_x + 0.085, y2 - 0.085)
    cell_pen.via1_on_stripe(exit_x, rail)
    group.add_rails({net: rail}, start=exit_x - 0.13)


def draw_mirror():
    group = Group("bias_mirror", "p")
    mids = list(MIRROR_MID.values())
    outer_a, y = zone(0.5, ["VDD"] + mids + ["pgate"])
    ring_low = y + 0.8
    row_a = ring_low + RING_GAP
    middle, y = zone(row_a + FINGER_W + ROW_GAP,
                     ["pcascode_a", "ncascode", "vbn_raw", "vref_raw", "ibias_raw", "sense", "pcascode_b"])
    row_b = y + ROW_GAP
    ring_high = row_b + FINGER_W + RING_GAP
    outer_b, y = zone(ring_high + 0.8, ["pgate"] + mids + ["VDD"])
    shielded = ("pcascode_a", "pcascode_b", "pgate")
    for rails in (outer_a, middle, outer_b):
        group.add_rails({net: rail for net, rail in rails.items() if net not in shielded})

    rows = [mirror_row(units) for units in MIRROR_ROWS]
    width_a = segment_width(len(rows[0][1]), MIRROR_L)
    row_end = 0.5 + width_a
    cascodes = ("pcascode_a", "pcascode_b")
    for (strips, gates), y0, outer, cascode in zip(rows, (row_a, row_b), (outer_a, outer_b), cascodes):
        x0 = 0.5 + (width_a - segment_width(len(gates), MIRROR_L)) / 2
        row_rails = {net: rail for net, rail in middle.items() if net not in shielded}
        row_rails.update(outer)
        row_rails["pgate"] = outer["pgate"] + ("li",)
        row_rails["pcascode"] = middle[cascode] + ("li",)
        segment(group.pen, x0, y0, FINGER_W, MIRROR_L, strips, gates, row_rails)

    # place the outer exits just past row A's last VDD stub and the middle
    # ones over the end dummies, where no stub of either row crosses
    ring_x, ring_right = -0.29, width_a + 1.29
    top_a, top_b = row_a + FINGER_W, row_b + FINGER_W
    for net, rail, exit_x, row_edge in (("pgate", outer_a["pgate"], row_end + 0.225, row_a),
                                        ("pgate", outer_b["pgate"], row_end + 0.225, top_b),
                                        ("pcascode", middle["pcascode_a"], row_end - 1.7, top_a),
                                        ("pcascode", middle["pcascode_b"], row_end - 1.7, row_b)):
        shielded_rail(group, net, rail, exit_x, ring_x, row_edge)

    # n-well under the outer zones too, so that their rails see VDD below
    group.pen.rect("nwell", ring_x - 0.18, outer_a["VDD"][0], ring_right + 0.18, outer_b["VDD"][1])
    group.finish(group.ring(0, ring_low, width_a + 1.0, ring_high), "VDD")
    return group


# Other NMOS: XM9 and XM8 interleaved in one diffusion (VSS, vref_mid,
# vref_raw, vref_mid, VSS), XM6, and XM11 beside the four fingers of XM12
def draw_nmos():
    group = Group("bias_nmos", "n")
    y0 = RING_GAP
    rails, y = zone(y0 + FINGER_W + ROW_GAP,
                    ["VSS", "vref_mid", "vref_raw", "vbn_raw", "ibias_raw", "ibias_gate", "ibias"])
    group.add_rails(rails)
    x = 0.5
    strips = ["VSS", "vref_mid", "vref_raw", "vref_mid"] * 4 + ["VSS"]
    gates = ["vref_mid", "vref_raw", "vref_raw", "vref_mid"] * 4
    x = segment(group.pen, x, y0, FINGER_W, 0.5, strips, gates, rails) + 1.0
    x = segment(group.pen, x, y0, 5.0, 0.5, ["VSS", "vbn_raw"], ["vbn_raw"], rails) + 1.0
    strips = ["ibias_raw", "VSS", "ibias", "VSS", "ibias", "VSS"]
    gates = ["ibias_raw"] + ["ibias_gate"] * 4
    x = segment(group.pen, x, y0, FINGER_W, 4.0, strips, gates, rails)
    group.finish(group.ring(0, 0, x + 0.5, y + 0.4), "VSS")
    return group


# Start-up and power-down NMOS, all 0.42 um wide
def draw_small_nmos():
    group = Group("bias_small_nmos", "n")
    y0 = RING_GAP
    rails, y = zone(y0 + 0.42 + ROW_GAP,
                    ["pcascode", "pd", "enable", "VSS", "ngate", "vbn", "vref", "sense", "ibias_gate"])
    group.add_rails({net: rail for net, rail in rails.items() if net != "pcascode"})
    x = 0.5
    for strips, gates, length in ((["sense", None, "VSS"], ["pcascode", "pcascode"], 8.0),
                                  (["enable", "VSS", "ngate"], ["pd", "pd"], 0.5),
                                  (["vbn", "VSS", "vref"], ["pd", "pd"], 1.0),
                                  (["VSS", "ibias_gate"], ["pd"], 1.0)):
        if "pcascode" in gates:
            # end pcascode's rail at the start-up pair, which sits on the channel side
            group.add_rails({"pcascode": rails["pcascode"]}, end=x + segment_width(2, length) - length / 2)
        x = segment(group.pen, x, y0, 0.42, length, strips, gates, rails) + 1.0
    group.finish(group.ring(0, 0, x - 0.5, y + 0.4), "VSS")
    return group


# Start-up kick and power-down PMOS
def draw_small_pmos():
    group = Group("bias_small_pmos", "p")
    y0 = RING_GAP
    rails, y = zone(y0 + 0.84 + ROW_GAP, ["sense", "pd", "enable", "kick", "ngate", "VDD", "pgate"])
    group.add_rails(rails)
    x = 0.5
    x = segment(group.pen, x, y0, 0.42, 1.0, ["ngate", "kick"], ["sense"], rails) + 1.0
    x = segment(group.pen, x, y0, 0.84, 0.5, ["kick", "VDD"], ["pd"], rails) + 1.0
    x = segment(group.pen, x, y0, 0.42, 0.5, ["enable", "VDD", "pgate"], ["pd", "enable"], rails)
    group.finish(group.ring(0, 0, x + 0.5, y + 0.4), "VDD")
    return group


# Resistors: stripes of res_high_po along y, each resistor's stripes in
# series by metal1 bars at alternate ends; XR1 between shorted dummies
RES_GAP = 0.65
RES_Y = 0.0
RESISTORS = [("XR2", 0.69, 20.43, 2, "pgate", "pcascode"), ("XR6", 0.69, 28.43, 2, "ncascode", "ngate"),
             ("XR3", 0.35, 29.13, 9, "vbn_raw", "vbn"), ("XR4", 0.35, 29.8, 14, "vref_raw", "vref"),
             ("XR5", 0.35, 29.13, 9, "ibias_raw", "ibias_gate"), ("d", 1.41, 30.0, 1, None, None),
             ("XR1", 1.41, 30.0, 1, "degen", "VSS"), ("d", 1.41, 30.0, 1, None, None)]


def draw_resistors():
    group = Group("bias_resistors", "n")
    cell_pen = group.pen
    stripes = [("d", 0.35, 29.13, 1, None, None)] + RESISTORS
    x = 0.0
    placed = []
    for name, width, length, count, first, last in stripes:
        heads = []
        for k in range(count):
            xc = x + width / 2
            heads.append((xc, cell_pen.resistor(xc, RES_Y, width, length)))
            x += width + RES_GAP
        placed.append((name, width, count, first, last, heads))
    x2 = x - RES_GAP
    top_y = RES_Y + max(s[2] for s in stripes)
    ring = cell_pen.resistor_array_layers(0.0, RES_Y - 2.1, x2, top_y + 2.1)

    below, y = zone(ring[1] - 0.5 - 9 * RAIL_PITCH + (RAIL_PITCH - RAIL_W),
                    ["vbn_raw", "vref_raw", "vref", "ibias_raw", "ncascode", "ngate", "degen", "pgate", "pcascode"])
    above, _ = zone(ring[3] + 0.5, ["VSS", "vbn", "ibias_gate"])
    rails = dict(below)
    rails.update(above)
    # run pgate and pcascode only from XR2, at the channel end of the array
    short = ("pgate", "pcascode")
    group.add_rails({net: rail for net, rail in rails.items() if net not in short})
    xr2_heads = next(heads for name, _, _, _, _, heads in placed if name == "XR2")
    group.add_rails({net: rails[net] for net in short}, end=xr2_heads[-1][0] + 0.3)

    for name, width, count, first, last, heads in placed:
        if name == "d":
            for xc, (bottom, upper) in heads:
                half = min(0.3, width / 2)
                cell_pen.rect("li", xc - half, ring[1], xc + half, bottom[3])
                cell_pen.rect("li", xc - half, upper[1], xc + half, ring[3])
            continue
        # join stripe k to k + 1, at the top for even k
        for k in range(count - 1):
            end = 1 if k % 2 == 0 else 0
            a, b = heads[k][1][end], heads[k + 1][1][end]
            cell_pen.rect("m1", a[0], a[1], b[2], a[3])
        ends = [(heads[0], 0, first), (heads[-1], 1 if count % 2 else 0, last)]
        for (xc, head_pair), end, net in ends:
            rail = rails[net]
            head = head_pair[end]
            if rail[0] > head[3]:
                cell_pen.rect("m1", xc - 0.13, head[1], xc + 0.13, rail[1])
            else:
                cell_pen.rect("m1", xc - 0.13, rail[0], xc + 0.13, head[3])
            cell_pen.via1_on_stripe(xc, rail)
    group.finish(ring, "VSS")
    return group


# vbn capacitor: nfet_01v8_lvt fingers in inversion, gates on vbn, strips and
# body on VSS. The rows share their zones, which hold vbn and VSS in turn.
CAP_W, CAP_L = 25.8, 5.95
CAP_ZONES = ["VSS", "vbn", "VSS"]


def draw_vbn_cap(name, gates):
    group = Group(name, "n")
    rails = []
    rows_y = []
    y = 0.5
    for k, net in enumerate(CAP_ZONES):
        zone_rails, y = zone(y, [net])
        rails.append(zone_rails)
        group.add_rails(zone_rails)
        if k < len(CAP_ZONES) - 1:
            y += ROW_GAP
            rows_y.append(y)
            y += CAP_W + ROW_GAP
    for row, y0 in enumerate(rows_y):
        row_rails = dict(rails[row])
        row_rails.update(rails[row + 1])
        segment(group.pen, 0.5, y0, CAP_W, CAP_L, ["VSS"] * (gates + 1), ["vbn"] * gates, row_rails)
    x2 = 0.5 + segment_width(gates, CAP_L) + 0.5
    group.pen.rect("lvtn", 0.2, 0.2, x2 - 0.2, y + 0.2)
    group.finish(group.ring(0, 0, x2, y + 0.4), "VSS")
    return group


groups = {"core": draw_core(), "mirror": draw_mirror(), "nmos": draw_nmos(), "small_pmos": draw_small_pmos(),
          "resistors": draw_resistors(), "small_nmos": draw_small_nmos()}


def size(name):
    x1, y1, x2, y2 = groups[name].body
    return x2 - x1, y2 - y1


caps = {"cap_a": draw_vbn_cap("bias_vbn_cap_a", 2), "cap_b": draw_vbn_cap("bias_vbn_cap_b", 3)}
groups.update(caps)

for name in groups:
    print(f"bias: {name}, {size(name)[0]:.2f} x {size(name)[1]:.2f} um")


# Floorplan: two columns of groups with a channel of metal3 straps between
# them, every rail running on in metal2 to its strap. Column 1 holds the mirror
# over the core, column 2 the small PMOS, the small NMOS, the other NMOS and
# the resistors, from the bottom.
MARGIN = 0.3  # body to MIM edge
ENCLOSE = 0.14  # metal3 round a MIM
CLEAR = 1.34  # MIM to a foreign metal3 (capm.11)
CAP_GAP = 1.43
GROUP_GAP = 0.78
VREF_Y = 12.0
STRAP_W, STRAP_PITCH = 0.4, 0.8
XC2_W = 45.98  # XC2 sits over the core and cap_b

# Straps across the channel from column 1. The nets of a tuple share a track,
# one within the core's height and one within the mirror's. pgate and
# pcascode sit either side of VDD, and pgate's other neighbour is a mirror
# mid, which follows VDD.
CHANNEL = [("lower_right", "left"), ("lower_left", "right"), ("vbn_cas",), ("vref_cas",), ("VSS",),
           ("degen",), ("ncascode",), ("ngate",), ("sense",), ("vbn_raw",), ("vref_raw",), ("ibias_raw",),
           ("ibias_cas",), ("pgate",), ("VDD",), ("pcascode",), ("pd",), ("enable",), ("ibias_gate",),
           ("ibias",), ("vbn",), ("vref",)]
COLUMN_1 = ("core", "mirror")

# set the lower left corner of each body
left_1 = ENCLOSE + MARGIN
right_1 = left_1 + size("mirror")[0]
channel_x = right_1 + MARGIN + CLEAR
strap_x = {net: channel_x + k * STRAP_PITCH + STRAP_W / 2 for k, nets in enumerate(CHANNEL) for net in nets}
left_2 = channel_x + len(CHANNEL) * STRAP_PITCH - (STRAP_PITCH - STRAP_W) + CLEAR + MARGIN
corner = {"core": (right_1 - size("core")[0], left_1), "small_pmos": (left_2, left_1)}
corner["mirror"] = (left_1, left_1 + size("core")[1] + 2 * MARGIN + CAP_GAP)
corner["cap_a"] = (left_1, left_1)
corner["cap_b"] = (right_1 + MARGIN - XC2_W + MARGIN, left_1)
y = VREF_Y + MARGIN
for name in ("small_nmos", "nmos", "resistors"):
    corner[name] = (left_2, y)
    y += size(name)[1] + GROUP_GAP

# place the groups and collect each rail's run into the channel
runs = []  # net, y1, y2, x at the ring, x at the strap
well = db.Region()
for name, group in groups.items():
    dx, dy = (corner[name][k] - group.body[k] for k in (0, 1))
    top.insert(db.CellInstArray(group.cell.cell_index(), db.Trans(db.Vector(draw.nm(dx), draw.nm(dy)))))
    if name in caps:
        continue
    edge = group.ring[2] + dx if name in COLUMN_1 else group.ring[0] + dx
    runs += [(net, ya + dy, yb + dy, edge, strap_x[net]) for net, ya, yb, _, _ in group.rails if net in strap_x]

    # n-well under pgate's and pcascode's runs, clear of column 1's well and
    # of the MIMs; the stripe from the small PMOS joins its well, which ties it
    for net, ya, yb, _, _ in group.rails:
        if net in ("pgate", "pcascode"):
            if name in COLUMN_1:
                x1, x2 = channel_x - 0.3, strap_x[net]
            else:
                x1, x2 = strap_x[net], left_2 + 0.2 if name == "small_pmos" else left_2 - MARGIN - 0.5
            well.insert(draw.to_box(x1, ya + dy - 0.2, x2, yb + dy + 0.2))

# join the capacitors' rails across the gap between XC4 and XC2, and run vbn
# up beside the core into the gap under XC1 and on to its strap. VSS drops
# onto the bottom plate in the gap between the plates instead.
cap_a, cap_b = caps["cap_a"], caps["cap_b"]
shift = {name: (corner[name][0] - caps[name].body[0], corner[name][1] - caps[name].body[1]) for name in caps}
a_right = cap_a.ring[2] + shift["cap_a"][0]
b_left, b_right = (cap_b.ring[k] + shift["cap_b"][0] for k in (0, 2))
spine_x = b_right + 0.3
cap_rails = [(net, ya + shift["cap_b"][1], yb + shift["cap_b"][1]) for net, ya, yb, _, _ in cap_b.rails]
core_top = corner["core"][1] + size("core")[1]
run_y = (core_top + corner["mirror"][1]) / 2
for net, ya, yb in cap_rails:
    pen.rect("m2", a_right, ya, b_left, yb)
    if net == "vbn":
        pen.rect("m2", b_right, ya, spine_x + 0.5, yb)
spine_low = min(ya for net, ya, _ in cap_rails if net == "vbn")
pen.rect("m2", spine_x, spine_low, spine_x + 0.5, run_y + 0.25)
runs.append(("vbn", run_y - 0.25, run_y + 0.25, spine_x, strap_x["vbn"]))

# run each rail to its strap, with via2 there
wires, spans = {}, {}
for net, ya, yb, edge, xs in runs:
    x1, x2 = sorted((edge, xs + STRAP_W / 2 if xs > edge else xs - STRAP_W / 2))
    pen.rect("m2", x1, ya, x2, yb)
    pen.via2_in(xs - STRAP_W / 2, ya, xs + STRAP_W / 2, yb)
    wires.setdefault(net, db.Region()).insert(draw.to_box(x1, ya, x2, yb))
    low, high = spans.get(net, (ya, yb))
    spans[net] = (min(low, ya), max(high, yb))

# check that runs from the two columns clear each other
for net_a in wires:
    for net_b in wires:
        if net_a < net_b:
            assert (wires[net_a].sized(draw.nm(0.14)) & wires[net_b]).is_empty(), (net_a, net_b)


# Filter MIMs, one plate over each column's groups, so that no device crosses
# a MIM's edge (capm.10): XC1 and XC2 (vbn) over the mirror and the core, XC4
# (ibias_gate) in the strip beside the core, XC3 (vref) over column 2 above
# the small PMOS. A column's plates share one metal3 bottom plate on VSS.
plate_right = right_1 + MARGIN
mirror_y = corner["mirror"][1] - MARGIN
PLATES = {"XC1": ("vbn", plate_right - 62.74, mirror_y, 62.74, 43.5),
          "XC2": ("vbn", plate_right - XC2_W, ENCLOSE, XC2_W, 58.58),
          "XC4": ("ibias_gate", ENCLOSE, ENCLOSE, 15.33, 58.58),
          "XC3": ("vref", left_2 - MARGIN, VREF_Y, 46.07, 78.52)}
plates = {}
for name, (net, x, y, width, height) in PLATES.items():
    plates[name] = (x, y, x + width, y + height)
    pen.rect("capm", *plates[name])

# join each column's plates on one bottom plate, reaching over the channel's
# edge to via2 on the VSS rails
for names, side in ((("XC1", "XC2", "XC4"), 1), (("XC3",), -1)):
    box = db.Box()
    for name in names:
        box += draw.to_box(*plates[name])
    x1, y1, x2, y2 = draw.to_um(box.enlarged(draw.nm(ENCLOSE)))
    edge = x2 - ENCLOSE if side > 0 else x1 + ENCLOSE
    pen.rect("m3", min(x1, edge + side * 0.75), y1, max(x2, edge + side * 0.75), y2)
    for net, ya, yb, ring_x, xs in runs:
        if net == "VSS" and (xs > ring_x) == (side > 0):
            xa, xb = sorted((edge + side * 0.115, edge + side * 0.685))
            pen.via2_in(xa, ya, xb, yb)


# drop the capacitors' VSS rails onto the bottom plate between XC4 and XC2
for net, ya, yb in cap_rails:
    if net == "VSS":
        pen.via2_in(plates["XC4"][2] + 0.2, ya, plates["XC2"][0] - 0.2, yb)


# Top plates: a via3 pad inside each MIM's channel side and a metal4 lead to
# the net's strap. XC4's lead rises into the gap under XC1, so that it crosses
# no other plate.
PAD = 1.2


def lead(name, pad_y, run_y):
    net = PLATES[name][0]
    x1, y1, x2, y2 = plates[name]
    pad_x = x1 + 0.2 if x1 > channel_x else x2 - 0.2 - PAD
    pen.rect("m4", pad_x, pad_y, pad_x + PAD, pad_y + PAD)
    pen.cuts("via3", pad_x + 0.09, pad_y + 0.09, pad_x + PAD - 0.09, pad_y + PAD - 0.09)
    xc, xs = pad_x + PAD / 2, strap_x[net]
    pen.rect("m4", xc - 0.2, min(pad_y, run_y - 0.2), xc + 0.2, max(pad_y + PAD, run_y + 0.2))
    pen.rect("m4", min(xc, xs) - 0.2, run_y - 0.2, max(xc, xs) + 0.2, run_y + 0.2)
    pen.cuts("via3", xs - 0.1, run_y - 0.1, xs + 0.1, run_y + 0.1)
    low, high = spans[net]
    spans[net] = (min(low, run_y - 0.3), max(high, run_y + 0.3))


lead("XC1", 74.4, 75.0)
lead("XC2", 29.4, 30.0)
lead("XC3", 35.4, 36.0)
lead("XC4", plates["XC4"][3] - 0.2 - PAD, (plates["XC4"][3] + mirror_y) / 2)

# n-well under the straps of pgate, VDD and pcascode too
well_low = min(spans[net][0] for net in ("pgate", "pcascode"))
well_high = max(spans[net][1] for net in ("pgate", "pcascode"))
tracks = [strap_x[net] for net in ("pgate", "VDD", "pcascode")]
well.insert(draw.to_box(min(tracks) - 0.6, well_low - 0.5, max(tracks) + 0.6, well_high + 0.5))
pen.region("nwell", well.merged())

# draw the straps, running the ports' down to the bottom edge to label them there
PORTS = ("VDD", "VSS", "pd", "vbn", "vref", "ibias")
for net, (low, high) in spans.items():
    low = 0.0 if net in PORTS else low
    pen.rect("m3", strap_x[net] - STRAP_W / 2, low, strap_x[net] + STRAP_W / 2, high)
for net in PORTS:
    pen.label("m3", net, strap_x[net], 0.5)


# Check that every device layer lies wholly inside or outside each MIM
# (capm.10), a rule that neither DRC deck checks
top.flatten(-1, True)
for layer in BODY_LAYERS:
    shapes = db.Region(top.begin_shapes_rec(pen.index[layer])).merged()
    for name, box in plates.items():
        plate = db.Region(draw.to_box(*box))
        assert (shapes.interacting(plate) - shapes.inside(plate)).is_empty(), f"{layer} crosses the edge of {name}"
print("bias: MIMs " + ", ".join(f"{name} {w:.2f} x {h:.2f} um" for name, (_, _, _, w, h) in PLATES.items()))

draw.write(layout, OUT)
bbox = top.dbbox()
print(f"bias: wrote {OUT}, {bbox.width():.2f} x {bbox.height():.2f} um")
