# ==================================================================================================
# runner.py
# GDS reading and exit status shared by the checks
# ==================================================================================================
from __future__ import annotations

import sys
from pathlib import Path

OK    = 0
FAIL  = 1
ERROR = 2

# HEADER record (length 6, type 0x00, data type 0x02)
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    """The check cannot decide on this input."""


def error(program: str, message: str) -> None:
    print(f"{program}: error: {message}", file=sys.stderr, flush=True)


# Reading ------------------------------------------------------------------------------------------
def read_top(kdb, tech, path: Path):
    # file and stream format
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with open(path, "rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDSII stream (no HEADER record at its start)")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise CheckError(f"{path}: cannot read the GDS: {err}") from None

    # one top cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path}: {len(tops)} top cells ({names}); the check takes one")

    # layers the kit knows
    known = set(tech.layers.values())
    unknown = sorted({(info.layer, info.datatype) for info in layout.layer_infos()} - known)
    if unknown:
        listed = " ".join(f"{layer}/{datatype}" for layer, datatype in unknown)
        raise CheckError(f"{path}: layer {listed} is not in the kit's layer table")
    return layout, tops[0]


# Command line -------------------------------------------------------------------------------------
def read_options(argv: list[str], option: str, read, default, need: str, usage: str):
    """GDS paths, each with the value of the option given last before it, and the value given
    last of all. read turns the option's text into its value and raises CheckError."""
    value, paths, i = default, [], 0
    while i < len(argv):
        arg = argv[i]
        if arg == option or arg.startswith(option + "="):
            if arg == option:
                if i + 1 == len(argv):
                    raise CheckError(f"{option} needs {need}; {usage}")
                i += 1
                text = argv[i]
            else:
                text = arg.partition("=")[2]
            value = read(text)
        elif arg.startswith("-"):
            raise CheckError(f"unknown option {arg}; {usage}")
        else:
            paths.append((value, arg))
        i += 1
    if not paths:
        raise CheckError(f"no GDS given; {usage}")
    return paths, value


# Running ------------------------------------------------------------------------------------------
def run_files(program: str, paths: list[str], check) -> int:
    """check(kdb, tech, layout, top) returns (status, stdout lines). The worst status is returned."""
    try:
        import klayout.db as kdb
    except ImportError as err:
        error(program, f"KLayout's Python module klayout.db cannot be imported: {err}")
        return ERROR
    from buswell.tech import TechError, load

    try:
        tech = load()
    except TechError as err:
        error(program, f"cannot load the kit: {err}")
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
            error(program, str(err))
            status, lines = ERROR, []
        except Exception as err:
            error(program, f"{path}: internal error: {type(err).__name__}: {err}")
            status, lines = ERROR, []
        for line in lines:
            print(line)
        sys.stdout.flush()
        worst = max(worst, status)
    return worst


def run_plain(program: str, usage: str, argv: list[str], check) -> int:
    """GDS paths and no option, each file judged by check."""
    if not argv:
        error(program, f"no GDS given; {usage}")
        return ERROR
    options = [arg for arg in argv if arg.startswith("-")]
    if options:
        error(program, f"unknown option {options[0]}; {usage}")
        return ERROR
    return run_files(program, argv, check)


def guarded(program: str, run, argv: list[str]) -> int:
    """BaseException is caught as well. A check stopped by anything at all, SystemExit and
    KeyboardInterrupt included, must end in ERROR and never look like a pass."""
    try:
        return run(argv)
    except BaseException as err:
        # stderr itself may be gone
        try:
            error(program, f"internal error: {type(err).__name__}: {err}")
        except BaseException:
            pass
        return ERROR
