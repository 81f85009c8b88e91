# ----------------------------------------------------------------------------
# test_agreement.py   Model against lock-bench step responses
# ----------------------------------------------------------------------------

import json
from types import SimpleNamespace

import pytest

from dentil import agreement, model


VCTRL = {"c2_at_vctrl": {"vctrl_v": [0.3, 0.9, 1.5], "c_f": [4.2e-12, 3.5e-12, 3.05e-12]}}


def line(volts):
    return 2.4e9 + 100e6 * (volts - 0.9)


def test_band_grid_follows_the_points_and_extends_them():
    points = [(volts, line(volts)) for volts in (0.5, 0.7, 0.9, 1.1)]
    grid = agreement.band_grid(points[::-1])
    assert grid == pytest.approx([line(volts) for volts in model.GRID], rel=1e-9)
    # 0.3 V and 1.5 V lie beyond the points, on their straight extension
    assert grid[0] == pytest.approx(2.34e9) and grid[-1] == pytest.approx(2.46e9)


def test_band_grid_rejects_repeated_or_single_points():
    with pytest.raises(agreement.AgreementError):
        agreement.band_grid([(0.9, 2.4e9), (0.9, 2.41e9)])
    with pytest.raises(agreement.AgreementError):
        agreement.band_grid([(0.9, 2.4e9)])


@pytest.mark.parametrize("order", [1, -1])
def test_gap_is_the_largest_difference_over_the_step(order):
    measured = [10e-12, 5e-12, 2e-12, 1e-12][::order]
    modelled = [10e-12, 6e-12, 1e-12, 1e-12][::order]
    assert agreement.gap_pct(measured, modelled, 10e-12) == pytest.approx(10.0)
    # a model at half the step is 50% off at the start
    assert agreement.gap_pct([10e-12, 5e-12], [5e-12, 2.5e-12], 10e-12) == pytest.approx(50.0)
    # the sign of the step does not matter, the sign of each error does
    assert agreement.gap_pct([-10e-12, -5e-12], [-10e-12, 5e-12], -10e-12) == pytest.approx(100.0)


def test_gap_compares_the_common_cycles():
    assert agreement.gap_pct([10e-12, 5e-12, 9e-12], [10e-12, 5e-12], 10e-12) == pytest.approx(0.0)


def test_gap_refuses_a_short_or_tiny_run():
    with pytest.raises(agreement.AgreementError):
        agreement.gap_pct([10e-12], [10e-12], 10e-12)
    with pytest.raises(agreement.AgreementError):
        agreement.gap_pct([1e-12, 0.5e-12], [1e-12, 0.5e-12], 1e-12)


def test_compare_refuses_a_run_where_the_pump_fired():
    with pytest.raises(agreement.AgreementError, match="pump"):
        agreement.compare({}, None, {"band": 5}, 0.9, [10e-12, 5e-12], 0.0, 0.0, 2)


def test_record_loads_as_a_model_fit(tmp_path):
    corner = SimpleNamespace(name="tt", vdd=1.8, temp=27.0)
    sampler = {"iso_gain": 0.78, "held_ratio": 0.95, "duty": 0.44, "sampler_offset_s": 80e-12,
               "gm_a_per_v": [3e-6 + 1e-7 * code for code in range(32)]}
    passives = {"filter": {"r_ohm": 14e3, "c1_f": 32e-12, "c2_f": 2.5e-12},
                "vcal_v": [0.3 + 0.2 * tap for tap in range(8)]}
    points = [(volts, line(volts)) for volts in (0.3, 0.7, 0.9, 1.1, 1.5)]
    path = tmp_path / "step_fit.json"
    path.write_text(json.dumps(agreement.record(corner, 5, 8, points, 0.99, sampler, passives, -20e-12, VCTRL)))
    with pytest.raises(model.FitError, match="cal_path"):
        model.load_fit(path)
    fit = model.load_fit(path, calibration=False)
    assert model.frequency(fit, 5, 0.9) == pytest.approx(2.4e9)
    assert fit["sampler_offset_s"] == pytest.approx(80e-12) and model.lock_offset(fit) == pytest.approx(-20e-12)
    assert model.edge_charges(fit) == pytest.approx({"up": 0.0, "dn": 0.0, "both": 0.0}, abs=1e-18)
    assert fit["gm_a_per_v"][0] == pytest.approx(3e-6)

    # Fixed codes with cal_en low need no calibration path, and the buffer then carries no current
    codes = {"en": 1, "cal_en": 0, "dz_en": 1, "samp_en": 1, "pump_en": 1, "p": 9, "band": 5, "amp": 8}
    text, _ = model.deck(fit, model.Run(stop=1e-7, codes=codes, vctrl=0.9))
    assert ".param cal_slew          = 0" in text
    # A run of the logic could assert cal_en, so it is refused
    with pytest.raises(model.FitError, match="calibration path"):
        model.deck(fit, model.Run(stop=1e-7), logic_library="logic.so")
