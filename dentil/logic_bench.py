# ----------------------------------------------------------------------------
# logic_bench.py   Logic cases around the loop model
# ----------------------------------------------------------------------------

import copy
import itertools
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dentil import design, loop, model, spice, trim

T_REF = model.T_REF
BANK_EXP = 6
KVCO_EXP = 9
COUNT_RATIO = 16
TAP_LOW, TAP_MID, TAP_HIGH = trim.LOW_TAP, trim.START_TAP, trim.HIGH_TAP
LOCK_LIMIT = 20e-6             # cold start to lock, specification
RELEASE_STOP = 16.3e-6         # calibration ends about 1540 cycles after start without a band-0 count
PARK_STOP = 16.6e-6            # range_err at most about 1550 cycles after start, or 1630 after a retry
MIDDLE_OFFSET = 2              # counts at 512 cycles between the target and the count at tap 3
SLIP_STOP = 2e-6               # after the kick
EDGE_MARGIN = 2                # counts at 512 cycles between the target and a band edge (6.25 MHz)
KVCO_COUNT_HZ = COUNT_RATIO * model.F_REF / 2 ** KVCO_EXP
AMP_TOLERANCE = 0.002          # share of the amp_hi trip within which either neighbouring code is taken

ADDRESS_CONTROL, ADDRESS_RATIO, ADDRESS_BAND, ADDRESS_AMP = 0x0, 0x1, 0x2, 0x3
ADDRESS_GM, ADDRESS_CP, ADDRESS_FLAGS, ADDRESS_STATE = 0x4, 0x5, 0x8, 0x9
OVERRIDE = 0x80
START = 0b0011                 # start, auto-relock, locked mode
START_PFD_ONLY = 0b1011        # start, auto-relock, PFD-only mode
CLEAR_REQUEST_ERROR = 0b10000
PHASE_BANK = 3
KEPT = {"xm.excess", "vctrl"} | {f"f_{name}" for name in model.OBSERVED if name not in ("div_c", "pump_act", "near")}


class CaseError(RuntimeError):
    """A case could not be run or judged; it counts as a failure and fails the bench."""


# ----------------------------------------------------------------------------
# Fit variants
# ----------------------------------------------------------------------------

def taps(fit):
    """vctrl that the calibration path reaches at each tap of the ladder."""
    return fit["cal_path"]["vctrl_v"]


def shifted(fit, hertz):
    """Every band moved by the same frequency."""
    moved = copy.deepcopy(fit)
    moved["bands"] = {band: (volts, freqs + hertz) for band, (volts, freqs) in fit["bands"].items()}
    return moved


def scaled(fit, factor):
    """Every band's tuning range scaled about its frequency at tap 3."""
    tap = taps(fit)[TAP_MID]
    moved = copy.deepcopy(fit)
    for band, (volts, freqs) in fit["bands"].items():
        centre = model.frequency(fit, band, tap)
        moved["bands"][band] = (volts, centre + factor * (freqs - centre))
    return moved


def centred(fit, ratio, band):
    """The fit shifted so that the band reaches N fref exactly at tap 3."""
    return shifted(fit, ratio * model.F_REF - model.frequency(fit, band, taps(fit)[TAP_MID]))


# ----------------------------------------------------------------------------
# Expected calibration
# ----------------------------------------------------------------------------

def counts(hertz, window_exp):
    """Counts that a window can read: the exact count rounded either way, depending on the divider's phase."""
    if hertz <= 0:
        return [0]
    value = hertz * 2 ** window_exp / (COUNT_RATIO * model.F_REF)
    return [k for k in range(math.floor(value) - 1, math.ceil(value) + 2) if abs(k - value) < 1]


