import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import holdover  # noqa: E402
from tables import MeasureError, read_table  # noqa: E402

T = holdover.T_REF
VDD = 1.2
CASES = Path(__file__).resolve().parent / "cases"


def clock(time, edges, high=T / 2, vdd=VDD, edge=20e-12):
    """A clock with linear edges that rises at each of edges and stays high for high."""
    wave = np.zeros_like(time)
    for rise in edges:
        wave = np.maximum(wave, vdd * np.clip((time - rise) / edge, 0, 1) * np.clip((rise + high + edge - time) / edge, 0, 1))
    return wave


def test_average_of_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    assert holdover.average(time, time * 1e6, 0.2e-6, 0.6e-6) == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(MeasureError):
        holdover.average(time, time, 0.5e-6, 1.5e-6)


def test_sampler_zero_between_the_last_down_and_the_first_up():
    leads = np.array([-30, -10, -4, -2, 0, 6, 20]) * 1e-12
    decisions = [0, 0, 0, 1, 1, 1, 1]
    assert holdover.sampler_zero(leads, decisions) == pytest.approx(-3e-12, abs=1e-16)
    # order of the input does not matter
    assert holdover.sampler_zero(leads[::-1], decisions[::-1]) == pytest.approx(-3e-12, abs=1e-16)


def test_sampler_zero_refuses_a_swapped_sense_or_two_changes():
    leads = np.array([-10, -5, 0, 5, 10]) * 1e-12
    with pytest.raises(MeasureError):
        holdover.sampler_zero(leads, [1, 1, 0, 0, 0])
    with pytest.raises(MeasureError):
        holdover.sampler_zero(leads, [0, 1, 0, 1, 1])
    with pytest.raises(MeasureError):
        holdover.sampler_zero(leads, [0, 0, 0, 0, 0])
    with pytest.raises(MeasureError):
        holdover.sampler_zero(leads[:3], [0, 1])


def test_bracket_and_interleaved():
    cycles = [(offset, offset + 200e-12, int(offset + 200e-12 > -21e-12)) for offset in np.arange(-400, 1, 50) * 1e-12]
    (offset_low, lead_low), (offset_high, lead_high) = holdover.bracket(cycles)
    assert lead_low == pytest.approx(-50e-12) and lead_high == pytest.approx(0.0, abs=1e-18)
    assert offset_high - offset_low == pytest.approx(50e-12)
    assert holdover.interleaved([1, 2, 3, 4, 5]) == [1, 5, 2, 4, 3]


def lock_waves(leads, decisions, start=5e-9, tail=T):
    """Internal reference edges, div, clk_logic and the pairing flops' outputs for given cycles."""
    time = np.arange(0, start + len(leads) * T + tail, 5e-12)
    div_edges = start + T * np.arange(len(leads) + 1)
    ref_edges = div_edges[:-1] - np.asarray(leads)
    div = clock(time, div_edges)
    # clk_logic toggles on every rising edge of div
    level = np.zeros_like(time)
    for index, rise in enumerate(div_edges):
        level[time >= rise + 50e-12] = VDD * ((index + 1) % 2)
    even, odd = np.zeros_like(time), np.zeros_like(time)
    for index, decision in enumerate(decisions):
        fall = div_edges[index] + T / 2
        target = odd if level[np.searchsorted(time, fall)] > VDD / 2 else even
        target[time >= fall + 100e-12] = VDD * decision
    return time, clock(time, ref_edges), div, level, even, odd


def test_cycle_decisions_read_each_cycle_from_its_flop():
    leads = [12e-12, -8e-12, 3e-12, -1e-12]
    decisions = [1, 0, 0, 1]
    time, ref, div, level, even, odd = lock_waves(leads, decisions)
    found = holdover.cycle_decisions(time, ref, div, level, even, odd, VDD / 2)
    assert [decision for _, decision in found] == decisions
    assert np.allclose([lead for lead, _ in found], leads, atol=0.05e-12)
    # with the flops swapped the reading differs
    swapped = holdover.cycle_decisions(time, ref, div, level, odd, even, VDD / 2)
    assert [decision for _, decision in swapped] != decisions


def test_design_runs_step_the_difference_and_common_mode():
    runs = holdover.design_runs(0.76, 0.64)
    for run in runs:
        difference, shift, dac = run["signs"]
        assert run["vp"] - run["vn"] == pytest.approx(difference * holdover.DIFFERENCE_STEP)
        assert (run["vp"] + run["vn"]) / 2 == pytest.approx(0.76 + shift * holdover.COMMON_STEP)
        assert run["vdac"] == pytest.approx(0.64 + dac * holdover.DAC_STEP)


