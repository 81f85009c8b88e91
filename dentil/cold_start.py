# ----------------------------------------------------------------------------
# cold_start.py   The logic's first searches on the transistor top level from en low
# ----------------------------------------------------------------------------

"""A cold start of the shipped logic, co-simulated in d_cosim, on the transistor oscillator, isolation
buffer, idle sampler, peak comparator, prescaler, output buffer, bias block and loop filter.

The supplies are up from t = 0 and the logic is held in reset for four reference cycles, so the bias block
starts from en low when the start write takes effect, as in a cold start. The run goes through the first
amplitude search and the bank search's first count. The decision that the logic takes in each amplitude
trial is judged against the swing at vs when it samples amp_hi, and the divided clock is counted against
the tank over the start of the count window.
"""

from pathlib import Path

import numpy as np

from dentil import measure, model, oscillator, spice, trim
from dentil import search as amplitude_search
from dentil.decks import top_instance, transistor_cells

ROOT = Path(__file__).resolve().parent.parent

T_REF = model.T_REF
START_WRITE = 9               # reference cycle of the start write (ratio at 8), as the model's cold starts
RATIO = 25
START_CYCLES = 32             # sequencer phase 1, bias and oscillator start
AMP_CYCLES = 16               # cycles of each amplitude trial
AMP_BITS = 4
SETTLE_CYCLES = 20            # wait after a band change before a count
BANK_WINDOW = 64              # cycles of each bank count (2^6)
SYNC_CYCLES = 2               # amp_hi passes two flops before the sequencer reads it
TRIP_V = 0.75                 # amp_hi trip at vs, differential peak, and its tolerance
TRIP_TOLERANCE = 0.05
SWING_WINDOW = 4e-9           # the swing at vs is the peak over this span before each sample
COUNT_SPAN = 10               # cycles of the first count window that the run covers
STEP = 13e-12                 # largest time step, 32 points a tank period
LOGIC_OUTPUTS = {"en": "en", "cal_en": "cal_en", "dz_en": "dz_en", "samp_en": "samp_en", "pump_en": "pump_en",
                 **{f"band{bit}": f"band{bit}" for bit in range(3)}, **{f"amp{bit}": f"amp{bit}" for bit in range(4)},
                 **{f"gt{bit}": f"gm_trim{bit}" for bit in range(5)}, **{f"ct{bit}": f"cp_trim{bit}" for bit in range(5)},
                 **{f"vc{bit}": f"vcal{bit}" for bit in range(3)}, **{f"p{bit}": f"p{bit}" for bit in range(4)}}
SAVED = ["v(xtop.osc_p)", "v(xtop.osc_n)", "v(xtop.vs_p)", "v(xtop.vs_n)", "v(amp_hi)", "v(xtop.div_c)",
         "v(en)", "v(vctrl)"] + [f"v(amp{bit})" for bit in range(4)] + [f"v(band{bit})" for bit in range(3)]


class ColdStartError(spice.SimulationError):
    """The cold start could not be run or read."""


def enable_time():
    """Rising edge of ref_ck on which the logic sets en: the start write is sampled at the edge that ends
    its cycle."""
    return (START_WRITE + 1) * T_REF


def sample_times(t_en):
    """Times at which the sequencer reads amp_hi for each trial of the first search, less the two flops
    of its synchroniser."""
    return [t_en + (START_CYCLES + AMP_CYCLES * (trial + 1) - SYNC_CYCLES) * T_REF for trial in range(AMP_BITS)]


def count_window(t_en):
    """The bank search's first count window, from the end of the first search and its band settle."""
    start = t_en + (START_CYCLES + AMP_CYCLES * AMP_BITS + SETTLE_CYCLES) * T_REF
    return start, start + BANK_WINDOW * T_REF


def logic_lines(library, vdd, stop):
    """The logic in d_cosim, its register stimulus to stop and the bridges to the top level's register nets."""
    run = model.Run(stop=stop, writes=[(START_WRITE - 1, model.ADDRESS_RATIO, RATIO),
                                      (START_WRITE, model.ADDRESS_CONTROL, model.START)])
    lines = ["* Reference clock and register port, levels of 0 and 1 V",
             f"VREFCK   l_ref_ck 0 PULSE(0 1 0 10p 10p {T_REF / 2 - 10e-12:.6e} {T_REF:.6e})"]
    lines += model.register_sources(run)
    lines += ["AREFCK   [l_ref_ck] [ref_ck] level_in",
              ".model level_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)",
              "* Comparator and divided clock into the logic",
              "ASENSE   [amp_hi xtop.div_c] [d_amp_hi d_div_c] sensed",
              f".model sensed adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p)",
              "AZERO1   d_pump_act zero", "AZERO2   d_near zero", ".model zero d_pulldown(load=0)"]
    din = ["ref_ck", "rst_n", "d_div_c", "d_amp_hi", "d_pump_act", "d_near", "reg_we"] + \
          [f"reg_addr{bit}" for bit in range(4)] + [f"reg_wdata{bit}" for bit in range(8)]
    dout = [f"d_{name}" for name in model.DOUT]
    lines += [f'.model logic d_cosim simulation="{library}"',
              f"ALOGIC   [{' '.join(reversed(din))}]", f"+        [{' '.join(reversed(dout))}]  logic",
              "* Logic outputs onto the register nets",
              f"AOUT     [{' '.join('d_' + name for name in LOGIC_OUTPUTS)}]",
              f"+        [{' '.join(LOGIC_OUTPUTS.values())}]  to_pins",
              f".model to_pins dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} t_rise=20p t_fall=20p)"]
    return lines


