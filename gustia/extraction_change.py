"""Each row's worst figure in two sign-off runs, with the change of its margin, as a Markdown table"""

import argparse
import re
import sys
from pathlib import Path

from .waveform import MeasureError

BOUND = re.compile(r"(at least|at most) (-?[0-9.eE+-]+)")


def read_table(path):
    """[(row, limit, worst, unit, where)] from a run's spec/table.md."""
    try:
        lines = Path(path).read_text().strip().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file (run the configuration with signoff run first)") from None
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst | Unit | Where"):
        raise MeasureError(f"{path}: not a results table")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 5:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        try:
            worst = float(cells[2])
        except ValueError:
            raise MeasureError(f"{path}: unparsed worst figure in {line!r}") from None
        rows.append((cells[0], cells[1], worst, cells[3], cells[4]))
    return rows


def margin(limit, worst):
    """Distance from the worst figure to the nearer bound, positive when met; None with no bound."""
    distances = []
    for side, bound in BOUND.findall(limit):
        distances.append(worst - float(bound) if side == "at least" else float(bound) - worst)
    return min(distances) if distances else None


def compare(before, after):
    """(row, limit, unit, before, after, margin change in %) for rows in the same order in both runs."""
    if [row[:2] for row in before] != [row[:2] for row in after]:
        raise MeasureError("the two runs do not list the same rows with the same limits")
    for old, new in zip(before, after):
        old_margin, new_margin = margin(old[1], old[2]), margin(new[1], new[2])
        change = None
        if old_margin is not None and old_margin > 0:
            change = 100 * (new_margin - old_margin) / old_margin
        yield old[0], old[1], old[3], (old[2], old[4]), (new[2], new[4]), change


def markdown(before, after, labels):
    lines = [f"| Row | Limit | Unit | {labels[0]} | {labels[1]} | Margin change |", "|---|---|---|---|---|---|"]
    for row, limit, unit, old, new, change in compare(before, after):
        text = "no limit" if change is None and margin(limit, old[0]) is None else (
            "was missed" if change is None else f"{change:+.0f} %")
        lines.append(f"| {row} | {limit} | {unit} | {old[0]:.4g} ({old[1]}) | {new[0]:.4g} ({new[1]}) | {text} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--before", required=True, help="spec/table.md of the earlier run")
    parser.add_argument("--after", required=True, help="spec/table.md of the later run")
    parser.add_argument("--labels", default="Schematic,Extracted", help="the two runs' column headings")
    arguments = parser.parse_args(argv)
    try:
        before, after = read_table(arguments.before), read_table(arguments.after)
        print(f"extraction_change: {len(before)} rows", file=sys.stderr)
        print("\n".join(markdown(before, after, arguments.labels.split(",", 1))))
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
