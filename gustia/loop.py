"""Loop gain by double injection"""

import argparse
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError, read_columns

# loop name: (figure, lowest frequency at which a falling crossing is judged)
LOOPS = {
    "tia_main": ("tia_pm_deg", 1e6),
    "tia_dummy": ("tia_pm_deg", 1e6),
    "offset": ("offset_pm_deg", 0.0),
}


def voltage_ratio(v_a, v_b):
    """Tv from the run with the series source: a drives, b is driven."""
    return -np.asarray(v_a) / np.asarray(v_b)


def current_ratio(i_source):
    """Ti from the run with the shunt source of 1 A into b.

    i_source is ngspice's i(Vt) for Vt written from b (plus) to a (minus), so the current from a to b is -i(Vt).
    """
    forward = -np.asarray(i_source)
    return -forward / (forward + 1)


def combine(tv, ti):
    """Middlebrook's combination of the two injections, positive at DC for negative feedback."""
    tv, ti = np.asarray(tv), np.asarray(ti)
    return (tv * ti - 1) / (tv + ti + 2)


def falling_crossings(frequency, gain):
    """[(frequency, margin in degrees)] wherever |T| falls through unity, interpolated on a log axis."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep's frequency must rise")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("the loop gain holds a zero or a value that is not finite")
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for index in np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0)):
        share = level[index] / (level[index] - level[index + 1])
        log_frequency = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margin = (180 + angle + 180) % 360 - 180
        found.append((10 ** log_frequency, margin))
    return found


def phase_margin(frequency, gain, lowest=0.0):
    """(margin, frequency) of the smallest margin among falling crossings at or above lowest."""
    judged = [(margin, where) for where, margin in falling_crossings(frequency, gain) if where >= lowest]
    if not judged:
        raise MeasureError(f"|T| never falls through unity above {lowest:g} Hz")
    return min(judged)


def loop_gain(folder, name):
    """T of one loop from its two runs, <name>_tv.data (v(a), v(b)) and <name>_ti.data (i(Vt))."""
    voltages = read_columns(Path(folder) / f"{name}_tv.data", 6)
    currents = read_columns(Path(folder) / f"{name}_ti.data", 3)
    frequency = voltages[:, 0]
    if currents.shape[0] != frequency.size or not np.allclose(currents[:, 0], frequency, rtol=1e-9):
        raise MeasureError(f"{name}: the two runs were swept at different frequencies")
    tv = voltage_ratio(voltages[:, 1] + 1j * voltages[:, 2], voltages[:, 4] + 1j * voltages[:, 5])
    ti = current_ratio(currents[:, 1] + 1j * currents[:, 2])
    return frequency, combine(tv, ti)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="run folder holding <loop>_tv.data and <loop>_ti.data")
    args = parser.parse_args(argv)
    for name, (figure, lowest) in LOOPS.items():
        try:
            frequency, gain = loop_gain(args.dir, name)
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        try:
            margin, where = phase_margin(frequency, gain, lowest)
        except MeasureError as error:
            print(f"loop: {name}: {error}, so it has no phase margin")
            print(f"{figure} = failed")
            continue
        print(f"loop: {name}: |T| falls through unity at {where / 1e6:.6g} MHz, DC gain {20 * np.log10(abs(gain[0])):.1f} dB")
        print(f"{figure} = {margin:.4f}")
        print(f"{name}_unity_mhz = {where / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
