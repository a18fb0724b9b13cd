#!/usr/bin/env python3
import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from header import CORNERS  # noqa: E402
from tables import MeasureError, crossings, edges, read_table  # noqa: E402

# input frequencies of the toggle fixture, one step every TOGGLE_STEP seconds from t = 0
TOGGLE_FREQUENCIES = [2.5e9, 3.0e9, 3.2e9, 3.4e9, 3.6e9, 3.8e9, 4.0e9, 4.2e9, 4.4e9, 4.6e9,
                      4.8e9, 5.0e9, 5.5e9, 6.0e9]
TOGGLE_STEP = 4e-9
TOGGLE_SETTLE = 1e-9
START_SETTLE = 2e-9

# tank frequencies of the chain runs, as the bench names its tables
CHAINS = ["5e9", "4.6e9", "5.4e9"]
NOMINAL = "5e9"

# half the highest band (2.7 GHz) with 20 % margin
TOGGLE_MIN = 3.24e9
DUTY_D2 = (0.45, 0.55)
LOGIC_AFTER_DIV_MAX = 1e-9
BUDGET = {"cml_div2": 2.5e-3, "cml2cmos": 0.5e-3, "tspc": 0.4e-3}


def ratio(input_edges, output_edges, start, stop):
    """Input edges per output edge over whole output periods inside the window."""
    inside = [edge for edge in output_edges if start <= edge < stop]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two output edges between {start:.4g} and {stop:.4g} s")
    counted = sum(1 for edge in input_edges if inside[0] <= edge < inside[-1])
    return counted / (len(inside) - 1)


def clearance(input_edges, output_edges):
    """Smallest distance from any output edge to an input edge."""
    if len(input_edges) == 0 or len(output_edges) == 0:
        raise MeasureError("no edges to compare")
    return min(min(abs(edge - other) for other in input_edges) for edge in output_edges)


def ratio_by_count(input_choices, output_edges, start, stop):
    """ratio() on whichever input edge set lies farthest from the output edges.

    An output edge that falls within a few ps of an input edge makes a count ambiguous by one,
    so the other input edge direction (half an input period away) is counted instead.
    """
    inside = [edge for edge in output_edges if start <= edge < stop]
    best = max(input_choices, key=lambda choice: clearance(choice, inside))
    return ratio(best, output_edges, start, stop)


def duty(time, values, level, start, stop):
    rises = [edge for edge in crossings(time, values, level, True) if start <= edge < stop]
    falls = [edge for edge in crossings(time, values, level, False) if start <= edge < stop]
    if len(rises) < 2:
        raise MeasureError("fewer than two rising edges for duty")
    highs = []
    for first, second in zip(rises, rises[1:]):
        fall = [edge for edge in falls if first < edge < second]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges in the period at {first:.4g} s")
        highs.append((fall[0] - first) / (second - first))
    return sum(highs) / len(highs)


def transition_times(time, values, vdd, start, stop):
    """Mean 10-90 % rise and 90-10 % fall times of full-swing edges in the window."""
    low, high = 0.1 * vdd, 0.9 * vdd
    up_low = crossings(time, values, low, True)
    up_high = crossings(time, values, high, True)
    down_high = crossings(time, values, high, False)
    down_low = crossings(time, values, low, False)
    rise = _spans(edges(time, values, low, high, True), up_low, up_high, start, stop)
    fall = _spans(edges(time, values, low, high, False), down_high, down_low, start, stop)
    if not rise or not fall:
        raise MeasureError("no full-swing edge in the window")
    return sum(rise) / len(rise), sum(fall) / len(fall)


def _spans(centres, first, second, start, stop):
    spans = []
    for centre in centres:
        if not start <= centre < stop:
            continue
        before = [t for t in first if t <= centre]
        after = [t for t in second if t >= centre]
        if not before or not after:
            raise MeasureError(f"edge at {centre:.4g} s is not complete")
        spans.append(after[0] - before[-1])
    return spans


def latest_before(reference, target):
    earlier = [edge for edge in reference if edge <= target]
    if not earlier:
        raise MeasureError(f"no reference edge before {target:.4g} s")
    return earlier[-1]


def trace_back(final_edges, stages):
    """Follow each final edge back through the stages' edges (last stage first) to the start."""
    delays = []
    for final in final_edges:
        edge = final
        for stage in stages:
            edge = latest_before(stage, edge)
        delays.append(final - edge)
    return delays


def average(time, values, start, stop):
    total = 0.0
    for i in range(1, len(time)):
        if time[i - 1] >= start and time[i] <= stop:
            total += 0.5 * (values[i - 1] + values[i]) * (time[i] - time[i - 1])
    if total == 0.0 and stop > start:
        raise MeasureError("empty window for an average")
    return total / (stop - start)


