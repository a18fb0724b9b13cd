import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import fit  # noqa: E402
from tables import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def bank(band, f16=4.9e9, slope=-1.0e-22):
    return 1 / np.sqrt(1 / f16 ** 2 + slope * (band - 16))


def test_band_frequency_follows_inverse_square():
    bands = [16, 19]
    frequencies = [bank(16), bank(19)]
    assert fit.band_frequency(25, bands, frequencies) == pytest.approx(bank(25), rel=1e-9)
    assert fit.band_frequency(3, bands, frequencies) == pytest.approx(bank(3), rel=1e-9)


def test_next_band_moves_towards_the_target():
    # one band: 23 MHz a band, up when the frequency is low, down when it is high
    assert fit.next_band({16: 4.931e9}, 5.0e9) == 19
    assert fit.next_band({16: 5.069e9}, 5.0e9) == 13
    tried = {16: bank(16), 19: bank(19)}
    target = bank(22)
    assert fit.next_band(tried, target) == 22
    assert fit.next_band(tried, bank(40)) == 31


def runs_for(f0=5.0e9, kdac=40e6, kdac2=-20e6, kvp=200e6, kcm=30e6, vdac0=0.67, vcm0=0.79):
    def run(vdac, diff=0.0, common=vcm0):
        volts = vdac - vdac0
        return dict(f=f0 + kdac * volts + kdac2 * volts ** 2 + kvp * diff + kcm * (common - vcm0), vdac=vdac,
                    diff=diff, common=common)

    # the up and down runs sit symmetrically about the reference point
    return (run(vdac0 - 0.17, diff=0.003), run(vdac0 + 0.17, diff=-0.002, common=vcm0 + 0.001),
            run(vdac0, diff=0.057, common=vcm0 + 0.002), run(vdac0, diff=-0.057, common=vcm0 - 0.002),
            run(vdac0, 0.002, vcm0 + 0.05))


def test_oscillator_gains_known_answer():
    gains = fit.oscillator_gains(*runs_for())
    assert gains["kvp"] == pytest.approx(200e6, rel=1e-6)
    assert gains["kcm"] == pytest.approx(30e6, rel=1e-6)
    assert gains["kdac"] == pytest.approx(40e6, rel=1e-6)
    assert gains["kdac2"] == pytest.approx(-20e6, rel=1e-5)
    assert gains["f0"] == pytest.approx(5.0e9, rel=1e-9)
    assert gains["vdac0"] == pytest.approx(0.67)
    assert gains["vcm0"] == pytest.approx(0.79)
    doubled = fit.oscillator_gains(*runs_for(kvp=400e6))
    assert doubled["kvp"] == pytest.approx(400e6, rel=1e-6)


def test_oscillator_gains_reject_a_wrong_sign_or_a_dead_input():
    with pytest.raises(MeasureError):
        fit.oscillator_gains(*runs_for(kvp=-200e6))
    low, high, up, down, common = runs_for()
    with pytest.raises(MeasureError):
        fit.oscillator_gains(low, high, dict(up, diff=down["diff"] + 1e-3), down, common)
    with pytest.raises(MeasureError):
        fit.oscillator_gains(high, low, up, down, common)
    with pytest.raises(MeasureError):
        fit.oscillator_gains(low, high, up, down, dict(common, common=0.79))
    # the gains follow the measured vp - vn, so naming the runs the other way round changes nothing
    assert fit.oscillator_gains(low, high, down, up, common)["kvp"] == pytest.approx(200e6, rel=1e-6)


