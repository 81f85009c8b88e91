# ----------------------------------------------------------------------------
# fit.py   Block measurements and the loop model's fit record
# ----------------------------------------------------------------------------

import json
import math
import re
import resource
from pathlib import Path

import numpy as np

from dentil import decks, design, oscillator, search, spice, vctrl_load
from dentil import measure as readings

ROOT = Path(__file__).resolve().parent.parent

BLOCK_KEYS = {
    "oscillator": ("bands", "amp_code", "amplitude_v", "amp_hi_trip_v", "pushing_hz_per_v"),
    "sampler":    ("iso_gain", "held_ratio", "gm_a_per_v", "duty", "sampler_offset_s"),
    "pump":       ("icp_a", "pump_charge_c"),
    "dead_zone":  ("dead_zone_s", "dz_offset_s", "pfd_hold_s", "near_s"),
    "passives":   ("filter", "vcal_v"),
    "vctrl_load": ("c2_at_vctrl",),
    "cal_path":   ("cal_path",),
}
BLOCKS = tuple(BLOCK_KEYS)
LOOP_GAIN = ("oscillator", "sampler", "passives", "vctrl_load")   # the locked-mode margin needs no pump
KEYS = ("corner", "vdd", "temp") + sum(BLOCK_KEYS.values(), ())
CODES = 32

# Oscillator plateaus
AMP_CODE = 8
SHAPE_BAND = 4
SHAPE_ORDER = (0.9, 1.2, 1.5, 0.6, 0.3)
CHAINS = ((4, 5), (0, 1, 3, 7), (2, 6))
PUSH = oscillator.PUSH       # supply step of the pushing plateaus, as in the osc bench
FIRST_SETTLE = 30e-9
SETTLE = 4e-9
READ = 5e-9
RAMP = 0.1e-9

# Sampler runs
SAMPLER_PERIOD = 400e-12
SAMPLER_STEP = 8e-12
SAMPLER_EDGE = 6.6e-9
CURVE_POINTS = 8
GM_CODES = (0, 31)
GM_SPAN = 50e-12
NOMINAL_GM_CODE = 14

# Pump pulses of the charge_pump bench, and the kit inverter that drives them as written out by signoff
PULSE_WIDTH = 2e-9
KIT_INVERTER = """.subckt kit_inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends kit_inv_2"""

# Dead-zone vernier: a coarser step than the block bench, edges good to half a step
DZ_STEP = 20e-12
DZ_CYCLES = 37
LAG_STOP = 5e-9               # lag run: past the first tap edges, about 2 ns in at tt
LAG_FULL = 22e-9              # the bench's own length, for edges that come later
EDGE_MISSING = re.compile(r"measure\s+t[cel]\s+when\S*\s*:\s*out of interval")


class FitError(ValueError):
    """A fit record that is missing, incomplete or not readable."""


def keys(blocks):
    """Keys that a record of the named blocks must hold."""
    unknown = set(blocks) - set(BLOCK_KEYS)
    if unknown:
        raise FitError(f"no block {', '.join(sorted(unknown))} in a fit record")
    return ("corner", "vdd", "temp") + sum((BLOCK_KEYS[block] for block in blocks), ())


def cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def sources(corner, header, netlist):
    """Header and cell lines: the given files, else the project's own."""
    head = f'.include "{Path(header).resolve()}"\n' if header else spice.header(corner)
    cells = f'.include "{Path(netlist).resolve()}"' if netlist else "\n".join(decks.transistor_cells())
    return head, cells


BIAS = """* Bias block with its unused outputs loaded
VEN    en_src  0  {vdd}
REN    en_src  en 1k
XBIAS  en 0 0 0 vcal ibias_iso ibias_smp ibias_cp ibias_cml ibias_amp vdd 0 bias
XLCML  ibias_cml ibias_cml 0 0 sky130_fd_pr__nfet_01v8  w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLAMP  ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8  w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"""


def retarget(text, corner, head, cells):
    """The oscillator bench's deck with its header and cell lines replaced by the given ones."""
    for old, new in ((spice.header(corner), head), (oscillator.netlist(), cells)):
        if old not in text:
            raise spice.SimulationError("the oscillator deck no longer holds its header and cell lines")
        text = text.replace(old, new, 1)
    return text


def bias_load(name):
    return f"XL{name.upper()} {name} {name} 0 0 sky130_fd_pr__nfet_01v8  w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------

def plateaus(full_bands):
    """The continuous runs, each a list of plateaus (tag, band, vctrl, supply step).

    A band capacitor turned on in a running oscillator takes tens of nanoseconds to connect, because its
    switch's source and drain discharge through 100 kohm. Each run therefore only turns bank bits off,
    and starts afresh from the operating point of its first band.
    """
    levels = {band: design.V_TUNE if full_bands else (design.V_MID,) for band in range(8)}
    levels[SHAPE_BAND] = design.V_TUNE if full_bands else SHAPE_ORDER
    extras = [(f"b{SHAPE_BAND}_again", SHAPE_BAND, design.V_MID, 0.0)]
    extras += [(f"push_{name}", SHAPE_BAND, design.V_MID, step)
               for name, step in (("high", PUSH), ("low", -PUSH), ("high_again", PUSH))]
    runs = []
    for chain in CHAINS:
        steps = []
        for band in chain:
            steps += [(f"b{band}_{level:.2f}", band, level, 0.0) for level in levels[band]]
            if band == SHAPE_BAND:
                steps += extras
        runs.append(steps)
    return runs


