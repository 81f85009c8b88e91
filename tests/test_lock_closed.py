# ----------------------------------------------------------------------------
# test_lock_closed.py   Start of the lock bench's run on transistors alone
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches.lock import PERIOD, extrapolate, quiet_points, reference, save_lines
from dentil.measure import MeasurementError


class Taps:
    """Stand-in for a raw file: divider taps high for 1.6 ns every 10 ns from the given rise."""

    def __init__(self, rise, stop=12e-9, step=10e-12):
        self.time = np.arange(0, stop, step)
        self.levels = {}
        for tap, lead in (("div_e", -0.3e-9), ("div_c", 0.0), ("div_l", 0.3e-9)):
            phase = (self.time - rise - lead) % PERIOD
            self.levels[f"xtop.{tap}"] = np.where(phase < 1.6e-9, 1.8, 0.0)

    def vector(self, name):
        return self.levels[name]


def test_quiet_points_avoid_the_divided_edges():
    taps = Taps(rise=5e-9)
    found = taps.time[quiet_points(taps, 1.8)]
    assert found[0] == pytest.approx(12e-9 - 20e-12)
    assert np.all(np.diff(found) < 0)
    assert not np.any((found > 4.2e-9) & (found < 7.4e-9))
    assert np.any((found > 7.5e-9) & (found < 8e-9))


def test_quiet_points_of_a_divider_always_high_fail():
    taps = Taps(rise=5e-9)
    taps.levels = {name: np.full_like(taps.time, 1.8) for name in taps.levels}
    with pytest.raises(MeasurementError):
        quiet_points(taps, 1.8)


def test_extrapolate_keeps_the_phase_of_the_nearest_edge():
    edges = np.array([1.0, 1.4, 1.8]) * 1e-9
    assert extrapolate(edges, 0.4e-9, 2.1e-9, 3.0e-9) == pytest.approx([2.2e-9, 2.6e-9])
    assert extrapolate(edges, 0.4e-9, 0.1e-9, 0.7e-9) == pytest.approx([0.2e-9, 0.6e-9])
    with pytest.raises(MeasurementError):
        extrapolate(np.array([]), 0.4e-9, 0.0, 1e-9)


def test_reference_continues_the_sine():
    assert reference(3e-9, 0.0) == "3.000000e-09 0 180"
    assert reference(3e-9, 1e-9) == "2.000000e-09 0 180"
    assert reference(3e-9, 5.5e-9) == "0 0 270.000000"
    assert reference(3e-9, 8e-9) == "0 0 0.000000"


def test_save_lines_add_the_state_of_a_run_to_start_from():
    lines = save_lines("v(vctrl) i(VDD)", {"xtop.osc_p": 0.8, "i(l.xtop.xvco.xl.ls)": 1e-3}, width=3)
    assert lines == ".save v(vctrl) i(VDD) i(l.xtop.xvco.xl.ls)\n.save v(xtop.osc_p)"
    assert save_lines("v(vctrl)", {}) == ".save v(vctrl)"