def band_choices(fit, ratio):
    """Bands that the bank search of rule 2.2 can choose, over every rounding of its counts."""
    target = ratio << (BANK_EXP - 4)
    tap = taps(fit)[TAP_MID]
    choices = set()

    def read(band):
        return counts(model.frequency(fit, band, tap), BANK_EXP)

    def choose(below, above):
        if below is None:
            for count in read(0):
                choose((0, count), above)
            return
        if above is not None and below[1] <= target and above[1] - target < target - below[1]:
            choices.add(above[0])
        else:
            choices.add(below[0])

    def search(band, bit, below, above):
        for count in read(band):
            low, high, following = below, above, band
            if count > target:
                high, following = (band, count), band & ~(1 << bit)
            else:
                low = (band, count)
            if bit == 0:
                choose(low, high)
            else:
                search(following | (1 << (bit - 1)), bit - 1, low, high)

    search(4, 2, None, None)
    return choices


def kvco_choices(fit, band, ratio):
    """(step, taps, lock index) of the count pair of rule 2.1 over every rounding of its counts.

    A rounding that misses the pair sends the logic into its one-band retry, which the bench does not
    predict, so such a case cannot be judged.
    """
    volts = taps(fit)
    used = (TAP_LOW, TAP_MID, TAP_HIGH)
    readings = [counts(model.frequency(fit, band, volts[tap]), KVCO_EXP) for tap in used]
    pairs = set()
    for reading in itertools.product(*readings):
        values = dict(zip(used, reading))
        try:
            found = trim.walk(lambda tap, values=values: values[tap], ratio, KVCO_EXP)
        except trim.Miss as miss:
            raise CaseError(f"band {band} may miss N = {ratio} ({miss.counted}), which takes the retry") from None
        pairs.add((found["step"], found["distance"], found["index"]))
    return pairs


def peak(fit, band, code, vctrl):
    """Tank peak as the oscillator model gives it."""
    amplitude = fit["amplitude"]
    peaks = loop.code_peaks(amplitude["codes"], amplitude["peak_v"])
    reference = model._grid(fit, amplitude["band"])
    grid = model._grid(fit, band)
    index = min(max(int(math.floor((vctrl - model.GRID[0]) / 0.2)), 0), 5)
    middle = 0.5 * (grid[index] + grid[index + 1])
    return peaks[code] * (middle / (0.5 * (reference[2] + reference[3]))) ** design.AMPLITUDE_POWER


def amplitude_choices(fit, band):
    """Codes that the successive search on amp_hi ends at, with vctrl at tap 3."""
    choices = set()
    for trip in (fit["amp_hi_trip_v"] * (1 - AMP_TOLERANCE), fit["amp_hi_trip_v"] * (1 + AMP_TOLERANCE)):
        code = 0
        for bit in (3, 2, 1, 0):
            code |= 1 << bit
            if peak(fit, band, code, taps(fit)[TAP_MID]) > trip:
                code &= ~(1 << bit)
        choices.add(code)
    return choices


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def signal(waves, name):
    key = f"f_{name}"
    if key not in waves or "time" not in waves:
        raise CaseError(f"the run saved no {name}")
    return waves["time"], waves[key]


def level(waves, name, time):
    times, values = signal(waves, name)
    if not times[0] <= time <= times[-1]:
        raise CaseError(f"{name} is not in the run at {time * 1e6:.3f} us")
    return int(np.interp(time, times, values) > 0.5)


def code(waves, name, time):
    width = dict(model.CODE_FIELDS)[name]
    return sum(level(waves, f"{name}{bit}", time) << bit for bit in range(width))


def rise(waves, name, after=0.0):
    """First time after the given one at which the flag is high, or None."""
    times, values = signal(waves, name)
    high = np.flatnonzero((values > 0.5) & (times >= after))
    return None if high.size == 0 else float(times[high[0]])


def fall(waves, name, after=0.0):
    times, values = signal(waves, name)
    low = np.flatnonzero((values < 0.5) & (times >= after))
    return None if low.size == 0 else float(times[low[0]])


def ever_high(waves, name, start=0.0, stop=math.inf):
    times, values = signal(waves, name)
    inside = (times >= start) & (times <= stop)
    return bool(np.any(values[inside] > 0.5))


def taps_visited(waves, start=0.0, stop=math.inf):
    """vcal taps held at any saved point between start and stop while cal_en is high."""
    times = signal(waves, "cal_en")[0]
    inside = (times >= start) & (times <= stop) & (waves["f_cal_en"] > 0.5)
    tap = sum((waves[f"f_vc{bit}"][inside] > 0.5).astype(int) << bit for bit in range(3))
    return set(int(value) for value in np.unique(tap))