def test_solve_gains_recovers_a_linear_oscillator():
    runs = holdover.design_runs(0.76, 0.64)
    frequencies = [5e9 + 160e6 * (run["vp"] - run["vn"]) - 30e6 * ((run["vp"] + run["vn"]) / 2 - 0.76)
                   + 37e6 * (run["vdac"] - 0.64) for run in runs]
    gains = holdover.solve_gains(runs, frequencies)
    assert gains["kvp"] == pytest.approx(160e6, rel=1e-9)
    assert gains["kcm"] == pytest.approx(-30e6, rel=1e-9)
    assert gains["kdac"] == pytest.approx(37e6, rel=1e-9)
    assert gains["f0"] == pytest.approx(5e9, rel=1e-12)
    with pytest.raises(MeasureError):
        holdover.solve_gains(runs[:3], frequencies[:3])


def test_frequency_error_takes_the_largest_of_either_sign():
    time = np.linspace(0, 2.2e-6, 22001)
    # a negative excursion of 200 ppm at 0.3 us and a positive one of 120 ppm at 1.5 us, through Kvp
    kvp = 200e6
    bump = lambda centre, ppm: ppm * 1e-6 * holdover.F_OUT / kvp * np.exp(-((time - centre) / 20e-9) ** 2)
    difference = 0.01 + bump(0.3e-6, -200) + bump(1.5e-6, 120)
    flat = np.full_like(time, 0.8)
    terms = dict(difference=difference, common=flat, dac=flat)
    lock = dict(difference=0.01, common=0.8, dac=0.8)
    gains = dict(difference=kvp, common=30e6, dac=37e6)
    worst, at = holdover.frequency_error(time, terms, lock, gains, 0.1e-6, 2e-6)
    assert worst == pytest.approx(200, rel=1e-3) and at == pytest.approx(0.3e-6, abs=1e-9)
    terms["difference"] = 0.01 - (difference - 0.01)
    worst, at = holdover.frequency_error(time, terms, lock, gains, 0.1e-6, 2e-6)
    assert worst == pytest.approx(200, rel=1e-3) and at == pytest.approx(0.3e-6, abs=1e-9)
    # the larger bump outside the window is not counted
    worst, at = holdover.frequency_error(time, terms, lock, gains, 0.5e-6, 2e-6)
    assert worst == pytest.approx(120, rel=1e-3) and at == pytest.approx(1.5e-6, abs=1e-9)


def test_frequency_error_adds_every_term_with_its_sign():
    time = np.linspace(0, 1e-6, 101)
    terms = dict(difference=np.full_like(time, 0.01), common=np.full_like(time, 0.79), dac=np.full_like(time, 0.65))
    lock = dict(difference=0.0, common=0.8, dac=0.64)
    gains = dict(difference=200e6, common=-50e6, dac=40e6)
    # 2 MHz + 0.5 MHz + 0.4 MHz = 2.9 MHz = 580 ppm
    assert holdover.frequency_error(time, terms, lock, gains, 0.1e-6, 0.9e-6)[0] == pytest.approx(580, rel=1e-9)
    with pytest.raises(MeasureError):
        holdover.frequency_error(time, terms, lock, dict(difference=200e6, common=-50e6), 0.1e-6, 0.9e-6)
    with pytest.raises(MeasureError):
        holdover.frequency_error(time, terms, lock, gains, 0.1e-6, 1.9e-6)


def holdover_table(hold_after=19e-9, cycles=12, difference=-0.005, step=0.1e-9):
    """A lock of cycles reference periods at a lead of -2 ps with alternating decisions, the
    reference stopping, and the pump held hold_after later (None: never)."""
    leads = [-2e-12] * cycles
    decisions = [index % 2 for index in range(cycles)]
    time, ref, div, level, even, odd = lock_waves(leads, decisions, tail=40e-9)
    # the edge crosses half the supply 10 ps after it starts
    last = 5e-9 + (cycles - 1) * T + 2e-12 + 10e-12
    held = np.zeros_like(time) if hold_after is None else VDD * (time > last + hold_after)
    vp = 0.8 + difference / 2 + np.zeros_like(time)
    vn = 0.8 - difference / 2 + np.zeros_like(time)
    columns = {"time": time, "v(ref_in)": ref, "v(xpfd.ref_clk)": ref, "v(div)": div, "v(clk_logic)": level,
               "v(bb_even)": even, "v(bb_odd)": odd, "v(vp)": vp, "v(vn)": vn, "v(vdac)": np.full_like(time, 0.64),
               "v(pump_hold)": held}
    return columns, last


