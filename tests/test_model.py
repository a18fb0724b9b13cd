import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model  # noqa: E402
from tables import MeasureError  # noqa: E402


def gain_curve(leads, gain, tau):
    return 1 + (gain - 1) * tau / leads * (1 - np.exp(-leads / tau))


def test_small_gain_fit_known_answer():
    leads = np.array([5, 10, 30, 50]) * 1e-12
    gains = {f"{lead * 1e12:g}": value for lead, value in zip(leads, gain_curve(leads, 1.5, 20e-12))}
    gain, tau = model.small_gain_fit(gains)
    assert gain == pytest.approx(1.5, rel=0.02)
    assert tau == pytest.approx(20e-12, rel=0.08)
    gains = {key: 1.0 for key in gains}
    assert model.small_gain_fit(gains)[0] == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(MeasureError):
        model.small_gain_fit({"5": float("nan"), "10": 1.0})
    with pytest.raises(MeasureError):
        model.small_gain_fit({"5": 1.0})


def test_tracking_ki_known_answer():
    # Kp 68 MHz/rad, fc 2.125 MHz, 30 kHz a code, 0.3 ps: zero at fc/10
    kp, fc, kcode, fref, jitter = 68e6, 2.125e6, 30e3, 156.25e6, 0.3e-12
    sigma = 2 * np.pi * fref * jitter
    ki = model.tracking_ki(kp, fc, kcode, fref, jitter)
    integral = kcode * ki / 4096 * fref * np.sqrt(2 / np.pi) / sigma
    zero = integral / (2 * np.pi * kp)
    assert zero == pytest.approx(fc / 10, rel=0.03)
    assert model.tracking_ki(kp, fc, kcode, fref, 2 * jitter) == pytest.approx(2 * ki, rel=1e-9)
    with pytest.raises(MeasureError):
        model.tracking_ki(kp, fc, 0.0, fref, jitter)


def test_reference_pwl_has_a_point_on_each_crossing():
    edges = np.array([3.2e-9, 9.6e-9])
    text = model.reference_pwl(edges, 1.2, 3.1e-9)
    values = np.array(text.split(), float).reshape(-1, 2)
    for edge in edges:
        at = values[np.isclose(values[:, 0], edge, rtol=0, atol=1e-15)]
        assert at.shape[0] == 1 and at[0, 1] == pytest.approx(0.6)
    assert np.all(np.diff(values[:, 0]) > 0)
    with pytest.raises(ValueError):
        model.reference_pwl(np.array([3.2e-9, 5.0e-9]), 1.2, 3.1e-9)


def test_jitter_is_seeded():
    edges = np.arange(1, 10001) * 6.4e-9
    first = model.jittered(edges, 0.3e-12, 6) - edges
    assert np.array_equal(first, model.jittered(edges, 0.3e-12, 6) - edges)
    assert np.std(first) == pytest.approx(0.3e-12, rel=0.05)


def square(time, rises, falls):
    level = np.zeros(time.size)
    for rise, fall in zip(rises, falls):
        level[(time >= rise) & (time < fall)] = 1.2
    return level


def test_lock_time_takes_the_rise_that_holds():
    time = np.arange(0, 56e-6, 5e-9)
    lock = square(time, [30e-6], [1])
    assert model.lock_time(time, lock, 1.2, 56e-6) == (pytest.approx(30e-6 - model.RESET_RELEASE, abs=6e-9), 0)

    # a flicker at 30 us and lock held from 54 us reads 53.98 us, not 29.98 us
    lock = square(time, [30e-6, 54e-6], [31.5e-6, 1])
    first, drops = model.lock_time(time, lock, 1.2, 56e-6)
    assert first == pytest.approx(54e-6 - model.RESET_RELEASE, abs=6e-9)
    assert drops == 1

    # the run stops once lock has held for LOCK_HELD
    short = time[time <= 42e-6]
    lock = square(short, [10e-6, 20e-6, 40e-6], [12e-6, 21e-6, 1])
    assert model.lock_time(short, lock, 1.2, 56e-6) == (pytest.approx(40e-6 - model.RESET_RELEASE, abs=6e-9), 2)


