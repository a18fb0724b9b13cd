import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import spur  # noqa: E402
from tables import MeasureError, read_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = spur.T_REF
VDD = 1.2


def test_tone_amplitude_and_drift():
    time = np.linspace(0, 4 * PERIOD, 8001)
    ripple = 0.8 + 3e-3 * np.sin(2 * np.pi * spur.F_REF * time + 0.4) + 20e-3 * time / time[-1]
    assert spur.tone(time, ripple, spur.F_REF, 0.0, 2) == pytest.approx(3e-3, rel=0.01)
    assert spur.tone(time, ripple, 2 * spur.F_REF, 0.0, 2) < 0.1e-3
    harmonic = 1e-3 * np.cos(2 * np.pi * 2 * spur.F_REF * time)
    assert spur.tone(time, harmonic, 2 * spur.F_REF, PERIOD, 4) == pytest.approx(1e-3, rel=0.01)


def test_tone_window_outside_fails():
    time = np.linspace(0, 2 * PERIOD, 1001)
    with pytest.raises(MeasureError):
        spur.tone(time, np.zeros_like(time), spur.F_REF, PERIOD, 2)


def test_spur_dbc_known_answer():
    # 200 MHz/V and 1 mV peak: beta = 200e3 / 156.25e6, sideband beta / 2
    assert spur.spur_dbc(200e6, 1e-3) == pytest.approx(20 * math.log10(6.4e-4), abs=1e-9)
    assert spur.spur_dbc(200e6, 2e-3) - spur.spur_dbc(200e6, 1e-3) == pytest.approx(6.0206, abs=1e-3)
    assert spur.spur_dbc(200e6, 1e-3, harmonic=2) == pytest.approx(spur.spur_dbc(200e6, 1e-3) - 6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        spur.spur_dbc(-200e6, 1e-3)
    with pytest.raises(MeasureError):
        spur.spur_dbc(200e6, 0.0)


def test_cycle_leads_sign():
    ref = 1e-9 + np.arange(4) * PERIOD
    assert np.allclose(spur.cycle_leads(ref, ref + 7e-12), 7e-12)
    assert np.allclose(spur.cycle_leads(ref, ref - 3e-12), -3e-12)
    with pytest.raises(MeasureError):
        spur.cycle_leads(ref, ref + PERIOD / 2)


def test_window_charge():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time > 2e-9) & (time < 3e-9), 200e-6, 0.0)
    assert spur.window_charge(time, current, 1e-9, 5e-9) == pytest.approx(200e-15, rel=0.02)
    assert spur.window_charge(time, -current, 1e-9, 5e-9) == pytest.approx(-200e-15, rel=0.02)
    with pytest.raises(MeasureError):
        spur.window_charge(time, current, 9e-9, 11e-9)


def square(time, rise, width, edge=10e-12):
    return np.clip(np.minimum(time - rise, rise + width - time) / edge + 0.5, 0, 1) * VDD


def test_overlap_in_both_orders():
    time = np.linspace(0, 2e-9, 20001)
    up, down = square(time, 0.5e-9, 200e-12), square(time, 0.55e-9, 150e-12)
    assert spur.overlap(time, up, down, VDD / 2) == pytest.approx(150e-12, abs=0.5e-12)
    assert spur.overlap(time, down, up, VDD / 2) == pytest.approx(150e-12, abs=0.5e-12)
    late = square(time, 0.6e-9, 120e-12)
    assert spur.overlap(time, up, late, VDD / 2) == pytest.approx(100e-12, abs=0.5e-12)
    with pytest.raises(MeasureError):
        spur.overlap(time, up, square(time, 1.2e-9, 100e-12), VDD / 2)


def test_rise_skews_sign():
    ref = np.array([1e-9, 1e-9 + PERIOD])
    assert np.allclose(spur.rise_skews(ref, ref + 0.40e-9, ref + 0.42e-9), -20e-12)
    assert np.allclose(spur.rise_skews(ref, ref + 0.45e-9, ref + 0.42e-9), 30e-12)
    with pytest.raises(MeasureError):
        spur.rise_skews(ref, ref + 0.4e-9, [])


def test_zero_crossing():
    leads = np.array([-10e-12, -5e-12, 0.0, 5e-12])
    assert spur.zero_crossing(leads, 2e-3 * (leads + 3e-12)) == pytest.approx(-3e-12, abs=1e-16)
    with pytest.raises(MeasureError):
        spur.zero_crossing(leads, -(leads + 3e-12))
    with pytest.raises(MeasureError):
        spur.zero_crossing([1e-12], [0.0])


