import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
import loopmeasure as lm  # noqa: E402
import ngrun  # noqa: E402
import registers  # noqa: E402
import stimulus  # noqa: E402

FIT = dict(f0=5.0e9, kdac=47e6, kdac2=0.0, kvp=88e6, kcm=0.0, vdac0=0.72, vcm0=0.79, band=19, code=270,
           dac_zero=0.35, dac_lsb=0.73e-3)
SETUP = SimpleNamespace(header="header.spice", netlist="netlist.spice", vdd=1.2,
                        logic_short=Path("pacholt_cosim_short_wait.so"))


def control(deck):
    lines = deck.splitlines()
    return lines[lines.index(".control"):]


def test_settling_and_steps_decks_set_their_trtol_before_the_run():
    settle = control(loop.settling_deck(SETUP, FIT, loop.settling_writes(FIT, 300), 1e-9))
    steps = control(loop.steps_deck(SETUP, FIT, loop.Steps(loop.steps_writes(FIT))))
    assert settle.index(f"set xtrtol={loop.SETTLE_TRTOL}") < settle.index("run")
    assert steps.index(f"set xtrtol={loop.STEPS_TRTOL}") < steps.index("run")
    assert (loop.SETTLE_TRTOL, loop.STEPS_TRTOL) == (3, 1)


def test_trtol_check_reads_the_override():
    loop.check_trtol("Override trtol to 3 for xspice 'A' devices\n", "run", 3)
    for text in ("Reducing trtol to 1 for xspice 'A' devices\n", "Override trtol to 30 for xspice 'A' devices\n",
                 "Override trtol to 1 for xspice 'A' devices\n", ""):
        with pytest.raises(ngrun.SimulationError):
            loop.check_trtol(text, "run", 3)


# an oscillator fit at tt
STEPS_FIT = dict(band=19, code=270, f0=5.0086e9, kdac=46.8e6, kdac2=-11.4e6, vdac0=0.72189, dac_zero=0.34844,
             dac_lsb=0.72919e-3)
PERIOD = loop.T_REF


@pytest.mark.parametrize("kinds, late", [(("phase", "frequency"), stimulus.PHASE_STEP),
                                         (("phase", "full_period", "frequency"), stimulus.PHASE_STEP + PERIOD)])
def test_frequency_step_edge_starts_the_first_short_period(kinds, late):
    schedule = loop.Steps(loop.steps_writes(STEPS_FIT), kinds)
    edges = loop.steps_edges(STEPS_FIT, schedule)
    periods = np.diff(edges)
    short = PERIOD / (1 + stimulus.FREQUENCY_STEP_PPM * 1e-6)
    # the pfd's internal edges come later than the source's
    for delay in (0.0, 0.4e-9, 3e-9):
        at = int(np.searchsorted(edges + delay, loop.frequency_step_edge(STEPS_FIT, schedule)))
        assert periods[at] == pytest.approx(short, rel=1e-9)
        assert periods[at - 1] == pytest.approx(PERIOD, rel=1e-9)
    # the phase-like steps ahead of it put it that much past the schedule's frequency step
    assert schedule.at["frequency"] + late <= edges[at] < schedule.at["frequency"] + late + PERIOD
    # and the run still holds the compared cycles after it
    cycles = int(stimulus.STEP_WINDOW * loop.F_REF) - 1
    assert np.count_nonzero(edges > loop.frequency_step_edge(STEPS_FIT, schedule)) >= cycles + 1


def test_steps_run_of_ci_has_no_full_period_step():
    schedule = loop.Steps(loop.steps_writes(STEPS_FIT))
    periods = np.diff(loop.steps_edges(STEPS_FIT, schedule, frequency_step=False))
    longer = periods[periods > PERIOD * (1 + 1e-9)]
    assert longer == pytest.approx([PERIOD + stimulus.PHASE_STEP], rel=1e-9)
    assert list(schedule.at) == ["phase", "frequency"]
    assert schedule.at["frequency"] - schedule.at["phase"] == pytest.approx(stimulus.STEP_WINDOW)


def test_full_period_run_has_its_step_alone():
    schedule = loop.Steps(loop.steps_writes(STEPS_FIT), ("full_period",))
    edges = loop.steps_edges(STEPS_FIT, schedule)
    periods = np.diff(edges)
    longer = np.flatnonzero(periods > PERIOD * (1 + 1e-9))
    assert periods[longer] == pytest.approx([2 * PERIOD], rel=1e-9)
    assert edges[longer[0] + 1] >= schedule.at["full_period"]
    assert schedule.stop == pytest.approx(schedule.at["full_period"] + stimulus.STEP_WINDOW + PERIOD)


