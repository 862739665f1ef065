"""Real-number model: fit from the blocks, run in Verilator, measure"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import prbs
from .eye import eye_opening, eye_percent
from .model_decks import decks
from .waveform import MeasureError, read_columns

BINARY = "build/model/Vgustia_model"
MIDBAND = 10e6
# Fit the fast blocks up to about twice the bandwidth, where the -3 dB point is decided.
FIT_TOP = 1.5e9
NOISE_BAND = (1e3, 500e6)
STEP = 1e-6
SETTLE_AVERAGE = 25.2e-6
SETTLE_TOLERANCE = 1e-3
LONG_PERIODS = 110
EYE_CURRENTS = (10e-6, 50e-6)
NOISE_SEED = 1


# Reading ngspice's wrdata

def read_complex(path, count):
    """(frequency, [count complex vectors]) from wrdata of real and imaginary parts in pairs."""
    table = read_columns(path, 4 * count)
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequency must be positive and rise")
    vectors = [table[:, 4 * k + 1] + 1j * table[:, 4 * k + 3] for k in range(count)]
    return frequency, vectors


def read_sweep(path, count):
    """(swept value, [count real vectors]) from wrdata of real vectors."""
    table = read_columns(path, 2 * count)
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


# Fits of the block responses

def value_at(frequency, response, at):
    """The complex response at one frequency, interpolated on a log axis."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.3g} Hz is outside the sweep, {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    x = np.log(frequency)
    return np.interp(np.log(at), x, response.real) + 1j * np.interp(np.log(at), x, response.imag)


def biquad(frequency, gain, f0, q):
    x = np.asarray(frequency) / f0
    return gain / (1 - x**2 + 1j * x / q)


def single_pole(frequency, gain, fp):
    return gain / (1 + 1j * np.asarray(frequency) / fp)


def integrator(frequency, dc_gain, unity, fp):
    """A leaky integrator behind a pole: dc_gain / (1 + j f dc_gain / unity) / (1 + j f / fp)."""
    jf = 1j * np.asarray(frequency)
    return dc_gain / (1 + jf * dc_gain / unity) / (1 + jf / fp)


def fit_log(model, frequency, response, start, fmin, fmax):
    """Least-squares fit of the complex log of response between fmin and fmax; start is a list of positive guesses."""
    band = (frequency >= fmin) & (frequency <= fmax)
    if band.sum() < len(start) + 2:
        raise MeasureError(f"too few points between {fmin:.3g} and {fmax:.3g} Hz to fit")
    f, h = frequency[band], response[band]
    if np.any(h == 0) or not np.all(np.isfinite(h)):
        raise MeasureError("the response to fit holds a zero or a value that is not finite")

    def residual(logs):
        error = np.log(model(f, *np.exp(logs)) / h)
        return np.concatenate([error.real, np.angle(np.exp(1j * error.imag))])

    result = least_squares(residual, np.log(start), method="lm")
    if not result.success:
        raise MeasureError(f"the fit did not converge: {result.message}")
    worst = np.max(np.abs(residual(result.x)))
    return np.exp(result.x), worst


