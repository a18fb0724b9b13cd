import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ngrun  # noqa: E402

# stands for ngspice: burns the CPU seconds the deck asks for, or sleeps, then prints the deck's text
FAKE = """#!{python}
import sys, time
words = open(sys.argv[2]).read().split()
if words[0] == "burn":
    while time.process_time() < float(words[1]):
        pass
elif words[0] == "sleep":
    time.sleep(float(words[1]))
print(" ".join(words[2:]))
sys.exit(int(words[2]) if words[2:] and words[2].isdigit() else 0)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE.format(python=sys.executable))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return tmp_path / "runs"


def test_each_run_counts_its_own_cpu_beside_another(fake_ngspice):
    amounts = {"short": 0.4, "long": 1.2}
    with ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(ngrun.run, f"burn {seconds}", fake_ngspice, name) for name, seconds in amounts.items()}
        cpu = {name: job.result()[1] for name, job in jobs.items()}
    for name, seconds in amounts.items():
        assert cpu[name] == pytest.approx(seconds, abs=0.15)
    times = ngrun.recorded(fake_ngspice)
    assert set(times) == set(amounts)
    for name, seconds in amounts.items():
        assert times[name][0] == pytest.approx(seconds, abs=0.15)
        assert times[name][1] >= times[name][0] - 0.05


def test_a_sleeping_run_counts_its_wall_but_little_cpu(fake_ngspice):
    _, cpu = ngrun.run("sleep 0.6", fake_ngspice, "idle")
    cpu_recorded, wall = ngrun.recorded(fake_ngspice)["idle"]
    assert cpu < 0.3 and cpu_recorded == pytest.approx(cpu, abs=1e-3)
    assert 0.55 < wall < 3


def test_a_run_past_its_minutes_raises(fake_ngspice):
    with pytest.raises(ngrun.SimulationError, match="ran past"):
        ngrun.run("sleep 20", fake_ngspice, "stuck", minutes=0.01)


def test_an_exit_code_or_an_error_line_raises(fake_ngspice):
    with pytest.raises(ngrun.SimulationError, match="exited with 3"):
        ngrun.run("sleep 0 3", fake_ngspice, "failed")
    with pytest.raises(ngrun.SimulationError, match="reported"):
        ngrun.run("sleep 0 timestep too small", fake_ngspice, "stopped")


def test_a_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(ngrun.SimulationError, match="did not start"):
        ngrun.run("burn 0", tmp_path / "runs", "missing")


def test_a_missing_or_garbled_times_file_raises(tmp_path):
    with pytest.raises(ngrun.SimulationError):
        ngrun.recorded(tmp_path)
    (tmp_path / ngrun.TIMES).write_text("lock 12.5 6.1\nrelock twelve 4\n")
    with pytest.raises(ngrun.SimulationError):
        ngrun.recorded(tmp_path)
    (tmp_path / ngrun.TIMES).write_text("lock 12.5 6.1 7\n")
    with pytest.raises(ngrun.SimulationError):
        ngrun.recorded(tmp_path)
