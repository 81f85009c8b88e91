# ----------------------------------------------------------------------------
# vctrl_load.py   Capacitance on vctrl and the calibration path
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from dentil import spice

ROOT = Path(__file__).resolve().parent.parent
LOAD_VOLTS = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)
LOAD_HZ = 1e6                 # the loop's crossover decade
POLE_HZ = 1e9                 # the filter alone, where its R C1 branch is a small conductance
BAND, AMP_CODE, GM_CODE, CP_CODE = 3, 8, 14, 16
TAPS = 8
CAL_ORDER = (3, 6, 0, 1, 2, 4, 5, 7, 3)   # the logic's moves first, then every other tap
CAL_DWELL = 400e-9
CAL_STEP = 0.2e-9
SETTLE_BAND = 1e-3            # V of vctrl's own final value
TAIL = (30e-3, 2e-3)          # error span over which the time constant is fitted
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.M | re.I)


class LoadError(ValueError):
    """A port list, a run or a reading that the measurement cannot use."""


# ----------------------------------------------------------------------------
# Instances by port name
# ----------------------------------------------------------------------------

def subcircuit_ports(cell, cells):
    """Port names of a subcircuit, from the cell text or the files that it includes."""
    texts = [cells] + [Path(path).read_text() for path in INCLUDE.findall(cells) if Path(path).is_file()]
    pattern = re.compile(rf"^\.subckt\s+{cell}\s+((?:.*\n\+.*)*.*)$", re.M | re.I)
    for text in texts:
        if match := pattern.search(text):
            words = match[1].replace("\n+", " ").split()
            return [word for word in words if "=" not in word]
    raise LoadError(f"no subcircuit {cell} in the cells")


def instance(name, cell, cells, nets):
    """An instance line with its ports connected by name. A port not named is left on its own net with
    1 Gohm to ground, so that a pin added to a block does not break the deck."""
    lines, words = [], []
    for port in subcircuit_ports(cell, cells):
        if port in nets:
            words.append(nets[port])
        else:
            net = f"open_{name.lower()}_{port}"
            words.append(net)
            lines.append(f"R{name}_{port} {net} 0 1g")
    return "\n".join([f"{name} {' '.join(words)} {cell}"] + lines)


def bits(prefix, value, width, high="vdd"):
    return {f"{prefix}{bit}": high if (value >> bit) & 1 else "0" for bit in range(width)}


def diode_load(net):
    return f"XL{net.upper()} {net} {net} 0 0 sky130_fd_pr__nfet_01v8  w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"


# ----------------------------------------------------------------------------
# Capacitance on vctrl
# ----------------------------------------------------------------------------

def load_deck(head, cells, vdd, volts=LOAD_VOLTS, band=BAND, amp=AMP_CODE, tank_common=None):
    """Filter with the oscillator, pump and sampler on vctrl, beside a copy of the filter alone, both held
    at each control voltage by a source that carries the AC probe. With tank_common, the oscillator and
    coil are left out and the tank nodes are held at that level, as under the fitted oscillator of the
    lock bench's settling run, which puts no load on vctrl."""
    common = {"vdd": "vdd", "vss": "0"}
    bias = instance("XBIAS", "bias", cells, common | {"en": "vdd", "vcal": "vcal", "ibias_iso": "ibias_iso",
                                                       "ibias_smp": "ibias_smp", "ibias_cp": "ibias_cp",
                                                       "ibias_cml": "ibias_cml", "ibias_amp": "ibias_amp"}
                     | bits("vcal", 3, 3))
    if tank_common is None:
        tank = [instance("XOSC", "vco", cells, common | {"osc_p": "osc_p", "osc_n": "osc_n", "vctrl": "vctrl",
                                                         "vdd_osc": "vdd", "amp_hi": "amp_hi", "vs_p": "vs_p",
                                                         "vs_n": "vs_n", "ibias": "ibias_amp"}
                                 | bits("band", band, 3) | bits("amp", amp, 4)),
                instance("XCOIL", "coil", cells, {"osc_p": "osc_p", "osc_n": "osc_n", "vss": "0"})]
    else:
        tank = [f"VOSCP  osc_p    0   {tank_common:g}", f"VOSCN  osc_n    0   {tank_common:g}",
                diode_load("ibias_amp")]
    full = ([instance("XFILT", "loop_filter", cells, common | {"vctrl": "vctrl", "vcal": "vcal", "cal_en": "0"})]
            + tank
            + [instance("XISO", "iso_buffer", cells, common | {"osc_p": "osc_p", "osc_n": "osc_n", "vs_p": "vs_p",
                                                                "vs_n": "vs_n", "ibias": "ibias_iso"}),
               instance("XPUMP", "charge_pump", cells, common | {"up": "0", "dn": "0", "pump_en": "vdd",
                                                                 "ibias": "ibias_cp", "vctrl": "vctrl"}
                        | bits("trim", CP_CODE, 5)),
               instance("XSMP", "sampler", cells, common | {"vs_p": "vs_p", "vs_n": "vs_n", "trk": "0",
                                                            "gm_en": "0", "samp_en": "vdd", "ibias": "ibias_smp",
                                                            "vctrl": "vctrl"}
                        | bits("trim", GM_CODE, 5))])
    alone = instance("XFALONE", "loop_filter", cells, common | {"vctrl": "vfilter", "vcal": "vcal", "cal_en": "0"})
    steps = []
    for index, level in enumerate(volts):
        steps += [f"alter VCT dc = {level}", f"alter VCF dc = {level}", f"ac lin 1 {LOAD_HZ:g} {LOAD_HZ:g}",
                  "let y_full  = -i(VCT)/v(vctrl)", "let y_alone = -i(VCF)/v(vfilter)",
                  f"let c_load = imag(y_full - y_alone)/(2*pi*{LOAD_HZ:g})",
                  f"echo \"c_load{index} = $&c_load\"",
                  f"ac lin 1 {POLE_HZ:g} {POLE_HZ:g}", "let y_pole = -i(VCF)/v(vfilter)",
                  f"let c_pole = imag(y_pole)/(2*pi*{POLE_HZ:g})", f"echo \"c_pole{index} = $&c_pole\""]
    body = "\n".join(steps)
    return f"""Capacitance on vctrl
{head}
{cells}

VDD    vdd      0   {vdd}
{bias}
{diode_load("ibias_cml")}

* Blocks on vctrl
VCT    vctrl    0   dc 0.9 ac 1
{chr(10).join(full)}

* Filter alone
VCF    vfilter  0   dc 0.9 ac 1
{alone}

.control
set num_threads=1
{body}
.endc
.end
"""


