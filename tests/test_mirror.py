"""The mirror primitive and its ratio bench (benches/mirror/ratio.sp).

- Views: one pin order DA DB G S B in the .subckt line, the LEF and the GDS labels, each label
  on its pin's metal.
- Placement, read back from the drawn polygons: each gate is classed A, B or dummy by tracing its
  poly and its two strips to the labels; the gate-area centroids of A and B are equal in exact
  rational arithmetic, and every row starts and ends on a dummy whose gate and strips are S.
- Bench sense: stand-in cells of two bare devices, B 3 % wider and then A 3 % wider, read about
  +3 % and -3 %; a missing cell fails the run.
- Hand check: the bench at tt on the schematics (bare kit devices of the same sizes, no wiring)
  and on the layouts extracted with wire resistance agree within 1 %, each under 1 %.
"""
from __future__ import annotations

import re
from fractions import Fraction
from pathlib import Path

import gdstk
import pytest

import deckrun
from deckrun import DeckError, run

from buswell import catalog
from buswell.params import ParamError, bounds
from buswell.primitives import Mirror, mirror
from buswell.tech import load

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mirror" / "ratio.sp"
CELLS = [n for n in catalog.cells() if n.startswith("mirror_")]
PINS = ("DA", "DB", "G", "S", "B")


def tag(name: str) -> str:
    return name.removeprefix("mirror_")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("mirror")
    return {name: catalog.build(name) for name in CELLS}, out


# Views --------------------------------------------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_one_pin_order(built, name):
    cells, out = built
    paths = cells[name].write(out / "gds", out / "views")
    line = next(l for l in paths["spice"].read_text().splitlines() if l.startswith(".subckt"))
    lef = tuple(re.findall(r"^  PIN (\S+)$", paths["lef"].read_text(), re.M))
    (top,) = gdstk.read_gds(str(paths["gds"])).top_level()
    labels = tuple(l.text for l in top.labels)
    assert tuple(line.split()[2:]) == lef == labels == PINS
    t = load()
    for pin, label in zip(cells[name].pins, top.labels):
        assert (label.layer, label.texttype) == t.layer(pin.layer, "text")
        shapes = [q for q in top.polygons if (q.layer, q.datatype) == t.layer(pin.layer)]
        assert any(q.contain(label.origin) for q in shapes), (name, label.text)


# Placement, read back from the polygons ------------------------------------------------------
def nm(x: float) -> int:
    return round(x * 1000)


def gates_by_device(cell) -> dict:
    """{Activ row index: [(device, gate bounding box in nm), ...] left to right}, with device
    'A', 'B' or 'D' (dummy), traced from the polygons and labels of the cell."""
    t = load()
    g = cell.gds

    def on(name):
        return [q for q in g.polygons if (q.layer, q.datatype) == t.layer(name)]

    conductors = ["GatPoly", "Metal1", "Metal2", "Metal3"]
    merged = {n: gdstk.boolean(on(n), [], "or") for n in conductors}
    parent = {}

    def find(k):
        while parent.setdefault(k, k) != k:
            k = parent[k]
        return k

    def node(layer, pt):
        hits = [i for i, q in enumerate(merged[layer]) if q.contain(pt)]
        return (layer, hits[0]) if hits else None

    def centre(q):
        (x0, y0), (x1, y1) = q.bounding_box()
        return ((x0 + x1) / 2, (y0 + y1) / 2)

    activ = on("Activ")
    for cut, lower, upper in (("Cont", "GatPoly", "Metal1"), ("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3")):
        for q in on(cut):
            a, b = node(lower, centre(q)), node(upper, centre(q))
            if a and b:
                parent[find(a)] = find(b)
    names = {}
    for label in g.labels:
        metal = next(n for n in conductors[1:] if t.layer(n, "text") == (label.layer, label.texttype))
        names[find(node(metal, label.origin))] = label.text

    def net(layer, pt):
        k = node(layer, pt)
        return names.get(find(k)) if k else None

    reach = t.rule("Cnt_f") + t.rule("Cnt_a") / 2  # from a gate's edge to the middle of its strip
    rows = {}
    for r, act in enumerate(activ):
        gates = gdstk.boolean(on("GatPoly"), [act], "and")
        out = []
        for q in sorted(gates, key=lambda q: q.bounding_box()[0][0]):
            (x0, y0), (x1, y1) = q.bounding_box()
            cy = (y0 + y1) / 2
            poly = net("GatPoly", (x0 + 1e-3, cy))
            left, right = net("Metal1", (x0 - reach, cy)), net("Metal1", (x1 + reach, cy))
            kind = {("G", "S", "DA"): "A", ("G", "DA", "S"): "A", ("G", "S", "DB"): "B",
                    ("G", "DB", "S"): "B", ("S", "S", "S"): "D"}.get((poly, left, right))
            assert kind, (cell.name, (x0, y0), poly, left, right)
            out.append((kind, (nm(x0), nm(y0), nm(x1), nm(y1))))
        if out:  # the ring's Activ holds no gate
            rows[r] = out
    return rows