def register(waves, cycle):
    """The read data that the port shows in a reference cycle of a run that reads there."""
    return code(waves, "rdata", (cycle + 0.25) * T_REF)


def settled_codes(waves, run, time):
    found = model.calibration(waves, run, time)
    found["lock_index"] = code(waves, "vc", time)
    found["p"] = code(waves, "p", time)
    return found


# ----------------------------------------------------------------------------
# Judges
# ----------------------------------------------------------------------------

def calibration_problems(fit, ratio, found):
    """Band, amplitude, count step, lock index and trims against rules 2.1 to 2.3 for the fit."""
    problems = []
    bands = band_choices(fit, ratio)
    if found["band"] not in bands:
        problems.append(f"band {found['band']}, rule 2.2 gives {sorted(bands)}")
        return problems
    amplitudes = amplitude_choices(fit, found["band"])
    if found["amp"] not in amplitudes:
        problems.append(f"amp {found['amp']}, the search gives {sorted(amplitudes)}")
    pairs = kvco_choices(fit, found["band"], ratio)
    walks = matching_walks(pairs, found)
    if not walks:
        problems.append(f"step {found['kvco_count']} and index {found['lock_index']}, rule 2.1 gives {sorted(pairs)}")
    wanted = {trim.trim_codes(step, ratio) for step, _, _ in walks}
    if walks and (found["gm_trim"], found["cp_trim"]) not in wanted:
        problems.append(f"gm_trim {found['gm_trim']} and cp_trim {found['cp_trim']}, the table gives {sorted(wanted)}")
    if found["p"] != ratio - 16:
        problems.append(f"p {found['p']} for N = {ratio}")
    return problems


def matching_walks(pairs, found):
    return [walked for walked in pairs if walked[0] == found["kvco_count"] and walked[2] == found["lock_index"]]


def describe(found):
    return (f"band {found['band']}, amp {found['amp']}, step {found['kvco_count']}, index {found['lock_index']}, "
            f"gm {found['gm_trim']}, cp {found['cp_trim']}")


def lock_problems(waves, run):
    """Lock from a cold start: cal_done, lock within the limit, no error flag. Returns problems, lock time."""
    problems = []
    locked = rise(waves, "lock")
    if rise(waves, "cal_done") is None:
        problems.append("cal_done never rose")
    if locked is None:
        problems.append("no lock")
    elif locked - model.reset_time(run) > LOCK_LIMIT:
        problems.append(f"lock after {(locked - model.reset_time(run)) * 1e6:.2f} us")
    for name in ("lol", "range_err", "req_err"):
        if ever_high(waves, name):
            problems.append(f"{name} raised")
    return problems, locked


def parked_problems(waves, ratio, start):
    """Range error: range_err set, no lock or cal_done, pump and sampler off, vcal at tap 3."""
    problems = []
    end = float(waves["time"][-1])
    if not level(waves, "range_err", end):
        problems.append("range_err low at the end")
    for name in ("lock", "cal_done", "pump_en", "samp_en"):
        if ever_high(waves, name, start):
            problems.append(f"{name} rose")
    if not level(waves, "cal_en", end) or code(waves, "vc", end) != TAP_MID:
        problems.append("vctrl not parked at tap 3")
    if code(waves, "p", end) != ratio - 16:
        problems.append(f"p {code(waves, 'p', end)} for N = {ratio}")
    return problems


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclass
class Result:
    name: str
    passed: bool
    detail: str
    cpu_s: float = 0.0
    judged: bool = True
    times: dict = field(default_factory=dict)


def start_run(ratio, stop, writes=(), control=START):
    """A cold start, released half a reference period off as the model's own cold starts are."""
    return model.Run(stop=stop, writes=[(8, ADDRESS_RATIO, ratio), (9, ADDRESS_CONTROL, control)] + list(writes),
                     theta=math.pi * ratio)


