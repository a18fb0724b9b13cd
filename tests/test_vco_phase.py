import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "model" / "vco_phase_tb.sp"
OSDI = ROOT / "build" / "model" / "vco_phase.osdi"
TABLE = "vco_phase_tb.txt"

# values set in the deck
F_NOM = 5e9
FIT = dict(f0=5.004e9, kdac=60e6, kdac2=40e6, kvp=200e6, kcm=-30e6, vdac0=0.7, vcm0=0.8)
T_DELAY = 120e-12
T_LOGIC = 45e-12
T_EDGE = 40e-12
T_STEP = 4e-12
STEP_TIME = 1e-6
INSTANCES = {
    "a": dict(vp=0.70, vn=0.60, vdac=0.8, vdd=1.2),
    "b": dict(vp=0.60, vn=0.72, vdac=0.6, vdd=1.26),
}
COLUMNS = [f"v({kind}{name})" for name in "abc" for kind in ("div", "clk", "phase", "ferr")]


def oscillator_frequency(vp, vn, vdac):
    vd = vdac - FIT["vdac0"]
    vc = 0.5 * (vp + vn) - FIT["vcm0"]
    return FIT["f0"] + FIT["kdac"] * vd + FIT["kdac2"] * vd**2 + FIT["kvp"] * (vp - vn) + FIT["kcm"] * vc


def read_table(path):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    names = lines[0].split()
    if names[0] != "time" or sorted(names[1:]) != sorted(COLUMNS):
        raise ValueError(f"{path}: columns {names}")
    data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    if data.ndim != 2 or data.shape[0] < 1000 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape} values")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: garbled values")
    return {name: data[:, i] for i, name in enumerate(names)}


def simulate(folder):
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                            text=True, timeout=900)
    log = result.stdout + result.stderr
    (Path(folder) / "vco_phase_tb.log").write_text(log)
    if result.returncode != 0 or re.search(r"error", log, re.IGNORECASE):
        raise RuntimeError(f"ngspice failed\n{log[-3000:]}")
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not match:
        raise RuntimeError("no analysis time in the ngspice log")
    return read_table(Path(folder) / TABLE), float(match.group(1))


def prepare(folder, osdi=True):
    shutil.copy(DECK, folder)
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
    if osdi:
        (Path(folder) / "vco_phase.osdi").symlink_to(OSDI)


