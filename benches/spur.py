import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngrun  # noqa: E402
import fit  # noqa: E402
from fit import Setup  # noqa: E402
import stimulus  # noqa: E402
from tables import MeasureError, crossings, read_table  # noqa: E402

F_REF = 156.25e6
T_REF = 1 / F_REF
F_OUT = 32 * F_REF
VCM = 0.8
BAND = 16
CODE = 512
KVP_SPLIT = 0.2
SPLITS = (-0.28, -0.14, 0.0, 0.14, 0.28)
LEADS = (5e-12, 10e-12, 30e-12, 50e-12)
HARMONICS = (1, 2, 3)

# The detector's outputs alternate from cycle to cycle by about 4 ps (the sampler's toggle flop on
# ref and the fifth tspc on div load alternate cycles differently), so a reading is the mean of two
# successive cycles, and each of them must agree with the cycle two before it, which the detector
# loads alike. One cycle after a change of lead is left for the pump's memory, so a held lead takes
# five cycles. An alternating segment follows the held one of the same lead and ends on four cycles
# whose first already follows a cycle of the other sign.
HOLD_CYCLES = 5
ZERO_CYCLES = 1 + HOLD_CYCLES
ALTERNATING_CYCLES = 4
BOTH_SIGNS = (5e-12, 10e-12)
READ_CYCLES = 2
NEAR_LEAD = 10e-12
# a cycle read may differ in charge from the cycle two before it by this share of Icp times the lead
# (the smallest lead for the zero); the pump's memory row allows 10 %
SETTLED = 0.05

TIMING_CYCLES = 2
PUMP_PULSE = 1.2e-9
PUMP_READ = (0.5e-9, 1.1e-9)
IDLE_READ = (0.2e-9, 0.8e-9)
SINK_UP_AT = 1e-9
SINK_DOWN_AT = 1e-9 + 2 * PUMP_PULSE

# the oscillator's gain from two runs at +split and -split, each read settled as the loop's fit
# reads (its last 8 cycles agreeing with the two windows before them within 5e-5); a step of the
# split within one run leaves the vn sub-pair's gate network and fixed settling for over 10 ns
OSCILLATOR_SIGNS = (1, -1)
OSCILLATOR_STOP = 28e-9
OSCILLATOR_STEP = 4e-12


