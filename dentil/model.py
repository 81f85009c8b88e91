# ----------------------------------------------------------------------------
# model.py   Behavioural loop model runs and their figures
# ----------------------------------------------------------------------------

import argparse
import hashlib
import json
import math
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dentil import design, loop, spice, vctrl_load

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
F_REF = 100e6
T_REF = 1 / F_REF
GRID = [0.3 + 0.2 * index for index in range(7)]
EDGE = 5e-12                  # middle of the 10 ps falling edge of ref_ck

DIN = ["ref_ck", "rst_n", "div_c", "amp_hi", "pump_act", "near", "reg_we"] + \
      [f"reg_addr{bit}" for bit in range(4)] + [f"reg_wdata{bit}" for bit in range(8)]
DOUT = ["en"] + [f"band{bit}" for bit in range(3)] + [f"amp{bit}" for bit in range(4)] + \
       [f"gt{bit}" for bit in range(5)] + [f"ct{bit}" for bit in range(5)] + [f"vc{bit}" for bit in range(3)] + \
       ["cal_en", "dz_en"] + [f"p{bit}" for bit in range(4)] + \
       ["samp_en", "pump_en", "lock", "lol", "range_err", "cal_done", "req_err"] + [f"rdata{bit}" for bit in range(8)]
ADDRESS_RATIO, ADDRESS_CONTROL, SPAN_LOW, SPAN_HIGH = 0x1, 0x0, 0xD, 0xE
START = 0b0011                # start, auto-relock, locked mode
FLAGS = ["lock", "lol", "range_err", "cal_done", "req_err"]
OBSERVED = FLAGS + [name for name in DOUT if name not in FLAGS] + ["div_c", "pump_act", "near"]
CODE_FIELDS = (("band", 3), ("amp", 4), ("gt", 5), ("ct", 5), ("vc", 3), ("p", 4), ("rdata", 8))

SAVED = ["xm.phase", "xm.excess", "vctrl", "xm.x", "xm.previous", "xm.tank", "xm.hold", "xm.ratio", "vdd_osc"]

# Flags and vectors that the bench's own runs read. The rest get no converter, whose edges (div_c at
# 160 MHz) only shorten the time steps, and stay out of the waveform files, which reach 0.5 GB.
BENCH_FLAGS = ["lock", "lol", "range_err"] + [f"{name}{bit}" for name, width in CODE_FIELDS
                                              if name in ("band", "amp", "gt", "ct", "rdata") for bit in range(width)]
BENCH_KEPT = ["xm.excess", "vctrl"] + [f"f_{name}" for name in BENCH_FLAGS]


class FitError(ValueError):
    """The fit record is missing, unreadable or lacks a key that the model needs."""


# ----------------------------------------------------------------------------
# Fit record
# ----------------------------------------------------------------------------

NUMBERS = ["vdd", "temp", "amp_hi_trip_v", "pushing_hz_per_v", "iso_gain", "held_ratio", "duty",
           "sampler_offset_s", "dz_offset_s", "pfd_hold_s", "near_s"]


def _number(record, key, where="fit record"):
    if key not in record:
        raise FitError(f"{where} has no key {key}")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{where}: {key} is not a finite number ({value!r})")
    return float(value)


def _list(record, key, length=None, where="fit record"):
    if key not in record:
        raise FitError(f"{where} has no key {key}")
    values = record[key]
    if not isinstance(values, list) or not values:
        raise FitError(f"{where}: {key} is not a list of numbers")
    numbers = [_number({key: value}, key, where) for value in values]
    if length is not None and len(numbers) != length:
        raise FitError(f"{where}: {key} has {len(numbers)} values, {length} expected")
    return numbers


