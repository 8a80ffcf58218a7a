# ==================================================================================================
# centroid_cases.py
# GDS cases for the common-centroid check
# ==================================================================================================
from __future__ import annotations

import sys
from pathlib import Path

import gdstk

from buswell import catalog
from buswell.devices import finger_array
from buswell.geometry import Box, Drawer
from buswell.tech import load

# tests/ when run as a script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cases import ring_cases  # noqa: E402

# Each placed device has its centroid (the gate centre of a single-finger NMOS, the centre of a
# square MIM unit) on a grid point, so a group's centroid follows from PITCH and the grid step
# alone. The pitches keep every device far from its neighbours.
PITCH     = 10.0  # um
MIM_PITCH = 20.0  # um

# NMOS finger width. Its half lies on the grid, which puts the gate centre on the grid as well.
WIDTH = 1.0  # um

write = ring_cases.write


# Devices ------------------------------------------------------------------------------------------
def _label(draw: Drawer, metal: str, text: str, x: float, y: float) -> None:
    layer, texttype = draw.tech.layer(metal, "text")
    draw.cell.add(gdstk.Label(text, (draw.tech.snap(x), draw.tech.snap(y)), layer=layer, texttype=texttype))


def nmos(draw: Drawer, cx: float, cy: float, gate: str, left: str, right: str, width: float = WIDTH):
    """A single-finger NMOS of the shortest length with its gate centred on (cx, cy). The gate and
    the left and right strips carry the texts gate, left and right on Metal1."""
    tech = draw.tech
    length        = tech.size("nmos_minL")
    cont_size     = tech.rule("Cnt_a")
    cont_in_activ = tech.rule("Cnt_c")
    cont_in_poly  = tech.rule("Cnt_d")
    cont_to_gate  = tech.rule("Cnt_f")

    # Activ edge to the gate, as finger_array draws it
    edge = cont_in_activ + cont_size + cont_to_gate
    array = finger_array(draw, 1, width, length, x0=cx - length / 2 - edge, y0=cy - width / 2)

    # gate pad under the end cap
    pad_size = cont_size + 2 * cont_in_poly
    finger = array.fingers[0]
    pad = draw.rect("GatPoly", Box(cx - pad_size / 2, finger.y0 - pad_size, cx + pad_size / 2, finger.y0))
    draw.cuts("Cont", [(pad.cx, pad.cy)], cont_size)
    draw.rect("Metal1", pad)

    # net texts
    _label(draw, "Metal1", gate, pad.cx, pad.cy)
    for strip, net in zip(array.strips, (left, right)):
        _label(draw, "Metal1", net, strip.cx, strip.cy)
    return array


def mim(draw: Drawer, cx: float, cy: float, bottom: str, top: str | None = None) -> None:
    """A square cap_cmim unit of the kit's default side centred on (cx, cy). The Metal5 plate
    carries the text bottom, and top, if given, is written on the unit's TopMetal1."""
    tech = draw.tech
    side = tech.size("cmim_defLW")
    unit = draw.rect("MIM", Box(cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2))
    plate = draw.rect("Metal5", unit.grow(tech.rule("Mim_c")))

    # The rule table holds no Vmim size, so the cut is drawn at TopVia1's (TV1.a), as the kit's
    # cmim does.
    draw.cuts("Vmim", [(cx, cy)], tech.rule("TV1_a"))
    draw.rect("TopMetal1", unit)

    # net texts
    _label(draw, "Metal5", bottom, plate.x0 + tech.rule("Mim_c") / 2, plate.cy)
    if top:
        _label(draw, "TopMetal1", top, cx, cy)


def _cell(name: str) -> tuple[gdstk.Cell, Drawer]:
    gds = gdstk.Cell(name)
    return gds, Drawer(load(), gds)


# MOS cases ----------------------------------------------------------------------------------------
# nets of gate, left and right
A = ("GA", "DA", "S")
B = ("GB", "DB", "S")
GROUP_A = "DA,GA,S"
GROUP_B = "DB,GB,S"