def test_lock_and_hold_reads_the_lock_and_the_hold_delay():
    table, last = holdover_table()
    state = holdover.lock_and_hold(table, VDD)
    assert state["last"] == pytest.approx(last, abs=1e-12)
    assert state["hold_delay"] == pytest.approx(19e-9, abs=0.1e-9)
    assert state["lock"]["difference"] == pytest.approx(-0.005, rel=1e-9)
    assert state["lock"]["common"] == pytest.approx(0.8, rel=1e-9)
    assert state["lead"] == pytest.approx(-2e-12, abs=0.05e-12)
    assert abs(state["balance"]) <= 1


def test_lock_and_hold_fails_without_the_pump_hold():
    table, _ = holdover_table(hold_after=None)
    with pytest.raises(MeasureError):
        holdover.lock_and_hold(table, VDD)


def test_lock_and_hold_fails_on_too_short_a_lock():
    table, _ = holdover_table(cycles=4)
    with pytest.raises(MeasureError):
        holdover.lock_and_hold(table, VDD)


def test_garbled_and_missing_tables_fail():
    with pytest.raises(MeasureError):
        read_table(CASES / "holdover_garbled.txt", holdover.HOLDOVER_VECTORS)
    with pytest.raises(MeasureError):
        read_table(CASES / "holdover_no_hold.txt", holdover.HOLDOVER_VECTORS)
    with pytest.raises(MeasureError):
        read_table(CASES / "holdover_absent.txt", holdover.HOLDOVER_VECTORS)


def test_loop_deck_saves_exactly_what_it_writes():
    setup = SimpleNamespace(header="header.spice", netlist="netlist.spice", vdd=VDD)
    deck = holdover.loop_deck(setup, "title", np.array([1e-9, 1e-9 + T]), 20e-9, 20e-9, 0, "table.txt",
                              ["v(div)", "v(vp)"], 1e-8)
    lines = deck.splitlines()
    assert ".save v(div) v(vp)" in lines
    assert "wrdata table.txt v(div) v(vp)" in lines
    assert "tran 10p 2.000000e-08 0 1.000e-08" in lines
    assert sum(line.startswith(".save") for line in lines) == 1


def write_runs(folder, name, frequencies, stop, offset=2e-3, constant=3e-9, step=2e-12):
    """One table a run of a tank that settles to each frequency from offset above it."""
    time = np.arange(0, stop, step)
    for index, frequency in enumerate(frequencies):
        phase = 2 * np.pi * np.cumsum(frequency * (1 + offset * np.exp(-time / constant))) * step
        rows = np.column_stack([time, 1.2 + 0.2 * np.sin(phase), 1.2 - 0.2 * np.sin(phase)])
        np.savetxt(Path(folder) / f"{name}_{index}.txt", rows, header="time v(osc_p) v(osc_n)", comments="")


class FakeSetup(SimpleNamespace):
    def run(self, text, name, minutes=20):
        self.decks.append(text)
        return ""


def test_gains_from_settled_runs_and_a_doubled_kvp(tmp_path):
    setup = FakeSetup(header="header.spice", netlist="netlist.spice", vdd=VDD, folder=tmp_path, decks=[])
    runs = holdover.design_runs(0.8, 0.7)
    for kvp in (150e6, 300e6):
        frequencies = [5e9 + kvp * run["signs"][0] * holdover.DIFFERENCE_STEP + 20e6 * run["signs"][1] * holdover.COMMON_STEP
                       for run in runs]
        write_runs(tmp_path, "fit_gains", frequencies, 20e-9)
        gains = holdover.solve_gains(runs, holdover.measure_frequencies(setup, 18, runs, "fit_gains"))
        assert gains["kvp"] == pytest.approx(kvp, rel=1e-3)
        assert gains["kcm"] == pytest.approx(20e6, abs=0.3e6)
    assert "wrdata fit_gains_3.txt v(osc_p) v(osc_n)" in setup.decks[-1].splitlines()


def test_gain_runs_read_too_early_or_missing_fail(tmp_path):
    setup = FakeSetup(header="header.spice", netlist="netlist.spice", vdd=VDD, folder=tmp_path, decks=[])
    runs = holdover.design_runs(0.8, 0.7)
    write_runs(tmp_path, "fit_gains", [5e9] * 4, 7e-9)
    with pytest.raises(MeasureError, match="not settled"):
        holdover.measure_frequencies(setup, 18, runs, "fit_gains")
    # the band run's looser bound takes the same short run
    assert holdover.measure_frequencies(setup, 18, runs[:1], "fit_gains", bound=1e-3)[0] == pytest.approx(5e9, rel=1e-3)
    (tmp_path / "fit_gains_2.txt").unlink()
    write_runs(tmp_path, "fit_gains", [5e9] * 2, 20e-9)
    with pytest.raises(MeasureError):
        holdover.measure_frequencies(setup, 18, runs, "fit_gains")
