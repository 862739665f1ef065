"""Mismatch run statistics"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError

PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")


def read_log(path, names):
    """Every value printed under each of names, in the order printed."""
    values = {name: [] for name in names}
    for line in Path(path).read_text().splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in values:
            continue
        try:
            values[match.group(1)].append(float(match.group(2)))
        except ValueError:
            raise MeasureError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from None
    return values


def read_runs(folder, names, samples, per_run):
    """{name: array of shape (samples, per_run)} and the sample numbers, from each sample's run.log."""
    folder = Path(folder)
    runs = sorted((int(m.group("sample")), path) for path in folder.glob("*_sample_*")
                  if (m := SAMPLE_FOLDER.match(path.name)))
    if len(runs) != samples:
        raise MeasureError(f"{folder}: found {len(runs)} sample runs, expected {samples}")
    table = {name: [] for name in names}
    for sample, path in runs:
        log = path / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log}: no such file")
        values = read_log(log, names)
        for name in names:
            if len(values[name]) != per_run:
                raise MeasureError(f"{log}: {name} printed {len(values[name])} times, expected {per_run}")
            table[name].append(values[name])
    return {name: np.array(rows) for name, rows in table.items()}, np.array([sample for sample, _ in runs])


def summarize(values, samples, worst="max"):
    """(mean, sigma, worst value, sample of the worst) of one figure over the samples.

    worst is "max" (the most positive) or "abs" (the largest magnitude, sign kept).
    """
    values = np.asarray(values, float)
    if values.size < 2 or values.size != len(samples):
        raise MeasureError(f"need one value per sample and at least two, got {values.size} for {len(samples)}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a sample's value is not finite")
    if worst == "max":
        index = int(np.argmax(values))
    elif worst == "abs":
        index = int(np.argmax(np.abs(values)))
    else:
        raise MeasureError(f"unknown worst rule {worst!r}")
    return float(np.mean(values)), float(np.std(values, ddof=1)), float(values[index]), int(samples[index])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="folder of one bench's <corner>_sample_<n> runs")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--figure", action="append", required=True, help="NAME:max or NAME:abs")
    parser.add_argument("--conditions", required=True, help="comma-separated labels, one per print in a run")
    arguments = parser.parse_args(argv)

    conditions = arguments.conditions.split(",")
    rules = dict(item.split(":", 1) for item in arguments.figure)
    try:
        print(f"mismatch: reading {arguments.samples} runs in {arguments.runs}", file=sys.stderr)
        table, samples = read_runs(arguments.runs, list(rules), arguments.samples, len(conditions))
        for name, rule in rules.items():
            for column, condition in enumerate(conditions):
                mean, sigma, worst, sample = summarize(table[name][:, column], samples, rule)
                print(f"| {name} | {condition} | {len(samples)} | {mean:.4g} | {sigma:.4g} | {worst:.4g} | {sample} |")
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
