"""GDS inputs for the guard-ring check (buswell/checks/ring.py), drawn at test time with gdstk.

Each function writes one GDS into a given folder and returns its path. Sizes come from the kit's
rule table and from the primitives' parameter bounds.

    python tests/cases/ring_cases.py OUTDIR     writes every case into OUTDIR
"""
from __future__ import annotations

import dataclasses
import sys
from pathlib import Path

import gdstk

from buswell import catalog
from buswell.devices import finger_array
from buswell.geometry import Box, Drawer
from buswell.params import bounds
from buswell.primitives import GuardRing, switch_pair
from buswell.devices import draw_ring
from buswell.tech import load

PAIR = "switch_pair_min"  # the ringed switch pair that the variants start from


def write(folder: Path, stem: str, *cells: gdstk.Cell) -> Path:
    """A GDS of these cells, in um with 1 nm resolution like buswell's own GDS."""
    lib = gdstk.Library(name=stem, unit=1e-6, precision=1e-9)
    for c in cells:
        lib.add(c)
    path = Path(folder) / f"{stem}.gds"
    lib.write_gds(path)
    return path


def _on(tech, name: str, polygons) -> list:
    lay, dt = tech.layer(name)
    return [p for p in polygons if p.layer == lay and p.datatype == dt]


def gate_centres_of(tech, polygons) -> list[tuple[float, float]]:
    """Bounding-box centres of GatPoly AND Activ, by gdstk (apart from the check's klayout), in
    (x, y) order."""
    gates = gdstk.boolean(_on(tech, "GatPoly", polygons), _on(tech, "Activ", polygons), "and")
    out = []
    for g in gates:
        (x0, y0), (x1, y1) = g.bounding_box()
        out.append((round((x0 + x1) / 2, 6), round((y0 + y1) / 2, 6)))
    return sorted(out)


def gate_centres(path: Path) -> list[tuple[float, float]]:
    lib = gdstk.read_gds(str(path))
    (top,) = lib.top_level()
    return gate_centres_of(load(), top.get_polygons())


def _pair(name: str, **change):
    _, params = catalog.cells()[PAIR]
    return switch_pair(dataclasses.replace(params, **change), name=name)


