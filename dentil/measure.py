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
    offset. A cycle runs from one reference edge to the next.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    oscillator_edges = np.asarray(oscillator_edges, dtype=float)
    if reference_edges.size < 2 or oscillator_edges.size < ratio:
        raise MeasurementError("too few edges to count reference cycles")
    counts, offsets = [], []
    for start, stop in zip(reference_edges[:-1], reference_edges[1:]):
        counts.append(int(np.count_nonzero((oscillator_edges >= start) & (oscillator_edges < stop))))
        offsets.append(oscillator_edges[np.argmin(np.abs(oscillator_edges - start))] - start)
    return np.array(counts), np.array(offsets)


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
