# ----------------------------------------------------------------------------
# trim.py   Shared trim table for the sampler and pump codes
# ----------------------------------------------------------------------------

"""Gm and Icp trim codes from the Kvco count, as the logic computes them.

The logic counts divided cycles at N = 16 over 512 reference cycles with vctrl at 0.3 V and at 1.5 V.
span_and_index() turns those two counts into the span and the lock-voltage index with the same integer
arithmetic as the SystemVerilog, and trim_codes() looks up the codes that hold K_ss Kvco at its design
value. rtl/trim_table.sv is generated from this module by scripts/trim_table.py.
"""

import math

# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

REFERENCE_HZ  = 100e6
COUNT_RATIO   = 16             # divider setting during calibration
TABLE_EXP     = 9              # table spans are for 2^9 = 512-cycle windows
COUNT_HZ      = COUNT_RATIO * REFERENCE_HZ / 2 ** TABLE_EXP    # 3.125 MHz a count
V_LOW, V_HIGH = 0.3, 1.5
TAPS          = 8              # vcal ladder, also the lock-voltage index
SPAN_MIN      = 16
SPAN_MAX      = 79             # 64 spans, 40 to 206 MHz/V mean slope
CODES         = 32
THRESHOLD_SCALE = 256         # tap thresholds in 1/256 of the span

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

KSS_KVCO   = 1.25e-6 * 80e6    # A/rad times Hz/V
HELD_SWING = 0.95 * 0.75       # V at the sampler
DUTY       = 0.44

# Band 3 against vctrl (V, Hz), osc bench, tt, schematic
TUNING_POINTS = ((0.3, 2.361476e9), (0.8, 2.416995e9), (0.9, 2.431024e9), (1.0, 2.442554e9), (1.5, 2.467052e9))

# Sampler Gm (A/V) and pump Icp (A) against code, sampler and charge_pump benches, tt, schematic
GM_POINTS  = ((0, 2.87e-6), (14, 3.80e-6), (31, 6.01e-6))
ICP_POINTS = ((0, 117.53e-6), (16, 198.74e-6), (31, 274.56e-6))


# ----------------------------------------------------------------------------
# Counts to table indices
# ----------------------------------------------------------------------------

def count_target(ratio, window_exp=TABLE_EXP):
    """Count that the requested N gives at N = 16 over 2^window_exp reference cycles."""
    if not 16 <= ratio <= 31:
        raise ValueError(f"N = {ratio} is outside 16 to 31")
    return ratio << (window_exp - 4)


def span_and_index(count_low, count_high, ratio, window_exp=TABLE_EXP):
    """(span at the 512-cycle window, lock-voltage index 0 to 7) from the counts at 0.3 V and 1.5 V.

    The index counts the tap boundaries whose share of the span, on the measured tuning curve, lies at
    or below (target - count_low) / span, as the logic does with TAP_THRESHOLDS. A pair of counts that
    does not bracket the target raises ValueError, where the logic steps one band or raises range_err.
    """
    if window_exp not in (8, 9, 10):
        raise ValueError(f"Kvco window 2^{window_exp} is not 256, 512 or 1024 cycles")
    target = count_target(ratio, window_exp)
    if not (count_high > count_low and count_low <= target <= count_high):
        raise ValueError(f"counts {count_low} and {count_high} do not bracket {target}")
    span = count_high - count_low
    share = THRESHOLD_SCALE * (target - count_low)
    index = 0
    while index < TAPS - 1 and share >= TAP_THRESHOLDS[index] * span:
        index += 1
    if window_exp == 8:
        span <<= 1
    elif window_exp == 10:
        span >>= 1
    return span, index


def span_bin(span):
    """Row of the table: the span clamped to SPAN_MIN to SPAN_MAX, less SPAN_MIN."""
    return min(SPAN_MAX, max(SPAN_MIN, span)) - SPAN_MIN


# ----------------------------------------------------------------------------
# Design curves
# ----------------------------------------------------------------------------