def test_gain_ratio_and_worst():
    assert spur.gain_ratio(3e-15, 1e-15, 200e-6, 10e-12) == pytest.approx(1.0)
    assert spur.gain_ratio(5e-15, 1e-15, 200e-6, 10e-12) == pytest.approx(2.0)
    assert spur.gain_ratio(-1e-15, 1e-15, 200e-6, -10e-12) == pytest.approx(1.0)
    assert spur.worst_gain([0.9, 1.3]) == 1.3
    assert spur.worst_gain([1.3, 0.9]) == 1.3
    assert spur.worst_gain([0.7, 1.2]) == 0.7
    assert spur.worst_gain([1.2, 0.7]) == 0.7
    with pytest.raises(MeasureError):
        spur.worst_gain([])
    with pytest.raises(MeasureError):
        spur.gain_ratio(1e-15, 0.0, 200e-6, 0.0)


def test_excess_pct():
    assert spur.excess_pct(202e-6, 200e-6) == pytest.approx(1.0)
    assert spur.excess_pct(198e-6, 200e-6) == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        spur.excess_pct(200e-6, 0.0)


def oscillator_tables(kvp, stop=spur.OSCILLATOR_STOP, offset=2e-3, constant=3e-9, step=1e-12):
    """Runs at +split and -split of a tank whose frequency follows v(vp)-v(vn) and settles from
    offset above its end with the constant."""
    tables = []
    for sign in spur.OSCILLATOR_SIGNS:
        time = np.arange(0, stop, step)
        split = sign * spur.KVP_SPLIT
        rate = (4.9e9 + kvp * split) * (1 + offset * np.exp(-time / constant))
        phase = 2 * np.pi * np.cumsum(rate) * step
        tables.append({"time": time, "v(osc_p)": 1.2 + 0.3 * np.sin(phase), "v(osc_n)": 1.2 - 0.3 * np.sin(phase),
                       "v(vp)": np.full(time.size, 0.8 + split / 2), "v(vn)": np.full(time.size, 0.8 - split / 2)})
    return tables


def test_oscillator_figures_known_gain():
    found = spur.oscillator_figures(oscillator_tables(200e6))
    assert found["kvp_measured"] == pytest.approx(200e6, rel=1e-4)
    assert found["f_measured"] == pytest.approx(4.9e9, rel=1e-5)
    assert found["kvp"] == pytest.approx(found["kvp_measured"] * (spur.F_OUT / found["f_measured"]) ** 3, rel=1e-9)
    doubled = spur.oscillator_figures(oscillator_tables(400e6))
    assert doubled["kvp_measured"] == pytest.approx(400e6, rel=1e-4)
    assert doubled["kvp_measured"] != pytest.approx(200e6, rel=0.2)


def test_oscillator_figures_read_too_early_fail():
    # 6 ns of a 3 ns tail from 2e-3 leaves the last windows moving by about 1e-4
    with pytest.raises(MeasureError, match="not settled"):
        spur.oscillator_figures(oscillator_tables(200e6, stop=6e-9))


def test_oscillator_figures_wrong_sign_or_dead_split_fails():
    with pytest.raises(MeasureError):
        spur.oscillator_figures(oscillator_tables(-200e6))
    tables = oscillator_tables(200e6)
    for table in tables:
        table["v(vp)"] = table["v(vn)"] = np.full_like(table["time"], 0.8)
    with pytest.raises(MeasureError):
        spur.oscillator_figures(tables)
    with pytest.raises(MeasureError):
        spur.oscillator_figures(tables[:1])


def sink_table(source, sink_idle, sink_on, path):
    time = np.arange(0, 4e-9, 5e-12)
    at = spur.SINK_UP_AT if path == "1" else spur.SINK_DOWN_AT
    on = (time >= at) & (time <= at + spur.PUMP_PULSE)
    table = {"time": time}
    for other in ("1", "2"):
        table[f"src{other}"] = np.full_like(time, source)
        table[f"snk{other}"] = np.full_like(time, source * 1.02)
    table[f"snk{path}"] = np.where(on, sink_on, sink_idle)
    return table


