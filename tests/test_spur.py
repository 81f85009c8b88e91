# ----------------------------------------------------------------------------
# test_spur.py   Spur bench measurements on known signals
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from dentil import spur

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-9


def ripple(amplitude, cycles=8, points=400, drift=0.0):
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    return t, 1.2 + drift * t / t[-1] + amplitude * np.sin(2 * np.pi * t / PERIOD + 0.7)


# Fourier of the vctrl ripple

def test_fourier_reads_a_known_ripple():
    t, v = ripple(2e-3, drift=5e-3)
    assert spur.fourier(t, v, 100e6, 0, 8 * PERIOD) == pytest.approx(2e-3, rel=0.02)


def test_fourier_tells_a_double_ripple():
    t, v = ripple(4e-3)
    assert spur.fourier(t, v, 100e6, PERIOD, 7 * PERIOD) == pytest.approx(4e-3, rel=0.02)


def test_fourier_ignores_harmonics():
    t, v = ripple(1e-3)
    v = v + 3e-3 * np.sin(4 * np.pi * t / PERIOD)
    assert spur.fourier(t, v, 100e6, 0, 8 * PERIOD) == pytest.approx(1e-3, rel=0.02)


def test_fourier_needs_whole_cycles():
    t, v = ripple(2e-3)
    with pytest.raises(spur.SpurError):
        spur.fourier(t, v, 100e6, 0, 7.5 * PERIOD)


def test_fourier_window_inside_the_waveform():
    t, v = ripple(2e-3)
    with pytest.raises(spur.SpurError):
        spur.fourier(t, v, 100e6, PERIOD, 9 * PERIOD)


# Charge of a cycle

def pulses(first, second, cycles=4, points=2000):
    """A current of (amps, start, stop) pulses repeated every period."""
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    current = np.zeros_like(t)
    for amps, start, stop in (first, second):
        phase = t % PERIOD
        current[(phase >= start) & (phase < stop)] += amps
    return t, current


def test_kick_of_balanced_pulses():
    t, current = pulses((10e-6, 1e-9, 1.1e-9), (-10e-6, 5e-9, 5.1e-9))
    swings, nets = spur.cycle_charges(t, current, np.arange(5) * PERIOD)
    assert swings == pytest.approx(np.full(4, 1e-15), rel=0.03)
    assert nets == pytest.approx(np.zeros(4), abs=2e-17)


def test_kick_and_net_of_unequal_pulses_in_both_orders():
    t, current = pulses((10e-6, 1e-9, 1.2e-9), (-5e-6, 5e-9, 5.1e-9))
    swings, nets = spur.cycle_charges(t, current, np.arange(5) * PERIOD)
    assert swings == pytest.approx(np.full(4, 2e-15), rel=0.03)
    assert nets == pytest.approx(np.full(4, 1.5e-15), rel=0.03)
    t, current = pulses((-5e-6, 1e-9, 1.1e-9), (10e-6, 5e-9, 5.2e-9))
    swings, nets = spur.cycle_charges(t, current, np.arange(5) * PERIOD)
    assert swings == pytest.approx(np.full(4, 2e-15), rel=0.03)
    assert nets == pytest.approx(np.full(4, 1.5e-15), rel=0.03)


def test_charge_needs_edges_inside_the_waveform():
    t, current = pulses((10e-6, 1e-9, 1.1e-9), (-10e-6, 5e-9, 5.1e-9))
    with pytest.raises(spur.SpurError):
        spur.cycle_charges(t, current, [0.0])
    with pytest.raises(spur.SpurError):
        spur.cycle_charges(t, current, [0.0, 5 * PERIOD])


# Kick at the tank

def test_kick_phase_of_a_charge_at_the_crossing():
    """1 fC a cycle at the tank's zero crossing steps the phase by q / (C A) a cycle; the drift that follows
    makes a sawtooth whose fundamental is that step over pi."""
    cycles, points = 8, 4000
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    frequency = 2.5e9
    phase = frequency * t
    current = np.zeros_like(t)
    current[(t % PERIOD) < 0.02e-9] = 1e-15 / 0.02e-9
    capacitance, amplitude = 2e-12, 0.9
    step = 1e-15 / (capacitance * amplitude)
    found = spur.kick_phase(t, current, phase, capacitance, amplitude, 100e6, 0, cycles * PERIOD)
    assert found == pytest.approx(step / math.pi, rel=0.05)
    half = spur.kick_phase(t, current / 2, phase, capacitance, amplitude, 100e6, 0, cycles * PERIOD)
    assert half == pytest.approx(found / 2, rel=0.02)


