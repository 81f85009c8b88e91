# ----------------------------------------------------------------------------
# loop.py   Loop gain, bandwidth and phase margin after calibration
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from dentil import design, trim, vctrl_load

COUNT_RATIO   = trim.COUNT_RATIO          # calibration divides by 16
COUNT_WINDOW  = 2 ** trim.KVCO_EXP        # reference cycles a Kvco count
BANK_WINDOW   = 2 ** trim.BANK_EXP        # reference cycles a bank-search count and the retry's check
BANK_TAP      = trim.START_TAP             # vcal tap of the bank search
RATIOS        = range(16, 32)
BANDWIDTH     = (1.5e6, 3.0e6)
CENTRE_HZ     = 2.1e6        # closed-loop bandwidth that the trim table is centred on
TRIM_SOURCE   = "the shared trim table (dentil.trim)"
SEARCH_MARGIN = 0.2          # V beyond the taps searched for a lock voltage
MODES         = ("locked", "combined", "pfd")


class LoopError(ValueError):
    """The loop has no crossover or bandwidth in the searched range."""


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def impedance(s, r_ohm, c1_f, c2_f):
    """Filter impedance: R in series with C1, both across C2."""
    return (1 + s * r_ohm * c1_f) / (s * (c1_f + c2_f) * (1 + s * r_ohm * c1_f * c2_f / (c1_f + c2_f)))


def open_loop(frequency, gain, kvco, loop_filter):
    """L = K Z(s) 2 pi Kvco / s, with gain K in A/rad of oscillator phase and kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return gain * impedance(s, loop_filter["r_ohm"], loop_filter["c1_f"], loop_filter["c2_f"]) * 2 * np.pi * kvco / s


def margins(gain, kvco, loop_filter):
    """Closed-loop -3 dB bandwidth in Hz, phase margin in degrees and crossover in Hz."""
    if gain <= 0 or kvco <= 0:
        raise LoopError(f"the loop needs a positive gain and Kvco, not {gain:g} A/rad and {kvco:g} Hz/V")
    grid = np.logspace(2, 10, 4001)

    def magnitude(frequency):
        return abs(open_loop(frequency, gain, kvco, loop_filter))

    def closed(frequency):
        value = open_loop(frequency, gain, kvco, loop_filter)
        return abs(value / (1 + value))

    loop = np.abs(open_loop(grid, gain, kvco, loop_filter))
    below = np.flatnonzero((loop[:-1] >= 1) & (loop[1:] < 1))
    if below.size != 1:
        raise LoopError(f"|L| crosses unity {below.size} times between 100 Hz and 10 GHz")
    index = below[0]
    crossover = brentq(lambda f: magnitude(f) - 1, grid[index], grid[index + 1], xtol=1e-6)
    phase = math.degrees(np.angle(open_loop(crossover, gain, kvco, loop_filter)))
    transfer = np.abs(open_loop(grid, gain, kvco, loop_filter) / (1 + open_loop(grid, gain, kvco, loop_filter)))
    falls = np.flatnonzero((transfer[:-1] >= 2 ** -0.5) & (transfer[1:] < 2 ** -0.5))
    if falls.size == 0:
        raise LoopError("the closed loop never falls 3 dB below 10 GHz")
    index = falls[-1]
    bandwidth = brentq(lambda f: closed(f) - 2 ** -0.5, grid[index], grid[index + 1], xtol=1e-6)
    return bandwidth, 180.0 + phase, crossover


def centre_product(loop_filter, bandwidth=CENTRE_HZ):
    """K_ss Kvco (A/rad times Hz/V) that gives the closed-loop bandwidth with this filter.

    The open loop holds K_ss and Kvco only as their product, so one product serves every slope.
    """
    kvco = 100e6

    def error(log_product):
        return margins(math.exp(log_product) / kvco, kvco, loop_filter)[0] - bandwidth

    return math.exp(brentq(error, math.log(1.0), math.log(1e4), xtol=1e-9))


def mode_gain(mode, k_ss, icp, ratio):
    """Detector gain in A/rad of oscillator phase.

    Combined mode has the dead zone off, so the pump acts linearly about its own centre, which lies within
    the centre offset of the sampler's lock point. Both detectors then act on the same small phase error
    and their gains add.
    """
    if mode == "locked":
        return k_ss
    pump = icp / (2 * np.pi * ratio)
    if mode == "combined":
        return k_ss + pump
    if mode == "pfd":
        return pump
    raise ValueError(f"unknown detector mode {mode}")


# ----------------------------------------------------------------------------
# Worst cases
# ----------------------------------------------------------------------------

def window_margin(bandwidth, window=BANDWIDTH):
    """Distance inside the window to its nearer edge, negative outside."""
    return min(bandwidth - window[0], window[1] - bandwidth)


def worst_bandwidth(cases, window=BANDWIDTH):
    """The case whose bandwidth lies furthest outside the window, or nearest its edge if all are inside."""
    if not cases:
        raise LoopError("no calibration case to judge")
    return min(cases, key=lambda case: window_margin(case["bw_hz"], window))


def lowest_margin(cases):
    if not cases:
        raise LoopError("no calibration case to judge")
    return min(cases, key=lambda case: case["pm_deg"])


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def trims(count_at, ratio):
    """Gm and pump codes, the lock index and the count pair, from the logic's counts at the ladder taps."""
    found = trim.walk(count_at, ratio, trim.KVCO_EXP)
    return (*trim.trim_codes(found["step"], ratio), found["index"], found)