def test_steps_run_needs_known_steps():
    for kinds in ((), ("phase", "ramp")):
        with pytest.raises(lm.MeasureError):
            loop.Steps(loop.steps_writes(STEPS_FIT), kinds)


def test_frequency_step_edge_needs_a_step(monkeypatch):
    schedule = loop.Steps(loop.steps_writes(STEPS_FIT))
    monkeypatch.setattr(stimulus, "FREQUENCY_STEP_PPM", 0.0)
    with pytest.raises(lm.MeasureError):
        loop.frequency_step_edge(STEPS_FIT, schedule)


def response(step_error=-100e-12, wander=0.0, cycles=120, at=50):
    ref = 1e-9 + np.arange(cycles) * PERIOD
    div = ref.copy()
    div[at - 16:at] += wander * (-1.0) ** np.arange(16)
    div[at:] += step_error * np.exp(-np.arange(cycles - at) / 10.0)
    return dict(ref_edges=ref, div_edges=div, step_time=ref[at] - 1e-12)


def steps(**change):
    out = {kind: response(**change) for kind in ("phase", "full_period")}
    ref = 1e-9 + np.arange(120) * PERIOD
    div = ref.copy()
    div[51:] = ref[50] + np.cumsum(np.full(69, PERIOD / (1 + 200e-6)))
    out["frequency"] = dict(ref_edges=ref, div_edges=div, step_time=ref[50] - 1e-12)
    return out


def test_step_comparison_known_answer():
    hybrid, model = steps(), steps(step_error=-90e-12)
    found = loop.step_comparison(hybrid, model)
    assert found["phase"] == pytest.approx(10.0, rel=1e-6)
    assert found["frequency"] == pytest.approx(0.0, abs=1e-6)
    assert loop.step_comparison(model, hybrid)["phase"] == pytest.approx(10.0, rel=1e-6)
    # the full-period step is judged against a period
    assert found["full_period"] == pytest.approx(10e-12 / PERIOD * 100, rel=1e-6)


def test_step_comparison_reads_the_hybrid_steps_alone():
    model = steps()
    hybrid = {kind: model[kind] for kind in ("phase", "frequency")}
    assert set(loop.step_comparison(hybrid, model)) == {"phase", "frequency"}
    # an unsettled model step that the hybrid run does not carry is not judged
    model["full_period"] = response(wander=3 * loop.STEP_SETTLED)
    assert set(loop.step_comparison(hybrid, model)) == {"phase", "frequency"}
    with pytest.raises(lm.MeasureError):
        loop.step_comparison(steps(), {kind: model[kind] for kind in ("phase", "frequency")})
    with pytest.raises(lm.MeasureError):
        loop.step_comparison({}, model)


def test_step_comparison_needs_settled_runs_in_both_orders():
    settled, drifting = steps(), steps(wander=3 * loop.STEP_SETTLED)
    with pytest.raises(lm.MeasureError):
        loop.step_comparison(settled, drifting)
    with pytest.raises(lm.MeasureError):
        loop.step_comparison(drifting, settled)
    assert loop.step_comparison(settled, steps(wander=0.5 * loop.STEP_SETTLED))["phase"] < 1


def test_settling_run_stops_after_the_locked_state_and_the_verdict_windows():
    lines = control(loop.settling_deck(SETUP, FIT, loop.settling_writes(FIT, 300), 1e-9))
    run = lines.index("run")
    stops = [line for line in lines[:run] if line.startswith("stop when")]
    # LOCKED is 100; TRACK (011) must not stop it
    assert stops == ["stop when v(w_state2) > 0.9 when v(w_state1) < 0.3 when v(w_state0) < 0.3"]
    guard = lines.index(next(line for line in lines if line.startswith("if time[last] <")))
    assert run < guard < lines.index("resume") < lines.index("end") < lines.index("rusage all")
    assert float(lines[guard].split("<")[1]) == pytest.approx(loop.SETTLE_STOP - loop.T_REF / 2)
    after = float(lines[guard + 1].split("+")[1])
    assert after == pytest.approx((2 * lm.LOCK_WINDOW + loop.SETTLE_MARGIN + 1) * loop.T_REF)