def windows(steps):
    """Read window (start, stop) of each plateau."""
    found, clock = [], 0.0
    for index in range(len(steps)):
        clock += (FIRST_SETTLE if index == 0 else SETTLE) + READ
        found.append((clock - READ, clock))
    return found


def replace(text, pattern, line):
    text, found = re.subn(pattern, line, text, count=1, flags=re.M)
    if found != 1:
        raise spice.SimulationError(f"the oscillator deck has no line matching {pattern}")
    return text


def oscillator_deck(corner, tag, steps, head, cells):
    spans = windows(steps)
    starts = [0.0] + [stop for _, stop in spans[:-1]]
    text = decks.measurement_deck(corner, [(tag, steps[0][1], design.V_MID, 0.0)], start=1e-9, stop=spans[-1][1])
    text = retarget(text, corner, head, cells)
    vdd = corner.vdd
    for bit in range(3):
        levels = [vdd * ((band >> bit) & 1) for _, band, _, _ in steps]
        text = replace(text, rf"^VB{bit}\s+b{bit}_drive 0 .*$",
                       f"VB{bit}  b{bit}_drive 0 {spice.pwl(levels, starts, RAMP)}")
    text = replace(text, r"^VOSC\s+vdd_osc\s+0 .*$",
                   f"VOSC   vdd_osc  0  {spice.pwl([vdd + step for *_, step in steps], starts, RAMP)}")
    text = replace(text, r"^VCTRL\s+vctrl_drive 0 .*$",
                   f"VCTRL  vctrl_drive 0 {spice.pwl([level for _, _, level, _ in steps], starts, RAMP)}")

    # vctrl is read back in every window, so a stiff source only shortens the settling
    return replace(text, r"^RCTRL\s+vctrl_drive vctrl 1k$", "RCTRL  vctrl_drive vctrl 100")


def read_plateaus(folder, tag, steps):
    names = ["time", "v(osc_p)", "v(osc_n)", "v(vctrl)", "v(vdd_osc)"]
    waves = spice.waveforms(folder / f"{tag}.txt", names)
    t = waves["time"]
    tank = waves["v(osc_p)"] - waves["v(osc_n)"]
    results = {}
    for (tag, band, _, step), (start, stop) in zip(steps, windows(steps)):
        inside = (t >= start) & (t <= stop)
        frequency = readings.frequency(t, tank, start, stop)
        if readings.peak_amplitude(t, tank, start, stop) < oscillator.STARTED:
            raise readings.MeasurementError(f"plateau {tag}: the oscillator has stopped")
        results[tag] = dict(band=band, step=step, f=frequency, time=(start + stop) / 2,
                            vctrl=float(np.mean(waves["v(vctrl)"][inside])),
                            supply=float(np.mean(waves["v(vdd_osc)"][inside])),
                            amplitude=readings.peak_amplitude(t, tank, start, stop))
    return results


def scaled_band(shape, centre):
    """A band's curve from the shape band's, shifted in 1/f^2 to the band's own centre.

    The bands differ by the bank's fixed capacitance, and 1/f^2 is linear in the tank capacitance, so
    the varactor's share moves every band by the same amount in 1/f^2.
    """
    volts, frequencies = shape
    middle = float(np.interp(design.V_MID, volts, frequencies))
    inverse = 1 / np.asarray(frequencies) ** 2 - 1 / middle ** 2 + 1 / centre ** 2
    return list(volts), list(1 / np.sqrt(inverse))


def scaling_error(bands):
    """Largest error of the shape band's curve scaled to each other band, against that band's own points."""
    shape = bands[SHAPE_BAND]
    frequency, slope = 0.0, 0.0
    for band in bands:
        centre = float(np.interp(design.V_MID, band["vctrl"], band["freq_hz"]))
        _, scaled = scaled_band((shape["vctrl"], shape["freq_hz"]), centre)
        error = np.interp(band["vctrl"], shape["vctrl"], scaled) - np.asarray(band["freq_hz"])
        frequency = max(frequency, float(np.max(np.abs(error))))
        span = band["freq_hz"][-1] - band["freq_hz"][0]
        slope = max(slope, abs(error[-1] - error[0]) / span * 100)
    return {"max_error_hz": frequency, "max_slope_error_pct": slope}


