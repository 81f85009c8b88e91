# ----------------------------------------------------------------------------
# test_model_bench.py   Loop parameters handed to the noise budget
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from dentil import fit, loop, model_bench

RECORD = Path(__file__).parent / "cases/fit_measured_tt.json"


def test_noise_loop_takes_the_calibrated_codes():
    record = fit.load(RECORD)
    cases, _ = loop.evaluate(record)
    cold = {"band": 5, "gm_trim": 31, "cp_trim": 0, "lock_voltage": 0.865, "amp": 3}
    found = model_bench.noise_loop(record, cold, cases)
    held = loop.band_peaks(record, 5)[3] * record["iso_gain"] * record["held_ratio"] * record["duty"]
    assert found["k_ss"] == pytest.approx(held * record["gm_a_per_v"][31], rel=1e-12)
    # Without the model's code, the code that the search reaches in that band
    searched = model_bench.noise_loop(record, dict(cold, amp=loop.searched_swing(record, 5)[0]), cases)
    without = {name: value for name, value in cold.items() if name != "amp"}
    assert model_bench.noise_loop(record, without, cases)["k_ss"] == pytest.approx(searched["k_ss"], rel=1e-12)
    assert found["icp"] == pytest.approx(record["icp_a"][0], rel=1e-12)
    assert found["kvco"] == pytest.approx(loop.curves(record)[5].slope(0.865), rel=1e-12)
    assert found["band"] == 5 and found["n"] == 25


def test_noise_loop_without_a_cold_start_uses_the_kept_band():
    record = fit.load(RECORD)
    cases, _ = loop.evaluate(record)
    kept = next(case for case in cases["locked"] if case.get("chosen") and case["ratio"] == 25)
    found = model_bench.noise_loop(record, {}, cases)
    assert (found["band"], found["vctrl"]) == (kept["band"], kept["lock_v"])


def test_noise_loop_needs_a_band_for_n25():
    record = fit.load(RECORD)
    cases, _ = loop.evaluate(record)
    cases = {mode: [case for case in found if case["ratio"] != 25] for mode, found in cases.items()}
    with pytest.raises(loop.LoopError):
        model_bench.noise_loop(record, {}, cases)
