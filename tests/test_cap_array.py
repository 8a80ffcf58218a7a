"""The cap_array primitive and its ratio bench (benches/cap_array/ratio.sp).

- Views: one pin order, TOP first, in the .subckt line, the LEF and the GDS labels.
- Placement, from the drawn MIM polygons in exact rational arithmetic: every bottom net's
  centroid is one point on the grid, binary and bank at min and max; bit k holds 2^k units of
  MIM area exactly, a bank's net two; a bank's units are point-symmetric.
- Parameters: a case just past each bound and each limit of the drawer fails, one step inside
  draws; the bounds follow the kit.
- Bench sense: stand-in cells of bare kit cap_cmim, one bit (bank: one net) larger by a known
  amount, first the reference and then the last, read the figure of the definition; equal cells
  read none; a missing cell and an open bottom plate fail the run.
- Hand check: the bench's unit at tt on the schematic of cap_array_vga against area x cmim_caspec
  plus perimeter x cmim_cpspec, within 2 %; on the extracted layouts every ratio under 1 %.
"""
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
from buswell.primitives.cap_array import (LEAST_SIDE, LEAST_SIDE_BARE, PATTERNS, CapArray, cap_array,
                                          square_side, unit_capacitance)
from buswell.tech import load
from buswell import catalog
from buswell.catalog import VGA_UNIT_F

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cap_array" / "ratio.sp"
CELLS = {n: p for n, (_, p) in catalog.cells().items() if n.startswith("cap_array_")}
NETS = {name: [n for n in cap_array(p, name=name).pin_names if n.startswith("B")] for name, p in CELLS.items()}


def tag(name: str) -> str:
    return name.removeprefix("cap_array_")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("cap")
    return {name: (cell := cap_array(p, name=name), cell.write(out / "gds", out / "views")) for name, p in CELLS.items()}


# views ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("name", list(CELLS))
def test_one_pin_order_top_first(built, name):
    cell, paths = built[name]
    line = next(l for l in paths["spice"].read_text().splitlines() if l.startswith(".subckt"))
    spice = tuple(line.split()[2:])
    lef = tuple(re.findall(r"^  PIN (\S+)$", paths["lef"].read_text(), re.M))
    (top,) = gdstk.read_gds(str(paths["gds"])).top_level()
    labels = tuple(l.text for l in top.labels)
    want = ("TOP", *NETS[name], "VSS")
    assert spice == lef == labels == want
    # every device lists the top plate first
    for dev in cell.devices:
        assert dev.model == "cap_cmim" and dev.nets[0] in ("TOP", "VSS")


# placement ------------------------------------------------------------------------------------
def mim_polygons(cell):
    """{(x0, y0, x1, y1) in grid steps: polygon} of the MIM layer, from the cell's gdstk polygons."""
    t = cell.tech
    lay, dt = t.layer("MIM")
    out = {}
    for poly in cell.gds.polygons:
        if (poly.layer, poly.datatype) == (lay, dt):
            pts = [(round(x / t.grid), round(y / t.grid)) for x, y in poly.points]
            xs, ys = [x for x, _ in pts], [y for _, y in pts]
            out[(min(xs), min(ys), max(xs), max(ys))] = pts
    return out


def area_centroid(pts):
    """Area and centroid of a simple polygon (shoelace), exact."""
    a = cx = cy = Fraction(0)
    for (x0, y0), (x1, y1) in zip(pts, pts[1:] + pts[:1]):
        cross = Fraction(x0 * y1 - x1 * y0)
        a += cross
        cx += (x0 + x1) * cross
        cy += (y0 + y1) * cross
    a /= 2
    return abs(a), (cx / (6 * a), cy / (6 * a))


