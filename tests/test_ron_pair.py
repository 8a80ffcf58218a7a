"""The switch pair's Ron bench (benches/switch_pair/ron_pair.sp) against second simulations.

- Sense: a stand-in pair whose switches differ by a known width reads the expected mismatch,
  with the narrower switch in either place, and an equal pair reads none.
- Size: on the extracted layout (wire resistance included) each switch's Ron lies at or above
  the bare kit devices of the same size (the schematic) and within 25 % of them, which catches a
  factor of 2, an off switch measured as on, and a switch measured twice.
"""
from __future__ import annotations

from pathlib import Path

import pytest

import deckrun
from deckrun import run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "switch_pair" / "ron_pair.sp"
PAIRS = ("switch_pair_min", "switch_pair_typ", "switch_pair_max")
TAGS = ("min", "typ", "max")


def stand_in(w1: str, w2: str) -> str:
    """switch_pair_min, _typ and _max as two bare kit devices of widths w1 and w2 (ng = 1)."""
    out = []
    for name in PAIRS:
        out += [f".subckt {name} COM OUT1 OUT2 G1 G2 B",
                f"XM1 OUT1 G1 COM B sg13_lv_nmos w={w1} l=0.13u ng=1",
                f"XM2 OUT2 G2 COM B sg13_lv_nmos w={w2} l=0.13u ng=1",
                ".ends"]
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("w1,w2", [("10u", "10.3u"), ("10.3u", "10u")])
def test_mismatch_reads_a_known_width_difference_in_both_orders(tmp_path, w1, w2):
    f = run(DECK, stand_in(w1, w2), tmp_path)
    # Ron goes as 1/W in the linear region: 3 % of width is close to 3 % of Ron.
    narrow_is_1 = w1 == "10u"
    for tag in TAGS:
        assert 2.4 < f[f"mismatch_{tag}_pct"] < 3.6
        assert (f[f"ron1_{tag}_ohm"] > f[f"ron2_{tag}_ohm"]) == narrow_is_1


def test_equal_switches_read_no_mismatch(tmp_path):
    f = run(DECK, stand_in("10u", "10u"), tmp_path)
    assert f["mismatch_min_pct"] < 0.01
    assert 50 < f["ron1_min_ohm"] < 200  # a 10 um sg13_lv_nmos at Vgs = 1.2 V: some tens of ohm


def test_missing_cell_fails(tmp_path):
    from deckrun import DeckError
    with pytest.raises(DeckError):
        run(DECK, ".subckt other A\n.ends\n", tmp_path)


@pytest.fixture(scope="module")
def netlists():
    return deckrun.netlists(PAIRS)


def test_extracted_ron_lies_just_above_the_bare_devices(tmp_path, netlists):
    bare, ext = netlists
    b = run(DECK, bare, tmp_path / "bare")
    e = run(DECK, ext, tmp_path / "extracted")
    for tag in TAGS:
        for key in (f"ron1_{tag}_ohm", f"ron2_{tag}_ohm"):
            assert b[key] <= e[key] <= 1.25 * b[key], (key, b[key], e[key])
        # The bare devices are equal, so the schematic reads no mismatch; the layout's stays in limit.
        assert b[f"mismatch_{tag}_pct"] < 0.01
        assert e[f"mismatch_{tag}_pct"] < 1


@pytest.mark.parametrize("corner,plan_ohm", [
    ({"process": "tt", "vdd": 1.2, "temp": 27}, 33.0),
    ({"process": "ss", "vdd": 1.08, "temp": 85}, 46.2),
])
def test_bare_20um_switch_against_the_plans_figure(tmp_path, netlists, corner, plan_ohm):
    """The buswell architecture, section 2 and 3, and the design review, finding R2: a bare 20 um
    switch, gate at vdd, source at 0 V, read 33 ohm at tt and 46.2 ohm at ss, 1.08 V, 85 C."""
    bare, _ = netlists
    f = run(DECK, bare, tmp_path, **corner)
    for key in ("ron1_typ_ohm", "ron2_typ_ohm"):
        assert f[key] == pytest.approx(plan_ohm, rel=0.08), (key, f[key])
