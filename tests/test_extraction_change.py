"""Schematic against extracted figures of two runs"""

import pytest

from gustia import extraction_change
from gustia.waveform import MeasureError

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
BEFORE = HEAD + """\
| bandwidth | at least 350 | 550 | MHz | slow_hot | 550 | 800 | met on the schematic |
| supply gain | at most -20 | -30 | dB | slow_hot | -48 | -30 | met on the schematic |
| bias current | at least 10, at most 40 | 15 | uA | slow_cold | 15 | 26 | met on the schematic |
| ground gain | at most -20 | -13 | dB | slow_hot | -57 | -13 | missed on the schematic |
| long eye | no limit | 300 | % | tt | 250 | 400 | measured on the schematic (stretch) |
"""
AFTER = HEAD + """\
| bandwidth | at least 350 | 500 | MHz | slow_hot | 500 | 790 | met |
| supply gain | at most -20 | -35 | dB | slow_cold | -49 | -35 | met |
| bias current | at least 10, at most 40 | 38 | uA | fast_hot | 16 | 38 | met |
| ground gain | at most -20 | -12 | dB | slow_hot | -57 | -12 | missed |
| long eye | no limit | 310 | % | tt | 250 | 410 | measured (stretch) |
"""


def write(tmp_path, before, after):
    (tmp_path / "before.md").write_text(before)
    (tmp_path / "after.md").write_text(after)
    return extraction_change.read_table(tmp_path / "before.md"), extraction_change.read_table(tmp_path / "after.md")


def test_margin_change_of_each_row(tmp_path):
    print("five rows: a lower bound, an upper bound, both, a missed row and no limit")
    before, after = write(tmp_path, BEFORE, AFTER)
    changes = {row[0]: row[5] for row in extraction_change.compare(before, after)}
    assert changes["bandwidth"] == pytest.approx(-25)
    assert changes["supply gain"] == pytest.approx(50)
    assert changes["bias current"] == pytest.approx((2 - 5) / 5 * 100)
    assert changes["ground gain"] is None and changes["long eye"] is None
    text = "\n".join(extraction_change.markdown(before, after, ["Schematic", "Extracted"]))
    assert "| bandwidth | at least 350 | MHz | 550 (slow_hot) | 500 (slow_hot) | -25 % |" in text
    assert "| ground gain | at most -20 | dB | -13 (slow_hot) | -12 (slow_hot) | was missed |" in text
    assert "| long eye | no limit | % | 300 (tt) | 310 (tt) | no limit |" in text


def test_nearer_bound_taken_both_ways():
    print("a two-sided row near either bound")
    assert extraction_change.margin("at least 10, at most 40", 12) == pytest.approx(2)
    assert extraction_change.margin("at least 10, at most 40", 37) == pytest.approx(3)
    assert extraction_change.margin("at most -20", -13) == pytest.approx(-7)


def test_other_rows_and_garbled_tables_fail(tmp_path):
    before, after = write(tmp_path, BEFORE, AFTER.replace("bias current", "bias"))
    with pytest.raises(MeasureError, match="same rows"):
        list(extraction_change.compare(before, after))
    (tmp_path / "bad.md").write_text(HEAD + "| bandwidth | at least 350 | wide | MHz | tt | 1 | 2 | met |\n")
    with pytest.raises(MeasureError, match="unparsed worst"):
        extraction_change.read_table(tmp_path / "bad.md")
    (tmp_path / "other.md").write_text("no table here\n")
    with pytest.raises(MeasureError, match="not a results table"):
        extraction_change.read_table(tmp_path / "other.md")
    with pytest.raises(MeasureError, match="no such file"):
        extraction_change.read_table(tmp_path / "absent.md")
