#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lock.py   Settling and transistor lock runs at N = 25
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from dentil import agreement, design, fit as block_fit, loop, measure, model, noise, oscillator, spice, trim, vctrl_load
from dentil import start as loop_start
from dentil.decks import measurement_deck, top_instance, transistor_cells

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / design.F_REF
TOLERANCE = 5e-12             # held_cycles: sampled phase within this of its final value
# Settling run: first counted trk fall this far ahead of a detector crossing. The crossing lies 56 to 119 ps
# from the lock point over the corners; a start 50 ps ahead of it landed 4 ps from the lock point at ff_cold,
# a step too small for the model comparison.
SETTLE_PHASE = 0.0
TRANSISTOR_PHASE = 35e-12     # transistor run start error, inside 20 to 50 ps
FLOOR = 10e-12                # below this offset the expected step is lost in the switching charge
LIMIT = 150e-12               # largest sampled phase error of a good cycle
PFD_TAIL = 10                 # final cycles over which the PFD's error in lock is read
# Hand-over run: first counted trk fall this far ahead of a detector crossing. The lock point lies about
# 100 ps after trk (111 ps in the settling run at tt, 1.19 V), so the start is about 150 ps early of it.
# A start 150 ps late of it lies past half the oscillator period and slipped a cycle.
HANDOVER_PHASE = -50e-12
HANDOVER_NEAR = 32            # cycles of near that the logic needs before it arms the dead zone
FREQUENCY_STEP = 0.5e6        # oscillator half's preset moved when its run is further off than this
SPAN = 4 / (design.N * design.F_REF)   # vctrl averaged over four oscillator periods, which cancels its ripple

# Pre-roll of the settling run and of the oscillator half's runs. When the transistor oscillator starts,
# the tank swing pulls the mean of the varactor gates down by 130 to 190 mV, and they recover through
# their bias ladder with about 30 ns, which moves the frequency by 15 to 25 MHz. Each gate therefore gets the
# charge that cancels its pull, measured in two short start runs, so 60 ns leave less drift than 120 ns
# did without it. The fitted oscillator starts settled.
PRE_ROLL = {"transistor": 60e-9, "settle": 20e-9}
LOOP_START = (40e-9, 50e-9)   # first counted edge of the whole loop, after three reference cycles
FILTER_NODES = ("vctrl", "preset_r")   # moved with the preset, beside the loop filter's own nodes
START_RUN = 8e-9
START_CHARGE = 0.5e-12        # trial charge on each gate, about 170 mV at tt
PULSE = (20e-12, 520e-12, 540e-12)   # gate current up, down from, off
GATES = oscillator.GATES
WINDOW = 12e-9
PRESET_RESISTANCE = 300

# Start judged settled
START_DUTY = (45.0, 55.0)     # % ref_ck duty before the release
START_DRIFT = 1e-12           # largest departure of a trk period from the reference period

# Oscillator measurement: band centres, then plateaus of vctrl about the lock voltage of the chosen band
PLATEAU_OFFSETS = (-0.2, -0.1, 0.0, 0.1, 0.2)
FIRST_PLATEAU = 50e-9
PLATEAU = 15e-9
PLATEAU_READ = 8e-9
GUESS_SLOPE = 100e6
WALK_TAPS = tuple(range(8))   # vcal taps that the logic's walk from tap 3 can count
CENTRE_WINDOW = (6e-9, 16.5e-9)

PORTS = {"vctrl", "pump_act", "near"}
OPERATING_POINTS = {}
TANK_SAVED = ["osc_p", "osc_n", "vs_p", "vs_n", "div_e", "div_c", "div_l", "vctrl"] + [f"xvco.{gate}" for gate in GATES]
SAVED = ["osc_p", "osc_n", "vs_p", "vs_n", "trk", "gm_en", "ref_ck", "div_c", "div_e", "div_l", "pump_act", "near",
         "vctrl", "xsmp.vh_p", "xsmp.vh_n"]


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def pfd_text():
    source = os.environ.get("SIGNOFF_NETLIST") or ROOT / "circuits/pfd_dz.spice"
    text = Path(source).read_text()
    start = text.find(".subckt pfd_dz")
    return text[start:text.find(".ends", start)] if start >= 0 else ""


def behavioural(cell):
    """A stand-in renamed cell_fit, so that it sits beside the transistor cell of the same name."""
    text = (ROOT / "model/behavioural" / f"{cell}.spice").read_text()
    text, found = re.subn(rf"^\.subckt\s+{cell}\b", f".subckt {cell}_fit", text, flags=re.M)
    text = re.sub(rf"^\.ends\s+{cell}\b", f".ends {cell}_fit", text, flags=re.M)
    if found != 1:
        raise spice.SimulationError(f"the stand-in of {cell} defines no subcircuit {cell}")
    return text


def top_level(fits):
    """The top level with the instances of the fitted cells pointed at their stand-ins and parameters."""
    lines = []
    for line in (ROOT / "circuits/dentil.spice").read_text().split("\n"):
        words = line.split()
        if line.startswith("X") and words[-1] in fits:
            cell = words[-1]
            parameters = " ".join(f"{name}={value:.6g}" for name, value in fits[cell].items())
            line = f"{line.rstrip()[: -len(cell)]}{cell}_fit {parameters}"
        lines.append(line)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Loop deck
# ----------------------------------------------------------------------------

def probes(names):
    """(label, expression) of each saved node, with the supplies."""
    found = [(name.split(".")[-1] if "." in name else name, f"v({name})" if name in PORTS else f"v(xtop.{name})")
             for name in names]
    return found + [("vdd", "v(vdd)"), ("i_vdd", "i(VDD)"), ("i_vdd_osc", "i(VDDOSC)")]


def loop_probes(replica, oscillator=True):
    return probes(SAVED + (["xpfd.ref_rep"] if replica else []) + ([f"xvco.{gate}" for gate in GATES] if oscillator
                                                                   else []))


def netlist(corner, fits, codes, ref_delay, vctrl, release, top, since=0.0):
    """The loop around the given top level, with vctrl held at its preset by a bench switch until
    release (never if None). A run that continues another from its time since keeps the reference in
    phase with it."""
    levels = design.control_levels(codes)
    sources = "\n".join(f"V{name.upper():<9} {name}_drive 0 {drive(name, level, codes.get('dz_arm'))}\n"
                        f"R{name.upper():<9} {name}_drive {name} 1k" for name, level in levels.items())
    hold = "1" if release is None else f"PWL(0 1 {release:.6e} 1 {release + 20e-12:.6e} 0)"
    models = "\n".join(behavioural(cell) for cell in fits)
    return f"""Dentil loop at N = {design.N}
{spice.header(corner)}
.options method=trap
{chr(10).join(transistor_cells())}
{models}
{top}

* Supplies and reference
VDD     vdd     0  {{vdd}}
VDDOSC  vdd_osc 0  {{vdd}}
* The sine starts at its mean and falls, so the AC-coupled input holds no charge at t = 0
VREF    ref_src 0  SIN(0 {design.REF_AMPLITUDE} {design.F_REF:g} {reference(ref_delay, since)})
RREF    ref_src ref_in 50

* Register levels
{sources}

* Preset of vctrl, released before the first counted reference edge
* The preset drives vctrl through {PRESET_RESISTANCE} ohm so that the ripple coupled from the varactor wells
* runs before the release as after it. Through a short, the mean of vctrl jumped at the release by up to
* half that ripple (13 mV at tt), set by the tank phase at that instant.
VPRESET preset 0 {vctrl:.6f}
RPRESET preset preset_r {PRESET_RESISTANCE}
VHOLD   hold   0 {hold}
SPRESET preset_r vctrl hold 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e14

{top_instance()}
"""


def drive(name, level, arm):
    """Level of a register pin, or for dz_en a rise at arm when it is given."""
    if name != "dz_en" or arm is None:
        return f"{{{level}*vdd}}"
    return f"PWL(0 0 {arm:.6e} 0 {arm + 50e-12:.6e} {{vdd}})"


def reference(delay, since):
    """Delay, damping and phase of the reference sine for a run that starts at time since of a run whose
    sine starts at delay."""
    if since <= delay:
        return f"{delay - since:.6e} 0 180"
    return f"0 0 {(180 + 360 * design.F_REF * (since - delay)) % 360:.6f}"


def gmin(fits):
    """gmin of every deck with the transistor prescaler (spice.squarer_hold)."""
    return "" if "prescaler" in fits else f".options gmin={spice.GMIN:g}"


def half_deck(corner, fits, codes, vctrl, keep, cuts=None):
    """One half of the loop, cut as start.half cuts it, solved for its operating point alone."""
    top, tied = loop_start.half(top_level(fits), keep, cuts)
    text = netlist(corner, fits, codes, 0.0, vctrl, None, top)
    holds = ""
    if "XVCO" in keep:
        # The tank starts 20 mV off balance, so the oscillator starts at t = 0
        if "vco" in fits:
            holds = ".ic v(xtop.xvco.phase)=0"
        else:
            common = design.TANK_COMMON_MODE
            holds = f".ic v(xtop.osc_p)={common + 0.01:.3f} v(xtop.osc_n)={common - 0.01:.3f}"
    if "XDIV" in keep and "prescaler" not in fits:
        holds += "\n" + spice.squarer_hold("xtop.xdiv")
    return f"""{text}
* The first Newton pass can overflow a cosh in the varactor model, so the operating point goes
* straight to gmin stepping.
.options noopiter
{gmin(fits) if "XDIV" not in keep else ""}
{holds}
.control
* A plain op would ignore the .ic holds, so the operating point is that of a transient of two steps
tran 1p 2p
set filetype=ascii
write op.raw
.endc
.end
""", tied


