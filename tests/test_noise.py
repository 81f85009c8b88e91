# ----------------------------------------------------------------------------
# test_noise.py   Noise budget against cases with known answers
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from dentil import noise, spice

CASES = Path(__file__).parent / "cases"
F_OUT = 2.5e9


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_flat_phase_noise_integrates_to_its_known_jitter():
    f = np.logspace(3, 9, 61)
    expected = math.sqrt(2 * 1e-10 * (50e6 - 10e3)) / (2 * math.pi * F_OUT)
    assert expected == pytest.approx(6.3656e-12, rel=1e-4)
    assert noise.integrated_jitter(f, np.full_like(f, -100.0), F_OUT) == pytest.approx(expected, rel=1e-3)


def test_jitter_follows_level_and_carrier():
    f = np.logspace(3, 9, 61)
    base = noise.integrated_jitter(f, np.full_like(f, -100.0), F_OUT)
    assert noise.integrated_jitter(f, np.full_like(f, -94.0), F_OUT) == pytest.approx(2 * base, rel=0.01)
    assert noise.integrated_jitter(f, np.full_like(f, -100.0), 2 * F_OUT) == pytest.approx(base / 2, rel=1e-6)


def test_noise_outside_the_band_is_left_out():
    f = np.logspace(3, 9, 601)
    inside = np.where((f > 5e3) & (f < 100e6), -100.0, -40.0)
    flat = noise.integrated_jitter(f, np.full_like(f, -100.0), F_OUT)
    assert noise.integrated_jitter(f, inside, F_OUT) == pytest.approx(flat, rel=1e-3)


# ----------------------------------------------------------------------------
# Loop transfers
# ----------------------------------------------------------------------------

def loop():
    return noise.checked_loop(noise.NOMINAL)


def test_reference_path_is_low_pass_with_n_squared():
    paths = noise.transfers(np.array([1e3, 100e6]), loop())
    assert paths["reference"][0] == pytest.approx(25 ** 2, rel=0.01)
    assert paths["reference"][1] < 1e-3 * 25 ** 2


def test_oscillator_path_is_high_pass():
    paths = noise.transfers(np.array([10e3, 100e6]), loop())
    assert paths["oscillator"][0] < 1e-4
    assert paths["oscillator"][1] == pytest.approx(1.0, rel=0.02)


def test_crossover_and_bandwidth_of_the_nominal_loop():
    f = np.logspace(5, 8, 3001)
    gain = np.abs(noise.open_loop(f, loop()))
    crossover = f[np.flatnonzero(gain < 1)[0]]
    assert 1.1e6 < crossover < 1.5e6
    bandwidth = noise.bandwidth(f, noise.transfers(f, loop())["reference"] / 25 ** 2)
    assert 1.5e6 < bandwidth < 3.0e6


def test_current_and_resistor_paths_outside_the_loop():
    nominal = loop()
    f = np.array([200e6])
    paths = noise.transfers(f, nominal)
    s = 2j * math.pi * f[0]
    divider = nominal["c1"] / (nominal["c1"] + nominal["c2"] + s * nominal["r"] * nominal["c1"] * nominal["c2"])
    assert paths["resistor"][0] == pytest.approx(abs(nominal["kvco"] / f[0] * divider) ** 2, rel=0.02)
    impedance = noise.filter_impedance(f, nominal["r"], nominal["c1"], nominal["c2"])[0]
    assert paths["current"][0] == pytest.approx(abs(nominal["kvco"] / f[0] * impedance) ** 2, rel=0.02)


def test_dominant_picks_the_larger_in_both_orders():
    assert noise.dominant({"sampler": 30e-15, "oscillator": 110e-15}) == "oscillator"
    assert noise.dominant({"oscillator": 110e-15, "sampler": 30e-15}) == "oscillator"
    assert noise.dominant({"crystal": 50e-15, "ref_buffer": 40e-15}) == "crystal"
    assert noise.dominant({"ref_buffer": 40e-15, "crystal": 50e-15}) == "crystal"


