#!/usr/bin/env python3
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dac as dac_bench  # noqa: E402
import measure_tuning as mt  # noqa: E402
import ngrun  # noqa: E402
import tables  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BANDS = 32
CODES = 1024
GAIN_STEP = 0.04
GAIN_SETTINGS = ((0, 0), (1, -1), (1, 1))
GAIN_SEGMENT = 14e-9
STEP = 4e-12
# settling times by flipped bit, for a change that sets the bit and one that clears it, to the start
# of the reading: where every reading of the settling deck (benches/settle.py) passed its look-back
# and error bound at tt, plus about 2 ns. a cleared bit 0 waits 20 ns, because in the bench at tt
# band 20 after 21 still had 50.3 ppm left at 16.5 ns
START = 30e-9
SETTLE_SET = (17e-9, 17e-9, 18e-9)
SETTLE_CLEAR = (20e-9, 18e-9, 20.5e-9)
GROUP = 8
WIDTH = 1.2e-9
SETTLED = 5e-5
# each reading is compared with the LOOKBACK windows before it, which must start LEAD or more after
# the change, past the fast part of its settling; the slope over the reading and the RECENT - 1
# windows before it, times LONGEST, bounds what a tail may still move. the slowest tail is vdac_low's
# divider taking back the high-code segment's charge after a start, about 25 ns at tt
LOOKBACK = 6
LEAD = 2e-9
RECENT = 6
LONGEST = 30e-9
# a reading that fails its settled check is read once more in a chain of its own, from the start
# in its band and after RETRY_START, which no start or band change in the dev runs came near
RETRY_START = 2 * START
LEVELS = 32
LEVEL = 1e-9
HOLD = 8e-9
SHAPE_BOUND = 0.1
DAC_HOLD = 1e-6
DAC_EDGE = 0.2e-9
DAC_STEP = 100e-9
DAC_SETTLED_LSB = 0.02
UNREAD = {"startup_gain_min", "device_voltage_max_v", "settle_left_max_ppm", "settle_moved_max_ppm",
          "vdac_low_v", "vdac_high_v", "start_current_ma", "cpu_s", "wall_s"}
# the staircases run in the covering bands whose centres lie nearest 30 MHz inside the span's ends;
# the settled swing's frequency lies about 1 % above the small-signal resonance at rest
RESONANCE_RATIO = 1.01
STAIR_INSET = 30e6
SPACING = 0.015
EDGE = 50e-12
PROCESSES = int(os.environ.get("TUNING_PROCESSES", "4"))
# a chain took up to 54 minutes of wall time in a whole CI run
RUN_MINUTES = 110
SOURCE_OHMS = "w=2u l=7.7u"
# the band and code bits come from the logic's flops; 1 kohm stands for a small kit cell's output
# stage (estimate), where a kit buffer in each of the 15 lines cost about 15 % of a chain's CPU time
DRIVER_OHMS = 1000
BUFFER_NETS = dict(osc_p="osc_p", osc_n="osc_n", d2_p="d2_p", d2_n="d2_n", out_en_sync="out_en",
                   clk_out_p="clk_out_p", clk_out_n="clk_out_n", i_buf="i_buf", vdd="vdd", vss="0")
DIODE = "sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"


class Setup:
    def __init__(self, environment=os.environ):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.corner = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            raise ngrun.SimulationError(f"the signoff environment lacks {error}") from None


