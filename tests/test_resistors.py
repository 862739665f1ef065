"""Poly resistor sizes, schematic against extracted layout"""

import pytest

from gustia.resistors import compare, main, read_resistors
from gustia.waveform import MeasureError

SCHEMATIC = """* cell
.subckt cell a b c VSS
XRD VDD a VSS sky130_fd_pr__res_high_po W=5.73 L=12.8 $ load
XRF a b VSS sky130_fd_pr__res_high_po W=1.41 L=9.9
XM1 a b VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
.ends cell
"""

EXTRACTED = """.subckt cell a b c VSS
X1 VDD a VSS sky130_fd_pr__res_high_po w=1.43 l=12.8
X2 a VDD VSS sky130_fd_pr__res_high_po w=1.43 l=12.8
X3 VDD a VSS sky130_fd_pr__res_high_po w=1.43 l=12.8
X4 VDD a VSS sky130_fd_pr__res_high_po w=1.43 l=12.8
X5 b a VSS sky130_fd_pr__res_high_po_1p41 l=9.9
X6 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=12.8
.ends cell
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_parallel_stripes_merge(tmp_path):
    print("reading a schematic and a four-stripe layout")
    schematic = read_resistors(write(tmp_path, "s.spice", SCHEMATIC))
    extracted = read_resistors(write(tmp_path, "e.spice", EXTRACTED))
    assert extracted[("a", "vdd")] == pytest.approx(4 * 1.43 / 12.8)
    assert extracted[("a", "b")] == pytest.approx(1.41 / 9.9)
    assert compare(schematic, extracted) == []


def test_length_typo_caught_either_side(tmp_path):
    typo = SCHEMATIC.replace("W=1.41 L=9.9", "W=1.41 L=0.99")
    schematic = read_resistors(write(tmp_path, "s.spice", typo))
    extracted = read_resistors(write(tmp_path, "e.spice", EXTRACTED))
    assert len(compare(schematic, extracted)) == 1
    assert len(compare(extracted, schematic)) == 1
    assert compare(read_resistors(write(tmp_path, "t.spice", SCHEMATIC.replace("L=9.9", "L=9.96"))),
                   extracted) == []


def test_missing_resistor_named(tmp_path):
    schematic = read_resistors(write(tmp_path, "s.spice", SCHEMATIC))
    extracted = read_resistors(write(tmp_path, "e.spice", EXTRACTED.replace("X5 b a", "X5 b c")))
    problems = compare(schematic, extracted)
    assert any("schematic only" in p for p in problems) and any("layout only" in p for p in problems)


def test_garbled_line_fails(tmp_path):
    with pytest.raises(MeasureError, match="no readable W and L"):
        read_resistors(write(tmp_path, "s.spice", SCHEMATIC.replace("L=12.8", "L=twelve")))


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice"), str(write(tmp_path, "e.spice", EXTRACTED))]) == 1
    assert "error:" in capsys.readouterr().out


def test_no_resistor_fails(tmp_path):
    with pytest.raises(MeasureError, match="no res_high_po"):
        read_resistors(write(tmp_path, "s.spice", "* empty\n"))
