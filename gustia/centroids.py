"""Centroids of the matched groups in the drawn TIA pair"""

import argparse
import collections
import math
import os
import sys

import klayout.db as db

CELL = "tia_pair"
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}
LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PORTS = ["inp", "inn", "outp", "outn", "fbp", "fbn", "vctl", "vref", "VDD"]
BITS = [1, 2, 4, 8, 16]


class CheckError(Exception):
    pass


def um(value):
    return value / 1000


# Connectivity

def extract(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    shapes = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}
    texts = {name: l2n.make_text_layer(layout.layer(*pair), name + "_text") for name, pair in LABELS.items()}

    # split diffusion at the gates, poly at resistor bodies, via3 at the MIM plates
    derived = {
        "gate": shapes["poly"] & shapes["diff"],
        "sd": shapes["diff"] - shapes["poly"],
        "wire": shapes["poly"] - shapes["polyres"],
        "via3_top": shapes["via3"] & shapes["capm"],
        "via3_m3": shapes["via3"] - shapes["capm"],
    }
    for name, region in derived.items():
        l2n.register(region, name)
    shapes.update(derived)

    chain = [("sd", "licon"), ("wire", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
             ("mcon", "m1"), ("m1", "via1"), ("via1", "m2"), ("m2", "via2"), ("via2", "m3"),
             ("m3", "via3_m3"), ("via3_m3", "m4"), ("capm", "via3_top"), ("via3_top", "m4")]
    # declare each layer a conductor too, or probing finds no net
    for a, b in chain:
        l2n.connect(shapes[a])
        l2n.connect(shapes[b])
        l2n.connect(shapes[a], shapes[b])
    for name, text in texts.items():
        l2n.connect(shapes[name], text)
    l2n.extract_netlist()
    return l2n, shapes


def net_at(l2n, region, x, y):
    net = l2n.probe_net(region, db.DPoint(x, y))
    if net is None:
        return None
    return net.name or f"#{net.cluster_id}"


# Groups

def gates(l2n, shapes):
    found = []
    for polygon in shapes["gate"].each():
        box = polygon.bbox()
        xc, yc = um(box.center().x), um(box.center().y)
        sides = []
        for x, y in ((um(box.left) - 0.01, yc), (um(box.right) + 0.01, yc),
                     (xc, um(box.bottom) - 0.01), (xc, um(box.top) + 0.01)):
            side = net_at(l2n, shapes["sd"], x, y)
            if side is not None:
                sides.append(side)
        found.append({"x": xc, "y": yc, "area": polygon.area(),
                      "net": net_at(l2n, shapes["wire"], xc, yc), "sides": sides})
    return found


def resistors(l2n, shapes):
    found = []
    for polygon in (shapes["poly"] & shapes["polyres"]).each():
        box = polygon.bbox()
        xc, yc = um(box.center().x), um(box.center().y)
        if box.height() > box.width():
            ends = ((xc, um(box.bottom) - 0.05), (xc, um(box.top) + 0.05))
        else:
            ends = ((um(box.left) - 0.05, yc), (um(box.right) + 0.05, yc))
        nets = frozenset(net_at(l2n, shapes["wire"], x, y) for x, y in ends)
        found.append({"x": xc, "y": yc, "area": polygon.area(), "nets": nets})
    return found


# Devices of the extracted netlist by gate net, resistor ends and MIM top plate
def netlist_devices(path):
    if not path or not os.path.exists(path):
        raise CheckError(f"no extracted netlist at '{path or ''}': run under signoff, or give --netlist")
    lines, inside = [], False
    for line in open(path):
        words = line.split()
        if words[:2] == [".subckt", CELL]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].startswith("+") and lines:
            lines[-1] += words[1:]
        elif inside and words:
            lines.append(words)
    if not lines:
        raise CheckError(f"{path} holds no subcircuit {CELL}")
    counts = collections.Counter()
    for words in lines:
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        nodes = words[1:words.index(model)]
        size = {key: value for key, _, value in (word.partition("=") for word in words) if value}
        if "fet" in model:
            counts[("gate", nodes[1])] += 1
        elif "res_" in model:
            counts[("ends", frozenset(nodes[:2]))] += 1
        elif "cap_mim" in model and float(size.get("w", 0)) < 5:
            counts[("unit", nodes[0])] += 1
    return counts


def cross_check(name, drawn, devices, key):
    if devices[key] != drawn:
        raise CheckError(f"{name}: {drawn} drawn in the GDS, {devices[key]} in the extracted netlist")


def centroid(items):
    area = sum(item["area"] for item in items)
    return (sum(item["x"] * item["area"] for item in items) / area,
            sum(item["y"] * item["area"] for item in items) / area)