def ports(cell):
    text = (ROOT / "circuits" / f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ngrun.SimulationError(f"circuits/{cell}.spice has no subcircuit {cell}")
    return match.group(1).split()


def level_pwl(values, times, vdd, edge=EDGE):
    """PWL text of a logic level that takes values[k] (0 or 1) from times[k]."""
    points = [f"0 {vdd * values[0]:g}"]
    for value, before, at in zip(values[1:], values, times[1:]):
        if value != before:
            points += [f"{at:.9e} {vdd * before:g}", f"{at + edge:.9e} {vdd * value:g}"]
    return " ".join(points)


def word_sources(name, words, times, count, vdd):
    """A bus that takes words[k] from times[k], each bit through a driver's output resistance;
    name0 is the lsb."""
    lines = []
    for index in range(count):
        bits = [(word >> index) & 1 for word in words]
        lines.append(f"v{name}{index} {name}{index}_src 0 pwl({level_pwl(bits, times, vdd)})")
        lines.append(f"r{name}{index}_driver {name}{index}_src {name}{index} {DRIVER_OHMS}")
    return lines


def common_lines(setup, title):
    lines = [title, f".include {setup.header}", f".include {setup.netlist}", ".option method=trap",
             f"vdd vdd 0 {setup.vdd}", f"vosc vdd_osc 0 {setup.vdd}",
             "xbias bias_ok i_osc i_div i_buf i_cp i_amp vcm vref_lo vref_hi vdd 0 bias"]
    # stands for the pump's own mirror input
    lines.append(f"xi_cp_load i_cp i_cp 0 0 {DIODE}")
    return lines


def loads(lines):
    lines.append("xosc osc_p osc_n " + " ".join(f"band{index}" for index in reversed(range(5)))
                 + " vp vn vdac i_osc vdd_osc 0 oscillator")
    lines.append("xdac " + " ".join(f"code{index}" for index in reversed(range(10))) + " vref_lo vref_hi vdac vdd 0 dac")
    lines += ["xdiv osc_p osc_n d2_p d2_n i_div vdd 0 cml_div2", "xc2c d2_p d2_n d2 vdd 0 cml2cmos",
              "xt1 d2 q1 vdd 0 tspc", "cq1 q1 0 5f"]
    buffer_ports = ports("outbuf")
    unknown = [port for port in buffer_ports if port not in BUFFER_NETS]
    if unknown:
        raise ngrun.SimulationError(f"outbuf has ports the bench does not know: {unknown}")
    lines.append("xbuf " + " ".join(BUFFER_NETS[port] for port in buffer_ports) + " outbuf")
    lines += ["ven en_src 0 {vdd}", "xen_buf out_en en_src vdd 0 sg13g2_buf_1",
              "cload_p clk_out_p 0 80f", "cload_n clk_out_n 0 80f"]
    return lines


def filter_lines(setup, gains=None, times=None):
    if gains is None:
        return ["xfilter vp vn vcm i_amp vdd 0 propfilter"]
    # vp and vn stepped about vcm (two thirds of vdd in the bias block) through 1 kohm each, so
    # that each step settles within its segment through varactor a's own bias network
    middle = setup.vdd * 2 / 3
    vp = " ".join(f"{at:.6e} {middle + value:.6g}" for at, value in pwl_values([g[0] for g in gains], times))
    vn = " ".join(f"{at:.6e} {middle + value:.6g}" for at, value in pwl_values([g[1] for g in gains], times))
    return [f"xi_amp_load i_amp i_amp 0 0 {DIODE}", f"vvp vp_src 0 pwl({vp})", f"vvn vn_src 0 pwl({vn})",
            f"xrvp vp_src vp 0 rppd {SOURCE_OHMS} b=0", f"xrvn vn_src vn 0 rppd {SOURCE_OHMS} b=0"]


def pwl_values(values, times):
    points = [(0.0, values[0])]
    for value, before, at in zip(values[1:], values, times[1:]):
        if value != before:
            points += [(at, before), (at + EDGE, value)]
    return points


def kick(setup):
    # start-up kick: opposite edges through 6 fF a side
    return [f"vkick_p kick_p 0 pulse(0 {setup.vdd} 0.1n 20p 20p 1 2)",
            f"vkick_n kick_n 0 pulse({setup.vdd} 0 0.1n 20p 20p 1 2)",
            "xckick_p kick_p osc_p cap_cmim w=2u l=2u", "xckick_n kick_n osc_n cap_cmim w=2u l=2u"]


def oscillator_devices():
    text = (ROOT / "circuits" / "oscillator.spice").read_text()
    return mt.device_terminals(text, "oscillator", "xosc", {"vss": "0", "vdd": "vdd_osc"})


def stress_nets(devices):
    """Nets the stress needs; of the repeated bank units only the first of each bit is kept,
    because every unit of a bit has the same nets and sizes."""
    kept, nets = [], []
    for terminals in devices:
        if any(re.search(r"\.xu\d+_[1-9]\d*\.", net) for net in terminals):
            continue
        kept.append(terminals)
        for net in terminals:
            if net != "0" and net not in nets:
                nets.append(net)
    return kept, nets


def finish(lines, control):
    return "\n".join([*lines, ".control", "set noaskquit", *control, ".endc", ".end"]) + "\n"


def dac_deck(setup):
    """The dac at every code with varactor b's network as its load, as in the dac bench: one
    backward-Euler transient that holds each code in turn, rising one code a hold."""
    # a dc sweep of the code stops with a time step too small at slow and fast after gmin and
    # source stepping, where the held transient goes through
    times = [code * DAC_HOLD for code in range(CODES)]
    lines = dac_bench.preamble(setup, "tuning dac transfer")
    for index in range(10):
        bits = [(code >> index) & 1 for code in range(CODES)]
        lines += [f"vcode{index} code{index}_src 0 pwl({level_pwl(bits, times, setup.vdd, DAC_EDGE)})",
                  f"rcode{index} code{index}_src code{index} 50",
                  f"xcode{index}_buf d{index} code{index} vdd_levels 0 sg13g2_buf_1"]
    lines.append(".option noopiter")
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option klu",
               "option reltol=1e-4 maxord=1 trtol=1e6",
               f"tran 0.1n {CODES * DAC_HOLD:.6e} 0 {DAC_STEP:.6e}", "wrdata dac_table.txt v(vdac)"]
    return finish(lines, control)