def centroid(boxes) -> tuple[Fraction, Fraction]:
    area = sum(Fraction((x1 - x0) * (y1 - y0)) for x0, y0, x1, y1 in boxes)
    cx = sum(Fraction((x1 - x0) * (y1 - y0) * (x0 + x1), 2) for x0, y0, x1, y1 in boxes) / area
    cy = sum(Fraction((x1 - x0) * (y1 - y0) * (y0 + y1), 2) for x0, y0, x1, y1 in boxes) / area
    return cx, cy


# Beside the eight cells: an odd number of A's pairs, whose middle pair sits on the centre.
ODD = Mirror(unit_fingers=6, ratio=2, finger_w=1.0, length=0.13)


@pytest.mark.parametrize("name", CELLS + ["odd"])
def test_centroids_of_a_and_b_coincide_exactly(built, name):
    p = ODD if name == "odd" else catalog.cells()[name][1]
    cell = mirror(ODD, name="odd") if name == "odd" else built[0][name]
    gates = [gate for row in gates_by_device(cell).values() for gate in row]
    a = [box for kind, box in gates if kind == "A"]
    b = [box for kind, box in gates if kind == "B"]
    assert len(a) == p.unit_fingers and len(b) == p.ratio * p.unit_fingers
    assert centroid(a) == centroid(b)


@pytest.mark.parametrize("name", CELLS)
def test_every_row_has_a_dummy_at_each_end(built, name):
    rows = gates_by_device(built[0][name])
    assert len(rows) == (2 if "cross" in name else 1)
    for row in rows.values():
        kinds = "".join(kind for kind, _ in row)
        assert kinds[0] == kinds[-1] == "D" and "D" not in kinds[1:-1], kinds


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
    t = load()
    b = bounds(Mirror)
    assert b["finger_w"][1] == pytest.approx(min(t.size("nmos_maxW"), t.size("pmos_maxW")))
    assert b["length"][0] == pytest.approx(max(t.size("nmos_minL"), t.size("pmos_minL")))


# The bench ---------------------------------------------------------------------------------
def deck_sizes() -> dict:
    """The deck's .param sizes of the min and max cells."""
    text = DECK.read_text()
    return {k: float(v) for k, v in re.findall(r"\b([urwl]_m(?:in|ax)) = ([0-9.]+)", text)}


def test_the_decks_sizes_are_the_cells():
    sizes = deck_sizes()
    for name in CELLS:
        p = catalog.cells()[name][1]
        end = name.rsplit("_", 1)[1]
        assert (sizes[f"u_{end}"], sizes[f"r_{end}"], sizes[f"w_{end}"], sizes[f"l_{end}"]) == \
            (p.unit_fingers, p.ratio, p.finger_w, p.length), name


def stand_in(wider: str) -> str:
    """Every mirror cell as two bare kit devices of its sizes, with A or B 3 % wider: m = 1.03,
    which scales a device's current exactly, where 3 % wider fingers would also shift the kit's
    threshold (about 3.9 % more current for a 10 um NMOS finger at these densities)."""
    out = []
    for name in CELLS:
        p = catalog.cells()[name][1]
        model = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}[p.type]
        na, nb = p.unit_fingers, p.ratio * p.unit_fingers
        ma, mb = (1.03, 1) if wider == "A" else (1, 1.03)
        out += [f".subckt {name} DA DB G S B",
                f"XMA DA G S B {model} w={na * p.finger_w:g}u l={p.length}u ng={na} m={ma}",
                f"XMB DB G S B {model} w={nb * p.finger_w:g}u l={p.length}u ng={nb} m={mb}",
                ".ends"]
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("wider,expect", [("B", 3.0), ("A", 100 * (1 / 1.03 - 1))])
def test_ratio_error_reads_a_known_width_difference_in_both_orders(tmp_path, wider, expect):
    f = run(DECK, stand_in(wider), tmp_path)
    for name in CELLS:
        # B 3 % wider reads +3 %, A 3 % wider reads 1/1.03 - 1 = -2.9 %
        assert f[f"ratio_err_{tag(name)}_pct"] == pytest.approx(expect, abs=0.05), name
        assert f[f"ratio_abs_{tag(name)}_pct"] == pytest.approx(abs(expect), abs=0.05), name


def test_missing_cell_fails(tmp_path):
    with pytest.raises(DeckError):
        run(DECK, ".subckt other A\n.ends\n", tmp_path)


@pytest.fixture(scope="module")
def netlists():
    return deckrun.netlists(CELLS)


def test_extracted_ratio_against_the_bare_devices(tmp_path, netlists):
    bare, ext = netlists
    assert re.search(r"^R\S* .*S__", ext, re.M), "the extracted netlists hold no source-wire resistance"
    b = run(DECK, bare, tmp_path / "bare")
    e = run(DECK, ext, tmp_path / "extracted")
    for name in CELLS:
        key = f"ratio_err_{tag(name)}_pct"
        assert abs(b[key]) < 1 and abs(e[key]) < 1, (key, b[key], e[key])
        assert abs(e[key] - b[key]) < 1, (key, b[key], e[key])