def test_lock_time_without_held_lock():
    time = np.arange(0, 56e-6, 5e-9)
    assert model.lock_time(time, np.zeros(time.size), 1.2, 56e-6) == (None, 0)
    # lock that falls before the end, and lock that rises too late to hold for LOCK_HELD
    assert model.lock_time(time, square(time, [30e-6], [50e-6]), 1.2, 56e-6) == (None, 1)
    assert model.lock_time(time, square(time, [30e-6, 55e-6], [40e-6, 1]), 1.2, 56e-6) == (None, 1)

    # a record that stops early without held lock, and garbled records
    short = time[time < 40e-6]
    with pytest.raises(MeasureError):
        model.lock_time(short, np.zeros(short.size), 1.2, 56e-6)
    with pytest.raises(MeasureError):
        model.lock_time(short, square(short, [39e-6], [1]), 1.2, 56e-6)
    with pytest.raises(MeasureError):
        model.lock_time(time, np.zeros(10), 1.2, 56e-6)
    with pytest.raises(MeasureError):
        model.lock_time(time[:1], np.zeros(1), 1.2, 56e-6)


def test_relock_times_known_answer():
    time = np.arange(0, 10e-6, 5e-9)
    returns, ends = [2e-6, 7e-6], [4.5e-6, 9.5e-6]
    lock = square(time, [0.5e-6, 3.2e-6, 8.0e-6], [1.8e-6, 4.6e-6, 1])
    assert model.relock_times(time, lock, returns, ends, 1.2) == pytest.approx([1.2e-6, 1.0e-6], abs=6e-9)


def test_relock_times_take_the_rise_that_holds():
    time = np.arange(0, 6e-6, 5e-9)
    # a rise 0.30 us after the return that holds 0.41 us, then lock for good 2.6 us after it
    lock = square(time, [0.5e-6, 2.3e-6, 4.6e-6], [1.8e-6, 2.71e-6, 1])
    assert model.relock_times(time, lock, [2e-6], [5.4e-6], 1.2) == pytest.approx([2.6e-6], abs=6e-9)
    # with the bench's spacing that return has no held lock before the next loss
    assert model.relock_times(time, lock, [2e-6], [2e-6 + model.RELOCK_WINDOW], 1.2) == [None]

    # a drop before the next loss, and a rise too late to hold for RELOCK_HOLD
    lock = square(time, [0.5e-6, 3.2e-6], [1.8e-6, 4.2e-6])
    assert model.relock_times(time, lock, [2e-6], [4.5e-6], 1.2) == [None]
    lock = square(time, [0.5e-6, 4.2e-6], [1.8e-6, 1])
    assert model.relock_times(time, lock, [2e-6], [4.5e-6], 1.2) == [None]
    lock = square(time, [0.5e-6, 3.9e-6], [1.8e-6, 1])
    assert model.relock_times(time, lock, [2e-6], [4.5e-6], 1.2) == pytest.approx([1.9e-6], abs=6e-9)


def test_relock_times_fail_on_bad_records():
    time = np.arange(0, 10e-6, 5e-9)
    lock = square(time, [0.5e-6, 3.2e-6], [1.8e-6, 1])
    # lock still high at the second return
    with pytest.raises(MeasureError):
        model.relock_times(time, lock, [2e-6, 7e-6], [4.5e-6, 9.5e-6], 1.2)
    lock = square(time, [0.5e-6, 3.2e-6, 8.0e-6], [1.8e-6, 4.6e-6, 1])
    with pytest.raises(MeasureError):
        model.relock_times(time[time < 8e-6], lock[time < 8e-6], [2e-6, 7e-6], [4.5e-6, 9.5e-6], 1.2)
    with pytest.raises(MeasureError):
        model.relock_times(time, lock, [2e-6, 7e-6], [4.5e-6], 1.2)
    with pytest.raises(MeasureError):
        model.relock_times(time, lock[:10], [2e-6], [4.5e-6], 1.2)
    with pytest.raises(MeasureError):
        model.relock_times(time, lock, [], [], 1.2)
    with pytest.raises(MeasureError):
        model.relock_times(time, lock, [2e-6], [1.9e-6], 1.2)


