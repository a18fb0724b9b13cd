import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngrun  # noqa: E402
import stimulus  # noqa: E402
from fit import Setup, bias_block, diode_load, divider_chain, finish, preamble  # noqa: E402
from tables import MeasureError, edges, read_table  # noqa: E402

# the band search's sweep, from below the lowest band to above the highest
FREQUENCIES = (4.3e9, 5.0e9, 5.9e9)
# the tank's smallest settled swing a side at slow, 1.14 V and -40 C (tuning bench, band 0 at code 0)
SWING = 0.186
TANK_OHMS = 100
STOP = 60e-9
WINDOW_START = 20e-9
CYCLE_STEPS = 55
DIVIDE = {"div": 32, "clk_logic": 64}


def deck(setup, frequency):
    step = 1 / (CYCLE_STEPS * frequency)
    period = DIVIDE["div"] / frequency
    lines = [preamble(setup, f"divider chain with the bias block at {frequency / 1e9:g} GHz"), bias_block()]
    lines += [diode_load(pin) for pin in ("i_osc", "i_cp", "i_amp")]
    lines += [
        f"vtank_p tank_p vdd sin(0 {SWING} {frequency:g})",
        f"vtank_n tank_n vdd sin(0 {-SWING} {frequency:g})",
        f"rtank_p tank_p osc_p {TANK_OHMS}",
        f"rtank_n tank_n osc_n {TANK_OHMS}",
        *divider_chain(),
        f"ven out_en_src 0 {setup.vdd}",
        "xen_buf out_en_sync out_en_src vdd 0 sg13g2_buf_1",
        "xbuf osc_p osc_n out_en_sync clk_out_p clk_out_n i_buf vdd 0 outbuf",
        "cload_p clk_out_p 0 80f",
        "cload_n clk_out_n 0 80f",
        "xpfd ref_in div ref up upb dn dnb ref_missing pump_hold vdd 0 pfd",
        "xsmp up dn ref div clk_logic bb_even bb_odd ref_tick vdd 0 sampler",
        "cw_clk clk_logic 0 20f",
    ]
    # a reference near div's rate, so the pfd and sampler switch as they do in the loop
    lines += stimulus.reference_source(stimulus.edge_times(period, STOP, start=period / 4), setup.vdd,
                                       high=period / 2 - stimulus.EDGE)
    # 1 Tohm from every node to ground, as in the loop bench's transistor runs
    lines.append(".option rshunt=1e12")
    vectors = "v(tank_p) v(tank_n) v(d2_p) v(d2_n) v(div) v(clk_logic)"
    lines.append(f".save {vectors}")
    control = [f"tran {step:.4g} {STOP:g} 0 {step:.4g}", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {table_name(frequency)} {vectors}"]
    return finish(lines, control)


def table_name(frequency):
    return f"chain_{frequency / 1e9:g}ghz.txt"


def ratio_error(input_edges, output_edges, divide, start, stop, frequency):
    """Worst departure of the count of input edges in each whole output period from divide, over
    the output periods inside start to stop. An output that gives fewer whole periods than the
    window holds, by more than one, counts by the share it lost, and one that gives none counts 1."""
    if divide < 1 or not start < stop or frequency <= 0:
        raise MeasureError("the ratio needs a division of one or more, a window and a frequency")
    input_edges, output_edges = np.asarray(input_edges, float), np.asarray(output_edges, float)
    if np.count_nonzero((input_edges >= start) & (input_edges < stop)) < 2 * divide:
        raise MeasureError("the input has fewer edges in the window than two output periods need")
    inside = output_edges[(output_edges >= start) & (output_edges < stop)]
    if inside.size < 2:
        return 1.0
    counts = np.array([np.count_nonzero((input_edges >= first) & (input_edges < second))
                       for first, second in zip(inside, inside[1:])])
    worst = float(np.max(np.abs(counts / divide - 1)))
    expected = (stop - start) * frequency / divide
    if counts.size < np.floor(expected) - 1:
        worst = max(worst, 1 - counts.size / expected)
    return worst


def mean_ratio(input_edges, output_edges, start, stop):
    """Input edges per whole output period inside start to stop; 0 where the output gives no period."""
    input_edges, output_edges = np.asarray(input_edges, float), np.asarray(output_edges, float)
    inside = output_edges[(output_edges >= start) & (output_edges < stop)]
    if inside.size < 2:
        return 0.0
    counted = np.count_nonzero((input_edges >= inside[0]) & (input_edges < inside[-1]))
    return counted / (inside.size - 1)


def measure(path, frequency, vdd):
    table = read_table(path, ["v(tank_p)", "v(tank_n)", "v(div)", "v(clk_logic)"])
    time = table["time"]
    if time[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"{path} stops at {time[-1]:.4g} s, before {STOP:g} s")
    tank = table["v(tank_p)"] - table["v(tank_n)"]
    tank_edges = edges(time, tank, -SWING, SWING)
    figures = {}
    for name, divide in DIVIDE.items():
        output = edges(time, table[f"v({name})"], 0.2 * vdd, 0.8 * vdd)
        figures[name] = (ratio_error(tank_edges, output, divide, WINDOW_START, STOP, frequency),
                         mean_ratio(tank_edges, output, WINDOW_START, STOP))
    return figures


def run(setup, frequency):
    name = f"chain_{frequency / 1e9:g}ghz"
    _, cpu = ngrun.run(deck(setup, frequency), setup.folder, name, minutes=20)
    return measure(setup.folder / table_name(frequency), frequency, setup.vdd), cpu


def main():
    setup = Setup()
    with ThreadPoolExecutor(len(FREQUENCIES)) as pool:
        results = list(pool.map(lambda frequency: run(setup, frequency), FREQUENCIES))
    figures = {}
    for frequency, (errors, _) in zip(FREQUENCIES, results):
        label = f"{frequency / 1e9:g}".replace(".", "p")
        for name, prefix in (("div", "div"), ("clk_logic", "logic")):
            figures[f"{prefix}_ratio_{label}ghz"] = errors[name][1]
            figures[f"{prefix}_ratio_error_{label}ghz"] = errors[name][0]
    figures["div_ratio_error"] = max(errors["div"][0] for errors, _ in results)
    figures["logic_ratio_error"] = max(errors["clk_logic"][0] for errors, _ in results)
    figures["cpu_s"] = sum(cpu for _, cpu in results)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, MeasureError) as error:
        print(f"chain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
