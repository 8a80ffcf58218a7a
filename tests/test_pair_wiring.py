# ==================================================================================================
# test_pair_wiring.py
# The pair's wiring count against hand figures and extraction
# ==================================================================================================
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

import deckrun
from buswell.primitives.switch_pair import SwitchPair, switch_pair
from buswell.sizing.twopath import SizingError
from buswell.sizing.wiring import HIGH, LOW, NOMINAL, _drawn, cell_wiring, pair_wiring, resistances
from buswell.tech import CIF, EXTRACT, TechError, load

ROOT         = Path(__file__).resolve().parents[1]
DECK         = ROOT / "benches" / "switch_pair" / "ron_pair.sp"
PAIRS        = ("switch_pair_min", "switch_pair_typ", "switch_pair_max", "switch_pair_mixer")
TYP          = "switch_pair_typ"
# the diffusion contact's line in the high-end variant of Magic's extraction table
HIGH_CONTACT = " contact alldiffcont   22000\n"


def typical():
    return switch_pair(SwitchPair(), name=TYP)


def remove_cuts(cell, layer: str, centres) -> None:
    number, datatype = cell.tech.layer(layer)
    wanted = {(round(x, 6), round(y, 6)) for x, y in centres}
    doomed = []
    for polygon in cell.gds.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == (number, datatype) and \
                (round((x0 + x1) / 2, 6), round((y0 + y1) / 2, 6)) in wanted:
            doomed.append(polygon)
    assert len(doomed) == len(wanted)
    cell.gds.remove(*doomed)


# Hand figures -------------------------------------------------------------------------------------
# switch_pair_typ at hrhc, with 22 ohm a contact, 20 ohm a Via1 or Via2 and 0.103 ohm a square of
# Metal2 and Metal3. Every strip holds 28 contacts and 24 Via1, and every COM pad 24 Via2.
#
#   switch A, COM strips 1 3 8 10     22 / 112 + 20 / 96 + 20 / 96                  0.6131 ohm
#             OUT1 strips 2 9         22 / 56 + 20 / 48                             0.8095 ohm
#   riser of strip 2 (and 9)          (7.92 - 3.30) / 0.66 / 3                      2.3333 sq
#                                     (8.305 - 7.92) / 0.66                         0.5833 sq
#                                     (10.22 - 8.305) / 1.56                        1.2276 sq
#                                     4.1442 sq, two risers at half the current     2.0721 sq
#   OUT1 bus, 1 um wide               risers 3.15 um either side of the label,
#                                     2 x 0.5^2 x 3.15                              1.5750 sq
#   COM plate, 4.91 um high           label at 6.30, strips at 2.25 4.05 8.55 10.35,
#                                     2 x (0.5^2 x 2.25 + 0.25^2 x 1.80) / 4.91     0.2749 sq
#   A: 0.6131 + 0.8095 + 0.103 x (2.0721 + 1.5750 + 0.2749)                         1.8266 ohm
#
#   switch B differs in its buses alone
#   OUT2 bus                          risers 1.35 um either side, 2 x 0.5^2 x 1.35  0.6750 sq
#   COM plate                         strips at 4.05 5.85 6.75 8.55,
#                                     2 x (0.5^2 x 0.45 + 0.25^2 x 1.80) / 4.91     0.0917 sq
#   B: 0.6131 + 0.8095 + 0.103 x (2.0721 + 0.6750 + 0.0917)                         1.7150 ohm
HAND = {
    "A": {("Cont", "source"): 112, ("Via1", "source"): 96, ("Via2", "source"): 96,
          ("Cont", "drain"): 56, ("Via1", "drain"): 48,
          ("Metal2", "riser"): 2.0721, ("Metal2", "bus"): 1.5750, ("Metal3", "bus"): 0.2749},
    "B": {("Cont", "source"): 112, ("Via1", "source"): 96, ("Via2", "source"): 96,
          ("Cont", "drain"): 56, ("Via1", "drain"): 48,
          ("Metal2", "riser"): 2.0721, ("Metal2", "bus"): 0.6750, ("Metal3", "bus"): 0.0917},
}
HAND_OHM = {"A": 1.8266, "B": 1.7150}


