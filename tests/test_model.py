# ----------------------------------------------------------------------------
# test_model.py   Loop model: fit record, phase, divider, PFD and slips
# ----------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from dentil import model, spice

CASES = Path(__file__).parent / "cases"
FIT = CASES / "fit_tt.json"


@pytest.fixture(scope="module")
def fit():
    return model.load_fit(FIT)


def open_loop(band=4, ratio=25, **levels):
    codes = {"band": band, "amp": 8, "gt": 14, "ct": 16, "vc": 0, "p": ratio - 16, "en": 1, "cal_en": 0,
             "dz_en": 1, "samp_en": 0, "pump_en": 0}
    codes.update(levels)
    return codes


# ----------------------------------------------------------------------------
# Fit record
# ----------------------------------------------------------------------------

def test_fit_record_loads(fit):
    assert fit["corner"] == "tt"
    assert len(fit["gm_a_per_v"]) == 32 and len(fit["vcal_v"]) == 8
    assert fit["filter"]["c1_f"] == pytest.approx(32e-12)


def test_missing_fit_record_fails(tmp_path):
    with pytest.raises(model.FitError, match="no fit record"):
        model.load_fit(tmp_path / "fit_none.json")


def test_garbled_fit_record_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text(FIT.read_text()[:700])
    with pytest.raises(model.FitError, match="not JSON"):
        model.load_fit(path)


@pytest.mark.parametrize("key", ["icp_a", "dead_zone_s", "sampler_offset_s", "bands"])
def test_fit_record_without_a_key_fails(tmp_path, key):
    record = json.loads(FIT.read_text())
    del record[key]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(record))
    with pytest.raises(model.FitError):
        model.load_fit(path)


def test_fit_record_with_a_short_table_fails(tmp_path):
    record = json.loads(FIT.read_text())
    record["gm_a_per_v"] = record["gm_a_per_v"][:31]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(record))
    with pytest.raises(model.FitError, match="31 values, 32 expected"):
        model.load_fit(path)


# ----------------------------------------------------------------------------
# Slip counter
# ----------------------------------------------------------------------------

def ramp(start, stop, count=20):
    return list(np.linspace(start, stop, count))


def test_slip_forward_then_backward():
    phases = ramp(0.1, 0.2) + ramp(0.3, 2 * math.pi + 0.1) + ramp(2 * math.pi, 0.0)
    assert model.count_slips(phases) == (2, 1, 1)


def test_slip_backward_then_forward():
    phases = ramp(-0.1, -2 * math.pi - 0.2) + ramp(-2 * math.pi, 0.05)
    assert model.count_slips(phases) == (2, 1, 1)


def test_excursion_short_of_half_a_period_is_no_slip():
    phases = 3.0 * np.sin(np.linspace(0, 6 * math.pi, 300))
    assert model.count_slips(phases) == (0, 0, 0)


def test_slip_counter_refuses_a_jump_it_cannot_resolve():
    with pytest.raises(ValueError):
        model.count_slips([0.0, 4.0, 8.0])
    with pytest.raises(ValueError):
        model.count_slips([0.0])


# ----------------------------------------------------------------------------
# Simulated cases
# ----------------------------------------------------------------------------

def test_phase_after_20_us_with_a_known_offset(fit, tmp_path):
    vctrl = model.lock_voltage(fit, 4, 2.5e9)
    offset = 1.0e6
    run = model.Run(stop=20.2e-6, codes=open_loop(), vctrl=vctrl, extra=[(0.0, offset)], max_step=2e-9)
    waves, _ = model.simulate(fit, run, tmp_path)
    times, phases = model.sampled_phase(waves)
    rate = 2 * math.pi * (model.frequency(fit, 4, vctrl) + offset - 2.5e9)
    gained = phases[-1] - phases[0]
    assert rate == pytest.approx(2 * math.pi * offset, rel=1e-6)
    assert gained == pytest.approx(rate * (times[-1] - times[0]), abs=2e-3)


def test_divider_count_over_512_cycles_at_n16(fit, tmp_path):
    vctrl = 0.9
    run = model.Run(stop=6e-6, codes=open_loop(ratio=16), vctrl=vctrl, max_step=1e-9)
    waves, _ = model.simulate(fit, run, tmp_path)
    start, stop = 0.5e-6, 0.5e-6 + 512 * model.T_REF
    high = waves["f_div_c"] > 0.5
    rises = waves["time"][1:][~high[:-1] & high[1:]]
    counted = np.count_nonzero((rises >= start) & (rises < stop))
    expected = model.frequency(fit, 4, vctrl) / 16 * (stop - start)
    assert abs(counted - expected) <= 1


