"""One pin order for every view of every cell (design review, finding R3): the .subckt line, the
LEF's PIN order and the GDS labels in the order they stand in the file; each label lies on a
shape of its pin's metal, in the top cell."""
import re
from pathlib import Path

import gdstk
import pytest

from buswell import catalog
from buswell.tech import load

ROOT = Path(__file__).resolve().parents[1]


def subckt_pins(text):
    line = next(l for l in text.splitlines() if l.lower().startswith(".subckt"))
    return tuple(line.split()[2:])


def lef_pins(text):
    return tuple(re.findall(r"^  PIN (\S+)$", text, re.M))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    return out, {name: catalog.build(name).write(out / "gds", out / "views") for name in catalog.cells()}


@pytest.mark.parametrize("name", list(catalog.cells()))
def test_one_pin_order(built, name):
    paths = built[1][name]
    spice = subckt_pins(paths["spice"].read_text())
    lef = lef_pins(paths["lef"].read_text())
    lib = gdstk.read_gds(str(paths["gds"]))
    (top,) = lib.top_level()
    labels = tuple(l.text for l in top.labels)
    assert spice == lef == labels, (spice, lef, labels)
    committed = ROOT / "views" / f"{name}.spice"
    assert subckt_pins(committed.read_text()) == spice
    assert lef_pins((ROOT / "views" / f"{name}.lef").read_text()) == lef


@pytest.mark.parametrize("name", list(catalog.cells()))
def test_each_label_lies_on_its_metal(built, name):
    paths = built[1][name]
    t = load()
    cell = catalog.build(name)
    lib = gdstk.read_gds(str(paths["gds"]))
    (top,) = lib.top_level()
    by_name = {p.name: p for p in cell.pins}
    for label in top.labels:
        metal = t.layer(by_name[label.text].layer)
        assert (label.layer, label.texttype) == t.layer(by_name[label.text].layer, "text")
        shapes = [q for q in top.polygons if (q.layer, q.datatype) == metal]
        assert any(q.contain(label.origin) for q in shapes), (name, label.text)


def test_a_swapped_lef_is_seen(built):
    text = built[1]["switch_pair_min"]["lef"].read_text()
    swapped = text.replace("  PIN COM\n", "  PIN TMP\n").replace("  PIN OUT1\n", "  PIN COM\n")
    assert lef_pins(swapped) != subckt_pins(built[1]["switch_pair_min"]["spice"].read_text())
