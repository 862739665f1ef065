"""Mismatch run statistics"""

import numpy as np
import pytest

from gustia.mismatch import main, read_runs, summarize
from gustia.waveform import MeasureError


def write_run(folder, sample, text):
    run = folder / f"tt_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_known_statistics():
    values = [1.0, -3.0, 2.0]
    mean, sigma, worst, sample = summarize(values, [5, 6, 7], "abs")
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(np.sqrt(7.0))
    assert (worst, sample) == (-3.0, 6)
    assert summarize(values, [5, 6, 7], "max")[2:] == (2.0, 7)


def test_worst_in_both_orders():
    assert summarize([4.0, -9.0], [1, 2], "abs")[2:] == (-9.0, 2)
    assert summarize([-9.0, 4.0], [1, 2], "abs")[2:] == (-9.0, 1)
    assert summarize([-30.0, -20.0], [1, 2], "max")[2:] == (-20.0, 2)
    assert summarize([-20.0, -30.0], [1, 2], "max")[2:] == (-20.0, 1)


def test_reads_each_condition(tmp_path):
    print("writing three sample runs")
    for sample, (dark, lit) in {1: (0.5, -1.5), 2: (2.5, 0.1), 10: (-0.2, 0.3)}.items():
        write_run(tmp_path, sample, f"offset_mv = {abs(dark)}\noffset_signed_mv = {dark}\n"
                                    f"offset_signed_mv = {lit}\nother = 1\n")
    table, samples = read_runs(tmp_path, ["offset_signed_mv"], 3, 2)
    assert list(samples) == [1, 2, 10]
    assert table["offset_signed_mv"][:, 1].tolist() == [-1.5, 0.1, 0.3]
    assert summarize(table["offset_signed_mv"][:, 0], samples, "abs")[2:] == (2.5, 2)


def test_missing_sample_fails(tmp_path):
    write_run(tmp_path, 1, "offset_signed_mv = 1\n")
    with pytest.raises(MeasureError, match="expected 2"):
        read_runs(tmp_path, ["offset_signed_mv"], 2, 1)


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, 1, "offset_signed_mv = 1\n")
    write_run(tmp_path, 2, "nothing printed\n")
    with pytest.raises(MeasureError, match="printed 0 times"):
        read_runs(tmp_path, ["offset_signed_mv"], 2, 1)


def test_garbled_value_fails(tmp_path, capsys):
    write_run(tmp_path, 1, "offset_signed_mv = 1\n")
    write_run(tmp_path, 2, "offset_signed_mv = 1.2.3\n")
    assert main(["--runs", str(tmp_path), "--samples", "2", "--figure", "offset_signed_mv:abs",
                 "--conditions", "dark"]) == 1
    assert "error:" in capsys.readouterr().out


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="found 0"):
        read_runs(tmp_path / "absent", ["offset_signed_mv"], 1, 1)
