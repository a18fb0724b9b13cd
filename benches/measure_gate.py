import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tables import MeasureError, read_table  # noqa: E402
from tables import crossings as edge_times  # noqa: E402


def load_trace(path, column="vdiff"):
    """(times, values) of one column of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        table = read_table(path, [column])
    except MeasureError as error:
        raise ValueError(str(error)) from None
    return list(table["time"]), list(table[column])


def crossings(times, values):
    """Zero crossings as (time, +1 rising or -1 falling), linearly interpolated."""
    try:
        rising = edge_times(times, values, 0.0, rising=True)
        falling = edge_times(times, values, 0.0, rising=False)
    except MeasureError as error:
        raise ValueError(str(error)) from None
    return sorted([(float(time), 1) for time in rising] + [(float(time), -1) for time in falling])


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
