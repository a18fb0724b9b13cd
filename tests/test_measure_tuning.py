import os
import sys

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


def test_carry_steps_known_answer():
    vdac = 0.35 + 0.75 * np.arange(1024) / 1023
    points = [(v, 4.9e9 + 40e6 * (v - 0.35) / 0.75) for v in (0.35, 0.6, 0.85, 1.1)]
    steps = mt.carry_steps(vdac, points)
    assert steps.size == 1023
    assert np.allclose(steps, 40e6 / 1023, rtol=1e-6)


@pytest.mark.parametrize("bend", [1, -1])
def test_carry_steps_follow_local_slope(bend):
    vdac = 0.35 + 0.75 * np.arange(1024) / 1023
    curve = lambda v: 4.9e9 + 40e6 * (v - 0.35) / 0.75 + bend * 8e6 * (v - 0.35) ** 2
    points = [(v, curve(v)) for v in (0.35, 0.6, 0.85, 1.1)]
    steps = mt.carry_steps(vdac, points)
    first, last = steps[0], steps[-1]
    assert (last > first) == (bend > 0)
    slope = 40e6 / 0.75 + 2 * bend * 8e6 * (1.1 - 0.35)
    assert last == pytest.approx(slope * 0.75 / 1023, rel=0.01)


def test_carry_step_takes_the_dac_step():
    vdac = 0.35 + 0.75 * np.arange(1024) / 1023
    vdac[512:] += 2 * 0.75 / 1023
    points = [(v, 4.9e9 + 40e6 * (v - 0.35) / 0.75) for v in (0.35, 0.6, 0.85, 1.12)]
    steps = mt.carry_steps(vdac, points)
    assert steps[511] == pytest.approx(3 * 40e6 / 1023, rel=1e-3)
    assert steps[510] == pytest.approx(40e6 / 1023, rel=1e-3)


def test_slope_spread_known_answer():
    points = [(0.35, 0.0), (0.6, 10.0), (0.85, 25.0), (1.1, 30.0)]
    mean = 30.0 / 0.75
    assert mt.slope_spread(points) == pytest.approx((15 / 0.25) / mean - 1)
    assert mt.slope_spread(list(reversed(points))) == pytest.approx((15 / 0.25) / mean - 1)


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


def test_dac_table_read(tmp_path):
    path = tmp_path / "dac_table.txt"
    rows = "\n".join(f"{code} {0.35 + code * 1e-3} 0" for code in range(8))
    path.write_text("v-sweep v(vdac) v(code0)\n" + rows + "\n")
    vdac = mt.read_dac_table(path, 8)
    assert vdac[7] == pytest.approx(0.357)


def test_dac_table_garbled_and_short_fail(tmp_path):
    path = tmp_path / "dac_table.txt"
    path.write_text("v-sweep v(vdac)\n0 0.35\n1 abc\n")
    with pytest.raises(mt.MeasureError):
        mt.read_dac_table(path, 2)
    path.write_text("v-sweep v(vdac)\n0 0.35\n1 0.351\n")
    with pytest.raises(mt.TuningError):
        mt.read_dac_table(path, 4)
    with pytest.raises(mt.MeasureError):
        mt.read_dac_table(tmp_path / "absent.txt", 4)


def test_dac_table_case_file():
    path = os.path.join(CASES, "tuning_dac_garbled.txt")
    with pytest.raises(mt.MeasureError):
        mt.read_dac_table(path, 4)