def deck(corner, library, stop, head=None, cells=None):
    """The cold start deck at a corner, run to stop."""
    return f"""Dentil cold start with the logic, {corner}
{head or spice.header(corner)}
.options method=trap
{cells or chr(10).join(transistor_cells())}
{amplitude_search.top_text()}

* The first Newton pass can overflow a cosh in the varactor model, so the operating point goes
* straight to gmin stepping.
.options noopiter

* Supplies, up from the start
VDD     vdd     0  {{vdd}}
VDDOSC  vdd_osc 0  {{vdd}}

{chr(10).join(logic_lines(library, corner.vdd, stop))}

{top_instance("samp_en", "pump_en")}

* One logic input on amp_hi
XHIP   0 amp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHIN   0 amp_hi 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Start-up kick across the tank
IKICK  xtop.osc_n xtop.osc_p PWL(0 0 50p {oscillator.KICK:g} 250p {oscillator.KICK:g} 300p 0)

{spice.squarer_hold("xtop.xdiv")}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {STEP:g} {stop:g} 0 {STEP:g}
wrdata run.txt {" ".join(SAVED)}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def stop_time():
    """End of the run: the first count's window start and COUNT_SPAN cycles of it, with two cycles spare for
    an en that rises a cycle late."""
    return count_window(enable_time())[0] + (COUNT_SPAN + 2) * T_REF


def code_at(waves, time, name="amp", width=AMP_BITS, vdd=None):
    """The code on a group of register nets at a time."""
    index = int(np.searchsorted(waves["time"], time))
    index = min(index, len(waves["time"]) - 1)
    level = (vdd or float(np.max(waves["v(en)"]))) / 2
    return sum(1 << bit for bit in range(width) if waves[f"v({name}{bit})"][index] > level)


def rises(t, v, level, start, stop):
    """Rising crossings of level in [start, stop]."""
    found = measure.crossings(t, v, level, rising=True)
    return found[(found >= start) & (found <= stop)]


def read(path, vdd):
    """Figures of one cold start from its waveform file; a run that ends early or never sets en fails."""
    waves = spice.waveforms(path, ["time"] + SAVED)
    t = waves["time"]
    if t[-1] < stop_time() * (1 - 1e-6):
        raise ColdStartError(f"{path} ends at {t[-1] * 1e9:.1f} ns, before {stop_time() * 1e9:.1f} ns")
    high = waves["v(en)"] > vdd / 2
    if not high.any():
        raise ColdStartError(f"{path}: en never rises")
    t_en = float(t[np.argmax(high)])
    sensed = waves["v(xtop.vs_p)"] - waves["v(xtop.vs_n)"]
    tank = waves["v(xtop.osc_p)"] - waves["v(xtop.osc_n)"]

    trials, wrong = [], 0
    for index, when in enumerate(sample_times(t_en)):
        code = code_at(waves, when - T_REF, vdd=vdd)
        # The logic's decision is the trial's bit as the sequencer leaves it on the next edge
        after = code_at(waves, when + (SYNC_CYCLES + 0.5) * T_REF, vdd=vdd)
        bit = AMP_BITS - 1 - index
        if not code >> bit & 1:
            raise ColdStartError(f"{path}: code {code} in trial {index} lacks the bit under trial")
        decided = not after >> bit & 1
        swing = measure.peak_amplitude(t, sensed, when - SWING_WINDOW, when)
        level = float(np.interp(when, t, waves["v(amp_hi)"])) / vdd
        valid = swing > TRIP_V * (1 - TRIP_TOLERANCE) if decided else swing < TRIP_V * (1 + TRIP_TOLERANCE)
        wrong += not valid
        trials.append(dict(time_ns=when * 1e9, code=code, swing_v=swing, amp_hi=int(decided), level=level,
                           valid=valid))

    start, _ = count_window(t_en)
    end = start + COUNT_SPAN * T_REF
    band = code_at(waves, start, "band", 3, vdd)
    divided = len(rises(t, waves["v(xtop.div_c)"], vdd / 2, start, end))
    cycles = len(rises(t, tank, 0.0, start, end))
    return dict(en_ns=t_en * 1e9, trials=trials, wrong_decisions=wrong,
                search_code=code_at(waves, start, vdd=vdd),
                search_swing_v=measure.peak_amplitude(t, sensed, start - 5 * T_REF, start),
                search_tank_v=measure.peak_amplitude(t, tank, start - 5 * T_REF, start),
                count_band=band, divided_edges=divided, tank_cycles=cycles,
                count_error=abs(divided - cycles / trim.COUNT_RATIO))


def run(folder, corner, library, head=None, cells=None):
    """One cold start at a corner; its figures."""
    folder = Path(folder)
    spice.run(deck(corner, library, stop_time(), head, cells), folder, "cold_start")
    return read(folder / "run.txt", corner.vdd)


def figures(found):
    """Printed figures: each trial's code, swing and decision, then the search's end and the count."""
    printed = {"cold_start_en_ns": found["en_ns"]}
    for index, trial in enumerate(found["trials"]):
        printed |= {f"trial{index}_code": trial["code"], f"trial{index}_swing_v": trial["swing_v"],
                    f"trial{index}_amp_hi": trial["amp_hi"]}
    printed |= {name: found[name] for name in ("wrong_decisions", "search_code", "search_swing_v", "search_tank_v",
                                               "count_band", "divided_edges", "tank_cycles", "count_error")}
    return printed