def cold_start_case(fit, ratio, stop=None):
    """Lock from a cold start with the calibration that rules 2.1 to 2.3 call for."""
    run = start_run(ratio, stop or (LOCK_LIMIT + 4 * T_REF + 2e-9))

    def judge(waves):
        problems, locked = lock_problems(waves, run)
        if locked is None:
            return problems, "no lock", {}
        found = settled_codes(waves, run, locked + 2 * T_REF)
        problems += calibration_problems(fit, ratio, found)
        lock_time = (locked - model.reset_time(run)) * 1e6
        detail = f"lock at {lock_time:.2f} us, {describe(found)}, vctrl {found['lock_voltage']:.3f} V"
        return problems, detail, {"lock": locked, "armed": rise(waves, "dz_en"), "lock_time_us": lock_time}

    return fit, run, judge


def middle_case(fit, above):
    """Lock voltage just above or just below 0.9 V: band 3 moved so that its count at tap 3 lies two counts
    below or above the N = 25 target. The second Kvco count must be made at tap 6 or at tap 0, and the loop
    must lock."""
    hertz = -MIDDLE_OFFSET * KVCO_COUNT_HZ if above else MIDDLE_OFFSET * KVCO_COUNT_HZ
    variant = shifted(centred(fit, 25, 3), hertz)
    _, run, start = cold_start_case(variant, 25)
    wanted, unwanted = (TAP_HIGH, TAP_LOW) if above else (TAP_LOW, TAP_HIGH)

    def judge(waves):
        problems, detail, times = start(waves)
        released = rise(waves, "cal_done")
        visited = taps_visited(waves, model.reset_time(run), released if released is not None else math.inf)
        if wanted not in visited or unwanted in visited:
            problems.append(f"taps {sorted(visited)} visited, the pair needs tap {wanted} and not tap {unwanted}")
        lock = model.lock_voltage(variant, 3, 25 * model.F_REF)
        detail += f", taps {sorted(visited)}, band 3 reaches N fref at {lock:.3f} V" if lock else ""
        return problems, detail, times

    return variant, run, judge


def calibration_case(fit, ratio, stop):
    """Calibration alone, judged at the release."""
    run = start_run(ratio, stop)

    def judge(waves):
        released = rise(waves, "cal_done")
        if released is None:
            return ["cal_done never rose"], "no release", {}
        problems = [f"{name} raised" for name in ("range_err", "req_err") if ever_high(waves, name)]
        found = settled_codes(waves, run, released + 2 * T_REF)
        problems += calibration_problems(fit, ratio, found)
        return problems, describe(found), {}

    return fit, run, judge


def trim_end_case(fit, factor, smallest):
    """Kvco scaled so that the step falls beyond one end of the table; the codes of that end must come out."""
    variant = centred(scaled(fit, factor), 25, 3)
    _, run, calibration = calibration_case(variant, 25, RELEASE_STOP)
    end = trim.STEP_MIN if smallest else trim.STEPS - 1

    def judge(waves):
        problems, detail, times = calibration(waves)
        released = rise(waves, "cal_done")
        if released is not None:
            found = settled_codes(waves, run, released + 2 * T_REF)
            rows = {trim.step_bin(step) for step, _, _ in matching_walks(kvco_choices(variant, found["band"], 25), found)}
            if not rows or not all(row <= end if smallest else row >= end for row in rows):
                problems.append(f"step {found['kvco_count']} inside the table (rows {sorted(rows)})")
            wanted = trim.trim_entry(end, 25)[:2]
            if (found["gm_trim"], found["cp_trim"]) != wanted:
                problems.append(f"codes {found['gm_trim']} and {found['cp_trim']}, the table end gives {wanted}")
        return problems, detail, times

    return variant, run, judge


def amp_hi_silent_case(fit):
    """amp_hi never trips: both searches end at code 15 and calibration goes on."""
    variant = copy.deepcopy(fit)
    variant["amp_hi_trip_v"] = 1e3
    _, run, calibration = calibration_case(variant, 25, RELEASE_STOP)

    def judge(waves):
        problems, detail, times = calibration(waves)
        released = rise(waves, "cal_done")
        if released is not None and code(waves, "amp", released) != 15:
            problems.append(f"amp {code(waves, 'amp', released)} at the release")
        return problems, detail, times

    return variant, run, judge


