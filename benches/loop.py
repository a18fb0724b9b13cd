import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loopmeasure as lm  # noqa: E402
import ngrun  # noqa: E402
from fit import Setup, divider_chain, divider_start, fit_blocks, fit_oscillator, opposite_sense_pct  # noqa: E402
import registers  # noqa: E402
import stimulus  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F_REF = stimulus.F_REF
T_REF = 1 / F_REF
T_LOGIC = 2 * T_REF
F_OUT = 32 * F_REF

# settling run: the verdict windows are the run's last two
PRESET_PPM = 150.0
START_ERROR = 200e-12
START_LEAD = 300e-12
# the run stops SETTLE_MARGIN reference cycles and both verdict windows after the logic first
# enters its locked state, and its verdict is read one period before that; a loop that locks late
# or never runs on to SETTLE_LONGEST, where the windows then hold cycles out of the locked state
SETTLE_MARGIN = 4
SETTLE_LONGEST = 3.0e-6
SETTLE_STOP = SETTLE_LONGEST + T_REF
SETTLE_AFTER_LOCK = (2 * lm.LOCK_WINDOW + SETTLE_MARGIN + 1) * T_REF

# steps run: the phase and frequency steps that the agreement rows compare, and the full-period
# step of the make target
FULL_STEP = T_REF
PHASE_LIKE = dict(phase=stimulus.PHASE_STEP, full_period=FULL_STEP)
AGREEMENT_STEPS = ("phase", "frequency")
# the proportional loop takes up the release's phase error of about 40 to 50 ps within 0.13 us at
# every corner, so the 16 cycles of wander ahead of the first step start 0.15 us after the release;
# the wander check still fails a loop that has not settled by then
STEPS_PULL_IN = 0.10e-6
STEPS_BEFORE = 16
STEP_SETTLED = 2e-12

# ten-cycle transistor run. Over the first 20 to 30 ns the oscillator's frequency rises by about 0.15 %
# while its amplitude loop settles and vp - vn recovers from the start, and the supply current by about
# 1.7 %. The timing run therefore lasts until its last two windows of FREQUENCY_CYCLES agree within
# FREQUENCY_SETTLED, the reference keeps to the timing run's own divided edges and then to its settled
# period, and the judged cycles begin at JUDGED_FROM
CYCLES = 10
LEAD = 50e-12
WARM_EDGE = 5.5e-9
TIMING_STOP = 30e-9
FREQUENCY_CYCLES = 16
FREQUENCY_SETTLED = 100.0
JUDGED_FROM = 18e-9
# the reference's mean lead may move by LEAD_DRIFT over the judged cycles, and the supply current of
# their first two cycles may differ from that of their last two by POWER_SETTLED
LEAD_DRIFT = LEAD / 2
POWER_SETTLED = 0.5e-2

# register writes: a request high for WRITE_HIGH logic cycles and low for WRITE_LOW, from
# WRITES_START. The model oscillator's clk_logic rises within 0.1 ns of every multiple of T_LOGIC,
# so the requests start half a cycle off that grid; the reset synchroniser lets the first request be
# sampled only at the fourth clock edge, and the write then lands two edges later, 3.5 cycles after
# the request rose, while its data holds for four
WRITES_START = 1.5 * T_LOGIC
WRITE_HIGH = 3
WRITE_LOW = 2

# truncation error tolerance of the hybrid runs. ngspice drops trtol from 7 to 1 for the whole
# circuit once an XSPICE device is in it. At 3 the settled phase error moved by 0.05 ps with 0.7
# of the time points, but the control voltage by 1.5 mV a cycle, which the frequency step's
# cycle-by-cycle comparison reads, so the steps run keeps 1
SETTLE_TRTOL = 3
STEPS_TRTOL = 1

# ngspice time-outs (minutes)
SETTLE_MINUTES = 135
STEPS_MINUTES = 120
TRANSISTOR_MINUTES = 70


def run_deck(text, folder, name, minutes):
    """One ngspice run through ngrun; (log text, CPU seconds of that process alone, wall seconds)."""
    start = time.monotonic()
    text, cpu = ngrun.run(text, folder, name, minutes)
    return text, cpu, time.monotonic() - start


def check_trtol(text, name, trtol):
    """A hybrid run must report the truncation error tolerance it was given for its XSPICE devices."""
    if f"override trtol to {trtol} " not in text.lower():
        raise ngrun.SimulationError(f"{name}: ngspice did not report trtol {trtol} for the XSPICE devices")


def timepoints(text):
    match = re.search(r"(?im)^\s*transient timepoints\s*=\s*(\d+)", text)
    return int(match.group(1)) if match else -1


def preamble(setup, title, solver="klu"):
    # both gmin steppings failed on every loop deck at tt before source stepping found the operating
    # point, which it then finds alone within 1.2 uV, in a quarter to a third of the time
    return f"""{title}
.include {setup.header}
.include {setup.netlist}
.option method=trap {solver} gminsteps=0
vdd vdd 0 {setup.vdd}
* the ten-cycle run at slow stopped with a time step too small in this supply's branch while it was
* a bare source, so it has wiring and decoupling
vlevels levels_source 0 {setup.vdd}
rlevels levels_source vdd_levels 1
clevels vdd_levels 0 10p
"""


