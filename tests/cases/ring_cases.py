# ==================================================================================================
# ring_cases.py
# GDS cases for the guard-ring check
# ==================================================================================================
from __future__ import annotations

import dataclasses
import sys
from pathlib import Path

import gdstk

from buswell import catalog
from buswell.devices import draw_ring, finger_array
from buswell.geometry import Box, Drawer
from buswell.params import bounds
from buswell.primitives import GuardRing, switch_pair
from buswell.tech import load

# the ringed pair the variants start from
PAIR = "switch_pair_min"


# Helpers ------------------------------------------------------------------------------------------
def write(folder: Path, stem: str, *cells: gdstk.Cell) -> Path:
    """In um with 1 nm resolution, as buswell writes its own GDS."""
    library = gdstk.Library(name=stem, unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    path = Path(folder) / f"{stem}.gds"
    library.write_gds(path)
    return path


def _on(tech, name: str, polygons) -> list:
    layer, datatype = tech.layer(name)
    return [polygon for polygon in polygons if polygon.layer == layer and polygon.datatype == datatype]


def gate_centres_of(tech, polygons) -> list[tuple[float, float]]:
    """Bounding-box centres of GatPoly AND Activ in (x, y) order. They are found with gdstk, apart
    from the check's KLayout."""
    gates = gdstk.boolean(_on(tech, "GatPoly", polygons), _on(tech, "Activ", polygons), "and")
    centres = []
    for gate in gates:
        (x0, y0), (x1, y1) = gate.bounding_box()
        centres.append((round((x0 + x1) / 2, 6), round((y0 + y1) / 2, 6)))
    return sorted(centres)


def gate_centres(path: Path) -> list[tuple[float, float]]:
    library = gdstk.read_gds(str(path))
    (top,) = library.top_level()
    return gate_centres_of(load(), top.get_polygons())


def _pair(name: str, **change):
    _, params = catalog.cells()[PAIR]
    return switch_pair(dataclasses.replace(params, **change), name=name)


def _top_ring_cuts(tech, gds: gdstk.Cell) -> list:
    """Contacts of the ring's top side, left to right. This is the highest row of Cont in a switch
    pair, because the gate bars and strips lie below it."""
    cuts = _on(tech, "Cont", gds.polygons)
    centres_y = [(cut.bounding_box()[0][1] + cut.bounding_box()[1][1]) / 2 for cut in cuts]
    top = max(centres_y)
    row = sorted((cut for cut, y in zip(cuts, centres_y) if abs(y - top) < 1e-6),
                 key=lambda cut: cut.bounding_box()[0][0])
    if len(row) < 3:
        raise ValueError(f"the ring's top side holds {len(row)} contacts; a middle one is needed")
    return row


# Cells that pass ----------------------------------------------------------------------------------
def ringed_pair(folder: Path) -> Path:
    return write(folder, PAIR, catalog.build(PAIR).gds)


def catalog_cells(folder: Path) -> list[Path]:
    return [write(folder, name, catalog.build(name).gds) for name in catalog.cells()]


def mos_in_ring(folder: Path, name: str, mos: str, ring: str, width: float | None = None,
                nwell: bool = True) -> Path:
    """One single-finger MOS (nmos or pmos) in a closed ring of kind `ring`, of GuardRing's width
    unless given. With nwell=False a PMOS has no NWell, so its gate is neither NMOS nor PMOS."""
    tech = load()
    gds = gdstk.Cell(name)
    draw = Drawer(tech, gds)

    # narrowest finger that holds a contact, shortest gate
    finger_width = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    array = finger_array(draw, 1, finger_width, tech.size(f"{mos}_minL"))

    # implant and well
    if mos == "pmos":
        draw.rect("pSD", array.activ.grow(max(tech.rule("pSD_c"), tech.rule("pSD_i"))))
        # an ntap ring draws its own NWell over the box
        if nwell and ring == "ptap":
            draw.rect("NWell", array.activ.grow(tech.rule("NW_c")))

    # ring clear of the device (NW.f, pSD.d, Act.b, Gat.d)
    (x0, y0), (x1, y1) = gds.bounding_box()
    clear = max(tech.rule("NW_f"), tech.rule("pSD_d"), tech.rule("Act_b"), tech.rule("Gat_d"))
    draw_ring(draw, ring, Box(x0, y0, x1, y1).grow(clear), width or GuardRing().width)
    return write(folder, name, gds)


# Cells that fail ----------------------------------------------------------------------------------
def pair_without_ring(folder: Path) -> Path:
    """The pair with the top, left and right sides of its ring removed. The bottom side stays as a
    tie bar."""
    tech = load()
    gds = _pair("pair_without_ring").gds
    # Each side of a ptap ring has an implant box of its own, and the bottom one is lowest.
    implants = sorted((q.bounding_box() for q in _on(tech, "pSD", gds.polygons)), key=lambda box: box[0][1])
    if len(implants) != 4:
        raise ValueError(f"the pair's ring has {len(implants)} pSD boxes, not one a side")
    shapes = [q for name in ("Activ", "pSD", "Metal1", "Cont") for q in _on(tech, name, gds.polygons)]
    removed = []
    for (x0, y0), (x1, y1) in implants[1:]:
        for shape in shapes:
            (a0, b0), (a1, b1) = shape.bounding_box()
            inside = x0 - 1e-9 <= a0 and a1 <= x1 + 1e-9 and y0 - 1e-9 <= b0 and b1 <= y1 + 1e-9
            if inside and not any(shape is q for q in removed):
                removed.append(shape)
    gds.remove(*removed)
    return write(folder, "pair_without_ring", gds)


def pair_missing_contact(folder: Path) -> Path:
    gds = _pair("pair_missing_contact").gds
    row = _top_ring_cuts(load(), gds)
    gds.remove(row[len(row) // 2])
    return write(folder, "pair_missing_contact", gds)


def pair_with_gap(folder: Path, name: str, gap: float) -> Path:
    """The middle contact of the ring's top side is moved right until the space to its left
    neighbour is `gap` um. The space to its right neighbour shrinks as much."""
    tech = load()
    gds = _pair(name).gds
    row = _top_ring_cuts(tech, gds)
    middle = len(row) // 2
    left, cut, right = (polygon.bounding_box() for polygon in row[middle - 1:middle + 2])
    dx = tech.snap(gap - (cut[0][0] - left[1][0]))
    if not 0 <= dx < right[0][0] - cut[1][0]:
        raise ValueError(f"a gap of {gap} um cannot be made by moving one contact of the row")
    row[middle].translate(dx, 0)
    return write(folder, name, gds)


def pair_and_outside_nmos(folder: Path) -> tuple[Path, tuple[float, float]]:
    """The ringed pair and, to its right, an NMOS with its own ptap tie bar but no ring. The
    outside gate's centre is returned with the path."""
    tech = load()
    gds = _pair("pair_and_outside_nmos").gds
    device = gdstk.Cell("outside_nmos")
    draw = Drawer(tech, device)
    array = finger_array(draw, 1, tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"), tech.size("nmos_minL"))

    # tie bar below, spaced as the switch pair spaces its ring
    clear = 2 * max(tech.rule("Act_b"), tech.rule("M1_e"), tech.rule("Gat_d"),
                    tech.rule("pSD_c1") + tech.rule("Cnt_g1"))
    ring_width = bounds(type(catalog.cells()[PAIR][1]))["ring_w"][0]
    activ = array.activ
    draw_ring(draw, "ptap", Box(activ.x0, activ.y0, activ.x1, activ.y1).grow(clear), ring_width,
              sides="bottom")

    # moved right of the pair, centred on it
    (px0, py0), (px1, py1) = gds.bounding_box()
    (dx0, dy0), (dx1, dy1) = device.bounding_box()
    dx = tech.snap(px1 + clear - dx0)
    dy = tech.snap((py0 + py1) / 2 - (dy0 + dy1) / 2)
    moved = [polygon.copy().translate(dx, dy) for polygon in device.polygons]
    (gate,) = gate_centres_of(tech, moved)
    gds.add(*moved)
    return write(folder, "pair_and_outside_nmos", gds), gate


def stacked_nmos(folder: Path) -> Path:
    """Two NMOS at one x and no ring. The upper one is drawn first."""
    tech = load()
    gds = gdstk.Cell("stacked_nmos")
    draw = Drawer(tech, gds)
    finger_width = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")

    # end caps (Gat.c) spaced Gat.b
    step = finger_width + 2 * tech.rule("Gat_c") + tech.rule("Gat_b")
    for y0 in (step, 0.0):
        finger_array(draw, 1, finger_width, tech.size("nmos_minL"), y0=y0)
    return write(folder, "stacked_nmos", gds)


# Inputs the check cannot read ---------------------------------------------------------------------
def garbled(folder: Path) -> Path:
    path = Path(folder) / "garbled.gds"
    path.write_bytes(b"this is not a GDSII stream\n" * 8)
    return path


def truncated(folder: Path) -> Path:
    """The ringed pair's GDS cut in half, a valid HEADER and then the end of the stream."""
    data = ringed_pair(folder).read_bytes()
    path = Path(folder) / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    return path


def unknown_layer(folder: Path, layer: tuple[int, int] = (999, 7)) -> Path:
    if layer in load().layers.values():
        raise ValueError(f"layer {layer} is in the kit's layer table")
    gds = _pair("pair_unknown_layer").gds
    gds.add(gdstk.rectangle((0, 0), (1, 1), layer=layer[0], datatype=layer[1]))
    return write(folder, "pair_unknown_layer", gds)


def two_top_cells(folder: Path) -> Path:
    return write(folder, "two_top_cells", _pair("pair_a").gds, _pair("pair_b").gds)


def no_top_cell(folder: Path) -> Path:
    return write(folder, "no_top_cell")


# All cases ----------------------------------------------------------------------------------------
def write_all(folder: Path) -> dict:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tech = load()
    gap = max(tech.rule("Cnt_b"), tech.rule("Cnt_b1"))
    wide = bounds(GuardRing)["width"][1]
    paths = {
        "ringed_pair":           ringed_pair(folder),
        "pair_without_ring":     pair_without_ring(folder),
        "pair_missing_contact":  pair_missing_contact(folder),
        "pair_gap_at_limit":     pair_with_gap(folder, "pair_gap_at_limit", gap + 2 * tech.grid),
        "pair_gap_past_limit":   pair_with_gap(folder, "pair_gap_past_limit", gap + 3 * tech.grid),
        "pair_and_outside_nmos": pair_and_outside_nmos(folder)[0],
        "pmos_in_ntap":          mos_in_ring(folder, "pmos_in_ntap", "pmos", "ntap"),
        "pmos_in_ptap":          mos_in_ring(folder, "pmos_in_ptap", "pmos", "ptap"),
        "pmos_without_nwell":    mos_in_ring(folder, "pmos_without_nwell", "pmos", "ptap", nwell=False),
        "nmos_in_wide_ptap":     mos_in_ring(folder, "nmos_in_wide_ptap", "nmos", "ptap", wide),
        "pmos_in_wide_ntap":     mos_in_ring(folder, "pmos_in_wide_ntap", "pmos", "ntap", wide),
        "stacked_nmos":          stacked_nmos(folder),
        "garbled":               garbled(folder),
        "truncated":             truncated(folder),
        "unknown_layer":         unknown_layer(folder),
        "two_top_cells":         two_top_cells(folder),
        "no_top_cell":           no_top_cell(folder),
    }
    for path in catalog_cells(folder):
        paths[path.stem] = path
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python tests/cases/ring_cases.py OUTDIR")
    for name, path in write_all(Path(sys.argv[1])).items():
        print(f"{name}: {path}")
