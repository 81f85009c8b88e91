# ----------------------------------------------------------------------------
# measure.py   Edge, frequency, lock and power measurements
# ----------------------------------------------------------------------------

import numpy as np


class MeasurementError(ValueError):
    """The waveform cannot give the figure asked of it."""


def _checked(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"time and value differ in shape: {t.shape} against {v.shape}")
    if t.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not rise monotonically")
    return t, v


def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level in one direction, interpolated linearly."""
    t, v = _checked(t, v)
    above = v >= level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, start=None, stop=None, level=0.0):
    """Mean frequency in Hz from the rising crossings of v inside [start, stop]."""
    edges = crossings(t, v, level)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising crossings in the window, so no frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def band_overlap(bands):
    """Smallest overlap of code-adjacent bands, in percent of the narrower band's span.

    bands holds (f at the lowest vctrl, f at the highest vctrl) for each code in order.
    """
    if len(bands) < 2:
        raise MeasurementError("overlap needs at least two bands")
    shares = []
    for (low_a, high_a), (low_b, high_b) in zip(bands[:-1], bands[1:]):
        span = min(abs(high_a - low_a), abs(high_b - low_b))
        if span <= 0:
            raise MeasurementError("a band has no tuning span")
        common = min(max(low_a, high_a), max(low_b, high_b)) - max(min(low_a, high_a), min(low_b, high_b))
        shares.append(100.0 * common / span)
    return min(shares)


def cycle_phases(reference_edges, oscillator_edges, ratio):
    """Per reference cycle: the oscillator edge count and the signed offset of the nearest oscillator edge.

    The offset is oscillator edge time less reference edge time, so a late oscillator gives a positive
    offset. In lock an oscillator edge sits within picoseconds of the reference edge, so the count takes
    the window from one reference edge to the next shifted by half the mean oscillator period.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    oscillator_edges = np.asarray(oscillator_edges, dtype=float)
    if reference_edges.size < 2 or oscillator_edges.size < max(ratio, 2):
        raise MeasurementError("too few edges to count reference cycles")
    shift = float(np.median(np.diff(oscillator_edges))) / 2
    counts, offsets = [], []
    for start, stop in zip(reference_edges[:-1], reference_edges[1:]):
        inside = (oscillator_edges >= start + shift) & (oscillator_edges < stop + shift)
        counts.append(int(np.count_nonzero(inside)))
        offsets.append(oscillator_edges[np.argmin(np.abs(oscillator_edges - start))] - start)
    return np.array(counts), np.array(offsets)


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop], by the trapezoid rule on the simulator's own points."""
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.trapezoid(values, times)) / (stop - start)


def window_steps(t, v, starts, stops, span):
    """Change of v across each window, less the drift that v had before it.

    v is averaged over span just before and just after each window, so a ripple whose period divides span
    drops out. The loop filter relaxes between corrections, so the drift over the span before the
    window, carried across the window, is taken off.
    """
    t, v = _checked(t, v)
    starts, stops = np.asarray(starts, dtype=float), np.asarray(stops, dtype=float)
    if starts.shape != stops.shape or np.any(stops <= starts) or span <= 0:
        raise MeasurementError("each window needs a start before its stop and a positive span")
    if starts.size and (starts.min() - 2 * span < t[0] or stops.max() + span > t[-1]):
        raise MeasurementError("a window and its spans lie outside the waveform")
    steps = []
    for start, stop in zip(starts, stops):
        earlier = window_mean(t, v, start - 2 * span, start - span)
        before = window_mean(t, v, start - span, start)
        after = window_mean(t, v, stop, stop + span)
        steps.append(after - before - (before - earlier) * (stop - start + span) / span)
    return np.array(steps)


def peak_amplitude(t, v, start=None, stop=None):
    """Median over cycles of the largest value between rising zero crossings, so that a few sharp
    spikes do not count."""
    t, v = _checked(t, v)
    window = np.ones_like(t, dtype=bool)
    if start is not None:
        window &= t >= start
    if stop is not None:
        window &= t <= stop
    t, v = t[window], v[window]
    edges = crossings(t, v) if t.size > 1 else np.array([])
    if edges.size < 3:
        raise MeasurementError("fewer than three rising crossings, so no amplitude")
    peaks = [np.max(v[(t >= first) & (t < last)]) for first, last in zip(edges[:-1], edges[1:])]
    return float(np.median(peaks))


def judge_cycles(counts, offsets, held, steps, ratio, gain, floor, limit):
    """Cycles on which the sampler acts rightly, as a boolean array.

    A cycle is good when it counts ratio oscillator edges, its offset stays inside +/- limit, and its step
    has the sign opposite to the held voltage and lies within a factor of two of gain times the offset.
    Below floor the expected step is lost in the switching charge, so such a cycle need only keep its step
    under twice the step at floor.
    """
    counts, offsets = np.asarray(counts), np.asarray(offsets, dtype=float)
    held, steps = np.asarray(held, dtype=float), np.asarray(steps, dtype=float)
    if counts.size == 0 or not counts.size == offsets.size == held.size == steps.size:
        raise MeasurementError("counts, offsets, held voltages and steps must be equal, non-empty lists")
    if gain <= 0 or floor <= 0 or limit <= floor:
        raise MeasurementError("the judge needs a positive gain and a floor below the limit")
    expected = gain * np.abs(offsets)
    small = np.abs(offsets) < floor
    sized = (np.abs(steps) >= expected / 2) & (np.abs(steps) <= 2 * expected)
    signed = np.sign(steps) == -np.sign(held)
    action = np.where(small, np.abs(steps) <= 2 * gain * floor, sized & signed)
    return (counts == ratio) & (np.abs(offsets) < limit) & action


def trailing(flags):
    """Number of final entries that are true."""
    held = 0
    for flag in np.asarray(flags, dtype=bool)[::-1]:
        if not flag:
            break
        held += 1
    return held


def held_cycles(counts, offsets, ratio, tolerance):
    """Final cycles, counted back from the last, with the right count and the offset within tolerance of its final value."""
    counts, offsets = np.asarray(counts), np.asarray(offsets, dtype=float)
    if counts.size == 0 or counts.size != offsets.size:
        raise MeasurementError("counts and offsets must be equal, non-empty lists")
    final = offsets[-1]
    held = 0
    for count, offset in zip(counts[::-1], offsets[::-1]):
        if count != ratio or abs(offset - final) > tolerance:
            break
        held += 1
    return held


def average_power(t, supplies, start=None, stop=None):
    """Mean power in W drawn from supplies, a list of (volts, current into the circuit) waveforms."""
    if not supplies:
        raise MeasurementError("no supply was given")
    total = None
    for volts, current in supplies:
        t_checked, v = _checked(t, volts)
        _, i = _checked(t, current)
        total = v * i if total is None else total + v * i
    window = np.ones_like(t_checked, dtype=bool)
    if start is not None:
        window &= t_checked >= start
    if stop is not None:
        window &= t_checked <= stop
    if np.count_nonzero(window) < 2:
        raise MeasurementError("the power window holds fewer than two points")
    tw, pw = t_checked[window], total[window]
    return float(np.sum((pw[1:] + pw[:-1]) * np.diff(tw)) / 2 / (tw[-1] - tw[0]))
