"""Inner loops bench: the break, the deck and the reading of its results"""

from pathlib import Path

import numpy as np
import pytest

from gustia import inner_loops
from gustia.waveform import MeasureError

CELLS = Path(__file__).resolve().parents[1] / "cells"

# A made-up follower stage in the netlist's form, with a comment, a continuation and a wire load
CELL = """\
* not the project's cell
.subckt stage in out bias VDD VSS
XM1 VDD in gate VSS sky130_fd_pr__nfet_01v8 w=1 l=2 $ follower, its source drives gate
XM2 gate bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20
XM3 out gate VDD VDD sky130_fd_pr__pfet_01v8
+ w=4 l=20
XM4 load gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20
Cw gate VSS 3f
.ends stage

.subckt other a b
R1 a b 1k
.ends other
"""


def test_break_moves_only_the_gates():
    print("breaking gate in a made-up follower stage")
    lines = inner_loops.insert_break(inner_loops.subcircuit(CELL, "stage"), "gate", "stage_broken")
    assert lines[0] == ".subckt stage_broken in out bias VDD VSS gate gate_driven"
    assert "XM1 VDD in gate VSS sky130_fd_pr__nfet_01v8 w=1 l=2" in lines
    assert "XM2 gate bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20" in lines
    assert "XM3 out gate_driven VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20" in lines
    assert "XM4 load gate_driven VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20" in lines
    assert "Cw gate VSS 3f" in lines
    assert lines[-1] == ".ends stage"


def test_missing_node_and_cell_fail():
    lines = inner_loops.subcircuit(CELL, "stage")
    with pytest.raises(MeasureError, match="no node pgate to break"):
        inner_loops.insert_break(lines, "pgate", "stage_broken")
    with pytest.raises(MeasureError, match="no subcircuit bias"):
        inner_loops.subcircuit(CELL, "bias")


def test_break_that_leaves_one_side_open_fails():
    lines = inner_loops.subcircuit(CELL, "stage")
    with pytest.raises(MeasureError, match="one side open"):
        inner_loops.insert_break(lines, "load", "stage_broken")
    with pytest.raises(MeasureError, match="is a port"):
        inner_loops.insert_break(lines, "bias", "stage_broken")


def test_instance_wires_by_port_name():
    ports = inner_loops.ports(inner_loops.subcircuit(CELL, "stage"))
    wiring = {"in": "a", "out": "b", "bias": "vbn", "vdd": "VDD", "vss": "0"}
    assert inner_loops.instance("Xs", "stage", ports, wiring, ("g_a", "g_b")) == "Xs a b vbn VDD 0 g_a g_b stage"
    del wiring["bias"]
    with pytest.raises(MeasureError, match="port bias"):
        inner_loops.instance("Xs", "stage", ports, wiring)


def test_deck_breaks_both_loops_and_wires_pd_low():
    print("writing the deck from the cells' own netlists")
    text = "\n".join((CELLS / f"{name}.spice").read_text() for name in ("tia_pair", "postamp", "offset_loop", "bias"))
    deck = inner_loops.deck("header.spice", text, "cells.spice", "/project")
    assert ".subckt offset_loop_broken senp senn drive vctl vref vbn VDD VSS pd gatep gatep_driven" in deck
    assert ".subckt bias_broken vbn vref ibias VDD VSS pd pgate pgate_driven" in deck
    assert "Xoffset OUTP OUTN vctl vctl vref vbn VDD 0 pd_low follower_a follower_b offset_loop_broken" in deck
    assert "Xbias vbn vref IBIAS VDD 0 pd_low bias_a bias_b bias_broken" in deck
    assert deck.count("ac dec 100 1 10g") == 4
    assert "wrdata bias_tv.data v(bias_a) v(bias_b)" in deck


def test_operating_point_must_show_the_core_running():
    assert inner_loops.operating_point("x\ninner_loops_op: 19.9\n") == pytest.approx(19.9)
    with pytest.raises(MeasureError, match="not running"):
        inner_loops.operating_point("inner_loops_op: 1e-05\n")
    with pytest.raises(MeasureError, match="unparsed line"):
        inner_loops.operating_point("inner_loops_op: nan?\n")
    with pytest.raises(MeasureError, match="found 0"):
        inner_loops.operating_point("no such line\n")


def two_poles(frequency, gain=1000.0, first=10.0, second=1e4):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_report_gives_the_margin_of_two_poles():
    print("two poles at 10 Hz and 10 kHz with 60 dB of DC gain")
    frequency = np.logspace(0, 10, 1001)
    # |T| = 1 where u = f^2 solves (1 + u/1e2)(1 + u/1e8) = 1e6
    u = max(np.roots([1e-10, 1e-2 + 1e-8, 1 - 1e6]).real)
    where = np.sqrt(u)
    margin = 180 - np.degrees(np.arctan(where / 10) + np.arctan(where / 1e4))
    lines = inner_loops.report("follower", frequency, two_poles(frequency))
    values = dict(line.split(" = ") for line in lines)
    assert float(values["follower_pm_deg"]) == pytest.approx(margin, abs=0.3)
    assert float(values["follower_unity_mhz"]) == pytest.approx(where / 1e6, rel=0.01)
    assert float(values["follower_gain_1hz_db"]) == pytest.approx(60 - 10 * np.log10(1.01), abs=0.005)


def test_report_without_a_crossing_gives_the_gain_alone():
    frequency = np.logspace(0, 10, 1001)
    lines = inner_loops.report("bias", frequency, 0.5 / (1 + 1j * frequency / 1e3))
    assert not any(line.startswith("bias_pm_deg") for line in lines)
    values = dict(line.split(" = ") for line in lines)
    assert float(values["bias_peak_gain_db"]) == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("crossings", [[(1e5, 70.0), (1e6, 50.0)], [(1e5, 50.0), (1e6, 70.0)]])
def test_report_keeps_the_smaller_margin(monkeypatch, crossings):
    monkeypatch.setattr(inner_loops, "falling_crossings", lambda frequency, gain: crossings)
    lines = inner_loops.report("bias", np.array([1.0, 2.0]), np.array([10.0, 0.1]))
    assert "bias_pm_deg = 50.0000" in lines


def test_garbled_gain_fails():
    frequency = np.logspace(0, 10, 1001)
    gain = two_poles(frequency)
    gain[500] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        inner_loops.report("follower", frequency, gain)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert inner_loops.main([]) == 1
    assert "must be set" in capsys.readouterr().out


def test_loop_without_a_crossing_fails_the_run(monkeypatch, tmp_path, capsys):
    print("running main on stand-ins: the follower crosses unity, the bias loop does not")
    frequency = np.logspace(0, 10, 1001)
    gains = {"follower": two_poles(frequency), "bias": 0.5 / (1 + 1j * frequency / 1e3)}
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "header.spice"), ("NETLIST", netlist)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(inner_loops, "deck", lambda *arguments: "")
    monkeypatch.setattr(inner_loops, "run_deck", lambda folder, stem, text: "inner_loops_op: 20\n")
    monkeypatch.setattr(inner_loops, "loop_gain", lambda folder, loop: (frequency, gains[loop]))
    assert inner_loops.main([]) == 1
    output = capsys.readouterr().out
    assert "follower_pm_deg = " in output
    assert "bias_peak_gain_db = -6.02" in output
    assert "error: no phase margin for bias_pm_deg" in output