def startup_deck(setup, bands, code=512):
    """Per band: operating point at rest, the pair's gm and gds, and the tank's differential
    admittance from an ac probe."""
    lines = common_lines(setup, "tuning start-up")
    for index in range(5):
        lines.append(f"vband{index} band{index}_src 0 0")
        lines.append(f"xband{index}_buf band{index} band{index}_src vdd 0 sg13g2_buf_1")
    for index in range(10):
        lines.append(f"vcode{index} code{index}_src 0 {setup.vdd * ((code >> index) & 1):g}")
        lines.append(f"xcode{index}_buf code{index} code{index}_src vdd 0 sg13g2_buf_1")
    lines += ["xfilter vp vn vcm i_amp vdd 0 propfilter"]
    lines = loads(lines)
    lines.append("iprobe osc_n osc_p dc 0 ac 1")
    control = ["set wr_singlescale", "set wr_vecnames"]
    device = "@n.xosc.x{}.nsg13_lv_nmos[{}]"
    for band in bands:
        control += [f"alter vband{index} dc = {setup.vdd * ((band >> index) & 1):g}" for index in range(5)]
        control += ["ac lin 36 3.5g 7g",
                    f"let gm = ({device.format('m1', 'gm')} + {device.format('m2', 'gm')}) / 2",
                    f"let gds = ({device.format('m1', 'gds')} + {device.format('m2', 'gds')}) / 2",
                    f"echo pair {band} $&gm $&gds", "let admittance = 1 / (v(osc_p) - v(osc_n))",
                    "let real_part = real(admittance)", "let imaginary_part = imag(admittance)",
                    f"wrdata startup_{band}.txt real_part imaginary_part", "destroy all"]
    return finish(lines, control)



def chain_plan(group, code, last=None, ramp_to=None):
    """Readings of the 8 bands whose two top bits are group, at one code, in Gray order ending at
    last; then, with ramp_to, a staircase of the code to ramp_to in the last band."""
    base = group * GROUP
    if last is not None and last // GROUP != group:
        raise mt.TuningError(f"band {last} is not in group {group}")
    order = [base | band for band in mt.gray_order(3, (last if last is not None else base | 4) % GROUP)]
    readings, time = [], 0.0
    for index, band in enumerate(order):
        settle = START
        if index:
            bit = mt.flipped_bit(order[index - 1], band)
            settle = (SETTLE_SET if band >> bit & 1 else SETTLE_CLEAR)[bit]
        if settle - LOOKBACK * WIDTH < LEAD:
            raise mt.TuningError(f"a settling time of {settle * 1e9:.1f} ns leaves the look-back less than "
                                 f"{LEAD * 1e9:.1f} ns after the change")
        readings.append(dict(band=band, code=code, change=time, window=time + settle))
        time += settle + WIDTH
    ramp = None
    if ramp_to is not None:
        codes = [round(code + (ramp_to - code) * level / LEVELS) for level in range(1, LEVELS + 1)]
        times = [time + LEVEL * level for level in range(LEVELS)]
        ramp = dict(band=order[-1], codes=codes, times=times, rising=ramp_to > code, start=time,
                    stop=time + LEVELS * LEVEL + HOLD)
        time = ramp["stop"]
    return dict(name=f"chain_{group}_{code}", group=group, code=code, readings=readings, ramp=ramp, stop=time)


def retry_plan(reading):
    """A chain of one reading for a band and code whose reading failed its settled check: the band
    from the start, read RETRY_START after it."""
    band, code = reading["band"], reading["code"]
    return single_plan(f"retry_{band}_{code}", band, code, RETRY_START)


def single_plan(name, band, code, window):
    """A chain of one reading: the band and code from the start, read window after it."""
    return dict(name=name, group=band // GROUP, code=code,
                readings=[dict(band=band, code=code, change=0.0, window=window)], ramp=None, stop=window + WIDTH)


def settled(row):
    return abs(row["left"]) <= SETTLED and abs(row["moved"]) <= SETTLED