def test_kick_phase_at_the_peak_is_small():
    cycles, points = 8, 4000
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = 2.5e9 * t + 0.225
    current = np.zeros_like(t)
    current[(t % PERIOD) < 0.02e-9] = 1e-15 / 0.02e-9
    found = spur.kick_phase(t, current, phase, 2e-12, 0.9, 100e6, 0, cycles * PERIOD)
    assert found < 0.1 * 1e-15 / (2e-12 * 0.9) / math.pi


# Spur terms

def test_ripple_term_of_the_architecture():
    assert spur.ripple_spur_dbc(150e6, 13e-3) == pytest.approx(-40.2, abs=0.1)
    assert spur.ripple_spur_dbc(150e6, 26e-3) == pytest.approx(-34.2, abs=0.1)


def test_phase_term_and_worst_sum():
    assert spur.phase_spur_dbc(0.02) == pytest.approx(-40.0, abs=1e-9)
    assert spur.worst_sum_dbc(-40.0, -40.0) == pytest.approx(-33.98, abs=0.01)
    assert spur.worst_sum_dbc(-40.0, -80.0) == pytest.approx(spur.worst_sum_dbc(-80.0, -40.0))
    assert spur.worst_sum_dbc(-40.0, -80.0) == pytest.approx(-39.91, abs=0.01)


def test_terms_need_positive_values():
    with pytest.raises(spur.SpurError):
        spur.ripple_spur_dbc(150e6, 0.0)
    with pytest.raises(spur.SpurError):
        spur.phase_spur_dbc(-1e-3)


def test_tank_capacitance_and_coil():
    inductance = spur.coil_inductance((ROOT / "circuits/coil.spice").read_text())
    assert inductance == pytest.approx(2e-9)
    assert spur.tank_capacitance(inductance, 2.5e9) == pytest.approx(2.026e-12, rel=1e-3)
    with pytest.raises(spur.SpurError):
        spur.coil_inductance(".subckt vco a b\n.ends vco\n")


# Waveform files

def test_missing_waveform_file_fails():
    with pytest.raises(spur.SpurError):
        spur.read_waves(CASES / "spur_waves_absent.txt", ["v(vctrl)"])


def test_garbled_waveform_file_fails():
    with pytest.raises(spur.SpurError):
        spur.read_waves(CASES / "spur_waves_garbled.txt", ["v(vctrl)"])


def test_waveform_without_the_vector_fails():
    with pytest.raises(spur.SpurError):
        spur.read_waves(CASES / "spur_waves_short.txt", ["v(vctrl)", "i(v.xtop.vssmp)"])
    assert spur.read_waves(CASES / "spur_waves_short.txt", ["v(vctrl)"])["v(vctrl)"].size == 3


def test_carrier_free_charge_keeps_the_kick():
    """A 0.5 mA reactive current at 2.5 GHz swings 32 fC a half period; averaged over the oscillator period
    it leaves the 1 fC pulse of each reference cycle."""
    cycles, points = 4, 20000
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    current = 0.5e-3 * np.cos(2 * np.pi * 2.5e9 * t)
    width = 20e-12
    for centre, charge in ((3e-9, 1e-15), (7e-9, -1e-15)):
        current += charge / (width * math.sqrt(2 * math.pi)) * np.exp(-0.5 * (((t % PERIOD) - centre) / width) ** 2)
    plain, _ = spur.cycle_charges(t, current, np.arange(1, 4) * PERIOD)
    smooth_t, smooth = spur.carrier_free(t, current, 0.4e-9)
    swings, nets = spur.cycle_charges(smooth_t, smooth, np.arange(1, 4) * PERIOD)
    assert plain[0] > 30e-15
    assert swings == pytest.approx(np.full(2, 1e-15), rel=0.05)
    assert nets == pytest.approx(np.zeros(2), abs=5e-17)