def test_sink_figures_pick_the_smallest_in_both_orders():
    good = sink_table(200e-6, 203e-6, 203e-6, "1")
    low_on_filter = sink_table(200e-6, 203e-6, 196e-6, "1")
    low_on_path_2 = sink_table(200e-6, 203e-6, 196e-6, "2")
    for tables in ([low_on_filter] + [good] * 4, [good] * 4 + [low_on_path_2]):
        found = spur.sink_figures(tables, spur.SINK_UP_AT, spur.SINK_DOWN_AT)
        assert found["excess_min"] == pytest.approx(-2.0)
        assert found["excess_max"] == pytest.approx(2.0)
        assert found["lock_max"] == pytest.approx(2.0)
        assert found["icp"] == pytest.approx(200e-6)
    found = spur.sink_figures([sink_table(200e-6, 197e-6, 203e-6, "2")] + [good] * 4, spur.SINK_UP_AT,
                              spur.SINK_DOWN_AT)
    assert found["excess_min"] == pytest.approx(-1.5)
    assert found["lock_min"] == pytest.approx(1.5)


def test_excess_difference_in_both_orders():
    rows = [dict(split=0.0, path="1", dummy=2.5, filter=3.0), dict(split=0.0, path="2", dummy=2.0, filter=3.1),
            dict(split=0.28, path="1", dummy=2.5, filter=9.0)]
    assert spur.excess_difference(rows) == pytest.approx(0.5)
    rows[0], rows[1] = dict(rows[1], path="1"), dict(rows[0], path="2")
    assert spur.excess_difference(rows) == pytest.approx(0.5)
    rows[1]["filter"] = 2.0
    assert spur.excess_difference(rows) == pytest.approx(1.1)
    with pytest.raises(MeasureError):
        spur.excess_difference(rows[1:])


def test_sink_figures_difference_of_the_paths():
    good = sink_table(200e-6, 203e-6, 203e-6, "1")
    apart = sink_table(200e-6, 203e-6, 206e-6, "2")
    found = spur.sink_figures([good, good, apart, good, good], spur.SINK_UP_AT, spur.SINK_DOWN_AT)
    # path 1 at 2 % on the filter, path 2 at 3 %
    assert found["difference"] == pytest.approx(1.0)


def test_sink_figures_missing_split_fails():
    with pytest.raises(MeasureError):
        spur.sink_figures([sink_table(200e-6, 203e-6, 203e-6, "1")] * 4, spur.SINK_UP_AT, spur.SINK_DOWN_AT)


def lock_table(pump_gain=1.0, pfd_offset=0.0, icp=200e-6, width=120e-12, ripple=2e-3, plan=None, history=None,
               wobble=0.0):
    """An ideal detector and pump: up from the reference, dn from div, both cut width (a number, or
    a function of the cycle) after the later. history(leads, cycle) adds a charge to that cycle, and
    up rises wobble late on even cycles and early on odd ones."""
    plan = plan or spur.segments()
    leads = [lead for _, _, nominal in plan for lead in nominal]
    step = 1e-12
    first = 2e-9
    time = np.arange(0, first + len(leads) * PERIOD + 0.5e-9, step)
    ref = first + np.arange(len(leads)) * PERIOD - np.array(leads)
    div = first + np.arange(len(leads)) * PERIOD
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    extra = np.zeros_like(time)
    for cycle, (t_ref, t_div) in enumerate(zip(ref, div)):
        cut = max(t_ref, t_div) + (width(cycle) if callable(width) else width)
        shift = wobble if cycle % 2 == 0 else -wobble
        up = np.maximum(up, square(time, t_ref + 0.4e-9 + shift, cut - t_ref - shift, 1e-12))
        down = np.maximum(down, square(time, t_div + 0.4e-9, cut - t_div, 1e-12))
        if history:
            extra += history(leads, cycle) / 100e-12 * square(time, cut + 0.5e-9, 100e-12, 1e-12) / VDD
    current = icp * pump_gain * (up - down) / VDD + icp * pfd_offset / PERIOD + extra
    control = ripple * np.sin(2 * np.pi * spur.F_REF * (time - first))
    table = {"time": time}
    table["v(xpfd.ref_clk)"] = np.max([square(time, edge, PERIOD / 2, 5e-12) for edge in ref], axis=0)
    table["v(div)"] = np.max([square(time, edge, PERIOD / 2, 5e-12) for edge in div], axis=0)
    table.update({"v(up)": up, "v(dn)": down, "v(vp)": 0.8 + control / 2, "v(vn)": 0.8 - control / 2,
                  "i(vmp)": current, "i(vmn)": -current, "v(pump_hold)": time * 0})
    return table, plan, first


