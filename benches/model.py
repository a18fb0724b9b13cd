import json
from concurrent.futures import ThreadPoolExecutor
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit  # noqa: E402
import ngrun  # noqa: E402
import registers  # noqa: E402
import stimulus  # noqa: E402
from tables import MeasureError, crossings, read_table  # noqa: E402

ROOT = fit.ROOT
OSDI = [ROOT / "build/model/vco_band.osdi", ROOT / "build/model/pump.osdi"]

# schematic values of the dac's output: ladder 30 kohm and filter 2 kohm at the nominal sheet
# resistance, 75 fF filter capacitor and 20 fF of wire, and about 30 fF of varactor B (estimate)
DAC_RESISTANCE = 32e3
DAC_CAPACITANCE = 125e-15
FILTER_NOMINAL = 5.6e3

# reference receiver input, logic outputs and divider loads
REF_LOAD = 5e-15
DIV_LOAD = 10e-15
DIV_EDGE = 10e-12
CLOCK_LOAD = 20e-15
BRIDGE_EDGE = 20e-12
LOGIC_DELAY = 100e-12
DIGITAL_DELAY = 1e-12
COUNTER_DELAY = 1e-12
DECISION_DELAY = 60e-12

# sampler input jitter until the jitter budget gives one (an estimate), one seed a run
SAMPLER_JITTER = 0.3e-12
JITTER_SEED = 6
LOCK_SEED = 7
RELOCK_SEED = 8
KI_ZERO_SHARE = 0.1

RESET_RELEASE = 20e-9
WRITES_START = 60e-9
LOCK_STOP = 56e-6
LOCK_HELD = 2e-6
# share of LOCK_HELD that the run's stop may fall short by
HELD_TOLERANCE = 0.01
COARSE_STEP = 5e-9
STEP_EDGE = 5e-12
FINE_STEP = 0.5e-12

# relock: the reference is lost for LOSS and returns at 16 phases over a period of the grid it
# lost; each return is watched for RELOCK_WINDOW before the next loss, the 2 us limit and
# RELOCK_HOLD of held lock
LOSS = 0.2e-6
RELOCK_WINDOW = 2.5e-6
RELOCK_HOLD = 0.5e-6
RETURNS = 16
RELOCK_SETTLE = 6e-6
SETTLE_TRACK = 8e-6
# the frozen loop's steps, well after the bias wait, the preset and the proportional pull-in
STEPS_BEGIN = 3e-6
ACQUIRE = 2

# phase modulation: tones at multiples of MOD_BASE, each MOD_AMPLITUDE of reference delay, running
# MOD_LEAD before the first of MOD_WINDOWS windows of one base period
MOD_BASE = 0.3e6
MOD_HARMONICS = (1, 3, 5, 7, 10, 15, 20, 33)
MOD_AMPLITUDE = 1e-12
MOD_LEAD = 2e-6
MOD_WINDOWS = 2
MOD_SPREAD_DB = 0.3


def derive(setup, oscillator, blocks):
    """Model parameters from the fits: pfd and sampler delays, the pump's skew that puts its zero
    where the transistors have it, the small-lead gain curve, the bank's slope and the loop gain."""
    period = 1 / setup.fref
    up_delay, dn_delay = blocks["up_delay"], blocks["dn_delay"]
    fixed = 2 * DIGITAL_DELAY + BRIDGE_EDGE / 2
    if min(up_delay, dn_delay) <= fixed or blocks["reset_width"] <= 2 * DIGITAL_DELAY:
        raise MeasureError(f"pfd delays {up_delay:g}, {dn_delay:g} s or reset {blocks['reset_width']:g} s too short")
    i_up, i_dn = blocks["icp_up"], blocks["icp_dn"]
    icp = (i_up + i_dn) / 2
    lone_zero = -(i_up - i_dn) * blocks["reset_width"] / icp
    pump_skew = blocks["pump_zero"] - (up_delay - dn_delay) - lone_zero
    sampler_skew = blocks["sampler_zero"] - (up_delay - dn_delay)
    gain_small, t_small = small_gain_fit(blocks["gains"])
    gain_10 = blocks["gains"]["10"]
    r_filter, c_filter = blocks["r_filter"], blocks["c_filter"]
    kp = icp * gain_10 * 2 * r_filter * oscillator["kvp"] / (2 * np.pi)
    fc = kp / fit.DIVIDE
    bands = np.array(oscillator["bands"], float)
    inverse = 1 / np.array(oscillator["band_frequencies"]) ** 2
    band_slope = float(np.polyfit(bands, inverse, 1)[0]) if len(bands) > 1 else 0.0
    ki_wanted = tracking_ki(kp, fc, oscillator["kcode"], setup.fref, SAMPLER_JITTER)
    # the register holds 1 to 255; a wanted value beyond it is written clamped and printed as it is
    ki = int(min(255, max(1, round(ki_wanted))))
    return dict(period=period, up_clock=up_delay - fixed, dn_clock=dn_delay - fixed,
                bb_clock=max(blocks["bb_delay"] - 2 * DIGITAL_DELAY, DIGITAL_DELAY),
                reset_delay=blocks["reset_width"] - DIGITAL_DELAY, pump_skew=float(pump_skew),
                sampler_skew=float(sampler_skew), gain_small=gain_small, t_small=t_small, i_up=i_up, i_dn=i_dn,
                icp=icp, kp=float(kp), fc=float(fc), band_slope=band_slope, ki=ki, ki_wanted=ki_wanted,
                **dac_output(r_filter))


