"""Reading runs and writing pictures for the datasheet's curves"""

import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from gustia.waveform import MeasureError, read_columns  # noqa: E402

LIMITS = Path("signoff/gustia.limits.toml")
WIDTH_PX = 640
HEIGHT_PX = 420
DPI = 100


def locked_corners():
    """The specification's corner names, in its order."""
    if not LIMITS.is_file():
        raise MeasureError(f"{LIMITS}: no such file (run from the project's root)")
    with LIMITS.open("rb") as stream:
        names = [corner.get("name") for corner in tomllib.load(stream).get("corner", [])]
    if not names or None in names:
        raise MeasureError(f"{LIMITS}: no named [[corner]] entries")
    return names


def read_table(path, columns):
    table = read_columns(path, columns)
    print(f"plots: read {path}, {table.shape[0]} rows")
    return table


def check_span(values, low, high, path, slack=1e-6):
    """Fail unless the sweep reaches from low to high, within a relative slack."""
    if values.min() > low * (1 + slack) or values.max() < high * (1 - slack):
        raise MeasureError(f"{path}: sweeps {values.min():g} to {values.max():g}, not {low:g} to {high:g}")


def run_conditions(folder):
    """(label, tia_pair view) of one run folder that signoff sim wrote, which is named for its corner."""
    folder = Path(folder)
    deck, cells, log = folder / "run.sp", folder / "cells.spice", folder / "run.log"
    for path in (deck, cells, log):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file (run the bench with signoff sim first)")

    # refuse a run that ngspice voided, whatever data it left behind
    failed = re.search(r"^.*\berror\b.*$", log.read_text(), re.M | re.I)
    if failed:
        raise MeasureError(f"{log}: ngspice reported '{failed[0].strip()}'")

    first = deck.read_text().splitlines()[:1]
    named = re.fullmatch(r"\* run at \w+, (\S+) V, (\S+) C(, .*)?", first[0].strip()) if first else None
    if not named:
        raise MeasureError(f"{deck}: the first line does not name the process, supply and temperature")
    text = cells.read_text()
    if not re.search(r"^\.subckt tia_pair\b", text, re.M):
        raise MeasureError(f"{cells}: holds no tia_pair")
    view = "extracted" if re.search(r"^\* tia_pair, extracted", text, re.M) else "schematic"
    return f"{folder.name} ({named[1]} V, {named[2]} C)", view


def one_view(views):
    if len(set(views)) != 1:
        raise MeasureError(f"the runs mix tia_pair views: {', '.join(sorted(set(views)))}")
    return views[0]


def figure(columns=1, rows=1, **options):
    return plt.subplots(rows, columns, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI, **options)


def save(fig, path, source, generator):
    """Write the picture with a footnote that names its run."""
    path = Path(path)
    fig.text(0.01, 0.01, source, fontsize=6.5, color="0.35", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)

    # Drop matplotlib's version stamp, so that a rerun on the same data writes the same file.
    fig.savefig(path, dpi=DPI, metadata={"Software": None, "Description": f"written by {generator} from {source}"})
    plt.close(fig)
    width, height = fig.get_size_inches() * DPI
    print(f"plots: wrote {path}, {width:.0f} x {height:.0f} px, {path.stat().st_size / 1024:.0f} kB")


def run(main):
    try:
        return main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
