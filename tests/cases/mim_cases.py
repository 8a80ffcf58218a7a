# ==================================================================================================
# mim_cases.py
# GDS cases and their schematics for the MIM check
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

# A unit is W wide along x and L long along y, so that a swap of w and l shows. PITCH keeps the
# units of a case far apart.
W     = 4.0   # um
L     = 6.0   # um
PITCH = 20.0  # um

write   = ring_cases.write
garbled = ring_cases.garbled


# Drawing ------------------------------------------------------------------------------------------
def _cell(name: str) -> tuple[gdstk.Cell, Drawer]:
    gds = gdstk.Cell(name)
    return gds, Drawer(load(), gds)


def unit(draw: Drawer, x0: float, y0: float, w: float = W, l: float = L, via: Box | None = None) -> Box:
    """A cap_cmim unit with its lower left MIM corner at (x0, y0): the MIM, its Metal5 plate
    grown by MIM.c, one Vmim of TV1.a at the centre or at via, and TopMetal1 over the MIM."""
    tech = draw.tech
    mim = draw.rect("MIM", Box(x0, y0, x0 + w, y0 + l))
    draw.rect("Metal5", mim.grow(tech.rule("Mim_c")))
    cut = tech.rule("TV1_a")
    draw.rect("Vmim", via or Box(mim.cx - cut / 2, mim.cy - cut / 2, mim.cx + cut / 2, mim.cy + cut / 2))
    draw.rect("TopMetal1", mim)
    return mim


def spice(folder: Path, name: str, params: list[str], lines: list[str] | None = None) -> Path:
    """The schematic NAME.spice beside the GDS: one cap_cmim from TOP to B for each parameter
    string of params ("w=4u l=6u"), or the instance lines given."""
    body = lines if lines is not None else [f"XC{i} TOP B cap_cmim {text}" for i, text in enumerate(params)]
    path = Path(folder) / f"{name}.spice"
    path.write_text("\n".join([f"* mim case {name}", f".subckt {name} TOP B", *body, f".ends {name}", ""]))
    return path


def size(w: float = W, l: float = L) -> str:
    return f"w={w:g}u l={l:g}u"


def case(folder: Path, name: str, units: list[tuple[float, float, float, float]], params: list[str],
         lines: list[str] | None = None) -> Path:
    """Units (x0, y0, w, l) and the schematic's cap_cmim."""
    gds, draw = _cell(name)
    for x0, y0, w, l in units:
        unit(draw, x0, y0, w, l)
    if not units:
        draw.rect("Metal1", Box(0, 0, 1, 1))
    spice(folder, name, params, lines)
    return write(folder, name, gds)


# Cases --------------------------------------------------------------------------------------------
def vmim_case(folder: Path, name: str, past: float) -> Path:
    """One unit whose Vmim has its right edge past steps of the grid beyond the MIM's right
    edge. At 0 the cut lies flush with the edge, wholly inside."""
    tech = load()
    gds, draw = _cell(name)
    cut = tech.rule("TV1_a")
    right = W + past * tech.grid
    unit(draw, 0, 0, via=Box(right - cut, L / 2 - cut / 2, right, L / 2 + cut / 2))
    spice(folder, name, [size()])
    return write(folder, name, gds)


def not_rectangle(folder: Path) -> Path:
    """A W x L unit with a strip along its bottom edge reaching 2 um further right: one L-shaped
    MIM."""
    gds, draw = _cell("not_rectangle")
    unit(draw, 0, 0)
    draw.rect("MIM", Box(W - 1, 0, W + 2, 1))
    spice(folder, "not_rectangle", [size()])
    return write(folder, "not_rectangle", gds)


def unequal(folder: Path, name: str, small_left: bool) -> Path:
    """A 4 x 4 unit and a 4 x 6 unit side by side, the small one left or right, against a
    schematic of 5 x 5 and 5 x 7 (in the other order when the small one is right)."""
    small, large = (W, W), (W, L)
    first, second = (small, large) if small_left else (large, small)
    params = [size(5, 5), size(5, 7)]
    return case(folder, name, [(0, 0, *first), (PITCH, 0, *second)], params if small_left else params[::-1])


def write_all(folder: Path) -> dict:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    grid = load().grid
    one = [(0, 0, W, L)]
    paths = {
        "exact":           case(folder, "exact", one, [size()]),
        "short_x":         case(folder, "short_x", [(0, 0, W - grid, L)], [size()]),
        "short_y":         case(folder, "short_y", [(0, 0, W, L - grid)], [size()]),
        "swapped":         case(folder, "swapped", one, [size(L, W)]),
        "extra_unit":      case(folder, "extra_unit", one + [(PITCH, 0, W, L)], [size()]),
        "missing_unit":    case(folder, "missing_unit", one, [size(), size()]),
        "vmim_outside":    vmim_case(folder, "vmim_outside", 1),
        "vmim_inside":     vmim_case(folder, "vmim_inside", 0),
        "not_rectangle":   not_rectangle(folder),
        "unequal_a":       unequal(folder, "unequal_a", small_left=True),
        "unequal_b":       unequal(folder, "unequal_b", small_left=False),
        "mim_without_cap": case(folder, "mim_without_cap", one, []),
        "cap_without_mim": case(folder, "cap_without_mim", [], [size()]),
        "neither":         case(folder, "neither", [], []),
        "several_units":   case(folder, "several_units", [(0, 0, W, L), (PITCH, 0, L, W), (0, PITCH, W, L)],
                                [size(L, W), size(), size()]),

        # inputs the check cannot decide on
        "garbled":         garbled(folder),
        "no_schematic":    write(folder, "no_schematic", _cell("no_schematic")[0]),
        "garbled_w":       case(folder, "garbled_w", one, ["w=four l=6u"]),
        "empty_l":         case(folder, "empty_l", one, ["w=4u l="]),
        "unknown_suffix":  case(folder, "unknown_suffix", one, ["w=4um l=6u"]),
        "no_w":            case(folder, "no_w", one, ["l=6u"]),
        "other_param":     case(folder, "other_param", one, ["w=4u l=6u m=2"]),
        "not_positive":    case(folder, "not_positive", one, ["w=0u l=6u"]),
        "not_an_instance": case(folder, "not_an_instance", one, [], ["C0 TOP B cap_cmim w=4u l=6u"]),
        "no_subckt":       case(folder, "no_subckt", one, [size()]),
    }

    # The schematic of no_subckt names another cell.
    path = folder / "no_subckt.spice"
    path.write_text(path.read_text().replace("no_subckt", "other_cell"))
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python tests/cases/mim_cases.py OUTDIR")
    for name, path in write_all(Path(sys.argv[1])).items():
        print(f"{name}: {path}")
