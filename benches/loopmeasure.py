import math

import numpy as np

from tables import MeasureError, average, crossings, read_table  # noqa: F401

TRACKING_STATES = (3, 4)
LOCKED_STATE = 4
LOCK_WINDOW = 64
OFFSET_BUDGET = 6e-12
# ppm: mean frequency error; phase: mean phase error (s); wander: departure from that mean (s);
# static: mean proportional correction (ppm), here what the offset budget releases at the highest
# crossover of 2.5 MHz; codes: span of the code over both windows
LOCK_LIMITS = dict(ppm=20.0, phase=OFFSET_BUDGET, wander=30e-12, static=2 * math.pi * 2.5e6 * OFFSET_BUDGET * 1e6,
                   codes=2)
# share of the charge Icp times the lead that each judged cycle's correction must reach
CORRECTION_SHARE = 0.5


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


def counted_pairs(ref_edges, div_edges, first):
    """Reference edges from index first on, each with the divided edge of the same cycle: the
    divided edge nearest the first one, then every following divided edge in turn. Unlike
    pair_edges this follows an error beyond half a period."""
    ref_edges, div_edges = np.asarray(ref_edges, float), np.asarray(div_edges, float)
    if not 0 <= first < ref_edges.size or div_edges.size == 0:
        raise MeasureError("no edges to pair")
    start = int(np.argmin(np.abs(div_edges - ref_edges[first])))
    count = min(ref_edges.size - first, div_edges.size - start)
    return ref_edges[first:first + count], div_edges[start:start + count]


def bus_value(table, names, level):
    """Value of a bus sampled at every time point, its columns given most significant bit first."""
    value = np.zeros(len(table["time"]), dtype=int)
    for name in names:
        value = 2 * value + (np.asarray(table[name]) > level)
    return value


def start_error(ref_edges, div_edges, release):
    """Phase error of the first reference cycle after the pump's hold is released."""
    ref_edges = np.asarray(ref_edges, float)
    later = ref_edges[ref_edges > release]
    if not later.size:
        raise MeasureError("no reference edge follows the release of the hold")
    return phase_errors(later[:1], div_edges)[0]


def first_tracking(time, states, after, wanted=TRACKING_STATES):
    """Time of the first sample after `after` with the logic in one of the wanted states (by default
    tracking, state 3 or 4), or None."""
    time, states = np.asarray(time, float), np.asarray(states)
    if time.shape != states.shape or time.size == 0:
        raise MeasureError(f"{time.size} times against {states.size} states")
    found = np.flatnonzero((time > after) & np.isin(states, wanted))
    return float(time[found[0]]) if found.size else None


def lock_windows(ref_edges, end, window):
    """Indices of the reference edges of the two consecutive windows of `window` cycles that end
    at the last reference edge before end: [(first, last), (first, last)], earlier window first."""
    ref_edges = np.asarray(ref_edges, float)
    last = int(np.searchsorted(ref_edges, end)) - 1
    first = last - 2 * window
    if first < 0:
        raise MeasureError(f"{last + 1} reference edges before the end of the settling, {2 * window + 1} needed")
    return [(first, first + window), (first + window, last)]


def window_figures(ref_edges, div_edges, states, time, control, ppm_per_volt, first, last):
    """Mean frequency error (ppm), mean phase error, wander about that mean, static proportional
    correction (ppm) and whether the logic stayed in its locked state, over reference edges first
    to last."""
    ref, div = counted_pairs(ref_edges, div_edges, first)
    cycles = last - first
    if ref.size < cycles + 1:
        raise MeasureError(f"a lock window holds {ref.size - 1} divided cycles, {cycles} needed")
    ref, div = ref[:cycles + 1], div[:cycles + 1]
    errors = div - ref
    mean = float(np.mean(errors))
    ppm = ((ref[-1] - ref[0]) / (div[-1] - div[0]) - 1) * 1e6
    static = average(time, control, ref[0], ref[-1]) * ppm_per_volt
    held = bool(np.all(np.asarray(states)[first:last + 1] == LOCKED_STATE))
    return dict(ppm=float(ppm), phase=mean, wander=float(np.max(np.abs(errors - mean))), static=float(static),
                locked_state=held)


