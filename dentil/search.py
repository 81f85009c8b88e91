# ----------------------------------------------------------------------------
# search.py   Amplitude search on the transistor top level
# ----------------------------------------------------------------------------

"""The logic's successive-approximation search of the amplitude code, run on the transistor oscillator,
isolation buffer, idle sampler and peak comparator of the top level.

During the search the loop filter's calibration path holds vctrl at a vcal tap, samp_en and pump_en are
low and the prescaler divides by 16, as the start-up sequence leaves them. Each code is a fresh start of
the oscillator, and amp_hi is read at the end of the run, where the logic samples it after 16 reference
cycles of the same code.
"""

import resource
from pathlib import Path

import numpy as np

from dentil import design, loop, measure, oscillator, spice, trim
from dentil import start as loop_start
from dentil.decks import top_instance, transistor_cells

ROOT = Path(__file__).resolve().parent.parent

KEEP        = ("XVCO", "XISO", "XSMP", "XDIV", "XOUT", "XBIAS", "XLF")
HELD        = {"trk": 0.0, "gm_en": 0.0}
FIRST_CODE  = 8
BITS        = (3, 2, 1, 0)
STOP        = 40e-9
READ        = (30e-9, 38e-9)      # window of the amplitude readings
DECIDE      = 1e-9                # amp_hi is averaged over the last nanosecond
UNDECIDED   = (0.1, 0.9)          # amp_hi between these shares of vdd_osc is no decision
LATE_STOP   = 60e-9               # a trial whose decision is still moving at STOP is run again this long
LATE_READ   = (50e-9, 58e-9)
HELD_STOP   = 30e-9               # swing at the lock voltage, which needs no comparator decision
HELD_READ   = (20e-9, 29e-9)
PRESETS     = {"gm_trim": 14, "cp_trim": 16, "dz_en": 0, "cal_en": 1, "en": 1}
RATIO       = trim.COUNT_RATIO    # the prescaler divides by 16 while the logic calibrates
RATIOS      = (24, 25)
KICK        = oscillator.KICK


class SearchError(measure.MeasurementError):
    """The search could not be run or read."""


# ----------------------------------------------------------------------------
# Successive approximation
# ----------------------------------------------------------------------------

def successive(reading):
    """The code that the logic's search ends on, and every reading made on the way.

    reading(code) returns a dict with 'high', the comparator's decision at that code. The search starts
    at code 8 and clears each bit whose trial reads high. The final code was read unless every trial was
    high, in which case it is 0.
    """
    code, readings = FIRST_CODE, {}
    for bit in BITS:
        readings[code] = reading(code)
        if readings[code]["high"]:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code, readings


def trip(readings, key="sensed"):
    """Swing (key) midway between the largest with amp_hi low and the smallest with it high, or None."""
    low = [r[key] for r in readings.values() if not r["high"]]
    high = [r[key] for r in readings.values() if r["high"]]
    if not low or not high:
        return None
    return (max(low) + min(high)) / 2


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def top_text():
    """The top level's subcircuit, cut to the instances that run during the search, with the sampler's
    clocks held low in place of the pulse generator that the cut leaves out."""
    top, _ = loop_start.half((ROOT / "circuits/dentil.spice").read_text(), KEEP, HELD)
    return top