def _top_ring_cuts(tech, cell: gdstk.Cell) -> list:
    """The Cont cuts of the ring's top side, left to right: the highest row of Cont in a
    switch pair (the gate bars and strips lie below the ring's top side)."""
    cuts = _on(tech, "Cont", cell.polygons)
    cy = [(p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 for p in cuts]
    top = max(cy)
    row = sorted((p for p, y in zip(cuts, cy) if abs(y - top) < 1e-6), key=lambda p: p.bounding_box()[0][0])
    if len(row) < 3:
        raise ValueError(f"the ring's top side holds {len(row)} contacts; a middle one is needed")
    return row


# --- cells that pass ---------------------------------------------------------------------------
def ringed_pair(folder: Path) -> Path:
    return write(folder, PAIR, catalog.build(PAIR).gds)


def catalog_cells(folder: Path) -> list[Path]:
    return [write(folder, name, catalog.build(name).gds) for name in catalog.cells()]


def mos_in_ring(folder: Path, name: str, mos: str, ring: str, width: float | None = None,
                nwell: bool = True) -> Path:
    """One single-finger MOS (mos "nmos" or "pmos") inside a closed ring of kind `ring` and of
    `width` (default: GuardRing's default). nwell=False leaves a PMOS without its NWell, a gate
    that is neither NMOS nor PMOS."""
    t = load()
    g = gdstk.Cell(name)
    d = Drawer(t, g)
    # the narrowest finger that holds a contact (Cnt.a with Activ enclosure Cnt.c), shortest gate
    fa = finger_array(d, 1, t.rule("Cnt_a") + 2 * t.rule("Cnt_c"), t.size(f"{mos}_minL"))
    if mos == "pmos":
        d.rect("pSD", fa.activ.grow(max(t.rule("pSD_c"), t.rule("pSD_i"))))  # pSD.c, pSD.i
        if nwell and ring == "ptap":  # an ntap ring draws its own NWell over the box
            d.rect("NWell", fa.activ.grow(t.rule("NW_c")))  # NW.c
    (x0, y0), (x1, y1) = g.bounding_box()
    # ring's tie apart from the device: NWell to a substrate tie (NW.f), pSD to n+ Activ (pSD.d),
    # Activ (Act.b), GatPoly (Gat.d)
    clear = max(t.rule("NW_f"), t.rule("pSD_d"), t.rule("Act_b"), t.rule("Gat_d"))
    draw_ring(d, ring, Box(x0, y0, x1, y1).grow(clear), width or GuardRing().width)
    return write(folder, name, g)


# --- cells that fail ---------------------------------------------------------------------------
def pair_without_ring(folder: Path) -> Path:
    """The pair with ring=False: the ring's bottom side alone, a tie bar."""
    return write(folder, "pair_without_ring", _pair("pair_without_ring", ring=False).gds)


def pair_missing_contact(folder: Path) -> Path:
    """The ringed pair less the middle contact of the ring's top side."""
    cell = _pair("pair_missing_contact").gds
    row = _top_ring_cuts(load(), cell)
    cell.remove(row[len(row) // 2])
    return write(folder, "pair_missing_contact", cell)


def pair_with_gap(folder: Path, name: str, gap: float) -> Path:
    """The ringed pair with the middle contact of the ring's top side moved right, so that the
    space to its left neighbour is `gap` um (and the space to its right one shrinks as much)."""
    t = load()
    cell = _pair(name).gds
    row = _top_ring_cuts(t, cell)
    m = len(row) // 2
    left, cut, right = (p.bounding_box() for p in row[m - 1:m + 2])
    dx = t.snap(gap - (cut[0][0] - left[1][0]))
    if not 0 <= dx < right[0][0] - cut[1][0]:
        raise ValueError(f"a gap of {gap} um cannot be made by moving one contact of the row")
    row[m].translate(dx, 0)
    return write(folder, name, cell)


def pair_and_outside_nmos(folder: Path) -> tuple[Path, tuple[float, float]]:
    """The ringed pair and, to its right, a second NMOS with its own ptap tie bar but no ring.
    Returns the path and the outside gate's centre."""
    t = load()
    cell = _pair("pair_and_outside_nmos").gds
    dev = gdstk.Cell("outside_nmos")
    d = Drawer(t, dev)
    fa = finger_array(d, 1, t.rule("Cnt_a") + 2 * t.rule("Cnt_c"), t.size("nmos_minL"))
    # the tie bar below the device, spaced as the switch pair spaces its ring
    clear = 2 * max(t.rule("Act_b"), t.rule("M1_e"), t.rule("Gat_d"), t.rule("pSD_c1") + t.rule("Cnt_g1"))
    ring_w = bounds(type(catalog.cells()[PAIR][1]))["ring_w"][0]
    draw_ring(d, "ptap", Box(fa.activ.x0, fa.activ.y0, fa.activ.x1, fa.activ.y1).grow(clear), ring_w,
              sides="bottom")
    (px0, py0), (px1, py1) = cell.bounding_box()
    (dx0, dy0), (dx1, dy1) = dev.bounding_box()
    dx = t.snap(px1 + clear - dx0)
    dy = t.snap((py0 + py1) / 2 - (dy0 + dy1) / 2)
    moved = [p.copy().translate(dx, dy) for p in dev.polygons]
    (gate,) = gate_centres_of(t, moved)
    cell.add(*moved)
    return write(folder, "pair_and_outside_nmos", cell), gate


def stacked_nmos(folder: Path) -> Path:
    """Two NMOS at the same x, one above the other, the upper one drawn first, and no ring."""
    t = load()
    g = gdstk.Cell("stacked_nmos")
    d = Drawer(t, g)
    w = t.rule("Cnt_a") + 2 * t.rule("Cnt_c")
    # end caps (Gat.c) of the two gates spaced Gat.b
    step = w + 2 * t.rule("Gat_c") + t.rule("Gat_b")
    for y0 in (step, 0.0):
        finger_array(d, 1, w, t.size("nmos_minL"), y0=y0)
    return write(folder, "stacked_nmos", g)


# --- inputs on which the check cannot run ------------------------------------------------------
def garbled(folder: Path) -> Path:
    path = Path(folder) / "garbled.gds"
    path.write_bytes(b"this is not a GDSII stream\n" * 8)
    return path


def truncated(folder: Path) -> Path:
    """The ringed pair's GDS cut in half: a valid HEADER, then the stream stops."""
    data = ringed_pair(folder).read_bytes()
    path = Path(folder) / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    return path


def unknown_layer(folder: Path, layer: tuple[int, int] = (999, 7)) -> Path:
    """The ringed pair plus one rectangle on a layer/datatype that the kit does not define."""
    if layer in load().layers.values():
        raise ValueError(f"layer {layer} is in the kit's layer table")
    cell = _pair("pair_unknown_layer").gds
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=layer[0], datatype=layer[1]))
    return write(folder, "pair_unknown_layer", cell)


def two_top_cells(folder: Path) -> Path:
    return write(folder, "two_top_cells", _pair("pair_a").gds, _pair("pair_b").gds)


def no_top_cell(folder: Path) -> Path:
    return write(folder, "no_top_cell")


def write_all(folder: Path) -> dict:
    """Every case above, {name: path}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gap = max(load().rule("Cnt_b"), load().rule("Cnt_b1"))
    grid = load().grid
    wide = bounds(GuardRing)["width"][1]
    out = {
        "ringed_pair": ringed_pair(folder),
        "pair_without_ring": pair_without_ring(folder),
        "pair_missing_contact": pair_missing_contact(folder),
        "pair_gap_at_limit": pair_with_gap(folder, "pair_gap_at_limit", gap + 2 * grid),
        "pair_gap_past_limit": pair_with_gap(folder, "pair_gap_past_limit", gap + 3 * grid),
        "pair_and_outside_nmos": pair_and_outside_nmos(folder)[0],
        "pmos_in_ntap": mos_in_ring(folder, "pmos_in_ntap", "pmos", "ntap"),
        "pmos_in_ptap": mos_in_ring(folder, "pmos_in_ptap", "pmos", "ptap"),
        "pmos_without_nwell": mos_in_ring(folder, "pmos_without_nwell", "pmos", "ptap", nwell=False),
        "nmos_in_wide_ptap": mos_in_ring(folder, "nmos_in_wide_ptap", "nmos", "ptap", wide),
        "pmos_in_wide_ntap": mos_in_ring(folder, "pmos_in_wide_ntap", "pmos", "ntap", wide),
        "stacked_nmos": stacked_nmos(folder),
        "garbled": garbled(folder),
        "truncated": truncated(folder),
        "unknown_layer": unknown_layer(folder),
        "two_top_cells": two_top_cells(folder),
        "no_top_cell": no_top_cell(folder),
    }
    for p in catalog_cells(folder):
        out[p.stem] = p
    return out


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python tests/cases/ring_cases.py OUTDIR")
    for name, path in write_all(Path(sys.argv[1])).items():
        print(f"{name}: {path}")