def settling_table(folder, errors, states, codes, control, release=10, ppm=0.0):
    """A settle.txt of a hybrid run whose reference cycle k has phase error errors[k] (t_div -
    t_ref), the logic in states[k] with codes[k], and control volts across the filter; the hold is
    released ahead of cycle release and the run ends one period after its last reference edge."""
    errors = np.asarray(errors, float)
    ref = 50e-9 + np.arange(errors.size) * PERIOD * (1 + ppm * 1e-6)
    div = ref + errors
    ramp = 10e-12
    marks = [0.0, ref[-1] + PERIOD]
    for edge in np.concatenate([ref, div]):
        marks += [edge - ramp, edge + ramp, edge + PERIOD / 2 - ramp, edge + PERIOD / 2 + ramp]
    time = np.unique(np.array(marks))
    time = time[(time >= 0) & (time <= ref[-1] + PERIOD)]

    def clock(edges):
        # high from each rising edge for half a period, with linear ramps of 2 * ramp
        phase = np.full(time.size, 0.0)
        for edge in edges:
            phase = np.maximum(phase, np.clip((time - edge + ramp) / (2 * ramp), 0, 1)
                               * np.clip((edge + PERIOD / 2 + ramp - time) / (2 * ramp), 0, 1))
        return 1.2 * phase

    cycle = np.clip(np.searchsorted(ref, time, side="right") - 1, 0, errors.size - 1)
    state, code = np.asarray(states)[cycle], np.asarray(codes)[cycle]
    columns = {"v(xpfd.ref_clk)": clock(ref), "v(div)": clock(div), "v(vp)": 0.8 + control / 2 + 0 * time,
               "v(vn)": 0.8 - control / 2 + 0 * time, "v(vdac)": 0.7 + 0 * time,
               "v(hold)": np.where(time < ref[release] - PERIOD / 4, 1.2, 0.0)}
    for index, name in enumerate(loop.WATCHED[:3]):
        columns[f"v(w_{name})"] = 1.2 * ((state >> (2 - index)) & 1)
    columns["v(w_lock)"] = 1.2 * (state == lm.LOCKED_STATE)
    for index in range(5):
        columns[f"v(w_band{index})"] = 1.2 * ((FIT["band"] >> index) & 1) + 0 * time
    for index in range(10):
        columns[f"v(dac{index})"] = 1.2 * ((code >> index) & 1)
    names = list(columns)
    rows = np.column_stack([time] + [columns[name] for name in names])
    path = Path(folder) / "settle.txt"
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def settling_case(start=300e-12, tau=20, lead=0.0, locked_at=150, cycles=None):
    """Phase errors that decay from start with tau cycles to lead, the logic tracking from cycle
    40 and locked from locked_at, and as many cycles as the locked stop leaves."""
    stop = locked_at + 2 * lm.LOCK_WINDOW + loop.SETTLE_MARGIN + 1
    cycles = stop + 1 if cycles is None else cycles
    index = np.arange(cycles)
    errors = lead + (start - lead) * np.exp(-np.maximum(index - 10, 0) / tau)
    states = np.where(index < 40, 2, np.where(index < locked_at, 3, lm.LOCKED_STATE))
    return errors, states, np.full(cycles, 270)


def judged_settling(tmp_path, errors, states, codes, control=0.0, preset=None, **change):
    settling_table(tmp_path, errors, states, codes, control, **change)
    setup = SimpleNamespace(**vars(SETUP), folder=tmp_path)
    return loop.settling_figures(setup, FIT, codes[10] if preset is None else preset)


# 88 MHz/V against 5 GHz
PPM_PER_VOLT = FIT["kvp"] / loop.F_OUT * 1e6


def test_settling_figures_locked_run(tmp_path):
    errors, states, codes = settling_case(lead=-0.2e-12)
    settle = judged_settling(tmp_path, errors, states, codes, control=-44.8 / PPM_PER_VOLT)
    verdict = settle["verdict"]
    assert verdict["locked"] == 1
    assert verdict["mean_phase"] == pytest.approx(-0.2e-12, abs=0.05e-12)
    assert verdict["static_ppm"] == pytest.approx(-44.8, rel=1e-3)
    assert verdict["code_span"] == 0
    assert settle["start_error"] == pytest.approx(300e-12, rel=1e-3)
    assert settle["locked"] == pytest.approx(50e-9 + 150 * PERIOD, abs=20e-12)
    assert settle["track"] == pytest.approx(50e-9 + 40 * PERIOD, abs=20e-12)


