# ----------------------------------------------------------------------------
# test_lock_pfd.py   Figures of the PFD-only run
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import lock
from dentil import spice
from dentil.measure import MeasurementError

OSCILLATOR = 400e-12
REFERENCE = 10e-9


def test_lock_point_is_the_replica_less_the_tap_lag():
    crossings = 0.1e-9 + OSCILLATOR * np.arange(200)
    rises = crossings[::25] + 150e-12
    assert lock.pfd_lock_point(crossings, rises, 600e-12) == pytest.approx(50e-12, abs=1e-15)
    # a replica shorter than the tap lag wraps into the period before
    assert lock.pfd_lock_point(crossings, rises, 100e-12) == pytest.approx(350e-12, abs=1e-15)


def test_lock_point_needs_a_divider_edge():
    with pytest.raises(MeasurementError):
        lock.pfd_lock_point(0.1e-9 + OSCILLATOR * np.arange(20), [], 600e-12)


def test_phase_is_positive_for_a_late_divider():
    references = 1e-9 + REFERENCE * np.arange(5)
    divided = references + np.array([30e-12, 20e-12, 0.0, -10e-12, -25e-12])
    phases = lock.pfd_phases(references, divided)
    assert phases * 1e12 == pytest.approx([30, 20, 0, -10, -25], abs=1e-3)


def test_following_takes_the_first_later_event():
    found = lock.following([1.0, 2.0, 3.0, 4.0], [0.5, 2.0, 3.5])
    assert list(found) == [1.0, 3.0, 4.0]
    with pytest.raises(MeasurementError):
        lock.following([1.0], [2.0])


def test_growth_has_the_sign_of_the_trend():
    assert lock.pfd_growth([35e-12, -30e-12, 25e-12, 20e-12, 15e-12, 10e-12]) == pytest.approx(-15e-12)
    assert lock.pfd_growth([5e-12, 10e-12, -20e-12, 40e-12]) == pytest.approx(30e-12)
    with pytest.raises(MeasurementError):
        lock.pfd_growth([10e-12, np.nan, 5e-12])


def test_events_are_counted_per_cycle():
    edges = REFERENCE * np.arange(4)
    assert list(lock.per_cycle([1e-9, 2e-9, 12e-9, 25e-9, 31e-9], edges)) == [2, 1, 1]


def pulses(width, count=4, step=1e-12):
    """One rail-to-rail pulse of the given width 1 ns into each reference cycle, 10 ps edges."""
    t = np.arange(0.0, count * REFERENCE, step)
    v = np.zeros_like(t)
    for cycle in range(count):
        rise = cycle * REFERENCE + 1e-9
        v += np.clip((t - rise + 5e-12) / 10e-12, 0, 1) * np.clip((rise + width + 5e-12 - t) / 10e-12, 0, 1)
    return t, 1.8 * v


def test_high_time_reads_each_pulse_width():
    t, v = pulses(120e-12)
    widths = lock.high_times(t, v, 0.9, REFERENCE * np.arange(4))
    assert widths * 1e12 == pytest.approx([120, 120, 120], abs=0.5)
    with pytest.raises(MeasurementError):
        lock.high_times(t, v, 0.9, [0.0, 50e-9])


def ripple_wave(step_mv, step=1e-12):
    """vctrl with 27 mV of ripple at 2.5 GHz and a step of step_mv at 15 ns."""
    t = np.arange(0.0, 40e-9, step)
    v = 0.9 + 0.0135 * np.sin(2 * np.pi * t / OSCILLATOR) + step_mv * 1e-3 * (t >= 15e-9)
    return t, v


def test_ripple_drops_the_oscillator_and_keeps_the_step():
    t, v = ripple_wave(5.0)
    ripple = lock.cycle_ripple(t, v, [2e-9, 12e-9, 22e-9, 32e-9], lock.SPAN)
    assert ripple * 1e3 == pytest.approx([0.0, 5.0, 0.0], abs=0.05)


def test_ripple_needs_its_span_inside_the_run():
    t, v = ripple_wave(5.0)
    with pytest.raises(MeasurementError):
        lock.cycle_ripple(t, v, [1e-9, 11e-9], lock.SPAN)
    with pytest.raises(MeasurementError):
        lock.cycle_ripple(t, np.where(t > 5e-9, np.nan, v), [2e-9, 12e-9], lock.SPAN)


