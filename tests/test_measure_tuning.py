import os
import re
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure_tuning as mt  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sine(frequency, amplitude=0.2, stop=4e-9, step=4e-12, offset=1.2, phase=0.3):
    time = np.arange(0, stop, step)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_frequency_known_answer():
    time, wave = sine(5.0e9)
    f, drift = mt.frequency(time, wave - 1.2, 0.5e-9)
    assert f == pytest.approx(5.0e9, rel=2e-5)
    assert abs(drift) < 1e-4


def test_frequency_drift_sign():
    time = np.arange(0, 4e-9, 2e-12)
    rate = 5e9 * (1 + 2e-3 * time / 4e-9)
    wave = np.sin(2 * np.pi * np.cumsum(rate) * 2e-12)
    _, drift = mt.frequency(time, wave, 0.0)
    assert drift == pytest.approx(1e-3, rel=0.2)


def test_frequency_too_few_cycles_fails():
    time, wave = sine(1e9, stop=4e-9)
    assert mt.MIN_CYCLES > 3
    with pytest.raises(mt.TuningError):
        mt.frequency(time, wave - 1.2, 0.0)


def test_amplitude_takes_smaller_side():
    time, positive = sine(5e9, amplitude=0.25)
    _, negative = sine(5e9, amplitude=0.2, phase=0.3 + np.pi)
    assert mt.amplitude(time, positive, negative, 1e-9) == pytest.approx(0.2, rel=1e-3)
    assert mt.amplitude(time, negative, positive, 1e-9) == pytest.approx(0.2, rel=1e-3)


def test_loop_gain_known_answer():
    frequencies = np.linspace(3.5e9, 7e9, 36)
    omega = 2 * np.pi * frequencies
    loss, gm, gds = 4e-3, 20e-3, 1e-3
    capacitance, inductance = 1e-12, 1 / ((2 * np.pi * 5e9) ** 2 * 1e-12)
    admittance = loss - (gm - gds) / 2 + 1j * (omega * capacitance - 1 / (omega * inductance))
    gain, resonance = mt.loop_gain(frequencies, admittance, gm, gds)
    assert gain == pytest.approx((gm - gds) / 2 / loss, rel=1e-9)
    assert resonance == pytest.approx(5e9, rel=2e-3)


def test_loop_gain_without_resonance_fails():
    frequencies = np.linspace(3.5e9, 7e9, 36)
    with pytest.raises(mt.TuningError):
        mt.loop_gain(frequencies, 1e-3 + 1j * np.ones(36), 20e-3, 1e-3)


def ranges_of(start=4.6e9, step=23e6, span=37e6, bands=32, shift=None):
    ranges = {}
    for band in range(bands):
        low = start + step * band + (shift(band) if shift else 0.0)
        ranges[band] = (low, low + span)
    return ranges


def test_cover_and_overlap_known_answer():
    ranges = ranges_of()
    low, high, first, last = mt.cover(ranges)
    assert low == pytest.approx(4.6e9)
    assert high == pytest.approx(4.6e9 + 31 * 23e6 + 37e6)
    assert (first, last) == (0, 31)
    assert min(mt.overlaps(ranges).values()) == pytest.approx(100 * 14 / 37)


def test_cover_stops_at_gap():
    ranges = ranges_of(shift=lambda band: 50e6 if band >= 25 else 0.0)
    _, high, _, last = mt.cover(ranges)
    assert last == 24
    assert high == pytest.approx(ranges[24][1])


@pytest.mark.parametrize("weak", [3, 20])
def test_smallest_overlap_either_side(weak):
    ranges = ranges_of(shift=lambda band: 10e6 if band > weak else 0.0)
    overlap = mt.overlaps(ranges)
    assert min(overlap, key=overlap.get) == weak
    assert overlap[weak] == pytest.approx(100 * 4 / 37)


def test_falling_band_fails():
    with pytest.raises(mt.TuningError):
        mt.band_ranges({0: 5.0e9, 1: 5.02e9}, {0: 4.98e9, 1: 5.05e9})


def test_missing_band_end_fails():
    with pytest.raises(mt.TuningError):
        mt.band_ranges({0: 5.0e9, 1: 5.02e9}, {0: 5.03e9})


def test_gray_order_flips_one_bit_and_ends_at_last():
    for last in (0, 5, 15):
        order = mt.gray_order(4, last)
        assert sorted(order) == list(range(16))
        assert order[-1] == last
        assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))


def test_gray_order_outside_word_fails():
    with pytest.raises(mt.TuningError):
        mt.gray_order(4, 16)


def test_flipped_bit_known_answer_and_two_bits_fail():
    assert mt.flipped_bit(12, 4) == 3
    assert mt.flipped_bit(4, 12) == 3
    assert mt.flipped_bit(0, 1) == 0
    with pytest.raises(mt.TuningError):
        mt.flipped_bit(1, 2)
    with pytest.raises(mt.TuningError):
        mt.flipped_bit(3, 3)


