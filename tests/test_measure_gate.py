import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure_gate  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 200e-12


def square(edges, stop, step=1e-12, ramp=20e-12, swing=0.3):
    """Trapezoid starting low that toggles at each edge time; crossings sit at the edge times."""
    times, values = [], []
    count = int(round(stop / step))
    for i in range(count + 1):
        t = i * step
        level = -swing
        for edge in edges:
            fraction = min(max((t - edge) / ramp + 0.5, 0.0), 1.0)
            level = level + (-2.0 * level) * fraction if fraction else level
        times.append(t)
        values.append(level)
    return times, values


def clock(first, count, high=100e-12, period=PERIOD):
    edges = []
    for n in range(count):
        edges += [first + n * period, first + n * period + high]
    return edges


def write(path, times, values):
    lines = [" time vdiff isupply"] + [f" {t:.10e} {v:.10e} 1e-3" for t, v in zip(times, values)]
    path.write_text("\n".join(lines) + "\n")


def test_crossing_times_and_directions():
    times, values = square([300e-12, 420e-12], 1e-9)
    found = measure_gate.crossings(times, values)
    assert [direction for _, direction in found] == [1, -1]
    assert found[0][0] == pytest.approx(300e-12, abs=0.2e-12)
    assert found[1][0] == pytest.approx(420e-12, abs=0.2e-12)


def test_narrow_high_pulse_first():
    edges = [300e-12, 340e-12] + clock(500e-12, 5)
    times, values = square(edges, 2e-9)
    share, pulse = measure_gate.narrowest_pulse(times, values, PERIOD)
    assert share == pytest.approx(20.0, abs=0.2)
    assert pulse[2] == 1
    assert pulse[0] == pytest.approx(300e-12, abs=0.2e-12)


def test_narrow_low_pulse_last():
    edges = clock(300e-12, 5) + [1230e-12, 1400e-12]
    times, values = square(edges, 2e-9)
    share, pulse = measure_gate.narrowest_pulse(times, values, PERIOD)
    assert share == pytest.approx(15.0, abs=0.2)
    assert pulse[2] == -1
    assert pulse[0] == pytest.approx(1200e-12, abs=0.2e-12)


def test_unequal_pulses_in_both_orders():
    wide_then_narrow = [300e-12, 390e-12, 500e-12, 560e-12, 700e-12, 800e-12]
    narrow_then_wide = [300e-12, 360e-12, 500e-12, 590e-12, 700e-12, 800e-12]
    for edges, begin in ((wide_then_narrow, 500e-12), (narrow_then_wide, 300e-12)):
        times, values = square(edges, 1.2e-9)
        share, pulse = measure_gate.narrowest_pulse(times, values, PERIOD)
        assert share == pytest.approx(30.0, abs=0.2)
        assert pulse[0] == pytest.approx(begin, abs=0.2e-12)


def test_static_level_is_not_a_pulse():
    times, values = square([300e-12], 1e-9)
    with pytest.raises(ValueError):
        measure_gate.narrowest_pulse(times, values, PERIOD)


def test_start_drops_early_glitch():
    edges = [100e-12, 110e-12] + clock(500e-12, 4)
    times, values = square(edges, 2e-9)
    assert measure_gate.narrowest_pulse(times, values, PERIOD, start=0.2e-9)[0] == pytest.approx(50.0, abs=0.2)
    assert measure_gate.narrowest_pulse(times, values, PERIOD)[0] == pytest.approx(5.0, abs=0.2)


def test_duty_of_a_skewed_clock():
    times, values = square(clock(300e-12, 8, high=80e-12), 2e-9)
    duty, periods = measure_gate.duty_cycle(times, values, 0.2e-9, 2e-9)
    assert duty == pytest.approx(40.0, abs=0.1)
    assert periods == 7


def test_duty_of_the_complement():
    times, values = square(clock(300e-12, 8, high=80e-12), 2e-9)
    duty, _ = measure_gate.duty_cycle(times, [-v for v in values], 0.2e-9, 2e-9)
    assert duty == pytest.approx(60.0, abs=0.1)


def test_duty_needs_two_periods():
    times, values = square(clock(300e-12, 1), 1e-9)
    with pytest.raises(ValueError):
        measure_gate.duty_cycle(times, values, 0.0, 1e-9)


def test_load_trace_round_trip(tmp_path):
    times, values = square(clock(300e-12, 3), 1e-9)
    path = tmp_path / "trace.txt"
    write(path, times, values)
    loaded_times, loaded_values = measure_gate.load_trace(path)
    assert loaded_times == pytest.approx(times)
    assert loaded_values == pytest.approx(values)


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        measure_gate.load_trace(CASES / "gate_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        measure_gate.load_trace(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(" time vout\n 0 0.1\n 1e-12 0.2\n")
    with pytest.raises(ValueError):
        measure_gate.load_trace(path)


def test_time_must_increase(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(" time vdiff\n 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n")
    with pytest.raises(ValueError):
        measure_gate.load_trace(path)


def test_command_reports_worst_file(tmp_path, capsys):
    good = tmp_path / "good.txt"
    bad = tmp_path / "bad.txt"
    write(good, *square(clock(300e-12, 5), 1.5e-9))
    write(bad, *square([300e-12, 350e-12] + clock(500e-12, 4), 1.5e-9))
    measure_gate.main(["--start", "0.1e-9", "--expect", "2", str(good), str(bad)])
    out = capsys.readouterr().out
    assert "gate.min_pulse_pct = 25.000" in out
    assert "bad.txt" in out
    measure_gate.main(["--start", "0.1e-9", str(bad), str(good)])
    assert "gate.min_pulse_pct = 25.000" in capsys.readouterr().out


def test_command_fails_on_missing_step(tmp_path):
    good = tmp_path / "good.txt"
    write(good, *square(clock(300e-12, 5), 1.5e-9))
    with pytest.raises(SystemExit):
        measure_gate.main(["--expect", "2", str(good)])


def test_command_fails_when_gate_never_switches(tmp_path):
    flat = tmp_path / "flat.txt"
    write(flat, *square([], 1e-9))
    with pytest.raises(SystemExit):
        measure_gate.main([str(flat)])
