# ==================================================================================================
# route_cases.py
# GDS cases for the drawn-length check of LO routes
# ==================================================================================================
from __future__ import annotations

import sys
from pathlib import Path

import gdstk

from buswell.geometry import Box, Drawer
from buswell.tech import load

# tests/ when run as a script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cases import ring_cases  # noqa: E402

# A straight pair on Metal2, each lane LENGTH long and WIDTH wide, PITCH apart.
LENGTH = 20.0  # um
WIDTH  = 0.3   # um
PITCH  = 0.6   # um

write   = ring_cases.write
garbled = ring_cases.garbled


# Drawing ------------------------------------------------------------------------------------------
def label(cell: gdstk.Cell, text: str, x: float, y: float, metal: str = "Metal2") -> None:
    layer, texttype = load().layer(metal, "text")
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))


def pair(folder: Path, name: str, lo: float = LENGTH, lob: float = LENGTH, lo_width: float = WIDTH,
         lob_width: float = WIDTH, labels: tuple[str, ...] = ("LO", "LOB"), second: str = "") -> Path:
    """Two straight Metal2 lanes from x = 0, LO above LOB, with a label at each lane's start and a
    second label of that text, if given, halfway along LO."""
    cell = gdstk.Cell(name)
    draw = Drawer(load(), cell)
    for text, length, width, y in (("LO", lo, lo_width, PITCH / 2), ("LOB", lob, lob_width, -PITCH / 2)):
        draw.rect("Metal2", Box(0, y - width / 2, length, y + width / 2))
        if text in labels:
            label(cell, text, width / 2, y)
    if second:
        label(cell, second, LENGTH / 2, PITCH / 2)
    return write(folder, name, cell)


def bridged(folder: Path, name: str, extra: float = 0.0) -> Path:
    """LO over LOB on Metal3 through two Via2, as a crossover joins a lane's pieces. The lanes
    stay straight, so LO is LENGTH + extra long and LOB LENGTH."""
    tech = load()
    cell = gdstk.Cell(name)
    draw = Drawer(tech, cell)
    y, half = PITCH / 2, 0.35
    draw.rect("Metal2", Box(0, y - WIDTH / 2, 6, y + WIDTH / 2))
    draw.rect("Metal3", Box(6 - 2 * half, y - WIDTH / 2, 14 + 2 * half, y + WIDTH / 2))
    draw.rect("Metal2", Box(14, y - WIDTH / 2, LENGTH + extra, y + WIDTH / 2))
    cut = tech.rule("Vn_a")
    for x in (6 - half, 14 + half):
        draw.rect("Via2", Box(x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2))
    draw.rect("Metal2", Box(0, -y - WIDTH / 2, LENGTH, -y + WIDTH / 2))
    label(cell, "LO", WIDTH / 2, y)
    label(cell, "LOB", WIDTH / 2, -y)
    return write(folder, name, cell)


def side(folder: Path, name: str, width: float) -> Path:
    """LO with a piece of the given width on its side, 2 um long from the lane's centre line,
    halfway along. A piece of another width than the lane's is no lane of one width. A branch as
    wide as the lane reads as more lane length, which it is in metal."""
    cell = gdstk.Cell(name)
    draw = Drawer(load(), cell)
    y = PITCH / 2
    draw.rect("Metal2", Box(0, y - WIDTH / 2, LENGTH, y + WIDTH / 2))
    draw.rect("Metal2", Box(LENGTH / 2, y, LENGTH / 2 + width, y + 2.0))
    draw.rect("Metal2", Box(0, -y - WIDTH / 2, LENGTH, -y + WIDTH / 2))
    label(cell, "LO", WIDTH / 2, y)
    label(cell, "LOB", WIDTH / 2, -y)
    return write(folder, name, cell)


def floating_label(folder: Path, name: str) -> Path:
    """The LO label lies beside its lane, on no metal."""
    cell = gdstk.Cell(name)
    draw = Drawer(load(), cell)
    y = PITCH / 2
    draw.rect("Metal2", Box(0, y - WIDTH / 2, LENGTH, y + WIDTH / 2))
    draw.rect("Metal2", Box(0, -y - WIDTH / 2, LENGTH, -y + WIDTH / 2))
    label(cell, "LO", WIDTH / 2, y + 2.0)
    label(cell, "LOB", WIDTH / 2, -y)
    return write(folder, name, cell)


def write_all(folder: Path) -> dict[str, Path]:
    grid = load().grid
    cases = {
        "equal":              pair(folder, "equal"),
        "lo_one_step_long":   pair(folder, "lo_one_step_long", lo=LENGTH + grid),
        "lob_one_step_long":  pair(folder, "lob_one_step_long", lob=LENGTH + grid),
        "lo_two_steps_long":  pair(folder, "lo_two_steps_long", lo=LENGTH + 2 * grid),
        "lob_two_steps_long": pair(folder, "lob_two_steps_long", lob=LENGTH + 2 * grid),
        "lo_wider":           pair(folder, "lo_wider", lo_width=WIDTH + 2 * grid),
        "lob_wider":          pair(folder, "lob_wider", lob_width=WIDTH + 2 * grid),
        "no_lob_label":       pair(folder, "no_lob_label", labels=("LO",)),
        "two_lo_labels":      pair(folder, "two_lo_labels", second="LO"),
        "bridged":            bridged(folder, "bridged"),
        "bridged_two_steps":  bridged(folder, "bridged_two_steps", extra=2 * grid),
        "stub":               side(folder, "stub", 1.0),
        "branch":             side(folder, "branch", WIDTH),
        "floating_label":     floating_label(folder, "floating_label"),
        "garbled":            garbled(folder),
    }
    return cases


if __name__ == "__main__":
    for name, path in write_all(Path(sys.argv[1] if len(sys.argv) > 1 else ".")).items():
        print(name, path)