def four_nmos(folder: Path, name: str = "four_nmos", shift: float = 0.0, with_b: bool = True,
              dummy: bool = False) -> Path:
    """A at (0, 0) and (PITCH, PITCH), B at (PITCH, 0) and (0, PITCH), so both centroids are at
    (PITCH/2, PITCH/2). shift moves the A device at the origin right by that many um. dummy adds
    an NMOS off the centre with every terminal on S, which belongs to no group."""
    gds, draw = _cell(name)
    nmos(draw, shift, 0.0, *A)
    nmos(draw, PITCH, PITCH, *A)
    if with_b:
        nmos(draw, PITCH, 0.0, *B)
        nmos(draw, 0.0, PITCH, *B)
    if dummy:
        nmos(draw, 2 * PITCH, 0.0, "S", "S", "S")
    return write(folder, name, gds)


def two_nmos(folder: Path, name: str, left: tuple, right: tuple) -> Path:
    """Two NMOS at (0, 0) and (PITCH, 0) with the nets left and right, whose centroids differ."""
    gds, draw = _cell(name)
    nmos(draw, 0.0, 0.0, *left)
    nmos(draw, PITCH, 0.0, *right)
    return write(folder, name, gds)


def two_texts(folder: Path) -> Path:
    """The S strip carries a second text, X, near its lower end, and its net is named S+X."""
    gds, draw = _cell("two_texts")
    strip = nmos(draw, 0.0, 0.0, *A).strips[1]
    _label(draw, "Metal1", "X", strip.cx, strip.y0 + strip.h / 4)
    return write(folder, "two_texts", gds)


def three_groups(folder: Path) -> Path:
    """The four-device case plus a group C of one device at (2 PITCH, 0). A and B coincide, and C
    does not."""
    gds, draw = _cell("three_groups")
    for x, y, nets in ((0, 0, A), (PITCH, PITCH, A), (PITCH, 0, B), (0, PITCH, B)):
        nmos(draw, x, y, *nets)
    nmos(draw, 2 * PITCH, 0.0, "GC", "DC", "S")
    return write(folder, "three_groups", gds)


def area_weighted(folder: Path) -> Path:
    """A has a device of WIDTH at (0, 0) and one of 3 WIDTH at (PITCH, 0). Its area-weighted
    centroid is (3 PITCH/4, 0), not the mean position (PITCH/2, 0). B is one device at the
    former, so the two coincide only when devices are weighted by gate area."""
    gds, draw = _cell("area_weighted")
    nmos(draw, 0.0, 0.0, *A)
    nmos(draw, PITCH, 0.0, *A, width=3 * WIDTH)
    nmos(draw, 3 * PITCH / 4, 0.0, *B)
    return write(folder, "area_weighted", gds)


def gate_without_sd(folder: Path) -> Path:
    """GatPoly covers the whole Activ, a gate with no source/drain."""
    gds, draw = _cell("gate_without_sd")
    draw.rect("Activ", Box(0, 0, 1, 1))
    draw.rect("GatPoly", Box(-0.2, -0.2, 1.2, 1.2))
    return write(folder, "gate_without_sd", gds)


# MIM cases ----------------------------------------------------------------------------------------
def four_mim(folder: Path, name: str = "four_mim", shift: float = 0.0, dummy: bool = False) -> Path:
    """B0 at (0, 0) and (MIM_PITCH, MIM_PITCH), B1 at (MIM_PITCH, 0) and (0, MIM_PITCH), with all
    top plates joined by one TopMetal1 sheet labelled TOP. Both centroids are at (MIM_PITCH/2,
    MIM_PITCH/2). shift moves the B0 unit at the origin right. dummy adds a unit off the centre
    with both plates on VSS."""
    gds, draw = _cell(name)
    units = ((shift, 0, "B0"), (MIM_PITCH, MIM_PITCH, "B0"), (MIM_PITCH, 0, "B1"), (0, MIM_PITCH, "B1"))
    for x, y, net in units:
        mim(draw, x, y, net)
    sheet = draw.rect("TopMetal1", Box(0, 0, MIM_PITCH, MIM_PITCH))
    _label(draw, "TopMetal1", "TOP", sheet.cx, sheet.cy)
    if dummy:
        mim(draw, 2 * MIM_PITCH, 0.0, "VSS", "VSS")
    return write(folder, name, gds)


