# ----------------------------------------------------------------------------
# test_logic_bench.py   Expected calibration and case judges of the logic bench
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dentil import logic_bench, model

ROOT = Path(__file__).resolve().parent.parent
T_REF = model.T_REF


@pytest.fixture(scope="module")
def fit():
    return model.load_fit(ROOT / "benches/logic_fit_tt.json")


def flags(stop, **edges):
    """Waveforms of flags on a 1 ns grid; each flag is given as a list of (rise, fall) times."""
    time = np.arange(0.0, stop, 1e-9)
    waves = {"time": time, "excess": np.zeros_like(time)}
    for name in model.OBSERVED:
        waves[f"f_{name}"] = np.zeros_like(time)
    for name, spans in edges.items():
        for start, end in spans:
            waves[f"f_{name}"][(time >= start) & (time < end)] = 1.0
    return waves


# ----------------------------------------------------------------------------
# Expected calibration
# ----------------------------------------------------------------------------

def test_counts_round_either_way():
    assert logic_bench.counts(2.5e9, 6) == [100]
    assert logic_bench.counts(2.52e9, 6) == [100, 101]
    assert logic_bench.counts(2.52e9, 7) == [201, 202]
    assert logic_bench.counts(0.0, 6) == [0]


def test_band_choice_of_the_typical_fit(fit):
    # N = 24: band 2 counts 95.97 and band 3 97.24 against 96, so band 2 wins either way
    assert logic_bench.band_choices(fit, 24) == {2}
    # N = 25: band 4 counts 99.7 and band 5 101.5 against 100, so band 4 wins either way
    assert logic_bench.band_choices(fit, 25) == {4}


def test_band_choice_follows_the_target(fit):
    assert logic_bench.band_choices(logic_bench.centred(fit, 25, 3), 25) == {3}
    assert logic_bench.band_choices(logic_bench.centred(fit, 25, 6), 25) == {6}
    bottom = logic_bench.shifted(fit, 2.5e9 - model.frequency(fit, 0, 0.299) - 6.25e6)
    assert logic_bench.band_choices(bottom, 25) == {0}


def test_kvco_choice_at_the_band_centre(fit):
    # The target sits at tap 3, so the pair is taps 3 and 6, where band 3 rises about 36 MHz (11 or 12 counts)
    walks = logic_bench.kvco_choices(logic_bench.centred(fit, 25, 3), 3, 25)
    assert {(distance, index) for _, distance, index in walks} == {(3, 3)}
    assert {step for step, _, _ in walks} <= {11, 12}


def test_kvco_choice_of_a_missing_band_cannot_be_judged(fit):
    with pytest.raises(logic_bench.CaseError, match="retry"):
        logic_bench.kvco_choices(fit, 0, 25)


def test_amplitude_search_ends(fit):
    quiet = dict(fit, amp_hi_trip_v=1e3)
    loud = dict(fit, amp_hi_trip_v=0.1)
    assert logic_bench.amplitude_choices(quiet, 3) == {15}
    assert logic_bench.amplitude_choices(loud, 3) == {0}
    # The tank grows with frequency, so a higher band stops at a lower code
    assert max(logic_bench.amplitude_choices(fit, 7)) < min(logic_bench.amplitude_choices(fit, 0))


def test_scaled_fit_keeps_tap_three(fit):
    wide = logic_bench.scaled(fit, 2.5)
    tap = fit["vcal_v"][3]
    assert model.frequency(wide, 4, tap) == pytest.approx(model.frequency(fit, 4, tap), abs=1.0)
    span = model.frequency(wide, 4, 1.5) - model.frequency(wide, 4, 0.299)
    assert span == pytest.approx(2.5 * (model.frequency(fit, 4, 1.5) - model.frequency(fit, 4, 0.299)), rel=1e-6)


# ----------------------------------------------------------------------------
# Judges
# ----------------------------------------------------------------------------

def test_parked_loop_passes():
    waves = flags(2e-6, range_err=[(1.5e-6, 2e-6)], cal_en=[(0.1e-6, 2e-6)], vc0=[(0, 2e-6)], vc1=[(0, 2e-6)],
                  p0=[(0, 2e-6)], p3=[(0, 2e-6)])
    assert logic_bench.parked_problems(waves, 25, 0.0) == []


def test_parked_loop_with_the_pump_on_fails():
    waves = flags(2e-6, range_err=[(1.5e-6, 2e-6)], cal_en=[(0.1e-6, 2e-6)], vc0=[(0, 2e-6)], vc1=[(0, 2e-6)],
                  p0=[(0, 2e-6)], p3=[(0, 2e-6)], pump_en=[(1.6e-6, 2e-6)])
    assert logic_bench.parked_problems(waves, 25, 0.0) == ["pump_en rose"]


