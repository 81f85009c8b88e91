# ----------------------------------------------------------------------------
# oscillator.py   Oscillator bands, slope, pushing and amplitude
# ----------------------------------------------------------------------------

import csv
import math
import os
import resource
import time
from pathlib import Path

import numpy as np

from dentil import measure, spice

ROOT = Path(__file__).resolve().parent.parent

BANDS = range(8)
TUNE = (0.3, 0.4, 0.65, 0.9, 1.15, 1.4, 1.5)
LINEAR = (0.4, 0.65, 0.9, 1.15, 1.4)   # points of the slope spread
SLOPE = (0.8, 1.0)
SLOPE_BAND = 3
NOMINAL = (3, 0.9)
AMP_CODE = 8
PUSH = 0.05
IBIAS = 20e-6

START = 10e-9
STOP = 20.5e-9
MAX_STEP = 6.5e-12
KICK = 8e-3
STARTED = 0.1                 # V differential peak of a running oscillator

# Continuous run: every plateau settles with the aid on, then is read with it off
ORDER = (0, 1, 3, 2, 6, 7, 5, 4)   # one bank bit changes at each band step
FIRST = 10e-9
SETTLE = 2e-9                 # vctrl steps of 0.25 V at most
SETTLE_BAND = 4e-9            # the envelope and the bank switch nodes take longer after a band step
READ = 2.5e-9
RAMP = 0.1e-9
DRIVE = 100                   # ohm into vctrl, so a step settles within 1 ns
PERIODS = 4                   # fewest oscillator periods in a read window

# Comparator trip: a sine at vs whose amplitude ramps across the trip and back
TRIP_SWING = (0.6, 0.9)       # V differential peak at vs
TRIP_START = 8e-9
TRIP_RAMP = 40e-9             # each way

# Varactor sections of the oscillator: gates, bias tap and fingers a side
SECTIONS = (("vgp1", "vgn1", "vbv1", 20), ("vgp2", "vgn2", "vbv2", 6), ("vgp3", "vgn3", "vbv3", 18))
GATES = tuple(gate for positive, negative, *_ in SECTIONS for gate in (positive, negative))


# Bias block for the peak comparator, its other outputs into diodes like their blocks' own
DIODE = "sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
BIAS = "\n".join(["* Bias block for the comparator's bandgap current",
                  "XBIAS  vdd 0 0 0 vcal bias_iso bias_smp bias_cp bias_cml ibias_amp vdd 0  bias"]
                 + [f"XL{net.upper():<8} {net} {net} 0 0 {DIODE}"
                    for net in ("bias_iso", "bias_smp", "bias_cp", "bias_cml")])


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def present(cell):
    return (ROOT / "circuits" / f"{cell}.spice").is_file()


def netlist():
    """signoff's netlist where it gives one, else the project's files."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return f'.include "{os.environ["SIGNOFF_NETLIST"]}"'
    cells = ["coil", "vco", "iso_buffer", "bias"] + [cell for cell in ("prescaler", "div23", "retime_ff", "cml_buffer")
                                             if present(cell)]
    return "\n".join(f'.include "{ROOT / "circuits" / cell}.spice"' for cell in cells)


def loads():
    """The tank's real neighbours where they exist, else NMOS gates of the same capacitance. The isolation
    buffer is always real, because the peak comparator senses its output."""
    lines = ["* Isolation buffer into the sampler hold capacitors, biased as by the bias block",
             "XISO   osc_p osc_n vs_p vs_n ibias_iso vdd 0  iso_buffer",
             f"IISO   vdd ibias_iso {IBIAS:g}",
             "CVSP   vs_p 0 50f",
             "CVSN   vs_n 0 50f"]
    if present("prescaler"):
        lines += ["* Prescaler at N = 25",
                  "XDIV   osc_p osc_n p0 0 0 p3 div_e div_c div_l vdd 0  prescaler",
                  "RP0    vdd p0 1k",
                  "RP3    vdd p3 1k",
                  "CDE    div_e 0 20f",
                  "CDC    div_c 0 20f",
                  "CDL    div_l 0 20f"]
    else:
        lines += ["* Prescaler squarer stand-in, about 20 fF a side",
                  "XDIVP  0 osc_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                  "XDIVN  0 osc_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"]
    if present("cml_buffer"):
        lines += ["* Output buffer into the 100 ohm line",
                  "XOUT   osc_p osc_n out_p out_n ibias_cml vdd 0  cml_buffer",
                  f"ICML   vdd ibias_cml {IBIAS:g}",
                  "RLOAD  out_p out_n 100",
                  "CLP    out_p 0 200f",
                  "CLN    out_n 0 200f"]
    else:
        lines += ["* Output buffer stand-in, about 100 fF a side",
                  "XOUTP  0 osc_p 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58",
                  "XOUTN  0 osc_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58"]
    return "\n".join(lines)


def deck(corner, runs, start=START, stop=STOP):
    amp_bits = [(AMP_CODE >> bit) & 1 for bit in range(4)]
    controls = [f"VB{bit}  b{bit}_drive 0 {{b{bit}*vdd}}\nRB{bit}  b{bit}_drive band{bit} 1k" for bit in range(3)]
    controls += [f"VA{bit}  a{bit}_drive 0 {{{level}*vdd}}\nRA{bit}  a{bit}_drive amp{bit} 1k"
                 for bit, level in enumerate(amp_bits)]
    steps = []
    for tag, band, volts, step in runs:
        settings = {**{f"b{bit}": (band >> bit) & 1 for bit in range(3)}, "vctrl": volts, "dvdd": step}
        steps += [f"alterparam {name}={value:g}" for name, value in settings.items()]
        steps += ["reset",
                  f"tran {MAX_STEP:g} {stop:g} {start - 1e-9:g} {MAX_STEP:g}",
                  f"wrdata {tag}.txt v(osc_p) v(osc_n) i(VOSC) v(vdd_osc) v(amp_hi) v(vs_p) v(vs_n)",
                  "destroy all"]
    return f"""Oscillator bands and gain
{spice.header(corner)}
{netlist()}
.param b0=0 b1=0 b2=0 vctrl=0.9 dvdd=0

