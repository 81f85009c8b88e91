# ----------------------------------------------------------------------------
# test_measure.py   Measurements against signals with known answers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dentil.measure import (MeasurementError, average_power, band_overlap, crossings, cycle_phases, frequency,
                            held_cycles, judge_cycles, peak_amplitude, trailing, window_steps)


def sine(frequency_hz, delay=0.0, cycles=40, points=64):
    t = np.arange(int(cycles * points)) / (frequency_hz * points)
    return t, np.sin(2 * np.pi * frequency_hz * (t - delay))


def test_crossings_find_each_direction():
    t, v = sine(1e9, delay=0.1e-9)
    rising = crossings(t, v)
    falling = crossings(t, v, rising=False)
    assert rising[0] == pytest.approx(0.1e-9, abs=1e-13)
    assert falling[0] == pytest.approx(0.6e-9, abs=1e-12)


def test_frequency_of_a_known_sine():
    t, v = sine(2.5e9)
    assert frequency(t, v) == pytest.approx(2.5e9, rel=1e-4)
    assert frequency(t, v, start=4e-9, stop=12e-9) == pytest.approx(2.5e9, rel=1e-4)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        frequency(t, np.ones_like(t))


def test_garbled_waveforms_fail():
    t, v = sine(1e9)
    with pytest.raises(MeasurementError):
        crossings(t[::-1], v)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(MeasurementError):
        crossings(t, bad)
    with pytest.raises(MeasurementError):
        crossings(t, v[:-1])


def test_band_overlap_share_of_narrower_span():
    # 2.40-2.50 and 2.46-2.58: 40 MHz in common over the narrower 100 MHz span
    assert band_overlap([(2.40, 2.50), (2.46, 2.58)]) == pytest.approx(40.0)


def test_band_overlap_takes_the_worst_pair_in_either_order():
    assert band_overlap([(2.20, 2.30), (2.28, 2.38), (2.33, 2.43)]) == pytest.approx(20.0)
    assert band_overlap([(2.20, 2.30), (2.25, 2.35), (2.33, 2.43)]) == pytest.approx(20.0)


def test_band_overlap_is_negative_for_out_of_order_codes():
    assert band_overlap([(2.40, 2.50), (2.30, 2.40), (2.50, 2.60)]) < -90


def test_band_overlap_rejects_bad_input():
    with pytest.raises(MeasurementError):
        band_overlap([(2.4, 2.5)])
    with pytest.raises(MeasurementError):
        band_overlap([(2.4, 2.4), (2.4, 2.5)])


def locked_edges(ratio=25, reference=10e-9, offsets=()):
    """Reference falls every 10 ns; oscillator edges ratio per cycle, displaced by the given offsets.

    The last offset also holds for one cycle past the last reference edge.
    """
    cycles = len(offsets)
    reference_edges = np.arange(cycles + 1) * reference
    oscillator = []
    for cycle, offset in enumerate(list(offsets) + [offsets[-1]]):
        oscillator += list(cycle * reference + offset + np.arange(ratio) * reference / ratio)
    return reference_edges, np.array(oscillator)


def test_cycle_phases_sign_and_count():
    reference_edges, oscillator = locked_edges(offsets=[30e-12] * 5)
    counts, offsets = cycle_phases(reference_edges, oscillator, 25)
    assert list(counts) == [25] * 5
    assert offsets == pytest.approx([30e-12] * 5)
    reference_edges, oscillator = locked_edges(offsets=[-30e-12] * 5)
    counts, offsets = cycle_phases(reference_edges, oscillator, 25)
    assert offsets == pytest.approx([-30e-12] * 5)


def test_cycle_count_is_steady_with_an_edge_beside_the_reference():
    # Edges 1 ps either side of the reference edge, alternating, must still count 25 every cycle
    reference_edges, oscillator = locked_edges(offsets=[1e-12, -1e-12] * 3)
    counts, offsets = cycle_phases(reference_edges, oscillator, 25)
    assert list(counts) == [25] * 6
    assert offsets == pytest.approx([1e-12, -1e-12] * 3, abs=1e-15)


def test_cycle_count_sees_a_slip():
    reference_edges, oscillator = locked_edges(offsets=[0.0] * 4)
    oscillator = np.delete(oscillator, 60)                        # one period lost in the third cycle
    counts, _ = cycle_phases(reference_edges, oscillator, 25)
    assert list(counts) == [25, 25, 24, 25]


def test_held_cycles_counts_back_from_the_end():
    offsets = [50e-12, 20e-12, 8e-12, 4e-12, 3e-12, 2e-12]
    assert held_cycles([25] * 6, offsets, 25, 5e-12) == 3
    assert held_cycles([25] * 6, offsets[::-1], 25, 5e-12) == 1


def test_held_cycles_stops_at_a_wrong_count():
    assert held_cycles([25, 25, 24, 25, 25], [0.0] * 5, 25, 5e-12) == 2
    assert held_cycles([25, 25, 25, 25, 26], [0.0] * 5, 25, 5e-12) == 0