def test_pfd_keeps_its_sign_through_a_frequency_error(fit, tmp_path):
    vctrl = model.lock_voltage(fit, 4, 2.5e9) - 0.5
    run = model.Run(stop=1.5e-6, codes=open_loop(dz_en=0), vctrl=vctrl)
    waves, _ = model.simulate(fit, run, tmp_path)
    late = waves["time"] > 0.1e-6
    assert waves["x"][-1] < -2.0
    assert np.all(waves["previous"][late] < 0.0)
    assert waves["previous"][late].min() < -0.9


def test_pump_alone_pulls_a_slow_oscillator_up(fit, tmp_path):
    vctrl = model.lock_voltage(fit, 4, 2.5e9) - 0.2
    run = model.Run(stop=0.3e-6, codes=open_loop(dz_en=0, pump_en=1), vctrl=vctrl)
    waves, _ = model.simulate(fit, run, tmp_path)
    assert waves["vctrl"][-1] > vctrl + 0.05


def test_lock_step_settles_from_50_ps(fit, tmp_path):
    codes = {"band": 4, "amp": 8, "gm_trim": 14, "cp_trim": 16}
    vctrl = model.lock_voltage(fit, 4, 2.5e9)
    phases, _ = model.lock_step(fit, tmp_path, codes, vctrl, 50e-12, cycles=40)
    assert phases[0] == pytest.approx(50e-12, abs=2e-12)
    assert abs(phases[-1]) < 15e-12
    assert phases[5] < phases[0]


def test_cosim_ports_above_bit_31(tmp_path):
    library = model.compile_cosim(tmp_path / "build", [], CASES / "wide_port.sv")
    pattern = 0x5A3C1
    sources = [f"VI{bit} a{bit} 0 DC {(pattern >> bit) & 1}" for bit in range(1, 19)]
    sources.append("VI0 a0 0 PULSE(0 1 2n 10p 10p 20n 40n)")
    inputs = [f"i{bit}" for bit in range(19)]
    outputs = [f"o{bit}" for bit in range(42)]
    text = "\n".join(["Port width", *sources,
                      f"AIN [{' '.join(f'a{bit}' for bit in range(19))}] [{' '.join(inputs)}] adc",
                      f"AW [{' '.join(reversed(inputs))}] [{' '.join(reversed(outputs))}] wide",
                      f"AOUT [{' '.join(outputs)}] [{' '.join(f'b{bit}' for bit in range(42))}] dac",
                      ".model adc adc_bridge(in_low=0.5 in_high=0.5)",
                      ".model dac dac_bridge(out_low=0 out_high=1)",
                      f".model wide d_cosim simulation=\"{library}\"",
                      ".control", "set wr_singlescale", "tran 1n 10n",
                      "wrdata out.txt " + " ".join(f"v(b{bit})" for bit in range(42)), ".endc", ".end"])
    spice.run(text, tmp_path, "wide")
    values = np.loadtxt(tmp_path / "out.txt")[-1][1:]
    expected = (pattern & 0xF) << 38 | ((pattern >> 11) & 0xFF) << 24 | pattern
    assert [int(value > 0.5) for value in values] == [(expected >> bit) & 1 for bit in range(42)]


def test_run_with_a_missing_logic_library_fails(fit, tmp_path):
    run = model.Run(stop=0.1e-6, writes=model.start_writes(25))
    with pytest.raises(spice.SimulationError, match="shared library|simulation binary"):
        model.simulate(fit, run, tmp_path, tmp_path / "none" / "logic_cosim.so")


# ----------------------------------------------------------------------------
# Bench runs: ripple window, halts and marks
# ----------------------------------------------------------------------------

def test_ripple_stops_after_its_half_periods(tmp_path):
    start, end = 1e-6, 1e-6 + 10.5e-6
    lines = model.ripple_sources(1.8, 0.02, 1e6, start, end)
    text = "\n".join(["Ripple window", *lines, "RLOAD vdd_osc 0 1k", ".control", "tran 10n 14u",
                      "meas tran inside find v(vdd_osc) at=1.25u", "meas tran after max v(vdd_osc) from=11.6u to=14u",
                      "meas tran below min v(vdd_osc) from=11.6u to=14u",
                      'echo "inside = $&inside"', 'echo "after = $&after"', 'echo "below = $&below"', ".endc", ".end"])
    values = spice.figures(spice.run(text, tmp_path, "ripple"), ["inside", "after", "below"])
    assert values["inside"] == pytest.approx(1.82, abs=1e-4)
    assert values["after"] == pytest.approx(1.8, abs=1e-4) and values["below"] == pytest.approx(1.8, abs=1e-4)
    with pytest.raises(ValueError):
        model.ripple_sources(1.8, 0.02, 1e6, start, start + 10.3e-6)