def dac_output(r_filter):
    """The dac's output resistance and capacitance in the model, the resistance following the filter's
    sheet resistance at the corner."""
    return dict(dac_resistance=DAC_RESISTANCE * r_filter / FILTER_NOMINAL, dac_capacitance=DAC_CAPACITANCE)


def small_gain_fit(gains):
    """gain_small and t_small of a lone pulse whose current starts at gain_small times Icp and
    settles to Icp with t_small: gain(L) = 1 + (gain_small - 1) * t_small / L * (1 - exp(-L / t_small))."""
    leads = np.array([float(key) * 1e-12 for key in gains])
    values = np.array([gains[key] for key in gains], float)
    if leads.size < 2 or np.any(leads <= 0) or not np.all(np.isfinite(values)):
        raise MeasureError(f"small-lead gains unusable: {gains}")
    best = None
    for tau in np.logspace(-12.5, -9, 141):
        shape = tau / leads * (1 - np.exp(-leads / tau))
        excess = float(np.dot(values - 1, shape) / np.dot(shape, shape))
        error = float(np.sum((values - 1 - excess * shape) ** 2))
        if best is None or error < best[0]:
            best = (error, 1 + excess, tau)
    if best[1] <= 0:
        raise MeasureError(f"small-lead gains give a gain of {best[1]:g}")
    return float(best[1]), float(best[2])


def tracking_ki(kp, fc, kcode, fref, jitter):
    """Tracking Ki (in 1/4096 code a decision) that puts the integral zero at fc/10 with the given
    sampler input jitter: a decision's mean is sqrt(2/pi) times the phase error over its rms."""
    if not (kp > 0 and fc > 0 and kcode > 0 and fref > 0 and jitter > 0):
        raise MeasureError(f"no tracking Ki from a gain of {kp:g} Hz/rad and {kcode:g} Hz a code")
    sigma = 2 * np.pi * fref * jitter
    per_ki = kcode / 4096 * fref * np.sqrt(2 / np.pi) / sigma
    return float(2 * np.pi * KI_ZERO_SHARE * fc * kp / per_ki)


# reference

def reference_pwl(edges, vdd, high, edge=stimulus.EDGE):
    """PWL points of a clock with straight edges of the given length; each rising edge has points at
    its mid-level crossing and just after it, so the time step lands on the crossing."""
    edges = np.asarray(edges, float)
    if edges.size == 0 or edges[0] <= edge or np.any(np.diff(edges) <= high + 2 * edge):
        raise ValueError("the edges, edge length and high time do not fit")
    after = edge / 100
    points = ["0 0"]
    for rise in edges:
        start = rise - edge / 2
        points += [f"{start:.12e} 0", f"{rise:.12e} {vdd / 2:.6g}", f"{rise + after:.12e} {vdd * 0.51:.6g}",
                   f"{start + edge:.12e} {vdd:.6g}", f"{start + edge + high:.12e} {vdd:.6g}",
                   f"{start + 2 * edge + high:.12e} 0"]
    return " ".join(points)


def reference_lines(edges, vdd, fref):
    high = 0.5 / fref - stimulus.EDGE
    return [f"vref ref_src 0 pwl({reference_pwl(edges, vdd, high)})", f"rref ref_src ref_in {stimulus.SOURCE_OHMS}",
            f"cref ref_in 0 {REF_LOAD}"]


def jittered(edges, jitter, seed):
    rng = np.random.default_rng(seed)
    return np.asarray(edges, float) + jitter * rng.standard_normal(len(edges))


# deck

def link_library(setup, library):
    # ngspice may lower the case of a model path, so the library is reached through a link here
    fit.require(library)
    place = setup.folder / library.name
    if place.is_symlink() and place.readlink() == library:
        return place.name
    place.unlink(missing_ok=True)
    place.symlink_to(library)
    return place.name


def digital_models(vdd, params):
    def flop(name, clock, reset):
        return (f".model {name} d_dff clk_delay={clock:.6e} set_delay={DIGITAL_DELAY} reset_delay={reset:.6e} ic=0 "
                f"rise_delay={DIGITAL_DELAY} fall_delay={DIGITAL_DELAY}")

    def gate(name, kind, delay=DIGITAL_DELAY):
        return f".model {name} {kind} rise_delay={delay:.6e} fall_delay={delay:.6e}"

    pump_up, pump_dn = max(params["pump_skew"], 0) + DIGITAL_DELAY, max(-params["pump_skew"], 0) + DIGITAL_DELAY
    sampler_up = max(params["sampler_skew"], 0) + DIGITAL_DELAY
    sampler_dn = max(-params["sampler_skew"], 0) + DIGITAL_DELAY
    return [
        f".model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={DIGITAL_DELAY} "
        f"fall_delay={DIGITAL_DELAY}",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 "
        f"t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}",
        flop("flop_ref", params["up_clock"], params["reset_delay"]),
        flop("flop_div", params["dn_clock"], params["reset_delay"]),
        flop("flop_count", COUNTER_DELAY, COUNTER_DELAY),
        flop("flop_decision", DECISION_DELAY, DIGITAL_DELAY),
        flop("flop_pair", params["bb_clock"], DIGITAL_DELAY),
        flop("flop_tick", COUNTER_DELAY, DIGITAL_DELAY),
        gate("gate_and", "d_and"), gate("gate_or", "d_or"), gate("gate_nand", "d_nand"), gate("gate_nor", "d_nor"),
        gate("gate_not", "d_inverter"),
        gate("skew_pump_up", "d_buffer", pump_up), gate("skew_pump_dn", "d_buffer", pump_dn),
        gate("skew_sampler_up", "d_buffer", sampler_up), gate("skew_sampler_dn", "d_buffer", sampler_dn),
    ]