def half_point(folder, corner, fits, codes, vctrl, keep, cuts=None):
    """Operating point of one half of the loop (dentil.start). Runs of the same circuit and preset share it."""
    key = (corner.name, keep, json.dumps(fits, sort_keys=True), json.dumps(codes, sort_keys=True), round(vctrl, 7),
           json.dumps(cuts, sort_keys=True))
    if key not in OPERATING_POINTS:
        name = f"op{len(OPERATING_POINTS)}"
        text, tied = half_deck(corner, fits, codes, vctrl, keep, cuts)
        spice.run(text, folder / name, name)
        OPERATING_POINTS[key] = loop_start.operating_point(folder / name / "op.raw", tied)
    return OPERATING_POINTS[key]


def operating_point(folder, corner, fits, codes, vctrl):
    """The operating points of the oscillator half and of the detector half, the second with the cut nets
    held at the values that the first found."""
    tank = half_point(folder, corner, fits, codes, vctrl, loop_start.OSCILLATOR)
    cuts = {net: tank[f"xtop.{net}"] for net in loop_start.CUT}
    detector = half_point(folder, corner, fits, codes, vctrl, loop_start.DETECTOR, cuts)
    loop_start.check_cut(tank, detector)
    return tank, detector


def deck(corner, fits, codes, ref_delay, vctrl, stop, release, start, saved, gates=None, top=None, kept=0.0,
         since=0.0):
    """The circuit (the loop, or top for a part of it) from t = 0 with `uic`, every node set from start.
    gates gives the charge put on each varactor gate as the oscillator starts. With kept, the state of every
    node over the last kept seconds goes to snapshot.raw, for a later run to start from; since is the time
    of the earlier run at which this one starts."""
    return f"""{netlist(corner, fits, codes, ref_delay, vctrl, release, top or top_level(fits), since)}
* Start
* The whole loop is never solved in DC: at ss_hot gmin and source stepping failed on it. Every node
* starts from the state of the oscillator and detector halves.
{loop_start.conditions(start)}
{gate_preset(gates or {})}
{gmin(fits)}
{save_lines(saved, start if kept else {})}
.tran 2p {stop:.6e} {stop - kept if kept else 0:.6e} {design.MAX_STEP:g} uic
.control
set wr_singlescale
set wr_vecnames
{loop_start.currents(start)}
run
wrdata waves.txt {saved}
{"write snapshot.raw" if kept else ""}
.endc
.end
"""


def save_lines(saved, state, width=8):
    """.save lines for the probes and, for a run that a later run starts from, every node and inductor
    current of its start state."""
    vectors = saved.split() + [name if name.startswith("i(") else f"v({name})" for name in sorted(state)]
    return "\n".join(".save " + " ".join(vectors[index:index + width]) for index in range(0, len(vectors), width))


def gate_preset(gates):
    """Current pulses that put a charge on each varactor gate in the first half nanosecond. They are zero
    at t = 0, so the start taken from the halves' operating points holds."""
    if not gates:
        return ""
    rise, fall, end = PULSE
    width = (fall + end - rise) / 2
    return "* Varactor gate charge\n" + "\n".join(
        f"IGATE{gate.upper()} 0 xtop.xvco.{gate} PWL(0 0 {rise:.3e} {charge / width:.5e} {fall:.3e} "
        f"{charge / width:.5e} {end:.3e} 0)" for gate, charge in gates.items())


def run_loop(folder, name, corner, fits, codes, ref_delay, vctrl, stop, release, replica):
    """One run of the loop from the operating points of its halves; waveforms and CPU seconds."""
    started = cpu()
    start = loop_start.merge(*operating_point(folder, corner, fits, codes, vctrl))
    labels = loop_probes(replica, "vco" not in fits)
    text = deck(corner, fits, codes, ref_delay, vctrl, stop, release, start, saved(labels))
    return simulate(folder, name, text, labels), cpu() - started


def saved(labels):
    return " ".join(expression for _, expression in labels)


def simulate(folder, name, text, labels):
    """Run a deck and read its saved vectors. ngspice writes a breakpoint's time point twice, and the
    second copy is dropped."""
    spice.run(text, folder / name, name)
    columns = spice.columns(folder / name / "waves.txt", 1 + len(labels))
    kept = np.concatenate([[True], np.diff(columns[0]) > 0])
    return {"time": columns[0][kept]} | {label: columns[index + 1][kept] for index, (label, _) in enumerate(labels)}


def stage(name, run):
    """One line a stage as the bench goes, with the CPU minutes so far."""
    print(f"stage {name:<22} {run:<40} cpu {cpu() / 60:6.2f} min", flush=True)


def cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Oscillator and prescaler measurements
# ----------------------------------------------------------------------------

def choose_band(folder, corner, target):
    """The band whose centre frequency lies nearest the target, so its lock voltage is nearest mid-range.
    The centres rise with the code, so a binary search runs three or four bands."""
    centres = {}

    def centre(band):
        if band not in centres:
            tag = f"b{band}"
            spice.run(measurement_deck(corner, [(tag, band, design.V_MID, 0.0)], start=CENTRE_WINDOW[0],
                                       stop=CENTRE_WINDOW[1]), folder / "bands", tag)
            centres[band] = oscillator.read(folder / "bands", tag, start=CENTRE_WINDOW[0])["f"]
        return centres[band]

    # Lowest band whose centre reaches the target
    low, high = 0, 7
    while low < high:
        middle = (low + high) // 2
        if centre(middle) < target:
            low = middle + 1
        else:
            high = middle
    band = min((code for code in (low - 1, low) if code >= 0), key=lambda code: (abs(centre(code) - target), code))
    return band, centres


def curve(folder, corner, band, guess):
    """Frequency against vctrl on plateaus about the guessed lock voltage, in one run that stays settled."""
    levels = [min(design.V_HIGH, max(design.V_LOW, guess + offset)) for offset in PLATEAU_OFFSETS]
    # The vcal taps where the logic makes its Kvco counts; the taps follow vdd
    levels += [trim.tap_voltage(tap) * corner.vdd / 1.8 for tap in WALK_TAPS]
    points, clock = [f"0 {levels[0]:.4f}"], FIRST_PLATEAU
    windows = [(FIRST_PLATEAU - PLATEAU_READ, FIRST_PLATEAU)]
    for level in levels[1:]:
        points += [f"{clock:.4e} {points[-1].split()[1]}", f"{clock + 0.5e-9:.4e} {level:.4f}"]
        clock += PLATEAU
        windows.append((clock - PLATEAU_READ, clock))
    text = measurement_deck(corner, [("curve", band, design.V_MID, 0.0)], start=1e-9, stop=clock)
    source = "VCTRL  vctrl_drive 0 {vctrl}"
    if source not in text:
        raise spice.SimulationError("the oscillator deck no longer drives vctrl from one source")
    text = text.replace(source, f"VCTRL  vctrl_drive 0 PWL({' '.join(points)})")
    spice.run(text, folder / "curve", "curve")
    names = ["time", "v(osc_p)", "v(osc_n)", "v(div_e)", "v(div_c)", "v(div_l)", "v(vs_p)", "v(vs_n)", "v(vctrl)"]
    waves = spice.waveforms(folder / "curve" / "curve.txt", names)
    t = waves["time"]
    differential = waves["v(osc_p)"] - waves["v(osc_n)"]
    found = []
    for start, stop in windows:
        inside = (t >= start) & (t <= stop)
        found.append((float(np.mean(waves["v(vctrl)"][inside])), measure.frequency(t, differential, start, stop)))
    last = (t >= windows[2][0]) & (t <= windows[2][1])
    detector = waves["v(vs_p)"] - waves["v(vs_n)"]
    tank = dict(amplitude=measure.peak_amplitude(t, differential, *windows[2]),
                common=float(np.mean((waves["v(osc_p)"] + waves["v(osc_n)"])[last]) / 2),
                detector=measure.peak_amplitude(t, detector, *windows[2]))
    return found[:len(PLATEAU_OFFSETS)], found[len(PLATEAU_OFFSETS):], tank, taps(t, differential, waves, corner.vdd,
                                                                             windows[2])


def logic_trims(taps, ratio=design.N):
    """Trim codes as the logic sets them: 512-cycle counts at N = 16 walked from tap 3, the shared table.

    taps maps a vcal tap to its (vctrl, frequency) measurement.
    """
    def count_at(tap):
        if tap not in taps:
            raise measure.MeasurementError(f"the walk reached tap {tap}, which the bench did not measure")
        return loop.count(taps[tap][1])

    try:
        gm_code, cp_code, index, walked = loop.trims(count_at, ratio)
    except trim.Miss as error:
        raise measure.MeasurementError(f"the chosen band misses the target: {error}") from None
    return dict(gm_trim=gm_code, cp_trim=cp_code, step=walked["step"], distance=walked["distance"],
                low_tap=walked["low_tap"], index=index, counts=dict(walked["counts"]))


