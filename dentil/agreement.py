# ----------------------------------------------------------------------------
# agreement.py   Loop model against the lock bench's step responses
# ----------------------------------------------------------------------------

"""The loop model run from the start of each lock-bench run, and the gap between the two responses.

The model takes the chosen band's curve from the lock bench's own oscillator run and the sampler and
filter from block runs at the same corner. A step of a few tens of picoseconds stays inside the dead
zone, so the pump and the PFD do not act in either response; the dead zone, pump current and pulse
charges in the record are the design values, and the comparison fails if the pump fired in the lock bench run.
"""

import json

import numpy as np

from dentil import design, fit as block_fit, model, trim, vctrl_load

MIN_STEP = 5e-12              # a smaller start error cannot be told from the sampler's ripple
DEAD_ZONE = 275e-12           # design half-width, never reached by the steps compared
AMP_HI_TRIP = 1.0             # not used with fixed codes
PULSE = 2e-9                  # pump pulse of the design charges, which carry no edge charge


class AgreementError(ValueError):
    """The runs cannot be compared."""


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def band_grid(points):
    """Frequencies of the chosen band on the model's 0.2 V grid from (vctrl, Hz) points."""
    points = sorted(points)
    volts = np.array([volts for volts, _ in points])
    if volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise AgreementError("the band needs two or more points at distinct vctrl")
    frequencies = np.array([frequency for _, frequency in points])
    # straight on beyond the measured ends
    low = np.polyfit(volts[:2], frequencies[:2], 1)
    high = np.polyfit(volts[-2:], frequencies[-2:], 1)
    grid = np.array(model.GRID)
    values = np.interp(grid, volts, frequencies)
    values = np.where(grid < volts[0], np.polyval(low, grid), values)
    values = np.where(grid > volts[-1], np.polyval(high, grid), values)
    return [float(value) for value in values]


def record(corner, band, amp_code, points, amplitude, sampler, passives, dz_offset, vctrl):
    """A fit record in the model's format for runs with fixed codes in one band. vctrl holds c2_at_vctrl as
    dentil.vctrl_load measures it. The runs never assert cal_en, so the record has no calibration path.
    dz_offset is the PFD's offset measured in the lock bench, so the record puts it at the lock point."""
    frequencies = band_grid(points)
    icp = trim.icp_of_code(16)
    bands = [dict(band=index, vctrl=list(model.GRID), freq_hz=frequencies) for index in range(8)]
    return {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "amp_code": amp_code,
            "bands": bands, "amplitude_v": {"codes": [amp_code], "peak_v": [amplitude], "band": band},
            "amp_hi_trip_v": AMP_HI_TRIP, "pushing_hz_per_v": 0.0,
            "iso_gain": sampler["iso_gain"], "held_ratio": sampler["held_ratio"], "duty": sampler["duty"],
            "sampler_offset_s": sampler["sampler_offset_s"], "gm_a_per_v": sampler["gm_a_per_v"],
            "icp_a": [trim.icp_of_code(code) for code in range(32)],
            "pump_charge_c": {"up": icp * PULSE, "dn": icp * PULSE, "both": 0.0, "width_s": PULSE, "icp_up_a": icp,
                              "icp_dn_a": icp},
            "dead_zone_s": {"early": DEAD_ZONE, "late": DEAD_ZONE},
            "dz_offset_s": dz_offset + sampler["sampler_offset_s"], "pfd_hold_s": 0.0,
            "near_s": 0.0, "filter": passives["filter"], "vcal_v": passives["vcal_v"],
            "c2_at_vctrl": vctrl["c2_at_vctrl"]}


def measured_record(folder, corner, header, netlist, band, amp_code, points, amplitude, dz_offset, tank_common):
    """The record above with the sampler and filter measured at this corner, loaded as the model loads it,
    as {"transistor": ..., "settle": ...}. The settling run's fitted oscillator puts no varactor on vctrl,
    so its record takes the capacitance on vctrl without the oscillator."""
    head, cells = block_fit.sources(corner, header, netlist)
    sampler = block_fit.sampler_runs(folder, head, cells)
    passives = block_fit.passives_runs(folder, head, cells)
    loads = {"transistor": vctrl_load.measure_load(folder, head, cells, corner.vdd),
             "settle": vctrl_load.measure_load(folder, head, cells, corner.vdd, tank_common)}
    fits = {}
    for run, load in loads.items():
        vctrl = {"c2_at_vctrl": {"vctrl_v": load["vctrl_v"], "c_f": load["c_f"]}}
        path = folder / f"step_fit_{run}.json"
        path.write_text(json.dumps(record(corner, band, amp_code, points, amplitude, sampler, passives, dz_offset,
                                          vctrl), indent=2) + "\n")
        fits[run] = model.load_fit(path, calibration=False)
    return fits


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def gap_pct(measured, modelled, step):
    """Largest gap between two phase sequences over their common cycles, as a share of the step."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    count = min(measured.size, modelled.size)
    if count < 2:
        raise AgreementError("fewer than two cycles to compare")
    if abs(step) < MIN_STEP:
        raise AgreementError(f"a start error of {step * 1e12:.2f} ps is too small to compare")
    return float(np.max(np.abs(measured[:count] - modelled[:count])) / abs(step) * 100)


def compare(fit, folder, codes, vctrl, phases, lock_point, start_offset_hz, pump_pulses):
    """Gap in % between a lock-bench run and the model from the same start.

    phases are the run's sampled phase per cycle, lock_point the phase where the sampler is balanced,
    and start_offset_hz the oscillator's offset from N fref at the start.
    Returns the gap, the model's phases and the CPU seconds.
    """
    if pump_pulses:
        raise AgreementError(f"the pump fired {pump_pulses} times, so the model's design dead zone would not hold")
    errors = np.asarray(phases, dtype=float) - lock_point
    offset = design.N * design.F_REF + start_offset_hz - model.frequency(fit, codes["band"], vctrl)
    modelled, seconds = model.lock_step(fit, folder, codes, vctrl, errors[0], frequency_offset=offset,
                                        cycles=len(errors))
    return gap_pct(errors, modelled, errors[0]), np.asarray(modelled), seconds