def settling(final=5.0e9, offset=-3.9e6, tau=4e-9, stop=20e-9, step=2e-12):
    """A tank whose frequency approaches final from final + offset with time constant tau."""
    time = np.arange(0, stop, step)
    rate = final + offset * np.exp(-time / tau)
    return time, np.sin(2 * np.pi * np.cumsum(rate) * step)


def test_settled_frequency_known_answer():
    time, wave = settling()
    f, change = mt.settled_frequency(time, wave, 15e-9, 1.2e-9, 5e-5)
    assert f == pytest.approx(5.0e9 - 3.9e6 * np.exp(-16.8e-9 / 4e-9), abs=30e3)
    assert change > 0


@pytest.mark.parametrize("error", [-3.9e6, 3.9e6, -1.4e6])
def test_settled_frequency_early_window_fails(error):
    # the old bench's window 0.8 to 2 ns after a band change, which read 1.4 to 3.9 MHz off at
    # about 1.4 ns, with the amplitude loop's 4 ns
    time, wave = settling(offset=error * np.exp(1.4 / 4))
    with pytest.raises(mt.TuningError):
        mt.settled_frequency(time, wave, 0.8e-9, 1.2e-9, tuning.SETTLED)
    f, _ = mt.settled_frequency(time, wave, 14e-9, 1.2e-9, tuning.SETTLED)
    assert f == pytest.approx(5.0e9, abs=0.15e6)


def tail(final=5.0e9, fast=-4e-3, slow=-227e-6, fast_tau=0.2e-9, slow_tau=9.5e-9, period=None, change=5e-9,
         stop=45e-9, step=2e-12):
    """A tank 8000 ppm low until a band change, then a fast settling and a slow tail, each a share of
    final; with a period, the slow tail rings."""
    time = np.arange(0, stop, step)
    after = np.maximum(time - change, 0)
    ring = np.cos(2 * np.pi * after / period) if period else 1.0
    rate = final * (1 + fast * np.exp(-after / fast_tau) + slow * np.exp(-after / slow_tau) * ring)
    rate[time < change] = final * (1 - 8e-3)
    return time, np.sin(2 * np.pi * np.cumsum(rate) * step)


@pytest.mark.parametrize("sign", [1, -1])
def test_lookback_reading_known_answer(sign):
    time, wave = tail(slow=sign * 227e-6)
    f, moved = mt.lookback_reading(time, wave, 15e-9, 1.2e-9, 3)
    left = sign * 227e-6 * np.exp(-10.6e-9 / 9.5e-9)
    assert f == pytest.approx(5.0e9 * (1 + left), abs=20e3)
    assert moved == pytest.approx(-left * (np.exp(3.6 / 9.5) - 1), rel=0.1)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("period", [None, 13e-9])
def test_lookback_fails_an_early_reading(sign, period):
    # a reading 10 ns after the change, 74 ppm short on the tail or 28 ppm off at a turn of the
    # ringing, passes the two windows' check but not the look-back; 30 ns after the change it passes
    time, wave = tail(slow=sign * 227e-6, period=period)
    bound, width, count = tuning.SETTLED, tuning.WIDTH, tuning.LOOKBACK
    start = 5e-9 + 10e-9
    first, _ = mt.frequency_between(time, wave, start - width, start)
    reading, moved = mt.lookback_reading(time, wave, start, width, count)
    assert abs(reading - first) / reading <= bound
    assert abs(reading / 5.0e9 - 1) > 2.5e-5
    assert abs(moved) > bound
    reading, moved = mt.lookback_reading(time, wave, 5e-9 + 30e-9, width, count)
    assert abs(moved) <= bound
    assert abs(reading / 5.0e9 - 1) <= bound


def judged(time, wave, start):
    """A reading's share off 5 GHz, the look-back's largest move and the error bound, as the bench
    takes them."""
    reading, moved = mt.lookback_reading(time, wave, start, tuning.WIDTH, tuning.LOOKBACK)
    left = mt.error_left(time, wave, start, tuning.WIDTH, tuning.RECENT, tuning.LONGEST)
    return reading / 5.0e9 - 1, moved, left


@pytest.mark.parametrize("sign", [1, -1])
def test_error_left_fails_a_tail_read_early(sign):
    # 403 ppm with 10 ns leaves 90 ppm 15 ns after the change and 1 ppm at 60 ns
    time, wave = tail(slow=sign * 403e-6, slow_tau=10e-9, stop=90e-9)
    off, _, left = judged(time, wave, 20e-9)
    assert off == pytest.approx(sign * 90e-6 * np.exp(-tuning.WIDTH / 2 / 10e-9), rel=0.1)
    # the slope over the windows before the reading is steeper than at the reading itself
    expected = tuning.LONGEST / 10e-9 * abs(off)
    assert expected < -sign * left < 1.5 * expected
    assert -sign * left > tuning.SETTLED
    off, moved, left = judged(time, wave, 65e-9)
    assert abs(off) < 2e-6
    assert abs(left) <= tuning.SETTLED and abs(moved) <= tuning.SETTLED