def test_halted_run_ends_after_its_flag(fit, tmp_path):
    vctrl = model.lock_voltage(fit, 4, 2.5e9) - 0.2
    run = model.Run(stop=0.3e-6, codes=open_loop(dz_en=0, pump_en=1), vctrl=vctrl, halt=("pump_act", 20e-9))
    waves, _ = model.simulate(fit, run, tmp_path)
    rise = model.first_rise(waves, "pump_act")
    assert rise is not None and rise < 0.1e-6
    assert waves["time"][-1] == pytest.approx(rise + 20e-9, abs=run.max_step)


def test_marks_split_a_run_without_moving_it(fit, tmp_path):
    vctrl = model.lock_voltage(fit, 4, 2.5e9) - 0.2
    plain = model.Run(stop=0.3e-6, codes=open_loop(dz_en=0, pump_en=1), vctrl=vctrl)
    marked = model.Run(stop=0.3e-6, codes=open_loop(dz_en=0, pump_en=1), vctrl=vctrl, marks=[0.2e-6, 0.1e-6])
    waves, _ = model.simulate(fit, plain, tmp_path / "plain")
    split, _ = model.simulate(fit, marked, tmp_path / "marked")
    marks = model.analysis_marks(tmp_path / "marked")
    assert len(marks) == 3 and marks[0] <= marks[1] <= marks[2]
    assert split["time"][-1] == pytest.approx(0.3e-6, rel=1e-6)
    assert split["vctrl"][-1] == pytest.approx(waves["vctrl"][-1], abs=1e-4)
    with pytest.raises(ValueError):
        model.transient(model.Run(stop=0.3e-6, marks=[0.4e-6]))
    with pytest.raises(ValueError):
        model.transient(model.Run(stop=0.3e-6, halt=("lock", 0.0), marks=[0.1e-6]))


def locked_waves(phase, lol, lock, stop=12e-6, step=1e-9):
    """Waveforms of a locked loop from functions of time: excess phase (rad), lol and lock levels."""
    time = np.arange(0.0, stop, step)
    return {"time": time, "excess": phase(time), "f_lol": lol(time).astype(float),
            "f_lock": lock(time).astype(float)}


def test_ripple_figures_take_only_their_window():
    swing = 0.1
    waves = locked_waves(lambda t: swing * np.sin(2 * math.pi * 1e6 * t) + 3.0 * (t > 9e-6),
                         lambda t: t > 9.5e-6, lambda t: t > 0.5e-6)
    found = model.ripple_figures(waves, 1e-6, 8e-6)
    assert found["ripple_phase_pp_ps"] == pytest.approx(2 * swing / (2 * math.pi * 2.5e9) * 1e12, rel=0.02)
    assert (found["ripple_slips"], found["ripple_lol_flags"], found["ripple_locked_before"]) == (0, 0, 1)
    assert model.ripple_figures(waves, 1e-6, 10e-6)["ripple_lol_flags"] == 1


def slip_waves(settle_forward=0.0, lol_before=False):
    first, second = 2e-6, 7e-6

    def phase(t):
        settled = 2 * math.pi * settle_forward * (t > first)
        return settled + sum(2.0 * np.exp(-(t - kick) / 0.3e-6) * (t > kick) for kick in (first, second))

    def lol(t):
        return ((t > first + 0.05e-6) & (t < second - 0.3e-6)) | (t > second + 0.05e-6) | (lol_before & (t < first))

    def lock(t):
        return ~(((t > first) & (t < first + 1e-6)) | ((t > second) & (t < second + 1e-6)))

    return locked_waves(phase, lol, lock), first, second


def test_slip_cases_pass_on_the_same_edge():
    waves, first, second = slip_waves()
    found = model.slip_figures(waves, first, second, 12e-6)
    assert found["slip_case_failures"] == 0
    assert found["slip"]["forward"] == {"lol": 1, "relocked": 1, "same_edge": 1}