def chain_figures(path, vdd, start):
    names = ["osc_p", "osc_n", "d2_p", "d2_n", "d2", "q1", "q2", "q3", "div", "clk_logic",
             "i_cml_div2", "i_div_pin", "i_cml2cmos", "i_tspc1", "i_tspc2", "i_tspc3", "i_tspc4",
             "i_tspc5", "v_i_div"]
    columns = read_table(path, names)
    time = columns["time"]
    stop = time[-1]
    if stop - start < 30e-9:
        raise MeasureError(f"{path}: window {start:.4g} to {stop:.4g} s is under 30 ns")
    clock = [p - n for p, n in zip(columns["osc_p"], columns["osc_n"])]
    cml = [p - n for p, n in zip(columns["d2_p"], columns["d2_n"])]
    low, high = 0.2 * vdd, 0.8 * vdd
    osc_rises = edges(time, clock, -0.2, 0.2, True)
    osc_falls = edges(time, clock, -0.2, 0.2, False)
    osc = [osc_rises, osc_falls]
    osc_zero = crossings(time, clock, 0.0, True)
    cml_rises = edges(time, cml, -0.1, 0.1, True)
    rises = {name: edges(time, columns[name], low, high, True)
             for name in ("d2", "q1", "q2", "q3", "div", "clk_logic")}
    falls = {name: edges(time, columns[name], low, high, False) for name in ("div", "clk_logic")}
    figures = {
        "ratio_d2_pair": ratio_by_count(osc, cml_rises, start, stop),
        "ratio_d2": ratio_by_count(osc, rises["d2"], start, stop),
        "ratio_div": ratio_by_count(osc, rises["div"], start, stop),
        "ratio_clk_logic": ratio_by_count(osc, rises["clk_logic"], start, stop),
        "duty_d2": duty(time, columns["d2"], 0.5 * vdd, start, stop),
        "duty_div": duty(time, columns["div"], 0.5 * vdd, start, stop),
        "duty_clk_logic": duty(time, columns["clk_logic"], 0.5 * vdd, start, stop),
    }
    for name in ("d2", "div", "clk_logic"):
        # the last nanosecond is left out because the run may end inside an edge
        single = [edge for edge in crossings(time, columns[name], 0.5 * vdd, True)
                  if start <= edge < stop - 1e-9]
        clean = [edge for edge in rises[name] if start <= edge < stop - 1e-9]
        figures[f"glitches_{name}"] = len(single) - len(clean)
    figures["div_rise"], figures["div_fall"] = transition_times(
        time, columns["div"], vdd, start, stop)
    figures["clk_logic_rise"], figures["clk_logic_fall"] = transition_times(
        time, columns["clk_logic"], vdd, start, stop)
    div_in_window = [edge for edge in rises["div"] if start <= edge < stop]
    stages = [rises["q3"], rises["q2"], rises["q1"], rises["d2"], cml_rises, osc_zero]
    traced = trace_back(div_in_window, stages)
    figures["osc_to_div_traced"] = sum(traced) / len(traced)
    figures["osc_to_div_traced_spread"] = max(traced) - min(traced)
    nearest = trace_back(div_in_window, [osc_zero])
    figures["osc_to_div_next"] = sum(nearest) / len(nearest)
    logic_edges = sorted(edge for edge in [*rises["clk_logic"], *falls["clk_logic"]]
                         if start <= edge < stop)
    after_rise = trace_back(logic_edges, [rises["div"]])
    after_fall = trace_back(logic_edges, [falls["div"]])
    figures["div_rise_to_clk_logic_min"] = min(after_rise)
    figures["div_rise_to_clk_logic_max"] = max(after_rise)
    figures["div_fall_to_clk_logic_min"] = min(after_fall)
    for name in ("i_cml_div2", "i_div_pin", "i_cml2cmos", "i_tspc1", "i_tspc2", "i_tspc3",
                 "i_tspc4", "i_tspc5"):
        figures[name] = average(time, columns[name], start, stop)
    figures["v_i_div"] = average(time, columns["v_i_div"], start, stop)
    return figures