* The first Newton pass can overflow a cosh in the varactor model at ff_cold and prints an error before
* gmin stepping recovers, so the operating point goes straight to gmin stepping.
.options noopiter

* Supplies
VDD    vdd      0  {{vdd}}
VOSC   vdd_osc  0  {{vdd+dvdd}}

* Codes through the register output resistance
{chr(10).join(controls)}

* Control voltage through the filter resistance onto the second capacitor
VCTRL  vctrl_drive 0 {{vctrl}}
RCTRL  vctrl_drive vctrl 1k
XC2    vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35

XVCO   osc_p osc_n vs_p vs_n vctrl band0 band1 band2 amp0 amp1 amp2 amp3 amp_hi ibias_amp vdd_osc 0  vco
{BIAS}

* Comparator output into one logic input
XHIP   0 amp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHIN   0 amp_hi 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

{loads()}

* Start-up kick, 1.6 pC across the tank
IKICK  osc_n osc_p PWL(0 0 50p {KICK:g} 250p {KICK:g} 300p 0)

{spice.squarer_hold("xdiv") if present("prescaler") else ""}

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Continuous run
# ----------------------------------------------------------------------------

def sweep():
    """The plateaus (tag, band, vctrl, supply step) of the continuous run, in order.

    vctrl runs up and down the bands alternately, so each band step falls at the same vctrl.
    """
    steps = []
    for index, band in enumerate(ORDER):
        levels = sorted(set(TUNE) | (set(SLOPE) if band == SLOPE_BAND else set()))
        steps += [(f"b{band}_{volts:.2f}", band, volts, 0.0) for volts in (levels if index % 2 == 0 else levels[::-1])]
    return steps


def pushing():
    """The nominal point on each stepped supply, as fresh runs.

    A supply step in a running oscillator moves the tail's constant-gm core, which then settles for
    tens of nanoseconds, so each supply gets its own operating point.
    """
    return [(f"push_{name}", *NOMINAL, step) for name, step in (("low", -PUSH), ("high", PUSH))]


def windows(steps):
    """Read window (start, stop) of each plateau."""
    found, clock, band = [], 0.0, None
    for index, (_, this, _, _) in enumerate(steps):
        clock += FIRST if index == 0 else SETTLE_BAND if this != band else SETTLE
        found.append((clock, clock + READ))
        clock, band = clock + READ, this
    return found


