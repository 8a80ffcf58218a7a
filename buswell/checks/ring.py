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

PROG = "ring-check"
OK, FAIL, ERROR = 0, 1, 2
# A GDSII stream opens with its HEADER record: length 6, record type 0x00, data type 0x02.
GDS_HEADER = b"\x00\x06\x00\x02"
RING_OF = {"nmos": "ptap", "pmos": "ntap"}


class CheckError(Exception):
    """The check cannot decide on this input."""


def _error(message: str) -> None:
    print(f"{PROG}: error: {message}", file=sys.stderr, flush=True)


def _dbu_units(value: float, dbu: float, what: str) -> int:
    n = value / dbu
    if abs(n - round(n)) > 1e-6:
        raise CheckError(f"{what} of {value} um is not a whole number of the GDS's {dbu} um units")
    return int(round(n))


def _read(kdb, tech, path: Path):
    """The layout and its one top cell; CheckError for anything that is not such a GDS."""
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with open(path, "rb") as f:
        head = f.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDSII stream (no HEADER record at its start)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise CheckError(f"{path}: cannot read the GDS: {err}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(c.name for c in tops) or "none"
        raise CheckError(f"{path}: {len(tops)} top cells ({names}); the check takes one")
    known = set(tech.layers.values())
    unknown = sorted({(i.layer, i.datatype) for i in layout.layer_infos()} - known)
    if unknown:
        listed = " ".join(f"{lay}/{dt}" for lay, dt in unknown)
        raise CheckError(f"{path}: layer {listed} is not in the kit's layer table")
    return layout, tops[0]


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
        _error("no GDS given; usage: python -m buswell.checks.ring GDS [GDS ...]")
        return ERROR
    options = [a for a in argv if a.startswith("-")]
    if options:
        _error(f"unknown option {options[0]}; usage: python -m buswell.checks.ring GDS [GDS ...]")
        return ERROR
    try:
        import klayout.db as kdb
    except ImportError as err:
        _error(f"KLayout's Python module klayout.db cannot be imported: {err}")
        return ERROR
    from buswell.tech import TechError, load

    try:
        tech = load()
    except TechError as err:
        _error(f"cannot load the kit: {err}")
        return ERROR
    worst = OK
    for arg in argv:
        path = Path(arg)
        try:
            layout, top = _read(kdb, tech, path)
            status, lines = check_cell(kdb, tech, layout, top)
        except (CheckError, TechError) as err:
            _error(str(err))
            status, lines = ERROR, []
        except Exception as err:  # an unforeseen failure is no verdict
            _error(f"{path}: internal error: {type(err).__name__}: {err}")
            status, lines = ERROR, []
        for line in lines:
            print(line)
        sys.stdout.flush()
        worst = max(worst, status)
    return worst


def main(argv: list[str] | None = None) -> int:
    try:
        return run(sys.argv[1:] if argv is None else list(argv))
    except BaseException as err:  # whatever happens, a crash exits 2 and gives no verdict
        try:
            _error(f"internal error: {type(err).__name__}: {err}")
        except BaseException:
            pass
        return ERROR


if __name__ == "__main__":
    if not __package__:  # run as a file: buswell is found from the repository root
        sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    sys.exit(main())