def level_sources(name, value, width):
    """Static logic levels behind a kit buffer each, as the logic's outputs would be; name0 is the lsb.
    The buffers draw from their own supply, which the analog blocks' power leaves out."""
    lines = []
    for index in range(width):
        level = "vdd_levels" if (value >> index) & 1 else "0"
        lines.append(f"x{name}{index}_buf {name}{index} {level} vdd_levels 0 sg13g2_buf_1")
    return lines


def finish(lines, control):
    """The deck's text with its control section and end."""
    return "\n".join([*lines, ".control", *control, ".endc", ".end"]) + "\n"


def table_control(settings, table, vectors):
    """Control lines of a run whose vectors are written as one table with a single time column."""
    return [*settings, "set wr_singlescale", "set wr_vecnames", "run", "rusage all", f"wrdata {table} {vectors}"]


def bias_block():
    return "xbias bias_ok i_osc i_div i_buf i_cp i_amp vcm vref_lo vref_hi vdd 0 bias"


def diode_load(pin):
    # stands for the receiving block's own mirror input
    return f"x{pin}_load {pin} {pin} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"


def fitted_frequency(fit, code):
    """The behavioural oscillator's frequency at a code, through the fitted straight dac."""
    offset = fit["dac_zero"] + fit["dac_lsb"] * code - fit["vdac0"]
    return fit["f0"] + fit["kdac"] * offset + fit["kdac2"] * offset ** 2


def preset_code(fit):
    """A code preset PRESET_PPM or more above the fitted code (below it near the top rail), on a
    multiple of 4 so that the reset value of PRESET_LOW serves."""
    target = fit["code"]
    for sense in (1, -1):
        code = target - target % 4
        while 0 <= code + 4 * sense <= 1023:
            code += 4 * sense
            if abs(fitted_frequency(fit, code) / fitted_frequency(fit, target) - 1) * 1e6 >= PRESET_PPM:
                return code
    raise lm.MeasureError(f"no code lies {PRESET_PPM:g} ppm from the fitted code {target}")


# logic

LOGIC_INPUTS = ["clk_logic", "rst_n", "bias_ok", "bb_even", "bb_odd", "ref_missing", "ref_tick", "out_en", "reg_req",
                "reg_we", "reg_addr2", "reg_addr1", "reg_addr0"] + [f"reg_wdata{index}" for index in range(7, -1, -1)]
LOGIC_OUTPUTS = ([f"band{index}" for index in range(4, -1, -1)] + [f"dac{index}" for index in range(9, -1, -1)]
                 + ["hold", "out_en_sync", "lock", "ref_lost", "cal_fail", "state2", "state1", "state0", "reg_ack"]
                 + [f"reg_rdata{index}" for index in range(7, -1, -1)])
# outputs brought out as analog levels for the record, and those that drive a block
WATCHED = ["state2", "state1", "state0", "lock", "band4", "band3", "band2", "band1", "band0"]
DRIVING = [f"dac{index}" for index in range(10)] + ["hold"]


def logic_lines(setup, library, writes):
    """The logic through d_cosim. Its inputs pass adc bridges, the outputs that drive a block pass
    dac bridges and kit buffers, and the register port is driven by the bench."""
    vdd = setup.vdd
    lines = [
        f"vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})",
        "xrst_buf rst_n rst_src vdd_levels 0 sg13g2_buf_1",
        "xout_en out_en vdd_levels vdd_levels 0 sg13g2_buf_1",
        f".model to_digital adc_bridge in_low={0.4 * vdd:.3f} in_high={0.6 * vdd:.3f} rise_delay=10p fall_delay=10p",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=30p t_fall=30p",
        f'.model logic d_cosim simulation="./{library.name}" delay=100p',
    ]
    lines += registers.sources(writes, vdd, T_LOGIC, start=WRITES_START, high=WRITE_HIGH, low=WRITE_LOW)
    digital_in = [f"l_{name}" for name in LOGIC_INPUTS]
    lines.append(f"ain [{' '.join(LOGIC_INPUTS)}] [{' '.join(digital_in)}] to_digital")
    lines.append(f"acore [{' '.join(digital_in)}] [{' '.join('l_' + name for name in LOGIC_OUTPUTS)}] logic")
    lines.append(f"aout [{' '.join('l_' + name for name in DRIVING)}] [{' '.join(name + '_l' for name in DRIVING)}] to_analog")
    for name in DRIVING:
        lines.append(f"x{name}_buf {name} {name}_l vdd_levels 0 sg13g2_buf_1")
    lines.append(f"awatch [{' '.join('l_' + name for name in WATCHED)}] [{' '.join('w_' + name for name in WATCHED)}] to_analog")
    return lines


def loop_core():
    """Blocks that are transistors in both runs."""
    return [
        bias_block(),
        "xpfd ref_in div ref up upb dn dnb ref_missing pump_hold vdd 0 pfd",
        "xcp up upb dn dnb pump_hold hold vp vn i_cp vdd 0 chargepump",
        "xpf vp vn vcm i_amp vdd 0 propfilter",
        "xdac dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vref_lo vref_hi vdac vdd 0 dac",
        "xsmp up dn ref div clk_logic bb_even bb_odd ref_tick vdd 0 sampler",
    ]


