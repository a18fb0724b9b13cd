import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngrun  # noqa: E402
import stimulus  # noqa: E402
from tables import MeasureError, average, crossings, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DIVIDE = 32
BAND_START = 16
CODE_MIDDLE = 512
CODES = (256, 512, 768)
CARRIES = ((0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (63, 64), (127, 128), (131, 132), (255, 256),
           (511, 512), (1022, 1023))

# oscillator fit stimulus
DIFF_CURRENT = 5e-6
CM_CURRENT = 2e-6
OSC_STOP = 2.2e-9
OSC_FIRST = 4
OSC_CYCLES = 6
OSC_KICK = 0.18

COMPLIANCE_LIMIT = 1.5
ZERO_SPAN = 10.5e-12

# filter test
FILTER_TEST = 10e-6
FILTER_AC = 16e6

# pfd, sampler and pump
GAIN_LEADS = (5e-12, 10e-12, 30e-12, 50e-12)
ZERO_LEADS = (4e-12, -4e-12, 1.5e-12, -1.5e-12)
SETTLE_CYCLES = 2
FULL_CYCLES = 3
FULL_GAP = 1.2e-9
BLOCK_START = 2e-9
BLOCK_STEP = 50e-12
CENTRE_CYCLES = 4
LONE_SETTLE = 0.3e-9
LONE_LEAST = 3e-9
LONE_BIN = 0.1e-9
AID_CURRENT = 60e-6
AID_EDGE = 0.1e-9


class Setup:
    def __init__(self):
        environment = os.environ
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise ngrun.SimulationError(f"{missing.args[0]} is not set: run the bench through signoff") from None
        self.corner = environment.get("SIGNOFF_CORNER", "tt")
        self.fref = float(environment.get("SIGNOFF_FREF") or stimulus.F_REF)
        if not 100e6 < self.fref < 200e6:
            raise ngrun.SimulationError(f"reference frequency {self.fref:g} Hz is outside 100 to 200 MHz")
        self.f_out = DIVIDE * self.fref
        self.logic = ROOT / "build/logic/pacholt_cosim.so"
        # the logic is built with a bias wait of 2 cycles instead of 64, which saves 0.8 us of
        # simulated time a run and changes nothing else
        self.logic_short = ROOT / "build/logic/pacholt_cosim_short_wait.so"


def require(path):
    if not Path(path).exists():
        raise ngrun.SimulationError(f"{path} is missing: run make build")
    return Path(path)


def preamble(setup, title):
    return f"""{title}
.include {setup.header}
.include {setup.netlist}
.option method=trap
vdd vdd 0 {setup.vdd}
"""


def param_levels(name, width, vdd):
    """Logic levels set by the parameters {name}0 to {name}{width-1}, 0 or 1, behind kit buffers."""
    lines = []
    for index in range(width):
        lines.append(f"v{name}{index} {name}{index}_src 0 {{{name}{index}*{vdd}}}")
        lines.append(f"x{name}{index}_buf {name}{index} {name}{index}_src vdd 0 sg13g2_buf_1")
    return lines


def finish(lines, control):
    """The deck's text with its control section and end."""
    return "\n".join([*lines, ".control", "set num_threads=1", *control, ".endc", ".end"]) + "\n"


def bias_block():
    return "xbias bias_ok i_osc i_div i_buf i_cp i_amp vcm vref_lo vref_hi vdd 0 bias"


def divider_chain():
    """cml_div2, cml2cmos and the five tspc from the tank to div and clk_logic, as in the loop."""
    return [
        "xdiv osc_p osc_n d2_p d2_n i_div vdd 0 cml_div2",
        "xc2c d2_p d2_n d2 vdd 0 cml2cmos",
        "xt1 d2 q1 vdd 0 tspc",
        "xt2 q1 q2 vdd 0 tspc",
        "xt3 q2 q3 vdd 0 tspc",
        "xt4 q3 div vdd 0 tspc",
        "xt5 div clk_logic vdd 0 tspc",
    ]


def divider_start(vdd):
    """The divide-by-2 latched at the start of a run, as the tank's .ic lines start the oscillator.
    The converter's pairs are DC-coupled to d2_p and d2_n and carry the divider's balanced operating
    point to d2 with a gain of thousands, and no operating point was found for the ten-cycle loop
    deck at any corner or for the holdover's oscillator deck at tt and 125 C while it was free."""
    return f".ic v(d2_p)={vdd - 0.05:.3f} v(d2_n)={vdd - 0.4:.3f}"


def diode_load(pin):
    # stands for the receiving block's own mirror input
    return f"x{pin}_load {pin} {pin} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"


def dac_instance():
    return "xdac dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vref_lo vref_hi vdac vdd 0 dac"


# oscillator fit

def oscillator_deck(setup, runs):
    """The transistor oscillator loaded as in the loop: the divider and the enabled output buffer on its
    tank, the transistor DAC with the bias block's references into varactor B, and vp and vn held by
    the filter at the bias block's vcm. A test current into the filter sets vp - vn and one into vcm
    moves the common mode. One transient per run."""
    # KLU read every figure of a five-run set at band 19 (tt) the same to seven digits as the
    # default solver, with 15 % less CPU
    lines = [preamble(setup, "oscillator fit"), ".option klu", bias_block(), diode_load("i_cp")]
    lines += param_levels("band", 5, setup.vdd)
    lines.append(".param code=512 i_diff=0 i_cm=0 " + " ".join(f"band{index}=0" for index in range(5)))
    lines.append("vcode code 0 {code}")
    for index in range(10):
        bit = f"(floor((v(code)+0.01)/{2 ** index}) - 2*floor((v(code)+0.01)/{2 ** (index + 1)}))"
        lines.append(f"bdac{index} dac{index}_src 0 v={setup.vdd}*{bit}")
        lines.append(f"xdac{index}_buf dac{index} dac{index}_src vdd 0 sg13g2_buf_1")
    lines += [
        dac_instance(),
        "xpf vp vn vcm i_amp vdd 0 propfilter",
        "idiff vn vp dc {i_diff}",
        "icm 0 vcm dc {i_cm}",
        "xosc osc_p osc_n band4 band3 band2 band1 band0 vp vn vdac i_osc vdd 0 oscillator",
        "xdiv osc_p osc_n d2_p d2_n i_div vdd 0 cml_div2",
        "xc2c d2_p d2_n d2 vdd 0 cml2cmos",
        "xt1 d2 q1 vdd 0 tspc",
        "cload_q1 q1 0 5f",
        f"ven out_en_src 0 {setup.vdd}",
        "xen_buf out_en_sync out_en_src vdd 0 sg13g2_buf_1",
        "xbuf osc_p osc_n out_en_sync clk_out_p clk_out_n i_buf vdd 0 outbuf",
        "cload_p clk_out_p 0 80f",
        "cload_n clk_out_n 0 80f",
        # started near its settled swing, so that the frequency settles within a few cycles
        f".ic v(osc_p)={setup.vdd + OSC_KICK} v(osc_n)={setup.vdd - OSC_KICK}",
    ]
    control = []
    for index, run in enumerate(runs):
        # the sources are altered in place, as a reset reloads the whole netlist (1.2 s each);
        # each tran still solves its own operating point, and the figures read the same to seven
        # digits
        control += [f"alter @vband{bit}[dc] = {((run['band'] >> bit) & 1) * setup.vdd}" for bit in range(5)]
        control += [f"alter @vcode[dc] = {run['code']}", f"alter @idiff[dc] = {run.get('i_diff', 0)}",
                    f"alter @icm[dc] = {run.get('i_cm', 0)}"]
        first, last = OSC_FIRST, OSC_FIRST + OSC_CYCLES
        control += [
            f"tran 2p {OSC_STOP} 0 2p", "let osc = v(osc_p) - v(osc_n)", "let diff = v(vp) - v(vn)",
            "let common = 0.5 * (v(vp) + v(vn))",
            f"meas tran start{index} when osc=0 rise={first}", f"meas tran stop{index} when osc=0 rise={last}",
            f"meas tran vdac{index} avg v(vdac) from=start{index} to=stop{index}",
            f"meas tran diff{index} avg diff from=start{index} to=stop{index}",
            f"meas tran common{index} avg common from=start{index} to=stop{index}",
        ]
    return finish(lines, control)


def measure_oscillator(setup, runs, tag):
    """Frequency, vdac, vp - vn and common mode of each run."""
    text, cpu = ngrun.run(oscillator_deck(setup, runs), setup.folder, f"fit_{tag}")
    kinds = ("start", "stop", "vdac", "diff", "common")
    values = ngrun.measures(text, [f"{kind}{index}" for index in range(len(runs)) for kind in kinds])
    out = []
    for index in range(len(runs)):
        span = values[f"stop{index}"] - values[f"start{index}"]
        if span <= 0:
            raise ngrun.SimulationError(f"{tag}: run {index} gave no oscillation period")
        out.append(dict(f=OSC_CYCLES / span, vdac=values[f"vdac{index}"], diff=values[f"diff{index}"],
                        common=values[f"common{index}"]))
    return out, cpu


def carries_deck(setup):
    """Operating points of the oscillator deck at every carry code."""
    lines = oscillator_deck(setup, []).split(".control")[0].splitlines()
    control = []
    for code in carry_codes():
        control += [f"alterparam code={code}", "reset", "op", f"print v(vdac) > vdac_{code}.txt"]
    return finish(lines, control)


def carry_codes():
    return sorted({code for pair in CARRIES for code in pair})


def carry_steps(table):
    """Steps of the carries in LSB of the span from code 0 to 1023; (smallest, largest)."""
    lsb = (table[1023] - table[0]) / 1023
    steps = [(table[high] - table[low]) / lsb for low, high in CARRIES]
    return min(steps), max(steps)


def dac_carries(setup):
    """Smallest and largest step of the dac's carries, from operating points with the dac loaded by
    the oscillator as in the loop."""
    _, cpu = ngrun.run(carries_deck(setup), setup.folder, "fit_carries")
    table = {code: printed(setup.folder / f"vdac_{code}.txt", ["v(vdac)"])[0] for code in carry_codes()}
    low, high = carry_steps(table)
    return dict(carry_min=low, carry_max=high, cpu_s=cpu)


def band_frequency(band, bands, frequencies):
    """Frequency of a band where the bank adds the same capacitance a step, so 1/f^2 is linear in the
    band; fitted through the measured bands."""
    slope, intercept = np.polyfit(np.asarray(bands, float), 1 / np.asarray(frequencies, float) ** 2, 1)
    return 1 / np.sqrt(intercept + slope * band)


def next_band(tried, target):
    """Band to try next in the search for the band whose middle code is nearest the target."""
    bands = sorted(tried)
    if len(bands) == 1:
        # a first guess of 23 MHz a band, the frequency rising with the band
        move = int(round((target - tried[bands[0]]) / 23e6))
        return min(31, max(0, bands[0] + move))
    curve = [band_frequency(band, bands, [tried[one] for one in bands]) for band in range(32)]
    return int(np.argmin(np.abs(np.array(curve) - target)))


def fit_oscillator(setup):
    """Band and code for 32 times the reference at this corner, and the model's gains around them.
    vdac is read in each run at codes 256, 512 and 768, and the dac is taken as the line through
    those points."""
    target = setup.f_out
    (first,), cpu = measure_oscillator(setup, [dict(band=BAND_START, code=CODE_MIDDLE)], f"band{BAND_START}")
    tried = {BAND_START: first["f"]}
    # a second band at the middle code alone fixes the bank's curve, so the full set of runs is
    # made once at the band the curve picks
    probe = next_band(tried, target)
    if probe == BAND_START:
        probe += 1 if probe < 31 else -1
    (second,), seconds = measure_oscillator(setup, [dict(band=probe, code=CODE_MIDDLE)], f"band{probe}_probe")
    cpu += seconds
    tried[probe] = second["f"]
    band, sets = next_band(tried, target), set()
    while True:
        other = band
        sets.add(other)
        runs = [dict(band=other, code=CODES[0]), dict(band=other, code=CODES[2]),
                dict(band=other, code=CODE_MIDDLE, i_diff=DIFF_CURRENT), dict(band=other, code=CODE_MIDDLE, i_diff=-DIFF_CURRENT),
                dict(band=other, code=CODE_MIDDLE, i_cm=CM_CURRENT)]
        measured, seconds = measure_oscillator(setup, runs, f"band{other}")
        cpu += seconds
        gains = oscillator_gains(*measured)
        tried[other] = gains["f0"]
        best = next_band(tried, target)
        if best == other or best in sets or len(sets) >= 3:
            break
        band = best
    band = other
    low, high = measured[:2]
    volts = np.array([low["vdac"], gains["vdac0"], high["vdac"]])
    lsb, zero = np.polyfit(CODES, volts, 1)
    code = code_for(gains, zero + lsb * np.arange(1024), target)
    bands = sorted(tried)
    frequencies = [tried[one] for one in bands]
    step = float(np.mean(np.abs(np.diff(frequencies) / np.diff(bands))))
    return dict(band=band, code=code, f0=gains["f0"], vdac0=gains["vdac0"], kdac=gains["kdac"], kdac2=gains["kdac2"],
                kvp=gains["kvp"], kcm=gains["kcm"], vcm0=gains["vcm0"], vp_slope=side_slopes(gains)[0],
                vn_slope=side_slopes(gains)[1], vdac=float(zero + lsb * code), step=step,
                dac=[float(value) for value in volts], dac_zero=float(zero), dac_lsb=float(lsb), kcode=gains["kdac"] * lsb,
                bands=[int(one) for one in bands], band_frequencies=frequencies,
                tried={str(one): value for one, value in zip(bands, frequencies)}, f_target=target, cpu_s=cpu)


def oscillator_gains(low, high, up, down, common):
    """Model gains from five measured runs (each with f, vdac, diff, common): a low and a high code,
    vp - vn moved up and down by a test current at the middle code, and the common mode moved at
    the middle code. The middle code with vp = vn at the common mode of the up and down runs is
    the reference point; the five unknowns solve the five runs exactly."""
    spread = up["diff"] - down["diff"]
    vdac0 = (up["vdac"] + down["vdac"]) / 2
    vcm0 = (up["common"] + down["common"]) / 2
    shift = common["common"] - vcm0
    if abs(spread) < 10e-3:
        raise MeasureError(f"the test current moved vp - vn by only {spread * 1e3:.3g} mV")
    if abs(shift) < 5e-3:
        raise MeasureError(f"the test current moved the common mode by only {shift * 1e3:.3g} mV")
    if not low["vdac"] < vdac0 < high["vdac"]:
        raise MeasureError(f"vdac does not rise with the code: {low['vdac']:g}, {vdac0:g}, {high['vdac']:g} V")
    runs = (low, high, up, down, common)
    rows = []
    for run in runs:
        volts = run["vdac"] - vdac0
        rows.append([1.0, volts, volts ** 2, run["diff"], run["common"] - vcm0])
    f0, kdac, kdac2, kvp, kcm = np.linalg.solve(np.array(rows), np.array([run["f"] for run in runs]))
    if kvp <= 0 or kdac <= 0:
        raise MeasureError(f"an oscillator gain has the wrong sign: kvp {kvp:g}, kdac {kdac:g}")
    return dict(f0=float(f0), kdac=float(kdac), kdac2=float(kdac2), kvp=float(kvp), kcm=float(kcm),
                vdac0=float(vdac0), vcm0=float(vcm0))


def side_slopes(gains):
    """Tuning slopes of vp and of vn alone (Hz/V) from the differential and common-mode gains:
    f = kvp (vp - vn) + kcm (vp + vn) / 2."""
    return gains["kvp"] + gains["kcm"] / 2, gains["kcm"] / 2 - gains["kvp"]


def opposite_sense_pct(vp_slope, vn_slope):
    """How far vn tunes against vp, as a share of the vp slope: 100 % for equal and opposite
    slopes, below zero when vn tunes the same way as vp."""
    try:
        vp_slope, vn_slope = float(vp_slope), float(vn_slope)
    except (TypeError, ValueError):
        raise MeasureError(f"a varactor slope is missing: vp {vp_slope!r}, vn {vn_slope!r}") from None
    if not (np.isfinite(vp_slope) and np.isfinite(vn_slope)):
        raise MeasureError(f"a varactor slope is not a number: vp {vp_slope!r}, vn {vn_slope!r}")
    if vp_slope <= 0:
        raise MeasureError(f"the vp slope is {vp_slope:g} Hz/V; it must raise the frequency")
    return float(-100 * vn_slope / vp_slope)


def code_for(gains, vdac, target):
    """Code whose vdac gives the target frequency with vp = vn, from the fitted quadratic."""
    volts = np.asarray(vdac, float) - gains["vdac0"]
    frequency = gains["f0"] + gains["kdac"] * volts + gains["kdac2"] * volts ** 2
    return int(np.argmin(np.abs(frequency - target)))


# filter

def filter_deck(setup):
    """The filter with its common-mode amplifier and the bias block, driven by a differential test
    current, at dc and at its design pole."""
    lines = [preamble(setup, "filter"), bias_block()]
    lines += [diode_load(pin) for pin in ("i_osc", "i_div", "i_buf", "i_cp")]
    lines += ["xpf fp fn vcm i_amp vdd 0 propfilter", f"itest fn fp dc {FILTER_TEST} ac 1"]
    control = ["op", "print v(fp) v(fn) > filter_dc.txt", f"ac lin 1 {FILTER_AC} {FILTER_AC}",
               "let zp = v(fp) - v(fn)", "print real(zp) imag(zp) > filter_ac.txt"]
    return finish(lines, control)


def fit_filter(setup):
    """Resistance and capacitance of each side of the filter: the differential impedance is twice
    R parallel with C."""
    _, cpu = ngrun.run(filter_deck(setup), setup.folder, "fit_filter")
    fp, fn = printed(setup.folder / "filter_dc.txt", ["v(fp)", "v(fn)"])
    real, imaginary = printed(setup.folder / "filter_ac.txt", ["real(zp)", "imag(zp)"])
    resistance, capacitance = filter_values(fp - fn, complex(real, imaginary))
    return dict(r_filter=resistance, c_filter=capacitance, filter_cpu_s=cpu)


def filter_values(dc_volts, impedance):
    resistance = dc_volts / 2 / FILTER_TEST
    admittance = 2 / impedance
    capacitance = admittance.imag / (2 * np.pi * FILTER_AC)
    if not (1e3 < resistance < 30e3 and 0.3e-12 < capacitance < 10e-12):
        raise MeasureError(f"the filter measured {resistance:g} ohm and {capacitance:g} F a side")
    return float(resistance), float(capacitance)


def printed(path, names):
    """Values of 'name = value' lines that ngspice's print wrote to a file."""
    try:
        text = Path(path).read_text().replace("=", " ")
    except OSError:
        raise ngrun.SimulationError(f"{path} was not written") from None
    words, values = text.split(), []
    for name in names:
        try:
            values.append(float(words[words.index(name) + 1]))
        except (ValueError, IndexError):
            raise ngrun.SimulationError(f"{path} has no value for {name}") from None
    return values


def compliance(volts, current):
    """Half point and softness of the logistic fall of the current with the voltage (volts > 0 is the
    direction in which the path pushes), normalised to 1 at zero volts; least squares on a grid. A
    current that reverses counts as a negative level."""
    volts, current = np.asarray(volts, float), np.asarray(current, float)
    level = current / current_at_zero(volts, current)
    halves, softs = np.linspace(0.1, COMPLIANCE_LIMIT, 141), np.geomspace(0.01, 0.5, 60)
    best = None
    for soft in softs:
        shape = (1 + np.exp(-halves[:, None] / soft)) / (1 + np.exp(np.clip((volts[None, :] - halves[:, None]) / soft, -50, 50)))
        error = np.mean((shape - level[None, :]) ** 2, axis=1)
        index = int(np.argmin(error))
        if best is None or error[index] < best[0]:
            best = (float(error[index]), float(halves[index]), float(soft))
    if level[volts > volts.max() - 0.05].mean() > 0.75 or best[1] >= COMPLIANCE_LIMIT or best[0] > 0.02:
        raise MeasureError(f"the pump current does not clamp within {volts.max():.2f} V (fit error {best[0] ** 0.5:.2f})")
    return best[1], best[2]


# pfd, sampler and pump

def lead_plan(centre, period):
    """Cycles of the block run as (lead, kind); a positive lead has the reference ahead. Small
    leads sit about centre, the lead at which the pfd's outputs rise together. In the dn cycles div
    comes FULL_GAP after the reference and dn stays on until the next reference edge; in the up
    cycles div comes FULL_GAP before the next reference edge."""
    plan = [(centre, "settle")] * SETTLE_CYCLES
    for lead in GAIN_LEADS[::-1]:
        plan += [(centre + lead, "gain"), (centre - lead, "gain")]
    plan += [(centre + lead, "zero") for lead in ZERO_LEADS]
    plan += [(FULL_GAP, "dn")] * FULL_CYCLES + [(period - FULL_GAP, "up")] * (FULL_CYCLES + 1)
    return plan


def plan_edges(plan, period, start):
    """Reference and divided edges for a plan. The first dn cycle has no reference edge, so div
    sets dn with nothing to reset it; the first up cycle has no divided edge, so the reference
    sets up."""
    ref_edges = start + period * np.arange(len(plan))
    div_edges = ref_edges + np.array([lead for lead, _ in plan])
    kinds = [kind for _, kind in plan]
    keep_ref = np.ones(len(plan), bool)
    keep_div = np.ones(len(plan), bool)
    for index in range(1, len(plan)):
        if kinds[index] != kinds[index - 1]:
            if kinds[index] == "dn":
                keep_ref[index] = False
            if kinds[index] == "up":
                keep_div[index] = False
    return ref_edges[keep_ref], div_edges[keep_div]


def clock_sources(setup, ref_edges, div_edges):
    period = 1 / setup.fref
    lines = stimulus.reference_source(ref_edges, setup.vdd)
    lines += stimulus.reference_source(div_edges, setup.vdd, node="div", name="div", high=period / 2 - 2 * stimulus.EDGE)
    lines += stimulus.reference_source(div_edges[::2], setup.vdd, node="clk_logic", name="clk",
                                       high=period - 2 * stimulus.EDGE)
    return lines


def centre_deck(setup, ref_edges, div_edges, stop):
    """The transistor pfd alone with the sampler's and pump's input loads, to find where its outputs
    rise together."""
    lines = [preamble(setup, "pfd centre"), *clock_sources(setup, ref_edges, div_edges),
             "xpfd ref_in div ref up upb dn dnb ref_missing pump_hold vdd 0 pfd",
             "cl_up up 0 20f", "cl_dn dn 0 20f", "cl_upb upb 0 15f", "cl_dnb dnb 0 15f", "cl_ref ref 0 10f",
             "cl_hold pump_hold 0 10f", "cl_missing ref_missing 0 2f"]
    control = [f"tran {BLOCK_STEP} {stop} 0 {BLOCK_STEP}", "set wr_singlescale", "set wr_vecnames",
               "wrdata centre.txt v(ref_in) v(div) v(up) v(dn)"]
    return finish(lines, control)


def aid_points(plan, period, start, current=AID_CURRENT, edge=AID_EDGE):
    """PWL points (time, amperes into vp and out of vn) of the test current that carries vp - vn past
    the pump's own reach: a ramp to -current over the dn cycles, back to zero, and a ramp to
    +current over the up cycles after the first."""
    kinds = [kind for _, kind in plan]
    if "dn" not in kinds or "up" not in kinds or kinds.index("up") < kinds.index("dn"):
        raise ValueError("the plan needs its dn cycles ahead of its up cycles")
    first_dn, first_up = kinds.index("dn"), kinds.index("up")
    times = start + period * np.arange(len(plan) + 1)
    return [(0.0, 0.0), (times[first_dn], 0.0), (times[first_up], -current), (times[first_up] + edge, 0.0),
            (times[first_up + 1], 0.0), (times[-1], current)]


def blocks_deck(setup, ref_edges, div_edges, stop, aid=()):
    """Transistor pfd, sampler, pump and filter with the bias block; ammeters between the pump and
    the filter. The reference and div come through 50 ohm with real edges, clk_logic is div halved.
    aid lists PWL points of a test current into the filter beyond the ammeters, into vp and out of
    vn."""
    lines = [preamble(setup, "pfd, sampler, pump and filter"), bias_block()]
    lines += [diode_load(pin) for pin in ("i_osc", "i_div", "i_buf")]
    lines += clock_sources(setup, ref_edges, div_edges)
    lines += [
        "vhold hold_src 0 0", "xhold_buf hold hold_src vdd 0 sg13g2_buf_1",
        "xpfd ref_in div ref up upb dn dnb ref_missing pump_hold vdd 0 pfd",
        "xcp up upb dn dnb pump_hold hold vp_cp vn_cp i_cp vdd 0 chargepump",
        "vmp vp_cp vp 0", "vmn vn_cp vn 0",
        "xpf vp vn vcm i_amp vdd 0 propfilter",
        "iaid vn vp pwl(" + " ".join(f"{time:.9e} {amperes:.6g}" for time, amperes in aid or [(0.0, 0.0)]) + ")",
        "xsmp up dn ref div clk_logic bb_even bb_odd ref_tick vdd 0 sampler",
        # the logic's inputs
        "cl_even bb_even 0 2f", "cl_odd bb_odd 0 2f", "cl_tick ref_tick 0 2f", "cl_missing ref_missing 0 2f",
    ]
    vectors = ("v(ref_in) v(div) v(up) v(dn) v(xsmp.decision) v(bb_even) v(bb_odd) i(vmp) i(vmn) v(vp) v(vn) "
               "v(pump_hold) v(bias_ok)")
    control = [f"tran {BLOCK_STEP} {stop} 0 {BLOCK_STEP}", "set wr_singlescale", "set wr_vecnames",
               f"wrdata blocks.txt {vectors}"]
    return finish(lines, control)


def nearest_after(edges, times, limit):
    """For each time, the first edge after it and within limit; a missing one raises."""
    edges = np.asarray(edges, float)
    out = []
    for time in times:
        later = edges[(edges >= time) & (edges < time + limit)]
        if later.size == 0:
            raise MeasureError(f"no edge within {limit * 1e12:.0f} ps after {time * 1e9:.3f} ns")
        out.append(later[0])
    return np.array(out)


def pfd_centre(table, ref_edges, div_edges, vdd):
    """Mean lead at which up and dn rise together, from cycles at zero lead; also the delays."""
    time, half = table["time"], vdd / 2
    ref_in = nearest_after(crossings(time, table["v(ref_in)"], half), ref_edges, 0.2e-9)
    div = nearest_after(crossings(time, table["v(div)"], half), div_edges, 0.2e-9)
    up = nearest_after(crossings(time, table["v(up)"], half), ref_in, 2e-9)
    dn = nearest_after(crossings(time, table["v(dn)"], half), div, 2e-9)
    return float(np.mean((up - ref_in) - (dn - div)))


def cycle_charge(time, current, start, stop):
    span = (time >= start) & (time <= stop)
    if np.count_nonzero(span) < 3:
        raise MeasureError(f"too few points from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = np.concatenate([[start], time[span], [stop]])
    values = np.interp(inside, time, current)
    return float(np.sum(np.diff(inside) * (values[1:] + values[:-1]) / 2))


def zero_crossing(leads, values, centre, span=ZERO_SPAN):
    """Lead at which a line through the values within span of centre crosses zero; the line must
    rise with the lead."""
    leads, values = np.asarray(leads, float), np.asarray(values, float)
    near = np.abs(leads - centre) <= span
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"fewer than three leads within {span * 1e12:g} ps of {centre * 1e12:g} ps")
    slope, intercept = np.polyfit(leads[near], values[near], 1)
    if slope <= 0:
        raise MeasureError("the charge a cycle does not rise with the lead")
    return float(-intercept / slope)


def decision_zero(leads, decisions):
    """Lead at which the sampler's decision turns from dn (0) to up (1); the decisions must be
    ordered with the lead."""
    order = np.argsort(leads)
    leads, decisions = np.asarray(leads, float)[order], np.asarray(decisions)[order]
    if not np.all(np.diff(decisions.astype(int)) >= 0) or decisions.all() or not decisions.any():
        raise MeasureError(f"the sampler's decisions do not turn once over the leads: {decisions.astype(int)}")
    turn = int(np.argmax(decisions))
    return float((leads[turn - 1] + leads[turn]) / 2), float(leads[turn] - leads[turn - 1])


def measure_blocks(table, plan, ref_edges, div_edges, vdd):
    """Block figures from the block run's table; plan is the list of (lead, kind) of each cycle, and
    ref_edges and div_edges the edges the run was given."""
    time, half = table["time"], vdd / 2
    period = float(np.median(np.diff(ref_edges)))
    small = [index for index, (_, kind) in enumerate(plan) if kind in ("settle", "gain", "zero")]
    ref_in = nearest_after(crossings(time, table["v(ref_in)"], half), ref_edges[small], 0.2e-9)
    div = nearest_after(crossings(time, table["v(div)"], half), div_edges[small], 0.2e-9)
    up_rise, up_fall = crossings(time, table["v(up)"], half), crossings(time, table["v(up)"], half, rising=False)
    dn_rise, dn_fall = crossings(time, table["v(dn)"], half), crossings(time, table["v(dn)"], half, rising=False)
    differential = (table["i(vmp)"] - table["i(vmn)"]) / 2
    decision = table["v(xsmp.decision)"]

    leads, charges, decisions, up_delay, dn_delay, widths = [], [], [], [], [], []
    judged = np.array([plan[index][1] != "settle" for index in small])
    for t_ref, t_div in zip(ref_in, div):
        t_up = nearest_after(up_rise, [t_ref], 2e-9)[0]
        t_dn = nearest_after(dn_rise, [t_div], 2e-9)[0]
        later = max(t_up, t_dn)
        fall = nearest_after(up_fall if t_up > t_dn else dn_fall, [later], 2e-9)[0]
        leads.append(t_div - t_ref)
        up_delay.append(t_up - t_ref)
        dn_delay.append(t_dn - t_div)
        widths.append(fall - later)
        # the window holds the pulses and the pump's recovery after them
        charges.append(cycle_charge(time, differential, t_ref - period / 4, t_ref + 3 * period / 4))
        decisions.append(float(np.interp(t_ref + period / 2, time, decision)) > half)
    leads, charges = np.array(leads), np.array(charges)

    up_volts, up_current = lone_samples(time, table["v(up)"], table["v(dn)"], table, differential, vdd)
    dn_volts, dn_current = lone_samples(time, table["v(dn)"], table["v(up)"], table, differential, vdd)
    icp_up = current_at_zero(up_volts, up_current)
    icp_dn = -current_at_zero(dn_volts, dn_current)
    if icp_up <= 0 or icp_dn <= 0:
        raise MeasureError(f"the pump drives the filter the wrong way: up {icp_up:g} A, dn {icp_dn:g} A")
    clamp_up, soft_up = compliance(up_volts, up_current)
    clamp_dn, soft_dn = compliance(-dn_volts, dn_current)
    icp = (icp_up + icp_dn) / 2

    zero = zero_crossing(leads, charges, float(np.median(leads[~judged])))
    gains = {}
    for lead in GAIN_LEADS:
        ahead = float(np.interp(zero + lead, *sorted_pair(leads, charges)))
        behind = float(np.interp(zero - lead, *sorted_pair(leads, charges)))
        gains[lead] = (ahead - behind) / (2 * icp * lead)
    # the first cycles after start-up leave the decision latch in its power-up state
    sampler_zero, resolution = decision_zero(leads[judged], np.array(decisions)[judged])

    return dict(up_delay=float(np.mean(up_delay)), dn_delay=float(np.mean(dn_delay)), reset_width=float(np.mean(widths)),
                icp_up=icp_up, icp_dn=icp_dn, icp=icp, clamp_up=clamp_up, soft_up=soft_up, clamp_dn=clamp_dn,
                soft_dn=soft_dn, pump_zero=zero, sampler_zero=sampler_zero, sampler_resolution=resolution,
                offset=sampler_zero - zero, gains={f"{lead * 1e12:g}": value for lead, value in gains.items()},
                leads=leads.tolist(), charges=charges.tolist(), decisions=[bool(one) for one in decisions],
                bb_delay=bb_delay(time, table, vdd))


def lone_samples(time, on, other, table, differential, vdd, settle=LONE_SETTLE, least=LONE_LEAST, width=LONE_BIN):
    """Averages of vp - vn and of the differential current over bins of width while one pump input
    has been on alone for settle, in pulses of at least least."""
    rises = crossings(time, on, vdd / 2)
    falls = crossings(time, on, vdd / 2, rising=False)
    volts = table["v(vp)"] - table["v(vn)"]
    samples = []
    for rise in rises:
        after = falls[falls > rise]
        fall = after[0] if after.size else time[-1]
        if fall - rise < least:
            continue
        # the trapezoidal rule leaves the ammeters' currents ringing from one time point to the
        # next after each edge, so the current is taken as charge over a bin of several points
        for start in np.arange(rise + settle, fall - 0.1e-9 - width, width):
            inside = (time >= start) & (time <= start + width)
            if np.any(other[inside] >= vdd / 2):
                continue
            samples.append((average(time, volts, start, start + width),
                            average(time, differential, start, start + width)))
    if len(samples) < 10:
        raise MeasureError("the block run has no long pulse of one pump input")
    return np.array([volt for volt, _ in samples]), np.array([current for _, current in samples])


def sorted_pair(leads, values):
    order = np.argsort(leads)
    return np.asarray(leads)[order], np.asarray(values)[order]


def current_at_zero(volts, current, nearest=5):
    """Current at zero volts from a line through the samples within 0.25 V of zero, or through the
    nearest samples where fewer than three lie within, as long as one does: a filter of lower
    resistance leaves its long pulses starting further from zero."""
    volts, current = np.asarray(volts, float), np.asarray(current, float)
    near = np.abs(volts) < 0.25
    if 0 < np.count_nonzero(near) < 3 and volts.size >= nearest:
        near = np.zeros(volts.size, bool)
        near[np.argsort(np.abs(volts))[:nearest]] = True
    if np.count_nonzero(near) < 3 or np.ptp(volts[near]) < 0.02:
        raise MeasureError("too few pump samples near zero differential voltage")
    slope, intercept = np.polyfit(volts[near], current[near], 1)
    return float(intercept)


def bb_delay(time, table, vdd):
    """Mean delay from a falling edge of div to a change of bb_even or bb_odd."""
    half = vdd / 2
    falls = crossings(time, table["v(div)"], half, rising=False)
    delays = []
    for name in ("v(bb_even)", "v(bb_odd)"):
        changes = np.sort(np.concatenate([crossings(time, table[name], half),
                                          crossings(time, table[name], half, rising=False)]))
        for change in changes:
            before = falls[falls < change]
            if before.size and change - before[-1] < 1e-9:
                delays.append(change - before[-1])
    if not delays:
        raise MeasureError("bb_even and bb_odd never changed after a falling edge of div")
    return float(np.mean(delays))


def fit_blocks(setup):
    """Delays, currents, gains and zeros of the pfd, sampler and pump, and the filter, from short
    transistor runs at this corner."""
    period = 1 / setup.fref
    plan = [(0.0, "settle")] * CENTRE_CYCLES
    ref_edges, div_edges = plan_edges(plan, period, BLOCK_START)
    stop = ref_edges[-1] + period
    _, cpu_centre = ngrun.run(centre_deck(setup, ref_edges, div_edges, stop), setup.folder, "fit_centre")
    table = read_table(setup.folder / "centre.txt", ["v(ref_in)", "v(div)", "v(up)", "v(dn)"])
    centre = pfd_centre(table, ref_edges[1:], div_edges[1:], setup.vdd)

    plan = lead_plan(centre, period)
    ref_edges, div_edges = plan_edges(plan, period, BLOCK_START)
    stop = ref_edges[-1] + period
    # the filter's resistors hold vp - vn near where the pump's current starts to fall, so a test
    # current beyond the ammeters carries it on into the clamp during the long lone pulses
    aid = aid_points(plan, period, BLOCK_START)
    _, cpu = ngrun.run(blocks_deck(setup, ref_edges, div_edges, stop, aid), setup.folder, "fit_blocks")
    names = ["v(ref_in)", "v(div)", "v(up)", "v(dn)", "v(xsmp.decision)", "v(bb_even)", "v(bb_odd)", "i(vmp)",
             "i(vmn)", "v(vp)", "v(vn)"]
    table = read_table(setup.folder / "blocks.txt", names)
    result = measure_blocks(table, plan, ref_edges, div_edges, setup.vdd)
    result |= fit_filter(setup)
    result["centre"] = centre
    result["cpu_s"] = cpu + cpu_centre + result.pop("filter_cpu_s")
    return result
