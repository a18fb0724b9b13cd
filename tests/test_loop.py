import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
import ngrun  # noqa: E402

FIT = dict(f0=5.0e9, kdac=47e6, kdac2=0.0, kvp=88e6, kcm=0.0, vdac0=0.72, vcm0=0.79, band=19, code=270)


def hybrid_deck():
    setup = SimpleNamespace(header="header.spice", netlist="netlist.spice", vdd=1.2,
                            logic_short=Path("pacholt_cosim_short_wait.so"))
    return loop.hybrid_deck(setup, FIT, "title", [10e-9, 16.4e-9], loop.steps_writes(FIT), 30e-9, "table.txt")


def test_hybrid_deck_sets_trtol_before_the_run():
    lines = hybrid_deck().splitlines()
    control = lines[lines.index(".control"):]
    assert control.index(f"set xtrtol={loop.TRTOL}") < control.index("run")


def test_trtol_check_reads_the_override():
    loop.check_trtol(f"Override trtol to {loop.TRTOL} for xspice 'A' devices\n", "run")
    for text in ("Reducing trtol to 1 for xspice 'A' devices\n", f"Override trtol to {loop.TRTOL}0 for xspice 'A' devices\n", ""):
        with pytest.raises(ngrun.SimulationError):
            loop.check_trtol(text, "run")
