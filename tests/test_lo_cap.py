# ==================================================================================================
# test_lo_cap.py
# The LO routes' capacitance bench against stand-ins
# ==================================================================================================
from __future__ import annotations

import itertools
import re
from pathlib import Path

import pytest

from deckrun import DeckError, run

from buswell import catalog

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "lo_route" / "lo_cap.sp"
PINS  = {"lo_route_min": "LO LOB", "lo_route_max": "LO LOB VSS"}
TAGS  = {"lo_route_min": "min", "lo_route_max": "max"}


def stand_in(capacitors: dict[str, dict[tuple[str, str], float]]) -> str:
    """Each route as plain capacitors in fF between two nodes, where 0 is the global ground."""
    lines = []
    for cell, pins in PINS.items():
        lines.append(f".subckt {cell} {pins}")
        for k, ((a, b), value) in enumerate(capacitors[cell].items()):
            lines.append(f"C{k} {a} {b} {value:.6g}f")
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def expected(capacitors: dict[tuple[str, str], float], length: float) -> dict[str, float]:
    """The bench's figures of one route, without the size in their names. Every node other than
    the driven lane stands at AC ground, so a lane's total counts each capacitor it touches."""
    def total(node):
        return sum(value for pins, value in capacitors.items() if node in pins)

    lo, lob = total("LO"), total("LOB")
    return {"c_lo":     lo,
            "c_lob":    lob,
            "c_lo_lob": sum(value for pins, value in capacitors.items() if set(pins) == {"LO", "LOB"}),
            "balance":  200 * abs(lo - lob) / (lo + lob),
            "c_per_um": (lo + lob) / (2 * length)}


def figure(tag: str, name: str) -> str:
    return f"{name}_{tag}_pct" if name == "balance" else f"{name}_{tag}_ff"


def length(cell: str) -> float:
    return catalog.cells()[cell][1].length


# Known stand-ins ----------------------------------------------------------------------------------
# Every figure has a value of its own, and none is twice another, so that a swapped node or a lost
# factor of 2 shows. The two routes are scaled apart for the same reason. The capacitor from VSS
# to ground sits across the shield's 0 V source and must not count.
MIN = {("LO", "0"): 0.47, ("LOB", "0"): 0.61, ("LO", "LOB"): 2.3}
MAX = {("LO", "VSS"): 23.9, ("LOB", "VSS"): 25.7,
       ("LO", "0"):   12.1, ("LOB", "0"):   13.3,
       ("LO", "LOB"): 1.37, ("VSS", "0"):   44.0}
SCALES = {"lo_route_min": 1.0, "lo_route_max": 1.3}


def known(order: str) -> dict[str, dict[tuple[str, str], float]]:
    """The stand-ins with LOB's own capacitors larger (as written) or LO's (swapped)."""
    routes = {}
    for cell, capacitors in (("lo_route_min", MIN), ("lo_route_max", MAX)):
        swap = {"LO": "LOB", "LOB": "LO"} if order == "lo_larger" else {}
        routes[cell] = {tuple(swap.get(pin, pin) for pin in pins): value * SCALES[cell]
                        for pins, value in capacitors.items()}
    return routes


def test_no_figure_is_equal_to_or_twice_another():
    values = [value for cell, capacitors in known("lob_larger").items()
              for value in expected(capacitors, length(cell)).values()]
    for first, second in itertools.permutations(values, 2):
        assert abs(first / second - 1) > 1e-2 and abs(first / second - 2) > 1e-2


@pytest.mark.parametrize("order", ["lob_larger", "lo_larger"])
def test_known_capacitors_read_back(tmp_path, order):
    routes = known(order)
    figures = run(DECK, stand_in(routes), tmp_path)
    for cell, capacitors in routes.items():
        hand = expected(capacitors, length(cell))
        for name, value in hand.items():
            assert figures[figure(TAGS[cell], name)] == pytest.approx(value, rel=1e-3), (cell, name)
        assert (figures[f"c_lo_{TAGS[cell]}_ff"] > figures[f"c_lob_{TAGS[cell]}_ff"]) == (order == "lo_larger")


# Sense of the figures -----------------------------------------------------------------------------
DRIVES = re.findall(r"(?m)^(V\S+)\s+\S+\s+0\s+dc 0 ac 1$", DECK.read_text())


def test_every_driven_lane_is_found():
    assert len(DRIVES) == 2 * len(PINS)


@pytest.mark.parametrize("cell,pins,name", [
    ("lo_route_min", ("LO", "LOB"), "c_lo_lob_min_ff"),
    ("lo_route_min", ("LO", "0"),   "c_lo_min_ff"),
    ("lo_route_max", ("LOB", "VSS"), "c_lob_max_ff"),
    ("lo_route_max", ("LO", "LOB"), "c_lo_lob_max_ff"),
])
def test_a_negative_capacitance_fails(tmp_path, cell, pins, name):
    """A capacitor of the wrong sign, large enough to turn the figure below zero."""
    routes = known("lob_larger")
    routes[cell] = dict(routes[cell]) | {pins: -100.0}
    with pytest.raises(DeckError, match=f"{name} is negative"):
        run(DECK, stand_in(routes), tmp_path)


@pytest.mark.parametrize("source", DRIVES)
def test_a_reversed_drive_fails(tmp_path, source):
    """One drive at -1 V reads its lane's total negative, as a current taken in the wrong sense
    would."""
    text = re.sub(rf"(?m)^({source}\s.*ac) 1$", r"\1 -1", DECK.read_text())
    deck = tmp_path / "reversed.sp"
    deck.write_text(text)
    with pytest.raises(DeckError, match="is negative"):
        run(deck, stand_in(known("lob_larger")), tmp_path / "run")


# Lengths ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", list(PINS))
def test_the_deck_lengths_are_the_catalog_lengths(cell):
    found = re.findall(rf"(?m)^let length_{TAGS[cell]}\s*=\s*(\S+)\s*$", DECK.read_text())
    assert len(found) == 1
    assert float(found[0]) == length(cell)