def count(frequency, window=COUNT_WINDOW):
    """Divided cycles that the logic counts at N = 16 over a window of reference cycles."""
    return math.floor(frequency / COUNT_RATIO / design.F_REF * window)


class Curve:
    """Frequency against vctrl: monotone cubic between the points, straight on beyond the ends."""

    def __init__(self, volts, frequencies):
        self.inner = PchipInterpolator(volts, frequencies, extrapolate=False)
        self.slope_of = self.inner.derivative()
        self.ends = (volts[0], volts[-1])

    def __call__(self, volts):
        volts = np.asarray(volts, dtype=float)
        inside = np.clip(volts, *self.ends)
        return self.inner(inside) + self.slope_of(inside) * (volts - inside)

    def slope(self, volts):
        return float(self.slope_of(np.clip(volts, *self.ends)))


def curves(record):
    return {band["band"]: Curve(band["vctrl"], band["freq_hz"]) for band in record["bands"]}


def lock_voltage(curve, target, low, high):
    """Control voltage where the curve meets the target, nearest the span between the two taps.

    A count is one 3.125 MHz step coarse, so an accepted target can lie up to one step beyond a tap.
    """
    grid = np.linspace(low - SEARCH_MARGIN, high + SEARCH_MARGIN, 2001)
    error = curve(grid) - target
    index = np.flatnonzero(np.sign(error[:-1]) != np.sign(error[1:]))
    if index.size == 0:
        raise LoopError(f"the band does not reach {target / 1e9:.4f} GHz between {grid[0]:.2f} and {grid[-1]:.2f} V")
    roots = [brentq(lambda volts: float(curve(volts)) - target, grid[k], grid[k + 1], xtol=1e-7) for k in index]
    return min(roots, key=lambda root: max(low - root, root - high, 0.0))


def tap_volts(record):
    """vctrl at each ladder tap: where the calibration path settles, or the ladder itself in a record without
    the path."""
    return record["cal_path"]["vctrl_v"] if "cal_path" in record else record["vcal_v"]


