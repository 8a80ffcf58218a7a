# ==================================================================================================
# test_guard_ring_reach.py
# The guard ring's reach bench on built and drawn rings
# ==================================================================================================
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from buswell import catalog
from buswell.devices import draw_ring
from buswell.geometry import Box, Drawer
from buswell.tech import load

ROOT  = Path(__file__).resolve().parents[1]
REACH = ROOT / "benches" / "guard_ring" / "reach.py"


def reach(gds, kind):
    result = subprocess.run([sys.executable, str(REACH), str(gds), kind],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {key: float(value) for key, value in figures.items()}, result.stderr


def rings_gds(path, kind, sides_and_boxes):
    tech = load()
    gds = gdstk.Cell("rings")
    draw = Drawer(tech, gds)
    shapes = [draw_ring(draw, kind, box, 0.5, sides=sides) for sides, box in sides_and_boxes]
    library = gdstk.Library()
    library.add(gds)
    library.write_gds(str(path))
    return shapes


# Built rings --------------------------------------------------------------------------------------
# Sign-off refuses a command bench on a cell without devices, so the margin of every built ring
# is held here.
@pytest.mark.parametrize("name", [n for n in catalog.cells() if n.startswith("guard_ring")])
def test_every_built_ring_holds_the_latch_up_distance(tmp_path, name):
    cell = catalog.build(name)
    paths = cell.write(tmp_path, tmp_path)
    kind = "ptap" if "ptap" in name else "ntap"
    code, figures, err = reach(paths["gds"], kind)
    assert code == 0, err
    assert figures["lu_margin_um"] >= 0

    # the farthest point of a rectangular hole lies half its shorter side inside
    inner = cell.extra["inner"]
    assert figures["reach_um"] == pytest.approx(min(inner.w, inner.h) / 2, abs=0.005)


# Drawn rings --------------------------------------------------------------------------------------
@pytest.mark.parametrize("kind,rule", [("ptap", "LU_b"), ("ntap", "LU_a")])
def test_a_ring_just_past_the_latch_up_distance_reads_a_negative_margin(tmp_path, kind, rule):
    limit = load().rule(rule)
    gds = tmp_path / "wide.gds"
    (ring,) = rings_gds(gds, kind, [("all", Box(0, 0, 2 * limit + 0.2, 2 * limit + 0.2))])
    code, figures, _ = reach(gds, kind)
    assert code == 0 and figures["lu_margin_um"] < 0
    expected = limit - min(ring.inner.w, ring.inner.h) / 2
    assert figures["lu_margin_um"] == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("order", [(4.0, 10.0), (10.0, 4.0)])
def test_the_greatest_reach_of_two_rings_in_either_order(tmp_path, order):
    gds = tmp_path / "two.gds"
    first, second = order
    shapes = rings_gds(gds, "ptap", [("all", Box(0, 0, first, first)),
                                     ("all", Box(30, 0, 30 + second, second))])
    code, figures, _ = reach(gds, "ptap")
    assert code == 0
    widest = max(shape.inner.w for shape in shapes)
    assert figures["reach_um"] == pytest.approx(widest / 2, abs=0.005)


# Refusals -----------------------------------------------------------------------------------------
def test_a_tie_bar_is_no_ring(tmp_path):
    gds = tmp_path / "bar.gds"
    rings_gds(gds, "ptap", [("bottom", Box(0, 0, 5, 5))])
    code, figures, err = reach(gds, "ptap")
    assert code == 1 and not figures and "no closed ptap ring" in err


def test_wrong_kind_missing_and_garbled_gds_fail(tmp_path):
    built = catalog.build("guard_ring_ptap_min").write(tmp_path, tmp_path)
    assert reach(built["gds"], "ntap")[0] == 1  # a ptap ring is no ntap ring
    assert reach(tmp_path / "none.gds", "ptap")[0] == 1
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"this is not a GDS stream")
    code, figures, _ = reach(bad, "ptap")
    assert code == 1 and not figures
    assert reach(built["gds"], "nokind")[0] == 1
