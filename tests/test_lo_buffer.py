# ==================================================================================================
# test_lo_buffer.py
# Logic, sizes, mirror symmetry and bench loads of the LO chains
# ==================================================================================================
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import pytest

from buswell import catalog
from buswell.params import ParamError
from buswell.primitives.lo_buffer import (FINGER_MIN, LoBuffer, assign_tracks, inverter_widths,
                                          lo_buffer)
from buswell.sizing.render import read_sizes

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "lo_buffer" / "lo_tran.sp"
SIZES = ROOT / "designs" / "npath_mixer" / "sizes.toml"
CELLS = ("lo_buffer_min", "lo_buffer_typ", "lo_buffer_max")


@pytest.fixture(scope="module")
def built():
    return {name: catalog.build(name) for name in CELLS}


# Switch-level logic -------------------------------------------------------------------------------
def settle(cell, inputs: dict[str, int]) -> dict[str, int]:
    """Static node levels of the cell's transistors for fixed inputs. Each node takes the rail that
    its conducting devices reach. G1 and G2 start low and follow the chains until nothing moves."""
    levels = {"VDD": 1, "VSS": 0, "G1": 0, "G2": 0, **inputs}
    for _ in range(50):
        conducting = []
        for device in cell.devices:
            drain, gate, source, _ = device.nets
            on = levels.get(gate) == (1 if device.model.endswith("nmos") else 0)
            if on:
                conducting.append((drain, source))
        found = {}
        for rail in ("VDD", "VSS"):
            reached, frontier = {rail}, [rail]
            while frontier:
                node = frontier.pop()
                for a, b in conducting:
                    for here, there in ((a, b), (b, a)):
                        if here == node and there not in reached and there not in inputs:
                            reached.add(there)
                            frontier.append(there)
            for node in reached - {rail}:
                if node in found and found[node] != levels[rail]:
                    raise AssertionError(f"{node} is driven to both rails")
                found[node] = levels[rail]
        new = {**levels, **found}
        if new == levels:
            return levels
        levels = new
    raise AssertionError("the chains never settle")


@pytest.mark.parametrize("name", CELLS)
def test_power_down_holds_both_gates_low_for_any_lo(built, name):
    for lop in (0, 1):
        for lon in (0, 1):
            levels = settle(built[name], {"LOP": lop, "LON": lon, "PD": 1})
            assert levels["G1"] == levels["G2"] == 0


@pytest.mark.parametrize("name", CELLS)
def test_each_gate_follows_its_own_lo(built, name):
    assert settle(built[name], {"LOP": 1, "LON": 0, "PD": 0})["G1"] == 1
    assert settle(built[name], {"LOP": 1, "LON": 0, "PD": 0})["G2"] == 0
    assert settle(built[name], {"LOP": 0, "LON": 1, "PD": 0})["G2"] == 1
    assert settle(built[name], {"LOP": 0, "LON": 1, "PD": 0})["G1"] == 0


@pytest.mark.parametrize("name", CELLS)
def test_a_gate_stays_low_while_the_other_is_high(built, name):
    # Both LO inputs high at once: the gate that rose first holds the other down.
    levels = settle(built[name], {"LOP": 1, "LON": 1, "PD": 0, "G2": 1})
    assert levels["G1"] == 0


# Sizes --------------------------------------------------------------------------------------------
def test_inverters_taper_from_the_last_and_keep_the_least_finger():
    assert inverter_widths(LoBuffer(stages=2, taper=3.0, last_w=2.4)) == pytest.approx([0.8, 2.4])
    assert inverter_widths(LoBuffer(stages=2, taper=2.0, last_w=1.5)) == pytest.approx([FINGER_MIN, 1.5])
    assert inverter_widths(LoBuffer(stages=4, taper=3.0, last_w=16.0)) == pytest.approx(
        [FINGER_MIN, 16 / 9, 16 / 3, 16.0])


