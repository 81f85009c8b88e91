# ----------------------------------------------------------------------------
# test_search.py   Amplitude search on the top level: order, trip, reader, deck
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from dentil import loop, search, spice
from dentil.spice import SimulationError

VDD = 1.8


def threshold(limit):
    def reading(code):
        return {"high": code > limit, "sensed": 0.05 * code}
    return reading


# ----------------------------------------------------------------------------
# Successive approximation
# ----------------------------------------------------------------------------

def test_search_ends_on_the_largest_code_below_the_trip():
    code, readings = search.successive(threshold(5))
    assert code == 5
    assert list(readings) == [8, 4, 6, 5]


@pytest.mark.parametrize("limit", range(-1, 16))
def test_search_matches_the_logic_for_every_trip(limit):
    code, readings = search.successive(threshold(limit))
    assert code == max(limit, 0)
    assert len(readings) == 4
    assert code in readings or code == 0


def test_search_with_every_trial_high_ends_at_code_0_unread():
    code, readings = search.successive(threshold(-1))
    assert code == 0 and list(readings) == [8, 4, 2, 1]


def test_trip_lies_between_the_highest_low_and_the_lowest_high():
    readings = {8: {"high": True, "sensed": 0.80}, 4: {"high": False, "sensed": 0.62},
                6: {"high": True, "sensed": 0.71}, 5: {"high": False, "sensed": 0.66}}
    assert search.trip(readings) == pytest.approx(0.685)
    assert search.trip(dict(reversed(list(readings.items())))) == pytest.approx(0.685)
    assert search.trip({k: v for k, v in readings.items() if v["high"]}) is None
    assert search.trip({k: v for k, v in readings.items() if not v["high"]}) is None


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def write_run(path, tank=0.8, sensed=0.6, level=1.0, stop=search.STOP, frequency=2.5e9):
    t = np.arange(0, stop + 1e-13, 5e-12)
    phase = 2 * np.pi * frequency * t
    columns = [t, 0.85 + tank / 2 * np.sin(phase), 0.85 - tank / 2 * np.sin(phase),
               1.0 + sensed / 2 * np.sin(phase), 1.0 - sensed / 2 * np.sin(phase),
               np.full_like(t, level * VDD), np.full_like(t, VDD), np.full_like(t, 0.9)]
    lines = [" ".join(search.NAMES)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reader_gives_the_tank_and_vs_peaks_and_the_decision(tmp_path):
    found = search.read(write_run(tmp_path / "run.txt"))
    assert found["amplitude"] == pytest.approx(0.8, rel=2e-3)
    assert found["sensed"] == pytest.approx(0.6, rel=2e-3)
    assert found["frequency"] == pytest.approx(2.5e9, rel=1e-3)
    assert found["high"] is True
    assert search.read(write_run(tmp_path / "low.txt", level=0.0))["high"] is False


def test_undecided_comparator_fails(tmp_path):
    with pytest.raises(search.SearchError, match="not decided"):
        search.read(write_run(tmp_path / "run.txt", level=0.5))
    # The swing at a held vctrl needs no decision
    assert search.read(write_run(tmp_path / "held.txt", level=0.5), decided=False)["amplitude"] > 0.79


def test_short_missing_or_stopped_run_fails(tmp_path):
    with pytest.raises(search.SearchError, match="before"):
        search.read(write_run(tmp_path / "short.txt", stop=30e-9))
    with pytest.raises(SimulationError):
        search.read(tmp_path / "none.txt")
    with pytest.raises(search.SearchError, match="not started"):
        search.read(write_run(tmp_path / "flat.txt", tank=0.05))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text((tmp_path / "short.txt").read_text()[:-40] + "x\n")
    with pytest.raises(SimulationError):
        search.read(garbled)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def levels(text):
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 4 and words[0].startswith("V") and words[1].endswith("_drive"):
            found[words[1][:-len("_drive")]] = words[3]
    return found


def test_search_deck_sets_the_calibration_state():
    text = search.deck(spice.Corner(), 6, 5)
    found = levels(text)
    assert found["samp_en"] == found["pump_en"] == found["dz_en"] == "{0*vdd}"
    assert found["cal_en"] == found["en"] == "{1*vdd}"
    assert [found[f"amp{bit}"] for bit in range(4)] == ["{1*vdd}", "{0*vdd}", "{1*vdd}", "{0*vdd}"]
    assert [found[f"band{bit}"] for bit in range(3)] == ["{0*vdd}", "{1*vdd}", "{1*vdd}"]
    assert [found[f"vcal{bit}"] for bit in range(3)] == ["{1*vdd}", "{1*vdd}", "{0*vdd}"]
    assert all(found[f"p{bit}"] == "{0*vdd}" for bit in range(4))
    assert "VCTRL" not in text
    # Only the blocks that run in the search, with the sampler's clocks held low
    assert "xpulse" not in text.lower().split(".ends dentil")[0].split(".subckt dentil")[1]
    assert "VCUTTRK" in text and "VCUTGM_EN" in text


def test_held_deck_drives_vctrl_with_the_path_off():
    text = search.deck(spice.Corner(), 3, 7, vctrl=1.234, stop=search.HELD_STOP, read=search.HELD_READ)
    assert levels(text)["cal_en"] == "{0*vdd}"
    assert "VCTRL  vctrl_drive 0 1.234000" in text
    assert f"tran 6.5e-12 {search.HELD_STOP:g}" in text


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def case(ratio, bw, pm):
    return dict(ratio=ratio, band=3, amp_code=4, model_code=4, search_swing_v=0.7, tank_v=0.9, swing_v=0.68, lock_v=1.0,
                gm_code=12, bw_hz=bw, pm_deg=pm, trip_vs_v=None)


@pytest.mark.parametrize("order", (1, -1))
def test_worst_searched_case_in_both_orders(order):
    cases = [case(24, 1.3e6, 58.0), case(25, 2.2e6, 52.0)][::order]
    found = search.figures(cases)
    assert found["searched_bw_mhz"] == pytest.approx(1.3)
    assert found["searched_pm_deg"] == pytest.approx(52.0)
    assert found["searched_n24_bw_mhz"] == pytest.approx(1.3)
    assert "searched_n24_trip_vs_v" not in found


def test_no_searched_case_fails():
    with pytest.raises(loop.LoopError):
        search.figures([])


# ----------------------------------------------------------------------------
# Bracket about the fit's estimate
# ----------------------------------------------------------------------------

def counted_runs(monkeypatch, limit):
    made = []

    def run(folder, corner, band, code, tap=None, vctrl=None, head=None, cells=None):
        made.append(code)
        return {"high": code > limit, "sensed": 0.05 * code, "amplitude": 0.06 * code}

    monkeypatch.setattr(search, "run", run)
    return made


@pytest.mark.parametrize("limit, guess", [(5, 5), (0, 0), (15, 15), (-1, 0)])
def test_right_guess_takes_its_pair_alone(monkeypatch, limit, guess):
    made = counted_runs(monkeypatch, limit)
    code, _ = search.bracketed("x", spice.Corner(), 3, guess)
    assert code == max(limit, 0)
    assert made == [code for code in (guess, guess + 1) if code < 16]


@pytest.mark.parametrize("limit, guess", [(9, 5), (2, 5), (-1, 3), (15, 12)])
def test_wrong_guess_falls_back_to_the_search(monkeypatch, limit, guess):
    made = counted_runs(monkeypatch, limit)
    code, readings = search.bracketed("x", spice.Corner(), 3, guess)
    assert code == max(limit, 0)
    assert len(made) == len(set(made)) and code in readings


def test_trial_still_switching_is_run_again_longer(tmp_path, monkeypatch):
    made = []

    def fake_run(text, folder, tag):
        made.append((tag, search.LATE_STOP if "_late" in tag else search.STOP))
        Path(folder).mkdir(parents=True, exist_ok=True)
        write_run(Path(folder) / "run.txt", level=1.0 if "_late" in tag else 0.5, stop=made[-1][1])

    monkeypatch.setattr(spice, "run", fake_run)
    found = search.run(tmp_path, spice.Corner(), 5, 10)
    assert found["high"] is True
    assert [tag for tag, _ in made] == ["b5_c10", "b5_c10_late"]


def test_trial_undecided_after_the_longer_run_fails(tmp_path, monkeypatch):
    def fake_run(text, folder, tag):
        Path(folder).mkdir(parents=True, exist_ok=True)
        write_run(Path(folder) / "run.txt", level=0.5, stop=search.LATE_STOP if "_late" in tag else search.STOP)

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(search.SearchError, match="not decided"):
        search.run(tmp_path, spice.Corner(), 5, 10)


def test_searched_figures_refuse_a_fit_record():
    with pytest.raises(search.SearchError, match="fit record"):
        search.searched_figures({}, None, "unused", record_path="fit.json")