def test_relock_returns_cover_the_lost_grid():
    for fref in (152.34e6, 156.25e6, 160.16e6):
        period = 1 / fref
        edges, gaps, stop = model.relock_edges(period)
        assert len(gaps) == model.RETURNS
        found = []
        for index, (off, on, phase) in enumerate(gaps):
            lost = edges[edges < off][-1]
            back = edges[edges >= on][0]
            assert not np.any((edges >= off) & (edges < on))
            assert back - on < period
            found.append(((back - lost) / period) % 1.0)
            assert found[-1] == pytest.approx(phase, abs=1e-6) or found[-1] == pytest.approx(phase + 1, abs=1e-6)
            if index + 1 < len(gaps):
                assert gaps[index + 1][0] - on == pytest.approx(model.RELOCK_WINDOW)
        assert sorted(np.round(np.array(found) * model.RETURNS).astype(int) % model.RETURNS) == list(range(model.RETURNS))
        assert stop == pytest.approx(gaps[-1][1] + model.RELOCK_WINDOW)
    # the worst return still leaves RELOCK_HOLD of held lock inside the window at the 2 us limit
    assert model.RELOCK_WINDOW - model.RELOCK_HOLD >= 2e-6


def test_relock_run_reads_every_return(monkeypatch):
    class Setup:
        fref = 156.25e6
        vdd = 1.2

    calls = []
    _, gaps, stop = model.relock_edges(1 / Setup.fref)
    time = np.arange(0, stop + 5e-9, 5e-9)
    rises = [0.5e-6] + [on + (1.0e-6 if index % 2 else 1.3e-6) for index, (_, on, _) in enumerate(gaps)]
    falls = [off + 0.1e-6 for off, _, _ in gaps] + [1.0]
    table = {"time": time, "v(lock_a)": square(time, rises, falls), "v(state2_a)": np.full(time.size, 1.2),
             "v(state1_a)": np.zeros(time.size), "v(state0_a)": np.zeros(time.size)}

    def run(setup, fits, name, edges, writes, stop, vectors, **options):
        calls.append(stop)
        return table, None, 30.0

    monkeypatch.setattr(model, "run_model", run)
    times, cpu = model.relock_run(Setup(), fits())
    assert times == pytest.approx([1.3e-6 if index % 2 == 0 else 1.0e-6 for index in range(model.RETURNS)], abs=6e-9)
    assert cpu == 30.0
    assert calls == [pytest.approx(stop)]

    # a search that runs again after the first loss fails the run
    table["v(state0_a)"] = np.where(time > gaps[3][1], 1.2, 0.0)
    table["v(state2_a)"] = np.where(time > gaps[3][1], 0.0, 1.2)
    with pytest.raises(MeasureError):
        model.relock_run(Setup(), fits())


def test_worst_relock_in_both_orders_and_with_a_miss():
    assert model.worst_relock([1.2, 1.7, 0.9], 2.5) == (1.7, 0.9, 0, 1)
    assert model.worst_relock([0.9, 1.2, 1.7], 2.5) == (1.7, 0.9, 0, 2)
    assert model.worst_relock([1.7, 1.2, 0.9], 2.5) == (1.7, 0.9, 0, 0)
    assert model.worst_relock([1.2, None, 0.9], 2.5) == (2.5, 0.9, 1, 1)
    assert model.worst_relock([None, None], 2.5) == (2.5, None, 2, 0)
    with pytest.raises(MeasureError):
        model.worst_relock([], 2.5)


def test_reached_part_drops_the_filled_span():
    table = {"time": np.arange(10) * 1e-9, "v(lock_a)": np.arange(10.0)}
    part = model.reached_part(table, 4.5e-9)
    assert part["time"].tolist() == pytest.approx([0, 1e-9, 2e-9, 3e-9, 4e-9])
    assert part["v(lock_a)"].tolist() == [0, 1, 2, 3, 4]
    with pytest.raises(MeasureError):
        model.reached_part(table, 0.5e-9)


