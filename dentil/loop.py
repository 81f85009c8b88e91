# ----------------------------------------------------------------------------
# loop.py   Loop gain, bandwidth and phase margin after calibration
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from dentil import design, trim

COUNT_RATIO   = trim.COUNT_RATIO          # calibration divides by 16
COUNT_WINDOW  = 2 ** trim.KVCO_EXP        # reference cycles a Kvco count
BANK_WINDOW   = 64           # reference cycles a bank-search count
BANK_TAP      = 3            # vcal tap of the bank search
RATIOS        = range(16, 32)
BANDWIDTH     = (1.5e6, 3.0e6)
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


def mode_gain(mode, k_ss, icp, ratio):
    """Detector gain in A/rad of oscillator phase.

    Combined mode has the dead zone off, so the pump acts linearly about its own centre, which lies within
    the centre offset of the sampler's lock point. Both detectors then act on the same small phase error
    and their gains add.
    """
    pump = icp / (2 * np.pi * ratio)
    if mode == "locked":
        return k_ss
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
    """Gm and pump codes, the lock index and the walk, from the logic's counts at the ladder taps."""
    found = trim.walk(count_at, ratio, trim.KVCO_EXP)
    return (*trim.trim_codes(found["step"], found["distance"], ratio, trim.KVCO_EXP), found["index"], found)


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


def calibrations(record):
    """Every band and ratio that the walk brackets, with its counts, codes and true lock voltage."""
    taps = record["vcal_v"]
    found = []
    for band, curve in sorted(curves(record).items()):
        def count_at(tap, curve=curve):
            return count(float(curve(taps[tap])))

        for ratio in RATIOS:
            try:
                gm_code, cp_code, index, walked = trims(count_at, ratio)
            except trim.Miss:
                continue
            low, high = taps[walked["low_tap"]], taps[walked["low_tap"] + walked["distance"]]
            lock = lock_voltage(curve, ratio * design.F_REF, low, high)
            bank_count = count(float(curve(taps[BANK_TAP])), BANK_WINDOW)
            found.append(dict(band=band, ratio=ratio, step=walked["step"], distance=walked["distance"],
                              taps=walked["counts"], lock_v=lock,
                              estimate_v=taps[index], bank_count=bank_count, kvco=curve.slope(lock),
                              gm_code=gm_code, cp_code=cp_code))
    if not found:
        raise LoopError("no band brackets any ratio from 16 to 31")

    # The band that the search keeps for each ratio: its 64-cycle count at tap 3 nearest the target,
    # the lower band on a tie (logic description, rule 2.2)
    for ratio in {case["ratio"] for case in found}:
        wanted = ratio * BANK_WINDOW // COUNT_RATIO
        chosen = min((case for case in found if case["ratio"] == ratio),
                     key=lambda case: (abs(case["bank_count"] - wanted), case["band"]))
        chosen["chosen"] = True
    return found


def evaluate(record):
    """Every accepted calibration case with bandwidth and margin in each mode, and the worst of each."""
    amplitude = record["amp_hi_trip_v"] * record["iso_gain"] * record["held_ratio"]
    cases = {mode: [] for mode in MODES}
    for case in calibrations(record):
        k_ss = amplitude * record["gm_a_per_v"][case["gm_code"]] * record["duty"]
        icp = record["icp_a"][case["cp_code"]]
        for mode in MODES:
            gain = mode_gain(mode, k_ss, icp, case["ratio"])
            bandwidth, margin, crossover = margins(gain, case["kvco"], record["filter"])
            cases[mode].append(dict(case, k_ss=k_ss, icp=icp, gain=gain, bw_hz=bandwidth, pm_deg=margin,
                                    crossover_hz=crossover))
    # The rows take the bands that the search keeps; every band that brackets a ratio is printed beside them
    worst = {}
    for mode, found in cases.items():
        kept = [case for case in found if case.get("chosen")]
        worst[mode] = {"bw": worst_bandwidth(kept), "pm": lowest_margin(kept)}
        worst[f"{mode}_any"] = {"bw": worst_bandwidth(found), "pm": lowest_margin(found)}
    return cases, worst
