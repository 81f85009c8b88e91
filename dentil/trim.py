# ----------------------------------------------------------------------------
# trim.py   Shared trim table for the sampler and pump codes
# ----------------------------------------------------------------------------

"""Gm and Icp trim codes from the Kvco count pair about the lock voltage, as the logic computes them.

The logic counts divided cycles at N = 16 with vctrl at tap 3 of the vcal ladder (0.9 V), then at tap 6
(1.5 V) when the first count lies at or below the target and at tap 0 (0.3 V) otherwise. walk() follows
that rule with the same integer arithmetic as the SystemVerilog, retry() the one-band retry after a miss,
and trim_codes() looks up the codes that centre the closed-loop bandwidth for the count step. The design
data come from dentil/trim_design.json, which scripts/trim_table.py writes from fit records together with
rtl/trim_table.sv.
"""

import json
import math
from pathlib import Path

DESIGN = Path(__file__).with_name("trim_design.json")

# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

REFERENCE_HZ  = 100e6
COUNT_RATIO   = 16             # divider setting during calibration
KVCO_EXP      = 9              # default Kvco window, 2^9 = 512 cycles
BANK_EXP      = 6              # default bank window, also the retry's check count
TABLE_EXP     = 11             # table rows are steps a tap at 2^11 = 2048-cycle windows
COUNT_HZ      = COUNT_RATIO * REFERENCE_HZ / 2 ** TABLE_EXP    # 781 kHz a count
V_LOW, V_HIGH = 0.3, 1.5
TAPS          = 8              # vcal ladder, tap k at 0.3 + 0.2 k V
TAP_VOLTS     = 0.2
START_TAP     = 3              # 0.9 V, the bank-search tap and the first Kvco count
LOW_TAP       = 0              # 0.3 V
HIGH_TAP      = 6              # 1.5 V
PAIR_TAPS     = 3
CHECK_SLACK   = 8              # one 64-cycle count at the 512-cycle scale
STEPS         = 64             # table rows, 3.91 MHz/V apart
STEP_MIN      = 8              # 31 MHz/V; smaller steps read as this one
CODES         = 32

# ----------------------------------------------------------------------------
# Loop gain, from the design record
# ----------------------------------------------------------------------------


def load_design(path=DESIGN):
    """The table's design data, checked for every key that the rule reads."""
    data = json.loads(Path(path).read_text())
    for key in ("kss_kvco", "held_swing_v", "duty", "gm_a_per_v", "icp_a"):
        if key not in data:
            raise ValueError(f"{path} has no {key}")
    for key in ("gm_a_per_v", "icp_a"):
        values = data[key]
        if len(values) != CODES or min(values) <= 0 or any(b <= a for a, b in zip(values, values[1:])):
            raise ValueError(f"{path}: {key} must hold {CODES} rising positive values")
    return data


_DESIGN    = load_design()
KSS_KVCO   = _DESIGN["kss_kvco"]       # A/rad times Hz/V that gives the centre bandwidth
HELD_SWING = _DESIGN["held_swing_v"]   # V at the sampler
DUTY       = _DESIGN["duty"]
GM_TABLE   = tuple(_DESIGN["gm_a_per_v"])
ICP_TABLE  = tuple(_DESIGN["icp_a"])


# ----------------------------------------------------------------------------
# Count pair
# ----------------------------------------------------------------------------

class Miss(ValueError):
    """The pair, or the retry's check, does not bracket the target."""

    def __init__(self, upward, counted, mid=None, step=None):
        self.upward = upward
        self.counted = counted
        self.mid = mid
        self.step = step
        direction = "above" if upward else "below"
        super().__init__(f"the target lies {direction} every tap counted ({counted})")


def count_target(ratio, window_exp=KVCO_EXP):
    """Count that the requested N gives at N = 16 over 2^window_exp reference cycles."""
    if not 16 <= ratio <= 31:
        raise ValueError(f"N = {ratio} is outside 16 to 31")
    if window_exp not in (8, 9, 10):
        raise ValueError(f"Kvco window 2^{window_exp} is not 256, 512 or 1024 cycles")
    return ratio << (window_exp - 4)