def read_load(log, volts=LOAD_VOLTS):
    """{"vctrl_v", "c_f", "filter_c_f"}: the whole capacitance on vctrl and the filter's own pole capacitor."""
    values = spice.figures(log, [f"c_load{k}" for k in range(len(volts))] + [f"c_pole{k}" for k in range(len(volts))])
    loads = [values[f"c_load{k}"] for k in range(len(volts))]
    poles = [values[f"c_pole{k}"] for k in range(len(volts))]
    if any(not math.isfinite(value) for value in loads + poles) or min(poles) <= 0:
        raise LoadError(f"the capacitance on vctrl reads {loads} beside a pole capacitor of {poles}")
    if min(loads) < -0.05 * min(poles):
        raise LoadError(f"the blocks on vctrl read a negative capacitance ({min(loads):.3g} F)")
    return {"vctrl_v": list(volts), "c_f": [pole + load for pole, load in zip(poles, loads)],
            "filter_c_f": float(np.mean(poles))}


def measure_load(folder, head, cells, vdd, tank_common=None):
    name = "vctrl_load" if tank_common is None else "vctrl_load_fitted"
    log = spice.run(load_deck(head, cells, vdd, tank_common=tank_common), Path(folder) / name, name)
    return read_load(log)


def c2_at(record, vctrl):
    """C2 at a control voltage: the record's capacitance on vctrl, interpolated, held flat beyond its ends."""
    load = record.get("c2_at_vctrl")
    if not isinstance(load, dict) or "vctrl_v" not in load or "c_f" not in load:
        raise LoadError("the fit record has no c2_at_vctrl (capacitance on vctrl against vctrl)")
    volts, farads = np.asarray(load["vctrl_v"], float), np.asarray(load["c_f"], float)
    if volts.size < 2 or volts.size != farads.size or np.any(np.diff(volts) <= 0) or np.any(farads <= 0):
        raise LoadError(f"c2_at_vctrl must hold rising voltages and positive capacitances, not {load}")
    return float(np.interp(vctrl, volts, farads))


# ----------------------------------------------------------------------------
# Calibration path
# ----------------------------------------------------------------------------

