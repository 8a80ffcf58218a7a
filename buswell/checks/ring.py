"""ring-check: every MOS gate of a layout lies inside a closed guard ring of its kind.

    python -m buswell.checks.ring GDS [GDS ...]

An NMOS gate must lie inside a closed ptap ring (a p+ substrate tie), a PMOS gate inside a closed
ntap ring (an n+ well tie). Each GDS holds exactly one top cell; messages name it.

Shapes, on the kit's layers (buswell.tech), flattened from the top cell:
- gate: GatPoly AND Activ, one gate per merged piece. NMOS: outside NWell and outside pSD.
  PMOS: inside NWell and inside pSD. A gate that is neither (partly in NWell or pSD, or in one of
  them only) has no ring kind and is reported as a failure of kind 'mos'.
- ties: ptap = Activ AND pSD NOT NWell; ntap = Activ AND NWell NOT pSD NOT GatPoly.
- contacted band of a ring = tie AND Metal1 AND (Cont sized by half the largest contact gap
  that guard_ring draws, plus one grid step). A gate is ringed when it lies inside the holes of
  the merged band of its kind. A band with a missing contact, a cut ring, or a tie bar has no
  hole around the gate.

Output on stdout, one file after the other:
  ring-check: <cell>: <nmos|pmos> gate at (<x>, <y>) is not inside a closed <ptap|ntap> ring
  ring-check: <cell>: mos gate at (<x>, <y>) is neither nmos nor pmos, so no ring kind applies
      one line per failing gate, ordered by the centre (x, y) of its bounding box in um; or
  ring-check: <cell>: <n> gates, each inside a closed ring

Exit status: 0 every gate ringed, 1 a gate not ringed, 2 the check could not run (no argument,
a missing, garbled or truncated GDS, not one top cell, a layer the kit's layer table does not
know, no kit, any exception). An error goes to stderr as `ring-check: error: ...` and the file
it concerns gets no verdict line. With several files the status is the worst of them (2 > 1 > 0).
"""
from __future__ import annotations

import sys
from pathlib import Path

if not __package__:  # run as a file: buswell is found from the repository root
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from buswell.checks.runner import ERROR, FAIL, OK, CheckError, error, guarded, run_files  # noqa: E402

PROG = "ring-check"
RING_OF = {"nmos": "ptap", "pmos": "ntap"}


def _dbu_units(value: float, dbu: float, what: str) -> int:
    n = value / dbu
    if abs(n - round(n)) > 1e-6:
        raise CheckError(f"{what} of {value} um is not a whole number of the GDS's {dbu} um units")
    return int(round(n))


def check_cell(kdb, tech, layout, top) -> tuple[int, list[str]]:
    """(status, stdout lines) for one top cell."""
    dbu = layout.dbu

    def region(name: str):
        li = layout.find_layer(*tech.layer(name))
        if li is None:
            return kdb.Region()
        r = kdb.Region(top.begin_shapes_rec(li))
        r.merge()
        return r

    activ, gatpoly, psd, nwell = region("Activ"), region("GatPoly"), region("pSD"), region("NWell")
    cont, metal1 = region("Cont"), region("Metal1")

    # guard_ring (contact_pitch) spaces a ring's contacts Cnt.b apart, or Cnt.b1 in corner arrays of
    # more than Cnt.b1_nr rows. Grown by half the larger gap plus one grid step, neighbouring
    # contacts merge into one band; the gap a missing contact leaves (at least Cnt.b + Cnt.a + Cnt.b)
    # stays open.
    gap = max(tech.rule("Cnt_b"), tech.rule("Cnt_b1"))
    grow = _dbu_units(gap / 2 + tech.grid, dbu, "half the contact gap plus a grid step")
    cut = cont.sized(grow)
    ties = {"ptap": (activ & psd) - nwell, "ntap": ((activ & nwell) - psd) - gatpoly}
    inside = {kind: ((tie & metal1) & cut).merged().holes() for kind, tie in ties.items()}

    gates = (gatpoly & activ).merged()
    failing = []
    n = 0
    for poly in gates.each():
        n += 1
        g = kdb.Region(poly)
        if (g & nwell).is_empty() and (g & psd).is_empty():
            kind = "nmos"
        elif (g - nwell).is_empty() and (g - psd).is_empty():
            kind = "pmos"
        else:
            kind = "mos"
        box = poly.bbox()
        x, y = (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu
        if kind == "mos":
            failing.append((x, y, "mos gate at ({x:.3f}, {y:.3f}) is neither nmos nor pmos, "
                                  "so no ring kind applies"))
        elif not (g - inside[RING_OF[kind]]).is_empty():
            failing.append((x, y, kind + " gate at ({x:.3f}, {y:.3f}) is not inside a closed "
                                  + RING_OF[kind] + " ring"))
    cell = top.name
    if failing:
        failing.sort(key=lambda f: (f[0], f[1]))
        return FAIL, [f"{PROG}: {cell}: " + text.format(x=x, y=y) for x, y, text in failing]
    return OK, [f"{PROG}: {cell}: {n} gates, each inside a closed ring"]


def run(argv: list[str]) -> int:
    if not argv:
        error(PROG, "no GDS given; usage: python -m buswell.checks.ring GDS [GDS ...]")
        return ERROR
    options = [a for a in argv if a.startswith("-")]
    if options:
        error(PROG, f"unknown option {options[0]}; usage: python -m buswell.checks.ring GDS [GDS ...]")
        return ERROR
    return run_files(PROG, argv, check_cell)


def main(argv: list[str] | None = None) -> int:
    return guarded(PROG, run, sys.argv[1:] if argv is None else list(argv))


if __name__ == "__main__":
    sys.exit(main())
