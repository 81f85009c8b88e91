# ----------------------------------------------------------------------------
# noise.py   Phase noise budget and integrated jitter estimate
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from dentil import design, measure, spice

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
BAND = (10e3, 50e6)
GRID = np.logspace(3, 9, 1201)
MODES = ("locked", "combined", "pfd")
REQUIRED = ("k_ss", "kvco", "r", "c1", "c2", "icp", "n", "mode", "f_osc", "amplitude")

# Loop at tt from the architecture's loop budget and the README's bench figures
NOMINAL = {
    "k_ss":      0.78e-6,     # A/rad, held with Kvco at the 128 MHz/V of the lock point
    "kvco":      128e6,
    "r":         14e3,
    "c1":        32e-12,
    "c2":        2.5e-12,
    "icp":       2 * math.pi * 25 * 0.78e-6,
    "n":         25,
    "mode":      "locked",
    "f_osc":     2.5e9,
    "amplitude": 1.02,        # V differential peak at the tank, amplitude code 8
}

# Values used where the loop record has none
DEFAULTS = {
    "duty":           design.DUTY,
    "iso_gain":       0.75,
    "held_ratio":     0.95,
    "hold_c":         59.4e-15,     # F a side, sampler bench at tt
    "sampler_charge": 0.90e-15,     # C a cycle into vctrl in lock, sampler bench at tt
    "pump_pulse":     100e-12,      # s, both pump sources on for the PFD reset in lock
    "band":           3,
    "vctrl":          0.9,
}

# Oscillator deck
AMP_CODE = 8
KICKS = 24
KICK_CHARGE = 50e-15
KICK_WIDTH = 15e-12
KICK_RAMP = 5e-12
FIRST_KICK = 20e-9
KICK_SPACING = 5e-9
KICK_SEED = 7
SETTLE = 0.5e-9
GUARD = 0.05e-9
ISF_STEP = 2e-12             # about 200 steps a cycle
BIAS_POINTS = 12
HARMONICS = 3
PRESCALER_LOAD = 20e-15       # F a side, the squarer's coupling capacitor and gate
FLICKER_REFERENCE = 10e3
WHITE_REFERENCE = 1e9

IBIAS = 20e-6
IBIAS_AMP = 8.3e-6          # the bias block's bandgap current into the peak comparator
VS_COMMON_MODE = 1.1
BIAS_LOAD_VOLTAGE = 0.7
SENSE = 1e-3                  # S, noiseless load that holds an output node


class NoiseError(RuntimeError):
    """A noise input is missing or unusable."""


# ----------------------------------------------------------------------------
# Loop transfers
# ----------------------------------------------------------------------------