def range_case(fit, ratio, oscillator_starts=True):
    """No band brackets the request: range_err, the loop parked with pump and sampler off."""
    run = start_run(ratio, PARK_STOP)
    run.oscillator_starts = oscillator_starts

    def judge(waves):
        problems = parked_problems(waves, ratio, model.reset_time(run))
        raised = rise(waves, "range_err")
        detail = "range_err at " + (f"{raised * 1e6:.2f} us" if raised else "no time")
        return problems, detail + f", band {code(waves, 'band', float(waves['time'][-1]))}", {}

    return fit, run, judge


def slip_after_lock_case(fit, locked):
    """One oscillator period kicked in after lock: lol set and held, combined mode, lock again."""
    kick = math.ceil((locked + 0.5e-6) / T_REF) * T_REF + 0.2 * T_REF
    run = start_run(25, kick + SLIP_STOP)
    run.extra = kick_profile(kick)

    def judge(waves):
        if not level(waves, "lock", kick - 0.1 * T_REF):
            raise CaseError("the loop was not locked at the kick")
        problems = []
        raised = rise(waves, "lol", kick)
        if raised is None or raised > kick + 6 * T_REF:
            problems.append("lol not raised within 6 cycles")
        elif fall(waves, "lol", raised) is not None:
            problems.append("lol fell again")
        combined = fall(waves, "dz_en", kick)
        if combined is None or combined > kick + 6 * T_REF:
            problems.append("dead zone still armed 6 cycles after the kick")
        dropped = fall(waves, "lock", kick)
        relocked = rise(waves, "lock", dropped) if dropped is not None else None
        if dropped is None or relocked is None:
            problems.append("lock did not drop and return")
        times, phases = model.sampled_phase(waves, kick - T_REF)
        same = round(phases[0] / (2 * math.pi)) == round(phases[-1] / (2 * math.pi))
        if not same:
            problems.append("relocked on another edge")
        detail = "relock " + (f"{(relocked - kick) * 1e6:.2f} us after the kick" if relocked else "none")
        return problems, detail + f", lol {level(waves, 'lol', times[-1])} at the end", {}

    return fit, run, judge


def armed_slip_case(fit, armed):
    """A kick after arming and before the lock flag: combined mode again, no lol, then lock."""
    kick = math.ceil(armed / T_REF) * T_REF + 8 * T_REF + 0.2 * T_REF
    run = start_run(25, kick + SLIP_STOP)
    run.extra = kick_profile(kick)

    def judge(waves):
        if not level(waves, "dz_en", kick - 0.1 * T_REF) or level(waves, "lock", kick - 0.1 * T_REF):
            raise CaseError("the kick did not fall between arming and the lock flag")
        problems = []
        combined = fall(waves, "dz_en", kick)
        if combined is None or combined > kick + 6 * T_REF:
            problems.append("dead zone still armed 6 cycles after the kick")
        if ever_high(waves, "lol"):
            problems.append("lol raised")
        relocked = rise(waves, "lock", kick)
        if relocked is None:
            problems.append("no lock after the kick")
        detail = "combined mode " + (f"{(combined - kick) * 1e9:.0f} ns" if combined else "never") + " after the kick"
        detail += ", lock " + (f"{(relocked - kick) * 1e6:.2f} us after it" if relocked else "never")
        return problems, detail, {}

    return fit, run, judge


def kick_profile(start):
    """1 GHz for 1 ns, one oscillator period of phase."""
    return [(0.0, 0.0), (start, 0.0), (start + 10e-12, 1e9), (start + model.KICK + 10e-12, 1e9),
            (start + model.KICK + 20e-12, 0.0)]