def mim_without_plate(folder: Path) -> Path:
    gds, draw = _cell("mim_without_plate")
    draw.rect("MIM", Box(0, 0, 5, 5))
    return write(folder, "mim_without_plate", gds)


# Catalog switch pairs -----------------------------------------------------------------------------
PAIRS = ("switch_pair_min", "switch_pair_typ", "switch_pair_max")


def catalog_pair(folder: Path, name: str) -> Path:
    return write(folder, name, catalog.build(name).gds)


def pair_finger_moved(folder: Path, base: str = "switch_pair_typ") -> Path:
    """The leftmost finger of switch A, next to the left dummy, is moved right by one grid step.
    A finger is every GatPoly rectangle as wide as the gate length at the second smallest x, the
    smallest being the dummy's. The gate bars stay."""
    tech = load()
    gds = catalog.build(base).gds
    length = catalog.cells()[base][1].length
    layer, datatype = tech.layer("GatPoly")

    def width(polygon):
        (x0, _), (x1, _) = polygon.bounding_box()
        return x1 - x0

    narrow = [polygon for polygon in gds.polygons if polygon.layer == layer
              and polygon.datatype == datatype and abs(width(polygon) - length) < 1e-6]
    x0 = sorted({round(polygon.bounding_box()[0][0], 6) for polygon in narrow})[1]
    for polygon in narrow:
        if abs(polygon.bounding_box()[0][0] - x0) < 1e-6:
            polygon.translate(tech.grid, 0)
    gds.name = "pair_finger_moved"
    return write(folder, "pair_finger_moved", gds)


gate_centres = ring_cases.gate_centres


# Inputs the check cannot read ---------------------------------------------------------------------
# The ring check's unreadable files serve here too, because they are refused before any device is
# looked at.
garbled       = ring_cases.garbled
truncated     = ring_cases.truncated
unknown_layer = ring_cases.unknown_layer


def two_top_cells(folder: Path) -> Path:
    first, first_draw = _cell("top_a")
    nmos(first_draw, 0, 0, *A)
    second, second_draw = _cell("top_b")
    nmos(second_draw, 0, 0, *B)
    return write(folder, "two_top_cells", first, second)


# All cases ----------------------------------------------------------------------------------------
def write_all(folder: Path) -> dict:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    grid = load().grid
    paths = {
        "four_nmos":           four_nmos(folder),
        "four_nmos_moved":     four_nmos(folder, "four_nmos_moved", shift=grid),
        "four_nmos_dummy":     four_nmos(folder, "four_nmos_dummy", dummy=True),
        "four_nmos_without_b": four_nmos(folder, "four_nmos_without_b", with_b=False),
        "a_left":              two_nmos(folder, "a_left", A, B),
        "a_right":             two_nmos(folder, "a_right", B, A),
        "two_texts":           two_texts(folder),
        "three_groups":        three_groups(folder),
        "area_weighted":       area_weighted(folder),
        "gate_without_sd":     gate_without_sd(folder),
        "four_mim":            four_mim(folder),
        "four_mim_moved":      four_mim(folder, "four_mim_moved", shift=grid),
        "four_mim_dummy":      four_mim(folder, "four_mim_dummy", dummy=True),
        "mim_without_plate":   mim_without_plate(folder),
        "pair_finger_moved":   pair_finger_moved(folder),
        "garbled":             garbled(folder),
        "truncated":           truncated(folder),
        "unknown_layer":       unknown_layer(folder),
        "two_top_cells":       two_top_cells(folder),
    }
    for name in PAIRS:
        paths[name] = catalog_pair(folder, name)
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python tests/cases/centroid_cases.py OUTDIR")
    for name, path in write_all(Path(sys.argv[1])).items():
        print(f"{name}: {path}")
