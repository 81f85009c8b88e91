# ----------------------------------------------------------------------------
# spur.py   Reference spur of the closed loop
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import resource
from pathlib import Path

import numpy as np

from dentil import design, loop, measure, oscillator, spice, trim
from dentil import start as loop_start
from dentil.decks import measurement_deck, top_instance, transistor_cells

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / design.F_REF

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# Oscillator measurement
TOP_TAP           = trim.HIGH_TAP
CENTRE_WINDOW     = (6e-9, 16.5e-9)
FIRST_PLATEAU     = 50e-9
PLATEAU           = 15e-9
PLATEAU_READ      = 8e-9
GUESS_SLOPE       = 100e6
FIT_OFFSETS       = (-0.15, 0.0, 0.15)
FALLBACKS         = ("optran 1 1 1 100n 10u 0", "optran 1 1 1 100p 150n 20n")

# Loop run
PRE_ROLL          = 20e-9
WINDOW            = 12e-9
PROBE_PHASES      = (80e-12, 120e-12)   # asked of the alignment for the two held runs
PROBE_CYCLES      = 6                   # the charge fell 1.8 fC from the third cycle to the sixth
SETTLED_DRIFT     = 2e-12               # largest move of the sampled phase over the read window
PRESET_RESISTANCE = 300
SETTLE_CYCLES     = 8                   # the spur moved under 0.03 dB from 20 cycles
READ_CYCLES       = 8
SENSES            = (("XSMP", "vctrl", "smp"), ("XCP", "vctrl", "cp"), ("XISO", "osc_p", "isop"),
                     ("XISO", "osc_n", "ison"))

OPERATING_POINTS = {}


class SpurError(measure.MeasurementError):
    """The run cannot give a spur estimate."""


def cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def read_waves(path, names):
    """Columns of a wrdata file by name; a missing, short or garbled file raises."""
    try:
        waves = spice.waveforms(path, ["time"] + list(names))
    except spice.SimulationError as error:
        raise SpurError(str(error)) from None
    t = waves["time"]
    kept = np.concatenate([[True], np.diff(t) > 0])
    return {name: values[kept] for name, values in waves.items()}


def window(t, v, start, stop):
    t, v = measure._checked(t, v)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise SpurError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the waveform")
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 16:
        raise SpurError("the window holds too few points")
    return np.concatenate([[start], t[inside], [stop]]), np.interp(
        np.concatenate([[start], t[inside], [stop]]), t, v)


def fourier(t, v, frequency, start, stop):
    """Peak amplitude of the component at frequency over [start, stop], which must span whole cycles.
    A straight line through the window is removed first, so that a slow drift does not leak into it."""
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise SpurError(f"the window spans {cycles:.4f} cycles, not a whole number")
    grid = np.linspace(start, stop, 64 * int(round(cycles)) * 16 + 1)
    tw, vw = window(t, v, start, stop)
    values = np.interp(grid, tw, vw)
    values = values - np.polyval(np.polyfit(grid - start, values, 1), grid - start)
    angle = 2 * np.pi * frequency * (grid - start)
    weight = np.full(grid.size, 1.0)
    weight[[0, -1]] = 0.5
    span = np.sum(weight)
    return float(2 * abs(np.sum(weight * values * np.exp(-1j * angle))) / span)


def cycle_charges(t, current, edges):
    """Charge of each cycle between successive edges: the peak-to-peak of its running integral and its
    net value, in coulombs."""
    t, current = measure._checked(t, current)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise SpurError("the charge needs at least two edges")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise SpurError("an edge lies outside the waveform")
    swings, nets = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        tw, iw = window(t, current, start, stop)
        charge = np.concatenate([[0.0], np.cumsum(np.diff(tw) * (iw[1:] + iw[:-1]) / 2)])
        swings.append(np.ptp(charge))
        nets.append(charge[-1])
    return np.array(swings), np.array(nets)


