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


def test_centre_gain_gives_centre_codes():
    # 27 counts a tap at 2048 cycles is 105 MHz/V, which wants K_ss of about 0.99 uA/rad from the product
    # that gives 2.1 MHz: Gm 3.1 uA/V and Icp 155 uA at N = 25
    gm, cp = trim.trim_codes(20, 25)
    assert trim.step_bin(20) == 26
    kvco = trim.kvco_of_step(26)
    assert kvco == pytest.approx(26 * 781.25e3 / 0.2)
    k_ss = trim.KSS_KVCO / kvco
    assert trim.gm_of_code(gm) == pytest.approx(k_ss / (0.95 * 0.75 * 0.44), rel=0.03)
    assert trim.icp_of_code(cp) == pytest.approx(2 * math.pi * 25 * k_ss, rel=0.03)


def test_product_gives_the_centre_bandwidth():
    from dentil import loop

    loop_filter = {"r_ohm": 14e3, "c1_f": 32e-12, "c2_f": 3.3e-12}
    product = loop.centre_product(loop_filter)
    assert loop.margins(product / 120e6, 120e6, loop_filter)[0] == pytest.approx(2.1e6, rel=1e-4)
    # Not a proportional scaling: twice the product does not give twice the bandwidth
    assert loop.margins(2 * product / 120e6, 120e6, loop_filter)[0] < 2 * 2.1e6 * 0.95


def test_gain_ratio_is_held():
    # 1.5 times the step wants 1/1.5 of the pump current
    _, low = trim.trim_codes(16, 25)
    _, high = trim.trim_codes(24, 25)
    assert not trim.trim_entry(trim.step_bin(16), 25)[3] and not trim.trim_entry(trim.step_bin(24), 25)[3]
    assert trim.icp_of_code(low) / trim.icp_of_code(high) == pytest.approx(1.5, rel=0.08)


def test_pump_follows_n():
    _, cp24 = trim.trim_codes(24, 24)
    _, cp31 = trim.trim_codes(24, 31)
    assert trim.icp_of_code(cp31) / trim.icp_of_code(cp24) == pytest.approx(31 / 24, rel=0.05)


def test_step_over_three_taps():
    # the step over the pair at 512 cycles, times 4/3 as 684/512
    assert trim.step_bin(15) == 20
    assert trim.step_bin(21) == 28
    assert trim.step_bin(60) == 63
    for step in range(48):
        assert trim.step_bin(step) == (4 * step) // 3
    with pytest.raises(ValueError):
        trim.step_bin(-1)


def test_clipping_both_ends():
    assert trim.trim_entry(63, 25)[0] == 0 and trim.trim_entry(63, 25)[2]
    assert trim.trim_entry(8, 25)[0] == 31 and trim.trim_entry(8, 25)[2]
    # rows below STEP_MIN read as STEP_MIN and say so
    assert trim.trim_entry(3, 25)[:2] == trim.trim_entry(8, 25)[:2] and trim.trim_entry(3, 25)[2]
    assert not trim.trim_entry(28, 25)[2]


def test_pair_above_the_middle_tap():
    # N = 25 targets 800 at 512 cycles; tap 3 reads 797, so the second count is at tap 6
    found = trim.walk(ladder([760, 772, 785, 797, 804, 811, 818, 821]), 25)
    assert found["counts"] == [(3, 797), (6, 818)]
    # 3 of 21 counts over three taps is 0.43 of a tap
    assert (found["step"], found["distance"], found["low_tap"], found["index"]) == (21, 3, 3, 3)
    found = trim.walk(ladder([760, 772, 785, 797, 804, 811, 818, 821]), 24)
    # 8 of 37 counts up from tap 0 is 0.65 of a tap
    assert found["counts"] == [(3, 797), (0, 760)] and found["index"] == 1


