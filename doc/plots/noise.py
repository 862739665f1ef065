"""Input-referred noise density and each block's share of the output noise"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from doc.plots import common
from gustia.waveform import MeasureError

LOW_HZ = 1e3
HIGH_HZ = 500e6

# Device groups, matched in this order against the schematic's instance paths
GROUPS = (
    ("RF main", r"xdut\.xtia\.xrfp[ab]"),
    ("RF dummy", r"xdut\.xtia\.xrfn[ab]"),
    ("RD main", r"xdut\.xtia\.xrdp"),
    ("RD dummy", r"xdut\.xtia\.xrdn"),
    ("M1 main", r"xdut\.xtia\.xm1p"),
    ("M1 dummy", r"xdut\.xtia\.xm1n"),
    ("PD headers", r"xdut\.xtia\.xh[pn]"),
    ("Injection pair", r"xdut\.xtia\.(xmip|xmin|xrsp|xrsn|xmt)"),
    ("Trim banks and filters", r"xdut\.xtia\.(xbank[pn]\..+|xd[pn]\d\..+|xsel\..+|xrf\d|xrl)"),
    ("Post-amplifier", r"xdut\.xpost\..+"),
    ("Offset loop", r"xdut\.xoffset\..+"),
    ("Bias", r"xdut\.xbias\..+"),
    ("Next stage, IBIAS load", r"(xnext\..+|xmnext|xmibias)"),
)
MOSFET = re.compile(r"onoise_total\.m\.(.+)\.msky130_fd_pr__\w+")
RESISTOR = re.compile(r"onoise_total_r\.(.+)\.(rbody|rhead)")
GENERATOR = re.compile(r"onoise_total(\.m\..+\.msky130_fd_pr__\w+\.\w+|_r\..+\.(rbody|rhead)_(thermal|1overf))")


def read_contributions(path):
    """(total, {device: integrated output noise in V rms}) from ngspice's print of the noise2 plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        named = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        try:
            values[named[1]] = float(named[2])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}, line {number}: not 'name = number': {line.strip()}") from None
    if "onoise_total" not in values:
        raise MeasureError(f"{path}: holds no onoise_total")

    # sum each device's generators, resistor heads into their bodies
    devices = {}
    for name, value in values.items():
        if not name.startswith("onoise_total") or name == "onoise_total" or GENERATOR.fullmatch(name):
            continue
        device = MOSFET.fullmatch(name) or RESISTOR.fullmatch(name)
        if not device:
            raise MeasureError(f"{path}: can't tell the device of {name}")
        devices[device[1]] = devices.get(device[1], 0.0) + value ** 2
    total = values["onoise_total"]
    if not devices or abs(sum(devices.values()) / total ** 2 - 1) > 1e-4:
        raise MeasureError(f"{path}: the devices' noise powers do not add up to onoise_total")
    print(f"plots: read {path}, {len(devices)} devices")
    return total, devices


def group_shares(total, devices):
    """Percent of the output noise power in each group; a device that no group takes is an error."""
    shares = dict.fromkeys((name for name, _ in GROUPS), 0.0)
    for device, power in devices.items():
        group = next((name for name, pattern in GROUPS if re.fullmatch(pattern, device)), None)
        if group is None:
            raise MeasureError(f"no group takes the device {device}")
        shares[group] += 100 * power / total ** 2
    return shares


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="the noise bench's run folder at one corner")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    label, view = common.run_conditions(folder)
    if view != "schematic":
        raise MeasureError(f"{folder}: tia_pair is {view}; run the noise bench with --schematic to keep device names")

    # read the densities and the contributions
    path = folder / "noise_density.data"
    table = common.read_table(path, 4)
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise MeasureError(f"{path}: the two frequency columns differ")
    # A sweep of 100 points a decade stops at its last point below 500 MHz, 489.8 MHz.
    common.check_span(table[:, 0], LOW_HZ, HIGH_HZ, path, slack=1 - 10 ** -0.01)
    total, devices = read_contributions(folder / "noise_contributions.txt")
    shares = group_shares(total, devices)
    for name, percent in shares.items():
        print(f"noise: {name}, {percent:.3g} %")

    fig, (density, bars) = common.figure(columns=2, gridspec_kw={"width_ratios": (1.1, 1)})

    # input-referred density, the output density over the gain from the photocurrent
    density.loglog(table[:, 0], table[:, 1] * 1e12, linewidth=1.2)
    density.set_xlim(table[0, 0], table[-1, 0])
    density.set_xlabel("Frequency (Hz)")
    density.set_ylabel("Input-referred noise (pA/sqrt(Hz))")
    density.set_title("Input-referred density", fontsize=9)
    density.grid(True, which="both", linewidth=0.4, alpha=0.5)

    # each group's share of the integrated output noise
    names = list(shares)[::-1]
    percents = [shares[name] for name in names]
    bars.barh(names, percents, color="C0")
    for row, percent in enumerate(percents):
        bars.text(percent + 0.5, row, f"{percent:.1f}" if percent >= 1 else f"{percent:.2g}", va="center", fontsize=6.5)
    bars.set_xlim(0, max(percents) * 1.25)
    bars.tick_params(axis="y", labelsize=7)
    bars.set_xlabel("Share of noise power (%)")
    bars.set_title(f"{total * 1e6:.0f} uV rms, {table[0, 0] / 1e3:.0f} kHz to {table[-1, 0] / 1e6:.0f} MHz", fontsize=9)

    fig.suptitle(f"Noise at {label}, dark, every block from its schematic", fontsize=10)
    source = "make plots: signoff sim signoff/gustia.toml noise --corner tt --schematic"
    common.save(fig, args.out, source, "python3 -m doc.plots.noise")
    return 0


if __name__ == "__main__":
    sys.exit(common.run(main))