def pfd_lines():
    return [
        "apfd_ref one ref_d zero reset qr qr_n flop_ref",
        "apfd_div one div_d zero reset qd qd_n flop_div",
        "apfd_and [qr qd] reset gate_and",
        # missing reference: gray count of div edges, cleared while the reference flop is set
        "apfd_div_n div_d div_n gate_not",
        "apfd_c0 c1_n div_d zero qr c0 c0_n flop_count",
        "apfd_next [c0_n c1_n] c1_next gate_nand",
        "apfd_c1 c1_next div_d zero qr c1 c1_n flop_count",
        "apfd_flag [c1_n c0] pump_hold gate_nor",
        "apfd_retime pump_hold div_n zero zero ref_missing ref_missing_n flop_count",
    ]


def sampler_lines():
    return [
        "asmp_up qr up_s skew_sampler_up",
        "asmp_dn qd dn_s skew_sampler_dn",
        "asmp_decision up_s dn_s zero zero decision decision_n flop_decision",
        # pairing: even loads while clk_logic is low, odd while it is high
        "asmp_clk_n clk_d clk_n gate_not",
        "asmp_e1 [decision clk_n] even_new gate_and",
        "asmp_e2 [bb_even clk_d] even_old gate_and",
        "asmp_e [even_new even_old] even_next gate_or",
        "asmp_o1 [decision clk_d] odd_new gate_and",
        "asmp_o2 [bb_odd clk_n] odd_old gate_and",
        "asmp_o [odd_new odd_old] odd_next gate_or",
        "asmp_fe even_next div_n zero zero bb_even bb_even_n flop_pair",
        "asmp_fo odd_next div_n zero zero bb_odd bb_odd_n flop_pair",
        # reference divided by 16
        "asmp_t0 t0_n ref_d zero zero t0 t0_n flop_tick",
        "asmp_t1 t1_n t0 zero zero t1 t1_n flop_tick",
        "asmp_t2 t2_n t1 zero zero t2 t2_n flop_tick",
        "asmp_t3 t3_n t2 zero zero ref_tick t3_n flop_tick",
    ]


def logic_lines(library):
    din = ["clk_d", "rst_d", "bias_d", "bb_even", "bb_odd", "ref_missing", "ref_tick", "en_d", "req_d", "we_d"]
    din += [f"addr{index}_d" for index in (2, 1, 0)] + [f"wdata{index}_d" for index in range(7, -1, -1)]
    dout = [f"band{index}_l" for index in range(4, -1, -1)] + [f"dac{index}_l" for index in range(9, -1, -1)]
    dout += ["hold_l", "en_sync_l", "lock_l", "lost_l", "fail_l", "state2_l", "state1_l", "state0_l", "ack_l"]
    dout += [f"rdata{index}_l" for index in range(7, -1, -1)]
    analog = [f"band{index}" for index in range(4, -1, -1)] + [f"dac{index}" for index in range(9, -1, -1)]
    watched = ["lock", "lost", "state2", "state1", "state0"]
    return [
        f'.model logic d_cosim simulation="./{library}" delay={LOGIC_DELAY}',
        f"acore [{' '.join(din)}] [{' '.join(dout)}] logic",
        f"aout [{' '.join(name + '_l' for name in analog + watched)}] [{' '.join(analog + [n + '_a' for n in watched])}] "
        "to_analog",
    ]