@pytest.mark.parametrize("leak", [0.4e-9, -0.7e-9])
def test_off_current_is_found_under_the_ripple_current(leak):
    t = np.arange(0.0, 110e-9, 2e-12)
    capacitance = 80e-15
    v = 0.9 + 0.0135 * np.sin(2 * np.pi * t / OSCILLATOR) + 2e-3 * t / 110e-9
    current = -capacitance * np.gradient(v, t) + leak
    start, stop = 2 * OSCILLATOR, 250 * OSCILLATOR
    found, fitted = lock.off_current(t, current, v, start, stop)
    assert found == pytest.approx(leak, abs=0.02e-9)
    assert fitted == pytest.approx(capacitance, rel=1e-3)


def test_off_current_refuses_a_garbled_waveform():
    t = np.arange(0.0, 20e-9, 2e-12)
    v = 0.9 + 0.0135 * np.sin(2 * np.pi * t / OSCILLATOR)
    current = np.where(t > 10e-9, np.nan, 1e-9)
    with pytest.raises(MeasurementError):
        lock.off_current(t, current, v, 0.0, 16e-9)
    with pytest.raises(MeasurementError):
        lock.off_current(t, np.ones(10), v, 0.0, 16e-9)


def test_pfd_top_holds_the_sampler_off_and_reads_its_current():
    text = lock.pfd_top()
    sampler = next(line.split() for line in text.split("\n") if line.startswith("XSMP"))
    assert sampler[5] == "vss" and sampler[-4] == "vctrl_smp"
    assert "VSMP   vctrl_smp vctrl 0" in text


def test_pfd_top_refuses_a_top_level_without_the_sampler(monkeypatch):
    monkeypatch.setattr(lock, "top_level", lambda fits: ".subckt dentil a b\nXCP a b charge_pump\n.ends dentil")
    with pytest.raises(spice.SimulationError):
        lock.pfd_top()


def error_waves(lag):
    """trk falls every reference period, ref_rep rises 700 ps later and div_c lag after ref_rep."""
    t = np.arange(0, 20 * REFERENCE, 5e-12)
    sampling = 1e-9 + REFERENCE * np.arange(18)
    phase = (t - 1.7e-9) % REFERENCE
    ref_rep = np.where(phase < REFERENCE / 2, 1.8, 0.0)
    divided = 1.7e-9 + lag + REFERENCE * np.arange(18)
    return t, {"time": t, "ref_rep": ref_rep}, {"div": divided}, sampling


def test_pfd_error_is_the_divider_lag_behind_the_replica():
    t, waves, found, sampling = error_waves(30e-12)
    figures = lock.pfd_error("settle", t, waves, found, sampling, 1.8)
    assert figures["settle_pfd_error_ps"] == pytest.approx(30, abs=3)
    assert figures["settle_pfd_error_min_ps"] <= figures["settle_pfd_error_ps"] <= figures["settle_pfd_error_max_ps"]
    # an early divider reads negative, named for its run
    t, waves, found, sampling = error_waves(-45e-12)
    assert lock.pfd_error("transistor", t, waves, found, sampling, 1.8)["transistor_pfd_error_ps"] == \
        pytest.approx(-45, abs=3)


def test_pfd_error_without_replica_is_empty_and_without_edges_fails():
    t, waves, found, sampling = error_waves(30e-12)
    assert lock.pfd_error("settle", t, {"time": t}, found, sampling, 1.8) == {}
    with pytest.raises(MeasurementError):
        lock.pfd_error("settle", t, dict(waves, ref_rep=np.zeros_like(t)), found, sampling, 1.8)


def test_dz_en_rises_at_the_arming_time_and_other_pins_hold():
    assert lock.drive("dz_en", 0, 5e-7) == "PWL(0 0 5.000000e-07 0 5.000500e-07 {vdd})"
    assert lock.drive("dz_en", 1, None) == "{1*vdd}"
    assert lock.drive("band0", 1, 5e-7) == "{1*vdd}"
    text = lock.netlist(spice.Corner(), {}, dict(lock.design.PRESET, dz_en=0, dz_arm=4e-7), 0.0, 0.9, None, "")
    assert "VDZ_EN     dz_en_drive 0 PWL(0 0 4.000000e-07" in text