def toggle_figures(path, vdd):
    columns = read_table(path, ["fix_in", "fix_q1"])
    time = columns["time"]
    if time[-1] < TOGGLE_STEP * len(TOGGLE_FREQUENCIES):
        raise MeasureError(f"{path}: run ends before the last toggle step")
    low, high = 0.2 * vdd, 0.8 * vdd
    clock = edges(time, columns["fix_in"], low, high, True)
    out = edges(time, columns["fix_q1"], low, high, True)
    steps = []
    for index, frequency in enumerate(TOGGLE_FREQUENCIES):
        start = index * TOGGLE_STEP + TOGGLE_SETTLE
        stop = (index + 1) * TOGGLE_STEP
        expected = frequency * (stop - start)
        counted = sum(1 for edge in clock if start <= edge < stop)
        driven = abs(counted - expected) <= 1.0
        try:
            divided = ratio(clock, out, start, stop)
        except MeasureError:
            divided = None
        steps.append({"frequency": frequency, "input_edges": counted, "driven": driven,
                      "ratio": divided})
    highest = None
    for step in steps:
        if not step["driven"]:
            break
        if step["ratio"] != 2.0:
            break
        highest = step["frequency"]
    # the true limit lies above the sweep when the last step still divides
    return {"toggle_steps": steps, "toggle_highest": highest,
            "toggle_above_sweep": highest == TOGGLE_FREQUENCIES[-1]}


def start_figures(path, vdd):
    names = [f"st{index}" for index in range(8)]
    columns = read_table(path, ["st_in"] + names)
    time = columns["time"]
    low, high = 0.2 * vdd, 0.8 * vdd
    clock = edges(time, columns["st_in"], low, high, True)
    ratios = {}
    for name in names:
        try:
            ratios[name] = ratio(clock, edges(time, columns[name], low, high, True),
                                 START_SETTLE, time[-1])
        except MeasureError:
            ratios[name] = None
    return {"start_ratios": ratios}


def chain_failures(label, figures):
    found = []
    for name, wanted in (("ratio_d2_pair", 2.0), ("ratio_d2", 2.0), ("ratio_div", 32.0),
                         ("ratio_clk_logic", 64.0)):
        if figures[name] != wanted:
            found.append(f"{label}: {name} is {figures[name]:g}, not {wanted:g}")
    for name in ("d2", "div", "clk_logic"):
        if figures[f"glitches_{name}"]:
            found.append(f"{label}: {figures[f'glitches_{name}']} partial edges on {name}")
    if not DUTY_D2[0] <= figures["duty_d2"] <= DUTY_D2[1]:
        found.append(f"{label}: duty_d2 {figures['duty_d2']:.3f} outside {DUTY_D2}")
    if figures["div_rise_to_clk_logic_max"] > LOGIC_AFTER_DIV_MAX:
        found.append(f"{label}: a clk_logic edge comes "
                     f"{figures['div_rise_to_clk_logic_max']:.3g} s after a div rising edge")
    return found


def failures(figures, vdd):
    found = []
    for label, chain in figures["chain"].items():
        found += chain_failures(label, chain)
    highest = figures["toggle_highest"]
    if highest is None or highest < TOGGLE_MIN:
        found.append(f"first tspc toggles only up to {highest} Hz, {TOGGLE_MIN:g} needed")
    for name, value in figures["start_ratios"].items():
        if value != 2.0:
            found.append(f"start fixture {name} divides by {value}")
    nominal = figures["chain"][NOMINAL]
    supply = {
        "cml_div2": nominal["i_cml_div2"] + nominal["i_div_pin"],
        "cml2cmos": nominal["i_cml2cmos"],
        "tspc": sum(nominal[f"i_tspc{index}"] for index in range(1, 6)),
    }
    for block, current in supply.items():
        figures[f"current_{block}"] = current
        figures[f"power_{block}"] = current * vdd
        if current > BUDGET[block]:
            found.append(f"{block} draws {current * 1e3:.3f} mA, budget {BUDGET[block] * 1e3} mA")
    return found


def measure(folder, corner, start):
    vdd = CORNERS[corner]["vdd"]
    figures = {"corner": corner, "vdd": vdd, "chain": {}}
    for label in CHAINS:
        figures["chain"][label] = chain_figures(
            os.path.join(folder, f"chain_{label}.txt"), vdd, start)
    figures.update(toggle_figures(os.path.join(folder, "toggle.txt"), vdd))
    figures.update(start_figures(os.path.join(folder, "start.txt"), vdd))
    figures["failures"] = failures(figures, vdd)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding the chain, toggle and start tables")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--start", type=float, default=16e-9, help="start of the window, s")
    parser.add_argument("--out", help="json file for the figures")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.folder, args.corner, args.start)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = json.dumps(figures, indent=1)
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(text + "\n")
    print(text)
    for failure in figures["failures"]:
        print(f"fail: {failure}", file=sys.stderr)
    return 1 if figures["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