def checked_loop(loop):
    missing = [key for key in REQUIRED if key not in loop]
    if missing:
        raise NoiseError(f"the loop parameters lack {', '.join(missing)}")
    merged = {**DEFAULTS, **loop}
    for key in REQUIRED + tuple(DEFAULTS):
        if key == "mode":
            continue
        value = merged[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            if not (key == "band" and value == 0):
                raise NoiseError(f"loop parameter {key} = {value!r} is not a positive number")
    if merged["mode"] not in MODES:
        raise NoiseError(f"loop mode {merged['mode']!r} is not one of {', '.join(MODES)}")

    # Detector gain in oscillator phase: the sampler, the pump, or both in combined mode
    pump = merged["icp"] / (2 * math.pi * merged["n"])
    merged["gain"] = {"locked": merged["k_ss"], "pfd": pump, "combined": merged["k_ss"] + pump}[merged["mode"]]
    return merged


def filter_impedance(f, r, c1, c2):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f, loop):
    """Loop gain in oscillator phase: K Z(s) 2 pi Kvco / s, K in A/rad."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return loop["gain"] * filter_impedance(f, loop["r"], loop["c1"], loop["c2"]) * 2 * np.pi * loop["kvco"] / s


def transfers(f, loop):
    """Squared magnitudes from each kind of source to the output phase.

    reference: reference phase (rad) to output phase, low-pass with N^2 gain
    oscillator: free-running oscillator phase, high-pass
    current: current into vctrl (A) to output phase (rad)
    resistor: noise voltage of the filter resistor (V) to output phase (rad)
    """
    gain = open_loop(f, loop)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    closed = gain / (1 + gain)
    divider = loop["c1"] / (loop["c1"] + loop["c2"] + s * loop["r"] * loop["c1"] * loop["c2"])
    return {
        "reference": loop["n"] ** 2 * np.abs(closed) ** 2,
        "oscillator": np.abs(1 / (1 + gain)) ** 2,
        "current": np.abs(closed) ** 2 / loop["gain"] ** 2,
        "resistor": np.abs(2 * np.pi * loop["kvco"] / s * divider / (1 + gain)) ** 2,
    }


def dominant(contributions):
    """Name of the largest contribution."""
    if not contributions:
        raise NoiseError("no contributions to compare")
    return max(contributions, key=lambda name: contributions[name])


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def resampled(f, values, grid):
    """values over f, interpolated in log-log onto grid and held flat beyond the ends."""
    f = np.asarray(f, dtype=float)
    values = np.asarray(values, dtype=float)
    if f.ndim != 1 or f.shape != values.shape or f.size < 2:
        raise NoiseError("a spectrum needs matching frequency and value columns of two or more points")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(values)) or np.any(f <= 0) or np.any(values <= 0):
        raise NoiseError("a spectrum holds a value that is not a positive finite number")
    if np.any(np.diff(f) <= 0):
        raise NoiseError("a spectrum's frequencies do not rise")
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(values)))


def integrated_jitter(f, ssb_dbc, f_out, band=BAND):
    """rms jitter (s) of a single-sideband phase noise L(f) in dBc/Hz, integrated over band."""
    f = np.asarray(f, dtype=float)
    ssb = np.asarray(ssb_dbc, dtype=float)
    if f.size < 2 or f.shape != ssb.shape or not np.all(np.isfinite(ssb)):
        raise NoiseError("the phase noise needs matching frequency and dBc/Hz columns")
    if f.min() > band[0] * (1 + 1e-9) or f.max() < band[1] * (1 - 1e-9):
        raise NoiseError(f"the phase noise covers {f.min():g} to {f.max():g} Hz, not {band[0]:g} to {band[1]:g} Hz")
    points = np.logspace(math.log10(band[0]), math.log10(band[1]), 2001)
    density = 10 ** (np.interp(np.log(points), np.log(f), ssb) / 10)
    variance = 2 * np.trapezoid(density, points)
    return math.sqrt(variance) / (2 * math.pi * f_out)


def ssb_dbc(phase_psd):
    """L(f) in dBc/Hz from a one-sided phase PSD in rad^2/Hz."""
    return 10 * np.log10(np.asarray(phase_psd) / 2)


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def segment_fit(times, first, last):
    """Least-squares line of crossing index over time in (first, last) as (index at t = 0, crossings a second)."""
    chosen = np.flatnonzero((times > first) & (times < last))
    if chosen.size < 5:
        raise NoiseError(f"only {chosen.size} crossings between {first * 1e9:.2f} and {last * 1e9:.2f} ns")
    slope, intercept = np.polyfit(times[chosen], chosen.astype(float), 1)
    return intercept, slope


def phase_steps(times, kicks, settle=SETTLE, guard=GUARD):
    """Phase of each kick after a rising crossing (rad) and the phase step it caused (rad, advance positive).

    times are the rising crossings of one transient. The crossings between kicks are fitted by lines of
    crossing index over time, and the step is the gap between the lines on either side of a kick. Windows
    of equal length on both sides cancel the bias that a slow drift of the period gives a line.
    """
    times = np.asarray(times, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if times.size < 8 or np.any(np.diff(times) <= 0) or not np.all(np.isfinite(times)):
        raise NoiseError("the crossing times are too few or out of order")
    spacing = np.diff(kicks)
    if kicks.size < 3 or np.any(spacing <= 2 * (settle + guard)):
        raise NoiseError("the kicks are too few or too close for the phase to settle between them")
    span = float(np.min(spacing)) - settle - guard
    if kicks[0] - span < times[0] or kicks[-1] + settle + span > times[-1]:
        raise NoiseError("the crossings do not reach a full window before the first kick and after the last")
    phases, steps = [], []
    for kick in kicks:
        before = segment_fit(times, kick - guard - span, kick - guard)
        after = segment_fit(times, kick + settle, kick + settle + span)
        index_before = before[0] + before[1] * kick
        index_after = after[0] + after[1] * kick
        phases.append(2 * np.pi * (index_before % 1.0))
        steps.append(2 * np.pi * (index_after - index_before))
    return np.array(phases), np.array(steps)


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients [c0, a1, b1, a2, b2, ...] of a least-squares Fourier series over one cycle."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 * harmonics + 3 or phases.shape != values.shape:
        raise NoiseError(f"{phases.size} ISF points are too few for {harmonics} harmonics")
    return np.linalg.lstsq(fourier_basis(phases, harmonics), values, rcond=None)[0]


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    return np.stack(columns, axis=1)


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(np.asarray(phases, dtype=float), harmonics) @ coefficients


def oscillator_psd(f, f_osc, isf, white, flicker_p, flicker_n):
    """Free-running phase PSD (rad^2/Hz, one-sided) from the ISF and the noise at each bias point.

    isf: rad/C for a differential charge (into osc_p, out of osc_n) at each bias point
    white: differential short-circuit current PSD (A^2/Hz) at each bias point
    flicker_p, flicker_n: single-ended flicker PSD at FLICKER_REFERENCE (A^2/Hz) at each bias point
    A single-ended current into one node counts as half of it differentially, so its ISF is half as large.
    """
    f = np.asarray(f, dtype=float)
    upconverted = np.mean(isf ** 2 * white)
    slow = (np.mean(isf / 2 * np.sqrt(flicker_p)) ** 2 + np.mean(-isf / 2 * np.sqrt(flicker_n)) ** 2)
    return (upconverted + slow * FLICKER_REFERENCE / f) / (2 * np.pi * f) ** 2


# ----------------------------------------------------------------------------
# Source shapes
# ----------------------------------------------------------------------------

def crystal_ssb(f):
    """Assumed crystal reference, -150 dBc/Hz at 10 kHz falling as 1/f^3 to a -160 dBc/Hz floor."""
    f = np.asarray(f, dtype=float)
    return 10 * np.log10(1e-15 * (10e3 / f) ** 3 + 1e-16)


def gated(psd, duty):
    """Current noise switched on for a share duty of each reference period, averaged into the filter.

    Slow noise passes scaled by duty^2, and the white floor folds down from every harmonic of the reference,
    which adds duty (1 - duty) of it. The floor is the spectrum's lowest value, because above it the
    spectra rise with capacitive coupling that the switching does not gate.
    """
    psd = np.asarray(psd, dtype=float)
    return duty ** 2 * psd + duty * (1 - duty) * float(np.min(psd))


def trim_codes(loop):
    """Sampler and pump codes of the noise runs: the loop's own, or those near its K_ss on the design curve."""
    if "gm_code" in loop and "cp_code" in loop:
        return int(loop["gm_code"]), int(loop["cp_code"])
    held = loop["amplitude"] * loop["iso_gain"] * loop["held_ratio"]
    wanted = loop["k_ss"] / (held * loop["duty"])
    step = math.log(design.GM_HIGH / design.GM_LOW) / design.TRIM_STEPS
    gm_code = min(design.TRIM_STEPS, max(0, round(math.log(wanted / design.GM_LOW) / step)))
    cp_code = min(design.TRIM_STEPS, max(0, gm_code + round(math.log(loop["n"] / 25) / step)))
    return gm_code, cp_code


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def includes(header, netlist, corner):
    """Model and subcircuit lines: the given files, else the kit library and the project's circuits."""
    lines = []
    if header:
        lines.append(f'.include "{Path(header).resolve()}"')
    else:
        lines.append(spice.header(corner).rstrip())
    if netlist:
        lines.append(f'.include "{Path(netlist).resolve()}"')
    else:
        if not os.environ.get("PDK_ROOT"):
            raise NoiseError("PDK_ROOT is not set, so the kit's standard cells cannot be included")
        cells = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
        lines.append(f'.include "{cells}"')
        lines += [f'.include "{ROOT / "circuits" / cell}.spice"' for cell in design.CELLS]
    for path in lines:
        if path.startswith(".include"):
            target = Path(path.split('"')[1])
            if not target.is_file():
                raise NoiseError(f"no file {target}")
    return "\n".join(lines)


