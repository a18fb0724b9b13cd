import numpy as np

F_REF = 156.25e6
EDGE = 50e-12
SOURCE_OHMS = 50

# steps that the model and the hybrid loop are compared on, with the integral path frozen
PHASE_STEP = 100e-12
FREQUENCY_STEP_PPM = 200.0
STEP_WINDOW = 0.4e-6


def edge_times(period, stop, start=0.0, phase_steps=(), frequency_step=None, gaps=()):
    """Rising edges of a reference from start to stop.

    phase_steps: (time, delay) pairs; every edge after time comes delay later (positive: the
    reference lags). frequency_step: (time, ppm); after time the period is period / (1 + ppm * 1e-6).
    gaps: (off, on, phase) triples; no edge from off to on, and from on the edges resume on the
    grid of the last edge before off, shifted by the given fraction of a period."""
    if period <= 0 or stop <= start:
        raise ValueError("the period and the span must be positive")
    edges, time = [], start
    while time < stop:
        edges.append(time)
        rate = 1.0
        if frequency_step is not None and time >= frequency_step[0]:
            rate = 1 + frequency_step[1] * 1e-6
        time += period / rate
    edges = np.array(edges)
    for at, delay in phase_steps:
        edges[edges >= at] += delay
    for off, on, phase in gaps:
        if on <= off:
            raise ValueError(f"a gap from {off} to {on} ends before it starts")
        before, later = edges[edges < off], edges[edges >= on]
        if not before.size:
            raise ValueError(f"a gap from {off} has no edge before it to set its return against")
        shift = 0.0
        if later.size:
            # the first edge on or after on that lies on the lost grid shifted by phase
            cycles = np.ceil((on - before[-1]) / period - phase - 1e-9)
            shift = before[-1] + (cycles + phase) * period - later[0]
        edges = np.concatenate([before, later + shift])
    return edges[edges < stop]


def pwl(edges, vdd, high, edge=EDGE):
    """PWL points of a clock that rises at each edge and stays high for high seconds."""
    edges = np.asarray(edges, float)
    if np.any(np.diff(edges) <= high + 2 * edge):
        raise ValueError("the high time and edges do not fit between two rising edges")
    points = ["0 0"]
    for rise in edges:
        points += [f"{rise:.9e} 0", f"{rise + edge:.9e} {vdd:g}", f"{rise + edge + high:.9e} {vdd:g}",
                   f"{rise + 2 * edge + high:.9e} 0"]
    if edges.size and edges[0] <= 0:
        raise ValueError("the first edge must come after time 0")
    return " ".join(points)


def reference_source(edges, vdd, node="ref_in", high=None, name="ref"):
    """The reference: a PWL clock behind the source's own 50 ohm, so its edges are real."""
    high = 0.5 / F_REF - EDGE if high is None else high
    return [f"v{name} {name}_src 0 pwl({pwl(edges, vdd, high)})", f"r{name} {name}_src {node} {SOURCE_OHMS}"]