def analog_lines(setup, oscillator, blocks, params):
    vdd = setup.vdd
    weights = " + ".join(f"{2 ** index}*v(dac{index})" for index in range(10))
    vco = (f".model vco_fit vco_band f0={oscillator['f0']:.9e} kdac={oscillator['kdac']:.6e} "
           f"kdac2={oscillator['kdac2']:.6e} kvp={oscillator['kvp']:.6e} kcm={oscillator['kcm']:.6e} "
           f"vdac0={oscillator['vdac0']:.6f} vcm0={oscillator['vcm0']:.6f} f_nom={fit.DIVIDE * setup.fref:.9e} "
           f"band_fit={oscillator['band']} band_slope={params['band_slope']:.6e} t_edge={DIV_EDGE} "
           f"t_step={{edge_step}}")
    pump = (f".model pump_fit pump i_up={params['i_up']:.6e} i_dn={params['i_dn']:.6e} "
            f"gain_small={params['gain_small']:.6f} t_small={params['t_small']:.6e} "
            f"clamp_up={blocks['clamp_up']:.6f} soft_up={blocks['soft_up']:.6f} "
            f"clamp_dn={blocks['clamp_dn']:.6f} soft_dn={blocks['soft_dn']:.6f}")
    return [
        vco, pump,
        "nvco vp vn vdac band4 band3 band2 band1 band0 div clk_logic phase ferr vdd 0 vco_fit",
        f"cdiv div 0 {DIV_LOAD}", f"cclk clk_logic 0 {CLOCK_LOAD}",
        "npump up_a dn_a off_a vp vn vdd 0 pump_fit",
        f"rfp vp mid {blocks['r_filter']:.6g}", f"rfn vn mid {blocks['r_filter']:.6g}",
        f"cfp vp 0 {blocks['c_filter']:.6g}", f"cfn vn 0 {blocks['c_filter']:.6g}",
        f"vmid mid 0 {oscillator['vcm0']:.6f}",
        f"bdac ladder 0 v={oscillator['dac_zero']:.6f} + {oscillator['dac_lsb']:.6e}*({weights})/{vdd}",
        f"rdac ladder vdac {params['dac_resistance']:.6g}", f"cdac vdac 0 {params['dac_capacitance']:.6g}",
    ]


def model_deck(setup, fits, edges, writes, stop, save, commands, edge_step=STEP_EDGE, start=0.0, held=None):
    """The model loop with a reference from edges and register writes [(earliest time, (address,
    data))]; save lists the vectors kept, commands follow the run. With held, the run stops once
    lock has been asserted for that long without a drop."""
    oscillator, blocks, params = fits["oscillator"], fits["blocks"], fits["model"]
    vdd = setup.vdd
    library = link_library(setup, setup.logic)
    lines = [f"behavioural loop at {setup.corner}, reference {setup.fref / 1e6:.4f} MHz", ".option method=trap",
             f"vdd vdd 0 {vdd}"]
    lines += reference_lines(edges, vdd, setup.fref)
    lines += [f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 50e-12} {vdd})", f"vbias bias_ok 0 {vdd}",
              f"ven out_en 0 {vdd}"]
    clock = 2 / setup.fref
    lines += registers.sources(writes, vdd, clock, start=WRITES_START) if writes else [
        f"v{name} {name} 0 0" for name in ["reg_req", "reg_we"] + [f"reg_addr{i}" for i in range(3)]
        + [f"reg_wdata{i}" for i in range(8)]]
    inputs = ["ref_in", "div", "clk_logic", "rst_n", "bias_ok", "out_en", "reg_req", "reg_we"]
    inputs += [f"reg_addr{index}" for index in (2, 1, 0)] + [f"reg_wdata{index}" for index in range(7, -1, -1)]
    inputs += ["vdd", "0"]
    digital = ["ref_d", "div_d", "clk_d", "rst_d", "bias_d", "en_d", "req_d", "we_d"]
    digital += [f"addr{index}_d" for index in (2, 1, 0)] + [f"wdata{index}_d" for index in range(7, -1, -1)]
    digital += ["one", "zero"]
    lines += digital_models(vdd, params)
    lines.append(f"ain [{' '.join(inputs)}] [{' '.join(digital)}] to_digital")
    lines += pfd_lines() + sampler_lines() + logic_lines(library)
    lines += [
        "apump_up qr up_p skew_pump_up", "apump_dn qd dn_p skew_pump_dn",
        "ahold [pump_hold hold_l] off_d gate_or",
        "apump [up_p dn_p off_d] [up_a dn_a off_a] to_analog",
    ]
    lines.append(f".param edge_step={edge_step}")
    lines += analog_lines(setup, oscillator, blocks, params)
    control = ["set num_threads=1"] + [f"pre_osdi {fit.require(path)}" for path in OSDI]
    if held is not None:
        # locked_for counts microseconds of lock since its last rise and empties within a few ns
        # of a drop
        lines += [f"blocked 0 locked_for i=1e-6*v(lock_a)/{vdd}-1e-3*v(locked_for)*(1-v(lock_a)/{vdd})",
                  "clocked locked_for 0 1p", "rlocked locked_for 0 1e15"]
        save = [*save, "v(locked_for)"]
        control.append(f"stop when v(locked_for) > {held * 1e6:.6g}")
    lines.append(".save " + " ".join(save))
    control += [f"tran {COARSE_STEP} {stop} {start} {COARSE_STEP / 10}", *commands]
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


def run_model(setup, fits, name, edges, writes, stop, vectors, edge_step=STEP_EDGE, start=0.0, fine=(), held=None):
    """Runs the model; returns the coarse table of vectors (linearised on COARSE_STEP, up to the last
    time point the run reached) and, when fine lists vectors, their table at every time point from
    start."""
    commands = ["let stop_time = time[length(time) - 1]", "print stop_time", "set wr_singlescale", "set wr_vecnames"]
    if fine:
        commands += [f"wrdata {name}_fine.txt {' '.join(fine)}"]
    commands += [f"linearize {' '.join(vectors)}", f"wrdata {name}.txt {' '.join(vectors)}"]
    save = sorted(set(vectors) | set(fine))
    deck = model_deck(setup, fits, edges, writes, stop, save, commands, edge_step=edge_step, start=start, held=held)
    text, cpu = ngrun.run(deck, setup.folder, name, minutes=30)
    reached = ngrun.measures(text, ["stop_time"])["stop_time"]
    # linearize fills the rest of the requested span when the run stopped early
    coarse = reached_part(read_table(setup.folder / f"{name}.txt", list(vectors)), reached)
    detail = read_table(setup.folder / f"{name}_fine.txt", list(fine)) if fine else None
    return coarse, detail, cpu