def oscillator_fit(results, amplitudes, full_bands, direct_trip=None):
    bands = []
    if full_bands:
        for band in range(8):
            points = sorted((r["vctrl"], r["f"]) for tag, r in results.items()
                            if tag.startswith(f"b{band}_") and not tag.endswith("again"))
            bands.append(dict(band=band, vctrl=[p[0] for p in points], freq_hz=[p[1] for p in points]))
        method = "every band measured at 0.3, 0.9 and 1.5 V"
        check = scaling_error(bands)
    else:
        # The tank drifts for about 100 ns after start, so the shape band's readings are moved along the
        # line through its two readings at 0.9 V to the time of the second one.
        first, again = results[f"b{SHAPE_BAND}_0.90"], results[f"b{SHAPE_BAND}_again"]
        drift = (again["f"] - first["f"]) / (again["time"] - first["time"])
        points = sorted((r["vctrl"], r["f"] + drift * (again["time"] - r["time"])) for tag, r in results.items()
                        if tag.startswith(f"b{SHAPE_BAND}_") and not tag.endswith("again"))
        shape = ([p[0] for p in points], [p[1] for p in points])
        for band in range(8):
            volts, frequencies = scaled_band(shape, results[f"b{band}_0.90"]["f"])
            bands.append(dict(band=band, vctrl=volts, freq_hz=frequencies))
        bands[SHAPE_BAND] = dict(band=SHAPE_BAND, vctrl=shape[0], freq_hz=shape[1])
        method = f"band {SHAPE_BAND} measured at five voltages, the others scaled to their centres at 0.9 V"
        check = None

    nominal = results[f"b{SHAPE_BAND}_0.90"]
    amplitudes = sorted(amplitudes, key=lambda r: r["code"])
    trip_vs = oscillator.trip(amplitudes, "sensed")
    if trip_vs is None and direct_trip is not None and len({r["high"] for r in amplitudes}) == 1:
        # The search never crossed the comparator, so its trip comes from the swept run
        trip_vs = direct_trip
    if trip_vs is None:
        codes = [r["code"] for r in amplitudes]
        raise readings.MeasurementError(f"amp_hi did not trip between amplitude codes {codes[0]} and "
                                       f"{codes[-1]}, so its threshold is not bracketed")
    # The comparator senses vs with the sampler idle, so its trip at the tank goes through that gain
    idle = float(np.median([r["sensed"] / r["amplitude"] for r in amplitudes]))
    low, high, again = results["push_low"], results["push_high"], results["push_high_again"]
    found = {"scaling_error": check} if check else {}
    return found | {
        "bands": bands,
        "bands_method": method,
        "amp_code": AMP_CODE,
        "amplitude_v": {"codes": [r["code"] for r in amplitudes], "band": SHAPE_BAND,
                        "peak_v": [r["amplitude"] for r in amplitudes],
                        "vs_v": [r["sensed"] for r in amplitudes], "high": [bool(r["high"]) for r in amplitudes]},
        "iso_gain_search": idle,
        "amp_hi_trip_v": trip_vs / idle,
        "amp_hi_trip_vs_v": trip_vs,
        "pushing_hz_per_v": ((high["f"] + again["f"]) / 2 - low["f"]) / (high["supply"] - low["supply"]),
        "repeat_error_hz": results[f"b{SHAPE_BAND}_again"]["f"] - nominal["f"],
        "drift_hz_per_s": (results[f"b{SHAPE_BAND}_again"]["f"] - nominal["f"])
        / (results[f"b{SHAPE_BAND}_again"]["time"] - nominal["time"]),
    }


def oscillator_runs(folder, corner, head, cells, full_bands):
    results = {}
    for index, steps in enumerate(plateaus(full_bands)):
        tag = f"plateaus{index}"
        spice.run(oscillator_deck(corner, tag, steps, head, cells), folder / "oscillator", tag)
        results |= read_plateaus(folder / "oscillator", tag, steps)
    # The logic's amplitude search in the measured band, on the top level with the sampler idle
    _, searched = search.search(folder / "amplitude", corner, SHAPE_BAND, head=head, cells=cells)
    amplitudes = [dict(code=code, **reading) for code, reading in sorted(searched.items())]

    # Comparator trip from a swept sine at vs where the search never crossed it
    direct = None
    if len({r["high"] for r in amplitudes}) == 1:
        spice.run(oscillator.trip_deck(corner, amplitudes[0]["common"], results[f"b{SHAPE_BAND}_0.90"]["f"]),
                  folder / "oscillator", "trip")
        direct = oscillator.read_trip(folder / "oscillator" / "trip.txt")
    return oscillator_fit(results, amplitudes, full_bands, direct), results


# ----------------------------------------------------------------------------
# Sampler
# ----------------------------------------------------------------------------

def sampler_deck(head, cells, runs):
    """The sampler bench's circuit, biased by the bias block, with one transient per run in runs."""
    return f"""Sampler detector curve and Gm
{head}
{cells}
.param code={NOMINAL_GM_CODE} vc=0.9 tau=0 edge={SAMPLER_EDGE:g} period={SAMPLER_PERIOD:g}
.param start={{edge + tau - period*floor((edge + tau)/period)}}
.param b0={{code - 2*floor(code/2)}}
.param b1={{floor(code/2) - 2*floor(code/4)}}
.param b2={{floor(code/4) - 2*floor(code/8)}}
.param b3={{floor(code/8) - 2*floor(code/16)}}
.param b4={{floor(code/16)}}

* Supplies
VDD    vdd      0   {{vdd}}
{BIAS}

* Tank stand-in through 50 ohm a side, sine from a rising zero crossing
VOSCP  source_p 0   dc 0.85 sin(0.85 0.5 2.5g {{start}})
VOSCN  source_n 0   dc 0.85 sin(0.85 -0.5 2.5g {{start}})
RSRCP  source_p osc_p  50
RSRCN  source_n osc_n  50
XISO   osc_p osc_n vs_p vs_n ibias_iso vdd 0  iso_buffer

* Reference edge through the reference buffer's output stage
VREF   ref_source 0  pulse({{vdd}} 0 1n 50p 50p 4.95n 10n)
RREF   ref_source ref_drive  50
XMRN   ref_ck ref_drive 0   0   sky130_fd_pr__nfet_01v8  w=3    l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
XMRP   ref_ck ref_drive vdd vdd sky130_fd_pr__pfet_01v8  w=7.5  l=0.15  nf=1  ad=2.175 as=2.175 pd=15.58 ps=15.58
XPG    ref_ck trk gm_en vdd 0  pulse_gen

* Sampler, pump's bias load and the held loop filter node
VT0    trim0 0  {{b0*vdd}}
VT1    trim1 0  {{b1*vdd}}
VT2    trim2 0  {{b2*vdd}}
VT3    trim3 0  {{b3*vdd}}
VT4    trim4 0  {{b4*vdd}}
VCTRL  vctrl 0  {{vc}}
XDUT   vs_p vs_n trk gm_en vdd trim0 trim1 trim2 trim3 trim4 ibias_smp vctrl vdd 0  sampler
{bias_load("ibias_cp")}

.control
set num_threads=1
save i(VCTRL) v(ref_ck) v(trk) v(gm_en) v(xdut.vh_p) v(xdut.vh_n) v(vs_p) v(vs_n) v(osc_p) v(osc_n)
{runs}
.endc
.end
"""


