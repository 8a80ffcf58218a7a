# ==================================================================================================
# test_ron_pair.py
# The switch pair's Ron bench against second simulations
# ==================================================================================================
from __future__ import annotations

from pathlib import Path

import pytest

import deckrun
from deckrun import run

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "switch_pair" / "ron_pair.sp"
PAIRS = ("switch_pair_min", "switch_pair_typ", "switch_pair_max", "switch_pair_mixer")
TAGS  = ("min", "typ", "max")


def stand_in(width1: str, width2: str) -> str:
    """switch_pair_min, _typ and _max as two bare kit devices of the given widths (ng = 1)."""
    lines = []
    for name in PAIRS:
        lines += [f".subckt {name} COM OUT1 OUT2 G1 G2 B",
                  f"XM1 OUT1 G1 COM B sg13_lv_nmos w={width1} l=0.13u ng=1",
                  f"XM2 OUT2 G2 COM B sg13_lv_nmos w={width2} l=0.13u ng=1",
                  ".ends"]
    return "\n".join(lines) + "\n"


# Sense of the figures -----------------------------------------------------------------------------
@pytest.mark.parametrize("width1,width2", [("10u", "10.3u"), ("10.3u", "10u")])
def test_mismatch_reads_a_known_width_difference_in_both_orders(tmp_path, width1, width2):
    figures = run(DECK, stand_in(width1, width2), tmp_path)
    # Ron goes as 1/W in the linear region, so 3 % of width is close to 3 % of Ron.
    narrow_is_1 = width1 == "10u"
    for tag in TAGS:
        assert 2.4 < figures[f"mismatch_{tag}_pct"] < 3.6
        assert (figures[f"ron1_{tag}_ohm"] > figures[f"ron2_{tag}_ohm"]) == narrow_is_1

        # the signed figure is R1 - R2 over the mean
        signed = figures[f"mismatch_signed_{tag}_pct"]
        assert signed == pytest.approx(figures[f"mismatch_{tag}_pct"] * (1 if narrow_is_1 else -1), rel=1e-5)


def test_equal_switches_read_no_mismatch(tmp_path):
    figures = run(DECK, stand_in("10u", "10u"), tmp_path)
    assert figures["mismatch_min_pct"] < 0.01
    for tag in TAGS:
        assert abs(figures[f"mismatch_signed_{tag}_pct"]) < 0.01
    # a 10 um sg13_lv_nmos at Vgs = 1.2 V
    assert 50 < figures["ron1_min_ohm"] < 200


# Size against the bare devices --------------------------------------------------------------------
@pytest.fixture(scope="module")
def netlists():
    return deckrun.netlists(PAIRS)


def test_extracted_ron_lies_just_above_the_bare_devices(tmp_path, netlists):
    schematic, extracted = netlists
    bare = run(DECK, schematic, tmp_path / "bare")
    layout = run(DECK, extracted, tmp_path / "extracted")
    for tag in TAGS:
        # Wire resistance only adds to Ron. The 25 % bound catches a factor of 2, an off switch
        # read as on, and a switch read twice.
        for key in (f"ron1_{tag}_ohm", f"ron2_{tag}_ohm"):
            assert bare[key] <= layout[key] <= 1.25 * bare[key], (key, bare[key], layout[key])

        # The schematic's two devices are equal and read no mismatch. The layout's must stay
        # within its limit.
        assert bare[f"mismatch_{tag}_pct"] < 0.01
        assert layout[f"mismatch_{tag}_pct"] < 1


# Bare 20 um switch --------------------------------------------------------------------------------
# The mixer's switch was sized from these figures of a bare 20 um switch with its gate at vdd and
# its source at 0 V.
@pytest.mark.parametrize("corner,expected_ohm", [
    ({"process": "tt", "vdd": 1.2,  "temp": 27}, 33.0),
    ({"process": "ss", "vdd": 1.08, "temp": 85}, 46.2),
])
def test_bare_20um_switch_against_the_sizing_figures(tmp_path, netlists, corner, expected_ohm):
    schematic, _ = netlists
    figures = run(DECK, schematic, tmp_path, **corner)
    for key in ("ron1_typ_ohm", "ron2_typ_ohm"):
        assert figures[key] == pytest.approx(expected_ohm, rel=0.08), (key, figures[key])
