# ==================================================================================================
# test_mirror.py
# Mirror views, placement, parameters and ratio bench
# ==================================================================================================
from __future__ import annotations

import re
from fractions import Fraction
from pathlib import Path

import gdstk
import pytest

import deckrun
from deckrun import run

from buswell import catalog
from buswell.params import ParamError, bounds
from buswell.primitives import Mirror, mirror
from buswell.primitives.mirror import MODELS
from buswell.tech import load

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "mirror" / "ratio.sp"
CELLS = [name for name in catalog.cells() if name.startswith("mirror_")]
PINS  = ("DA", "DB", "G", "S", "B")


def tag(name: str) -> str:
    return name.removeprefix("mirror_")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("mirror")
    return {name: catalog.build(name) for name in CELLS}, out


# Views --------------------------------------------------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_one_pin_order(built, name):
    cells, out = built
    paths = cells[name].write(out / "gds", out / "views")
    spice = paths["spice"].read_text().splitlines()
    subckt = next(line for line in spice if line.startswith(".subckt"))
    lef = tuple(re.findall(r"^  PIN (\S+)$", paths["lef"].read_text(), re.M))
    (top,) = gdstk.read_gds(str(paths["gds"])).top_level()
    labels = tuple(label.text for label in top.labels)
    assert tuple(subckt.split()[2:]) == lef == labels == PINS

    # each label on its pin's metal
    tech = load()
    for pin, label in zip(cells[name].pins, top.labels):
        assert (label.layer, label.texttype) == tech.layer(pin.layer, "text")
        shapes = [polygon for polygon in top.polygons
                  if (polygon.layer, polygon.datatype) == tech.layer(pin.layer)]
        assert any(shape.contain(label.origin) for shape in shapes), (name, label.text)


# Placement ----------------------------------------------------------------------------------------
def nm(x: float) -> int:
    return round(x * 1000)


def gates_by_device(cell) -> dict:
    """{Activ index: [(device, gate box in nm), ..] left to right}, with device 'A', 'B' or 'D'
    (dummy), traced from the cell's polygons and labels alone."""
    tech = load()
    gds = cell.gds

    def shapes(layer):
        key = tech.layer(layer)
        return [polygon for polygon in gds.polygons if (polygon.layer, polygon.datatype) == key]

    # connectivity
    conductors = ["GatPoly", "Metal1", "Metal2", "Metal3"]
    merged = {layer: gdstk.boolean(shapes(layer), [], "or") for layer in conductors}
    parent = {}

    def find(key):
        while parent.setdefault(key, key) != key:
            key = parent[key]
        return key

    def node(layer, point):
        hits = [i for i, polygon in enumerate(merged[layer]) if polygon.contain(point)]
        return (layer, hits[0]) if hits else None

    def centre(polygon):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        return ((x0 + x1) / 2, (y0 + y1) / 2)

    for cut, lower, upper in (("Cont", "GatPoly", "Metal1"), ("Via1", "Metal1", "Metal2"),
                              ("Via2", "Metal2", "Metal3")):
        for polygon in shapes(cut):
            below, above = node(lower, centre(polygon)), node(upper, centre(polygon))
            if below and above:
                parent[find(below)] = find(above)

    # net names from the labels
    names = {}
    for label in gds.labels:
        metal = next(layer for layer in conductors[1:]
                     if tech.layer(layer, "text") == (label.layer, label.texttype))
        names[find(node(metal, label.origin))] = label.text

    def net(layer, point):
        key = node(layer, point)
        return names.get(find(key)) if key else None

    # gates classed by their poly and strips
    kinds = {("G", "S", "DA"): "A", ("G", "DA", "S"): "A", ("G", "S", "DB"): "B",
             ("G", "DB", "S"): "B", ("S", "S", "S"): "D"}
    reach = tech.rule("Cnt_f") + tech.rule("Cnt_a") / 2  # from a gate's edge to its strip's middle
    rows = {}
    for r, activ in enumerate(shapes("Activ")):
        gates = gdstk.boolean(shapes("GatPoly"), [activ], "and")
        row = []
        for gate in sorted(gates, key=lambda polygon: polygon.bounding_box()[0][0]):
            (x0, y0), (x1, y1) = gate.bounding_box()
            cy = (y0 + y1) / 2
            poly = net("GatPoly", (x0 + 1e-3, cy))
            left, right = net("Metal1", (x0 - reach, cy)), net("Metal1", (x1 + reach, cy))
            kind = kinds.get((poly, left, right))
            assert kind, (cell.name, (x0, y0), poly, left, right)
            row.append((kind, (nm(x0), nm(y0), nm(x1), nm(y1))))
        if row:  # the ring's Activ holds no gate
            rows[r] = row
    return rows


