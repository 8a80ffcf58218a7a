"""GDS inputs for the centroid check (buswell/checks/centroid.py), drawn at test time with gdstk.

The placed cases put each device's centroid (the gate centre of a single-finger NMOS, the
centre of a square MIM unit) on a chosen point of the kit's grid, so that each group's centroid
follows from PITCH and the grid step alone. Every net is named by a text on its metal.

    python tests/cases/centroid_cases.py OUTDIR     writes every case into OUTDIR
"""
from __future__ import annotations

import sys
from pathlib import Path

import gdstk

from buswell import catalog
from buswell.devices import finger_array
from buswell.geometry import Box, Drawer
from buswell.tech import load

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))  # tests/, when run as a script
from cases import ring_cases  # noqa: E402

# Device centres lie on a square of this side (um); far apart next to any device drawn here.
PITCH = 10.0
MIM_PITCH = 20.0
WIDTH = 1.0  # NMOS finger width (um): half of it is on the grid, so the gate centre is too


write = ring_cases.write  # a GDS of some cells, in um with 1 nm resolution like buswell's own


def _label(d: Drawer, metal: str, text: str, x: float, y: float) -> None:
    lay, dt = d.tech.layer(metal, "text")
    d.cell.add(gdstk.Label(text, (d.tech.snap(x), d.tech.snap(y)), layer=lay, texttype=dt))


def nmos(d: Drawer, cx: float, cy: float, gate: str, left: str, right: str, width: float = WIDTH):
    """A single-finger NMOS of the kit's shortest length whose gate (GatPoly AND Activ) is
    centred on (cx, cy); its gate and its left and right source/drain strips carry the texts
    gate, left and right on Metal1. Returns its FingerArray."""
    t = d.tech
    length = t.size("nmos_minL")
    edge = t.rule("Cnt_c") + t.rule("Cnt_a") + t.rule("Cnt_f")  # Activ edge to the gate (finger_array)
    fa = finger_array(d, 1, width, length, x0=cx - length / 2 - edge, y0=cy - width / 2)
    # A GatPoly pad under the finger's end cap, holding one contact with enclosure Cnt.d.
    h = t.rule("Cnt_a") + 2 * t.rule("Cnt_d")
    f = fa.fingers[0]
    pad = d.rect("GatPoly", Box(cx - h / 2, f.y0 - h, cx + h / 2, f.y0))
    d.cuts("Cont", [(pad.cx, pad.cy)], t.rule("Cnt_a"))
    d.rect("Metal1", pad)
    _label(d, "Metal1", gate, pad.cx, pad.cy)
    for strip, net in zip(fa.strips, (left, right)):
        _label(d, "Metal1", net, strip.cx, strip.cy)
    return fa


def mim(d: Drawer, cx: float, cy: float, bottom: str, top: str | None = None) -> None:
    """A square cap_cmim unit of the kit's default side centred on (cx, cy): MIM over a Metal5
    bottom plate (enclosure Mim.c), one Vmim in the middle up to TopMetal1 over the MIM. The
    plate carries the text bottom on Metal5; top, if given, is written on the unit's TopMetal1."""
    t = d.tech
    s = t.size("cmim_defLW")
    unit = d.rect("MIM", Box(cx - s / 2, cy - s / 2, cx + s / 2, cy + s / 2))
    plate = d.rect("Metal5", unit.grow(t.rule("Mim_c")))
    # The rule table holds no Vmim size; the cut is drawn at TopVia1's (TV1.a), as the kit's cmim does.
    d.cuts("Vmim", [(cx, cy)], t.rule("TV1_a"))
    d.rect("TopMetal1", unit)
    _label(d, "Metal5", bottom, plate.x0 + t.rule("Mim_c") / 2, plate.cy)
    if top:
        _label(d, "TopMetal1", top, cx, cy)


def _cell(name: str) -> tuple[gdstk.Cell, Drawer]:
    c = gdstk.Cell(name)
    return c, Drawer(load(), c)


# --- MOS: four devices, A on one diagonal of a square, B on the other ------------------------
A = ("GA", "DA", "S")  # gate, left, right
B = ("GB", "DB", "S")
GROUP_A, GROUP_B = "DA,GA,S", "DB,GB,S"


