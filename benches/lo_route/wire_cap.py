# ==================================================================================================
# wire_cap.py
# Hand capacitance of a straight lane from kit values
# ==================================================================================================
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from buswell.tech import EXTRACT, KIT, TechError, extraction_statements

SPEC     = "libs.doc/doc/SG13G2_os_process_spec.pdf"
KEYWORDS = ("defaultareacap", "defaultperimeter", "defaultsidewall")
# Magic's nominal extraction variant, written () in the table, which holds the typical
# capacitances.
VARIANT  = ""


class WireCapError(RuntimeError):
    """A kit value is missing or cannot be read. The message names the file and the entry."""


@dataclass(frozen=True)
class Layer:
    area:            float  # aF/um2 to the substrate, from the process specification
    area_magic:      float  # aF/um2, Magic's defaultareacap, printed for reference
    fringe:          float  # aF/um of edge to the substrate, Magic's defaultperimeter
    sidewall:        float  # aF, Magic's defaultsidewall: cap x run / (space + offset)
    sidewall_offset: float  # um


def kit_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT


def number(text: str, where: str) -> float:
    try:
        value = float(text.replace(",", "."))
    except ValueError:
        raise WireCapError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise WireCapError(f"{where}: {text!r} is not a finite number")
    return value


# Process specification ----------------------------------------------------------------------------
# SG13G2 Process Specification, sections 2.16 (layer thickness values) and 2.17 (parasitic
# capacitances).
def spec_text(path: Path) -> str:
    try:
        from pypdf import PdfReader
        from pypdf.errors import PyPdfError
    except ImportError:
        raise WireCapError("pypdf is not installed, so the process specification cannot be read") from None
    if not path.is_file():
        raise WireCapError(f"the process specification {path} is missing")
    try:
        return "\n".join(page.extract_text() for page in PdfReader(path).pages)
    except (PyPdfError, OSError, ValueError) as err:
        raise WireCapError(f"cannot read the process specification {path}: {err}") from None


def spec_value(text: str, name: str, unit: str) -> float:
    """The target of one row of the specification's tables, in its own unit. A row gives min,
    target and max, or the target alone, ahead of its measurement condition (A.xx)."""
    rows = re.findall(rf"(?m)(?:^|\s){re.escape(name)}\s+(\S+)\s+(.*)$", text)
    where = f"process specification, row {name}"
    if len(rows) != 1:
        raise WireCapError(f"{where}: found {len(rows)} rows, expected 1")
    found_unit, rest = rows[0]
    if found_unit.replace("\u03bc", "u").replace("\u00b5", "u") != unit:
        raise WireCapError(f"{where}: unit {found_unit!r}, expected {unit}")
    words = rest.split()
    end = next((k for k, word in enumerate(words) if word.startswith("A.")), None)
    if end is None:
        raise WireCapError(f"{where}: no measurement condition after the values in {rest!r}")
    values = [number(word, where) for word in words[:end]]
    if len(values) not in (1, 3):
        raise WireCapError(f"{where}: {len(values)} values, expected the target or min, target and max")
    target = values[len(values) // 2]
    if not target > 0:
        raise WireCapError(f"{where}: the target {target} is not positive")
    return target


def area_capacitance(text: str, metal: int) -> float:
    """aF/um2 from Metal<metal> to the substrate.

    The specification gives Metal1's area capacitance to the substrate and each metal's to the
    one below, but no higher metal's to the substrate. The oxide between two metals is TILD
    thick, so its permittivity is CAMET x TILD, and a metal level where no metal is drawn is that
    same oxide, TMET thick. A higher metal sees all these layers in series."""
    inverse = 1 / spec_value(text, "CAMET1SUB", "aF/um²")
    for level in range(1, metal):
        between = spec_value(text, f"CAMET{level}/{level + 1}", "aF/um²")
        ratio = spec_value(text, f"TMET{level}", "nm") / spec_value(text, f"TILD{level}", "nm")
        inverse += (1 + ratio) / between
    return 1 / inverse


# Magic's extraction table -------------------------------------------------------------------------
def magic_values(path: Path, metal: int) -> dict[str, list[float]]:
    """The default capacitance lines of one metal's plane in the nominal variant."""
    try:
        statements = extraction_statements(path, VARIANT)
    except TechError as err:
        raise WireCapError(str(err)) from None

    plane, found = f"metal{metal}", {}
    for count, words in statements:
        if words[0] in KEYWORDS and len(words) >= 3 and words[2] == plane:
            if words[0] in found:
                raise WireCapError(f"{path}:{count}: a second {words[0]} for {plane}")
            found[words[0]] = [number(word, f"{path}:{count}") for word in words[3:]]

    for keyword in KEYWORDS:
        if not found.get(keyword):
            raise WireCapError(f"{path}: no {keyword} value for {plane} in variant ({VARIANT})")
    return found


def layer(metal: int) -> Layer:
    root = kit_root()
    magic = magic_values(root / EXTRACT, metal)
    sidewall = magic["defaultsidewall"]
    values = Layer(area=area_capacitance(spec_text(root / SPEC), metal),
                   area_magic=magic["defaultareacap"][0],
                   fringe=magic["defaultperimeter"][0],
                   sidewall=sidewall[0],
                   sidewall_offset=sidewall[1] if len(sidewall) > 1 else 0.0)
    for name in ("area_magic", "fringe", "sidewall"):
        if not getattr(values, name) > 0:
            raise WireCapError(f"Metal{metal}: the {name} capacitance {getattr(values, name)} is not positive")
    return values


# Figures ------------------------------------------------------------------------------------------
def figures(values: Layer, width: float, length: float, spacing: float) -> dict[str, float]:
    """fF of one lane beside its neighbour, and of the same wire alone. The neighbour hides the
    inner edge's fringe, so the lane counts the outer edge and the two ends."""
    gap = spacing + values.sidewall_offset
    if not gap > 0:
        raise WireCapError(f"spacing {spacing} um is within the sidewall offset {values.sidewall_offset} um")
    area   = values.area * width * length
    outer  = values.fringe * (length + 2 * width)
    inner  = values.fringe * length
    couple = values.sidewall * length / gap
    return {"c_area_ff":     area / 1000,
            "c_fringe_ff":   outer / 1000,
            "c_couple_ff":   couple / 1000,
            "c_lane_ff":     (area + outer + couple) / 1000,
            "c_isolated_ff": (area + outer + inner) / 1000}


# Command line -------------------------------------------------------------------------------------
def positive(text: str) -> float:
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive length")
    return value


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="wire_cap.py", description="Hand capacitance of a straight lane")
    parser.add_argument("--metal", type=int, required=True, help="lane metal, 2 for Metal2")
    parser.add_argument("--width", type=positive, required=True, help="lane width, um")
    parser.add_argument("--length", type=positive, required=True, help="lane length, um")
    parser.add_argument("--spacing", type=positive, required=True, help="space to the neighbouring lane, um")
    args = parser.parse_args(argv)

    try:
        values = layer(args.metal)
        result = figures(values, args.width, args.length, args.spacing)
    except WireCapError as err:
        print(f"wire_cap: {err}", file=sys.stderr)
        return 1

    print(f"area_af_per_um2 = {values.area:.4f}")
    print(f"area_magic_af_per_um2 = {values.area_magic:.4f}")
    print(f"fringe_af_per_um = {values.fringe:.4f}")
    print(f"sidewall_af = {values.sidewall:.4f}")
    print(f"sidewall_offset_um = {values.sidewall_offset:.4f}")
    for name, value in result.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
