"""Data readers of the datasheet's curves"""

import numpy as np
import pytest

from doc.plots import noise
from doc.plots.eye import crossing_start
from gustia.waveform import MeasureError

CONTRIBUTIONS = """\
onoise_total = 5.0e-04
onoise_total.m.xdut.xtia.xm1p.msky130_fd_pr__nfet_01v8 = 3.0e-04
onoise_total.m.xdut.xtia.xm1p.msky130_fd_pr__nfet_01v8.id = 3.0e-04
onoise_total_r.xdut.xtia.xrfpa.rbody = 4.0e-04
onoise_total_r.xdut.xtia.xrfpa.rbody_thermal = 4.0e-04
"""


def test_contributions_known_shares(tmp_path):
    print("reading two devices whose powers add up to the total")
    path = tmp_path / "noise_contributions.txt"
    path.write_text(CONTRIBUTIONS)
    total, devices = noise.read_contributions(path)
    assert total == 5e-4
    shares = noise.group_shares(total, devices)
    assert shares["M1 main"] == pytest.approx(36.0)
    assert shares["RF main"] == pytest.approx(64.0)
    assert shares["RF dummy"] == 0


def test_contributions_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "noise_contributions.txt"
    path.write_text(CONTRIBUTIONS.replace("onoise_total = 5.0e-04", "onoise_total = 1.0e-03"))
    with pytest.raises(MeasureError, match="do not add up"):
        noise.read_contributions(path)


def test_garbled_and_missing_contributions_fail(tmp_path):
    path = tmp_path / "noise_contributions.txt"
    path.write_text(CONTRIBUTIONS + "onoise_total_r.x = many\n")
    with pytest.raises(MeasureError, match="not 'name = number'"):
        noise.read_contributions(path)
    with pytest.raises(MeasureError, match="no such file"):
        noise.read_contributions(tmp_path / "absent.txt")


def test_device_in_no_group_fails():
    with pytest.raises(MeasureError, match="no group"):
        noise.group_shares(1.0, {"xdut.xunknown.xm9": 0.5})


def test_crossing_start_on_whole_unit_intervals():
    unit = 1e-9
    time = np.arange(0, 40 * unit, unit / 100)
    # crossings at 0.3 UI past each whole UI
    volts = np.sin(np.pi * (time / unit - 0.3))
    start = crossing_start(time, volts, unit, 5 * unit)
    assert (start / unit) % 1 == pytest.approx(0.3, abs=0.01)
    assert start >= 5 * unit
