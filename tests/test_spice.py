# ----------------------------------------------------------------------------
# test_spice.py   Reading ngspice logs and waveform files
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from dentil.spice import (FALLBACK, FATAL, OperatingPointError, SimulationError, check_log, pwl,
                          columns, figures, held_start_lost, settled, squarer_hold, waveforms)

CASES = Path(__file__).parent / "cases"


def test_figures_reads_numbers():
    found = figures((CASES / "ngspice_figures.log").read_text(), ["held_cycles", "power_mw"])
    assert found["held_cycles"] == 42
    assert found["power_mw"] == pytest.approx(23.1)


def test_failed_measure_is_missing():
    with pytest.raises(SimulationError, match="fmin_ghz"):
        figures((CASES / "ngspice_figures.log").read_text(), ["fmin_ghz"])


def test_columns_by_position():
    time, vctrl, current = columns(CASES / "wrdata_three_columns.txt", 3)
    assert time[1] == pytest.approx(1e-12)
    assert vctrl[2] == pytest.approx(0.902)
    assert current[0] == pytest.approx(-1e-3)


def test_waveforms_by_name():
    found = waveforms(CASES / "wrdata_three_columns.txt", ["time", "v(vctrl)"])
    assert found["v(vctrl)"][1] == pytest.approx(0.901)


def test_garbled_or_missing_waveforms_fail():
    with pytest.raises(SimulationError):
        columns(CASES / "wrdata_cut_short.txt", 3)
    with pytest.raises(SimulationError):
        columns(CASES / "wrdata_three_columns.txt", 4)
    with pytest.raises(SimulationError):
        columns(CASES / "no_such_file.txt", 3)
    with pytest.raises(SimulationError):
        waveforms(CASES / "wrdata_three_columns.txt", ["v(vs_p)"])


def test_cosh_overflow_of_an_abandoned_attempt_is_not_fatal():
    log = (CASES / "ngspice_cosh_recovered.log").read_text()
    assert FATAL.search(log)
    assert not FATAL.search(settled(log))


def test_cosh_overflow_without_an_operating_point_stays_fatal():
    log = (CASES / "ngspice_cosh_failed.log").read_text()
    assert FATAL.search(settled(log))
    assert "out of range for cosh" in settled(log)


def test_product_overflow_of_an_abandoned_attempt_is_not_fatal():
    log = ("Note: Starting dynamic gmin stepping\n"
           "Error: -1.7277e+308, -8 out of range for *\n    in line b.xtop.xvco.xvn1.bcg\n\n"
           "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
           "Note: True gmin stepping completed\n")
    assert FATAL.search(log)
    assert not FATAL.search(settled(log))
    assert FATAL.search(settled(log.replace("Note: True gmin stepping completed", "Warning: no convergence")))


def test_squarer_hold_names_both_outputs():
    lines = squarer_hold("xtop.xdiv").split("\n")
    assert lines[0] == ".ic v(xtop.xdiv.sa)=0.9 v(xtop.xdiv.sb)=0.85"
    assert lines[1] == ".options gmin=1e-10"


def test_transient_operating_point_voids_a_held_start():
    deck = "loop\n" + squarer_hold("xdut") + "\n.end\n"
    recovered = (CASES / "ngspice_cosh_recovered.log").read_text()
    stepped = (CASES / "ngspice_held_op.log").read_text()
    assert held_start_lost(deck, recovered)
    assert not held_start_lost(deck, stepped)
    assert not held_start_lost("loop\n.end\n", recovered)
    assert not held_start_lost(deck.replace(".end", f".control\n{FALLBACK}\n.endc\n.end"), recovered)


def test_lost_operating_point_is_its_own_error(tmp_path):
    deck = "loop\n.ic v(a)=1\n.end\n"
    recovered = (CASES / "ngspice_cosh_recovered.log").read_text()
    path = tmp_path / "loop.sp"
    with pytest.raises(OperatingPointError):
        check_log(deck, recovered.replace("Note: Transient op finished successfully",
                                          "Note: Transient op started\nNote: Transient op finished successfully"), path)
    with pytest.raises(OperatingPointError, match="no operating point"):
        check_log(deck, "Note: Transient op started\nError: Transient op failed, timestep too small\n", path)
    # any other error stays a plain simulation error
    with pytest.raises(SimulationError) as plain:
        check_log(deck, "Error: unknown subckt: xfoo\n", path)
    assert not isinstance(plain.value, OperatingPointError)
    check_log("loop\n.end\n", "Note: Source stepping completed\n", path)


def test_pwl_steps_only_where_the_level_changes():
    assert pwl([0.3, 0.3, 1.5], [0.0, 10e-9, 20e-9], 0.1e-9) == f"PWL(0 0.3 {20e-9:.6e} 0.3 {20.1e-9:.6e} 1.5)"
    text = pwl(["{1*vdd}", "{0*vdd}"], [0.0, 5e-9], 0.1e-9)
    assert text == f"PWL(0 {{1*vdd}} {5e-9:.6e} {{1*vdd}} {5.1e-9:.6e} {{0*vdd}})"