def test_gated_noise_keeps_white_and_squares_slow():
    white = np.full(5, 4e-28)
    assert noise.gated(white, 0.44) == pytest.approx(0.44 * white)
    slow = np.array([1e-24, 1e-26, 4e-28])
    assert noise.gated(slow, 0.5)[0] == pytest.approx(0.25 * 1e-24 + 0.25 * 4e-28)


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def synthetic_crossings(isf, kicks, charge, period=413e-12, drift=2e-4):
    """Rising crossings of an oscillator whose phase jumps by isf(theta) * charge at each kick."""
    t = np.arange(0, kicks[-1] + 6e-9, 0.05e-12)
    total = 2 * np.pi * (t / period) * (1 - drift * t / 1e-7)
    thetas, steps = [], []
    for kick in kicks:
        theta = np.interp(kick, t, total) % (2 * np.pi)
        thetas.append(theta)
        steps.append(isf(theta) * charge)
        total = total + np.where(t > kick, steps[-1], 0.0)
    crossings = np.interp(2 * np.pi * np.arange(1, int(total[-1] / (2 * np.pi))), total, t)
    return crossings, np.array(thetas), np.array(steps)


def test_phase_steps_recover_a_sine_isf():
    kicks = 20e-9 + np.arange(24) * 5e-9 + np.random.default_rng(3).uniform(0, 413e-12, 24)
    isf = lambda theta: 3.4e11 * np.cos(theta + 0.3) + 0.2e11
    crossings, thetas, steps = synthetic_crossings(isf, kicks, 50e-15)
    phases, found = noise.phase_steps(crossings, kicks)
    assert np.max(np.abs(np.angle(np.exp(1j * (phases - thetas))))) < 2e-3
    assert found == pytest.approx(steps, abs=3e-4)
    coefficients = noise.fourier_fit(phases, found / 50e-15)
    assert coefficients[0] == pytest.approx(0.2e11, abs=0.05e11)
    assert coefficients[1] == pytest.approx(3.4e11 * math.cos(0.3), rel=0.02)
    assert coefficients[2] == pytest.approx(-3.4e11 * math.sin(0.3), rel=0.05)


def test_phase_advance_has_positive_sign():
    kicks = 20e-9 + np.arange(12) * 5e-9
    crossings, _, _ = synthetic_crossings(lambda theta: 1e11 + 0 * theta, kicks, 50e-15)
    _, found = noise.phase_steps(crossings, kicks)
    assert np.all(found > 0)
    assert found == pytest.approx(np.full(12, 5e-3), rel=0.05)


def test_oscillator_psd_from_a_flat_isf_and_white_noise():
    f = np.array([1e6])
    isf = np.full(12, 3e11)
    white = np.full(12, 1e-22)
    psd = noise.oscillator_psd(f, 2.5e9, isf, white, np.zeros(12), np.zeros(12))
    assert psd[0] == pytest.approx(9e22 * 1e-22 / (2 * math.pi * 1e6) ** 2, rel=1e-9)


# ----------------------------------------------------------------------------
# Missing or garbled inputs
# ----------------------------------------------------------------------------

def test_loop_without_a_key_fails():
    with pytest.raises(noise.NoiseError, match="kvco"):
        noise.checked_loop(json.loads((CASES / "loop_missing_kvco.json").read_text()))


def test_loop_with_a_bad_value_fails():
    with pytest.raises(noise.NoiseError):
        noise.checked_loop({**noise.NOMINAL, "r": "14k"})
    with pytest.raises(noise.NoiseError):
        noise.checked_loop({**noise.NOMINAL, "mode": "open"})
    with pytest.raises(noise.NoiseError):
        noise.checked_loop({**noise.NOMINAL, "k_ss": float("nan")})


@pytest.mark.parametrize("name", ["noise_spectrum_garbled", "noise_spectrum_negative", "absent"])
def test_garbled_or_missing_spectrum_fails(name):
    with pytest.raises((noise.NoiseError, spice.SimulationError)):
        noise.spectrum(CASES, name)


def test_phase_noise_outside_the_band_fails():
    f = np.logspace(5, 9, 41)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(f, np.full_like(f, -100.0), F_OUT)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(np.logspace(3, 9, 61), np.full(61, np.nan), F_OUT)


def test_too_few_crossings_fail():
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(np.arange(5) * 400e-12, np.array([1e-9, 6e-9, 11e-9]))


def test_missing_files_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.includes(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), spice.Corner())
    with pytest.raises(noise.NoiseError):
        noise.read_csv(tmp_path / "phase_noise_tt.csv")


@pytest.mark.parametrize("name", ["loop_garbled.json", "loop_missing_kvco.json", "absent.json"])
def test_command_line_refuses_a_bad_loop_file(name, tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.main(["--corner", "tt", "--loop", str(CASES / name), "--folder", str(tmp_path)])
