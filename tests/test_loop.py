# ----------------------------------------------------------------------------
# test_loop.py   Loop gain, worst cases and calibration cases
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from dentil import design, fit, loop, trim

RECORD = Path(__file__).parent / "cases/fit_measured_tt.json"

# Type-2 loop with C2 negligible: L = a (1 + s tau) / s^2, a = K 2 pi Kvco / C1
R, C1, C2 = 10e3, 100e-12, 1e-18
GAIN, KVCO = 1e-6, 100e6


def closed_form():
    a = GAIN * 2 * math.pi * KVCO / C1
    tau = R * C1
    crossover = math.sqrt((a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    natural = math.sqrt(a)
    damping = a * tau / (2 * natural)
    spread = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1))
    return bandwidth / (2 * math.pi), math.degrees(math.atan(crossover * tau)), crossover / (2 * math.pi)


def test_type_two_loop_matches_its_closed_form():
    bandwidth, margin, crossover = loop.margins(GAIN, KVCO, dict(r_ohm=R, c1_f=C1, c2_f=C2))
    expected = closed_form()
    assert bandwidth == pytest.approx(expected[0], rel=1e-3)
    assert margin == pytest.approx(expected[1], abs=0.05)
    assert crossover == pytest.approx(expected[2], rel=1e-3)


def test_pole_capacitor_takes_phase():
    without = loop.margins(GAIN, KVCO, dict(r_ohm=R, c1_f=C1, c2_f=C2))[1]
    pole = 1 / (2 * math.pi * R * 10e-12)
    crossover = closed_form()[2]
    taken = math.degrees(math.atan(crossover / pole))
    with_pole = loop.margins(GAIN, KVCO, dict(r_ohm=R, c1_f=C1, c2_f=10e-12))[1]
    assert with_pole < without - 0.8 * taken


def test_pfd_gain_matches_the_sampler_when_icp_is_two_pi_n_kss():
    k_ss, ratio = 1e-6, 25
    icp = 2 * math.pi * ratio * k_ss
    assert loop.mode_gain("pfd", k_ss, icp, ratio) == pytest.approx(k_ss)
    assert loop.mode_gain("combined", k_ss, icp, ratio) == pytest.approx(2 * k_ss)
    assert loop.mode_gain("locked", k_ss, icp, ratio) == k_ss
    with pytest.raises(ValueError):
        loop.mode_gain("bang", k_ss, icp, ratio)


def test_no_gain_is_refused():
    with pytest.raises(loop.LoopError):
        loop.margins(0.0, KVCO, dict(r_ohm=R, c1_f=C1, c2_f=C2))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bandwidth_picks_furthest_outside(order):
    cases = [dict(bw_hz=2.0e6, tag="inside"), dict(bw_hz=3.4e6, tag="high"), dict(bw_hz=1.3e6, tag="low")]
    assert loop.worst_bandwidth(cases[::order])["tag"] == "high"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bandwidth_inside_picks_nearest_edge(order):
    cases = [dict(bw_hz=2.9e6, tag="near high"), dict(bw_hz=1.7e6, tag="near low"), dict(bw_hz=2.2e6, tag="mid")]
    assert loop.worst_bandwidth(cases[::order])["tag"] == "near high"


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_margin(order):
    cases = [dict(pm_deg=61.0, tag="a"), dict(pm_deg=48.5, tag="b"), dict(pm_deg=55.0, tag="c")]
    assert loop.lowest_margin(cases[::order])["tag"] == "b"


def test_no_cases_fail():
    with pytest.raises(loop.LoopError):
        loop.worst_bandwidth([])
    with pytest.raises(loop.LoopError):
        loop.lowest_margin([])


def linear_record(centres, slope=100e6):
    bands = [dict(band=band, vctrl=[0.3, 0.9, 1.5], freq_hz=[centre + slope * (volts - 0.9) for volts in (0.3, 0.9, 1.5)])
             for band, centre in enumerate(centres)]
    return dict(bands=bands, vcal_v=[0.3 + 0.2 * tap for tap in range(8)])


