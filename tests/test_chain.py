import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import chain  # noqa: E402
from tables import MeasureError  # noqa: E402

FREQUENCY = 5e9
START, STOP = 20e-9, 60e-9


def tank(stop=STOP):
    return np.arange(0, stop, 1 / FREQUENCY) + 10e-12


def divided(input_edges, divide, offset=3):
    return input_edges[offset::divide] + 5e-12


def test_exact_division_reads_zero():
    edges = tank()
    assert chain.ratio_error(edges, divided(edges, 32), 32, START, STOP, FREQUENCY) == 0
    assert chain.mean_ratio(edges, divided(edges, 32), START, STOP) == pytest.approx(32)


def test_division_by_half_or_twice_reads_a_half_or_one():
    edges = tank()
    assert chain.ratio_error(edges, divided(edges, 16), 32, START, STOP, FREQUENCY) == pytest.approx(0.5)
    assert chain.ratio_error(edges, divided(edges, 64), 32, START, STOP, FREQUENCY) >= 1 - 1e-9
    assert chain.mean_ratio(edges, divided(edges, 64), START, STOP) == pytest.approx(64)


def test_one_extra_cycle_is_caught():
    edges = tank()
    output = divided(edges, 32)
    output[5:] += 1 / FREQUENCY
    assert chain.ratio_error(edges, output, 32, START, STOP, FREQUENCY) == pytest.approx(1 / 32)


def test_a_stopped_output_reads_one_or_its_lost_share():
    edges = tank()
    assert chain.ratio_error(edges, np.array([]), 32, START, STOP, FREQUENCY) == 1.0
    output = divided(edges, 32)
    early = output[output < 30e-9]
    assert chain.ratio_error(edges, early, 32, START, STOP, FREQUENCY) > 0.5
    assert chain.mean_ratio(edges, np.array([25e-9]), START, STOP) == 0.0


def test_edges_before_the_window_are_not_read():
    edges = tank()
    output = divided(edges, 32)
    wrong = np.concatenate([output[output < START][::2], output[output >= START]])
    assert chain.ratio_error(edges, wrong, 32, START, STOP, FREQUENCY) == 0


def test_missing_input_or_bad_window_fails():
    edges = tank()
    with pytest.raises(MeasureError):
        chain.ratio_error(edges[:10], divided(edges, 32), 32, START, STOP, FREQUENCY)
    with pytest.raises(MeasureError):
        chain.ratio_error(edges, divided(edges, 32), 32, STOP, START, FREQUENCY)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "chain.txt"
    path.write_text("time v(tank_p) v(tank_n) v(div) v(clk_logic)\n0 1 1 x 0\n1e-9 1 1 0 0\n")
    with pytest.raises(MeasureError):
        chain.measure(path, FREQUENCY, 1.14)
    with pytest.raises(MeasureError):
        chain.measure(tmp_path / "missing.txt", FREQUENCY, 1.14)
