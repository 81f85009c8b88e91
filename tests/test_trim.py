# ----------------------------------------------------------------------------
# test_trim.py   Shared trim table against its SystemVerilog copy
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from dentil import icarus, trim
from scripts import trim_table

HERE = Path(__file__).parent
ENTRY = re.compile(r"^entry (\d+) (\d+) (\d+) (\d+) ([01]) ([01])$", re.M)


def ladder(counts):
    return lambda tap: counts[tap]


def test_every_entry_matches_icarus(tmp_path):
    text = icarus.run(HERE / "logic/trim_tb.sv", tmp_path)
    entries = ENTRY.findall(text)
    assert len(entries) == trim.STEPS * 16 == 1024
    for row, p, gm, cp, gm_clipped, cp_clipped in entries:
        expected = trim.trim_entry(int(row), int(p) + 16)
        found = (int(gm), int(cp), gm_clipped == "1", cp_clipped == "1")
        assert found == expected, f"row {row}, p {p}"


def test_committed_table_is_generated():
    assert (icarus.RTL / "trim_table.sv").read_text() == trim_table.text()


def test_nominal_gain_gives_nominal_codes():
    # 18 counts a tap at 2048 cycles is 82 MHz/V, which wants K_ss near 1.22 uA/rad:
    # Gm 3.9 uA/V and Icp 191 uA at N = 25
    gm, cp = trim.trim_codes(18, 2, 25, window_exp=10)
    kvco = trim.kvco_of_step(18)
    assert kvco == pytest.approx(18 * 781.25e3 / (1.2 / 7))
    assert trim.gm_of_code(gm) == pytest.approx(1.25e-6 * 80e6 / kvco / (0.95 * 0.75 * 0.44), rel=0.03)
    assert trim.icp_of_code(cp) == pytest.approx(2 * math.pi * 25 * 1.25e-6 * 80e6 / kvco, rel=0.03)
    assert 175e-6 < trim.icp_of_code(cp) < 210e-6


def test_gain_ratio_is_held():
    # 1.5 times the step wants 1/1.5 of the transconductance
    low, _ = trim.trim_codes(4, 1, 25)
    high, _ = trim.trim_codes(6, 1, 25)
    assert not trim.trim_entry(16, 25)[2] and not trim.trim_entry(24, 25)[2]
    assert trim.gm_of_code(low) / trim.gm_of_code(high) == pytest.approx(1.5, rel=0.06)


def test_pump_follows_n():
    _, cp24 = trim.trim_codes(5, 1, 24)
    _, cp31 = trim.trim_codes(5, 1, 31)
    assert trim.icp_of_code(cp31) / trim.icp_of_code(cp24) == pytest.approx(31 / 24, rel=0.05)


