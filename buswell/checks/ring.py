# ==================================================================================================
# ring.py
# Every MOS gate inside a closed ring of its kind
# ==================================================================================================
from __future__ import annotations

import sys
from pathlib import Path

# run as a file from the repository
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from buswell.checks.runner import FAIL, OK, CheckError, guarded, run_plain  # noqa: E402

PROGRAM = "ring-check"
USAGE   = "usage: python -m buswell.checks.ring GDS [GDS ...]"
RING_OF = {"nmos": "ptap", "pmos": "ntap"}


def _database_units(value: float, dbu: float, what: str) -> int:
    units = value / dbu
    if abs(units - round(units)) > 1e-6:
        raise CheckError(f"{what} of {value} um is not a whole number of the GDS's {dbu} um units")
    return int(round(units))


# Check of one cell --------------------------------------------------------------------------------
def check_cell(kdb, tech, layout, top) -> tuple[int, list[str]]:
    dbu = layout.dbu

    def region(name: str):
        layer_index = layout.find_layer(*tech.layer(name))
        if layer_index is None:
            return kdb.Region()
        shapes = kdb.Region(top.begin_shapes_rec(layer_index))
        shapes.merge()
        return shapes

    activ   = region("Activ")
    gatpoly = region("GatPoly")
    psd     = region("pSD")
    nwell   = region("NWell")
    cont    = region("Cont")
    metal1  = region("Metal1")

    # Contacts are grown by half the largest gap the ring drawer leaves between them (Cnt.b, or
    # Cnt.b1 past Cnt.b1_nr rows) plus one grid step. Neighbouring contacts then merge into one
    # band, while the gap of a missing contact (at least Cnt.b + Cnt.a + Cnt.b) stays open.
    gap = max(tech.rule("Cnt_b"), tech.rule("Cnt_b1"))
    grow = _database_units(gap / 2 + tech.grid, dbu, "half the contact gap plus a grid step")
    grown = cont.sized(grow)

    # A gate is ringed when it lies in a hole of the contacted band of its kind. A cut ring, a
    # missing contact or a lone tie bar leaves no such hole.
    ties = {
        "ptap": (activ & psd) - nwell,
        "ntap": ((activ & nwell) - psd) - gatpoly,
    }
    inside = {kind: ((tie & metal1) & grown).merged().holes() for kind, tie in ties.items()}

    # each gate
    failing = []
    count = 0
    for poly in (gatpoly & activ).merged().each():
        count += 1
        gate = kdb.Region(poly)
        if (gate & nwell).is_empty() and (gate & psd).is_empty():
            kind = "nmos"
        elif (gate - nwell).is_empty() and (gate - psd).is_empty():
            kind = "pmos"
        else:
            kind = "mos"

        box = poly.bbox()
        x = (box.left + box.right) / 2 * dbu
        y = (box.bottom + box.top) / 2 * dbu
        at = f"({x:.3f}, {y:.3f})"
        if kind == "mos":
            failing.append((x, y, f"mos gate at {at} is neither nmos nor pmos, so no ring kind applies"))
        elif not (gate - inside[RING_OF[kind]]).is_empty():
            failing.append((x, y, f"{kind} gate at {at} is not inside a closed {RING_OF[kind]} ring"))

    # verdict
    cell = f"{PROGRAM}: {top.name}: "
    if failing:
        failing.sort(key=lambda entry: (entry[0], entry[1]))
        return FAIL, [cell + text for _, _, text in failing]
    return OK, [f"{cell}{count} gates, each inside a closed ring"]


# Command line -------------------------------------------------------------------------------------
def run(argv: list[str]) -> int:
    return run_plain(PROGRAM, USAGE, argv, check_cell)


def main(argv: list[str] | None = None) -> int:
    return guarded(PROGRAM, run, sys.argv[1:] if argv is None else list(argv))


if __name__ == "__main__":
    sys.exit(main())