def halves(name, items, main_test, dummy_test):
    main = [item for item in items if main_test(item)]
    dummy = [item for item in items if dummy_test(item)]
    if not main or not dummy:
        raise CheckError(f"{name}: {len(main)} main and {len(dummy)} dummy shapes found, both halves must be drawn")
    if len(main) != len(dummy) or sum(i["area"] for i in main) != sum(i["area"] for i in dummy):
        raise CheckError(f"{name}: {len(main)} main and {len(dummy)} dummy shapes of unequal area")
    print(f"centroids: {name}, {len(main)} main and {len(dummy)} dummy")
    return main, dummy


def distance(a, b):
    return math.hypot(a[0] - b[0], a[1] - b[1])


# Each bank's units grouped by the gate net of their switch: the group sizes name the bits.
def trim_bits(l2n, shapes, switch_gates, top_net):
    units = {}
    for polygon in shapes["capm"].each():
        box = polygon.bbox()
        if box.width() > 5000:
            continue
        xc, yc = um(box.center().x), um(box.center().y)
        if net_at(l2n, shapes["capm"], xc, yc) != top_net:
            continue
        bottom = net_at(l2n, shapes["m3"], xc, yc)
        controls = {gate["net"] for gate in switch_gates if bottom in gate["sides"]}
        if len(controls) != 1:
            raise CheckError(f"trim: the unit at ({xc:.2f}, {yc:.2f}) on {top_net} has {len(controls)} switch gates")
        units.setdefault(controls.pop(), []).append({"x": xc, "y": yc, "area": polygon.area()})
    sizes = sorted(len(group) for group in units.values())
    if sizes != BITS:
        raise CheckError(f"trim: the units on {top_net} fall into groups of {sizes}, not {BITS}")
    return {BITS.index(len(group)): group for group in units.values()}


def measure(path, netlist):
    devices = netlist_devices(netlist)
    if not os.path.exists(path):
        raise CheckError(f"{path} is missing, run layout/tia_pair.py first")
    print(f"centroids: reading {path}")
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(CELL)
    if cell is None:
        raise CheckError(f"{path} has no cell {CELL}")
    labels = set()
    for pair in LABELS.values():
        for shape in cell.shapes(layout.layer(*pair)).each():
            if shape.is_text():
                labels.add(shape.text.string)
    missing = [port for port in PORTS if port not in labels]
    if missing:
        raise CheckError(f"no label for {', '.join(missing)} in {CELL}")

    l2n, shapes = extract(layout, cell)
    all_gates = gates(l2n, shapes)
    stripes = resistors(l2n, shapes)
    figures = {}

    main, dummy = halves("M1 fingers", all_gates, lambda g: g["net"] == "inp", lambda g: g["net"] == "inn")
    cross_check("M1 main fingers", len(main), devices, ("gate", "inp"))
    cross_check("M1 dummy fingers", len(dummy), devices, ("gate", "inn"))
    figures["centroid_m1_um"] = distance(centroid(main), centroid(dummy))
    axis = centroid(main + dummy)[0]

    groups = [("rd", "RD stripes", {"vddp", "outp"}, {"vddn", "outn"}),
              ("rf", "RF stripes", {"outp", "fbp"}, {"outn", "fbn"})]
    for key, name, main_nets, dummy_nets in groups:
        main, dummy = halves(name, stripes, lambda r: r["nets"] == main_nets, lambda r: r["nets"] == dummy_nets)
        cross_check(f"main {name}", len(main), devices, ("ends", frozenset(main_nets)))
        cross_check(f"dummy {name}", len(dummy), devices, ("ends", frozenset(dummy_nets)))
        figures[f"centroid_{key}_um"] = distance(centroid(main), centroid(dummy))

    main, dummy = halves("injection fingers", all_gates, lambda g: g["net"] == "vctl", lambda g: g["net"] == "vref")
    cross_check("vctl fingers", len(main), devices, ("gate", "vctl"))
    cross_check("vref fingers", len(dummy), devices, ("gate", "vref"))
    figures["centroid_injection_um"] = distance(centroid(main), centroid(dummy))

    # The banks are mirror images about the M1 row's centre: each bit of the
    # main bank is compared with the mirror image of the same bit on inn.
    main_bits = trim_bits(l2n, shapes, all_gates, "inp")
    dummy_bits = trim_bits(l2n, shapes, all_gates, "inn")
    cross_check("trim units on inp", sum(BITS), devices, ("unit", "inp"))
    cross_check("trim units on inn", sum(BITS), devices, ("unit", "inn"))
    worst = 0.0
    for bit in range(len(BITS)):
        x, y = centroid(dummy_bits[bit])
        gap = distance(centroid(main_bits[bit]), (2 * axis - x, y))
        print(f"centroids: trim bit {bit}, {BITS[bit]} a side, {gap:.3f} um from the mirror image")
        worst = max(worst, gap)
    figures["centroid_trim_um"] = worst
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/tia_pair.gds")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the GDS's extracted netlist, whose device counts must agree (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args()
    try:
        figures = measure(args.gds, args.netlist)
    except CheckError as error:
        print(f"centroids: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
