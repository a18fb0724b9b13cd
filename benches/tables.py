import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names=None, first="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, keyed by
    the header's names; the first column is first (time, or the sweep of an ac or dc run) and may not
    run backwards. names, when given, must all be present and are the columns returned with the
    first. Names are matched without regard to case."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not header or len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows of data")
    if header[0].lower() != first.lower():
        raise MeasureError(f"{path}: the first column is {header[0]}, not {first}")
    widths = {len(row) for row in rows}
    if widths != {len(header)}:
        raise MeasureError(f"{path}: rows and header differ in width")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a field that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {header[0]} runs backwards")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    if names is None:
        return {name: columns[name.lower()] for name in header}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return {name: columns[name.lower()] for name in [header[0], *names]}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one sense, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs two or more points, as many times as values")
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, value, low, high, rising=True):
    """Edges that travel from below low to above high (or back), timed where they cross the
    midpoint. A glitch that does not cross both thresholds is not an edge."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2 or not low < high:
        raise MeasureError("edges need two or more points and low below high")
    middle = 0.5 * (low + high)
    found, state, last_middle = [], None, None
    for index in range(time.size):
        if index and (value[index - 1] < middle) != (value[index] < middle):
            before, after = value[index - 1] - middle, value[index] - middle
            last_middle = time[index - 1] + before / (before - after) * (time[index] - time[index - 1])
        if value[index] <= low:
            if state == "high" and not rising and last_middle is not None:
                found.append(last_middle)
            state = "low"
        elif value[index] >= high:
            if state == "low" and rising and last_middle is not None:
                found.append(last_middle)
            state = "high"
    return np.array(found)


def average(time, value, start, stop):
    """Time average of a sampled waveform from start to stop (trapezoidal)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))