def link_library(setup, library):
    # ngspice may lower the case of a model path, so the library is reached through a link here
    place = setup.folder / library.name
    place.unlink(missing_ok=True)
    place.symlink_to(library)


# settling run

def hybrid_lines(setup, fit, edges, writes, t_step):
    """Reference, transistor blocks, behavioural oscillator and dividers, and the logic."""
    lines = list(stimulus.reference_source(edges, setup.vdd))
    lines += loop_core()
    lines += [diode_load(pin) for pin in ("i_osc", "i_div", "i_buf")]
    lines.append("nvco vp vn vdac div clk_logic phase ferr vdd 0 vco_fit")
    lines.append(
        f".model vco_fit vco_phase f0={fit['f0']} kdac={fit['kdac']} kdac2={fit['kdac2']} kvp={fit['kvp']} "
        f"kcm={fit['kcm']} vdac0={fit['vdac0']} vcm0={fit['vcm0']} f_nom={F_OUT} t_step={t_step}")
    # varactor and band inputs of the transistor oscillator, as estimated loads
    lines += ["cw_vp vp 0 40f", "cw_vn vn 0 40f", "cw_vdac vdac 0 60f", "cw_div div 0 10f", "cw_clk clk_logic 0 20f"]
    lines += logic_lines(setup, setup.logic_short, writes)
    return lines


def preset_writes(code, control):
    """Writes at time 0 of a code preset and then CONTROL, which starts acquisition from it."""
    writes = [(0.0, write) for write in registers.preset(code) if write != (registers.PRESET_LOW, 0)]
    return writes + [(0.0, (registers.CONTROL, control))]


def hybrid_deck(setup, fit, title, edges, writes, stop, table, trtol, t_step=20e-12, max_step=400e-12, until=()):
    lines = [preamble(setup, title)]
    lines += hybrid_lines(setup, fit, edges, writes, t_step)
    watched = " ".join(f"v(w_{name})" for name in WATCHED)
    vectors = f"v(xpfd.ref_clk) v(div) v(vp) v(vn) v(vdac) v(hold) {watched} " + " ".join(f"v(dac{i})" for i in range(10))
    lines.append(f".save {vectors}")
    lines.append(f".tran {max_step} {stop} 0 {max_step}")
    control = table_control([f"set xtrtol={trtol}"], table, vectors)
    if until:
        at = control.index("run") + 1
        control = control[:control.index("run")] + list(until) + control[at:]
    return finish(lines, control)


def locked_stop(vdd, stop, after):
    """Control lines that run the transient until the logic first enters its locked state (LOCKED
    100) and then for `after` more, or to stop. The levels keep clear of the bridges' undefined
    vdd/2."""
    high, low = 0.75 * vdd, 0.25 * vdd
    return [
        f"stop when v(w_state2) > {high:g} when v(w_state1) < {low:g} when v(w_state0) < {low:g}",
        "run",
        "let last = length(time) - 1",
        # a resume after the whole span would start the run again
        f"if time[last] < {stop - T_REF / 2:.6e}",
        f"let settle_end = time[last] + {after:.6e}",
        "delete all",
        "stop when time > $&settle_end",
        "resume",
        "end",
    ]


def settling_writes(fit, preset):
    return preset_writes(preset, registers.control(band=fit["band"]))


def settling_deck(setup, fit, writes, delay):
    edges = stimulus.edge_times(T_REF, SETTLE_STOP, start=delay)
    return hybrid_deck(setup, fit, "settling run: behavioural oscillator and dividers, other blocks transistors",
                       edges, writes, SETTLE_STOP, "settle.txt", SETTLE_TRTOL,
                       until=locked_stop(setup.vdd, SETTLE_STOP, SETTLE_AFTER_LOCK))


def hybrid_table(setup, name):
    """Edges, logic state, band, code, control voltage and hold of a hybrid run's table."""
    names = ["v(xpfd.ref_clk)", "v(div)", "v(vp)", "v(vn)", "v(vdac)", "v(hold)"]
    names += [f"v(w_{name})" for name in WATCHED] + [f"v(dac{index})" for index in range(10)]
    table = lm.read_table(setup.folder / name, names)
    time_axis, half = table["time"], setup.vdd / 2
    released = lm.crossings(time_axis, table["v(hold)"], half, rising=False)
    if not len(released):
        raise lm.MeasureError(f"the logic never released the pump's hold in {name}")
    return dict(
        time=time_axis,
        ref_edges=lm.crossings(time_axis, table["v(xpfd.ref_clk)"], half),
        div_edges=lm.crossings(time_axis, table["v(div)"], half),
        state=lm.bus_value(table, [f"v(w_{name})" for name in WATCHED[:3]], half),
        band=lm.bus_value(table, [f"v(w_{name})" for name in WATCHED[4:]], half),
        code=lm.bus_value(table, [f"v(dac{index})" for index in range(9, -1, -1)], half),
        control=table["v(vp)"] - table["v(vn)"],
        hold=table["v(hold)"],
        release=float(released[0]),
        half=half)


