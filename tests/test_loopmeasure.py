import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loopmeasure as lm  # noqa: E402

PERIOD = 6.4e-9


def square(time, period, delay=0.0, high=1.2):
    return np.where(((time - delay) / period) % 1.0 < 0.5, high, 0.0)


def test_crossings_rising_and_falling():
    time = np.linspace(0, 3.7e-9, 3701)
    wave = 0.6 + 0.6 * np.sin(2 * np.pi * 1e9 * time)
    rising = lm.crossings(time, wave, 0.6, rising=True)
    falling = lm.crossings(time, wave, 0.6, rising=False)
    assert np.allclose(rising, [1e-9, 2e-9, 3e-9], atol=1e-13)
    assert np.allclose(falling, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], atol=1e-13)


def test_cycle_counts_catch_a_wrong_ratio():
    fast = np.arange(0, 100) * 0.2e-9
    assert lm.cycle_counts(fast, [0.0, 6.4e-9, 12.8e-9]) == [32, 32]
    assert lm.cycle_counts(fast[::2], [0.0, 6.4e-9, 12.8e-9]) == [16, 16]


def test_phase_error_sign():
    ref = np.arange(5) * PERIOD
    assert np.allclose(lm.phase_errors(ref, ref + 50e-12), 50e-12)
    assert np.allclose(lm.phase_errors(ref, ref - 30e-12), -30e-12)


def loop_run(error, cycles, gain, wrong=False, held=0.02):
    """Edges and a control voltage of a loop whose control follows the phase error."""
    ref = 1e-9 + np.arange(cycles + 1) * PERIOD
    div = ref + error
    time = np.linspace(0, cycles * PERIOD + 2e-9, 20001)
    sense = -1 if wrong else 1
    control = held + sense * gain * error * 1e9 * np.ones_like(time)
    return ref, div, time, control


@pytest.mark.parametrize("error", [150e-12, -150e-12])
def test_sign_errors_right_loop(error):
    ref, div, time, control = loop_run(error, 10, 0.3)
    assert lm.sign_errors(ref, div, time, control, 0.02) == 0


@pytest.mark.parametrize("error", [150e-12, -150e-12])
def test_sign_errors_swapped_loop(error):
    ref, div, time, control = loop_run(error, 10, 0.3, wrong=True)
    assert lm.sign_errors(ref, div, time, control, 0.02) == 10


def test_sign_errors_judge_against_the_held_level():
    # a control that sits above zero but below its held level is a negative correction
    ref, div, time, control = loop_run(150e-12, 4, 0.0)
    assert lm.sign_errors(ref, div, time, control - 0.001, 0.02) == 4
    assert lm.sign_errors(ref, div, time, control + 0.001, 0.02) == 0


def test_lock_verdict_settled_and_drifting():
    ref = np.arange(200) * PERIOD
    settled = lm.lock_verdict(ref, ref + 20e-12, PERIOD, 64, 30e-12, 20)
    assert settled["locked"] == 1 and abs(settled["ppm"]) < 1e-6
    drifting = lm.lock_verdict(ref, ref + np.arange(200) * 2e-12, PERIOD, 64, 30e-12, 20)
    assert drifting["locked"] == 0 and drifting["ppm"] == pytest.approx(2e-12 / PERIOD * 1e6, rel=1e-6)


def test_lock_verdict_needs_enough_cycles():
    ref = np.arange(10) * PERIOD
    with pytest.raises(lm.MeasureError):
        lm.lock_verdict(ref, ref, PERIOD, 64, 30e-12, 20)


def test_average_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 10e-3, 20e-3)
    assert lm.average(time, current, 0, 10e-9) == pytest.approx(15e-3, rel=1e-3)
    assert lm.average(time, current, 5e-9, 10e-9) == pytest.approx(20e-3, rel=1e-3)
    with pytest.raises(lm.MeasureError):
        lm.average(time, current, 0, 20e-9)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(div) v(ref)\n 0 0 1.2\n 1e-9 1.2 0\n")
    table = lm.read_table(good, ["v(div)", "v(ref)"])
    assert list(table["v(div)"]) == [0.0, 1.2]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(div)\n 0 0\n 1e-9 nan?\n")
    with pytest.raises(lm.MeasureError):
        lm.read_table(garbled, ["v(div)"])
    with pytest.raises(lm.MeasureError):
        lm.read_table(good, ["v(osc_p)"])
    with pytest.raises(lm.MeasureError):
        lm.read_table(tmp_path / "absent.txt", ["v(div)"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(lm.MeasureError):
        lm.read_table(empty, ["v(div)"])