def window_run(name, tau, code, first=False):
    lines = [f"alterparam tau = {tau:.6e}", f"alterparam code = {code}", "reset", f"tran {SAMPLER_STEP:g} 12n",
             "meas tran t_trk when v(trk)=0.9 fall=1",
             "meas tran t_rise when v(gm_en)=0.9 rise=1",
             "meas tran t_fall when v(gm_en)=0.9 fall=2",
             "meas tran i_cycle avg i(VCTRL) from=2n to=12n",
             "let vh = v(xdut.vh_p) - v(xdut.vh_n)",
             "meas tran v_hold avg vh from=t_rise to=t_fall",
             "meas tran i_window avg i(VCTRL) from=t_rise to=t_fall",
             f'echo "{name}_trk = $&t_trk"',
             f'echo "{name}_cycle = $&i_cycle"',
             f'echo "{name}_held = $&v_hold"',
             f'echo "{name}_window = $&i_window"']
    if first:
        lines += [f'echo "{name}_gm_rise = $&t_rise"', f'echo "{name}_gm_fall = $&t_fall"',
                  "let vd = v(vs_p) - v(vs_n)",
                  "let vd_cos = vd * cos(2 * pi * 2.5e9 * time)",
                  "let vd_sin = vd * sin(2 * pi * 2.5e9 * time)",
                  "let t_from = t_trk - 1.0e-9",
                  "let t_to = t_trk - 0.2e-9",
                  "meas tran c_int integ vd_cos from=t_from to=t_to",
                  "meas tran s_int integ vd_sin from=t_from to=t_to",
                  "let swing = sqrt(c_int^2 + s_int^2) * 2 / 0.8e-9",
                  "let vt = v(osc_p) - v(osc_n)",
                  "let vt_cos = vt * cos(2 * pi * 2.5e9 * time)",
                  "let vt_sin = vt * sin(2 * pi * 2.5e9 * time)",
                  "meas tran ct_int integ vt_cos from=t_from to=t_to",
                  "meas tran st_int integ vt_sin from=t_from to=t_to",
                  "let tank = sqrt(ct_int^2 + st_int^2) * 2 / 0.8e-9",
                  f'echo "{name}_swing = $&swing"',
                  f'echo "{name}_tank = $&tank"']
    return "\n".join(lines + ["destroy all"])


def curve_taus():
    """Sine delays of the curve runs, one period in even steps."""
    return [k * SAMPLER_PERIOD / CURVE_POINTS for k in range(CURVE_POINTS)]


def lock_point(delays, currents):
    """Delay after trk of the zero crossing of the average current with a positive slope, over one period."""
    delays, currents = np.asarray(delays, dtype=float), np.asarray(currents, dtype=float)
    order = np.argsort(delays)
    delays, currents = delays[order], currents[order]
    delays = np.append(delays, delays[0] + SAMPLER_PERIOD)
    currents = np.append(currents, currents[0])
    found = [delays[k] + (delays[k + 1] - delays[k]) * -currents[k] / (currents[k + 1] - currents[k])
             for k in range(len(currents) - 1) if currents[k] < 0 <= currents[k + 1]]
    if len(found) != 1:
        raise readings.MeasurementError(f"the detector curve has {len(found)} rising zero crossings, not one")
    return float(found[0])


def held_ratio(held, swing):
    """Fundamental of the held voltage over the sweep of one period, over the swing at vs."""
    angles = 2 * np.pi * np.arange(CURVE_POINTS) / CURVE_POINTS
    held = np.asarray(held, dtype=float)
    return float(math.hypot(np.sum(held * np.cos(angles)), np.sum(held * np.sin(angles))) * 2 / CURVE_POINTS / swing)


def geometric(codes, values):
    """Least-squares fit of value = a r^code; returns all 32 fitted values and the largest error in percent."""
    codes, values = np.asarray(codes, dtype=float), np.asarray(values, dtype=float)
    if np.any(values <= 0):
        raise readings.MeasurementError("a Gm reading is not positive, so no geometric law fits")
    slope, offset = np.polyfit(codes, np.log(values), 1)
    fitted = np.exp(offset + slope * np.arange(CODES))
    error = np.max(np.abs(values / np.exp(offset + slope * codes) - 1)) * 100
    return [float(value) for value in fitted], float(error)