def test_error_left_fails_a_tail_the_look_back_passes():
    # a fast overshoot over the look-back hides a slow tail 79 ppm short, as after band 16 to 20
    time = np.arange(0, 60e-9, 2e-12)
    after = np.maximum(time - 5e-9, 0)
    rate = 5.0e9 * (1 - 270e-6 * np.exp(-after / 10e-9) + 281e-6 * np.exp(-after / 3e-9))
    rate[time < 5e-9] = 5.0e9 * (1 - 8e-3)
    wave = np.sin(2 * np.pi * np.cumsum(rate) * 2e-12)
    off, moved, left = judged(time, wave, 16e-9)
    assert off < -70e-6
    assert abs(moved) <= tuning.SETTLED
    assert left > tuning.SETTLED


@pytest.mark.parametrize("start", np.arange(15e-9, 26e-9, 1e-9))
def test_error_left_or_look_back_fails_ringing(start):
    time, wave = tail(slow=-150e-6, slow_tau=20e-9, period=13e-9, stop=60e-9)
    _, moved, left = judged(time, wave, start)
    assert abs(moved) > tuning.SETTLED or abs(left) > tuning.SETTLED


def test_error_left_without_windows_or_outside_run_fails():
    time, wave = tail(stop=15e-9)
    with pytest.raises(mt.TuningError):
        mt.error_left(time, wave, 10e-9, 1.2e-9, 1, 15e-9)
    with pytest.raises(mt.TuningError):
        mt.error_left(time, wave, 14e-9, 1.2e-9, 4, 15e-9)
    with pytest.raises(mt.TuningError):
        mt.error_left(time, wave, 1e-9, 1.2e-9, 4, 15e-9)


def test_lookback_reading_outside_run_or_without_windows_fails():
    time, wave = tail(stop=15e-9)
    with pytest.raises(mt.TuningError):
        mt.lookback_reading(time, wave, 14e-9, 1.2e-9, 3)
    with pytest.raises(mt.TuningError):
        mt.lookback_reading(time, wave, 2e-9, 1.2e-9, 3)
    with pytest.raises(mt.TuningError):
        mt.lookback_reading(time, wave, 8e-9, 1.2e-9, 0)


def test_frequency_between_outside_run_fails():
    time, wave = settling(stop=4e-9)
    with pytest.raises(mt.TuningError):
        mt.frequency_between(time, wave, 3e-9, 5e-9)


def ramp(direction=1, stop=40e-9, step=2e-12, curve=lambda v: 4.9e9 + 50e6 * (v - 0.35) + 20e6 * (v - 0.35) ** 2):
    time = np.arange(0, stop, step)
    vdac = 0.35 + 0.75 * time / stop if direction > 0 else 1.1 - 0.75 * time / stop
    rate = curve(vdac)
    return time, np.sin(2 * np.pi * np.cumsum(rate) * step), vdac


@pytest.mark.parametrize("direction", [1, -1])
def test_staircase_slope_known_answer_either_way(direction):
    time, wave, vdac = ramp(direction)
    pairs = mt.ramp_pairs(time, wave, vdac, 0.0, 39e-9, 1.2e-9)
    volts, slopes = mt.slope_curve(pairs)
    assert np.all(np.diff(volts) > 0)
    assert np.allclose(slopes, 50e6 + 40e6 * (volts - 0.35), rtol=5e-3)


def test_slope_curve_not_monotonic_fails():
    with pytest.raises(mt.TuningError):
        mt.slope_curve([(0.4, 4.9e9), (0.5, 4.905e9), (0.45, 4.91e9), (0.6, 4.92e9)])


def test_ramp_pairs_too_short_fails():
    time, wave, vdac = ramp()
    with pytest.raises(mt.TuningError):
        mt.ramp_pairs(time, wave, vdac, 0.0, 2e-9, 1.2e-9)


def test_shape_difference_known_answer_and_order():
    volts = np.linspace(0.35, 1.1, 40)
    flat = (volts, np.full(40, 50e6))
    bump = (volts, 50e6 * (1 + 0.2 * np.exp(-((volts - 0.7) / 0.05) ** 2)))
    scaled = (volts, np.full(40, 60e6))
    assert mt.shape_difference(flat, scaled)[0] == pytest.approx(0.0, abs=1e-12)
    forward, _ = mt.shape_difference(flat, bump, points=301)
    backward, _ = mt.shape_difference(bump, flat, points=301)
    assert forward == pytest.approx(backward)
    assert 0.15 < forward < 0.2


def test_shape_difference_without_shared_span_fails():
    low = (np.linspace(0.35, 0.6, 5), np.ones(5))
    high = (np.linspace(0.7, 1.1, 5), np.ones(5))
    with pytest.raises(mt.TuningError):
        mt.shape_difference(low, high)


