# ----------------------------------------------------------------------------
# crossings.py   Block budgets and bench figures at corner crossings
# ----------------------------------------------------------------------------

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")

# Crossings of process, supply, temperature and passives that the sign-off corners leave out
CROSSINGS = [
    {"name": "ss_cold",    "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ff_hot",     "process": "ff", "vdd": 1.71, "temp": 125, "res": "low",  "cap": "low"},
    {"name": "ss_rc_low",  "process": "ss", "vdd": 1.71, "temp": 125, "res": "low",  "cap": "low"},
    {"name": "ff_rc_high", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
]


class BenchError(RuntimeError):
    """A bench printed nothing usable, or something that cannot be read."""


class Budget:
    """One figure of a block bench and its bound from the block table.

    kind is "bound" (low and/or high), "magnitude" (|value| at most high), "typical" (a power held at tt
    only) or "listed" (a nominal value with no tolerance, shown and not judged).
    """

    def __init__(self, figure, label, low=None, high=None, kind="bound", text=""):
        self.figure, self.label, self.low, self.high, self.kind = figure, label, low, high, kind
        self.text = text or describe(low, high, kind)

    def worst(self, span):
        """The end of a printed range that lies nearest to failing."""
        low, high = span
        if self.kind == "magnitude":
            return low if abs(low) > abs(high) else high
        if self.low is not None and self.high is None:
            return low
        if self.high is not None and self.low is None:
            return high
        if self.low is not None and self.high is not None:
            return low if (low - self.low) < (self.high - high) else high
        return high

    def judge(self, span):
        """'met', 'miss' or 'listed' for a printed (low, high) range; None means the bench printed nothing."""
        if span is None:
            return "no figure"
        if any(math.isnan(value) for value in span):
            return "no figure"
        if self.kind == "listed":
            return "listed"
        value = self.worst(span)
        if self.kind == "magnitude":
            failed = abs(value) > self.high
        else:
            failed = (self.low is not None and value < self.low) or (self.high is not None and value > self.high)
        if self.kind == "typical":
            return "above tt budget" if failed else "within tt budget"
        return "miss" if failed else "met"

    def excess(self, span):
        """How far the worst end lies outside the bound, in the figure's unit (0 when met)."""
        if span is None or self.kind == "listed":
            return None
        value = self.worst(span)
        if self.kind == "magnitude":
            return max(0.0, abs(value) - self.high)
        over = 0.0
        if self.low is not None:
            over = max(over, self.low - value)
        if self.high is not None:
            over = max(over, value - self.high)
        return over


def describe(low, high, kind):
    if kind == "magnitude":
        return f"within +/-{high:g}"
    if kind == "typical":
        return f"<= {high:g} at tt"
    if low is not None and low == high:
        return f"{low:g}"
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    return ""


# ----------------------------------------------------------------------------
# Block budgets
# ----------------------------------------------------------------------------

BUDGETS = {
    "ref_buffer": [
        Budget("duty_pct_04",        "duty at 0.4 Vpp (%)",               48, 52),
        Budget("duty_pct_12",        "duty at 1.2 Vpp (%)",               48, 52),
        Budget("edge_rise_ps",       "rise edge (ps)",                    high=60),
        Budget("edge_fall_ps",       "fall edge (ps)",                    high=60),
        Budget("jitter_est_fs_04",   "added jitter at 0.4 Vpp, estimate (fs)", high=100),
        Budget("jitter_est_fs_12",   "added jitter at 1.2 Vpp, estimate (fs)", high=100),
        Budget("power_mw",           "power (mW)",                        high=1.0, kind="typical"),
    ],
    "pulse_gen": [
        Budget("duty_gm_en",         "gm_en duty D",                      0.418, 0.462),
        Budget("guard_rise_ns",      "guard before gm_en (ns)",           kind="listed", text="0.3 nominal"),
        Budget("guard_fall_ns",      "guard after gm_en (ns)",            kind="listed", text="0.3 nominal"),
        Budget("power_mw",           "power (mW)",                        high=0.2, kind="typical"),
    ],
    "iso_buffer": [
        Budget("gain",               "gain at 2.5 GHz",                   0.7125, 0.7875),
        Budget("input_cap_ff",       "input capacitance (fF)",            high=30),
        Budget("isolation_db",       "reverse isolation (dB)",            low=30),
        Budget("power_mw",           "power (mW)",                        high=1.5, kind="typical"),
    ],
    "sampler": [
        Budget("held_ratio",         "held swing over swing at vs",       0.9, 1.0),
        Budget("hold_cap_ff",        "hold capacitor (fF)",               low=50),
        Budget("gm_code0_ua_v",      "Gm at code 0 (uA/V)",               high=1.72),
        Budget("gm_code31_ua_v",     "Gm at code 31 (uA/V)",              low=7.0),
        Budget("kss_ua_rad",         "K_ss (uA/rad)",                     kind="listed", text="1.25 nominal"),
        Budget("k_ss_r_error_pct",   "Gm R from its nominal (%)",         high=7, kind="magnitude"),
        Budget("imax_ua",            "largest current (uA)",              high=5.9),
        Budget("lock_offset_spread_ps", "lock point spread over vctrl (ps)", high=20),
        Budget("held_at_lock_mv",    "held voltage at the lock point (mV)", high=20, kind="magnitude"),
        Budget("net_charge_fc",      "charge into vctrl in lock (fC)",    high=1.0, kind="magnitude"),
        Budget("off_current_na",     "current into vctrl, samp_en low (nA)", high=1.0),
        Budget("power_mw",           "power (mW)",                        high=0.3, kind="typical"),
    ],
    "pfd_dz": [
        Budget("dz_half_early_ps",   "dead-zone half-width, early (ps)",  250, 300),
        Budget("dz_half_late_ps",    "dead-zone half-width, late (ps)",   250, 300),
        Budget("dz_centre_offset_ps", "centre offset (ps)",               high=50, kind="magnitude"),
        Budget("near_early_ps",      "near window, early (ps)",           50, 160),
        Budget("near_late_ps",       "near window, late (ps)",            50, 160),
        Budget("pump_act_errors",    "pump_act errors in 73 cycles",      high=0),
        Budget("power_mw",           "power (mW)",                        high=0.3, kind="typical"),
    ],
    "charge_pump": [
        Budget("icp_up_ua",          "Icp up (uA)",                       kind="listed", text="196 nominal"),
        Budget("icp_dn_ua",          "Icp dn (uA)",                       kind="listed", text="196 nominal"),
        Budget("mismatch_max_pct",   "up/dn mismatch, 0.3 to 1.5 V (%)",  high=5),
        Budget("leak_na",            "leakage (nA)",                      high=5),
        Budget("step_max_pct",       "largest trim step (%)",             high=5),
        Budget("off_current_na",     "current into vctrl, pump_en low (nA)", high=5),
        Budget("power_mw",           "power (mW)",                        high=1.2, kind="typical"),
    ],
    "loop_filter": [
        Budget("r_kohm",             "R (kohm)",                          kind="listed", text="14 nominal"),
        Budget("c1_pf",              "C1 (pF)",                           kind="listed", text="32 nominal"),
        Budget("c2_pf",              "C2 (pF)",                           kind="listed", text="2.5 nominal"),
        Budget("zero_mhz",           "zero (MHz)",                        kind="listed", text="0.36 nominal"),
        Budget("pole_mhz",           "pole (MHz)",                        kind="listed", text="4.8 nominal"),
        Budget("cal_settle_ns",      "vctrl settled to vcal (ns)",        high=200),
        Budget("code7_short_mv",     "vctrl short of vcal at code 7 (mV)", kind="listed", text="0 nominal"),
        Budget("leak_na",            "leakage into vctrl, path off (nA)", high=1),
        Budget("cal_power_mw",       "buffer power while calibrating (mW)", kind="listed", text="about 1"),
    ],
    "prescaler": [
        Budget("ratio_n25",          "division at p = 9",                 25, 25),
        Budget("ratio_n16",          "division at p = 0",                 16, 16),
        Budget("td_ps",              "tap step t_d (ps)",                 50, 100),
        Budget("fmax_first_ghz",     "highest input, first cell (GHz)",   low=3.0),
        Budget("div_fail_count",     "steps of 2.4 to 3.0 GHz not dividing", high=0),
        Budget("power_mw",           "power (mW)",                        high=3.0, kind="typical"),
    ],
    "bias": [
        Budget("ibias_iso_ua",       "ibias to iso_buffer (uA)",          kind="listed", text="20 nominal"),
        Budget("ibias_cp_ua",        "pump reference (uA)",               kind="listed", text="20 nominal"),
        Budget("vcal_code0_v",       "vcal, code 0 (V)",                  kind="listed", text="0.3 nominal"),
        Budget("vcal_code7_v",       "vcal, code 7 (V)",                  kind="listed", text="1.6 nominal"),
        Budget("vcal_error_max_mv",  "largest vcal tap error (mV)",       high=10),
        Budget("startup_ok",         "start-up from a supply ramp",       low=1),
        Budget("power_mw",           "power (mW)",                        high=0.5, kind="typical"),
    ],
    "cml_buffer": [
        Budget("swing_mvpp",         "differential swing (mVpp)",         low=400),
        Budget("edge_ps",            "20 to 80 % edge (ps)",              high=80),
        Budget("power_mw",           "power (mW)",                        high=12, kind="typical"),
    ],
    "osc": [
        Budget("fmin_ghz",           "lowest band at 0.3 V (GHz)",        high=2.39),
        Budget("fmax_ghz",           "highest band at 1.5 V (GHz)",       low=2.51),
        Budget("overlap_min_pct",    "smallest band overlap (%)",         low=30),
        *[Budget(f"kvco_b{band}_mhz_v", f"Kvco of band {band}, 0.3 to 1.5 V (MHz/V)", 60, 150) for band in range(8)],
        Budget("kvco_mid_b3_mhz_v",  "Kvco of band 3 at 0.9 V (MHz/V)",   60, 150),
        Budget("kvco_local_min_mhz_v", "smallest local slope, 0.4 to 1.4 V (MHz/V)", low=60),
        Budget("kvco_local_max_mhz_v", "largest local slope, 0.4 to 1.4 V (MHz/V)", high=150),
        Budget("kvco_spread_pct",    "worst band's slope spread, 0.4 to 1.4 V (%)", high=10),
        Budget("pushing_mhz_v",      "pushing (MHz/V)",                   high=30),
        Budget("amp_hi_trip_v",      "amp_hi trip at vs (V)",             0.7125, 0.7875),
        Budget("power_mw",           "power (mW)",                        high=6.3, kind="typical"),
    ],
}


# ----------------------------------------------------------------------------
# Reading a bench log
# ----------------------------------------------------------------------------

def figures(log):
    """{name: (low, high)} over every line 'name = number' of an ngspice or script log.

    A name printed more than once (one figure per stimulus level, say) gives the range of its values.
    """
    found = {}
    for line in log.split("\n"):
        match = LINE.match(line)
        if not match:
            continue
        name, figure = match[1].lower(), float(match[2])
        low, high = found.get(name, (figure, figure))
        found[name] = (min(low, figure), max(high, figure))
    if not found:
        raise BenchError("the log holds no line 'name = number'")
    return found