def test_opposite_sense_known_answer_and_a_swapped_side():
    vp, vn = fit.side_slopes(fit.oscillator_gains(*runs_for()))
    # kvp 200 MHz/V and kcm 30 MHz/V: vp tunes by 215 MHz/V, vn by -185 MHz/V
    assert vp == pytest.approx(215e6, rel=1e-6)
    assert vn == pytest.approx(-185e6, rel=1e-6)
    assert fit.opposite_sense_pct(vp, vn) == pytest.approx(100 * 185 / 215, rel=1e-6)
    # the sides named the other way round give another figure
    assert fit.opposite_sense_pct(-vn, -vp) == pytest.approx(100 * 215 / 185, rel=1e-6)
    # vn tuning with vp reads below zero, half the slope reads half
    assert fit.opposite_sense_pct(215e6, 100e6) < 0
    assert fit.opposite_sense_pct(200e6, -100e6) == pytest.approx(50.0)


def test_opposite_sense_rejects_a_dead_or_missing_slope():
    with pytest.raises(MeasureError):
        fit.opposite_sense_pct(0.0, -185e6)
    with pytest.raises(MeasureError):
        fit.opposite_sense_pct(float("nan"), -185e6)
    with pytest.raises(MeasureError):
        fit.opposite_sense_pct(215e6, None)


def test_code_for_known_answer():
    vdac = 0.32 + 0.00068 * np.arange(1024)
    gains = dict(f0=5.0e9, kdac=44e6, kdac2=0.0, vdac0=float(vdac[512]))
    assert fit.code_for(gains, vdac, 5.0e9 + 44e6 * 0.00068 * 100) == 612
    assert fit.code_for(gains, vdac, 5.0e9 - 44e6 * 0.00068 * 100) == 412


def test_carry_steps_smallest_and_largest_in_both_orders():
    table = {code: 0.001 * code + (0.0005 if code >= 512 else 0) - (0.0003 if code >= 256 else 0) for code in range(1024)}
    low, high = fit.carry_steps(table)
    lsb = (table[1023] - table[0]) / 1023
    assert low == pytest.approx(0.7e-3 / lsb)
    assert high == pytest.approx(1.5e-3 / lsb)
    assert fit.carry_codes()[0] == 0 and fit.carry_codes()[-1] == 1023


def test_filter_values_known_answer():
    resistance, capacitance = 5.6e3, 1.8e-12
    omega = 2 * np.pi * fit.FILTER_AC
    impedance = 2 * resistance / (1 + 1j * omega * resistance * capacitance)
    found = fit.filter_values(2 * resistance * fit.FILTER_TEST, impedance)
    assert found == pytest.approx((resistance, capacitance), rel=1e-9)
    with pytest.raises(MeasureError):
        fit.filter_values(-2 * resistance * fit.FILTER_TEST, impedance)


def logistic(volts, half, soft, current=200e-6):
    return current * (1 + np.exp(-half / soft)) / (1 + np.exp((volts - half) / soft))


def test_compliance_known_answer_and_no_fall():
    volts = np.linspace(-0.2, 0.9, 500)
    half, soft = fit.compliance(volts, logistic(volts, 0.6, 0.05))
    assert half == pytest.approx(0.6, abs=0.01)
    assert soft == pytest.approx(0.05, rel=0.1)
    # a dn path pushes towards negative volts, so its samples are mirrored
    half, _ = fit.compliance(volts, -logistic(volts, 0.45, 0.08))
    assert half == pytest.approx(0.45, abs=0.01)
    with pytest.raises(MeasureError):
        fit.compliance(volts, np.full(volts.size, 200e-6))


def test_plan_edges_drop_one_reference_and_one_divided_edge():
    period = 6.4e-9
    plan = fit.lead_plan(60e-12, period)
    ref_edges, div_edges = fit.plan_edges(plan, period, 2e-9)
    assert len(ref_edges) == len(plan) - 1
    assert len(div_edges) == len(plan) - 1
    first_dn = [kind for _, kind in plan].index("dn")
    assert not np.any(np.isclose(ref_edges, 2e-9 + first_dn * period, rtol=0, atol=1e-12))
    first_up = [kind for _, kind in plan].index("up")
    assert not np.any(np.isclose(div_edges, 2e-9 + (first_up + 1) * period - fit.FULL_GAP, rtol=0, atol=1e-12))
    assert np.all(np.diff(div_edges) > period / 2)


def test_cycle_charge_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time > 2e-9) & (time < 2.05e-9), 200e-6, 0.0)
    assert fit.cycle_charge(time, current, 0, 6e-9) == pytest.approx(200e-6 * 50e-12, rel=0.05)
    with pytest.raises(MeasureError):
        fit.cycle_charge(time, current, 20e-9, 30e-9)


def test_zero_crossing_and_its_sign():
    leads = 60e-12 + np.array([50, -50, 30, -30, 10, -10, 5, -5, 4, -4, 1.5, -1.5]) * 1e-12
    charges = 200e-6 * (leads - 62e-12)
    assert fit.zero_crossing(leads, charges, 60e-12) == pytest.approx(62e-12)
    with pytest.raises(MeasureError):
        fit.zero_crossing(leads, -charges, 60e-12)
    with pytest.raises(MeasureError):
        fit.zero_crossing(leads, charges, 0.0)


def test_decision_zero_known_answer_and_bad_orders():
    leads = np.array([64, 56, 62, 58]) * 1e-12
    zero, step = fit.decision_zero(leads, np.array([True, False, True, False]))
    assert zero == pytest.approx(60e-12)
    assert step == pytest.approx(4e-12)
    with pytest.raises(MeasureError):
        fit.decision_zero(leads, np.array([False, True, False, True]))
    with pytest.raises(MeasureError):
        fit.decision_zero(leads, np.array([True, True, True, True]))
    with pytest.raises(MeasureError):
        fit.decision_zero(leads, np.array([True, False, False, True]))


def test_current_at_zero_known_answer():
    volts = np.linspace(-0.1, 0.4, 50)
    assert fit.current_at_zero(volts, 210e-6 - 30e-6 * volts) == pytest.approx(210e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        fit.current_at_zero(volts + 0.7, 210e-6 - 30e-6 * volts)
    # two samples within 0.25 V: the line runs through the five nearest, in either order
    starting = np.array([0.18, 0.24, 0.30, 0.34, 0.37, 0.5, 0.7])
    assert fit.current_at_zero(starting, 210e-6 - 30e-6 * starting) == pytest.approx(210e-6, rel=1e-6)
    assert fit.current_at_zero(starting[::-1], 210e-6 - 30e-6 * starting[::-1]) == pytest.approx(210e-6, rel=1e-6)
    assert fit.current_at_zero(-starting, -210e-6 - 30e-6 * starting) == pytest.approx(-210e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        fit.current_at_zero(starting[:2], 210e-6 - 30e-6 * starting[:2])
    with pytest.raises(MeasureError):
        fit.current_at_zero(starting + 0.1, 210e-6 - 30e-6 * starting)


def pulse_table(vdd=1.2):
    time = np.linspace(0, 40e-9, 40001)
    up = np.where((time > 5e-9) & (time < 11e-9), vdd, 0.0)
    dn = np.where((time > 20e-9) & (time < 26e-9), vdd, 0.0)
    vp = 0.8 + np.clip(time - 5e-9, 0, 6e-9) * 0.05e9 - np.clip(time - 20e-9, 0, 6e-9) * 0.1e9
    vn = np.full(time.size, 0.8)
    current = np.where(up > 0, 200e-6, 0.0) - np.where(dn > 0, 180e-6, 0.0)
    return time, dict(time=time, up=up, dn=dn, vp=vp, vn=vn, current=current)


def test_lone_samples_take_each_long_pulse_alone():
    time, signals = pulse_table()
    table = {"v(vp)": signals["vp"], "v(vn)": signals["vn"]}
    volts, current = fit.lone_samples(time, signals["up"], signals["dn"], table, signals["current"], 1.2)
    assert current == pytest.approx(np.full(current.size, 200e-6), rel=1e-9)
    assert volts.min() >= fit.LONE_SETTLE * 0.05e9 - 1e-9
    volts, current = fit.lone_samples(time, signals["dn"], signals["up"], table, signals["current"], 1.2)
    assert current == pytest.approx(np.full(current.size, -180e-6), rel=1e-9)
    with pytest.raises(MeasureError):
        fit.lone_samples(time, signals["up"], signals["dn"], table, signals["current"], 1.2, least=7e-9)


def test_lone_samples_average_out_point_to_point_ringing():
    time = np.arange(0, 40e-9, 50e-12)
    up = np.where((time > 5e-9) & (time < 11e-9), 1.2, 0.0)
    dn = np.zeros(time.size)
    # trapezoidal ringing: the current alternates about its mean from one time point to the next
    ringing = 60e-6 * (-1.0) ** np.arange(time.size)
    current = np.where(up > 0, 200e-6 + ringing, 0.0)
    table = {"v(vp)": 0.8 + np.clip(time - 5e-9, 0, 6e-9) * 0.05e9, "v(vn)": np.full(time.size, 0.8)}
    volts, found = fit.lone_samples(time, up, dn, table, current, 1.2)
    assert np.all(np.abs(found - 200e-6) < 2e-6)
    assert volts.size == pytest.approx((6e-9 - fit.LONE_SETTLE - 0.1e-9) / fit.LONE_BIN, abs=2)
    assert np.all(np.diff(volts) > 0)


def test_aid_ramps_against_each_stretch():
    period = 6.4e-9
    plan = fit.lead_plan(60e-12, period)
    points = fit.aid_points(plan, period, 2e-9)
    times = np.array([time for time, _ in points])
    amperes = np.array([value for _, value in points])
    assert np.all(np.diff(times) >= 0)
    kinds = [kind for _, kind in plan]
    first_dn, first_up = kinds.index("dn"), kinds.index("up")

    def at(time):
        return float(np.interp(time, times, amperes))

    # nothing during the small leads, down to -AID over the dn cycles, up to +AID at the end
    assert at(2e-9 + (first_dn - 0.5) * period) == 0
    assert at(2e-9 + first_up * period) == pytest.approx(-fit.AID_CURRENT)
    assert at(2e-9 + (first_up + 0.5) * period) == 0
    assert at(2e-9 + len(plan) * period) == pytest.approx(fit.AID_CURRENT)
    with pytest.raises(ValueError):
        fit.aid_points([(0.0, "settle"), (6.3e-9, "up"), (1.2e-9, "dn")], period, 2e-9)


def test_blocks_deck_aids_into_vp(monkeypatch, tmp_path):
    for name, value in dict(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", SIGNOFF_VDD="1.2",
                            SIGNOFF_TEMP="27").items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_FREF", raising=False)
    setup = fit.Setup()
    period = 1 / setup.fref
    plan = fit.lead_plan(60e-12, period)
    ref_edges, div_edges = fit.plan_edges(plan, period, fit.BLOCK_START)
    deck = fit.blocks_deck(setup, ref_edges, div_edges, ref_edges[-1] + period,
                           fit.aid_points(plan, period, fit.BLOCK_START))
    line = next(line for line in deck.splitlines() if line.startswith("iaid"))
    # a positive current leaves vn and enters vp, the way up pushes
    assert line.split()[1:3] == ["vn", "vp"]
    assert line.rstrip(")").split()[-1] == f"{fit.AID_CURRENT:.6g}"


def test_compliance_reads_a_reversed_current_as_below_zero():
    volts = np.linspace(0.0, 0.9, 400)
    current = logistic(volts, 0.7, 0.02) - 60e-6 * (volts > 0.75)
    half, soft = fit.compliance(volts, current)
    assert half == pytest.approx(0.7, abs=0.005)
    assert soft == pytest.approx(0.02, rel=0.25)
    # a dn path's current is negative
    assert fit.compliance(volts, -current) == pytest.approx((half, soft))


def test_bb_delay_known_answer():
    time = np.linspace(0, 20e-9, 20001)
    div = np.where((time % 6.4e-9) < 3.2e-9, 1.2, 0.0)
    even = np.where(time > 3.2e-9 + 80e-12, 1.2, 0.0)
    odd = np.where(time > 9.6e-9 + 120e-12, 1.2, 0.0)
    table = {"v(div)": div, "v(bb_even)": even, "v(bb_odd)": odd}
    assert fit.bb_delay(time, table, 1.2) == pytest.approx(100e-12, abs=2e-12)
    table["v(bb_odd)"] = np.zeros(time.size)
    table["v(bb_even)"] = np.zeros(time.size)
    with pytest.raises(MeasureError):
        fit.bb_delay(time, table, 1.2)


def test_setup_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(fit.ngrun.SimulationError):
        fit.Setup()


def test_setup_reads_the_reference(monkeypatch, tmp_path):
    values = dict(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", SIGNOFF_VDD="1.2",
                  SIGNOFF_TEMP="27")
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_FREF", raising=False)
    assert fit.Setup().fref == 156.25e6
    monkeypatch.setenv("SIGNOFF_FREF", "152340000.0")
    assert fit.Setup().f_out == pytest.approx(32 * 152.34e6)
    monkeypatch.setenv("SIGNOFF_FREF", "1.5234e9")
    with pytest.raises(fit.ngrun.SimulationError):
        fit.Setup()


def test_oscillator_deck_sets_each_run_by_its_sources():
    from types import SimpleNamespace
    setup = SimpleNamespace(header="header.spice", netlist="netlist.spice", vdd=1.2)
    runs = [dict(band=19, code=256), dict(band=6, code=512, i_diff=-5e-6, i_cm=2e-6)]
    control = fit.oscillator_deck(setup, runs, 20e-9, "fit_x").split(".control")[1].splitlines()
    assert "reset" not in control and not any(line.startswith("alterparam") for line in control)
    trans = [index for index, line in enumerate(control) if line.startswith("tran ")]
    assert len(trans) == 2
    assert control[trans[0]] == "tran 4e-12 2e-08 0 4e-12"
    first, second = control[:trans[0]], control[trans[0]:trans[1]]
    # band 19 is 10011, band 6 is 00110, bit 0 first
    assert [line.split("= ")[1] for line in first if line.startswith("alter @vband")] == ["1.2", "1.2", "0.0", "0.0", "1.2"]
    assert [line.split("= ")[1] for line in second if line.startswith("alter @vband")] == ["0.0", "1.2", "1.2", "0.0", "0.0"]
    assert "alter @vcode[dc] = 256" in first and "alter @idiff[dc] = 0" in first
    assert "alter @idiff[dc] = -5e-06" in second and "alter @icm[dc] = 2e-06" in second
    # each run writes its own table with every vector the reading needs
    assert control[trans[0] + 1] == "wrdata fit_x_0.txt " + " ".join(fit.OSC_VECTORS)
    assert control[trans[1] + 1] == "wrdata fit_x_1.txt " + " ".join(fit.OSC_VECTORS)


def settling_wave(stop, offset=3e-3, constant=3e-9, f_end=5.0e9, step=1e-12, diff=0.0, kvp=200e6):
    """A tank whose frequency starts offset above its end and settles with the constant, with vp - vn
    at diff moving the end frequency by kvp."""
    time = np.arange(0, stop, step)
    rate = (f_end + kvp * diff) * (1 + offset * np.exp(-time / constant))
    wave = np.sin(2 * np.pi * np.cumsum(rate) * step + 0.3)
    half = np.full(time.size, diff / 2)
    return {"time": time, "v(osc_p)": 1.2 + 0.2 * wave, "v(osc_n)": 1.2 - 0.2 * wave, "v(vdac)": np.full(time.size, 0.7),
            "v(vp)": 0.8 + half, "v(vn)": 0.8 - half}


def test_settled_frequency_fails_early_and_passes_late():
    early = settling_wave(8e-9)
    with pytest.raises(MeasureError, match="not settled"):
        fit.settled_frequency(early["time"], early["v(osc_p)"] - early["v(osc_n)"])
    late = settling_wave(40e-9)
    reading = fit.settled_frequency(late["time"], late["v(osc_p)"] - late["v(osc_n)"])
    # 3e-3 exp(-38.4 / 3) is 8e-9, and the last window ends at the run's end
    assert reading["f"] == pytest.approx(5.0e9, rel=2e-6)
    assert reading["moved"] < fit.OSC_SETTLED
    assert late["time"][-1] - reading["stop"] < 0.2e-9
    assert reading["stop"] - reading["start"] == pytest.approx(fit.OSC_WINDOW / 5.0e9, rel=1e-4)


def test_settled_frequency_looser_bound_for_the_band_probes():
    # at 10 ns the windows move by about 1e-4, inside the probes' bound and outside the gains'
    wave = settling_wave(10e-9)
    osc = wave["v(osc_p)"] - wave["v(osc_n)"]
    with pytest.raises(MeasureError):
        fit.settled_frequency(wave["time"], osc)
    assert fit.settled_frequency(wave["time"], osc, bound=fit.PROBE_SETTLED)["f"] == pytest.approx(5.0e9, rel=1e-3)


def test_settled_frequency_of_a_short_or_dead_run_fails():
    short = settling_wave(4e-9)
    with pytest.raises(MeasureError, match="edges"):
        fit.settled_frequency(short["time"], short["v(osc_p)"] - short["v(osc_n)"])
    with pytest.raises(MeasureError):
        fit.settled_frequency(short["time"], np.zeros(short["time"].size))


def test_settled_readings_give_kvp_and_catch_a_doubled_one():
    def read(kvp):
        up, down = (fit.oscillator_reading(settling_wave(40e-9, diff=diff, kvp=kvp)) for diff in (0.057, -0.057))
        return (up["f"] - down["f"]) / (up["diff"] - down["diff"])

    assert read(200e6) == pytest.approx(200e6, rel=1e-3)
    assert read(400e6) == pytest.approx(400e6, rel=1e-3)
    assert read(400e6) != pytest.approx(200e6, rel=0.2)


def test_measure_oscillator_fails_on_a_missing_or_garbled_run(monkeypatch, tmp_path):
    from types import SimpleNamespace
    setup = SimpleNamespace(header="header.spice", netlist="netlist.spice", vdd=1.2, folder=tmp_path)
    wave = settling_wave(40e-9, step=4e-12)
    names = ["time", *fit.OSC_VECTORS]

    def fake_run(text, folder, name):
        rows = np.column_stack([wave[column] for column in names])
        np.savetxt(folder / f"{name}_0.txt", rows, header=" ".join(names), comments="")
        return "", 1.0

    monkeypatch.setattr(fit.ngrun, "run", fake_run)
    runs = [dict(band=18, code=512), dict(band=18, code=256)]
    with pytest.raises(MeasureError, match="fit_band18_1"):
        fit.measure_oscillator(setup, runs, "band18")
    (reading,), cpu = fit.measure_oscillator(setup, runs[:1], "band18")
    assert reading["f"] == pytest.approx(5.0e9, rel=1e-5) and cpu == 1.0
    text = (tmp_path / "fit_band18_0.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "fit_band18_0.txt").write_text("\n".join(text))
    monkeypatch.setattr(fit.ngrun, "run", lambda text, folder, name: ("", 1.0))
    with pytest.raises(MeasureError, match="not a number"):
        fit.measure_oscillator(setup, runs[:1], "band18")
