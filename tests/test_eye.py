"""Eye opening of PRBS7 waveforms"""

import numpy as np
import pytest

from gustia import eye, prbs
from gustia.waveform import MeasureError

IPP = 50e-6
FULL = IPP * eye.SWING_OHMS


def nrz(bits, high, low, delay_ui=0.7, step=5e-12):
    """Output that plays the repeated bits at two levels with linear 150 ps edges, after a delay."""
    times, shares = prbs.points(bits)
    grid = np.arange(0, prbs.stop_time() + 2 * step, step)
    share = np.interp(grid - delay_ui * prbs.UNIT_INTERVAL, times, shares)
    return grid, low + (high - low) * share


def opening_percent(time, volts, bits, peak_to_peak=IPP):
    start, stop = prbs.window()
    opening, _ = eye.eye_opening(time, volts, bits, prbs.LEAD_IN, prbs.UNIT_INTERVAL, start, stop)
    return eye.eye_percent(opening, peak_to_peak)


def write(path, time, volts):
    np.savetxt(path, np.column_stack([time, volts]))
    return path


def test_symmetric_eye_gives_its_swing():
    bits = prbs.sequence()
    time, volts = nrz(bits, 0.4 * FULL, -0.4 * FULL)
    assert opening_percent(time, volts, bits) == pytest.approx(80, abs=0.5)


def test_peak_to_peak_scales_the_share():
    bits = prbs.sequence()
    time, volts = nrz(bits, 0.4 * FULL, -0.4 * FULL)
    assert opening_percent(time, volts, bits, IPP / 5) == pytest.approx(400, abs=2.5)


def test_swapped_sign_shuts_the_eye():
    bits = prbs.sequence()
    time, volts = nrz(bits, -0.4 * FULL, 0.4 * FULL)
    assert opening_percent(time, volts, bits) < 0


@pytest.mark.parametrize("high, low", [(0.3, -0.5), (0.5, -0.3)])
def test_smaller_side_sets_the_opening_in_either_order(high, low):
    bits = prbs.sequence()
    time, volts = nrz(bits, high * FULL, low * FULL)
    assert opening_percent(time, volts, bits) == pytest.approx(60, abs=0.5)


def test_offset_closes_the_eye_about_zero():
    bits = prbs.sequence()
    time, volts = nrz(bits, 0.4 * FULL + 0.05 * FULL, -0.4 * FULL + 0.05 * FULL)
    assert opening_percent(time, volts, bits) == pytest.approx(70, abs=0.5)


@pytest.mark.parametrize("first_bit", [0, 1])
def test_eye_of_either_first_bit(first_bit, tmp_path):
    seed = next(seed for seed in range(1, 128) if prbs.sequence(seed)[0] == first_bit)
    bits = prbs.sequence(seed)
    time, volts = nrz(bits, 0.4 * FULL, -0.4 * FULL)
    percent, delay, mean = eye.measure_file(write(tmp_path / "prbs_50ua.data", time, volts), IPP, bits)
    assert percent == pytest.approx(80, abs=0.5)
    assert delay == pytest.approx(1.2 * prbs.UNIT_INTERVAL, abs=0.6 * prbs.UNIT_INTERVAL)
    assert mean * 1e3 == pytest.approx((64 / 127 * 0.8 - 0.4) * FULL * 1e3, abs=0.05)


def test_main_prints_each_pattern(tmp_path, capsys):
    bits = prbs.sequence()
    for microamps, share in ((10, 0.45), (50, 0.4)):
        full = microamps * 1e-6 * eye.SWING_OHMS
        write(tmp_path / f"prbs_{microamps}ua.data", *nrz(bits, share * full, -share * full))
    assert eye.main(["--dir", str(tmp_path)]) == 0
    printed = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("eye_pct")]
    assert printed == pytest.approx([90, 80], abs=0.5)


def test_short_waveform_fails():
    bits = prbs.sequence()
    time, volts = nrz(bits, 0.4 * FULL, -0.4 * FULL)
    keep = time < 0.5 * prbs.stop_time()
    with pytest.raises(MeasureError, match="window"):
        opening_percent(time[keep], volts[keep], bits)


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert eye.main(["--dir", str(tmp_path)]) == 1
    (tmp_path / "prbs_50ua.data").write_text("0 1\n1e-9 garbage\n")
    assert eye.main(["--dir", str(tmp_path)]) == 1
    (tmp_path / "prbs_50ua.data").write_text("0 1 2\n1e-9 1 2\n")
    assert eye.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().err.count("error:") == 3


def test_file_without_its_current_fails(tmp_path):
    bits = prbs.sequence()
    write(tmp_path / "prbs_bigua.data", *nrz(bits, 0.4 * FULL, -0.4 * FULL))
    assert eye.main(["--dir", str(tmp_path)]) == 1
