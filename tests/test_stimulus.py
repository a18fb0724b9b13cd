import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import stimulus  # noqa: E402

T = 6.4e-9


def test_phase_step_delays_later_edges():
    edges = stimulus.edge_times(T, 20 * T, start=T, phase_steps=[(5.5 * T, 100e-12)])
    assert np.diff(edges)[:4] == pytest.approx([T] * 4)
    assert edges[5] - edges[4] == pytest.approx(T + 100e-12)
    assert edges[6] - edges[5] == pytest.approx(T)


def test_frequency_step_shortens_the_period():
    edges = stimulus.edge_times(T, 40 * T, start=T, frequency_step=(10.5 * T, 200.0))
    periods = np.diff(edges)
    assert periods[0] == pytest.approx(T)
    assert periods[-1] == pytest.approx(T / 1.0002)
    assert periods[-1] < periods[0]


def test_gap_removes_edges_and_resumes_at_the_phase():
    edges = stimulus.edge_times(T, 40 * T, start=T, gaps=[(10.2 * T, 20.0 * T, 0.25)])
    assert not np.any((edges > 10.2 * T) & (edges < 20 * T))
    resumed = edges[edges >= 20 * T]
    assert resumed[0] == pytest.approx(20.25 * T)
    assert np.diff(resumed) == pytest.approx([T] * (len(resumed) - 1))


def test_gap_resumes_against_the_lost_grid_not_absolute_time():
    edges = stimulus.edge_times(T, 40 * T, start=0.3 * T, gaps=[(10.2 * T, 20.0 * T, 0.25)])
    assert edges[edges < 10.2 * T][-1] == pytest.approx(9.3 * T)
    resumed = edges[edges >= 20 * T]
    assert resumed[0] == pytest.approx(20.55 * T)
    assert np.diff(resumed) == pytest.approx([T] * (len(resumed) - 1))
    # two gaps: the second return is set against the grid that the first return left
    edges = stimulus.edge_times(T, 60 * T, start=0.3 * T, gaps=[(10.2 * T, 20.0 * T, 0.25), (30.0 * T, 40.0 * T, 0.5)])
    assert edges[edges < 30 * T][-1] == pytest.approx(29.55 * T)
    assert edges[edges >= 40 * T][0] == pytest.approx(40.05 * T)
    with pytest.raises(ValueError):
        stimulus.edge_times(T, 40 * T, start=5 * T, gaps=[(2 * T, 8 * T, 0.5)])


def test_pwl_levels_and_bad_input():
    text = stimulus.pwl([1e-9, 1e-9 + T], 1.2, T / 2 - 50e-12)
    words = text.split()
    assert words[:2] == ["0", "0"]
    assert float(words[5]) == pytest.approx(1.2)
    with pytest.raises(ValueError):
        stimulus.pwl([1e-9, 2e-9], 1.2, T / 2)
    with pytest.raises(ValueError):
        stimulus.edge_times(-T, 10 * T)
    with pytest.raises(ValueError):
        stimulus.edge_times(T, 10 * T, gaps=[(5 * T, 4 * T, 0)])
