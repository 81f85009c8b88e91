# ----------------------------------------------------------------------------
# trim.py   Shared trim table for the sampler and pump codes
# ----------------------------------------------------------------------------

"""Gm and Icp trim codes from the Kvco count step about the lock voltage, as the logic computes them.

The logic counts divided cycles at N = 16 with vctrl at tap 3 of the vcal ladder, then at a second tap
far enough toward the target to bracket it at the lowest slope expected, and one tap at a time beyond
that if it does not. walk() follows that rule with the same integer arithmetic as the SystemVerilog,
and trim_codes() looks up the codes that hold K_ss Kvco at its design value for the count step a tap
between the two taps. rtl/trim_table.sv is generated from this module by scripts/trim_table.py.
"""

import math

# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

REFERENCE_HZ  = 100e6
COUNT_RATIO   = 16             # divider setting during calibration
KVCO_EXP      = 9              # default Kvco window, 2^9 = 512 cycles
TABLE_EXP     = 11             # table rows are steps a tap at 2^11 = 2048-cycle windows
COUNT_HZ      = COUNT_RATIO * REFERENCE_HZ / 2 ** TABLE_EXP    # 781 kHz a count
V_LOW, V_HIGH = 0.3, 1.5
TAPS          = 8              # vcal ladder, also the lock-voltage index
START_TAP     = 3              # the bank-search tap
TAP_VOLTS     = (V_HIGH - V_LOW) / (TAPS - 1)
STEPS         = 64             # table rows, 4.56 MHz/V apart
STEP_MIN      = 8              # 36 MHz/V; smaller steps read as this one
JUMP_LIMITS   = (3, 6, 9)      # 512-cycle counts between target and tap 3 that take the jump a tap further
CODES         = 32

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

KSS_KVCO   = 1.25e-6 * 80e6    # A/rad times Hz/V
HELD_SWING = 0.95 * 0.75       # V at the sampler
DUTY       = 0.44

# Sampler Gm (A/V) and pump Icp (A) against code, sampler and charge_pump benches, tt, schematic
GM_POINTS  = ((0, 2.87e-6), (14, 3.80e-6), (31, 6.01e-6))
ICP_POINTS = ((0, 117.53e-6), (16, 198.74e-6), (31, 274.56e-6))


# ----------------------------------------------------------------------------
# Ladder walk
# ----------------------------------------------------------------------------

class Miss(ValueError):
    """The walk reached the end of the ladder without bracketing the target."""

    def __init__(self, upward, counted):
        self.upward = upward
        self.counted = counted
        direction = "above" if upward else "below"
        super().__init__(f"the target lies {direction} every tap counted ({counted})")


def count_target(ratio, window_exp=KVCO_EXP):
    """Count that the requested N gives at N = 16 over 2^window_exp reference cycles."""
    if not 16 <= ratio <= 31:
        raise ValueError(f"N = {ratio} is outside 16 to 31")
    if window_exp not in (8, 9, 10):
        raise ValueError(f"Kvco window 2^{window_exp} is not 256, 512 or 1024 cycles")
    return ratio << (window_exp - 4)


def _at_512(count, window_exp):
    return count << (9 - window_exp) if window_exp < 9 else count >> (window_exp - 9)


def jump(difference, window_exp=KVCO_EXP):
    """Taps from tap 3 to the second count, for a count difference between the target and tap 3.

    A tap holds about three counts at 512 cycles at 55 MHz/V, near the lowest slope seen at a lock.
    """
    return 1 + sum(_at_512(difference, window_exp) > limit for limit in JUMP_LIMITS)


def walk(count_at, ratio, window_exp=KVCO_EXP):
    """Counts at tap 3, at the jump toward the target, then one tap at a time until the target is bracketed.

    count_at(tap) gives the count of one window at that tap. The result holds the raw count step and
    the number of taps between the two bracketing taps, the lower tap, the lock index (the tap nearest
    the target on the straight line between them, the lower one on a tie) and every (tap, count) in the
    order counted. A walk that reaches tap 0 or tap 7 without a bracket raises Miss, where the logic
    steps one band or raises range_err.
    """
    target = count_target(ratio, window_exp)
    previous_tap, previous = START_TAP, count_at(START_TAP)
    counted = [(previous_tap, previous)]
    upward = target >= previous
    distance = jump(abs(target - previous), window_exp)
    tap = min(TAPS - 1, START_TAP + distance) if upward else max(0, START_TAP - distance)
    while True:
        count = count_at(tap)
        counted.append((tap, count))
        if (count >= target) if upward else (count <= target):
            break
        if tap == (TAPS - 1 if upward else 0):
            raise Miss(upward, counted)
        previous_tap, previous = tap, count
        tap += 1 if upward else -1
    low_tap, high_tap = sorted((previous_tap, tap))
    low, high = (previous, count) if upward else (count, previous)
    step = high - low
    distance = high_tap - low_tap
    index = low_tap + sum(2 * (target - low) * distance > (2 * k + 1) * step for k in range(distance))
    return dict(step=step, distance=distance, low_tap=low_tap, index=index, counts=counted)


def step_bin(step, distance=1, window_exp=KVCO_EXP):
    """Row of the table: the step a tap scaled to the 2048-cycle window and clamped to 0 to 63.

    A division by three is taken as a multiplication by 171/512, which is exact over the table.
    """
    if window_exp not in (8, 9, 10):
        raise ValueError(f"Kvco window 2^{window_exp} is not 256, 512 or 1024 cycles")
    if step < 0 or distance not in (1, 2, 3, 4):
        raise ValueError(f"count step {step} over {distance} taps")
    scaled = step << (TABLE_EXP - window_exp)
    per_tap = {1: scaled, 2: scaled >> 1, 3: (scaled * 171) >> 9, 4: scaled >> 2}[distance]
    return min(STEPS - 1, per_tap)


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
    return V_LOW + index * TAP_VOLTS


def kvco_of_step(row):
    """Hz/V over one tap from a table row, rows below STEP_MIN read as STEP_MIN."""
    return max(row, STEP_MIN) * COUNT_HZ / TAP_VOLTS


def _nearest_code(curve, wanted):
    """Code nearest in log, and whether the wanted value lies beyond half a step outside the range."""
    logs = [math.log(curve(code)) for code in range(CODES)]
    target = math.log(wanted)
    code = min(range(CODES), key=lambda c: (abs(logs[c] - target), c))
    low_edge = logs[0] - (logs[1] - logs[0]) / 2
    high_edge = logs[-1] + (logs[-1] - logs[-2]) / 2
    return code, not low_edge <= target <= high_edge


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def trim_entry(row, ratio):
    """(gm_code, cp_code, gm_clipped, cp_clipped) for a table row (step a tap at the 2048-cycle window)."""
    if not 0 <= row < STEPS:
        raise ValueError(f"table row {row} is outside 0 to {STEPS - 1}")
    if not 16 <= ratio <= 31:
        raise ValueError(f"N = {ratio} is outside 16 to 31")
    k_ss = KSS_KVCO / kvco_of_step(row)
    gm_code, gm_clipped = _nearest_code(gm_of_code, k_ss / (HELD_SWING * DUTY))
    cp_code, cp_clipped = _nearest_code(icp_of_code, 2 * math.pi * ratio * k_ss)
    return gm_code, cp_code, gm_clipped or row < STEP_MIN, cp_clipped or row < STEP_MIN


def trim_codes(step, distance, ratio, window_exp=KVCO_EXP):
    """(gm_code, cp_code) for a raw count step over a number of taps at the given window and N."""
    return trim_entry(step_bin(step, distance, window_exp), ratio)[:2]
