import math

import numpy as np

from tables import MeasureError, crossings, read_table  # noqa: F401


def cycle_counts(fast_edges, slow_edges):
    """Rising edges of the fast clock in each interval between consecutive slow-clock edges."""
    fast_edges = np.asarray(fast_edges, float)
    return [int(np.count_nonzero((fast_edges >= start) & (fast_edges < stop)))
            for start, stop in zip(slow_edges[:-1], slow_edges[1:])]


def pair_edges(ref_edges, div_edges):
    """For each reference edge, the divided edge nearest to it, as (t_ref, t_div)."""
    div_edges = np.asarray(div_edges, float)
    if div_edges.size == 0 or len(ref_edges) == 0:
        raise MeasureError("no edges to pair")
    pairs = []
    for t_ref in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - t_ref))]
        pairs.append((float(t_ref), float(nearest)))
    return pairs


def phase_errors(ref_edges, div_edges):
    """t_div - t_ref for each reference edge; positive while the reference leads."""
    return [t_div - t_ref for t_ref, t_div in pair_edges(ref_edges, div_edges)]


def sign_errors(ref_edges, div_edges, time, control, held):
    """Cycles whose correction has the wrong sign for the phase error at their start.

    The correction of a cycle is the mean of the control voltage (v(vp) - v(vn), which raises the
    frequency) over that divided cycle, less its held value before the pump was released. A
    reference that leads (t_div > t_ref) needs a positive correction.
    """
    pairs = pair_edges(ref_edges, div_edges)
    wrong = 0
    for (t_ref, t_div), (_, t_next) in zip(pairs[:-1], pairs[1:]):
        error = t_div - t_ref
        correction = average(time, control, t_div, t_next) - held
        if error == 0 or correction == 0 or math.copysign(1, correction) != math.copysign(1, error):
            wrong += 1
    return wrong


def lock_verdict(ref_edges, div_edges, ref_period, window, max_error, max_ppm):
    """Whether the last `window` reference cycles stay within max_error of their mean phase
    error and their mean divided period lies within max_ppm of the reference period."""
    errors = np.array(phase_errors(ref_edges, div_edges))
    if errors.size < window + 1:
        raise MeasureError(f"only {errors.size} paired edges, {window + 1} needed")
    last = errors[-(window + 1):]
    wander = float(np.max(np.abs(last - np.mean(last))))
    pairs = pair_edges(ref_edges, div_edges)[-(window + 1):]
    period = (pairs[-1][1] - pairs[0][1]) / window
    ppm = (period - ref_period) / ref_period * 1e6
    return {"locked": int(wander <= max_error and abs(ppm) <= max_ppm), "wander": wander,
            "ppm": ppm, "mean_error": float(np.mean(last))}


def average(time, value, start, stop):
    """Time average of a sampled waveform from start to stop (trapezoidal)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))