def test_lock_figures_ideal_pump():
    table, plan, first = lock_table()
    found = spur.lock_figures(table, plan, first, 200e-6, 200e6, VDD, 0.0)
    for lead in spur.LEADS:
        assert found["gains"][lead] == pytest.approx(1.0, abs=0.02)
    assert found["unsettled"] == []
    assert found["memory"] == pytest.approx(0.0, abs=1.0)
    assert found["overlap_min"] == pytest.approx(120e-12, abs=1e-12)
    assert found["overlap_max"] == pytest.approx(120e-12, abs=1e-12)
    assert found["offset"] == pytest.approx(0.0, abs=0.3e-12)
    assert found["spurs"][0]["amplitude"] == pytest.approx(2e-3, rel=0.02)
    assert found["spurs"][0]["dbc"] == pytest.approx(spur.spur_dbc(200e6, 2e-3), abs=0.1)


def test_lock_figures_catch_a_doubled_gain_and_an_offset():
    table, plan, first = lock_table(pump_gain=2.0)
    found = spur.lock_figures(table, plan, first, 200e-6, 200e6, VDD, 0.0)
    assert found["gains"][5e-12] == pytest.approx(2.0, abs=0.04)
    assert found["gains"][50e-12] == pytest.approx(2.0, abs=0.04)
    table, plan, first = lock_table(pfd_offset=4e-12)
    found = spur.lock_figures(table, plan, first, 200e-6, 200e6, VDD, 0.0)
    # a static charge of Icp times 4 ps puts the pump's zero 4 ps behind the sampler's
    assert found["offset"] == pytest.approx(-4e-12, abs=0.3e-12)


def since_change(leads, cycle):
    count = 0
    while cycle - count > 0 and leads[cycle - count - 1] == leads[cycle]:
        count += 1
    return count


def fading(decay):
    # a pump that gives twice its charge on a new lead and forgets the excess by decay a cycle
    return lambda leads, cycle: 200e-6 * leads[cycle] * decay ** since_change(leads, cycle)


def test_held_reading_with_one_cycle_of_memory_settles():
    table, plan, first = lock_table(history=fading(0.02))
    found = spur.lock_figures(table, plan, first, 200e-6, 200e6, VDD, 0.0)
    held = [row for row in found["readings"] if row["kind"] == "held"]
    # cycles 4 and 5 of a lead against 2 and 3: 0.02 - 0.02 ** 3
    assert all(row["spread"] == pytest.approx(0.02, abs=0.003) for row in held)
    assert found["held"][10e-12] == pytest.approx(1.0, abs=0.01)
    assert found["held"][-5e-12] == pytest.approx(1.0, abs=0.01)
    assert found["unsettled"] == []
    # every alternating cycle is a new lead, so it gives twice
    assert found["memory"] == pytest.approx(100.0, abs=3)


def test_held_reading_with_a_longer_memory_is_withheld():
    table, plan, first = lock_table(history=fading(0.2))
    found = spur.lock_figures(table, plan, first, 200e-6, 200e6, VDD, 0.0)
    held = [row for row in found["readings"] if row["kind"] == "held"]
    # 0.2 - 0.2 ** 3
    assert all(row["spread"] == pytest.approx(0.192, abs=0.01) for row in held)
    for name in [spur.gain_name(lead) for lead in spur.LEADS] + ["offset_ps", "pump_memory_pct"]:
        assert name in found["unsettled"]


def test_a_reading_on_the_first_cycles_fails():
    for cycles in (2, 3, 4):
        early = [(kind, lead, nominal[:cycles] if kind == "held" else nominal) for kind, lead, nominal in spur.segments()]
        table, plan, first = lock_table(history=fading(0.02), plan=early)
        with pytest.raises(MeasureError):
            spur.lock_figures(table, plan, first, 200e-6, 200e6, VDD, 0.0)


