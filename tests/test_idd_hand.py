# ==================================================================================================
# test_idd_hand.py
# Supply current of the LO bench against C V f
# ==================================================================================================
from __future__ import annotations

import re
from pathlib import Path

import pytest

from deckrun import run

DECK    = Path(__file__).parent / "cases" / "lo_buffer" / "idd_inverter.sp"
CORNERS = {"tt":     dict(process="tt", vdd=1.2,  temp=27),
           "ff_hot": dict(process="ff", vdd=1.32, temp=85)}
F_LO    = 433e6
BOUND   = 0.05
SWING   = 0.005

# cmim_core in the kit's capacitors_mod.lib, per um2 and per um of edge
C_AREA  = 1.5e-15
C_EDGE  = 40e-18


def within(value: float, target: float) -> bool:
    return abs(value / target - 1) <= BOUND


def size(name: str) -> float:
    found = re.findall(rf"(?m)^\.param {name}\s*=\s*(\S+)u\s*$", DECK.read_text())
    assert len(found) == 1
    return float(found[0])


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """One ngspice run per corner on first use."""
    runs = {}

    def get(corner: str) -> dict[str, float]:
        if corner not in runs:
            runs[corner] = run(DECK, "* no cells\n", tmp_path_factory.mktemp(corner), **CORNERS[corner])
        return runs[corner]

    return get


# Hand figure --------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_load_is_the_kit_capacitance(figures, corner):
    w, l = size("wload"), size("lload")
    assert figures(corner)["c_load_ff"] == pytest.approx(1e15 * (C_AREA * w * l + C_EDGE * 2 * (w + l)),
                                                         rel=1e-3)


@pytest.mark.parametrize("corner", CORNERS)
def test_hand_figure_is_c_v_f(figures, corner):
    found = figures(corner)
    vdd = CORNERS[corner]["vdd"]
    assert found["idd_cvf_ua"] == pytest.approx(1e-9 * found["c_load_ff"] * vdd * F_LO, rel=1e-5)


# Supply current -----------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_output_reaches_the_rails(figures, corner):
    found = figures(corner)
    vdd = CORNERS[corner]["vdd"]
    assert found["out_high_v"] >= (1 - SWING) * vdd
    assert found["out_low_v"] <= SWING * vdd


@pytest.mark.parametrize("corner", CORNERS)
def test_idd_is_c_v_f(figures, corner):
    found = figures(corner)
    idd, cvf = found["idd_typ_ua"], found["idd_cvf_ua"]
    assert within(idd, cvf), f"idd {idd:.1f} uA against C V f {cvf:.1f} uA"
    assert not within(idd, 2 * cvf)
    assert not within(idd, cvf / 2)


# A plain mean over ngspice's own time points reads high, because the points crowd on the edges
# where the current flows. At the deck's 5 ps maximum step it reads about 1 % high at tt and 4 %
# at ff_hot, both inside the bound, so only its sense is checked.
@pytest.mark.parametrize("corner", CORNERS)
def test_plain_mean_reads_high(figures, corner):
    found = figures(corner)
    assert found["idd_mean_ua"] > found["idd_typ_ua"]
