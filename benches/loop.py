import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loopmeasure as lm  # noqa: E402
import ngrun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F_REF = 156.25e6
T_REF = 1 / F_REF
F_OUT = 32 * F_REF
BAND_START = 16
CODES = (0, 256, 512, 768, 1023)
CARRIES = ((0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (63, 64), (127, 128), (131, 132), (255, 256),
           (511, 512), (1022, 1023))
SETTLE_US = 0.9
LOCK_WINDOW = 64
LOCK_WANDER = 50e-12
LOCK_PPM = 50.0
PHASE_LEAD = 150e-12
SETTLE_LEAD = 200e-12
CYCLES = 10


class Setup:
    def __init__(self):
        environment = os.environ
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.corner = environment.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.temp = float(environment["SIGNOFF_TEMP"])
        # the logic is built with a bias wait of 2 cycles instead of 64, which saves 0.8 us of
        # simulated time a run and changes nothing else
        self.logic_short = ROOT / "build/logic/pacholt_cosim_short_wait.so"
        if not self.logic_short.exists():
            raise ngrun.SimulationError(f"{self.logic_short} is missing: run make build")


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def preamble(setup, title):
    return f"""{title}
.include {setup.header}
.include {setup.netlist}
.option method=trap
vdd vdd 0 {setup.vdd}
"""


def level_sources(name, value, width, vdd):
    """Static logic levels behind a kit buffer each, as the logic's outputs would be; name0 is the lsb."""
    lines = []
    for index in range(width):
        level = vdd * ((value >> index) & 1)
        lines.append(f"v{name}{index} {name}{index}_src 0 {level}")
        lines.append(f"x{name}{index}_buf {name}{index} {name}{index}_src vdd 0 sg13g2_buf_1")
    return lines


def finish(lines, control):
    """The deck's text with its control section and end."""
    return "\n".join([*lines, ".control", *control, ".endc", ".end"]) + "\n"


def table_control(commands, table, vectors):
    """Control lines of a run whose vectors are written as one table with a single time column."""
    return ["set wr_singlescale", "set wr_vecnames", "run", *commands, f"wrdata {table} {vectors}"]


def bias_block():
    return "xbias bias_ok i_osc i_div i_buf i_cp i_amp vcm vref_lo vref_hi vdd 0 bias"


def diode_load(pin):
    # stands for the receiving block's own mirror input
    return f"x{pin}_load {pin} {pin} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"


# oscillator fit

def oscillator_fit_deck(setup, band, runs):
    """Transistor oscillator with the divider and buffer on its tank; one transient per run."""
    lines = [preamble(setup, f"oscillator fit, band {band}"), bias_block()]
    lines += [diode_load(pin) for pin in ("i_cp", "i_amp")]
    lines += level_sources("band", band, 5, setup.vdd)
    lines.append(".param vp_set=0.8 vn_set=0.8 vdac_set=0.7")
    lines.append("vvp vp_src 0 {vp_set}")
    lines.append("vvn vn_src 0 {vn_set}")
    lines.append("vvdac vdac_src 0 {vdac_set}")
    lines.append("xrvp vp_src vp 0 rppd w=1u l=10u b=0")
    lines.append("xrvn vn_src vn 0 rppd w=1u l=10u b=0")
    lines.append("xrvdac vdac_src vdac 0 rppd w=1u l=10u b=0")
    lines.append("xosc osc_p osc_n band4 band3 band2 band1 band0 vp vn vdac i_osc vdd 0 oscillator")
    lines.append("xdiv osc_p osc_n d2_p d2_n i_div vdd 0 cml_div2")
    lines.append("xc2c d2_p d2_n d2 vdd 0 cml2cmos")
    lines.append("xt1 d2 q1 vdd 0 tspc")
    lines.append("xbuf osc_p osc_n en_low clk_out_p clk_out_n i_buf vdd 0 outbuf")
    lines.append("ven en_low 0 0")
    lines.append("cload_p clk_out_p 0 80f")
    lines.append("cload_n clk_out_n 0 80f")
    lines.append("cload_q1 q1 0 5f")
    lines.append(".ic v(osc_p)=1.3 v(osc_n)=1.1")
    control = []
    for index, run in enumerate(runs):
        control += [f"alterparam vp_set={run['vp']}", f"alterparam vn_set={run['vn']}", f"alterparam vdac_set={run['vdac']}",
                    "reset", "tran 2p 12n 0 2p", "let osc = v(osc_p) - v(osc_n)",
                    f"meas tran start{index} when osc=0 rise=25", f"meas tran stop{index} when osc=0 rise=55"]
    return finish(lines, control)


def measure_oscillator(setup, band, runs, tag):
    text, _ = ngrun.run(oscillator_fit_deck(setup, band, runs), setup.folder, f"fit_{tag}")
    names = [f"{kind}{index}" for index in range(len(runs)) for kind in ("start", "stop")]
    values = ngrun.measures(text, names)
    return [30 / (values[f"stop{index}"] - values[f"start{index}"]) for index in range(len(runs))]


def dac_table_deck(setup):
    lines = [preamble(setup, "dac transfer"), bias_block()]
    lines += [diode_load(pin) for pin in ("i_osc", "i_div", "i_buf", "i_cp", "i_amp")]
    for index in range(10):
        lines.append(f".param b{index}=0")
        lines.append(f"vdac{index} dac{index}_src 0 {{b{index}*{setup.vdd}}}")
        lines.append(f"xdac{index}_buf dac{index} dac{index}_src vdd 0 sg13g2_buf_1")
    lines.append("xdac dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vref_lo vref_hi vdac vdd 0 dac")
    lines.append("cvdac_load vdac 0 100f")
    control = []
    for code in dac_codes():
        control += [f"alterparam b{index}={(code >> index) & 1}" for index in range(10)]
        control += ["reset", "op", f"print v(vdac) > vdac_{code}.txt"]
    return finish(lines, control)


def dac_codes():
    return sorted(set(CODES) | {code for pair in CARRIES for code in pair})


def carry_steps(table):
    """Steps of the carries in LSB of the whole span; (smallest, largest)."""
    lsb = (table[1023] - table[0]) / 1023
    steps = [(table[high] - table[low]) / lsb for low, high in CARRIES]
    return min(steps), max(steps)


def dac_table(setup):
    ngrun.run(dac_table_deck(setup), setup.folder, "dac_table")
    table = {}
    for code in dac_codes():
        path = setup.folder / f"vdac_{code}.txt"
        try:
            words = path.read_text().replace("=", " ").split()
            table[code] = float(words[words.index("v(vdac)") + 1])
        except (OSError, ValueError, IndexError):
            raise ngrun.SimulationError(f"the dac operating point at code {code} printed no v(vdac)") from None
    return table


def fit_oscillator(setup):
    """Band and code for 5.0 GHz at this corner, and the model's gains around them."""
    vdac = dac_table(setup)
    codes = np.array(CODES)
    volts = np.array([vdac[code] for code in CODES])
    if not np.all(np.diff(volts) > 0):
        raise ngrun.SimulationError(f"the dac transfer is not rising: {volts}")
    middle = vdac[512]
    band, tried, step = BAND_START, {}, 23e6
    while band not in tried and len(tried) < 5:
        tried[band] = measure_oscillator(setup, band, [dict(vp=0.8, vn=0.8, vdac=middle)], f"band{band}")[0]
        if len(tried) > 1:
            other = list(tried)[-2]
            step = abs((tried[band] - tried[other]) / (band - other))
        move = int(round((F_OUT - tried[band]) / step))
        if move:
            band = min(31, max(0, band + move))
    band = min(tried, key=lambda one: abs(tried[one] - F_OUT))
    runs = [dict(vp=0.8, vn=0.8, vdac=volts[1]), dict(vp=0.8, vn=0.8, vdac=volts[3]),
            dict(vp=0.84, vn=0.76, vdac=middle), dict(vp=0.76, vn=0.84, vdac=middle), dict(vp=0.85, vn=0.85, vdac=middle)]
    low, high, up, down, common = measure_oscillator(setup, band, runs, "gains")
    f = [low, tried[band], high, up, down, common]
    points = np.array([volts[1], middle, volts[3]]) - middle
    kdac2, kdac, f0 = np.polyfit(points, f[:3], 2)
    kvp = (f[3] - f[4]) / 0.16
    kcm = (f[5] - f[1]) / 0.05
    vp_slope = kvp + kcm / 2
    vn_slope = kcm / 2 - kvp
    if kvp <= 0 or kdac <= 0:
        raise ngrun.SimulationError(f"an oscillator gain has the wrong sign: kvp {kvp:g}, kdac {kdac:g}")
    roots = np.roots([kdac2, kdac, f0 - F_OUT]) if abs(kdac2) > 0 else np.array([(F_OUT - f0) / kdac])
    roots = [root.real for root in roots if abs(root.imag) < 1e-12]
    target = middle + min(roots, key=abs)
    code = int(round(np.interp(target, volts, codes)))
    code = min(1023, max(0, code))
    low_step, high_step = carry_steps(vdac)
    return dict(band=band, code=code, vp_slope=float(vp_slope), vn_slope=float(vn_slope), carry_min=low_step,
                carry_max=high_step, vdac=float(np.interp(code, codes, volts)), f0=float(f0), vdac0=float(middle),
                kdac=float(kdac), kdac2=float(kdac2), kvp=float(kvp), kcm=float(kcm), tried={str(k): v for k, v in tried.items()}, step=float(step),
                dac=[float(v) for v in volts])


# logic

def logic_lines(setup, library, fit):
    """The logic through d_cosim, its inputs through adc bridges and the outputs that drive a block
    through kit buffers; the others stay digital."""
    vdd = setup.vdd
    straps = bits(fit["band"], 5) + bits(fit["code"], 10)
    lines = [
        f"vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})",
        "xrst_buf rst_n rst_src vdd 0 sg13g2_buf_1",
        "xtie_lo strap_lo vdd 0 sg13g2_tielo",
        "xtie_hi strap_hi vdd 0 sg13g2_tiehi",
        f".model to_digital adc_bridge in_low={0.4 * vdd:.3f} in_high={0.6 * vdd:.3f} rise_delay=10p fall_delay=10p",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=30p t_fall=30p",
        f'.model logic d_cosim simulation="./{library.name}" delay=100p',
    ]
    analog_in = ["clk_logic", "rst_n", "bias_ok", "bb_even", "bb_odd", "ref_missing", "ref_tick", "strap_lo"]
    analog_in += ["strap_hi" if bit else "strap_lo" for bit in straps]
    digital_in = [f"l_in{index}" for index in range(len(analog_in))]
    outputs = [f"band{index}" for index in (4, 3, 2, 1, 0)] + [f"dac{index}" for index in range(9, -1, -1)]
    outputs += ["hold", "out_en_sync", "lock", "ref_lost", "cal_fail", "state2", "state1", "state0"]
    driving = [f"dac{index}" for index in range(10)] + ["hold"]
    lines.append(f"ain [{' '.join(analog_in)}] [{' '.join(digital_in)}] to_digital")
    lines.append(f"acore [{' '.join(digital_in)}] [{' '.join('l_' + name for name in outputs)}] logic")
    lines.append(f"aout [{' '.join('l_' + name for name in driving)}] [{' '.join(name + '_l' for name in driving)}] to_analog")
    for name in driving:
        lines.append(f"x{name}_buf {name} {name}_l vdd 0 sg13g2_buf_1")
    return lines


def loop_core(setup):
    """Blocks that are transistors in both runs."""
    return [
        bias_block(),
        "vref ref_src 0 pulse(0 {vdd_ref} {ref_delay} 50p 50p {ref_width} {ref_period})",
        "rref ref_src ref_in 50",
        "xpfd ref_in div ref up upb dn dnb ref_missing pump_hold vdd 0 pfd",
        "xcp up upb dn dnb pump_hold hold vp vn i_cp vdd 0 chargepump",
        "xpf vp vn vcm i_amp vdd 0 propfilter",
        "xdac dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vref_lo vref_hi vdac vdd 0 dac",
        "xsmp up dn ref div clk_logic bb_even bb_odd ref_tick vdd 0 sampler",
    ]


def reference_params(setup, delay):
    return [f".param vdd_ref={setup.vdd} ref_delay={delay} ref_width={T_REF / 2 - 50e-12} ref_period={T_REF}"]


# settling run

def settling_deck(setup, fit, delay):
    lines = [preamble(setup, "settling run: behavioural oscillator and dividers, other blocks transistors")]
    lines += reference_params(setup, delay)
    lines += loop_core(setup)
    lines += [diode_load(pin) for pin in ("i_osc", "i_div", "i_buf")]
    lines.append(
        f"nvco vp vn vdac div clk_logic phase ferr vdd 0 vco_fit")
    lines.append(
        f".model vco_fit vco_phase f0={fit['f0']} kdac={fit['kdac']} kdac2={fit['kdac2']} kvp={fit['kvp']} "
        f"kcm={fit['kcm']} vdac0={fit['vdac0']} vcm0=0.8 f_nom={F_OUT} t_step=10p")
    # varactor and band inputs of the transistor oscillator, as estimated loads
    lines += ["cw_vp vp 0 40f", "cw_vn vn 0 40f", "cw_vdac vdac 0 60f", "cw_div div 0 10f", "cw_clk clk_logic 0 20f"]
    lines += logic_lines(setup, setup.logic_short, fit)
    lines.append(f".tran 50p {SETTLE_US}u 0 100p")
    vectors = "v(ref) v(div) v(vp) v(vn) v(vdac) v(hold) v(phase)"
    return finish(lines, table_control([f"linearize {vectors}"], "settle.txt", vectors))


def link_library(setup, library):
    # ngspice may lower the case of a model path, so the library is reached through a link here
    place = setup.folder / library.name
    place.unlink(missing_ok=True)
    place.symlink_to(library)


def settling_run(setup, fit):
    link_library(setup, setup.logic_short)
    # divided edges sit at whole reference periods (phi0 = 0), and the reference leads them
    delay = T_REF - SETTLE_LEAD
    _, cpu = ngrun.run(settling_deck(setup, fit, delay), setup.folder, "settle", minutes=30)
    table = lm.read_table(setup.folder / "settle.txt", ["v(ref)", "v(div)", "v(hold)"])
    time = table["time"]
    half = setup.vdd / 2
    ref_edges = lm.crossings(time, table["v(ref)"], half)
    div_edges = lm.crossings(time, table["v(div)"], half)
    verdict = lm.lock_verdict(ref_edges, div_edges, T_REF, LOCK_WINDOW, LOCK_WANDER, LOCK_PPM)
    released = lm.crossings(time, table["v(hold)"], half, rising=False)
    verdict["hold_release_us"] = float(released[0] * 1e6) if len(released) else float("nan")
    verdict["cpu_s"] = cpu
    return verdict


# transistor run

def transistor_deck(setup, fit, delay, release, stop):
    """Every analog block as transistors. The logic's bias wait would take most of the run, so the
    pump's hold is released by the bench and the band and code are static, as the logic holds them."""
    lines = [preamble(setup, "transistor loop: every analog block as transistors")]
    # 1 Tohm from every node to ground, without which the slow corner stopped with a time step
    # too small in the bias block's resistor string
    lines.append(".option rshunt=1e12")
    lines += reference_params(setup, delay)
    lines += loop_core(setup)
    lines += level_sources("band", fit["band"], 5, setup.vdd)
    lines += level_sources("dac", fit["code"], 10, setup.vdd)
    lines += [
        f"vhold hold_src 0 pwl(0 {setup.vdd} {release} {setup.vdd} {release + 50e-12} 0)",
        "xhold_buf hold hold_src vdd 0 sg13g2_buf_1",
        f"ven out_en_src 0 {setup.vdd}",
        "xen_buf out_en_sync out_en_src vdd 0 sg13g2_buf_1",
        "xosc osc_p osc_n band4 band3 band2 band1 band0 vp vn vdac i_osc vdd 0 oscillator",
        "xdiv osc_p osc_n d2_p d2_n i_div vdd 0 cml_div2",
        "xc2c d2_p d2_n d2 vdd 0 cml2cmos",
        "xt1 d2 q1 vdd 0 tspc",
        "xt2 q1 q2 vdd 0 tspc",
        "xt3 q2 q3 vdd 0 tspc",
        "xt4 q3 div vdd 0 tspc",
        "xt5 div clk_logic vdd 0 tspc",
        "xbuf osc_p osc_n out_en_sync clk_out_p clk_out_n i_buf vdd 0 outbuf",
        "cload_p clk_out_p 0 80f",
        "cload_n clk_out_n 0 80f",
        "cw_clk clk_logic 0 20f",
        ".ic v(osc_p)=1.3 v(osc_n)=1.1",
    ]
    lines.append(f".tran 2p {stop} 0 4p")
    commands = ["rusage all", "let osc = v(osc_p) - v(osc_n)", "let supply = -i(vdd)"]
    return finish(lines, table_control(commands, "transistor.txt", "v(ref) v(div) osc v(vp) v(vn) v(hold) supply"))


def transistor_runs(setup, fit):
    """A timed first run finds the divided edges; the second places the reference ahead of them
    and releases the pump's hold just before a reference edge."""
    first_stop = 20e-9
    # the reference's edges stay off whole nanoseconds, where they met a time step too small at slow
    _, cpu = ngrun.run(transistor_deck(setup, fit, 0.5 * T_REF + 0.37e-9, 1.0, first_stop), setup.folder,
                       "transistor_timing", minutes=30)
    table = lm.read_table(setup.folder / "transistor.txt", ["v(div)"])
    div_edges = lm.crossings(table["time"], table["v(div)"], setup.vdd / 2)
    settled = div_edges[div_edges > 5e-9]
    if len(settled) < 2:
        raise ngrun.SimulationError(f"the transistor divider gave {len(div_edges)} edges in {first_stop * 1e9:g} ns")
    period = float(np.mean(np.diff(settled)))
    first = settled[0] - PHASE_LEAD
    delay = first - T_REF * np.floor(first / T_REF)
    release = first + 2 * T_REF - 1e-9
    stop = release + (CYCLES + 0.5) * T_REF
    _, cpu_long = ngrun.run(transistor_deck(setup, fit, delay, release, stop), setup.folder, "transistor", minutes=40)
    table = lm.read_table(setup.folder / "transistor.txt", ["v(ref)", "v(div)", "osc", "v(vp)", "v(vn)", "supply"])
    time, half = table["time"], setup.vdd / 2
    ref_edges = lm.crossings(time, table["v(ref)"], half)
    div_edges = lm.crossings(time, table["v(div)"], half)
    ref_edges = ref_edges[ref_edges > release][:CYCLES + 1]
    if len(ref_edges) < CYCLES + 1:
        raise ngrun.SimulationError(f"only {len(ref_edges)} reference edges after the hold was released")
    pairs = lm.pair_edges(ref_edges, div_edges)
    divided = [t_div for _, t_div in pairs]
    osc_edges = lm.crossings(time, table["osc"], 0.0)
    counts = lm.cycle_counts(osc_edges, divided)
    control = table["v(vp)"] - table["v(vn)"]
    held = float(np.interp(release, time, control))
    wrong = lm.sign_errors(ref_edges, div_edges, time, control, held)
    power = lm.average(time, table["supply"], divided[0], divided[-1]) * setup.vdd
    return dict(count_errors=sum(count != 32 for count in counts), counts=counts, sign_errors=wrong,
                errors_ps=[error * 1e12 for error in lm.phase_errors(ref_edges, div_edges)],
                power_mw=power * 1e3, free_period_ns=period * 1e9, cpu_timing_s=cpu, timing_ns=first_stop * 1e9,
                cpu_s=cpu_long, release_ns=release * 1e9)


def main(argv):
    setup = Setup()
    fit = fit_oscillator(setup)
    settle = settling_run(setup, fit)
    transistor = transistor_runs(setup, fit)
    (setup.folder / "loop.json").write_text(json.dumps(dict(fit=fit, settle=settle, transistor=transistor), indent=1))
    figures = {
        "locked": settle["locked"],
        "lock_wander_ps": settle["wander"] * 1e12,
        "lock_error_ppm": settle["ppm"],
        "lock_phase_ps": settle["mean_error"] * 1e12,
        "count_errors": transistor["count_errors"],
        "sign_errors": transistor["sign_errors"],
        "power_mw": transistor["power_mw"],
        "preset_band": fit["band"],
        "preset_code": fit["code"],
        "kvp_mhz_per_v": fit["kvp"] * 1e-6,
        "kdac_mhz_per_v": fit["kdac"] * 1e-6,
        "vp_slope_mhz_per_v": fit["vp_slope"] * 1e-6,
        "vn_slope_mhz_per_v": fit["vn_slope"] * 1e-6,
        "vn_to_vp_slope_pct": -100 * fit["vn_slope"] / fit["vp_slope"],
        "dac_carry_min_lsb": fit["carry_min"],
        "dac_carry_max_lsb": fit["carry_max"],
        "transistor_cpu_min_per_us": transistor["cpu_timing_s"] / 60 / (transistor["timing_ns"] * 1e-3),
        "settle_cpu_s": settle["cpu_s"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ngrun.SimulationError, lm.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
