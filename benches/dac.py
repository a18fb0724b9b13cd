import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit  # noqa: E402
import model  # noqa: E402
import ngrun  # noqa: E402
from fit import Setup  # noqa: E402
from tables import MeasureError, crossings, read_table  # noqa: E402

CARRIES = ((0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (63, 64), (127, 128), (131, 132), (255, 256),
           (511, 512), (1022, 1023))
TOGGLES = ((511, 512), (395, 396), (383, 384))
CYCLE = 12.8e-9
TOGGLE_COUNT = 8
START = 5e-9
POLE_WINDOW = 60e-9
POLE_STEP = (448, 576)
EDGE = 50e-12
HOLD = 1e-6
HOLD_STEP = 100e-9
HOLD_EDGE = 0.2e-9
SETTLED_LSB = 0.02
BITS = 10

# the logic's push after a return in track jumps the code by PUSH_CODES at a clk_logic edge and back,
# here after the shortest and longest push of the logic bench's 16 return phases. from its held code
# of 700 the push crosses the major carry both ways
PUSH_HELD = 700
PUSH_CODES = 256
PUSH_CYCLES = (7, 40)
PUSH_SETTLE = 480e-9
PUSH_SETTLED_LSB = 0.25
PUSH_STEP = 1e-9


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
    codes = {0, 1023, POLE_STEP[0], POLE_STEP[1], PUSH_HELD, PUSH_HELD - PUSH_CODES}
    for pair in (*CARRIES, *TOGGLES):
        codes.update(pair)
    return sorted(codes)


def code_lines(setup, events, edge=EDGE):
    lines = []
    for index in range(BITS):
        # each source drives its kit buffer through 50 ohm, as a flop's output stage would
        lines += [f"vcode{index} code{index}_src 0 pwl({bit_pwl(events, index, setup.vdd, edge)})",
                  f"rcode{index} code{index}_src code{index} 50",
                  f"xbuf{index} d{index} code{index} vdd_levels 0 sg13g2_buf_1"]
    return lines


def runs():
    """The transient runs after the static one, as (table name, code events, stop)."""
    found = []
    for low, high in TOGGLES:
        events, (_, stop) = schedule(low, high)
        found.append((f"toggle_{low}_{high}", events, stop))
    before, after = POLE_STEP
    found.append(("step", [(0.0, before), (START, after)], START + POLE_WINDOW))
    events, stop = push_events()
    found.append(("push", events, stop))
    return found


def push_events():
    """Code changes of the push run as (time, code), each push followed by PUSH_SETTLE, and its stop."""
    events, at = [(0.0, PUSH_HELD)], START
    for cycles in PUSH_CYCLES:
        events += [(at, PUSH_HELD - PUSH_CODES), (at + cycles * CYCLE, PUSH_HELD)]
        at += cycles * CYCLE + PUSH_SETTLE
    return events, at


def deck(setup):
    """One session: the static codes held in turn, then each toggling run, the step and the push from
    their own operating points."""
    codes = static_codes()
    events = [(count * HOLD, code) for count, code in enumerate(codes)]
    lines = preamble(setup, "dac operating points and code steps") + code_lines(setup, events, HOLD_EDGE)
    # every operating point needs gmin stepping, so plain newton iterations are skipped
    lines.append(".option noopiter")
    probes = "v(vdac) v(xdac.ref_hi) v(xdac.ref_lo)"
    # backward euler without truncation control lets each hold end at the code's operating point.
    # a dc sweep falls back to gmin stepping at nearly every code change at slow and fast.
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option klu",
               "option reltol=1e-4 maxord=1 trtol=1e6",
               f"tran 0.1n {len(codes) * HOLD:.6e} 0 {HOLD_STEP:.6e}",
               "wrdata dac_static.txt v(vdac) i(vsupply_dac) i(vsupply_bias)",
               "option reltol=1e-3 maxord=2 trtol=7"]
    for name, events, stop in runs():
        for index in range(BITS):
            control.append(f"alter @vcode{index}[pwl] = [ {bit_pwl(events, index, setup.vdd)} ]")
        written, ceiling = probes, "0.4n"
        if name == "push":
            # the push is read on the dac's own pole, so its run takes longer steps between the edges
            written, ceiling = probes + "".join(f" v(d{index})" for index in range(BITS)), f"{PUSH_STEP:.6e}"
        control += [f"tran 0.4n {stop + 1e-9:.6e} 0 {ceiling}", f"wrdata {name}.txt {written}"]
    return finish(lines, control)