def restorer(name, sense, target, nodes, gain, corner):
    """Bench-only current that pulls the low-passed mean of sense toward target while v(aid) is high.

    Two poles at corner keep the oscillator's own swing out of the current. nodes maps each node to
    the sign of its share.
    """
    lines = [f"B{name}   {name}0 0 V={sense}",
             f"R{name}1  {name}0 {name}1 1k",
             f"C{name}1  {name}1 0 {1 / (2 * math.pi * corner * 1e3):.4g}",
             f"R{name}2  {name}1 {name}2 10k",
             f"C{name}2  {name}2 0 {1 / (2 * math.pi * corner * 1e4):.4g}"]
    lines += [f"B{name}{index}  {node} 0 I={'' if sign > 0 else '-'}v(aid)*{gain:g}*(v({name}2)-{target})"
              for index, (node, sign) in enumerate(nodes.items())]
    return lines


def settling_aid(starts, settles):
    """Restorers on the tank's slow bias nodes, on while each plateau settles and off while it is read.

    The swing pulls the mean of the high-impedance bias nodes away whenever the oscillator starts or
    moves (the varactor gates by 110 to 190 mV), and they return through their bias paths over 100 to
    200 ns. Each restorer aims at the level where its node's bias path carries no mean current, which
    is where the node settles by itself: the varactor gates at their taps, the bank switch nodes at the rail
    opposite their switch's gate, the buffer gates at vdd, and the taps and pbias at their operating
    points, held on 1 ms RCs. No restorer carries current at the operating point.
    """
    switching = []
    for start, settle in zip(starts, settles):
        switching += [f"{start:.4e} 0", f"{start + RAMP:.4e} 1"] if start else ["0 1"]
        switching += [f"{start + settle:.4e} 1", f"{start + settle + RAMP:.4e} 0"]
    lines = ["* Settling aid, bench only",
             f"VAID   aid 0 PWL({' '.join(switching)})",
             "RHOLD  xvco.pbias pbias_held 1e9",
             "CHOLD  pbias_held vdd_osc 1p"]
    fingers = sum(section[3] for section in SECTIONS)
    for index, (positive, negative, tap, size) in enumerate(SECTIONS, start=1):
        share = size / fingers
        gates = {f"xvco.{positive}": 1, f"xvco.{negative}": 1}
        lines += [f"RHOLDV{index} xvco.{tap} {tap}_held 1e9", f"CHOLDV{index} {tap}_held 0 1p"]
        lines += restorer(f"GCM{index}", f"(v(xvco.{positive})+v(xvco.{negative}))/2", f"v(xvco.{tap})", gates,
                          5e-3 * share, 1e9)
        lines += restorer(f"GDM{index}", f"(v(xvco.{positive})-v(xvco.{negative}))/2", "0",
                          {f"xvco.{positive}": 1, f"xvco.{negative}": -1}, 1e-3 * share, 150e6)
        lines += restorer(f"VBV{index}", f"v(xvco.{tap})", f"v({tap}_held)", {f"xvco.{tap}": 1}, 1e-3, 1e9)
    lines += restorer("PB", "v(xvco.pbias)", "v(pbias_held)", {"xvco.pbias": 1}, 5e-3, 1e9)
    for bit, gain in enumerate((0.25e-3, 0.5e-3, 1e-3)):
        nodes = {f"xvco.bk{bit}p": 1, f"xvco.bk{bit}n": 1}
        lines += restorer(f"K{bit}", f"(v(xvco.bk{bit}p)+v(xvco.bk{bit}n))/2", f"v(vdd)*(1-v(xvco.sw{bit})/v(vdd_osc))",
                          nodes, gain, 1e9)
    lines += restorer("ISO", "(v(xiso.gate_p)+v(xiso.gate_n))/2", "v(vdd)",
                      {"xiso.gate_p": 1, "xiso.gate_n": 1}, 0.1e-3, 1e9)
    return "\n".join(lines)


def aided(text, starts, settles):
    """deck() text with a stiff vctrl drive and the settling aid."""
    line = "RCTRL  vctrl_drive vctrl 1k"
    if line not in text:
        raise spice.SimulationError(f"the oscillator deck no longer holds the line {line!r}")
    text = text.replace(line, f"RCTRL  vctrl_drive vctrl {DRIVE}")
    return text.replace("\n.control", f"\n{settling_aid(starts, settles)}\n\n.control", 1)