def cal_deck(head, cells, vdd, load_f, order=CAL_ORDER, dwell=CAL_DWELL):
    """Bias ladder and filter with the calibration path closed, the blocks' share of C2 as a capacitor,
    and vcal stepped through the taps in order, one dwell each."""
    def level(bit, tap):
        return vdd if (tap >> bit) & 1 else 0.0

    sources = []
    for bit in range(3):
        points = [f"0 {level(bit, order[0])}"]
        for index, tap in enumerate(order[1:], start=1):
            points += [f"{index * dwell - 0.1e-9:.4e} {level(bit, order[index - 1])}",
                       f"{index * dwell:.4e} {level(bit, tap)}"]
        sources.append(f"VV{bit}    vcal{bit}  0   PWL({' '.join(points)})")
    common = {"vdd": "vdd", "vss": "0"}
    bias = instance("XBIAS", "bias", cells, common | {"en": "vdd", "vcal": "vcal", "ibias_iso": "ibias_iso",
                                                       "ibias_smp": "ibias_smp", "ibias_cp": "ibias_cp",
                                                       "ibias_cml": "ibias_cml", "ibias_amp": "ibias_amp", "vcal0": "vcal0",
                                                       "vcal1": "vcal1", "vcal2": "vcal2"})
    loads = "\n".join(diode_load(net) for net in ("ibias_iso", "ibias_smp", "ibias_cp", "ibias_cml", "ibias_amp"))
    stop = len(order) * dwell
    return f"""Calibration path settling and tap errors
{head}
{cells}

VDD    vdd      0   {vdd}
VCALEN cal_en   0   {vdd}
{chr(10).join(sources)}
{bias}
{loads}
{instance("XFILT", "loop_filter", cells, common | {"vctrl": "vctrl", "vcal": "vcal", "cal_en": "cal_en"})}
CLOAD  vctrl    0   {load_f:.6g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {CAL_STEP:g} {stop:.6e} 0 {CAL_STEP:g}
wrdata cal.txt v(vctrl) v(vcal)
.endc
.end
"""


def read_cal(time, vctrl, vcal, order=CAL_ORDER, dwell=CAL_DWELL):
    """Time constant, slew, slowest settling to 1 mV of vctrl's own final value, and the static vctrl and its
    error from the ladder at each tap, from a run of cal_deck."""
    time, vctrl, vcal = (np.asarray(value, float) for value in (time, vctrl, vcal))
    if time.size < 10 or time[-1] < len(order) * dwell * 0.99:
        raise LoadError("the calibration run stopped short")
    finals, ladder, settles, taus, slews = {}, {}, [], [], []
    for index, tap in enumerate(order):
        start, stop = index * dwell, (index + 1) * dwell
        inside = (time >= start) & (time < stop)
        end = inside & (time >= stop - 0.1 * dwell)
        final = float(np.mean(vctrl[end]))
        finals.setdefault(tap, final)
        ladder.setdefault(tap, float(np.mean(vcal[end])))
        if index == 0:
            continue
        t, v = time[inside] - start, vctrl[inside]
        error = np.abs(v - final)
        if np.ptp(vctrl[end]) > SETTLE_BAND:
            raise LoadError(f"vctrl has not settled at tap {tap} by the end of its {dwell * 1e9:.0f} ns")
        outside = np.flatnonzero(error > SETTLE_BAND)
        settles.append(float(t[outside[-1]]) if outside.size else 0.0)
        tail = (error < TAIL[0]) & (error > TAIL[1])
        if np.count_nonzero(tail) >= 4:
            slope = np.polyfit(t[tail], np.log(error[tail]), 1)[0]
            if slope < 0:
                taus.append(-1.0 / slope)
        slews.append(float(np.max(np.abs(np.diff(v) / np.diff(t)))))
    if sorted(finals) != list(range(TAPS)) or not taus:
        raise LoadError(f"the run visited taps {sorted(finals)} and gave {len(taus)} settling tails")
    static = [finals[tap] for tap in range(TAPS)]
    return {"tau_s": float(max(taus)), "slew_v_per_s": float(max(slews)), "settle_s": float(max(settles)),
            "vctrl_v": static, "error_v": [static[tap] - ladder[tap] for tap in range(TAPS)]}


def measure_cal(folder, head, cells, vdd, load_f):
    folder = Path(folder) / "cal_path"
    spice.run(cal_deck(head, cells, vdd, load_f), folder, "cal_path")
    time, vctrl, vcal = spice.columns(folder / "cal.txt", 3)
    return read_cal(time, vctrl, vcal)


def measure(folder, head, cells, vdd):
    """The record fields c2_at_vctrl and cal_path at one corner, one run after the other."""
    load = measure_load(folder, head, cells, vdd)
    share = c2_share(load)
    return {"c2_at_vctrl": {"vctrl_v": load["vctrl_v"], "c_f": load["c_f"]},
            "cal_path": measure_cal(folder, head, cells, vdd, share)}


def c2_share(load, vctrl=0.9):
    """The blocks' share of the capacitance on vctrl at a control voltage, beside the filter's own."""
    return float(np.interp(vctrl, load["vctrl_v"], load["c_f"])) - load["filter_c_f"]
