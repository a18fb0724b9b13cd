import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure_tuning as mt  # noqa: E402

DAC_POINTS = [0.35 + 0.75 * i / 7 for i in range(8)]


def frequency(band, vdac, vp=0.8, vn=0.8, step=25e6, dac=40e6, kvp=200e6, cm=0.0):
    return (4.6e9 + step * band + dac * (vdac - 0.35) / 0.75 + kvp * (vp - vn)
            + cm * ((vp + vn) / 2 - 0.8))


def row(band, vdac, vp=0.8, vn=0.8, f=None, stress=1.4):
    f = frequency(band, vdac, vp, vn) if f is None else f
    return f"row,{band},{vdac},{vp},{vn},{f:.9e},0.2,0.4,0.0025,0.003,{stress}"


def deck(f=frequency, extra=()):
    lines = []
    for band in range(32):
        for vdac in (0.35, 1.1):
            lines.append(row(band, vdac, f=f(band, vdac)))
    for band in (6, 16):
        for vdac in DAC_POINTS[1:-1]:
            lines.append(row(band, vdac, f=f(band, vdac)))
    for vp, vn in ((0.75, 0.8), (0.85, 0.8), (0.8, 0.75), (0.8, 0.85), (0.75, 0.75), (0.85, 0.85)):
        lines.append(row(16, 0.725, vp, vn, f=f(16, 0.725, vp, vn)))
    return lines + list(extra)


def test_linear_model_known_answers():
    result = mt.figures(mt.parse(deck()))
    assert result["band_step"] == pytest.approx(25e6, rel=1e-6)
    assert result["dac_range_min"] == pytest.approx(40e6, rel=1e-6)
    assert result["overlap_min"] == pytest.approx(37.5, rel=1e-6)
    assert result["dac_step_min"] == pytest.approx(40e6 / 1023, rel=1e-6)
    assert result["dac_step_max"] == pytest.approx(40e6 / 1023, rel=1e-6)
    assert result["kvp"] == pytest.approx(200e6, rel=1e-6)
    assert result["slope_vp"] == pytest.approx(200e6, rel=1e-6)
    assert result["slope_vn"] == pytest.approx(-200e6, rel=1e-6)
    assert abs(result["slope_cm"]) < 1e3
    assert result["kdac"][16] == pytest.approx(40e6 / 0.75, rel=1e-6)
    assert result["span_low"] == pytest.approx(4.6e9)
    assert result["span_high"] == pytest.approx(4.6e9 + 31 * 25e6 + 40e6)
    band, vdac = result["target_band"], result["target_vdac"]
    assert frequency(band, vdac) == pytest.approx(5e9, abs=1e3)


def test_common_mode_slope_sign():
    f = lambda band, vdac, vp=0.8, vn=0.8: frequency(band, vdac, vp, vn, cm=30e6)
    assert mt.figures(mt.parse(deck(f)))["slope_cm"] == pytest.approx(30e6, rel=1e-6)


@pytest.mark.parametrize("weak", [15, 17])
def test_smallest_overlap_found_either_side(weak):
    def f(band, vdac, vp=0.8, vn=0.8):
        shift = 20e6 if band > weak else 0.0
        return frequency(band, vdac, vp, vn) + shift
    result = mt.figures(mt.parse(deck(f)))
    assert result["overlap_band"] == weak
    assert result["overlap_min"] == pytest.approx(100 * (40e6 - 45e6) / 40e6)


def test_gap_ends_cover():
    def f(band, vdac, vp=0.8, vn=0.8):
        return frequency(band, vdac, vp, vn) + (60e6 if band >= 25 else 0.0)
    result = mt.figures(mt.parse(deck(f)))
    assert result["cover_bands"] == (0, 24)
    assert result["cover_high"] == pytest.approx(frequency(24, 1.1))


@pytest.mark.parametrize("order", [1, -1])
def test_dac_step_extremes_either_order(order):
    def f(band, vdac, vp=0.8, vn=0.8):
        x = (vdac - 0.35) / 0.75
        bend = 0.2 * order * x * (1 - x)
        return frequency(band, vdac, vp, vn) + 40e6 * bend
    result = mt.figures(mt.parse(deck(f)))
    steps = result["dac_steps"][16]
    assert result["dac_step_max"] == pytest.approx(max(steps))
    assert result["dac_step_min"] == pytest.approx(min(steps))
    first, last = steps[0], steps[-1]
    assert (first > last) == (order > 0)


def test_falling_dac_fails():
    f = lambda band, vdac, vp=0.8, vn=0.8: frequency(band, 1.45 - vdac, vp, vn)
    with pytest.raises(mt.TuningError):
        mt.figures(mt.parse(deck(f)))


def test_failed_measurement_fails():
    lines = deck()
    lines[5] = row(2, 1.1, f=-1)
    with pytest.raises(mt.TuningError):
        mt.parse(lines)


def test_garbled_and_empty_fail():
    with pytest.raises(mt.TuningError):
        mt.parse(["row,3,0.35,0.8,0.8,abc,0.2,0.4,0.0025,0.003,1.4"])
    with pytest.raises(mt.TuningError):
        mt.parse(["row,3,0.35,0.8"])
    with pytest.raises(mt.TuningError):
        mt.parse(["nothing here"])


def test_missing_file_fails(tmp_path):
    assert mt.main([str(tmp_path / "absent.log")]) == 1


def test_csv_written(tmp_path):
    log = tmp_path / "tuning.log"
    log.write_text("\n".join(deck()) + "\n")
    out = tmp_path / "tuning.csv"
    assert mt.main([str(log), "--csv", str(out)]) == 0
    text = out.read_text().splitlines()
    assert text[0].startswith("band,vdac,vp,vn,frequency_hz")
    assert len(text) == 1 + 64 + 12 + 6
