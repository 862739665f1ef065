"""Model fits and measurements"""

import numpy as np
import pytest

from gustia import model
from gustia.waveform import MeasureError

FREQUENCY = np.geomspace(10, 20e9, 1000)


def test_biquad_fit_known_answer():
    print("fitting a biquad of 2 kOhm, 1.2 GHz, Q 0.6")
    data = model.biquad(FREQUENCY, 2000, 1.2e9, 0.6)
    (gain, f0, q), error = model.fit_log(model.biquad, FREQUENCY, data, [1000, 3e9, 1.0], 1e6, 3e9)
    assert (gain, f0, q) == pytest.approx((2000, 1.2e9, 0.6), rel=1e-4)
    assert error < 1e-6


def test_integrator_fit_known_answer():
    print("fitting a leaky integrator of 1800, 30 kHz unity, pole at 200 kHz")
    data = model.integrator(FREQUENCY, 1800, 3e4, 2e5)
    (gain, unity, fp), _ = model.fit_log(model.integrator, FREQUENCY, data, [1000, 1e4, 5e5], 100, 1e5)
    assert (gain, unity, fp) == pytest.approx((1800, 3e4, 2e5), rel=1e-3)


def test_fit_rejects_a_flat_band():
    with pytest.raises(MeasureError, match="too few points"):
        model.fit_log(model.single_pole, FREQUENCY, model.single_pole(FREQUENCY, 3, 1e9), [1, 1e9], 1e6, 1.01e6)


@pytest.mark.parametrize("sign", [1, -1])
def test_tanh_fit_either_sign(sign):
    x = np.linspace(-0.4, 0.4, 81)
    y = sign * 60e-6 * np.tanh(2e-4 * x / 60e-6)
    slope, limit = model.fit_tanh(x, y)
    assert (slope, limit) == pytest.approx((2e-4, 60e-6), rel=1e-4)


def test_tanh_fit_needs_zero_inside():
    with pytest.raises(MeasureError, match="zero inside"):
        model.fit_tanh(np.linspace(0.1, 0.4, 10), np.linspace(0.1, 0.4, 10))


def test_bandwidth_of_a_pole_and_the_last_crossing():
    assert model.bandwidth(FREQUENCY, model.single_pole(FREQUENCY, 5, 700e6)) == pytest.approx(700e6, rel=2e-3)
    # a dip below -3 dB before the real roll-off must not be taken
    dip = model.single_pole(FREQUENCY, 5, 700e6) * (1 - 0.5 * np.exp(-((np.log(FREQUENCY / 100e6)) ** 2) / 0.01))
    assert model.bandwidth(FREQUENCY, dip) == pytest.approx(700e6, rel=2e-3)


def test_bandwidth_needs_a_roll_off():
    with pytest.raises(MeasureError, match="never falls"):
        model.bandwidth(FREQUENCY, np.full(FREQUENCY.size, 3.0 + 0j))


def test_step_bandwidth_of_a_pole():
    print("step response of a 500 MHz pole")
    dt = 5e-12
    time = np.arange(0, 50e-9, dt)
    volts = 1 - np.exp(-2 * np.pi * 500e6 * (time + dt))
    assert model.step_bandwidth(time, volts, dt) == pytest.approx(500e6, rel=0.01)


def test_settle_time_known_answer():
    period = 200e-9
    time = np.arange(0, 400 * period, period / 50)
    volts = 0.1 * np.exp(-time / 10e-6)
    # the period average falls within 1 mV once 0.1 exp(-t / 10 us) < 1 mV, near 46 us
    settle = model.settle_time(time, volts, period)
    assert settle == pytest.approx(10e-6 * np.log(100), abs=3 * period)
    assert model.settle_time(time, -volts, period) == pytest.approx(settle)


def test_settle_time_fails_when_still_moving():
    period = 200e-9
    time = np.arange(0, 40 * period, period / 50)
    with pytest.raises(MeasureError, match="not settled"):
        model.settle_time(time, 0.1 * np.exp(-time / 10e-6), period)


def test_noise_per_sample_in_a_flat_band():
    parameters = {"tia_z0": 1000, "tia_f0": 1e15, "tia_q": 0.5, "pa_gain": 2, "pa_fp": 1e15}
    band = model.NOISE_BAND[1] - model.NOISE_BAND[0]
    expected = 100e-9 * np.sqrt(1 / (2 * 5e-12 * band))
    assert model.noise_per_sample(parameters, 100e-9, 5e-12) == pytest.approx(expected, rel=1e-3)


def test_injection_state_and_its_range():
    parameters = {"inj_range": 60e-6, "inj_gm": 2e-4}
    vd = model.injection_for(parameters, 25e-6)
    assert 60e-6 * np.tanh(2e-4 * vd / 60e-6) == pytest.approx(25e-6)
    with pytest.raises(MeasureError, match="beyond"):
        model.injection_for(parameters, 70e-6)


def test_missing_and_garbled_data_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.read_complex(tmp_path / "absent.data", 1)
    (tmp_path / "bad.data").write_text("1e6 1 1e6 zero\n2e6 1 2e6 0\n")
    with pytest.raises(MeasureError):
        model.read_complex(tmp_path / "bad.data", 1)
    (tmp_path / "short.data").write_text("1e6 1 1e6 0\n2e6 1 2e6 0\n")
    with pytest.raises(MeasureError, match="columns"):
        model.read_complex(tmp_path / "short.data", 2)