def test_mean_curve_averages_where_both_reach():
    first = (np.array([0.3, 0.5, 0.7]), np.array([1.0, 2.0, 3.0]))
    second = (np.array([0.5, 0.9]), np.array([4.0, 4.0]))
    volts, values = mt.mean_curve(first, second)
    assert list(volts) == [0.3, 0.5, 0.7, 0.9]
    assert list(values) == [1.0, 3.0, 3.5, 4.0]
    assert list(mt.mean_curve(second, first)[1]) == [1.0, 3.0, 3.5, 4.0]


def test_one_way_starts_at_the_turn():
    pairs = [(1.0, 5.0), (1.02, 5.1), (1.01, 5.05), (0.9, 4.9), (0.8, 4.8)]
    assert mt.one_way(pairs, rising=False) == pairs[1:]
    assert mt.one_way(pairs[::-1], rising=True) == pairs[::-1][:1] + pairs[::-1][1:]
    assert mt.one_way([(0.5, 1), (0.4, 2), (0.6, 3), (0.7, 4)], rising=True) == [(0.4, 2), (0.6, 3), (0.7, 4)]
    with pytest.raises(mt.TuningError):
        mt.one_way([(0.5, 1), (0.6, 2)], rising=True)


def shaped(peak, at=0.7):
    volts = np.linspace(0.35, 1.1, 61)
    return volts, 1.33 * (1 + peak * np.exp(-((volts - at) / 0.06) ** 2))


def test_interpolated_curve_known_answer_and_ends():
    curves = {6: shaped(0.0), 24: shaped(0.2)}
    centres = {6: 4.9e9, 24: 5.1e9}
    for target, share in ((4.95e9, 0.25), (5.0e9, 0.5), (5.15e9, 1.25), (4.85e9, -0.25)):
        volts, values = mt.interpolated_curve(curves, centres, target)
        assert values[np.argmin(abs(volts - 0.7))] == pytest.approx(1.33 * (1 + 0.2 * share), rel=1e-9)
    with pytest.raises(mt.TuningError):
        mt.interpolated_curve({6: curves[6]}, centres, 5.0e9)


def test_interpolated_curve_takes_the_bracketing_pair():
    curves = {2: shaped(0.3), 12: shaped(0.0), 22: shaped(0.1)}
    centres = {2: 4.8e9, 12: 5.0e9, 22: 5.2e9}
    volts, values = mt.interpolated_curve(curves, centres, 5.1e9)
    assert values[np.argmin(abs(volts - 0.7))] == pytest.approx(1.33 * 1.05, rel=1e-9)
    volts, values = mt.interpolated_curve(dict(reversed(list(curves.items()))), centres, 4.9e9)
    assert values[np.argmin(abs(volts - 0.7))] == pytest.approx(1.33 * 1.15, rel=1e-9)


def test_band_with_its_own_slope_peak_reads_its_own_steps():
    # a lower staircase band with a 9.5 % slope peak and an upper one without: the lower band's
    # largest step comes from its own curve, where the mean of the two would read it about 5 % low
    vdac = 0.35 + 0.75 * np.arange(1024) / 1023
    lower, upper = shaped(0.095), shaped(0.0)
    centres = {6: 4.9e9, 16: 5.1e9}
    truth = mt.code_steps(vdac, *lower).max()
    volts, values = mt.interpolated_curve({6: lower, 16: upper}, centres, 4.9e9)
    assert mt.code_steps(vdac, volts, values).max() == pytest.approx(truth, rel=1e-3)
    volts, values = mt.mean_curve(lower, upper)
    assert mt.code_steps(vdac, volts, values).max() < truth * 0.96


def test_code_steps_known_answer():
    vdac = 0.35 + 0.75 * np.arange(1024) / 1023
    volts = np.linspace(0.34, 1.11, 30)
    steps = mt.code_steps(vdac, volts, 50e6 + 40e6 * (volts - 0.35))
    assert steps.size == 1023
    assert steps[0] == pytest.approx(0.75 / 1023 * (50e6 + 40e6 * 0.75 / 2046), rel=1e-6)
    assert steps[-1] == pytest.approx(0.75 / 1023 * (50e6 + 40e6 * (0.75 - 0.75 / 2046)), rel=1e-6)


def test_code_step_takes_the_dac_step():
    vdac = 0.35 + 0.75 * np.arange(1024) / 1023
    vdac[512:] += 2 * 0.75 / 1023
    volts = np.linspace(0.34, 1.12, 30)
    steps = mt.code_steps(vdac, volts, np.full(30, 50e6))
    assert steps[511] == pytest.approx(3 * steps[510], rel=1e-9)


def test_code_steps_beyond_the_curve_fail():
    vdac = 0.35 + 0.75 * np.arange(1024) / 1023
    volts = np.linspace(0.5, 1.1, 30)
    with pytest.raises(mt.TuningError):
        mt.code_steps(vdac, volts, np.full(30, 50e6))


