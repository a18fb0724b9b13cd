import re

import numpy as np

from tables import MeasureError, crossings, read_table

MIN_CYCLES = 4
SETTLED = 5e-4
LOW = 4.875e9
HIGH = 5.125e9
TARGET = 5.0e9


class TuningError(MeasureError):
    pass


def device_terminals(text, cell, instance, globals_map):
    """Terminal nets of every sg13_lv transistor inside a subcircuit and the subcircuits it
    instantiates, named as the bench sees them (instance.net); ports map to themselves."""
    bodies, stack = {}, []
    for line in (line.strip() for line in text.splitlines()):
        if line.lower().startswith(".subckt"):
            words = line.split()
            stack.append(words[1].lower())
            bodies[stack[-1]] = dict(ports=[word.lower() for word in words[2:]], lines=[])
        elif line.lower().startswith(".ends"):
            if not stack:
                raise TuningError(".ends without .subckt")
            stack.pop()
        elif stack and line and not line.startswith("*"):
            bodies[stack[-1]]["lines"].append(line.split(";")[0].strip())
    if cell.lower() not in bodies:
        raise TuningError(f"no subcircuit {cell}")

    def name(net, prefix, mapping):
        net = net.lower()
        if net in mapping:
            return mapping[net]
        return f"{prefix}.{net}"

    def walk(subcircuit, prefix, mapping):
        found = []
        for line in bodies[subcircuit]["lines"]:
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            nets = [word for word in words[1:] if "=" not in word]
            model = nets[-1].lower() if nets else ""
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                if len(nets) != 5:
                    raise TuningError(f"transistor line without four nets: {line}")
                found.append(tuple(name(net, prefix, mapping) for net in nets[:4]))
            elif model in bodies and model != subcircuit:
                inner = dict(zip(bodies[model]["ports"], [name(net, prefix, mapping) for net in nets[:-1]]))
                if len(inner) != len(bodies[model]["ports"]):
                    raise TuningError(f"instance with the wrong net count: {line}")
                found += walk(model, f"{prefix}.{words[0].lower()}", inner)
        return found

    ports = bodies[cell.lower()]["ports"]
    mapping = {port: globals_map.get(port, port) for port in ports}
    devices = walk(cell.lower(), instance, mapping)
    if not devices:
        raise TuningError(f"{cell} holds no lv transistor")
    return devices


def frequency(time, difference, start):
    """Mean frequency over the rising zero crossings after start, and the relative change from
    the first half of the window to the second."""
    time, difference = np.asarray(time, float), np.asarray(difference, float)
    keep = time >= start
    edges = crossings(time[keep], difference[keep], 0.0)
    if edges.size < MIN_CYCLES + 1:
        raise TuningError(f"{edges.size} rising crossings after {start:.3g} s, fewer than {MIN_CYCLES + 1}")
    cycles = edges.size - 1
    mean = cycles / (edges[-1] - edges[0])
    half = cycles // 2
    first = half / (edges[half] - edges[0])
    second = (cycles - half) / (edges[-1] - edges[half])
    return mean, (second - first) / mean


def amplitude(time, positive, negative, start):
    """Smaller of the two sides' half peak-to-peak swings after start."""
    time = np.asarray(time, float)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise TuningError("no samples after the settling time")
    sides = [np.asarray(side, float)[keep] for side in (positive, negative)]
    return min(0.5 * (side.max() - side.min()) for side in sides)


def loop_gain(frequencies, admittance, gm, gds):
    """Small-signal loop gain of the cross-coupled pair at the tank's resonance.

    admittance: differential admittance of the whole tank with the pair, complex, at rest;
    the pair alone gives -(gm - gds)/2, so the rest of the tank is the remainder."""
    frequencies = np.asarray(frequencies, float)
    admittance = np.asarray(admittance, complex)
    imag = admittance.imag
    index = np.nonzero((imag[:-1] < 0) & (imag[1:] >= 0))[0]
    if index.size != 1:
        raise TuningError(f"{index.size} resonances in the sweep, expected one")
    i = index[0]
    fraction = -imag[i] / (imag[i + 1] - imag[i])
    resonance = frequencies[i] + fraction * (frequencies[i + 1] - frequencies[i])
    real = admittance.real[i] + fraction * (admittance.real[i + 1] - admittance.real[i])
    pair = 0.5 * (gm - gds)
    loss = real + pair
    if pair <= 0 or loss <= 0:
        raise TuningError(f"pair conductance {pair:g} S and tank loss {loss:g} S are not both positive")
    return pair / loss, resonance