def fits():
    oscillator = dict(band=19, code=700, f0=5e9, kvp=210e6, kdac=44e6, kcode=30e3, step=22e6, cpu_s=100.0)
    blocks = dict(icp_up=200e-6, icp_dn=190e-6, gains={"5": 1.1, "10": 1.05, "30": 1.02, "50": 1.01},
                  pump_zero=80e-12, sampler_zero=70e-12, offset=-10e-12, clamp_up=0.6, clamp_dn=0.65,
                  up_delay=530e-12, dn_delay=465e-12, reset_width=200e-12, bb_delay=150e-12, r_filter=5.6e3,
                  c_filter=1.8e-12, cpu_s=50.0)
    return dict(oscillator=oscillator, blocks=blocks, model=dict(fc=2.1e6, ki=24, ki_wanted=24.3))


def test_figures_take_the_worst_relock_in_both_orders():
    class Setup:
        fref = 156.25e6

    band = dict(bandwidth=2.9e6, peaking=0.8)
    first = model.figures(Setup(), fits(), 30.0, [1.2, 1.7, 0.9], band, 10.0)
    second = model.figures(Setup(), fits(), 30.0, [1.7, 0.9, 1.2], band, 10.0)
    assert first["relock_us"] == second["relock_us"] == 1.7
    assert first["relock_worst_phase"] == pytest.approx(1 / model.RETURNS)
    assert second["relock_worst_phase"] == 0.0
    assert first["relock_unlocked"] == 0
    assert first["bandwidth_mhz"] == pytest.approx(2.9)
    assert first["peaking_db"] == pytest.approx(0.8)
    assert "bandwidth_mhz" not in model.figures(Setup(), fits(), 30.0, [1.2], None, 10.0)
    missed = model.figures(Setup(), fits(), 30.0, [1.2, None], None, 10.0)
    assert missed["relock_us"] == pytest.approx(model.RELOCK_WINDOW * 1e6)
    assert missed["relock_unlocked"] == 1


def test_tone_response_known_answer():
    time = np.arange(0, 1 / model.MOD_BASE, 5e-9)
    harmonics, base, amplitude, seed = (1, 3, 7), 0.3e6, 0.5e-12, 4
    phases = np.random.default_rng(seed + 1).uniform(0, 2 * np.pi, len(harmonics))
    wanted = np.array([0.9 * np.exp(0.3j), 1.2 * np.exp(-0.5j), 0.4 * np.exp(-2.0j)])
    delay = 3e-12 + 1e-6 * time
    for number, phase, transfer in zip(harmonics, phases, wanted):
        delay = delay + amplitude * abs(transfer) * np.sin(2 * np.pi * base * number * time + phase + np.angle(transfer))
    found = model.tone_response(time, delay, harmonics, base, amplitude, seed)
    assert found == pytest.approx(wanted, abs=1e-6)
    with pytest.raises(MeasureError):
        model.tone_response(time[:5], delay[:5], harmonics, base, amplitude, seed)


def test_bandwidth_and_peaking_known_answer():
    frequencies = np.array([0.3, 0.9, 1.5, 2.1, 2.7, 3.3, 4.5, 6.3, 9.9]) * 1e6
    pole = 3e6
    response = 1 / (1 + 1j * frequencies / pole)
    assert model.bandwidth(frequencies, response) == pytest.approx(pole, rel=0.05)
    assert model.peaking(response) == 0.0
    peaked = response * np.where(frequencies < 2e6, 1.2, 1.0)
    assert model.peaking(peaked) == pytest.approx(20 * np.log10(1.2 * abs(response[0])), rel=1e-6)
    with pytest.raises(MeasureError):
        model.bandwidth(frequencies, np.ones(frequencies.size))
    with pytest.raises(MeasureError):
        model.bandwidth(frequencies, response[::-1])