def segments():
    """(kind, lead, leads of its cycles from the sampler's zero) of the lock run in order; the
    zero's first cycle has the pump held."""
    plan = [("zero", 0.0, [0.0] * ZERO_CYCLES)]
    for lead in LEADS:
        plan.append(("held", lead, [lead] * HOLD_CYCLES))
        plan.append(("alternating", lead, [-lead, lead] * (ALTERNATING_CYCLES // 2)))
    for lead in BOTH_SIGNS:
        plan.append(("held", -lead, [-lead] * HOLD_CYCLES))
    return plan


# measurements

def tone(time, value, frequency, start, cycles):
    """Peak amplitude of the component at frequency over whole cycles from start, after the line
    through the window's end points is taken out, so a settling drift does not leak in."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    stop = start + cycles / frequency
    if cycles < 1 or time.size < 2 or start < time[0] or stop > time[-1] + 1e-15:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the waveform")
    grid = np.linspace(start, stop, 512 * int(round(cycles)) + 1)
    sample = np.interp(grid, time, value)
    sample = sample - (sample[0] + (sample[-1] - sample[0]) * (grid - start) / (stop - start))
    phase = 2 * np.pi * frequency * (grid - start)
    duration = stop - start
    real = np.trapezoid(sample * np.cos(phase), grid) * 2 / duration
    imaginary = np.trapezoid(sample * np.sin(phase), grid) * 2 / duration
    return float(math.hypot(real, imaginary))


def spur_dbc(kvp, amplitude, harmonic=1, f_ref=F_REF):
    """Narrow-band FM sideband of a control ripple of the given peak amplitude at harmonic * f_ref."""
    if kvp <= 0 or amplitude <= 0 or harmonic < 1:
        raise MeasureError(f"no spur from a gain of {kvp:g} Hz/V and a ripple of {amplitude:g} V")
    return 20 * math.log10(kvp * amplitude / (2 * harmonic * f_ref))


def cycle_leads(ref_edges, div_edges):
    """t_div - t_ref for each reference edge, against the divided edge nearest it; positive while
    the reference leads."""
    div_edges = np.asarray(div_edges, float)
    if div_edges.size == 0 or len(ref_edges) == 0:
        raise MeasureError("no edges to pair")
    leads = []
    for edge in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(nearest - edge) > T_REF / 4:
            raise MeasureError(f"the reference edge at {edge:g} s has no divided edge within a quarter period")
        leads.append(float(nearest - edge))
    return np.array(leads)


def window_charge(time, current, start, stop):
    """Charge of a current from start to stop."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if start < time[0] or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def pulses(time, wave, level):
    """(rise, fall) of every pulse above level that starts and ends within the waveform."""
    rises, falls = crossings(time, wave, level, rising=True), crossings(time, wave, level, rising=False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            found.append((float(rise), float(later[0])))
    return found


def overlap(time, up, down, level):
    """Longest time up and down are both above level."""
    widest = 0.0
    for up_rise, up_fall in pulses(time, up, level):
        for down_rise, down_fall in pulses(time, down, level):
            widest = max(widest, min(up_fall, down_fall) - max(up_rise, down_rise))
    if widest <= 0:
        raise MeasureError("up and dn never overlap")
    return widest


def rise_skews(ref_edges, up_rises, down_rises):
    """For each reference edge, the rise of up less the rise of dn that follow it within half a period."""
    skews = []
    for edge in ref_edges:
        up = [rise for rise in up_rises if edge - T_REF / 4 < rise < edge + T_REF / 2]
        down = [rise for rise in down_rises if edge - T_REF / 4 < rise < edge + T_REF / 2]
        if not up or not down:
            raise MeasureError(f"no up or dn pulse after the reference edge at {edge:g} s")
        skews.append(up[0] - down[0])
    return np.array(skews)


def zero_crossing(leads, values):
    """Lead at which a straight line through (lead, value) crosses zero; the line must rise."""
    leads, values = np.asarray(leads, float), np.asarray(values, float)
    if leads.size < 2 or leads.size != values.size or np.ptp(leads) <= 0:
        raise MeasureError("a zero needs two or more different leads")
    slope, offset = np.polyfit(leads, values, 1)
    if slope <= 0:
        raise MeasureError(f"the value falls as the reference leads more (slope {slope:g})")
    return float(-offset / slope)


def gain_ratio(charge, charge_zero, current, lead):
    """Charge a cycle above the charge at the base lead, against the pump current times the lead."""
    if current <= 0 or lead == 0:
        raise MeasureError(f"no gain from a current of {current:g} A and a lead of {lead:g} s")
    return (charge - charge_zero) / (current * lead)


def worst_gain(ratios):
    """The ratio farthest from one."""
    if not ratios:
        raise MeasureError("no gain to judge")
    return max(ratios, key=lambda ratio: abs(ratio - 1))


def charge_spread(charges, icp, lead):
    """Largest change of the last two cycles' charges from the cycles two before them, against Icp
    times the lead."""
    charges = np.asarray(charges, float)
    if charges.size < 2 * READ_CYCLES or not np.all(np.isfinite(charges)):
        raise MeasureError(f"a settled reading needs {2 * READ_CYCLES} charges of one lead, not {charges.size}")
    if icp <= 0 or lead == 0 or not math.isfinite(lead):
        raise MeasureError(f"no spread against a current of {icp:g} A and a lead of {lead:g} s")
    last = charges[-2 * READ_CYCLES:]
    return float(np.max(np.abs(last[READ_CYCLES:] - last[:READ_CYCLES])) / (icp * abs(lead)))


def pump_memory(held, alternating):
    """Largest difference, in percent of the held gain, between an alternating gain and the held
    gain under the same key (lead and sign, and the detector's cycle), and that key. An alternating
    gain with no held one is not compared."""
    worst = None
    for lead, gain in alternating.items():
        if lead not in held:
            continue
        if held[lead] <= 0:
            raise MeasureError(f"the held gain at {lead:g} s is {held[lead]:g}")
        difference = 100 * abs(gain / held[lead] - 1)
        if worst is None or difference > worst[0]:
            worst = (difference, lead)
    if worst is None:
        raise MeasureError("no alternating lead has a held reading to compare with")
    return worst


def excess_pct(sink, source):
    """Sink current above its source, in percent of the source."""
    if source <= 0 or sink <= 0:
        raise MeasureError(f"a source of {source:g} A or a sink of {sink:g} A is not flowing")
    return 100 * (sink - source) / source


def excess_difference(rows):
    """Largest difference of the two paths' sink excess with vp = vn, on the dummy and on the filter."""
    centre = {row["path"]: row for row in rows if row["split"] == 0}
    if sorted(centre) != ["1", "2"]:
        raise MeasureError(f"paths {sorted(centre)} with vp = vn, not 1 and 2")
    return max(abs(centre["1"][state] - centre["2"][state]) for state in ("dummy", "filter"))


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"too few points from {start:g} to {stop:g} s")
    return float(np.mean(value[inside]))


# figures from the tables

def oscillator_figures(tables):
    """Kvp from the settled runs at +split and -split, referred to F_OUT by the cube of the
    frequency, since the tank's capacitance goes as 1/f**2 and Kvp as f * dC/C."""
    if len(tables) != len(OSCILLATOR_SIGNS):
        raise MeasureError(f"{len(tables)} oscillator tables for {len(OSCILLATOR_SIGNS)} runs")
    found, splits = [], []
    for table in tables:
        time = table["time"]
        reading = fit.settled_frequency(time, table["v(osc_p)"] - table["v(osc_n)"])
        found.append(reading["f"])
        splits.append(window_mean(time, table["v(vp)"] - table["v(vn)"], reading["start"], reading["stop"]))
    step = splits[0] - splits[1]
    if step < KVP_SPLIT:
        raise MeasureError(f"v(vp)-v(vn) moved by only {step:g} V at the oscillator")
    kvp = (found[0] - found[1]) / step
    if kvp <= 0:
        raise MeasureError(f"the oscillator's gain has the wrong sign: {kvp:g} Hz/V from {found}")
    centre = (found[0] + found[1]) / 2
    return dict(kvp_measured=kvp, f_measured=centre, kvp=kvp * (F_OUT / centre) ** 3, frequencies=found,
                splits=splits)


def sink_figures(tables, up_at, down_at):
    """Icp and the sink excess of both paths at every split, idle (on the dummy) and on the filter."""
    if len(tables) != len(SPLITS):
        raise MeasureError(f"{len(tables)} sink tables for {len(SPLITS)} splits")
    rows = []
    for split, table in zip(SPLITS, tables):
        time = table["time"]
        for path, at in (("1", up_at), ("2", down_at)):
            source, sink = table[f"src{path}"], table[f"snk{path}"]
            idle = [window_mean(time, wave, *IDLE_READ) for wave in (source, sink)]
            on = [window_mean(time, wave, at + PUMP_READ[0], at + PUMP_READ[1]) for wave in (source, sink)]
            rows.append(dict(split=split, path=path, source=idle[0], dummy=excess_pct(idle[1], idle[0]),
                             filter=excess_pct(on[1], on[0])))
    centre = [row for row in rows if row["split"] == 0]
    if not centre:
        raise MeasureError("no split of zero to take Icp from")
    values = [row[state] for row in rows for state in ("dummy", "filter")]
    locked = [row[state] for row in centre for state in ("dummy", "filter")]
    return dict(icp=float(np.mean([row["source"] for row in centre])), excess_min=min(values),
                excess_max=max(values), lock_min=min(locked), lock_max=max(locked),
                difference=excess_difference(rows), rows=rows)


def rise_delays(edges, rises):
    """Time from each edge to the first rise within half a period after it."""
    delays = []
    for edge in edges:
        later = [rise for rise in rises if edge < rise < edge + T_REF / 2]
        if not later:
            raise MeasureError(f"no pulse follows the edge at {edge:g} s")
        delays.append(later[0] - edge)
    return np.array(delays)


def timing_figures(table, trial, vdd):
    """Delay from the reference source to the pfd's flop, the first divided edge, and the lead at
    which up and dn rise together (the sampler's zero, since the sampler orders their rises)."""
    time, half = table["time"], vdd / 2
    ref_clk = crossings(time, table["v(xpfd.ref_clk)"], half)
    div = crossings(time, table["v(div)"], half)
    if ref_clk.size < len(trial) or div.size < 2:
        raise MeasureError(f"timing run: {ref_clk.size} reference and {div.size} divided edges")
    ref_clk = ref_clk[:len(trial)]
    # the source's edge is half way up its ramp at trial + EDGE / 2
    delay = float(np.mean(ref_clk - (np.asarray(trial) + stimulus.EDGE / 2)))
    later = div[(div > 2e-9) & (div < time[-1] - T_REF / 2)]
    if later.size < 2:
        raise MeasureError("timing run: div rose less than twice after 2 ns")
    # the flops may come out of the operating point set, so the first edges are not read
    up = rise_delays(ref_clk[1:], crossings(time, table["v(up)"], half))
    down = rise_delays(later[1:], crossings(time, table["v(dn)"], half))
    return dict(delay=delay, first_div=float(later[0]), sampler_zero=float(np.mean(up) - np.mean(down)))


def gain_name(lead):
    return f"pump_gain_{round(lead * 1e12)}ps"


def lock_figures(table, plan, first, icp, kvp, vdd, base):
    """Gains held and alternating, the pump's and the sampler's zeros, the overlap of up and dn and
    the ripple of a lock run, and the figures whose readings have not settled."""
    time, half = table["time"], vdd / 2
    if np.max(table["v(pump_hold)"][time > 2e-9]) > half:
        raise MeasureError("pump_hold rose with the reference present")
    count = sum(len(leads) for _, _, leads in plan)
    ref_clk = crossings(time, table["v(xpfd.ref_clk)"], half)
    ref_clk = ref_clk[ref_clk > first - T_REF / 2]
    if ref_clk.size < count:
        raise MeasureError(f"lock run: {ref_clk.size} reference edges of {count}")
    ref_clk = ref_clk[:count]
    leads = cycle_leads(ref_clk, crossings(time, table["v(div)"], half))
    # the flops may come out of the operating point set, so the first cycle's pulses are not read
    skews = np.full(count, np.nan)
    skews[1:] = rise_skews(ref_clk[1:], crossings(time, table["v(up)"], half), crossings(time, table["v(dn)"], half))
    current = (table["i(vmp)"] - table["i(vmn)"]) / 2
    starts = np.minimum(ref_clk, ref_clk + leads) - 1e-9
    charges = np.array([window_charge(time, current, start, start + T_REF) for start in starts])

    if not plan or plan[0][0] != "zero":
        raise MeasureError("the lock run must start at the sampler's zero")
    readings, cycle_gains, near_cycles, index = [], {}, [], 0
    for kind, lead, nominal in plan:
        cycles = np.arange(index, index + len(nominal))
        index += len(nominal)
        if abs(lead) <= NEAR_LEAD:
            near_cycles += [cycle for cycle in cycles if cycle > 0]
        picks = cycles[-READ_CYCLES:]
        # the first cycle of a held lead is left to the pump's memory of the lead before
        checked = cycles if kind == "alternating" else cycles[1:]
        row = dict(kind=kind, lead=lead, cycles=[int(cycle) for cycle in picks],
                   measured=float(np.mean(leads[picks])), charge=float(np.mean(charges[picks])),
                   skew=float(np.mean(skews[picks])), start=float(starts[picks[0]]),
                   charges=[float(charge) for charge in charges[cycles]],
                   spread=charge_spread(charges[checked], icp, lead or min(LEADS)))
        row["settled"] = row["spread"] <= SETTLED
        readings.append(row)
        if kind == "zero":
            # the zero of each of the detector's two cycles
            zero = row
            zeros = {int(cycle) % 2: (charges[cycle], leads[cycle]) for cycle in picks}
            continue
        if kind == "held":
            row["gain"] = gain_ratio(row["charge"], zero["charge"], icp, row["measured"] - zero["measured"])
        # each cycle's gain against the zero of the same cycle of the detector
        for cycle in checked[-2 * READ_CYCLES:] if kind == "alternating" else picks:
            charge, measured = zeros[int(cycle) % 2]
            cycle_gains.setdefault((kind, nominal[cycle - cycles[0]], int(cycle) % 2), []).append(
                gain_ratio(charges[cycle], charge, icp, leads[cycle] - measured))

    held = {row["lead"]: row["gain"] for row in readings if row["kind"] == "held"}
    gains = {lead: worst_gain([held[value] for value in (lead, -lead) if value in held]) for lead in LEADS}
    # an alternating lead is set against the held one of the same sign on the same cycle of the
    # detector, so the detector's own alternation does not enter
    by_cycle = {kind: {(lead, parity): float(np.mean(values)) for (each, lead, parity), values in cycle_gains.items()
                       if each == kind} for kind in ("held", "alternating")}
    memory, memory_key = pump_memory(by_cycle["held"], by_cycle["alternating"])
    near = [row for row in readings if row["kind"] != "alternating" and abs(row["lead"]) <= NEAR_LEAD]
    pump_zero = zero_crossing([row["measured"] for row in near], [row["charge"] for row in near])
    # dn rises later than up as the reference leads more
    sampler_zero = zero_crossing([row["measured"] for row in near], [-row["skew"] for row in near])

    # a figure is withheld while any reading it rests on, the zero's included, has not settled
    used = {gain_name(lead): [row for row in readings if row["kind"] == "held" and abs(row["lead"]) == lead]
            for lead in LEADS}
    used["offset_ps"] = near
    used["pump_memory_pct"] = [row for row in readings if row["kind"] != "zero"]
    unsettled = [name for name, rows in used.items() if not all(row["settled"] for row in [zero, *rows])]

    control = table["v(vp)"] - table["v(vn)"]
    spurs = []
    for harmonic in HARMONICS:
        amplitude = tone(time, control, harmonic * F_REF, zero["start"], READ_CYCLES)
        spurs.append(dict(harmonic=harmonic, amplitude=amplitude, dbc=spur_dbc(kvp, amplitude, harmonic)))
    overlaps = []
    for cycle in near_cycles:
        inside = (time >= starts[cycle]) & (time <= starts[cycle] + T_REF)
        overlaps.append(overlap(time[inside], table["v(up)"][inside], table["v(dn)"][inside], half))
    if not overlaps:
        raise MeasureError("no cycle near the sampler's zero to read the overlap from")
    cycle_table = [dict(kind=kind, lead=lead, parity=parity, gain=gain)
                   for kind, found in by_cycle.items() for (lead, parity), gain in found.items()]
    return dict(gains=gains, held=held, by_cycle=cycle_table, memory=memory, memory_lead=memory_key[0],
                pump_zero=pump_zero, sampler_zero=sampler_zero, offset=pump_zero - sampler_zero, spurs=spurs,
                overlap_min=min(overlaps), overlap_max=max(overlaps), overlaps=overlaps, readings=readings,
                unsettled=unsettled, base=base)


# decks

def preamble(setup, title, solver="klu"):
    return [title, f".include {setup.header}", f".include {setup.netlist}", f".option method=trap {solver}",
            f"vdd vdd 0 {setup.vdd}"]


def bias_block():
    return ["xbias bias_ok i_osc i_div i_buf i_cp i_amp vcm vref_lo vref_hi vdd 0 bias"]


def diode_load(pin):
    # stands for the receiving block's own mirror input
    return f"x{pin}_load {pin} {pin} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"


def level_sources(name, value, width, vdd):
    """Static logic levels behind a kit buffer each, as the logic's outputs would be; name0 is the lsb."""
    lines = []
    for index in range(width):
        lines.append(f"v{name}{index} {name}{index}_src 0 {vdd * ((value >> index) & 1)}")
        lines.append(f"x{name}{index}_buf {name}{index} {name}{index}_src vdd 0 sg13g2_buf_1")
    return lines


def finish(lines, control):
    return "\n".join([*lines, ".control", *control, ".endc", ".end"]) + "\n"


def table_control(analysis, table, vectors):
    return ["set wr_singlescale", "set wr_vecnames", analysis, f"wrdata {table} {vectors}"]


def oscillator_inputs():
    # varactor pair A as vp and vn see it below the tank's frequency: the vp sub-pair's channels
    # to the tank, and the vn sub-pair's gates behind their 4 kohm bias resistors, each with its
    # 0.5 pF coupling capacitor and its varactor
    return ["xload_vp vp vdd cap_cmim w=10u l=10u",
            "xload_rp vn load_gp 0 rppd w=0.5u l=7.6u b=0", "xload_cp load_gp vdd cap_cmim w=19.7u l=19.7u",
            "xload_rn vn load_gn 0 rppd w=0.5u l=7.6u b=0", "xload_cn load_gn vdd cap_cmim w=19.7u l=19.7u",
            "cw_vp vp 0 5f", "cw_vn vn 0 5f"]


def sampler_load():
    # the sampler's input cells, which are all that up, dn, ref and div see of it
    return ["xsu sampler_up up vdd 0 sg13g2_inv_1", "xsd sampler_dn dn vdd 0 sg13g2_inv_1",
            "xsv sampler_div div vdd 0 sg13g2_inv_1", "xsr sampler_q sampler_qn ref sampler_qn vdd vdd 0 sg13g2_dfrbp_1"]


def divider_stage(setup, stop):
    """div from the fourth tspc stage, clocked through the source's impedance at twice f_ref, with
    the fifth stage on it as in the IP."""
    clock = np.arange(0.5e-9, stop, T_REF / 2)
    return [f"vclk clk_src 0 pwl({stimulus.pwl(clock, setup.vdd, T_REF / 4 - stimulus.EDGE)})",
            f"rclk clk_src div2 {stimulus.SOURCE_OHMS}",
            "xt4 div2 div vdd 0 tspc",
            "xt5 div clk_logic vdd 0 tspc",
            "cw_clk clk_logic 0 20f"]


def timing_deck(setup, ref_edges, stop):
    """The pfd's clocks alone: where div rises and how late the reference reaches its flop."""
    # with klu the operating point at tt is found by source stepping and leaves the flops in another
    # state, which moves the sampler's zero by 9 ps, so this run keeps the sparse solver
    lines = preamble(setup, "spur timing run: pfd clocks, pump gates as their capacitance", "sparse")
    lines += stimulus.reference_source(ref_edges, setup.vdd)
    lines += divider_stage(setup, stop)
    lines += ["xpfd ref_in div ref up upb dn dnb ref_missing pump_hold vdd 0 pfd",
              "cup up 0 16f", "cupb upb 0 16f", "cdn dn 0 16f", "cdnb dnb 0 16f",
              "cw_miss ref_missing 0 10f", "cw_hold pump_hold 0 10f"]
    lines += sampler_load()
    lines.append(f".tran 5p {stop:.4g} 0 20p")
    return finish(lines, table_control("run", "timing.txt", "v(xpfd.ref_clk) v(div) v(up) v(dn)"))


def lock_deck(setup, ref_edges, stop, release):
    """pfd, pump and filter with the bias block, div from a tspc stage as in the IP. The logic's hold
    keeps the pump off the filter until release, because the pfd's flops may come out of the
    operating point set."""
    lines = preamble(setup, "spur lock run: pfd, chargepump and propfilter as transistors")
    lines += bias_block()
    lines += [diode_load(pin) for pin in ("i_osc", "i_div", "i_buf")]
    lines += stimulus.reference_source(ref_edges, setup.vdd)
    lines += divider_stage(setup, stop)
    lines += ["xpfd ref_in div ref up upb dn dnb ref_missing pump_hold vdd 0 pfd",
              "xcp up upb dn dnb pump_hold hold vpp vnp i_cp vdd 0 chargepump",
              "vmp vpp vp 0",
              "vmn vnp vn 0",
              "xpf vp vn vcm i_amp vdd 0 propfilter",
              f"vhold hold_src 0 pwl(0 {setup.vdd} {release:.4g} {setup.vdd} {release + stimulus.EDGE:.4g} 0)",
              "xhold_buf hold hold_src vdd 0 sg13g2_buf_1",
              "cw_miss ref_missing 0 10f"]
    lines += oscillator_inputs()
    lines += sampler_load()
    # gmin stepping fails at tt and costs more than the rest of the operating point, so the
    # solver goes straight to source stepping
    lines.append(".option gminsteps=0")
    lines.append(f".tran 5p {stop:.4g} 0 20p")
    vectors = "v(xpfd.ref_clk) v(div) v(up) v(dn) v(vp) v(vn) i(vmp) i(vmn) v(pump_hold)"
    return finish(lines, table_control("run", "lock.txt", vectors))


def sink_deck(setup):
    """A pump with its outputs held at vcm plus and minus half of each split. Up and then dn are
    steered to the filter for a while, and the device currents are read in both states."""
    lines = preamble(setup, "spur sink run: chargepump outputs held, bias block")
    lines += bias_block()
    lines += [diode_load(pin) for pin in ("i_osc", "i_div", "i_buf", "i_amp")]
    lines.append(".param split=0")
    for name, at in (("up", SINK_UP_AT), ("dn", SINK_DOWN_AT)):
        high = PUMP_PULSE - stimulus.EDGE
        lines += [f"v{name} {name}_src 0 pwl({stimulus.pwl([at], setup.vdd, high)})",
                  f"v{name}b {name}b_src 0 pwl({stimulus.pwl([at], setup.vdd, high)})",
                  f"x{name}_inv {name}_n {name}_src vdd 0 sg13g2_inv_1",
                  f"x{name}_drv {name} {name}_n vdd 0 sg13g2_inv_4",
                  f"x{name}b_inv {name}b_n {name}b_src vdd 0 sg13g2_inv_1",
                  f"x{name}b_drv {name}b_p {name}b_n vdd 0 sg13g2_inv_4",
                  f"x{name}b_out {name}b {name}b_p vdd 0 sg13g2_inv_4"]
    lines += ["vhold hold_src 0 0", "xhold_buf hold hold_src vdd 0 sg13g2_buf_1",
              "xmissing_buf pump_hold hold_src vdd 0 sg13g2_buf_1",
              "xcp up upb dn dnb pump_hold hold vp vn i_cp vdd 0 chargepump",
              f"vfp vp 0 {{{VCM}+split/2}}", f"vfn vn 0 {{{VCM}-split/2}}"]
    devices = {"src1": "xcp.xms1.nsg13_lv_pmos", "snk1": "xcp.xmn1.nsg13_lv_nmos",
               "src2": "xcp.xms2.nsg13_lv_pmos", "snk2": "xcp.xmn2.nsg13_lv_nmos"}
    probes = " ".join(f"@n.{path}[ids]" for path in devices.values())
    control = ["set wr_singlescale", "set wr_vecnames"]
    stop = SINK_DOWN_AT + PUMP_PULSE + 0.5e-9
    for index, split in enumerate(SPLITS):
        control += [f"alterparam split={split}", "reset", f"save all {probes}", f"tran 5p {stop:.4g} 0 20p"]
        control += [f"let {name} = abs(@n.{path}[ids])" for name, path in devices.items()]
        control.append(f"wrdata sink{index}.txt {' '.join(devices)}")
    return finish(lines, control)


def oscillator_deck(setup):
    """The oscillator loaded as in the loop (divider, buffer enabled, the dac at mid-code), one run
    with v(vp)-v(vn) at +split and one at -split, each from its own operating point."""
    lines = preamble(setup, "spur oscillator gain: transistor oscillator loaded as in the loop")
    lines += bias_block()
    lines += [diode_load(pin) for pin in ("i_cp", "i_amp")]
    lines += level_sources("band", BAND, 5, setup.vdd)
    lines += level_sources("dac", CODE, 10, setup.vdd)
    for node in ("vp", "vn"):
        # a low source impedance, as the filter's capacitors give within a cycle
        lines += [f"v{node} {node}_src 0 {VCM}", f"xr{node} {node}_src {node} 0 rppd w=1u l=1u b=0"]
    lines += ["xdac dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vref_lo vref_hi vdac vdd 0 dac",
              "xosc osc_p osc_n band4 band3 band2 band1 band0 vp vn vdac i_osc vdd 0 oscillator",
              "xdiv osc_p osc_n d2_p d2_n i_div vdd 0 cml_div2",
              "xc2c d2_p d2_n d2 vdd 0 cml2cmos",
              "xt1 d2 q1 vdd 0 tspc",
              "cw_q1 q1 0 5f",
              f"ven out_en_src 0 {setup.vdd}",
              "xen_buf out_en_sync out_en_src vdd 0 sg13g2_buf_1",
              "xbuf osc_p osc_n out_en_sync clk_out_p clk_out_n i_buf vdd 0 outbuf",
              "cload_p clk_out_p 0 80f",
              "cload_n clk_out_n 0 80f",
              "cw_vp vp 0 40f", "cw_vn vn 0 40f", "cw_vdac vdac 0 60f",
              ".ic v(osc_p)=1.3 v(osc_n)=1.1"]
    control = ["set wr_singlescale", "set wr_vecnames"]
    for index, sign in enumerate(OSCILLATOR_SIGNS):
        control += [f"alter @vvp[dc] = {VCM + sign * KVP_SPLIT / 2:.4f}", f"alter @vvn[dc] = {VCM - sign * KVP_SPLIT / 2:.4f}",
                    f"tran {OSCILLATOR_STEP:.3g} {OSCILLATOR_STOP:.4g} 0 {OSCILLATOR_STEP:.3g}",
                    f"wrdata oscillator{index}.txt v(osc_p) v(osc_n) v(vp) v(vn)"]
    return finish(lines, control)


# runs

def oscillator_gain(setup):
    _, cpu = ngrun.run(oscillator_deck(setup), setup.folder, "oscillator")
    tables = [read_table(setup.folder / f"oscillator{index}.txt", ["v(osc_p)", "v(osc_n)", "v(vp)", "v(vn)"])
              for index in range(len(OSCILLATOR_SIGNS))]
    return oscillator_figures(tables) | dict(cpu_s=cpu)


def sink_currents(setup):
    _, cpu = ngrun.run(sink_deck(setup), setup.folder, "sink")
    tables = [read_table(setup.folder / f"sink{index}.txt", ["src1", "snk1", "src2", "snk2"])
              for index in range(len(SPLITS))]
    return sink_figures(tables, SINK_UP_AT, SINK_DOWN_AT) | dict(cpu_s=cpu)


def lock_timing(setup):
    stop = TIMING_CYCLES * T_REF + 3e-9
    trial = 2e-9 + np.arange(TIMING_CYCLES) * T_REF
    _, cpu = ngrun.run(timing_deck(setup, trial, stop), setup.folder, "timing")
    table = read_table(setup.folder / "timing.txt", ["v(xpfd.ref_clk)", "v(div)", "v(up)", "v(dn)"])
    return timing_figures(table, trial, setup.vdd) | dict(cpu_s=cpu)


def lock_run(setup, timing, icp, kvp):
    plan = segments()
    base = timing["sampler_zero"]
    first = timing["first_div"]
    leads = [base + lead for _, _, nominal in plan for lead in nominal]
    edges = first + np.arange(len(leads)) * T_REF - timing["delay"] - stimulus.EDGE / 2 - np.array(leads)
    stop = first + len(leads) * T_REF - 0.5e-9
    _, cpu = ngrun.run(lock_deck(setup, edges, stop, first + T_REF - 1e-9), setup.folder, "lock")
    names = ["v(xpfd.ref_clk)", "v(div)", "v(up)", "v(dn)", "v(vp)", "v(vn)", "i(vmp)", "i(vmn)", "v(pump_hold)"]
    table = read_table(setup.folder / "lock.txt", names)
    return lock_figures(table, plan, first, icp, kvp, setup.vdd, base) | dict(cpu_s=cpu)


def main():
    setup = Setup()
    sink = sink_currents(setup)
    oscillator = oscillator_gain(setup)
    timing = lock_timing(setup)
    lock = lock_run(setup, timing, sink["icp"], oscillator["kvp"])
    record = dict(sink=sink, oscillator=oscillator, timing=timing, lock=lock)
    (setup.folder / "spur.json").write_text(json.dumps(record, indent=1, default=str))
    worst = max(lock["spurs"], key=lambda spur: spur["dbc"])
    figures = {"ref_spur_dbc": worst["dbc"], "ripple_mv": worst["amplitude"] * 1e3,
               "sink_excess_pct": sink["excess_min"], "sink_excess_max_pct": sink["excess_max"],
               "sink_excess_lock_min_pct": sink["lock_min"], "sink_excess_lock_max_pct": sink["lock_max"],
               "sink_excess_difference_pct": sink["difference"],
               "icp_ua": sink["icp"] * 1e6, "kvp_mhz_per_v": oscillator["kvp"] * 1e-6,
               "oscillator_ghz": oscillator["f_measured"] * 1e-9}
    for lead in LEADS:
        figures[gain_name(lead)] = lock["gains"][lead]
    figures["pump_memory_pct"] = lock["memory"]
    figures["overlap_min_ps"] = lock["overlap_min"] * 1e12
    figures["overlap_max_ps"] = lock["overlap_max"] * 1e12
    figures["offset_ps"] = lock["offset"] * 1e12
    figures["sampler_zero_ps"] = lock["sampler_zero"] * 1e12
    figures["excess_pulse_ps"] = max(sink["lock_max"], 0) / 100 * lock["overlap_max"] * 1e12
    figures["cpu_s"] = sum(part["cpu_s"] for part in record.values())
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        # a figure resting on an unsettled reading is withheld, so its row fails
        if name in lock["unsettled"]:
            print(f"spur: not settled, not judged: {name} {value:.6g}")
        else:
            print(f"{name} = {value:.6g}")
    for row in lock["readings"]:
        if not row["settled"]:
            print(f"spur: {row['kind']} lead {row['lead'] * 1e12:+g} ps not settled, cycles {row['cycles']} differ by "
                  f"{row['spread']:.3f} of Icp times the lead against {SETTLED}")
    print(f"spur: pump memory worst at {lock['memory_lead'] * 1e12:+g} ps")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, MeasureError, ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
