# ----------------------------------------------------------------------------
# test_vctrl_load.py   Capacitance on vctrl from an AC source current
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from dentil import spice
from dentil.vctrl_load import LoadError, capacitance, deck

CASES = Path(__file__).parent / "cases"


def test_known_capacitor():
    assert capacitance(CASES / "vctrl_load_1p5pf.txt") == pytest.approx(1.5e-12, rel=1e-6)


def test_other_frequency_is_refused():
    with pytest.raises(LoadError, match="Hz"):
        capacitance(CASES / "vctrl_load_1p5pf.txt", frequency=2e6)


def test_swapped_sign_is_refused():
    with pytest.raises(LoadError, match="not a capacitor"):
        capacitance(CASES / "vctrl_load_inductive.txt")


def test_garbled_and_missing_files_fail():
    with pytest.raises(LoadError):
        capacitance(CASES / "vctrl_load_garbled.txt")
    with pytest.raises(LoadError):
        capacitance(CASES / "no_such_file.txt")


def test_deck_reads_every_voltage(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/dev/null")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/dev/null")
    text = deck(spice.Corner(), (0.3, 0.9, 1.5))
    assert text.count("ac lin 1 1e+06 1e+06") == 3
    assert "alter VCTRL dc = 1.5" in text and "wrdata load2.txt i(VCTRL)" in text
    assert "XCP    up dn pump_en " in text