@pytest.mark.parametrize("sign", [1, -1])
def test_slope_spread_either_side(sign):
    volts = np.linspace(0.35, 1.1, 301)
    slopes = 50e6 * (1 + sign * 0.3 * np.exp(-((volts - 0.7) / 0.03) ** 2))
    mean = np.trapezoid(slopes, volts) / 0.75
    assert mt.slope_spread(volts, slopes) == pytest.approx(abs(slopes[np.argmax(abs(slopes - mean))] / mean - 1))
    assert 0.25 < mt.slope_spread(volts, slopes) < 0.32


def test_gains_known_answer_and_sign():
    runs = []
    for vp, vn in ((0.8, 0.8), (0.84, 0.76), (0.76, 0.84), (0.84, 0.84), (0.76, 0.76)):
        runs.append((vp, vn, 5e9 + 200e6 * (vp - vn) - 30e6 * ((vp + vn) / 2 - 0.8)))
    kvp, kcm = mt.gains(runs)
    assert kvp == pytest.approx(200e6, rel=1e-9)
    assert kcm == pytest.approx(-30e6, rel=1e-9)


def test_gains_without_common_mode_step_fails():
    runs = [(0.8, 0.8, 5e9), (0.84, 0.76, 5.016e9), (0.76, 0.84, 4.984e9)]
    with pytest.raises(mt.TuningError):
        mt.gains(runs)


def test_stress_known_answer_and_order():
    columns = {"v(a)": np.array([1.2, 1.45, 1.2]), "v(b)": np.array([1.2, 0.95, 1.2]),
               "v(c)": np.array([0.5, 0.5, 0.5])}
    assert mt.stress(columns, [("a", "b", "c", "0")]) == pytest.approx(1.45)
    assert mt.stress(columns, [("c", "b", "a", "0")]) == pytest.approx(1.45)
    assert mt.stress(columns, [("a", "b", "c", "c")]) == pytest.approx(0.95)


def test_stress_missing_net_fails():
    with pytest.raises(mt.TuningError):
        mt.stress({"v(a)": np.zeros(3)}, [("a", "b", "0", "0")])


NETLIST = """.subckt top p n vdd vss
.subckt unit p n on vss
XS p on n vss sg13_lv_nmos w=1u l=0.13u ; switch
.ends unit
XM1 p n tail vss sg13_lv_nmos w=2u l=0.13u
XP1 vdd bias vdd vdd sg13_lv_pmos w=2u l=0.13u
Xu0 p n on0 vss unit
XR1 tail vss vss rppd w=1u l=2u b=0
.ends top
"""


def test_device_terminals_walks_units():
    devices = mt.device_terminals(NETLIST, "top", "xtop", {"vss": "0"})
    assert ("p", "n", "xtop.tail", "0") in devices
    assert ("vdd", "xtop.bias", "vdd", "vdd") in devices
    assert ("p", "xtop.on0", "n", "0") in devices
    assert len(devices) == 3


def test_device_terminals_missing_cell_fails():
    with pytest.raises(mt.TuningError):
        mt.device_terminals(NETLIST, "other", "x", {})


def held(taus, hold=1e-6, lsb=0.75e-3, step=20e-9, start=0.35):
    """A dac run rising one code a hold, each code settling first-order with its time constant."""
    time = np.arange(0, len(taus) * hold + step / 2, step)
    vdac = np.full(time.size, start)
    for code, tau in enumerate(taus[1:], 1):
        after = time > code * hold
        vdac[after] += lsb * (1 - np.exp(-(time[after] - code * hold) / tau))
    return time, vdac


def test_held_levels_known_answer():
    time, vdac = held([50e-9] * 8)
    levels = mt.held_levels(time, vdac, 8, 1e-6, 0.02)
    assert np.allclose(levels, 0.35 + 0.75e-3 * np.arange(8), atol=1e-8)


@pytest.mark.parametrize("slow", [1, 6])
def test_held_levels_early_reading_fails(slow):
    # a code 0.1 LSB short of its level at the end of its hold
    taus = [50e-9] * 8
    taus[slow] = 1e-6 / np.log(10)
    with pytest.raises(mt.TuningError, match=f"the first {slow} "):
        mt.held_levels(*held(taus), 8, 1e-6, 0.02)
    with pytest.raises(mt.TuningError):
        mt.held_levels(*held([250e-9] * 8), 8, 1e-6, 0.02)


def test_held_levels_short_or_falling_run_fails():
    time, vdac = held([50e-9] * 8)
    with pytest.raises(mt.TuningError):
        mt.held_levels(time[:-10], vdac[:-10], 8, 1e-6, 0.02)
    with pytest.raises(mt.TuningError):
        mt.held_levels(time, vdac[::-1], 8, 1e-6, 0.02)
    with pytest.raises(mt.TuningError):
        mt.held_levels(time[::50], vdac[::50], 8, 1e-6, 0.02)


