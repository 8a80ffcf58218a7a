# ==================================================================================================
# series_cases.py
# GDS cases for the series-resistance check
# ==================================================================================================
from __future__ import annotations

import sys
from pathlib import Path

import gdstk

from buswell.geometry import Box, Drawer
from buswell.tech import load, read_resistances

# tests/ when run as a script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cases import ring_cases  # noqa: E402

# Every case is built from plates of SIDE um whose centres are PITCH apart on one row. A plate's
# strap drops DROP um from the plate centre to a spine, with a cut array at both ends.
SIDE   = 20.0  # um, the MIM of one plate
PITCH  = 40.0  # um
DROP   = 30.0  # um
STRAP  = 2.0   # um, Metal4
SPINE  = 4.0   # um, Metal3
ARRAY  = 4     # cuts a side
END    = 1.0   # um, strap and spine past the last cut centre
ROW    = 100.0  # um, between the rows of two nets

write = ring_cases.write


# Shapes -------------------------------------------------------------------------------------------
def _cell(name: str) -> tuple[gdstk.Cell, Drawer]:
    gds = gdstk.Cell(name)
    return gds, Drawer(load(), gds)


def text(draw: Drawer, name: str, x: float, y: float, metal: str = "Metal5") -> None:
    layer, texttype = draw.tech.layer(metal, "text")
    draw.cell.add(gdstk.Label(name, (draw.tech.snap(x), draw.tech.snap(y)), layer=layer, texttype=texttype))


def plate(draw: Drawer, cx: float, cy: float, net: str | None) -> Box:
    """A MIM of SIDE um on its Metal5 plate, with the text net on the plate above its centre."""
    unit = draw.rect("MIM", Box(cx - SIDE / 2, cy - SIDE / 2, cx + SIDE / 2, cy + SIDE / 2))
    box = draw.rect("Metal5", unit.grow(draw.tech.rule("Mim_c")))
    if net:
        text(draw, net, cx, cy + SIDE / 4)
    return box


def array(draw: Drawer, cut: str, cx: float, cy: float, columns: int, rows: int | None = None) -> None:
    """columns x rows cuts of the kit's Vn.a at Vn.b, centred on (cx, cy)."""
    size, space = draw.tech.rule("Vn_a"), draw.tech.rule("Vn_b")
    pitch = size + space
    rows = columns if rows is None else rows
    draw.cuts(cut, [(cx + (i - (columns - 1) / 2) * pitch, cy + (j - (rows - 1) / 2) * pitch)
                    for i in range(columns) for j in range(rows)], size)


def strap(draw: Drawer, x: float, y_plate: float, y_spine: float, cuts4: int = ARRAY ** 2) -> None:
    """A Metal4 strap from a plate centre down to the spine, with Via4 at its top and a Via3 array
    at its foot. cuts4 below ARRAY squared draws that many Via4 cuts in a row."""
    draw.rect("Metal4", Box(x - STRAP / 2, y_spine - END, x + STRAP / 2, y_plate + END))
    if cuts4 == ARRAY ** 2:
        array(draw, "Via4", x, y_plate, ARRAY)
    else:
        array(draw, "Via4", x, y_plate, cuts4, 1)
    array(draw, "Via3", x, y_spine, ARRAY)


def pair(draw: Drawer, net: str, x0: float, x1: float, y: float = 0.0, cuts4: int = ARRAY ** 2,
         labels: tuple[bool, bool] = (True, False), spine: bool = True) -> None:
    """Two plates of net at (x0, y) and (x1, y), joined by a strap under each and a Metal3 spine
    DROP below them. Only the plate at x0 carries the text, unless labels says otherwise. cuts4
    applies to the Via4 of the plate at x1."""
    y_spine = y - DROP
    plate(draw, x0, y, net if labels[0] else None)
    plate(draw, x1, y, net if labels[1] else None)
    strap(draw, x0, y, y_spine)
    strap(draw, x1, y, y_spine, cuts4)
    if spine:
        draw.rect("Metal3", Box(x0 - END, y_spine - SPINE / 2, x1 + END, y_spine + SPINE / 2))


# Hand count ---------------------------------------------------------------------------------------
def spine_for(ohms: float) -> float:
    """The plate pitch on the grid at which a pair reads ohms, from the kit's values."""
    tech = load()
    value = read_resistances(tech, ("Metal3", "Metal4"), ("Via3", "Via4"))
    cuts = 2 * (value["Via4"] + value["Via3"]) / ARRAY ** 2
    straps = 2 * DROP / STRAP * value["Metal4"]
    return tech.snap((ohms - cuts - straps) / value["Metal3"] * SPINE)


# Cases --------------------------------------------------------------------------------------------
def two_plates(folder: Path, name: str = "two_plates", pitch: float = PITCH, cuts4: int = ARRAY ** 2) -> Path:
    gds, draw = _cell(name)
    pair(draw, "B0", 0.0, pitch, cuts4=cuts4)
    return write(folder, name, gds)


def three_plates(folder: Path) -> Path:
    """B0 on three plates in a row on one spine, with its text on the left one."""
    gds, draw = _cell("three_plates")
    pair(draw, "B0", 0.0, 2 * PITCH)
    plate(draw, PITCH, 0.0, None)
    strap(draw, PITCH, 0.0, -DROP)
    return write(folder, "three_plates", gds)


def two_nets(folder: Path, name: str, pitches: tuple[float, float]) -> Path:
    """B0 and B1 each on a pair of plates, one row apart, at the given pitches."""
    gds, draw = _cell(name)
    for k, pitch in enumerate(pitches):
        pair(draw, f"B{k}", 0.0, pitch, y=k * ROW)
    return write(folder, name, gds)