def reached_part(table, reached):
    keep = table["time"] <= reached
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"the run stopped at {reached:g} s, before its table begins")
    return {name: values[keep] for name, values in table.items()}


def rising(time, value, vdd, after=0.0):
    edges = crossings(time, value, vdd / 2)
    return edges[edges > after]


def preset_writes(fits, freeze=False):
    """Register writes that preset the fitted band and code; Ki keeps its reset value."""
    oscillator = fits["oscillator"]
    writes = [(0.0, write) for write in registers.preset(oscillator["code"])]
    writes.append((0.0, (registers.CONTROL, registers.control(band=oscillator["band"], freeze=freeze))))
    return writes


# lock from reset

def lock_run(setup, fits):
    """Lock from reset with no register written, the reference jittered by the sampler's input
    jitter; the run stops once lock has held for LOCK_HELD."""
    period = 1 / setup.fref
    edges = jittered(stimulus.edge_times(period, LOCK_STOP, start=period / 2), SAMPLER_JITTER, LOCK_SEED)
    table, _, cpu = run_model(setup, fits, "lock", edges, [], LOCK_STOP,
                              ["v(lock_a)", "v(state2_a)", "v(state1_a)", "v(state0_a)", "v(phase)"], held=LOCK_HELD)
    first, drops = lock_time(table["time"], table["v(lock_a)"], setup.vdd, LOCK_STOP)
    return first, drops, cpu


def lock_time(time, lock, vdd, stop, held=LOCK_HELD):
    """Time from reset release to the rise of lock after which it holds to the end of the record,
    at least held, and how often lock fell before that rise. None where no such rise comes in a
    record that reaches stop; a record that ends sooner must end in held lock."""
    time, lock = np.asarray(time, float), np.asarray(lock, float)
    if time.size < 2 or time.shape != lock.shape:
        raise MeasureError(f"a lock record of {time.size} times and {lock.size} values")
    rises = crossings(time, lock, vdd / 2)
    falls = crossings(time, lock, vdd / 2, rising=False)
    last = rises[-1] if rises.size else None
    holds = (last is not None and lock[-1] > vdd / 2 and not np.any(falls > last)
             and time[-1] - last >= held * (1 - HELD_TOLERANCE))
    if not holds:
        if time[-1] < stop * 0.99:
            raise MeasureError(f"the record ends at {time[-1] * 1e6:.2f} us without held lock, before "
                               f"{stop * 1e6:.2f} us")
        return None, int(falls.size)
    return float(last - RESET_RELEASE), int(np.count_nonzero(falls < last))


# relock at 16 phases

def relock_plan(first_loss):
    """(loss, return, phase) of each return, its phase a fraction of a period against the grid
    that the loss leaves."""
    gaps = []
    for index in range(RETURNS):
        off = first_loss + index * (LOSS + RELOCK_WINDOW)
        gaps.append((off, off + LOSS, index / RETURNS))
    return gaps


def relock_edges(period):
    """The relock run's reference edges before jitter, its plan and its stop."""
    gaps = relock_plan(RELOCK_SETTLE)
    stop = gaps[-1][1] + RELOCK_WINDOW
    return stimulus.edge_times(period, stop, start=period / 2, gaps=gaps), gaps, stop


def relock_run(setup, fits):
    """Losses and returns of the reference from lock with the band and code preset and Ki at its
    reset value, the reference jittered by the sampler's input jitter."""
    period = 1 / setup.fref
    edges, gaps, stop = relock_edges(period)
    edges = jittered(edges, SAMPLER_JITTER, RELOCK_SEED)
    vectors = ["v(lock_a)", "v(state2_a)", "v(state1_a)", "v(state0_a)"]
    table, _, cpu = run_model(setup, fits, "relock", edges, preset_writes(fits), stop, vectors)
    returns = [on for _, on, _ in gaps]
    ends = [off for off, _, _ in gaps[1:]] + [stop]
    times = relock_times(table["time"], table["v(lock_a)"], returns, ends, setup.vdd)
    state = state_codes(table, setup.vdd)
    searching = table["time"][(state == 1) & (table["time"] > gaps[0][0])]
    if searching.size:
        raise MeasureError(f"a band search ran again at {searching[0] * 1e6:.2f} us")
    return times, cpu


