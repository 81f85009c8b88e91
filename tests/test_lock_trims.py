# ----------------------------------------------------------------------------
# test_lock_trims.py   Lock bench trims from the logic's counts
# ----------------------------------------------------------------------------

import pytest

from benches import lock
from dentil import measure, trim


def test_counts_and_codes_follow_the_logic():
    # 2.495 and 2.56 GHz count 798 and 819 at N = 16 over 512 cycles; the target 800 lies above tap 3
    found = lock.logic_trims({0: (0.3, 2.44e9), 3: (0.9, 2.495e9), 6: (1.5, 2.56e9), 7: (1.7, 2.57e9)})
    assert (found["step"], found["distance"], found["low_tap"], found["index"]) == (21, 3, 3, 3)
    assert found["counts"] == {3: 798, 6: 819}
    assert (found["gm_trim"], found["cp_trim"]) == trim.trim_codes(21, 25)


def test_pair_below_tap_three():
    # tap 3 counts 803 and tap 0 784; the target lies 16 of 19 counts up from tap 0, so nearest tap 3
    found = lock.logic_trims({0: (0.3, 2.45e9), 3: (0.9, 2.51e9), 6: (1.5, 2.57e9)})
    assert (found["step"], found["low_tap"], found["index"]) == (19, 0, 3)
    assert found["counts"] == {3: 803, 0: 784}


def test_pair_past_the_measured_taps_fails():
    # tap 3 counts 771, under the target, so the second count is at tap 6, which was not measured
    with pytest.raises(measure.MeasurementError, match="tap 6"):
        lock.logic_trims({2: (0.7, 2.40e9), 3: (0.9, 2.41e9), 4: (1.1, 2.42e9), 5: (1.3, 2.43e9)})


def test_band_that_misses_the_target_fails():
    every = {tap: (0.3 + 0.2 * tap, 2.60e9 + 1e6 * tap) for tap in range(8)}
    with pytest.raises(measure.MeasurementError, match="misses"):
        lock.logic_trims(every)
