import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
import loopmeasure as lm  # noqa: E402
import ngrun  # noqa: E402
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


def test_settling_run_stops_after_tracking_and_the_verdict_windows():
    lines = control(loop.settling_deck(SETUP, FIT, loop.settling_writes(FIT, 300), 1e-9))
    run = lines.index("run")
    stops = [line for line in lines[:run] if line.startswith("stop when")]
    assert stops == ["stop when v(w_state1) > 0.9 when v(w_state0) > 0.9",
                     "stop when v(w_state2) > 0.9 when v(w_state1) < 0.3 when v(w_state0) < 0.3"]
    guard = lines.index(next(line for line in lines if line.startswith("if time[last] <")))
    assert run < guard < lines.index("resume") < lines.index("end") < lines.index("rusage all")
    assert float(lines[guard].split("<")[1]) == pytest.approx(loop.SETTLE_STOP - loop.T_REF / 2)
    after = float(lines[guard + 1].split("+")[1])
    assert after == pytest.approx((2 * lm.LOCK_WINDOW + loop.SETTLE_MARGIN + 1) * loop.T_REF)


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
