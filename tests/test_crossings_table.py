"""Crossing tables from a run's values"""

import pytest

from gustia import crossings_table
from gustia.waveform import MeasureError

VALUES = """\
row,where,value,unit,netlist
trim_code_margin,slow_cold cpd=255f,16,steps,schematic
trim_code_margin,slow_cold cpd=255f,14,steps,schematic
trim_code_margin,tt cpd=255f,21,steps,schematic
trimmed_ground_gain,slow_cold cpd=255f,-38.9,dB,schematic
trimmed_ground_gain,slow_cold cpd=255f,-41.0,dB,schematic
trimmed_ground_gain,tt cpd=255f,-45.5,dB,schematic
"""


def test_worst_of_each_point(tmp_path):
    print("two rows at two corners, the worst of each kept")
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values, corners = crossings_table.read_values(path)
    assert corners == ["slow_cold", "tt"]
    lines = crossings_table.table(values, corners, [("trimmed_ground_gain", "≤ -30", max), ("trim_code_margin", "≥ 1", min)])
    text = "\n".join(lines)
    assert "   * - trimmed_ground_gain (cpd=255f)\n     - ≤ -30\n     - -38.9\n     - -45.5" in text
    assert "   * - trim_code_margin (cpd=255f)\n     - ≥ 1\n     - 14.0\n     - 21.0" in text


def test_missing_corner_row_and_garbled_value_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("trimmed_ground_gain,tt cpd=255f,-45.5", "other,tt cpd=255f,-45.5"))
    values, corners = crossings_table.read_values(path)
    with pytest.raises(MeasureError, match="no value at tt"):
        crossings_table.table(values, corners, [("trimmed_ground_gain", "≤ -30", max)])
    with pytest.raises(MeasureError, match="no values of row"):
        crossings_table.table(values, corners, [("absent", "≤ 0", max)])
    path.write_text(VALUES + "trim_code_margin,tt cpd=255f,many,steps,schematic\n")
    with pytest.raises(MeasureError, match="unparsed record"):
        crossings_table.read_values(path)


def test_markdown_table(tmp_path):
    print("the same rows as a Markdown table with three significant figures")
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values, corners = crossings_table.read_values(path)
    lines = crossings_table.markdown(values, corners, [("trimmed_ground_gain", "≤ -30", max)])
    assert lines == ["| Row | Limit | slow_cold | tt |", "|---|---|---|---|",
                     "| trimmed_ground_gain (cpd=255f) | ≤ -30 | -38.9 | -45.5 |"]
    with pytest.raises(MeasureError, match="no values of row"):
        crossings_table.markdown(values, corners, [("absent", "≤ 0", max)])