def test_held_cycles_rejects_bad_input():
    with pytest.raises(MeasurementError):
        held_cycles([], [], 25, 5e-12)
    with pytest.raises(MeasurementError):
        held_cycles([25, 25], [0.0], 25, 5e-12)


def test_average_power_of_two_supplies():
    t = np.linspace(0, 10e-9, 1001)
    volts = np.full_like(t, 1.8)
    ramp = np.linspace(0, 2e-3, t.size)
    power = average_power(t, [(volts, ramp), (volts, np.full_like(t, 5e-3))])
    assert power == pytest.approx(1.8 * 1e-3 + 1.8 * 5e-3, rel=1e-6)


def test_average_power_window_and_errors():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, 1e-3, 3e-3)
    assert average_power(t, [(np.full_like(t, 1.0), current)], start=6e-9) == pytest.approx(3e-3)
    with pytest.raises(MeasurementError):
        average_power(t, [])
    with pytest.raises(MeasurementError):
        average_power(t, [(np.full_like(t, 1.0), current)], start=20e-9)


def test_window_steps_remove_the_relaxation_and_the_ripple():
    # vctrl relaxes at -1 mV/ns with 20 mV of 2.5 GHz ripple; a 2 mV step is added from 10 to 14 ns
    t = np.linspace(0, 20e-9, 20001)
    base = 0.9 - 1e6 * t + 0.01 * np.sin(2 * np.pi * 2.5e9 * t)
    ramp = np.clip((t - 10e-9) / 4e-9, 0, 1) * 2e-3
    assert window_steps(t, base + ramp, [10e-9], [14e-9], 1.6e-9) == pytest.approx([2e-3], abs=2e-5)
    assert window_steps(t, base - ramp, [10e-9], [14e-9], 1.6e-9) == pytest.approx([-2e-3], abs=2e-5)


def test_window_steps_reject_bad_windows():
    t = np.linspace(0, 20e-9, 201)
    with pytest.raises(MeasurementError):
        window_steps(t, np.zeros_like(t), [14e-9], [10e-9], 1.6e-9)
    with pytest.raises(MeasurementError):
        window_steps(t, np.zeros_like(t), [2e-9], [4e-9], 1.6e-9)


def test_peak_amplitude_ignores_a_spike():
    t, v = sine(2.5e9, cycles=20, points=200)
    v = 0.8 * v
    v[250] = 1.5                                                  # one kick in the second cycle
    assert peak_amplitude(t, v) == pytest.approx(0.8, rel=1e-3)
    assert peak_amplitude(t, 0.4 * np.sin(2 * np.pi * 2.5e9 * t)) == pytest.approx(0.4, rel=1e-3)


def test_peak_amplitude_needs_cycles():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        peak_amplitude(t, np.zeros_like(t))


GAIN = 1e-3 / 20e-12          # 1 mV of step for a 20 ps offset


def test_judge_passes_a_correcting_sampler():
    offsets = np.array([40e-12, 30e-12, 20e-12])
    held = np.array([-0.2, -0.15, -0.1])                          # late oscillator holds a negative voltage
    good = judge_cycles([25] * 3, offsets, held, GAIN * offsets, 25, GAIN, 5e-12, 150e-12)
    assert list(good) == [True, True, True]


def test_judge_fails_a_wrong_sign_and_a_wrong_size():
    offsets = np.array([40e-12, 40e-12, 40e-12, 40e-12])
    held = np.full(4, -0.2)
    steps = GAIN * offsets * np.array([-1.0, 0.4, 2.5, 1.0])
    good = judge_cycles([25] * 4, offsets, held, steps, 25, GAIN, 5e-12, 150e-12)
    assert list(good) == [False, False, False, True]


def test_judge_fails_a_drifting_phase_and_a_wrong_count():
    offsets = np.array([160e-12, 40e-12, -160e-12])
    held = -np.sign(offsets) * 0.2
    good = judge_cycles([25, 26, 25], offsets, held, GAIN * offsets, 25, GAIN, 5e-12, 150e-12)
    assert list(good) == [False, False, False]


def test_judge_below_the_floor_needs_only_a_small_step():
    offsets = np.array([2e-12, 2e-12])
    steps = np.array([GAIN * 8e-12, GAIN * 12e-12])               # under and over twice the step at 5 ps
    good = judge_cycles([25, 25], offsets, [0.01, 0.01], steps, 25, GAIN, 5e-12, 150e-12)
    assert list(good) == [True, False]


def test_judge_rejects_bad_input():
    with pytest.raises(MeasurementError):
        judge_cycles([25], [1e-12, 2e-12], [0.1], [0.0], 25, GAIN, 5e-12, 150e-12)
    with pytest.raises(MeasurementError):
        judge_cycles([25], [1e-12], [0.1], [0.0], 25, -GAIN, 5e-12, 150e-12)


def test_trailing_counts_final_true_entries():
    assert trailing([True, False, True, True]) == 2
    assert trailing([True, True, False]) == 0
    assert trailing([]) == 0