def test_missing_signal_cannot_be_judged():
    waves = flags(1e-6)
    del waves["f_range_err"]
    with pytest.raises(logic_bench.CaseError, match="range_err"):
        logic_bench.parked_problems(waves, 25, 0.0)


def test_reading_past_the_run_cannot_be_judged():
    with pytest.raises(logic_bench.CaseError):
        logic_bench.level(flags(1e-6), "lock", 2e-6)


def slip_waves(lol_end, relock):
    """Locked at 1 us, kicked at 2.0 us, combined mode at once, lock again at relock."""
    _, run, judge = logic_bench.slip_after_lock_case({}, 1.5e-6)
    kick = run.extra[1][0]
    waves = flags(run.stop, lock=[(1e-6, kick + 3 * T_REF), (relock, run.stop)],
                  dz_en=[(0.9e-6, kick + 3 * T_REF), (relock - 0.3e-6, run.stop)],
                  lol=[(kick + 3 * T_REF, lol_end)])
    return judge, waves, kick


def test_slip_with_sticky_lol_passes():
    judge, waves, kick = slip_waves(math.inf, 3.2e-6)
    problems, _, _ = judge(waves)
    assert problems == []


def test_slip_with_lol_cleared_on_relock_fails():
    judge, waves, kick = slip_waves(3.2e-6, 3.2e-6)
    problems, _, _ = judge(waves)
    assert problems == ["lol fell again"]


def test_slip_before_lock_cannot_be_judged():
    judge, waves, kick = slip_waves(math.inf, 3.2e-6)
    waves["f_lock"][:] = 0.0
    with pytest.raises(logic_bench.CaseError, match="not locked"):
        judge(waves)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_bench_without_its_fit_record_fails(tmp_path):
    garbled = tmp_path / "fit.json"
    garbled.write_text("{ not json")
    for fit in (tmp_path / "missing.json", garbled):
        done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), "--fit", str(fit), "--folder",
                               str(tmp_path / "run")], capture_output=True, text=True, cwd=ROOT,
                              env=dict(os.environ, PYTHONPATH=str(ROOT)))
        assert done.returncode != 0
        assert "failures = 0" not in done.stdout


def test_deck_keeps_the_judged_vectors(fit):
    run = logic_bench.start_run(25, 1e-6)
    text, names = model.deck(fit, run, "logic.so", ['.include "cells.spice"'], logic_bench.KEPT)
    lines = text.split("\n")
    line = next(line for line in lines if line.startswith("wrdata"))
    assert lines[1] == '.include "cells.spice"'
    assert names[:3] == ["time", "xm.excess", "vctrl"]
    assert "v(f_lol)" in line and "v(f_rdata7)" in line and "v(f_div_c)" not in line
    assert len(line.split()) == len(names) + 1


def test_missing_signoff_include_cannot_be_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    with pytest.raises(logic_bench.CaseError, match="SIGNOFF_HEADER"):
        logic_bench.includes()


# ----------------------------------------------------------------------------
# Case selection
# ----------------------------------------------------------------------------

def fake_runs(monkeypatch):
    ran = []

    def run_case(name, prepared, folder, library):
        ran.append(name)
        return logic_bench.Result(name, name != "slip_after_lock", "", times={"lock": 17e-6, "armed": 16e-6})

    monkeypatch.setattr(logic_bench, "run_case", run_case)
    monkeypatch.setattr(logic_bench, "slip_after_lock_case", lambda fit, locked: None)
    monkeypatch.setattr(logic_bench, "armed_slip_case", lambda fit, armed: None)
    monkeypatch.setattr(logic_bench, "cold_start_case", lambda fit, ratio: None)
    return ran


def test_slips_run_after_their_start_alone(monkeypatch, fit):
    ran = fake_runs(monkeypatch)
    results = logic_bench.run_all(fit, None, None, lambda result: None, logic_bench.SLIPS)
    assert ran == ["start_n25", "slip_after_lock", "slip_while_armed"]
    assert [result.passed for result in results] == [True, False, True]


def test_every_case_without_a_selection(monkeypatch, fit):
    ran = fake_runs(monkeypatch)
    monkeypatch.setattr(logic_bench, "cases", lambda fit: [("start_n25", lambda: None), ("range_n20", lambda: None)])
    logic_bench.run_all(fit, None, None, lambda result: None)
    assert ran == ["start_n25", "range_n20", "slip_after_lock", "slip_while_armed"]


def test_slip_without_its_start_is_refused(fit):
    with pytest.raises(logic_bench.CaseError, match="start_n25"):
        logic_bench.run_all(fit, None, None, print, ("slip_after_lock",))
