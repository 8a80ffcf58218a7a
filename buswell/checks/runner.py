"""What buswell's layout checks share: reading a GDS of one top cell on the kit's layers, and
running a check over several files with one exit status.

Exit status of a check: 0 every file passes, 1 a file fails, 2 the check could not run (no
argument, a missing, garbled or truncated GDS, not one top cell, a layer the kit's layer table
does not know, no kit, any exception). An error goes to stderr as `<prog>: error: ...` and the file
it concerns gets no verdict line. With several files the status is the worst (2 > 1 > 0).
"""
from __future__ import annotations

import sys
from pathlib import Path

OK, FAIL, ERROR = 0, 1, 2
# A GDSII stream opens with its HEADER record: length 6, record type 0x00, data type 0x02.
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    """The check cannot decide on this input."""


def error(prog: str, message: str) -> None:
    print(f"{prog}: error: {message}", file=sys.stderr, flush=True)


def read_top(kdb, tech, path: Path):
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


def run_files(prog: str, paths: list[str], check) -> int:
    """Runs check(kdb, tech, layout, top) -> (status, stdout lines) on each file and returns the
    worst status; a CheckError raised inside a cell's check is reported with the file and cell."""
    try:
        import klayout.db as kdb
    except ImportError as err:
        error(prog, f"KLayout's Python module klayout.db cannot be imported: {err}")
        return ERROR
    from buswell.tech import TechError, load

    try:
        tech = load()
    except TechError as err:
        error(prog, f"cannot load the kit: {err}")
        return ERROR
    worst = OK
    for arg in paths:
        path = Path(arg)
        try:
            layout, top = read_top(kdb, tech, path)
            try:
                status, lines = check(kdb, tech, layout, top)
            except CheckError as err:
                raise CheckError(f"{path}: {top.name}: {err}") from None
        except (CheckError, TechError) as err:
            error(prog, str(err))
            status, lines = ERROR, []
        except Exception as err:  # an unforeseen failure is no verdict
            error(prog, f"{path}: internal error: {type(err).__name__}: {err}")
            status, lines = ERROR, []
        for line in lines:
            print(line)
        sys.stdout.flush()
        worst = max(worst, status)
    return worst


def guarded(prog: str, run, argv: list[str]) -> int:
    """run(argv), where whatever happens a crash exits 2 and gives no verdict."""
    try:
        return run(argv)
    except BaseException as err:
        try:
            error(prog, f"internal error: {type(err).__name__}: {err}")
        except BaseException:
            pass
        return ERROR