def read_again(readings, results):
    """Readings with each unsettled one replaced by its retry's row, given results {(band, code):
    row}; a retry that is missing raises, and one that is still unsettled stays unsettled."""
    out = []
    for row in readings:
        if settled(row):
            out.append(row)
            continue
        try:
            again = results[(row["band"], row["code"])]
        except KeyError:
            raise mt.TuningError(f"no retry of band {row['band']} code {row['code']}") from None
        out.append(again | dict(first_left=row["left"], first_moved=row["moved"]))
    return out


def chain_deck(setup, plan, nets):
    lines = common_lines(setup, f"tuning {plan['name']}")
    bands = [reading["band"] for reading in plan["readings"]]
    lines += word_sources("band", bands, [reading["change"] for reading in plan["readings"]], 5, setup.vdd)
    codes, times = [plan["code"]], [0.0]
    if plan["ramp"]:
        codes += plan["ramp"]["codes"]
        times += plan["ramp"]["times"]
    lines += word_sources("code", codes, times, 10, setup.vdd)
    lines += filter_lines(setup)
    lines = loads(lines) + kick(setup)
    wanted = ["osc_p", "osc_n", "vdac"]
    vectors = " ".join(f"v({net})" for net in wanted + [net for net in nets if net not in wanted])
    # one step past the plan's stop, so that the last window lies inside the run whatever the rounding
    # no klu here: it stopped chain 2 at code 0 with a time step too small at its second band change
    control = ["set wr_singlescale", "set wr_vecnames", f"tran {STEP} {plan['stop'] + STEP:.9e} 0 {STEP}",
               "let supply = -i(vosc)", f"wrdata {plan['name']}.txt {vectors} supply"]
    return finish(lines, control)


