#!/usr/bin/env python3
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure_tuning as mt  # noqa: E402
import ngrun  # noqa: E402
import tables  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BANDS = 32
CODES = 1024
SLOPE_CODES = (512,)
GAIN_STEP = 0.04
GAIN_SETTINGS = ((0, 0), (1, -1), (1, 1))
GAIN_SEGMENT = 8e-9
STEP = 4e-12
START = 16e-9
SEGMENT = 2e-9
WINDOW = 1.2e-9
CODE_SETTLE = 20e-9
# the bank units' plates recharge through 50 kohm when a bit turns them off
BAND_SETTLE = 2e-9
EDGE = 50e-12
PROCESSES = int(os.environ.get("TUNING_PROCESSES", "2"))
SOURCE_OHMS = "w=2u l=7.7u"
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


def level_pwl(values, times, vdd):
    """PWL text of a logic level that takes values[k] (0 or 1) from times[k]."""
    points = [f"0 {vdd * values[0]:g}"]
    for value, before, at in zip(values[1:], values, times[1:]):
        if value != before:
            points += [f"{at:.6e} {vdd * before:g}", f"{at + EDGE:.6e} {vdd * value:g}"]
    return " ".join(points)


def word_sources(name, words, times, count, vdd):
    """A bus that takes words[k] from times[k], each bit behind a kit buffer; name0 is the lsb."""
    lines = []
    for index in range(count):
        bits = [(word >> index) & 1 for word in words]
        lines.append(f"v{name}{index} {name}{index}_src 0 pwl({level_pwl(bits, times, vdd)})")
        lines.append(f"x{name}{index}_buf {name}{index} {name}{index}_src vdd 0 sg13g2_buf_1")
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


def schedule(count, first=START, segment=SEGMENT, window=WINDOW, settle_at=(), flips=None):
    """Start times of count segments and the window of each; a segment listed in settle_at
    gets CODE_SETTLE more time first, and one entered by more than two band bits at once gets
    BAND_SETTLE for each further bit."""
    starts, windows, time = [], [], 0.0
    flips = flips or [0] * count
    for index in range(count):
        length = first if index == 0 else segment + (CODE_SETTLE if index in settle_at else 0.0)
        if index:
            length += BAND_SETTLE * max(0, flips[index] - 2)
        starts.append(time)
        windows.append((time + length - window, time + length))
        time += length
    return starts, windows, time


def sweep_deck(setup, segments, table, gains=None, settle_at=()):
    """One transient through (band, code) segments; writes the tank, vdac, vp, vn and every
    net the stress needs."""
    segment = SEGMENT if gains is None else GAIN_SEGMENT
    flips = [0] + [bin(band ^ before).count("1") for (band, _), (before, _) in zip(segments[1:], segments)]
    starts, windows, stop = schedule(len(segments), segment=segment, settle_at=settle_at, flips=flips)
    lines = common_lines(setup, "tuning sweep")
    lines += word_sources("band", [band for band, _ in segments], starts, 5, setup.vdd)
    lines += word_sources("code", [code for _, code in segments], starts, 10, setup.vdd)
    lines += filter_lines(setup, gains, starts)
    lines = loads(lines) + kick(setup)
    _, nets = stress_nets(oscillator_devices())
    wanted = ["osc_p", "osc_n", "vdac", "vp", "vn"]
    vectors = " ".join(f"v({net})" for net in wanted + [net for net in nets if net not in wanted])
    control = ["set wr_singlescale", "set wr_vecnames", f"tran {STEP} {stop:.6e} 0 {STEP}",
               "let supply = -i(vosc)", f"wrdata {table} {vectors} supply"]
    return finish(lines, control), windows


def finish(lines, control):
    return "\n".join([*lines, ".control", "set noaskquit", *control, ".endc", ".end"]) + "\n"