def pfd_only_case(fit):
    """PFD-only mode: sampler and dead zone off, the same lock rule."""
    run = start_run(25, LOCK_LIMIT + 4 * T_REF + 2e-9, control=START_PFD_ONLY)

    def judge(waves):
        problems, locked = lock_problems(waves, run)
        for name in ("samp_en", "dz_en"):
            if ever_high(waves, name):
                problems.append(f"{name} rose")
        released = rise(waves, "cal_done")
        if released is not None and not level(waves, "pump_en", released + 2 * T_REF):
            problems.append("pump off after the release")
        detail = "lock at " + (f"{(locked - model.reset_time(run)) * 1e6:.2f} us" if locked else "none")
        return problems, detail, {}

    return fit, run, judge


OVERRIDES = {"band": 4, "amp": 10, "gt": 20, "ct": 25}


def override_case(fit):
    """Band, amplitude and trim overrides written before start reach the outputs, and calibration ends."""
    writes = [(10, ADDRESS_BAND, OVERRIDE | OVERRIDES["band"]), (11, ADDRESS_AMP, OVERRIDE | OVERRIDES["amp"]),
              (12, ADDRESS_GM, OVERRIDE | OVERRIDES["gt"]), (13, ADDRESS_CP, OVERRIDE | OVERRIDES["ct"])]
    run = model.Run(stop=12.5e-6, writes=[(8, ADDRESS_RATIO, 25)] + writes + [(15, ADDRESS_CONTROL, START)],
                    theta=math.pi * 25)

    def judge(waves):
        problems = []
        end = float(waves["time"][-1])
        for cycle in range(17, int(end / T_REF) - 1, 7):
            time = (cycle + 0.6) * T_REF
            for name, value in OVERRIDES.items():
                if code(waves, name, time) != value:
                    problems.append(f"{name} {code(waves, name, time)} at {time * 1e6:.2f} us")
        if rise(waves, "cal_done") is None:
            problems.append("cal_done never rose")
        for name in ("range_err", "req_err"):
            if ever_high(waves, name):
                problems.append(f"{name} raised")
        return problems[:4], f"band 4, amp 10, gm 20, cp 25 held to {end * 1e6:.1f} us", {}

    return fit, run, judge


def bad_request_case(fit):
    """N outside 16 to 31 and overrides during calibration: req_err, the write dropped, the sequence goes on."""
    writes = [(8, ADDRESS_RATIO, 40), (11, ADDRESS_FLAGS, CLEAR_REQUEST_ERROR), (12, ADDRESS_RATIO, 15),
              (15, ADDRESS_FLAGS, CLEAR_REQUEST_ERROR), (16, ADDRESS_CONTROL, START),
              (40, ADDRESS_BAND, OVERRIDE | 2), (44, ADDRESS_GM, OVERRIDE | 5)]
    reads = [(10, ADDRESS_RATIO), (14, ADDRESS_RATIO), (42, ADDRESS_BAND), (46, ADDRESS_GM), (170, ADDRESS_STATE)]
    run = model.Run(stop=172 * T_REF, writes=writes, reads=reads, theta=math.pi * 25)

    def judge(waves):
        expected = [(8.5, 1), (11.5, 0), (12.5, 1), (15.5, 0), (39.5, 0), (40.5, 1), (44.5, 1)]
        problems = [f"req_err {level(waves, 'req_err', cycle * T_REF)} after cycle {int(cycle)}"
                    for cycle, value in expected if level(waves, "req_err", cycle * T_REF) != value]
        for cycle, wanted, what in ((10, 25, "ratio"), (14, 25, "ratio"), (42, 0, "band register"),
                                    (46, 0, "gm register")):
            if register(waves, cycle) != wanted:
                problems.append(f"{what} reads {register(waves, cycle)}")
        if code(waves, "band", 45.5 * T_REF) == 2 or code(waves, "gt", 46.5 * T_REF) == 5:
            problems.append("an override reached the outputs")
        if register(waves, 170) != PHASE_BANK:
            problems.append(f"phase {register(waves, 170)} at cycle 170, bank search expected")
        return problems, "N = 40, N = 15, band and gm overrides while calibrating", {}

    return fit, run, judge


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def includes():
    """signoff's models and cells, which the model does not instantiate but every deck reads."""
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if os.environ.get(variable):
            path = Path(os.environ[variable])
            if not path.is_file():
                raise CaseError(f"${variable} names no file ({path})")
            lines.append(f'.include "{path}"')
    return lines