def by_net(cell):
    """{net: [(area, centroid)]} of the drawn MIMs; every MIM polygon is a unit or a dummy."""
    t = cell.tech
    polys = mim_polygons(cell)
    key = lambda b: tuple(round(v / t.grid) for v in (b.x0, b.y0, b.x1, b.y1))  # noqa: E731
    units = [(net, key(b)) for net, b in cell.extra["units"]]
    assert set(polys) == {k for _, k in units} | {key(b) for b in cell.extra["dummies"]}
    out = {}
    for net, k in units:
        out.setdefault(net, []).append(area_centroid(polys[k]))
    return out


def group_centroid(items):
    total = sum(a for a, _ in items)
    return (sum(a * c[0] for a, c in items) / total, sum(a * c[1] for a, c in items) / total)


@pytest.mark.parametrize("name", list(CELLS))
def test_every_net_has_one_centroid_and_its_weight(built, name):
    """Binary: bit k holds 2^k units; bank: each net a unit and its mirror, two units."""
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
    items = [it for v in by_net(cell).values() for it in v]
    cx, cy = group_centroid(items)
    centres = {c for _, c in items}
    assert {(2 * cx - x, 2 * cy - y) for x, y in centres} == centres
    assert len({a for a, _ in items}) == 1


def test_patterns_are_point_symmetric_with_binary_weights():
    for bits, rows in PATTERNS.items():
        assert len(rows) % 2 and len(rows[0]) % 2 and rows[len(rows) // 2][len(rows[0]) // 2] == "0"
        assert [r[::-1] for r in rows[::-1]] == list(rows)
        for k in range(bits):
            assert "".join(rows).count(str(k)) == 2 ** k


# parameters -----------------------------------------------------------------------------------
def test_bounds_follow_the_kit():
    t = load()
    b = bounds(CapArray)
    step = 2 * t.grid
    assert b["unit_w"][0] == b["unit_l"][0] == LEAST_SIDE
    assert LEAST_SIDE >= max(t.rule("Mim_a"), t.size("cmim_minLW"), math.sqrt(t.rule("Mim_f")))
    hi = b["unit_w"][1]
    assert unit_capacitance(hi, hi, t) <= t.value("cmim_maxC") < unit_capacitance(hi + step, hi + step, t)
    assert hi * hi <= t.rule("Mim_g")
    # MIM.gR stands in the DRC deck's rule table, not in the PCells' that buswell.tech reads
    deck = json.loads((t.root / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())
    assert b["units"][1] * hi * hi <= float(deck["drc_rules"]["Mim_gR"]) / 2
    assert CapArray().unit_w == CapArray().unit_l == square_side(VGA_UNIT_F)


@pytest.mark.parametrize("change,match", [
    ({"unit_w": LEAST_SIDE - 0.01}, "unit_w"), ({"unit_l": 72.98}, "unit_l"), ({"bits": 1}, "bits"),
    ({"bits": 5}, "bits"), ({"units": 2}, "units"), ({"units": 18}, "units"), ({"units": 7}, "even"),
    ({"mode": "both"}, "one of"),
])
def test_just_past_each_bound(change, match):
    with pytest.raises(ParamError, match=match):
        CapArray(**change)


@pytest.mark.parametrize("p,fixed,match", [
    (CapArray(unit_w=4.005), {"unit_w": 4.01}, "two steps"),
    (CapArray(mode="bank", dummies=False, unit_w=LEAST_SIDE_BARE - 0.01, unit_l=LEAST_SIDE_BARE),
     {"unit_w": LEAST_SIDE_BARE}, "LEAST_SIDE_BARE"),
])
def test_just_past_each_limit_in_the_drawer(tmp_path, p, fixed, match):
    with pytest.raises(ParamError, match=match):
        cap_array(p).write(tmp_path, tmp_path)
    assert list(tmp_path.iterdir()) == []
    cap_array(replace(p, **fixed))  # one step inside draws


# bench ----------------------------------------------------------------------------------------
def stand_in(big: dict[tuple[str, str], float] | None = None, open_b0: str = "") -> str:
    """The five cells as bare kit cap_cmim of 10 x 10 um, one device per unit; big maps
    (cell, net) to a width that every unit of that net takes instead."""
    big = big or {}
    out = []
    for name, p in CELLS.items():
        nets = NETS[name]
        per = cap_array(p, name=name).extra["per_net"]
        out.append(f".subckt {name} TOP {' '.join(nets)} VSS")
        for net in nets:
            if name == open_b0 and net == "B0":
                continue
            w = big.get((name, net), 10.0)
            out += [f"X{net}_{i} TOP {net} cap_cmim w={w}u l=10u" for i in range(per[net])]
        out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def expected(name: str, big_net: str, r: float) -> float:
    """The figure of the definition when every unit of big_net is r times the others."""
    nets = NETS[name]
    if "bank" in name:
        c = [r if n == big_net else 1.0 for n in nets]
        mean = sum(c) / len(c)
        return 100 * max(abs(x / mean - 1) for x in c)
    c0 = r if big_net == "B0" else 1.0
    return 100 * max(abs((r if n == big_net else 1.0) / c0 - 1) for n in nets)


@pytest.mark.parametrize("where", ["first", "last"])
def test_bench_reads_a_known_difference_in_either_place(tmp_path, where):
    t = load()
    r = unit_capacitance(10.3, 10, t) / unit_capacitance(10, 10, t)  # about 3 % more
    big = {(name, NETS[name][0] if where == "first" else NETS[name][-1]): 10.3 for name in CELLS}
    f = run(DECK, stand_in(big), tmp_path)
    for name, net in big:
        want = expected(name, net, r)
        assert f[f"ratio_abs_{tag(name)}_pct"] == pytest.approx(want, abs=1e-3), name
        assert 1.4 < want < 3.1


def test_equal_units_read_no_error_and_the_unit(tmp_path):
    f = run(DECK, stand_in(), tmp_path)
    for name in CELLS:
        assert f[f"ratio_abs_{tag(name)}_pct"] < 1e-6
    per_net = CELLS["cap_array_bank_max"].units // len(NETS["cap_array_bank_max"])
    assert f["c_unit_vga_ff"] == pytest.approx(1e15 * unit_capacitance(10, 10), rel=1e-6)
    assert f["c_unit_bank_max_ff"] == pytest.approx(per_net * 1e15 * unit_capacitance(10, 10), rel=1e-6)


def test_a_missing_cell_or_an_open_plate_fails(tmp_path):
    with pytest.raises(DeckError):
        run(DECK, ".subckt other A\n.ends\n", tmp_path / "missing")
    with pytest.raises(DeckError):
        run(DECK, stand_in(open_b0="cap_array_vga"), tmp_path / "open")


# hand check -----------------------------------------------------------------------------------
def test_unit_at_tt_against_the_kit_coefficients(tmp_path, built):
    """The schematic (bare cap_cmim): the bench's unit against area x cmim_caspec plus
    perimeter x cmim_cpspec, read from the kit's rule table."""
    t = load()
    f = run(DECK, "".join(paths["spice"].read_text() for _, paths in built.values()), tmp_path)
    w = l = CELLS["cap_array_vga"].unit_w
    hand = w * l * 1e-12 * t.value("cmim_caspec") + 2 * (w + l) * 1e-6 * t.value("cmim_cpspec")
    assert f["c_unit_vga_ff"] == pytest.approx(1e15 * hand, rel=0.02)
    assert abs(1e15 * hand - 430) < 1  # the 433 MHz paper's 0.43 pF, to the grid


def test_extracted_layouts_hold_every_ratio(tmp_path):
    """The layouts extracted by `signoff extract` (capacitance, as signoff/primitives.toml): every
    ratio under 1 %, and the VGA's unit within 2 % of the hand figure."""
    _, ext = deckrun.netlists(list(CELLS))
    f = run(DECK, ext, tmp_path)
    for name in CELLS:
        assert f[f"ratio_abs_{tag(name)}_pct"] < 1
    w = CELLS["cap_array_vga"].unit_w
    assert f["c_unit_vga_ff"] == pytest.approx(1e15 * unit_capacitance(w, w), rel=0.02)