def dac_deck(setup):
    """The dac at every code with the oscillator as its load, as one dc sweep of the code so
    that each point starts from the last; the bits are static levels behind kit buffers."""
    lines = common_lines(setup, "tuning dac transfer")
    lines.append("vcode code 0 0")
    for index in range(10):
        lines.append(f"bcode{index} code{index}_src 0 v={setup.vdd}*(floor((v(code)+0.5)/{2 ** index})"
                     f"-2*floor((v(code)+0.5)/{2 ** (index + 1)}))")
        lines.append(f"xcode{index}_buf code{index} code{index}_src vdd 0 sg13g2_buf_1")
    lines += [f"vband{index} band{index}_src 0 {setup.vdd}" for index in range(5)]
    lines += [f"xband{index}_buf band{index} band{index}_src vdd 0 sg13g2_buf_1" for index in range(5)]
    lines += ["xfilter vp vn vcm i_amp vdd 0 propfilter",
              "xosc osc_p osc_n band4 band3 band2 band1 band0 vp vn vdac i_osc vdd_osc 0 oscillator",
              "xdac " + " ".join(f"code{index}" for index in reversed(range(10))) + " vref_lo vref_hi vdac vdd 0 dac",
              f"xi_div_load i_div i_div 0 0 {DIODE}", f"xi_buf_load i_buf i_buf 0 0 {DIODE}"]
    control = ["set wr_singlescale", "set wr_vecnames", f"dc vcode 0 {CODES - 1} 1",
               "wrdata dac_table.txt v(vdac) v(code0) v(code9)"]
    return finish(lines, control)


def startup_deck(setup, code=512):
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
    for band in range(BANDS):
        control += [f"alter vband{index} dc = {setup.vdd * ((band >> index) & 1):g}" for index in range(5)]
        control += ["ac lin 36 3.5g 7g",
                    f"let gm = ({device.format('m1', 'gm')} + {device.format('m2', 'gm')}) / 2",
                    f"let gds = ({device.format('m1', 'gds')} + {device.format('m2', 'gds')}) / 2",
                    f"echo pair {band} $&gm $&gds", "let admittance = 1 / (v(osc_p) - v(osc_n))",
                    "let real_part = real(admittance)", "let imaginary_part = imag(admittance)",
                    f"wrdata startup_{band}.txt real_part imaginary_part", "destroy all"]
    return finish(lines, control)


def run_deck(job):
    setup, text, name = job
    return ngrun.run(text, setup.folder, name, minutes=60)


def segments_result(table_path, windows, segments, devices):
    data = tables.read_table(table_path)
    time = data["time"]
    results = []
    for (band, code), (start, stop) in zip(segments, windows):
        keep = (time >= start) & (time <= stop)
        piece = {name: values[keep] for name, values in data.items()}
        difference = piece["v(osc_p)"] - piece["v(osc_n)"]
        f, drift = mt.frequency(piece["time"], difference, start)
        results.append(dict(
            band=band, code=code, frequency=f, drift=drift,
            amplitude=mt.amplitude(piece["time"], piece["v(osc_p)"], piece["v(osc_n)"], start),
            stress=mt.stress(piece, devices), vdac=float(np.mean(piece["v(vdac)"])),
            vp=float(np.mean(piece["v(vp)"])), vn=float(np.mean(piece["v(vn)"])),
            supply=float(np.mean(piece["supply"]))))
    return results, mt.stress(data, devices), float(data["supply"][0])


def startup_gains(folder):
    text = (folder / "startup.log").read_text()
    pairs = re.findall(r"^pair (\d+) (\S+) (\S+)\s*$", text, re.M)
    if sorted(int(band) for band, _, _ in pairs) != list(range(BANDS)):
        raise mt.TuningError(f"start-up operating points for {len(pairs)} bands, expected {BANDS}")
    gains = {}
    for band, gm, gds in pairs:
        data = mt.read_columns(folder / f"startup_{band}.txt")
        if not {"frequency", "real_part", "imaginary_part"} <= set(data):
            raise mt.TuningError(f"startup_{band}.txt lacks a column")
        gains[int(band)] = mt.loop_gain(data["frequency"], data["real_part"] + 1j * data["imaginary_part"],
                                        float(gm), float(gds))[0]
    return gains


def write_table(path, rows):
    with open(path, "w") as handle:
        handle.write("band,code,frequency_hz,amplitude_v,stress_v,vdac_v,vp_v,vn_v\n")
        for row in rows:
            handle.write(f"{row['band']},{row['code']},{row['frequency']:.9g},{row['amplitude']:.4g},"
                         f"{row['stress']:.4g},{row['vdac']:.5g},{row['vp']:.5g},{row['vn']:.5g}\n")


def main():
    setup = Setup()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    before_self = resource.getrusage(resource.RUSAGE_SELF)
    devices, _ = stress_nets(oscillator_devices())

    low = [(band, 0) for band in range(BANDS)]
    high = [(band, CODES - 1) for band in range(BANDS)]
    low_text, low_windows = sweep_deck(setup, low, "sweep_low.txt")
    high_text, high_windows = sweep_deck(setup, high, "sweep_high.txt")
    jobs = [(setup, low_text, "sweep_low"), (setup, high_text, "sweep_high")]
    with ThreadPoolExecutor(PROCESSES) as pool:
        list(pool.map(run_deck, jobs))

    low_results, low_whole, rest_current = segments_result(setup.folder / "sweep_low.txt", low_windows, low, devices)
    high_results, high_whole, _ = segments_result(setup.folder / "sweep_high.txt", high_windows, high, devices)
    ranges = mt.band_ranges({row["band"]: row["frequency"] for row in low_results},
                            {row["band"]: row["frequency"] for row in high_results})
    cover_low, cover_high, low_band, high_band = mt.cover(ranges)
    overlap = mt.overlaps(ranges)
    covering = mt.covering_bands(ranges)

    slope_segments = [(band, code) for code in SLOPE_CODES for band in covering]
    settle_at = [len(covering) * index for index in range(1, len(SLOPE_CODES))]
    slope_text, slope_windows = sweep_deck(setup, slope_segments, "sweep_slope.txt", settle_at=settle_at)
    targets = [min(ranges, key=lambda b: abs(sum(ranges[b]) / 2 - mt.TARGET))]
    gain_segments = [(band, CODES // 2) for band in targets for _ in GAIN_SETTINGS]
    gain_steps = [(GAIN_STEP * p, GAIN_STEP * n) for _ in targets for p, n in GAIN_SETTINGS]
    gain_text, gain_windows = sweep_deck(setup, gain_segments, "sweep_gain.txt", gains=gain_steps)
    jobs = [(setup, slope_text, "sweep_slope"), (setup, gain_text, "sweep_gain"),
            (setup, startup_deck(setup), "startup"), (setup, dac_deck(setup), "dac")]
    with ThreadPoolExecutor(PROCESSES) as pool:
        list(pool.map(run_deck, jobs))
    vdac = mt.read_dac_table(setup.folder / "dac_table.txt", CODES)
    startup = startup_gains(setup.folder)
    slope_results, slope_whole, _ = segments_result(setup.folder / "sweep_slope.txt", slope_windows, slope_segments, devices)
    gain_results, gain_whole, _ = segments_result(setup.folder / "sweep_gain.txt", gain_windows, gain_segments, devices)
    cpu = 0.0
    for who, start in ((resource.RUSAGE_CHILDREN, before), (resource.RUSAGE_SELF, before_self)):
        now = resource.getrusage(who)
        cpu += now.ru_utime - start.ru_utime + now.ru_stime - start.ru_stime
    sweeps = low_results + high_results + slope_results
    write_table(setup.folder / "tuning_table.csv", sweeps)

    steps, spreads, kdac = [], [], {}
    for band in covering:
        points = [(row["vdac"], row["frequency"]) for row in sweeps if row["band"] == band]
        steps += list(mt.carry_steps(vdac, points))
        spreads.append(mt.slope_spread(points))
        kdac[band] = (ranges[band][1] - ranges[band][0]) / (vdac[-1] - vdac[0])
    kvp, kcm = {}, {}
    for band in targets:
        rows = [(row["vp"], row["vn"], row["frequency"]) for row in gain_results if row["band"] == band]
        kvp[band], kcm[band] = mt.gains(rows)
    drift = max(abs(row["drift"]) for row in sweeps + gain_results)
    if drift > mt.SETTLED:
        raise mt.TuningError(f"a frequency window drifts by {drift:.2e}, more than {mt.SETTLED:.0e}")
    main_rows = low_results + high_results
    centres = {band: sum(ranges[band]) / 2 for band in ranges}
    step_band = min(ranges, key=lambda b: abs(centres[b] - mt.TARGET))
    band_step = (centres[min(step_band + 1, BANDS - 1)] - centres[max(step_band - 1, 0)]) / (
        min(step_band + 1, BANDS - 1) - max(step_band - 1, 0))
    power = [row["supply"] * setup.vdd for row in main_rows]

    figures = [
        ("tuning.cover_low_ghz", cover_low / 1e9, ".5f"),
        ("tuning.cover_high_ghz", cover_high / 1e9, ".5f"),
        ("tuning.band_overlap_pct", min(overlap.values()), ".2f"),
        ("tuning.dac_step_min_khz", min(steps) / 1e3, ".2f"),
        ("tuning.dac_step_max_khz", max(steps) / 1e3, ".2f"),
        ("tuning.startup_gain_min", min(startup.values()), ".3f"),
        ("tuning.device_voltage_max_v", max(row["stress"] for row in sweeps + gain_results), ".4f"),
        ("tuning.amplitude_min_v", min(row["amplitude"] for row in main_rows), ".4f"),
        ("tuning.amplitude_max_v", max(row["amplitude"] for row in main_rows), ".4f"),
        ("tuning.device_voltage_startup_v", max(low_whole, high_whole, slope_whole, gain_whole), ".4f"),
        ("tuning.span_low_ghz", ranges[0][0] / 1e9, ".5f"),
        ("tuning.span_high_ghz", ranges[BANDS - 1][1] / 1e9, ".5f"),
        ("tuning.band_step_mhz", band_step / 1e6, ".3f"),
        ("tuning.dac_range_min_mhz", min(ranges[b][1] - ranges[b][0] for b in covering) / 1e6, ".3f"),
        ("tuning.dac_range_max_mhz", max(ranges[b][1] - ranges[b][0] for b in covering) / 1e6, ".3f"),
        ("tuning.varactor_b_spread_pct", 100 * max(spreads), ".2f"),
        ("tuning.kvp_min_mhz_per_v", min(kvp.values()) / 1e6, ".2f"),
        ("tuning.kvp_max_mhz_per_v", max(kvp.values()) / 1e6, ".2f"),
        ("tuning.kcm_largest_mhz_per_v", max(kcm.values(), key=abs) / 1e6, ".2f"),
        ("tuning.vdac_low_v", vdac[0], ".4f"),
        ("tuning.vdac_high_v", vdac[-1], ".4f"),
        ("tuning.start_current_ma", 1e3 * rest_current, ".3f"),
        ("tuning.oscillator_power_min_mw", 1e3 * min(power), ".3f"),
        ("tuning.oscillator_power_max_mw", 1e3 * max(power), ".3f"),
        ("tuning.frequency_drift_max_ppm", 1e6 * drift, ".1f"),
        ("tuning.cpu_s", cpu, ".1f"),
    ]
    for name, value, form in figures:
        print(f"{name} = {value:{form}}")
    print(f"tuning: cover bands {low_band} to {high_band}, covering {covering[0]} to {covering[-1]}, "
          f"smallest overlap bands {min(overlap, key=overlap.get)} and {min(overlap, key=overlap.get) + 1}")
    for band in targets:
        print(f"tuning: band {band} kvp {kvp[band] / 1e6:.2f} MHz/V kcm {kcm[band] / 1e6:.2f} MHz/V")
    for band in covering:
        print(f"tuning: band {band} f {ranges[band][0] / 1e9:.5f} to {ranges[band][1] / 1e9:.5f} GHz, "
              f"kdac {kdac[band] / 1e6:.2f} MHz/V")
    print("tuning: start-up gain " + " ".join(f"{band}:{gain:.2f}" for band, gain in sorted(startup.items())))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, tables.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
