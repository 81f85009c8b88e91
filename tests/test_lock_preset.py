# ----------------------------------------------------------------------------
# test_lock_preset.py   Varactor gate charge from the start runs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import lock
from benches.lock import gate_charges, gate_preset, grown_means
from dentil.measure import MeasurementError

TIME = np.linspace(0, 8e-9, 8001)


def tank(rise=2e-9, size=1.0):
    return size * np.minimum(1.0, TIME / rise) * np.sin(2 * np.pi * 2.5e9 * TIME)


def step(before, after, at=1e-9):
    return np.where(TIME < at, before, after)


@pytest.fixture(autouse=True)
def two_gates(monkeypatch):
    monkeypatch.setattr(lock, "GATES", ("vgp", "vgn"))


def test_grown_mean_of_each_gate():
    found = grown_means(TIME, tank(), dict(vgp=step(1.1, 0.92), vgn=step(1.1, 0.95)))
    assert found["vgp"] == pytest.approx((1.1, 0.92), abs=1e-6)
    assert found["vgn"] == pytest.approx((1.1, 0.95), abs=1e-6)


def test_mean_read_after_the_swing_has_grown():
    # Second fall at 2.5 ns, inside the window that opens at 1.88 ns
    found = grown_means(TIME, tank(), dict(vgp=step(1.1, 1.0) - step(0.0, 0.1, at=2.5e-9), vgn=step(1.1, 1.0)))
    assert found["vgp"][1] == pytest.approx(0.931, abs=2e-3)


def test_oscillator_that_never_starts_fails():
    gates = dict(vgp=np.full(TIME.size, 1.1), vgn=np.full(TIME.size, 1.1))
    with pytest.raises(MeasurementError, match="swung only"):
        grown_means(TIME, tank(size=0.05), gates)


def test_late_start_fails():
    gates = dict(vgp=np.full(TIME.size, 1.1), vgn=np.full(TIME.size, 1.1))
    with pytest.raises(MeasurementError, match="to start"):
        grown_means(TIME, tank(rise=7e-9), gates)


def test_missing_gate_fails():
    with pytest.raises(MeasurementError, match="vgn"):
        grown_means(TIME, tank(), dict(vgp=np.full(TIME.size, 1.1)))


def test_charge_interpolated_per_gate():
    plain = dict(vgp=(1.10, 0.92), vgn=(1.10, 0.95))
    charged = dict(vgp=(1.10, 1.12), vgn=(1.10, 1.15))
    charges, pulls = gate_charges(plain, charged, 0.5e-12)
    assert pulls["vgp"] == pytest.approx(0.18)
    assert pulls["vgn"] == pytest.approx(0.15)
    assert charges["vgp"] == pytest.approx(0.45e-12)
    assert charges["vgn"] == pytest.approx(0.375e-12)


def test_charge_that_barely_moves_a_gate_fails():
    plain = dict(vgp=(1.10, 0.92), vgn=(1.10, 0.95))
    with pytest.raises(MeasurementError, match="vgn"):
        gate_charges(plain, dict(vgp=(1.10, 1.12), vgn=(1.10, 0.96)), 0.5e-12)


def test_pulse_carries_the_charge_and_ends():
    lines = gate_preset(dict(vgp=0.4e-12, vgn=0.3e-12)).split("\n")[1:]
    for line, charge in zip(lines, (0.4e-12, 0.3e-12)):
        values = [float(word) for word in line.split("PWL(")[1].rstrip(")").split()]
        times, currents = np.array(values[0::2]), np.array(values[1::2])
        assert np.trapezoid(currents, times) == pytest.approx(charge, rel=1e-4)
        assert currents[0] == 0 and currents[-1] == 0
    assert gate_preset({}) == ""
