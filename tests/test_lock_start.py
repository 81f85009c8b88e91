# ----------------------------------------------------------------------------
# test_lock_start.py   Start figures of the lock runs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches.lock import PERIOD, START_DRIFT, held_ratio, phase_rate_offset, start_sign, start_state, unsettled
from dentil.measure import MeasurementError


def reference(count, duty=0.5, late=0.0, at=None):
    """Edges of a ref_ck run with the given duty, and trk falls 0.6 ns after each rise. One trk fall,
    the one numbered at, comes late by the given time."""
    rises = 1e-9 + PERIOD * np.arange(count)
    trk = rises + 0.6e-9
    if at is not None:
        trk[at:] += late
    return dict(ref_rise=rises, ref_fall=rises + duty * PERIOD, trk=trk)


def test_settled_start_reads_its_duty_and_no_drift():
    duty, drift = start_state(reference(12, duty=0.48), release=100e-9, stop=115e-9)
    assert duty == pytest.approx(0.48)
    assert drift == pytest.approx(0.0, abs=1e-15)


def test_one_late_trk_edge_sets_the_drift():
    duty, drift = start_state(reference(12, late=3e-12, at=6), release=100e-9, stop=115e-9)
    assert drift == pytest.approx(3e-12, rel=1e-3)


def test_the_first_cycle_is_left_out():
    _, drift = start_state(reference(12, late=-150e-12, at=1), release=100e-9, stop=115e-9)
    assert drift == pytest.approx(0.0, abs=1e-15)


def test_too_few_cycles_fail():
    with pytest.raises(MeasurementError):
        start_state(reference(2), release=30e-9, stop=30e-9)
    with pytest.raises(MeasurementError):
        start_state(reference(12), release=5e-9, stop=115e-9)


def test_unsettled_names_each_failing_run():
    figures = {"settle_ref_duty_pct": 56.0, "settle_trk_period_drift_ps": 0.1,
               "transistor_ref_duty_pct": 50.0, "transistor_trk_period_drift_ps": 2 * START_DRIFT * 1e12}
    assert unsettled(figures) == ["settle", "transistor"]
    figures["settle_ref_duty_pct"] = 44.0
    assert unsettled(figures) == ["settle", "transistor"]
    figures["settle_ref_duty_pct"] = 50.0
    assert unsettled(figures) == ["transistor"]
    assert unsettled({"settle_ref_duty_pct": 50.0, "settle_trk_period_drift_ps": 0.1}) == []


def test_unsettled_fails_a_missing_drift():
    assert unsettled({"settle_ref_duty_pct": 50.0, "settle_trk_period_drift_ps": float("nan")}) == ["settle"]
    assert unsettled({"transistor_ref_duty_pct": 50.0}) == ["transistor"]


def test_held_ratio_of_a_known_slope():
    offsets = np.array([10e-12, 20e-12, 40e-12])
    amplitude, frequency = 0.8, 2.5e9
    held = -0.5 * amplitude * 2 * np.pi * frequency * offsets
    assert held_ratio(offsets, held, amplitude, frequency)["transistor_held_ratio"] == pytest.approx(0.5)
    assert held_ratio(offsets, -held, amplitude, frequency)["transistor_held_ratio"] == pytest.approx(-0.5)
    assert held_ratio(np.array([10e-12, 11e-12]), held[:2], amplitude, frequency) == {}


def test_start_sign_of_a_late_and_an_early_oscillator():
    assert start_sign(35e-12, -0.3) == 1
    assert start_sign(35e-12, 0.3) == 0
    assert start_sign(-20e-12, 0.2) == 1
    assert start_sign(-20e-12, -0.2) == 0


def test_start_sign_without_a_reading_fails():
    with pytest.raises(MeasurementError):
        start_sign(float("nan"), -0.3)
    with pytest.raises(MeasurementError):
        start_sign(35e-12, 0.0)


def oscillator_run(offset_hz, count=6, trk_at=0.6e-9, delay=20e-12):
    """trk falls and the detector's rising crossings of an oscillator offset_hz from N fref, whose
    crossing sits delay after the trk fall at the third reference cycle."""
    frequency = 25 * 100e6 + offset_hz
    trk = trk_at + PERIOD * np.arange(count)
    crossings = trk[2] + delay + (np.arange(-60, 100) / frequency)
    return dict(trk=trk, detector=crossings)


@pytest.mark.parametrize("offset_hz", [0.3e6, -0.2e6])
def test_phase_rate_reads_the_offset_and_its_sign(offset_hz):
    found = oscillator_run(offset_hz)
    assert phase_rate_offset(found, found["trk"][2], 0.0, 2.5e9) == pytest.approx(offset_hz, rel=0.01)


def test_phase_rate_needs_an_edge_before_the_first():
    found = oscillator_run(0.1e6)
    with pytest.raises(MeasurementError):
        phase_rate_offset(found, found["trk"][0], 0.0, 2.5e9)
