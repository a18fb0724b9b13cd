import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loopmeasure as lm  # noqa: E402

PERIOD = 6.4e-9
# 200 MHz/V against 5 GHz
PPM_PER_VOLT = 200e6 / 5e9 * 1e6
CASES = Path(__file__).resolve().parent / "cases"


def test_crossings_rising_and_falling():
    time = np.linspace(0, 3.7e-9, 3701)
    wave = 0.6 + 0.6 * np.sin(2 * np.pi * 1e9 * time)
    rising = lm.crossings(time, wave, 0.6, rising=True)
    falling = lm.crossings(time, wave, 0.6, rising=False)
    assert np.allclose(rising, [1e-9, 2e-9, 3e-9], atol=1e-13)
    assert np.allclose(falling, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], atol=1e-13)


def test_cycle_counts_catch_a_wrong_ratio():
    fast = np.arange(0, 100) * 0.2e-9
    assert lm.cycle_counts(fast, [0.0, 6.4e-9, 12.8e-9]) == [32, 32]
    assert lm.cycle_counts(fast[::2], [0.0, 6.4e-9, 12.8e-9]) == [16, 16]


def test_phase_error_sign():
    ref = np.arange(5) * PERIOD
    assert np.allclose(lm.phase_errors(ref, ref + 50e-12), 50e-12)
    assert np.allclose(lm.phase_errors(ref, ref - 30e-12), -30e-12)


def test_bus_value_msb_first():
    table = {"time": np.zeros(2), "b2": np.array([1.2, 0.0]), "b1": np.array([0.0, 1.2]), "b0": np.array([1.2, 1.2])}
    assert list(lm.bus_value(table, ["b2", "b1", "b0"], 0.6)) == [5, 3]


# lock verdict

def settled_run(errors, ppm=0.0, states=None, codes=None, control=0.0, cycles=200):
    """Edges of a run that ends in the given per-cycle phase errors (the last len(errors) cycles),
    with the divided clock ppm fast, the logic in the given states (locked by default) and codes
    (270 by default) and a constant control voltage."""
    ref = 10e-9 + np.arange(cycles + 1) * PERIOD
    errors = np.concatenate([np.full(cycles + 1 - len(errors), errors[0]), errors])
    drift = -ppm * 1e-6 * (ref - ref[0])
    div = ref + errors + drift
    states = np.full(ref.size, lm.LOCKED_STATE) if states is None else states
    codes = np.full(ref.size, 270) if codes is None else codes
    time = np.linspace(0, ref[-1] + 5e-9, 4001)
    return ref, div, states, codes, time, np.full(time.size, control), ref[-1] + 1e-9


def judge(ref, div, states, codes, time, control, end):
    return lm.lock_verdict(ref, div, states, codes, time, control, PPM_PER_VOLT, end)


def wobble(size, amplitude, offset=0.0):
    return offset + amplitude * np.sin(np.arange(size) * 2 * np.pi / 16)


def test_lock_verdict_settled():
    verdict = judge(*settled_run(wobble(129, 20e-12, 2e-12)))
    assert verdict["locked"] == 1
    assert verdict["mean_phase"] == pytest.approx(2e-12, abs=0.5e-12)
    assert verdict["worst_wander"] == pytest.approx(20e-12, rel=0.05)


@pytest.mark.parametrize("amplitude, locked", [(25e-12, 1), (40e-12, 0)])
def test_lock_verdict_wander_bound(amplitude, locked):
    # a wander of 40 ps with a perfect mean passes without the wander test or with the bound doubled
    assert judge(*settled_run(wobble(129, amplitude)))["locked"] == locked


@pytest.mark.parametrize("ppm, locked", [(15.0, 1), (-15.0, 1), (25.0, 0), (-25.0, 0)])
def test_lock_verdict_frequency_bound(ppm, locked):
    ref, div, states, codes, time, control, end = settled_run(wobble(129, 1e-12), ppm=ppm)
    # centre the drift of the last two windows on zero phase error
    div = div - np.mean((div - ref)[-129:])
    verdict = judge(ref, div, states, codes, time, control, end)
    assert verdict["worst_ppm"] == pytest.approx(ppm, rel=0.02)
    assert verdict["locked"] == locked


@pytest.mark.parametrize("offset, locked", [(5e-12, 1), (-5e-12, 1), (9e-12, 0), (-9e-12, 0)])
def test_lock_verdict_phase_bound(offset, locked):
    assert judge(*settled_run(wobble(129, 5e-12, offset)))["locked"] == locked