def crossings(time, wave, level, rising=True):
    above = wave >= level
    index = np.where(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    subprocess.run(["make", "-f", "model/model.mk", "model-osdi"], cwd=ROOT, check=True)
    assert OSDI.is_file(), f"{OSDI} was not built"
    folder = tmp_path_factory.mktemp("vco_phase")
    prepare(folder)
    table, seconds = simulate(folder)
    print(f"2 us with three instances: {seconds:.2f} s cpu, {len(table['time'])} points")
    return table


def test_reader_rejects_missing_and_garbled_tables(tmp_path):
    path = tmp_path / TABLE
    with pytest.raises(FileNotFoundError):
        read_table(path)
    path.write_text("")
    with pytest.raises(ValueError):
        read_table(path)
    rows = "\n".join(" ".join(["1e-12"] * 13) for _ in range(2000))
    path.write_text("time " + " ".join(COLUMNS[:-1]) + "\n" + rows)
    with pytest.raises(ValueError):
        read_table(path)
    path.write_text("time " + " ".join(COLUMNS) + "\n" + " ".join(["0"] * 13))
    with pytest.raises(ValueError):
        read_table(path)


def test_missing_osdi_fails(tmp_path):
    prepare(tmp_path, osdi=False)
    with pytest.raises(RuntimeError):
        simulate(tmp_path)


@pytest.mark.parametrize("name", ["a", "b"])
def test_div_frequency(run, name):
    inputs = INSTANCES[name]
    expected = oscillator_frequency(inputs["vp"], inputs["vn"], inputs["vdac"])
    assert abs(expected - F_NOM) > 20e6
    edges = crossings(run["time"], run[f"v(div{name})"], inputs["vdd"] / 2)
    assert len(edges) > 300
    period = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    measured = 32 / period
    assert abs(measured - expected) < 1e-6 * abs(expected - F_NOM), (measured, expected)


@pytest.mark.parametrize("name", ["a", "b"])
def test_div_edges_follow_phase_and_delay(run, name):
    inputs = INSTANCES[name]
    frequency = oscillator_frequency(inputs["vp"], inputs["vn"], inputs["vdac"])
    edges = crossings(run["time"], run[f"v(div{name})"], inputs["vdd"] / 2)
    ideal = T_DELAY + np.arange(len(edges)) * 32 / frequency
    lag = edges - ideal
    # the 200 ohm output into 5 fF adds about 1 ps
    assert 0 < np.median(lag) < 2e-12
    assert np.ptp(lag) < 0.2e-12


@pytest.mark.parametrize("name", ["a", "b"])
def test_levels_and_edges_follow_supply(run, name):
    vdd = INSTANCES[name]["vdd"]
    time = run["time"]
    for wave in (run[f"v(div{name})"], run[f"v(clk{name})"]):
        settled = wave[time > 10e-9]
        assert abs(settled.max() - vdd) < 1e-3
        assert abs(settled.min()) < 1e-3
        rise = crossings(time, wave, 0.9 * vdd)[2:-2] - crossings(time, wave, 0.1 * vdd)[2:-2]
        fall = crossings(time, wave, 0.1 * vdd, False)[2:-2] - crossings(time, wave, 0.9 * vdd, False)[2:-2]
        assert np.all(np.abs(rise / T_EDGE - 1) < 0.1), rise.min()
        assert np.all(np.abs(fall / T_EDGE - 1) < 0.1), fall.min()


@pytest.mark.parametrize("name", ["a", "b"])
def test_time_step_on_edges(run, name):
    vdd = INSTANCES[name]["vdd"]
    time = run["time"]
    for wave in (run[f"v(div{name})"], run[f"v(clk{name})"]):
        moving = (wave[:-1] > 0.05 * vdd) & (wave[:-1] < 0.95 * vdd)
        assert np.diff(time)[moving].max() <= T_STEP * 1.001


@pytest.mark.parametrize("name", ["a", "b"])
def test_clk_logic_is_div_over_two(run, name):
    vdd = INSTANCES[name]["vdd"]
    time = run["time"]
    div = crossings(time, run[f"v(div{name})"], vdd / 2)
    rising = crossings(time, run[f"v(clk{name})"], vdd / 2)
    falling = crossings(time, run[f"v(clk{name})"], vdd / 2, False)
    clock = np.sort(np.concatenate([rising, falling]))

    # one clk_logic edge just after every rising edge of div
    assert len(clock) in (len(div), len(div) - 1)
    after = clock - div[: len(clock)]
    # clk_logic carries 10 fF against 3 fF on div, so it lags about 1.4 ps more
    assert np.all(np.abs(after - T_LOGIC - 1.4e-12) < 0.5e-12), (after.min(), after.max())

    # rising and falling edges alternate, two div periods apart
    assert abs(len(rising) - len(falling)) <= 1
    div_period = np.polyfit(np.arange(len(div)), div, 1)[0]
    clock_period = np.polyfit(np.arange(len(rising)), rising, 1)[0]
    assert abs(clock_period / div_period - 2) < 1e-6


@pytest.mark.parametrize("name", ["a", "b"])
def test_phase_and_frequency_outputs(run, name):
    inputs = INSTANCES[name]
    offset = oscillator_frequency(inputs["vp"], inputs["vn"], inputs["vdac"]) - F_NOM
    time = run["time"]
    assert np.allclose(run[f"v(ferr{name})"], offset / 1e6, rtol=1e-9, atol=0)
    slope, intercept = np.polyfit(time, run[f"v(phase{name})"], 1)
    assert abs(slope / (2 * np.pi * offset) - 1) < 1e-6
    assert abs(intercept) < 1e-6


def test_vp_step_gives_phase_ramp(run):
    time = run["time"]
    phase = run["v(phasec)"]
    before = oscillator_frequency(0.80, 0.80, 0.7) - F_NOM
    after = oscillator_frequency(0.85, 0.80, 0.7) - F_NOM
    assert abs(after - before - 9.25e6) < 1
    for start, stop, offset in ((0.1e-6, 0.9e-6, before), (1.1e-6, 1.9e-6, after)):
        span = (time > start) & (time < stop)
        slope = np.polyfit(time[span], phase[span], 1)[0]
        assert abs(slope / (2 * np.pi * offset) - 1) < 1e-6, (slope, offset)

        # excess phase of div against an ideal 156.25 MHz clock delayed by t_delay
        edges = crossings(time, run["v(divc)"], 0.6)
        excess = 2 * np.pi * (np.arange(len(edges)) - (edges - T_DELAY) * F_NOM / 32)
        span = (edges > start) & (edges < stop)
        slope = np.polyfit(edges[span], excess[span], 1)[0]
        assert abs(slope / (2 * np.pi * offset / 32) - 1) < 1e-4, (slope, offset)