def kick_phase(t, current, phase, capacitance, amplitude, frequency, start, stop):
    """Peak phase modulation at frequency from a differential current into the tank.

    A charge dq moves the differential tank voltage A sin(theta) by dq / C and its phase by
    dq cos(theta) / (C A). phase is the oscillator's phase in cycles. The mean rate, which the tank's
    steady loads give, is taken out with the line that fourier removes.
    """
    if capacitance <= 0 or amplitude <= 0:
        raise SpurError("the kick needs a positive tank capacitance and swing")
    t, current = measure._checked(t, current)
    _, phase = measure._checked(t, phase)
    rate = current * np.cos(2 * np.pi * phase) / (capacitance * amplitude)
    theta = np.concatenate([[0.0], np.cumsum(np.diff(t) * (rate[1:] + rate[:-1]) / 2)])
    return fourier(t, theta, frequency, start, stop)


def tank_load(t, current, phase, amplitude, frequency):
    """Differential capacitance that the current into the tank stands for, averaged over each oscillator
    period: a load C draws -C A w cos(theta)."""
    t, current = measure._checked(t, current)
    _, phase = measure._checked(t, phase)
    weighted = -2 * current * np.cos(2 * np.pi * phase) / (amplitude * 2 * np.pi * frequency)
    return carrier_free(t, weighted, 1 / frequency)


def ripple_spur_dbc(kvco, ripple, reference=design.F_REF):
    """Narrowband FM sideband of a ripple of peak amplitude ripple on vctrl, in dBc."""
    if kvco <= 0 or ripple <= 0:
        raise SpurError("the ripple term needs a positive Kvco and ripple")
    return 20 * math.log10(kvco * ripple / (2 * reference))


def phase_spur_dbc(peak):
    """Sideband of a sinusoidal phase modulation of peak radians, in dBc."""
    if peak <= 0:
        raise SpurError("the kick term needs a positive phase modulation")
    return 20 * math.log10(peak / 2)


def worst_sum_dbc(*terms):
    """Sidebands added in amplitude, as if they were in phase."""
    return 20 * math.log10(sum(10 ** (term / 20) for term in terms))


def tank_capacitance(inductance, frequency):
    """Differential capacitance that resonates with the coil at the frequency."""
    return 1 / ((2 * math.pi * frequency) ** 2 * inductance)