def test_kick_phase_of_a_switched_load():
    """A differential load that steps by 1.6 fF for half of each reference cycle moves the frequency by
    +/- dC w / (4 C), so the phase is a triangle whose fundamental is 4 / pi^2 of its peak-to-peak."""
    cycles, points = 8, 8000
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = 2.5e9 * t
    amplitude, capacitance, step = 0.9, 2e-12, 1.6e-15
    load = 16e-15 + step * ((t % PERIOD) < PERIOD / 2)
    current = -load * amplitude * 2 * np.pi * 2.5e9 * np.cos(2 * np.pi * phase)
    rate = step * 2 * np.pi * 2.5e9 / (4 * capacitance)
    expected = 4 / math.pi ** 2 * rate * PERIOD / 2
    found = spur.kick_phase(t, current, phase, capacitance, amplitude, 100e6, 0, cycles * PERIOD)
    assert found == pytest.approx(expected, rel=0.03)


def test_tank_load_reads_the_switched_capacitance():
    cycles, points = 4, 8000
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = 2.5e9 * t
    load = 16e-15 + 1.6e-15 * ((t % PERIOD) < PERIOD / 2)
    current = -load * 0.9 * 2 * np.pi * 2.5e9 * np.cos(2 * np.pi * phase)
    times, found = spur.tank_load(t, current, phase, 0.9, 2.5e9)
    inside = (times > PERIOD) & (times < 3 * PERIOD)
    assert np.max(found[inside]) == pytest.approx(17.6e-15, rel=0.01)
    assert np.min(found[inside]) == pytest.approx(16e-15, rel=0.01)


# ----------------------------------------------------------------------------
# Band search and oscillator fallbacks
# ----------------------------------------------------------------------------

def band_search(monkeypatch, frequencies):
    tried = []

    def measured(folder, corner, band, volts, fallbacks):
        tried.append(band)
        return frequencies[band]

    monkeypatch.setattr(spur, "band_frequency", measured)
    monkeypatch.setattr(spur, "tap_volts", lambda tap, corner: 1.2)
    return tried


def test_top_band_in_two_runs(monkeypatch):
    tried = band_search(monkeypatch, [2.30e9 + 0.03e9 * band for band in range(8)])
    band, found = spur.highest_band(None, None, 2.5e9, [])
    assert band == 7 and tried == [7, 6]
    assert found[7] == pytest.approx(2.51e9)


def test_lower_band_found_by_halves(monkeypatch):
    frequencies = [2.40e9 + 0.03e9 * band for band in range(8)]
    tried = band_search(monkeypatch, frequencies)
    band, _ = spur.highest_band(None, None, 2.5e9, [])
    assert band == 4 and frequencies[3] < 2.5e9 <= frequencies[4]
    assert tried[:2] == [7, 6] and len(tried) == len(set(tried))


def test_lowest_band_when_every_band_reaches(monkeypatch):
    band_search(monkeypatch, [2.6e9 + 0.01e9 * band for band in range(8)])
    assert spur.highest_band(None, None, 2.5e9, [])[0] == 0


def test_band_search_fails_when_the_top_band_is_short(monkeypatch):
    band_search(monkeypatch, [2.30e9 + 0.01e9 * band for band in range(8)])
    with pytest.raises(spur.SpurError, match="band 7"):
        spur.highest_band(None, None, 2.5e9, [])


def fallback_runs(monkeypatch, failing):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        if len(decks) <= failing:
            raise spur.spice.OperatingPointError("no operating point")

    monkeypatch.setattr(spur.spice, "run", run)
    return decks


DECK = "* deck\n.ic v(a)=0\n.control\ntran 1p 1n\n.endc\n"


def test_fallback_after_a_failed_operating_point(monkeypatch):
    decks = fallback_runs(monkeypatch, 1)
    assert spur.run_oscillator(DECK, None, "b7") == 1
    assert len(decks) == 2 and spur.FALLBACKS[0] in decks[1] and ".ic" not in decks[1]


def test_later_deck_starts_from_the_fallback(monkeypatch):
    decks = fallback_runs(monkeypatch, 0)
    assert spur.run_oscillator(DECK, None, "curve", first=1) == 1
    assert len(decks) == 1 and spur.FALLBACKS[0] in decks[0]


def test_second_fallback_when_the_first_fails(monkeypatch):
    decks = fallback_runs(monkeypatch, 2)
    assert spur.run_oscillator(DECK, None, "b6") == 2
    assert spur.FALLBACKS[1] in decks[2]


def test_every_fallback_failing_fails(monkeypatch):
    fallback_runs(monkeypatch, 3)
    with pytest.raises(spur.spice.OperatingPointError):
        spur.run_oscillator(DECK, None, "b5")