def test_kit_values_of_the_hand_figures():
    assert resistances(load(), HIGH) == pytest.approx(
        {"Cont": 22.0, "Via1": 20.0, "Via2": 20.0, "Metal2": 0.103, "Metal3": 0.103})


@pytest.mark.parametrize("switch", ["A", "B"])
def test_hand_figures_of_the_typical_pair(switch):
    wiring = pair_wiring(SwitchPair(), HIGH)
    found = getattr(wiring, switch.lower())
    assert found.fingers == 4
    assert {(term.layer, term.where): term.amount for term in found.terms} == pytest.approx(HAND[switch], abs=1e-4)
    assert found.ohm == pytest.approx(HAND_OHM[switch], abs=1e-4)


# Against the extracted typical pair ---------------------------------------------------------------
@pytest.fixture(scope="module")
def extracted_wiring(tmp_path_factory):
    """Ron(extracted) - Ron(schematic) of switch_pair_typ at tt, from ron_pair.sp. The deck places
    all three sizes, so the other two come from their committed views in both runs."""
    _, extracted = deckrun.netlists((TYP,))
    views = {cell: (ROOT / "views" / f"{cell}.spice").read_text() for cell in PAIRS}
    folder = tmp_path_factory.mktemp("ron_pair")
    bare = deckrun.run(DECK, "".join(views.values()), folder / "bare")
    layout = deckrun.run(DECK, "".join(extracted if cell == TYP else views[cell] for cell in PAIRS),
                         folder / "extracted")
    return {switch: layout[f"ron{number}_typ_ohm"] - bare[f"ron{number}_typ_ohm"]
            for number, switch in ((1, "A"), (2, "B"))}


@pytest.mark.parametrize("switch", ["A", "B"])
def test_nominal_count_against_the_extracted_typical_pair(extracted_wiring, switch):
    count = getattr(pair_wiring(SwitchPair(), NOMINAL), switch.lower()).ohm
    # The count and the extraction agree within 3 %. 25 % catches a factor of 2 either way and
    # a side of the switch left out.
    assert count == pytest.approx(extracted_wiring[switch], rel=0.25), (count, extracted_wiring)


def test_extraction_and_count_agree_on_the_worse_switch(extracted_wiring):
    assert extracted_wiring["A"] > extracted_wiring["B"] > 0
    assert pair_wiring(SwitchPair(), NOMINAL).worst.switch == "A"


# Sense of the count -------------------------------------------------------------------------------
@pytest.mark.parametrize("fewer,more", [(4, 8), (8, 16)])
def test_more_fingers_give_less_wiring(fewer, more):
    def worst(fingers):
        return pair_wiring(SwitchPair(fingers=fingers, finger_w=5.0)).worst.ohm

    assert worst(more) < worst(fewer)


@pytest.mark.parametrize("narrow,wide", [(4.0, 5.0), (5.0, 6.0)])
def test_wider_fingers_give_less_wiring(narrow, wide):
    before = pair_wiring(SwitchPair(finger_w=narrow))
    after = pair_wiring(SwitchPair(finger_w=wide))
    assert after.a.ohm < before.a.ohm
    assert after.b.ohm < before.b.ohm


def test_both_switches_agree_closely():
    # OUT1's risers sit at the outer pairs, so A has the longer way along its bus.
    wiring = pair_wiring(SwitchPair())
    assert 0 < wiring.a.ohm - wiring.b.ohm < 0.1 * wiring.b.ohm
    for layer, where in HAND["A"]:
        if where != "bus":
            assert wiring.a.term(layer, where).ohm == pytest.approx(wiring.b.term(layer, where).ohm, rel=1e-3)


