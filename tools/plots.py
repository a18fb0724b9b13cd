import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loopmeasure as lm  # noqa: E402


def tuning(table, out, title):
    rows = list(csv.DictReader(open(table)))
    if not rows:
        raise SystemExit(f"{table} holds no rows")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for vdac, style in ((min(float(row["vdac"]) for row in rows), "v-"), (max(float(row["vdac"]) for row in rows), "^-")):
        points = sorted((int(row["band"]), float(row["frequency_hz"]) / 1e9) for row in rows
                        if abs(float(row["vdac"]) - vdac) < 1e-6 and abs(float(row["vp"]) - float(row["vn"])) < 1e-6)
        axis.plot([p[0] for p in points], [p[1] for p in points], style, markersize=3, label=f"vdac {vdac:.2f} V")
    axis.axhspan(4.875, 5.125, color="0.9", label="output range")
    axis.set_xlabel("band")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def lock(table, out, title):
    data = lm.read_table(table, ["v(ref)", "v(div)", "v(vp)", "v(vn)", "v(vdac)"])
    time = data["time"]
    ref = lm.crossings(time, data["v(ref)"], 0.6)
    div = lm.crossings(time, data["v(div)"], 0.6)
    errors = np.array(lm.phase_errors(ref, div))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    top.plot(ref * 1e6, errors * 1e12, ".", markersize=2)
    top.set_ylabel("t_div - t_ref (ps)")
    top.set_title(title, fontsize=9)
    bottom.plot(time * 1e6, (data["v(vp)"] - data["v(vn)"]) * 1e3, label="vp - vn (mV)")
    bottom.plot(time * 1e6, (data["v(vdac)"] - data["v(vdac)"][-1]) * 1e3, label="vdac - final (mV)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["tuning", "lock"])
    parser.add_argument("table")
    parser.add_argument("out")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    {"tuning": tuning, "lock": lock}[args.kind](args.table, args.out, args.title)


if __name__ == "__main__":
    main()