def check_band(run, fit, stop):
    """The logic must drive the fitted band from the release of the hold to stop."""
    time_axis = run["time"]
    bands = set(run["band"][(time_axis > run["release"]) & (time_axis <= stop)].tolist())
    if bands != {fit["band"]}:
        raise lm.MeasureError(f"the logic drove band {sorted(bands)} while the oscillator is fitted in band {fit['band']}")


def settling_run(setup, fit, minutes):
    """From a preset code off frequency and START_LEAD of phase error to the lock verdict over the
    run's last two windows."""
    preset = preset_code(fit)
    writes = settling_writes(fit, preset)
    # a quarter period of error at the release wound the acquisition's code 70 codes past its
    # target and back
    delay = start_delay(fit, Steps(writes), preset, START_LEAD)
    text, cpu, wall = run_deck(settling_deck(setup, fit, writes, delay), setup.folder, "settle", minutes)
    check_trtol(text, "settle", SETTLE_TRTOL)
    out = settling_figures(setup, fit, preset)
    return out | dict(preset=preset, cpu_s=cpu, wall_s=wall, points=timepoints(text))


def settling_end(time_axis):
    """End of the verdict windows: one period before the run's last time point, which is the
    locked stop or SETTLE_STOP."""
    stop = float(time_axis[-1])
    if stop > SETTLE_STOP + T_REF or stop < SETTLE_AFTER_LOCK:
        raise lm.MeasureError(f"the settling run ended at {stop * 1e6:.3f} us")
    return stop - T_REF


def check_preset(run, preset):
    """The code must start from the preset at the release of the hold, so a lost write fails."""
    at = int(np.searchsorted(run["time"], run["release"] + T_LOGIC / 2))
    if at >= run["time"].size or run["code"][at] != preset:
        found = run["code"][min(at, run["time"].size - 1)]
        raise lm.MeasureError(f"the code was {found} half a logic cycle after the release, not the preset {preset}")


def settling_figures(setup, fit, preset):
    run = hybrid_table(setup, "settle.txt")
    time_axis = run["time"]
    end = settling_end(time_axis)
    start_error = lm.start_error(run["ref_edges"], run["div_edges"], run["release"])
    if abs(start_error) < START_ERROR:
        raise lm.MeasureError(f"the settling run started with {start_error * 1e12:.0f} ps of phase error, "
                              f"under {START_ERROR * 1e12:.0f} ps")
    at_edges = np.minimum(np.searchsorted(time_axis, run["ref_edges"]), time_axis.size - 1)
    verdict = lm.lock_verdict(run["ref_edges"], run["div_edges"], run["state"][at_edges], run["code"][at_edges],
                              time_axis, run["control"], fit["kvp"] / F_OUT * 1e6, end)
    check_band(run, fit, end)
    check_preset(run, preset)
    judged = time_axis <= end
    return dict(verdict=verdict, start_error=start_error, release=run["release"],
                track=lm.first_tracking(time_axis, run["state"], run["release"]),
                locked=lm.first_tracking(time_axis, run["state"], run["release"], (lm.LOCKED_STATE,)),
                lock_code=int(run["code"][judged][-1]), end=end, stop=float(time_axis[-1]))


# steps run

class Steps:
    """Times of a steps run: the release of the hold, each of the given steps one STEP_WINDOW after
    the one before, and the end."""

    def __init__(self, writes, kinds=AGREEMENT_STEPS, window=stimulus.STEP_WINDOW):
        unknown = set(kinds) - set(PHASE_LIKE) - {"frequency"}
        if unknown or not kinds:
            raise lm.MeasureError(f"no steps run has the steps {sorted(unknown) or 'none'}")
        timed = registers.schedule(writes, WRITES_START, T_LOGIC, WRITE_HIGH, WRITE_LOW)
        # the logic releases the hold about four logic cycles after the request of its last write
        self.release = timed[-1][0] + 4 * T_LOGIC
        self.latest_release = self.release + 4 * T_LOGIC
        first = self.latest_release + STEPS_PULL_IN + STEPS_BEFORE * T_REF
        self.kinds = list(kinds)
        self.at = {kind: first + index * window for index, kind in enumerate(kinds)}
        # the phase-like steps delay every later edge, the frequency step's first short period
        # among them (frequency_step_edge)
        self.stop = first + len(kinds) * window + sum(PHASE_LIKE.get(kind, 0.0) for kind in kinds)


def steps_writes(fit):
    return preset_writes(fit["code"], registers.control(band=fit["band"], freeze=True))


def start_delay(fit, schedule, code, lead=0.0):
    """Reference delay that puts its edges lead ahead of the divided edges at the release of the
    hold: the code 512 held until then moves the divided phase from its start at whole periods."""
    drift = -(fitted_frequency(fit, 512) / fitted_frequency(fit, code) - 1) * schedule.release
    return (drift - lead) % T_REF or T_REF