@pytest.mark.parametrize("bad_first", [True, False])
def test_lock_verdict_judges_both_windows(bad_first):
    good, bad = wobble(65, 5e-12), wobble(64, 45e-12)
    errors = np.concatenate([bad, good]) if bad_first else np.concatenate([good, bad])
    verdict = judge(*settled_run(errors))
    assert verdict["locked"] == 0
    assert [window["wander"] > 30e-12 for window in verdict["windows"]] == [bad_first, not bad_first]


def test_lock_verdict_judges_the_windows_before_the_end():
    # a run that settles only after the judged end
    ref, div, states, codes, time, control, _ = settled_run(
        np.concatenate([wobble(129, 45e-12), wobble(129, 1e-12)]), cycles=300)
    assert judge(ref, div, states, codes, time, control, ref[-1] + 1e-9)["locked"] == 1
    assert judge(ref, div, states, codes, time, control, ref[-130] + 1e-9)["locked"] == 0


@pytest.mark.parametrize("at", [-129, -100, -1])
def test_lock_verdict_needs_the_locked_state_throughout(at):
    # a single reference edge of either window in track fails, and so does one in acquisition
    for state, locked in ((3, 0), (2, 0), (lm.LOCKED_STATE, 1)):
        states = np.full(201, lm.LOCKED_STATE)
        states[at] = state
        verdict = judge(*settled_run(wobble(129, 5e-12), states=states))
        assert verdict["locked"] == locked
    # tracking through both windows is not lock
    assert judge(*settled_run(wobble(129, 5e-12), states=np.full(201, 3)))["locked"] == 0


def test_lock_verdict_ignores_states_before_the_windows():
    states = np.full(201, lm.LOCKED_STATE)
    states[:-129] = 3
    assert judge(*settled_run(wobble(129, 5e-12), states=states))["locked"] == 1
    states[-129] = 3
    assert judge(*settled_run(wobble(129, 5e-12), states=states))["locked"] == 0


@pytest.mark.parametrize("sense", [1, -1])
def test_lock_verdict_code_span(sense):
    # a code within 2 codes over both windows passes, 3 fails, whichever way it moves and in
    # whichever window
    for step, locked in ((2, 1), (3, 0)):
        for at in (-128, -60, -1):
            codes = np.full(201, 270)
            codes[at:] += sense * step
            verdict = judge(*settled_run(wobble(129, 5e-12), codes=codes))
            assert verdict["code_span"] == step
            assert verdict["locked"] == locked
    # a move before the windows is not judged
    codes = np.full(201, 270)
    codes[:-129] = 290
    assert judge(*settled_run(wobble(129, 5e-12), codes=codes))["locked"] == 1


@pytest.mark.parametrize("control", [0.3, -0.3])
def test_lock_verdict_rejects_a_stuck_pump(control):
    # the edges look locked, but vp - vn sits at a rail
    verdict = judge(*settled_run(wobble(129, 5e-12), control=control))
    assert verdict["locked"] == 0
    assert verdict["static_ppm"] == pytest.approx(control * PPM_PER_VOLT, rel=1e-3)


@pytest.mark.parametrize("volts, locked", [(1.5e-3, 1), (-1.5e-3, 1), (3.75e-3, 0), (-3.75e-3, 0)])
def test_lock_verdict_static_bound(volts, locked):
    # 60 ppm passes, 150 ppm must fail even with the bound doubled
    assert judge(*settled_run(wobble(129, 5e-12), control=volts))["locked"] == locked


@pytest.mark.parametrize("ppm", [3000.0, -3000.0])
def test_lock_verdict_rejects_a_runaway_loop(ppm):
    assert judge(*settled_run(wobble(129, 1e-12), ppm=ppm))["locked"] == 0


def test_lock_verdict_needs_enough_cycles():
    ref, div, states, codes, time, control, end = settled_run(wobble(90, 1e-12), cycles=100)
    with pytest.raises(lm.MeasureError):
        judge(ref, div, states, codes, time, control, end)
    ref, div, states, codes, time, control, end = settled_run(wobble(129, 1e-12))
    with pytest.raises(lm.MeasureError):
        judge(ref, div, states[:-1], codes, time, control, end)
    with pytest.raises(lm.MeasureError):
        judge(ref, div, states, codes[:-1], time, control, end)


def test_start_error():
    ref = np.arange(1, 10) * PERIOD
    assert lm.start_error(ref, ref - 1.5e-9, 3.5 * PERIOD) == pytest.approx(-1.5e-9)
    with pytest.raises(lm.MeasureError):
        lm.start_error(ref, ref, 20 * PERIOD)


