# ==================================================================================================
# compare.py
# The two-path equations against the transistor-level figures
# ==================================================================================================
from __future__ import annotations

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit, twopath
from .design import F_IF, F_LO
from .render import read_sizes
from .twopath import SizingError

ROOT   = kit.ROOT
SIZES  = ROOT / "designs" / "npath_mixer" / "sizes.toml"
DECK   = ROOT / "benches" / "npath_mixer" / "tran.sp"
CORNER = "tt"
# largest difference of the gain at tt, in dB
GAIN_DB = 1.0
FIELDS  = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "extracted")


@dataclass(frozen=True)
class Value:
    value:   float
    unit:    str
    netlist: str


# Inputs -------------------------------------------------------------------------------------------
def read_values(path: Path) -> dict[tuple[str, str], Value]:
    """The rows of signoff's values.csv, keyed by (row, where). A row and place given twice, an
    unknown netlist or a value that is not a finite number is refused."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise SizingError(f"cannot read values {path}: {err}") from None
    lines = text.splitlines()
    if not lines or lines[0].split(",") != FIELDS:
        raise SizingError(f"{path}: the first line is not {','.join(FIELDS)}")

    values = {}
    for number, row in enumerate(csv.reader(lines[1:]), start=2):
        if len(row) != len(FIELDS):
            raise SizingError(f"{path}:{number}: {len(row)} fields, not {len(FIELDS)}")
        name, where, value, unit, netlist = row
        try:
            number_value = float(value)
        except ValueError:
            number_value = math.nan
        if not math.isfinite(number_value) or netlist not in NETLISTS:
            raise SizingError(f"{path}:{number}: cannot read {','.join(row)!r}")
        if (name, where) in values:
            raise SizingError(f"{path}:{number}: row {name} at {where} is given twice")
        values[name, where] = Value(number_value, unit, netlist)
    return values


def figure(values: dict, row: str, unit: str, where: str = CORNER) -> Value:
    found = values.get((row, where))
    if found is None:
        raise SizingError(f"values hold no row {row} at {where}")
    if found.unit != unit:
        raise SizingError(f"row {row} at {where} is in {found.unit!r}, not {unit}")
    return found


def bench_source(deck: Path = DECK) -> float:
    """The source resistance of the tran bench, from its .param line."""
    try:
        text = Path(deck).read_text()
    except OSError as err:
        raise SizingError(f"cannot read the bench {deck}: {err}") from None
    found = re.findall(r"^\.param\s+rs\s*=\s*([0-9.]+)\s*$", text, re.M)
    if len(found) != 1:
        raise SizingError(f"{deck}: .param rs is set on {len(found)} lines, not one")
    return float(found[0])


# Model --------------------------------------------------------------------------------------------
def model_gain(rs: float, ron: float, unit_f: float, r_if: float, units_to_vss: int,
               units_between: int, overlap_s: float) -> float:
    """Gain in dB at the IF against EMF/2, eq. 4 with the split banks and the overlap shunt."""
    c_if = twopath.effective_capacitance(units_to_vss * unit_f, units_between * unit_f)
    load = 1 / (1 / r_if + 1 / twopath.overlap_shunt(ron, F_LO, overlap_s))
    return 20 * math.log10(twopath.output_gain(F_IF, rs, ron, c_if, load))


def kit_model_gain(overlap_s: float, folder: Path, sizes_path: Path = SIZES) -> float:
    """model_gain with the bare switch, the unit and the rppd from the kit's models at tt."""
    sizes = read_sizes(sizes_path)
    corner = kit.read_spec().corner(CORNER)
    probe = kit.Probe(sizes.fingers, (sizes.finger_w,), sizes.length, sizes.rppd_w, (sizes.rppd_l,),
                      (sizes.unit_side,))
    found = kit.measure(corner, probe, folder)
    return model_gain(bench_source(), found.ron[sizes.finger_w], found.cap[sizes.unit_side],
                      found.rppd[sizes.rppd_l], sizes.units_to_vss, sizes.units_between, overlap_s)


def within(model_db: float, measured_db: float, limit_db: float = GAIN_DB) -> bool:
    return abs(measured_db - model_db) <= limit_db


# Command line -------------------------------------------------------------------------------------
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m buswell.sizing.compare",
                                     description="The two-path equations against signoff's gain at tt.")
    parser.add_argument("--values", type=Path, required=True, help="signoff's spec/values.csv")
    parser.add_argument("--run", type=Path, required=True, help="folder of the kit run")
    args = parser.parse_args(argv)

    try:
        values = read_values(args.values)
        gain = figure(values, "gain", "dB")
        overlap = figure(values, "overlap", "ps")
        if overlap.value < 0:
            raise SizingError(f"overlap at {CORNER} reads {overlap.value} ps")
        model = kit_model_gain(overlap.value * 1e-12, args.run)
    except SizingError as err:
        print(f"compare: FAIL: {err}", file=sys.stderr)
        return 1

    difference = gain.value - model
    verdict = "within" if within(model, gain.value) else "outside"
    print(f"compare: gain at {CORNER}: model {model:.2f} dB, transistor level {gain.value:.2f} dB "
          f"({gain.netlist}), difference {difference:+.2f} dB, {verdict} {GAIN_DB:g} dB")
    if verdict == "outside":
        print("compare: FAIL", file=sys.stderr)
        return 1
    print("compare: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