def sweep_deck(corner, steps):
    """deck() turned into one continuous run through the plateaus, and the read windows."""
    spans = windows(steps)
    starts = [0.0] + [stop for _, stop in spans[:-1]]
    settles = [start - begin for (start, _), begin in zip(spans, starts)]
    first = steps[0]
    text = deck(corner, [("sweep", first[1], first[2], first[3])], start=spans[0][0], stop=spans[-1][1])
    sources = {f"VB{bit}  b{bit}_drive 0 {{b{bit}*vdd}}": [f"{{{(band >> bit) & 1}*vdd}}" for _, band, _, _ in steps]
               for bit in range(3)}
    sources["VOSC   vdd_osc  0  {vdd+dvdd}"] = [f"{{vdd{step:+g}}}" for *_, step in steps]
    sources["VCTRL  vctrl_drive 0 {vctrl}"] = [f"{volts:g}" for _, _, volts, _ in steps]
    for line, values in sources.items():
        if line not in text:
            raise spice.SimulationError(f"the oscillator deck no longer holds the line {line!r}")
        text = text.replace(line, " ".join(line.split()[:3]) + " " + spice.pwl(values, starts, RAMP))
    return aided(text, starts, settles), spans


def push_deck(corner, runs):
    """deck() for fresh runs read in the first window of the continuous run."""
    return aided(deck(corner, runs, start=FIRST, stop=FIRST + READ), [0.0], [FIRST])


def trip_deck(corner, common, frequency):
    """The oscillator with stand-in loads and vs driven by an ideal sine whose differential peak ramps from
    the first value of TRIP_SWING to the second and back.

    The peak follower and the coupled gates lag the ramp by some nanoseconds, so amp_hi rises late on the
    way up and falls late on the way down, and the mean of the two swings cancels the lag.
    """
    low, high = TRIP_SWING
    end = TRIP_START + 2 * TRIP_RAMP
    swing = f"({low:g} + {high - low:g}*max(0, 1 - abs((time - {TRIP_START:g})/{TRIP_RAMP:g} - 1)))"
    sine = f"sin({2 * math.pi * frequency:.6g}*time)"
    amp = "\n".join(f"VA{bit}  amp{bit} 0 {{{(AMP_CODE >> bit) & 1}*vdd}}" for bit in range(4))
    bands = "\n".join(f"VB{bit}  band{bit} 0 {{{(NOMINAL[0] >> bit) & 1}*vdd}}" for bit in range(3))
    cells = "\n".join(f'.include "{ROOT / "circuits" / cell}.spice"' for cell in ("coil", "vco", "bias"))
    if os.environ.get("SIGNOFF_NETLIST"):
        cells = f'.include "{os.environ["SIGNOFF_NETLIST"]}"'
    return f"""Oscillator peak comparator trip
{spice.header(corner)}
{cells}
.options noopiter

* Supplies, codes and control
VDD    vdd      0  {{vdd}}
VOSC   vdd_osc  0  {{vdd}}
VCTRL  vctrl    0  {NOMINAL[1]:g}
{bands}
{amp}

XVCO   osc_p osc_n vs_p vs_n vctrl band0 band1 band2 amp0 amp1 amp2 amp3 amp_hi ibias_amp vdd_osc 0  vco
{BIAS}
XHIP   0 amp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHIN   0 amp_hi 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Tank loads, about 150 fF a side
CLP    osc_p 0 150f
CLN    osc_n 0 150f
IKICK  osc_n osc_p PWL(0 0 50p {KICK:g} 250p {KICK:g} 300p 0)

* Swing at vs
BVSP   vs_p 0 V={common:.5g} + 0.5*{swing}*{sine}
BVSN   vs_n 0 V={common:.5g} - 0.5*{swing}*{sine}

.control
set wr_singlescale
set wr_vecnames
tran {MAX_STEP:g} {end:g} 0 {MAX_STEP:g}
wrdata trip.txt v(vs_p) v(vs_n) v(amp_hi) v(vdd_osc)
.endc
.end
"""


