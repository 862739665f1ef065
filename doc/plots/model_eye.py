"""Long PRBS7 eye of the real-number model"""

import argparse
import re
import sys
from pathlib import Path

from doc.plots import common
from doc.plots.eye import measured_panel, read_runs
from gustia import eye, prbs
from gustia.model import LONG_PERIODS
from gustia.waveform import MeasureError


def model_conditions(folder):
    """Label of one model run folder, from the header that signoff wrote for it."""
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise MeasureError(f"{header}: no such file (run make model first)")
    text = header.read_text()
    supply = re.search(r"^\.param vdd=(\S+)", text, re.M)
    temperature = re.search(r"^\.temp (\S+)", text, re.M)
    if not (supply and temperature):
        raise MeasureError(f"{header}: names no supply or temperature")
    return f"{Path(folder).name} ({supply[1]} V, {temperature[1]} C)"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="the model bench's run folder at one corner")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    label = model_conditions(folder)
    runs = read_runs(folder, "eye", ".out")
    fig, panels = common.figure(columns=len(runs), squeeze=False)

    for (peak_to_peak, path), ax in zip(runs, panels[0]):
        table = common.read_table(path, 4)
        opening, _, count = measured_panel(
            ax, table[:, 0], table[:, 1], prbs.window(LONG_PERIODS),
            lambda opening: f"{peak_to_peak * 1e6:g} uA, opening {opening * 1e3:.1f} mV "
                            f"({eye.eye_percent(opening, peak_to_peak):.0f} %)")
        print(f"model_eye: {path.name}, {count} traces, opening {opening * 1e3:.2f} mV")

    fig.suptitle(f"Model, {LONG_PERIODS - 1} PRBS7 periods with input noise, {label}", fontsize=10)
    source = f"make plots: signoff sim signoff/gustia.toml model --corner {folder.name}"
    common.save(fig, args.out, source, "python3 -m doc.plots.model_eye")
    return 0


if __name__ == "__main__":
    sys.exit(common.run(main))