def taps(t, differential, waves, vdd, window):
    """Divider tap timing from the oscillator's rising crossing: lag of div_c within a period, t_d, edge."""
    start, stop = window
    rising = measure.crossings(t, differential)
    period = float(np.median(np.diff(rising[(rising > start) & (rising < stop)])))
    half = vdd / 2

    def rises(name, level=half):
        edges = measure.crossings(t, waves[name], level)
        return edges[(edges > start - 20e-9) & (edges < stop)]

    centre, early, late = rises("v(div_c)"), rises("v(div_e)"), rises("v(div_l)")
    if min(centre.size, early.size, late.size) < 1:
        raise measure.MeasurementError("the prescaler gave no divided edge in the measurement window")
    lags = [edge - rising[rising < edge][-1] for edge in centre]
    spacing = [np.min(np.abs(late - edge)) + np.min(np.abs(edge - early)) for edge in centre]
    low, high = rises("v(div_c)", 0.1 * vdd), rises("v(div_c)", 0.9 * vdd)
    edge = float(np.median([high[high > rise][0] - rise for rise in low if np.any(high > rise)]))
    lag = float(np.median(lags))
    return dict(period=period, tcq=lag if lag > 40e-12 else lag + period,
                tdead=float(np.median(spacing)) / 2 - period / 2, tedge=edge / 0.8)


def fit(points, target):
    """Quadratic through the plateau points, and the voltage and slope where it meets the target."""
    volts = np.array([point[0] for point in points])
    found = np.array([point[1] for point in points])
    centre = float(np.mean(volts))
    second, first, offset = np.polyfit(volts - centre, found, 2)
    roots = np.roots([second, first, offset - target]) if abs(second) > 1e-3 else np.array([(target - offset) / first])
    roots = [root.real + centre for root in np.atleast_1d(roots) if abs(root.imag) < 1e-9]
    inside = [root for root in roots if design.V_LOW <= root <= design.V_HIGH]
    if not inside:
        raise measure.MeasurementError(f"the chosen band does not reach {target / 1e9:.4f} GHz between "
                                       f"{design.V_LOW} and {design.V_HIGH} V")
    lock = min(inside, key=lambda root: abs(root - centre))
    return dict(vmid=centre, fbase=offset, kvco=first, kvco2=second, lock=lock,
                slope=first + 2 * second * (lock - centre))


# ----------------------------------------------------------------------------
# Alignment and cycle figures
# ----------------------------------------------------------------------------

def edges(waves, vdd, replica):
    t, half = waves["time"], vdd / 2
    found = dict(trk=measure.crossings(t, waves["trk"], half, rising=False),
                 div=measure.crossings(t, waves["div_c"], half),
                 detector=measure.crossings(t, waves["vs_p"] - waves["vs_n"]),
                 oscillator=measure.crossings(t, waves["osc_p"] - waves["osc_n"]),
                 ref_rise=measure.crossings(t, waves["ref_ck"], half),
                 ref_fall=measure.crossings(t, waves["ref_ck"], half, rising=False),
                 gm_rise=measure.crossings(t, waves["gm_en"], half),
                 gm_fall=measure.crossings(t, waves["gm_en"], half, rising=False))
    if found["trk"].size == 0:
        raise measure.MeasurementError("trk never fell in the run, so the reference path gave no edge")
    found["replica"] = 0.0
    if replica:
        events = measure.crossings(t, waves["ref_rep"], half)
        lags = [events[events > edge][0] - edge for edge in found["trk"] if np.any(events > edge)]
        if not lags:
            raise measure.MeasurementError("the PFD's replica path gave no edge after trk")
        found["replica"] = float(np.median(lags))
    return found


def reference_lag(trk, since):
    """Lag of the trk fall behind the start of each reference period, for a sine that starts at t = 0."""
    trk = trk[trk > since]
    if trk.size < 2:
        raise measure.MeasurementError("the run gave too few trk edges to time the reference path")
    return float(np.median(trk - np.floor(trk / PERIOD) * PERIOD))


def alignment(crossings, rises, replica, lag, window, phase):
    """Reference delay that puts the first counted sampling instant phase ahead of a detector zero
    crossing, the divider's centre tap meeting the PFD's delayed reference.

    crossings and rises are the detector's rising zero crossings and the div_c rises of the run to be
    aligned, replica the lag of the PFD's delayed reference behind trk, and lag the trk fall's lag behind
    the reference sine (reference_lag). The first counted instant is sought inside window.
    """
    candidates = crossings[(crossings > window[0]) & (crossings < window[1])]
    if candidates.size == 0 or rises.size == 0:
        raise measure.MeasurementError("the run gave no detector crossing or divider edge to align to")
    best = None
    for crossing in candidates:
        sample = crossing - phase
        offset = dz_offset(rises, replica, sample)
        if best is None or abs(offset) < abs(best[1]):
            best = (sample, offset)
    sample, offset = best
    return (sample - lag) % PERIOD, offset, sample


def start_state(found, release, stop):
    """ref_ck duty over the last three reference cycles before the release, and the largest departure of
    a trk period from the reference period between the second reference cycle and stop. The first cycle is
    left out because the sine starts in it."""
    rises = found["ref_rise"][found["ref_rise"] < release]
    falls = found["ref_fall"]
    highs = [falls[falls > rise][0] - rise for rise in rises[-3:] if np.any(falls > rise)]
    trk = found["trk"][1:]
    trk = trk[trk < stop]
    if len(highs) < 2 or trk.size < 3:
        raise measure.MeasurementError("the run holds too few reference cycles to judge its start")
    return float(np.mean(highs)) / PERIOD, float(np.max(np.abs(np.diff(trk) - PERIOD)))


def unsettled(figures):
    """Names of the runs whose start figures show an unsettled reference path."""
    found = []
    for run in ("settle", "transistor"):
        duty, drift = figures.get(f"{run}_ref_duty_pct"), figures.get(f"{run}_trk_period_drift_ps")
        if duty is None and drift is None:
            continue
        if duty is None or drift is None or not START_DUTY[0] <= duty <= START_DUTY[1] \
                or not drift <= START_DRIFT * 1e12:
            found.append(run)
    return found


def start_sign(offset, held):
    """1 when the first held voltage has the sign that the phase error calls for (a late oscillator, a
    positive offset, holds a negative voltage), else 0."""
    if not np.isfinite(offset) or not np.isfinite(held) or offset == 0 or held == 0:
        raise measure.MeasurementError("the first cycle gives no phase error or held voltage to compare")
    return int(np.sign(held) == -np.sign(offset))


def cycles(found, first_edge, ratio, delay=0.0):
    """trk falls from the first counted one, the oscillator count of each cycle, and the sampled phase
    taken delay after each fall."""
    sampling = found["trk"][found["trk"] >= first_edge - 1e-10]
    counts, _ = measure.cycle_phases(sampling + delay, found["oscillator"], ratio)
    _, offsets = measure.cycle_phases(sampling + delay, found["detector"], ratio)
    return sampling, counts, offsets


def phase_rate_offset(found, first_edge, delay, frequency):
    """Oscillator frequency less N fref from the sampled phase's move over the reference cycle before the
    first counted one, with vctrl still held at its preset. Counting oscillator crossings over one period
    read up to 0.2 MHz off at ff_cold, because the sampler's kick at trk falls inside that window once."""
    before = found["trk"][found["trk"] < first_edge - 1e-10]
    after = found["trk"][found["trk"] >= first_edge - 1e-10]
    if before.size == 0 or after.size < 2:
        raise measure.MeasurementError("the run has no trk edge before the first counted one")
    _, phases = measure.cycle_phases(np.array([before[-1], after[0], after[1]]) + delay, found["detector"],
                                     design.N)
    return -(phases[1] - phases[0]) / (after[0] - before[-1]) * frequency


def dz_offset(rises, replica, sample):
    """The PFD's delayed reference less the nearest div_c rise."""
    target = sample + replica
    return target - rises[np.argmin(np.abs(rises - target))]


def pfd_error(run, t, waves, found, sampling, vdd):
    """div_c against the PFD's delayed reference over the final cycles of a run, as figures named for
    the run. Empty when the PFD is fitted and has no replica node."""
    if "ref_rep" not in waves:
        return {}
    edges = sampling[-PFD_TAIL - 1:-1]
    phases = pfd_phases(following(measure.crossings(t, waves["ref_rep"], vdd / 2), edges), found["div"])
    return {f"{run}_pfd_error_ps": float(np.mean(phases)) * 1e12,
            f"{run}_pfd_error_min_ps": float(np.min(phases)) * 1e12,
            f"{run}_pfd_error_max_ps": float(np.max(phases)) * 1e12}


def write_cycles(path, rows, names):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(names)
        table.writerows(rows)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def settling_start(folder, name, corner, fits, codes, vctrl, phase, cycle_count, replica):
    """Pre-roll run of the settling run's deck that times the reference path, and the start it gives: the
    reference delay that puts the first counted trk fall phase ahead of a detector crossing, the release
    and the stop after cycle_count cycles."""
    settle = PRE_ROLL["settle"]
    waves, seconds = run_loop(folder, f"{name}_open", corner, fits, codes, 0.0, vctrl, settle + WINDOW, None,
                              replica)
    opened = edges(waves, corner.vdd, replica)
    lag = reference_lag(opened["trk"], settle - WINDOW)
    ref_delay, offset, first_edge = alignment(opened["detector"], opened["div"], opened["replica"], lag,
                                              (settle, settle + WINDOW), phase)
    return {"ref_delay": ref_delay, "offset": offset, "first_edge": first_edge,
            "release": first_edge - design.RELEASE_LEAD, "stop": first_edge + cycle_count * PERIOD + 0.6e-9,
            "lag": lag, "replica_lag": opened["replica"], "seconds": seconds}