def four_nmos(folder: Path, name: str = "four_nmos", shift: float = 0.0, with_b: bool = True,
              dummy: bool = False) -> Path:
    """A at (0, 0) and (PITCH, PITCH), B at (PITCH, 0) and (0, PITCH): both centroids at
    (PITCH/2, PITCH/2). shift moves the A device at the origin right by that many um. dummy
    adds an NMOS with every terminal on S off the centre, which belongs to no group."""
    g, d = _cell(name)
    nmos(d, shift, 0.0, *A)
    nmos(d, PITCH, PITCH, *A)
    if with_b:
        nmos(d, PITCH, 0.0, *B)
        nmos(d, 0.0, PITCH, *B)
    if dummy:
        nmos(d, 2 * PITCH, 0.0, "S", "S", "S")
    return write(folder, name, g)


def two_nmos(folder: Path, name: str, left: tuple, right: tuple) -> Path:
    """Two NMOS, at (0, 0) and (PITCH, 0), with the nets left and right: unequal centroids."""
    g, d = _cell(name)
    nmos(d, 0.0, 0.0, *left)
    nmos(d, PITCH, 0.0, *right)
    return write(folder, name, g)


def two_texts(folder: Path) -> Path:
    """One NMOS whose S strip carries a second text, X, near its lower end: the net is 'S+X'."""
    g, d = _cell("two_texts")
    strip = nmos(d, 0.0, 0.0, *A).strips[1]
    _label(d, "Metal1", "X", strip.cx, strip.y0 + strip.h / 4)
    return write(folder, "two_texts", g)


def three_groups(folder: Path) -> Path:
    """The four-device case plus a group C of one device at (2 PITCH, 0): A and B coincide,
    C does not."""
    g, d = _cell("three_groups")
    for x, y, nets in ((0, 0, A), (PITCH, PITCH, A), (PITCH, 0, B), (0, PITCH, B)):
        nmos(d, x, y, *nets)
    nmos(d, 2 * PITCH, 0.0, "GC", "DC", "S")
    return write(folder, "three_groups", g)


def area_weighted(folder: Path) -> Path:
    """A: a device of WIDTH at (0, 0) and one of 3 WIDTH at (PITCH, 0), so its area-weighted
    centroid is (3 PITCH/4, 0), not the mean position (PITCH/2, 0); B: one device there, so
    the two coincide only when the devices are weighted by their gate areas."""
    g, d = _cell("area_weighted")
    nmos(d, 0.0, 0.0, *A)
    nmos(d, PITCH, 0.0, *A, width=3 * WIDTH)
    nmos(d, 3 * PITCH / 4, 0.0, *B)
    return write(folder, "area_weighted", g)


def gate_without_sd(folder: Path) -> Path:
    """GatPoly covering the whole of an Activ: a gate with no source/drain, no MOS."""
    g, d = _cell("gate_without_sd")
    d.rect("Activ", Box(0, 0, 1, 1))
    d.rect("GatPoly", Box(-0.2, -0.2, 1.2, 1.2))
    return write(folder, "gate_without_sd", g)


# --- MIM: four units, B0 on one diagonal, B1 on the other, one top plate --------------------
def four_mim(folder: Path, name: str = "four_mim", shift: float = 0.0, dummy: bool = False) -> Path:
    """B0 at (0, 0) and (MIM_PITCH, MIM_PITCH), B1 at (MIM_PITCH, 0) and (0, MIM_PITCH), all
    top plates joined by one TopMetal1 sheet labelled TOP: both centroids at (MIM_PITCH/2,
    MIM_PITCH/2). shift moves the B0 unit at the origin right. dummy adds a unit with both plates
    on VSS off the centre."""
    g, d = _cell(name)
    for x, y, net in ((shift, 0, "B0"), (MIM_PITCH, MIM_PITCH, "B0"), (MIM_PITCH, 0, "B1"), (0, MIM_PITCH, "B1")):
        mim(d, x, y, net)
    sheet = d.rect("TopMetal1", Box(0, 0, MIM_PITCH, MIM_PITCH))
    _label(d, "TopMetal1", "TOP", sheet.cx, sheet.cy)
    if dummy:
        mim(d, 2 * MIM_PITCH, 0.0, "VSS", "VSS")
    return write(folder, name, g)


