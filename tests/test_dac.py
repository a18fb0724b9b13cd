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
    assert sorted(found) == ["step", "toggle_383_384", "toggle_395_396", "toggle_511_512"]
    events, stop = found["toggle_395_396"]
    assert events[0] == (0.0, 395) and events[1] == (dac.START, 396)
    assert stop == pytest.approx(dac.START + (dac.TOGGLE_COUNT + 1) * dac.CYCLE)
    events, stop = found["step"]
    assert events == [(0.0, dac.POLE_STEP[0]), (dac.START, dac.POLE_STEP[1])]
    assert stop == pytest.approx(dac.START + dac.POLE_WINDOW)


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
