import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dividers_measure as dm  # noqa: E402

VDD = 1.2
STEP = 1e-12


def clock(frequency, stop, duty=0.5, rise=20e-12, fall=20e-12, delay=0.0, step=STEP):
    """Trapezoid clock sampled every step; the rising ramp starts at delay + k / frequency."""
    period = 1.0 / frequency
    time, values = [], []
    count = int(round(stop / step))
    for index in range(count + 1):
        t = index * step
        phase = (t - delay) % period
        high_end = duty * period
        if t < delay:
            value = 0.0
        elif phase < rise:
            value = VDD * phase / rise
        elif phase < high_end:
            value = VDD
        elif phase < high_end + fall:
            value = VDD * (1 - (phase - high_end) / fall)
        else:
            value = 0.0
        time.append(t)
        values.append(value)
    return time, values


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_tspc_ratio_counts_input_edges_per_output_edge():
    time, fast = clock(2.5e9, 20e-9)
    _, half = clock(1.25e9, 20e-9, delay=30e-12)
    _, quarter = clock(0.625e9, 20e-9, delay=30e-12)
    clock_edges = dm.edges(time, fast, 0.24, 0.96, True)
    assert dm.ratio(clock_edges, dm.edges(time, half, 0.24, 0.96, True), 2e-9, 20e-9) == 2.0
    assert dm.ratio(clock_edges, dm.edges(time, quarter, 0.24, 0.96, True), 2e-9, 20e-9) == 4.0


def test_tspc_ratio_needs_two_output_edges():
    time, fast = clock(2.5e9, 4e-9)
    with pytest.raises(dm.MeasureError):
        dm.ratio(dm.edges(time, fast, 0.24, 0.96, True), [1e-9], 0, 4e-9)


def test_cml2cmos_duty_is_high_fraction():
    time, values = clock(1e9, 10e-9, duty=0.3, rise=10e-12, fall=10e-12)
    assert dm.duty(time, values, VDD / 2, 0, 10e-9) == pytest.approx(0.3, abs=0.005)
    time, values = clock(1e9, 10e-9, duty=0.7, rise=10e-12, fall=10e-12)
    assert dm.duty(time, values, VDD / 2, 0, 10e-9) == pytest.approx(0.7, abs=0.005)


def test_tspc_rise_and_fall_are_not_swapped():
    time, values = clock(0.5e9, 10e-9, rise=100e-12, fall=50e-12)
    rise, fall = dm.transition_times(time, values, VDD, 1e-9, 10e-9)
    assert rise == pytest.approx(80e-12, rel=0.02)
    assert fall == pytest.approx(40e-12, rel=0.02)
    time, values = clock(0.5e9, 10e-9, rise=50e-12, fall=100e-12)
    rise, fall = dm.transition_times(time, values, VDD, 1e-9, 10e-9)
    assert rise == pytest.approx(40e-12, rel=0.02)
    assert fall == pytest.approx(80e-12, rel=0.02)


def test_tspc_partial_pulse_is_not_an_edge():
    time, values = clock(1e9, 5e-9)
    bumped = [value if not 2.6e-9 < t < 2.8e-9 else 0.75 * VDD * (1 - abs(t - 2.7e-9) / 1e-10)
              for t, value in zip(time, values)]
    assert len(dm.edges(time, bumped, 0.24, 0.96, True)) == len(dm.edges(time, values, 0.24, 0.96, True))
    assert len(dm.crossings(time, bumped, VDD / 2, True)) == len(dm.crossings(time, values, VDD / 2, True)) + 1


def test_cml_div2_trace_back_follows_each_stage():
    oscillator = [k * 200e-12 for k in range(100)]
    first = [edge + 70e-12 for edge in oscillator[::2]]
    second = [edge + 150e-12 for edge in first[::2]]
    delays = dm.trace_back(second, [first, oscillator])
    assert delays == pytest.approx([220e-12] * len(second))
    # nearest oscillator edge only: 220 ps wraps into the previous 200 ps period
    assert dm.trace_back(second, [oscillator]) == pytest.approx([20e-12] * len(second))


def test_cml_div2_average_of_a_known_current():
    time = [k * 1e-12 for k in range(1001)]
    values = [1e-3 if t < 0.5e-9 else 3e-3 for t in time]
    assert dm.average(time, values, 0, 1e-9) == pytest.approx(2e-3, rel=0.01)