def static_table(path, codes):
    names = ["v(vdac)", "i(vsupply_dac)", "i(vsupply_bias)"]
    wave = read_table(path, names)
    return static_levels(wave["time"], {name: wave[name] for name in names}, codes)


def static_levels(time, columns, codes, hold=HOLD):
    """Values at the end of each code's hold, keyed by code, after checking that v(vdac) has
    settled there to SETTLED_LSB of the span's LSB (codes 0 and 1023 must be held)."""
    time = np.asarray(time, float)
    vdac = np.asarray(columns["v(vdac)"], float)
    ends, changes = {}, {}
    for count, code in enumerate(codes):
        end = (count + 1) * hold
        inside = np.nonzero((time > count * hold) & (time <= end * (1 + 1e-9)))[0]
        if inside.size < 3 or abs(time[inside[-1]] - end) > 1e-3 * hold:
            raise MeasureError(f"the waveform does not hold code {code} until {end:.4g} s")
        last = inside[-1]
        ends[code] = {name: float(np.asarray(values, float)[last]) for name, values in columns.items()}
        changes[code] = abs(vdac[last] - vdac[last - 1])
    if 0 not in ends or 1023 not in ends:
        raise MeasureError("codes 0 and 1023 are not among the held codes")
    lsb = (ends[1023]["v(vdac)"] - ends[0]["v(vdac)"]) / 1023
    if lsb <= 0:
        raise MeasureError("vdac does not rise from code 0 to code 1023")
    unsettled = [code for code, change in changes.items() if change > SETTLED_LSB * lsb]
    if unsettled:
        raise MeasureError(f"vdac has not settled to {SETTLED_LSB} LSB at codes {unsettled}")
    return ends


def schedule(low, high):
    """Code changes of one toggling run as (time, code), and its window (start, stop)."""
    events = [(0.0, low)]
    for count in range(TOGGLE_COUNT):
        events.append((START + count * CYCLE, high if count % 2 == 0 else low))
    stop = START + TOGGLE_COUNT * CYCLE
    return events, (START, stop + CYCLE)


def bit_pwl(events, index, vdd, edge=EDGE):
    level = vdd * ((events[0][1] >> index) & 1)
    points = [f"0 {level:g}"]
    for time, code in events[1:]:
        new = vdd * ((code >> index) & 1)
        if new != level:
            points += [f"{time:.6e} {level:g}", f"{time + edge:.6e} {new:g}"]
            level = new
    return " ".join(points)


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


def code_times(time, bits, events, vdd, window=1e-9):
    """Time at which each code change after the first event reaches the dac: the mean of the
    mid-supply crossings of the bits it changes, at the buffers' outputs (bits keyed by index)."""
    times = []
    for (at, code), (_, previous) in zip(events[1:], events[:-1]):
        changed = [index for index in range(BITS) if (code ^ previous) >> index & 1]
        if not changed:
            raise MeasureError(f"the code change at {at:.4g} s changes no bit")
        found = []
        for index in changed:
            if index not in bits:
                raise MeasureError(f"the push run lacks bit {index}")
            edges = crossings(time, bits[index], vdd / 2, rising=bool(code >> index & 1))
            edges = edges[(edges >= at) & (edges <= at + window)]
            if edges.size != 1:
                raise MeasureError(f"bit {index} crosses mid-supply {edges.size} times within {window:.3g} s of "
                                   f"{at:.4g} s")
            found.append(edges[0])
        times.append(float(np.mean(found)))
    return times


def model_response(time, start_level, steps, tau):
    """First-order response with time constant tau to steps given as (time, change in volts)."""
    time = np.asarray(time, float)
    if tau <= 0:
        raise MeasureError("the model's time constant must be positive")
    value = np.full(time.shape, float(start_level))
    for at, change in steps:
        late = time > at
        value[late] += change * -np.expm1(-(time[late] - at) / tau)
    return value