def deck(corner, band, code, tap=trim.START_TAP, vctrl=None, stop=STOP, read=READ, head=None, cells=None):
    """One run of the oscillator at an amplitude code, with vctrl at a vcal tap through the calibration
    path, or held at vctrl when it is given. head and cells are the model and cell lines, by default
    signoff's or the project's own."""
    codes = dict(PRESETS, band=band, amp=code, vcal=tap)
    hold = ""
    if vctrl is not None:
        codes["cal_en"] = 0
        hold = (f"* vctrl held at {vctrl:.4f} V\n"
                f"VCTRL  vctrl_drive 0 {vctrl:.6f}\nRCTRL  vctrl_drive vctrl 1k")
    levels = design.control_levels(codes, RATIO)
    levels |= {"samp_en": 0, "pump_en": 0}
    sources = "\n".join(f"V{name.upper():<9} {name}_drive 0 {{{level}*vdd}}\n"
                        f"R{name.upper():<9} {name}_drive {name} 1k" for name, level in levels.items())
    return f"""Dentil amplitude search, band {band}, code {code}
{head or spice.header(corner)}
.options method=trap
{cells or chr(10).join(transistor_cells())}
{top_text()}

* The first Newton pass can overflow a cosh in the varactor model, so the operating point goes
* straight to gmin stepping.
.options noopiter

* Supplies
VDD     vdd     0  {{vdd}}
VDDOSC  vdd_osc 0  {{vdd}}

* Register levels
{sources}
{hold}

{top_instance("samp_en", "pump_en")}

* One logic input on amp_hi
XHIP   0 amp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHIN   0 amp_hi 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Start-up kick across the tank
IKICK  xtop.osc_n xtop.osc_p PWL(0 0 50p {KICK:g} 250p {KICK:g} 300p 0)

{spice.squarer_hold("xtop.xdiv")}

.control
set wr_singlescale
set wr_vecnames
tran {oscillator.MAX_STEP:g} {stop:g} {read[0] - 1e-9:g} {oscillator.MAX_STEP:g}
wrdata run.txt v(xtop.osc_p) v(xtop.osc_n) v(xtop.vs_p) v(xtop.vs_n) v(amp_hi) v(vdd_osc) v(vctrl)
.endc
.end
"""


NAMES = ["time", "v(xtop.osc_p)", "v(xtop.osc_n)", "v(xtop.vs_p)", "v(xtop.vs_n)", "v(amp_hi)", "v(vdd_osc)",
         "v(vctrl)"]


def read(path, stop=STOP, window=READ, decided=True):
    """Tank and vs differential peaks over the read window, amp_hi's decision, and vctrl. A comparator
    output that has not reached either rail at the end of a run that needs its decision fails."""
    waves = spice.waveforms(path, NAMES)
    t = waves["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise SearchError(f"{path} ends at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:g} ns")
    tank = waves["v(xtop.osc_p)"] - waves["v(xtop.osc_n)"]
    sensed = waves["v(xtop.vs_p)"] - waves["v(xtop.vs_n)"]
    amplitude = measure.peak_amplitude(t, tank, *window)
    if amplitude < oscillator.STARTED:
        raise SearchError(f"{path}: the oscillator swings {amplitude * 1e3:.1f} mV, so it has not started")
    last = t >= t[-1] - DECIDE
    level = float(np.mean(waves["v(amp_hi)"][last] / waves["v(vdd_osc)"][last]))
    if decided and UNDECIDED[0] < level < UNDECIDED[1]:
        raise SearchError(f"{path}: amp_hi sits at {level:.2f} of vdd_osc at the end, so the comparator has not "
                          "decided")
    inside = (t >= window[0]) & (t <= window[1])
    common = (waves["v(xtop.vs_p)"] + waves["v(xtop.vs_n)"])[inside] / 2
    return dict(amplitude=amplitude, sensed=measure.peak_amplitude(t, sensed, *window), high=level > 0.5,
                level=level, frequency=measure.frequency(t, tank, *window), common=float(np.mean(common)),
                vctrl=float(np.mean(waves["v(vctrl)"][inside])))


def run(folder, corner, band, code, tap=trim.START_TAP, vctrl=None, head=None, cells=None):
    """One code from a fresh start: a search trial at a tap, or the swing alone at a held vctrl. A trial
    whose comparator is still switching at the end is run again for LATE_STOP, as the logic holds each
    code for 160 ns."""
    tag = f"b{band}_c{code}" + ("" if vctrl is None else f"_v{vctrl:.3f}")
    stop, window = (STOP, READ) if vctrl is None else (HELD_STOP, HELD_READ)
    spice.run(deck(corner, band, code, tap, vctrl, stop, window, head, cells), Path(folder) / tag, tag)
    try:
        return read(Path(folder) / tag / "run.txt", stop, window, vctrl is None)
    except SearchError as error:
        if vctrl is not None or "not decided" not in str(error):
            raise
    tag += "_late"
    spice.run(deck(corner, band, code, tap, vctrl, LATE_STOP, LATE_READ, head, cells), Path(folder) / tag, tag)
    return read(Path(folder) / tag / "run.txt", LATE_STOP, LATE_READ)


