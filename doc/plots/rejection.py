"""Supply gain and ground gain against frequency at the locked corners"""

import argparse
import sys
from pathlib import Path

from doc.plots import common

LOW_HZ = 1e3
HIGH_HZ = 100e6
CURVES = (("supply_gain_dark.data", "VDD alone moves"),
          ("ground_gain_dark.data", "Chip's ground and VDD against the board"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="the psrr bench's folder, one folder a corner below it")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)
    corners = common.locked_corners()
    fig, panels = common.figure(columns=2, sharey=True)

    # draw both gains of each corner
    views = []
    for corner in corners:
        folder = Path(args.dir) / corner
        label, view = common.run_conditions(folder)
        views.append(view)
        for (name, _), axes in zip(CURVES, panels):
            path = folder / name
            table = common.read_table(path, 2)
            common.check_span(table[:, 0], LOW_HZ, HIGH_HZ, path)
            axes.semilogx(table[:, 0], table[:, 1], label=label, linewidth=1.2)
            print(f"rejection: {corner}, {name}, worst {table[:, 1].max():.2f} dB")

    view = common.one_view(views)
    for (_, title), axes in zip(CURVES, panels):
        axes.set_xlim(LOW_HZ, HIGH_HZ)
        axes.set_xlabel("Frequency (Hz)")
        axes.set_title(title, fontsize=9)
        axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    panels[0].set_ylabel("OUTP - OUTN over the ripple (dB)")
    panels[1].legend(fontsize=6.5, loc="lower right")
    fig.suptitle(f"Supply and ground gain, dark, tia_pair {view}", fontsize=10)
    source = f"make plots: signoff sim signoff/gustia.toml psrr --samples 0 --corner {','.join(corners)}"
    common.save(fig, args.out, source, "python3 -m doc.plots.rejection")
    return 0


if __name__ == "__main__":
    sys.exit(common.run(main))
