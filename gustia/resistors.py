"""Poly resistor sizes, schematic against extracted layout"""

import argparse
import re
import sys
from pathlib import Path

from .waveform import MeasureError

# res_high_po stripes that the kit draws at a fixed width carry it in their name
FIXED_WIDTH = re.compile(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)$", re.IGNORECASE)
MODEL = re.compile(r"sky130_fd_pr__res_high_po(_\d+p\d+)?$", re.IGNORECASE)
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
TOLERANCE = 0.01


def read_resistors(path):
    """{(terminal, terminal): squares in parallel, as W/L summed} for every res_high_po between two nets."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    conductance = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("$")[0].split()
        model = next((word for word in words[1:] if MODEL.match(word)), None)
        if not words or not words[0].upper().startswith("X") or model is None:
            continue
        nodes = words[1:words.index(model)]
        parameters = {m.group(1).lower(): m.group(2) for word in words[words.index(model) + 1:]
                      if (m := PARAMETER.match(word))}
        if len(nodes) != 3:
            raise MeasureError(f"{path}:{number}: a res_high_po needs three nodes: {line.strip()}")
        fixed = FIXED_WIDTH.match(model)
        try:
            width = float(f"{fixed.group(1)}.{fixed.group(2)}") if fixed else float(parameters["w"])
            length = float(parameters["l"])
        except (KeyError, ValueError):
            raise MeasureError(f"{path}:{number}: no readable W and L: {line.strip()}") from None
        if width <= 0 or length <= 0:
            raise MeasureError(f"{path}:{number}: W and L must be positive: {line.strip()}")
        first, second = nodes[0].lower(), nodes[1].lower()
        if first == second:
            continue
        pair = tuple(sorted((first, second)))
        conductance[pair] = conductance.get(pair, 0.0) + width / length
    if not conductance:
        raise MeasureError(f"{path}: holds no res_high_po between two nets")
    return conductance


def compare(schematic, extracted, tolerance=TOLERANCE):
    """Lines that describe each difference of more than tolerance; empty where every resistor agrees."""
    problems = []
    for pair in sorted(set(schematic) | set(extracted)):
        if pair not in extracted:
            problems.append(f"{pair[0]}-{pair[1]}: in the schematic only")
        elif pair not in schematic:
            problems.append(f"{pair[0]}-{pair[1]}: in the layout only")
        else:
            ratio = schematic[pair] / extracted[pair]
            if abs(ratio - 1) > tolerance:
                problems.append(f"{pair[0]}-{pair[1]}: schematic {1 / schematic[pair]:.4g} squares, "
                                f"layout {1 / extracted[pair]:.4g} squares")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic")
    parser.add_argument("extracted")
    arguments = parser.parse_args(argv)

    try:
        schematic = read_resistors(arguments.schematic)
        extracted = read_resistors(arguments.extracted)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    print(f"resistors: {len(schematic)} resistor pairs in {arguments.schematic}, {len(extracted)} in {arguments.extracted}")
    problems = compare(schematic, extracted)
    for problem in problems:
        print(f"resistor differs: {problem}")
    if problems:
        return 1
    print("resistors: every res_high_po agrees within 1 %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