def coil_inductance(text):
    """Series inductance of the coil subcircuit in a netlist."""
    found = re.search(r"^\.subckt\s+coil\b.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise SpurError("the netlist holds no coil subcircuit")
    values = [value for value in re.findall(r"^L\S*\s+\S+\s+\S+\s+(\S+)", found[0], re.M | re.I)]
    if len(values) != 1:
        raise SpurError(f"the coil holds {len(values)} inductors, one expected")
    number = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(n|p|u)?h?", values[0].lower())
    if not number:
        raise SpurError(f"the coil's inductance {values[0]} is not a number")
    return float(number[1]) * {"n": 1e-9, "p": 1e-12, "u": 1e-6, None: 1.0}[number[2]]


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------

def tap_volts(tap, corner):
    """vcal tap as the lock bench takes it, following vdd."""
    return trim.tap_voltage(tap) * corner.vdd / 1.8


def run_oscillator(text, folder, name, first=0):
    """Run an oscillator deck, and return the operating point it took: 0 for its own, or the number of
    the fallback.

    Some mismatch samples leave the oscillator deck with no operating point (source stepping stops on a
    singular varactor gate node). Such a deck is repeated from ngspice's transient operating point run
    for 10 us in 100 ns steps, or else for 150 ns with the supplies ramped over 20 ns. In sample 1 at
    ss_hot a transient operating point of 5 ns left the bias still rising and the oscillator started only
    90 ns into the run, and the ramped one overflowed a cosh in the varactor model in the curve run. Both
    ignore the squarer's .ic, which only ff_cold needs, so the line is dropped. The callers refuse a run
    whose oscillator swings less than 0.1 V, and the curve run's divider taps show whether the prescaler
    divided. A sample whose first deck needed a fallback needs it for every deck, so the later decks
    start from it (first) instead of failing their own operating point again."""
    failure = None
    if not first:
        try:
            spice.run(text, folder, name)
            return 0
        except spice.OperatingPointError as error:
            if "\n.control\n" not in text:
                raise
            failure = error
    plain = re.sub(r"^\.ic\s.*\n", "", text, flags=re.M | re.I)
    for count, fallback in enumerate(FALLBACKS, 1):
        if count < first:
            continue
        try:
            spice.run(plain.replace("\n.control\n", f"\n.control\n{fallback}\n", 1), folder, name)
            return count
        except spice.SimulationError as error:
            failure = error
    raise failure


def band_frequency(folder, corner, band, volts, fallbacks):
    tag = f"b{band}"
    fallbacks.append(run_oscillator(measurement_deck(corner, [(tag, band, volts, 0.0)], start=CENTRE_WINDOW[0],
                                                     stop=CENTRE_WINDOW[1]), folder / "bands", tag,
                                    max(fallbacks, default=0)))
    found = oscillator.read(folder / "bands", tag, start=CENTRE_WINDOW[0])
    if found["amplitude"] < oscillator.STARTED:
        raise SpurError(f"band {band} swings {found['amplitude'] * 1e3:.1f} mV at {volts:.3f} V, so it has not started")
    return found["f"]


def highest_band(folder, corner, target, fallbacks):
    """The lowest band that reaches the target at the top tap of the count pair, which gives the highest
    lock voltage that the count pair brackets. The frequencies rise with the band code. The top band and
    its neighbour are tried first, because the slow corner, where the spur is judged, locks in the top
    band, and the bands below are searched by halves."""
    top = tap_volts(TOP_TAP, corner)
    found = {band: band_frequency(folder, corner, band, top, fallbacks) for band in (7, 6)}
    if found[7] < target:
        raise SpurError(f"band 7 reaches only {found[7] / 1e9:.4f} GHz at {top:.2f} V")
    if found[6] < target:
        return 7, found
    low, high = 0, 6
    while low < high:
        middle = (low + high) // 2
        if middle not in found:
            found[middle] = band_frequency(folder, corner, middle, top, fallbacks)
        if found[middle] < target:
            low = middle + 1
        else:
            high = middle
    return low, found


def curve(folder, corner, band, levels, fallbacks):
    """Frequency, swing, common mode and divider taps on plateaus of vctrl in one run."""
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
    fallbacks.append(run_oscillator(text.replace(source, f"VCTRL  vctrl_drive 0 PWL({' '.join(points)})"),
                                    folder / "curve", "curve", max(fallbacks, default=0)))
    names = ["v(osc_p)", "v(osc_n)", "v(div_e)", "v(div_c)", "v(div_l)", "v(vs_p)", "v(vs_n)", "v(vctrl)"]
    waves = read_waves(folder / "curve" / "curve.txt", names)
    t = waves["time"]
    differential = waves["v(osc_p)"] - waves["v(osc_n)"]
    plateaus = []
    for start, stop in windows:
        inside = (t >= start) & (t <= stop)
        plateaus.append(dict(vctrl=float(np.mean(waves["v(vctrl)"][inside])),
                             f=measure.frequency(t, differential, start, stop),
                             amplitude=measure.peak_amplitude(t, differential, start, stop),
                             common=float(np.mean((waves["v(osc_p)"] + waves["v(osc_n)"])[inside])) / 2,
                             window=(start, stop)))
    stopped = [plateau for plateau in plateaus if plateau["amplitude"] < oscillator.STARTED]
    if stopped:
        raise SpurError(f"the oscillator swings {stopped[0]['amplitude'] * 1e3:.1f} mV on the plateau at "
                        f"{stopped[0]['vctrl']:.3f} V, so it has not started")
    return plateaus, waves


def divider_taps(waves, vdd, window):
    """Lag of div_c behind the oscillator's rising crossing, the tap step and the edge, as the lock bench
    fits its prescaler stand-in."""
    t = waves["time"]
    start, stop = window
    rising = measure.crossings(t, waves["v(osc_p)"] - waves["v(osc_n)"])
    period = float(np.median(np.diff(rising[(rising > start) & (rising < stop)])))

    def rises(name, level=vdd / 2):
        edges = measure.crossings(t, waves[name], level)
        return edges[(edges > start - 20e-9) & (edges < stop)]

    centre, early, late = rises("v(div_c)"), rises("v(div_e)"), rises("v(div_l)")
    if min(centre.size, early.size, late.size) < 1:
        raise SpurError("the prescaler gave no divided edge in the measurement window")
    lags = [edge - rising[rising < edge][-1] for edge in centre]
    spacing = [np.min(np.abs(late - edge)) + np.min(np.abs(edge - early)) for edge in centre]
    low, high = rises("v(div_c)", 0.1 * vdd), rises("v(div_c)", 0.9 * vdd)
    edge = float(np.median([high[high > rise][0] - rise for rise in low if np.any(high > rise)]))
    lag = float(np.median(lags))
    return dict(period=period, tcq=lag if lag > 40e-12 else lag + period,
                tdead=float(np.median(spacing)) / 2 - period / 2, tedge=edge / 0.8)


def quadratic(points, target):
    """Quadratic through (vctrl, f) points, with the voltage and slope where it meets the target."""
    volts = np.array([point[0] for point in points])
    found = np.array([point[1] for point in points])
    centre = float(np.mean(volts))
    second, first, offset = np.polyfit(volts - centre, found, 2)
    roots = np.roots([second, first, offset - target]) if abs(second) > 1e-3 else np.array([(target - offset) / first])
    roots = [root.real + centre for root in np.atleast_1d(roots) if abs(root.imag) < 1e-9]
    inside = [root for root in roots if design.V_LOW - 0.2 <= root <= design.V_HIGH + 0.2]
    if not inside:
        raise SpurError(f"the band does not reach {target / 1e9:.4f} GHz near the measured plateaus")
    lock = min(inside, key=lambda root: abs(root - centre))
    return dict(vmid=centre, fbase=offset, kvco=first, kvco2=second, lock=lock, slope=first + 2 * second * (lock - centre))


def measure_oscillator(folder, corner, target=design.N * design.F_REF):
    """Band, tuning fit about the lock voltage, trim codes from the count pair, and the stand-ins' values."""
    fallbacks = []
    band, tops = highest_band(folder, corner, target, fallbacks)
    guess = tap_volts(TOP_TAP, corner) - (tops[band] - target) / GUESS_SLOPE
    near = [min(design.V_HIGH + 0.1, max(design.V_LOW, guess + offset)) for offset in FIT_OFFSETS]
    taps = (trim.START_TAP, TOP_TAP, trim.LOW_TAP)
    levels = near + [tap_volts(tap, corner) for tap in taps]
    plateaus, waves = curve(folder, corner, band, levels, fallbacks)
    at_tap = dict(zip(taps, plateaus[len(near):]))

    def count_at(tap):
        return loop.count(at_tap[tap]["f"])

    try:
        gm_code, cp_code, index, walked = loop.trims(count_at, design.N)
    except trim.Miss as error:
        raise SpurError(f"the count pair of band {band} misses the target: {error}") from None
    shape = quadratic([(plateau["vctrl"], plateau["f"]) for plateau in plateaus[:len(near)]], target)
    middle = plateaus[1]
    divider = divider_taps(waves, corner.vdd, middle["window"])
    fits = {"vco": dict(fbase=shape["fbase"], fstep=0, kvco=shape["kvco"], kvco2=shape["kvco2"], vmid=shape["vmid"],
                        vcm=middle["common"], amplitude=middle["amplitude"], amp_code=design.PRESET["amp"],
                        vnom=corner.vdd),
            "prescaler": {key: divider[key] for key in ("period", "tcq", "tdead", "tedge")}}
    codes = dict(design.PRESET, band=band, gm_trim=gm_code, cp_trim=cp_code)
    return dict(band=band, tops=tops, shape=shape, fits=fits, codes=codes, walk=walked, index=index,
                amplitude=middle["amplitude"], plateaus=plateaus, fallbacks=sum(fallbacks))


# ----------------------------------------------------------------------------
# Loop netlist
# ----------------------------------------------------------------------------

def netlist_text():
    source = os.environ.get("SIGNOFF_NETLIST")
    if source:
        return Path(source).read_text()
    return "\n".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in design.CELLS
                     if (ROOT / "circuits" / f"{cell}.spice").is_file())