def settling_run(folder, corner, fits, codes, vctrl, cycle_count, replica):
    """Oscillator and prescaler fitted, every other block on transistors; judged by held cycles."""
    start = settling_start(folder, "settle", corner, fits, codes, vctrl, SETTLE_PHASE, cycle_count, replica)
    ref_delay, offset, first_edge = start["ref_delay"], start["offset"], start["first_edge"]
    release, stop = start["release"], start["stop"]
    waves, seconds = run_loop(folder, "settle", corner, fits, codes, ref_delay, vctrl, stop, release, replica)
    found = edges(waves, corner.vdd, replica)
    sampling, counts, offsets = cycles(found, first_edge, design.N)
    held = measure.held_cycles(counts, offsets, design.N, TOLERANCE)
    duty, drift = start_state(found, release, first_edge + 3.5 * PERIOD)
    t = waves["time"]
    vctrl_at = np.interp(sampling[:-1], t, waves["vctrl"])
    pumps = measure.crossings(t, waves["pump_act"], corner.vdd / 2)
    write_cycles(folder / "cycles_settle.csv",
                 [[cycle, f"{edge * 1e9:.4f}", count, f"{phase * 1e12:.3f}", f"{volts:.6f}"]
                  for cycle, (edge, count, phase, volts) in enumerate(zip(sampling, counts, offsets, vctrl_at))],
                 ["cycle", "time_ns", "count", "offset_ps", "vctrl_v"])
    return {
        "held_cycles": held,
        "settle_cycles_run": len(counts),
        "settle_start_phase_ps": offsets[0] * 1e12,
        "settle_final_phase_ps": offsets[-1] * 1e12,
        "settle_start_error_ps": (offsets[0] - offsets[-1]) * 1e12,
        "settle_start_vctrl_v": vctrl,
        "settle_final_vctrl_v": float(vctrl_at[-1]),
        "settle_pump_pulses": int(np.count_nonzero(pumps > release)),
        "settle_dz_offset_start_ps": offset * 1e12,
        "settle_dz_offset_final_ps": dz_offset(found["div"], found["replica"], sampling[-2]) * 1e12,
        "settle_ref_duty_pct": duty * 100,
        "settle_trk_period_drift_ps": drift * 1e12,
        "settle_trk_lag_ps": start["lag"] * 1e12,
        "settle_replica_lag_ps": start["replica_lag"] * 1e12,
        "settle_run_s": seconds + start["seconds"],
    } | pfd_error("settle", t, waves, found, sampling, corner.vdd)


def handover_run(folder, corner, fits, codes, shape, volts, cycle_count, arm_cycle, replica):
    """Combined mode on the settling run's deck from HANDOVER_PHASE after trk, with the fitted curve
    moved so that the target falls at volts and its slope at lock kept. dz_en rises at arm_cycle as the
    logic would raise it, and the run shows whether near had held HANDOVER_NEAR cycles by then and
    whether pump_act stays low after it."""
    name = f"handover_{volts * 1000:.0f}mv"
    fits = dict(fits, vco=dict(fits["vco"], vmid=fits["vco"]["vmid"] + volts - shape["lock"]))
    start = settling_start(folder, name, corner, fits, codes, volts, HANDOVER_PHASE, cycle_count, replica)
    ref_delay, first_edge, release, stop = start["ref_delay"], start["first_edge"], start["release"], start["stop"]
    arm = first_edge + (arm_cycle - 0.5) * PERIOD
    combined = dict(codes, dz_en=0, dz_arm=arm)
    waves, seconds = run_loop(folder, name, corner, fits, combined, ref_delay, volts, stop, release, replica)

    # near and pump_act as the logic reads them, at the rising reference edge
    found = edges(waves, corner.vdd, replica)
    sampling, counts, offsets = cycles(found, first_edge, design.N)
    t, level = waves["time"], corner.vdd / 2
    reads = found["ref_rise"][(found["ref_rise"] > first_edge) & (found["ref_rise"] < stop)]
    near = np.interp(reads, t, waves["near"]) > level
    before = near[reads < arm]
    held = measure.trailing(before)
    first_near = int(np.argmax(before)) if np.any(before) else -1
    pumps = measure.crossings(t, waves["pump_act"], level)
    write_cycles(folder / f"cycles_{name}.csv",
                 [[cycle, f"{edge * 1e9:.4f}", count, f"{phase * 1e12:.3f}", int(flag)]
                  for cycle, (edge, count, phase, flag) in enumerate(zip(sampling, counts, offsets, near))],
                 ["cycle", "time_ns", "count", "offset_ps", "near"])
    prefix = f"{name}_"
    return {
        f"{prefix}lock_vctrl_v": volts,
        f"{prefix}start_phase_ps": offsets[0] * 1e12,
        f"{prefix}final_phase_ps": offsets[-1] * 1e12,
        f"{prefix}start_error_ps": (offsets[0] - offsets[-1]) * 1e12,
        f"{prefix}count_errors": int(np.count_nonzero(counts != design.N)),
        f"{prefix}first_near_cycle": first_near,
        f"{prefix}near_held_cycles": held,
        f"{prefix}armed_cycle": arm_cycle,
        f"{prefix}pump_act_before_arm": int(np.count_nonzero((pumps > release) & (pumps < arm))),
        f"{prefix}pump_act_after_arm": int(np.count_nonzero(pumps >= arm)),
        f"{prefix}final_vctrl_v": float(np.interp(sampling[-1], t, waves["vctrl"])),
        f"{prefix}handed_over": int(held >= HANDOVER_NEAR and not np.any(pumps >= arm)
                                    and np.all(counts == design.N)),
        f"{prefix}run_s": seconds,
    } | pfd_error(name, t, waves, found, sampling, corner.vdd)


def tank_run(folder, name, corner, codes, vctrl, stop, gates=None, kept=0.0):
    """The oscillator half from its operating point with vctrl held at its preset. Waveforms, the nets
    that the half ties off, and CPU seconds."""
    started = cpu()
    tank = half_point(folder, corner, {}, codes, vctrl, loop_start.OSCILLATOR)
    top, tied = loop_start.half(top_level({}), loop_start.OSCILLATOR)
    labels = probes(TANK_SAVED)
    text = deck(corner, {}, codes, 0.0, vctrl, stop, None, tank, saved(labels), gates, top, kept)
    return simulate(folder, name, text, labels), tied, cpu() - started


def varactor_bias(folder, corner, codes, vctrl):
    """Gate charges for the runs on transistors alone, from start runs of the oscillator half without and
    with START_CHARGE."""
    means, seconds = [], 0.0
    for index, charge in enumerate((0.0, START_CHARGE)):
        trial = {gate: charge for gate in GATES} if charge else None
        waves, _, run_s = tank_run(folder, f"transistor_start{index}", corner, codes, vctrl, START_RUN, trial)
        seconds += run_s
        means.append(grown_means(waves["time"], waves["osc_p"] - waves["osc_n"],
                                 {gate: waves[gate] for gate in GATES}))
    charges, pulls = gate_charges(*means, START_CHARGE)
    return charges, pulls, seconds


def grown_means(t, swing, gates):
    """Operating-point value of each gate and its mean over the 2 ns after the tank swing reaches 90 % of
    its final size. The tank grows within 3 ns, well before the gates recover."""
    swing = np.abs(swing)
    stop = float(t[-1])
    full = float(np.max(swing[t >= stop - 2e-9], initial=0.0))
    if full < 0.1:
        raise measure.MeasurementError(f"the oscillator swung only {full:.3f} V by the end of the start run")
    grown = float(t[np.argmax(swing >= 0.9 * full)])
    if grown + 2e-9 > stop - 1e-9:
        raise measure.MeasurementError(f"the oscillator took {grown * 1e9:.2f} ns to start, too long for the "
                                       f"start run")
    missing = [gate for gate in GATES if gate not in gates]
    if missing:
        raise measure.MeasurementError(f"the start run lacks {', '.join(missing)}")
    return {gate: (float(gates[gate][0]), measure.window_mean(t, gates[gate], grown, grown + 2e-9))
            for gate in GATES}


def gate_charges(plain, charged, trial):
    """Charge on each gate that brings its grown mean back to its operating point, interpolated between a
    start without charge and one with the trial charge, and the pull of the start without charge."""
    charges, pulls = {}, {}
    for gate in GATES:
        level, low = plain[gate]
        _, high = charged[gate]
        if high - low < 0.02:
            raise measure.MeasurementError(f"{trial * 1e12:.2g} pC raised {gate} by {(high - low) * 1e3:.1f} mV "
                                           f"after the start, too little to scale")
        pulls[gate] = level - low
        charges[gate] = trial * pulls[gate] / (high - low)
    return charges, pulls


def open_runs(folder, corner, codes, guess, slope, gates):
    """Runs of the oscillator half, vctrl held, until the oscillator sits within FREQUENCY_STEP of the target
    over the last WINDOW of the pre-roll. Each run keeps that window whole for the closed run to start
    from. The slope is taken again from the runs themselves, and each move starts from the mean of vctrl
    that the run had.

    The half has the loop filter but no pump, so unlike a run of the whole loop with the reference at an
    arbitrary phase, its vctrl is not pulled by the PFD through the preset resistance.
    """
    settle = PRE_ROLL["transistor"]
    target = design.N * design.F_REF
    runs, seconds, preset = [], 0.0, guess
    for index in range(3):
        name = f"transistor_open{index}"
        waves, tied, run_s = tank_run(folder, name, corner, codes, preset, settle, gates, WINDOW)
        seconds += run_s
        found = measure.frequency(waves["time"], waves["osc_p"] - waves["osc_n"], start=settle - WINDOW,
                                  stop=settle)
        level = measure.window_mean(waves["time"], waves["vctrl"], settle - WINDOW, settle)
        runs.append(dict(preset=preset, frequency=found, waves=waves, level=level,
                         snapshot=folder / name / "snapshot.raw", tied=tied))
        if abs(found - target) <= FREQUENCY_STEP:
            break
        if len(runs) > 1 and abs(runs[-1]["level"] - runs[-2]["level"]) > 1e-4:
            slope = (runs[-1]["frequency"] - runs[-2]["frequency"]) / (runs[-1]["level"] - runs[-2]["level"])
        preset = level - (found - target) / slope
    return runs, seconds, slope