def _log_quadratic(points, code):
    """Quadratic through three points in log domain."""
    (x0, y0), (x1, y1), (x2, y2) = [(x, math.log(y)) for x, y in points]
    value = (y0 * (code - x1) * (code - x2) / ((x0 - x1) * (x0 - x2))
             + y1 * (code - x0) * (code - x2) / ((x1 - x0) * (x1 - x2))
             + y2 * (code - x0) * (code - x1) / ((x2 - x0) * (x2 - x1)))
    return math.exp(value)


def gm_of_code(code):
    return _log_quadratic(GM_POINTS, code)


def icp_of_code(code):
    return _log_quadratic(ICP_POINTS, code)


def tap_voltage(index):
    return V_LOW + index * (V_HIGH - V_LOW) / (TAPS - 1)


def _tuning(volts):
    for (v0, f0), (v1, f1) in zip(TUNING_POINTS, TUNING_POINTS[1:]):
        if v0 <= volts <= v1:
            return f0 + (f1 - f0) * (volts - v0) / (v1 - v0)
    raise ValueError(f"{volts} V is outside the tuning points")


def tap_threshold(index):
    """Share of the span, in 1/256, at the boundary between tap index and tap index + 1."""
    boundary = tap_voltage(index) + (V_HIGH - V_LOW) / (TAPS - 1) / 2
    share = (_tuning(boundary) - _tuning(V_LOW)) / (_tuning(V_HIGH) - _tuning(V_LOW))
    return round(THRESHOLD_SCALE * share)


def shape_factor(index):
    """Slope over the tap's bin of the measured tuning curve, over the mean slope from 0.3 to 1.5 V.

    The curve is piecewise linear through the bench points, so a bin takes the mean of the measured
    segment slopes that it covers.
    """
    half = (V_HIGH - V_LOW) / (TAPS - 1) / 2
    low = max(V_LOW, tap_voltage(index) - half)
    high = min(V_HIGH, tap_voltage(index) + half)
    local = (_tuning(high) - _tuning(low)) / (high - low)
    mean = (_tuning(V_HIGH) - _tuning(V_LOW)) / (V_HIGH - V_LOW)
    return local / mean


def kvco_at_lock(span, index):
    """Hz/V at the lock voltage from a span at the 512-cycle window."""
    return span * COUNT_HZ / (V_HIGH - V_LOW) * shape_factor(index)


def _nearest_code(curve, wanted):
    """Code nearest in log, and whether the wanted value lies beyond half a step outside the range."""
    logs = [math.log(curve(code)) for code in range(CODES)]
    target = math.log(wanted)
    code = min(range(CODES), key=lambda c: (abs(logs[c] - target), c))
    low_edge = logs[0] - (logs[1] - logs[0]) / 2
    high_edge = logs[-1] + (logs[-1] - logs[-2]) / 2
    return code, not low_edge <= target <= high_edge


# Tap boundaries as shares of the span, on the measured curve rather than a straight line
TAP_THRESHOLDS = tuple(tap_threshold(index) for index in range(TAPS - 1))


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def trim_entry(span, index, ratio):
    """(gm_code, cp_code, gm_clipped, cp_clipped) for a span at the 512-cycle window."""
    if not 0 <= index < TAPS:
        raise ValueError(f"lock-voltage index {index} is outside 0 to {TAPS - 1}")
    if not 16 <= ratio <= 31:
        raise ValueError(f"N = {ratio} is outside 16 to 31")
    span = span_bin(span) + SPAN_MIN
    k_ss = KSS_KVCO / kvco_at_lock(span, index)
    gm_code, gm_clipped = _nearest_code(gm_of_code, k_ss / (HELD_SWING * DUTY))
    cp_code, cp_clipped = _nearest_code(icp_of_code, 2 * math.pi * ratio * k_ss)
    return gm_code, cp_code, gm_clipped, cp_clipped


def trim_codes(span, index, ratio):
    """(gm_code, cp_code) for a span at the 512-cycle window, a lock-voltage index and N."""
    return trim_entry(span, index, ratio)[:2]
