"""Bandwidth and supply gain against pad capacitance on IN"""

import argparse
import sys
from pathlib import Path

import numpy as np

from doc.plots import common
from gustia.waveform import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="the pad bench's run folder at one corner")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    label, view = common.run_conditions(folder)

    # read one row a step: extra fF, bandwidth in MHz, worst supply gain in dB
    path = folder / "pad_sweep.data"
    table = common.read_table(path, 3)
    femtofarads, bandwidth, supply_gain = table.T
    if np.any(np.diff(femtofarads) <= 0) or femtofarads[0] != 0:
        raise MeasureError(f"{path}: the steps must rise from 0 fF")
    for row in table:
        print(f"pad: {row[0]:g} fF, bandwidth {row[1]:.1f} MHz, supply gain {row[2]:.2f} dB")

    fig, (upper, lower) = common.figure(rows=2, sharex=True)
    upper.plot(femtofarads, bandwidth, "o-", markersize=4, linewidth=1.2)
    upper.set_ylabel("-3 dB bandwidth (MHz)")
    lower.plot(femtofarads, supply_gain, "o-", markersize=4, linewidth=1.2, color="C1")
    lower.set_ylabel("Worst supply gain (dB)")
    lower.set_xlabel("Extra capacitance from IN to VSS (fF)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.4, alpha=0.5)
    upper.set_title(f"Pad and ESD on IN at {label}, dark, tia_pair {view}", fontsize=10)
    source = f"make plots: signoff sim signoff/gustia.toml pad --corner {folder.name}"
    common.save(fig, args.out, source, "python3 -m doc.plots.pad")
    return 0


if __name__ == "__main__":
    sys.exit(common.run(main))
