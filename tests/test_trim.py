"""Trim bench: its deck and the reading of its results"""

from pathlib import Path

import pytest

from gustia import trim
from gustia.waveform import MeasureError

CASE = Path(__file__).parent / "cases" / "trim_output.txt"


def test_complete_output_gives_every_case():
    print("reading a trim run at slow_hot with 0.255 pF")
    results, untrimmed = trim.parse(CASE.read_text())
    assert set(results) == {(end, average) for end in ("low", "high") for average in trim.AVERAGES}
    assert set(untrimmed) == {("low", 0.0), ("high", 0.0)}
    code, figures = results[("low", 25.2e-6)]
    assert code == 15
    assert figures == pytest.approx([-42.6892, -23.084, -45.8111, -41.1799])


def test_report_prints_code_margin_and_figures():
    lines = trim.report(*trim.parse(CASE.read_text()))
    assert lines.count("trim_code = 15") == 2
    assert "code_margin = 16" in lines
    assert sum(line.startswith("ground_gain_1g_db = ") for line in lines) == 4
    assert sum(line.startswith("untrimmed_supply_gain_db = ") for line in lines) == 2


def test_missing_case_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("trim_result: high 0 "))
    with pytest.raises(MeasureError, match="no result for PDREF high"):
        trim.parse(text)


def test_garbled_line_and_foreign_code_fail():
    with pytest.raises(MeasureError, match="unparsed line"):
        trim.parse(CASE.read_text() + "trim_result: low 0 15 -40 nan? -45 -41\n")
    with pytest.raises(MeasureError, match="not a trim code"):
        trim.parse(CASE.read_text().replace("trim_result: low 0 15", "trim_result: low 0 32"))


def test_deck_searches_and_measures_both_ends():
    print("writing the deck for slow_hot")
    text = trim.deck("header.spice", "cells.spice", Path("/project"), "300f", 1.71, 85)
    assert text.count("trim_search:") == 2
    assert text.count('echo "trim_result:') == 4
    assert "alter @vpd[dc] = 1.2\n" in text
    assert "alter @vpd[dc] = 1.41\n" in text
    assert "option temp=27\n" in text and "option temp=85\n" in text
    assert "Cpad" not in text
    assert "Cpad IN vssc 150f" in trim.deck("h", "c", Path("/p"), "300f", 1.8, 27, cpad="150f")


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "VDD", "TEMP", "CPD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert trim.main([]) == 1
    assert "must be set" in capsys.readouterr().out