def steps_edges(fit, schedule, frequency_step=True):
    phase_steps = [(schedule.at[kind], PHASE_LIKE[kind]) for kind in schedule.kinds if kind in PHASE_LIKE]
    frequency = None
    if frequency_step and "frequency" in schedule.at:
        frequency = (schedule.at["frequency"], stimulus.FREQUENCY_STEP_PPM)
    return stimulus.edge_times(T_REF, schedule.stop, start=start_delay(fit, schedule, fit["code"]),
                               phase_steps=phase_steps, frequency_step=frequency)


def frequency_step_edge(fit, schedule):
    """Half a period ahead of the reference edge that starts the first short period. edge_times
    adds the phase-like steps after it has placed the frequency step, so that edge comes as much
    later than the schedule's frequency step as the phase-like steps ahead of it."""
    edges, plain = steps_edges(fit, schedule), steps_edges(fit, schedule, frequency_step=False)
    count = min(edges.size, plain.size)
    changed = np.flatnonzero(np.abs(np.diff(edges[:count]) - np.diff(plain[:count])) > 1e-15)
    if not changed.size:
        raise lm.MeasureError("the steps run's reference has no frequency step")
    return float(edges[changed[0]] - T_REF / 2)


def steps_deck(setup, fit, schedule, name="steps"):
    edges = steps_edges(fit, schedule)
    return hybrid_deck(setup, fit, "steps run: behavioural oscillator and dividers, other blocks transistors, "
                       "integral frozen", edges, steps_writes(fit), schedule.stop, f"{name}.txt", STEPS_TRTOL)


def steps_run(setup, fit, minutes, kinds=AGREEMENT_STEPS, name="steps"):
    """The proportional loop alone at the fitted band and code: the steps that the model is
    compared on."""
    schedule = Steps(steps_writes(fit), kinds)
    text, cpu, wall = run_deck(steps_deck(setup, fit, schedule, name), setup.folder, name, minutes)
    check_trtol(text, name, STEPS_TRTOL)
    out = steps_figures(setup, fit, schedule, name)
    return out | dict(cpu_s=cpu, wall_s=wall, stop=schedule.stop, points=timepoints(text))


def steps_figures(setup, fit, schedule, name="steps"):
    run = hybrid_table(setup, f"{name}.txt")
    time_axis = run["time"]
    if run["release"] > schedule.latest_release:
        raise lm.MeasureError(f"the logic released the hold at {run['release'] * 1e6:.3f} us, after "
                              f"{schedule.latest_release * 1e6:.3f} us, which leaves no settled cycles before the steps")
    check_band(run, fit, schedule.stop)
    live = time_axis > run["release"] + T_LOGIC
    codes = sorted(set(run["code"][live].tolist()))
    if codes != [fit["code"]]:
        raise lm.MeasureError(f"the integral freeze did not hold the code at {fit['code']}: {codes}")
    held = lm.crossings(time_axis[live], run["hold"][live], run["half"])
    if len(held):
        raise lm.MeasureError(f"the logic held the pump during the steps at {held[0] * 1e6:.3f} us")
    times = dict(schedule.at)
    if "frequency" in times:
        times["frequency"] = frequency_step_edge(fit, schedule)
    steps = {kind: dict(ref_edges=run["ref_edges"], div_edges=run["div_edges"], step_time=at)
             for kind, at in times.items()}
    start_error = lm.start_error(run["ref_edges"], run["div_edges"], run["release"])
    return dict(steps=steps, start_error=start_error, release=run["release"], schedule=vars(schedule))


# ten-cycle transistor run

def transistor_deck(setup, fit, ref_edges, hold, stop, table="transistor.txt", max_step=4e-12):
    """Every analog block as transistors, the band and code static behind kit buffers as the logic
    holds them, and the pump's hold asserted (hold=True) or released from the start."""
    # klu found no operating point for the whole transistor loop at tt
    lines = [preamble(setup, "transistor loop: every analog block as transistors", "sparse")]
    # 1 Tohm from every node to ground, without which the slow corner stopped with a time step
    # too small in the bias block's resistor string
    lines.append(".option rshunt=1e12")
    lines += stimulus.reference_source(ref_edges, setup.vdd)
    lines += loop_core()
    lines += level_sources("band", fit["band"], 5)
    lines += level_sources("dac", fit["code"], 10)
    lines.append(f"xhold_buf hold {'vdd_levels' if hold else '0'} vdd_levels 0 sg13g2_buf_1")
    lines += [
        "xen_buf out_en_sync vdd_levels vdd_levels 0 sg13g2_buf_1",
        "xosc osc_p osc_n band4 band3 band2 band1 band0 vp vn vdac i_osc vdd 0 oscillator",
        *divider_chain(),
        "xbuf osc_p osc_n out_en_sync clk_out_p clk_out_n i_buf vdd 0 outbuf",
        "cload_p clk_out_p 0 80f",
        "cload_n clk_out_n 0 80f",
        # the logic's clock input and the sampler's pairing flops are its load
        "cw_clk clk_logic 0 20f",
        ".ic v(osc_p)=1.3 v(osc_n)=1.1",
        divider_start(setup.vdd),
    ]
    vectors = "v(xpfd.ref_clk) v(div) v(osc_p) v(osc_n) v(vp) v(vn) i(vdd)"
    lines.append(f".save {vectors}")
    lines.append(f".tran {max_step} {stop} 0 {max_step}")
    return finish(lines, table_control([], table, vectors))


