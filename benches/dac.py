import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngrun  # noqa: E402
from tables import MeasureError, read_table  # noqa: E402

CARRIES = ((0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (63, 64), (127, 128), (131, 132), (255, 256),
           (511, 512), (1022, 1023))
TOGGLES = ((511, 512), (395, 396), (383, 384))
CYCLE = 12.8e-9
TOGGLE_COUNT = 8
START = 20e-9
POLE_WINDOW = 100e-9
POLE_STEP = (448, 576)
EDGE = 50e-12
BITS = 10


class Setup:
    def __init__(self):
        environment = os.environ
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.vdd = float(environment["SIGNOFF_VDD"])
        except KeyError as error:
            raise ngrun.SimulationError(f"the environment lacks {error.args[0]}") from None


def load_lines(text):
    """Varactor pair b with its bias network and wire load, taken from the oscillator in the bench's netlist.

    Every device reached from vdac without passing through the tank, the supplies or the bias
    current pin is kept, so the dac sees exactly the network that the oscillator holds."""
    ports, body, depth = None, [], 0
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "oscillator":
                ports, depth = words[2:], 1
            continue
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
            if depth == 0:
                break
        elif depth == 1:
            body.append(line)
    if ports is None or depth != 0:
        raise MeasureError("the oscillator netlist holds no complete oscillator subcircuit")
    stops = {"osc_p", "osc_n", "vdd", "vss", "i_osc", "0"}
    if not {"vdac", "osc_p", "osc_n", "vdd", "vss"} <= set(ports):
        raise MeasureError("the oscillator's ports lack vdac, osc_p, osc_n, vdd or vss")
    devices = []
    for line in body:
        words = line.split(";")[0].split()
        kind = words[0][0].lower() if words else ""
        if kind == "x":
            devices.append((words, [word for word in words[1:] if "=" not in word][:-1]))
        elif kind in ("c", "r"):
            devices.append((words, words[1:3]))
    reached, taken, grown = {"vdac"}, set(), True
    while grown:
        grown = False
        for index, (words, nodes) in enumerate(devices):
            if index in taken or not reached & set(nodes):
                continue
            taken.add(index)
            for node in nodes:
                if node not in stops and node not in reached:
                    reached.add(node)
                    grown = True
    kept = [devices[index][0] for index in sorted(taken)]
    if not any(words[0][0].lower() == "x" and "rfmode=1" in words for words in kept):
        raise MeasureError("no varactor is reached from vdac in the oscillator netlist")
    body = [" ".join(words) for words in kept]
    return [".subckt varactor_b vdac osc_p osc_n vdd vss", *body, ".ends varactor_b"]


def preamble(setup, title):
    try:
        netlist = Path(setup.netlist).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {setup.netlist}: {error}") from None
    return [title, f".include {setup.header}", f".include {setup.netlist}", *load_lines(netlist),
            ".option method=trap",
            f"vsupply_bias vdd_bias 0 {setup.vdd}", f"vsupply_dac vdd_dac 0 {setup.vdd}",
            f"vsupply_levels vdd_levels 0 {setup.vdd}", f"vsupply_tank vdd_tank 0 {setup.vdd}",
            "xbias bias_ok i_osc i_div i_buf i_cp i_amp vcm vref_lo vref_hi vdd_bias 0 bias",
            *[f"x{pin}_load {pin} {pin} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"
              for pin in ("i_osc", "i_div", "i_buf", "i_cp", "i_amp")],
            "xvcm_load 0 vcm 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u",
            "xdac d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref_lo vref_hi vdac vdd_dac 0 dac",
            # the tank's common mode is the supply at the coil's centre tap
            "xload vdac vdd_tank vdd_tank vdd_tank 0 varactor_b"]


def finish(lines, control):
    return "\n".join([*lines, ".control", *control, ".endc", ".end"]) + "\n"


def static_codes():
    codes = {0, 1023, POLE_STEP[0], POLE_STEP[1]}
    for pair in (*CARRIES, *TOGGLES):
        codes.update(pair)
    return sorted(codes)


def static_deck(setup):
    """One dc sweep whose integer steps walk through the static codes."""
    codes = static_codes()
    lines = preamble(setup, "dac operating points") + ["vstep step 0 0"]
    for index in range(BITS):
        points = ", ".join(f"{count}, {setup.vdd * ((code >> index) & 1):g}" for count, code in enumerate(codes))
        lines += [f"bcode{index} code{index} 0 v=pwl(v(step), {points})",
                  f"xbuf{index} d{index} code{index} vdd_levels 0 sg13g2_buf_1"]
    lines.append(".option reltol=1e-5")
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"dc vstep 0 {len(codes) - 1} 1",
               "wrdata dac_static.txt v(vdac) i(vsupply_dac) i(vsupply_bias)"]
    return finish(lines, control)


def static_run(setup):
    _, cpu = ngrun.run(static_deck(setup), setup.folder, "dac_static")
    return static_table(setup.folder / "dac_static.txt", static_codes()), cpu


def static_table(path, codes):
    """Values of the sweep at each code, keyed by code; the sweep's steps count the codes."""
    names = ["v(vdac)", "i(vsupply_dac)", "i(vsupply_bias)"]
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    lower = [name.lower() for name in header]
    if not header or lower[0] != "v-sweep" or any(name not in lower for name in names):
        raise MeasureError(f"{path} is not a sweep of {', '.join(names)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a field that is not a number") from None
    if data.ndim != 2 or data.shape != (len(codes), len(header)) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds {len(rows)} sweep points, not the {len(codes)} codes")
    if np.any(np.abs(data[:, 0] - np.arange(len(codes))) > 1e-6):
        raise MeasureError(f"{path}: the sweep steps are not 0 to {len(codes) - 1}")
    return {code: {name: float(data[index, lower.index(name)]) for name in names}
            for index, code in enumerate(codes)}


def schedule(low, high):
    """Code changes of one toggling run as (time, code), and its window (start, stop)."""
    events = [(0.0, low)]
    for count in range(TOGGLE_COUNT):
        events.append((START + count * CYCLE, high if count % 2 == 0 else low))
    stop = START + TOGGLE_COUNT * CYCLE
    return events, (START, stop + CYCLE)


def bit_pwl(events, index, vdd):
    level = vdd * ((events[0][1] >> index) & 1)
    points = [f"0 {level:g}"]
    for time, code in events[1:]:
        new = vdd * ((code >> index) & 1)
        if new != level:
            points += [f"{time:.6e} {level:g}", f"{time + EDGE:.6e} {new:g}"]
            level = new
    return " ".join(points)


def dynamic_deck(setup, events, stop, table):
    lines = preamble(setup, "dac code toggling")
    for index in range(BITS):
        # each source drives its kit buffer through 50 ohm, as a flop's output stage would
        lines += [f"vcode{index} code{index}_src 0 pwl({bit_pwl(events, index, setup.vdd)})",
                  f"rcode{index} code{index}_src code{index} 50",
                  f"xbuf{index} d{index} code{index} vdd_levels 0 sg13g2_buf_1"]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option klu",
               f"tran 0.4n {stop + 1e-9:.6e} 0 0.4n", f"wrdata {table} v(vdac) v(xdac.ref_hi) v(xdac.ref_lo)"]
    return finish(lines, control)


def dynamic_run(setup, events, stop, name):
    _, cpu = ngrun.run(dynamic_deck(setup, events, stop, f"{name}.txt"), setup.folder, name)
    return read_table(setup.folder / f"{name}.txt", ["v(vdac)"]), cpu


def excursion_lsb(time, value, start, stop, level_a, level_b, lsb):
    """Largest excursion of value beyond the range between two settled levels within [start, stop],
    in LSB; negative when the waveform stays that far inside the range."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if lsb <= 0:
        raise MeasureError("the LSB must be positive")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10 or time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform does not cover {start:.3g} to {stop:.3g} s")
    low, high = min(level_a, level_b), max(level_a, level_b)
    window = value[inside]
    return max(window.max() - high, low - window.min()) / lsb


def carry_steps(table, carries=CARRIES):
    """Smallest and largest carry step in LSB of the whole span (0 to 1023)."""
    missing = sorted({0, 1023, *(code for pair in carries for code in pair)} - set(table))
    if missing:
        raise MeasureError(f"the table lacks codes {missing}")
    lsb = (table[1023] - table[0]) / 1023
    if lsb <= 0:
        raise MeasureError("vdac does not rise from code 0 to code 1023")
    steps = [(table[high] - table[low]) / lsb for low, high in carries]
    return min(steps), max(steps)


def pole_mhz(time, value, step_time, stop, before, after):
    """Pole of a first-order step response from its 63.2% crossing after step_time."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if after == before:
        raise MeasureError("the step has no height")
    level = before + (1 - np.exp(-1)) * (after - before)
    sense = 1 if after > before else -1
    window = (time >= step_time) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError("the step response holds too few points")
    times, values = time[window], sense * (value[window] - level)
    above = np.nonzero(values >= 0)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError("the step response never crosses 63.2% of its height")
    index = above[0]
    crossing = times[index - 1] + (times[index] - times[index - 1]) * (-values[index - 1]) / (
        values[index] - values[index - 1])
    return 1e-6 / (2 * np.pi * (crossing - step_time))


def main():
    setup = Setup()
    table, static_cpu = static_run(setup)
    vdac = {code: values["v(vdac)"] for code, values in table.items()}
    lsb = (vdac[1023] - vdac[0]) / 1023
    carry_min, carry_max = carry_steps(vdac)
    power = -(table[512]["i(vsupply_dac)"] + table[512]["i(vsupply_bias)"]) * setup.vdd

    excursions, cpu, toggle_cpu = {}, static_cpu, 0.0
    for low, high in TOGGLES:
        events, (start, stop) = schedule(low, high)
        wave, seconds = dynamic_run(setup, events, stop, f"toggle_{low}_{high}")
        excursions[(low, high)] = excursion_lsb(wave["time"], wave["v(vdac)"], start, stop, vdac[low], vdac[high], lsb)
        cpu += seconds
        toggle_cpu += seconds
    before, after = POLE_STEP
    wave, seconds = dynamic_run(setup, [(0.0, before), (START, after)], START + POLE_WINDOW, "step")
    pole = pole_mhz(wave["time"], wave["v(vdac)"], START, START + POLE_WINDOW, vdac[before], vdac[after])
    cpu += seconds

    figures = {"excursion_lsb": max(excursions.values())}
    for (low, high), value in excursions.items():
        figures[f"excursion_{low}_{high}_lsb"] = value
    figures.update(span_low_v=vdac[0], span_high_v=vdac[1023], lsb_mv=lsb * 1e3, carry_min_lsb=carry_min,
                   carry_max_lsb=carry_max, pole_mhz=pole, power_mw=power * 1e3, cpu_s=cpu,
                   static_cpu_s=static_cpu, toggle_cpu_s=toggle_cpu)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, MeasureError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
