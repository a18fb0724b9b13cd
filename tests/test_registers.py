import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import registers  # noqa: E402

T = 12.8e-9


def levels(line):
    words = line.split("pwl(")[1].rstrip(")").split()
    return [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]


def level_at(points, time):
    value = 0.0
    for at, level in points:
        if at <= time:
            value = level
    return value


def test_writes_follow_each_other_with_data_ahead_of_the_request():
    writes = [(0, (registers.PRESET_HIGH, 0xA5)), (0, (registers.CONTROL, registers.control(band=19)))]
    lines = registers.sources(writes, 1.2, T, start=2 * T)
    table = {line.split()[1]: levels(line) for line in lines}
    timed = registers.schedule(writes, 2 * T, T)
    assert timed[0][0] == pytest.approx(2 * T)
    assert timed[1][0] == pytest.approx(2 * T + 2 * registers.HALF_CYCLES * T)
    first, second = timed
    assert level_at(table["reg_req"], first[0] + T) == 1.2
    assert level_at(table["reg_req"], first[1] + T) == 0.0
    # data bits of the first write: 0xA5, address 3
    data = sum(int(level_at(table[f"reg_wdata{i}"], first[0] + 1e-12) > 0.6) << i for i in range(8))
    address = sum(int(level_at(table[f"reg_addr{i}"], first[0] + 1e-12) > 0.6) << i for i in range(3))
    assert (address, data) == (3, 0xA5)
    data = sum(int(level_at(table[f"reg_wdata{i}"], second[0] + 1e-12) > 0.6) << i for i in range(8))
    assert data == 0x80 | 19


def test_preset_splits_the_code():
    assert registers.preset(1021) == [(registers.PRESET_HIGH, 255), (registers.PRESET_LOW, 1)]
    assert registers.preset(2) == [(registers.PRESET_HIGH, 0), (registers.PRESET_LOW, 2)]


def test_out_of_range_fails():
    with pytest.raises(ValueError):
        registers.preset(1024)
    with pytest.raises(ValueError):
        registers.control(band=32)
    with pytest.raises(ValueError):
        registers.sources([(0, (8, 0))], 1.2, T, start=T)
    with pytest.raises(ValueError):
        registers.sources([(0, (0, 0))], 1.2, T, start=0)


def test_shorter_requests():
    writes = [(0, (registers.PRESET_HIGH, 0xA5)), (0, (registers.CONTROL, 0x93))]
    timed = registers.schedule(writes, 2 * T, T, high=3, low=2)
    assert [time for rise, fall, _, _ in timed for time in (rise, fall)] == pytest.approx([2 * T, 5 * T, 7 * T, 10 * T])
    table = {line.split()[1]: levels(line) for line in registers.sources(writes, 1.2, T, 2 * T, high=3, low=2)}
    # the first write's data holds a cycle past its request's fall
    data = sum(int(level_at(table[f"reg_wdata{i}"], 6 * T - 1e-12) > 0.6) << i for i in range(8))
    assert data == 0xA5
    for high, low in ((1, 2), (3, 1)):
        with pytest.raises(ValueError):
            registers.schedule(writes, 2 * T, T, high=high, low=low)
