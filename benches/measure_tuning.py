#!/usr/bin/env python3
"""Tuning figures from the rows that oscillator_tb.sp prints."""

import argparse
import csv
import sys

FIELDS = ("band", "vdac", "vp", "vn", "frequency", "amplitude", "differential_peak",
          "tail_current", "power", "stress")
VCM = 0.8
VDAC_LOW = 0.35
VDAC_HIGH = 1.1
CODES = 1024
TOLERANCE = 1e-6


class TuningError(Exception):
    pass


def parse(lines):
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.startswith("row,"):
            continue
        parts = line.strip().split(",")[1:]
        if len(parts) != len(FIELDS):
            raise TuningError(f"line {number}: {len(parts)} fields, expected {len(FIELDS)}")
        try:
            values = [float(part) for part in parts]
        except ValueError as error:
            raise TuningError(f"line {number}: {error}") from None
        row = dict(zip(FIELDS, values))
        row["band"] = int(round(row["band"]))
        if row["frequency"] <= 0:
            raise TuningError(f"line {number}: frequency measurement failed")
        rows.append(row)
    if not rows:
        raise TuningError("no rows")
    return rows


def close(a, b):
    return abs(a - b) < TOLERANCE


def find(rows, band, vdac, vp=VCM, vn=VCM):
    for row in rows:
        if (row["band"] == band and close(row["vdac"], vdac) and close(row["vp"], vp)
                and close(row["vn"], vn)):
            return row["frequency"]
    return None


def band_ranges(rows):
    ranges = {}
    for band in sorted({row["band"] for row in rows}):
        low = find(rows, band, VDAC_LOW)
        high = find(rows, band, VDAC_HIGH)
        if low is not None and high is not None:
            ranges[band] = (low, high)
    if not ranges:
        raise TuningError("no band has both dac ends")
    return ranges


def cover(ranges, target):
    """Ends of the gap-free run of bands that contains the target frequency."""
    bands = sorted(ranges)
    start = [b for b in bands if min(ranges[b]) <= target <= max(ranges[b])]
    if not start:
        raise TuningError(f"no band covers {target / 1e9:.4f} GHz")
    low_band = high_band = start[0]
    while low_band - 1 in ranges and max(ranges[low_band - 1]) >= min(ranges[low_band]):
        low_band -= 1
    while high_band + 1 in ranges and min(ranges[high_band + 1]) <= max(ranges[high_band]):
        high_band += 1
    return min(ranges[low_band]), max(ranges[high_band]), low_band, high_band


def overlaps(ranges, low, high):
    """Overlap of adjacent bands, as a share of the narrower dac range, for bands touching low..high."""
    result = {}
    for band in sorted(ranges):
        if band + 1 not in ranges:
            continue
        lower, upper = ranges[band], ranges[band + 1]
        if max(upper) < low or min(lower) > high:
            continue
        shared = max(lower) - min(upper)
        narrower = min(max(lower) - min(lower), max(upper) - min(upper))
        if narrower <= 0:
            raise TuningError(f"band {band} or {band + 1} does not rise with vdac")
        result[band] = 100.0 * shared / narrower
    if not result:
        raise TuningError("no adjacent bands in the window")
    return result


def dac_sweeps(rows):
    sweeps = {}
    for band in sorted({row["band"] for row in rows}):
        points = sorted((row["vdac"], row["frequency"]) for row in rows
                        if row["band"] == band and close(row["vp"], VCM) and close(row["vn"], VCM))
        if len(points) >= 8:
            sweeps[band] = points
    return sweeps


def dac_steps(points):
    """Output step of one code between adjacent sweep points, in Hz."""
    volts_per_code = (VDAC_HIGH - VDAC_LOW) / (CODES - 1)
    return [(f1 - f0) / ((v1 - v0) / volts_per_code) for (v0, f0), (v1, f1) in zip(points, points[1:])]