def window_locked(figures, limits):
    return (figures["locked_state"] and abs(figures["ppm"]) <= limits["ppm"]
            and abs(figures["phase"]) <= limits["phase"] and figures["wander"] < limits["wander"]
            and abs(figures["static"]) <= limits["static"])


def lock_verdict(ref_edges, div_edges, states, codes, time, control, ppm_per_volt, end, window=LOCK_WINDOW,
                 limits=LOCK_LIMITS):
    """Locked only when both of the last two windows before end hold every limit: |ppm| (mean
    frequency error), |phase| (mean phase error), wander (largest departure from that mean, below),
    |static| (mean control voltage times the oscillator's gain, ppm), with the logic in its locked
    state throughout and the code spanning at most limits["codes"] over both. states and codes hold
    the logic's state and code at each reference edge."""
    if len(states) != len(ref_edges) or len(codes) != len(ref_edges):
        raise MeasureError("the logic's state and code must be given at every reference edge")
    spans = lock_windows(ref_edges, end, window)
    windows = [window_figures(ref_edges, div_edges, states, time, control, ppm_per_volt, first, last)
               for first, last in spans]
    held = np.asarray(codes)[spans[0][0]:spans[-1][1] + 1]
    code_span = int(np.max(held) - np.min(held))
    locked = code_span <= limits["codes"] and all(window_locked(one, limits) for one in windows)
    return {"locked": int(locked), "windows": windows, "code_span": code_span,
            "mean_phase": float(np.mean([one["phase"] for one in windows])),
            "static_ppm": float(np.mean([one["static"] for one in windows])),
            "worst_ppm": max((one["ppm"] for one in windows), key=abs),
            "worst_wander": max(one["wander"] for one in windows)}


def settled_frequency(edges, cycles, bound_ppm):
    """Mean frequency over the last `cycles` periods of a clock's edges, and its departure (ppm)
    from the mean over the `cycles` periods before them. A departure beyond bound_ppm raises, so a
    reading taken while the frequency still moves fails."""
    edges = np.asarray(edges, float)
    if cycles < 1 or edges.size < 2 * cycles + 1 or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{edges.size} rising edges in order are too few for two windows of {cycles} cycles")
    last = cycles / (edges[-1] - edges[-1 - cycles])
    before = cycles / (edges[-1 - cycles] - edges[-1 - 2 * cycles])
    departure = (last / before - 1) * 1e6
    if not abs(departure) <= bound_ppm:
        raise MeasureError(f"the frequency moved {departure:.1f} ppm between its last two windows of {cycles} "
                           f"cycles, more than {bound_ppm:g}")
    return float(last), float(departure)


def placed_edges(known, period, count):
    """Known edges followed by `count` more at the given period from the last of them."""
    known = np.asarray(known, float)
    if known.size == 0 or np.any(np.diff(known) <= 0) or not period > 0:
        raise MeasureError(f"no edges to continue: {known.size} known, period {period:g} s")
    return np.concatenate([known, known[-1] + period * np.arange(1, count + 1)])


def lead_drift(errors):
    """Change of the mean lead between the first and the last pair of an alternating error
    sequence, which is zero while the reference follows the divided edges."""
    errors = np.asarray(errors, float)
    if errors.size < 4:
        raise MeasureError(f"{errors.size} cycles are too few for a drift")
    last = errors[-2:] if errors.size % 2 == 0 else errors[-3:-1]
    return float(np.mean(last) - np.mean(errors[:2]))