def relock_times(time, lock, returns, ends, vdd, hold=RELOCK_HOLD):
    """For each return, the time from it to the rise of lock after which lock holds to the return's
    end (the next loss or the end of the run) and for at least hold, or None where no rise does.
    Lock must be low at each return, and the record must reach the last end."""
    time, lock = np.asarray(time, float), np.asarray(lock, float)
    if time.size < 2 or time.shape != lock.shape:
        raise MeasureError(f"a lock record of {time.size} times and {lock.size} values")
    if len(returns) != len(ends) or not returns:
        raise MeasureError(f"{len(returns)} returns against {len(ends)} ends")
    if time[-1] < ends[-1] * (1 - 1e-6):
        raise MeasureError(f"the record ends at {time[-1] * 1e6:.2f} us, before the last window")
    rises = crossings(time, lock, vdd / 2)
    falls = crossings(time, lock, vdd / 2, rising=False)
    out = []
    for back, end in zip(returns, ends):
        if end <= back:
            raise MeasureError(f"a return at {back * 1e6:.2f} us ends at {end * 1e6:.2f} us")
        if float(np.interp(back, time, lock)) > vdd / 2:
            raise MeasureError(f"lock was still asserted when the reference returned at {back * 1e6:.2f} us")
        later = rises[(rises > back) & (rises < end)]
        held = (later.size and float(np.interp(end, time, lock)) > vdd / 2
                and not np.any((falls > later[-1]) & (falls < end)) and end - later[-1] >= hold)
        out.append(float(later[-1] - back) if held else None)
    return out


def worst_relock(relocks, window=RELOCK_WINDOW):
    """Worst and best relock time, the count of returns without held lock and the index of the
    worst return; a return without held lock counts as window, so the worst is then a lower
    bound."""
    if not relocks:
        raise MeasureError("no relock times")
    counted = [window if value is None else value for value in relocks]
    locked = [value for value in relocks if value is not None]
    worst = int(np.argmax(counted))
    return counted[worst], (min(locked) if locked else None), len(relocks) - len(locked), worst


def state_codes(table, vdd):
    bits = [(table[f"v(state{index}_a)"] > vdd / 2).astype(int) for index in (2, 1, 0)]
    return 4 * bits[0] + 2 * bits[1] + bits[2]


# bandwidth and peaking

def modulation(times, harmonics=MOD_HARMONICS, base=MOD_BASE, amplitude=MOD_AMPLITUDE, seed=JITTER_SEED):
    """Delay of the reference from the tones at times, with phases fixed by the seed."""
    phases = np.random.default_rng(seed + 1).uniform(0, 2 * np.pi, len(harmonics))
    times = np.asarray(times, float)
    return sum(amplitude * np.sin(2 * np.pi * base * number * times + phase)
               for number, phase in zip(harmonics, phases))


def bandwidth_run(setup, fits):
    """The tones from SETTLE_TRACK on and their reading; the reading is None where lock was not
    held from the tones' start to the end of the last window."""
    period = 1 / setup.fref
    tones = SETTLE_TRACK
    begin = tones + MOD_LEAD
    end = begin + MOD_WINDOWS / MOD_BASE
    stop = end + 0.2e-6
    edges = stimulus.edge_times(period, stop, start=period / 2)
    moved = edges + np.where(edges > tones, modulation(edges - tones), 0.0)
    noisy = jittered(moved, SAMPLER_JITTER, JITTER_SEED)
    vectors = ["v(lock_a)", "v(phase)"]
    # the bridges see div's edges only to the time step, so the fine step holds from the start: at
    # STEP_EDGE, 17 times the jitter, the phase drifted at a still code and lock fell in track at fast
    table, _, cpu = run_model(setup, fits, "bandwidth", noisy, preset_writes(fits), stop, vectors, edge_step=FINE_STEP)
    time, lock = table["time"], table["v(lock_a)"]
    locked = rising(time, lock, setup.vdd)
    lost = crossings(time, lock, setup.vdd / 2, rising=False)
    lost = lost[(lost >= tones) & (lost < end)]
    if locked.size == 0 or locked[0] > tones or float(np.interp(tones, time, lock)) < setup.vdd / 2 or lost.size:
        return None, cpu
    # output delay: div comes later as the excess phase falls
    delay = -table["v(phase)"] / (2 * np.pi * fit.DIVIDE * setup.fref)
    return band_reading(time, delay, tones, begin), cpu


def band_reading(time, delay, tones, begin, windows=MOD_WINDOWS, limit=MOD_SPREAD_DB):
    """Tone response of each of `windows` windows of one base period from begin, the tones having
    started at tones, and the bandwidth and peaking of their mean. The reading counts as settled
    when no tone differs between two windows by more than limit (dB)."""
    time, delay = np.asarray(time, float), np.asarray(delay, float)
    span = 1 / MOD_BASE
    if begin < tones or time.size == 0 or time[0] > begin or time[-1] < begin + windows * span * (1 - 1e-6):
        raise MeasureError(f"the record does not hold {windows} tone windows from {begin * 1e6:.2f} us")
    responses = []
    for index in range(windows):
        start = begin + index * span
        part = (time >= start) & (time < start + span)
        responses.append(tone_response(time[part] - tones, delay[part], MOD_HARMONICS, MOD_BASE, MOD_AMPLITUDE,
                                       JITTER_SEED))
    spread = window_spread(responses)
    response = np.mean(responses, axis=0)
    frequencies = MOD_BASE * np.array(MOD_HARMONICS)
    return dict(bandwidth=bandwidth(frequencies, response), peaking=peaking(response), response=response,
                spread_db=spread, settled=bool(spread <= limit), windows=responses)