def test_first_tracking():
    time = np.arange(10) * 1e-7
    states = np.array([0, 2, 3, 2, 2, 4, 4, 3, 3, 3])
    assert lm.first_tracking(time, states, 0.0) == pytest.approx(2e-7)
    assert lm.first_tracking(time, states, 3.5e-7) == pytest.approx(5e-7)
    assert lm.first_tracking(time, states, 0.0, (lm.LOCKED_STATE,)) == pytest.approx(5e-7)
    assert lm.first_tracking(time, states, 5.5e-7, (lm.LOCKED_STATE,)) == pytest.approx(6e-7)
    assert lm.first_tracking(time, states, 6.5e-7, (lm.LOCKED_STATE,)) is None
    assert lm.first_tracking(time, np.full(10, 2), 0.0) is None
    with pytest.raises(lm.MeasureError):
        lm.first_tracking(time, states[:-1], 0.0)


# correction sign

def pumped_run(cycles, lead, gain, stuck=0.0, tau=10e-9):
    """A control voltage that, at each later edge, steps by gain times the cycle's phase error
    (plus stuck volts whatever the error) and decays towards zero between steps."""
    ref = 5e-9 + np.arange(cycles) * PERIOD
    errors = np.where(np.arange(cycles) % 2 == 0, lead, -lead)
    div = ref + errors
    time = np.linspace(0, ref[-1] + 5e-9, 40001)
    control = np.zeros_like(time)
    for t_ref, error in zip(ref, errors):
        later = max(t_ref, t_ref + error) + 100e-12
        control += np.where(time >= later, (gain * error * 1e12 + stuck) * np.exp(-(time - later) / tau), 0.0)
    return ref, div, time, control


# 1 mV a ps of lead, the full correction of pumped_run's gain of 1e-3
FULL = 1e9


def test_sign_errors_right_loop():
    changes = lm.correction_changes(*pumped_run(10, 50e-12, 1e-3))
    assert lm.sign_errors(changes, FULL) == 0
    assert [change > 0 for _, change in changes] == [True, False] * 5
    # the step less its decay over the 1 ns after it
    assert changes[0][1] == pytest.approx(50e-3 * np.exp(-0.9 / 10), rel=0.02)


def test_sign_errors_swapped_loop():
    assert lm.sign_errors(lm.correction_changes(*pumped_run(10, 50e-12, -1e-3)), FULL) == 10


@pytest.mark.parametrize("stuck", [0.05, -0.05])
def test_sign_errors_stuck_pump(stuck):
    assert lm.sign_errors(lm.correction_changes(*pumped_run(10, 50e-12, 0.0, stuck=stuck)), FULL) == 5


def test_sign_errors_dead_pump():
    ref, div, time, control = pumped_run(10, 50e-12, 0.0)
    assert lm.sign_errors(lm.correction_changes(ref, div, time, control + 0.02), FULL) == 10


@pytest.mark.parametrize("lead", [50e-12, -50e-12, 20e-12])
def test_correction_shares_known_signal(lead):
    # a filter that holds its charge: each cycle moves by exactly the signal's gain times the error
    changes = lm.correction_changes(*pumped_run(10, lead, 0.7e-3, tau=1.0))
    assert lm.correction_shares(changes, FULL) == pytest.approx([0.7] * 10, rel=1e-3)
    assert lm.correction_shares(changes, FULL / 2) == pytest.approx([1.4] * 10, rel=1e-3)
    assert lm.sign_errors(changes, FULL) == 0


@pytest.mark.parametrize("lead", [50e-12, -50e-12])
def test_sign_errors_weak_pump(lead):
    # a tenth of the full correction fails every cycle, and so do 0.45 of it, while 0.55 passes
    for gain, errors in ((0.1e-3, 10), (0.45e-3, 10), (0.55e-3, 0), (1e-3, 0)):
        changes = lm.correction_changes(*pumped_run(10, lead, gain, tau=1.0))
        assert lm.sign_errors(changes, FULL) == errors


def test_sign_errors_judge_each_cycle():
    ref, div, time, control = pumped_run(10, 50e-12, 1e-3, tau=1.0)
    changes = lm.correction_changes(ref, div, time, control)
    weak = list(changes)
    weak[3] = (weak[3][0], weak[3][1] * 0.1)
    assert lm.sign_errors(weak, FULL) == 1
    assert min(lm.correction_shares(weak, FULL)) == pytest.approx(0.1, rel=1e-3)