def read_trip(path):
    """Differential peak at vs midway between the swing at which amp_hi rises on the way up and the one at
    which it falls on the way down, each read from the vs waveform over the cycle before the edge."""
    waves = spice.waveforms(path, ["time", "v(vs_p)", "v(vs_n)", "v(amp_hi)", "v(vdd_osc)"])
    t, level = waves["time"], waves["v(amp_hi)"] - waves["v(vdd_osc)"] / 2
    sensed = waves["v(vs_p)"] - waves["v(vs_n)"]
    low, high = TRIP_SWING
    if level[np.argmin(np.abs(t - TRIP_START))] > 0:
        raise measure.MeasurementError(f"amp_hi is already high at {low:g} V differential peak at vs")
    rising = measure.crossings(t, level, 0.0, rising=True)
    rising = rising[rising >= TRIP_START]
    if rising.size == 0:
        raise measure.MeasurementError(f"amp_hi did not rise as vs swept {low:g} to {high:g} V differential peak")
    falling = measure.crossings(t, level, 0.0, rising=False)
    falling = falling[falling > rising[0]]
    if falling.size == 0:
        raise measure.MeasurementError(f"amp_hi did not fall as vs swept back to {low:g} V differential peak")
    edges = measure.crossings(t, sensed)
    swings = []
    for moment in (rising[0], falling[0]):
        before = edges[edges <= moment]
        if before.size < 2:
            raise measure.MeasurementError("the swing at vs has no full cycle before amp_hi switches")
        cycle = (t >= before[-2]) & (t <= before[-1])
        swings.append(float(np.max(np.abs(sensed[cycle]))))
    return sum(swings) / 2


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def summary(t, waves, edges):
    """Frequency, amplitude at the tank and at vs, supply current and voltage, steps a cycle and amp_hi
    between the first and last of the given rising crossings."""
    differential = waves["v(osc_p)"] - waves["v(osc_n)"]
    sensed = waves["v(vs_p)"] - waves["v(vs_n)"]
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    cycles = [(t >= first) & (t < last) for first, last in zip(edges[:-1], edges[1:])]
    peaks = [np.max(np.abs(differential[cycle])) for cycle in cycles]
    window = (t >= edges[0]) & (t <= edges[-1])
    current = -np.trapezoid(waves["i(vosc)"][window], t[window]) / (t[window][-1] - t[window][0])
    supply = float(np.mean(waves["v(vdd_osc)"][window]))
    steps = int(np.count_nonzero(window)) / (edges.size - 1)
    high = float(np.mean(waves["v(amp_hi)"][window])) > supply / 2
    common = float(np.mean((waves["v(vs_p)"] + waves["v(vs_n)"])[window])) / 2
    return dict(f=frequency, amplitude=float(np.mean(peaks)), sensed=float(np.mean([np.max(np.abs(sensed[cycle]))
                                                                                  for cycle in cycles])),
                common=common, current=current, supply=supply, steps=steps, high=high)


WAVES = ["time", "v(osc_p)", "v(osc_n)", "i(vosc)", "v(vdd_osc)", "v(amp_hi)", "v(vs_p)", "v(vs_n)"]


def read(folder, tag, start=START):
    waves = spice.waveforms(folder / f"{tag}.txt", WAVES)
    t = waves["time"]
    edges = measure.crossings(t, waves["v(osc_p)"] - waves["v(osc_n)"])
    edges = edges[edges >= start]
    if edges.size < 21:
        raise measure.MeasurementError(f"{tag}: only {edges.size} rising crossings after {start * 1e9:g} ns, "
                                       "fewer than 21, so the oscillator is slow or has not started")
    return summary(t, waves, edges)


def read_plateaus(path, steps, spans):
    """Each plateau of a run, read between the rising crossings of its window."""
    waves = spice.waveforms(path, WAVES)
    t = waves["time"]
    rising = measure.crossings(t, waves["v(osc_p)"] - waves["v(osc_n)"])
    found = {}
    for (tag, band, volts, step), (start, stop) in zip(steps, spans):
        edges = rising[(rising >= start) & (rising <= stop)]
        if edges.size < PERIODS + 1:
            raise measure.MeasurementError(f"{tag}: only {edges.size} rising crossings in {start * 1e9:g} to "
                                           f"{stop * 1e9:g} ns, so the oscillator has stopped or is slow")
        found[(band, volts, step)] = summary(t, waves, edges)
    return found


def trip(results, key="amplitude"):
    """Amplitude (key) midway between the largest one with amp_hi low and the smallest with it high."""
    low = [r[key] for r in results if not r["high"]]
    high = [r[key] for r in results if r["high"]]
    if not low or not high:
        return None
    return (max(low) + min(high)) / 2




# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def slope_spread(volts, frequencies):
    """Largest departure of a segment's slope from the mean slope between the first and last point, in %."""
    volts, frequencies = np.asarray(volts, dtype=float), np.asarray(frequencies, dtype=float)
    if volts.size < 3 or volts.shape != frequencies.shape or np.any(np.diff(volts) <= 0):
        raise measure.MeasurementError(f"a slope spread needs three or more rising vctrl points, not {volts}")
    mean = (frequencies[-1] - frequencies[0]) / (volts[-1] - volts[0])
    if mean <= 0:
        raise measure.MeasurementError(f"the frequency does not rise with vctrl ({mean / 1e6:.3g} MHz/V)")
    local = np.diff(frequencies) / np.diff(volts)
    return float(np.max(np.abs(local / mean - 1)) * 100)