def code_sources(prefix, node, code, bits):
    return "\n".join(f"V{prefix}{bit}  {node}{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(bits))


def spectrum_steps(output, source, sweep, name):
    return [f"noise {output} {source} {sweep}", "setplot noise1", f"wrdata {name}.txt onoise_spectrum",
            "destroy all"]


def control(steps):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *steps, ".endc",
                      ".end", ""])


def sampler_deck(heading, loop):
    gm_code, _ = trim_codes(loop)
    return f"""Sampler output noise with gm_en high
{heading}
.options sparse

* Supplies and bias
VDD    vdd    0  {{vdd}}
IBIAS  vdd    ibias  {IBIAS:g}

* Held inputs at the buffer's common mode, hold phase with gm_en high
VVSP   vs_p   0  {VS_COMMON_MODE:g}
VVSN   vs_n   0  {VS_COMMON_MODE:g}
VTRK   trk    0  0
VGM    gm_en  0  {{vdd}}
{code_sources("T", "trim", gm_code, 5)}

* Noiseless load holding vctrl
VHOLD  force  0  dc {loop["vctrl"]:g} ac 1
GHOLD  vctrl  force  vctrl  force  {SENSE:g}

XDUT   vs_p vs_n trk gm_en vdd trim0 trim1 trim2 trim3 trim4 ibias vctrl vdd 0  sampler
{control(spectrum_steps("v(vctrl)", "VHOLD", "dec 10 1k 1g", "sampler"))}"""


def pump_deck(corner, heading, loop):
    _, cp_code = trim_codes(loop)
    steps = spectrum_steps("v(vctrl)", "VHOLD", "dec 10 1k 1g", "pump_off")
    # Locked mode leaves the pump off, so its noise with both sources on is not needed there
    if loop["mode"] != "locked":
        steps += ["alter VUP dc = {:g}".format(corner.vdd), "alter VDN dc = {:g}".format(corner.vdd)]
        steps += spectrum_steps("v(vctrl)", "VHOLD", "dec 10 1k 1g", "pump_on")
    return f"""Charge pump output noise, both sources off and both on
{heading}
.options sparse

* Supplies and bias
VDD    vdd    0  {{vdd}}
IBIAS  vdd    ibias  {IBIAS:g}

* Commands and trim
VUP    up     0  0
VDN    dn     0  0
{code_sources("T", "trim", cp_code, 5)}

* Noiseless load holding vctrl
VHOLD  force  0  dc {loop["vctrl"]:g} ac 1
GHOLD  vctrl  force  vctrl  force  {SENSE:g}

XDUT   up dn vdd trim0 trim1 trim2 trim3 trim4 ibias vctrl vdd 0  charge_pump
{control(steps)}"""


def reference_deck(heading):
    steps = ["noise v(xdut.s1) VSRC dec 10 1k 20g", "setplot noise1",
             "wrdata ref_buffer.txt onoise_spectrum inoise_spectrum", "destroy all"]
    return f"""Reference buffer noise at its switching point
{heading}
.options sparse

VDD    vdd    0  {{vdd}}
VSRC   source 0  dc 0 ac 1
RSRC   source ref_in 50
XDUT   ref_in ref_ck vdd 0  ref_buffer

* Pulse generator and PFD input
XPULSE ref_ck trk gm_en vdd 0  pulse_gen
CPFD   ref_ck 0  15f
{control(steps)}"""


def bias_deck(heading):
    steps = ["op", "let current = i(VSENSE)", 'echo "bias_current_a = $&current"', "destroy all"]
    steps += spectrum_steps("v(sense)", "VHOLD", "dec 10 1k 1g", "bias")
    diode = "sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58"
    return f"""Sampler bias current noise
{heading}
.options sparse

VDD    vdd    0  {{vdd}}
VEN    en     0  {{vdd}}
VC0    vcal0  0  0
VC1    vcal1  0  0
VC2    vcal2  0  0
XDUT   en vcal0 vcal1 vcal2 vcal iso smp cp cml amp vdd 0  bias

* Mirror inputs of the other blocks
XLISO  iso  iso  0  0  {diode}
XLCP   cp   cp   0  0  sky130_fd_pr__nfet_01v8  w=16 l=1  nf=16 ad=2.32  as=2.61  pd=20.64 ps=23.22
XLCML  cml  cml  0  0  {diode}
XLAMP  amp  amp  0  0  {diode}

* Sampler input held by a noiseless load
VSENSE smp    sense  0
VHOLD  force  0  dc {BIAS_LOAD_VOLTAGE:g} ac 1
GHOLD  sense  force  sense  force  {SENSE:g}
{control(steps)}"""


def tank(loop):
    """Oscillator, its codes and the neighbours that load the tank."""
    band = int(loop["band"])
    amp = "\n".join(f"VA{bit}  amp{bit} 0 {{{(AMP_CODE >> bit) & 1}*vdd}}" for bit in range(4))
    bands = "\n".join(f"VB{bit}  band{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(3))
    return f"""* Supplies and codes
VDD    vdd      0  {{vdd}}
VOSC   vdd_osc  0  {{vdd}}
VCTRL  vctrl    0  {loop["vctrl"]:g}
{bands}
{amp}

XVCO   osc_p osc_n vs_p vs_n vctrl band0 band1 band2 amp0 amp1 amp2 amp3 amp_hi ibias_amp vdd_osc 0  vco
IAMP   vdd ibias_amp {IBIAS_AMP:g}

* Comparator output into one logic input
XHIP   0 amp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHIN   0 amp_hi 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Isolation buffer into the hold capacitors
XISO   osc_p osc_n vs_p vs_n ibias_iso vdd 0  iso_buffer
IISO   vdd ibias_iso {IBIAS:g}
CVSP   vs_p 0 50f
CVSN   vs_n 0 50f

* Output buffer into the 100 ohm line
XOUT   osc_p osc_n out_p out_n ibias_cml vdd 0  cml_buffer
ICML   vdd ibias_cml {IBIAS:g}
RLOAD  out_p out_n 100
CLP    out_p 0 200f
CLN    out_n 0 200f

* Prescaler input and top-level wires
CPREP  osc_p 0 {PRESCALER_LOAD:g}
CPREN  osc_n 0 {PRESCALER_LOAD:g}
CWOP   osc_p 0 30f
CWON   osc_n 0 30f"""


def kick_times(loop):
    """Kicks at seeded random phases, so that they cover the cycle whatever the oscillator's period."""
    offsets = np.random.default_rng(KICK_SEED).uniform(0, 1 / loop["f_osc"], KICKS)
    return FIRST_KICK + np.arange(KICKS) * KICK_SPACING + offsets


def isf_deck(heading, loop):
    points = ["0 0"]
    current = KICK_CHARGE / (KICK_WIDTH + KICK_RAMP)
    for centre in kick_times(loop):
        start = centre - KICK_WIDTH / 2 - KICK_RAMP
        points += [f"{start:.6e} 0", f"{start + KICK_RAMP:.6e} {current:.4e}",
                   f"{start + KICK_RAMP + KICK_WIDTH:.6e} {current:.4e}",
                   f"{start + 2 * KICK_RAMP + KICK_WIDTH:.6e} 0"]
    stop = kick_times(loop)[-1] + KICK_SPACING
    wrapped = "\n+ ".join(" ".join(points[index:index + 6]) for index in range(0, len(points), 6))
    steps = [spice.FALLBACK, f"tran {ISF_STEP:g} {stop:.4e} {FIRST_KICK - KICK_SPACING - 0.5e-9:.4e} {ISF_STEP:g}",
             "wrdata isf.txt v(osc_p) v(osc_n)"]
    return f"""Oscillator impulse sensitivity from charge kicks
{heading}
.options noopiter

{tank(loop)}

* Start-up kick, then {KICKS} kicks of {KICK_CHARGE * 1e15:g} fC across the tank
IKICK  osc_n osc_p PWL(0 0 50p 8m 250p 8m 300p 0)
IISF   osc_n osc_p PWL({wrapped})
{control(steps)}"""


def bias_point_deck(heading, loop, voltages):
    steps = []
    for index, (positive, negative) in enumerate(voltages):
        steps += [f"alter VFP dc = {positive:.6f}", f"alter VFN dc = {negative:.6f}"]
        steps += spectrum_steps("v(osc_p,osc_n)", "VFP", f"lin 2 {loop['f_osc']:.6e} {loop['f_osc'] * 1.001:.6e}",
                                f"white_{index}")
    # The coil's series resistance is opened for the slow noise, because at low frequency it shorts the tank
    # and its white noise would hide the devices' flicker. It has no flicker of its own.
    steps.append("alter @r.xvco.xl.rs[resistance] = 1e12")
    for index, (positive, negative) in enumerate(voltages):
        steps += [f"alter VFP dc = {positive:.6f}", f"alter VFN dc = {negative:.6f}"]
        sweep = f"lin 2 {FLICKER_REFERENCE:g} {FLICKER_REFERENCE * 1.001:g}"
        steps += spectrum_steps("v(osc_p)", "VFP", sweep, f"slow_p_{index}")
        steps += spectrum_steps("v(osc_n)", "VFP", sweep, f"slow_n_{index}")
        steps += spectrum_steps("v(osc_p)", "VFP", f"lin 2 {WHITE_REFERENCE:g} {WHITE_REFERENCE * 1.001:g}",
                                f"fast_p_{index}")
        steps += spectrum_steps("v(osc_n)", "VFP", f"lin 2 {WHITE_REFERENCE:g} {WHITE_REFERENCE * 1.001:g}",
                                f"fast_n_{index}")
    return f"""Oscillator noise currents at bias points of the cycle
{heading}
.options sparse noopiter

{tank(loop)}

* Tank held at the bias point through noiseless loads
VFP    force_p  0  dc 0.9 ac 1
VFN    force_n  0  dc 0.9
GFP    osc_p  force_p  osc_p  force_p  1
GFN    osc_n  force_n  osc_n  force_n  1
{control(steps)}"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def spectrum(folder, name, columns=2):
    """Frequency and value columns of a noise spectrum written by wrdata."""
    path = Path(folder) / f"{name}.txt"
    data = np.stack(spice.columns(path, columns), axis=1)
    frequency = data[:, 0]
    if np.any(~np.isfinite(data)) or np.any(data[:, 1:] < 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: a noise value is not a finite positive number")
    return data


def run_isf(folder, heading, loop):
    spice.run(isf_deck(heading, loop), folder, "isf")
    waves = spice.waveforms(Path(folder) / "isf.txt", ["time", "v(osc_p)", "v(osc_n)"])
    t = waves["time"]
    differential = waves["v(osc_p)"] - waves["v(osc_n)"]
    edges = measure.crossings(t, differential)
    kicks = kick_times(loop)
    phases, steps = phase_steps(edges, kicks)
    isf = fourier_fit(phases, steps / KICK_CHARGE)

    # One clean cycle before the first kick gives the bias points
    settled = edges[edges < kicks[0] - 2 * GUARD]
    if settled.size < 3:
        raise NoiseError("no settled cycle before the first kick")
    start, period = settled[-2], settled[-1] - settled[-2]
    points = start + np.arange(BIAS_POINTS) * period / BIAS_POINTS
    voltages = list(zip(np.interp(points, t, waves["v(osc_p)"]), np.interp(points, t, waves["v(osc_n)"])))
    amplitude = measure.peak_amplitude(t, differential, start=kicks[0] - KICK_SPACING, stop=kicks[0] - GUARD)
    return dict(isf=isf, phases=phases, steps=steps, f_free=1 / period, voltages=voltages, amplitude=amplitude,
                bias_phases=2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS)


def run_bias_points(folder, heading, loop, voltages):
    spice.run(bias_point_deck(heading, loop, voltages), folder, "bias_points")
    white, flicker_p, flicker_n = [], [], []
    for index in range(len(voltages)):
        # Tank nodes are held through 1 ohm: differential noise current is half the differential voltage
        white.append(spectrum(folder, f"white_{index}")[0, 1] ** 2 / 4)
        for side, store in (("p", flicker_p), ("n", flicker_n)):
            slow = spectrum(folder, f"slow_{side}_{index}")[0, 1] ** 2
            fast = spectrum(folder, f"fast_{side}_{index}")[0, 1] ** 2
            store.append(max(slow - fast, 0.0))
    return np.array(white), np.array(flicker_p), np.array(flicker_n)


def current_noise(folder, name):
    """Current noise PSD (A^2/Hz) into a node held by the noiseless load."""
    data = spectrum(folder, name)
    return data[:, 0], (data[:, 1] * SENSE) ** 2


def run_sampler(folder, heading, loop):
    spice.run(sampler_deck(heading, loop), folder, "sampler")
    return current_noise(folder, "sampler")


def run_pump(corner, folder, heading, loop):
    """Pump noise with both sources off, and with both on outside locked mode (None there)."""
    spice.run(pump_deck(corner, heading, loop), folder, "pump")
    off = current_noise(folder, "pump_off")
    on = current_noise(folder, "pump_on") if loop["mode"] != "locked" else None
    return off, on


def run_reference(folder, heading):
    """Jitter of one reference edge (s rms): noise at the first stage's output over the slope there.

    The first inverter sits at its switching point in the operating point. Its output noise, integrated over
    the whole band, is divided by its small-signal gain at the reference frequency times the slope of the
    smallest crystal sine, which is the slope that its output would have if it stayed linear.
    """
    spice.run(reference_deck(heading), folder, "ref_buffer")
    data = spectrum(folder, "ref_buffer", columns=3)
    f, output, referred = data[:, 0], data[:, 1], data[:, 2]
    if np.any(referred <= 0):
        raise NoiseError("the reference buffer's input-referred noise is not positive")
    total = math.sqrt(np.trapezoid(output ** 2, f))
    gain = float(np.exp(np.interp(math.log(design.F_REF), np.log(f), np.log(output / referred))))
    slope = 2 * math.pi * design.F_REF * design.REF_AMPLITUDE
    return total / (gain * slope), gain


def run_bias(folder, heading):
    log = spice.run(bias_deck(heading), folder, "bias")
    current = abs(spice.figures(log, ["bias_current_a"])["bias_current_a"])
    if current < 0.2 * IBIAS:
        raise NoiseError(f"the bias block gives the sampler {current * 1e6:.2f} uA, so it has not started")
    f, psd = current_noise(folder, "bias")
    return f, psd, current


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

def budget(corner, folder, header, netlist, loop):
    """Phase noise at the output by source and the integrated jitter, an estimate.

    corner: spice.Corner; header and netlist: files to include, or None for the kit library and the
    project's circuits; loop: the loop parameters of REQUIRED, with optional keys of DEFAULTS.
    """
    loop = checked_loop(loop)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    heading = includes(header, netlist, corner)
    f = GRID
    kelvin = corner.temp + 273.15
    period = 1 / design.F_REF
    f_out = loop["f_osc"]
    paths = transfers(f, loop)

    # Oscillator, free running
    oscillator = run_isf(folder, heading, loop)
    white, flicker_p, flicker_n = run_bias_points(folder, heading, loop, oscillator["voltages"])
    isf = fourier_value(oscillator["isf"], oscillator["bias_phases"])
    free = oscillator_psd(f, oscillator["f_free"], isf, white, flicker_p, flicker_n)
    # Same tank at the output frequency: phase noise scales with the square of the carrier
    free *= (f_out / oscillator["f_free"]) ** 2

    # Reference side
    edge_jitter, reference_gain = run_reference(folder, heading)
    crystal = 2 * 10 ** (crystal_ssb(f) / 10)
    ref_buffer = np.full_like(f, (2 * math.pi * design.F_REF) ** 2 * 2 * edge_jitter ** 2 * period)

    # Currents into vctrl
    held = loop["amplitude"] * loop["iso_gain"] * loop["held_ratio"]
    sampled = 2 * BOLTZMANN * kelvin / loop["hold_c"] / held ** 2
    sampler_f, sampler_psd = run_sampler(folder, heading, loop)
    sampler = gated(resampled(sampler_f, sampler_psd, f), loop["duty"]) + loop["k_ss"] ** 2 * 2 * sampled * period
    (off_f, off_psd), on = run_pump(corner, folder, heading, loop)
    if loop["mode"] == "locked":
        pump = resampled(off_f, off_psd, f)
    else:
        pump = gated(resampled(*on, f), loop["pump_pulse"] / period)
    if loop["mode"] == "pfd":
        sampler = np.zeros_like(f)
    bias_f, bias_psd, bias_current = run_bias(folder, heading)
    lock_current = loop["sampler_charge"] / (loop["duty"] * period)
    bias = gated(resampled(bias_f, bias_psd, f) * (lock_current / bias_current) ** 2, loop["duty"])
    if loop["mode"] == "pfd":
        bias = np.zeros_like(f)

    output = {
        "oscillator": free * paths["oscillator"],
        "crystal": crystal * paths["reference"],
        "ref_buffer": ref_buffer * paths["reference"],
        "sampler": sampler * paths["current"],
        "filter_resistor": 4 * BOLTZMANN * kelvin * loop["r"] * paths["resistor"],
        "charge_pump": pump * paths["current"],
        "bias": bias * paths["current"],
    }
    contributions = {name: integrated_jitter(f, ssb_dbc(np.maximum(psd, 1e-300)), f_out) for name, psd in output.items()}
    total = sum(output.values())
    figures = {"jitter_ps": integrated_jitter(f, ssb_dbc(total), f_out) * 1e12}
    figures |= {f"{name}_fs": value * 1e15 for name, value in contributions.items()}
    figures |= {
        "osc_free_l1mhz_dbc": float(ssb_dbc(np.interp(1e6, f, free))),
        "osc_free_ghz": oscillator["f_free"] / 1e9,
        "osc_amplitude_v": oscillator["amplitude"],
        "isf_rms_rad_per_pc": float(np.sqrt(np.mean(fourier_value(oscillator["isf"],
                                                                np.linspace(0, 2 * np.pi, 360, endpoint=False)) ** 2))) * 1e-12,
        "isf_dc_rad_per_pc": float(oscillator["isf"][0]) * 1e-12,
        "osc_corner_mhz": flicker_corner(f, free) / 1e6,
        "osc_corner_isf_dc_khz": isf_dc_corner(oscillator["isf"], white, flicker_p, flicker_n) / 1e3,
        "ref_edge_jitter_fs": edge_jitter * 1e15,
        "bandwidth_mhz": bandwidth(f, paths["reference"] / loop["n"] ** 2) / 1e6,
    }
    return dict(figures=figures, frequency=f, output=output, free=free, total=total,
                dominant=dominant(contributions))


def flicker_corner(f, free):
    """Offset where the free-running phase noise leaves its 1/f^2 slope by 3 dB, from the high end down."""
    white = free[-1] * (f[-1] / f) ** 2
    above = np.flatnonzero(free > 2 * white)
    return float(f[above[-1]]) if above.size else float(f[0])


def isf_dc_corner(isf, white, flicker_p, flicker_n):
    """1/f^3 corner of the classical form: the devices' own flicker corner times (DC term / rms) of the ISF."""
    device = FLICKER_REFERENCE * np.mean(flicker_p + flicker_n) / 4 / np.mean(white)
    rms = np.sqrt(np.mean(fourier_value(isf, np.linspace(0, 2 * np.pi, 360, endpoint=False)) ** 2))
    return float(device * (isf[0] / rms) ** 2)


def bandwidth(f, closed):
    """Closed-loop -3 dB frequency of the reference-to-output transfer, normalised to 1 at low offsets."""
    low = closed[0]
    below = np.flatnonzero(closed < low / 2)
    if not below.size:
        raise NoiseError("the closed loop does not fall 3 dB within the grid")
    return float(f[below[0]])


def write_csv(path, result):
    names = list(result["output"])
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["frequency_hz"] + [f"{name}_dbc_hz" for name in names] + ["total_dbc_hz", "free_osc_dbc_hz"])
        for index, frequency in enumerate(result["frequency"]):
            values = [result["output"][name][index] for name in names] + [result["total"][index], result["free"][index]]
            table.writerow([f"{frequency:.6g}"] + [f"{10 * math.log10(max(value, 1e-300) / 2):.3f}" for value in values])


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no phase noise table at {path}")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or "frequency_hz" not in rows[0] or "total_dbc_hz" not in rows[0]:
        raise NoiseError(f"{path} is not a phase noise table")
    try:
        return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}
    except (TypeError, ValueError):
        raise NoiseError(f"{path} holds a value that is not a number") from None


def plot(table_path, out, corner):
    """Phase noise at the output by source, from the table that the budget wrote."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = read_csv(table_path)
    f = table["frequency_hz"]
    band = (f >= BAND[0] / 10) & (f <= BAND[1] * 2)
    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=110)
    for key, values in table.items():
        if key in ("frequency_hz", "free_osc_dbc_hz"):
            continue
        label = key.removesuffix("_dbc_hz").replace("_", " ")
        style = dict(color="black", linewidth=1.6) if key == "total_dbc_hz" else dict(linewidth=0.9)
        axes.semilogx(f[band], values[band], label=label, **style)
    axes.axvspan(*BAND, color="0.93", zorder=0)
    axes.set_ylim(-190, -80)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(f"Phase noise by source, estimate, noise budget, {corner}, schematic", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

CORNERS = {
    "tt":      dict(process="tt", vdd=1.8, temp=27.0),
    "ss_hot":  dict(process="ss", vdd=1.71, temp=125.0, res="high", cap="high"),
    "ff_cold": dict(process="ff", vdd=1.89, temp=-40.0, res="low", cap="low"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dentil.noise",
                                     description="Phase noise budget and integrated jitter, an estimate")
    parser.add_argument("--corner", help="corner name when SIGNOFF_CORNER is not set")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="model header to include")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="subcircuits to include")
    parser.add_argument("--loop", help="JSON file of loop parameters (nominal tt loop if absent)")
    parser.add_argument("--folder", help="run folder")
    parser.add_argument("--plot", help="PNG of phase noise by source")
    args = parser.parse_args(argv)

    if args.corner and "SIGNOFF_CORNER" not in os.environ:
        if args.corner not in CORNERS:
            parser.error(f"unknown corner {args.corner}; known: {', '.join(CORNERS)}")
        corner = spice.Corner(args.corner, **CORNERS[args.corner])
    else:
        corner = spice.Corner.from_environment()
    if args.loop:
        path = Path(args.loop)
        try:
            loop = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise NoiseError(f"cannot read loop parameters from {path}: {error}") from None
    else:
        loop = dict(NOMINAL)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/noise" / corner.name)

    started = time.process_time()
    result = budget(corner, folder, args.header, args.netlist, loop)
    table = folder / f"phase_noise_{corner.name}.csv"
    write_csv(table, result)
    if args.plot:
        plot(table, args.plot, corner.name)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + used.ru_utime + used.ru_stime

    print(f"# Phase noise budget at {corner}: every figure below is an estimate from schematic simulations")
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    print(f"# largest contribution (estimate): {result['dominant']}")
    print(f"noise_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, spice.SimulationError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