def transistor_timing(setup, fit, minutes):
    """The loop with the pump held and one reference edge: the divided edges that the reference is
    placed on, the delay from the reference source to the pfd's internal edge, and the settled
    free-running frequency of the transistor oscillator at the fitted code."""
    deck = transistor_deck(setup, fit, [WARM_EDGE], True, TIMING_STOP, "transistor_timing.txt")
    text, cpu, wall = run_deck(deck, setup.folder, "transistor_timing", minutes)
    table = lm.read_table(setup.folder / "transistor_timing.txt", ["v(xpfd.ref_clk)", "v(div)", "v(osc_p)", "v(osc_n)"])
    time_axis, half = table["time"], setup.vdd / 2
    osc_edges = lm.crossings(time_axis, table["v(osc_p)"] - table["v(osc_n)"], 0.0)
    div_edges = lm.crossings(time_axis, table["v(div)"], half)
    clock = lm.crossings(time_axis, table["v(xpfd.ref_clk)"], half)
    if not len(div_edges) or len(clock) != 1:
        raise lm.MeasureError(f"the timing run gave {len(div_edges)} divided edges and {len(clock)} reference edges")
    frequency, departure = lm.settled_frequency(osc_edges, FREQUENCY_CYCLES, FREQUENCY_SETTLED)
    return dict(frequency=frequency, departure_ppm=departure, div_edges=div_edges.tolist(),
                offset=float(clock[0] - WARM_EDGE), cpu_s=cpu, wall_s=wall, stop=TIMING_STOP, points=timepoints(text))


def settled_power(time_axis, current, divided, vdd, bound=POWER_SETTLED):
    """Mean supply power over the judged cycles; the mean current of their first two cycles must lie
    within bound of that of their last two."""
    if len(divided) < 5:
        raise lm.MeasureError(f"{len(divided) - 1} judged cycles are too few for a settled power")
    early = lm.average(time_axis, current, divided[0], divided[2])
    late = lm.average(time_axis, current, divided[-3], divided[-1])
    moved = early / late - 1
    if not abs(moved) <= bound:
        raise lm.MeasureError(f"the supply current moved {moved * 100:.2f} % over the judged cycles, more than "
                              f"{bound * 100:g} %")
    return -lm.average(time_axis, current, divided[0], divided[-1]) * vdd, moved


def reference_plan(timing):
    """Predicted divided edges (the timing run's own, then its settled period on), the reference
    source's edges alternately LEAD ahead and behind them, the index of the first judged edge and
    the run's stop."""
    period = 32 / timing["frequency"]
    predicted = lm.placed_edges(timing["div_edges"], period, CYCLES + 4)
    predicted = predicted[predicted > 1e-9]
    sense = np.where(np.arange(predicted.size) % 2 == 0, 1.0, -1.0)
    edges = predicted - sense * LEAD - timing["offset"]
    first = int(np.searchsorted(predicted, JUDGED_FROM))
    if first + CYCLES >= predicted.size:
        raise lm.MeasureError(f"{predicted.size - first} predicted edges from {JUDGED_FROM * 1e9:.1f} ns, "
                              f"{CYCLES + 1} needed")
    # the divided edge that closes the last cycle rises within this
    stop = float(predicted[first + CYCLES] + 0.5e-9)
    return predicted, edges[edges < stop], first, stop


def full_correction(blocks):
    """Change of v(vp) - v(vn) a second of lead that Icp gives into the filter: the pump drives Icp
    into one side's capacitance and draws it from the other's. Icp and the capacitance come from
    the block fit at the corner."""
    icp, capacitance = blocks["icp"], blocks["c_filter"]
    if not (icp > 0 and capacitance > 0):
        raise lm.MeasureError(f"the block fit gave Icp {icp:g} A and {capacitance:g} F a side")
    return 2 * icp / capacitance


def transistor_run(setup, fit, blocks, timing, minutes):
    """Ten judged cycles with the pump live from the start and every reference edge placed on a
    divided edge, alternately LEAD ahead and behind: count, correction sign and size, and power."""
    full_gain = full_correction(blocks)
    predicted, edges, first, stop = reference_plan(timing)
    deck = transistor_deck(setup, fit, edges, False, stop)
    text, cpu, wall = run_deck(deck, setup.folder, "transistor", minutes)
    out = transistor_figures(setup, predicted, first, 32 / timing["frequency"], full_gain)
    return out | dict(cpu_s=cpu, wall_s=wall, stop=float(stop), points=timepoints(text))