def figures(results):
    """Printed figures from the plateau readings, keyed (band, vctrl, supply step)."""
    def f(band, volts, step=0.0):
        return results[(band, volts, step)]["f"]

    stalled = [key for key, result in results.items() if result["amplitude"] < STARTED]
    if any(step == 0.0 for _, _, step in stalled):
        raise measure.MeasurementError(f"the oscillator did not start at band and vctrl {sorted(stalled)}")

    span = TUNE[-1] - TUNE[0]
    found = {
        "fmin_ghz": f(BANDS[0], TUNE[0]) / 1e9,
        "fmax_ghz": f(BANDS[-1], TUNE[-1]) / 1e9,
        "overlap_min_pct": measure.band_overlap([(f(band, TUNE[0]), f(band, TUNE[-1])) for band in BANDS]),
    }
    for band in BANDS:
        found[f"kvco_b{band}_mhz_v"] = (f(band, TUNE[-1]) - f(band, TUNE[0])) / span / 1e6
    found["kvco_mid_b3_mhz_v"] = (f(SLOPE_BAND, SLOPE[1]) - f(SLOPE_BAND, SLOPE[0])) / (SLOPE[1] - SLOPE[0]) / 1e6

    # Local slope over the linear range
    spreads = {band: slope_spread(LINEAR, [f(band, volts) for volts in LINEAR]) for band in BANDS}
    for band in BANDS:
        found[f"kvco_spread_b{band}_pct"] = spreads[band]
    found["kvco_spread_pct"] = max(spreads.values())
    local = [(f(band, high) - f(band, low)) / (high - low) for band in BANDS for low, high in zip(LINEAR, LINEAR[1:])]
    found["kvco_local_min_mhz_v"] = min(local) / 1e6
    found["kvco_local_max_mhz_v"] = max(local) / 1e6

    found["push_start_failures"] = len(stalled)
    if not stalled:
        found["pushing_mhz_v"] = abs(f(*NOMINAL, PUSH) - f(*NOMINAL, -PUSH)) / (2 * PUSH) / 1e6

    # Amplitude at the tank and at the sampler input
    nominal = results[(NOMINAL[0], NOMINAL[1], 0.0)]
    tune = [results[(band, volts, 0.0)] for band in BANDS for volts in TUNE]
    found["amplitude_v"] = nominal["amplitude"]
    found["amplitude_vs_v"] = nominal["sensed"]
    found["amplitude_min_v"] = min(r["amplitude"] for r in tune)
    found["amplitude_max_v"] = max(r["amplitude"] for r in tune)
    found["vs_common_v"] = nominal["common"]
    found["current_ma"] = nominal["current"] * 1e3
    found["power_mw"] = nominal["current"] * nominal["supply"] * 1e3
    found["steps_per_cycle_min"] = min(r["steps"] for r in results.values())
    return found


def write_bands(results, path):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["band", "vctrl_v", "f_ghz"])
        for band, volts, step in sorted(results):
            if step == 0.0:
                table.writerow([band, f"{volts:g}", f"{results[(band, volts, step)]['f'] / 1e9:.6f}"])


def run(corner, folder):
    """Every figure of the osc bench at one corner, from the continuous run and the two pushing runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started, used = time.time(), cpu()

    steps = sweep()
    text, spans = sweep_deck(corner, steps)
    spice.run(text, folder, "osc")
    results = read_plateaus(folder / "sweep.txt", steps, spans)
    runs = pushing()
    spice.run(push_deck(corner, runs), folder, "push")
    for run_step in runs:
        results |= read_plateaus(folder / f"{run_step[0]}.txt", [run_step], [(FIRST, FIRST + READ)])

    write_bands(results, folder / "bands.csv")
    found = figures(results)

    # Comparator trip at the nominal point's vs common mode and frequency
    common, frequency = results[(*NOMINAL, 0.0)]["common"], results[(*NOMINAL, 0.0)]["f"]
    spice.run(trip_deck(corner, common, frequency), folder, "trip")
    found["amp_hi_trip_v"] = read_trip(folder / "trip.txt")
    found["bench_s"] = time.time() - started
    found["cpu_s"] = cpu() - used
    return found


def cpu():
    """CPU seconds of this process and its finished ngspice runs."""
    own, runs = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime
