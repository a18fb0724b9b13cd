import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit  # noqa: E402
import ngrun  # noqa: E402
import stimulus  # noqa: E402
from tables import MeasureError, average, crossings, read_table  # noqa: E402

F_REF = stimulus.F_REF
T_REF = 1 / F_REF
F_OUT = 32 * F_REF
CODE = 512
BAND_START = 16
BAND_STEP_HZ = 23e6
LOCK_CYCLES = 20
DIV_AFTER = 8
MEAN_CYCLES = 8
HOLDOVER_VECTORS = ["v(ref_in)", "v(xpfd.ref_clk)", "v(div)", "v(clk_logic)", "v(bb_even)", "v(bb_odd)", "v(vp)",
                    "v(vn)", "v(vdac)", "v(pump_hold)"]
HOLD_START = 100e-9
HOLD_STOP = 2e-6
SEARCH_SPLIT = 5
LEAD_TOLERANCE = 1e-12
DIFFERENCE_STEP = 0.04
COMMON_STEP = 0.025
DAC_STEP = 0.02
FIT_FIRST = 10
FIT_CYCLES = 20
FIT_STOP = 7e-9


class Setup(fit.Setup):
    def __init__(self):
        super().__init__()
        self.cpu = 0.0

    def run(self, text, name, minutes=20):
        log, cpu = ngrun.run(text, self.folder, name, minutes)
        self.cpu += cpu
        return log


# measurements

def sampler_zero(leads, decisions):
    """Lead at which the decisions change from dn first (0) to up first (1).

    The decisions, sorted by lead, must change exactly once; a sampler that decides up at the
    smaller leads or changes more than once has no single zero."""
    leads, decisions = np.asarray(leads, float), np.asarray(decisions, int)
    if leads.size != decisions.size or leads.size < 2:
        raise MeasureError("the search needs two or more leads, each with a decision")
    order = np.argsort(leads)
    leads, decisions = leads[order], decisions[order]
    changes = np.nonzero(np.diff(decisions))[0]
    if changes.size != 1:
        raise MeasureError(f"the decisions change {changes.size} times over the search, once expected")
    index = changes[0]
    if decisions[index] != 0:
        raise MeasureError("the sampler decides up first at the smaller leads")
    return float((leads[index] + leads[index + 1]) / 2)


def frequency_error(time, terms, lock, gains, start, stop):
    """Largest absolute frequency error in ppm of F_OUT from start to stop, with its time.

    terms and lock map each control name to its waveform and its value in lock, gains to its
    oscillator gain in Hz/V."""
    time = np.asarray(time, float)
    if set(terms) != set(lock) or set(terms) != set(gains):
        raise MeasureError("every control needs a waveform, a lock value and a gain")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    error = np.zeros_like(grid)
    for name, wave in terms.items():
        error += gains[name] * (np.interp(grid, time, wave) - lock[name])
    ppm = error / F_OUT * 1e6
    worst = int(np.argmax(np.abs(ppm)))
    return float(abs(ppm[worst])), float(grid[worst])


# decks

def preamble(setup, title):
    # 1 Tohm from every node to ground, without which the still oscillator's vdac_low stopped the fast
    # corner with a time step too small
    return "\n".join([title, f".include {setup.header}", f".include {setup.netlist}",
                      ".option method=trap rshunt=1e12 klu", f"vdd vdd 0 {setup.vdd}"])


def finish(lines, control):
    return "\n".join([*lines, ".control", "set num_threads=1", *control, ".endc", ".end"]) + "\n"


def level_sources(name, value, width, vdd):
    """Static logic levels behind a kit buffer each, as the logic drives them; name0 is the lsb."""
    lines = []
    for index in range(width):
        lines.append(f"v{name}{index} {name}{index}_src 0 {vdd * ((value >> index) & 1)}")
        lines.append(f"x{name}{index}_buf {name}{index} {name}{index}_src vdd 0 sg13g2_buf_1")
    return lines


def diode_load(pin):
    # stands for the receiving block's own mirror input
    return f"x{pin}_load {pin} {pin} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"


def bias_block():
    return "xbias bias_ok i_osc i_div i_buf i_cp i_amp vcm vref_lo vref_hi vdd 0 bias"


def dac_block():
    return "xdac dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vref_lo vref_hi vdac vdd 0 dac"


def clock_source(setup, stop):
    """Twice the reference into the tspc stage that makes div, as the third stage drives it in the
    IP; the clock stops low at stop."""
    half = T_REF / 4
    points, time = ["0 0"], half
    while time + 2 * half <= stop:
        points += [f"{time:.9e} 0", f"{time + stimulus.EDGE:.9e} {setup.vdd:g}",
                   f"{time + half:.9e} {setup.vdd:g}", f"{time + half + stimulus.EDGE:.9e} 0"]
        time += 2 * half
    return [f"vclock clock_src 0 pwl({' '.join(points)})", f"rclock clock_src clock {stimulus.SOURCE_OHMS}"]


def core_lines(setup, ref_edges, clock_stop):
    """Bias, reference, div and clk_logic from tspc stages, pfd, sampler, pump (hold from a kit
    buffer) and filter."""
    lines = [bias_block(), diode_load("i_osc"), diode_load("i_div"), diode_load("i_buf")]
    lines += stimulus.reference_source(ref_edges, setup.vdd)
    lines += clock_source(setup, clock_stop)
    lines += [
        "xt4 clock div vdd 0 tspc",
        "xt5 div clk_logic vdd 0 tspc",
        "xpfd ref_in div ref up upb dn dnb ref_missing pump_hold vdd 0 pfd",
        "xsmp up dn ref div clk_logic bb_even bb_odd ref_tick vdd 0 sampler",
        "xcp up upb dn dnb pump_hold hold vp vn i_cp vdd 0 chargepump",
        "xpf vp vn vcm i_amp vdd 0 propfilter",
        # the logic's inputs: flops and about 100 um of wire each
        "cw_clk_logic clk_logic 0 20f",
        "cw_bb_even bb_even 0 5f",
        "cw_bb_odd bb_odd 0 5f",
        "cw_ref_tick ref_tick 0 5f",
        "cw_ref_missing ref_missing 0 5f",
        # both tspc stages start with div and clk_logic low, so div rises on the clock's first edge
        ".ic v(xt4.qb)=0 v(xt5.qb)=0",
    ]
    return lines


def hold_lines(setup, level):
    return [f"vhold hold_src 0 {level * setup.vdd}", "xhold_buf hold hold_src vdd 0 sg13g2_buf_1"]


def loop_deck(setup, title, ref_edges, clock_stop, stop, hold, table, vectors, largest_step):
    """The core with the pump held or released, the dac at its code and the oscillator still (its
    tail unbiased), which loads vp, vn and vdac with its varactors."""
    lines = [preamble(setup, title), *core_lines(setup, ref_edges, clock_stop), *hold_lines(setup, hold), dac_block(),
             "xosc osc_p osc_n band4 band3 band2 band1 band0 vp vn vdac tail_off vdd 0 oscillator",
             "vtail_off tail_off 0 0"]
    # the band does not reach vp, vn or vdac while the tank is still
    lines += level_sources("band", BAND_START, 5, setup.vdd)
    lines += level_sources("dac", CODE, 10, setup.vdd)
    lines.append(f".save {' '.join(vectors)}")
    control = ["set wr_singlescale", "set wr_vecnames", f"tran 10p {stop:.6e} 0 {largest_step:.3e}", "rusage all",
               f"wrdata {table} {' '.join(vectors)}"]
    return finish(lines, control)


def cycle_decisions(time, ref_clk, div, clk_logic, bb_even, bb_odd, level):
    """(lead, decision) for each reference edge paired with a divided edge. The decision of a cycle
    is loaded on the falling edge of div into bb_even while clk_logic is low and into bb_odd while
    it is high; it is read a quarter period later. 1 means up came first."""
    ref_edges = crossings(time, ref_clk, level)
    div_rising = crossings(time, div, level)
    div_falling = crossings(time, div, level, rising=False)
    results = []
    for t_ref in ref_edges:
        if div_rising.size == 0:
            break
        t_div = div_rising[np.argmin(np.abs(div_rising - t_ref))]
        if abs(t_div - t_ref) >= T_REF / 2:
            continue
        later = div_falling[div_falling > t_div]
        if later.size == 0 or later[0] + T_REF / 4 > time[-1]:
            continue
        odd = np.interp(later[0], time, clk_logic) > level
        output = bb_odd if odd else bb_even
        results.append((float(t_div - t_ref), int(np.interp(later[0] + T_REF / 4, time, output) > level)))
    return results


def search_run(setup, offsets, name, hold, repeat=1):
    """Reference edges offset from the clock's edges (positive: earlier), each offset for repeat
    cycles; returns (offset, internal lead, decision) of the last cycle of each. A first cycle only
    starts the pfd."""
    applied = [float(np.mean(offsets))] + [offset for offset in offsets for _ in range(repeat)]
    edges = np.array([T_REF / 4 + index * T_REF - offset for index, offset in enumerate(applied)])
    stop = edges[-1] + 1.1 * T_REF
    vectors = ["v(xpfd.ref_clk)", "v(div)", "v(clk_logic)", "v(bb_even)", "v(bb_odd)"]
    setup.run(loop_deck(setup, "holdover: sampler zero search", edges, stop, stop, hold, f"{name}.txt", vectors, 100e-12),
              name)
    table = read_table(setup.folder / f"{name}.txt", vectors)
    found = cycle_decisions(table["time"], table["v(xpfd.ref_clk)"], table["v(div)"], table["v(clk_logic)"],
                            table["v(bb_even)"], table["v(bb_odd)"], setup.vdd / 2)
    if len(found) != len(applied):
        raise MeasureError(f"{name}: {len(found)} decided cycles for {len(applied)} reference edges")
    return [(offset, *found[1 + (index + 1) * repeat - 1]) for index, offset in enumerate(offsets)]


def interleaved(values):
    """Outermost first, alternating ends, so no decision follows its neighbour."""
    values = list(values)
    order = []
    while values:
        order.append(values.pop(0))
        if values:
            order.append(values.pop())
    return order


def bracket(cycles):
    """The two cycles on either side of the sampler's zero: (offset, lead) each."""
    cycles = sorted(cycles, key=lambda cycle: cycle[1])
    _, leads, decisions = zip(*cycles)
    middle = sampler_zero(leads, decisions)
    below = max((cycle for cycle in cycles if cycle[1] < middle), key=lambda cycle: cycle[1])
    above = min((cycle for cycle in cycles if cycle[1] > middle), key=lambda cycle: cycle[1])
    return below[:2], above[:2]


def find_zero(setup):
    """Coarse offsets 50 ps apart, then four between the two that bracket the zero, twice, which
    leaves it within 2 ps. div's edge moves by a few ps with the lead (the pfd's and sampler's clock
    loads), so each cycle's own internal lead is used and the offsets are interpolated. The pump is
    held in the coarse run, where it would be driven to its limits, and released in the fine runs,
    because its steering gates load up and dn differently in hold and move the zero by about 1 ps."""
    cycles = search_run(setup, interleaved(np.arange(-450e-12, 50.1e-12, 50e-12)), "search_coarse", 1)
    # in the last stage each lead runs three cycles and the third is read, so it follows cycles at its
    # own lead as in lock (the lead moves by about 1 ps with the lead of the cycle before) and the
    # cycles read alternate in the parity of clk_logic
    for stage, repeat in (("search_middle", 1), ("search_fine", 3)):
        (offset_low, lead_low), (offset_high, lead_high) = bracket(cycles)
        wanted = lead_low + (lead_high - lead_low) * np.arange(1, SEARCH_SPLIT) / SEARCH_SPLIT
        offsets = np.interp(wanted, [lead_low, lead_high], [offset_low, offset_high])
        cycles += search_run(setup, interleaved(offsets), stage, 0, repeat)
    _, leads, decisions = zip(*cycles)
    return sampler_zero(leads, decisions), cycles


def holdover_run(setup, zero, cycles):
    """Lock at the zero, then the reference stops. The source offset comes from the mean delay of
    the cycles of the last search stage, whose cycles take div's edges of both parities of clk_logic.
    Returns the table."""
    near = [offset - lead for offset, lead, _ in cycles[-(SEARCH_SPLIT - 1):]]
    offset = zero + float(np.mean(near))
    edges = np.array([T_REF / 4 + index * T_REF - offset for index in range(LOCK_CYCLES)])
    # div runs on past the pump's hold, then stops
    clock_stop = edges[-1] + DIV_AFTER * T_REF
    stop = edges[-1] + HOLD_STOP + 20e-9
    setup.run(loop_deck(setup, "holdover: pfd, sampler, pump, filter and dac from the sampler's zero", edges,
                        clock_stop, stop, 0, "holdover.txt", HOLDOVER_VECTORS, 2e-9), "holdover", minutes=40)
    return read_table(setup.folder / "holdover.txt", HOLDOVER_VECTORS)


# oscillator gains

def fit_deck(setup, band, runs, first=FIT_FIRST, cycles=FIT_CYCLES, stop=FIT_STOP):
    """The transistor oscillator loaded as in the loop (divider, enabled output buffer, bias block);
    vp, vn and vdac come through resistors from the run's levels, one transient per run."""
    lines = [preamble(setup, f"holdover: oscillator gains, band {band}"), bias_block(),
             diode_load("i_cp"), diode_load("i_amp")]
    lines += level_sources("band", band, 5, setup.vdd)
    lines += [".param vp_set=0.8 vn_set=0.8 vdac_set=0.7",
              "vvp vp_src 0 {vp_set}", "vvn vn_src 0 {vn_set}", "vvdac vdac_src 0 {vdac_set}",
              "xrvp vp_src vp 0 rppd w=1u l=10u b=0",
              "xrvn vn_src vn 0 rppd w=1u l=10u b=0",
              "xrvdac vdac_src vdac 0 rppd w=1u l=10u b=0",
              "xosc osc_p osc_n band4 band3 band2 band1 band0 vp vn vdac i_osc vdd 0 oscillator",
              "xdiv osc_p osc_n d2_p d2_n i_div vdd 0 cml_div2",
              "xc2c d2_p d2_n d2 vdd 0 cml2cmos",
              "xt1 d2 q1 vdd 0 tspc",
              "cload_q1 q1 0 5f",
              "xbuf osc_p osc_n en clk_out_p clk_out_n i_buf vdd 0 outbuf",
              "cload_p clk_out_p 0 80f",
              "cload_n clk_out_n 0 80f",
              f"ven en_src 0 {setup.vdd}",
              "xen_buf en en_src vdd 0 sg13g2_buf_1",
              ".ic v(osc_p)=1.3 v(osc_n)=1.1",
              fit.divider_start(setup.vdd),
              ".save v(osc_p) v(osc_n)"]
    control = []
    for index, run in enumerate(runs):
        control += [f"alterparam vp_set={run['vp']:.6f}", f"alterparam vn_set={run['vn']:.6f}",
                    f"alterparam vdac_set={run['vdac']:.6f}", "reset", f"tran 4p {stop:.3e} 0 4p", "let osc = v(osc_p) - v(osc_n)",
                    f"meas tran start{index} when osc=0 rise={first}",
                    f"meas tran stop{index} when osc=0 rise={first + cycles}"]
    return finish(lines, control)


def measure_frequencies(setup, band, runs, name, first=FIT_FIRST, cycles=FIT_CYCLES, stop=FIT_STOP):
    log = setup.run(fit_deck(setup, band, runs, first, cycles, stop), name)
    names = [f"{kind}{index}" for index in range(len(runs)) for kind in ("start", "stop")]
    values = ngrun.measures(log, names)
    return [cycles / (values[f"stop{index}"] - values[f"start{index}"]) for index in range(len(runs))]


def design_runs(common, vdac):
    """A half fraction of the three steps (difference, common mode, vdac), so four runs give the
    three gains and the centre frequency."""
    signs = [(1, 1, 1), (1, -1, -1), (-1, 1, -1), (-1, -1, 1)]
    runs = []
    for difference, shift, dac in signs:
        middle = common + shift * COMMON_STEP
        runs.append(dict(vp=middle + difference * DIFFERENCE_STEP / 2, vn=middle - difference * DIFFERENCE_STEP / 2,
                         vdac=vdac + dac * DAC_STEP, signs=(difference, shift, dac)))
    return runs


def solve_gains(runs, frequencies):
    """Centre frequency and Kvp, Kcm, Kdac in Hz/V from the half-fraction runs."""
    if len(runs) != 4 or len(frequencies) != 4:
        raise MeasureError("the gains need exactly four runs")
    matrix = np.array([[1.0, sign[0] * DIFFERENCE_STEP, sign[1] * COMMON_STEP, sign[2] * DAC_STEP]
                       for sign in (run["signs"] for run in runs)])
    centre, difference, common, dac = np.linalg.solve(matrix, np.asarray(frequencies, float))
    return dict(f0=float(centre), kvp=float(difference), kcm=float(common), kdac=float(dac))


def oscillator_gains(setup, common, vdac):
    """The band nearest F_OUT from one run at the starting band, then the gains there."""
    # the band only needs to be found within one step, so its run is short
    first = measure_frequencies(setup, BAND_START, [dict(vp=common, vn=common, vdac=vdac)], "fit_band", 6, 10, 4e-9)[0]
    band = int(min(31, max(0, BAND_START + round((F_OUT - first) / BAND_STEP_HZ))))
    runs = design_runs(common, vdac)
    gains = solve_gains(runs, measure_frequencies(setup, band, runs, "fit_gains"))
    gains.update(band=band, first=first)
    return gains


# figures

def lock_and_hold(table, vdd):
    """Lock values over the last MEAN_CYCLES reference cycles, the settling between the two halves of
    that window, the decisions in lock and the hold delay, all from the holdover table."""
    time, level = table["time"], vdd / 2
    last = crossings(time, table["v(ref_in)"], level)
    if last.size < MEAN_CYCLES + 2:
        raise MeasureError(f"only {last.size} reference edges in the holdover run")
    last = float(last[-1])
    held = crossings(time, table["v(pump_hold)"], level)
    held = held[held > last]
    if held.size == 0:
        raise MeasureError("the pfd never held the pump after the reference stopped")
    start, middle = last - MEAN_CYCLES * T_REF, last - MEAN_CYCLES * T_REF / 2
    difference = table["v(vp)"] - table["v(vn)"]
    common = (table["v(vp)"] + table["v(vn)"]) / 2
    lock = dict(difference=average(time, difference, start, last), common=average(time, common, start, last),
                dac=average(time, table["v(vdac)"], start, last))
    drift = average(time, difference, middle, last) - average(time, difference, start, middle)
    inside = (time > start - T_REF / 2) & (time < last + T_REF)
    cycles = cycle_decisions(time[inside], table["v(xpfd.ref_clk)"][inside], table["v(div)"][inside],
                             table["v(clk_logic)"][inside], table["v(bb_even)"][inside], table["v(bb_odd)"][inside], level)
    if len(cycles) < MEAN_CYCLES:
        raise MeasureError(f"only {len(cycles)} decided cycles in the lock window")
    leads, decisions = zip(*cycles)
    return dict(last=last, hold_delay=float(held[0] - last), lock=lock, drift=drift,
                lead=float(np.mean(leads)), balance=int(2 * sum(decisions) - len(decisions)),
                waves=dict(difference=difference, common=common, dac=table["v(vdac)"]))


def main():
    setup = Setup()
    zero, cycles = find_zero(setup)
    table = holdover_run(setup, zero, cycles)
    state = lock_and_hold(table, setup.vdd)
    if abs(state["lead"] - zero) > LEAD_TOLERANCE:
        raise MeasureError(f"the lock ran at {state['lead'] * 1e12:.2f} ps, not at the zero {zero * 1e12:.2f} ps")
    lock = state["lock"]
    gains = oscillator_gains(setup, lock["common"], lock["dac"])
    slopes = dict(difference=gains["kvp"], common=gains["kcm"], dac=gains["kdac"])
    worst, at = frequency_error(table["time"], state["waves"], lock, slopes, state["last"] + HOLD_START,
                               state["last"] + HOLD_STOP)
    figures = {
        "freq_error_ppm": worst,
        "freq_error_at_ns": (at - state["last"]) * 1e9,
        "lock_correction_ppm": gains["kvp"] * lock["difference"] / F_OUT * 1e6,
        "lock_drift_ppm": gains["kvp"] * state["drift"] / F_OUT * 1e6,
        "lock_decision_balance": state["balance"],
        "sampler_zero_ps": zero * 1e12,
        "lock_lead_ps": state["lead"] * 1e12,
        "hold_delay_ns": state["hold_delay"] * 1e9,
        "kvp_mhz_per_v": gains["kvp"] * 1e-6,
        "kcm_mhz_per_v": gains["kcm"] * 1e-6,
        "kdac_mhz_per_v": gains["kdac"] * 1e-6,
        "fit_band": gains["band"],
        "fit_ghz": gains["f0"] * 1e-9,
        "cpu_s": setup.cpu,
    }
    (setup.folder / "holdover.json").write_text(json.dumps(dict(figures=figures, gains=gains, lock=lock,
                                                                 cycles=cycles), indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, MeasureError) as error:
        print(f"holdover bench failed: {error}", file=sys.stderr)
        sys.exit(1)