def window_spread(responses):
    """Largest difference of a tone's gain between any two windows, in dB."""
    if len(responses) < 2:
        raise MeasureError("a settling check needs two windows")
    with np.errstate(divide="ignore", invalid="ignore"):
        levels = 20 * np.log10(np.abs(np.asarray(responses)))
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a tone with no response")
    return float(np.max(np.max(levels, axis=0) - np.min(levels, axis=0)))


def tone_response(time, delay, harmonics, base, amplitude, seed):
    """Complex transfer at each tone: least-squares fit of every tone and a line to the delay, over
    the reference's own tones."""
    phases = np.random.default_rng(seed + 1).uniform(0, 2 * np.pi, len(harmonics))
    if time.size < 4 * len(harmonics) + 2:
        raise MeasureError("too few samples for the tones")
    columns = [np.ones_like(time), time]
    for number in harmonics:
        omega = 2 * np.pi * base * number
        columns += [np.sin(omega * time), np.cos(omega * time)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), delay, rcond=None)
    out = []
    for index, phase in enumerate(phases):
        sine, cosine = solution[2 + 2 * index], solution[3 + 2 * index]
        # the stimulus was amplitude * sin(w t + phase) = amplitude * (sin cos(phase) + cos sin(phase))
        out.append(complex(sine, cosine) / (amplitude * complex(np.cos(phase), np.sin(phase))))
    return np.array(out)


def bandwidth(frequencies, response):
    """-3 dB frequency of |response|, interpolated on a log frequency axis; the response must start
    above -3 dB and fall below it."""
    level = 20 * np.log10(np.abs(response))
    below = np.nonzero(level < -3)[0]
    if level[0] < -3 or below.size == 0:
        raise MeasureError(f"the response does not cross -3 dB over the tones: {np.round(level, 2)}")
    index = below[0]
    low, high = np.log10(frequencies[index - 1]), np.log10(frequencies[index])
    share = (level[index - 1] + 3) / (level[index - 1] - level[index])
    return float(10 ** (low + share * (high - low)))


def peaking(response):
    """Largest gain of |response| in dB, at least 0."""
    return float(max(0.0, np.max(20 * np.log10(np.abs(response)))))


# step responses for the loop bench

def step_responses(setup, fits):
    """Phase, frequency and full-period steps of the reference applied to the proportional loop
    alone: the band and code preset with the integral path frozen from the preset on, as in the
    loop bench's hybrid steps run, and each step observed for the step window."""
    period = 1 / setup.fref
    begin = STEPS_BEGIN
    stop = begin + stimulus.STEP_WINDOW
    cases = {
        "phase": dict(phase_steps=[(begin, stimulus.PHASE_STEP)]),
        "frequency": dict(frequency_step=(begin, stimulus.FREQUENCY_STEP_PPM)),
        "full_period": dict(phase_steps=[(begin, period)]),
    }
    out = {}
    for name, change in cases.items():
        edges = stimulus.edge_times(period, stop, start=period / 2, **change)
        vectors = ["v(state2_a)", "v(state1_a)", "v(state0_a)"]
        coarse, detail, _ = run_model(setup, fits, f"step_{name}", edges, preset_writes(fits, freeze=True), stop,
                                      vectors, start=begin - 0.1e-6, fine=["v(ref_in)", "v(div)"])
        states = set(state_codes(coarse, setup.vdd).tolist())
        if states != {ACQUIRE}:
            raise MeasureError(f"the {name} step ran in logic states {sorted(states)}, not acquisition with the "
                               "integral path frozen")
        time = detail["time"]
        out[name] = dict(ref_edges=rising(time, detail["v(ref_in)"], setup.vdd),
                         div_edges=rising(time, detail["v(div)"], setup.vdd), step_time=float(begin))
    return out


def window_figures(responses):
    """Bandwidth (MHz) and peaking of each tone window, for the record; a window whose response
    does not cross -3 dB gives none."""
    frequencies = MOD_BASE * np.array(MOD_HARMONICS)
    out = {}
    for index, response in enumerate(responses, 1):
        try:
            out[f"bandwidth_window{index}_mhz"] = bandwidth(frequencies, response) * 1e-6
        except MeasureError:
            pass
        out[f"peaking_window{index}_db"] = peaking(response)
    return out


def fit_all(setup):
    with ThreadPoolExecutor(2) as pool:
        oscillator_job = pool.submit(fit.fit_oscillator, setup)
        blocks = fit.fit_blocks(setup)
        oscillator = oscillator_job.result()
    return dict(oscillator=oscillator, blocks=blocks, model=derive(setup, oscillator, blocks))