def behavioural(cell):
    """A stand-in renamed cell_fit, so that it sits beside the transistor cell of the same name."""
    text = (ROOT / "model/behavioural" / f"{cell}.spice").read_text()
    text, found = re.subn(rf"^\.subckt\s+{cell}\b", f".subckt {cell}_fit", text, flags=re.M)
    text = re.sub(rf"^\.ends\s+{cell}\b", f".ends {cell}_fit", text, flags=re.M)
    if found != 1:
        raise spice.SimulationError(f"the stand-in of {cell} defines no subcircuit {cell}")
    return text


def sensed(line, pin, tag):
    """An instance line with one of its nets renamed, so that a zero-volt source can carry its current."""
    words = line.split()
    if pin not in words[1:-1]:
        raise spice.SimulationError(f"{words[0]} has no net {pin} to sense")
    index = words.index(pin, 1)
    words[index] = f"{pin}_{tag}"
    return " ".join(words)


def top_level(fits):
    """The top level with the stand-ins and a zero-volt source in each sensed branch."""
    lines = []
    for line in loop_start.logical((ROOT / "circuits/dentil.spice").read_text()):
        words = line.split()
        if line.startswith("X"):
            for instance, pin, tag in SENSES:
                if words[0].upper() == instance:
                    line = sensed(line, pin, tag)
                    words = line.split()
            if words[-1] in fits:
                cell = words[-1]
                parameters = " ".join(f"{name}={value:.6g}" for name, value in fits[cell].items())
                line = f"{line.rstrip()[: -len(cell)]}{cell}_fit {parameters}"
        if words and words[0].lower() == ".ends":
            lines.append("* Current sense")
            lines += [f"VS{tag.upper():<6} {pin}_{tag} {pin} 0" for _, pin, tag in SENSES]
        lines.append(line)
    return "\n".join(lines)