def quiet_points(raw, vdd, quiet=0.5e-9):
    """Indices of the stored points of an oscillator-half run, latest first, at which every divider tap is
    low and has been for quiet, so that the PFD of the closed run starts between divided edges."""
    t = raw.time
    low = t <= t[-1] - 10e-12
    for tap in ("div_e", "div_c", "div_l"):
        level = raw.vector(f"xtop.{tap}")
        for edge in measure.crossings(t, level, vdd / 4, rising=True):
            low &= np.abs(t - edge) > quiet
        for edge in measure.crossings(t, level, vdd / 4, rising=False):
            low &= np.abs(t - edge) > quiet
        low &= level < vdd / 4
    found = np.flatnonzero(low)[::-1]
    if found.size == 0:
        raise measure.MeasurementError("the oscillator half's last window holds no quiet point between divided "
                                       "edges")
    return found


def extrapolate(edges, period, start, stop):
    """The edges inside [start, stop) of a train at a fixed period, in phase with the given edge nearest
    start."""
    if edges.size == 0:
        raise measure.MeasurementError("no edge to continue from")
    nearest = edges[np.argmin(np.abs(edges - start))]
    return np.arange(nearest + period * np.ceil((start - nearest) / period), stop, period)


def aligned_start(run, detector, vdd, lag, replica_lag, phase):
    """State of the whole loop at t = 0, from an oscillator-half run (open_runs) at one of its quiet points
    and the detector half's operating point, and the reference delay that puts the first counted sample
    phase ahead of a detector zero crossing inside LOOP_START. Returns the state, the reference delay, the
    dead-zone offset, the first counted edge and the time of the half's run that the loop starts from."""
    raw, waves = loop_start.Raw(run["snapshot"]), run["waves"]
    period = 1 / run["frequency"]
    crossings = measure.crossings(waves["time"], waves["vs_p"] - waves["vs_n"])
    rises = measure.crossings(waves["time"], waves["div_c"], vdd / 2)
    for index in quiet_points(raw, vdd):
        moment = float(raw.time[index])
        ahead = extrapolate(crossings, period, moment, moment + LOOP_START[1] + PERIOD) - moment
        divided = extrapolate(rises, design.N * period, moment, moment + LOOP_START[1] + 2 * PERIOD) - moment
        ref_delay, offset, first_edge = alignment(ahead, divided, replica_lag, lag, LOOP_START, phase)
        # The first divided edge must meet a reference edge. One that comes a period before the sine's
        # first cycle leaves the PFD pumping from a false pairing.
        if divided[0] > ref_delay + lag + replica_lag - PERIOD / 2:
            return loop_start.merge(raw.point(index, run["tied"]), detector), ref_delay, offset, first_edge, moment
    raise measure.MeasurementError("no quiet point of the oscillator half lets the reference lead the divider")


def corrected_run(folder, corner, codes, ref_delay, preset, start, release, stop, slope, labels, top=None):
    """The whole loop from start, paused one reference period and 1 ns before the release, where the
    preset and the filter's nodes are moved by the frequency error of the last period, then run on to
    stop. Returns the joined waveforms, the frequency before the move and the move in volts.

    With the detector attached the loop ran 0.3 to 0.6 MHz faster than the oscillator half at the same
    preset (tt), so the preset that the half found is corrected before the release.
    """
    target = design.N * design.F_REF
    pause = release - PERIOD - 1e-9
    text = deck(corner, {}, codes, ref_delay, preset, pause, None, start, saved(labels), top=top, kept=pause)
    before = simulate(folder, "transistor_preroll", text, labels)
    frequency = measure.frequency(before["time"], before["osc_p"] - before["osc_n"], start=pause - PERIOD,
                                  stop=pause)
    shift = -(frequency - target) / slope
    state = loop_start.Raw(folder / "transistor_preroll" / "snapshot.raw").point(-1)
    state = {node: volts + shift if node in FILTER_NODES or node.startswith("xtop.xlf.") else volts
             for node, volts in state.items()}
    text = deck(corner, {}, codes, ref_delay, preset + shift, stop - pause, release - pause, state, saved(labels),
                top=top, since=pause)
    after = simulate(folder, "transistor", text, labels)
    kept = before["time"] < pause
    waves = {name: np.concatenate([before[name][kept], after[name] + (pause if name == "time" else 0.0)])
             for name in before}
    return waves, frequency, shift


def transistor_run(folder, corner, codes, guess, slope, cycle_count, replica, delay, lag, replica_lag):
    """Every block on transistors, started in lock; each cycle judged by the sampler's own action.

    The oscillator half runs first until its frequency is right, and the loop then starts from that
    half's state at a quiet point of its last window and from the detector half's operating point, with the
    reference placed so that the first counted sample falls TRANSISTOR_PHASE from the lock point. The
    loop's own pre-roll then sets the preset once more, and the run goes on from its state.
    delay is the settling run's final phase, where the sampler's average output is zero, and the phase
    error of this run is taken from there, because the sampler's effective instant lags the trk fall.
    lag and replica_lag time the transistor reference path and the PFD's replica, from the settling run.
    """
    settle = PRE_ROLL["transistor"]
    target = design.N * design.F_REF
    gates, pulls, start_s = varactor_bias(folder, corner, codes, guess)
    runs, open_s, slope = open_runs(folder, corner, codes, guess, slope, gates)
    last = runs[-1]
    preset, opened, open_waves = last["preset"], last["frequency"], last["waves"]
    t = open_waves["time"]
    differential = open_waves["osc_p"] - open_waves["osc_n"]
    trend = [measure.frequency(t, differential, start=settle - lag_time - PERIOD, stop=settle - lag_time)
             for lag_time in (PERIOD, 0.0)]

    # Whole loop from the oscillator half's state and the detector half's operating point
    _, detector = operating_point(folder, corner, {}, codes, preset)
    start, ref_delay, offset, first_edge, moment = aligned_start(last, detector, corner.vdd, lag, replica_lag,
                                                                 delay + TRANSISTOR_PHASE)
    release = first_edge - design.RELEASE_LEAD
    stop = first_edge + cycle_count * PERIOD + 0.6e-9
    started_cpu = cpu()
    waves, before_f, shift = corrected_run(folder, corner, codes, ref_delay, preset, start, release, stop, slope,
                                           loop_probes(replica))
    preset += shift
    seconds = cpu() - started_cpu

    # Cycles
    t = waves["time"]
    found = edges(waves, corner.vdd, replica)
    sampling, counts, offsets = cycles(found, first_edge, design.N, delay)
    started = measure.frequency(t, waves["osc_p"] - waves["osc_n"], start=release - PERIOD, stop=release)
    phase_rate = phase_rate_offset(found, first_edge, delay, target)
    amplitude = measure.peak_amplitude(t, waves["vs_p"] - waves["vs_n"], start=release - PERIOD, stop=release)

    # Sampler action across each gm_en window
    gm_rises = np.array([found["gm_rise"][found["gm_rise"] > edge][0] for edge in sampling[:-1]])
    gm_falls = np.array([found["gm_fall"][found["gm_fall"] > rise][0] for rise in gm_rises])
    steps = measure.window_steps(t, waves["vctrl"], gm_rises, gm_falls, SPAN)
    held = np.interp((gm_rises + gm_falls) / 2, t, waves["vh_p"] - waves["vh_n"])
    k_ss = amplitude * design.gm_of_code(codes["gm_trim"]) * design.DUTY
    gain = k_ss * 2 * np.pi * target * PERIOD / design.C2
    good = measure.judge_cycles(counts, offsets, held, steps, design.N, gain, FLOOR, LIMIT)
    expected = gain * offsets

    duty, drift = start_state(found, release, first_edge + 3.5 * PERIOD)
    tail = t >= sampling[-1] - 5 * PERIOD
    power = measure.average_power(t[tail], [(waves["vdd"][tail], -waves["i_vdd"][tail]),
                                            (waves["vdd"][tail], -waves["i_vdd_osc"][tail])])
    pumps = measure.crossings(t, waves["pump_act"], corner.vdd / 2)
    vctrl_at = np.interp(sampling[:-1], t, waves["vctrl"])
    write_cycles(folder / "cycles_transistor.csv",
                 [[cycle, f"{edge * 1e9:.4f}", count, f"{phase * 1e12:.3f}", f"{volts:.6f}", f"{level * 1e3:.4f}",
                   f"{step * 1e3:.4f}", f"{want * 1e3:.4f}", int(flag)]
                  for cycle, (edge, count, phase, volts, level, step, want, flag)
                  in enumerate(zip(sampling, counts, offsets, vctrl_at, held, steps, expected, good))],
                 ["cycle", "time_ns", "count", "offset_ps", "vctrl_v", "held_mv", "step_mv", "expected_mv", "good"])
    ratios = steps / np.where(np.abs(expected) > 0, expected, np.nan)
    return {
        "transistor_good_cycles": measure.trailing(good),
        "transistor_cycles_run": len(counts),
        "transistor_count_errors": int(np.count_nonzero(counts != design.N)),
        "transistor_sign_errors": int(np.count_nonzero((np.sign(steps) == np.sign(held)) & (np.abs(offsets) >= FLOOR))),
        "transistor_sampler_delay_ps": delay * 1e12,
        "transistor_start_phase_ps": offsets[0] * 1e12,
        "transistor_start_held_mv": held[0] * 1e3,
        "transistor_start_sign_ok": start_sign(offsets[0], held[0]),
        "transistor_final_phase_ps": offsets[-1] * 1e12,
        "transistor_start_vctrl_v": preset,
        "transistor_final_vctrl_v": float(np.interp(sampling[-1], t, waves["vctrl"])),
        "transistor_open_runs": len(runs),
        "transistor_open_offset_mhz": (opened - target) / 1e6,
        "transistor_open_drift_mhz": (trend[1] - trend[0]) / 1e6,
        "transistor_preroll_offset_mhz": (before_f - target) / 1e6,
        "transistor_preset_step_mv": shift * 1e3,
        "transistor_snapshot_ns": moment * 1e9,
        "transistor_gate_pull_mv": float(np.mean(list(pulls.values()))) * 1e3,
        "transistor_start_offset_mhz": (started - target) / 1e6,
        "transistor_phase_rate_mhz": phase_rate / 1e6,
        "transistor_vctrl_error_mv": (started - target) / slope * 1e3,
        "transistor_kvco_mhz_v": slope / 1e6,
        "transistor_kss_ua_rad": k_ss * 1e6,
        "transistor_amplitude_vs_v": amplitude,
        "transistor_step_ratio_median": float(np.nanmedian(ratios[np.abs(offsets) >= FLOOR]))
        if np.any(np.abs(offsets) >= FLOOR) else float("nan"),
        "transistor_pump_pulses": int(np.count_nonzero(pumps > release)),
        "transistor_dz_offset_start_ps": offset * 1e12,
        "transistor_dz_offset_final_ps": dz_offset(found["div"], found["replica"], sampling[-2]) * 1e12,
        "transistor_ref_duty_pct": duty * 100,
        "transistor_trk_period_drift_ps": drift * 1e12,
        "power_mw": power * 1e3,
        "transistor_loop_s": seconds,
        "transistor_run_s": seconds + open_s + start_s,
    } | held_ratio(offsets, held, amplitude, target) | pfd_error("transistor", t, waves, found, sampling, corner.vdd)


