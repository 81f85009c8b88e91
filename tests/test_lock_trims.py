# ----------------------------------------------------------------------------
# test_lock_trims.py   Lock bench trims from the logic's counts
# ----------------------------------------------------------------------------

import pytest

from benches import lock
from dentil import measure, trim


def test_counts_and_codes_follow_the_logic():
    # 2.44 and 2.55 GHz count 780 and 816 at N = 16 over 512 cycles; the target 800 lies 20/36 up,
    # below the 0.9 V edge (169/256), so tap 3
    found = lock.logic_trims([(1.5, 2.55e9), (0.3, 2.44e9)])
    assert (found["count_low"], found["count_high"], found["span"], found["index"]) == (780, 816, 36, 3)
    assert (found["gm_trim"], found["cp_trim"]) == trim.trim_codes(36, 3, 25)


def test_swapped_ends_do_not_bracket():
    with pytest.raises(measure.MeasurementError):
        lock.logic_trims([(0.3, 2.44e9), (1.5, 2.55e9)])


def test_band_that_misses_the_target_fails():
    with pytest.raises(measure.MeasurementError):
        lock.logic_trims([(1.5, 2.60e9), (0.3, 2.51e9)])
