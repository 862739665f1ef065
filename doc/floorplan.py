#!/usr/bin/env python3
# Front-end floorplan and strap loads

import os
import sys

import klayout.db as db

from layout_picture import save_picture

PNG = "doc/floorplan.png"

# lower-left corner of each block's bounding box, um
# tia_pair sits beside the IN and PDREF pads on the left, postamp on top of it
# over its outputs, and the MIM-heavy offset_loop and bias behind them.
PLACEMENT = {
    "tia_pair": (0, 0),
    "postamp": (13.4, 103.5),
    "offset_loop": (40, 106),
    "bias": (80, 0),
}

# nets between blocks: (name in frontend.spice, metal, width um, [(block, port)])
STRAPS = [
    ("tiap", "m2", 0.5, [("tia_pair", "outp"), ("postamp", "inn")]),
    ("tian", "m2", 0.5, [("tia_pair", "outn"), ("postamp", "inp")]),
    ("IN", "m2", 0.5, [("tia_pair", "inp"), ("tia_pair", "fbp")]),
    ("dummy", "m2", 0.5, [("tia_pair", "inn"), ("tia_pair", "fbn")]),
    ("OUTP", "m2", 0.5, [("postamp", "outp"), ("offset_loop", "senp")]),
    ("OUTN", "m2", 0.5, [("postamp", "outn"), ("offset_loop", "senn")]),
    ("vctl", "m2", 0.5, [("offset_loop", "drive"), ("offset_loop", "vctl"), ("tia_pair", "vctl")]),
    ("vref", "m3", 1.0, [("bias", "vref"), ("offset_loop", "vref"), ("tia_pair", "vref")]),
    ("vbn", "m3", 1.0, [("bias", "vbn"), ("tia_pair", "vbn"), ("postamp", "vbn"), ("offset_loop", "vbn")]),
]

# matched nets, drawn as mirror images at the longer of the two lengths
TWINS = [("tiap", "tian"), ("IN", "dummy"), ("OUTP", "OUTN")]

# capacitance to substrate from the kit's Magic technology file, aF/um2 and aF/um
AREA_CAP = {"m1": 25.78, "m2": 17.5, "m3": 12.37, "m4": 8.42}
EDGE_CAP = {"m1": 40.57, "m2": 37.76, "m3": 40.99, "m4": 36.68}


def port_positions(layout, cell):
    """{port: [(x, y)]} of the labels on metal in the block's top cell, um."""
    ports = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 5 or not 68 <= info.layer <= 72:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                ports.setdefault(shape.text.string, []).append((shape.text.x / 1000, shape.text.y / 1000))
    return ports


def spanning_edges(points):
    """Edges of the rectilinear minimum spanning tree over points."""
    inside, edges = [points[0]], []
    outside = list(points[1:])
    while outside:
        length, a, b = min((abs(p[0] - q[0]) + abs(p[1] - q[1]), p, q) for p in inside for q in outside)
        edges.append((a, b, length))
        inside.append(b)
        outside.remove(b)
    return edges


# place the four blocks
top_layout = db.Layout()
top_layout.dbu = 0.001
top = top_layout.create_cell("frontend_floorplan")
terminals = {}
for block, (x, y) in PLACEMENT.items():
    path = f"build/gds/{block}.gds"
    if not os.path.exists(path):
        sys.exit(f"floorplan: {path} is missing, run layout/{block}.py first")
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    box = cell.dbbox()
    shift = (x - box.left, y - box.bottom)
    for port, places in port_positions(layout, cell).items():
        terminals[block, port] = [(px + shift[0], py + shift[1]) for px, py in places]
    child = top_layout.create_cell(block)
    child.copy_tree(cell)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*shift))))
    print(f"floorplan: {block} {box.width():.1f} x {box.height():.1f} um at ({x}, {y})")

# measure each strap, drawn on a marker layer
marker = top_layout.layer(236, 0)
lengths = {}
for net, metal, width, ends in STRAPS:
    points = []
    for end in ends:
        if end not in terminals:
            sys.exit(f"floorplan: {end[0]} has no port label {end[1]}")
        points.append(terminals[end][0])
    edges = spanning_edges(points)
    lengths[net] = sum(edge[2] for edge in edges)
    for (x1, y1), (x2, y2), _ in edges:
        for a, b in (((x1, y1), (x2, y1)), ((x2, y1), (x2, y2))):
            top.shapes(marker).insert(db.DPath([db.DPoint(*a), db.DPoint(*b)], 1.0))

# estimate each strap's load to substrate
for pair in TWINS:
    longer = max(lengths[net] for net in pair)
    lengths.update({net: longer for net in pair})
print("floorplan: net, metal, length um, load fF")
for net, metal, width, _ in STRAPS:
    load = lengths[net] * (AREA_CAP[metal] * width + 2 * EDGE_CAP[metal]) / 1000
    print(f"floorplan: {net:6s} {metal} {lengths[net]:7.1f} {load:6.2f}")

box = top.dbbox()
print(f"floorplan: front end {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")

save_picture(top_layout, PNG)