def read_offsets(path):
    """Sampled phase per cycle, in seconds, from a cycles file of this bench."""
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or "offset_ps" not in rows[0]:
        raise measure.MeasurementError(f"{path} holds no offset_ps column")
    return np.array([float(row["offset_ps"]) for row in rows]) * 1e-12


def model_agreement(folder, corner, codes, points, tank, figures, transistor):
    """Loop model from the start of each run, against the run; the worse gap is step_error_pct."""
    started = cpu()
    fit_models = agreement.measured_record(folder / "model_step", corner, os.environ.get("SIGNOFF_HEADER"),
                                           os.environ.get("SIGNOFF_NETLIST"), codes["band"], codes["amp"], points,
                                           tank["amplitude"], figures["settle_dz_offset_start_ps"] * 1e-12,
                                           tank["common"])
    fit_model = fit_models["transistor"]
    settle = read_offsets(folder / "cycles_settle.csv")
    gaps = {"settle": agreement.compare(fit_models["settle"], folder / "model_settle", codes,
                                        figures["settle_start_vctrl_v"], settle, settle[-1], 0.0,
                                        figures["settle_pump_pulses"])[0]}
    if transistor:
        gaps["transistor"] = agreement.compare(
            fit_model, folder / "model_transistor", codes, figures["transistor_start_vctrl_v"],
            read_offsets(folder / "cycles_transistor.csv"), 0.0, figures["transistor_phase_rate_mhz"] * 1e6,
            figures["transistor_pump_pulses"])[0]
    found = {f"{run}_step_error_pct": gap for run, gap in gaps.items()}
    return found | {"step_error_pct": max(gaps.values()),
                    "model_settle_c2_pf": vctrl_load.c2_at(fit_models["settle"], figures["settle_start_vctrl_v"]) * 1e12,
                    "model_transistor_c2_pf": vctrl_load.c2_at(fit_model, figures["settle_start_vctrl_v"]) * 1e12,
                    "model_gm_trim_ua_v": fit_model["gm_a_per_v"][codes["gm_trim"]] * 1e6,
                    "model_held_ratio": fit_model["held_ratio"], "model_step_cpu_s": cpu() - started}


def held_ratio(offsets, held, amplitude, frequency):
    """Slope of the held voltage over the sampled phase, as a share of the slope of vs at its crossing.
    Empty where the phase spans too little to fit."""
    if np.ptp(offsets) < 5e-12:
        return {}
    slope = np.polyfit(offsets, held, 1)[0]
    return {"transistor_held_ratio": float(-slope / (amplitude * 2 * np.pi * frequency))}


# ----------------------------------------------------------------------------
# PFD-only run
# ----------------------------------------------------------------------------

PFD_GROWTH = 5e-12            # rise of the peak PFD phase error from the first half of the run to the second
PFD_SAVED = ["up", "dn"]


def pfd_top():
    """The transistor top level in PFD-only mode, with the sampler's output current brought out.

    The loop deck ties the samp_en pin high, so the sampler's enable is tied to vss inside the top level
    instead. A 0 V source between the sampler's output and vctrl reads its current.
    """
    lines, found = [], 0
    for line in top_level({}).split("\n"):
        words = line.split()
        if words and words[0] == "XSMP":
            if words[5] != "samp_en" or words[-4] != "vctrl":
                raise spice.SimulationError("the sampler instance no longer takes samp_en and vctrl where the "
                                            "PFD-only run expects them")
            words[5], words[-4] = "vss", "vctrl_smp"
            line = " ".join(words) + "\nVSMP   vctrl_smp vctrl 0"
            found += 1
        lines.append(line)
    if found != 1:
        raise spice.SimulationError(f"the top level holds {found} sampler instances, not one")
    return "\n".join(lines)


def pfd_lock_point(crossings, rises, replica_lag):
    """Time after the trk fall, within one oscillator period, at which a detector rising crossing sits
    when div_c meets the PFD's delayed reference. The tap's lag behind the detector crossing is read
    from an oscillator-half run."""
    crossings, rises = np.asarray(crossings, dtype=float), np.asarray(rises, dtype=float)
    lags = [rise - crossings[crossings < rise][-1] for rise in rises if np.any(crossings < rise)]
    if not lags or crossings.size < 3:
        raise measure.MeasurementError("the oscillator half gave no divider edge after a detector crossing")
    period = float(np.median(np.diff(crossings)))
    return float((replica_lag - np.median(lags)) % period)


def following(events, edges):
    """The first event after each edge."""
    events = np.asarray(events, dtype=float)
    found = []
    for edge in edges:
        later = events[events > edge]
        if later.size == 0:
            raise measure.MeasurementError(f"no event follows the edge at {edge * 1e9:.3f} ns")
        found.append(later[0])
    return np.array(found)


def pfd_phases(references, divided):
    """The nearest div_c rise less each delayed reference edge, so that a late divider is positive."""
    references, divided = np.asarray(references, dtype=float), np.asarray(divided, dtype=float)
    if references.size == 0 or divided.size == 0:
        raise measure.MeasurementError("the PFD phase needs reference and divider edges")
    nearest = divided[np.argmin(np.abs(divided[None, :] - references[:, None]), axis=1)]
    return nearest - references


def pfd_growth(phases):
    """Peak magnitude of the phase error over the second half of the cycles less that over the first."""
    phases = np.abs(np.asarray(phases, dtype=float))
    if phases.size < 2 or not np.all(np.isfinite(phases)):
        raise measure.MeasurementError("the growth of the phase error needs two finite cycles")
    middle = phases.size // 2
    return float(np.max(phases[middle:]) - np.max(phases[:middle]))


def per_cycle(events, edges):
    """Events inside each cycle from one edge to the next."""
    if len(edges) < 2:
        raise measure.MeasurementError("counting per cycle needs two edges")
    return np.histogram(np.asarray(events, dtype=float), bins=np.asarray(edges, dtype=float))[0]


def high_times(t, v, level, edges):
    """Time that v spends above level in each cycle from one edge to the next, on a linear interpolation
    of the simulator's points."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    rises, falls = measure.crossings(t, v, level), measure.crossings(t, v, level, rising=False)
    times = []
    for start, stop in zip(edges[:-1], edges[1:]):
        if start < t[0] or stop > t[-1]:
            raise measure.MeasurementError("a cycle lies outside the waveform")
        moments = np.concatenate([[start], rises[(rises > start) & (rises < stop)],
                                  falls[(falls > start) & (falls < stop)], [stop]])
        moments.sort()
        middles = (moments[:-1] + moments[1:]) / 2
        high = np.interp(middles, t, v) > level
        times.append(float(np.sum(np.diff(moments)[high])))
    return np.array(times)


def cycle_ripple(t, v, edges, span):
    """Peak-to-peak of v in each cycle, with v averaged over the span before each point, so a ripple whose
    period divides span drops out."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape or not np.all(np.isfinite(v)) or span <= 0:
        raise measure.MeasurementError("the ripple needs a finite waveform and a positive span")
    if edges[0] - span < t[0] or edges[-1] > t[-1]:
        raise measure.MeasurementError("a cycle and its span lie outside the waveform")
    area = np.concatenate([[0.0], np.cumsum((v[1:] + v[:-1]) * np.diff(t) / 2)])
    ripple = []
    for start, stop in zip(edges[:-1], edges[1:]):
        points = np.concatenate([[start], t[(t > start) & (t < stop)], [stop]])
        mean = (np.interp(points, t, area) - np.interp(points - span, t, area)) / span
        ripple.append(float(np.ptp(mean)))
    return np.array(ripple)