def test_calibration_takes_the_counts_and_the_true_lock_voltage():
    found = loop.calibrations(linear_record([2.20e9, 2.26e9, 2.32e9, 2.38e9, 2.44e9, 2.50e9, 2.56e9, 2.62e9]))
    case = next(case for case in found if case["band"] == 5 and case["ratio"] == 25 and not case["retried"])
    assert case["lock_v"] == pytest.approx(0.9, abs=1e-4)
    assert case["kvco"] == pytest.approx(100e6, rel=1e-6)
    # tap 3 (0.9 V) counts 800, at the target, so the pair goes up to tap 6 (1.5 V), which counts 819
    taps = [0.3 + 0.2 * tap for tap in (3, 6)]
    counts = [math.floor((2.50e9 + 100e6 * (volts - 0.9)) * 3.2e-7) for volts in taps]
    assert case["taps"] == [(3, counts[0]), (6, counts[1])] and counts == [800, 819]
    assert (case["step"], case["distance"]) == (19, 3)
    assert (case["gm_code"], case["cp_code"]) == trim.trim_codes(19, 25)
    assert case["estimate_v"] == pytest.approx(taps[0])
    # every accepted ratio lies between the two counts of its bracket
    for case in (case for case in found if not case["retried"]):
        (_, low), (_, high) = sorted(case["taps"][-2:])
        assert min(low, high) <= case["ratio"] * 32 <= max(low, high)


def test_no_bracket_fails():
    with pytest.raises(loop.LoopError):
        loop.calibrations(linear_record([1.0e9] * 8, slope=1e6))


def test_lock_voltage_beyond_a_tap_is_found_on_the_straight_extension():
    curve = loop.Curve([0.3, 0.9, 1.5], [2.40e9, 2.46e9, 2.52e9])
    assert loop.lock_voltage(curve, 2.39e9, 0.3, 1.5) == pytest.approx(0.2, abs=1e-6)
    assert curve.slope(0.1) == pytest.approx(100e6)
    with pytest.raises(loop.LoopError):
        loop.lock_voltage(curve, 2.0e9, 0.3, 1.5)


def test_search_keeps_the_band_counted_nearest_the_target():
    found = loop.calibrations(linear_record([2.20e9, 2.26e9, 2.32e9, 2.38e9, 2.44e9, 2.50e9, 2.56e9, 2.62e9]))
    chosen = {case["ratio"]: case["band"] for case in found if case.get("chosen")}
    # 64-cycle counts at tap 3 (0.9 V): band 5 reads 100 against 100 at N = 25, and at N = 24 band 3's 95
    # and band 4's 97 lie one count either side of 96, so the lower band is kept
    assert chosen[25] == 5 and chosen[24] == 3


# ----------------------------------------------------------------------------
# Amplitude search
# ----------------------------------------------------------------------------

def test_code_peaks_run_straight_through_and_beyond_the_codes():
    peaks = loop.code_peaks([8, 4, 12], [0.9, 0.7, 1.0])
    assert peaks[4] == pytest.approx(0.7) and peaks[6] == pytest.approx(0.8)
    assert peaks[0] == pytest.approx(0.5) and peaks[15] == pytest.approx(1.075)
    assert loop.code_peaks([8], [0.95]) == [0.95] * 16
    with pytest.raises(loop.LoopError):
        loop.code_peaks([4, 4], [0.7, 0.8])
    with pytest.raises(loop.LoopError):
        loop.code_peaks([], [])


@pytest.mark.parametrize("trip", [0.41, 0.6, 0.83, 1.2])
def test_searched_code_is_the_largest_below_the_trip(trip):
    peaks = [0.4 + 0.05 * code for code in range(16)]
    below = [code for code, peak in enumerate(peaks) if peak <= trip]
    assert loop.searched_code(peaks, trip) == max(below)
    # Every code above the trip: the search ends at code 0
    assert loop.searched_code(peaks, 0.1) == 0


def test_searched_swing_scales_with_the_band_and_the_clocked_gain():
    record = fit.load(RECORD)
    amplitude = record["amplitude_v"]
    bands = loop.curves(record)
    other = 7 if amplitude["band"] != 7 else 0
    scale = (float(bands[other](0.9)) / float(bands[amplitude["band"]](0.9))) ** 1.85
    code, swing = loop.searched_swing(record, other)
    peaks = loop.code_peaks(amplitude["codes"], amplitude["peak_v"])
    assert swing == pytest.approx(peaks[code] * scale * record["iso_gain"], rel=1e-9)
    assert peaks[code] * scale <= record["amp_hi_trip_v"] or code == 0
    assert code == 15 or peaks[code + 1] * scale > record["amp_hi_trip_v"]
