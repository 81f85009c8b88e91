# ----------------------------------------------------------------------------
# test_cold_start.py   Cold start reader: sample times, decisions, search end and divided count
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dentil import cold_start
from dentil.spice import SimulationError

VDD = 1.8
T = cold_start.T_REF
EN = 100e-9
TANK_HZ = 2.5e9               # 20 ps steps land on every peak


def trial_start(index):
    return EN + (cold_start.START_CYCLES + cold_start.AMP_CYCLES * index) * T


def write_run(path, codes, decisions, final, divider=True, stop=None, level=None, drop=None):
    """A cold start whose code in each trial swings 0.1 V a code plus 20 mV at vs, with amp_hi per trial as given."""
    stop = stop or cold_start.stop_time()
    t = np.arange(0, stop + 1e-13, 20e-12)
    edges = [0.0] + [trial_start(index) for index in range(5)] + [np.inf]
    code = np.select([(t >= a) & (t < b) for a, b in zip(edges, edges[1:])], [8] + list(codes) + [final])
    high = np.zeros_like(t)
    for index, decided in enumerate(decisions):
        inside = (t >= trial_start(index)) & (t < trial_start(index + 1))
        high[inside] = VDD * (decided if level is None or index != 0 else level)
    band = np.where(t >= trial_start(4), 4, 3)
    phase = 2 * np.pi * TANK_HZ * t
    sensed = (0.1 * code + 0.02) * np.cos(phase)
    tank = 1.3 * sensed
    divided = VDD * (np.sin(phase / 16 + 0.1) > 0) if divider else np.zeros_like(t)
    columns = {"time": t, "v(xtop.osc_p)": 0.9 + tank / 2, "v(xtop.osc_n)": 0.9 - tank / 2,
               "v(xtop.vs_p)": 0.9 + sensed / 2, "v(xtop.vs_n)": 0.9 - sensed / 2, "v(amp_hi)": high,
               "v(xtop.div_c)": divided, "v(en)": VDD * (t >= EN), "v(vctrl)": 0.9 + 0 * t}
    columns |= {f"v(amp{bit})": VDD * ((code >> bit) & 1) for bit in range(4)}
    columns |= {f"v(band{bit})": VDD * ((band >> bit) & 1) for bit in range(3)}
    if drop:
        del columns[drop]
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="",
               fmt="%.6e")
    return path


# ----------------------------------------------------------------------------
# Timing of the sequence
# ----------------------------------------------------------------------------

def test_first_sample_is_46_cycles_after_en():
    times = cold_start.sample_times(EN)
    assert times[0] == pytest.approx(EN + 460e-9)
    assert np.diff(times) == pytest.approx([160e-9] * 3)


def test_count_window_follows_the_search_and_the_band_settle():
    start, end = cold_start.count_window(EN)
    assert start == pytest.approx(EN + 1160e-9)
    assert end - start == pytest.approx(640e-9)
    assert cold_start.stop_time() > start + cold_start.COUNT_SPAN * T


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_valid_search_ends_on_code_7(tmp_path):
    found = cold_start.read(write_run(tmp_path / "run.txt", [8, 4, 6, 7], [1, 0, 0, 0], 7), VDD)
    assert found["en_ns"] == pytest.approx(100, abs=0.05)
    assert [trial["code"] for trial in found["trials"]] == [8, 4, 6, 7]
    assert [trial["swing_v"] for trial in found["trials"]] == pytest.approx([0.82, 0.42, 0.62, 0.72], abs=1e-3)
    assert found["wrong_decisions"] == 0
    assert found["search_code"] == 7 and found["count_band"] == 4
    assert found["search_swing_v"] == pytest.approx(0.72, abs=1e-3)
    assert found["search_tank_v"] == pytest.approx(0.936, abs=1e-3)
    assert found["tank_cycles"] == 250
    assert found["count_error"] < 1


def test_comparator_stuck_high_gives_three_wrong_decisions(tmp_path):
    found = cold_start.read(write_run(tmp_path / "run.txt", [8, 4, 2, 1], [1, 1, 1, 1], 0), VDD)
    assert [trial["valid"] for trial in found["trials"]] == [True, False, False, False]
    assert found["wrong_decisions"] == 3
    assert found["search_code"] == 0


def test_comparator_low_above_the_trip_is_wrong(tmp_path):
    found = cold_start.read(write_run(tmp_path / "run.txt", [8, 12, 14, 15], [0, 0, 0, 0], 15), VDD)
    assert found["wrong_decisions"] == 4


def test_dead_divider_misses_the_whole_count(tmp_path):
    found = cold_start.read(write_run(tmp_path / "run.txt", [8, 4, 6, 7], [1, 0, 0, 0], 7, divider=False), VDD)
    assert found["divided_edges"] == 0
    assert found["count_error"] == pytest.approx(250 / 16)


def test_decision_is_the_logic_s_not_the_comparator_level(tmp_path):
    path = write_run(tmp_path / "run.txt", [8, 4, 6, 7], [1, 0, 0, 0], 7, level=0.5)
    found = cold_start.read(path, VDD)
    assert found["trials"][0]["amp_hi"] == 1 and found["trials"][0]["level"] == pytest.approx(0.5)
    assert found["wrong_decisions"] == 0


def test_trial_without_its_bit_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", [8, 8, 10, 11], [0, 0, 0, 0], 11)
    with pytest.raises(cold_start.ColdStartError, match="lacks the bit"):
        cold_start.read(path, VDD)


def test_run_that_ends_early_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", [8, 4, 6, 7], [1, 0, 0, 0], 7, stop=1.0e-6)
    with pytest.raises(cold_start.ColdStartError, match="ends at"):
        cold_start.read(path, VDD)


def test_missing_column_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", [8, 4, 6, 7], [1, 0, 0, 0], 7, drop="v(xtop.div_c)")
    with pytest.raises(SimulationError, match="lacks"):
        cold_start.read(path, VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(en)\n0 0\n1e-9 garbled\n")
    with pytest.raises(SimulationError):
        cold_start.read(path, VDD)