def off_current(t, current, volts, start, stop):
    """Mean current that a source drives into the node volts over [start, stop], less the part that its own
    capacitance gives up as volts moves (-C dv/dt), and that capacitance. start and stop should sit at the
    same phase of any ripple on volts.

    The capacitance comes from a fit of the current against the rate of change of volts, which carries
    the oscillator's ripple at vctrl, so it is well defined even where vctrl barely drifts.
    """
    t, current, volts = (np.asarray(values, dtype=float) for values in (t, current, volts))
    if t.ndim != 1 or not t.shape == current.shape == volts.shape or not np.all(np.isfinite(current)) \
            or not np.all(np.isfinite(volts)) or np.any(np.diff(t) <= 0):
        raise measure.MeasurementError("the current and vctrl must be finite waveforms on one rising time axis")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasurementError("the current window holds too few points")
    slope = np.gradient(volts, t)[inside]
    weights = np.sqrt(np.gradient(t)[inside])
    (coefficient, _), *_ = np.linalg.lstsq(np.column_stack([slope, np.ones_like(slope)]) * weights[:, None],
                                           current[inside] * weights, rcond=None)
    charge = measure.window_mean(t, current, start, stop) * (stop - start)
    moved = np.interp(stop, t, volts) - np.interp(start, t, volts)
    return float((charge - coefficient * moved) / (stop - start)), -float(coefficient)


def pfd_run(folder, corner, fits, codes, guess, slope, cycle_count, replica):
    """Every block on transistors in PFD-only mode (sampler off, pump on, dead zone off), started as the
    run on transistors alone of locked mode and judged by the PFD's own phase error."""
    if not replica:
        raise measure.MeasurementError("the PFD-only run needs the transistor PFD with its replica path")
    started = cpu()

    # Reference path timing
    # The trk lag and the replica lag come from the loop with the fitted oscillator and prescaler over
    # the settling run's pre-roll, the run with which the settling run begins. The settling run itself
    # is not needed.
    settle = PRE_ROLL["settle"]
    timing, _ = run_loop(folder, "pfd_timing", corner, fits, codes, 0.0, guess, settle + WINDOW, None, replica)
    opened = edges(timing, corner.vdd, replica)
    lag, replica_lag = reference_lag(opened["trk"], settle - WINDOW), opened["replica"]

    # Oscillator half
    codes = dict(codes, dz_en=0)
    gates, _, _ = varactor_bias(folder, corner, codes, guess)
    runs, _, slope = open_runs(folder, corner, codes, guess, slope, gates)
    last = runs[-1]
    half = last["waves"]

    # Whole loop from the aligned start
    # With the sampler off the start is placed TRANSISTOR_PHASE from the PFD's own lock point, where the
    # locked run takes the sampler's lock point from the settling run. The detector half starts from its
    # operating point with the sampler on, and the sampler's enable falls at t = 0 while vctrl is still held.
    delay = pfd_lock_point(measure.crossings(half["time"], half["vs_p"] - half["vs_n"]),
                           measure.crossings(half["time"], half["div_c"], corner.vdd / 2), replica_lag)
    _, detector = operating_point(folder, corner, {}, codes, last["preset"])
    start, ref_delay, offset, first_edge, moment = aligned_start(last, detector, corner.vdd, lag, replica_lag,
                                                                 delay + TRANSISTOR_PHASE)
    start["xtop.vctrl_smp"] = start["vctrl"]
    release = first_edge - design.RELEASE_LEAD
    stop = first_edge + cycle_count * PERIOD + 0.6e-9
    labels = loop_probes(replica) + probes(PFD_SAVED)[:len(PFD_SAVED)] + [("i_sampler", "i(v.xtop.vsmp)")]
    waves, before_f, shift = corrected_run(folder, corner, codes, ref_delay, last["preset"], start, release, stop,
                                           slope, labels, top=pfd_top())

    # Cycles
    t, level = waves["time"], corner.vdd / 2
    found = edges(waves, corner.vdd, replica)
    sampling, counts, _ = cycles(found, first_edge, design.N, delay)
    phases = pfd_phases(following(measure.crossings(t, waves["ref_rep"], level), sampling[:-1]), found["div"])
    ripple = cycle_ripple(t, waves["vctrl"], sampling, SPAN)
    acts = per_cycle(measure.crossings(t, waves["pump_act"], level), sampling)
    ups, downs = (per_cycle(measure.crossings(t, waves[name], level), sampling) for name in PFD_SAVED)
    up_widths, down_widths = (high_times(t, waves[name], level, sampling) for name in PFD_SAVED)
    detector_edges = found["detector"]
    window = (detector_edges[detector_edges >= sampling[0]][0], detector_edges[detector_edges <= sampling[-1]][-1])
    current, capacitance = off_current(t, waves["i_sampler"], waves["vctrl"], *window)
    duty, drift = start_state(found, release, first_edge + 3.5 * PERIOD)
    vctrl_at = np.interp(sampling[:-1], t, waves["vctrl"])
    write_cycles(folder / "cycles_pfd.csv",
                 [[cycle, f"{edge * 1e9:.4f}", count, f"{phase * 1e12:.3f}", f"{volts:.6f}", f"{size * 1e3:.4f}",
                   up, down, f"{up_width * 1e12:.2f}", f"{down_width * 1e12:.2f}", act]
                  for cycle, (edge, count, phase, volts, size, up, down, up_width, down_width, act)
                  in enumerate(zip(sampling, counts, phases, vctrl_at, ripple, ups, downs, up_widths, down_widths,
                                   acts))],
                 ["cycle", "time_ns", "count", "pfd_phase_ps", "vctrl_v", "ripple_mv", "up_pulses", "dn_pulses",
                  "up_ps", "dn_ps", "pump_act_pulses"])
    growth = pfd_growth(phases)
    peak = float(np.max(np.abs(phases)))
    return {
        "pfd_cycles_run": len(counts),
        "pfd_count_errors": int(np.count_nonzero(counts != design.N)),
        "pfd_start_phase_ps": phases[0] * 1e12,
        "pfd_final_phase_ps": phases[-1] * 1e12,
        "pfd_peak_phase_ps": peak * 1e12,
        "pfd_phase_growth_ps": growth * 1e12,
        "pfd_holds": int(np.all(counts == design.N) and peak < LIMIT and growth <= PFD_GROWTH),
        "pfd_vctrl_ripple_mv": float(np.max(ripple)) * 1e3,
        "pfd_vctrl_ripple_median_mv": float(np.median(ripple)) * 1e3,
        "pfd_pump_act_pulses": int(np.sum(acts)),
        "pfd_pump_act_most_per_cycle": int(np.max(acts)),
        "pfd_up_pulses_per_cycle": float(np.mean(ups)),
        "pfd_dn_pulses_per_cycle": float(np.mean(downs)),
        "pfd_up_width_ps": float(np.median(up_widths)) * 1e12,
        "pfd_dn_width_ps": float(np.median(down_widths)) * 1e12,
        "pfd_sampler_current_na": current * 1e9,
        "pfd_sampler_output_ff": capacitance * 1e15,
        "pfd_lock_point_ps": delay * 1e12,
        "pfd_trk_lag_ps": lag * 1e12,
        "pfd_replica_lag_ps": replica_lag * 1e12,
        "pfd_start_offset_ps": -offset * 1e12,
        "pfd_start_vctrl_v": last["preset"] + shift,
        "pfd_final_vctrl_v": float(np.interp(sampling[-1], t, waves["vctrl"])),
        "pfd_open_offset_mhz": (last["frequency"] - design.N * design.F_REF) / 1e6,
        "pfd_preroll_offset_mhz": (before_f - design.N * design.F_REF) / 1e6,
        "pfd_preset_step_mv": shift * 1e3,
        "pfd_snapshot_ns": moment * 1e9,
        "pfd_ref_duty_pct": duty * 100,
        "pfd_trk_period_drift_ps": drift * 1e12,
        "pfd_run_s": cpu() - started,
    }


PFD_TABLE = (("pfd_counts", "PFD-only run", "pfd_count_errors", "cycles"),
             ("phase error, start", "PFD-only run", "pfd_start_phase_ps", "ps"),
             ("phase error, end", "PFD-only run", "pfd_final_phase_ps", "ps"),
             ("phase error, peak", "PFD-only run", "pfd_peak_phase_ps", "ps"),
             ("phase error growth", "PFD-only run", "pfd_phase_growth_ps", "ps"),
             ("vctrl ripple", "PFD-only run", "pfd_vctrl_ripple_mv", "mV"),
             ("pump_act pulses", "PFD-only run", "pfd_pump_act_pulses", "pulses"),
             ("sampler current", "PFD-only run", "pfd_sampler_current_na", "nA"),
             ("lock held", "PFD-only run", "pfd_holds", ""),
             ("CPU", "whole bench", "bench_cpu_min", "min"))