def test_the_typical_chains_follow_the_block_switch():
    sizes = read_sizes(SIZES)
    _, params = catalog.cells()["lo_buffer_typ"]
    switch = sizes.fingers * sizes.finger_w
    assert params.last_w == pytest.approx(switch / catalog.SWITCH_PER_LAST_W, abs=0.025)
    _, pair = catalog.cells()["switch_pair_mixer"]
    assert (pair.fingers, pair.finger_w, pair.length) == (sizes.fingers, sizes.finger_w, sizes.length)


@pytest.mark.parametrize("field,value", [("stages", 3), ("stages", 6), ("taper", 1.99), ("taper", 3.01),
                                         ("last_w", 1.45), ("last_w", 16.05)])
def test_parameters_out_of_bounds_raise(field, value):
    with pytest.raises(ParamError, match=field):
        LoBuffer(**{field: value})


def test_a_width_off_the_grid_raises():
    with pytest.raises(ParamError, match="grid"):
        lo_buffer(LoBuffer(last_w=2.402))


# Layout -------------------------------------------------------------------------------------------
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "pSD")


@pytest.mark.parametrize("name", CELLS)
def test_the_two_chains_are_mirror_images(built, name):
    cell = built[name]
    tech = cell.tech
    (x0, _), (x1, _) = cell.gds.bounding_box()
    axis = (x0 + x1) / 2
    for layer in DEVICE_LAYERS:
        number, datatype = tech.layer(layer)
        shapes = [p for p in cell.gds.polygons if (p.layer, p.datatype) == (number, datatype)]
        turned = [gdstk.Polygon([(2 * axis - x, y) for x, y in p.points]) for p in shapes]
        odd = gdstk.boolean(shapes, turned, "xor", precision=1e-4)
        assert sum(p.area() for p in odd) < 1e-6, layer


@pytest.mark.parametrize("name", CELLS)
def test_pins_in_one_order(built, name):
    assert built[name].pin_names == ("LOP", "LON", "PD", "G1", "G2", "VDD", "VSS")


# Tracks -------------------------------------------------------------------------------------------
def test_twins_share_a_track_where_they_clear():
    spans = {"a": (0.0, 1.0), "b": (3.0, 4.0), "c": (0.5, 3.5)}
    tracks = assign_tracks(spans, ["a", "c"], 0.2, twins={"a": "b", "b": "a"})
    assert tracks == {"a": 0, "b": 0, "c": 1}


def test_overlapping_twins_take_two_tracks_in_both_orders():
    spans = {"g1": (0.0, 3.0), "g2": (1.0, 4.0)}
    twins = {"g1": "g2", "g2": "g1"}
    assert assign_tracks(spans, ["g1", "g2"], 0.2, twins) == {"g1": 0, "g2": 1}
    assert assign_tracks(spans, ["g2", "g1"], 0.2, twins) == {"g2": 0, "g1": 1}


def test_a_track_keeps_the_metal_space():
    spans = {"a": (0.0, 1.0), "b": (1.2, 2.0), "c": (1.19, 2.0)}
    assert assign_tracks(spans, ["a", "b"], 0.2) == {"a": 0, "b": 0}
    assert assign_tracks(spans, ["a", "c"], 0.2) == {"a": 0, "c": 1}


# Bench --------------------------------------------------------------------------------------------
def test_the_bench_reads_the_loads_it_places():
    deck = DECK.read_text()
    loads = {"min": "switch_pair_min", "typ": "switch_pair_mixer", "max": "switch_pair_typ"}
    for tag, pair in loads.items():
        _, params = catalog.cells()[pair]
        ratio = float(eval(re.search(rf"^\.csparam wl_{tag} = \{{(.+)\}}$", deck, re.M).group(1)))
        assert ratio == pytest.approx(params.fingers * params.finger_w / params.length)
        assert re.search(rf"^Xt{tag}\s.*\s{pair}$", deck, re.M)
        assert re.search(rf"^Xp{tag}1?\s.*g1_{tag}\s+g2_{tag}\s+0\s+{pair}$", deck, re.M)
    # the largest chains drive six pairs, 120 um a gate against the 112 um they are sized for
    _, largest = catalog.cells()["lo_buffer_max"]
    assert len(re.findall(r"^Xpmax\d\s", deck, re.M)) == 6
    assert 6 * 20.0 >= largest.last_w * catalog.SWITCH_PER_LAST_W