def test_sign_errors_need_cycles_inside_the_run_and_a_full_correction():
    ref, div, time, control = pumped_run(10, 50e-12, 1e-3)
    with pytest.raises(lm.MeasureError):
        lm.correction_changes(ref + 10e-9, div + 10e-9, time, control)
    with pytest.raises(lm.MeasureError):
        lm.sign_errors([], FULL)
    changes = lm.correction_changes(ref, div, time, control)
    for bad in (0.0, -FULL, float("nan")):
        with pytest.raises(lm.MeasureError):
            lm.sign_errors(changes, bad)


# step responses

def stepped(step_time, response, cycles=120, frequency_ppm=None):
    """Reference edges with a step at step_time and divided edges whose error follows response(k)
    from the first reference edge at or after it."""
    ref = 1e-9 + np.arange(cycles) * PERIOD
    div = ref.copy()
    after = ref >= step_time
    div[after] += response(np.arange(np.count_nonzero(after)))
    return ref, div


def test_step_errors_known_phase_step():
    ref, div = stepped(50.5 * PERIOD, lambda k: -100e-12 * np.exp(-k / 10.0))
    div = div + 3e-12
    errors = lm.step_errors(ref, div, 50.5 * PERIOD, 40)
    assert errors[0] == pytest.approx(-100e-12, rel=1e-6)
    assert errors[10] == pytest.approx(-100e-12 * np.exp(-1), rel=1e-6)


def test_step_errors_follow_a_full_period():
    ref = 1e-9 + np.arange(100) * PERIOD
    ref[ref >= 50 * PERIOD] += PERIOD
    div = 1e-9 + np.arange(101) * PERIOD
    errors = lm.step_errors(ref, div, 50 * PERIOD, 20)
    assert errors[0] == pytest.approx(-PERIOD, rel=1e-6)


def test_step_frequency_known_step():
    ref = 1e-9 + np.arange(120) * PERIOD
    div = ref.copy()
    start = 60
    div[start:] = ref[start] + np.arange(120 - start) * PERIOD / (1 + 200e-6)
    deviation = lm.step_frequency(ref, div, ref[start] - 1e-12, 40)
    assert deviation[0] == pytest.approx(200.0, rel=1e-3)
    assert np.allclose(deviation, 200.0, rtol=1e-3)
    slow = ref.copy()
    slow[start:] = ref[start] + np.arange(120 - start) * PERIOD * (1 + 200e-6)
    assert lm.step_frequency(ref, slow, ref[start] - 1e-12, 40)[0] == pytest.approx(-200.0, rel=1e-3)


def test_steps_need_cycles_before_and_after():
    ref, div = stepped(5 * PERIOD, lambda k: 0 * k)
    with pytest.raises(lm.MeasureError):
        lm.step_errors(ref, div, 5 * PERIOD, 40)
    with pytest.raises(lm.MeasureError):
        lm.step_frequency(ref, div, 100 * PERIOD, 40)


def test_step_wander_known_answer_and_both_signs():
    ref, div = stepped(50.5 * PERIOD, lambda k: -100e-12 * np.exp(-k / 10.0))
    assert lm.step_wander(ref, div + 3e-12, 50.5 * PERIOD) == pytest.approx(0.0, abs=1e-18)
    ripple = 1e-12 * np.where(np.arange(ref.size) % 2, 1.0, -1.0)
    assert lm.step_wander(ref, div + ripple, 50.5 * PERIOD) == pytest.approx(1e-12, rel=1e-6)
    drift = ref.copy()
    drift[:51] += np.linspace(0, 4e-12, 51)
    # the last 16 cycles ahead of the step span 1.2 ps of the drift, half of it each side
    assert lm.step_wander(ref, drift, 50.5 * PERIOD) == pytest.approx(0.6e-12, rel=1e-3)
    assert lm.step_wander(ref, 2 * ref - drift, 50.5 * PERIOD) == pytest.approx(0.6e-12, rel=1e-3)


def test_step_wander_needs_cycles_before():
    ref, div = stepped(5 * PERIOD, lambda k: 0 * k)
    with pytest.raises(lm.MeasureError):
        lm.step_wander(ref, div, 5 * PERIOD)
    with pytest.raises(lm.MeasureError):
        lm.step_wander(ref, div[:0], 50 * PERIOD)


def test_largest_difference_both_orders():
    ours = np.array([-100e-12, -60e-12, -30e-12])
    theirs = np.array([-100e-12, -50e-12, -35e-12])
    assert lm.largest_difference(ours, theirs, 100e-12) == pytest.approx(10.0)
    assert lm.largest_difference(theirs, ours, 100e-12) == pytest.approx(10.0)
    assert lm.largest_difference(ours, theirs, 50e-12) == pytest.approx(20.0)
    with pytest.raises(lm.MeasureError):
        lm.largest_difference(ours, theirs[:2], 100e-12)