def netlist(corner, fits, codes, ref_delay, vctrl, release, top):
    levels = design.control_levels(codes)
    sources = "\n".join(f"V{name.upper():<9} {name}_drive 0 {{{level}*vdd}}\nR{name.upper():<9} {name}_drive {name} 1k"
                        for name, level in levels.items())
    hold = "1" if release is None else f"PWL(0 1 {release:.6e} 1 {release + 20e-12:.6e} 0)"
    models = "\n".join(behavioural(cell) for cell in fits)
    return f"""Dentil spur loop at N = {design.N}
{spice.header(corner)}
.options method=trap
{chr(10).join(transistor_cells())}
{models}
{top}

* Supplies and reference
VDD     vdd     0  {{vdd}}
VDDOSC  vdd_osc 0  {{vdd}}
* The sine starts at its mean and falls, so the AC-coupled input holds no charge at t = 0
VREF    ref_src 0  SIN(0 {design.REF_AMPLITUDE} {design.F_REF:g} {ref_delay:.6e} 0 180)
RREF    ref_src ref_in 50

* Register levels
{sources}

* Preset of vctrl
VPRESET preset 0 {vctrl:.6f}
RPRESET preset preset_r {PRESET_RESISTANCE}
VHOLD   hold   0 {hold}
SPRESET preset_r vctrl hold 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e14

{top_instance()}
"""


def half_point(folder, corner, fits, codes, vctrl, keep, cuts=None):
    """Operating point of one half of the loop (dentil.start)."""
    key = (corner.name, keep, json.dumps(fits, sort_keys=True), json.dumps(codes, sort_keys=True), round(vctrl, 7),
           json.dumps(cuts, sort_keys=True))
    if key not in OPERATING_POINTS:
        name = f"op{len(OPERATING_POINTS)}"
        top, tied = loop_start.half(top_level(fits), keep, cuts)
        holds = ".ic v(xtop.xvco.phase)=0" if "XVCO" in keep else ""
        text = f"""{netlist(corner, fits, codes, 0.0, vctrl, None, top)}
* The first Newton pass can overflow a cosh in the varactor model, so the operating point goes
* straight to gmin stepping.
.options noopiter
{".options gmin=" + format(spice.GMIN, "g") if "XDIV" not in keep else ""}
{holds}
.control
* A plain op would ignore the .ic holds, so the operating point is that of a transient of two steps
tran 1p 2p
set filetype=ascii
write op.raw
.endc
.end
"""
        spice.run(text, folder / name, name)
        OPERATING_POINTS[key] = loop_start.operating_point(folder / name / "op.raw", tied)
    return OPERATING_POINTS[key]


