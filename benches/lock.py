#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lock.py   Whole-loop lock run at N = 25
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import osc as oscillator
from dentil import design, measure, spice

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE = 5e-12
PHASE_ERROR = 50e-12
SETTLE = 100e-9
WINDOW = 15e-9
SAVED = ["osc_p", "osc_n", "vs_p", "vs_n", "trk", "ref_ck", "div_c", "div_e", "div_l", "pump_act", "near", "vctrl"]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def netlist(behavioural):
    """Include lines for every block: signoff's netlist, or the project's files with some blocks behavioural."""
    lines = []
    if os.environ.get("SIGNOFF_NETLIST") and not behavioural:
        lines.append(f'.include "{os.environ["SIGNOFF_NETLIST"]}"')
    else:
        cells = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
        lines.append(f'.include "{cells}"')
        for cell in design.CELLS:
            folder = "model/behavioural" if cell in behavioural else "circuits"
            path = ROOT / folder / f"{cell}.spice"
            if cell in behavioural and not path.is_file():
                continue
            lines.append(f'.include "{path}"')
    lines.append(f'.include "{ROOT / "circuits/dentil.spice"}"')
    return "\n".join(lines)


PORTS = {"vctrl", "pump_act", "near"}
PROBES = [(node, f"v({node})" if node in PORTS else f"v(xtop.{node})") for node in SAVED] + [
    ("vdd", "v(vdd)"), ("i_vdd", "i(VDD)"), ("i_vdd_osc", "i(VDDOSC)")]


def deck(corner, behavioural, codes, ref_delay, vctrl, stop, release=None):
    """The loop with vctrl held at its preset by a bench switch, released at release (never if None)."""
    controls = design.control_levels(codes)
    sources = "\n".join(f"V{name.upper():<9} {name}_drive 0 {{{level}*vdd}}\nR{name.upper():<9} {name}_drive {name} 1k"
                        for name, level in controls.items())
    hold = "1" if release is None else f"PWL(0 1 {release:.6e} 1 {release + 20e-12:.6e} 0)"
    kick = design.TANK_COMMON_MODE
    if "vco" in behavioural:
        start = "v(xtop.xvco.phase)=0"
    else:
        start = f"v(xtop.osc_p)={kick + 0.01:.3f} v(xtop.osc_n)={kick - 0.01:.3f}"
    probes = " ".join(expression for _, expression in PROBES)
    return f"""Dentil loop at N = {design.N}
{spice.header(corner)}
.options method=trap
{netlist(behavioural)}

* The first Newton pass can overflow a cosh in the varactor model, so the operating point goes
* straight to gmin stepping.
.options noopiter

* Supplies and reference
VDD     vdd     0  {{vdd}}
VDDOSC  vdd_osc 0  {{vdd}}
VREF    ref_src 0  SIN(0 {design.REF_AMPLITUDE} {design.F_REF:g} {ref_delay:.6e} 0 180)
RREF    ref_src ref_in 50

* Register levels
{sources}

* Preset of vctrl, released before the first counted reference edge
VPRESET preset 0 {vctrl:.6f}
VHOLD   hold   0 {hold}
SPRESET preset vctrl hold 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e14

XTOP ref_in out_p out_n vctrl en dz_en cal_en band0 band1 band2 amp0 amp1 amp2 amp3
+ gm_trim0 gm_trim1 gm_trim2 gm_trim3 gm_trim4 cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_trim4
+ p0 p1 p2 p3 vcal0 vcal1 vcal2 amp_hi pump_act near vdd vdd_osc 0 dentil

* Output load
RLOAD  out_p out_n 100
CLP    out_p 0 200f
CLN    out_n 0 200f

* Oscillator start: a small differential step on the tank
.ic {start}
.save {probes}
.tran 2p {stop:.6e} 0 {design.MAX_STEP:g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt {probes}
.endc
.end
"""


def simulate(folder, name, text, minutes):
    started = time.time()
    spice.run(text, folder / name, name, minutes=minutes)
    columns = spice.columns(folder / name / "waves.txt", 1 + len(PROBES))
    waves = {"time": columns[0]} | {label: columns[index + 1] for index, (label, _) in enumerate(PROBES)}
    return waves, time.time() - started


# ----------------------------------------------------------------------------
# Open-loop search: band, lock voltage, slope and alignment
# ----------------------------------------------------------------------------

def open_loop(folder, corner, behavioural, codes, vctrl, tag):
    text = deck(corner, behavioural, codes, 0.0, vctrl, SETTLE + WINDOW)
    waves, _ = simulate(folder, f"open_{tag}", text, 10)
    differential = waves["osc_p"] - waves["osc_n"]
    return measure.frequency(waves["time"], differential, start=SETTLE), waves


