# ----------------------------------------------------------------------------
# test_fit.py   Fit record checks and the fit arithmetic
# ----------------------------------------------------------------------------

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from dentil import fit

CASES = Path(__file__).parent / "cases"


def record():
    return json.loads((CASES / "fit_measured_tt.json").read_text())


def test_measured_record_loads():
    found = fit.load(CASES / "fit_measured_tt.json")
    assert len(found["bands"]) == 8 and len(found["icp_a"]) == 32


def test_missing_record_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.load(tmp_path / "fit.json")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text((CASES / "fit_measured_tt.json").read_text()[:-40])
    with pytest.raises(fit.FitError):
        fit.load(path)


@pytest.mark.parametrize("key", fit.KEYS)
def test_every_key_is_needed(key):
    broken = record()
    del broken[key]
    with pytest.raises(fit.FitError):
        fit.check(broken)


@pytest.mark.parametrize("change", [
    lambda r: r["gm_a_per_v"].pop(),
    lambda r: r["icp_a"].__setitem__(3, "0.2 mA"),
    lambda r: r["bands"][2]["freq_hz"].pop(),
    lambda r: r["bands"].pop(),
    lambda r: r["filter"].pop("c2_f"),
    lambda r: r["dead_zone_s"].pop("late"),
    lambda r: r.__setitem__("held_ratio", float("nan")),
    lambda r: r["bands"][5].__setitem__("vctrl", [0.3, 0.6, 1.5]),
])
def test_damaged_record_fails(change):
    broken = copy.deepcopy(record())
    change(broken)
    with pytest.raises(fit.FitError):
        fit.check(broken)


