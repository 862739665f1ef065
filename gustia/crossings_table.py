"""Worst figure of each row at each corner, as an rst or Markdown table, from a sign-off run's values.csv"""

import argparse
import csv
import sys
from collections import defaultdict

from .waveform import MeasureError


def read_values(path):
    """{(row, where): [values]} and the corners in the order that the run lists them."""
    values, corners = defaultdict(list), []
    try:
        with open(path, newline="") as stream:
            for record in csv.DictReader(stream):
                try:
                    value = float(record["value"])
                except (KeyError, TypeError, ValueError):
                    raise MeasureError(f"{path}: unparsed record {record}") from None
                where = record["where"].split()
                corner, point = where[0], " ".join(where[1:])
                values[(record["row"], corner, point)].append(value)
                if corner not in corners:
                    corners.append(corner)
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file (run the configuration with signoff run first)") from None
    return values, corners


def worst_by_corner(values, corners, rows):
    """(row name, point, [worst value at each corner]) for every row and point, in the order given."""
    for name, limit, worst in rows:
        points = sorted({point for row, _, point in values if row == name})
        if not points:
            raise MeasureError(f"no values of row {name}")
        for point in points:
            figures = []
            for corner in corners:
                found = values.get((name, corner, point))
                if not found:
                    raise MeasureError(f"row {name} has no value at {corner} {point}")
                figures.append(worst(found))
            yield name + (f" ({point})" if point else ""), limit, figures


def table(values, corners, rows):
    """rst list-table lines: one line a row and point, one column a corner."""
    lines = [".. list-table::", "   :header-rows: 1", "   :stub-columns: 1", "",
             "   * - Row", "     - Limit", *(f"     - {corner}" for corner in corners)]
    for label, limit, figures in worst_by_corner(values, corners, rows):
        lines += [f"   * - {label}", f"     - {limit}", *(f"     - {figure:.1f}" for figure in figures)]
    return lines


def markdown(values, corners, rows):
    """Markdown table lines, as table() but for the datasheet: three significant figures."""
    lines = ["| Row | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for label, limit, figures in worst_by_corner(values, corners, rows):
        lines.append(f"| {label} | {limit} | " + " | ".join(f"{figure:.3g}" for figure in figures) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, help="spec/values.csv of the run")
    parser.add_argument("--row", action="append", required=True,
                        help="NAME:LIMIT:max or NAME:LIMIT:min, the worst being the greatest or the least value")
    parser.add_argument("--markdown", action="store_true", help="a Markdown table rather than an rst list-table")
    arguments = parser.parse_args(argv)
    try:
        rows = []
        for text in arguments.row:
            name, limit, side = text.split(":") if text.count(":") == 2 else (None, None, None)
            if side not in ("max", "min"):
                raise MeasureError(f"--row {text}: give NAME:LIMIT:max or NAME:LIMIT:min")
            rows.append((name, limit, max if side == "max" else min))
        values, corners = read_values(arguments.values)
        print(f"crossings_table: {len(values)} points at {len(corners)} corners", file=sys.stderr)
        print("\n".join((markdown if arguments.markdown else table)(values, corners, rows)))
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