def fit_tanh(x, y):
    """(slope, limit) of y = limit * tanh(slope * x / limit), both positive whichever sign the slope has."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    centre = np.argmin(np.abs(x))
    if x.size < 5 or centre in (0, x.size - 1):
        raise MeasureError("the sweep must hold zero inside it and at least five points")
    slope_guess = abs((y[centre + 1] - y[centre - 1]) / (x[centre + 1] - x[centre - 1]))
    limit_guess = np.max(np.abs(y))
    if slope_guess == 0 or limit_guess == 0:
        raise MeasureError("the sweep is flat")

    # fit the rising form, whichever way the block turns
    sign = np.sign((y[centre + 1] - y[centre - 1]) / (x[centre + 1] - x[centre - 1]))

    def residual(logs):
        slope, limit = np.exp(logs)
        return (limit * np.tanh(slope * x / limit) - sign * y) / limit_guess

    result = least_squares(residual, np.log([slope_guess, limit_guess]), method="lm")
    if not result.success:
        raise MeasureError(f"the tanh fit did not converge: {result.message}")
    return tuple(np.exp(result.x))


def bandwidth(frequency, response, midband=MIDBAND):
    """The -3 dB frequency below the midband value: the last falling crossing, as the ac bench reads it."""
    magnitude = np.abs(response)
    reference = abs(value_at(frequency, response, midband)) / np.sqrt(2)
    above = magnitude >= reference
    falls = np.where(above[:-1] & ~above[1:] & (frequency[:-1] >= midband))[0]
    if falls.size == 0:
        raise MeasureError("the response never falls 3 dB below its midband value")
    k = falls[-1]
    x = np.log(frequency[k:k + 2])
    return float(np.exp(np.interp(reference, magnitude[k:k + 2][::-1], x[::-1])))


# Parameters of the model

def fit_parameters(folder):
    """{name: value} of the model, from the three fit runs' data in folder."""
    folder = Path(folder)
    frequency, (tia, out, vint) = read_complex(folder / "small_signal.data", 3)
    postamp = out / tia
    loop = vint / out

    (tia_z0, tia_f0, tia_q), tia_error = fit_log(biquad, frequency, tia, [abs(tia[0]), 1e9, 0.6], 1e6, FIT_TOP)
    (pa_gain, pa_fp), pa_error = fit_log(single_pole, frequency, postamp, [abs(postamp[0]), 2e9], 1e6, FIT_TOP)
    (loop_gain, loop_unity, ota_fp), loop_error = fit_log(integrator, frequency, loop,
                                                          [abs(loop[0]), 3e4, 2e5], 100, 1e5)
    for name, error in (("TIA", tia_error), ("post-amplifier", pa_error), ("offset loop", loop_error)):
        if error > 0.25:
            raise MeasureError(f"the {name} fit misses its data by {error:.2f} in log")

    swing, (tia_swept,) = read_sweep(folder / "injection.data", 1)
    inj_gm, inj_range = fit_tanh(swing, tia_swept / tia_z0)
    current, (tia_driven, out_driven, ota_current) = read_sweep(folder / "limits.data", 3)
    _, out_limit = fit_tanh(tia_driven, out_driven)
    ota_gm, ota_imax = fit_tanh(out_driven, ota_current)

    # loop_unity is gm / (2 pi Cint), and loop_gain is gm / go
    cint = ota_gm / (2 * np.pi * loop_unity)
    return {
        "tia_z0": tia_z0, "tia_f0": tia_f0, "tia_q": tia_q,
        "pa_gain": pa_gain, "pa_fp": pa_fp, "out_limit": out_limit,
        "inj_gm": inj_gm, "inj_range": inj_range,
        "ota_gm": ota_gm, "ota_imax": ota_imax, "ota_go": ota_gm / loop_gain, "ota_fp": ota_fp,
        "cint": cint,
    }


def linear_response(parameters, frequency):
    """The model's small-signal transimpedance with the offset loop left out."""
    return (biquad(frequency, parameters["tia_z0"], parameters["tia_f0"], parameters["tia_q"])
            * single_pole(frequency, parameters["pa_gain"], parameters["pa_fp"]))


def loop_unity_hz(parameters):
    """Where the offset loop's gain falls through unity: inj_gm z0 A gm / (2 pi Cint)."""
    return (parameters["inj_gm"] * parameters["tia_z0"] * parameters["pa_gain"] * parameters["ota_gm"]
            / (2 * np.pi * parameters["cint"]))


def noise_per_sample(parameters, input_noise, dt):
    """Standard deviation of the white input samples that give input_noise (A rms to 500 MHz) through the model."""
    frequency = np.geomspace(NOISE_BAND[0], NOISE_BAND[1], 4000)
    shape = np.abs(linear_response(parameters, frequency) / linear_response(parameters, [MIDBAND])[0]) ** 2
    band = np.trapezoid(shape, frequency)
    density = input_noise**2 / band
    return float(np.sqrt(density / (2 * dt)))


# Measurements on the model's output

