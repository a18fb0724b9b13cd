import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
import ngrun  # noqa: E402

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
