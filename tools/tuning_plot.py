"""Draws doc/tuning_CORNER.png, the tuning curves that the tuning bench measured at one corner,
from the tuning_table.csv that the bench writes in its run folder."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LOW, HIGH = 4.875, 5.125


def read(path):
    rows = []
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                rows.append((int(row["band"]), int(row["code"]), float(row["frequency_hz"]) / 1e9))
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"error: cannot read {path}: {error}")
    if not rows:
        raise SystemExit(f"error: {path} holds no rows")
    return rows


def draw(rows, out, corner, run):
    figure, axis = plt.subplots(figsize=(7, 5))
    for band in sorted({row[0] for row in rows}):
        points = sorted((code, f) for b, code, f in rows if b == band)
        axis.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=2, linewidth=0.8)
        axis.annotate(str(band), (points[-1][0], points[-1][1]), fontsize=6, xytext=(3, 0),
                      textcoords="offset points", va="center")
    axis.axhspan(LOW, HIGH, color="0.9", zorder=0)
    axis.set_xlabel("DAC code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_xlim(0, 1120)
    axis.set_title(f"oscillator tuning, 32 bands, corner {corner}\ntuning bench, {run}, schematic", fontsize=10)
    figure.text(0.01, 0.01, "made by tools/tuning_plot.py from the tuning bench's table", fontsize=6)
    figure.tight_layout()
    figure.savefig(out, dpi=120)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("corner")
    parser.add_argument("--run", required=True, help="the run that wrote the table, for the title")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    out = Path(args.out) if args.out else Path(__file__).resolve().parents[1] / "doc" / f"tuning_{args.corner}.png"
    draw(read(args.table), out, args.corner, args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