def figures(setup, fits, lock_us, relocks, band, cpu):
    oscillator, blocks, params = fits["oscillator"], fits["blocks"], fits["model"]
    worst, best, missed, index = worst_relock(relocks, RELOCK_WINDOW * 1e6)
    out = {"lock_us": lock_us, "relock_us": worst, "relock_unlocked": missed, "relock_worst_phase": index / RETURNS}
    if best is not None:
        out["relock_best_us"] = best
    if band is not None:
        out["bandwidth_mhz"] = band["bandwidth"] * 1e-6
        out["peaking_db"] = band["peaking"]
    out |= {
        "fref_mhz": setup.fref * 1e-6,
        "crossover_mhz": params["fc"] * 1e-6,
        "tracking_ki_wanted": params["ki_wanted"],
        "sampler_jitter_ps": SAMPLER_JITTER * 1e12,
        "fit_band": oscillator["band"],
        "fit_code": oscillator["code"],
        "fit_f0_ghz": oscillator["f0"] * 1e-9,
        "fit_kvp_mhz_per_v": oscillator["kvp"] * 1e-6,
        "fit_kdac_mhz_per_v": oscillator["kdac"] * 1e-6,
        "fit_code_step_khz": oscillator["kcode"] * 1e-3,
        "fit_band_step_mhz": oscillator["step"] * 1e-6,
        "fit_icp_up_ua": blocks["icp_up"] * 1e6,
        "fit_icp_dn_ua": blocks["icp_dn"] * 1e6,
        "fit_pump_gain_5ps": blocks["gains"]["5"],
        "fit_pump_gain_10ps": blocks["gains"]["10"],
        "fit_pump_gain_30ps": blocks["gains"]["30"],
        "fit_pump_gain_50ps": blocks["gains"]["50"],
        "fit_pump_zero_ps": blocks["pump_zero"] * 1e12,
        "fit_sampler_zero_ps": blocks["sampler_zero"] * 1e12,
        "fit_sampler_to_pump_ps": blocks["offset"] * 1e12,
        "fit_compliance_up_v": blocks["clamp_up"],
        "fit_compliance_dn_v": blocks["clamp_dn"],
        "fit_pfd_ref_to_up_ps": blocks["up_delay"] * 1e12,
        "fit_pfd_div_to_dn_ps": blocks["dn_delay"] * 1e12,
        "fit_pfd_reset_ps": blocks["reset_width"] * 1e12,
        "fit_sampler_delay_ps": blocks["bb_delay"] * 1e12,
        "fit_filter_kohm": blocks["r_filter"] * 1e-3,
        "fit_filter_pf": blocks["c_filter"] * 1e12,
        "fit_oscillator_cpu_s": oscillator["cpu_s"],
        "fit_blocks_cpu_s": blocks["cpu_s"],
        "model_cpu_s": cpu,
        "bench_cpu_s": oscillator["cpu_s"] + blocks["cpu_s"] + cpu,
    }
    return out


def main():
    setup = fit.Setup()
    (setup.folder / ngrun.TIMES).unlink(missing_ok=True)
    start = time.monotonic()
    fits = fit_all(setup)
    fit_wall = time.monotonic() - start
    (setup.folder / "model_fits.json").write_text(json.dumps(fits, indent=1, default=float))
    # the relock and lock runs side by side, then the bandwidth run in the first free place; the
    # logic's library is linked once before them
    link_library(setup, setup.logic)
    with ThreadPoolExecutor(2) as pool:
        relock_job = pool.submit(relock_run, setup, fits)
        lock_job = pool.submit(lock_run, setup, fits)
        # the bandwidth and peaking rows are judged at the nominal reference only, so a run at
        # either end of the reference range skips them
        band_job = pool.submit(bandwidth_run, setup, fits) if setup.fref == stimulus.F_REF else None
        lock_us, drops, cpu_lock = lock_job.result()
        relocks, cpu_relock = relock_job.result()
        band_result = band_job.result() if band_job else None
    cpu = cpu_lock + cpu_relock
    parts = dict(lock_cpu_s=cpu_lock, relock_cpu_s=cpu_relock, fit_wall_s=fit_wall,
                 model_wall_s=time.monotonic() - start - fit_wall)
    band = None
    if band_result is not None:
        reading, cpu_band = band_result
        cpu += cpu_band
        parts["bandwidth_cpu_s"] = cpu_band
        # a loop not locked over the whole modulation, or a reading that has not settled, has no
        # bandwidth: its rows go unmeasured
        parts["bandwidth_locked"] = int(reading is not None)
        if reading is None:
            print("bandwidth and peaking not measured: the loop was not locked from the start of the modulation "
                  "to its end", file=sys.stderr)
        else:
            parts["bandwidth_spread_db"] = reading["spread_db"]
            parts["bandwidth_settled"] = int(reading["settled"])
            parts |= window_figures(reading["windows"])
            fits["response"] = [[[abs(value), float(np.angle(value))] for value in one] for one in reading["windows"]]
            if reading["settled"]:
                band = reading
            else:
                parts["bandwidth_unsettled_mhz"] = reading["bandwidth"] * 1e-6
                parts["peaking_unsettled_db"] = reading["peaking"]
                print(f"bandwidth and peaking not measured: a tone's gain differs by {reading['spread_db']:.3f} dB "
                      f"between the tone windows, more than {MOD_SPREAD_DB} dB", file=sys.stderr)
    relocks = [None if value is None else value * 1e6 for value in relocks]
    fits["relock_us"] = relocks
    (setup.folder / "model_fits.json").write_text(json.dumps(fits, indent=1, default=float))
    # a run that never locks prints its whole length after reset release, a lower bound
    unlocked = lock_us is None
    if unlocked:
        lock_us = LOCK_STOP - RESET_RELEASE
    printed = figures(setup, fits, lock_us * 1e6, relocks, band, cpu)
    printed["lock_unlocked"] = int(unlocked)
    printed["lock_drops"] = drops
    printed |= parts
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