def band_ranges(frequencies_low, frequencies_high):
    """Frequency ranges of the bands, from code 0 and code 1023 in each band."""
    if set(frequencies_low) != set(frequencies_high) or not frequencies_low:
        raise TuningError("every band needs both dac ends")
    ranges = {}
    for band in sorted(frequencies_low):
        low, high = frequencies_low[band], frequencies_high[band]
        if high <= low:
            raise TuningError(f"band {band} does not rise with the code")
        ranges[band] = (low, high)
    bands = sorted(ranges)
    for band in bands[:-1]:
        if band + 1 in ranges and sum(ranges[band + 1]) <= sum(ranges[band]):
            raise TuningError(f"band {band + 1} is not above band {band}")
    return ranges


def cover(ranges, target=TARGET):
    """Ends of the gap-free run of bands that contains the target frequency, and its bands."""
    bands = sorted(ranges)
    start = [band for band in bands if ranges[band][0] <= target <= ranges[band][1]]
    if not start:
        raise TuningError(f"no band covers {target / 1e9:.4f} GHz")
    low_band = high_band = start[0]
    while low_band - 1 in ranges and ranges[low_band - 1][1] >= ranges[low_band][0]:
        low_band -= 1
    while high_band + 1 in ranges and ranges[high_band + 1][0] <= ranges[high_band][1]:
        high_band += 1
    return ranges[low_band][0], ranges[high_band][1], low_band, high_band


def overlaps(ranges):
    """Overlap of every adjacent pair, as a share of the narrower band's dac range, in %."""
    result = {}
    for band in sorted(ranges):
        if band + 1 not in ranges:
            continue
        lower, upper = ranges[band], ranges[band + 1]
        narrower = min(lower[1] - lower[0], upper[1] - upper[0])
        result[band] = 100.0 * (lower[1] - upper[0]) / narrower
    if not result:
        raise TuningError("no adjacent bands")
    return result


def covering_bands(ranges, low=LOW, high=HIGH):
    """Bands whose range reaches into low..high."""
    return [band for band in sorted(ranges) if ranges[band][1] >= low and ranges[band][0] <= high]


def gray_order(bits, last):
    """Every band of a bits-wide word once, in reflected Gray order turned round so that it ends
    at last; each step flips one bit."""
    count = 1 << bits
    if not 0 <= last < count:
        raise TuningError(f"band {last} is not a {bits}-bit word")
    codes = [index ^ (index >> 1) for index in range(count)]
    shift = codes.index(last) + 1
    return codes[shift:] + codes[:shift]


def flipped_bit(before, after):
    """Index of the one bit in which two band words differ."""
    difference = before ^ after
    if difference == 0 or difference & (difference - 1):
        raise TuningError(f"bands {before} and {after} differ in {bin(difference).count('1')} bits, not one")
    return difference.bit_length() - 1


def settled_frequency(time, difference, start, width, bound):
    """Frequency over the window start + width .. start + 2 width, and the relative change from the
    window before it; a change beyond bound means the reading is not settled and fails."""
    first, _ = frequency_between(time, difference, start, start + width)
    second, _ = frequency_between(time, difference, start + width, start + 2 * width)
    change = (second - first) / second
    if not abs(change) <= bound:
        raise TuningError(f"the frequency moves by {change:.2e} between the windows from {start * 1e9:.2f} ns, "
                          f"more than {bound:.0e}: not settled")
    return second, change


def lookback_reading(time, difference, start, width, count):
    """Frequency over start .. start + width, and the largest share by which any of the count windows
    of the same width just before it, back to back, differs from it.

    A first-order tail whose time constant is under 1.4 times the look-back moves over it by more
    than it has left, and a ringing of a period under twice the look-back shows its swing, so a
    reading taken while either still moves gives a large share."""
    if not (width > 0 and count >= 1):
        raise TuningError("a look-back needs a positive width and at least one window")
    reading, _ = frequency_between(time, difference, start, start + width)
    moves = [(reading - frequency_between(time, difference, start - k * width, start - (k - 1) * width)[0]) / reading
             for k in range(1, count + 1)]
    return reading, max(moves, key=abs)


def error_left(time, difference, start, width, count, longest):
    """Share by which a reading over start .. start + width may still move: the least-squares slope
    of the frequency over the reading and the count - 1 windows just before it, times longest.

    A first-order tail with a time constant up to longest has at most this much left, because the
    slope over the windows is at least the slope at the reading. Where a fast part and a slow tail
    cancel over the look-back, the last windows still carry the tail's slope."""
    if not (width > 0 and count >= 2 and longest > 0):
        raise TuningError("an error bound needs a positive width and time constant and two or more windows")
    centres = start + width / 2 - width * np.arange(count)
    values = np.array([frequency_between(time, difference, centre - width / 2, centre + width / 2)[0]
                       for centre in centres])
    slope = np.polyfit(centres - centres[0], values, 1)[0]
    return float(longest * slope / values[0])