def step_bandwidth(time, volts, dt):
    """The -3 dB frequency of the response to a step at time[0], from its impulse response."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.size < 100 or not np.allclose(np.diff(time), dt, rtol=1e-3):
        raise MeasureError("the step response must be sampled at every step")
    impulse = np.diff(volts, prepend=volts[0])
    frequency = np.geomspace(1e6, 20e9, 800)
    response = np.exp(-2j * np.pi * np.outer(frequency, time - time[0])) @ impulse
    return bandwidth(frequency, response)


def settle_time(time, volts, period, final_periods=5, tolerance=SETTLE_TOLERANCE):
    """Time after which the output's average over each pattern period stays within tolerance of its final value.

    The samples must be evenly spaced with a whole number of them in a period, so that every period's average
    sees the pattern at the same phases.
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    spacing = np.diff(time)
    if spacing.size == 0 or not np.allclose(spacing, spacing.mean(), rtol=1e-3):
        raise MeasureError("the samples must be evenly spaced")
    per_period = period / spacing.mean()
    if abs(per_period - round(per_period)) > 1e-3:
        raise MeasureError(f"a period holds {per_period:.4f} samples, not a whole number")
    per_period = int(round(per_period))
    count = volts.size // per_period
    if count < final_periods + 2:
        raise MeasureError(f"the run holds {count} pattern periods, too few to judge settling")
    averages = volts[:count * per_period].reshape(count, per_period).mean(axis=1)
    final = averages[-final_periods:].mean()
    outside = np.where(np.abs(averages - final) > tolerance)[0]
    if outside.size and outside[-1] >= count - final_periods:
        raise MeasureError("the output has not settled by the end of the run")
    return float((outside[-1] + 1) * period) if outside.size else 0.0


# Running ngspice and the model

def run(command, folder, log_name):
    """Run a command in folder, keep its output in log_name, and fail on a non-zero exit or an error line."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (Path(folder) / log_name).write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{' '.join(command[:2])} failed (exit {result.returncode}); see {Path(folder) / log_name}"
                           + (f": {errors[0]}" if errors else ""))
    return result.stdout


def write_run(path, parameters, settings):
    lines = ["# model parameters, fitted from the blocks"]
    lines += [f"{name} {value:.9e}" for name, value in parameters.items()]
    lines += ["# run settings"] + [f"{name} {value:.9e}" for name, value in settings.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def write_pwl(path, times, currents):
    Path(path).write_text("".join(f"{t:.12e} {i:.9e}\n" for t, i in zip(times, currents)))


def run_model(folder, name, parameters, settings, times, currents, root):
    """Write the run's files, run the binary, and return its (time, v_out, vd, i_pd) columns."""
    folder = Path(folder)
    write_run(folder / f"{name}.run", parameters, settings)
    write_pwl(folder / f"{name}.pwl", times, currents)
    run([str(Path(root) / BINARY), f"+run={name}.run", f"+pwl={name}.pwl", f"+out={name}.out"], folder, f"{name}.log")
    table = read_columns(folder / f"{name}.out", 4)
    return table.T


def prbs_points(peak_to_peak, periods):
    """PWL points of the PRBS7 pattern with its average held through the lead-in, as the transistor bench plays it."""
    bits = prbs.sequence()
    times, shares = prbs.points(bits, periods)
    return times, shares * peak_to_peak, bits


def injection_for(parameters, current):
    """The integrator state that nulls a constant photocurrent."""
    share = current / parameters["inj_range"]
    if not -1 < share < 1:
        raise MeasureError(f"{current * 1e6:.1f} uA is beyond the injection range")
    return float(np.arctanh(share) * parameters["inj_range"] / parameters["inj_gm"])