def slopes(rows):
    """Frequency slopes on vp, vn and the common mode around vp = vn = vcm, in Hz/V."""
    steps = [row for row in rows if not (close(row["vp"], VCM) and close(row["vn"], VCM))]
    if not steps:
        return None
    band, vdac = steps[0]["band"], steps[0]["vdac"]

    def at(vp, vn):
        for row in rows:
            if (row["band"] == band and close(row["vdac"], vdac) and close(row["vp"], vp)
                    and close(row["vn"], vn)):
                return row["frequency"]
        raise TuningError(f"missing slope run vp={vp} vn={vn}")

    vps = sorted({row["vp"] for row in steps if close(row["vn"], VCM)})
    vns = sorted({row["vn"] for row in steps if close(row["vp"], VCM)})
    cms = sorted({row["vp"] for row in steps if close(row["vp"], row["vn"])})
    if len(vps) < 2 or len(vns) < 2 or len(cms) < 2:
        raise TuningError("slope runs incomplete")
    slope_vp = (at(vps[-1], VCM) - at(vps[0], VCM)) / (vps[-1] - vps[0])
    slope_vn = (at(VCM, vns[-1]) - at(VCM, vns[0])) / (vns[-1] - vns[0])
    slope_cm = (at(cms[-1], cms[-1]) - at(cms[0], cms[0])) / (cms[-1] - cms[0])
    return dict(band=band, vdac=vdac, slope_vp=slope_vp, slope_vn=slope_vn, slope_cm=slope_cm,
                kvp=(slope_vp - slope_vn) / 2)


def setting_for(rows, ranges, sweeps, target):
    """Band and vdac that give the target frequency, the band whose range centre is nearest."""
    candidates = [b for b in ranges if min(ranges[b]) <= target <= max(ranges[b])]
    if not candidates:
        raise TuningError(f"no band reaches {target / 1e9:.4f} GHz")
    band = min(candidates, key=lambda b: abs(sum(ranges[b]) / 2 - target))
    points = sweeps.get(band, [(VDAC_LOW, ranges[band][0]), (VDAC_HIGH, ranges[band][1])])
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if min(f0, f1) <= target <= max(f0, f1):
            return band, v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    raise TuningError("target not bracketed")


def figures(rows, low=4.875e9, high=5.125e9, target=5.0e9):
    ranges = band_ranges(rows)
    for band, (f_low, f_high) in ranges.items():
        if f_high <= f_low:
            raise TuningError(f"band {band} does not rise with vdac")
    bands = sorted(ranges)
    for band in bands[:-1]:
        if band + 1 in ranges and sum(ranges[band + 1]) <= sum(ranges[band]):
            raise TuningError(f"band {band + 1} is not above band {band}")
    cover_low, cover_high, low_band, high_band = cover(ranges, (low + high) / 2)
    overlap = overlaps(ranges, low, high)
    sweeps = dac_sweeps(rows)
    result = dict(span_low=min(ranges[bands[0]]), span_high=max(ranges[bands[-1]]),
                  cover_low=cover_low, cover_high=cover_high, cover_bands=(low_band, high_band),
                  overlap_min=min(overlap.values()), overlap_band=min(overlap, key=overlap.get))
    centres = {b: sum(ranges[b]) / 2 for b in ranges}
    step_bands = [b for b in bands if b + 1 in centres and centres[b] <= target <= centres[b + 1]]
    if step_bands:
        result["band_step"] = centres[step_bands[0] + 1] - centres[step_bands[0]]
    used = [b for b in ranges if max(ranges[b]) >= low and min(ranges[b]) <= high]
    dac_ranges = [ranges[b][1] - ranges[b][0] for b in used]
    result["dac_range_min"], result["dac_range_max"] = min(dac_ranges), max(dac_ranges)
    steps = {b: dac_steps(points) for b, points in sweeps.items()}
    swept = [b for b in steps if b in used]
    if swept:
        values = [s for b in swept for s in steps[b]]
        result["dac_step_min"], result["dac_step_max"] = min(values), max(values)
        result["dac_steps"] = {b: steps[b] for b in swept}
        spreads = []
        for b in swept:
            mean = sum(steps[b]) / len(steps[b])
            spreads.append(max(abs(s / mean - 1) for s in steps[b]))
        result["dac_slope_spread"] = max(spreads)
    for b, points in sweeps.items():
        result.setdefault("kdac", {})[b] = (points[-1][1] - points[0][1]) / (points[-1][0] - points[0][0])
    slope = slopes(rows)
    if slope:
        result.update(slope)
    try:
        result["target_band"], result["target_vdac"] = setting_for(rows, ranges, sweeps, target)
    except TuningError:
        pass
    result["power_max"] = max(row["power"] for row in rows)
    result["tail_min"] = min(row["tail_current"] for row in rows)
    result["tail_max"] = max(row["tail_current"] for row in rows)
    result["amplitude_min"] = min(row["amplitude"] for row in rows)
    result["amplitude_max"] = max(row["amplitude"] for row in rows)
    result["stress_max"] = max(row["stress"] for row in rows)
    return result


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vdac", "vp", "vn", "frequency_hz", "amplitude_v", "stress_v"])
        for row in rows:
            writer.writerow([row["band"], f"{row['vdac']:.6g}", f"{row['vp']:.6g}", f"{row['vn']:.6g}",
                             f"{row['frequency']:.9g}", f"{row['amplitude']:.4g}", f"{row['stress']:.4g}"])


