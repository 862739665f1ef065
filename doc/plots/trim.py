"""Untrimmed and trimmed ground and supply gain to 1 GHz"""

import argparse
import re
import sys
from pathlib import Path

from doc.plots import common
from gustia.waveform import MeasureError

LOW_HZ = 1e3
HIGH_HZ = 1e9
PANELS = (("ground", "Chip's ground and VDD against the board"), ("supply", "VDD alone moves"))
STATES = (("untrimmed", "code 0", "--"), ("trimmed", "trimmed", "-"))


def conditions(folder):
    """(label, tia_pair view, code) of one trim run folder that signoff sim wrote."""
    header, cells, log = folder / "header.spice", folder / "cells.spice", folder / "trim.log"
    for path in (header, cells, log):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file (run the trim bench with signoff sim first)")

    # refuse a run that ngspice voided, whatever data it left behind
    text = log.read_text()
    failed = re.search(r"^.*\berror\b.*$", text, re.M | re.I)
    if failed:
        raise MeasureError(f"{log}: ngspice reported '{failed[0].strip()}'")
    code = re.search(r"^trim_search: low code (-?\d+)$", text, re.M)
    if not code:
        raise MeasureError(f"{log}: no code found at the low end of PDREF")

    setup = header.read_text()
    named = re.match(r"\* (\w+) cpd=(\S+)", setup)
    temp = re.search(r"^\.temp (\S+)$", setup, re.M)
    vdd = re.search(r"^\.param vdd=(\S+)$", setup, re.M)
    if not (named and temp and vdd):
        raise MeasureError(f"{header}: does not name the corner, photodiode, supply and temperature")
    view = "extracted" if re.search(r"^\* tia_pair, extracted", cells.read_text(), re.M) else "schematic"
    label = f"{named[1]} ({vdd[1]} V, {temp[1]} C)"
    return label, view, int(code[1]), named[2]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="the trim bench's folder, one folder a run below it")
    parser.add_argument("--corners", default="tt,slow_hot")
    parser.add_argument("--cpd", default="255f")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)
    fig, panels = common.figure(columns=2, sharey=True)

    # draw both states of each corner, dark, PDREF at its low end
    views = []
    for index, corner in enumerate(args.corners.split(",")):
        folder = Path(args.dir) / f"{corner}_cpd_{args.cpd}"
        label, view, code, photodiode = conditions(folder)
        views.append(view)
        color = f"C{index}"
        for state, name, style in STATES:
            for (kind, _), axes in zip(PANELS, panels):
                path = folder / f"{state}_low_dark_{kind}.data"
                table = common.read_table(path, 2)
                common.check_span(table[:, 0], LOW_HZ, HIGH_HZ, path)
                text = f"{label}, {name if state == 'untrimmed' else f'code {code}'}"
                axes.semilogx(table[:, 0], table[:, 1], style, color=color, label=text, linewidth=1.2)
                print(f"trim: {corner}, {state}, {kind}, worst {table[:, 1].max():.2f} dB")

    view = common.one_view(views)
    for (_, title), axes in zip(PANELS, panels):
        axes.set_xlim(LOW_HZ, HIGH_HZ)
        axes.set_ylim(-100, 10)
        axes.set_xlabel("Frequency (Hz)")
        axes.set_title(title, fontsize=9)
        axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    panels[0].set_ylabel("OUTP - OUTN over the ripple (dB)")
    panels[1].legend(fontsize=6.5, loc="lower right")
    fig.suptitle(f"Ground and supply gain with a {photodiode}F photodiode, dark, PDREF 1.2 V, tia_pair {view}",
                 fontsize=10)
    source = f"make plots: signoff sim signoff/gustia.toml trim --samples 0 --corner {args.corners} --at cpd={args.cpd}"
    common.save(fig, args.out, source, "python3 -m doc.plots.trim")
    return 0


if __name__ == "__main__":
    sys.exit(common.run(main))
