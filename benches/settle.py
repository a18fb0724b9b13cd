#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure_tuning as mt  # noqa: E402
import ngrun  # noqa: E402
import tables  # noqa: E402
import tuning  # noqa: E402

# a start and every set and clear of bits 0 to 2, in the tuning bench's chain deck with its loads
PLANS = {
    "upper": dict(code=0, bands=(28, 24, 25, 27, 26, 24, 28)),
    "lower": dict(code=tuning.CODES - 1, bands=(20, 16, 17, 19, 18, 16, 20)),
    "bit2": dict(code=0, bands=(28, 24, 28)),
}
SEGMENT = 40e-9
SCAN = 0.2e-9
# a reading is compared with the segment's last window only while it ends this long before it
REFERENCE = 8e-9
NETS = ("xosc.amplitude_control", "xosc.tail_ref", "xosc.detect", "xosc.fixed", "xosc.bias70",
        "xosc.bias100", "xosc.vdac_low", "vdac", "vp", "vn", "xosc.bias2", "xosc.xu2_0.plate_p", "xosc.xu2_0.plate_n",
        "xosc.detect_gate_p", "xosc.detect_bias")


def plan(name, segment=SEGMENT):
    chosen = PLANS[name]
    changes = [index * segment for index in range(len(chosen["bands"]))]
    readings = [dict(band=band, code=chosen["code"], change=at) for band, at in zip(chosen["bands"], changes)]
    return dict(name=f"settle_{name}", code=chosen["code"], readings=readings, ramp=None,
                stop=changes[-1] + segment)


def settling(time, difference, change, stop, width=tuning.WIDTH, lookback=tuning.LOOKBACK, bound=tuning.SETTLED):
    """Settling after one change, read as the tuning bench reads it: the shortest settling time
    from which every later reading in the segment passes its look-back and its error bound, and the
    shortest from which every later reading that ends REFERENCE or more before the segment's last
    window lies within bound of it."""
    keep = (time >= change) & (time <= stop + width)
    time, difference = time[keep], difference[keep]
    last, _ = mt.frequency_between(time, difference, stop - width, stop)
    earliest = lookback * width + tuning.LEAD
    settles = np.arange(earliest, stop - change - width, SCAN)
    if settles.size < 2:
        raise mt.TuningError("a segment too short for one look-back")
    moved, error, left = [], [], []
    for settle in settles:
        reading, move = mt.lookback_reading(time, difference, change + settle, width, lookback)
        moved.append(move)
        left.append(mt.error_left(time, difference, change + settle, width, tuning.RECENT, tuning.LONGEST))
        error.append((reading - last) / last)
    moved, error, left = np.abs(moved), np.abs(error), np.abs(left)

    def first_after(values):
        failing = np.nonzero(values > bound)[0]
        if failing.size == 0:
            return settles[0]
        if failing[-1] == values.size - 1:
            return None
        return settles[failing[-1] + 1]

    compared = settles <= stop - change - 2 * width - REFERENCE
    return dict(frequency=last, lookback=first_after(moved), judged=first_after(np.maximum(moved, left)),
                true=first_after(error[compared]), settles=settles, moved=moved, left=left, error=error)


def report(folder, chosen):
    data = tables.read_table(Path(folder) / f"{chosen['name']}.txt")
    time = data["time"]
    difference = data["v(osc_p)"] - data["v(osc_n)"]
    previous = None
    for index, reading in enumerate(chosen["readings"]):
        stop = chosen["readings"][index + 1]["change"] if index + 1 < len(chosen["readings"]) else chosen["stop"]
        # the change's own edge may fall a step either side of its time
        result = settling(time, difference, reading["change"], stop - 2 * tuning.STEP)
        kind = "start"
        if previous is not None:
            bit = mt.flipped_bit(previous, reading["band"])
            kind = f"{'set' if reading['band'] >> bit & 1 else 'clear'} bit {bit}"
        form = lambda value: "not settled" if value is None else f"{value * 1e9:.1f} ns"  # noqa: E731
        print(f"settle: {chosen['name']} band {reading['band']} ({kind}) {result['frequency'] / 1e9:.6f} GHz, "
              f"look-back passes from {form(result['lookback'])}, look-back and error bound from "
              f"{form(result['judged'])}, within {tuning.SETTLED:.0e} of the end from {form(result['true'])}")
        marks = [10e-9, 12e-9, 15e-9, 20e-9, 25e-9]
        print("settle:   bound at " + " ".join(
            f"{mark * 1e9:.0f}:{1e6 * np.interp(mark, result['settles'], result['left']):.1f}" for mark in marks
            if result['settles'][0] <= mark <= result['settles'][-1]) + " ppm")
        print("settle:   error at " + " ".join(
            f"{mark * 1e9:.0f}:{1e6 * np.interp(mark, result['settles'], result['error']):.1f}" for mark in marks
            if result['settles'][0] <= mark <= result['settles'][-1]) + " ppm")
        previous = reading["band"]
    keep = time >= 0
    print(f"settle: {chosen['name']} largest swing a side {0.5 * max(np.ptp(data['v(osc_p)'][keep]), np.ptp(data['v(osc_n)'][keep])):.3f} V")


def main(argv):
    names = argv[1:] or list(PLANS)
    unknown = [name for name in names if name not in PLANS]
    if unknown:
        raise ngrun.SimulationError(f"unknown plans {unknown}; the plans are {list(PLANS)}")
    setup = tuning.Setup()
    devices, nets = tuning.stress_nets(tuning.oscillator_devices())
    plans = [plan(name) for name in names]
    extra = [net for net in NETS if net not in nets]
    jobs = [(chosen["name"], tuning.chain_deck(setup, chosen, nets + extra)) for chosen in plans]
    with ThreadPoolExecutor(len(jobs)) as pool:
        list(pool.map(tuning.run_deck, [(setup, text, name) for name, text in jobs]))
    for chosen in plans:
        report(setup.folder, chosen)
        data = tables.read_table(setup.folder / f"{chosen['name']}.txt")
        print(f"settle: {chosen['name']} largest device voltage {mt.stress(data, devices):.4f} V")
    for name, (cpu, wall) in ngrun.recorded(setup.folder).items():
        print(f"settle: run {name} {cpu:.0f} CPU s, {wall:.0f} s of wall time")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ngrun.SimulationError, tables.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
