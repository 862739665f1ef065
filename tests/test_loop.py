"""Loop gain by double injection, and its phase margin"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gustia import loop
from gustia.waveform import MeasureError

FREQUENCY = np.logspace(0, 10, 1001)
CASES = Path(__file__).parent / "cases"


def two_pole(dc, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def unity_and_margin(dc, first, second):
    """Closed-form crossing of a two-pole loop, from a fine search."""
    fine = np.logspace(0, 11, 2_000_001)
    gain = two_pole(dc, first, second, fine)
    where = fine[np.argmin(np.abs(np.abs(gain) - 1))]
    return where, 180 + np.degrees(np.angle(two_pole(dc, first, second, np.array([where]))[0]))


def test_combination_recovers_the_loop_gain_from_both_injections():
    gain = two_pole(300, 1e5, 1e9)
    ratio = 0.3 * (1 + 1j * FREQUENCY / 2e7)  # source over load impedance at the break
    tv = gain * (1 + ratio) + ratio
    ti = gain * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(loop.combine(tv, ti), gain, rtol=1e-9)
    assert not np.allclose(tv, gain, rtol=1e-2)


def test_two_pole_margin_matches_closed_form():
    where, margin = unity_and_margin(1e4, 1e4, 1e8)
    found, at = loop.phase_margin(FREQUENCY, two_pole(1e4, 1e4, 1e8))
    assert at == pytest.approx(where, rel=0.01)
    assert found == pytest.approx(margin, abs=0.2)
    assert 45 < found < 60


def test_rising_crossing_is_not_judged():
    """Offset loop closed: T rises through unity near 30 kHz and falls through it near 1 GHz."""
    s = 1j * FREQUENCY
    gain = 2e3 * (s / 1e3) / (1 + s / 1e3) * two_pole(1, 1e7, 5e9)
    crossings = loop.falling_crossings(FREQUENCY, gain)
    assert len(crossings) == 1
    assert crossings[0][0] > 1e8
    margin, where = loop.phase_margin(FREQUENCY, gain, 1e6)
    assert where == pytest.approx(crossings[0][0])
    assert margin < 100


def synthetic(crossings):
    """|T| falls through unity at each given frequency, with the given margin there."""
    level = np.full(FREQUENCY.size, 10.0)
    phase = np.full(FREQUENCY.size, -90.0)
    edges = [where for where, _ in crossings]
    for index, (where, margin) in enumerate(crossings):
        near = np.abs(np.log10(FREQUENCY / where)) < 0.2
        level[near] = -20 * np.log10(FREQUENCY[near] / where)
        phase[near] = margin - 180
        if index + 1 < len(edges):
            between = (FREQUENCY > where * 10 ** 0.2) & (FREQUENCY < edges[index + 1] / 10 ** 0.2)
            level[between] = -5
            rise = (FREQUENCY >= edges[index + 1] / 10 ** 0.2) & (FREQUENCY < edges[index + 1] / 10 ** 0.2 * 1.0001)
            level[rise] = 10
    level[FREQUENCY > edges[-1] * 10 ** 0.2] = -10
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins", [(80, 40), (40, 80)])
def test_smallest_margin_wins_in_either_order(margins):
    gain = synthetic([(1e7, margins[0]), (1e9, margins[1])])
    margin, where = loop.phase_margin(FREQUENCY, gain, 1e6)
    assert margin == pytest.approx(40, abs=0.5)
    assert where == pytest.approx(1e7 if margins[0] == 40 else 1e9, rel=0.05)


def test_crossing_below_the_lowest_frequency_is_ignored():
    gain = synthetic([(1e4, 30), (1e9, 70)])
    assert loop.phase_margin(FREQUENCY, gain, 1e6)[0] == pytest.approx(70, abs=0.5)
    assert loop.phase_margin(FREQUENCY, gain)[0] == pytest.approx(30, abs=0.5)


@pytest.mark.parametrize("dc", [0.5, 1e6])
def test_loop_that_never_falls_through_unity_has_no_margin(dc):
    gain = np.full(FREQUENCY.size, dc, complex) if dc < 1 else two_pole(dc, 1e11, 1e12)
    with pytest.raises(MeasureError, match="never falls"):
        loop.phase_margin(FREQUENCY, gain, 1e6)


def test_known_loop_through_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "loop_known.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "loop_known.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, gain = loop.loop_gain(tmp_path, "known")
    s = 2j * np.pi * frequency
    expected = 1e-3 * 1e4 / (1 + s * 1e4 * 15.9e-12) * 1e-3 * 5e3 / (1 + s * 5e3 * 1.59e-12)
    assert np.allclose(gain, expected, rtol=1e-3)
    margin, where = loop.phase_margin(frequency, gain)
    reference, at = loop.phase_margin(frequency, expected)
    assert margin == pytest.approx(reference, abs=0.1)


def test_missing_and_garbled_runs_fail(tmp_path, capsys):
    assert loop.main(["--dir", str(tmp_path)]) == 1
    np.savetxt(tmp_path / "tia_main_tv.data", np.ones((5, 6)))
    (tmp_path / "tia_main_ti.data").write_text("1 2\n3 4\n")
    assert loop.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().err.count("error:") == 2


def test_main_prints_failed_where_no_crossing(tmp_path, capsys):
    def save(name, gain):
        # a source-free break: Tv = T and Ti = T give back T
        ratio = np.ones(FREQUENCY.size)
        tv, ti = gain * (1 + ratio) + ratio, gain * (1 + 1 / ratio) + 1 / ratio
        v_b = np.ones(FREQUENCY.size, complex)
        v_a = -tv * v_b
        forward = -ti / (1 + ti)
        columns = [FREQUENCY, v_a.real, v_a.imag, FREQUENCY, v_b.real, v_b.imag]
        np.savetxt(tmp_path / f"{name}_tv.data", np.column_stack(columns))
        np.savetxt(tmp_path / f"{name}_ti.data", np.column_stack([FREQUENCY, (-forward).real, (-forward).imag]))

    save("tia_main", two_pole(100, 1e7, 2e9))
    save("tia_dummy", np.full(FREQUENCY.size, 0.5, complex))
    save("offset", two_pole(1000, 30, 1e7))
    assert loop.main(["--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert printed.count("tia_pm_deg = ") == 2
    assert "tia_pm_deg = failed" in printed
    assert "offset_pm_deg = " in printed