def calibrations(record):
    """Every band and ratio that the count pair brackets, or that the one-band retry after a miss reaches,
    with its counts, codes and true lock voltage."""
    taps = tap_volts(record)
    bands = curves(record)
    found = []
    for band, curve in sorted(bands.items()):
        def count_at(tap, curve=curve):
            return count(float(curve(taps[tap])))

        for ratio in RATIOS:
            final, retried = band, False
            try:
                gm_code, cp_code, index, walked = trims(count_at, ratio)
                low, high = taps[walked["low_tap"]], taps[walked["low_tap"] + walked["distance"]]
            except trim.Miss as miss:
                final = band + (1 if miss.upward else -1)
                if final not in bands:
                    continue
                check = count(float(bands[final](taps[BANK_TAP])), BANK_WINDOW)
                try:
                    walked = trim.retry(miss, check, ratio)
                except trim.Miss:
                    continue
                gm_code, cp_code = trim.trim_codes(walked["step"], ratio)
                index, retried = walked["index"], True
                low, high = taps[trim.LOW_TAP], taps[trim.HIGH_TAP]
                walked = dict(walked, counts=miss.counted + [(BANK_TAP, check)])
            try:
                lock = lock_voltage(bands[final], ratio * design.F_REF, low, high)
            except LoopError:
                continue
            bank_count = count(float(curve(taps[BANK_TAP])), BANK_WINDOW)
            found.append(dict(band=final, searched_band=band, retried=retried, ratio=ratio, step=walked["step"],
                              distance=walked["distance"], taps=walked["counts"], lock_v=lock, span=(low, high),
                              estimate_v=taps[index], bank_count=bank_count, kvco=bands[final].slope(lock),
                              gm_code=gm_code, cp_code=cp_code))
    if not found:
        raise LoopError("no band brackets any ratio from 16 to 31")

    # The band that the search keeps for each ratio: its 64-cycle count at tap 3 nearest the target,
    # the lower band on a tie (logic description, rule 2.2)
    for ratio in {case["ratio"] for case in found}:
        wanted = ratio * BANK_WINDOW // COUNT_RATIO
        chosen = min((case for case in found if case["ratio"] == ratio),
                     key=lambda case: (abs(case["bank_count"] - wanted), case["searched_band"]))
        chosen["chosen"] = True
    return found


# ----------------------------------------------------------------------------
# Amplitude search
# ----------------------------------------------------------------------------

def code_peaks(codes, peaks):
    """Tank peak at every amplitude code from the codes measured: straight between them and on along the
    end segments beyond them, because the tail current rises by one unit a code. One code measured holds
    its peak at every code, as in a run with fixed codes."""
    codes, peaks = np.asarray(codes, dtype=float), np.asarray(peaks, dtype=float)
    order = np.argsort(codes)
    codes, peaks = codes[order], peaks[order]
    if codes.size == 0 or codes.size != peaks.size or np.any(np.diff(codes) <= 0):
        raise LoopError(f"the tank peak needs distinct amplitude codes with a peak each, not {codes.tolist()}")
    if codes.size == 1:
        return [float(peaks[0])] * design.AMP_CODES
    wanted = np.arange(design.AMP_CODES, dtype=float)
    found = np.interp(wanted, codes, peaks)
    low, high = wanted < codes[0], wanted > codes[-1]
    found[low] = peaks[0] + (wanted[low] - codes[0]) * (peaks[1] - peaks[0]) / (codes[1] - codes[0])
    found[high] = peaks[-1] + (wanted[high] - codes[-1]) * (peaks[-1] - peaks[-2]) / (codes[-1] - codes[-2])
    return [float(value) for value in found]


def band_peaks(record, band):
    """Tank peak at every code in a band: the measured band's, scaled by frequency at 0.9 V to the power
    design.AMPLITUDE_POWER, as the loop model takes it."""
    amplitude = record["amplitude_v"]
    bands = curves(record)
    scale = (float(bands[band](design.V_MID)) / float(bands[amplitude["band"]](design.V_MID))) ** design.AMPLITUDE_POWER
    return [peak * scale for peak in code_peaks(amplitude["codes"], amplitude["peak_v"])]


def searched_code(peaks, trip):
    """The code that the logic's successive approximation reaches when amp_hi reads high above trip."""
    code = 8
    for bit in (3, 2, 1, 0):
        if peaks[code] > trip:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code


def searched_swing(record, band):
    """Amplitude code that the search reaches in a band, and the swing at vs in lock that it gives."""
    peaks = band_peaks(record, band)
    code = searched_code(peaks, record["amp_hi_trip_v"])
    return code, peaks[code] * record["iso_gain"]


def with_c2(record, vctrl):
    """The record's filter with C2 taken as the capacitance on vctrl at that control voltage."""
    return dict(record["filter"], c2_f=vctrl_load.c2_at(record, vctrl))