def correction_changes(ref_edges, div_edges, time, control, before=100e-12, after=1e-9):
    """Phase error and change of the control voltage of each reference cycle, from `before` ahead
    of the earlier of its two edges to `after` past the later one, which spans the pump's pulse."""
    time, control = np.asarray(time, float), np.asarray(control, float)
    out = []
    for t_ref, t_div in pair_edges(ref_edges, div_edges):
        start, stop = min(t_ref, t_div) - before, max(t_ref, t_div) + after
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"the cycle at {t_ref:g} s lies outside the run")
        out.append((t_div - t_ref, float(np.interp(stop, time, control) - np.interp(start, time, control))))
    return out


def correction_shares(changes, full_gain):
    """Each cycle's change of the control voltage as a share of full_gain (volts a second of phase
    error) times its phase error, negative where it moved against the error. A reference that leads
    (t_div > t_ref) must raise v(vp) - v(vn)."""
    if not changes:
        raise MeasureError("no cycles to judge")
    if not full_gain > 0:
        raise MeasureError(f"a full correction of {full_gain:g} V/s")
    return [change / (full_gain * error) if error != 0 else -math.inf for error, change in changes]


def sign_errors(changes, full_gain, share=CORRECTION_SHARE):
    """Cycles whose control voltage moved against their phase error, or with it by less than share
    of full_gain times the error, so a pump stuck, swapped or weak fails."""
    return sum(1 for one in correction_shares(changes, full_gain) if not one >= share)


def step_errors(ref_edges, div_edges, step_time, cycles, before=16):
    """Phase error t_div - t_ref of `cycles` reference cycles from the first reference edge at or
    after step_time, less its mean over the `before` cycles ahead of that edge."""
    ref_edges = np.asarray(ref_edges, float)
    at = int(np.searchsorted(ref_edges, step_time))
    if at < before:
        raise MeasureError(f"only {at} reference cycles precede the step, {before} needed")
    ref, div = counted_pairs(ref_edges, div_edges, at - before)
    if ref.size < before + cycles:
        raise MeasureError(f"{ref.size - before} cycles follow the step, {cycles} needed")
    errors = div - ref
    return errors[before:before + cycles] - np.mean(errors[:before])


def step_wander(ref_edges, div_edges, step_time, before=16):
    """Largest departure of the phase error t_div - t_ref from its mean over the `before` reference
    cycles ahead of the first reference edge at or after step_time."""
    ref_edges = np.asarray(ref_edges, float)
    at = int(np.searchsorted(ref_edges, step_time))
    if at < before:
        raise MeasureError(f"only {at} reference cycles precede the step, {before} needed")
    ref, div = counted_pairs(ref_edges, div_edges, at - before)
    if ref.size < before:
        raise MeasureError(f"{ref.size} divided cycles precede the step, {before} needed")
    errors = div[:before] - ref[:before]
    return float(np.max(np.abs(errors - np.mean(errors))))


def step_frequency(ref_edges, div_edges, step_time, cycles, before=16):
    """Frequency deviation (ppm) of each divided cycle from the step on, against the mean
    reference period of the `before` cycles ahead of the step."""
    ref_edges = np.asarray(ref_edges, float)
    at = int(np.searchsorted(ref_edges, step_time))
    if at < before:
        raise MeasureError(f"only {at} reference cycles precede the step, {before} needed")
    ref, div = counted_pairs(ref_edges, div_edges, at - before)
    if ref.size < before + cycles + 1:
        raise MeasureError(f"{ref.size - before - 1} cycles follow the step, {cycles} needed")
    nominal = (ref[before] - ref[0]) / before
    periods = np.diff(div[before:before + cycles + 1])
    return (nominal / periods - 1) * 1e6


def largest_difference(ours, theirs, step):
    """Largest difference of two responses, cycle by cycle, in % of the step."""
    ours, theirs = np.asarray(ours, float), np.asarray(theirs, float)
    if ours.shape != theirs.shape or ours.size == 0:
        raise MeasureError(f"responses of {ours.size} and {theirs.size} cycles cannot be compared")
    if step == 0:
        raise MeasureError("a step of zero")
    return float(np.max(np.abs(ours - theirs)) / abs(step) * 100)
