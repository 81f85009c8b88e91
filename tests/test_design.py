# ----------------------------------------------------------------------------
# test_design.py   Register levels and trim codes
# ----------------------------------------------------------------------------

import pytest

from dentil import design


def test_levels_of_the_preset():
    levels = design.control_levels(dict(design.PRESET, band=5, amp=8))
    assert [levels[f"band{bit}"] for bit in range(3)] == [1, 0, 1]
    assert [levels[f"amp{bit}"] for bit in range(4)] == [0, 0, 0, 1]
    assert [levels[f"p{bit}"] for bit in range(4)] == [1, 0, 0, 1]     # N = 25 is p = 9


def test_levels_reject_codes_that_do_not_fit():
    with pytest.raises(ValueError):
        design.control_levels(dict(design.PRESET, band=8))


def test_trim_holds_gain_product():
    nominal, _ = design.trim_codes(80e6, 0.75)
    assert design.gm_of_code(nominal) == pytest.approx(3.8e-6, rel=0.03)
    # 1.5 times the oscillator gain wants 1/1.5 of the transconductance, nine 4.57% steps lower
    lower, _ = design.trim_codes(120e6, 0.75)
    assert nominal - lower == 9
    assert design.gm_of_code(lower) == pytest.approx(3.8e-6 / 1.5, rel=0.03)


def test_trim_clips_and_rejects():
    assert design.trim_codes(10e6, 0.75)[0] == 31
    assert design.trim_codes(1e9, 0.75)[0] == 0
    with pytest.raises(ValueError):
        design.trim_codes(-80e6, 0.75)