def judged(record, case, swing, modes=MODES):
    """One calibration case with its loop gain in each mode, the sampler seeing swing (V differential peak
    at vs in lock)."""
    k_ss = swing * record["held_ratio"] * record["gm_a_per_v"][case["gm_code"]] * record["duty"]
    icp = record["icp_a"][case["cp_code"]] if "icp_a" in record else None
    loop_filter = with_c2(record, case["lock_v"])
    found = {}
    for mode in modes:
        gain = mode_gain(mode, k_ss, icp, case["ratio"])
        bandwidth, margin, crossover = margins(gain, case["kvco"], loop_filter)
        # Margin with C2 at every ladder voltage of the accepted span, where the wells' share is largest
        # at the low end
        span = [volts for volts in tap_volts(record) if case["span"][0] - 1e-6 <= volts <= case["span"][1] + 1e-6]
        span_margin = min(margins(gain, case["kvco"], with_c2(record, volts))[1] for volts in span + [case["lock_v"]])
        found[mode] = dict(case, swing_v=swing, k_ss=k_ss, icp=icp, gain=gain, bw_hz=bandwidth, pm_deg=margin,
                           pm_span_deg=span_margin, c2_f=loop_filter["c2_f"], crossover_hz=crossover)
    return found


def evaluate(record, modes=MODES):
    """Every accepted calibration case with bandwidth and margin in each mode, and the worst of each. Locked
    mode alone needs no pump measurement. Each band holds the swing of the amplitude code that the search
    reaches there against the comparator's trip."""
    cases = {mode: [] for mode in modes}
    for case in calibrations(record):
        code, swing = searched_swing(record, case["band"])
        for mode, found in judged(record, dict(case, amp_code=code), swing, modes).items():
            cases[mode].append(found)
    # The rows take the bands that the search keeps; every band that brackets a ratio is printed beside them
    worst = {}
    for mode, found in cases.items():
        kept = [case for case in found if case.get("chosen")]
        worst[mode] = {"bw": worst_bandwidth(kept), "pm": lowest_margin(kept)}
        worst[f"{mode}_any"] = {"bw": worst_bandwidth(found), "pm": lowest_margin(found)}
    return cases, worst


# ----------------------------------------------------------------------------
# Trim table design
# ----------------------------------------------------------------------------

HELD_SWING = 0.95 * 0.75     # V at the sampler: the held share at the centre of 0.9 to 1.0 of 0.75 V at vs
GATED_DUTY = 0.44
SLOPES     = (60e6, 150e6)   # Hz/V, the oscillator's slope range at a lock


def table_design(records, bandwidth=CENTRE_HZ, centre_v=0.9):
    """Design data of the shared trim table from fit records (one a corner).

    The product K_ss Kvco of each record is solved for the bandwidth with its filter and the capacitance
    on vctrl at centre_v, and the table takes the geometric mean over the records. The sampler's Gm and
    the pump's Icp against code are the geometric means of the records' own.
    """
    if not records:
        raise LoopError("the trim table needs at least one fit record")
    products, gm, icp, names = [], [], [], []
    for record in records:
        for key in ("gm_a_per_v", "icp_a", "filter"):
            if key not in record:
                raise LoopError(f"fit record {record.get('corner', '?')} has no {key}")
        if len(record["gm_a_per_v"]) != trim.CODES or len(record["icp_a"]) != trim.CODES:
            raise LoopError(f"fit record {record.get('corner', '?')} does not hold {trim.CODES} codes")
        products.append(centre_product(with_c2(record, centre_v), bandwidth))
        gm.append(np.log(record["gm_a_per_v"]))
        icp.append(np.log(record["icp_a"]))
        names.append(record.get("corner", "?"))
    return {"kss_kvco": float(np.exp(np.mean(np.log(products)))), "held_swing_v": HELD_SWING, "duty": GATED_DUTY,
            "gm_a_per_v": [float(value) for value in np.exp(np.mean(gm, axis=0))],
            "icp_a": [float(value) for value in np.exp(np.mean(icp, axis=0))],
            "centre": {"bandwidth_hz": bandwidth, "vctrl_v": centre_v, "records": names,
                       "products": [float(value) for value in products]}}


def table_needs(design, slopes=SLOPES, ratios=(24, 25)):
    """Gm and Icp that the table's product asks for over a slope range, beside what the codes reach."""
    k_ss = [design["kss_kvco"] / slope for slope in slopes[::-1]]
    gm = [value / (design["held_swing_v"] * design["duty"]) for value in k_ss]
    icp = [2 * math.pi * ratio * value for ratio in (min(ratios), max(ratios)) for value in k_ss]
    return {"k_ss_a_per_rad": k_ss, "gm_a_per_v": gm, "icp_a": [min(icp), max(icp)],
            "gm_codes_a_per_v": [design["gm_a_per_v"][0], design["gm_a_per_v"][-1]],
            "icp_codes_a": [design["icp_a"][0], design["icp_a"][-1]]}
