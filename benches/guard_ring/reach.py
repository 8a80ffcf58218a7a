# ==================================================================================================
# reach.py
# Guard-ring reach against the latch-up distance
# ==================================================================================================
from __future__ import annotations

import sys

import klayout.db as kdb

from buswell.tech import TechError, load

LATCH_UP = {"ptap": "LU_b", "ntap": "LU_a"}


# Measurement --------------------------------------------------------------------------------------
def tie_region(layout: kdb.Layout, top: kdb.Cell, kind: str, tech) -> kdb.Region:
    def region(name):
        layer, datatype = tech.layer(name)
        return kdb.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    if kind == "ptap":
        return (activ & psd) - nwell
    return (activ & nwell) - psd


def reach_dbu(hole: kdb.Region) -> int:
    """Largest d (in database units) for which the hole shrunk by d is not empty."""
    lo, hi = 0, max(hole.bbox().width(), hole.bbox().height())
    while lo < hi:
        mid = (lo + hi + 1) // 2
        if hole.sized(-mid).is_empty():
            hi = mid - 1
        else:
            lo = mid
    return lo


# Command line -------------------------------------------------------------------------------------
def main(argv) -> int:
    if len(argv) != 3 or argv[2] not in LATCH_UP:
        print("reach: usage: reach.py GDS ptap|ntap", file=sys.stderr)
        return 1
    path, kind = argv[1], argv[2]

    # layout
    try:
        tech = load()
        layout = kdb.Layout()
        layout.read(path)
    except (TechError, RuntimeError, OSError) as err:
        print(f"reach: cannot read {path}: {err}", file=sys.stderr)
        return 1
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"reach: {path} has {len(tops)} top cells, not one", file=sys.stderr)
        return 1

    # holes of the tie
    holes = tie_region(layout, tops[0], kind, tech).merged().holes()
    if holes.is_empty():
        print(f"reach: {path} holds no closed {kind} ring", file=sys.stderr)
        return 1

    # figures
    reach = max(reach_dbu(kdb.Region(h)) for h in holes.each()) * layout.dbu
    limit = tech.rule(LATCH_UP[kind])
    print(f"reach_um = {reach:.3f}")
    print(f"lu_margin_um = {limit - reach:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