def test_pair_below_the_middle_tap():
    # tap 3 reads 812, over the target, so the second count is at tap 0
    found = trim.walk(ladder([788, 795, 801, 812, 830, 840, 850, 860]), 25)
    assert found["counts"] == [(3, 812), (0, 788)]
    # 800 lies 12 of 24 counts up over three taps, 1.5 taps, so the tie goes to tap 1
    assert (found["step"], found["distance"], found["low_tap"], found["index"]) == (24, 3, 0, 1)
    found = trim.walk(ladder([787, 795, 801, 812, 830, 840, 850, 860]), 25)
    assert found["index"] == 2
    # a count exactly at the target counts as below it
    assert trim.walk(ladder([780, 0, 0, 800, 0, 0, 820, 0]), 25)["counts"][1] == (6, 820)


def test_pair_with_256_cycle_windows():
    # counts are doubled to the 512-cycle scale
    found = trim.walk(ladder([390, 0, 0, 398, 0, 0, 408, 0]), 25, window_exp=8)
    assert found["counts"] == [(3, 398), (6, 408)]
    # 4 of 20 counts over three taps is 0.6 of a tap
    assert (found["step"], found["index"]) == (20, 4)


def test_pair_misses_at_both_ends():
    with pytest.raises(trim.Miss) as above:
        trim.walk(ladder([700, 710, 720, 730, 740, 750, 760, 770]), 25)
    assert above.value.upward and [tap for tap, _ in above.value.counted] == [3, 6]
    assert (above.value.mid, above.value.step) == (730, 30)
    with pytest.raises(trim.Miss) as below:
        trim.walk(ladder([810, 820, 830, 840, 850, 860, 870, 880]), 25)
    assert not below.value.upward and [tap for tap, _ in below.value.counted] == [3, 0]


def test_retry_scales_the_step():
    # band 5 reads 780 and 795 about a target of 800; band 6 checks 101 at 64 cycles (808), 3.6% above
    # band 5's 780, so the step grows by about 3 x 3.6 / 100 of itself... taken with the target for f_old
    with pytest.raises(trim.Miss) as miss:
        trim.walk(ladder([0, 0, 0, 780, 0, 0, 795, 0]), 25)
    found = trim.retry(miss.value, 101, 25)
    assert found["check"] == 808
    assert found["step"] == 15 + (15 * (28 * 3 * 1311 >> 8) >> 12)
    assert found["step"] == pytest.approx(15 * (808 / 780) ** 3, abs=1)
    # 8 below the check over a step of 16: 48 >= 16 and 48 >= 48, so two taps down
    assert found["index"] == 1
    with pytest.raises(trim.Miss):
        trim.retry(miss.value, 104, 25)
    assert trim.retry(miss.value, 100, 25)["index"] == 3


def test_pair_rejects_a_ratio_outside_the_range():
    with pytest.raises(ValueError):
        trim.walk(ladder([800] * 8), 40)


def test_design_record_is_checked(tmp_path):
    bad = tmp_path / "design.json"
    bad.write_text('{"kss_kvco": 100, "held_swing_v": 0.7, "duty": 0.44, "gm_a_per_v": [1e-6], "icp_a": []}')
    with pytest.raises(ValueError):
        trim.load_design(bad)


def test_recentring_is_reproducible(tmp_path):
    # The committed design data come from the three model fit records by one command
    records = sorted(str(path) for path in HERE.glob("cases/fit_model_*.json"))
    assert len(records) == 3
    data = trim_table.recentre(records, tmp_path / "design.json")
    committed = trim.load_design()
    assert data["kss_kvco"] == pytest.approx(committed["kss_kvco"], rel=1e-9)
    assert data["gm_a_per_v"] == pytest.approx(committed["gm_a_per_v"], rel=1e-9)
    assert data["icp_a"] == pytest.approx(committed["icp_a"], rel=1e-9)


def test_garbled_icarus_output_fails():
    with pytest.raises(icarus.IcarusError):
        icarus.figures("unknown_outputs = x\n", ["unknown_outputs"])


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(icarus.shutil, "which", lambda tool: None)
    with pytest.raises(icarus.IcarusError, match="not installed"):
        icarus.run(HERE / "logic/trim_tb.sv", tmp_path)