def test_modulation_sums_the_tones():
    times = np.linspace(0, 1 / model.MOD_BASE, 1001)
    delay = model.modulation(times, harmonics=(1,), amplitude=1e-12, seed=0)
    assert np.max(np.abs(delay)) == pytest.approx(1e-12, rel=1e-3)
    many = model.modulation(times)
    assert np.std(many) == pytest.approx(model.MOD_AMPLITUDE * np.sqrt(len(model.MOD_HARMONICS) / 2), rel=0.05)


def test_state_codes():
    table = {"v(state2_a)": np.array([0, 1.2, 0]), "v(state1_a)": np.array([1.2, 0, 0]),
             "v(state0_a)": np.array([1.2, 1.2, 0])}
    assert model.state_codes(table, 1.2).tolist() == [3, 5, 0]


def test_preset_leaves_ki_at_its_reset_value():
    writes = model.preset_writes(fits())
    addresses = [address for _, (address, _) in writes]
    assert model.registers.KI not in addresses
    assert model.registers.CONTROL in addresses


def follow(time, delay, crossover, share=0.1):
    """Output delay of a linear type-II loop, G(s) = wc (s + share wc) / s^2, by the trapezoidal rule."""
    wc = 2 * np.pi * crossover
    wz = share * wc
    state_matrix = np.array([[0.0, 1.0], [-wc * wz, -wc]])
    step = time[1] - time[0]
    left = np.linalg.inv(np.eye(2) - state_matrix * step / 2)
    advance = left @ (np.eye(2) + state_matrix * step / 2)
    drive = left @ np.array([0.0, 1.0]) * step / 2
    output = np.array([wc * wz, wc])
    state, last, out = np.zeros(2), delay[0], np.empty_like(delay)
    for index, value in enumerate(delay):
        state = advance @ state + drive * (last + value)
        last = value
        out[index] = output @ state
    return out


def loop_gain(frequencies, crossover, share=0.1):
    s = 2j * np.pi * np.asarray(frequencies, float)
    wc = 2 * np.pi * crossover
    return np.abs(wc * (s + share * wc) / (s * s + wc * s + share * wc * wc))


def true_bandwidth(crossover, share=0.1):
    low, high = crossover / 10, crossover * 10
    for _ in range(100):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if loop_gain([middle], crossover, share)[0] ** 2 > 0.5 else (low, middle)
    return low


def tones_through_loop(crossover, tones, stop, step=5e-9):
    time = np.arange(0, stop, step)
    delay = np.where(time > tones, model.modulation(time - tones), 0.0)
    return time, follow(time, delay, crossover)


@pytest.mark.parametrize("crossover", [1.5e6, 2.1e6, 3e6, 4e6])
def test_band_reading_of_a_linear_loop(crossover):
    begin = model.SETTLE_TRACK + model.MOD_LEAD
    stop = begin + model.MOD_WINDOWS / model.MOD_BASE + 0.2e-6
    frequencies = model.MOD_BASE * np.array(model.MOD_HARMONICS)

    # tones running MOD_LEAD (2 us) before the first window: settled, and the known bandwidth
    time, delay = tones_through_loop(crossover, model.SETTLE_TRACK, stop)
    reading = model.band_reading(time, delay, model.SETTLE_TRACK, begin)
    assert model.MOD_LEAD >= 2e-6
    assert reading["settled"]
    assert reading["spread_db"] < 0.05
    assert reading["bandwidth"] == pytest.approx(true_bandwidth(crossover), rel=0.02)
    assert reading["peaking"] == pytest.approx(max(0.0, 20 * np.log10(max(loop_gain(frequencies, crossover)))),
                                               abs=0.05)

    # tones switched on at the window: the windows differ and the reading fails
    time, delay = tones_through_loop(crossover, begin, stop)
    reading = model.band_reading(time, delay, begin, begin)
    assert not reading["settled"]
    assert reading["spread_db"] > 2 * model.MOD_SPREAD_DB


