# ----------------------------------------------------------------------------
# test_osc.py   Oscillator measurement plateaus, deck, reader and figures
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from dentil import oscillator as osc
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
    assert len(keys) == len(set(keys)) == 8 * len(osc.TUNE) + len(osc.SLOPE) + 2
    assert len(osc.TUNE) >= 7 and set(osc.LINEAR) <= set(osc.TUNE)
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
             "v(vdd_osc)": np.full(t.size, VDD), "v(amp_hi)": high, "v(vs_p)": 1.2 - 0.75 * swing,
             "v(vs_n)": 1.2 + 0.75 * swing}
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
        assert result["sensed"] == pytest.approx(0.75 * amplitude, rel=2e-3)
        assert result["current"] == pytest.approx(3.2e-3, rel=2e-3)
        assert result["high"] is high
        assert result["steps"] == pytest.approx(1 / (frequency * 4e-12), rel=0.05)


def test_stopped_oscillator_fails(tmp_path):
    plateaus = [row[:5] + (0.0,) + row[6:] if row[0] == "b0_0.90" else row for row in PLATEAUS]
    steps, spans = write_sweep(tmp_path, plateaus)
    with pytest.raises(MeasurementError, match="b0_0.90"):
        osc.read_plateaus(tmp_path / "sweep.txt", steps, spans)


def test_missing_or_garbled_waveforms_fail(tmp_path):
    steps, spans = write_sweep(tmp_path, columns=[name for name in osc.WAVES if name != "v(amp_hi)"])
    with pytest.raises(spice.SimulationError, match="amp_hi"):
        osc.read_plateaus(tmp_path / "sweep.txt", steps, spans)
    with pytest.raises(spice.SimulationError, match="no waveform file"):
        osc.read_plateaus(tmp_path / "missing.txt", steps, spans)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_slope_spread_of_a_line_is_zero_and_of_a_kink_is_known():
    volts = [0.4, 0.65, 0.9, 1.15, 1.4]
    assert osc.slope_spread(volts, [2.4e9 + 100e6 * (v - 0.4) for v in volts]) == pytest.approx(0.0, abs=1e-9)
    # Slopes 80, 80, 120, 120 MHz/V about a mean of 100: 20 %
    kinked = np.cumsum([2.4e9, 20e6, 20e6, 30e6, 30e6])
    assert osc.slope_spread(volts, kinked) == pytest.approx(20.0)


def test_slope_spread_refuses_a_falling_or_short_curve():
    with pytest.raises(MeasurementError, match="does not rise"):
        osc.slope_spread([0.4, 0.9, 1.4], [2.5e9, 2.45e9, 2.4e9])
    with pytest.raises(MeasurementError, match="three or more"):
        osc.slope_spread([0.4, 1.4], [2.4e9, 2.5e9])


def plateau_results(curvature=0.0, trip=0.75):
    """Readings of a linear oscillator (band b at 2.3 + 0.05 b GHz at 0.9 V, 100 MHz/V) with a swing at vs
    that grows with vctrl (0.79 V at 0.9 V) and amp_hi set above trip."""
    results = {}
    for _, band, volts, step in osc.sweep() + osc.pushing():
        offset = volts - 0.9
        f = 2.3e9 + 50e6 * band + 100e6 * offset + curvature * offset ** 2 + 1e6 * step / osc.PUSH
        sensed = 0.7 + 0.1 * volts
        results[(band, volts, step)] = dict(f=f, amplitude=sensed / 0.75, sensed=sensed, common=1.2, current=3e-3,
                                            supply=1.8, steps=60.0, high=sensed > trip)
    return results


def test_figures_of_a_linear_oscillator():
    found = osc.figures(plateau_results())
    assert found["kvco_spread_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["kvco_b3_mhz_v"] == pytest.approx(100.0)
    assert found["kvco_mid_b3_mhz_v"] == pytest.approx(100.0)
    assert found["pushing_mhz_v"] == pytest.approx(20.0)
    assert found["fmin_ghz"] == pytest.approx(2.24)
    assert found["amplitude_vs_v"] == pytest.approx(0.79)
    assert found["amplitude_v"] == pytest.approx(0.79 / 0.75)


def test_curved_band_gives_its_spread():
    # f = 100 MHz/V (v - 0.9) + 100 MHz/V^2 (v - 0.9)^2: segment slopes 25 to 175 MHz/V about 100
    found = osc.figures(plateau_results(curvature=100e6))
    assert found["kvco_spread_pct"] == pytest.approx(75.0)
    assert all(found[f"kvco_spread_b{band}_pct"] == pytest.approx(75.0) for band in osc.BANDS)


def test_stopped_plateau_fails_the_figures():
    results = plateau_results()
    results[(0, 0.3, 0.0)]["amplitude"] = 0.0
    with pytest.raises(MeasurementError, match="did not start"):
        osc.figures(results)


def write_trip(folder, trip_time=None, fall_time=None,
               columns=("time", "v(vs_p)", "v(vs_n)", "v(amp_hi)", "v(vdd_osc)")):
    """A trip run: vs swept up and back as the deck sweeps it, amp_hi high from trip_time to fall_time."""
    low, high = osc.TRIP_SWING
    t = np.arange(0.0, osc.TRIP_START + 2 * osc.TRIP_RAMP, 2e-12)
    swing = low + (high - low) * np.clip(1 - np.abs((t - osc.TRIP_START) / osc.TRIP_RAMP - 1), 0, 1)
    sine = 0.5 * swing * np.sin(2 * np.pi * 2.4e9 * t)
    high_level = VDD * (t > trip_time) * (t < (fall_time or np.inf)) if trip_time else np.zeros(t.size)
    waves = {"time": t, "v(vs_p)": 1.2 + sine, "v(vs_n)": 1.2 - sine, "v(amp_hi)": high_level,
             "v(vdd_osc)": np.full(t.size, VDD)}
    np.savetxt(folder / "trip.txt", np.column_stack([waves[name] for name in columns]), header=" ".join(columns),
               comments="")
    return folder / "trip.txt"


def test_trip_is_midway_between_the_rising_and_the_falling_swing(tmp_path):
    # Rising 0.6 of the way up (0.78 V) and falling 0.4 of the way back down (0.72 V)
    rise = osc.TRIP_START + 0.6 * osc.TRIP_RAMP
    fall = osc.TRIP_START + 1.6 * osc.TRIP_RAMP
    assert osc.read_trip(write_trip(tmp_path, rise, fall)) == pytest.approx(0.75, abs=0.004)
    # Halfway both ways the swing is the mean of the ramp's ends
    rise, fall = osc.TRIP_START + 0.5 * osc.TRIP_RAMP, osc.TRIP_START + 1.5 * osc.TRIP_RAMP
    assert osc.read_trip(write_trip(tmp_path, rise, fall)) == pytest.approx(sum(osc.TRIP_SWING) / 2, abs=0.004)


def test_comparator_that_never_rises_or_is_high_from_the_start_fails(tmp_path):
    with pytest.raises(MeasurementError, match="did not rise"):
        osc.read_trip(write_trip(tmp_path))
    with pytest.raises(MeasurementError, match="already high"):
        osc.read_trip(write_trip(tmp_path, 1e-9))
    with pytest.raises(MeasurementError, match="did not fall"):
        osc.read_trip(write_trip(tmp_path, osc.TRIP_START + 0.5 * osc.TRIP_RAMP))
    with pytest.raises(spice.SimulationError, match="amp_hi"):
        osc.read_trip(write_trip(tmp_path, columns=("time", "v(vs_p)", "v(vs_n)", "v(vdd_osc)")))