def lock_voltage(points, target):
    """Lock voltage and slope from a quadratic through (vctrl, f) points, or None if outside the range."""
    curve = np.polyfit([volts for volts, _ in points], [found for _, found in points], 2)
    roots = [root.real for root in np.roots(curve - np.array([0, 0, target])) if abs(root.imag) < 1e-9]
    inside = [root for root in roots if design.V_TUNE[0] <= root <= design.V_TUNE[-1]]
    if not inside:
        return None
    lock = min(inside, key=lambda root: abs(root - design.V_MID))
    return lock, 2 * curve[0] * lock + curve[1]


def band_points(folder, corner, behavioural):
    """Frequency of every band at the tuning points: the oscillator bench's deck for a transistor oscillator,
    the whole loop opened for a stand-in."""
    if "vco" not in behavioural:
        def sweep(name, pairs):
            runs = [(f"b{band}_{volts:.2f}", band, volts, 0.0) for band, volts in pairs]
            spice.run(oscillator.deck(corner, runs), folder / name, name, minutes=15)
            return {(band, volts): oscillator.read(folder / name, tag)["f"] for tag, band, volts, _ in runs}

        middle = sweep("bands_mid", [(band, design.V_MID) for band in range(8)])
        nearest = sorted(range(8), key=lambda band: abs(middle[(band, design.V_MID)] - design.N * design.F_REF))[:2]
        ends = sweep("bands_ends", [(band, volts) for band in nearest for volts in (design.V_LOW, design.V_HIGH)])
        found = middle | ends
        return {band: [(volts, found[(band, volts)]) for volts in design.V_TUNE] for band in nearest}
    # The stand-in oscillator is an ideal source, so its curves are taken with every block a stand-in
    found = {}
    for band in range(8):
        codes = dict(design.PRESET, band=band)
        found[band] = [(volts, open_loop(folder, corner, set(design.CELLS), codes, volts, f"b{band}_{volts:.2f}")[0])
                       for volts in design.V_TUNE]
    return found


def search(folder, corner, behavioural, target):
    """The band whose lock voltage lies nearest mid-range, as the calibration will choose it."""
    points = band_points(folder, corner, behavioural)
    choices = [(abs(result[0] - design.V_MID), band, *result) for band in points
               if (result := lock_voltage(points[band], target))]
    if not choices:
        raise measure.MeasurementError(f"no band brackets {target / 1e9:.4f} GHz between 0.3 and 1.5 V")
    _, band, lock, slope = min(choices)
    return band, lock, slope, points


def settle(folder, corner, behavioural, band, lock, slope, target):
    """Secant steps with the oscillator bench's deck, measured after the varactor bias has settled."""
    if "vco" in behavioural:
        return lock
    points = []
    for step in range(3):
        tag = f"settle{step}"
        spice.run(oscillator.deck(corner, [(tag, band, lock, 0.0)], start=SETTLE, stop=SETTLE + 10.5e-9),
                  folder / tag, tag, minutes=20)
        points.append((lock, oscillator.read(folder / tag, tag, start=SETTLE)["f"]))
        if abs(points[-1][1] - target) < 0.3e6:
            break
        if len(points) > 1:
            (v0, f0), (v1, f1) = points[-2:]
            slope = (f1 - f0) / (v1 - v0)
        lock -= (points[-1][1] - target) / slope
    return lock


def refine(folder, corner, behavioural, codes, lock, slope, target):
    """Secant steps on the forced vctrl of the whole loop, opened, until the oscillator sits within 0.5 MHz of
    the target. After three runs the closest one is taken, and the start state printed shows its error."""
    runs = []
    for step in range(3):
        found, waves = open_loop(folder, corner, behavioural, codes, lock, f"refine{step}")
        runs.append((abs(found - target), lock, found, waves))
        if abs(found - target) < 0.5e6:
            break
        if len(runs) > 1:
            slope = (runs[-1][2] - runs[-2][2]) / (runs[-1][1] - runs[-2][1])
        lock -= (found - target) / slope
    _, lock, found, waves = min(runs, key=lambda run: run[0])
    return lock, found, waves


