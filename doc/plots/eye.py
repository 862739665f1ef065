"""PRBS7 eye of the front end"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.collections import LineCollection

from doc.plots import common
from gustia import eye, prbs
from gustia.waveform import MeasureError

POINTS_PER_TRACE = 512


def plot_eye(time, volts, unit_interval, start, title, ax, stop=None):
    """Fold volts on two unit intervals and draw one trace from every unit interval after start.

    Time start falls at the left edge. Traces run until stop (the waveform's end by default). Returns the number
    of traces drawn.
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    stop = time[-1] if stop is None else stop
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform's time must rise")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the waveform covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, not "
                           f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    count = int(np.floor((stop - start) / unit_interval + 1e-9)) - 1
    if count < 1:
        raise MeasureError(f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns holds under two unit intervals")

    # cut one trace for every unit interval
    phase = np.linspace(0, 2 * unit_interval, POINTS_PER_TRACE)
    traces = [np.column_stack((phase / unit_interval, 1e3 * np.interp(start + k * unit_interval + phase, time, volts)))
              for k in range(count)]
    ax.add_collection(LineCollection(traces, linewidths=0.6, colors="C0", alpha=0.3))

    levels = np.concatenate([trace[:, 1] for trace in traces])
    margin = 0.08 * (levels.max() - levels.min())
    ax.set_xlim(0, 2)
    ax.set_ylim(levels.min() - margin, levels.max() + margin)
    ax.set_xlabel("Time (UI)")
    ax.set_ylabel("OUTP - OUTN (mV)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, linewidth=0.4, alpha=0.5)
    return count


def crossing_start(time, volts, unit_interval, after):
    """The first time from after on at the waveform's mean phase of crossing 0 V, so that crossings fall on whole UI."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    inside = time >= after
    time, volts = time[inside], volts[inside]
    edge = np.nonzero(np.signbit(volts[1:]) != np.signbit(volts[:-1]))[0]
    if edge.size == 0:
        raise MeasureError(f"the waveform does not cross 0 V after {after * 1e9:.3f} ns")
    crossings = time[edge] - volts[edge] * (time[edge + 1] - time[edge]) / (volts[edge + 1] - volts[edge])

    # average the phase on the unit circle, because it wraps at 1 UI
    phase = np.angle(np.mean(np.exp(2j * np.pi * crossings / unit_interval))) / (2 * np.pi) * unit_interval
    return after + (phase - after) % unit_interval


def read_runs(folder, prefix="prbs", suffix=".data"):
    """(peak-to-peak current in A, path) of each <prefix>_<N>ua<suffix> file, by rising current."""
    runs = []
    for path in Path(folder).glob(f"{prefix}_*ua{suffix}"):
        named = re.fullmatch(rf"{prefix}_(\d+(?:\.\d+)?)ua{re.escape(suffix)}", path.name)
        if not named:
            raise MeasureError(f"{path.name} does not name its peak-to-peak current in uA")
        runs.append((float(named[1]) * 1e-6, path))
    if not runs:
        raise MeasureError(f"no {prefix}_*ua{suffix} file in {folder}")
    return sorted(runs)


def measured_panel(ax, time, volts, window, title_for):
    """Measure the eye as gustia.eye does, put the crossings at whole UI and draw it.

    title_for(opening) gives the panel's title. Returns (opening, delay, traces drawn).
    """
    start, stop = window
    opening, delay = eye.eye_opening(time, volts, prbs.sequence(), prbs.LEAD_IN, prbs.UNIT_INTERVAL, start, stop)
    first = crossing_start(time, volts, prbs.UNIT_INTERVAL, start)
    count = plot_eye(time, volts, prbs.UNIT_INTERVAL, first, title_for(opening), ax, stop=stop)
    return opening, delay, count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="the prbs bench's run folder at one corner")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    label, view = common.run_conditions(folder)
    runs = read_runs(folder)
    fig, panels = common.figure(columns=len(runs), squeeze=False)

    for (peak_to_peak, path), ax in zip(runs, panels[0]):
        table = common.read_table(path, 2)
        opening, delay, count = measured_panel(
            ax, table[:, 0], table[:, 1], prbs.window(),
            lambda opening: f"{peak_to_peak * 1e6:g} uA peak to peak, opening {opening * 1e3:.1f} mV")
        print(f"eye: {path.name}, {count} traces, opening {opening * 1e3:.2f} mV at {delay * 1e12:.0f} ps")

    fig.suptitle(f"PRBS7 at {prbs.BIT_RATE / 1e6:.2f} Mb/s, {label}, tia_pair {view}", fontsize=10)
    source = f"make plots: signoff sim signoff/gustia.toml prbs --corner {folder.name}"
    common.save(fig, args.out, source, "python3 -m doc.plots.eye")
    return 0


if __name__ == "__main__":
    sys.exit(common.run(main))
