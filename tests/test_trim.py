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
ENTRY = re.compile(r"^entry (\d+) (\d+) (\d+) (\d+) (\d+) ([01]) ([01])$", re.M)
EDGE = re.compile(r"^edge (\d+) (\d+)$", re.M)


def test_every_entry_matches_icarus(tmp_path):
    text = icarus.run(HERE / "logic/trim_tb.sv", tmp_path)
    entries = ENTRY.findall(text)
    assert len(entries) == 64 * 8 * 16
    for span_index, index, p, gm, cp, gm_clipped, cp_clipped in entries:
        expected = trim.trim_entry(int(span_index) + trim.SPAN_MIN, int(index), int(p) + 16)
        found = (int(gm), int(cp), gm_clipped == "1", cp_clipped == "1")
        assert found == expected, f"span index {span_index}, lock index {index}, p {p}"
    edges = [int(value) for _, value in EDGE.findall(text)]
    assert edges == list(trim.TAP_THRESHOLDS) + [255]


def test_committed_table_is_generated():
    assert (icarus.RTL / "trim_table.sv").read_text() == trim_table.text()
    assert (icarus.RTL / "tap_thresholds.sv").read_text() == trim_table.thresholds_text()


def test_nominal_gain_gives_nominal_codes():
    # 80 MHz/V at the lock voltage wants K_ss = 1.25 uA/rad: Gm 3.99 uA/V and Icp 196 uA at N = 25
    index = 4
    span = round(80e6 / trim.shape_factor(index) * 1.2 / trim.COUNT_HZ)
    gm, cp = trim.trim_codes(span, index, 25)
    kvco = trim.kvco_at_lock(span, index)
    assert trim.gm_of_code(gm) == pytest.approx(1.25e-6 * 80e6 / kvco / (0.95 * 0.75 * 0.44), rel=0.03)
    assert trim.icp_of_code(cp) == pytest.approx(2 * math.pi * 25 * 1.25e-6 * 80e6 / kvco, rel=0.03)
    assert 180e-6 < trim.icp_of_code(cp) < 215e-6


def test_gain_ratio_is_held():
    # 1.5 times the span wants 1/1.5 of the transconductance
    low, _ = trim.trim_codes(26, 4, 25)
    high, _ = trim.trim_codes(39, 4, 25)
    assert not trim.trim_entry(26, 4, 25)[2] and not trim.trim_entry(39, 4, 25)[2]
    assert trim.gm_of_code(low) / trim.gm_of_code(high) == pytest.approx(1.5, rel=0.05)


def test_pump_follows_n():
    _, cp24 = trim.trim_codes(30, 4, 24)
    _, cp31 = trim.trim_codes(30, 4, 31)
    assert trim.icp_of_code(cp31) / trim.icp_of_code(cp24) == pytest.approx(31 / 24, rel=0.05)


def test_clipping_both_ends():
    assert trim.trim_entry(79, 3, 25)[0] == 0 and trim.trim_entry(79, 3, 25)[2]
    assert trim.trim_entry(16, 7, 25)[0] == 31 and trim.trim_entry(16, 7, 25)[2]
    assert not trim.trim_entry(30, 4, 25)[2]


def test_shape_factor_from_the_bench_points():
    # bin of tap 4 (0.90 to 1.07 V) covers 0.1 V at 115 MHz/V and 0.07 V at 49 MHz/V, against 88 MHz/V
    assert trim.shape_factor(4) == pytest.approx((0.1 * 115.3 + 0.0714 * 49.0) / 0.1714 / 88.0, rel=0.01)
    assert trim.shape_factor(3) > trim.shape_factor(4) > trim.shape_factor(5)


def test_span_and_index_known_counts():
    # N = 25 targets 800 at 512 cycles; 780 to 814 puts it 20/34 of the way, below the 0.9 V edge
    # (169/256 of the span on the tuning curve), so tap 3, where a straight line would give tap 4
    assert trim.span_and_index(780, 814, 25) == (34, 3)
    assert trim.span_and_index(800, 840, 25) == (40, 0)
    assert trim.span_and_index(760, 800, 25) == (40, 7)
    assert trim.span_and_index(700, 956, 25) == (256, 2)
    # 256-cycle counts give half the span and half the target
    assert trim.span_and_index(390, 407, 25, window_exp=8) == (34, 3)


def test_tap_thresholds_rise_and_follow_the_curve():
    edges = trim.TAP_THRESHOLDS
    assert list(edges) == sorted(edges) and len(edges) == trim.TAPS - 1
    # the 0.9 V edge sits at 0.66 of the span on the measured curve, not at the 0.5 of a straight line
    assert edges[3] == 169


def test_span_and_index_rejects_a_miss():
    with pytest.raises(ValueError):
        trim.span_and_index(801, 830, 25)
    with pytest.raises(ValueError):
        trim.span_and_index(770, 799, 25)
    with pytest.raises(ValueError):
        trim.span_and_index(814, 780, 25)
    with pytest.raises(ValueError):
        trim.span_and_index(780, 814, 40)


def test_garbled_icarus_output_fails():
    with pytest.raises(icarus.IcarusError):
        icarus.figures("unknown_outputs = x\n", ["unknown_outputs"])


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(icarus.shutil, "which", lambda tool: None)
    with pytest.raises(icarus.IcarusError, match="not installed"):
        icarus.run(HERE / "logic/trim_tb.sv", tmp_path)