def test_dac_table_read(tmp_path):
    time, vdac = held([50e-9] * 8)
    path = tmp_path / "dac_table.txt"
    path.write_text("time v(vdac)\n" + "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, vdac)) + "\n")
    levels = mt.read_dac_table(path, 8, 1e-6, 0.02)
    assert levels[7] == pytest.approx(0.35 + 7 * 0.75e-3, abs=1e-8)


def test_dac_table_garbled_and_short_fail(tmp_path):
    path = tmp_path / "dac_table.txt"
    path.write_text("time v(vdac)\n0 0.35\n1e-6 abc\n")
    with pytest.raises(mt.MeasureError):
        mt.read_dac_table(path, 2, 1e-6, 0.02)
    path.write_text("time v(vdac)\n0 0.35\n1e-6 0.351\n")
    with pytest.raises(mt.TuningError):
        mt.read_dac_table(path, 4, 1e-6, 0.02)
    path.write_text("time v(other)\n0 0.35\n1e-6 0.351\n")
    with pytest.raises(mt.TuningError):
        mt.read_dac_table(path, 1, 1e-6, 0.02)
    with pytest.raises(mt.MeasureError):
        mt.read_dac_table(tmp_path / "absent.txt", 4, 1e-6, 0.02)


def test_dac_table_case_file():
    path = os.path.join(CASES, "tuning_dac_garbled.txt")
    with pytest.raises(mt.MeasureError):
        mt.read_dac_table(path, 4, 1e-6, 0.02)


import tables  # noqa: E402
import tuning  # noqa: E402


def test_table_reader_takes_a_sweep_first(tmp_path):
    path = tmp_path / "startup_3.txt"
    path.write_text("frequency real_part imaginary_part\n3.5e9 0.01 -0.2\n5e9 0.004 0.0\n7e9 0.003 0.3\n")
    data = tables.read_table(path, ["real_part", "imaginary_part"], first="frequency")
    assert list(data) == ["frequency", "real_part", "imaginary_part"]
    assert data["frequency"][1] == 5e9 and data["imaginary_part"][2] == 0.3
    with pytest.raises(mt.MeasureError):
        tables.read_table(path, ["real_part"])
    path.write_text("frequency real_part\n7e9 0.01\n3.5e9 0.004\n")
    with pytest.raises(mt.MeasureError):
        tables.read_table(path, ["real_part"], first="frequency")
    path.write_text("frequency real_part\n3.5e9 0.01\n")
    with pytest.raises(mt.MeasureError):
        tables.read_table(path, ["real_part"], first="frequency")
    path.write_text("frequency real_part\n3.5e9 0.01\n5e9 nan\n")
    with pytest.raises(mt.MeasureError):
        tables.read_table(path, ["real_part"], first="frequency")


def test_startup_results_read_the_sweep(tmp_path):
    frequencies = np.linspace(3.5e9, 7e9, 36)
    omega = 2 * np.pi * frequencies
    lines = []
    for band in range(tuning.BANDS):
        admittance = 4e-3 - 9.5e-3 + 1j * (omega * 1e-12 - 1 / (omega * 1 / ((2 * np.pi * 5e9) ** 2 * 1e-12)))
        (tmp_path / f"startup_{band}.txt").write_text("frequency real_part imaginary_part\n" + "".join(
            f"{f:.6e} {a.real:.9e} {a.imag:.9e}\n" for f, a in zip(frequencies, admittance)))
        lines.append(f"pair {band} 20e-3 1e-3")
    (tmp_path / "startup_all.log").write_text("\n".join(lines) + "\n")
    gains, resonances = tuning.startup_results(tmp_path, ["startup_all"])
    assert gains[31] == pytest.approx(9.5 / 4, rel=1e-6)
    assert resonances[0] == pytest.approx(5e9, rel=2e-3)
    (tmp_path / "startup_7.txt").write_text("time real_part imaginary_part\n0 1 1\n1 1 1\n")
    with pytest.raises(mt.MeasureError):
        tuning.startup_results(tmp_path, ["startup_all"])


def test_chain_table_short_fails(tmp_path):
    plan = tuning.chain_plan(0, 0)
    time = np.arange(0, plan["readings"][-1]["window"], 4e-12)
    wave = np.sin(2 * np.pi * 5e9 * time)
    (tmp_path / f"{plan['name']}.txt").write_text("time v(osc_p) v(osc_n) v(vdac) supply\n" + "".join(
        f"{t:.6e} {1.2 + w / 4:.6f} {1.2 - w / 4:.6f} 0.35 0.005\n" for t, w in zip(time, wave)))
    with pytest.raises(mt.TuningError):
        tuning.chain_results(tmp_path, plan, [("osc_p", "osc_n", "0", "0")])


def test_thinned_keeps_spacing():
    pairs = [(0.35, 1.0), (0.36, 2.0), (0.37, 3.0), (0.40, 4.0), (0.401, 5.0), (0.45, 6.0)]
    assert tuning.thinned(pairs, 0.015) == [(0.35, 1.0), (0.37, 3.0), (0.40, 4.0), (0.45, 6.0)]
    falling = [(1.1, 1.0), (1.09, 2.0), (1.08, 3.0)]
    assert tuning.thinned(falling, 0.015) == [(1.1, 1.0), (1.08, 3.0)]


def test_chain_plan_settles_by_flipped_bit():
    plan = tuning.chain_plan(2, 0, 21, 1023)
    bands = [reading["band"] for reading in plan["readings"]]
    assert sorted(bands) == list(range(16, 24)) and bands[-1] == 21
    first = plan["readings"][0]
    assert first["window"] - first["change"] == pytest.approx(tuning.START)
    for before, reading in zip(plan["readings"], plan["readings"][1:]):
        bit = (before["band"] ^ reading["band"]).bit_length() - 1
        settle = (tuning.SETTLE_SET if reading["band"] >> bit & 1 else tuning.SETTLE_CLEAR)[bit]
        assert reading["window"] - reading["change"] == pytest.approx(settle)
        assert reading["change"] == pytest.approx(before["window"] + tuning.WIDTH)
    ramp = plan["ramp"]
    assert ramp["band"] == 21 and ramp["codes"][-1] == 1023 and len(ramp["codes"]) == tuning.LEVELS
    assert ramp["codes"] == sorted(ramp["codes"]) and ramp["rising"]
    down = tuning.chain_plan(1, 1023, 9, 0)["ramp"]
    assert down["codes"][-1] == 0 and down["codes"] == sorted(down["codes"], reverse=True) and not down["rising"]


def test_chain_plan_outside_group_fails():
    with pytest.raises(mt.TuningError):
        tuning.chain_plan(1, 0, 3, 1023)


def test_chain_table_garbled_fails(tmp_path):
    plan = tuning.chain_plan(0, 0)
    (tmp_path / f"{plan['name']}.txt").write_text("time v(osc_p) v(osc_n)\n0 1.2 1.2\n1e-12 1.3 abc\n")
    with pytest.raises(mt.MeasureError):
        tuning.chain_results(tmp_path, plan, [("osc_p", "osc_n", "0", "0")])


def test_startup_results_missing_band_fails(tmp_path):
    (tmp_path / "startup_lower.log").write_text("pair 0 0.05 0.001\n")
    (tmp_path / "startup_upper.log").write_text("")
    with pytest.raises(mt.TuningError):
        tuning.startup_results(tmp_path, ["startup_lower", "startup_upper"])
    with pytest.raises(mt.TuningError):
        tuning.startup_results(tmp_path, ["startup_lower", "startup_absent"])


def test_chain_plan_fails_a_settling_shorter_than_the_look_back(monkeypatch):
    monkeypatch.setattr(tuning, "SETTLE_SET", (4e-9, 20e-9, 24e-9))
    with pytest.raises(mt.TuningError):
        tuning.chain_plan(0, 0)


@pytest.mark.parametrize("group, code", [(0, 0), (3, 1023)])
def test_chain_deck_runs_past_its_last_window(group, code):
    plan = tuning.chain_plan(group, code)
    setup = types.SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=1.2)
    text = tuning.chain_deck(setup, plan, [])
    stop = float(re.search(r"^tran \S+ (\S+) ", text, re.M).group(1))
    # the last reading's window ends where chain_results computes it
    last = plan["readings"][-1]["window"] + tuning.WIDTH
    assert last <= stop < plan["stop"] + 2 * tuning.STEP


