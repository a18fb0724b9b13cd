import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loopmeasure as lm  # noqa: E402

STATE_NAMES = ["wait bias", "search", "acquire", "track", "locked", "hold", "cal. failure", ""]


def lock(table, out, title, vdd, stop=None):
    """Phase error, control voltages and the logic's state of the settling run."""
    names = ["v(xpfd.ref_clk)", "v(div)", "v(vp)", "v(vn)", "v(vdac)", "v(w_state2)", "v(w_state1)", "v(w_state0)"]
    data = lm.read_table(table, names)
    time = data["time"]
    if stop is not None:
        keep = time <= stop
        data = {name: values[keep] for name, values in data.items()}
        time = data["time"]
    ref = lm.crossings(time, data["v(xpfd.ref_clk)"], vdd / 2)
    div = lm.crossings(time, data["v(div)"], vdd / 2)
    errors = np.array(lm.phase_errors(ref, div))
    state = lm.bus_value(data, names[5:], vdd / 2)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6), dpi=100, sharex=True,
                                                 gridspec_kw=dict(height_ratios=[3, 3, 1.5]))
    top.plot(ref * 1e6, errors * 1e12, ".", markersize=2)
    top.set_ylabel("t_div - t_ref (ps)")
    top.set_title(title, fontsize=9)
    top.grid(alpha=0.3)
    middle.plot(time * 1e6, (data["v(vp)"] - data["v(vn)"]) * 1e3, label="vp - vn (mV)")
    middle.plot(time * 1e6, (data["v(vdac)"] - data["v(vdac)"][-1]) * 1e3, label="vdac - final (mV)")
    middle.legend(fontsize=7)
    middle.grid(alpha=0.3)
    bottom.step(time * 1e6, state, where="post")
    shown = sorted(set(state.tolist()))
    bottom.set_yticks(shown, [STATE_NAMES[value] for value in shown], fontsize=7)
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": "tools/plots.py", "Description": f"generated from {Path(table).name}"})


def main():
    parser = argparse.ArgumentParser(description="lock transient of the loop bench's settling run, as a PNG")
    parser.add_argument("kind", choices=["lock"])
    parser.add_argument("table", help="settle.txt written by benches/loop.py loop")
    parser.add_argument("out")
    parser.add_argument("--title", default="")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--stop", type=float, default=None, help="last time shown (s)")
    args = parser.parse_args()
    lock(args.table, args.out, args.title, args.vdd, args.stop)


if __name__ == "__main__":
    main()
