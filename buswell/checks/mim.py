# ==================================================================================================
# mim.py
# Drawn MIM rectangles against the schematic's cap_cmim, exactly
# ==================================================================================================
from __future__ import annotations

import re
import sys
from fractions import Fraction
from functools import partial
from pathlib import Path

# run as a file from the repository
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from buswell.checks.runner import ERROR, FAIL, OK, CheckError, error, guarded, read_options, run_files  # noqa: E402

PROGRAM = "mim-check"
USAGE   = "usage: python -m buswell.checks.mim [--views DIR] GDS [GDS ...]"
VIEWS   = "views"
MODEL   = "cap_cmim"

# SPICE scale factors. A length with no factor is in metres.
SCALE = {"": Fraction(1), "t": Fraction(10) ** 12, "g": Fraction(10) ** 9, "meg": Fraction(10) ** 6,
         "k": Fraction(10) ** 3, "mil": Fraction(254, 10 ** 7), "m": Fraction(1, 10 ** 3),
         "u": Fraction(1, 10 ** 6), "n": Fraction(1, 10 ** 9), "p": Fraction(1, 10 ** 12),
         "f": Fraction(1, 10 ** 15), "a": Fraction(1, 10 ** 18)}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")


# Lengths ------------------------------------------------------------------------------------------
def _um(value: Fraction) -> str:
    """Exact, with at least three decimals. Every length read here is a finite decimal."""
    digits = 3
    while (value * 10 ** digits).denominator != 1 and digits < 18:
        digits += 1
    n = round(value * 10 ** digits)
    sign = "-" if n < 0 else ""
    whole, fraction = divmod(abs(n), 10 ** digits)
    return f"{sign}{whole}.{fraction:0{digits}d}"


def _length(text: str, what: str) -> Fraction:
    """A SPICE length in um, exactly."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise CheckError(f"{what}: {text!r} is not a number")
    number, suffix = match.groups()
    scale = SCALE.get(suffix.lower())
    if scale is None:
        raise CheckError(f"{what}: {text!r} has the unit suffix {suffix!r}, which is not a SPICE scale "
                         f"factor ({', '.join(k for k in SCALE if k)})")
    value = Fraction(number) * scale * 10 ** 6
    if value <= 0:
        raise CheckError(f"{what}: {text!r} is not a positive length")
    return value


# Schematic ----------------------------------------------------------------------------------------
def _lines(path: Path) -> list[tuple[int, str]]:
    """Logical lines with their first line number: continuations joined, comments dropped."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise CheckError(f"cannot read the schematic {path}: {err}") from None
    lines: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), 1):
        # inline comments, as ngspice reads them
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"{path}:{number}: a continuation line with no line before it")
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return lines


