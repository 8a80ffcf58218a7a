# ==================================================================================================
# test_cap_array.py
# Capacitor array views, placement, parameters and bench
# ==================================================================================================
from __future__ import annotations

import json
import math
import re
from dataclasses import replace
from fractions import Fraction
from pathlib import Path

import gdstk
import pytest

import deckrun
from deckrun import DeckError, run

from buswell.params import ParamError, bounds
from buswell.primitives.cap_array import (LEAST_SIDE, PATTERNS, CapArray, cap_array, square_side,
                                          unit_capacitance)
from buswell.tech import load
from buswell import catalog
from buswell.catalog import VGA_UNIT_F

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "cap_array" / "ratio.sp"
CELLS = {n: params for n, (_, params) in catalog.cells().items() if n.startswith("cap_array_")}
NETS  = {name: [n for n in cap_array(params, name=name).pin_names if n.startswith("B")]
         for name, params in CELLS.items()}


def tag(name: str) -> str:
    return name.removeprefix("cap_array_")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("cap")
    return {name: (cell := cap_array(params, name=name), cell.write(out / "gds", out / "views"))
            for name, params in CELLS.items()}


# Views --------------------------------------------------------------------------------------------
@pytest.mark.parametrize("name", list(CELLS))
def test_one_pin_order_top_first(built, name):
    cell, paths = built[name]
    subckt = next(line for line in paths["spice"].read_text().splitlines() if line.startswith(".subckt"))
    spice = tuple(subckt.split()[2:])
    lef = tuple(re.findall(r"^  PIN (\S+)$", paths["lef"].read_text(), re.M))
    (top,) = gdstk.read_gds(str(paths["gds"])).top_level()
    labels = tuple(label.text for label in top.labels)
    want = ("TOP", *NETS[name], "VSS")
    assert spice == lef == labels == want

    # top plate first on every device
    for device in cell.devices:
        assert device.model == "cap_cmim" and device.nets[0] in ("TOP", "VSS")


# Placement ----------------------------------------------------------------------------------------
def mim_polygons(cell):
    """{(x0, y0, x1, y1) in grid steps: points} of every polygon on the MIM layer."""
    tech = cell.tech
    layer, datatype = tech.layer("MIM")
    out = {}
    for polygon in cell.gds.polygons:
        if (polygon.layer, polygon.datatype) == (layer, datatype):
            points = [(round(x / tech.grid), round(y / tech.grid)) for x, y in polygon.points]
            xs, ys = [x for x, _ in points], [y for _, y in points]
            out[(min(xs), min(ys), max(xs), max(ys))] = points
    return out


def area_centroid(points):
    """Exact area and centroid of a simple polygon, by the shoelace formula."""
    a = cx = cy = Fraction(0)
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = Fraction(x0 * y1 - x1 * y0)
        a += cross
        cx += (x0 + x1) * cross
        cy += (y0 + y1) * cross
    a /= 2
    return abs(a), (cx / (6 * a), cy / (6 * a))


def by_net(cell):
    """{net: [(area, centroid)]} of the drawn MIMs. Every MIM polygon must be a unit or a dummy."""
    tech = cell.tech
    polygons = mim_polygons(cell)

    def in_steps(box):
        return tuple(round(v / tech.grid) for v in (box.x0, box.y0, box.x1, box.y1))

    units = [(net, in_steps(box)) for net, box in cell.extra["units"]]
    assert set(polygons) == {k for _, k in units} | {in_steps(box) for box in cell.extra["dummies"]}
    out = {}
    for net, k in units:
        out.setdefault(net, []).append(area_centroid(polygons[k]))
    return out


def group_centroid(items):
    total = sum(a for a, _ in items)
    return (sum(a * c[0] for a, c in items) / total, sum(a * c[1] for a, c in items) / total)


@pytest.mark.parametrize("name", list(CELLS))
def test_every_net_has_one_centroid_and_its_weight(built, name):
    """Bit k of a binary array holds 2^k units, and each net of a bank two."""
    cell, _ = built[name]
    nets = by_net(cell)
    unit_area = nets["B0"][0][0]
    centroids = {net: group_centroid(items) for net, items in nets.items()}
    assert len(centroids) >= 2 and len(set(centroids.values())) == 1, centroids
    (cx, cy), = set(centroids.values())
    assert cx.denominator == 1 and cy.denominator == 1  # on the grid
    for net, items in nets.items():
        weight = 2 ** int(net[1:]) if "binary" in name or "vga" in name else 2
        assert sum(a for a, _ in items) == weight * unit_area