def test_an_unsettled_zero_withholds_every_gain():
    def drifting(leads, cycle):
        return 2e-15 * 0.1 ** cycle

    short = [("zero", 0.0, [0.0] * 5)] + spur.segments()[1:]
    table, plan, first = lock_table(history=drifting, plan=short)
    found = spur.lock_figures(table, plan, first, 200e-6, 200e6, VDD, 0.0)
    # cycles 3 and 4 against 1 and 2, against Icp times 5 ps
    assert found["readings"][0]["spread"] == pytest.approx(0.198, abs=0.01)
    assert {spur.gain_name(lead) for lead in spur.LEADS} <= set(found["unsettled"])
    table, plan, first = lock_table(history=drifting)
    found = spur.lock_figures(table, plan, first, 200e-6, 200e6, VDD, 0.0)
    assert found["readings"][0]["spread"] == pytest.approx(0.0198, abs=0.005)
    assert found["unsettled"] == []


def test_lock_figures_memory_of_the_last_cycle():
    def remembering(leads, cycle):
        # 5 % of Icp times the previous cycle's lead
        return 0.05 * 200e-6 * leads[cycle - 1] if cycle else 0.0

    table, plan, first = lock_table(history=remembering)
    found = spur.lock_figures(table, plan, first, 200e-6, 200e6, VDD, 0.0)
    # held 1.05 against alternating 0.95
    assert found["held"][30e-12] == pytest.approx(1.05, abs=0.01)
    alternating = {(row["lead"], row["parity"]): row["gain"] for row in found["by_cycle"] if row["kind"] == "alternating"}
    assert all(gain == pytest.approx(0.95, abs=0.01) for gain in alternating.values())
    assert found["memory"] == pytest.approx(100 * 0.1 / 1.05, abs=0.3)
    assert found["unsettled"] == []


def test_the_detectors_alternate_cycles_are_no_memory():
    # up 2 ps late and early in turn, as the detector's own loads give
    table, plan, first = lock_table(wobble=2e-12)
    found = spur.lock_figures(table, plan, first, 200e-6, 200e6, VDD, 0.0)
    assert found["unsettled"] == []
    assert found["memory"] == pytest.approx(0.0, abs=1.0)
    for lead in spur.LEADS:
        assert found["gains"][lead] == pytest.approx(1.0, abs=0.02)
    alternating = [row["gain"] for row in found["by_cycle"] if row["kind"] == "alternating"]
    assert all(gain == pytest.approx(1.0, abs=0.02) for gain in alternating)


def test_lock_figures_overlap_window_in_both_orders():
    near = [cycle for cycle, lead in enumerate(lead for _, _, nominal in spur.segments() for lead in nominal)
            if abs(lead) <= 10e-12 and cycle > 0]
    far = next(cycle for cycle, lead in enumerate(lead for _, _, nominal in spur.segments() for lead in nominal)
               if abs(lead) == 50e-12)
    for short, wide in ((near[1], near[-2]), (near[-2], near[1])):
        widths = {short: 100e-12, wide: 150e-12, far: 300e-12}
        table, plan, first = lock_table(width=lambda cycle: widths.get(cycle, 120e-12))
        found = spur.lock_figures(table, plan, first, 200e-6, 200e6, VDD, 0.0)
        assert found["overlap_min"] == pytest.approx(100e-12, abs=1e-12)
        assert found["overlap_max"] == pytest.approx(150e-12, abs=1e-12)


def test_lock_figures_reject_a_raised_hold():
    table, plan, first = lock_table()
    table["v(pump_hold)"] = np.where(table["time"] > 20e-9, VDD, 0.0)
    with pytest.raises(MeasureError):
        spur.lock_figures(table, plan, first, 200e-6, 200e6, VDD, 0.0)


def test_lock_figures_reject_a_short_run():
    table, plan, first = lock_table()
    cut = table["time"] < table["time"][-1] - 3 * PERIOD
    with pytest.raises(MeasureError):
        spur.lock_figures({name: wave[cut] for name, wave in table.items()}, plan, first, 200e-6, 200e6, VDD, 0.0)


def test_charge_spread():
    # cycles alternate by 3 fC and the last two moved by 0.1 and 0.05 fC from those two before
    assert spur.charge_spread([1e-15, 2.0e-15, 5.0e-15, 2.1e-15, 5.05e-15], 200e-6, 5e-12) == pytest.approx(0.1)
    assert spur.charge_spread([2.1e-15, 5.05e-15, 2.0e-15, 5.0e-15], 200e-6, -5e-12) == pytest.approx(0.1)
    assert spur.charge_spread([2.0e-15, 5.0e-15, 2.0e-15, 5.2e-15], 200e-6, 10e-12) == pytest.approx(0.1)
    for charges, icp, lead in (([2e-15, 5e-15, 2e-15], 200e-6, 5e-12), ([2e-15, 5e-15, 2e-15, np.nan], 200e-6, 5e-12),
                               ([2e-15] * 4, 0.0, 5e-12), ([2e-15] * 4, 200e-6, 0.0)):
        with pytest.raises(MeasureError):
            spur.charge_spread(charges, icp, lead)