def slope(held, currents, span=0.6):
    """Gm by least squares of the window current against the held voltage, within +/- span."""
    held, currents = np.asarray(held, dtype=float), np.asarray(currents, dtype=float)
    inside = np.abs(held) <= span
    if np.count_nonzero(inside) < 3:
        raise readings.MeasurementError("fewer than three curve points lie within the Gm span")
    return -float(np.polyfit(held[inside], currents[inside], 1)[0])


def sampler_runs(folder, head, cells):
    work = folder / "sampler"
    taus = curve_taus()
    runs = [window_run(f"curve{k}", tau, NOMINAL_GM_CODE, first=True) for k, tau in enumerate(taus)]
    log = spice.run(sampler_deck(head, cells, "\n".join(runs)), work, "curve")
    wanted = [f"curve{k}_{item}" for k in range(CURVE_POINTS)
              for item in ("trk", "cycle", "held", "window", "swing", "tank", "gm_rise", "gm_fall")]
    values = spice.figures(log, wanted)
    sine = [SAMPLER_EDGE + tau - SAMPLER_PERIOD * math.floor((SAMPLER_EDGE + tau) / SAMPLER_PERIOD) for tau in taus]
    trk = [values[f"curve{k}_trk"] for k in range(CURVE_POINTS)]
    delays = [(start - fall) % SAMPLER_PERIOD for start, fall in zip(sine, trk)]
    delays = [delay - SAMPLER_PERIOD if delay > SAMPLER_PERIOD / 2 else delay for delay in delays]
    currents = [values[f"curve{k}_cycle"] for k in range(CURVE_POINTS)]
    held = [values[f"curve{k}_held"] for k in range(CURVE_POINTS)]
    windows_a = [values[f"curve{k}_window"] for k in range(CURVE_POINTS)]
    swing = float(np.mean([values[f"curve{k}_swing"] for k in range(CURVE_POINTS)]))
    tank = float(np.mean([values[f"curve{k}_tank"] for k in range(CURVE_POINTS)]))
    offset = lock_point(delays, currents)
    duty = float(np.median([values[f"curve{k}_gm_fall"] - values[f"curve{k}_gm_rise"]
                            for k in range(CURVE_POINTS)])) / 10e-9

    # Gm at the trim ends from two runs either side of the lock point
    fall = float(np.median(trk))
    runs = []
    for code in GM_CODES:
        for side in (0, 1):
            start = fall + offset + (2 * side - 1) * GM_SPAN
            runs.append(window_run(f"gm{code}_{side}", start - SAMPLER_EDGE, code))
    log = spice.run(sampler_deck(head, cells, "\n".join(runs)), work, "gm")
    values = spice.figures(log, [f"gm{code}_{side}_{item}" for code in GM_CODES for side in (0, 1)
                                 for item in ("held", "window")])
    measured = {NOMINAL_GM_CODE: slope(held, windows_a)}
    for code in GM_CODES:
        step = values[f"gm{code}_1_held"] - values[f"gm{code}_0_held"]
        if abs(step) < 1e-3:
            raise readings.MeasurementError(f"the held voltage does not move with the phase at Gm code {code}")
        measured[code] = -(values[f"gm{code}_1_window"] - values[f"gm{code}_0_window"]) / step
    codes = sorted(measured)
    fitted, error = geometric(codes, [measured[code] for code in codes])
    return {"held_ratio": held_ratio(held, swing), "gm_a_per_v": fitted,
            "gm_measured": {"codes": codes, "a_per_v": [measured[code] for code in codes], "fit_error_pct": error},
            "duty": duty, "sampler_offset_s": offset, "iso_gain": swing / tank}


# ----------------------------------------------------------------------------
# Charge pump
# ----------------------------------------------------------------------------

