import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure_tuning as mt  # noqa: E402
import settle  # noqa: E402


def tail(offset, constant, stop=40.1e-9, step=4e-12):
    time = np.arange(0, stop, step)
    rate = 5e9 * (1 + offset * np.exp(-time / constant))
    return time, np.sin(2 * np.pi * np.cumsum(rate) * step + 0.3)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
@pytest.mark.parametrize("constant", [4e-9, 6e-9])
def test_settling_of_a_known_tail(offset, constant):
    # the reading spans the 1.2 ns after the settling time, so it lies within 5e-5 from
    # constant * ln(20) less 0.6 ns
    time, wave = tail(offset, constant)
    result = settle.settling(time, wave, 0.0, 40e-9)
    expected = constant * np.log(abs(offset) / 5e-5) - 0.6e-9
    assert result["true"] == pytest.approx(expected, abs=0.5e-9)
    assert result["lookback"] >= result["true"] - 0.2e-9
    assert result["judged"] >= result["lookback"]
    assert result["frequency"] == pytest.approx(5e9, rel=2e-5)


def test_settling_that_never_comes_is_none():
    time, wave = tail(1e-2, 20e-9)
    result = settle.settling(time, wave, 0.0, 40e-9)
    assert result["true"] is None and result["lookback"] is None and result["judged"] is None


def test_settling_of_a_short_or_missing_segment_fails():
    time, wave = tail(1e-3, 4e-9, stop=12e-9)
    with pytest.raises(mt.TuningError):
        settle.settling(time, wave, 0.0, 12e-9)
    with pytest.raises(mt.TuningError):
        settle.settling(time, wave, 0.0, 40e-9)