def test_slip_case_fails_on_the_next_edge_or_a_stale_lol():
    waves, first, second = slip_waves(settle_forward=1.0)
    found = model.slip_figures(waves, first, second, 12e-6)
    assert found["slip_case_failures"] == 1 and found["slip"]["forward"]["same_edge"] == 0
    waves, first, second = slip_waves(lol_before=True)
    assert model.slip_figures(waves, first, second, 12e-6)["slip_case_failures"] == 1


def test_bench_runs_convert_only_the_flags_they_read(fit):
    run = model.Run(stop=1e-6, writes=model.start_writes(25), halt=("lock", 0.0))
    text, names = model.deck(fit, run, "logic.so", kept=model.BENCH_KEPT, flags=model.BENCH_FLAGS)
    converters = next(line for line in text.split("\n") if line.startswith("AFLAGS")).split("[")[1].split("]")[0]
    assert converters.split() == model.BENCH_FLAGS
    assert "f_div_c" not in names and "excess" not in names and "xm.excess" in names
    with pytest.raises(ValueError, match="not converted"):
        model.deck(fit, model.Run(stop=1e-6, halt=("near", 0.0)), "logic.so", flags=model.BENCH_FLAGS)


# ----------------------------------------------------------------------------
# PFD offset at the lock point and pump edge charge
# ----------------------------------------------------------------------------

def test_lock_offset_adds_the_hold_replica_and_takes_off_the_lock_point():
    record = {"dz_offset_s": 10e-12, "pfd_hold_s": 60e-12, "sampler_offset_s": 45e-12}
    assert model.lock_offset(record) == pytest.approx(25e-12, abs=1e-16)
    record |= {"pfd_hold_s": 45e-12, "sampler_offset_s": 60e-12}
    assert model.lock_offset(record) == pytest.approx(-5e-12, abs=1e-16)


def test_edge_charges_are_the_pulse_charges_beyond_the_static_current():
    record = {"pump_charge_c": {"up": 380e-15, "dn": 396e-15, "both": -16e-15, "width_s": 2e-9,
                                "icp_up_a": 199e-6, "icp_dn_a": 198e-6}}
    found = model.edge_charges(record)
    assert found["up"] == pytest.approx(-18e-15, abs=1e-19)
    assert found["dn"] == pytest.approx(0.0, abs=1e-19)
    assert found["both"] == pytest.approx(-16e-15)


def test_fit_without_pump_charges_is_refused(tmp_path):
    record = json.loads(FIT.read_text())
    del record["pump_charge_c"]["both"]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(record))
    with pytest.raises(model.FitError, match="both"):
        model.load_fit(path)
    del record["pfd_hold_s"]
    path.write_text(json.dumps(record))
    with pytest.raises(model.FitError, match="pfd_hold_s"):
        model.load_fit(path)


def test_deck_carries_the_lock_offset_and_edge_charges(fit):
    text = model.model_text(fit)
    offset = float(re.search(r"\.param dz_offset\s+=\s+(\S+)", text)[1])
    assert offset == pytest.approx(model.lock_offset(fit))
    both = float(re.search(r"\.param edge_both\s+=\s+(\S+)", text)[1])
    assert both == pytest.approx(fit["pump_charge_c"]["both"])
    assert "BEDGE" in text


def test_edge_charge_of_equal_pulses_moves_vctrl_by_its_sign(fit, tmp_path):
    vctrl = model.lock_voltage(fit, 4, 2.5e9)
    final = {}
    for both in (200e-15, -200e-15):
        record = dict(fit, pump_charge_c=dict(fit["pump_charge_c"], both=both))
        run = model.Run(stop=3 * model.T_REF, codes=open_loop(dz_en=0, pump_en=1), vctrl=vctrl, max_step=0.1e-9)
        waves, _ = model.simulate(record, run, tmp_path / f"{both:+.0e}")
        final[both] = np.interp(2.9 * model.T_REF, waves["time"], waves["vctrl"])

    # Three charges into C2 beside R and C1, each at the middle of its window
    r, c1, c2 = fit["filter"]["r_ohm"], fit["filter"]["c1_f"], model.vctrl_load.c2_at(fit, vctrl)
    tau = r * c1 * c2 / (c1 + c2)
    ages = 2.9 * model.T_REF - (np.arange(3) + 0.5) * model.T_REF - 0.505e-9
    expected = np.sum(400e-15 * (1 / (c1 + c2) + (1 / c2 - 1 / (c1 + c2)) * np.exp(-ages / tau)))
    assert final[200e-15] - final[-200e-15] == pytest.approx(expected, rel=0.2)
