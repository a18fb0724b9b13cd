import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dac  # noqa: E402
from tables import MeasureError  # noqa: E402

CASES = ROOT / "tests/cases"
LSB = 1e-3


def toggling(overshoot, undershoot):
    """Two settled levels 1 LSB apart, a sample every 0.1 ns, one spike above and one dip below."""
    time = np.arange(0, 100e-9, 0.1e-9)
    value = np.where((time // 12.8e-9) % 2 == 0, 0.5003, 0.5007)
    value[300] = 0.501 + overshoot
    value[600] = 0.500 - undershoot
    return time, value


def test_excursion_known_overshoot():
    time, value = toggling(0.5 * LSB, 0.2 * LSB)
    assert dac.excursion_lsb(time, value, 0, 99e-9, 0.500, 0.501, LSB) == pytest.approx(0.5, abs=1e-6)


def test_excursion_takes_the_larger_side_in_both_orders():
    time, value = toggling(0.3 * LSB, 2.0 * LSB)
    assert dac.excursion_lsb(time, value, 0, 99e-9, 0.500, 0.501, LSB) == pytest.approx(2.0, abs=1e-6)
    time, value = toggling(2.0 * LSB, 0.3 * LSB)
    assert dac.excursion_lsb(time, value, 0, 99e-9, 0.501, 0.500, LSB) == pytest.approx(2.0, abs=1e-6)


def test_excursion_inside_the_range_is_negative():
    time = np.arange(0, 100e-9, 0.1e-9)
    value = 0.5002 + 0.0004 * (np.sin(time * 2e8) > 0)
    assert dac.excursion_lsb(time, value, 0, 99e-9, 0.500, 0.501, LSB) == pytest.approx(-0.2, abs=1e-6)


def test_excursion_needs_the_whole_window():
    time, value = toggling(0.5 * LSB, 0.2 * LSB)
    with pytest.raises(MeasureError):
        dac.excursion_lsb(time, value, 0, 150e-9, 0.500, 0.501, LSB)
    with pytest.raises(MeasureError):
        dac.excursion_lsb(time, value, 0, 99e-9, 0.500, 0.501, 0)


def linear_table(steps=None):
    table = {code: 0.35 + 0.75 * code / 1023 for code in range(1024)}
    for code, size in (steps or {}).items():
        for later in range(code, 1024):
            table[later] += (size - 1) * 0.75 / 1023
    return table


def test_carry_steps_find_the_smallest_and_largest():
    table = linear_table({512: 1.4, 128: 0.6})
    low, high = dac.carry_steps(table)
    lsb = (table[1023] - table[0]) / 1023
    assert low == pytest.approx(0.6 * 0.75 / 1023 / lsb, rel=1e-6)
    assert high == pytest.approx(1.4 * 0.75 / 1023 / lsb, rel=1e-6)
    low, high = dac.carry_steps(linear_table({512: 0.6, 128: 1.4}))
    assert low < 0.7 and high > 1.3


def test_carry_steps_reject_a_falling_or_short_table():
    with pytest.raises(MeasureError):
        dac.carry_steps({code: 1.0 - code * 1e-3 for code in range(1024)})
    table = linear_table()
    del table[512]
    with pytest.raises(MeasureError):
        dac.carry_steps(table)


def test_pole_of_a_known_first_order_step():
    tau = 1 / (2 * np.pi * 10e6)
    time = np.arange(0, 200e-9, 0.05e-9)
    rising = np.where(time < 50e-9, 0.4, 0.4 + 0.1 * (1 - np.exp(-(time - 50e-9) / tau)))
    assert dac.pole_mhz(time, rising, 50e-9, 200e-9, 0.4, 0.5) == pytest.approx(10.0, rel=0.01)
    falling = 0.9 - rising
    assert dac.pole_mhz(time, falling, 50e-9, 200e-9, 0.5, 0.4) == pytest.approx(10.0, rel=0.01)


def test_pole_fails_without_a_crossing():
    time = np.arange(0, 200e-9, 0.05e-9)
    flat = np.full(time.shape, 0.4)
    with pytest.raises(MeasureError):
        dac.pole_mhz(time, flat, 50e-9, 200e-9, 0.4, 0.5)
    with pytest.raises(MeasureError):
        dac.pole_mhz(time, flat, 50e-9, 200e-9, 0.4, 0.4)


def holds(levels, taus, hold=1e-6):
    """Each code held for one hold as backward euler steps it: steps doubling from 0.1 ns to
    100 ns, the level approached from the previous one with time constant tau."""
    offsets = [0.1e-9 * 2 ** count for count in range(11)]
    offsets = [offset for offset in offsets if offset < 100e-9]
    offsets += list(np.arange(offsets[-1] + 100e-9, hold, 100e-9)) + [hold]
    times, values, previous = [0.0], [levels[0]], levels[0]
    for count, (level, tau) in enumerate(zip(levels, taus)):
        for offset in offsets:
            times.append(count * hold + offset)
            values.append(level + (previous - level) * np.exp(-offset / tau))
        previous = level
    time, vdac = np.array(times), np.array(values)
    return time, {"v(vdac)": vdac, "i(vsupply_dac)": -1e-4 - 1e-7 * vdac}


def ramp_levels(codes):
    return [0.35 + 0.75 * code / 1023 for code in codes]


def test_static_levels_read_the_end_of_every_hold():
    codes = dac.static_codes()
    time, columns = holds(ramp_levels(codes), [20e-9] * len(codes))
    table = dac.static_levels(time, columns, codes)
    assert sorted(table) == codes
    assert table[512]["v(vdac)"] == pytest.approx(0.35 + 0.75 * 512 / 1023, abs=1e-9)
    assert table[0]["v(vdac)"] == pytest.approx(0.35, abs=1e-9)
    assert table[1023]["i(vsupply_dac)"] == pytest.approx(-1e-4 - 1.1e-7, rel=1e-9)


def test_static_levels_fail_when_any_code_has_not_settled():
    codes = dac.static_codes()
    for slow in (codes.index(1022), codes.index(255)):
        taus = [20e-9] * len(codes)
        taus[slow] = 300e-9
        time, columns = holds(ramp_levels(codes), taus)
        with pytest.raises(MeasureError, match="settled"):
            dac.static_levels(time, columns, codes)


def test_static_levels_fail_on_a_short_or_falling_run():
    codes = dac.static_codes()
    time, columns = holds(ramp_levels(codes), [20e-9] * len(codes))
    keep = time < (len(codes) - 0.5) * dac.HOLD
    with pytest.raises(MeasureError, match="hold"):
        dac.static_levels(time[keep], {name: values[keep] for name, values in columns.items()}, codes)
    time, columns = holds(ramp_levels(codes)[::-1], [20e-9] * len(codes))
    with pytest.raises(MeasureError, match="rise"):
        dac.static_levels(time, columns, codes)
    with pytest.raises(MeasureError, match="1023"):
        dac.static_levels(time, columns, [code for code in codes if code != 1023] + [1022])


def test_static_table_rejects_a_garbled_or_missing_file(tmp_path):
    codes = dac.static_codes()
    with pytest.raises(MeasureError):
        dac.static_table(CASES / "dac_steps_garbled.txt", codes)
    with pytest.raises(MeasureError):
        dac.static_table(tmp_path / "absent.txt", codes)


def test_runs_toggle_each_pair_and_step_the_pole_codes():
    found = {name: (events, stop) for name, events, stop in dac.runs()}
    assert sorted(found) == ["push", "step", "toggle_383_384", "toggle_395_396", "toggle_511_512"]
    events, stop = found["toggle_395_396"]
    assert events[0] == (0.0, 395) and events[1] == (dac.START, 396)
    assert stop == pytest.approx(dac.START + (dac.TOGGLE_COUNT + 1) * dac.CYCLE)
    events, stop = found["step"]
    assert events == [(0.0, dac.POLE_STEP[0]), (dac.START, dac.POLE_STEP[1])]
    assert stop == pytest.approx(dac.START + dac.POLE_WINDOW)
    assert found["push"] == dac.push_events()


OSCILLATOR = """.subckt oscillator osc_p osc_n band0 vp vn vdac i_osc vdd vss
.subckt oscillator_unit osc_p osc_n on vss
XS osc_p on osc_n vss sg13_lv_nmos w=4u l=0.13u
.ends
XVB1 vdac gate_p vdac vss sg13_lv_nmos w=4u l=0.25u rfmode=1 ; varactor
XCv1 osc_p gate_p cap_cmim w=6u l=6u
XRv1 bias gate_p vss rppd w=0.5u l=39u b=0
XRd1 vdd bias vss rppd w=0.5u l=39u b=0
XM1 osc_p osc_n tail vss sg13_lv_nmos w=10u l=0.13u ; cross pair, not on vdac
Cw_vdac vdac vss 5f ; wire
.ends oscillator
"""


def test_load_follows_vdac_and_stops_at_the_tank():
    lines = dac.load_lines(OSCILLATOR)
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == ["XVB1", "XCv1", "XRv1", "XRd1", "Cw_vdac"]


def test_load_fails_without_vdac_or_varactor():
    with pytest.raises(MeasureError):
        dac.load_lines(OSCILLATOR.replace(" vdac i_osc", " i_osc"))
    with pytest.raises(MeasureError):
        dac.load_lines(OSCILLATOR.replace(" rfmode=1", ""))
    with pytest.raises(MeasureError):
        dac.load_lines(OSCILLATOR.replace(".ends oscillator", ""))


def test_code_sources_follow_the_schedule():
    events, (start, stop) = dac.schedule(511, 512)
    toggles = [time for time, _ in events[1:]]
    assert len(toggles) == dac.TOGGLE_COUNT and toggles[0] == start
    assert np.allclose(np.diff(toggles), dac.CYCLE)
    assert stop == pytest.approx(start + (dac.TOGGLE_COUNT + 1) * dac.CYCLE)
    # bit 9 rises at the first toggle of 511/512 and falls at the second, bit 0 the other way round
    points = dac.bit_pwl(events, 9, 1.2).split()
    times, levels = [float(value) for value in points[0::2]], [float(value) for value in points[1::2]]
    assert levels[:3] == [0, 0, 1.2] and times[2] == pytest.approx(start + dac.EDGE)
    assert levels[4] == 0 and times[3] == pytest.approx(start + dac.CYCLE)
    points = dac.bit_pwl(events, 0, 1.2).split()
    assert [float(value) for value in points[1::2]][:3] == [1.2, 1.2, 0]


def push_wave(tau, height=0.1, step=0.05e-9):
    """vdac of a first-order dac with time constant tau through the push run's code changes, with
    levels 0.5 V held and 0.5 V - height pushed, and the change times at the events."""
    events, stop = dac.push_events()
    levels = {dac.PUSH_HELD: 0.5, dac.PUSH_HELD - dac.PUSH_CODES: 0.5 - height}
    times = [at for at, _ in events[1:]]
    steps = [(at, levels[code] - levels[previous]) for (at, code), (_, previous) in zip(events[1:], events[:-1])]
    time = np.arange(0, stop + 1e-9, step)
    return time, dac.model_response(time, 0.5, steps, tau), levels, events, times, stop


def peak(tau_slow, tau_fast):
    """Largest of exp(-t / tau_slow) - exp(-t / tau_fast)."""
    at = np.log(tau_slow / tau_fast) / (1 / tau_fast - 1 / tau_slow)
    return np.exp(-at / tau_slow) - np.exp(-at / tau_fast)


def test_push_follows_the_logic_timing():
    events, stop = dac.push_events()
    codes = [code for _, code in events]
    assert codes == [700, 444, 700, 444, 700]
    assert events[2][0] - events[1][0] == pytest.approx(7 * 12.8e-9)
    assert events[4][0] - events[3][0] == pytest.approx(40 * 12.8e-9)
    assert events[3][0] - events[2][0] == pytest.approx(dac.PUSH_SETTLE)
    assert stop - events[4][0] == pytest.approx(dac.PUSH_SETTLE)
    assert {700, 444} <= set(dac.static_codes())


def test_push_difference_of_a_known_slower_dac():
    tau_model = 4e-9
    time, vdac, levels, events, times, stop = push_wave(3 * tau_model)
    lsb = 0.1 / 256
    push, lag, residue = dac.push_difference(time, vdac, levels, events, times, tau_model, lsb, stop)
    assert push == pytest.approx(256 * peak(3 * tau_model, tau_model), rel=2e-3)
    # a first-order lag of 2 tau_model builds 256 * 2 tau_model LSB s before the return
    assert lag == pytest.approx(2 * tau_model / dac.CYCLE, rel=2e-3)
    assert residue < 1e-3
    same = dac.push_difference(time, vdac, levels, events, times, 3 * tau_model, lsb, stop)
    assert same[0] < 1e-6 and same[1] < 1e-6


def test_push_difference_scales_with_the_push_and_the_lsb():
    tau_model = 4e-9
    time, vdac, levels, events, times, stop = push_wave(8e-9)
    single, lag, _ = dac.push_difference(time, vdac, levels, events, times, tau_model, 0.1 / 256, stop)
    doubled, lag_doubled, _ = dac.push_difference(time, vdac, levels, events, times, tau_model, 0.05 / 256, stop)
    assert doubled == pytest.approx(2 * single, rel=1e-9)
    assert lag_doubled == pytest.approx(2 * lag, rel=1e-9)
    time, vdac, levels, events, times, stop = push_wave(8e-9, height=0.2)
    assert dac.push_difference(time, vdac, levels, events, times, tau_model, 0.1 / 256, stop)[0] == pytest.approx(
        2 * single, rel=1e-6)


def test_push_difference_takes_either_sign_in_both_orders():
    tau = 4e-9
    time, vdac, levels, events, times, stop = push_wave(tau)
    lsb = 0.1 / 256
    for first, second in ((3.0, -5.0), (-5.0, 3.0), (5.0, -3.0)):
        spiked = vdac.copy()
        spiked[np.searchsorted(time, times[0] + 2e-9)] += first * lsb
        spiked[np.searchsorted(time, times[3] + 2e-9)] += second * lsb
        push, _, _ = dac.push_difference(time, spiked, levels, events, times, tau, lsb, stop)
        assert push == pytest.approx(5.0, rel=1e-6)


def test_push_difference_refuses_an_unsettled_or_garbled_run():
    tau = 4e-9
    time, vdac, levels, events, times, stop = push_wave(tau)
    lsb = 0.1 / 256
    # a dac too slow to return within the wait is a reading taken too early
    slow = push_wave(80e-9)
    with pytest.raises(MeasureError, match="settled"):
        dac.push_difference(slow[0], slow[1], levels, events, times, tau, lsb, stop)
    offset = vdac + 0.5 * lsb * (time > times[-1] + 100e-9)
    with pytest.raises(MeasureError, match="settled"):
        dac.push_difference(time, offset, levels, events, times, tau, lsb, stop)
    garbled = vdac.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        dac.push_difference(time, garbled, levels, events, times, tau, lsb, stop)
    with pytest.raises(MeasureError):
        dac.push_difference(time[:-200], vdac[:-200], levels, events, times, tau, lsb, stop)
    with pytest.raises(MeasureError):
        dac.push_difference(time, vdac, {700: 0.5}, events, times, tau, lsb, stop)
    with pytest.raises(MeasureError):
        dac.push_difference(time, vdac, levels, events, times[:-1], tau, lsb, stop)
    with pytest.raises(MeasureError):
        dac.push_difference(time, vdac, levels, events, times, tau, 0, stop)
    with pytest.raises(MeasureError):
        dac.push_difference(time, vdac, levels, events, times, 0, lsb, stop)


def bit_waves(events, delay, vdd=1.2, edge=50e-12, step=5e-12):
    _, stop = dac.push_events()
    time = np.arange(0, stop, step)
    bits = {}
    for index in range(dac.BITS):
        points = np.array([float(x) for x in dac.bit_pwl(events, index, vdd, edge).split()]).reshape(-1, 2)
        bits[index] = np.interp(time - delay, points[:, 0], points[:, 1])
    return time, bits


def test_code_times_at_the_buffers():
    events, _ = dac.push_events()
    time, bits = bit_waves(events, 30e-12)
    found = dac.code_times(time, bits, events, 1.2)
    assert found == pytest.approx([at + 30e-12 + 25e-12 for at, _ in events[1:]], abs=1e-13)


def test_code_times_refuse_a_missing_or_glitching_bit():
    events, _ = dac.push_events()
    time, bits = bit_waves(events, 30e-12)
    del bits[9]
    with pytest.raises(MeasureError):
        dac.code_times(time, bits, events, 1.2)
    time, bits = bit_waves(events, 30e-12)
    at = events[1][0]
    bits[8] = bits[8].copy()
    bits[8][(time > at + 0.3e-9) & (time < at + 0.4e-9)] = 0.0
    with pytest.raises(MeasureError):
        dac.code_times(time, bits, events, 1.2)
    time, bits = bit_waves(events, 2e-9)
    with pytest.raises(MeasureError):
        dac.code_times(time, bits, events, 1.2)