def transistor_figures(setup, predicted, first, period, full_gain):
    """Count, correction and power of the ten judged cycles from the run's table."""
    table = lm.read_table(setup.folder / "transistor.txt",
                          ["v(xpfd.ref_clk)", "v(div)", "v(osc_p)", "v(osc_n)", "v(vp)", "v(vn)", "i(vdd)"])
    time_axis, half = table["time"], setup.vdd / 2
    ref = lm.crossings(time_axis, table["v(xpfd.ref_clk)"], half)
    div = lm.crossings(time_axis, table["v(div)"], half)
    ref = ref[ref > predicted[first] - period / 2][:CYCLES]
    if len(ref) < CYCLES:
        raise lm.MeasureError(f"only {len(ref)} reference edges in the judged cycles")
    pairs = lm.pair_edges(ref, div)
    divided = [t_div for _, t_div in pairs]
    following = div[div > divided[-1]]
    if not len(following):
        raise lm.MeasureError("the run ended before the divided edge that closes the last cycle")
    divided.append(float(following[0]))
    osc_edges = lm.crossings(time_axis, table["v(osc_p)"] - table["v(osc_n)"], 0.0)
    counts = lm.cycle_counts(osc_edges, divided)
    control = table["v(vp)"] - table["v(vn)"]
    changes = lm.correction_changes(ref, div, time_axis, control)
    errors = np.array([error for error, _ in changes])
    if not np.all(np.diff(np.sign(errors)) != 0):
        raise lm.MeasureError(f"the reference did not alternate lead and lag: {np.round(errors * 1e12, 1)} ps")
    drift = lm.lead_drift(errors)
    if abs(drift) > LEAD_DRIFT:
        raise lm.MeasureError(f"the reference's mean lead moved {drift * 1e12:.1f} ps over the judged cycles: "
                              f"{np.round(errors * 1e12, 1)} ps")
    power, moved = settled_power(time_axis, table["i(vdd)"], divided, setup.vdd)
    shares = lm.correction_shares(changes, full_gain)
    return dict(count_errors=sum(count != 32 for count in counts), counts=counts,
                sign_errors=lm.sign_errors(changes, full_gain), shares=shares, weakest_share=min(shares),
                full_gain=full_gain, changes=[[error * 1e12, change * 1e3] for error, change in changes],
                power_mw=power * 1e3, lead_drift=drift, current_moved=moved, first_judged=float(predicted[first]))


# model comparison

def step_comparison(hybrid, model):
    """Largest differences of the model's step responses from the hybrid's, in % of each step, for
    every step of the hybrid's run; both runs must have held their phase error within STEP_SETTLED
    of its mean ahead of each compared step."""
    cycles = int(stimulus.STEP_WINDOW * F_REF) - 1
    missing = set(hybrid) - set(model)
    if missing or not hybrid:
        raise lm.MeasureError(f"the model has no {sorted(missing) or 'steps'} step to compare")
    for source, responses in (("hybrid", hybrid), ("model", model)):
        for kind in hybrid:
            wander = lm.step_wander(**responses[kind])
            if wander > STEP_SETTLED:
                raise lm.MeasureError(f"the {source}'s phase error moved {wander * 1e12:.2f} ps ahead of its "
                                      f"{kind} step, more than {STEP_SETTLED * 1e12:g} ps")
    out = {}
    for kind in hybrid:
        if kind == "frequency":
            ours = lm.step_frequency(**hybrid[kind], cycles=cycles)
            theirs = lm.step_frequency(**model[kind], cycles=cycles)
            out[kind] = lm.largest_difference(ours, theirs, stimulus.FREQUENCY_STEP_PPM)
        else:
            ours = lm.step_errors(**hybrid[kind], cycles=cycles)
            theirs = lm.step_errors(**model[kind], cycles=cycles)
            out[kind] = lm.largest_difference(ours, theirs, PHASE_LIKE[kind])
    return out


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def loop_main(setup):
    if abs(setup.fref / F_REF - 1) > 1e-9:
        raise lm.MeasureError(f"the loop bench runs at {F_REF:g} Hz, not {setup.fref:g} Hz")
    import model

    started = time.monotonic()
    fits = model.fit_all(setup)
    fit, blocks = fits["oscillator"], fits["blocks"]
    print_figures({
        "preset_band": fit["band"],
        "fitted_code": fit["code"],
        "kvp_mhz_per_v": fit["kvp"] * 1e-6,
        "kdac_mhz_per_v": fit["kdac"] * 1e-6,
        "vn_to_vp_slope_pct": opposite_sense_pct(fit["vp_slope"], fit["vn_slope"]),
        "fit_cpu_s": fit["cpu_s"],
        "fit_wall_s": time.monotonic() - started,
    })

    def transistor_side():
        timing = transistor_timing(setup, fit, minutes=TRANSISTOR_MINUTES)
        transistor = transistor_run(setup, fit, blocks, timing, minutes=TRANSISTOR_MINUTES)
        transistor["timing"] = timing
        begun = time.monotonic()
        steps = model.step_responses(setup, fits)
        return transistor, blocks, steps, time.monotonic() - begun

    # three ngspice processes at most: the settling run and the steps run beside the transistor
    # runs and the model's steps, one after another
    # both hybrid runs load the same library, so it is linked once before they start
    link_library(setup, setup.logic_short)
    with ThreadPoolExecutor(3) as pool:
        settle_job = pool.submit(settling_run, setup, fit, SETTLE_MINUTES)
        steps_job = pool.submit(steps_run, setup, fit, STEPS_MINUTES)
        transistor_job = pool.submit(transistor_side)
        transistor, blocks, model_steps, model_wall = transistor_job.result()
        free_ppm = (transistor["timing"]["frequency"] / fitted_frequency(fit, fit["code"]) - 1) * 1e6
        print_figures({
            "count_errors": transistor["count_errors"],
            "sign_errors": transistor["sign_errors"],
            "weakest_correction_pct": transistor["weakest_share"] * 100,
            "full_correction_mv_per_ps": transistor["full_gain"] * 1e-9,
            "power_mw": transistor["power_mw"],
            "free_running_error_ppm": free_ppm,
            "timing_departure_ppm": transistor["timing"]["departure_ppm"],
            "judged_from_ns": transistor["first_judged"] * 1e9,
            "lead_drift_ps": transistor["lead_drift"] * 1e12,
            "judged_current_moved_pct": transistor["current_moved"] * 100,
            "transistor_cpu_s": transistor["cpu_s"],
            "transistor_wall_s": transistor["wall_s"],
            "transistor_cpu_min_per_us": transistor["cpu_s"] / 60 / (transistor["stop"] * 1e6),
            "timing_cpu_s": transistor["timing"]["cpu_s"],
            "block_fit_cpu_s": blocks["cpu_s"],
            "model_steps_wall_s": model_wall,
        })
        steps = steps_job.result()
        agreement = step_comparison(steps["steps"], model_steps)
        print_figures({
            "phase_step_error_pct": agreement["phase"],
            "frequency_step_error_pct": agreement["frequency"],
            "steps_start_error_ps": steps["start_error"] * 1e12,
            "steps_release_us": steps["release"] * 1e6,
            "steps_cpu_s": steps["cpu_s"],
            "steps_wall_s": steps["wall_s"],
            "steps_points": steps["points"],
            "steps_cpu_min_per_us": steps["cpu_s"] / 60 / (steps["stop"] * 1e6),
        })
        settle = settle_job.result()

    verdict = settle["verdict"]
    (setup.folder / "loop.json").write_text(json.dumps(
        dict(fit=fit, settle=settle, steps={k: v for k, v in steps.items() if k != "steps"}, transistor=transistor),
        indent=1, default=float))
    figures = {
        "locked": verdict["locked"],
        "lock_phase_ps": verdict["mean_phase"] * 1e12,
        "lock_error_ppm": verdict["worst_ppm"],
        "lock_wander_ps": verdict["worst_wander"] * 1e12,
        "static_correction_ppm": verdict["static_ppm"],
        "lock_code_span": verdict["code_span"],
        "start_error_ps": settle["start_error"] * 1e12,
        "preset_code": settle["preset"],
        "lock_code": settle["lock_code"],
        "release_us": settle["release"] * 1e6,
        "settle_end_us": settle["end"] * 1e6,
    }
    if settle["track"] is None:
        print("the logic never entered track in the settling run", file=sys.stderr)
    else:
        figures["track_us"] = settle["track"] * 1e6
    if settle["locked"] is None:
        print("the logic never entered its locked state in the settling run", file=sys.stderr)
    else:
        figures["locked_us"] = settle["locked"] * 1e6
    print_figures(figures | {
        "settle_cpu_s": settle["cpu_s"],
        "settle_wall_s": settle["wall_s"],
        "settle_points": settle["points"],
        "settle_cpu_min_per_us": settle["cpu_s"] / 60 / (settle["stop"] * 1e6),
        "bench_wall_s": time.monotonic() - started,
    })
    return 0