def test_settling_figures_fail_a_code_walking_at_the_tracking_ki(tmp_path):
    # a code 12 steps short, held by the proportional path with a static lead of 0.9 ps and 66 ppm
    # of static correction, walked up one code in 1.1 us by one-sided decisions, which keep the
    # logic in track; every other bound holds
    errors, _, _ = settling_case(lead=0.9e-12)
    index = np.arange(errors.size)
    codes = 258 + np.floor(index * PERIOD / 1.1e-6).astype(int)
    states = np.where(index < 40, 2, 3)
    settle = judged_settling(tmp_path, errors, states, codes, control=66 / PPM_PER_VOLT)
    verdict = settle["verdict"]
    assert verdict["locked"] == 0
    assert settle["locked"] is None
    assert verdict["code_span"] <= lm.LOCK_LIMITS["codes"]
    for window in verdict["windows"]:
        assert not window["locked_state"]
        assert abs(window["static"]) <= lm.LOCK_LIMITS["static"]
        assert abs(window["phase"]) <= lm.LOCK_LIMITS["phase"]
        assert abs(window["ppm"]) <= lm.LOCK_LIMITS["ppm"]
        assert window["wander"] < lm.LOCK_LIMITS["wander"]


def test_settling_figures_fail_a_code_that_moves_in_the_locked_state(tmp_path):
    errors, states, _ = settling_case(lead=0.9e-12)
    codes = np.full(errors.size, 258)
    codes[-60:] = 261
    settle = judged_settling(tmp_path, errors, states, codes, control=66 / PPM_PER_VOLT)
    assert settle["verdict"]["code_span"] == 3
    assert settle["verdict"]["locked"] == 0
    codes[-60:] = 260
    assert judged_settling(tmp_path, errors, states, codes, control=66 / PPM_PER_VOLT)["verdict"]["locked"] == 1


@pytest.mark.parametrize("sense", [1, -1])
def test_settling_figures_fail_a_static_correction_over_the_offset_budget(tmp_path, sense):
    errors, states, codes = settling_case()
    assert judged_settling(tmp_path, errors, states, codes, control=sense * 90 / PPM_PER_VOLT)["verdict"]["locked"] == 1
    assert judged_settling(tmp_path, errors, states, codes, control=sense * 100 / PPM_PER_VOLT)["verdict"]["locked"] == 0


def test_settling_figures_fail_a_reading_taken_too_early(tmp_path):
    # a phase error that decays with 60 cycles from 300 ps still moves by over 30 ps in the
    # windows that follow a lock flag raised at cycle 60, and has settled behind one raised at 300
    errors, states, codes = settling_case(tau=60, locked_at=60)
    early = judged_settling(tmp_path, errors, states, codes)["verdict"]
    assert early["locked"] == 0
    assert early["worst_wander"] > lm.LOCK_LIMITS["wander"]
    errors, states, codes = settling_case(tau=60, locked_at=300)
    assert judged_settling(tmp_path, errors, states, codes)["verdict"]["locked"] == 1


def test_settling_figures_fail_a_late_lock_at_the_longest_run(tmp_path):
    # the run went on to SETTLE_STOP because the logic locked only 100 cycles before its end
    cycles = int(round((loop.SETTLE_STOP - 50e-9) / PERIOD))
    errors, states, codes = settling_case(locked_at=cycles - 100, cycles=cycles)
    settle = judged_settling(tmp_path, errors, states, codes)
    assert settle["verdict"]["locked"] == 0
    assert [window["locked_state"] for window in settle["verdict"]["windows"]] == [False, True]


def test_settling_figures_need_a_start_error(tmp_path):
    errors, states, codes = settling_case(start=150e-12)
    with pytest.raises(lm.MeasureError):
        judged_settling(tmp_path, errors, states, codes)


def test_settling_figures_need_the_preset_at_the_release(tmp_path):
    # a lost preset write leaves the code elsewhere when the hold is released
    errors, states, codes = settling_case()
    assert judged_settling(tmp_path, errors, states, codes, preset=270)["verdict"]["locked"] == 1
    with pytest.raises(lm.MeasureError):
        judged_settling(tmp_path, errors, states, codes, preset=512)