def start_state(folder, corner, fits, codes, vctrl):
    """Every node from the oscillator and detector halves, the sensed nets beside their own nets."""
    tank = half_point(folder, corner, fits, codes, vctrl, loop_start.OSCILLATOR)
    cuts = {net: tank[f"xtop.{net}"] for net in loop_start.CUT}
    detector = half_point(folder, corner, fits, codes, vctrl, loop_start.DETECTOR, cuts)
    loop_start.check_cut(tank, detector)
    state = loop_start.merge(tank, detector)
    for _, pin, tag in SENSES:
        outer = pin if pin in loop_start.TANK_PORTS else f"xtop.{pin}"
        state[f"xtop.{pin}_{tag}"] = state[outer]
    return state


PROBES = (("time", None), ("vctrl", "v(vctrl)"), ("trk", "v(xtop.trk)"), ("div_c", "v(xtop.div_c)"),
          ("vs_p", "v(xtop.vs_p)"), ("vs_n", "v(xtop.vs_n)"), ("osc_p", "v(xtop.osc_p)"),
          ("osc_n", "v(xtop.osc_n)"), ("phase", "v(xtop.xvco.phase)"), ("ref_rep", "v(xtop.xpfd.ref_rep)"),
          ("pump_act", "v(pump_act)"), ("i_smp", "i(v.xtop.vssmp)"), ("i_cp", "i(v.xtop.vscp)"),
          ("i_isop", "i(v.xtop.vsisop)"), ("i_ison", "i(v.xtop.vsison)"))


def loop_deck(corner, fits, codes, ref_delay, vctrl, stop, release, state):
    vectors = [expression for _, expression in PROBES[1:]]
    saves = "\n".join(".save " + " ".join(vectors[index:index + 6]) for index in range(0, len(vectors), 6))
    return f"""{netlist(corner, fits, codes, ref_delay, vctrl, release, top_level(fits))}
* Start
* The whole loop is never solved in DC. Every node starts from the state of the two halves.
{loop_start.conditions(state)}
.options gmin={spice.GMIN:g}
{saves}
.tran 2p {stop:.6e} 0 {design.MAX_STEP:g} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt {" ".join(vectors)}
.endc
.end
"""


def run_loop(folder, name, corner, fits, codes, ref_delay, vctrl, stop, release, state):
    spice.run(loop_deck(corner, fits, codes, ref_delay, vctrl, stop, release, state), folder / name, name)
    columns = spice.columns(folder / name / "waves.txt", len(PROBES))
    kept = np.concatenate([[True], np.diff(columns[0]) > 0])
    return {label: column[kept] for (label, _), column in zip(PROBES, columns)}


# ----------------------------------------------------------------------------
# Alignment
# ----------------------------------------------------------------------------

def falls(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], vdd / 2, rising=False)


def alignment(waves, vdd, since, phase):
    """Reference delay that puts the first counted trk fall phase ahead of a detector crossing, with the
    divider's centre tap nearest the PFD's delayed reference, and the time of that fall."""
    t = waves["time"]
    trk = falls(waves, "trk", vdd)
    late = trk[trk > since]
    if late.size < 2:
        raise SpurError("the open run gave too few trk edges to time the reference path")
    lag = float(np.median(late - np.floor(late / PERIOD) * PERIOD))
    replica = measure.crossings(t, waves["ref_rep"], vdd / 2)
    lags = [replica[replica > edge][0] - edge for edge in trk if np.any(replica > edge)]
    if not lags:
        raise SpurError("the PFD's replica path gave no edge after trk")
    replica_lag = float(np.median(lags))
    crossings = measure.crossings(t, waves["vs_p"] - waves["vs_n"])
    rises = measure.crossings(t, waves["div_c"], vdd / 2)
    candidates = crossings[(crossings > since) & (crossings < since + WINDOW)]
    if candidates.size == 0 or rises.size == 0:
        raise SpurError("the open run gave no detector crossing or divider edge to align to")

    def offset(sample):
        target = sample + replica_lag
        return target - rises[np.argmin(np.abs(rises - target))]

    sample = min((crossing - phase for crossing in candidates), key=lambda value: abs(offset(value)))
    return (sample - lag) % PERIOD, sample, offset(sample)