def staircase_model(peaks, lag=0.0):
    """Staircase pairs up and down in bands 6 and 16 and ranges of bands 4 to 18 for a tank whose
    slope share has a peak of peaks[band] at 0.7 V; the down leg reads vdac lag volts late."""
    vdac = 0.35 + 0.75 * np.arange(1024) / 1023
    grid = np.linspace(0.35, 1.1, 601)

    def shape(band):
        weight = (band - 6) / 10
        peak = peaks[6] + weight * (peaks[16] - peaks[6])
        values = 1 + peak * np.exp(-((grid - 0.7) / 0.06) ** 2)
        return values / np.trapezoid(values, grid) * 0.75

    def frequency(band, volts):
        rise = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (shape(band)[1:] + shape(band)[:-1]) / 2)))
        return 4.9e9 + 20e6 * (band - 6) + 36e6 / 0.75 * np.interp(volts, grid, rise)

    ranges = {band: (frequency(band, 0.35), frequency(band, 1.1)) for band in range(4, 19)}
    steps = np.linspace(0.36, 1.09, 40)
    staircases = {band: {"up": [(v, frequency(band, v)) for v in steps],
                         "down": [(v + lag, frequency(band, v)) for v in steps[::-1]]} for band in (6, 16)}
    truth = {band: np.diff([frequency(band, v) for v in vdac]) for band in ranges}
    return staircases, ranges, vdac, truth