def test_pump_memory_picks_the_worst_in_both_orders():
    held = {5e-12: 1.0, -5e-12: 1.1, 30e-12: 0.9}
    assert spur.pump_memory(held, {5e-12: 1.05, -5e-12: 0.88, -30e-12: 2.0}) == pytest.approx((20.0, -5e-12))
    by_cycle = {(5e-12, 0): 1.0, (5e-12, 1): 1.2}
    assert spur.pump_memory(by_cycle, {(5e-12, 1): 1.14, (5e-12, 0): 1.03}) == (pytest.approx(5.0), (5e-12, 1))
    assert spur.pump_memory(held, {-5e-12: 0.88, 5e-12: 1.05}) == pytest.approx((20.0, -5e-12))
    assert spur.pump_memory(held, {30e-12: 0.81, 5e-12: 0.95}) == pytest.approx((10.0, 30e-12))
    assert spur.pump_memory(held, {5e-12: 0.95, 30e-12: 0.81}) == pytest.approx((10.0, 30e-12))
    with pytest.raises(MeasureError):
        spur.pump_memory(held, {50e-12: 1.0})
    with pytest.raises(MeasureError):
        spur.pump_memory({5e-12: -1.0}, {5e-12: 1.0})


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_table(CASES / "spur_garbled.txt", ["v(vp)", "v(vn)"])
    with pytest.raises(MeasureError):
        read_table(tmp_path / "lock.txt", ["v(vp)"])
    table = read_table(CASES / "spur_short.txt", ["v(osc_p)", "v(osc_n)", "v(vp)", "v(vn)"])
    with pytest.raises(MeasureError):
        spur.oscillator_figures([table, table])


def test_timing_figures_sampler_zero_sign():
    time = np.arange(0, 16e-9, 1e-12)
    trial = 2e-9 + np.arange(2) * PERIOD
    ref_clk = trial + 25e-12 + 60e-12
    div = 3.9e-9 + np.arange(2) * PERIOD
    table = {"time": time}
    table["v(xpfd.ref_clk)"] = np.max([square(time, edge, PERIOD / 2, 5e-12) for edge in ref_clk], axis=0)
    table["v(div)"] = np.max([square(time, edge, PERIOD / 2, 5e-12) for edge in div], axis=0)
    # up 440 ps after the reference, dn 460 ps after div: they rise together when div leads by 20 ps
    table["v(up)"] = np.max([square(time, edge + 440e-12, 2e-9, 5e-12) for edge in ref_clk], axis=0)
    table["v(dn)"] = np.max([square(time, edge + 460e-12, 0.2e-9, 5e-12) for edge in div], axis=0)
    found = spur.timing_figures(table, trial, VDD)
    assert found["delay"] == pytest.approx(60e-12, abs=1e-12)
    assert found["first_div"] == pytest.approx(3.9e-9, abs=1e-12)
    assert found["sampler_zero"] == pytest.approx(-20e-12, abs=1e-12)
    table["v(dn)"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        spur.timing_figures(table, trial, VDD)


def test_oscillator_deck_runs_each_split():
    setup = type("Setup", (), dict(header="header.spice", netlist="cells.spice", vdd=VDD))()
    control = spur.oscillator_deck(setup).split(".control")[1].splitlines()
    trans = [index for index, line in enumerate(control) if line.startswith("tran ")]
    assert len(trans) == len(spur.OSCILLATOR_SIGNS)
    assert control[trans[0]] == "tran 4e-12 2.8e-08 0 4e-12"
    # +split first: vp above vn by the split, then below
    assert control[trans[0] - 2:trans[0]] == ["alter @vvp[dc] = 0.9000", "alter @vvn[dc] = 0.7000"]
    assert control[trans[1] - 2:trans[1]] == ["alter @vvp[dc] = 0.7000", "alter @vvn[dc] = 0.9000"]
    assert control[trans[1] + 1] == "wrdata oscillator1.txt v(osc_p) v(osc_n) v(vp) v(vn)"