def load_fit(path, calibration=True):
    """The fit record of one corner, checked for every key that the model reads. calibration=False accepts a
    record without the calibration path, for runs with fixed codes that never assert cal_en."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no fit record at {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise FitError(f"{path}: the record is not a JSON object")
    where = str(path)
    if not isinstance(record.get("corner"), str):
        raise FitError(f"{where} has no corner name")
    fit = {"corner": record["corner"]}
    for key in NUMBERS:
        fit[key] = _number(record, key, where)
    fit["amp_code"] = int(_number(record, "amp_code", where))

    bands = record.get("bands")
    if not isinstance(bands, list) or len(bands) != 8:
        raise FitError(f"{where}: bands must hold 8 entries")
    curves = {}
    for entry in bands:
        if not isinstance(entry, dict):
            raise FitError(f"{where}: a band entry is not an object")
        band = int(_number(entry, "band", where))
        volts = _list(entry, "vctrl", where=f"{where} band {band}")
        freqs = _list(entry, "freq_hz", len(volts), where=f"{where} band {band}")
        if np.any(np.diff(volts) <= 0):
            raise FitError(f"{where} band {band}: vctrl does not rise")
        for needed in (0.3, 0.9, 1.5):
            if not any(abs(volt - needed) < 1e-3 for volt in volts):
                raise FitError(f"{where} band {band}: no point at {needed} V")
        curves[band] = (np.array(volts), np.array(freqs))
    if sorted(curves) != list(range(8)):
        raise FitError(f"{where}: bands are not 0 to 7")
    fit["bands"] = curves

    amplitude = record.get("amplitude_v")
    if not isinstance(amplitude, dict):
        raise FitError(f"{where} has no amplitude_v object")
    codes = _list(amplitude, "codes", where=f"{where} amplitude_v")
    fit["amplitude"] = {"codes": codes, "peak_v": _list(amplitude, "peak_v", len(codes), f"{where} amplitude_v"),
                        "band": int(_number(amplitude, "band", f"{where} amplitude_v"))}
    fit["gm_a_per_v"] = _list(record, "gm_a_per_v", 32, where)
    fit["icp_a"] = _list(record, "icp_a", 32, where)
    fit["vcal_v"] = _list(record, "vcal_v", 8, where)
    groups = [("dead_zone_s", ("early", "late")), ("filter", ("r_ohm", "c1_f", "c2_f")),
              ("pump_charge_c", ("up", "dn", "both", "width_s", "icp_up_a", "icp_dn_a"))]
    if calibration or "cal_path" in record:
        groups.append(("cal_path", ("tau_s", "slew_v_per_s", "settle_s")))
    for key, names in groups:
        group = record.get(key)
        if not isinstance(group, dict):
            raise FitError(f"{where} has no {key} object")
        fit[key] = {name: _number(group, name, f"{where} {key}") for name in names}
    if "cal_path" in fit:
        for name in ("vctrl_v", "error_v"):
            fit["cal_path"][name] = _list(record["cal_path"], name, 8, f"{where} cal_path")
        if fit["cal_path"]["tau_s"] <= 0 or fit["cal_path"]["slew_v_per_s"] <= 0:
            raise FitError(f"{where}: the calibration path needs a positive time constant and slew")
    load = record.get("c2_at_vctrl")
    if not isinstance(load, dict):
        raise FitError(f"{where} has no c2_at_vctrl object")
    volts = _list(load, "vctrl_v", where=f"{where} c2_at_vctrl")
    fit["c2_at_vctrl"] = {"vctrl_v": volts, "c_f": _list(load, "c_f", len(volts), f"{where} c2_at_vctrl")}
    try:
        vctrl_load.c2_at(fit, 0.9)
    except vctrl_load.LoadError as error:
        raise FitError(f"{where}: {error}") from None
    return fit


def frequency(fit, band, vctrl, vdd_osc=None):
    """Oscillator frequency of the fit, as the Verilog-A model interpolates it."""
    grid = _grid(fit, band)
    index = min(max(int(math.floor((vctrl - GRID[0]) / 0.2)), 0), 5)
    share = (vctrl - GRID[index]) / 0.2
    value = grid[index] + share * (grid[index + 1] - grid[index])
    return value + fit["pushing_hz_per_v"] * ((fit["vdd"] if vdd_osc is None else vdd_osc) - fit["vdd"])


def lock_voltage(fit, band, target):
    """vctrl at which the band reaches the target, or None outside 0.3 to 1.5 V."""
    low, high = 0.3, 1.5
    if not frequency(fit, band, low) <= target <= frequency(fit, band, high):
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if frequency(fit, band, middle) < target else (low, middle)
    return 0.5 * (low + high)


def _grid(fit, band):
    volts, freqs = fit["bands"][band]
    return np.interp(GRID, volts, freqs)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def oscillator_model(fit):
    amplitude = fit["amplitude"]
    peaks = loop.code_peaks(amplitude["codes"], amplitude["peak_v"])
    measured = _grid(fit, amplitude["band"])
    words = [f"fref={F_REF:g}", f"vnom={fit['vdd']:g}", f"pushing={fit['pushing_hz_per_v']:.6g}",
             f"famp={0.5 * (measured[2] + measured[3]):.6g}", f"amp_power={design.AMPLITUDE_POWER}"]
    for band in range(8):
        words += [f"f{band}_{index}={value:.9g}" for index, value in enumerate(_grid(fit, band))]
    words += [f"a{code}={peak:.6g}" for code, peak in enumerate(peaks)]
    lines, line = [], ".model dentil_osc_fit dentil_osc"
    for word in words:
        if len(line) + len(word) > 110:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line])


def _table(values):
    return ", ".join(f"{code}, {value:.6g}" for code, value in enumerate(values))


def lock_offset(fit):
    """The PFD's delayed reference less div_c with the sampler at its lock point: the divider replica's
    mismatch, plus the hold replica, less the lock point's lag behind trk."""
    return fit["dz_offset_s"] + fit["pfd_hold_s"] - fit["sampler_offset_s"]


def edge_charges(fit):
    """Charge beyond the static current times the width that a pulse delivers, for up alone, dn alone (as a
    magnitude) and equal pulses together, from the charge_pump bench's 2 ns pulses."""
    charges = fit["pump_charge_c"]
    return {"up": charges["up"] - charges["icp_up_a"] * charges["width_s"],
            "dn": charges["dn"] - charges["icp_dn_a"] * charges["width_s"], "both": charges["both"]}


