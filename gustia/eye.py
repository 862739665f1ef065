"""PRBS7 eye opening of the front end"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import prbs
from .waveform import MeasureError, read_columns

SWING_OHMS = 1995.0  # 66 dBOhm
PHASES_PER_UI = 64
LONGEST_DELAY_UI = 3


def eye_opening(time, volts, bits, first_edge, unit_interval, start, stop, longest_delay_ui=LONGEST_DELAY_UI):
    """(opening, delay): the vertical opening about 0 V at the best sampling delay.

    Bit k of the repeated pattern starts at first_edge + k * unit_interval. For each delay, every bit whose
    sample lies inside [start, stop] is sampled, and the opening is twice the smaller of the lowest '1'
    sample and the negated highest '0' sample. It is negative where the eye is shut.
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform's time must rise")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the waveform covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, not the window "
                           f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    best = (-np.inf, None)
    for step in range(longest_delay_ui * PHASES_PER_UI):
        delay = step * unit_interval / PHASES_PER_UI
        first = int(np.ceil((start - first_edge - delay) / unit_interval - 1e-9))
        last = int(np.floor((stop - first_edge - delay) / unit_interval + 1e-9))
        index = np.arange(max(first, 0), last + 1)
        sample_times = first_edge + index * unit_interval + delay
        sample_times = sample_times[sample_times <= time[-1]]
        index = index[:sample_times.size]
        levels = np.interp(sample_times, time, volts)
        pattern = bits[index % bits.size]
        if pattern.min() == pattern.max():
            continue
        opening = 2 * min(levels[pattern == 1].min(), -levels[pattern == 0].max())
        if opening > best[0]:
            best = (opening, delay)
    if best[1] is None:
        raise MeasureError("no sampling delay saw both a '1' and a '0'")
    return best


def eye_percent(opening, peak_to_peak):
    """Opening as a share of the swing that exactly 66 dBOhm gives."""
    if peak_to_peak <= 0:
        raise MeasureError(f"the peak-to-peak current must be positive, not {peak_to_peak}")
    return 100 * opening / (peak_to_peak * SWING_OHMS)


def window_mean(time, volts, start, stop):
    """Time average over [start, stop]."""
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(np.interp(grid, time, volts)))


def measure_file(path, peak_to_peak, bits=None):
    table = read_columns(path, 2)
    bits = prbs.sequence() if bits is None else bits
    start, stop = prbs.window()
    opening, delay = eye_opening(table[:, 0], table[:, 1], bits, prbs.LEAD_IN, prbs.UNIT_INTERVAL, start, stop)
    return eye_percent(opening, peak_to_peak), delay, window_mean(table[:, 0], table[:, 1], start, stop)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="run folder holding prbs_<Ipp>ua.data files")
    args = parser.parse_args(argv)
    files = sorted(Path(args.dir).glob("prbs_*ua.data"))
    if not files:
        print(f"error: no prbs_*ua.data file in {args.dir}", file=sys.stderr)
        return 1
    for path in files:
        named = re.fullmatch(r"prbs_(\d+(?:\.\d+)?)ua\.data", path.name)
        if not named:
            print(f"error: {path.name} does not name its peak-to-peak current in uA", file=sys.stderr)
            return 1
        peak_to_peak = float(named[1]) * 1e-6
        try:
            percent, delay, mean = measure_file(path, peak_to_peak)
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"eye: {path.name}, Ipp {peak_to_peak * 1e6:g} uA, best delay {delay * 1e12:.0f} ps")
        print(f"eye_pct = {percent:.4f}")
        print(f"mean_mv = {mean * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