def frequency_between(time, difference, start, stop):
    """frequency() over the samples from start to stop."""
    time, difference = np.asarray(time, float), np.asarray(difference, float)
    if time.size == 0 or time[0] > start or time[-1] < stop:
        raise TuningError(f"the run does not hold the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    keep = (time >= start) & (time <= stop)
    return frequency(time[keep], difference[keep], start)


def ramp_pairs(time, difference, vdac, start, stop, width):
    """Mean vdac and mean frequency over consecutive windows of a staircase from start to stop;
    vdac is averaged over the same whole cycles as the frequency."""
    time, difference, vdac = (np.asarray(values, float) for values in (time, difference, vdac))
    pairs = []
    at = start
    while at + width <= stop + 1e-15:
        keep = (time >= at) & (time <= at + width)
        edges = crossings(time[keep], difference[keep], 0.0)
        if edges.size < MIN_CYCLES + 1:
            raise TuningError(f"{edges.size} rising crossings after {at:.3g} s, fewer than {MIN_CYCLES + 1}")
        inside = (time >= edges[0]) & (time <= edges[-1])
        level = np.trapezoid(vdac[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        pairs.append((float(level), (edges.size - 1) / (edges[-1] - edges[0])))
        at += width
    if len(pairs) < 3:
        raise TuningError(f"a staircase of {len(pairs)} windows, fewer than three")
    return pairs


def one_way(pairs, rising):
    """The pairs of one leg of a staircase from its turning point on: a rising leg starts at its
    lowest vdac and a falling one at its highest, because the dac's filter carries vdac on past the
    turn of the code."""
    volts = np.array([pair[0] for pair in pairs], float)
    if volts.size < 3:
        raise TuningError(f"a staircase leg of {volts.size} windows, fewer than three")
    turn = int(np.argmin(volts) if rising else np.argmax(volts))
    return list(pairs[turn:])


def slope_curve(pairs):
    """Slope of frequency against vdac at the midpoints of a monotonic staircase of (vdac, frequency)
    pairs, from each pair of neighbours; the result runs in rising vdac."""
    pairs = np.asarray(pairs, float)
    if pairs.ndim != 2 or pairs.shape[1] != 2 or pairs.shape[0] < 3:
        raise TuningError("a slope needs three or more (vdac, frequency) pairs")
    if pairs[-1, 0] < pairs[0, 0]:
        pairs = pairs[::-1]
    volts, hertz = pairs.T
    steps = np.diff(volts)
    if np.any(steps <= 0):
        raise TuningError("the staircase's vdac does not move one way")
    return 0.5 * (volts[1:] + volts[:-1]), np.diff(hertz) / steps


def shape_difference(first, second, points=32):
    """Largest difference between two slope curves (volts, slopes), each divided by its own mean
    slope over the span they share, as a share; the curves are read at points even steps."""
    (volts_a, slope_a), (volts_b, slope_b) = first, second
    low = max(volts_a[0], volts_b[0])
    high = min(volts_a[-1], volts_b[-1])
    if not high > low:
        raise TuningError("the two staircases share no span of vdac")
    grid = np.linspace(low, high, points)
    a = np.interp(grid, volts_a, slope_a)
    b = np.interp(grid, volts_b, slope_b)
    if np.mean(a) <= 0 or np.mean(b) <= 0:
        raise TuningError("a staircase's frequency does not rise with vdac")
    return float(np.max(np.abs(a / np.mean(a) - b / np.mean(b)))), (low, high)


def mean_curve(first, second):
    """One curve over the span of both: at every point of either, the mean of the two where both
    reach, and the one that reaches elsewhere."""
    volts = np.union1d(first[0], second[0])
    values = []
    for volt in volts:
        inside = [np.interp(volt, curve_volts, curve_values) for curve_volts, curve_values in (first, second)
                  if curve_volts[0] <= volt <= curve_volts[-1]]
        values.append(np.mean(inside))
    return volts, np.array(values)


def interpolated_curve(curves, centres, target):
    """Slope curve of a band centred at target from the staircase bands' curves (band: (volts,
    slopes)) by linear interpolation in their centre frequencies, between the two that bracket
    target or, beyond them, from the nearest two; every curve is read on the union of their volts."""
    bands = sorted(curves, key=lambda band: centres[band])
    if len(bands) < 2:
        raise TuningError(f"a slope by interpolation needs two staircase bands, not {len(bands)}")
    index = min(max(int(np.searchsorted([centres[band] for band in bands], target)), 1), len(bands) - 1)
    lower, upper = bands[index - 1], bands[index]
    if centres[upper] <= centres[lower]:
        raise TuningError(f"staircase bands {lower} and {upper} share a centre frequency")
    volts = np.union1d(curves[lower][0], curves[upper][0])
    weight = (target - centres[lower]) / (centres[upper] - centres[lower])
    low = np.interp(volts, *curves[lower])
    high = np.interp(volts, *curves[upper])
    return volts, low + weight * (high - low)


def code_steps(vdac, volts, slopes, reach=0.02):
    """Frequency step of every adjacent-code change: the dc transfer's vdac step times the slope
    at its midpoint; a midpoint more than reach volts outside the slope curve fails."""
    vdac = np.asarray(vdac, float)
    if vdac.ndim != 1 or vdac.size < 2:
        raise TuningError("the dac table needs two or more codes")
    middles = 0.5 * (vdac[1:] + vdac[:-1])
    if middles.min() < volts[0] - reach or middles.max() > volts[-1] + reach:
        raise TuningError(f"the slope runs over {volts[0]:.3f} to {volts[-1]:.3f} V, the codes over "
                          f"{middles.min():.3f} to {middles.max():.3f} V")
    return np.diff(vdac) * np.interp(middles, volts, slopes)


def slope_spread(volts, slopes):
    """Largest departure of the slope from its mean over the curve, as a share."""
    slopes = np.asarray(slopes, float)
    mean = float(np.trapezoid(slopes, volts) / (volts[-1] - volts[0]))
    if mean <= 0:
        raise TuningError("the frequency does not rise with vdac")
    return float(np.max(np.abs(slopes / mean - 1)))


def gains(runs):
    """Kvp (on vp - vn) and the common-mode slope, by least squares over (vp, vn, frequency)."""
    runs = np.asarray(runs, float)
    if runs.ndim != 2 or runs.shape[1] != 3 or runs.shape[0] < 3:
        raise TuningError("the gain fit needs three or more (vp, vn, frequency) runs")
    vp, vn, f = runs.T
    matrix = np.column_stack([np.ones_like(vp), vp - vn, 0.5 * (vp + vn)])
    if np.linalg.matrix_rank(matrix) < 3:
        raise TuningError("the gain runs do not separate vp - vn from the common mode")
    (_, kvp, kcm), *_ = np.linalg.lstsq(matrix, f, rcond=None)
    return kvp, kcm


def stress(columns, devices):
    """Largest voltage across any two terminals of any device; columns maps 'v(net)' to its
    samples, and net 0 is ground."""
    largest = None
    for terminals in devices:
        waves = []
        for net in set(terminals):
            if net == "0":
                continue
            key = f"v({net})"
            if key not in columns:
                raise TuningError(f"no waveform of {net}")
            waves.append(np.asarray(columns[key], float))
        if "0" in terminals:
            waves.append(np.zeros_like(waves[0]))
        for first in range(len(waves)):
            for second in range(first + 1, len(waves)):
                value = float(np.max(np.abs(waves[first] - waves[second])))
                largest = value if largest is None else max(largest, value)
    if largest is None:
        raise TuningError("no device to judge")
    return largest


def held_levels(time, vdac, codes, hold, bound):
    """vdac at the end of each of codes holds of length hold, after checking that each has settled:
    its end may differ from its value a quarter of the hold earlier by at most bound LSB of the span.

    For a first-order settling whose time constant is under 0.36 of the hold, the change over the
    last quarter is at least the error left at the end, so an early reading fails."""
    time, vdac = np.asarray(time, float), np.asarray(vdac, float)
    if time.size < 2 or time[0] > 0 or time[-1] < codes * hold * (1 - 1e-9):
        raise TuningError(f"the dac run does not hold {codes} codes of {hold:.3g} s")
    if np.any(np.diff(time) < 0):
        raise TuningError("the dac run's time does not rise")
    ends = (np.arange(codes) + 1) * hold
    for count, end in enumerate(ends):
        inside = np.count_nonzero((time > end - hold) & (time <= end * (1 + 1e-9)))
        if inside < 3:
            raise TuningError(f"the dac run holds {inside} points at code {count}, fewer than three")
    levels = np.interp(ends, time, vdac)
    earlier = np.interp(ends - hold / 4, time, vdac)
    lsb = (levels[-1] - levels[0]) / (codes - 1)
    if not lsb > 0:
        raise TuningError("vdac does not rise from the first code to the last")
    moving = np.nonzero(np.abs(levels - earlier) > bound * lsb)[0]
    if moving.size:
        raise TuningError(f"vdac moves by more than {bound} LSB over the last quarter of the hold at "
                          f"{moving.size} codes, the first {moving[0]} by {abs(levels - earlier)[moving[0]] / lsb:.3f} LSB")
    return levels


def read_dac_table(path, codes, hold, bound):
    """vdac at every code from the held transient's table, codes 0 to codes - 1 in order."""
    data = {name.lower(): values for name, values in read_table(path).items()}
    if "v(vdac)" not in data:
        raise TuningError(f"{path} lacks v(vdac)")
    return held_levels(data["time"], data["v(vdac)"], codes, hold, bound)