def test_average_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 10e-3, 20e-3)
    assert lm.average(time, current, 0, 10e-9) == pytest.approx(15e-3, rel=1e-3)
    assert lm.average(time, current, 5e-9, 10e-9) == pytest.approx(20e-3, rel=1e-3)
    with pytest.raises(lm.MeasureError):
        lm.average(time, current, 0, 20e-9)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(div) v(ref)\n 0 0 1.2\n 1e-9 1.2 0\n")
    table = lm.read_table(good, ["v(div)", "v(ref)"])
    assert list(table["v(div)"]) == [0.0, 1.2]
    with pytest.raises(lm.MeasureError):
        lm.read_table(CASES / "loop_garbled.txt", ["v(div)"])
    with pytest.raises(lm.MeasureError):
        lm.read_table(good, ["v(osc_p)"])
    with pytest.raises(lm.MeasureError):
        lm.read_table(tmp_path / "absent.txt", ["v(div)"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(lm.MeasureError):
        lm.read_table(empty, ["v(div)"])


# settled frequency and placed edges

def settling_edges(error_ppm, tau, stop=40e-9, frequency=5e9):
    """Rising edges of a clock whose frequency starts error_ppm off and settles with time constant tau."""
    time = np.linspace(0, stop, 400001)
    instant = frequency * (1 + error_ppm * 1e-6 * np.exp(-time / tau))
    phase = np.concatenate([[0.0], np.cumsum((instant[1:] + instant[:-1]) / 2 * np.diff(time))])
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


def test_settled_frequency_known_answer():
    edges = 0.3e-9 + np.arange(200) / 5.04e9
    frequency, departure = lm.settled_frequency(edges, 32, 20.0)
    assert frequency == pytest.approx(5.04e9, rel=1e-9)
    assert departure == pytest.approx(0.0, abs=1e-6)
    frequency, _ = lm.settled_frequency(edges[::2], 32, 20.0)
    assert frequency == pytest.approx(2.52e9, rel=1e-9)


@pytest.mark.parametrize("error_ppm", [-10000.0, 10000.0])
def test_settled_frequency_fails_a_reading_taken_too_early(error_ppm):
    # 1 % off at the start with a 5 ns time constant, both ways: still moving at 20 ns, settled at 80
    with pytest.raises(lm.MeasureError):
        lm.settled_frequency(settling_edges(error_ppm, 5e-9, stop=20e-9), 32, 20.0)
    frequency, departure = lm.settled_frequency(settling_edges(error_ppm, 5e-9, stop=80e-9), 32, 20.0)
    assert frequency == pytest.approx(5e9, rel=2e-6)
    assert abs(departure) < 1.0


def test_settled_frequency_needs_two_windows_in_order():
    edges = np.arange(64) / 5e9
    with pytest.raises(lm.MeasureError):
        lm.settled_frequency(edges, 32, 20.0)
    with pytest.raises(lm.MeasureError):
        lm.settled_frequency(np.concatenate([edges, edges[-1:] - 1e-12]), 32, 20.0)
    with pytest.raises(lm.MeasureError):
        lm.settled_frequency([], 32, 20.0)


def test_placed_edges_follow_the_known_ones():
    known = [2.5e-9, 8.9e-9, 15.31e-9]
    placed = lm.placed_edges(known, 6.4e-9, 3)
    assert np.allclose(placed, [2.5e-9, 8.9e-9, 15.31e-9, 21.71e-9, 28.11e-9, 34.51e-9], rtol=0, atol=1e-18)
    for bad in (([], 6.4e-9), (known[::-1], 6.4e-9), (known, 0.0), (known, -6.4e-9)):
        with pytest.raises(lm.MeasureError):
            lm.placed_edges(*bad, 3)


def test_lead_drift_known_answer_and_both_signs():
    alternating = 50e-12 * np.array([1, -1] * 5)
    assert lm.lead_drift(alternating + 3e-12) == pytest.approx(0.0, abs=1e-18)
    # the failed run of CI run ab5284f at fast
    seen = np.array([-54.8, 41.0, -69.7, 21.4, -88.8, 3.6, -104.6, -10.4, -115.1, -18.4]) * 1e-12
    assert lm.lead_drift(seen) == pytest.approx(-59.85e-12, abs=1e-15)
    assert lm.lead_drift(-seen) == pytest.approx(59.85e-12, abs=1e-15)
    with pytest.raises(lm.MeasureError):
        lm.lead_drift(seen[:3])
