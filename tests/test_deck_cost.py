"""Phases of a deck's CPU from ngspice's rusage report."""

import importlib.util
from pathlib import Path

import pytest

from glevo import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("deck_cost", ROOT / "scripts" / "deck_cost.py")
deck_cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deck_cost)

REPORT = """Circuit: offset deck
Total elapsed time (seconds) = 1.273
Netlist loading time = 0.12
Subckt and Param expansion time = 0.45
Netlist parsing time = 0.27
Total iterations = 815
Total analysis time (seconds) = 0.70
Matrix load time = 0.48
Transient analysis time = 0.65
Transient load time = 0.46
"""


def test_phases_of_a_report():
    found = deck_cost.phases(REPORT)
    assert found["loading"] == pytest.approx(0.12)
    assert found["expansion"] == pytest.approx(0.45)
    assert found["parsing"] == pytest.approx(0.27)
    assert found["transient"] == pytest.approx(0.65)
    # the operating point is what the analysis took beyond the transient
    assert found["operating_point"] == pytest.approx(0.05)


def test_missing_repeated_and_garbled_lines_fail():
    with pytest.raises(MeasureError, match="0 lines of 'Transient analysis time'"):
        deck_cost.phases(REPORT.replace("Transient analysis time = 0.65\n", ""))
    with pytest.raises(MeasureError, match="2 lines of 'Netlist parsing time'"):
        deck_cost.phases(REPORT + "Netlist parsing time = 0.3\n")
    with pytest.raises(MeasureError, match="reads 'fast'"):
        deck_cost.phases(REPORT.replace("= 0.45", "= fast"))
    with pytest.raises(MeasureError, match="longer than the whole analysis"):
        deck_cost.phases(REPORT.replace("Transient analysis time = 0.65", "Transient analysis time = 0.90"))


def test_report_goes_before_the_end_of_control():
    deck = "title\nr1 a 0 1\n.control\ntran 1n 10n\nwrite wave.raw\n.endc\n.end\n"
    lines = deck_cost.with_report(deck).splitlines()
    assert lines[lines.index("write wave.raw") + 1] == "rusage all"
    assert lines[-2:] == [".endc", ".end"]
    with pytest.raises(MeasureError, match="0 .endc lines"):
        deck_cost.with_report("title\nr1 a 0 1\n.end\n")