def full_period_main(setup):
    """The full-period step of the steps run against the model's, outside CI."""
    if abs(setup.fref / F_REF - 1) > 1e-9:
        raise lm.MeasureError(f"the loop bench runs at {F_REF:g} Hz, not {setup.fref:g} Hz")
    import model

    started = time.monotonic()
    fit = fit_oscillator(setup)
    print_figures({"preset_band": fit["band"], "fitted_code": fit["code"], "fit_cpu_s": fit["cpu_s"]})

    def model_side():
        blocks = fit_blocks(setup)
        fits = dict(oscillator=fit, blocks=blocks, model=model.derive(setup, fit, blocks))
        return blocks, model.step_responses(setup, fits)

    link_library(setup, setup.logic_short)
    with ThreadPoolExecutor(2) as pool:
        steps_job = pool.submit(steps_run, setup, fit, STEPS_MINUTES, ("full_period",), "full_period")
        blocks, model_steps = pool.submit(model_side).result()
        steps = steps_job.result()
    agreement = step_comparison(steps["steps"], model_steps)
    print_figures({
        "full_period_step_error_pct": agreement["full_period"],
        "steps_start_error_ps": steps["start_error"] * 1e12,
        "block_fit_cpu_s": blocks["cpu_s"],
        "steps_cpu_s": steps["cpu_s"],
        "steps_wall_s": steps["wall_s"],
        "steps_cpu_min_per_us": steps["cpu_s"] / 60 / (steps["stop"] * 1e6),
        "bench_wall_s": time.monotonic() - started,
    })
    return 0


def main(argv):
    if argv[1:] == ["model"]:
        import model
        return model.main()
    if argv[1:] == ["loop"]:
        return loop_main(Setup())
    if argv[1:] == ["full-period"]:
        return full_period_main(Setup())
    print("usage: loop.py model | loop | full-period", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ngrun.SimulationError, lm.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