def alignment(waves, vdd):
    """Reference delay that puts the sampling instant PHASE_ERROR ahead of a detector zero crossing.

    The sine starts at its mean and falls at once, so that the AC-coupled input carries no charge at t = 0
    and the first reference fall comes before the divider's late tap. Returns the delay,
    the expected dead-zone offset (trk fall less div_c rise; the PFD takes trk) and the first counted sampling instant.
    """
    t = waves["time"]
    half = vdd / 2
    period = 1 / design.F_REF
    settled = t[-1] - WINDOW

    def delay_after_source(edges):
        edges = edges[edges > settled]
        return float(np.median(edges - np.floor(edges / period) * period))

    trk_delay = delay_after_source(measure.crossings(t, waves["trk"], half, rising=False))
    zero_crossings = measure.crossings(t, waves["vs_p"] - waves["vs_n"])
    div_rises = measure.crossings(t, waves["div_c"], half)
    candidates = zero_crossings[(zero_crossings > SETTLE) & (zero_crossings < SETTLE + WINDOW - 2e-9)]
    best = None
    for crossing in candidates:
        sample = crossing - PHASE_ERROR
        offset = sample - div_rises[np.argmin(np.abs(div_rises - sample))]
        if best is None or abs(offset) < abs(best[1]):
            best = (sample, offset)
    sample, offset = best
    delay = (sample - trk_delay) % period
    return delay, offset, sample


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole-loop lock run at N = 25")
    parser.add_argument("--behavioural", default="", help="blocks run as behavioural stand-ins, by cell name, or 'all'")
    parser.add_argument("--cycles", type=int, default=100)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    behavioural = set(design.CELLS) if args.behavioural == "all" else {name for name in args.behavioural.split(",") if name}
    unknown = behavioural - set(design.CELLS)
    if unknown:
        parser.error(f"unknown blocks: {', '.join(sorted(unknown))}")
    corner = spice.Corner.from_environment()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/lock" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    target = design.N * design.F_REF
    started = time.time()

    band, lock, slope, points = search(folder, corner, behavioural, target)
    codes = dict(design.PRESET, band=band)
    lock = settle(folder, corner, behavioural, band, lock, slope, target)
    lock, preset_f, waves = refine(folder, corner, behavioural, codes, lock, slope, target)
    amplitude = float(np.percentile(np.abs(waves["vs_p"] - waves["vs_n"])[waves["time"] > SETTLE], 99.5))
    codes["gm_trim"], codes["cp_trim"] = design.trim_codes(slope, amplitude)
    ref_delay, offset, first_edge = alignment(waves, corner.vdd)

    # Closed loop from the preset state
    release = first_edge - design.RELEASE_LEAD
    stop = first_edge + args.cycles / design.F_REF + 0.5e-9
    loop, seconds = simulate(folder, "closed", deck(corner, behavioural, codes, ref_delay, lock, stop, release), 90)
    t = loop["time"]
    half = corner.vdd / 2
    sampling = measure.crossings(t, loop["trk"], half, rising=False)
    sampling = sampling[sampling >= first_edge - 1e-10]
    oscillator = measure.crossings(t, loop["osc_p"] - loop["osc_n"])
    detector = measure.crossings(t, loop["vs_p"] - loop["vs_n"])
    counts, _ = measure.cycle_phases(sampling, oscillator, design.N)
    _, offsets = measure.cycle_phases(sampling, detector, design.N)
    held = measure.held_cycles(counts, offsets, design.N, TOLERANCE)
    tail = t >= t[-1] - 10 / design.F_REF
    power = measure.average_power(t[tail], [(loop["vdd"][tail], -loop["i_vdd"][tail]),
                                            (loop["vdd"][tail], -loop["i_vdd_osc"][tail])])
    pump = measure.crossings(t, loop["pump_act"], half)
    pump = pump[pump > release]
    div_rises = measure.crossings(t, loop["div_c"], half)
    final_offset = sampling[-1] - div_rises[np.argmin(np.abs(div_rises - sampling[-1]))]
    vctrl_at = np.interp(sampling, t, loop["vctrl"])

    with open(folder / "cycles.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["cycle", "time_ns", "count", "offset_ps", "vctrl_v"])
        for cycle, (edge, count, offset_s, volts) in enumerate(zip(sampling, counts, offsets, vctrl_at)):
            table.writerow([cycle, f"{edge * 1e9:.4f}", count, f"{offset_s * 1e12:.3f}", f"{volts:.6f}"])
    with open(folder / "bands.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["band", "vctrl_v", "f_ghz"])
        table.writerows([code, volts, f"{found / 1e9:.6f}"] for code in points for volts, found in points[code])

    figures = {
        "held_cycles": held,
        "cycles_run": len(counts),
        "power_mw": power * 1e3,
        "band_code": band,
        "amp_code": codes["amp"],
        "gm_trim_code": codes["gm_trim"],
        "cp_trim_code": codes["cp_trim"],
        "start_vctrl_v": lock,
        "start_offset_mhz": (preset_f - target) / 1e6,
        "final_vctrl_v": float(vctrl_at[-1]),
        "start_phase_ps": offsets[0] * 1e12,
        "final_phase_ps": offsets[-1] * 1e12,
        "kvco_lock_mhz_v": slope / 1e6,
        "amplitude_vs_v": amplitude,
        "dz_offset_start_ps": offset * 1e12,
        "dz_offset_final_ps": final_offset * 1e12,
        "pump_pulses": len(pump),
        "closed_run_s": seconds,
        "bench_s": time.time() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