def one_plate(folder: Path, name: str = "one_plate", cuts4: int = 0) -> Path:
    """B0 on a single plate. cuts4 hangs a Metal4 strap from that many Via4 cuts in a row."""
    gds, draw = _cell(name)
    plate(draw, 0.0, 0.0, "B0")
    if cuts4:
        draw.rect("Metal4", Box(-STRAP / 2, -DROP, STRAP / 2, END))
        array(draw, "Via4", 0.0, 0.0, cuts4, 1)
    return write(folder, name, gds)


def bent_strap(folder: Path) -> Path:
    """The strap under the right plate has a jog of Metal4 on its side, so it is no rectangle."""
    gds, draw = _cell("bent_strap")
    pair(draw, "B0", 0.0, PITCH)
    draw.rect("Metal4", Box(PITCH + STRAP / 2, -DROP / 2, PITCH + STRAP / 2 + 3, -DROP / 2 + STRAP))
    return write(folder, "bent_strap", gds)


def no_bottom_text(folder: Path) -> Path:
    """The pair with its text written as VSS."""
    gds, draw = _cell("no_bottom_text")
    pair(draw, "B0", 0.0, PITCH, labels=(False, False))
    text(draw, "VSS", 0.0, SIDE / 4)
    return write(folder, "no_bottom_text", gds)


def text_off_plate(folder: Path) -> Path:
    """B1's text lies beside its plates, on no Metal5."""
    gds, draw = _cell("text_off_plate")
    pair(draw, "B0", 0.0, PITCH)
    text(draw, "B1", -SIDE, 0.0)
    return write(folder, "text_off_plate", gds)


def open_route(folder: Path, labels: tuple[bool, bool]) -> Path:
    """The pair without its spine. The right plate is cut off, with or without a text of its own."""
    name = "open_route_labelled" if labels[1] else "open_route"
    gds, draw = _cell(name)
    pair(draw, "B0", 0.0, PITCH, labels=labels, spine=False)
    return write(folder, name, gds)


def joined_nets(folder: Path) -> Path:
    """B0 and B1 share one spine."""
    gds, draw = _cell("joined_nets")
    pair(draw, "B0", 0.0, PITCH)
    plate(draw, 2 * PITCH, 0.0, "B1")
    strap(draw, 2 * PITCH, 0.0, -DROP)
    draw.rect("Metal3", Box(PITCH, -DROP - SPINE / 2, 2 * PITCH + END, -DROP + SPINE / 2))
    return write(folder, "joined_nets", gds)


def loose_cut(folder: Path) -> Path:
    """One Via3 cut beside the spine, under Metal4 alone."""
    gds, draw = _cell("loose_cut")
    pair(draw, "B0", 0.0, PITCH)
    size = draw.tech.rule("Vn_a")
    draw.cuts("Via3", [(0.0, -DROP + SPINE / 2 + 2 * size)], size)
    return write(folder, "loose_cut", gds)


def metal1_reached(folder: Path) -> Path:
    """A Via1 and Metal1 hang below a Metal2 piece under the spine, a path the count leaves out."""
    gds, draw = _cell("metal1_reached")
    pair(draw, "B0", 0.0, PITCH)
    x, y = PITCH / 2, -DROP
    draw.rect("Metal2", Box(x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, y + STRAP / 2))
    array(draw, "Via2", x, y, 2)
    draw.rect("Metal1", Box(x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, y + STRAP / 2))
    array(draw, "Via1", x, y, 2)
    return write(folder, "metal1_reached", gds)


def bare_metal5(folder: Path) -> Path:
    """A Metal5 bar with no MIM over it joins the two plates of B0."""
    gds, draw = _cell("bare_metal5")
    left, right = plate(draw, 0.0, 0.0, "B0"), plate(draw, PITCH, 0.0, None)
    draw.rect("Metal5", Box(left.x1, -STRAP / 2, right.x0, STRAP / 2))
    return write(folder, "bare_metal5", gds)


# All cases ----------------------------------------------------------------------------------------
garbled = ring_cases.garbled


def write_all(folder: Path) -> dict:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return {
        "two_plates":          two_plates(folder),
        "under_limit":         two_plates(folder, "under_limit", spine_for(10.0 - 0.001)),
        "over_limit":          two_plates(folder, "over_limit", spine_for(10.0 + 0.001)),
        "one_cut":             two_plates(folder, "one_cut", cuts4=1),
        "three_plates":        three_plates(folder),
        "b0_worse":            two_nets(folder, "b0_worse", (2 * PITCH, PITCH)),
        "b1_worse":            two_nets(folder, "b1_worse", (PITCH, 2 * PITCH)),
        "one_plate":           one_plate(folder),
        "hanging_two_cuts":    one_plate(folder, "hanging_two_cuts", cuts4=2),
        "hanging_one_cut":     one_plate(folder, "hanging_one_cut", cuts4=1),
        "bent_strap":          bent_strap(folder),
        "no_bottom_text":      no_bottom_text(folder),
        "text_off_plate":      text_off_plate(folder),
        "open_route":          open_route(folder, (True, False)),
        "open_route_labelled": open_route(folder, (True, True)),
        "joined_nets":         joined_nets(folder),
        "loose_cut":           loose_cut(folder),
        "metal1_reached":      metal1_reached(folder),
        "bare_metal5":         bare_metal5(folder),
        "garbled":             garbled(folder),
    }


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python tests/cases/series_cases.py OUTDIR")
    for name, path in write_all(Path(sys.argv[1])).items():
        print(f"{name}: {path}")
