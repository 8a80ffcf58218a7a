"""The guard ring's reach bench (benches/guard_ring/reach.py), the own check that stands in while
signoff refuses a bench for a device-less cell (signoff/pending, 'tool:' rows).

Every built ring keeps every point inside within the latch-up distance of its tie (LU.b for
ptap, LU.a for ntap); a ring just past that distance reads a negative margin; the reach of a
square ring is half its inner side (the hand figure); the greatest of two rings is taken in
either order; an open tie bar, a missing and a garbled GDS fail."""
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from buswell import catalog
from buswell.geometry import Box, Drawer
from buswell.devices import draw_ring
from buswell.tech import load

ROOT = Path(__file__).resolve().parents[1]
REACH = ROOT / "benches" / "guard_ring" / "reach.py"


def reach(gds, kind):
    p = subprocess.run([sys.executable, str(REACH), str(gds), kind], capture_output=True, text=True)
    figs = dict(l.split(" = ") for l in p.stdout.splitlines() if " = " in l)
    return p.returncode, {k: float(v) for k, v in figs.items()}, p.stderr


def rings_gds(path, kind, sides_and_boxes):
    t = load()
    cell = gdstk.Cell("rings")
    d = Drawer(t, cell)
    shapes = [draw_ring(d, kind, box, 0.5, sides=sides) for sides, box in sides_and_boxes]
    lib = gdstk.Library()
    lib.add(cell)
    lib.write_gds(str(path))
    return shapes


@pytest.mark.parametrize("name", [n for n in catalog.cells() if n.startswith("guard_ring")])
def test_every_built_ring_holds_the_latch_up_distance(tmp_path, name):
    cell = catalog.build(name)
    paths = cell.write(tmp_path, tmp_path)
    kind = "ptap" if "ptap" in name else "ntap"
    rc, f, err = reach(paths["gds"], kind)
    assert rc == 0, err
    assert f["lu_margin_um"] >= 0
    inner = cell.extra["inner"]
    # hand figure: the farthest point of a rectangular hole lies half its shorter side inside
    assert f["reach_um"] == pytest.approx(min(inner.w, inner.h) / 2, abs=0.005)


@pytest.mark.parametrize("kind,rule", [("ptap", "LU_b"), ("ntap", "LU_a")])
def test_a_ring_just_past_the_latch_up_distance_reads_a_negative_margin(tmp_path, kind, rule):
    limit = load().rule(rule)
    gds = tmp_path / "wide.gds"
    (ring,) = rings_gds(gds, kind, [("all", Box(0, 0, 2 * limit + 0.2, 2 * limit + 0.2))])
    rc, f, _ = reach(gds, kind)
    assert rc == 0 and f["lu_margin_um"] < 0
    assert f["lu_margin_um"] == pytest.approx(limit - min(ring.inner.w, ring.inner.h) / 2, abs=0.005)


@pytest.mark.parametrize("order", [(4.0, 10.0), (10.0, 4.0)])
def test_the_greatest_reach_of_two_rings_in_either_order(tmp_path, order):
    gds = tmp_path / "two.gds"
    a, b = order
    shapes = rings_gds(gds, "ptap", [("all", Box(0, 0, a, a)), ("all", Box(30, 0, 30 + b, b))])
    rc, f, _ = reach(gds, "ptap")
    assert rc == 0
    assert f["reach_um"] == pytest.approx(max(s.inner.w for s in shapes) / 2, abs=0.005)


def test_a_tie_bar_is_no_ring(tmp_path):
    gds = tmp_path / "bar.gds"
    rings_gds(gds, "ptap", [("bottom", Box(0, 0, 5, 5))])
    rc, f, err = reach(gds, "ptap")
    assert rc == 1 and not f and "no closed ptap ring" in err


def test_wrong_kind_missing_and_garbled_gds_fail(tmp_path):
    built = catalog.build("guard_ring_ptap_min").write(tmp_path, tmp_path)
    assert reach(built["gds"], "ntap")[0] == 1  # a ptap ring is no ntap ring
    assert reach(tmp_path / "none.gds", "ptap")[0] == 1
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"this is not a GDS stream")
    rc, f, _ = reach(bad, "ptap")
    assert rc == 1 and not f
    assert reach(built["gds"], "nokind")[0] == 1