def report(result):
    lines = []
    ghz = lambda value: f"{value / 1e9:.4f}"
    lines.append(f"tuning.span_ghz {ghz(result['span_low'])} {ghz(result['span_high'])}")
    lines.append(f"tuning.cover_low_ghz {ghz(result['cover_low'])}")
    lines.append(f"tuning.cover_high_ghz {ghz(result['cover_high'])}")
    lines.append(f"tuning.band_overlap_pct {result['overlap_min']:.1f} (bands {result['overlap_band']} and {result['overlap_band'] + 1})")
    if "band_step" in result:
        lines.append(f"tuning.band_step_mhz {result['band_step'] / 1e6:.2f}")
    lines.append(f"tuning.dac_range_mhz {result['dac_range_min'] / 1e6:.2f} {result['dac_range_max'] / 1e6:.2f}")
    if "dac_step_min" in result:
        lines.append(f"tuning.dac_step_min_khz {result['dac_step_min'] / 1e3:.2f}")
        lines.append(f"tuning.dac_step_max_khz {result['dac_step_max'] / 1e3:.2f}")
        lines.append(f"tuning.dac_slope_spread_pct {100 * result['dac_slope_spread']:.1f}")
    for band, kdac in sorted(result.get("kdac", {}).items()):
        lines.append(f"tuning.kdac_hz_per_v band {band} {kdac:.4g}")
    if "kvp" in result:
        lines.append(f"tuning.slope_vp_hz_per_v {result['slope_vp']:.4g}")
        lines.append(f"tuning.slope_vn_hz_per_v {result['slope_vn']:.4g}")
        lines.append(f"tuning.slope_cm_hz_per_v {result['slope_cm']:.4g}")
        lines.append(f"tuning.kvp_hz_per_v {result['kvp']:.4g}")
    if "target_band" in result:
        lines.append(f"tuning.setting_5ghz band {result['target_band']} vdac {result['target_vdac']:.3f}")
    lines.append(f"tuning.power_mw {1e3 * result['power_max']:.2f}")
    lines.append(f"tuning.tail_ma {1e3 * result['tail_min']:.3f} {1e3 * result['tail_max']:.3f}")
    lines.append(f"tuning.amplitude_v {result['amplitude_min']:.3f} {result['amplitude_max']:.3f}")
    lines.append(f"tuning.device_voltage_max_v {result['stress_max']:.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("--csv")
    args = parser.parse_args(argv)
    try:
        with open(args.log) as handle:
            rows = parse(handle)
        result = figures(rows)
    except (OSError, TuningError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.csv:
        write_csv(rows, args.csv)
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