# ----------------------------------------------------------------------------
# Spur run
# ----------------------------------------------------------------------------

def sampled_phases(waves, vdd, since):
    """trk falls after since, each with the lag of the nearest detector crossing behind it."""
    t = waves["time"]
    trk = falls(waves, "trk", vdd)
    trk = trk[trk > since - 1e-10]
    crossings = measure.crossings(t, waves["vs_p"] - waves["vs_n"])
    if trk.size < 2 or crossings.size == 0:
        raise SpurError("the run gave no trk fall or detector crossing to time the sampled phase")
    return trk, np.array([crossings[np.argmin(np.abs(crossings - edge))] - edge for edge in trk])


def held_charge(folder, name, corner, fits, codes, vctrl, state, opened, phase):
    """Sampled phase and net charge into vctrl in the last cycle of a run with vctrl held at its preset, so
    that the phase stays where the alignment put it."""
    ref_delay, first, _ = alignment(opened, corner.vdd, PRE_ROLL, phase)
    stop = first + PROBE_CYCLES * PERIOD + 0.5e-9
    waves = run_loop(folder, name, corner, fits, codes, ref_delay, vctrl, stop, None, state)
    trk, phases = sampled_phases(waves, corner.vdd, first)
    _, nets = cycle_charges(waves["time"], waves["i_smp"] + waves["i_cp"], trk[-2:])
    return float(phases[-2]), float(nets[-1])


def own_lock_phase(folder, corner, fits, codes, vctrl, state, opened):
    """The sampled phase at which the filter takes no net charge, by a secant through two held runs, and
    the phase to ask of the alignment for it. The output mirrors' mismatch moves the lock point by tens of
    picoseconds from sample to sample. The alignment lands 20 to 30 ps from the phase asked, so the two
    held runs also map the phase asked onto the phase found."""
    points = [held_charge(folder, f"probe{index}", corner, fits, codes, vctrl, state, opened, phase)
              for index, phase in enumerate(PROBE_PHASES)]
    (phase_a, charge_a), (phase_b, charge_b) = points
    if charge_a == charge_b or phase_a == phase_b:
        raise SpurError("the held runs gave the same charge at both phases, so no lock point")
    found = phase_a - charge_a * (phase_b - phase_a) / (charge_b - charge_a)
    if not -0.5 / (design.N * design.F_REF) < found < 1 / (design.N * design.F_REF):
        raise SpurError(f"the held runs put the lock point at {found * 1e12:.1f} ps, outside one oscillator period")
    asked = PROBE_PHASES[0] + (found - phase_a) * (PROBE_PHASES[1] - PROBE_PHASES[0]) / (phase_b - phase_a)
    return found, asked, points


def settle(folder, corner, oscillator_result, settle_cycles=SETTLE_CYCLES, read_cycles=READ_CYCLES):
    """The loop from its preset at the fitted lock voltage and the sample's own lock phase, run until
    settled; waveforms, the first counted edge and the start figures."""
    fits, codes = oscillator_result["fits"], oscillator_result["codes"]
    vctrl = oscillator_result["shape"]["lock"]
    state = start_state(folder, corner, fits, codes, vctrl)
    opened = run_loop(folder, "open", corner, fits, codes, 0.0, vctrl, PRE_ROLL + WINDOW, None, state)
    phase, asked, points = own_lock_phase(folder, corner, fits, codes, vctrl, state, opened)
    ref_delay, first, offset = alignment(opened, corner.vdd, PRE_ROLL, asked)
    stop = first + (settle_cycles + read_cycles) * PERIOD + 1e-9
    waves = run_loop(folder, "loop", corner, fits, codes, ref_delay, vctrl, stop, first - design.RELEASE_LEAD, state)
    start = {"start_phase_ps": phase * 1e12, "start_dz_offset_ps": offset * 1e12}
    for index, (probe_phase, charge) in enumerate(points):
        start |= {f"probe{index}_phase_ps": probe_phase * 1e12, f"probe{index}_charge_fc": charge * 1e15}
    return waves, first, start


