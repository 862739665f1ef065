"""Transimpedance against frequency at the locked corners"""

import argparse
import sys
from pathlib import Path

import numpy as np

from doc.plots import common
from gustia.waveform import MeasureError

LOW_HZ = 1e3
HIGH_HZ = 10e9


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="the ac bench's folder, one folder a corner below it")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)
    corners = common.locked_corners()
    fig, axes = common.figure()

    # draw the dark curve of each corner
    views = []
    for corner in corners:
        folder = Path(args.dir) / corner
        label, view = common.run_conditions(folder)
        views.append(view)
        path = folder / "transimpedance_dark.data"
        table = common.read_table(path, 2)
        frequency, ohms = table[:, 0], table[:, 1]
        common.check_span(frequency, LOW_HZ, HIGH_HZ, path)
        if np.any(ohms <= 0):
            raise MeasureError(f"{path}: holds a transimpedance that is not positive")
        shown = (frequency >= LOW_HZ) & (frequency <= HIGH_HZ)
        axes.semilogx(frequency[shown], 20 * np.log10(ohms[shown]), label=label, linewidth=1.2)
        print(f"transimpedance: {corner}, {20 * np.log10(np.interp(10e6, frequency, ohms)):.2f} dBOhm at 10 MHz")

    view = common.one_view(views)
    axes.set_xlim(LOW_HZ, HIGH_HZ)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dBOhm)")
    axes.set_title(f"Differential transimpedance, dark, tia_pair {view}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, loc="lower center")
    source = f"make plots: signoff sim signoff/gustia.toml ac --corner {','.join(corners)}"
    common.save(fig, args.out, source, "python3 -m doc.plots.transimpedance")
    return 0


if __name__ == "__main__":
    sys.exit(common.run(main))
