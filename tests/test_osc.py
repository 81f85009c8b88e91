# ----------------------------------------------------------------------------
# test_osc.py   Oscillator bench plateaus, deck and reader
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from benches import osc
from dentil import spice
from dentil.measure import MeasurementError

VDD = 1.8


def levels(source):
    """Time and value columns of a numeric PWL(...) text."""
    numbers = [float(value) for value in re.search(r"PWL\(([^)]*)\)", source)[1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def at(source, time):
    times, values = levels(source)
    return float(np.interp(time, times, values))


# ----------------------------------------------------------------------------
# Plateau plan
# ----------------------------------------------------------------------------

def test_every_point_is_measured_once():
    keys = [(band, volts, step) for _, band, volts, step in osc.sweep() + osc.pushing()]
    wanted = {(band, volts, 0.0) for band in osc.BANDS for volts in osc.TUNE}
    wanted |= {(osc.SLOPE_BAND, volts, 0.0) for volts in osc.SLOPE}
    wanted |= {(*osc.NOMINAL, -osc.PUSH), (*osc.NOMINAL, osc.PUSH)}
    assert len(keys) == len(set(keys)) == 28
    assert set(keys) == wanted


def test_band_steps_change_one_bit_at_a_fixed_vctrl():
    steps = osc.sweep()
    for (_, before, volts_before, _), (_, after, volts_after, _) in zip(steps[:-1], steps[1:]):
        if before != after:
            assert bin(before ^ after).count("1") == 1
            assert volts_before == volts_after


def test_continuous_run_keeps_its_supply():
    assert all(step == 0.0 for *_, step in osc.sweep())
    assert sorted(step for *_, step in osc.pushing()) == [-osc.PUSH, osc.PUSH]


def test_read_windows_follow_their_settling():
    steps = [("a", 0, 0.3, 0.0), ("b", 0, 0.9, 0.0), ("c", 1, 0.9, 0.0)]
    spans = osc.windows(steps)
    assert spans[0] == pytest.approx((osc.FIRST, osc.FIRST + osc.READ))
    assert spans[1][0] - spans[0][1] == pytest.approx(osc.SETTLE)
    assert spans[2][0] - spans[1][1] == pytest.approx(osc.SETTLE_BAND)
    assert all(stop - start == pytest.approx(osc.READ) for start, stop in spans)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@pytest.fixture
def sweep_text(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    steps = osc.sweep()
    text, spans = osc.sweep_deck(spice.Corner(), steps)
    return steps, text, spans


def line(text, name):
    return next(row for row in text.split("\n") if row.split()[:1] == [name])


def test_aid_is_off_while_every_plateau_is_read(sweep_text):
    _, text, spans = sweep_text
    aid = line(text, "VAID")
    for index, (start, stop) in enumerate(spans):
        assert at(aid, (start + stop) / 2) == 0.0
        assert at(aid, start - osc.SETTLE / 2 if index else start / 2) == 1.0


def test_every_restorer_is_switched_by_the_aid(sweep_text):
    _, text, _ = sweep_text
    currents = [row for row in text.split("\n") if re.match(r"^B\w+\s+\S+\s+0\s+I=", row)]
    assert len(currents) >= 9
    assert all("v(aid)*" in row for row in currents)


def numeric(source, vdd=VDD):
    return re.sub(r"\{([^}]*)\}", lambda found: f"{eval(found[1], {'vdd': vdd}):g}", source)


def test_controls_follow_the_plateaus(sweep_text):
    steps, text, spans = sweep_text
    assert line(text, "RCTRL").split()[3] == str(osc.DRIVE)
    sources = {name: numeric(line(text, name)) for name in ("VCTRL", "VOSC", "VB0", "VB1", "VB2")}
    for (_, band, volts, step), (start, stop) in zip(steps, spans):
        assert at(sources["VCTRL"], stop) == pytest.approx(volts)
        assert at(sources["VOSC"], stop) == pytest.approx(VDD + step)
        for bit in range(3):
            assert at(sources[f"VB{bit}"], stop) == pytest.approx(VDD * ((band >> bit) & 1))
    assert f"tran {osc.MAX_STEP:g} {spans[-1][1]:g}" in text


def test_push_runs_start_afresh_and_are_read_after_the_aid(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    text = osc.push_deck(spice.Corner(), osc.pushing())
    assert text.count("\nreset\n") == 2
    assert "alterparam dvdd=-0.05" in text and "alterparam dvdd=0.05" in text
    assert at(line(text, "VAID"), osc.FIRST - 1e-9) == 1.0
    assert at(line(text, "VAID"), osc.FIRST + osc.READ / 2) == 0.0
    assert line(text, "RCTRL").split()[3] == str(osc.DRIVE)


def test_deck_without_its_source_lines_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setattr(osc, "deck", lambda *args, **kwargs: "title\n.control\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError, match="no longer holds"):
        osc.sweep_deck(spice.Corner(), osc.sweep())


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

PLATEAUS = [("b0_0.30", 0, 0.3, 0.0, 2.25e9, 0.9, False), ("b0_0.90", 0, 0.9, 0.0, 2.30e9, 1.0, True),
            ("push_low", 3, 0.9, -0.05, 2.43e9, 1.1, True)]


def write_sweep(folder, plateaus=PLATEAUS, columns=osc.WAVES):
    spans = osc.windows([row[:4] for row in plateaus])
    stop = spans[-1][1]
    t = np.arange(0.0, stop + 1e-12, 4e-12)
    starts = [0.0] + [end for _, end in spans[:-1]]
    index = np.searchsorted(starts, t, side="right") - 1
    frequency = np.array([row[4] for row in plateaus])[index]
    amplitude = np.array([row[5] for row in plateaus])[index]
    phase = 2 * np.pi * np.cumsum(frequency) * 4e-12
    high = np.array([row[6] for row in plateaus])[index] * VDD
    current = -3.2e-3 * (1 + 0.1 * np.sin(2 * phase))
    swing = amplitude / 2 * np.sin(phase)
    waves = {"time": t, "v(osc_p)": 0.7 + swing, "v(osc_n)": 0.7 - swing, "i(vosc)": current,
             "v(vdd_osc)": np.full(t.size, VDD), "v(amp_hi)": high}
    rows = np.column_stack([waves[name] for name in columns])
    header = " ".join(name.replace("i(vosc)", "i(VOSC)") for name in columns)
    np.savetxt(folder / "sweep.txt", rows, header=header, comments="")
    return [row[:4] for row in plateaus], spans


def test_each_plateau_reads_its_own_frequency_and_amplitude(tmp_path):
    steps, spans = write_sweep(tmp_path)
    found = osc.read_plateaus(tmp_path / "sweep.txt", steps, spans)
    for tag, band, volts, step, frequency, amplitude, high in PLATEAUS:
        result = found[(band, volts, step)]
        assert result["f"] == pytest.approx(frequency, rel=2e-4)
        assert result["amplitude"] == pytest.approx(amplitude, rel=2e-3)
        assert result["current"] == pytest.approx(3.2e-3, rel=2e-3)
        assert result["high"] is high
        assert result["steps"] == pytest.approx(1 / (frequency * 4e-12), rel=0.05)


def test_stopped_oscillator_fails(tmp_path):
    plateaus = [row[:5] + (0.0,) + row[6:] if row[0] == "b0_0.90" else row for row in PLATEAUS]
    steps, spans = write_sweep(tmp_path, plateaus)
    with pytest.raises(MeasurementError, match="b0_0.90"):
        osc.read_plateaus(tmp_path / "sweep.txt", steps, spans)


def test_missing_or_garbled_waveforms_fail(tmp_path):
    steps, spans = write_sweep(tmp_path, columns=osc.WAVES[:-1])
    with pytest.raises(spice.SimulationError, match="amp_hi"):
        osc.read_plateaus(tmp_path / "sweep.txt", steps, spans)
    with pytest.raises(spice.SimulationError, match="no waveform file"):
        osc.read_plateaus(tmp_path / "missing.txt", steps, spans)
