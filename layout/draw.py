# Drawing primitives for SKY130 layouts

import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "lvtn": (125, 44),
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
END_SD = 0.29


def nm(value):
    return int(round(value * 1000))


def to_box(x1, y1, x2, y2, trans=None):
    box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    return box if trans is None else box.transformed(trans)


def to_um(box):
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


# write without timestamps, so that a rebuild is byte for byte the same
def write(layout, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)


class Pen:
    """Draws into one cell, through an optional mirror or rotation"""

    def __init__(self, cell, trans=None):
        self.cell = cell
        self.trans = trans
        layout = cell.layout()
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def place(self, box, trans=None):
        if trans is not None:
            box = box.transformed(trans)
        return box if self.trans is None else box.transformed(self.trans)

    def rect(self, layer, x1, y1, x2, y2, trans=None):
        self.cell.shapes(self.index[layer]).insert(self.place(to_box(x1, y1, x2, y2), trans))

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region if self.trans is None else region.transformed(self.trans))

    def label(self, layer, text, x, y):
        point = db.Point(nm(x), nm(y))
        if self.trans is not None:
            point = self.trans * point
        self.cell.shapes(self.index[layer + ".label"]).insert(db.Text(text, db.Trans(db.Vector(point))))

    # fill a box with cuts, centred on the grid
    def cuts(self, layer, x1, y1, x2, y2, trans=None):
        size, space = (nm(v) for v in CUTS[layer])
        area = to_box(x1, y1, x2, y2)
        low, span = (area.left, area.bottom), (area.width(), area.height())
        starts, counts = [], []
        for axis in (0, 1):
            count = max((span[axis] + space) // (size + space), 0)
            used = count * size + (count - 1) * space
            starts.append(low[axis] + (span[axis] - used) // 2 // GRID * GRID)
            counts.append(count)
        shapes = self.cell.shapes(self.index[layer])
        for i in range(counts[0]):
            for j in range(counts[1]):
                x = starts[0] + i * (size + space)
                y = starts[1] + j * (size + space)
                shapes.insert(self.place(db.Box(x, y, x + size, y + size), trans))

    def via1_on_stripe(self, xc, rail):
        self.cuts("via1", xc - 0.075, rail[0] + 0.085, xc + 0.075, rail[1] - 0.085)

    def via2_in(self, x1, y1, x2, y2):
        self.cuts("via2", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085)

    # MOS rows

    # one diffusion with its gates; returns strip edges and gate edges
    def mos_segment(self, x_left, y0, width, length, gates, inner_sd, end_sd=END_SD):
        strips, gate_x = [], []
        x = x_left
        for g in range(gates):
            strip = end_sd if g == 0 else inner_sd
            strips.append((x, x + strip))
            x += strip
            gate_x.append(x)
            x += length
        strips.append((x, x + end_sd))
        self.rect("diff", x_left, y0, x + end_sd, y0 + width)
        for xg in gate_x:
            self.rect("poly", xg, y0 - 0.55, xg + length, y0 + width + 0.13)
        return strips, gate_x

    # contact a source/drain strip up to a 0.26 um metal1 stripe
    def sd_contact(self, strip, y0, width, m1_high=None, xc=None):
        xc = (strip[0] + strip[1]) / 2 if xc is None else xc
        self.cuts("licon", xc - 0.085, y0 + 0.205, xc + 0.085, y0 + width - 0.205)
        self.rect("li", xc - 0.085, y0 + 0.125, xc + 0.085, y0 + width - 0.125)
        self.cuts("mcon", xc - 0.085, y0 + 0.255, xc + 0.085, y0 + width - 0.255)
        high = y0 + width - 0.195 if m1_high is None else m1_high
        self.rect("m1", xc - 0.13, y0 + 0.195, xc + 0.13, high)
        return xc

    # contact poly under the diffusion, with a metal1 stub down to stub_to
    def gate_contact(self, xc, y0, stub_to=None):
        self.rect("licon", xc - 0.085, y0 - 0.47, xc + 0.085, y0 - 0.30)
        self.rect("li", xc - 0.165, y0 - 0.50, xc + 0.165, y0 - 0.27)
        if stub_to is not None:
            self.rect("mcon", xc - 0.085, y0 - 0.47, xc + 0.085, y0 - 0.30)
            self.rect("m1", xc - 0.13, stub_to, xc + 0.13, y0 - 0.24)

    # poly pad with a contact stack up to metal2 at (xc, yc)
    def poly_to_metal2(self, xc, yc):
        self.rect("poly", xc - 0.135, yc - 0.165, xc + 0.135, yc + 0.165)
        self.rect("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        self.rect("li", xc - 0.085, yc - 0.165, xc + 0.085, yc + 0.165)
        self.rect("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        self.rect("m1", xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)
        self.rect("via1", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)

    # Taps

    # tap ring around an inner box, metal1 on the sides named
    def tap_ring(self, x1, y1, x2, y2, metal_sides=("left", "right"), width=0.29):
        ring = db.Region(to_box(x1 - width, y1 - width, x2 + width, y2 + width))
        ring -= db.Region(to_box(x1, y1, x2, y2))
        self.region("tap", ring)
        self.region("li", ring)
        sides = {
            "left": (x1 - width, y1, x1, y2),
            "right": (x2, y1, x2 + width, y2),
            "bottom": (x1, y1 - width, x2, y1),
            "top": (x1, y2, x2, y2 + width),
        }
        for name, (a, b, c, d) in sides.items():
            # Stop 0.2 um short of the corners, where two rows of contacts would meet.
            if name in ("left", "right"):
                self.cuts("licon", (a + c) / 2 - 0.085, b + 0.2, (a + c) / 2 + 0.085, d - 0.2)
            else:
                self.cuts("licon", a + 0.2, (b + d) / 2 - 0.085, c - 0.2, (b + d) / 2 + 0.085)
        for name in metal_sides:
            a, b, c, d = sides[name]
            self.rect("m1", a, b - width, c, d + width)
            self.cuts("mcon", (a + c) / 2 - 0.085, b, (a + c) / 2 + 0.085, d)
        return x1 - width, y1 - width, x2 + width, y2 + width

    # straight tap along x, contacted to li
    def tap_strip(self, x1, x2, yc, width=0.29):
        self.rect("tap", x1, yc - width / 2, x2, yc + width / 2)
        self.rect("li", x1, yc - width / 2, x2, yc + width / 2)
        self.cuts("licon", x1 + 0.12, yc - 0.085, x2 - 0.12, yc + 0.085)

    # source/drain implant over a row, the other over its ring, abutting;
    # kind "p" also puts the ring's n-well round it
    def row_implants(self, x1, y0, x2, width, ring, kind="n"):
        row = to_box(x1 - 0.2, y0 - 0.70, x2 + 0.2, y0 + width + 0.2)
        row_layer, ring_layer = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
        self.region(row_layer, db.Region(row))
        outer = to_box(*ring).enlarged(nm(0.125))
        self.region(ring_layer, db.Region(outer) - db.Region(row))
        if kind == "p":
            self.region("nwell", db.Region(to_box(*ring).enlarged(nm(0.18))))

    # a row of gates centred on x = 0, with its tap ring, implants and gate npc
    def centred_row(self, gates, y0, width, length, inner_sd):
        """The row's strips, gate positions, ring and left end."""
        x0 = -(2 * END_SD + gates * length + (gates - 1) * inner_sd) / 2
        strips, xs = self.mos_segment(x0, y0, width, length, gates, inner_sd)
        ring = self.tap_ring(x0 - 0.4, y0 - 0.95, -x0 + 0.4, y0 + width + 0.4)
        self.row_implants(x0, y0, -x0, width, ring)
        self.rect("npc", x0, y0 - 0.57, -x0, y0 - 0.20)
        return strips, xs, ring, x0

    # Poly resistors

    # res_high_po stripe along y from yb; returns its two heads' metal1 boxes
    def resistor(self, xc, yb, width, length, trans=None):
        half = width / 2
        self.rect("poly", xc - half, yb - 2.1, xc + half, yb + length + 2.1, trans)
        self.rect("polyres", xc - half, yb, xc + half, yb + length, trans)
        slots = max(int((width + 0.1) // 0.71), 1)
        heads = []
        for sign, edge in ((-1, yb), (1, yb + length)):
            for k in range(slots):
                xs = xc + (k - (slots - 1) / 2) * 0.71
                self.rect("licon", xs - 0.095, edge + sign * 0.02, xs + 0.095, edge + sign * 2.02, trans)
            self.rect("li", xc - half, edge - sign * 0.06, xc + half, edge + sign * 2.1, trans)
            self.rect("m1", xc - half + 0.05, edge - sign * 0.035, xc + half - 0.05, edge + sign * 2.07, trans)
            self.cuts("mcon", xc - half + 0.08, edge + sign * 0.035, xc + half - 0.08, edge + sign * 2.005, trans)
            head = to_box(xc - half + 0.05, edge + sign * 0.02, xc + half - 0.05, edge + sign * 2.02, trans)
            heads.append(to_um(head))
        return heads

    # rpm, npc and psdm over an array, and its ring
    def resistor_array_layers(self, x1, y1, x2, y2):
        self.rect("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        self.rect("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
        ring = self.tap_ring(x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
        self.rect("psdm", ring[0] - 0.125, ring[1] - 0.125, ring[2] + 0.125, ring[3] + 0.125)
        return ring

    # one row of named stripes centred on x = 0, with its array layers
    def resistor_row(self, names, sizes, pitch, yb):
        """[(name, xc, heads)] and the ring; sizes maps a name less its p or n to (width, length)."""
        row = []
        for i, name in enumerate(names):
            width, length = sizes[name.rstrip("pn")]
            xc = (i - (len(names) - 1) / 2) * pitch
            row.append((name, xc, self.resistor(xc, yb, width, length)))
        half = row[-1][1] + sizes[names[-1].rstrip("pn")][0] / 2
        top = yb + max(length for _, length in sizes.values())
        return row, self.resistor_array_layers(-half, yb - 2.1, half, top + 2.1)

    # a dummy stripe's two heads to its array's ring, in li
    def tie_to_ring(self, xc, width, heads, ring):
        half = min(0.3, width / 2)
        bottom, upper = heads
        self.rect("li", xc - half, ring[1], xc + half, bottom[3])
        self.rect("li", xc - half, upper[1], xc + half, ring[3])

    # a stripe's lower head down to a metal2 rail, through metal3
    def head_to_rail(self, head, rail):
        xm, span = self.head_to_metal3(head, via2_low=True)
        self.rect("m3", xm - 0.25, rail[0], xm + 0.25, span[1])
        self.via2_in(xm - 0.25, rail[0], xm + 0.25, rail[1])

    # metal2 pad on a vertical head: via1 in one half, via2 in the other
    def head_to_metal3(self, head, via2_low):
        x1, y1, x2, y2 = head
        xm, middle = (x1 + x2) / 2, (y1 + y2) / 2
        self.rect("m2", x1, y1, x2, y2)
        via1_span, via2_span = ((middle + 0.1, y2), (y1, middle - 0.1))
        if not via2_low:
            via1_span, via2_span = via2_span, via1_span
        self.cuts("via1", x1 + 0.085, via1_span[0] + 0.085, x2 - 0.085, via1_span[1] - 0.085)
        self.cuts("via2", xm - 0.1, via2_span[0] + 0.085, xm + 0.1, via2_span[1] - 0.085)
        return xm, via2_span

    # MIM: capm with its metal3 bottom plate, enclosed by 0.14 um
    def mim(self, x1, y1, size_x, size_y):
        self.rect("capm", x1, y1, x1 + size_x, y1 + size_y)
        self.rect("m3", x1 - 0.14, y1 - 0.14, x1 + size_x + 0.14, y1 + size_y + 0.14)

    # via stack from metal1 to metal4 in one box
    def stack(self, x1, y1, x2, y2, low="m1", high="m4"):
        order = ["m1", "m2", "m3", "m4"]
        cut = {"m1": "via1", "m2": "via2", "m3": "via3"}
        for metal in order[order.index(low):order.index(high) + 1]:
            self.rect(metal, x1, y1, x2, y2)
        for metal in order[order.index(low):order.index(high)]:
            self.cuts(cut[metal], x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)