def model_text(fit, c2_vctrl=0.9):
    """loop.spice with the fit's parameters and code tables filled in, C2 being the capacitance on vctrl at
    c2_vctrl."""
    text = (MODEL / "loop.spice").read_text()
    text = text.replace("gm_table", _table(fit["gm_a_per_v"])).replace("icp_table", _table(fit["icp_a"]))
    # Without a fitted path the buffer carries no current, for runs that never assert cal_en
    path = fit.get("cal_path", {"vctrl_v": fit["vcal_v"], "tau_s": 1.0, "slew_v_per_s": 0.0})
    text = text.replace("vcal_table", _table(path["vctrl_v"]))
    edges = edge_charges(fit)
    parameters = {"tref": T_REF, "fref": F_REF, "supply": fit["vdd"], "duty": fit["duty"], "iso_gain": fit["iso_gain"],
                  "held_ratio": fit["held_ratio"], "smp_offset": fit["sampler_offset_s"],
                  "dz_offset": lock_offset(fit), "near_window": fit["near_s"], "amp_hi_trip_v": fit["amp_hi_trip_v"],
                  "edge_up": edges["up"], "edge_dn": edges["dn"], "edge_both": edges["both"],
                  "dead_zone_early": fit["dead_zone_s"]["early"], "dead_zone_late": fit["dead_zone_s"]["late"],
                  "filter_r": fit["filter"]["r_ohm"], "filter_c1": fit["filter"]["c1_f"],
                  "filter_c2": vctrl_load.c2_at(fit, c2_vctrl), "cal_tau": path["tau_s"],
                  "cal_slew": path["slew_v_per_s"]}
    lines = [f".param {name:<17} = {value:.9g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n\n" + oscillator_model(fit) + "\n\n" + text


@dataclass
class Run:
    """One model run: its length, start state, stimulus and what drives the codes."""
    stop: float
    codes: dict = None                 # fixed levels standing in for the logic, or None for the logic
    writes: list = field(default_factory=list)    # (reference cycle, address, data) register writes
    reset_cycles: int = 4
    vctrl: float = 0.9
    theta: float = 0.0                 # start excess phase in rad, 0 at the sampler's lock point
    previous: float = None             # PFD error of the cycle before the start, in reference periods
    extra: list = field(default_factory=lambda: [(0.0, 0.0)])   # (time, Hz) added to the oscillator
    ripple: tuple = None               # (peak V, Hz, start s, end s or None) on vdd_osc
    max_step: float = 0.25e-9
    reads: list = field(default_factory=list)     # (reference cycle, address) held on the port in that cycle
    oscillator_starts: bool = True     # False: div_c and amp_hi stay low, as from an oscillator that never starts
    halt: tuple = None                 # (flag, s): the run ends this long after the flag first rises
    marks: list = field(default_factory=list)     # times at which the analysis CPU so far is logged
    c2_vctrl: float = None             # vctrl at which C2 is taken, the start vctrl if not given


def code_levels(codes):
    """Levels of the logic's output bits for a dict of fields (band, amp, gt, ct, vc, p and single bits)."""
    levels = {name: 0 for name in DOUT}
    for name, width in CODE_FIELDS:
        value = int(codes.get(name, 0))
        if not 0 <= value < 2 ** width:
            raise ValueError(f"{name} = {value} does not fit {width} bits")
        for bit in range(width):
            levels[f"{name}{bit}"] = (value >> bit) & 1
    for name in ("en", "cal_en", "dz_en", "samp_en", "pump_en"):
        levels[name] = int(codes.get(name, 0))
    return levels


def deck(fit, run, logic_library=None, includes=(), kept=None, flags=None):
    """The deck and its saved vectors. includes go below the title line; kept, when given, limits the saved vectors,
    and flags the outputs of OBSERVED that are converted for the waveform file."""
    if run.codes is None and logic_library is None:
        raise ValueError("a run needs either fixed codes or the compiled logic")
    if "cal_path" not in fit and (run.codes is None or run.codes.get("cal_en")):
        raise FitError("a run that can assert cal_en needs the fit's calibration path")
    converted = OBSERVED if flags is None else [name for name in OBSERVED if name in flags]
    if run.halt and run.halt[0] not in converted:
        raise ValueError(f"the run halts on {run.halt[0]}, which is not converted")
    ratio = 16 + int(run.codes.get("p", 9)) if run.codes else 16 + 9
    # The phase node holds the excess over N fref. It is shifted so that theta = 0 at the sampler's lock point.
    phase0 = run.theta - math.pi * ratio - 2 * math.pi * ratio * F_REF * fit["sampler_offset_s"]
    previous = run.previous
    if previous is None:
        previous = lock_offset(fit) / T_REF + run.theta / (2 * math.pi * ratio)
    extra = " ".join(f"{time:.6e} {hz / 1e9:.9g}" for time, hz in run.extra)
    supplies = [f"VDDOSC  vdd_osc 0  DC {fit['vdd']}"]
    if run.ripple:
        supplies = ripple_sources(fit["vdd"], *run.ripple)

    c2_vctrl = run.vctrl if run.c2_vctrl is None else run.c2_vctrl
    lines = [f"Dentil loop model, {fit['corner']}", *includes, "", model_text(fit, c2_vctrl), "",
             "* Supplies and stimulus", *supplies,
             f"VEXTRA  fextra  0  PWL({extra})", ""]

    if run.codes is not None:
        lines.append("* Fixed codes in place of the logic")
        for name, level in code_levels(run.codes).items():
            if name.startswith("rdata") or name in FLAGS:
                continue
            lines.append(f"V{name.upper():<9} l_{name} 0 DC {level}")
        inputs = [name for name in DOUT if not (name.startswith("rdata") or name in FLAGS)]
        lines.append(f"ACODES  [{' '.join('l_' + name for name in inputs)}]")
        lines.append(f"+       [{' '.join(inputs)}]  level_in")
        for name in FLAGS + [f"rdata{bit}" for bit in range(8)]:
            lines.append(f"AZERO_{name.upper()} {name} zero")
        lines.append(".model zero d_pulldown(load=0)")
    else:
        lines += register_sources(run)
        lines.append(f".model logic d_cosim simulation=\"{logic_library}\"")
        lines.append(f"ALOGIC  [{' '.join(reversed(DIN))}]")
        lines.append(f"+       [{' '.join(reversed(DOUT))}]  logic")
    lines.append(".model level_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)")

    oscillator_outputs = "div_c amp_hi"
    if not run.oscillator_starts:
        oscillator_outputs = "div_c_dead amp_hi_dead"
        lines += ["* Oscillator that never starts", "ADEAD_DIV div_c zero_dead", "ADEAD_HI  amp_hi zero_dead",
                  ".model zero_dead d_pulldown(load=0)"]
    ports = ("en band0 band1 band2 amp0 amp1 amp2 amp3 gt0 gt1 gt2 gt3 gt4 ct0 ct1 ct2 ct3 ct4 vc0 vc1 vc2 "
             f"cal_en dz_en p0 p1 p2 p3 samp_en pump_en ref_ck {oscillator_outputs} pump_act near vdd_osc fextra vctrl")
    lines += ["", f"XM {ports} dentil_model", "",
              "* Flags, codes and detector outputs for the waveform file",
              f"AFLAGS [{' '.join(converted)}]",
              f"+      [{' '.join('f_' + name for name in converted)}]  flag_dac",
              ".model flag_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)", "",
              f".ic v(xm.phase)={phase0:.12g} v(vctrl)={run.vctrl:.12g} v(xm.vz)={run.vctrl:.12g} "
              f"v(xm.previous)={previous:.9g} v(xm.now)={previous:.9g}"]
    saved = SAVED + [f"f_{name}" for name in converted]
    if kept is not None:
        saved = [name for name in saved if name in kept]
    vectors = " ".join(f"v({name})" for name in saved)
    lines += [".control", "set num_threads=1", "pre_osdi osc.osdi", "set wr_singlescale", "set wr_vecnames",
              "option method=trap", *transient(run), f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["time"] + saved


def ripple_sources(vdd, peak, hz, start, end=None):
    """vdd_osc with a sine from start, and a second sine in series from end that cancels it.

    The cancelling sine starts from zero only where the ripple has run a whole number of half periods.
    """
    sine = f"SIN({vdd} {peak} {hz:g} {start:.6e} 0 0)"
    if end is None:
        return [f"VDDOSC  vdd_osc 0  {sine}"]
    halves = 2 * (end - start) * hz
    if end <= start or abs(halves - round(halves)) > 1e-6:
        raise ValueError(f"the ripple must run a whole number of half periods, not {halves / 2:g} periods")
    sign = 1 if round(halves) % 2 else -1
    return [f"VDDOSC  vdd_osc ripple_end  {sine}", f"VRIPEND ripple_end 0  SIN(0 {sign * peak} {hz:g} {end:.6e} 0 0)"]


def transient(run):
    """The transient, with its breakpoints.

    A halted run stops at the flag's first rise and resumes to the given time after it. A run with marks
    pauses at each mark to log ngspice's analysis time, so that the CPU can be split between the parts.
    """
    analysis = f"tran 1n {run.stop:.6e} 0 {run.max_step:.6e} uic"
    if run.halt and run.marks:
        raise ValueError("a run is either halted by a flag or split by marks")
    if run.halt:
        flag, after = run.halt
        if flag not in OBSERVED:
            raise ValueError(f"no flag {flag} to halt on")
        lines = [f"stop when v(f_{flag}) > 0.5", analysis]
        if after > 0:
            lines += [f"let halt_at = time[length(time) - 1] + {after:.6e}",
                      f"if time[length(time) - 1] < {run.stop * (1 - 1e-9):.9e}",
                      "  delete all", "  stop when time > $&halt_at", "  resume", "end"]
        return lines
    marks = sorted(run.marks)
    if any(not 0 < mark < run.stop for mark in marks):
        raise ValueError("every mark must lie inside the run")
    lines = [f"stop when time > {marks[0]:.6e}"] if marks else []
    lines.append(analysis)
    for mark in marks[1:] + [None]:
        lines += ["rusage time", "delete all"]
        lines += [f"stop when time > {mark:.6e}"] if mark is not None else []
        lines.append("resume")
    return lines + (["rusage time"] if marks else [])


def register_sources(run):
    """rst_n and the register port as levels. Writes and reads last one reference cycle; between them the
    address alternates between the two bytes of the Kvco span, so that the span can be read at any cycle."""
    lines = ["* Reset and register port"]
    reset = run.reset_cycles * T_REF + 1e-9
    lines.append(f"VRST     l_rst_n 0 PWL(0 0 {reset:.6e} 0 {reset + 10e-12:.6e} 1)")
    cycles = int(math.ceil(run.stop / T_REF)) + 1
    writes = {cycle: (address, data) for cycle, address, data in run.writes}
    reads = dict(run.reads)
    names = ["reg_we"] + [f"reg_addr{bit}" for bit in range(4)] + [f"reg_wdata{bit}" for bit in range(8)]
    levels = {name: [] for name in names}
    for cycle in range(cycles):
        if cycle in writes:
            address, data = writes[cycle]
            we = 1
        elif cycle in reads:
            address, data, we = reads[cycle], 0, 0
        else:
            address, data, we = (SPAN_LOW if cycle % 2 == 0 else SPAN_HIGH), 0, 0
        values = {"reg_we": we, **{f"reg_addr{bit}": (address >> bit) & 1 for bit in range(4)},
                  **{f"reg_wdata{bit}": (data >> bit) & 1 for bit in range(8)}}
        for name in names:
            levels[name].append(values[name])
    for name in names:
        # Levels change half a period after a rising edge, so the logic samples steady values.
        points, last = [f"0 {levels[name][0]}"], levels[name][0]
        for cycle, value in enumerate(levels[name]):
            if value != last:
                start = (cycle - 0.5) * T_REF
                points += [f"{start:.6e} {last}", f"{start + 10e-12:.6e} {value}"]
                last = value
        lines.append(f"V{name.upper():<9} l_{name} 0 PWL({' '.join(points)})")
    names = ["rst_n"] + names
    lines.append(f"AREGS   [{' '.join('l_' + name for name in names)}]")
    lines.append(f"+       [{' '.join(names)}]  level_in")
    return lines


# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------

def build_oscillator(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("openvaf") is None:
        raise spice.SimulationError("openvaf is not on PATH")
    done = subprocess.run(["openvaf", str(MODEL / "osc.va"), "-o", str(folder / "osc.osdi")], capture_output=True,
                          text=True)
    if done.returncode != 0 or not (folder / "osc.osdi").is_file():
        raise spice.SimulationError(f"openvaf failed on model/osc.va: {done.stdout}{done.stderr}")
    return folder / "osc.osdi"




def shim_sources(folder):
    """vlnggen's shim with 64-bit bit masks, placed where vlnggen looks first.

    The installed shim tests port bits with (1 << i), an int, so bit 31 of a port wider than 32 bits
    also reads every bit above it, and bits 32 to 41 alias bits 0 to 9. vlnggen takes its shim from the
    first folder of its source path that holds one, which is the build folder.
    """
    installed = Path(shutil.which("ngspice")).resolve().parent.parent / "share/ngspice/scripts/src"
    shim = installed / "verilator_shim.cpp"
    if not shim.is_file():
        raise spice.SimulationError(f"no vlnggen shim at {shim}")
    text = shim.read_text()
    if "(1 << " not in text:
        raise spice.SimulationError(f"{shim} no longer has the int bit masks that the build replaces")
    (folder / "verilator_shim.cpp").write_text(text.replace("(1 << ", "(1ULL << "))
    shutil.copy(installed / "verilator_main.cpp", folder / "verilator_main.cpp")
    shutil.copytree(installed / "ngspice", folder / "ngspice", dirs_exist_ok=True)


def build_logic(cache):
    """The logic compiled by vlnggen into a d_cosim library, rebuilt when a source changes."""
    wrapper = MODEL / "logic_cosim.sv"
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not wrapper.is_file() or not any(path.name == "dentil_logic.sv" for path in sources):
        raise spice.SimulationError("the logic sources (rtl/dentil_logic.sv, model/logic_cosim.sv) are missing")
    return compile_cosim(cache, sources, wrapper)


def compile_cosim(cache, sources, wrapper):
    """A d_cosim library from SystemVerilog sources and a top-level wrapper, cached by their contents."""
    if shutil.which("verilator") is None:
        raise spice.SimulationError("verilator is not on PATH")
    digest = hashlib.sha256(b"".join(path.read_bytes() for path in sources + [wrapper])).hexdigest()[:16]
    top = wrapper.stem
    folder = Path(cache) / f"{top}_{digest}"
    library = folder / f"{top}.so"
    if library.is_file():
        return library
    folder.mkdir(parents=True, exist_ok=True)
    for path in sources:
        shutil.copy(path, folder / path.name)
    # vlnggen names its library after a source ending in .v, so the wrapper is copied under that name.
    shutil.copy(wrapper, folder / f"{top}.v")
    shim_sources(folder)
    command = ["ngspice", "-b", "vlnggen", "--", "-sv", "--top-module", top, "-Wno-fatal", "--build-jobs", "1"]
    environment = spice.environment(folder) | {"MAKEFLAGS": "-j1"}
    done = subprocess.run(command + [path.name for path in sources] + [f"{top}.v"], cwd=folder,
                          capture_output=True, text=True, env=environment)
    (folder / "vlnggen.log").write_text(done.stdout + done.stderr)
    if not library.is_file():
        raise spice.SimulationError(f"vlnggen built no library; see {folder / 'vlnggen.log'}")
    return library


# ----------------------------------------------------------------------------
# Simulation and reading
# ----------------------------------------------------------------------------

def cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(fit, run, folder, logic_library=None, includes=(), kept=None, flags=None):
    """Run one deck in its own folder; returns the waveforms and the CPU seconds it took."""
    folder = Path(folder)
    started = cpu()
    build_oscillator(folder)
    text, names = deck(fit, run, None if logic_library is None else Path(logic_library).resolve(), includes, kept,
                       flags)
    log = spice.run(text, folder, "model")
    for message in ("failed to load simulation binary", "Cannot open shared library", "non-increasing PWL"):
        if message in log:
            raise spice.SimulationError(f"{folder / 'model.log'}: {message}")
    columns = spice.columns(folder / "waves.txt", len(names))
    waves = {name.split(".")[-1]: values for name, values in zip(names, columns)}
    return waves, cpu() - started


def sample_times(stop, start=0.0):
    first = math.ceil((start - T_REF / 2) / T_REF)
    last = math.floor((stop - T_REF / 2 - EDGE) / T_REF)
    return np.array([(cycle + 0.5) * T_REF + EDGE for cycle in range(max(first, 0), last + 1)])


def sampled_phase(waves, start=0.0, stop=None):
    """Excess phase at each sampling instant in rad, 0 at the sampler's lock point, with the times."""
    times = sample_times(waves["time"][-1] if stop is None else min(stop, waves["time"][-1]), start)
    return times, np.interp(times, waves["time"], waves["excess"])


def count_slips(phases):
    """Cycle slips in a sequence of sampled phases (rad): moves of the nearest lock point by whole periods.

    Returns (slips, forward, backward). The lock point of a sample is the multiple of 2 pi nearest to it.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2:
        raise ValueError("slip counting needs at least two sampled phases")
    if not np.all(np.isfinite(phases)):
        raise ValueError("a sampled phase is not finite")
    if np.any(np.abs(np.diff(phases)) > math.pi):
        raise ValueError("the phase moves more than half a period between samples, so slips cannot be told apart")
    points = np.round(phases / (2 * math.pi)).astype(int)
    steps = np.diff(points)
    forward, backward = int(np.sum(steps[steps > 0])), int(-np.sum(steps[steps < 0]))
    return forward + backward, forward, backward


def digital(waves, name, time=None):
    values = waves[f"f_{name}"]
    return int(values[-1] > 0.5) if time is None else int(np.interp(time, waves["time"], values) > 0.5)


def code_at(waves, name, time=None):
    width = dict(CODE_FIELDS)[name]
    return sum(digital(waves, f"{name}{bit}", time) << bit for bit in range(width))


def first_rise(waves, name, after=0.0):
    values, times = waves[f"f_{name}"], waves["time"]
    high = np.flatnonzero((values > 0.5) & (times >= after))
    return None if high.size == 0 else float(times[high[0]])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

RIPPLE_PEAK = 20e-3
RIPPLE_HZ = 1e6
RIPPLE_PERIODS = 10.5
COLD_STOP = 21e-6
SETTLE = 0.5e-6               # in lock before each kick
SLIP_SPACING = 5e-6
CLEAR_LEAD = 0.3e-6           # lol cleared this long before each kick
HALT_AFTER = 3 * T_REF        # past lock, for the codes and span that calibration() reads
KICK = 1e-9                   # a 1 GHz step of the oscillator for 1 ns moves its phase by one period
ADDRESS_FLAGS = 0x8
CLEAR_LOL = 0b10


def start_writes(ratio):
    return [(8, ADDRESS_RATIO, ratio), (9, ADDRESS_CONTROL, START)]


def reset_time(run):
    return run.reset_cycles * T_REF + 1e-9


def calibration(waves, run, time):
    """Codes, Kvco span and vctrl that the logic holds at the given time."""
    cycle = int(time / T_REF)
    spans = {}
    for offset in range(0, 4):
        # The span's low byte is on the port in even cycles and its high byte in odd ones.
        sample = (cycle - offset + 0.25) * T_REF
        spans[(cycle - offset) % 2] = code_at(waves, "rdata", sample)
    return {"band": code_at(waves, "band", time), "amp": code_at(waves, "amp", time),
            "gm_trim": code_at(waves, "gt", time), "cp_trim": code_at(waves, "ct", time),
            "kvco_count": spans[0] + 256 * spans[1],
            "lock_voltage": float(np.interp(time, waves["time"], waves["vctrl"]))}


def cold_start(fit, ratio, folder, library, extra=None, stop=COLD_STOP, halt=None):
    """Reset, start at N = ratio and run to stop. Returns the waveforms, the CPU seconds and the run."""
    # The divider's phase at release is arbitrary. The runs start it half a reference period away.
    run = Run(stop=stop, writes=start_writes(ratio) + list(extra or []), theta=math.pi * ratio, halt=halt,
              c2_vctrl=expected_lock(fit, ratio))
    return (*simulate(fit, run, folder, library, kept=BENCH_KEPT, flags=BENCH_FLAGS), run)


def expected_lock(fit, ratio):
    """Lock voltage in the band whose frequency at 0.9 V lies nearest the target, for C2 of a cold start;
    0.9 V where that band does not reach it."""
    target = ratio * F_REF
    band = min(range(8), key=lambda band: (abs(frequency(fit, band, 0.9) - target), band))
    found = lock_voltage(fit, band, target)
    return 0.9 if found is None else found


def cold_figures(waves, run, seconds):
    locked = first_rise(waves, "lock")
    figures = {"locked": int(locked is not None), "cpu_s": seconds,
               "range_error": digital(waves, "range_err")}
    if locked is not None:
        figures["lock_time_us"] = (locked - reset_time(run)) * 1e6
        figures.update(calibration(waves, run, locked + 2 * T_REF))
    return figures


def cold_start_figures(fit, ratio, folder, library):
    """Cold start at N = ratio, ended a few cycles after lock."""
    waves, seconds, run = cold_start(fit, ratio, folder, library, halt=("lock", HALT_AFTER))
    return cold_figures(waves, run, seconds)


def disturbances():
    """Ripple window, kick times and stop of the N = 25 run, all after the cold start's own span."""
    start = math.ceil(COLD_STOP / T_REF) * T_REF
    end = start + RIPPLE_PERIODS / RIPPLE_HZ
    first = math.ceil((end + SETTLE) / T_REF) * T_REF + 0.2 * T_REF
    second = first + SLIP_SPACING
    return {"ripple": (start, end), "kicks": (first, second), "stop": second + SLIP_SPACING}


def kicks(first, second):
    """fextra steps of one period forward at first and back at second."""
    return [(0.0, 0.0), (first, 0.0), (first + 10e-12, 1e9), (first + KICK + 10e-12, 1e9),
            (first + KICK + 20e-12, 0.0), (second, 0.0), (second + 10e-12, -1e9),
            (second + KICK + 10e-12, -1e9), (second + KICK + 20e-12, 0.0)]


def analysis_marks(folder):
    """ngspice's analysis CPU at each mark and at the end, from the run's log."""
    log = (Path(folder) / "model.log").read_text()
    return [float(value) for value in re.findall(rf"^Total analysis time \(seconds\) = ({spice.NUMBER})", log, re.M)]


def ripple_figures(waves, start, end):
    """20 mV, 1 MHz ripple on vdd_osc for 10.5 periods, judged over its own window."""
    _, phases = sampled_phase(waves, start, end)
    slips, _, _ = count_slips(phases)
    inside = (waves["time"] >= start) & (waves["time"] <= end)
    excursion = (phases.max() - phases.min()) / (2 * math.pi * 25 * F_REF)
    locked = first_rise(waves, "lock")
    return {"ripple_slips": slips, "ripple_lol_flags": int(np.any(waves["f_lol"][inside] > 0.5)),
            "ripple_phase_pp_ps": excursion * 1e12, "ripple_locked_before": int(locked is not None and locked < start)}


def slip_figures(waves, first, second, stop):
    """One-period kicks of the excess phase in lock, forward then backward, with lol cleared before each.

    A case passes when lol was low before its kick, rises after it, and the loop relocks on the same edge.
    """
    failures, cases = 0, {}
    for name, kick, end in (("forward", first, second - CLEAR_LEAD), ("backward", second, stop)):
        _, phases = sampled_phase(waves, kick - T_REF, end)
        before = np.round(phases[0] / (2 * math.pi))
        clear = digital(waves, "lol", kick - T_REF / 2) == 0
        inside = (waves["time"] > kick) & (waves["time"] < end)
        lol = bool(np.any(waves["f_lol"][inside] > 0.5))
        lock_values = waves["f_lock"][inside]
        dropped = np.flatnonzero(lock_values < 0.5)
        relocked = dropped.size > 0 and bool(np.any(lock_values[dropped[0]:] > 0.5))
        same_edge = int(np.round(phases[-1] / (2 * math.pi)) == before)
        good = clear and lol and relocked and same_edge
        failures += 0 if good else 1
        cases[name] = {"lol": int(lol), "relocked": int(relocked), "same_edge": same_edge}
    return {"slip_case_failures": failures, "slip": cases}


def locked_run(fit, folder, library):
    """Cold start at N = 25, then the ripple, then the slips, in one run.

    Returns the cold-start, ripple and slip figures, each with the CPU of its own part of the run.
    """
    times = disturbances()
    start, end = times["ripple"]
    first, second = times["kicks"]
    clears = [(int((kick - CLEAR_LEAD) / T_REF), ADDRESS_FLAGS, CLEAR_LOL) for kick in (first, second)]
    run = Run(stop=times["stop"], writes=start_writes(25) + clears, extra=kicks(first, second),
              ripple=(RIPPLE_PEAK, RIPPLE_HZ, start, end), theta=math.pi * 25, marks=[start, end],
              c2_vctrl=expected_lock(fit, 25))
    waves, seconds = simulate(fit, run, folder, library, kept=BENCH_KEPT, flags=BENCH_FLAGS)
    marks = analysis_marks(folder)
    if len(marks) != 3:
        raise spice.SimulationError(f"{Path(folder) / 'model.log'}: {len(marks)} analysis times logged, not 3")
    ripple_s, slip_s = marks[1] - marks[0], marks[2] - marks[1]
    cold = cold_figures(waves, run, seconds - ripple_s - slip_s)
    ripple, slips = {"ripple_cpu_s": ripple_s}, {"slip_cpu_s": slip_s}

    # An unlocked loop's phase can run faster than the slip counter follows
    if cold["locked"]:
        ripple = ripple_figures(waves, start, end) | ripple
        slips = slip_figures(waves, first, second, times["stop"]) | slips
    return cold, ripple, slips


def range_figures(fit, folder, library):
    """Requests of N = 20 and N = 30, which no band reaches; 1 when both raise range_err.

    Each run ends as its flag rises.
    """
    raised, seconds = [], 0.0
    for ratio in (20, 30):
        waves, cpu_s, _ = cold_start(fit, ratio, Path(folder) / f"n{ratio}", library, halt=("range_err", 0.0))
        raised.append(digital(waves, "range_err"))
        seconds += cpu_s
    return {"range_error_flag": int(all(raised)), "range_error_n20": raised[0], "range_error_n30": raised[1],
            "range_cpu_s": seconds}


def lock_step(fit, folder, codes, vctrl, phase_error, frequency_offset=0.0, cycles=60, ratio=25):
    """Sampled phase per reference cycle in locked mode from a given start, in seconds.

    phase_error and the result follow the lock bench: oscillator edge less sampling instant, so a late
    oscillator is positive. frequency_offset (Hz) is added to the fitted oscillator for the whole run.
    """
    levels = {"en": 1, "cal_en": 0, "dz_en": 1, "samp_en": 1, "pump_en": 1, "p": ratio - 16, "vc": 0}
    levels.update({"band": codes["band"], "amp": codes["amp"], "gt": codes["gm_trim"], "ct": codes["cp_trim"]})
    theta = -2 * math.pi * ratio * F_REF * phase_error
    run = Run(stop=(cycles + 0.6) * T_REF, codes=levels, vctrl=vctrl, theta=theta,
              extra=[(0.0, frequency_offset)])
    waves, seconds = simulate(fit, run, folder)
    _, phases = sampled_phase(waves)
    return -phases / (2 * math.pi * ratio * F_REF), seconds


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def print_figures(prefix, figures):
    for name, value in figures.items():
        if isinstance(value, dict):
            print_figures(f"{prefix}{name}_", value)
        elif value is not None:
            print(f"{prefix}{name} = {value:.6g}" if isinstance(value, float) else f"{prefix}{name} = {value}")


def all_runs(fit, folder):
    """Every model run of one corner, printing its figures. Returns the CPU seconds and the cold starts."""
    folder = Path(folder)
    library = build_logic(folder / "logic")
    cold = {}
    cold[25], ripple, slips = locked_run(fit, folder / "cold_n25", library)
    cold[24] = cold_start_figures(fit, 24, folder / "cold_n24", library)
    for ratio in (25, 24):
        print_figures(f"cold_n{ratio}_", cold[ratio])
    times = [cold[ratio].get("lock_time_us") for ratio in cold]
    print(f"lock_time_us = {max(time if time is not None else COLD_STOP * 1e6 for time in times):.4g}")
    if cold[25]["locked"]:
        print_figures("", ripple)
        print_figures("", slips)
    else:
        print("The loop did not lock at N = 25, so the ripple and slip figures are not judged.")
        print("ripple_slips = 999\nslip_case_failures = 2")
    figures = range_figures(fit, folder / "range", library)
    print_figures("", figures)
    total = sum(cold[ratio]["cpu_s"] for ratio in cold) + ripple["ripple_cpu_s"] + slips["slip_cpu_s"]
    total += figures["range_cpu_s"]
    print(f"model_cpu_s = {total:.4g}")
    return total, cold


def main(argv=None):
    parser = argparse.ArgumentParser(description="Dentil loop model runs")
    parser.add_argument("--fit", required=True, help="fit record of the corner (JSON)")
    parser.add_argument("--folder", required=True, help="run folder; each run gets its own folder inside")
    parser.add_argument("--run", choices=["all", "lock-step"], default="all")
    parser.add_argument("--band", type=int, default=4)
    parser.add_argument("--amp", type=int, default=8)
    parser.add_argument("--gm-trim", type=int, default=14)
    parser.add_argument("--cp-trim", type=int, default=16)
    parser.add_argument("--vctrl", type=float, help="start vctrl; the fitted lock voltage if not given")
    parser.add_argument("--phase-ps", type=float, default=50.0)
    parser.add_argument("--offset-hz", type=float, default=0.0)
    parser.add_argument("--cycles", type=int, default=60)
    arguments = parser.parse_args(argv)
    try:
        fit = load_fit(arguments.fit)
        if arguments.run == "all":
            all_runs(fit, arguments.folder)
            return 0
    except (FitError, spice.SimulationError) as error:
        print(f"model run failed: {error}")
        return 1
    codes = {"band": arguments.band, "amp": arguments.amp, "gm_trim": arguments.gm_trim,
             "cp_trim": arguments.cp_trim}
    vctrl = arguments.vctrl if arguments.vctrl is not None else lock_voltage(fit, arguments.band, 25 * F_REF)
    if vctrl is None:
        raise SystemExit(f"band {arguments.band} does not reach {25 * F_REF / 1e9:g} GHz")
    phases, seconds = lock_step(fit, Path(arguments.folder) / "lock_step", codes, vctrl, arguments.phase_ps * 1e-12,
                                arguments.offset_hz, arguments.cycles)
    for cycle, phase in enumerate(phases):
        print(f"cycle {cycle:3d}  phase_ps {phase * 1e12:9.3f}")
    print(f"lock_step_final_ps = {phases[-1] * 1e12:.4g}")
    print(f"lock_step_cpu_s = {seconds:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
