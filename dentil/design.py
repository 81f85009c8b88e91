# ----------------------------------------------------------------------------
# design.py   Loop constants, preset codes and trim tables
# ----------------------------------------------------------------------------

import math

CELLS = ["ref_buffer", "pulse_gen", "iso_buffer", "sampler", "pfd_dz", "charge_pump", "loop_filter",
         "vco", "coil", "prescaler", "div23", "retime_ff", "bias", "cml_buffer"]

# Loop
N             = 25
F_REF         = 100e6
REF_AMPLITUDE = 0.4          # V peak at the source, 0.8 Vpp through 50 ohm
DUTY          = 0.44         # gm_en share of the reference period
KSS_KVCO      = 1.25e-6 * 80e6   # A/rad times Hz/V held by the trim
C2            = 2.5e-12      # F, filter pole capacitor

# Tuning
V_LOW, V_MID, V_HIGH = 0.3, 0.9, 1.5
V_TUNE        = (V_LOW, V_MID, V_HIGH)
MAX_STEP      = 8e-12        # 50 steps of a 400 ps period
RELEASE_LEAD  = 5e-9         # vctrl preset released half a reference period before the first counted edge
TANK_COMMON_MODE = 0.85

# Sampler transconductance and pump current over the 5-bit geometric trims
GM_LOW, GM_HIGH   = 2e-6, 8e-6
ICP_NOMINAL       = 196e-6
TRIM_STEPS        = 31

# Tank peak against band frequency, from 0.89 to 1.23 V over 2.245 to 2.674 GHz at amplitude code 8
AMPLITUDE_POWER = 1.85
AMP_CODES       = 16

PRESET = {"band": 3, "amp": 8, "gm_trim": 14, "cp_trim": 14, "vcal": 3, "dz_en": 1, "cal_en": 0, "en": 1}


def gm_of_code(code):
    return GM_LOW * (GM_HIGH / GM_LOW) ** (code / TRIM_STEPS)


def trim_codes(kvco, amplitude, ratio=N):
    """Sampler and pump codes that hold K_ss Kvco at its design value; kvco in Hz/V, amplitude in V at the sampler."""
    if kvco <= 0 or amplitude <= 0:
        raise ValueError("the trim needs a positive oscillator gain and amplitude")
    wanted = KSS_KVCO / (kvco * amplitude * DUTY)
    step = math.log(GM_HIGH / GM_LOW) / TRIM_STEPS
    gm_code = min(TRIM_STEPS, max(0, round(math.log(wanted / GM_LOW) / step)))
    # Icp = 2 pi N K_ss: the pump code follows the sampler code, offset for N against N = 25
    cp_code = min(TRIM_STEPS, max(0, gm_code + round(math.log(ratio / 25) / step)))
    return gm_code, cp_code


def control_levels(codes, ratio=N):
    """Logic level (0 or 1) of every register pin of the top level."""
    levels = {"en": codes["en"], "dz_en": codes["dz_en"], "cal_en": codes["cal_en"]}
    fields = (("band", 3, codes["band"]), ("amp", 4, codes["amp"]), ("gm_trim", 5, codes["gm_trim"]),
              ("cp_trim", 5, codes["cp_trim"]), ("p", 4, ratio - 16), ("vcal", 3, codes["vcal"]))
    for name, width, value in fields:
        if not 0 <= value < 2 ** width:
            raise ValueError(f"{name} = {value} does not fit {width} bits")
        for bit in range(width):
            levels[f"{name}{bit}"] = (value >> bit) & 1
    return levels