def gain_deck(setup, band):
    """vp and vn stepped about vcm at code 512 in one band, for Kvp and the common-mode slope."""
    steps = [(GAIN_STEP * p, GAIN_STEP * n) for p, n in GAIN_SETTINGS]
    starts = [0.0] + [START + GAIN_SEGMENT * index for index in range(len(steps) - 1)]
    windows = [(START - 2 * WIDTH, START - WIDTH)] + [
        (start + GAIN_SEGMENT - 2 * WIDTH, start + GAIN_SEGMENT - WIDTH) for start in starts[1:]]
    stop = starts[-1] + GAIN_SEGMENT
    lines = common_lines(setup, "tuning gain")
    lines += word_sources("band", [band], [0.0], 5, setup.vdd)
    lines += word_sources("code", [CODES // 2], [0.0], 10, setup.vdd)
    lines += filter_lines(setup, steps, starts)
    lines = loads(lines) + kick(setup)
    vectors = " ".join(f"v({net})" for net in ["osc_p", "osc_n", "vp", "vn"])
    control = ["set wr_singlescale", "set wr_vecnames", f"tran {STEP} {stop:.6e} 0 {STEP}",
               f"wrdata gain.txt {vectors}"]
    return finish(lines, control), windows


def gain_results(folder, windows):
    """Kvp and the common-mode slope from the gain run's settled windows."""
    data = tables.read_table(folder / "gain.txt")
    difference = data["v(osc_p)"] - data["v(osc_n)"]
    rows = []
    for start, stop in windows:
        f, _ = mt.settled_frequency(data["time"], difference, start, WIDTH, SETTLED)
        keep = (data["time"] >= start + WIDTH) & (data["time"] <= stop + WIDTH)
        rows.append((float(np.mean(data["v(vp)"][keep])), float(np.mean(data["v(vn)"][keep])), f))
    return mt.gains(rows)


def run_deck(job):
    setup, text, name = job
    started = time.time()
    ngrun.run(text, setup.folder, name, minutes=RUN_MINUTES)
    return name, time.time() - started


def run_all(setup, jobs):
    # runs side by side share the children's CPU count, so only their wall times are told apart
    with ThreadPoolExecutor(PROCESSES) as pool:
        done = list(pool.map(run_deck, [(setup, text, name) for name, text in jobs]))
    for name, wall in done:
        print(f"tuning: run {name} took {wall:.0f} s of wall time")
    return done


def startup_results(folder, names):
    """Start-up loop gain and small-signal resonance of every band from the ac runs' logs."""
    pairs = []
    for name in names:
        try:
            text = (folder / f"{name}.log").read_text()
        except OSError as error:
            raise mt.TuningError(f"cannot read the start-up log: {error}") from None
        pairs += re.findall(r"^pair (\d+) (\S+) (\S+)\s*$", text, re.M)
    if sorted(int(band) for band, _, _ in pairs) != list(range(BANDS)):
        raise mt.TuningError(f"start-up operating points for {len(pairs)} bands, expected {BANDS}")
    gains, resonances = {}, {}
    for band, gm, gds in pairs:
        data = tables.read_table(folder / f"startup_{band}.txt", ["real_part", "imaginary_part"], first="frequency")
        gains[int(band)], resonances[int(band)] = mt.loop_gain(
            data["frequency"], data["real_part"] + 1j * data["imaginary_part"], float(gm), float(gds))
    return gains, resonances


def chain_results(folder, plan, devices):
    data = tables.read_table(folder / f"{plan['name']}.txt")
    time_axis = data["time"]
    difference = data["v(osc_p)"] - data["v(osc_n)"]
    readings = []
    for reading in plan["readings"]:
        start = reading["window"]
        frequency, moved = mt.lookback_reading(time_axis, difference, start, WIDTH, LOOKBACK)
        left = mt.error_left(time_axis, difference, start, WIDTH, RECENT, LONGEST)
        keep = (time_axis >= start) & (time_axis <= start + WIDTH)
        piece = {name: values[keep] for name, values in data.items()}
        readings.append(dict(
            band=reading["band"], code=reading["code"], frequency=frequency, left=left, moved=moved,
            settle=reading["window"] - reading["change"],
            amplitude=mt.amplitude(piece["time"], piece["v(osc_p)"], piece["v(osc_n)"], start),
            stress=mt.stress(piece, devices), vdac=float(np.mean(piece["v(vdac)"])),
            supply=float(np.mean(piece["supply"]))))
    pairs = None
    if plan["ramp"]:
        ramp = plan["ramp"]
        pairs = mt.one_way(mt.ramp_pairs(time_axis, difference, data["v(vdac)"], ramp["start"], ramp["stop"], WIDTH),
                           ramp["rising"])
    return readings, pairs, mt.stress(data, devices), float(data["supply"][0])


def dac_steps(staircases, ranges, vdac, covering):
    """Code steps of the covering bands from the staircases ({band: {"up": pairs, "down": pairs}}).

    A staircase band's slope, as a share of its own dac range, is the mean of its two legs, whose
    shapes must agree for the tank to follow vdac; a covering band takes the shape interpolated in
    frequency between the staircase bands of its varactor b network, times its own range. Returns
    the staircase bands' curves and their legs' shape differences, the steps, and the covering bands
    whose network has fewer than two staircase bands."""
    span = vdac[-1] - vdac[0]
    kdac = {band: (ranges[band][1] - ranges[band][0]) / span for band in ranges}
    centres = {band: sum(ranges[band]) / 2 for band in ranges}
    curves, lags = {}, {}
    for band, legs in staircases.items():
        if set(legs) != {"up", "down"}:
            raise mt.TuningError(f"staircase band {band} has legs {sorted(legs)}, not up and down")
        up, down = ((volts, slopes / kdac[band]) for volts, slopes in
                    (mt.slope_curve(thinned(legs[leg])) for leg in ("up", "down")))
        lags[band] = mt.shape_difference(up, down)
        curves[band] = mt.mean_curve(up, down)
    steps, unshaped = {}, []
    for band in covering:
        kin = {other: curves[other] for other in curves if varactor_b_network(other) == varactor_b_network(band)}
        if len(kin) < 2:
            unshaped.append(band)
            continue
        volts, shares = mt.interpolated_curve(kin, centres, centres[band])
        steps[band] = mt.code_steps(vdac, volts, shares * kdac[band])
    return curves, lags, steps, unshaped


def varactor_b_network(band):
    """Which of varactor b's networks and biases a band tunes through; one serves every band."""
    return 0


def thinned(pairs, spacing=SPACING):
    """Pairs of a staircase kept at least spacing volts apart, so that the slow end of the dac's
    settling does not divide small frequency differences by tiny vdac steps."""
    kept = [pairs[0]]
    for pair in pairs[1:]:
        if abs(pair[0] - kept[-1][0]) >= spacing:
            kept.append(pair)
    return kept


def cpu_since(before, before_self):
    total = 0.0
    for who, start in ((resource.RUSAGE_CHILDREN, before), (resource.RUSAGE_SELF, before_self)):
        now = resource.getrusage(who)
        total += now.ru_utime - start.ru_utime + now.ru_stime - start.ru_stime
    return total


def write_table(path, rows):
    with open(path, "w") as handle:
        handle.write("band,code,frequency_hz,amplitude_v,stress_v,vdac_v,left,moved\n")
        for row in rows:
            handle.write(f"{row['band']},{row['code']},{row['frequency']:.9g},{row['amplitude']:.4g},"
                         f"{row['stress']:.4g},{row['vdac']:.5g},{row['left']:.3g},{row['moved']:.3g}\n")


# crossings: the corner's transistors against the opposite passives, one end of the range each
CROSSED = {"wcs": "bcs", "bcs": "wcs"}
CROSSING_ENDS = {"ss": ("low", 0, 0), "ff": ("high", BANDS - 1, CODES - 1)}


def crossed_header(text):
    """The header's text with the resistor, capacitor and hbt sections swapped between wcs and bcs,
    the transistor and diode sections kept; a header without all three sections raises."""
    pattern = re.compile(r"(corner(RES|CAP|HBT)\.lib\s+(res|cap|hbt)_)(\w+)")
    found = [match.group(4) for match in pattern.finditer(text)]
    if len(found) != 3 or any(section not in CROSSED for section in found):
        raise ngrun.SimulationError(f"the header's passive sections are {found or 'missing'}; a crossing needs "
                                    f"res, cap and hbt each at wcs or bcs")
    return pattern.sub(lambda match: match.group(1) + CROSSED[match.group(4)], text)


def crossing_plan(process):
    """One reading from a start at the range's end that the crossing moves inward: band 0 at code 0
    for slow transistors, band 31 at code 1023 for fast ones, read START after the start as the
    first band of a chain."""
    if process not in CROSSING_ENDS:
        raise ngrun.SimulationError(f"no crossing for process {process}; it is run at ss and ff")
    end, band, code = CROSSING_ENDS[process]
    return end, single_plan(f"crossing_{end}", band, code, START)


def crossing_main():
    setup = Setup()
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    before_self = resource.getrusage(resource.RUSAGE_SELF)
    process = os.environ.get("SIGNOFF_PROCESS", "")
    end, plan = crossing_plan(process)
    try:
        text = Path(setup.header).read_text()
    except OSError as error:
        raise ngrun.SimulationError(f"cannot read the header: {error}") from None
    crossed = setup.folder / "crossed_header.spice"
    crossed.write_text(crossed_header(text))
    setup.header = str(crossed)
    devices, nets = stress_nets(oscillator_devices())
    run_all(setup, [(plan["name"], chain_deck(setup, plan, nets))])
    (row,), _, _, _ = chain_results(setup.folder, plan, devices)
    print(f"crossing: {process} transistors with the opposite passives, band {row['band']} code {row['code']} "
          f"{row['frequency'] / 1e9:.6f} GHz after {row['settle'] * 1e9:.1f} ns, left {row['left']:+.1e}, moved "
          f"{row['moved']:+.1e}, amplitude {row['amplitude']:.3f} V, device {row['stress']:.3f} V")
    if not settled(row):
        raise mt.TuningError(f"the reading moves by {row['moved']:+.1e} over its look-back and may move by "
                             f"{row['left']:+.1e}, more than {SETTLED:.0e}")
    print(f"{end}_ghz = {row['frequency'] / 1e9:.5f}")
    print(f"cpu_s = {cpu_since(before, before_self):.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


def main(argv):
    if argv[1:] == ["crossing"]:
        return crossing_main()
    full = argv[1:] == ["full"]
    if argv[1:] not in ([], ["full"]):
        raise ngrun.SimulationError(f"unknown arguments {argv[1:]}; the only ones are 'full' and 'crossing'")
    setup = Setup()
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    before_self = resource.getrusage(resource.RUSAGE_SELF)
    devices, nets = stress_nets(oscillator_devices())

    # start-up gains; their resonances choose the staircase bands
    halves = [list(range(16)), list(range(16, BANDS))]
    names = ["startup_lower", "startup_upper"]
    run_all(setup, [(name, startup_deck(setup, bands)) for name, bands in zip(names, halves)])
    startup, resonances = startup_results(setup.folder, names)
    centres = {band: RESONANCE_RATIO * resonances[band] for band in resonances}
    stair_low = min(centres, key=lambda band: abs(centres[band] - mt.LOW - STAIR_INSET))
    stair_high = min(centres, key=lambda band: abs(centres[band] - mt.HIGH + STAIR_INSET))
    if not stair_low < stair_high:
        raise mt.TuningError(f"the staircase bands {stair_low} and {stair_high} do not rise with the span")

    # both dac ends of every band; the chains of the staircase bands' groups end in them and run a
    # staircase from their settled code to the other end, so each staircase band is read up and down
    if stair_low // GROUP == stair_high // GROUP:
        raise mt.TuningError(f"the staircase bands {stair_low} and {stair_high} lie in one chain's group")
    ends = {stair_low // GROUP: stair_low, stair_high // GROUP: stair_high}
    plans = [chain_plan(group, code, ends[group], CODES - 1 - code) for group in sorted(ends) for code in (0, CODES - 1)]
    plans += [chain_plan(group, code) for code in (0, CODES - 1) for group in range(BANDS // GROUP) if group not in ends]
    jobs = [(plan["name"], chain_deck(setup, plan, nets)) for plan in plans]
    jobs.insert(2, ("dac", dac_deck(setup)))
    if full:
        gain_text, gain_windows = gain_deck(setup, stair_low + (stair_high - stair_low) // 2)
        jobs.append(("gain", gain_text))
    run_all(setup, jobs)

    vdac = mt.read_dac_table(setup.folder / "dac_table.txt", CODES, DAC_HOLD, DAC_SETTLED_LSB)
    readings, staircases, whole, rest_current = [], {}, [], None
    for plan in plans:
        rows, pairs, stress, current = chain_results(setup.folder, plan, devices)
        readings += rows
        whole.append(stress)
        if plan["code"] == 0 and plan["group"] == 0:
            rest_current = current
        if pairs:
            staircases.setdefault(plan["ramp"]["band"], {})["up" if plan["ramp"]["rising"] else "down"] = pairs

    # unsettled readings read once more from a start in their own band
    retries = [retry_plan(row) for row in readings if not settled(row)]
    if retries:
        run_all(setup, [(plan["name"], chain_deck(setup, plan, nets)) for plan in retries])
        results = {}
        for plan in retries:
            rows, _, stress, _ = chain_results(setup.folder, plan, devices)
            whole.append(stress)
            results[(plan["readings"][0]["band"], plan["code"])] = rows[0]
        readings = read_again(readings, results)
        print("tuning: read again from a start in their band: " + ", ".join(
            f"band {row['band']} code {row['code']} (left {row['first_left']:+.1e}, moved {row['first_moved']:+.1e}, "
            f"then {row['left']:+.1e}, {row['moved']:+.1e})" for row in readings if "first_left" in row))
    write_table(setup.folder / "tuning_table.csv", readings)
    for row in readings:
        print(f"tuning: band {row['band']} code {row['code']} {row['frequency'] / 1e9:.6f} GHz after "
              f"{row['settle'] * 1e9:.1f} ns, left {row['left']:+.1e}, moved {row['moved']:+.1e}, amplitude {row['amplitude']:.3f} V, "
              f"device {row['stress']:.3f} V")
    unsettled = [row for row in readings if not settled(row)]

    low = {row["band"]: row["frequency"] for row in readings if row["code"] == 0}
    high = {row["band"]: row["frequency"] for row in readings if row["code"] == CODES - 1}
    ranges = mt.band_ranges(low, high)
    cover_low, cover_high, low_band, high_band = mt.cover(ranges)
    overlap = mt.overlaps(ranges)
    covering = mt.covering_bands(ranges)

    span = vdac[-1] - vdac[0]
    kdac = {band: (ranges[band][1] - ranges[band][0]) / span for band in ranges}
    curves, lags, steps, unshaped = dac_steps(staircases, ranges, vdac, covering)
    lag_band = max(lags, key=lambda band: lags[band][0])
    shape = lags[lag_band][0]
    spread = max(mt.slope_spread(*curves[band]) for band in curves)
    inside = {stair_low, stair_high} <= set(covering)
    followed = inside and shape <= SHAPE_BOUND and not unshaped
    if steps:
        smallest = min(steps, key=lambda band: steps[band].min())
        largest = max(steps, key=lambda band: steps[band].max())

    kvp, kcm = gain_results(setup.folder, gain_windows) if full else (None, None)

    middle = min(ranges, key=lambda b: abs(centres[b] - mt.TARGET))
    band_step = (centres[min(middle + 1, BANDS - 1)] - centres[max(middle - 1, 0)]) / (
        min(middle + 1, BANDS - 1) - max(middle - 1, 0))
    power = [row["supply"] * setup.vdd for row in readings]
    worst_stress = max(readings, key=lambda row: row["stress"])
    smallest_swing = min(readings, key=lambda row: row["amplitude"])
    figures = [
        ("cover_low_ghz", cover_low / 1e9, ".5f"),
        ("cover_high_ghz", cover_high / 1e9, ".5f"),
        ("band_overlap_pct", min(overlap.values()), ".2f"),
        ("startup_gain_min", min(startup.values()), ".3f"),
        ("device_voltage_max_v", max(whole), ".4f"),
        ("amplitude_min_v", smallest_swing["amplitude"], ".4f"),
        ("amplitude_max_v", max(row["amplitude"] for row in readings), ".4f"),
        ("device_voltage_settled_v", worst_stress["stress"], ".4f"),
        ("span_low_ghz", ranges[0][0] / 1e9, ".5f"),
        ("span_high_ghz", ranges[BANDS - 1][1] / 1e9, ".5f"),
        ("band_step_mhz", band_step / 1e6, ".3f"),
        ("dac_range_min_mhz", min(ranges[b][1] - ranges[b][0] for b in covering) / 1e6, ".3f"),
        ("dac_range_max_mhz", max(ranges[b][1] - ranges[b][0] for b in covering) / 1e6, ".3f"),
        ("varactor_b_spread_pct", 100 * spread, ".2f"),
        ("staircase_shape_pct", 100 * shape, ".2f"),
        ("settle_left_max_ppm", 1e6 * max(abs(row["left"]) for row in readings), ".2f"),
        ("settle_moved_max_ppm", 1e6 * max(abs(row["moved"]) for row in readings), ".2f"),
        ("vdac_low_v", vdac[0], ".4f"),
        ("vdac_high_v", vdac[-1], ".4f"),
        ("start_current_ma", 1e3 * rest_current, ".3f"),
        ("oscillator_power_min_mw", 1e3 * min(power), ".3f"),
        ("oscillator_power_max_mw", 1e3 * max(power), ".3f"),
    ]
    if followed:
        figures[3:3] = [("dac_step_min_khz", steps[smallest].min() / 1e3, ".2f"),
                        ("dac_step_max_khz", steps[largest].max() / 1e3, ".2f")]
    if full:
        figures += [("kvp_mhz_per_v", kvp / 1e6, ".2f"), ("kcm_mhz_per_v", kcm / 1e6, ".2f")]
    figures += [("cpu_s", cpu_since(before, before_self), ".1f"),
                ("wall_s", time.time() - started, ".1f")]
    # a figure read from the band readings is withheld, and its row fails, while any reading moves
    # by more than SETTLED from any of the windows over its look-back or may still move by more
    for name, value, form in figures:
        if unsettled and name not in UNREAD:
            print(f"tuning: not settled, not judged: {name} {value:{form}}")
        else:
            print(f"{name} = {value:{form}}")
    if unsettled:
        print(f"tuning: {len(unsettled)} of {len(readings)} readings move by more than {SETTLED:.0e} over their "
              f"look-back or may still move by more (left, moved): " + ", ".join(
                  f"band {row['band']} code {row['code']} {row['left']:+.1e} {row['moved']:+.1e}"
                  for row in unsettled))
    overlap_band = min(overlap, key=overlap.get)
    print(f"tuning: cover bands {low_band} to {high_band}, covering {covering[0]} to {covering[-1]}, "
          f"smallest overlap bands {overlap_band} and {overlap_band + 1}")
    for band, legs in sorted(staircases.items()):
        print(f"tuning: staircase band {band}, {len(legs['up'])} windows up and {len(legs['down'])} down, which "
              f"differ in shape by {100 * lags[band][0]:.2f} % over {lags[band][1][0]:.3f} to {lags[band][1][1]:.3f} V")
    if steps:
        print(f"tuning: smallest step in band {smallest}, largest in band {largest}")
    print(f"tuning: largest settled device voltage in band {worst_stress['band']} code {worst_stress['code']}, "
          f"smallest swing in band {smallest_swing['band']} code {smallest_swing['code']}")
    if not inside:
        print(f"tuning: dac steps not read: the staircase bands {stair_low} and {stair_high} are not both among "
              f"the covering bands")
    elif unshaped:
        print(f"tuning: dac steps not read: bands {unshaped} share varactor b's network with fewer than two "
              f"staircase bands")
    elif not followed:
        print(f"tuning: dac steps not read: the staircases up and down in band {lag_band} differ in shape by "
              f"{100 * shape:.1f} %, more than {100 * SHAPE_BOUND:.0f} %, so the tank does not follow vdac on the "
              f"staircase; the steps would be {steps[smallest].min() / 1e3:.2f} to {steps[largest].max() / 1e3:.2f} kHz")
    for band in steps:
        print(f"tuning: band {band} f {ranges[band][0] / 1e9:.5f} to {ranges[band][1] / 1e9:.5f} GHz, "
              f"kdac {kdac[band] / 1e6:.2f} MHz/V, steps {steps[band].min() / 1e3:.2f} to "
              f"{steps[band].max() / 1e3:.2f} kHz")
    for band in sorted(curves):
        volts, shares = curves[band]
        print(f"tuning: staircase band {band} slope " + " ".join(
            f"{v:.3f}:{share * kdac[band] / 1e6:.1f}" for v, share in zip(volts, shares)) + " (V:MHz/V)")
    print("tuning: start-up gain " + " ".join(f"{band}:{gain:.2f}" for band, gain in sorted(startup.items())))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ngrun.SimulationError, tables.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