def printed_value(output, name, run):
    """The value of the one line 'name = value' that an ngspice run printed."""
    lines = [line for line in output.splitlines() if line.startswith(name)]
    if len(lines) != 1:
        raise MeasureError(f"the {run} run printed no {name}")
    return float(lines[0].split("=")[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    root = Path.cwd().resolve()
    try:
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not (arguments.dir and header and netlist):
            raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        folder = Path(arguments.dir)

        # simulate the blocks and the front end
        outputs = {}
        for name, text in decks(header, netlist, root).items():
            (folder / f"{name}.sp").write_text(text)
            print(f"model: running {name}.sp", file=sys.stderr)
            outputs[name] = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")
        output_noise = printed_value(outputs["front_end"], "output_noise_v", "front-end")
        pd_state = printed_value(outputs["powered_down"], "pd_state_v", "powered-down")

        # fit the model and read the transistors' figures
        parameters = fit_parameters(folder)
        frequency, (front_end,) = read_complex(folder / "front_end.data", 1)
        bw_transistors = bandwidth(frequency, front_end)
        input_noise = output_noise / abs(value_at(frequency, front_end, MIDBAND))
        for name, value in parameters.items():
            print(f"model_{name} = {value:.6e}")

        # build the model once; make does nothing when it is up to date
        run(["make", "-s", BINARY], root, str(folder / "make.log"))

        # bandwidth from a small step; a whole number of steps in a unit interval
        unit = prbs.UNIT_INTERVAL
        dt = unit / 320
        settings = {"dt": dt, "t_stop": 100e-9, "vd0": 0.0, "seed": NOISE_SEED, "t_record": 2e-9,
                    "t_sample": dt}
        model = dict(parameters, noise_rms=0.0)
        time, volts, _, _ = run_model(folder, "step", model, settings, [0, 2e-9, 2e-9 + dt], [0, 0, STEP], root)
        bw_model = step_bandwidth(time, volts, dt)
        bw_error = 100 * abs(bw_model - bw_transistors) / bw_transistors
        print(f"bw_transistors_mhz = {bw_transistors / 1e6:.6g}")
        print(f"bw_model_mhz = {bw_model / 1e6:.6g}")
        print(f"bw_error_pct = {bw_error:.6g}")
        print(f"loop_unity_khz = {loop_unity_hz(parameters) / 1e3:.6g}")
        print(f"input_noise_na = {input_noise * 1e9:.6g}")

        # long PRBS7 eyes with noise, from the settled state
        model = dict(parameters, noise_rms=noise_per_sample(parameters, input_noise, dt))
        for current in EYE_CURRENTS:
            times, currents, bits = prbs_points(current, LONG_PERIODS)
            vd0 = injection_for(parameters, currents[0])
            stop = prbs.stop_time(LONG_PERIODS)
            settings = {"dt": dt, "t_stop": stop + unit, "vd0": vd0, "seed": NOISE_SEED, "t_record": 0.0,
                        "t_sample": unit / 20}
            name = f"eye_{current * 1e6:.0f}ua"
            time, volts, _, _ = run_model(folder, name, model, settings, times, currents, root)
            start = prbs.LEAD_IN + prbs.LENGTH * unit
            opening, _ = eye_opening(time, volts, bits, prbs.LEAD_IN, unit, start, stop)
            print(f"eye_pct = {eye_percent(opening, current):.6g}")

        # settling with data at 25 uA average after power-up, from a discharged Cint, and
        # after PD falls, from the Cint voltage that power-down leaves
        print(f"pd_state_mv = {pd_state * 1e3:.6g}")
        dt = unit / 160
        periods = 600
        times, currents, _ = prbs_points(SETTLE_AVERAGE * prbs.LENGTH / prbs.ONES, periods)
        for name, figure, vd0 in (("settle", "settle_us", 0.0), ("wake", "wake_settle_us", pd_state)):
            settings = {"dt": dt, "t_stop": prbs.stop_time(periods), "vd0": vd0, "seed": NOISE_SEED,
                        "t_record": 0.0, "t_sample": unit / 2}
            time, volts, _, _ = run_model(folder, name, dict(model, noise_rms=0.0), settings, times, currents, root)
            try:
                print(f"{figure} = {settle_time(time, volts, prbs.LENGTH * unit) * 1e6:.6g}")
            except MeasureError as error:
                print(f"{name}: no figure, {error}")
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
