import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "tests" / "model"


def simulate(folder, deck, osdi):
    shutil.copy(DECKS / deck, folder)
    (Path(folder) / osdi).unlink(missing_ok=True)
    (Path(folder) / osdi).symlink_to(ROOT / "build" / "model" / osdi)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed\n{log[-3000:]}")
    return log


def value(log, name):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise RuntimeError(f"no {name} in the log")
    return float(match.group(1))


def printed(path):
    words = Path(path).read_text().replace("=", " ").split()
    return {words[index]: float(words[index + 1]) for index in range(0, len(words) - 1, 2)}


@pytest.fixture(scope="module")
def built():
    subprocess.run(["make", "-f", "model/model.mk", "model-osdi"], cwd=ROOT, check=True)


def logistic(volts, half, soft):
    return (1 + np.exp(-half / soft)) / (1 + np.exp((volts - half) / soft))


def test_pump_currents_hold_and_charge(built, tmp_path):
    log = simulate(tmp_path, "pump_tb.sp", "pump.osdi")
    held = printed(tmp_path / "pump_op0.txt")
    # the pump's current into vp enters the holding source at its positive node
    assert held["i(vpa)"] == pytest.approx(200e-6, rel=1e-6)
    assert -held["i(vna)"] == pytest.approx(200e-6, rel=1e-6)
    assert held["i(vpb)"] == pytest.approx(0, abs=1e-12)
    assert held["i(vnb)"] == pytest.approx(0, abs=1e-12)
    # dn pushes vn up against its own compliance at vn - vp = 0.5 V
    assert held["i(vnc)"] == pytest.approx(180e-6 * logistic(0.5, 0.5, 0.08), rel=1e-6)
    assert -held["i(vpc)"] == pytest.approx(180e-6 * logistic(0.5, 0.5, 0.08), rel=1e-6)
    clamped = printed(tmp_path / "pump_op1.txt")
    assert clamped["i(vpa)"] == pytest.approx(200e-6 * logistic(0.6, 0.6, 0.05), rel=1e-6)
    for lead, name in ((10e-12, "q10"), (60e-12, "q60")):
        charge = 200e-6 * (lead + 0.5 * 20e-12 * (1 - np.exp(-lead / 20e-12)))
        measured = value(log, name) - (value(log, "q10") if name == "q60" else 0)
        assert measured == pytest.approx(charge, rel=0.05), name


def test_vco_band_follows_the_bank(built, tmp_path):
    log = simulate(tmp_path, "vco_band_tb.sp", "vco_band.osdi")
    f0, slope = 5.0e9, -3.6e-22
    expected = {"a": f0, "b": 1 / np.sqrt(1 / f0 ** 2 + slope * 3)}
    assert expected["b"] - f0 > 40e6
    for name, frequency in expected.items():
        assert value(log, f"ferr{name}") * 1e6 == pytest.approx(frequency - 5e9, abs=100)
        period = (value(log, f"f{name}2") - value(log, f"f{name}1")) / 50
        assert 32 / period == pytest.approx(frequency, rel=2e-6)


def test_missing_model_fails(tmp_path):
    shutil.copy(DECKS / "pump_tb.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "pump_tb.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE)