def read_schematic(path: Path, cell: str) -> list[tuple[str, str, Fraction, Fraction]]:
    """(instance name, its w= and l= as written, w and l in um) of each cap_cmim in the .subckt
    named cell. Any line of it that names cap_cmim must be such an instance with w and l alone."""
    if not path.is_file():
        raise CheckError(f"no schematic {path}")
    lines = _lines(path)

    # the cell's .subckt
    starts = [i for i, (_, line) in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise CheckError(f"{path} holds {len(starts)} .subckt {cell}; the check reads one")
    defined = {line.split()[1].lower() for _, line in lines
               if line.split()[0].lower() == ".subckt" and len(line.split()) > 1}
    body = []
    for number, line in lines[starts[0] + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            break
        if keyword == ".subckt":
            raise CheckError(f"{path}:{number}: a .subckt inside .subckt {cell}")
        body.append((number, line))
    else:
        raise CheckError(f"{path}: .subckt {cell} has no .ends")

    instances = []
    for number, line in body:
        where = f"{path}:{number}"
        tokens = re.sub(r"\s*=\s*", "=", line).split()

        # An instance of another subcircuit of this file could hold cap_cmim the check would
        # not see.
        if tokens[0][0] in "xX":
            named = [token for token in tokens[1:] if "=" not in token]
            if named and named[-1].lower() in defined:
                raise CheckError(f"{where}: instance {tokens[0]} of .subckt {named[-1]} in this file; "
                                 f"the check does not read nested subcircuits")
        if MODEL not in line.lower():
            continue

        # Xname nets... cap_cmim w=.. l=..
        first_param = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
        if (tokens[0][0] not in "xX" or first_param < 3 or tokens[first_param - 1].lower() != MODEL
                or any("=" not in token for token in tokens[first_param:])):
            raise CheckError(f"{where}: cannot read {line!r} as an X instance of {MODEL} with w= and l=")
        params: dict[str, str] = {}
        for token in tokens[first_param:]:
            key, _, value = token.partition("=")
            key = key.lower()
            if key in params:
                raise CheckError(f"{where}: {tokens[0]} gives {key}= twice")
            params[key] = value
        if set(params) != {"w", "l"}:
            extra = sorted(set(params) - {"w", "l"})
            missing = sorted({"w", "l"} - set(params))
            said = (f"has no {' or '.join(k + '=' for k in missing)}" if missing
                    else f"gives {' '.join(k + '=' for k in extra)}, which the check does not read")
            raise CheckError(f"{where}: {tokens[0]} {said}; a {MODEL} must give w and l alone")
        w = _length(params["w"], f"{where}: {tokens[0]} w")
        l = _length(params["l"], f"{where}: {tokens[0]} l")
        instances.append((tokens[0], f"w={params['w']} l={params['l']}", w, l))
    return instances


# Check of one cell --------------------------------------------------------------------------------
def check_cell(kdb, tech, layout, top, views: Path = Path(VIEWS)) -> tuple[int, list[str]]:
    schematic = read_schematic(Path(views) / f"{top.name}.spice", top.name)
    dbu = Fraction(str(layout.dbu))

    def region(name: str):
        layer_index = layout.find_layer(*tech.layer(name))
        if layer_index is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(layer_index)).merged()

    def centre(box) -> tuple[Fraction, Fraction]:
        return (Fraction(box.left + box.right, 2) * dbu, Fraction(box.bottom + box.top, 2) * dbu)

    def at(xy) -> str:
        return f"({_um(xy[0])}, {_um(xy[1])})"

    mim, vmim = region("MIM"), region("Vmim")

    # drawn rectangles, as (width along x, length along y)
    shapes, drawn = [], []
    for poly in mim.each():
        box = poly.bbox()
        if poly.is_box() and poly.holes() == 0:
            drawn.append((centre(box), (box.width() * dbu, box.height() * dbu)))
        else:
            shapes.append((centre(box), f"MIM at {at(centre(box))} is not a rectangle"))
    drawn.sort()

    # One multiset against the other, with no tolerance. The kit draws on its grid, and one grid
    # step must fail. Which unit of a size is the one too many cannot be told, so a size whose
    # counts differ gets one line with every drawn unit and every cap_cmim of that size.
    at_size: dict[tuple[Fraction, Fraction], list] = {}
    for xy, size in drawn:
        at_size.setdefault(size, []).append(xy)
    named: dict[tuple[Fraction, Fraction], list[str]] = {}
    for name, _, w, l in schematic:
        named.setdefault((w, l), []).append(name)
    unmatched = []
    for size in sorted(set(at_size) | set(named)):
        places, names = at_size.get(size, []), named.get(size, [])
        if len(places) == len(names):
            continue
        text = f"MIM of w x l = {_um(size[0])} x {_um(size[1])} um: {len(places)} drawn"
        if places:
            text += " at " + " ".join(at(xy) for xy in places)
        text += f", {len(names)} {MODEL} in the schematic"
        if names:
            text += f" ({' '.join(names)})"
        unmatched.append(text)

    # Vmim NOT MIM
    outside = vmim - mim
    stray = sorted((centre(poly.bbox()), f"Vmim at {at(centre(poly.bbox()))} is not inside MIM")
                   for poly in vmim.interacting(outside).each())

    # verdict
    cell = f"{PROGRAM}: {top.name}: "
    failing = [text for _, text in sorted(shapes)] + unmatched + [text for _, text in stray]
    if failing:
        return FAIL, [cell + text for text in failing]
    if not drawn and not schematic:
        return OK, [f"{cell}no MIM and no {MODEL}, nothing to compare"]
    return OK, [f"{cell}{len(drawn)} MIM rectangles equal the schematic's {len(schematic)} {MODEL} "
                f"in w and l, and every Vmim lies inside MIM"]


# Command line -------------------------------------------------------------------------------------
def _views(value: str) -> Path:
    if not value:
        raise CheckError(f"--views needs a folder; {USAGE}")
    return Path(value)


def run(argv: list[str]) -> int:
    try:
        paths, views = read_options(argv, "--views", _views, Path(VIEWS), "a folder", USAGE)
    except CheckError as err:
        error(PROGRAM, str(err))
        return ERROR
    return run_files(PROGRAM, [path for _, path in paths], partial(check_cell, views=views))


def main(argv: list[str] | None = None) -> int:
    return guarded(PROGRAM, run, sys.argv[1:] if argv is None else list(argv))


if __name__ == "__main__":
    sys.exit(main())