def mim_without_plate(folder: Path) -> Path:
    """A MIM unit whose Metal5 plate is missing: no bottom plate, no device."""
    g, d = _cell("mim_without_plate")
    d.rect("MIM", Box(0, 0, 5, 5))
    return write(folder, "mim_without_plate", g)


# --- the catalog's switch pairs ---------------------------------------------------------------
PAIRS = ("switch_pair_min", "switch_pair_typ", "switch_pair_max")


def catalog_pair(folder: Path, name: str) -> Path:
    return write(folder, name, catalog.build(name).gds)


def pair_finger_moved(folder: Path, base: str = "switch_pair_typ") -> Path:
    """The pair with its leftmost gate finger (switch A's; the pattern starts A B B A) moved
    right by one grid step. The finger is every GatPoly rectangle as wide as the gate length
    at the smallest x; the gate bars span the whole array and stay."""
    t = load()
    cell = catalog.build(base).gds
    length = catalog.cells()[base][1].length
    lay, dt = t.layer("GatPoly")
    narrow = [p for p in cell.polygons if p.layer == lay and p.datatype == dt
              and abs(p.bounding_box()[1][0] - p.bounding_box()[0][0] - length) < 1e-6]
    x0 = min(p.bounding_box()[0][0] for p in narrow)
    for p in narrow:
        if abs(p.bounding_box()[0][0] - x0) < 1e-6:
            p.translate(t.grid, 0)
    cell.name = "pair_finger_moved"
    return write(folder, "pair_finger_moved", cell)


def gate_centres(path: Path) -> list[tuple[float, float]]:
    """Bounding-box centres of GatPoly AND Activ, by gdstk (apart from the check's klayout)."""
    t = load()
    lib = gdstk.read_gds(str(path))
    (top,) = lib.top_level()
    polys = top.get_polygons()

    def on(name):
        lay, dt = t.layer(name)
        return [p for p in polys if p.layer == lay and p.datatype == dt]

    out = []
    for gate in gdstk.boolean(on("GatPoly"), on("Activ"), "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        out.append((round((x0 + x1) / 2, 6), round((y0 + y1) / 2, 6)))
    return sorted(out)


# --- inputs on which the check cannot run ------------------------------------------------------
# garbled, truncated and unknown_layer: the ring check's unreadable inputs serve here too (any
# cell will do: the check must refuse the file before it looks at a device).
garbled, truncated, unknown_layer = ring_cases.garbled, ring_cases.truncated, ring_cases.unknown_layer


def two_top_cells(folder: Path) -> Path:
    g1, d1 = _cell("top_a")
    nmos(d1, 0, 0, *A)
    g2, d2 = _cell("top_b")
    nmos(d2, 0, 0, *B)
    return write(folder, "two_top_cells", g1, g2)


def write_all(folder: Path) -> dict:
    """Every case above, {name: path}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    grid = load().grid
    out = {
        "four_nmos": four_nmos(folder),
        "four_nmos_moved": four_nmos(folder, "four_nmos_moved", shift=grid),
        "four_nmos_dummy": four_nmos(folder, "four_nmos_dummy", dummy=True),
        "four_nmos_without_b": four_nmos(folder, "four_nmos_without_b", with_b=False),
        "a_left": two_nmos(folder, "a_left", A, B),
        "a_right": two_nmos(folder, "a_right", B, A),
        "two_texts": two_texts(folder),
        "three_groups": three_groups(folder),
        "area_weighted": area_weighted(folder),
        "gate_without_sd": gate_without_sd(folder),
        "four_mim": four_mim(folder),
        "four_mim_moved": four_mim(folder, "four_mim_moved", shift=grid),
        "four_mim_dummy": four_mim(folder, "four_mim_dummy", dummy=True),
        "mim_without_plate": mim_without_plate(folder),
        "pair_finger_moved": pair_finger_moved(folder),
        "garbled": garbled(folder),
        "truncated": truncated(folder),
        "unknown_layer": unknown_layer(folder),
        "two_top_cells": two_top_cells(folder),
    }
    for name in PAIRS:
        out[name] = catalog_pair(folder, name)
    return out


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python tests/cases/centroid_cases.py OUTDIR")
    for name, path in write_all(Path(sys.argv[1])).items():
        print(f"{name}: {path}")