def test_register_writes_of_the_hybrid_runs():
    writes = loop.settling_writes(FIT, 300)
    timed = registers.schedule(writes, loop.WRITES_START, loop.T_LOGIC, loop.WRITE_HIGH, loop.WRITE_LOW)
    assert [(address, data) for _, _, address, data in timed] == [(registers.PRESET_HIGH, 75),
                                                                  (registers.CONTROL, 0x80 | 19)]
    assert timed[1][0] - timed[0][0] == pytest.approx(5 * loop.T_LOGIC)
    assert timed[0][1] - timed[0][0] == pytest.approx(3 * loop.T_LOGIC)
    # every request edge lies half a logic cycle from clk_logic's grid
    for rise, fall, _, _ in timed:
        for edge in (rise, fall):
            assert (edge / loop.T_LOGIC) % 1 == pytest.approx(0.5, abs=1e-9)
    # the first write lands on clk_logic's sixth edge, at 64 ns, inside its data's hold
    assert timed[1][0] - loop.T_LOGIC > 5 * loop.T_LOGIC
    lines = loop.logic_lines(SETUP, SETUP.logic_short, writes)
    request = next(line for line in lines if line.startswith("vreg_req"))
    assert f"{timed[1][0]:.6e} 0" in request and f"{timed[1][1]:.6e} 1.2" in request
    # the steps run writes the code's two low bits as well
    assert len(registers.schedule(loop.steps_writes(FIT), loop.T_LOGIC, loop.T_LOGIC)) == 3


def test_settling_end_is_one_period_before_the_stop():
    stop = 2.3e-6
    assert loop.settling_end(np.linspace(0, stop, 50)) == pytest.approx(stop - loop.T_REF)
    assert loop.settling_end(np.linspace(0, loop.SETTLE_STOP, 50)) == pytest.approx(loop.SETTLE_LONGEST)
    for stop in (0.5e-6, loop.SETTLE_STOP + 2 * loop.T_REF):
        with pytest.raises(lm.MeasureError):
            loop.settling_end(np.linspace(0, stop, 50))


def timing_result(frequency=5.0e9, first=2.5e-9, offset=71e-12, stop=loop.TIMING_STOP):
    period = 32 / frequency
    div_edges = first + period * np.arange(int((stop - first) / period) + 1)
    return dict(frequency=frequency, div_edges=div_edges.tolist(), offset=offset)


def test_reference_follows_the_timing_runs_edges_then_its_settled_period():
    timing = timing_result()
    # an oscillator that ran 1 % slow early on: the reference keeps to its real edges
    timing["div_edges"][0] -= 60e-12
    predicted, edges, first, stop = loop.reference_plan(timing)
    known = len(timing["div_edges"])
    assert np.allclose(predicted[:known], timing["div_edges"], rtol=0, atol=1e-18)
    assert np.allclose(np.diff(predicted[known - 1:]), 32 / 5.0e9, rtol=1e-12)
    # alternately LEAD ahead and behind, less the pfd's delay
    leads = predicted[:edges.size] - timing["offset"] - edges
    assert np.allclose(leads, loop.LEAD * np.array([1, -1] * edges.size)[:edges.size], rtol=0, atol=1e-18)
    assert predicted[first] >= loop.JUDGED_FROM > predicted[first - 1]
    assert stop == pytest.approx(predicted[first + loop.CYCLES] + 0.5e-9)
    assert edges[-1] < stop


def test_judged_cycles_start_after_the_first_divided_cycles_and_before_the_timing_runs_end():
    assert 2 * loop.T_REF < loop.JUDGED_FROM < loop.TIMING_STOP
    _, _, first, _ = loop.reference_plan(timing_result())
    assert first >= 2


def test_reference_plan_needs_edges():
    with pytest.raises(lm.MeasureError):
        loop.reference_plan(dict(frequency=5e9, div_edges=[], offset=0.0))


def supply(early, late, cycles=10):
    """Supply current of cycles of 6.4 ns, the first two at early and the rest at late."""
    divided = 20e-9 + 6.4e-9 * np.arange(cycles + 1)
    time = np.linspace(divided[0], divided[-1], 64001)
    current = np.where(time < divided[2], early, late)
    return time, current, divided


def test_settled_power_known_answer():
    power, moved = loop.settled_power(*supply(-12e-3, -12e-3), 1.2)
    assert power == pytest.approx(14.4e-3, rel=1e-6)
    assert moved == pytest.approx(0.0, abs=1e-9)
    power, _ = loop.settled_power(*supply(-12.02e-3, -12e-3), 1.2)
    assert power == pytest.approx(1.2 * (2 * 12.02e-3 + 8 * 12e-3) / 10, rel=1e-4)


@pytest.mark.parametrize("early", [-12.2e-3, -11.8e-3])
def test_settled_power_fails_current_still_moving(early):
    # the ten-cycle run at fast judged from 8.9 ns: 17.11 mW over its first two cycles against 17.27
    with pytest.raises(lm.MeasureError):
        loop.settled_power(*supply(early, -12e-3), 1.2)