def test_scaled_band_matches_an_lc_tank():
    inductance, varactor = 2e-9, [0.30e-12, 0.25e-12, 0.20e-12]
    volts = [0.3, 0.9, 1.5]

    def tank(fixed):
        return [1 / (2 * math.pi * math.sqrt(inductance * (fixed + share))) for share in varactor]

    shape, other = tank(1.6e-12), tank(1.9e-12)
    scaled_volts, scaled = fit.scaled_band((volts, shape), other[1])
    assert scaled_volts == volts
    assert scaled == pytest.approx(other, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_lock_point_of_a_sine_current(order):
    delays = np.arange(fit.CURVE_POINTS) * fit.SAMPLER_PERIOD / fit.CURVE_POINTS - 150e-12
    currents = 1e-6 * np.sin(2 * np.pi * (delays - 37e-12) / fit.SAMPLER_PERIOD)
    found = fit.lock_point(delays[::order], currents[::order])
    assert found == pytest.approx(37e-12, abs=2e-12)


def test_lock_point_needs_one_rising_crossing():
    with pytest.raises(fit.readings.MeasurementError):
        fit.lock_point([0, 100e-12, 200e-12, 300e-12], [1e-6, 2e-6, 1e-6, 0.5e-6])


def test_held_ratio_of_a_sampled_sine():
    angles = 2 * np.pi * np.arange(fit.CURVE_POINTS) / fit.CURVE_POINTS
    held = 0.70 * np.sin(angles + 0.4)
    assert fit.held_ratio(held, 0.75) == pytest.approx(0.70 / 0.75, rel=1e-9)


def test_geometric_law():
    codes = [0, 14, 31]
    values = [2e-6 * 1.046 ** code for code in codes]
    fitted, error = fit.geometric(codes, values)
    assert fitted[20] == pytest.approx(2e-6 * 1.046 ** 20, rel=1e-9)
    assert error == pytest.approx(0, abs=1e-9)
    _, error = fit.geometric(codes, [values[0], values[1] * 1.1, values[2]])
    assert error > 3
    with pytest.raises(fit.readings.MeasurementError):
        fit.geometric(codes, [1e-6, -1e-6, 2e-6])


def test_gm_slope_sign_and_size():
    held = np.array([-0.7, -0.5, 0.0, 0.5, 0.7, 0.55])
    currents = -4e-6 * held + 1e-8
    assert fit.slope(held, currents) == pytest.approx(4e-6, rel=1e-9)


def test_scaling_error_of_lc_bands_and_of_a_bent_band():
    inductance, varactor, volts = 2e-9, [0.30e-12, 0.25e-12, 0.20e-12], [0.3, 0.9, 1.5]
    bands = [dict(band=band, vctrl=volts,
                  freq_hz=[1 / (2 * math.pi * math.sqrt(inductance * (1.4e-12 + 0.1e-12 * band + share)))
                           for share in varactor]) for band in range(8)]
    assert fit.scaling_error(bands)["max_error_hz"] < 1.0
    bands[6]["freq_hz"][2] += 3e6
    found = fit.scaling_error(bands)
    assert found["max_error_hz"] == pytest.approx(3e6, rel=1e-3)
    assert found["max_slope_error_pct"] > 1


# ----------------------------------------------------------------------------
# Records of some blocks
# ----------------------------------------------------------------------------

def gain_record():
    found = record()
    for key in fit.BLOCK_KEYS["dead_zone"]:
        del found[key]
    return found


def test_loop_gain_record_needs_no_dead_zone():
    assert fit.check(gain_record(), fit.LOOP_GAIN)["icp_a"]
    with pytest.raises(fit.FitError, match="dead_zone_s"):
        fit.check(gain_record())


@pytest.mark.parametrize("key", ["bands", "c2_at_vctrl", "gm_a_per_v", "filter", "amp_hi_trip_v"])
def test_loop_gain_record_without_a_key_fails(key):
    broken = gain_record()
    del broken[key]
    with pytest.raises(fit.FitError):
        fit.check(broken, fit.LOOP_GAIN)


def test_unknown_block_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no block"):
        fit.check(record(), ("oscillator", "mixer"))
    with pytest.raises(fit.FitError, match="no measurement"):
        fit.measure(None, tmp_path, blocks=("mixer",))


# ----------------------------------------------------------------------------
# Dead-zone decks
# ----------------------------------------------------------------------------

LAG = {"divider_lag_s": 6.5152e-10, "gap_e_s": 2.80883e-10, "gap_l_s": 2.87449e-10}


def test_lag_deck_stops_before_the_sweep():
    lag, _ = fit.dead_zone_decks("* head", "* cells")
    assert "XDIV" in lag and "XDZ" in lag and ".ic v(xdiv.sa)" in lag
    assert f"tran 5p {fit.LAG_STOP:.4e}" in lag and "tran 5p 22n" not in lag
    assert "alterparam" not in lag and "let cycles" not in lag
    assert 'echo "divider_lag_s = $&divider_lag"' in lag and lag.rstrip().endswith(".end")


def test_sweep_deck_takes_the_lag_as_numbers():
    _, sweep = fit.dead_zone_decks("* head", "* cells")
    text = sweep(LAG)
    assert "XDIV" not in text and "xdiv." not in text
    assert not any(line.startswith(".ic") for line in text.split("\n"))
    assert "XDZ" in text and "XPLAIN" in text and ".options gmin=1e-10" in text
    assert f"let divider_lag = {LAG['divider_lag_s']!r}" in text
    assert f"let cycles = {fit.DZ_CYCLES}" in text and f".param step    = {fit.DZ_STEP:g}" in text
    assert text.index("let gap_l =") < text.index("alterparam gap_cl = $&gap_l")


def test_missing_tap_edge_is_told_from_other_errors():
    assert fit.EDGE_MISSING.search("Error: measure  tl  when(WHEN) : out of interval")
    assert not fit.EDGE_MISSING.search("Error: measure  tx  when(WHEN) : out of interval")
    assert not fit.EDGE_MISSING.search("Warning: source stepping failed")


@pytest.mark.parametrize("line", ["* Vernier clocks", "tran 5p 22n", 'set gap_l = "$&gap_l"', ".options gmin"])
def test_garbled_pfd_bench_fails(tmp_path, monkeypatch, line):
    (tmp_path / "benches").mkdir()
    text = (fit.ROOT / "benches/pfd_dz.sp").read_text()
    (tmp_path / "benches/pfd_dz.sp").write_text(text.replace(line, "* dropped"))
    monkeypatch.setattr(fit, "ROOT", tmp_path)
    with pytest.raises(fit.spice.SimulationError):
        lag, sweep = fit.dead_zone_decks("* head", "* cells")
        sweep(LAG)


def test_capacitance_on_vctrl_and_calibration_path_are_checked():
    assert fit.check(record())["cal_path"]["tau_s"] > 0
    falling = record()
    falling["c2_at_vctrl"]["vctrl_v"] = falling["c2_at_vctrl"]["vctrl_v"][::-1]
    with pytest.raises(fit.FitError, match="c2_at_vctrl"):
        fit.check(falling)
    short = record()
    short["cal_path"]["error_v"] = short["cal_path"]["error_v"][:7]
    with pytest.raises(fit.FitError, match="error_v"):
        fit.check(short)
    missing = record()
    del missing["cal_path"]
    with pytest.raises(fit.FitError, match="cal_path"):
        fit.check(missing)


# ----------------------------------------------------------------------------
# Comparator trip
# ----------------------------------------------------------------------------

def oscillator_results():
    results = {f"b{band}_0.90": dict(vctrl=0.9, f=2.3e9 + band * 60e6, time=100e-9) for band in range(8)}
    for index, volts in enumerate((0.3, 0.6, 1.2, 1.5)):
        results[f"b{fit.SHAPE_BAND}_{volts:.2f}"] = dict(vctrl=volts, f=2.54e9 + (volts - 0.9) * 100e6,
                                                      time=(110 + 10 * index) * 1e-9)
    results[f"b{fit.SHAPE_BAND}_again"] = dict(vctrl=0.9, f=2.54e9, time=200e-9)
    results |= {"push_low": dict(f=2.54e9, supply=1.7), "push_high": dict(f=2.542e9, supply=1.9),
                "push_high_again": dict(f=2.542e9, supply=1.9)}
    return results


def amplitudes(high):
    return [dict(code=code, amplitude=0.6 + 0.05 * code, sensed=0.5 + 0.05 * code, high=high(code), common=1.2)
            for code in (0, 4, 8)]


def test_trip_between_codes():
    found = fit.oscillator_fit(oscillator_results(), amplitudes(lambda code: code >= 8), False)
    idle = 0.7 / 0.8                      # median of the swing at vs over the tank swing, code 4
    assert found["amp_hi_trip_vs_v"] == pytest.approx((0.7 + 0.9) / 2)
    assert found["iso_gain_search"] == pytest.approx(idle)
    assert found["amp_hi_trip_v"] == pytest.approx(0.8 / idle)
    assert found["amplitude_v"]["high"] == [False, False, True]
    assert found["amplitude_v"]["vs_v"] == pytest.approx([0.5, 0.7, 0.9])


@pytest.mark.parametrize("high", [True, False])
def test_trip_beyond_every_code_comes_from_the_swept_run(high):
    found = fit.oscillator_fit(oscillator_results(), amplitudes(lambda code: high), False, direct_trip=0.45)
    assert found["amp_hi_trip_vs_v"] == pytest.approx(0.45)
    assert found["amp_hi_trip_v"] == pytest.approx(0.45 * 0.8 / 0.7)


def test_unbracketed_trip_without_a_swept_run_fails():
    with pytest.raises(fit.readings.MeasurementError, match="not bracketed"):
        fit.oscillator_fit(oscillator_results(), amplitudes(lambda code: True), False)
    with pytest.raises(fit.readings.MeasurementError, match="not bracketed"):
        fit.oscillator_fit(oscillator_results(), amplitudes(lambda code: False), False)


@pytest.mark.parametrize("name", ["up", "dn", "both", "width_s", "icp_up_a", "icp_dn_a"])
def test_pump_charges_need_every_entry(name):
    found = record()
    del found["pump_charge_c"][name]
    with pytest.raises(fit.FitError, match="pump_charge_c"):
        fit.check(found)


def test_pump_charge_of_the_wrong_sign_fails():
    found = record()
    found["pump_charge_c"]["dn"] = -found["pump_charge_c"]["dn"]
    with pytest.raises(fit.FitError, match="positive"):
        fit.check(found)


def test_pulse_deck_writes_out_the_kit_inverter():
    text = fit.pulse_deck("* head", "* cells")
    assert "sky130_fd_sc_hd__inv_2" not in text and text.count(".subckt kit_inv_2") == 1
    assert "q_both_fc" in text and text.startswith("Charge pump")