def centroid(boxes) -> tuple[Fraction, Fraction]:
    area = sum(Fraction((x1 - x0) * (y1 - y0)) for x0, y0, x1, y1 in boxes)
    cx = sum(Fraction((x1 - x0) * (y1 - y0) * (x0 + x1), 2) for x0, y0, x1, y1 in boxes) / area
    cy = sum(Fraction((x1 - x0) * (y1 - y0) * (y0 + y1), 2) for x0, y0, x1, y1 in boxes) / area
    return cx, cy


# An odd number of A's pairs, whose middle pair sits on the centre, beside the eight cells.
ODD = Mirror(unit_fingers=6, ratio=2, finger_w=1.0, length=0.13)


@pytest.mark.parametrize("name", CELLS + ["odd"])
def test_centroids_of_a_and_b_coincide_exactly(built, name):
    params = ODD if name == "odd" else catalog.cells()[name][1]
    cell = mirror(ODD, name="odd") if name == "odd" else built[0][name]
    gates = [gate for row in gates_by_device(cell).values() for gate in row]
    a = [box for kind, box in gates if kind == "A"]
    b = [box for kind, box in gates if kind == "B"]
    assert len(a) == params.unit_fingers and len(b) == params.ratio * params.unit_fingers
    assert centroid(a) == centroid(b)


@pytest.mark.parametrize("name", CELLS)
def test_every_row_has_a_dummy_at_each_end(built, name):
    rows = gates_by_device(built[0][name])
    assert len(rows) == (2 if "cross" in name else 1)
    for row in rows.values():
        kinds = "".join(kind for kind, _ in row)
        assert kinds[0] == kinds[-1] == "D" and "D" not in kinds[1:-1], kinds


# Parameters ---------------------------------------------------------------------------------------
def test_a_row_that_cannot_be_common_centroid_is_refused():
    with pytest.raises(ParamError, match="unit_fingers"):
        Mirror(unit_fingers=6, ratio=1)
    with pytest.raises(ParamError, match="unit_fingers"):
        Mirror(unit_fingers=6, ratio=2, pattern="cross")