def carrier_free(t, current, period):
    """The current averaged over one oscillator period on a uniform grid, which removes the tank's steady
    reactive loading and leaves what moves from cycle to cycle."""
    t, current = measure._checked(t, current)
    width = 50
    step = period / width
    grid = np.arange(t[0], t[-1], step)
    if grid.size <= width:
        raise SpurError("the waveform is shorter than one oscillator period")
    values = np.convolve(np.interp(grid, t, current), np.full(width, 1 / width), "valid")
    return grid[:values.size] + (width - 1) / 2 * step, values


def drift(t, v, edges):
    """Mean of the last cycle less the mean of the first."""
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        tw, vw = window(t, v, start, stop)
        means.append(float(np.sum(np.diff(tw) * (vw[1:] + vw[:-1]) / 2)) / (stop - start))
    return means[-1] - means[0]


def spur_figures(waves, first, vdd, kvco, inductance, frequency, read_cycles=READ_CYCLES):
    """Ripple, charges and the two spur terms over the last read_cycles reference cycles."""
    t = waves["time"]
    trk = falls(waves, "trk", vdd)
    trk = trk[trk > first - 1e-10]
    if trk.size < read_cycles + 2:
        raise SpurError(f"the run holds {trk.size} counted trk falls, fewer than {read_cycles + 2}")
    edges = trk[-(read_cycles + 1):]
    start, stop = edges[0], edges[0] + read_cycles * PERIOD
    if abs(edges[-1] - stop) > 20e-12:
        raise SpurError(f"trk's period over the read window is off by {(edges[-1] - stop) * 1e12:.1f} ps")
    ripple = fourier(t, waves["vctrl"], design.F_REF, start, stop)
    filter_current = waves["i_smp"] + waves["i_cp"]
    swings, nets = cycle_charges(t, filter_current, edges)
    sampler_swings, sampler_nets = cycle_charges(t, waves["i_smp"], edges)
    tank_current = (waves["i_isop"] - waves["i_ison"]) / 2
    smooth_t, smooth = carrier_free(t, tank_current, 1 / frequency)
    tank_swings, _ = cycle_charges(smooth_t, smooth, edges)
    trk, phases = sampled_phases(waves, vdd, first)
    read = (trk >= start - 1e-10) & (trk <= stop + 1e-10)
    swing = measure.peak_amplitude(t, waves["osc_p"] - waves["osc_n"], start, stop)
    capacitance = tank_capacitance(inductance, frequency)
    peak_phase = kick_phase(t, tank_current, waves["phase"], capacitance, swing, design.F_REF, start, stop)
    load_t, load = tank_load(t, tank_current, waves["phase"], swing, frequency)
    read_load = load[(load_t >= start) & (load_t <= stop)]
    ripple_term = ripple_spur_dbc(kvco, ripple)
    kick_term = phase_spur_dbc(peak_phase)
    inside = (t >= start) & (t <= stop)
    pumps = measure.crossings(t, waves["pump_act"], vdd / 2)
    return {
        "ref_spur_dbc": worst_sum_dbc(ripple_term, kick_term),
        "ripple_spur_dbc": ripple_term,
        "kick_spur_dbc": kick_term,
        "ripple_mv": ripple * 1e3,
        "kick_fc": float(np.mean(swings)) * 1e15,
        "net_charge_fc": float(np.mean(nets)) * 1e15,
        "sampler_kick_fc": float(np.mean(sampler_swings)) * 1e15,
        "sampler_net_fc": float(np.mean(sampler_nets)) * 1e15,
        "tank_kick_fc": float(np.mean(tank_swings)) * 1e15,
        "tank_phase_mrad": peak_phase * 1e3,
        "tank_capacitance_pf": capacitance * 1e12,
        "tank_load_ff": float(np.mean(read_load)) * 1e15,
        "tank_load_step_ff": float(np.ptp(read_load)) * 1e15,
        "tank_swing_v": swing,
        "lock_vctrl_v": float(np.mean(waves["vctrl"][inside])),
        "vctrl_drift_mv": drift(t, waves["vctrl"], edges) * 1e3,
        "pump_pulses": int(np.count_nonzero(pumps > first)),
        "lock_phase_ps": float(np.mean(phases[read])) * 1e12,
        "phase_drift_ps": float(phases[read][-1] - phases[read][0]) * 1e12,
    }
