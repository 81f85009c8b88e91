# ----------------------------------------------------------------------------
# test_vctrl_load.py   Capacitance on vctrl and calibration path readings
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dentil import spice, vctrl_load

STAND_INS = """
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
RD d s 10k
.ends
.subckt bias en vcal0 vcal1 vcal2 vcal ibias_iso ibias_smp ibias_cp ibias_cml vdd vss
RV vcal vss 1k
VV vcal vss 0.9
.ends
.subckt loop_filter vctrl vcal cal_en vdd vss
R1 vctrl hold 14k
C1 hold vss 32p
C2 vctrl vss 2.5p
.ends
.subckt vco osc_p osc_n vctrl band0 band1 band2 amp0 amp1 amp2 amp3 amp_hi vs_p vs_n vdd_osc vss
RT osc_p osc_n 1k
RH amp_hi vss 1k
CWELL vctrl vss {WELL}
.ends
.subckt coil osc_p osc_n vss
RC osc_p vss 10
RD osc_n vss 10
.ends
.subckt iso_buffer osc_p osc_n vs_p vs_n ibias vdd vss
RI vs_p vss 1k
RJ vs_n vss 1k
.ends
.subckt charge_pump up dn pump_en trim0 trim1 trim2 trim3 trim4 ibias vctrl vdd vss
RP ibias vss 1meg
.ends
.subckt sampler vs_p vs_n trk gm_en samp_en trim0 trim1 trim2 trim3 trim4 ibias vctrl vdd vss
RS ibias vss 1meg
.ends
"""


def run_load(tmp_path, well):
    cells = STAND_INS.replace("{WELL}", well)
    return vctrl_load.measure_load(tmp_path, "", cells, 1.8)


def test_added_shunt_capacitance_is_read(tmp_path):
    found = run_load(tmp_path / "one", "1p")
    assert found["filter_c_f"] == pytest.approx(2.5e-12, rel=1e-3)
    assert found["c_f"] == pytest.approx([3.5e-12] * len(vctrl_load.LOAD_VOLTS), rel=1e-3)
    bare = run_load(tmp_path / "none", "1f")
    assert bare["c_f"][3] == pytest.approx(2.501e-12, rel=1e-3)
    assert vctrl_load.c2_share(found) == pytest.approx(1e-12, rel=1e-2)


def test_fitted_oscillator_load_leaves_the_varactor_out(tmp_path):
    cells = STAND_INS.replace("{WELL}", "1p")
    found = vctrl_load.measure_load(tmp_path, "", cells, 1.8, tank_common=0.85)
    assert found["c_f"] == pytest.approx([2.5e-12] * len(vctrl_load.LOAD_VOLTS), rel=1e-3)
    assert "XOSC" not in vctrl_load.load_deck("", cells, 1.8, tank_common=0.85)


def test_ports_connect_by_name():
    line = vctrl_load.instance("XF", "loop_filter", STAND_INS, {"vctrl": "a", "vcal": "b", "cal_en": "0", "vss": "0"})
    assert line.splitlines()[0] == "XF a b 0 open_xf_vdd 0 loop_filter"
    assert "RXF_vdd open_xf_vdd 0 1g" in line
    with pytest.raises(vctrl_load.LoadError):
        vctrl_load.subcircuit_ports("no_such_cell", STAND_INS)


def test_c2_follows_the_record():
    record = {"c2_at_vctrl": {"vctrl_v": [0.3, 0.9, 1.5], "c_f": [4.0e-12, 3.27e-12, 2.8e-12]}}
    assert vctrl_load.c2_at(record, 0.9) == pytest.approx(3.27e-12)
    assert vctrl_load.c2_at(record, 0.6) == pytest.approx(3.635e-12)
    assert vctrl_load.c2_at(record, 1.7) == pytest.approx(2.8e-12)
    with pytest.raises(vctrl_load.LoadError):
        vctrl_load.c2_at({}, 0.9)
    with pytest.raises(vctrl_load.LoadError):
        vctrl_load.c2_at({"c2_at_vctrl": {"vctrl_v": [0.9, 0.3], "c_f": [1e-12, 2e-12]}}, 0.9)


def synthetic_cal(tau, slew, errors, dwell=vctrl_load.CAL_DWELL):
    """Slew-limited single-pole settling through the calibration order, with a static error a tap."""
    order = vctrl_load.CAL_ORDER
    step = 0.1e-9
    time = np.arange(0, len(order) * dwell + step / 2, step)
    vctrl, vcal = np.empty_like(time), np.empty_like(time)
    level = 0.3 + 0.2 * order[0] + errors[order[0]]
    for index, value in enumerate(time):
        tap = order[min(int(value / dwell), len(order) - 1)]
        vcal[index] = 0.3 + 0.2 * tap
        goal = vcal[index] + errors[tap]
        rate = (goal - level) / tau
        level += step * max(-slew, min(slew, rate))
        vctrl[index] = level
    return time, vctrl, vcal


def test_cal_path_reading():
    errors = [0.002 * k - 0.005 for k in range(8)]
    found = vctrl_load.read_cal(*synthetic_cal(20e-9, 20e6, errors))
    assert found["tau_s"] == pytest.approx(20e-9, rel=0.05)
    assert found["slew_v_per_s"] == pytest.approx(20e6, rel=0.05)
    assert found["error_v"] == pytest.approx(errors, abs=2e-4)
    assert found["vctrl_v"][3] == pytest.approx(0.9 + errors[3], abs=2e-4)
    # 1.2 V at 20 V/us, then about 6 time constants to 1 mV
    assert 60e-9 + 4e-9 * 20 < found["settle_s"] < 60e-9 + 8 * 20e-9


def test_unsettled_or_short_cal_run_fails():
    time, vctrl, vcal = synthetic_cal(200e-9, 20e6, [0.0] * 8)
    with pytest.raises(vctrl_load.LoadError):
        vctrl_load.read_cal(time, vctrl, vcal)
    time, vctrl, vcal = synthetic_cal(20e-9, 20e6, [0.0] * 8)
    with pytest.raises(vctrl_load.LoadError):
        vctrl_load.read_cal(time[: time.size // 2], vctrl[: time.size // 2], vcal[: time.size // 2])


def test_garbled_load_log_fails():
    with pytest.raises(spice.SimulationError):
        vctrl_load.read_load("c_load0 = 1e-12\n")