@pytest.mark.parametrize("out", ["OUT1", "OUT2"])
def test_the_worse_switch_follows_a_strip_short_of_via1(out):
    untouched = pair_wiring(SwitchPair())
    cell = typical()
    strip = next(strip for strip in _drawn(cell).strips if strip.net == out)
    remove_cuts(cell, "Via1", strip.cuts["Via1"][2:])

    # The riser's fed part moves with the two Via1 left at the bottom of the strip, so only the
    # cuts are held to a figure.
    wiring = cell_wiring(cell)
    short, other = (wiring.a, wiring.b) if out == "OUT1" else (wiring.b, wiring.a)
    assert wiring.worst is short
    assert short.term("Via1", "drain").amount == 26
    assert short.term("Via1", "drain").ohm == pytest.approx(20.0 / 26)
    assert short.ohm > getattr(untouched, short.switch.lower()).ohm
    assert other.ohm == pytest.approx(getattr(untouched, other.switch.lower()).ohm, rel=1e-9)


def test_variants_in_order():
    high, nominal, low = (pair_wiring(SwitchPair(), variant) for variant in (HIGH, NOMINAL, LOW))
    for switch in ("a", "b"):
        assert getattr(high, switch).ohm > getattr(nominal, switch).ohm > getattr(low, switch).ohm > 0


# Bad input ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("variant", ["hrxx", "typ", "HRHC", "hrhc,lrlc"])
def test_an_unknown_variant_fails(variant):
    with pytest.raises(TechError, match="is not a variant"):
        pair_wiring(SwitchPair(), variant)


def test_a_kit_root_without_the_extraction_table_fails(tmp_path):
    tech = replace(load(), root=tmp_path)
    with pytest.raises(TechError, match="extraction table"):
        pair_wiring(SwitchPair(), HIGH, tech)


def kit_copy(tmp_path, old: str, new: str):
    """The kit's Magic tables under tmp_path, with one line of the high-end variant changed."""
    tech = load()
    for name in (CIF, EXTRACT):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        text = (tech.root / name).read_text()
        if name == EXTRACT:
            assert text.count(old) == 1
            text = text.replace(old, new)
        (tmp_path / name).write_text(text)
    return replace(tech, root=tmp_path)



@pytest.mark.parametrize("new,says", [
    pytest.param(" contact alldiffcont   22x00\n",                               "no number", id="garbled"),
    pytest.param("",                                                           "found none", id="missing"),
    pytest.param(HIGH_CONTACT + " contact alldiffcont   21000\n",           "found 21 22", id="two_values"),
    pytest.param(" contact alldiffcont   0\n",                                  "found 0", id="zero"),
])
def test_a_bad_diffusion_contact_fails(tmp_path, new, says):
    tech = kit_copy(tmp_path, HIGH_CONTACT, new)
    with pytest.raises(TechError, match=says):
        pair_wiring(SwitchPair(), HIGH, tech)


def test_the_poly_contact_is_not_taken_for_the_diffusion_contact(tmp_path):
    tech = kit_copy(tmp_path, HIGH_CONTACT, " contact pc 22000\n")
    with pytest.raises(TechError, match="found none"):
        pair_wiring(SwitchPair(), HIGH, tech)


def test_a_pair_without_via2_fails():
    cell = typical()
    centres = [centre for strip in _drawn(cell).strips for centre in strip.cuts["Via2"]]
    remove_cuts(cell, "Via2", centres)
    with pytest.raises(SizingError, match="no Via2"):
        cell_wiring(cell)


def test_a_via1_off_the_strips_fails():
    cell = typical()
    strip = _drawn(cell).strips[2]
    number, datatype = cell.tech.layer("Via1")
    x, y, half = strip.metal1.cx, strip.metal1.y1 + 1.0, cell.tech.rule("V1_a") / 2
    cell.gds.add(gdstk.rectangle((x - half, y - half), (x + half, y + half), layer=number, datatype=datatype))
    with pytest.raises(SizingError, match="off the strips"):
        cell_wiring(cell)


@pytest.mark.parametrize("pattern,says", [
    pytest.param(None,         "no finger pattern", id="missing"),
    pytest.param("DAABBCBBAA", "11 gates",          id="short"),
    pytest.param("DAABBCBBAAA", "off the COM pads", id="garbled"),
])
def test_a_wrong_finger_pattern_fails(pattern, says):
    cell = typical()
    cell.extra = {} if pattern is None else {"pattern": pattern}
    with pytest.raises(SizingError, match=says):
        cell_wiring(cell)
