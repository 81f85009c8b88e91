# ----------------------------------------------------------------------------
# test_lock_trims.py   Lock bench trims from the logic's counts
# ----------------------------------------------------------------------------

import pytest

from benches import lock
from dentil import measure, trim


def test_counts_and_codes_follow_the_logic():
    # 2.495 and 2.52 GHz count 798 and 806 at N = 16 over 512 cycles; the target 800 lies nearer tap 3
    found = lock.logic_trims({2: (0.64, 2.47e9), 3: (0.81, 2.495e9), 4: (0.99, 2.52e9), 5: (1.16, 2.53e9)})
    assert (found["step"], found["distance"], found["low_tap"], found["index"]) == (8, 1, 3, 3)
    assert found["counts"] == {3: 798, 4: 806}
    assert (found["gm_trim"], found["cp_trim"]) == trim.trim_codes(8, 1, 25)


def test_walk_down_from_tap_three():
    # tap 3 counts 803 and tap 2 796, so the target 800 lies between them and nearer tap 3
    found = lock.logic_trims({2: (0.64, 2.49e9), 3: (0.81, 2.51e9), 4: (0.99, 2.53e9), 5: (1.16, 2.54e9)})
    assert (found["step"], found["low_tap"], found["index"]) == (7, 2, 3)
    assert found["counts"] == {3: 803, 2: 796}


def test_walk_past_the_measured_taps_fails():
    # tap 3 counts 771, 29 under the target, so the walk jumps to tap 7
    with pytest.raises(measure.MeasurementError, match="tap 7"):
        lock.logic_trims({2: (0.64, 2.40e9), 3: (0.81, 2.41e9), 4: (0.99, 2.42e9), 5: (1.16, 2.43e9)})


def test_band_that_misses_the_target_fails():
    every = {tap: (0.3 + 0.17 * tap, 2.60e9 + 1e6 * tap) for tap in range(8)}
    with pytest.raises(measure.MeasurementError, match="misses"):
        lock.logic_trims(every)