@pytest.mark.parametrize("name", ["cap_array_bank_min", "cap_array_bank_max"])
def test_bank_units_are_point_symmetric(built, name):
    cell, _ = built[name]
    items = [item for per_net in by_net(cell).values() for item in per_net]
    cx, cy = group_centroid(items)
    centres = {c for _, c in items}
    assert {(2 * cx - x, 2 * cy - y) for x, y in centres} == centres
    assert len({a for a, _ in items}) == 1


def test_patterns_are_point_symmetric_with_binary_weights():
    for bits, rows in PATTERNS.items():
        assert len(rows) % 2 and len(rows[0]) % 2 and rows[len(rows) // 2][len(rows[0]) // 2] == "0"
        assert [row[::-1] for row in rows[::-1]] == list(rows)
        for k in range(bits):
            assert "".join(rows).count(str(k)) == 2 ** k


# Parameters ---------------------------------------------------------------------------------------
def test_bounds_follow_the_kit():
    tech = load()
    limits = bounds(CapArray)
    step = 2 * tech.grid
    assert limits["unit_w"][0] == limits["unit_l"][0] == LEAST_SIDE
    assert LEAST_SIDE >= max(tech.rule("Mim_a"), tech.size("cmim_minLW"), math.sqrt(tech.rule("Mim_f")))

    largest = limits["unit_w"][1]
    assert (unit_capacitance(largest, largest, tech) <= tech.value("cmim_maxC")
            < unit_capacitance(largest + step, largest + step, tech))
    assert largest * largest <= tech.rule("Mim_g")

    # MIM.gR is in the DRC deck's rule table, not in the PCell table that buswell.tech reads.
    deck = json.loads((tech.root / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())
    assert limits["units"][1] * largest * largest <= float(deck["drc_rules"]["Mim_gR"]) / 2
    assert CapArray().unit_w == CapArray().unit_l == square_side(VGA_UNIT_F)


@pytest.mark.parametrize("change,match", [
    ({"unit_w": LEAST_SIDE - 0.01}, "unit_w"), ({"unit_l": 72.98}, "unit_l"), ({"bits": 1}, "bits"),
    ({"bits": 5}, "bits"), ({"units": 2}, "units"), ({"units": 18}, "units"), ({"units": 7}, "even"),
    ({"mode": "both"}, "one of"),
])
def test_just_past_each_bound(change, match):
    with pytest.raises(ParamError, match=match):
        CapArray(**change)


@pytest.mark.parametrize("params,fixed,match", [
    (CapArray(unit_w=4.005), {"unit_w": 4.01}, "two steps"),
    # eight lanes of 0.70 um (two cuts) and Mn.e need 0.94 um each across a unit
    (CapArray(mode="bank", units=16, unit_w=7.50, unit_l=7.52), {"unit_w": 7.52}, "two cuts"),
    (CapArray(mode="bank", units=16, unit_w=7.52, unit_l=7.50), {"unit_l": 7.52}, "two cuts"),
])
def test_just_past_each_limit_in_the_drawer(tmp_path, params, fixed, match):
    with pytest.raises(ParamError, match=match):
        cap_array(params).write(tmp_path, tmp_path)
    assert list(tmp_path.iterdir()) == []

    # one step inside draws
    cap_array(replace(params, **fixed))


# Bench --------------------------------------------------------------------------------------------
def stand_in(big: dict[tuple[str, str], float] | None = None, open_b0: str = "") -> str:
    """The five cells as bare kit cap_cmim of 10 x 10 um, one device a unit. big maps (cell, net)
    to a width that every unit of that net takes instead."""
    big = big or {}
    out = []
    for name, params in CELLS.items():
        nets = NETS[name]
        per_net = cap_array(params, name=name).extra["per_net"]
        out.append(f".subckt {name} TOP {' '.join(nets)} VSS")
        for net in nets:
            if name == open_b0 and net == "B0":
                continue
            width = big.get((name, net), 10.0)
            out += [f"X{net}_{i} TOP {net} cap_cmim w={width}u l=10u" for i in range(per_net[net])]
        out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def expected(name: str, big_net: str, r: float) -> float:
    """The bench's figure when every unit of big_net is r times the others."""
    nets = NETS[name]
    if "bank" in name:
        caps = [r if n == big_net else 1.0 for n in nets]
        mean = sum(caps) / len(caps)
        return 100 * max(abs(x / mean - 1) for x in caps)
    c0 = r if big_net == "B0" else 1.0
    return 100 * max(abs((r if n == big_net else 1.0) / c0 - 1) for n in nets)


def signed(name: str, big_net: str, r: float) -> float:
    """The bench's signed error (top bit against its weight, or B0 against the bank's mean) when
    every unit of big_net is r times the others."""
    nets = NETS[name]
    caps = {n: r if n == big_net else 1.0 for n in nets}
    if "bank" in name:
        return 100 * (caps["B0"] / (sum(caps.values()) / len(nets)) - 1)
    return 100 * (caps[nets[-1]] / caps["B0"] - 1)


def signed_name(name: str) -> str:
    return f"err_b0_{tag(name)}_pct" if "bank" in name else f"err_top_{tag(name)}_pct"


@pytest.mark.parametrize("where", ["first", "last"])
def test_bench_reads_a_known_difference_in_either_place(tmp_path, where):
    tech = load()
    r = unit_capacitance(10.3, 10, tech) / unit_capacitance(10, 10, tech)  # about 3 % more
    big = {(name, NETS[name][0] if where == "first" else NETS[name][-1]): 10.3 for name in CELLS}
    figures = run(DECK, stand_in(big), tmp_path)
    for name, net in big:
        want = expected(name, net, r)
        assert figures[f"ratio_abs_{tag(name)}_pct"] == pytest.approx(want, abs=1e-3), name
        assert 1.4 < want < 3.1

        # B0 larger reads negative for the top bit and positive for B0 of a bank, and the last
        # net larger the other way round
        want = signed(name, net, r)
        assert figures[signed_name(name)] == pytest.approx(want, abs=1e-3), name
        assert (want > 0) == ((where == "last") != ("bank" in name)), name


def test_equal_units_read_no_error_and_the_unit(tmp_path):
    figures = run(DECK, stand_in(), tmp_path)
    for name in CELLS:
        assert figures[f"ratio_abs_{tag(name)}_pct"] < 1e-6
        assert abs(figures[signed_name(name)]) < 1e-6
    per_net = CELLS["cap_array_bank_max"].units // len(NETS["cap_array_bank_max"])
    assert figures["c_unit_vga_ff"] == pytest.approx(1e15 * unit_capacitance(10, 10), rel=1e-6)
    assert figures["c_unit_bank_max_ff"] == pytest.approx(per_net * 1e15 * unit_capacitance(10, 10), rel=1e-6)


def test_an_open_plate_fails(tmp_path):
    with pytest.raises(DeckError):
        run(DECK, stand_in(open_b0="cap_array_vga"), tmp_path)


# Unit capacitance ---------------------------------------------------------------------------------
def test_unit_at_tt_against_the_kit_coefficients(tmp_path, built):
    """The bench on the schematic (bare cap_cmim) against area x cmim_caspec plus perimeter x
    cmim_cpspec, read from the kit's rule table."""
    tech = load()
    figures = run(DECK, "".join(paths["spice"].read_text() for _, paths in built.values()), tmp_path)
    w = l = CELLS["cap_array_vga"].unit_w
    formula = w * l * 1e-12 * tech.value("cmim_caspec") + 2 * (w + l) * 1e-6 * tech.value("cmim_cpspec")
    assert figures["c_unit_vga_ff"] == pytest.approx(1e15 * formula, rel=0.02)

    # the VGA's 0.43 pF unit, to the grid
    assert abs(1e15 * formula - 430) < 1


def test_extracted_layouts_hold_every_ratio(tmp_path):
    """The layouts from `signoff extract`, with the capacitance extraction of
    signoff/primitives.toml. Every ratio error stays under 1 % and the VGA's unit within 2 % of
    the kit formula."""
    _, extracted = deckrun.netlists(list(CELLS))
    figures = run(DECK, extracted, tmp_path)
    for name in CELLS:
        assert figures[f"ratio_abs_{tag(name)}_pct"] < 1
    w = CELLS["cap_array_vga"].unit_w
    assert figures["c_unit_vga_ff"] == pytest.approx(1e15 * unit_capacitance(w, w), rel=0.02)