def test_window_and_distance_scale_the_step():
    # 512-cycle steps are taken four times, 256-cycle steps eight times, then divided by the taps
    assert trim.step_bin(5, 1, 9) == 20
    assert trim.step_bin(5, 1, 8) == 40
    assert trim.step_bin(5, 1, 10) == 10
    assert trim.step_bin(10, 2, 9) == 20
    assert trim.step_bin(15, 3, 9) == 20
    assert trim.step_bin(14, 3, 9) == 18
    assert trim.step_bin(20, 4, 9) == 20
    assert trim.step_bin(20, 1, 9) == 63
    for step in range(200):
        assert trim.step_bin(step, 3, 10) == min(63, (2 * step) // 3)
    with pytest.raises(ValueError):
        trim.step_bin(5, 1, 11)
    with pytest.raises(ValueError):
        trim.step_bin(-1, 1, 9)
    with pytest.raises(ValueError):
        trim.step_bin(5, 5, 9)


def test_clipping_both_ends():
    assert trim.trim_entry(63, 25)[0] == 0 and trim.trim_entry(63, 25)[2]
    assert trim.trim_entry(8, 25)[0] == 31 and trim.trim_entry(8, 25)[2]
    # rows below STEP_MIN read as STEP_MIN and say so
    assert trim.trim_entry(3, 25)[:2] == trim.trim_entry(8, 25)[:2] and trim.trim_entry(3, 25)[2]
    assert not trim.trim_entry(20, 25)[2]


def test_jump_follows_the_difference():
    assert [trim.jump(d) for d in (0, 3, 4, 6, 7, 9, 10, 40)] == [1, 1, 2, 2, 3, 3, 4, 4]
    # 256-cycle counts are doubled and 1024-cycle counts halved first
    assert trim.jump(2, window_exp=8) == 2 and trim.jump(7, window_exp=10) == 1


def test_walk_up_one_tap():
    # N = 25 targets 800 at 512 cycles; tap 3 reads 797, so the jump is one tap, and tap 4 reads 806
    found = trim.walk(ladder([700, 740, 770, 797, 806, 816, 826, 836]), 25)
    assert found["counts"] == [(3, 797), (4, 806)]
    assert (found["step"], found["distance"], found["low_tap"], found["index"]) == (9, 1, 3, 3)
    found = trim.walk(ladder([700, 740, 770, 797, 801, 816, 826, 836]), 25)
    assert (found["step"], found["distance"], found["index"]) == (4, 1, 4)


def test_walk_down_with_a_jump():
    # tap 3 reads 812, 12 over the target, so the jump goes three taps down to tap 0
    found = trim.walk(ladder([788, 795, 801, 812, 830, 840, 850, 860]), 25)
    assert found["counts"] == [(3, 812), (0, 788)]
    # 800 lies 12 of 24 counts up over three taps, 1.5 taps, so the tie goes to tap 1
    assert (found["step"], found["distance"], found["low_tap"], found["index"]) == (24, 3, 0, 1)
    found = trim.walk(ladder([787, 795, 801, 812, 830, 840, 850, 860]), 25)
    assert found["index"] == 2


def test_walk_goes_on_past_a_short_jump():
    # a flat stretch: the jump of two taps falls short, then one more tap brackets the target
    found = trim.walk(ladder([700, 740, 770, 795, 796, 797, 803, 836]), 25)
    assert found["counts"] == [(3, 795), (5, 797), (6, 803)]
    assert (found["step"], found["distance"], found["low_tap"], found["index"]) == (6, 1, 5, 5)


def test_walk_with_256_cycle_windows():
    # the target halves to 400; a difference of 2 at 256 cycles is 4 at 512, a jump of two taps
    found = trim.walk(ladder([0, 0, 0, 398, 401, 404, 0, 0]), 25, window_exp=8)
    assert found["counts"] == [(3, 398), (5, 404)]
    assert (found["step"], found["distance"], found["index"]) == (6, 2, 4)
    assert trim.step_bin(found["step"], found["distance"], 8) == 24


def test_walk_misses_at_both_ends():
    with pytest.raises(trim.Miss) as above:
        trim.walk(ladder([700, 710, 720, 730, 740, 750, 760, 770]), 25)
    assert above.value.upward and [tap for tap, _ in above.value.counted] == [3, 7]
    with pytest.raises(trim.Miss) as below:
        trim.walk(ladder([810, 820, 830, 840, 850, 860, 870, 880]), 25)
    assert not below.value.upward and [tap for tap, _ in below.value.counted] == [3, 0]


def test_walk_rejects_a_ratio_outside_the_range():
    with pytest.raises(ValueError):
        trim.walk(ladder([800] * 8), 40)


def test_garbled_icarus_output_fails():
    with pytest.raises(icarus.IcarusError):
        icarus.figures("unknown_outputs = x\n", ["unknown_outputs"])


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(icarus.shutil, "which", lambda tool: None)
    with pytest.raises(icarus.IcarusError, match="not installed"):
        icarus.run(HERE / "logic/trim_tb.sv", tmp_path)