def pump_deck(head, cells, vdd):
    steps = []
    for code in range(CODES):
        steps += [f"alter VT{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(5)]
        steps += [f"alter VUP dc = {vdd:g}", "alter VDN dc = 0", "op", f'echo "up{code} = $&i(VCTRL)"',
                  "alter VUP dc = 0", f"alter VDN dc = {vdd:g}", "op", f'echo "dn{code} = $&i(VCTRL)"']
    return f"""Charge pump current by trim code
{head}
{cells}

* Supplies
VDD    vdd      0   {{vdd}}
{BIAS}
{bias_load("ibias_iso")}
{bias_load("ibias_smp")}

* Static commands and codes
VUP    up    0  0
VDN    dn    0  0
VT0    trim0 0  0
VT1    trim1 0  0
VT2    trim2 0  0
VT3    trim3 0  0
VT4    trim4 0  0
VCTRL  vctrl 0  0.9
XDUT   up dn vdd trim0 trim1 trim2 trim3 trim4 ibias_cp vctrl vdd 0  charge_pump

.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""


def pump_runs(folder, head, cells, vdd):
    log = spice.run(pump_deck(head, cells, vdd), folder / "pump", "pump")
    values = spice.figures(log, [f"{side}{code}" for code in range(CODES) for side in ("up", "dn")])
    up = np.array([values[f"up{code}"] for code in range(CODES)])
    down = -np.array([values[f"dn{code}"] for code in range(CODES)])
    if np.any(up <= 0) or np.any(down <= 0):
        raise readings.MeasurementError("the pump drives vctrl the wrong way at some code")
    return {"icp_a": [float(value) for value in (up + down) / 2],
            "icp_mismatch_pct": float(np.max(np.abs(up - down) / (up + down) * 200)),
            "pump_charge_c": pulse_runs(folder, head, cells)}


def pulse_deck(head, cells):
    """The charge_pump bench with the kit's inverter written out under its own name, since the loop's netlist
    lacks it."""
    lines = (ROOT / "benches/charge_pump.sp").read_text().split("\n")
    body = [line for line in lines[1:] if not line.startswith(".include ../circuits/")]
    if not any("sky130_fd_sc_hd__inv_2" in line for line in body):
        raise spice.SimulationError("the charge_pump bench no longer drives the pump through kit inverters")
    body = [line.replace("sky130_fd_sc_hd__inv_2", "kit_inv_2") for line in body]
    return "\n".join([lines[0], head, cells, KIT_INVERTER] + body)


def pulse_runs(folder, head, cells):
    """Charges of equal 2 ns up and dn pulses, apart and together, at the bench's code."""
    log = spice.run(pulse_deck(head, cells), folder / "pump", "pulses")
    values = spice.figures(log, ["q_up_fc", "q_dn_fc", "q_both_fc", "icp_up_ua", "icp_dn_ua"])
    if values["q_up_fc"] <= 0 or values["q_dn_fc"] <= 0:
        raise readings.MeasurementError("a 2 ns pulse delivered no charge of its own sign")
    return {"up": values["q_up_fc"] * 1e-15, "dn": values["q_dn_fc"] * 1e-15, "both": values["q_both_fc"] * 1e-15,
            "width_s": PULSE_WIDTH, "icp_up_a": values["icp_up_ua"] * 1e-6, "icp_dn_a": values["icp_dn_ua"] * 1e-6}


# ----------------------------------------------------------------------------
# Dead zone
# ----------------------------------------------------------------------------

def line_index(lines, prefix):
    """Index of the one line that starts with prefix, or of the ruled line above it when it is a title."""
    found = [index for index, line in enumerate(lines) if line.startswith(prefix)]
    if len(found) != 1:
        raise spice.SimulationError(f"the PFD bench holds {len(found)} lines starting '{prefix}', not one")
    index = found[0]
    return index - 1 if index > 0 and lines[index - 1].startswith("* ---") else index


def dead_zone_decks(head, cells, lag_stop=LAG_STOP):
    """The PFD bench split in two decks: the divider lag and tap gaps, then the vernier sweep without the
    prescaler, which takes the lag and gaps as numbers.

    The prescaler sits idle through the sweep but took about two thirds of its time, so the sweep leaves
    it out. The lag deck keeps the whole circuit, because the prescaler's operating point at ss_hot
    converged only with its neighbours in place, and it stops soon after the first tap edges, which
    are all that it reads.
    """
    lines = (ROOT / "benches/pfd_dz.sp").read_text().split("\n")
    title, body = lines[0], [line for line in lines[1:] if not line.startswith(".include ../circuits/")]
    control = line_index(body, ".control")
    circuit, steps = body[:control], body[control:]
    first, last = line_index(steps, "* Divider lag and tap gaps"), line_index(steps, 'set gap_l = "$&gap_l"') + 1

    # Lag deck: the bench up to its sweep
    lag_steps = [line.replace("tran 5p 22n", f"tran 5p {lag_stop:.4e}") for line in steps[first:last]]
    if lag_steps == steps[first:last]:
        raise spice.SimulationError("the PFD bench no longer holds 'tran 5p 22n'")
    echoes = [f'echo "{name}_s = $&{name}"' for name in ("divider_lag", "gap_e", "gap_l")]
    lag = "\n".join([title, head, cells] + circuit + steps[:first] + lag_steps + echoes + [".endc", ".end", ""])

    # Sweep deck: the prescaler's elements and initial conditions left out, its options kept
    divider, vernier = line_index(circuit, "* Divider lag, prescaler"), line_index(circuit, "* Vernier clocks")
    kept = [line for line in circuit[divider:vernier] if not line.strip() or line.startswith(("*", ".options"))]
    if not any(line.startswith(".options") for line in kept):
        raise spice.SimulationError("the PFD bench's prescaler section no longer sets its options")

    def sweep(values):
        filled = [f"let {name} = {values[name + '_s']!r}" for name in ("divider_lag", "gap_e", "gap_l")]
        filled += [f'set {name} = "$&{name}"' for name in ("divider_lag", "gap_e", "gap_l")]
        text = "\n".join([title, head, cells] + circuit[:divider] + kept + circuit[vernier:] + steps[:first] + filled
                         + steps[last:])
        stop = 3e-9 + DZ_CYCLES * 2.5e-9 + 0.5e-9
        for old, new in ((".param step    = 10p", f".param step    = {DZ_STEP:g}"),
                         ("let cycles = 73", f"let cycles = {DZ_CYCLES}"),
                         ("tran 5p 186n 0 100p", f"tran 5p {stop:.4e} 0 100p")):
            if old not in text:
                raise spice.SimulationError(f"the PFD bench no longer holds '{old}'")
            text = text.replace(old, new)
        if "xdiv" in text.lower():
            raise spice.SimulationError("the PFD bench's sweep still refers to the prescaler")
        return text

    return lag, sweep


def dead_zone_runs(folder, head, cells):
    work = folder / "dead_zone"
    lag, sweep = dead_zone_decks(head, cells)
    names = ["divider_lag_s", "gap_e_s", "gap_l_s"]
    try:
        log = spice.run(lag, work, "lag")
    except spice.SimulationError:
        if not EDGE_MISSING.search((work / "lag.log").read_text()):
            raise
        # No tap edge before the short stop: the bench's own length
        lag, sweep = dead_zone_decks(head, cells, LAG_FULL)
        log = spice.run(lag, work, "lag_full")
    values = spice.figures(log, names)
    log = spice.run(sweep(values), work, "dead_zone")
    values = spice.figures(log, ["dz_half_early_ps", "dz_half_late_ps", "dz_centre_offset_ps", "hold_delay_ps",
                                 "near_window_ps"])
    return {"dead_zone_s": {"early": values["dz_half_early_ps"] * 1e-12, "late": values["dz_half_late_ps"] * 1e-12},
            "dz_offset_s": values["dz_centre_offset_ps"] * 1e-12, "pfd_hold_s": values["hold_delay_ps"] * 1e-12,
            "near_s": values["near_window_ps"] * 1e-12}


# ----------------------------------------------------------------------------
# Filter and calibration ladder
# ----------------------------------------------------------------------------

def passives_deck(head, cells):
    taps = "\n".join(f'echo "tap{index} = $&v(xbias.tap{index})"' for index in range(8))
    return f"""Loop filter values and vcal taps
{head}
{cells}

VDD    vdd      0   {{vdd}}
{BIAS}
{bias_load("ibias_iso")}
{bias_load("ibias_smp")}
{bias_load("ibias_cp")}

* Filter copy with its switch off
IAC    0  zin  dc 0  ac 1
XAC    zin vcal 0 vdd 0 loop_filter

.control
set num_threads=1
op
{taps}
ac dec 20 1k 10g
let y      = 1/v(zin)
let omega  = 2*pi*frequency
let cshunt = imag(y)/omega
meas ac c2_f find cshunt at=1e9
let series = 1/(y - j(omega)*c2_f)
let rseries = real(series)
let cseries = -1/(omega*imag(series))
meas ac r_ohm find rseries at=1e6
meas ac c1_f  find cseries at=1e6
echo "r_ohm = $&r_ohm"
echo "c1_f = $&c1_f"
echo "c2_f = $&c2_f"
.endc
.end
"""


def passives_runs(folder, head, cells):
    log = spice.run(passives_deck(head, cells), folder / "passives", "passives")
    values = spice.figures(log, [f"tap{index}" for index in range(8)] + ["r_ohm", "c1_f", "c2_f"])
    taps = [values[f"tap{index}"] for index in range(8)]
    if np.any(np.diff(taps) <= 0):
        raise readings.MeasurementError(f"the vcal taps do not rise: {taps}")
    return {"filter": {"r_ohm": values["r_ohm"], "c1_f": values["c1_f"], "c2_f": values["c2_f"]}, "vcal_v": taps}


# ----------------------------------------------------------------------------
# Capacitance on vctrl and calibration path
# ----------------------------------------------------------------------------

def load_runs(folder, head, cells, vdd):
    try:
        found = vctrl_load.measure_load(folder, head, cells, vdd)
    except vctrl_load.LoadError as error:
        raise FitError(str(error)) from None
    return {"c2_at_vctrl": {"vctrl_v": found["vctrl_v"], "c_f": found["c_f"]}, "vctrl_filter_c_f": found["filter_c_f"]}


def cal_runs(folder, head, cells, vdd, record):
    """The calibration path with the blocks' share of C2 at 0.9 V, from this record or a run of its own."""
    if "c2_at_vctrl" not in record:
        record = record | load_runs(folder, head, cells, vdd)
    load = dict(record["c2_at_vctrl"], filter_c_f=record["vctrl_filter_c_f"])
    try:
        return {"cal_path": vctrl_load.measure_cal(folder, head, cells, vdd, vctrl_load.c2_share(load))}
    except vctrl_load.LoadError as error:
        raise FitError(str(error)) from None


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def measure(corner, folder, header=None, netlist=None, full_bands=False, blocks=BLOCKS):
    """The named block measurements at one corner, one run after another, as a checked fit record."""
    unknown = set(blocks) - set(BLOCKS)
    if unknown:
        raise FitError(f"no measurement of {', '.join(sorted(unknown))}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    head, cells = sources(corner, header, netlist)
    steps = {"oscillator": lambda: oscillator_runs(folder, corner, head, cells, full_bands)[0],
             "sampler": lambda: sampler_runs(folder, head, cells),
             "pump": lambda: pump_runs(folder, head, cells, corner.vdd),
             "dead_zone": lambda: dead_zone_runs(folder, head, cells),
             "passives": lambda: passives_runs(folder, head, cells),
             "vctrl_load": lambda: load_runs(folder, head, cells, corner.vdd),
             "cal_path": lambda: cal_runs(folder, head, cells, corner.vdd, record)}
    record = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp}
    seconds = {}
    for name in blocks:
        started = cpu()
        record |= steps[name]()
        seconds[name] = cpu() - started
    record["cpu_s"] = seconds

    return check(record, blocks)


def check(record, blocks=BLOCKS):
    """The record itself, once every key of the named blocks is present with the right shape; otherwise
    FitError."""
    if not isinstance(record, dict):
        raise FitError("a fit record must be a JSON object")
    wanted = keys(blocks)
    missing = [key for key in wanted if key not in record]
    if missing:
        raise FitError(f"the fit record lacks {', '.join(missing)}")

    def number(value, name):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{name} is not a finite number: {value!r}")
        return float(value)

    def numbers(values, name, count=None):
        if not isinstance(values, list) or (count is not None and len(values) != count):
            raise FitError(f"{name} must be a list of {count if count else 'some'} numbers")
        return [number(value, name) for value in values]

    for key in ("vdd", "temp", "amp_hi_trip_v", "pushing_hz_per_v", "iso_gain", "held_ratio", "duty",
                "sampler_offset_s", "dz_offset_s", "pfd_hold_s", "near_s"):
        if key in wanted:
            number(record[key], key)
    if not isinstance(record["corner"], str):
        raise FitError("corner must be a name")

    # Oscillator
    if "oscillator" in blocks:
        if not isinstance(record["amp_code"], int):
            raise FitError("amp_code must be an integer")
        bands = record["bands"]
        if not isinstance(bands, list) or len(bands) != 8:
            raise FitError("bands must list the 8 bands")
        for index, band in enumerate(bands):
            if not isinstance(band, dict) or band.get("band") != index:
                raise FitError(f"bands[{index}] is not band {index}")
            volts = numbers(band.get("vctrl"), f"band {index} vctrl")
            frequencies = numbers(band.get("freq_hz"), f"band {index} freq_hz", len(volts))
            if any(np.diff(volts) <= 0):
                raise FitError(f"band {index}: vctrl must rise")
            for level in design.V_TUNE:
                if not any(abs(volt - level) < 0.05 for volt in volts):
                    raise FitError(f"band {index} has no point near {level} V")
            if min(frequencies) <= 0:
                raise FitError(f"band {index} has a frequency that is not positive")
        amplitude = record["amplitude_v"]
        if not isinstance(amplitude, dict):
            raise FitError("amplitude_v must hold codes, band and peak_v")
        codes = amplitude.get("codes")
        if not isinstance(codes, list) or not all(isinstance(code, int) for code in codes):
            raise FitError("amplitude_v codes must be integers")
        numbers(amplitude.get("peak_v"), "amplitude_v peak_v", len(codes))
        if not isinstance(amplitude.get("band"), int):
            raise FitError("amplitude_v band must be an integer")

    # Sampler and pump
    if "sampler" in blocks and min(numbers(record["gm_a_per_v"], "gm_a_per_v", CODES)) <= 0:
        raise FitError("gm_a_per_v holds a value that is not positive")
    if "pump" in blocks:
        if min(numbers(record["icp_a"], "icp_a", CODES)) <= 0:
            raise FitError("icp_a holds a value that is not positive")
        charges = record["pump_charge_c"]
        if not isinstance(charges, dict):
            raise FitError("pump_charge_c must hold up, dn, both, width_s, icp_up_a and icp_dn_a")
        for name in ("up", "dn", "both", "width_s", "icp_up_a", "icp_dn_a"):
            number(charges.get(name), f"pump_charge_c {name}")
        if min(charges[name] for name in ("up", "dn", "width_s", "icp_up_a", "icp_dn_a")) <= 0:
            raise FitError("pump_charge_c needs positive charges, currents and pulse width")

    # Dead zone
    if "dead_zone" in blocks:
        zone = record["dead_zone_s"]
        if not isinstance(zone, dict):
            raise FitError("dead_zone_s must hold early and late")
        for side in ("early", "late"):
            number(zone.get(side), f"dead_zone_s {side}")

    # Filter and ladder
    if "passives" in blocks:
        loop_filter = record["filter"]
        if not isinstance(loop_filter, dict):
            raise FitError("filter must hold r_ohm, c1_f and c2_f")
        for key in ("r_ohm", "c1_f", "c2_f"):
            if number(loop_filter.get(key), f"filter {key}") <= 0:
                raise FitError(f"filter {key} is not positive")
        numbers(record["vcal_v"], "vcal_v", 8)

    # Capacitance on vctrl and calibration path
    if "vctrl_load" in blocks:
        load = record["c2_at_vctrl"]
        if not isinstance(load, dict):
            raise FitError("c2_at_vctrl must hold vctrl_v and c_f")
        volts = numbers(load.get("vctrl_v"), "c2_at_vctrl vctrl_v")
        farads = numbers(load.get("c_f"), "c2_at_vctrl c_f", len(volts))
        if len(volts) < 2 or any(np.diff(volts) <= 0) or min(farads) <= 0:
            raise FitError("c2_at_vctrl needs rising voltages and positive capacitances")
    if "cal_path" in blocks:
        path = record["cal_path"]
        if not isinstance(path, dict):
            raise FitError("cal_path must hold tau_s, slew_v_per_s, settle_s, vctrl_v and error_v")
        for key in ("tau_s", "slew_v_per_s", "settle_s"):
            if number(path.get(key), f"cal_path {key}") < 0:
                raise FitError(f"cal_path {key} is negative")
        numbers(path.get("vctrl_v"), "cal_path vctrl_v", 8)
        numbers(path.get("error_v"), "cal_path error_v", 8)
    return record


def load(path, blocks=BLOCKS):
    """A checked fit record from a JSON file."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no fit record at {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FitError(f"{path} is not JSON: {error}") from None
    return check(record, blocks)


def write(record, path, blocks=BLOCKS):
    Path(path).write_text(json.dumps(check(record, blocks), indent=2) + "\n")