def test_dac_steps_follow_each_band():
    staircases, ranges, vdac, truth = staircase_model({6: 0.095, 16: 0.0})
    curves, lags, steps, unshaped = tuning.dac_steps(staircases, ranges, vdac, list(range(4, 19)))
    assert not unshaped and max(lag for lag, _ in lags.values()) < 0.01
    for band in (4, 6, 11, 16, 18):
        assert steps[band].max() == pytest.approx(truth[band].max(), rel=0.01)
        assert steps[band].min() == pytest.approx(truth[band].min(), rel=0.01)
    # the mean of the two staircase bands misreads band 6's largest step
    volts, shares = mt.mean_curve(curves[6], curves[16])
    kdac = (ranges[6][1] - ranges[6][0]) / 0.75
    assert mt.code_steps(vdac, volts, shares * kdac).max() < 0.97 * truth[6].max()


def test_dac_steps_lagging_leg_and_other_network(monkeypatch):
    staircases, ranges, vdac, _ = staircase_model({6: 0.2, 16: 0.2}, lag=0.05)
    _, lags, _, _ = tuning.dac_steps(staircases, ranges, vdac, [6, 16])
    assert min(lag for lag, _ in lags.values()) > tuning.SHAPE_BOUND
    staircases, ranges, vdac, _ = staircase_model({6: 0.0, 16: 0.0})
    monkeypatch.setattr(tuning, "varactor_b_network", lambda band: band >= 12)
    _, _, steps, unshaped = tuning.dac_steps(staircases, ranges, vdac, list(range(4, 19)))
    assert unshaped == list(range(4, 19)) and not steps
    del staircases[16]["down"]
    with pytest.raises(mt.TuningError):
        tuning.dac_steps(staircases, ranges, vdac, [6])


def test_retry_plan_reads_its_band_from_a_start():
    plan = tuning.retry_plan(dict(band=20, code=0))
    (reading,) = plan["readings"]
    assert (reading["band"], reading["code"], reading["change"]) == (20, 0, 0.0)
    assert reading["window"] == pytest.approx(2 * tuning.START)
    assert plan["stop"] == pytest.approx(reading["window"] + tuning.WIDTH)
    assert plan["ramp"] is None and plan["name"] == "retry_20_0"


def test_read_again_replaces_only_unsettled_readings():
    settled_row = dict(band=3, code=0, frequency=4.9e9, left=1e-5, moved=-2e-5)
    early = dict(band=20, code=0, frequency=5.0e9, left=5.7e-5, moved=1e-5)
    late = dict(band=4, code=1023, frequency=4.95e9, left=-1e-5, moved=-6e-5)
    results = {(20, 0): dict(band=20, code=0, frequency=5.0001e9, left=2e-6, moved=3e-6),
               (4, 1023): dict(band=4, code=1023, frequency=4.9502e9, left=-8e-5, moved=1e-6)}
    out = tuning.read_again([settled_row, early, late], results)
    assert out[0] is settled_row
    assert out[1]["frequency"] == 5.0001e9 and out[1]["first_left"] == 5.7e-5
    assert tuning.settled(out[1])
    # a retry that is still unsettled stays unsettled, so the band figures stay withheld
    assert not tuning.settled(out[2]) and out[2]["first_moved"] == -6e-5
    with pytest.raises(mt.MeasureError):
        tuning.read_again([settled_row, early], {})


SLOW_HEADER = """* slow temp=-40.0
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.temp -40.0
"""


def test_crossed_header_swaps_the_passives_alone_both_ways():
    crossed = tuning.crossed_header(SLOW_HEADER)
    assert "res_bcs" in crossed and "cap_bcs" in crossed and "hbt_bcs" in crossed
    assert "mos_ss" in crossed and "dio_ss" in crossed and "wcs" not in crossed
    assert tuning.crossed_header(crossed) == SLOW_HEADER


@pytest.mark.parametrize("garbled", [
    SLOW_HEADER.replace("cap_wcs", "cap_typ"),
    SLOW_HEADER.replace(".lib /kit/models/cornerHBT.lib hbt_wcs\n", ""),
    ""])
def test_crossed_header_refuses_a_typical_or_missing_section(garbled):
    with pytest.raises(tuning.ngrun.SimulationError):
        tuning.crossed_header(garbled)


def test_crossing_plan_reads_the_end_that_each_crossing_moves_inward():
    low, plan = tuning.crossing_plan("ss")
    assert low == "low" and plan["readings"] == [dict(band=0, code=0, change=0.0, window=tuning.START)]
    high, plan = tuning.crossing_plan("ff")
    assert high == "high" and plan["readings"][0]["band"] == 31 and plan["readings"][0]["code"] == 1023
    assert plan["stop"] == pytest.approx(tuning.START + tuning.WIDTH)
    with pytest.raises(tuning.ngrun.SimulationError):
        tuning.crossing_plan("tt")