def test_read_table_refuses_garbled_input(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time a\n0 1\n1e-12 x\n2e-12 1\n")
    with pytest.raises(dm.MeasureError):
        dm.read_table(str(path))
    path.write_text("time a\n0 1\n1e-12 2 3\n2e-12 1\n")
    with pytest.raises(dm.MeasureError):
        dm.read_table(str(path))
    path.write_text("time a\n0 1\n2e-12 2\n1e-12 1\n")
    with pytest.raises(dm.MeasureError):
        dm.read_table(str(path))
    path.write_text("")
    with pytest.raises(dm.MeasureError):
        dm.read_table(str(path))
    path.write_text("a time\n0 1\n1 2\n2 3\n")
    with pytest.raises(dm.MeasureError):
        dm.read_table(str(path))


def toggle_table(path, failing):
    """Input steps through the bench's frequencies; the output stops at the failing steps."""
    time, fix_in, fix_q1 = [], [], []
    state, last = 0.0, 0.0
    step = 2e-12
    half = 0.5
    phase = 0.0
    for index in range(int(round(dm.TOGGLE_STEP * len(dm.TOGGLE_FREQUENCIES) / step)) + 2):
        t = index * step
        slot = min(int(t / dm.TOGGLE_STEP), len(dm.TOGGLE_FREQUENCIES) - 1)
        phase += dm.TOGGLE_FREQUENCIES[slot] * step
        value = VDD if phase % 1.0 < half else 0.0
        if value > last and slot not in failing:
            state = VDD - state
        last = value
        time.append(t)
        fix_in.append(value)
        fix_q1.append(state)
    write_table(path, {"time": time, "fix_in": fix_in, "fix_q1": fix_q1})


def test_tspc_toggle_stops_at_first_failing_step(tmp_path):
    path = tmp_path / "toggle.txt"
    toggle_table(str(path), failing={5})
    figures = dm.toggle_figures(str(path), VDD)
    assert figures["toggle_highest"] == dm.TOGGLE_FREQUENCIES[4]
    toggle_table(str(path), failing={9, 10, 11, 12, 13})
    figures = dm.toggle_figures(str(path), VDD)
    assert figures["toggle_highest"] == dm.TOGGLE_FREQUENCIES[8]


def test_tspc_toggle_flags_a_step_that_was_not_driven(tmp_path):
    path = tmp_path / "toggle.txt"
    toggle_table(str(path), failing=set())
    columns = dm.read_table(str(path))
    stuck = [0.0 if 2 * dm.TOGGLE_STEP <= t < 3 * dm.TOGGLE_STEP else value
             for t, value in zip(columns["time"], columns["fix_in"])]
    columns["fix_in"] = stuck
    write_table(str(path), columns)
    figures = dm.toggle_figures(str(path), VDD)
    assert not figures["toggle_steps"][2]["driven"]
    assert figures["toggle_highest"] == dm.TOGGLE_FREQUENCIES[1]


def passing_chain():
    figures = {"ratio_d2_pair": 2.0, "ratio_d2": 2.0, "ratio_div": 32.0, "ratio_clk_logic": 64.0,
               "glitches_d2": 0, "glitches_div": 0, "glitches_clk_logic": 0, "duty_d2": 0.5,
               "div_rise_to_clk_logic_max": 200e-12, "i_cml_div2": 1.4e-3, "i_div_pin": 50e-6,
               "i_cml2cmos": 0.3e-3}
    for index in range(1, 6):
        figures[f"i_tspc{index}"] = 20e-6
    return figures


def summary(**changes):
    chains = {label: passing_chain() for label in dm.CHAINS}
    figures = {"chain": chains, "toggle_highest": 4.4e9,
               "start_ratios": {f"st{index}": 2.0 for index in range(8)}}
    for key, value in changes.items():
        figures[key] = value
    return figures


def test_cml_div2_failures_catch_each_fault():
    assert dm.failures(summary(), VDD) == []
    figures = summary()
    figures["chain"]["4.6e9"]["ratio_div"] = 16.0
    assert any("ratio_div" in line for line in dm.failures(figures, VDD))
    figures = summary(toggle_highest=3.2e9)
    assert any("toggles" in line for line in dm.failures(figures, VDD))
    figures = summary(start_ratios={"st0": 2.0, "st1": None})
    assert any("st1" in line for line in dm.failures(figures, VDD))
    figures = summary()
    figures["chain"][dm.NOMINAL]["i_tspc1"] = 0.35e-3
    assert any(line.startswith("tspc draws") for line in dm.failures(figures, VDD))
    figures = summary()
    figures["chain"]["5.4e9"]["duty_d2"] = 0.58
    assert any("duty_d2" in line for line in dm.failures(figures, VDD))
    figures = summary()
    figures["chain"]["5.4e9"]["glitches_div"] = 1
    assert any("partial edges on div" in line for line in dm.failures(figures, VDD))


def test_cml2cmos_missing_table_fails(tmp_path, capsys):
    assert dm.main([str(tmp_path), "--corner", "tt"]) == 1
    assert "error" in capsys.readouterr().err


def test_cml_div2_missing_column_fails(tmp_path):
    time, values = clock(1e9, 40e-9, step=10e-12)
    write_table(str(tmp_path / "chain_5e9.txt"), {"time": time, "osc_p": values})
    with pytest.raises(dm.MeasureError):
        dm.chain_figures(str(tmp_path / "chain_5e9.txt"), VDD, 16e-9)


def test_cml_div2_count_avoids_coincident_edges():
    period = 200e-12
    rises = [k * period for k in range(400)]
    falls = [edge + period / 2 for edge in rises]
    # output edges every 64 input periods, jittering by 1 ps across the input rising edges
    output = [10e-9 + k * 64 * period + (1e-12 if k % 2 else -1e-12) for k in range(4)]
    assert dm.ratio_by_count([rises, falls], output, 0, 80e-9) == 64.0
    assert dm.ratio_by_count([falls, rises], output, 0, 80e-9) == 64.0
    assert dm.ratio(rises, output, 0, 80e-9) != 64.0


def test_tspc_toggle_reports_a_limit_above_the_sweep(tmp_path):
    path = tmp_path / "toggle.txt"
    toggle_table(str(path), failing=set())
    figures = dm.toggle_figures(str(path), VDD)
    assert figures["toggle_highest"] == dm.TOGGLE_FREQUENCIES[-1]
    assert figures["toggle_above_sweep"]
    toggle_table(str(path), failing={13})
    assert not dm.toggle_figures(str(path), VDD)["toggle_above_sweep"]


def test_clearance_takes_edge_arrays_as_the_bench_reads_them():
    import numpy as np
    inputs = np.array([0.0, 1.0, 2.0])
    assert dm.clearance(inputs, np.array([0.25, 1.9])) == pytest.approx(0.1)
    assert dm.clearance(inputs, np.array([1.9, 0.25])) == pytest.approx(0.1)
    with pytest.raises(dm.MeasureError):
        dm.clearance(np.array([]), np.array([0.5]))
    with pytest.raises(dm.MeasureError):
        dm.clearance(inputs, np.array([]))