def test_off_grid_values_raise_and_write_nothing(tmp_path):
    with pytest.raises(ParamError, match="grid"):
        mirror(Mirror(finger_w=2.002)).write(tmp_path, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_bounds_follow_the_kit():
    tech = load()
    limits = bounds(Mirror)
    widest = min(tech.size("nmos_maxW"), tech.size("pmos_maxW"))
    shortest = max(tech.size("nmos_minL"), tech.size("pmos_minL"))
    assert limits["finger_w"][1] == pytest.approx(widest)
    assert limits["length"][0] == pytest.approx(shortest)


# Bench --------------------------------------------------------------------------------------------
def deck_sizes() -> dict:
    """The .param sizes of the min and max cells."""
    text = DECK.read_text()
    return {key: float(value)
            for key, value in re.findall(r"\b([urwl]_m(?:in|ax))\s*=\s*([0-9.]+)", text)}


def test_the_decks_sizes_are_the_cells():
    sizes = deck_sizes()
    for name in CELLS:
        params = catalog.cells()[name][1]
        end = name.rsplit("_", 1)[1]
        assert (sizes[f"u_{end}"], sizes[f"r_{end}"], sizes[f"w_{end}"], sizes[f"l_{end}"]) == \
            (params.unit_fingers, params.ratio, params.finger_w, params.length), name


def stand_in(wider: str) -> str:
    """Every mirror cell as two bare kit devices of its sizes, with A or B 3 % wider."""
    out = []
    for name in CELLS:
        params = catalog.cells()[name][1]
        model = MODELS[params.type]
        fingers_a, fingers_b = params.unit_fingers, params.ratio * params.unit_fingers
        # Widen with m = 1.03, which scales the current exactly. Fingers 3 % wider would also
        # shift the kit's threshold, to about 3.9 % more current for a 10 um NMOS finger here.
        m_a, m_b = (1.03, 1) if wider == "A" else (1, 1.03)
        out += [f".subckt {name} DA DB G S B",
                f"XMA DA G S B {model} w={fingers_a * params.finger_w:g}u l={params.length}u "
                f"ng={fingers_a} m={m_a}",
                f"XMB DB G S B {model} w={fingers_b * params.finger_w:g}u l={params.length}u "
                f"ng={fingers_b} m={m_b}",
                ".ends"]
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("wider,expect", [("B", 3.0), ("A", 100 * (1 / 1.03 - 1))])
def test_ratio_error_reads_a_known_width_difference_in_both_orders(tmp_path, wider, expect):
    figures = run(DECK, stand_in(wider), tmp_path)
    for name in CELLS:
        # B 3 % wider reads +3 %, A 3 % wider reads 1/1.03 - 1 = -2.9 %
        assert figures[f"ratio_err_{tag(name)}_pct"] == pytest.approx(expect, abs=0.05), name
        assert figures[f"ratio_abs_{tag(name)}_pct"] == pytest.approx(abs(expect), abs=0.05), name


def exponential(slope_v: float, pinned: str = "") -> str:
    """Every mirror cell as two behavioural devices with I = I0 exp(Vgs / slope_v), so that gm/Id
    is exactly 1 / slope_v. The cell named pinned holds G at a fixed voltage instead."""
    out = []
    for name in CELLS:
        params = catalog.cells()[name][1]
        ratio = params.ratio
        vgs = "V(G,S)" if params.type == "n" else "V(S,G)"
        a, b = ("DA S", "DB S") if params.type == "n" else ("S DA", "S DB")
        out += [f".subckt {name} DA DB G S B",
                f"BA {a} I = 10u * exp({vgs} / {slope_v})",
                f"BB {b} I = {ratio} * 10u * exp({vgs} / {slope_v})"]
        if name == pinned:
            out.append("VG G S dc 0.5" if params.type == "n" else "VG S G dc 0.5")
        out.append(".ends")
    return "\n".join(out) + "\n"


def test_gm_id_reads_an_exponential_law(tmp_path):
    figures = run(DECK, exponential(0.08), tmp_path)
    for name in CELLS:
        assert figures[f"gm_id_{tag(name)}_per_v"] == pytest.approx(12.5, rel=1e-4), name
        assert abs(figures[f"ratio_err_{tag(name)}_pct"]) < 1e-6, name


def test_a_gate_that_does_not_move_fails(tmp_path):
    with pytest.raises(deckrun.DeckError):
        run(DECK, exponential(0.08, pinned="mirror_p_cross_max"), tmp_path)


# Extracted layout ---------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def netlists():
    return deckrun.netlists(CELLS)


def test_extracted_ratio_against_the_bare_devices(tmp_path, netlists):
    schematic, extracted = netlists
    assert re.search(r"^R\S* .*S__", extracted, re.M), "no source-wire resistance was extracted"
    bare = run(DECK, schematic, tmp_path / "bare")
    layout = run(DECK, extracted, tmp_path / "extracted")
    for name in CELLS:
        key = f"ratio_err_{tag(name)}_pct"
        assert abs(bare[key]) < 1 and abs(layout[key]) < 1, (key, bare[key], layout[key])
        assert abs(layout[key] - bare[key]) < 1, (key, bare[key], layout[key])