def push_difference(time, vdac, levels, events, times, tau, lsb, stop):
    """Largest difference of vdac from the model's response over the push in LSB, the largest lag
    of its running integral in logic cycles of the whole push, and the largest difference from the
    held level at the end of each settling wait in LSB.

    The model steps between the settled levels of the codes at the times the codes reach the dac.
    vdac must sit within PUSH_SETTLED_LSB of the held level before the first change and at the end
    of every wait, or the reading is refused."""
    time, vdac = np.asarray(time, float), np.asarray(vdac, float)
    if lsb <= 0:
        raise MeasureError("the LSB must be positive")
    if time.shape != vdac.shape or time.size < 10 or not np.all(np.isfinite(vdac)):
        raise MeasureError("the push run's vdac is short or not a number")
    if len(times) != len(events) - 1:
        raise MeasureError("the push run needs one time for each code change")
    if time[0] > 0 or time[-1] < stop:
        raise MeasureError(f"the push run does not cover 0 to {stop:.4g} s")
    codes = [code for _, code in events]
    missing = sorted(set(codes) - set(levels))
    if missing:
        raise MeasureError(f"no settled level for codes {missing}")
    steps = [(at, levels[code] - levels[previous]) for at, code, previous in zip(times, codes[1:], codes[:-1])]
    model = model_response(time, levels[codes[0]], steps, tau)
    held = [index for index, code in enumerate(codes) if code == codes[0]]
    # the held level before the first change, before each later push and at the stop
    checks = [times[index] for index in held if index < len(times)] + [stop]
    residues = []
    for at in checks:
        before = np.nonzero(time <= at)[0]
        if before.size == 0:
            raise MeasureError(f"the push run has no point before {at:.4g} s")
        residues.append((vdac[before[-1]] - levels[codes[0]]) / lsb)
    worst = max(residues, key=abs)
    if abs(worst) > PUSH_SETTLED_LSB:
        raise MeasureError(f"vdac is {worst:.3g} LSB from the held code's level where it must have settled")
    window = (time >= times[0]) & (time <= stop)
    difference = (vdac[window] - model[window]) / lsb
    area = np.concatenate([[0.0], np.cumsum(np.diff(time[window]) * (difference[1:] + difference[:-1]) / 2)])
    lag = np.max(np.abs(area)) / (PUSH_CODES * CYCLE)
    return float(np.max(np.abs(difference))), float(lag), float(abs(worst))


def main():
    setup = Setup()
    _, cpu = ngrun.run(deck(setup), setup.folder, "dac")
    table = static_table(setup.folder / "dac_static.txt", static_codes())
    vdac = {code: values["v(vdac)"] for code, values in table.items()}
    lsb = (vdac[1023] - vdac[0]) / 1023
    carry_min, carry_max = carry_steps(vdac)
    power = -(table[512]["i(vsupply_dac)"] + table[512]["i(vsupply_bias)"]) * setup.vdd

    excursions = {}
    for low, high in TOGGLES:
        _, (start, stop) = schedule(low, high)
        wave = read_table(setup.folder / f"toggle_{low}_{high}.txt", ["v(vdac)"])
        excursions[(low, high)] = excursion_lsb(wave["time"], wave["v(vdac)"], start, stop, vdac[low], vdac[high], lsb)
    before, after = POLE_STEP
    wave = read_table(setup.folder / "step.txt", ["v(vdac)"])
    pole = pole_mhz(wave["time"], wave["v(vdac)"], START, START + POLE_WINDOW, vdac[before], vdac[after])

    events, stop = push_events()
    names = ["v(vdac)"] + [f"v(d{index})" for index in range(BITS)]
    wave = read_table(setup.folder / "push.txt", names)
    bits = {index: wave[f"v(d{index})"] for index in range(BITS)}
    times = code_times(wave["time"], bits, events, setup.vdd)
    filter_fit = fit.fit_filter(setup)
    output = model.dac_output(filter_fit["r_filter"])
    tau = output["dac_resistance"] * output["dac_capacitance"]
    push, lag, residue = push_difference(wave["time"], wave["v(vdac)"], vdac, events, times, tau, lsb, stop)

    figures = {"excursion_lsb": max(excursions.values())}
    for (low, high), value in excursions.items():
        figures[f"excursion_{low}_{high}_lsb"] = value
    figures.update(span_low_v=vdac[0], span_high_v=vdac[1023], lsb_mv=lsb * 1e3, carry_min_lsb=carry_min,
                   carry_max_lsb=carry_max, pole_mhz=pole, push_difference_lsb=push, push_lag_cycles=lag,
                   push_residue_lsb=residue,
                   push_model_pole_mhz=1e-6 / (2 * np.pi * tau), power_mw=power * 1e3,
                   cpu_s=cpu + filter_fit["filter_cpu_s"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, MeasureError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