def pfd_bench(folder, corner, fits, codes, shape, figures, cycle_count, replica):
    """The PFD-only run after the oscillator measurement; prints its figures and table, and returns 1 when
    the start was unsettled or the loop did not hold lock."""
    figures |= pfd_run(folder, corner, fits, codes, shape["lock"], shape["slope"], cycle_count, replica)
    stage("PFD-only run", f"{cycle_count} cycles, held {figures['pfd_holds']}")
    figures["bench_cpu_min"] = cpu() / 60
    print_figures(figures)
    print_table(figures, PFD_TABLE)
    duty, drift = figures["pfd_ref_duty_pct"], figures["pfd_trk_period_drift_ps"]
    if not START_DUTY[0] <= duty <= START_DUTY[1] or not drift <= START_DRIFT * 1e12:
        print(f"error: the reference path had not settled at the start of the PFD-only run (ref_ck duty "
              f"{duty:.2f}%, trk period off by {drift:.2f} ps)", file=sys.stderr)
        return 1
    if not figures["pfd_holds"]:
        print("error: the PFD-only run did not hold lock (a cycle miscounted, the phase error passed "
              f"{LIMIT * 1e12:g} ps or grew by more than {PFD_GROWTH * 1e12:g} ps)", file=sys.stderr)
        return 1
    return 0


def handover_bench(folder, corner, fits, codes, shape, figures, args, replica):
    """The hand-over runs after the oscillator measurement; prints their figures and returns 1 when a run
    was not handed over."""
    missed = []
    for volts in (float(value) for value in args.lock_volts.split(",")):
        found = handover_run(folder, corner, fits, codes, shape, volts, args.handover_cycles, args.arm_cycle,
                             replica)
        figures |= found
        name = f"handover_{volts * 1000:.0f}mv"
        stage("hand-over run", f"{volts:.2f} V, near held {found[name + '_near_held_cycles']}")
        if not found[f"{name}_handed_over"]:
            missed.append(f"{volts:.2f} V")
    figures["bench_cpu_min"] = cpu() / 60
    print_figures(figures)
    if missed:
        print(f"error: no hand-over at {', '.join(missed)} (near held fewer than {HANDOVER_NEAR} cycles before "
              f"the dead zone was armed, pump_act after it or a miscounted cycle)", file=sys.stderr)
        return 1
    return 0


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

TABLE = (("lock_typical", "settling run", "held_cycles", "cycles"),
         ("lock_transistor_typical", "transistor run", "transistor_good_cycles", "cycles"),
         ("power", "transistor run", "power_mw", "mW"),
         ("PFD error in lock", "settling run", "settle_pfd_error_ps", "ps"),
         ("PFD error in lock", "transistor run", "transistor_pfd_error_ps", "ps"),
         ("model_agreement", "model from both starts", "step_error_pct", "%"),
         ("lock voltage", "oscillator curve", "fit_lock_vctrl_v", "V"),
         ("Kvco at lock", "oscillator curve", "fit_kvco_lock_mhz_v", "MHz/V"),
         ("Kvco count step", "logic's count pair", "kvco_step", "counts"),
         ("CPU", "whole bench", "bench_cpu_min", "min"))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def print_table(figures, rows=TABLE):
    """The bench's main figures in one table, after the name = number lines."""
    print("", flush=True)
    print(f"{'row':<24} {'run':<24} {'figure':<22} {'value':>10}  unit")
    for row, run, name, unit in rows:
        value = figures.get(name)
        text = "missing" if value is None else f"{value:.4g}" if isinstance(value, float) else str(value)
        print(f"{row:<24} {run:<24} {name:<22} {text:>10}  {unit}")
    sys.stdout.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock bench: settling and transistor runs at N = 25")
    parser.add_argument("--settle-cycles", type=int, default=60)
    parser.add_argument("--transistor-cycles", type=int, default=10)
    parser.add_argument("--fitted", default="vco,prescaler",
                        help="stand-ins of the settling run, by cell name, or 'all'")
    parser.add_argument("--skip-transistor", action="store_true", help="settling run only")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--mode", choices=("locked", "pfd", "handover"), default="locked",
                        help="pfd: the oscillator measurement, then a run on transistors alone in PFD-only mode; "
                             "handover: combined mode on the settling run's deck until the dead zone is armed")
    parser.add_argument("--lock-volts", default=f"{design.V_LOW},{design.V_HIGH}",
                        help="handover: lock voltages of the runs, with commas between them")
    parser.add_argument("--handover-cycles", type=int, default=80)
    parser.add_argument("--arm-cycle", type=int, default=54)
    args = parser.parse_args(argv)
    standins = {cell for cell in design.CELLS if (ROOT / "model/behavioural" / f"{cell}.spice").is_file()}
    fitted = standins if args.fitted == "all" else {name for name in args.fitted.split(",") if name}
    if fitted - standins or not {"vco", "prescaler"} <= fitted:
        parser.error(f"the settling run fits the vco and prescaler, from stand-ins of {', '.join(sorted(standins))}")
    corner = spice.Corner.from_environment()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/lock" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    target = design.N * design.F_REF
    replica = "ref_rep" in pfd_text() and "pfd_dz" not in fitted
    started = time.time()

    # Oscillator and prescaler at this corner
    stage("start", f"{corner}")
    band, centres = choose_band(folder, corner, target)
    stage("band search", f"band {band} of {len(centres)} counted")
    guess = design.V_MID + (target - centres[band]) / GUESS_SLOPE
    points, tap_points, tank, divider = curve(folder, corner, band, guess)
    stage("oscillator curve", f"band {band}, {len(points) + len(tap_points)} plateaus")
    shape = fit(points, target)
    codes = dict(design.PRESET, band=band)
    measured_s = cpu()

    # Settling run
    fits = {"vco": dict(fbase=shape["fbase"], fstep=0, kvco=shape["kvco"], kvco2=shape["kvco2"], vmid=shape["vmid"],
                        vcm=tank["common"], amplitude=tank["amplitude"], amp_code=codes["amp"], vnom=corner.vdd),
            "prescaler": dict(period=divider["period"], tcq=divider["tcq"], tdead=divider["tdead"],
                              tedge=divider["tedge"])}
    fits |= {cell: {} for cell in fitted - {"vco", "prescaler"}}
    logic = logic_trims(dict(zip(WALK_TAPS, tap_points)))
    codes["gm_trim"], codes["cp_trim"] = logic["gm_trim"], logic["cp_trim"]
    figures = {"band_code": band, "amp_code": codes["amp"], "gm_trim_code": codes["gm_trim"],
               "cp_trim_code": codes["cp_trim"], "fit_lock_vctrl_v": shape["lock"],
               "fit_kvco_lock_mhz_v": shape["slope"] / 1e6, "fit_amplitude_v": tank["amplitude"],
               "fit_common_mode_v": tank["common"], "fit_tap_lag_ps": divider["tcq"] * 1e12,
               "fit_tap_step_ps": divider["tdead"] * 1e12, "measure_s": measured_s,
               "kvco_step": logic["step"], "kvco_step_taps": logic["distance"], "kvco_low_tap": logic["low_tap"],
               "lock_index": logic["index"]}
    figures |= {f"kvco_count_tap{tap}": count for tap, count in sorted(logic["counts"].items())}
    stage("trims", f"gm_trim {codes['gm_trim']}, cp_trim {codes['cp_trim']}")
    if args.mode == "pfd":
        return pfd_bench(folder, corner, fits, codes, shape, figures, args.transistor_cycles, replica)
    if args.mode == "handover":
        return handover_bench(folder, corner, fits, codes, shape, figures, args, replica)
    figures |= settling_run(folder, corner, fits, codes, shape["lock"], args.settle_cycles, replica)
    stage("settling run", f"{args.settle_cycles} cycles, held {figures.get('held_cycles', '?')}")

    # Transistor run
    if not args.skip_transistor:
        figures |= transistor_run(folder, corner, codes, shape["lock"], shape["slope"], args.transistor_cycles,
                                  replica, figures["settle_final_phase_ps"] * 1e-12,
                                  figures["settle_trk_lag_ps"] * 1e-12, figures["settle_replica_lag_ps"] * 1e-12)
        stage("transistor run", f"{args.transistor_cycles} cycles, good {figures.get('transistor_good_cycles', '?')}")
    # Loop model from the same starts
    merged = {}
    for volts, found in points + tap_points:
        merged.setdefault(round(volts, 3), found)
    figures |= model_agreement(folder, corner, codes, list(merged.items()), tank, figures, not args.skip_transistor)
    stage("model comparison", f"step_error_pct {figures.get('step_error_pct', float('nan')):.3g}")
    figures["bench_cpu_min"] = cpu() / 60
    figures["bench_s"] = time.time() - started

    with open(folder / "bands.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["band", "vctrl_v", "f_ghz"])
        table.writerows([code, design.V_MID, f"{found / 1e9:.6f}"] for code, found in sorted(centres.items()))
        table.writerows([band, f"{volts:.4f}", f"{found / 1e9:.6f}"] for volts, found in points)
    (folder / "fit.json").write_text(json.dumps({"fits": fits, "codes": codes, "shape": shape}, indent=2))
    print_figures(figures)
    print_table(figures)
    if runs := unsettled(figures):
        print(f"error: the reference path had not settled at the start of {', '.join(runs)} (ref_ck duty "
              f"outside {START_DUTY[0]:g} to {START_DUTY[1]:g}% or a trk period off by more than "
              f"{START_DRIFT * 1e12:g} ps)", file=sys.stderr)
        return 1
    if figures.get("transistor_start_sign_ok") == 0:
        print(f"error: the run on transistors alone started {figures['transistor_start_phase_ps']:.1f} ps from "
              f"the lock point but held {figures['transistor_start_held_mv']:.1f} mV, of the wrong sign",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, block_fit.FitError, loop.LoopError, model.FitError,
            noise.NoiseError, agreement.AgreementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