def at_512(count, window_exp):
    """A count at the 512-cycle scale, as the logic shifts it."""
    return count << (9 - window_exp) if window_exp < 9 else count >> (window_exp - 9)


def _index(offset, step, start, downward_tie):
    """Taps passed from start on the straight line, for offset = 6 times the count distance."""
    passed = 0
    for k in range(PAIR_TAPS):
        if (offset >= (2 * k + 1) * step) if downward_tie else (offset > (2 * k + 1) * step):
            passed += 1
    return passed


def walk(count_at, ratio, window_exp=KVCO_EXP):
    """Counts at tap 3 and at tap 6 or tap 0 on the side of the target, as the logic makes them.

    count_at(tap) gives the count of one window at that tap. The result holds the count step between
    the two taps at the 512-cycle scale, the lower tap, the lock index (the tap nearest the target on the
    straight line between them, the lower one on a tie) and every (tap, count) in the order counted. A
    pair that does not bracket the target raises Miss, where the logic steps one band or parks.
    """
    target = count_target(ratio, 9)
    mid = at_512(count_at(START_TAP), window_exp)
    counted = [(START_TAP, count_at(START_TAP))]
    upward = mid <= target
    tap = HIGH_TAP if upward else LOW_TAP
    raw = count_at(tap)
    counted.append((tap, raw))
    far = at_512(raw, window_exp)
    low, step = (mid, far - mid) if upward else (far, mid - far)
    if not ((far >= target) if upward else (far <= target)):
        raise Miss(upward, counted, mid, step)
    low_tap = START_TAP if upward else LOW_TAP
    index = low_tap + _index(6 * (target - low), step, low_tap, False)
    return dict(step=step, distance=PAIR_TAPS, low_tap=low_tap, index=index, counts=counted, mid=mid)


RECIPROCALS = {ratio: round(2 ** 15 / ratio) for ratio in range(16, 32)}


def scaled_step(step, mid, check, ratio):
    """The neighbouring band's step: the first band's times 1 + 3 (check - mid) / target, as the logic takes
    (f_new / f_old)^3 to first order with the target in place of f_old."""
    share = ((check - mid) * 3 * RECIPROCALS[ratio]) >> 8
    return step + ((step * share) >> 12)


def retry(miss, check_count, ratio, bank_exp=BANK_EXP):
    """After a miss: the step and lock index in the neighbouring band from its one check count at tap 3.

    Raises Miss when the target lies beyond the scaled step from the check count, where the logic parks.
    """
    if not 4 <= bank_exp <= 8:
        raise ValueError(f"bank window 2^{bank_exp} is not 16 to 256 cycles")
    target = count_target(ratio, 9)
    check = check_count << (9 - bank_exp)
    step = scaled_step(miss.step, miss.mid, check, ratio)
    deviation = target - check
    if abs(deviation) > step + CHECK_SLACK:
        raise Miss(miss.upward, miss.counted + [(START_TAP, check_count)], check, step)
    if deviation >= 0:
        index = START_TAP + _index(6 * deviation, step, START_TAP, False)
    else:
        index = START_TAP - _index(-6 * deviation, step, START_TAP, True)
    return dict(step=step, distance=PAIR_TAPS, index=index, check=check)


def step_bin(step):
    """Row of the table: the step over three taps at 512 cycles as a step a tap at the 2048-cycle window,
    clamped to 0 to 63. A third is taken as 171/512, which is exact over the table."""
    if step < 0:
        raise ValueError(f"count step {step} is negative")
    return min(STEPS - 1, (step * 684) >> 9)


# ----------------------------------------------------------------------------
# Design curves
# ----------------------------------------------------------------------------

def gm_of_code(code):
    return GM_TABLE[code]


def icp_of_code(code):
    return ICP_TABLE[code]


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


def trim_codes(step, ratio):
    """(gm_code, cp_code) for a count step over the pair at the 512-cycle scale and N."""
    return trim_entry(step_bin(step), ratio)[:2]