def simulate(fit, run, folder, library):
    """One model run with signoff's includes, saving only what the judges read; the waveforms and CPU seconds.

    A 20 us run writes about 250,000 time points, so every unused column costs disk and parsing time.
    """
    return model.simulate(fit, run, folder, library, includes(), KEPT)


def run_case(name, prepared, folder, library):
    """Run and judge one case. The waveform file of a passed case is deleted, as it holds about 200 MB."""
    fit, run, judge = prepared
    started = model.cpu()
    folder = Path(folder) / name
    try:
        waves, _ = simulate(fit, run, folder, library)
        problems, detail, times = judge(waves)
    except (CaseError, spice.SimulationError, model.FitError) as error:
        return Result(name, False, f"not judged: {error}", model.cpu() - started, judged=False)
    if problems:
        detail = "; ".join(problems) + f" ({detail})"
    else:
        (folder / "waves.txt").unlink()
    return Result(name, not problems, detail, model.cpu() - started, times=times)


def cases(fit):
    """Every case but the two slips, which start from the lock of the first, in bench order."""
    tap = taps(fit)
    low_edge = 25 * model.F_REF - model.frequency(fit, 0, tap[TAP_LOW]) - EDGE_MARGIN * KVCO_COUNT_HZ
    high_edge = 25 * model.F_REF - model.frequency(fit, 7, tap[TAP_HIGH]) + EDGE_MARGIN * KVCO_COUNT_HZ
    return [
        ("start_n25", lambda: cold_start_case(fit, 25)),
        ("start_n24", lambda: cold_start_case(fit, 24)),
        ("band_edge_low", lambda: cold_start_case(shifted(fit, low_edge), 25)),
        ("band_edge_high", lambda: cold_start_case(shifted(fit, high_edge), 25)),
        ("band_overlap", lambda: calibration_case(centred(fit, 25, 3), 25, RELEASE_STOP)),
        ("lock_above_middle", lambda: middle_case(fit, True)),
        ("lock_below_middle", lambda: middle_case(fit, False)),
        ("amp_hi_silent", lambda: amp_hi_silent_case(fit)),
        ("oscillator_dead", lambda: range_case(fit, 25, oscillator_starts=False)),
        ("range_n20", lambda: range_case(fit, 20)),
        ("range_n30", lambda: range_case(fit, 30)),
        ("pfd_only", lambda: pfd_only_case(fit)),
        ("overrides", lambda: override_case(fit)),
        ("bad_requests", lambda: bad_request_case(fit)),
        ("trim_step_smallest", lambda: trim_end_case(fit, 0.25, True)),
        ("trim_step_largest", lambda: trim_end_case(fit, 6.0, False)),
    ]


SLIPS = ("start_n25", "slip_after_lock", "slip_while_armed")


def run_all(fit, folder, library, report=print, only=None):
    """Run every case, or those named in only, one after another; report() gets each result as it comes.
    The slips start from the lock of start_n25, so start_n25 runs whenever a slip does."""
    if only is not None and "start_n25" not in only:
        raise CaseError("the slips start from the lock of start_n25, so start_n25 must run")
    results = []
    for name, prepare in cases(fit):
        if only is not None and name not in only:
            continue
        try:
            prepared = prepare()
        except CaseError as error:
            result = Result(name, False, f"not run: {error}", judged=False)
        else:
            result = run_case(name, prepared, folder, library)
        results.append(result)
        report(result)

    first = results[0]
    for name, key, build in (("slip_after_lock", "lock", slip_after_lock_case),
                             ("slip_while_armed", "armed", armed_slip_case)):
        if only is not None and name not in only:
            continue
        if first.times.get(key) is None:
            result = Result(name, False, f"not run: start_n25 gave no {key} time", judged=False)
        else:
            result = run_case(name, build(fit, first.times[key]), folder, library)
        results.append(result)
        report(result)
    return results
