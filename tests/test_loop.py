import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
import loopmeasure as lm  # noqa: E402
import ngrun  # noqa: E402
import stimulus  # noqa: E402

FIT = dict(f0=5.0e9, kdac=47e6, kdac2=0.0, kvp=88e6, kcm=0.0, vdac0=0.72, vcm0=0.79, band=19, code=270,
           dac_zero=0.35, dac_lsb=0.73e-3)
SETUP = SimpleNamespace(header="header.spice", netlist="netlist.spice", vdd=1.2,
                        logic_short=Path("pacholt_cosim_short_wait.so"))


def control(deck):
    lines = deck.splitlines()
    return lines[lines.index(".control"):]


def test_settling_and_steps_decks_set_their_trtol_before_the_run():
    settle = control(loop.settling_deck(SETUP, FIT, loop.settling_writes(FIT, 300), 1e-9))
    steps = control(loop.steps_deck(SETUP, FIT, loop.Steps(loop.steps_writes(FIT))))
    assert settle.index(f"set xtrtol={loop.SETTLE_TRTOL}") < settle.index("run")
    assert steps.index(f"set xtrtol={loop.STEPS_TRTOL}") < steps.index("run")
    assert (loop.SETTLE_TRTOL, loop.STEPS_TRTOL) == (3, 1)


def test_trtol_check_reads_the_override():
    loop.check_trtol("Override trtol to 3 for xspice 'A' devices\n", "run", 3)
    for text in ("Reducing trtol to 1 for xspice 'A' devices\n", "Override trtol to 30 for xspice 'A' devices\n",
                 "Override trtol to 1 for xspice 'A' devices\n", ""):
        with pytest.raises(ngrun.SimulationError):
            loop.check_trtol(text, "run", 3)


# an oscillator fit at tt
STEPS_FIT = dict(band=19, code=270, f0=5.0086e9, kdac=46.8e6, kdac2=-11.4e6, vdac0=0.72189, dac_zero=0.34844,
             dac_lsb=0.72919e-3)
PERIOD = loop.T_REF


def test_frequency_step_edge_starts_the_first_short_period():
    schedule = loop.Steps(loop.steps_writes(STEPS_FIT))
    edges = loop.steps_edges(STEPS_FIT, schedule)
    periods = np.diff(edges)
    short = PERIOD / (1 + stimulus.FREQUENCY_STEP_PPM * 1e-6)
    # the pfd's internal edges come later than the source's
    for delay in (0.0, 0.4e-9, 3e-9):
        at = int(np.searchsorted(edges + delay, loop.frequency_step_edge(STEPS_FIT, schedule)))
        assert periods[at] == pytest.approx(short, rel=1e-9)
        assert periods[at - 1] == pytest.approx(PERIOD, rel=1e-9)
    # the phase and full-period steps put it a period and a phase step past schedule.frequency
    assert edges[at] > schedule.frequency + FULL_STEP_AND_PHASE - PERIOD
    # and the run still holds the compared cycles after it
    cycles = int(stimulus.STEP_WINDOW * loop.F_REF) - 1
    assert np.count_nonzero(edges > loop.frequency_step_edge(STEPS_FIT, schedule)) >= cycles + 1


FULL_STEP_AND_PHASE = loop.FULL_STEP + stimulus.PHASE_STEP


def test_frequency_step_edge_needs_a_step(monkeypatch):
    schedule = loop.Steps(loop.steps_writes(STEPS_FIT))
    monkeypatch.setattr(stimulus, "FREQUENCY_STEP_PPM", 0.0)
    with pytest.raises(lm.MeasureError):
        loop.frequency_step_edge(STEPS_FIT, schedule)


def response(step_error=-100e-12, wander=0.0, cycles=120, at=50):
    ref = 1e-9 + np.arange(cycles) * PERIOD
    div = ref.copy()
    div[at - 16:at] += wander * (-1.0) ** np.arange(16)
    div[at:] += step_error * np.exp(-np.arange(cycles - at) / 10.0)
    return dict(ref_edges=ref, div_edges=div, step_time=ref[at] - 1e-12)


def steps(**change):
    out = {kind: response(**change) for kind in ("phase", "full_period")}
    ref = 1e-9 + np.arange(120) * PERIOD
    div = ref.copy()
    div[51:] = ref[50] + np.cumsum(np.full(69, PERIOD / (1 + 200e-6)))
    out["frequency"] = dict(ref_edges=ref, div_edges=div, step_time=ref[50] - 1e-12)
    return out


def test_step_comparison_known_answer():
    hybrid, model = steps(), steps(step_error=-90e-12)
    found = loop.step_comparison(hybrid, model)
    assert found["phase"] == pytest.approx(10.0, rel=1e-6)
    assert found["frequency"] == pytest.approx(0.0, abs=1e-6)
    assert loop.step_comparison(model, hybrid)["phase"] == pytest.approx(10.0, rel=1e-6)


def test_step_comparison_needs_settled_runs_in_both_orders():
    settled, drifting = steps(), steps(wander=3 * loop.STEP_SETTLED)
    with pytest.raises(lm.MeasureError):
        loop.step_comparison(settled, drifting)
    with pytest.raises(lm.MeasureError):
        loop.step_comparison(drifting, settled)
    assert loop.step_comparison(settled, steps(wander=0.5 * loop.STEP_SETTLED))["phase"] < 1