def test_settled_power_needs_cycles():
    time, current, divided = supply(-12e-3, -12e-3)
    with pytest.raises(lm.MeasureError):
        loop.settled_power(time, current, divided[:4], 1.2)


# ten-cycle run

BLOCKS = dict(icp=216e-6, c_filter=1.8e-12)


def test_full_correction_from_the_block_fit():
    # 216 uA into 1.8 pF a side moves v(vp) - v(vn) by 0.24 mV a ps of lead
    assert loop.full_correction(BLOCKS) == pytest.approx(2 * 216e-6 / 1.8e-12)
    for bad in (dict(BLOCKS, icp=0.0), dict(BLOCKS, c_filter=-1e-12), dict(BLOCKS, icp=float("nan"))):
        with pytest.raises(lm.MeasureError):
            loop.full_correction(bad)


def transistor_table(folder, gain, tau=10e-9, step=5e-12):
    """A transistor.txt of the ten-cycle run: the pfd's reference edges LEAD ahead and behind the
    divided edges of timing_result in turn, 32 oscillator cycles a divided cycle, and a control
    voltage that steps by gain (V/s) times each cycle's error after its later edge and decays with
    tau."""
    timing = timing_result()
    predicted, _, first, stop = loop.reference_plan(timing)
    sense = np.where(np.arange(predicted.size) % 2 == 0, 1.0, -1.0)
    ref, div = predicted - sense * loop.LEAD, predicted
    time = np.arange(1e-9, stop + 1e-9, step)
    ramp = 10e-12

    def clock(edges):
        level = np.zeros(time.size)
        for edge in edges:
            level = np.maximum(level, np.clip((time - edge + ramp) / (2 * ramp), 0, 1)
                               * np.clip((edge + 3.2e-9 + ramp - time) / (2 * ramp), 0, 1))
        return 1.2 * level

    oscillator = 0.3 * np.sin(2 * np.pi * timing["frequency"] * (time - div[0]) + np.pi / 2)
    control = np.zeros(time.size)
    for t_ref, t_div in zip(ref, div):
        later = max(t_ref, t_div) + 100e-12
        control += np.where(time >= later, gain * (t_div - t_ref) * np.exp(-(time - later) / tau), 0.0)
    columns = {"v(xpfd.ref_clk)": clock(ref), "v(div)": clock(div), "v(osc_p)": 0.9 + oscillator,
               "v(osc_n)": 0.9 - oscillator, "v(vp)": 0.8 + control / 2, "v(vn)": 0.8 - control / 2,
               "i(vdd)": np.full(time.size, -12e-3)}
    with open(Path(folder) / "transistor.txt", "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for row in np.column_stack([time] + list(columns.values())):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")
    return predicted, first, 32 / timing["frequency"]


@pytest.mark.parametrize("share, errors", [(1.0, 0), (0.1, 10), (-1.0, 10)])
def test_transistor_figures_judge_the_size_of_each_correction(tmp_path, share, errors):
    # a pump that gives Icp times the lead, a tenth of it, and one swapped
    full = loop.full_correction(BLOCKS)
    predicted, first, period = transistor_table(tmp_path, share * full)
    setup = SimpleNamespace(**vars(SETUP), folder=tmp_path)
    out = loop.transistor_figures(setup, predicted, first, period, full)
    assert out["count_errors"] == 0
    assert out["sign_errors"] == errors
    assert out["power_mw"] == pytest.approx(14.4, rel=1e-6)
    # the decay of 10 ns over the 1 ns after each later edge, and the previous cycle's decay
    assert out["weakest_share"] == pytest.approx(share * 0.93, rel=0.05)
    assert [round(abs(error)) for error, _ in out["changes"]] == [50] * 10


def test_transistor_deck_starts_the_divider_latched_high_on_d2_p():
    deck = loop.transistor_deck(SETUP, FIT, [5.5e-9], True, 30e-9)
    starts = [line for line in deck.splitlines() if line.startswith(".ic")]
    assert ".ic v(d2_p)=1.150 v(d2_n)=0.800" in starts
    low = SimpleNamespace(**{**vars(SETUP), "vdd": 1.14})
    assert ".ic v(d2_p)=1.090 v(d2_n)=0.740" in loop.transistor_deck(low, FIT, [5.5e-9], True, 30e-9)
