# ==================================================================================================
# route.py
# LO and LOB drawn to one length and width
# ==================================================================================================
from __future__ import annotations

import math
import sys
from pathlib import Path

# run as a file from the repository
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from buswell.checks.runner import FAIL, OK, CheckError, guarded, run_plain  # noqa: E402

PROGRAM = "route-check"
USAGE   = "usage: python -m buswell.checks.route GDS [GDS ...]"
LANES   = ("LO", "LOB")
METALS  = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS    = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


# Lane shape ---------------------------------------------------------------------------------------
def lane_size(area: int, perimeter: int) -> tuple[int, int] | None:
    """(length, width) in database units of a hole-free Manhattan path of one width with flush
    ends, from its area A = w L and perimeter P = 2 L + 2 w, the longer of the two being the
    length. None when no such path has this area and perimeter."""
    discriminant = perimeter * perimeter - 16 * area
    if area <= 0 or discriminant < 0:
        return None
    root = math.isqrt(discriminant)
    if root * root != discriminant or (perimeter + root) % 4:
        return None
    length = (perimeter + root) // 4
    width = perimeter // 2 - length
    if width <= 0 or length * width != area:
        return None
    return length, width


# Net tracing --------------------------------------------------------------------------------------
def trace(kdb, metals: dict, cuts: list, start: int, seed) -> dict:
    """The shapes on each metal joined to the seed region on metal `start` through the cuts."""
    net = {index: kdb.Region() for index in metals}
    net[start] = metals[start].interacting(seed)
    while True:
        before = sum(region.count() for region in net.values())
        for below, cut in enumerate(cuts):
            above = below + 1
            if below not in metals or above not in metals or cut is None:
                continue
            joined = cut.interacting(net[below]) + cut.interacting(net[above])
            net[below] = metals[below].interacting(joined) + net[below]
            net[above] = metals[above].interacting(joined) + net[above]
            net[below].merge()
            net[above].merge()
        if sum(region.count() for region in net.values()) == before:
            return net


# Check of one cell --------------------------------------------------------------------------------
def check_cell(kdb, tech, layout, top) -> tuple[int, list[str]]:
    dbu = layout.dbu
    grid = int(round(tech.grid / dbu))

    def region(name: str):
        index = layout.find_layer(*tech.layer(name))
        if index is None:
            return kdb.Region()
        shapes = kdb.Region(top.begin_shapes_rec(index))
        shapes.merge()
        return shapes

    metals = {k: region(name) for k, name in enumerate(METALS)}
    cuts = [region(name) for name in CUTS]

    # lane labels
    found: dict[str, list] = {name: [] for name in LANES}
    for k, name in enumerate(METALS):
        index = layout.find_layer(*tech.layer(name, "text"))
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string in found:
                found[shape.text_string].append((k, shape.text_pos))
    for name, labels in found.items():
        if len(labels) != 1:
            raise CheckError(f"{len(labels)} {name} labels on the metals' text layers; the check needs one")

    # length and width of each lane
    sizes = {}
    for name, [(k, point)] in found.items():
        seed = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        net = trace(kdb, metals, cuts, k, seed)
        if net[k].is_empty():
            raise CheckError(f"the {name} label at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) lies on no {METALS[k]}")
        shadow = kdb.Region()
        for part in net.values():
            shadow += part
        shadow.merge()
        polygons = list(shadow.each())
        if len(polygons) != 1 or polygons[0].holes():
            raise CheckError(f"{name} is not one lane: its metals cover {len(polygons)} pieces")
        size = lane_size(shadow.area(), shadow.perimeter())
        if size is None:
            raise CheckError(f"{name} is not one lane of one width with flush ends "
                             f"(area {shadow.area() * dbu * dbu:.6f} um2, perimeter {shadow.perimeter() * dbu:.3f} um)")
        sizes[name] = size

    # verdict
    cell = f"{PROGRAM}: {top.name}: "
    (lo_length, lo_width), (lob_length, lob_width) = sizes["LO"], sizes["LOB"]
    um = lambda value: f"{value * dbu:.3f} um"  # noqa: E731
    if lo_width != lob_width:
        return FAIL, [f"{cell}LO is {um(lo_width)} wide and LOB {um(lob_width)}"]
    difference = abs(lo_length - lob_length)
    if difference > grid:
        return FAIL, [f"{cell}LO {um(lo_length)} and LOB {um(lob_length)} differ by {um(difference)}, "
                      f"more than one grid step of {um(grid)}"]
    return OK, [f"{cell}LO {um(lo_length)} and LOB {um(lob_length)}, {um(lo_width)} wide, "
                f"equal within one grid step"]


# Command line -------------------------------------------------------------------------------------
def run(argv: list[str]) -> int:
    return run_plain(PROGRAM, USAGE, argv, check_cell)


def main(argv: list[str] | None = None) -> int:
    return guarded(PROGRAM, run, sys.argv[1:] if argv is None else list(argv))


if __name__ == "__main__":
    sys.exit(main())