def test_band_reading_fails_on_a_short_record():
    begin = model.SETTLE_TRACK + model.MOD_LEAD
    time, delay = tones_through_loop(3e6, model.SETTLE_TRACK, begin + 1.5 / model.MOD_BASE)
    with pytest.raises(MeasureError):
        model.band_reading(time, delay, model.SETTLE_TRACK, begin)
    with pytest.raises(MeasureError):
        model.band_reading(time, delay, begin, model.SETTLE_TRACK)


def test_window_spread_known_answer_in_both_orders():
    first = np.array([1.0, 0.8, 0.5])
    second = first * np.array([1.0, 10 ** (-0.4 / 20), 10 ** (0.1 / 20)])
    assert model.window_spread([first, second]) == pytest.approx(0.4, abs=1e-9)
    assert model.window_spread([second, first]) == pytest.approx(0.4, abs=1e-9)
    third = first * 10 ** (0.25 / 20)
    assert model.window_spread([second, first, third]) == pytest.approx(0.65, abs=1e-9)
    with pytest.raises(MeasureError):
        model.window_spread([first])
    with pytest.raises(MeasureError):
        model.window_spread([first, np.array([1.0, 0.0, 0.5])])


def bandwidth_table(lock_times, crossover=3e6):
    """Coarse table of a bandwidth run whose output follows the reference's tones through a
    linear type-II loop, with lock high between each (rise, fall) pair."""
    class Setup:
        fref = 156.25e6
        vdd = 1.2

    stop = model.SETTLE_TRACK + model.MOD_LEAD + model.MOD_WINDOWS / model.MOD_BASE + 0.2e-6
    time, delay = tones_through_loop(crossover, model.SETTLE_TRACK, stop)
    lock = np.zeros_like(time)
    for rise, fall in lock_times:
        lock[(time >= rise) & (time < fall)] = Setup.vdd
    phase = -delay * 2 * np.pi * model.fit.DIVIDE * Setup.fref
    return Setup(), {"time": time, "v(lock_a)": lock, "v(phase)": phase}


def test_bandwidth_run_known_answer_and_fine_step_from_the_start(monkeypatch):
    calls = []

    def run(setup, fits, name, edges, writes, stop, vectors, **options):
        calls.append((edges, stop, options))
        return table, None, 12.0

    monkeypatch.setattr(model, "run_model", run)
    setup, table = bandwidth_table([(3e-6, 1.0)])
    reading, cpu = model.bandwidth_run(setup, fits())
    assert reading["settled"]
    assert reading["bandwidth"] == pytest.approx(true_bandwidth(3e6), rel=0.02)
    assert cpu == 12.0
    # the divider's edges are resolved to the fine step over the whole run, lock and track included
    (edges, stop, options), = calls
    assert options == {"edge_step": model.FINE_STEP}
    assert stop >= model.SETTLE_TRACK + model.MOD_LEAD + model.MOD_WINDOWS / model.MOD_BASE
    # the reference is moved from the tones' start on, and not before
    plain = model.jittered(model.stimulus.edge_times(1 / setup.fref, stop, start=0.5 / setup.fref),
                           model.SAMPLER_JITTER, model.JITTER_SEED)
    moved = np.abs(edges - plain) > 1e-15
    assert not np.any(moved[plain < model.SETTLE_TRACK - 1e-9])
    assert np.count_nonzero(moved[plain > model.SETTLE_TRACK]) > 0.9 * np.count_nonzero(plain > model.SETTLE_TRACK)


def test_bandwidth_run_unmeasured_when_lock_is_low_during_the_tones(monkeypatch):
    end = model.SETTLE_TRACK + model.MOD_LEAD + model.MOD_WINDOWS / model.MOD_BASE
    for lock_times in ([(3e-6, 7.7e-6), (8.5e-6, 1.0)], [(8.2e-6, 1.0)], [], [(3e-6, 8.527e-6), (9e-6, 1.0)],
                       [(3e-6, 14.6e-6)], [(3e-6, end - 0.1e-6)]):
        setup, table = bandwidth_table(lock_times)
        monkeypatch.setattr(model, "run_model", lambda *args, **options: (table, None, 12.0))
        assert model.bandwidth_run(setup, fits()) == (None, 12.0)
