"""Pulse width and duty cycle of the outbuf differential output from ngspice wrdata files."""

import argparse
import math
import sys
from pathlib import Path


def load_trace(path, column="vdiff"):
    """Return (times, values) of one column of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    names = lines[0].split()
    if not names or names[0] != "time" or column not in names:
        raise ValueError(f"{path}: header {names!r} has no time and {column} columns")
    index = names.index(column)
    times, values = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            time, value = float(fields[0]), float(fields[index])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise ValueError(f"{path}:{number}: not a finite number")
        if times and time <= times[-1]:
            raise ValueError(f"{path}:{number}: time does not increase")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    return times, values


def crossings(times, values):
    """Zero crossings as (time, +1 rising or -1 falling), linearly interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("times and values must be equal lists of two or more samples")
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1], values[i]
        if (before <= 0.0) != (after <= 0.0):
            fraction = before / (before - after)
            found.append((times[i - 1] + fraction * (times[i] - times[i - 1]), 1 if after > 0.0 else -1))
    return found


def pulses(times, values, start=0.0):
    """Complete pulses between consecutive crossings after start, as (begin, width, +1 high or -1 low)."""
    edges = [edge for edge in crossings(times, values) if edge[0] >= start]
    return [(first[0], second[0] - first[0], first[1]) for first, second in zip(edges, edges[1:])]


def narrowest_pulse(times, values, period, start=0.0):
    """Narrowest complete pulse as a percentage of period, with its (begin, width, level)."""
    if period <= 0.0:
        raise ValueError("period must be positive")
    found = pulses(times, values, start)
    if not found:
        raise ValueError("no complete pulse after start")
    worst = min(found, key=lambda pulse: pulse[1])
    return 100.0 * worst[1] / period, worst


def duty_cycle(times, values, start, stop):
    """High time over whole periods from the first rising crossing after start to the last before stop, in percent."""
    edges = [edge for edge in crossings(times, values) if start <= edge[0] <= stop]
    rising = [index for index, edge in enumerate(edges) if edge[1] > 0]
    if len(rising) < 3:
        raise ValueError("fewer than two whole periods between start and stop")
    window = edges[rising[0]:rising[-1] + 1]
    high = sum(second[0] - first[0] for first, second in zip(window, window[1:]) if first[1] > 0)
    return 100.0 * high / (window[-1][0] - window[0][0]), len(rising) - 1


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period", type=float, default=200e-12, help="clock period in s")
    parser.add_argument("--start", type=float, default=0.5e-9, help="ignore crossings before this time in s")
    parser.add_argument("--stop", type=float, default=4e-9, help="end of the duty window in s")
    parser.add_argument("--duty", help="wrdata file of the enabled run")
    parser.add_argument("--duty-start", type=float, default=1.5e-9, help="start of the duty window in s")
    parser.add_argument("--expect", type=int, default=0, help="number of sweep files that must be given")
    parser.add_argument("steps", nargs="*", help="wrdata files of the enable sweep")
    options = parser.parse_args(arguments)
    if not options.duty and not options.steps:
        parser.error("give --duty, sweep files or both")
    if options.expect and len(options.steps) != options.expect:
        raise SystemExit(f"expected {options.expect} sweep files, got {len(options.steps)}")

    if options.duty:
        times, values = load_trace(options.duty)
        duty, periods = duty_cycle(times, values, options.duty_start, options.stop)
        print(f"gate.duty_pct = {duty:.3f}  ({periods} periods of {options.duty})")

    if options.steps:
        worst = None
        for path in options.steps:
            times, values = load_trace(path)
            found = pulses(times, values, options.start)
            if len(found) < 2:
                raise SystemExit(f"{path}: the gate did not switch ({len(found)} complete pulses)")
            share, pulse = narrowest_pulse(times, values, options.period, options.start)
            if worst is None or share < worst[0]:
                worst = (share, pulse, path)
        share, pulse, path = worst
        level = "high" if pulse[2] > 0 else "low"
        print(f"gate.min_pulse_pct = {share:.3f}  ({level} pulse at {pulse[0] * 1e9:.4f} ns in {path})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