def search(folder, corner, band, tap=trim.START_TAP, head=None, cells=None, known=None):
    """The code that the search reaches in one band, with each reading, the final code's among them. Codes
    in known are taken as read."""
    readings = dict(known or {})

    def reading(code):
        if code not in readings:
            readings[code] = run(folder, corner, band, code, tap, head=head, cells=cells)
        return readings[code]

    code, _ = successive(reading)
    reading(code)
    return code, readings


def bracketed(folder, corner, band, guess, head=None, cells=None):
    """The code that the search reaches in one band, read as the largest code with amp_hi low.

    The comparator's decision rises with the code, so the search ends on a code whose trial reads low
    and whose next reads high (or on code 0 or 15 at the ends). A guess is tried with its neighbour
    first, and the whole search runs where that pair does not bracket the trip.
    """
    def reading(code):
        return run(folder, corner, band, code, head=head, cells=cells)

    readings = {}
    for code in (guess, guess + 1):
        if 0 <= code < design.AMP_CODES:
            readings[code] = reading(code)
    low = guess in readings and not readings[guess]["high"]
    high = guess + 1 not in readings or readings[guess + 1]["high"]
    if guess == 0 and readings[0]["high"]:
        return 0, readings
    if low and high:
        return guess, readings
    return search(folder, corner, band, head=head, cells=cells, known=readings)


# ----------------------------------------------------------------------------
# Loop gain with the searched amplitude
# ----------------------------------------------------------------------------

def searched_cases(record, corner, folder, ratios=RATIOS):
    """The locked-mode loop gain of the band that the bank search keeps for each ratio, with the code that
    the search reaches there on transistors and the tank swing of that code at the lock voltage. The fit's
    own estimate of the code is tried first (bracketed).

    The swing at vs in lock is that tank swing times the buffer's gain into the clocked sampler (the fit's
    iso_gain), where the search itself reads vs with the sampler idle.
    """
    found = []
    calibrated = loop.calibrations(record)
    for ratio in ratios:
        case = next((case for case in calibrated if case["ratio"] == ratio and case.get("chosen")), None)
        if case is None:
            raise SearchError(f"no band is kept for N = {ratio}, so there is no search to run")
        where = Path(folder) / f"n{ratio}"
        guess = loop.searched_swing(record, case["band"])[0]
        code, readings = bracketed(where, corner, case["band"], guess)
        locked = run(where, corner, case["band"], code, vctrl=case["lock_v"])
        judged = loop.judged(record, case, locked["amplitude"] * record["iso_gain"], ("locked",))["locked"]
        found.append(dict(judged, amp_code=code, model_code=guess, readings=readings, tank_v=locked["amplitude"],
                          search_swing_v=readings[code]["sensed"], search_tank_v=readings[code]["amplitude"],
                          trip_vs_v=trip(readings)))
    return found


def figures(cases):
    """Printed figures of the searched cases, each ratio's and the worst of them."""
    found = {}
    for case in cases:
        name = f"searched_n{case['ratio']}"
        found |= {f"{name}_band": case["band"], f"{name}_amp_code": case["amp_code"],
                  f"{name}_model_code": case["model_code"],
                  f"{name}_search_swing_v": case["search_swing_v"], f"{name}_tank_v": case["tank_v"],
                  f"{name}_swing_v": case["swing_v"], f"{name}_lock_v": case["lock_v"],
                  f"{name}_gm_code": case["gm_code"], f"{name}_bw_mhz": case["bw_hz"] / 1e6,
                  f"{name}_pm_deg": case["pm_deg"]}
        if case["trip_vs_v"] is not None:
            found[f"{name}_trip_vs_v"] = case["trip_vs_v"]
    found["searched_bw_mhz"] = loop.worst_bandwidth(cases)["bw_hz"] / 1e6
    found["searched_pm_deg"] = loop.lowest_margin(cases)["pm_deg"]
    return found


def searched_figures(record, corner, folder, record_path=None):
    """figures() of the searched cases at one corner, with the CPU minutes that they took."""
    if record_path:
        raise SearchError("the searched cases run on the circuits, which a fit record does not hold")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = usage.ru_utime + usage.ru_stime
    found = figures(searched_cases(record, corner, folder))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return found | {"searched_cpu_min": (usage.ru_utime + usage.ru_stime - started) / 60}
