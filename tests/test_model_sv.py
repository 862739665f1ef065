"""Real-number model of the front end, built by Verilator"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "Vgustia_model"

# a front end near gustia's, loop off and no noise unless a test turns them on
BASE = {
    "tia_z0": 2000.0,
    "tia_f0": 700e6,
    "tia_q": 0.7071,
    "pa_gain": 2.8,
    "pa_fp": 3e9,
    "out_limit": 0.4,
    "inj_gm": 2e-4,
    "inj_range": 100e-6,
    "ota_gm": 0.0,
    "ota_imax": 5e-6,
    "ota_go": 1e-8,
    "ota_fp": 5e6,
    "cint": 12.7e-12,
    "noise_rms": 0.0,
    "dt": 5e-12,
    "t_stop": 10e-9,
    "vd0": 0.0,
    "seed": 1,
    "t_record": 0.0,
    "t_sample": 5e-12,
}


@pytest.fixture(scope="module")
def model():
    print(f"building {BINARY.relative_to(ROOT)}")
    subprocess.run(["make", "-C", str(ROOT), "build/model/Vgustia_model"], check=True)
    return BINARY


def write_run(path, settings):
    path.write_text("".join(f"{name} {float(value):.17g}\n" for name, value in settings.items()))


def write_pwl(path, times, currents):
    path.write_text("".join(f"{time:.17g} {current:.17g}\n" for time, current in zip(times, currents)))


def run_model(model, folder, name, times, currents, **changes):
    """Run the model and return its samples as columns t, v_out, vd, i_pd."""
    settings = {**BASE, **changes}
    run, pwl, out = folder / f"{name}.run", folder / f"{name}.pwl", folder / f"{name}.out"
    write_run(run, settings)
    write_pwl(pwl, times, currents)
    result = subprocess.run(
        [str(model), f"+run={run}", f"+pwl={pwl}", f"+out={out}", "+verilator+quiet"],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    samples = np.loadtxt(out, ndmin=2)
    print(f"{name}: {len(samples)} samples to {settings['t_stop']:g} s")
    return samples.T


def step_at(time, current):
    return [0.0, time, time], [0.0, 0.0, current]


def tia_step(q, w0, t):
    """Closed-form unit step response of w0^2 / (s^2 + s w0/q + w0^2)."""
    alpha = w0 / (2 * q)
    beta2 = w0 ** 2 - alpha ** 2
    if beta2 > 0:
        beta = np.sqrt(beta2)
        return 1 - np.exp(-alpha * t) * (np.cos(beta * t) + alpha / beta * np.sin(beta * t))
    if beta2 == 0:
        return 1 - (1 + alpha * t) * np.exp(-alpha * t)
    gamma = np.sqrt(-beta2)
    return 1 - np.exp(-alpha * t) * (np.cosh(gamma * t) + alpha / gamma * np.sinh(gamma * t))


def response(frequency, settings):
    """Small-signal transimpedance of the TIA pair and the post-amplifier, loop off."""
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * settings["tia_f0"]
    tia = settings["tia_z0"] * w0 ** 2 / (s ** 2 + s * w0 / settings["tia_q"] + w0 ** 2)
    return tia * settings["pa_gain"] / (1 + s / (2 * np.pi * settings["pa_fp"]))


def bandwidth(settings):
    """-3 dB frequency of response(), by bisection."""
    low, high = 1e3, 1e12
    target = abs(response(0.0, settings)) / np.sqrt(2)
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(response(middle, settings)) > target else (low, middle)
    return low


def test_small_step_settles_at_the_midband_transimpedance(model, tmp_path):
    step = 1e-6
    t, v_out, vd, i_pd = run_model(model, tmp_path, "step", *step_at(1e-9, step))
    expected = BASE["tia_z0"] * BASE["pa_gain"] * step
    assert abs(v_out[t < 1e-9]).max() == 0
    assert v_out[-1] > 0
    assert v_out[-1] == pytest.approx(expected, rel=5e-3)
    assert i_pd[-1] == step


# Put the post-amplifier's pole far above 1/dt, so that it only delays the TIA by one step, and its limit far
# above the swing. The model holds i_pd over each step, so its step response is exact from the first step at
# the new current.
LINEAR_TIA = {"pa_fp": 1e15, "out_limit": 1e3, "dt": 1e-12, "t_sample": 1e-12}


def test_pwl_is_interpolated_and_samples_fall_on_the_nearest_step(model, tmp_path):
    times, currents = [1e-9, 3e-9, 4e-9], [1e-6, 5e-6, 2e-6]
    t_record, t_sample, t_stop = 0.2512e-9, 0.1e-9, 6e-9
    t, _, _, i_pd = run_model(
        model, tmp_path, "pwl", times, currents, t_record=t_record, t_sample=t_sample, t_stop=t_stop
    )
    nominal = t_record + t_sample * np.arange(len(t))
    print(f"pwl: {len(t)} samples, furthest {abs(t - nominal).max() * 1e12:.2f} ps from the sample time")
    assert len(t) == int((t_stop - t_record) / t_sample) + 1
    assert abs(t - nominal).max() <= BASE["dt"] / 2
    assert np.allclose(t / BASE["dt"], np.round(t / BASE["dt"]), rtol=0, atol=1e-6)
    assert np.allclose(i_pd, np.interp(t, times, currents), rtol=1e-9, atol=0)


@pytest.mark.parametrize("q", [0.3, 0.5, 0.7071, 1.0, 3.0])
def test_tia_step_response_matches_closed_form(model, tmp_path, q):
    step = 1e-6
    t, v_out, _, i_pd = run_model(model, tmp_path, f"tia_q{q}", *step_at(1e-9, step), tia_q=q, t_stop=6e-9,
                                  **LINEAR_TIA)
    start = t[np.argmax(i_pd == step)] + LINEAR_TIA["dt"]
    final = BASE["tia_z0"] * BASE["pa_gain"] * step
    expected = final * tia_step(q, 2 * np.pi * BASE["tia_f0"], np.maximum(t - start, 0))
    error = abs(v_out - expected).max() / final
    print(f"tia_q {q}: largest error {error:.2e} of the final value")
    assert error < 1e-6


@pytest.mark.parametrize("q", [0.9, 2.0])
def test_tia_overshoot_and_peak_time_match_q_and_f0(model, tmp_path, q):
    step = 1e-6
    t, v_out, _, i_pd = run_model(model, tmp_path, f"overshoot_q{q}", *step_at(1e-9, step), tia_q=q, t_stop=8e-9,
                                  **LINEAR_TIA)
    start = t[np.argmax(i_pd == step)] + LINEAR_TIA["dt"]
    final = BASE["tia_z0"] * BASE["pa_gain"] * step
    damping = 1 / (2 * q)
    overshoot = np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))
    peak_time = np.pi / (2 * np.pi * BASE["tia_f0"] * np.sqrt(1 - damping ** 2))
    peak = np.argmax(v_out)
    print(f"tia_q {q}: overshoot {v_out[peak] / final - 1:.4f} against {overshoot:.4f}")
    assert v_out[peak] / final - 1 == pytest.approx(overshoot, rel=5e-3)
    assert t[peak] - start == pytest.approx(peak_time, rel=2e-3)


@pytest.mark.parametrize("tia_f0, pa_fp", [(700e6, 3e9), (3e9, 1e9)])
def test_sine_gain_matches_the_bandwidth_at_5_ps(model, tmp_path, tia_f0, pa_fp):
    settings = {**BASE, "tia_f0": tia_f0, "pa_fp": pa_fp}
    amplitude, dt = 1e-6, BASE["dt"]
    for frequency in (bandwidth(settings), 3e9):
        periods = np.ceil(frequency * 20e-9)
        t_stop = periods / frequency
        times = np.arange(0, t_stop + dt / 2, dt)
        t, v_out, _, _ = run_model(
            model, tmp_path, f"sine{frequency:.4g}", times, amplitude * np.sin(2 * np.pi * frequency * times),
            tia_f0=tia_f0, pa_fp=pa_fp, t_stop=t_stop,
        )

        # fit the last half, a whole number of periods
        last = t >= (periods - np.floor(periods / 2)) / frequency - dt / 2
        basis = np.column_stack([np.sin(2 * np.pi * frequency * t[last]), np.cos(2 * np.pi * frequency * t[last])])
        fitted = np.hypot(*np.linalg.lstsq(basis, v_out[last], rcond=None)[0])
        expected = abs(response(frequency, settings)) * amplitude
        print(f"{frequency / 1e6:.1f} MHz: gain {fitted / expected:.5f} of the closed form")
        assert fitted == pytest.approx(expected, rel=2e-3)


def test_offset_loop_nulls_a_constant_current(model, tmp_path):
    current = 30e-6
    t, v_out, vd, _ = run_model(
        model, tmp_path, "null", [0.0], [current], ota_gm=50e-6, dt=10e-12, t_stop=5e-6, t_sample=10e-9
    )
    expected_vd = BASE["inj_range"] * np.arctanh(current / BASE["inj_range"]) / BASE["inj_gm"]
    print(f"null: v_out {v_out[0]:.4f} V at start, {v_out[-1] * 1e3:.4f} mV at the end, vd {vd[-1]:.5f} V")
    assert v_out[0] > 0.1
    assert abs(v_out[-1]) < 1e-3
    assert vd[-1] == pytest.approx(expected_vd, rel=1e-2)


def test_filters_start_at_rest_for_the_first_current_and_vd0(model, tmp_path):
    current, vd0 = 10e-6, 0.1
    # Take the integrator's leak away too, because it would move vd by about 0.4 uV in this run.
    t, v_out, vd, _ = run_model(model, tmp_path, "start", [0.0], [current], vd0=vd0, ota_go=0.0, t_stop=5e-9)
    injected = BASE["inj_range"] * np.tanh(BASE["inj_gm"] * vd0 / BASE["inj_range"])
    expected = BASE["out_limit"] * np.tanh(
        BASE["pa_gain"] * BASE["tia_z0"] * (current - injected) / BASE["out_limit"])
    print(f"start: v_out {v_out[0]:.6f} V against {expected:.6f} V, moves {np.ptp(v_out):.2e} V")
    assert v_out[0] == pytest.approx(expected, rel=1e-9)
    assert np.ptp(v_out) < 1e-12
    assert np.all(vd == vd0)


def test_settled_loop_has_no_start_up_transient(model, tmp_path):
    current = 30e-6
    vd0 = BASE["inj_range"] * np.arctanh(current / BASE["inj_range"]) / BASE["inj_gm"]
    t, v_out, vd, _ = run_model(
        model, tmp_path, "settled", [0.0], [current], ota_gm=50e-6, ota_go=0.0, vd0=vd0, t_stop=2e-6,
        t_sample=1e-9,
    )
    print(f"settled: v_out within {abs(v_out).max():.2e} V, vd moves {np.ptp(vd):.2e} V")
    assert abs(v_out).max() < 1e-9
    assert np.ptp(vd) < 1e-9


def test_noise_is_seeded_white_and_scaled(model, tmp_path):
    # Poles far above 1/dt pass each noise sample straight to the output.
    noisy = {"noise_rms": 1e-7, "tia_f0": 1e14, "pa_fp": 1e14, "t_stop": 100e-9}
    first = run_model(model, tmp_path, "noise_seed1", [0.0], [0.0], seed=1, **noisy)[1]
    again = run_model(model, tmp_path, "noise_seed1_again", [0.0], [0.0], seed=1, **noisy)[1]
    other = run_model(model, tmp_path, "noise_seed2", [0.0], [0.0], seed=2, **noisy)[1]
    expected = noisy["noise_rms"] * BASE["tia_z0"] * BASE["pa_gain"]
    rms = np.sqrt(np.mean(first ** 2))
    neighbour = np.corrcoef(first[:-1], first[1:])[0, 1]
    across = np.corrcoef(first, other)[0, 1]
    print(f"noise: rms {rms / expected:.4f} of the expected, correlation {neighbour:.4f} to the next sample, "
          f"{across:.4f} to seed 2")
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert rms == pytest.approx(expected, rel=5e-2)
    assert abs(np.mean(first)) < 0.05 * expected
    assert abs(neighbour) < 0.05
    assert abs(across) < 0.05


@pytest.mark.parametrize("fault, message", [
    ("missing", "'tia_q' is missing"),
    ("garbled", "'2e3x' is not a number"),
    ("unknown", "unknown name 'tia_gain'"),
    ("no_pwl", "cannot open PWL file"),
])
def test_bad_input_stops_the_run(model, tmp_path, fault, message):
    settings = dict(BASE)
    if fault == "missing":
        del settings["tia_q"]
    if fault == "garbled":
        settings["tia_z0"] = "2e3x"
    if fault == "unknown":
        settings["tia_gain"] = 1.0
    run, pwl = tmp_path / "bad.run", tmp_path / "bad.pwl"
    run.write_text("".join(f"{name} {value}\n" for name, value in settings.items()))
    if fault != "no_pwl":
        write_pwl(pwl, *step_at(1e-9, 1e-6))
    result = subprocess.run(
        [str(model), f"+run={run}", f"+pwl={pwl}", f"+out={tmp_path / 'bad.out'}", "+verilator+quiet"],
        capture_output=True, text=True,
    )
    print(f"{fault}: exit {result.returncode}")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
