# ==================================================================================================
# compare.py
# The two-path equations against the transistor-level figures
# ==================================================================================================
from __future__ import annotations

import argparse
import csv
import importlib.util
import math
import re
import sys
from dataclasses import astuple, dataclass
from pathlib import Path

from . import kit, twopath
from .design import F_IF, F_LO
from .render import read_sizes
from .twopath import SizingError

ROOT   = kit.ROOT
SIZES  = ROOT / "designs" / "npath_mixer" / "sizes.toml"
DECK   = ROOT / "benches" / "npath_mixer" / "tran.sp"
CORNER = "tt"
WAKE    = ROOT / "benches" / "npath_mixer" / "wake.py"
# largest difference of the gain at tt, in dB, and of the bandwidth as a share of the model's
GAIN_DB = 1.0
BAND    = 0.25
# Largest difference of the wake time from the hand figure, in s. The wake reads within 2 ns of
# it on the schematic, and a band twice as slow moves the hand figure by about 10 ns, so this
# catches a window timed at its start or of another length, not the band's own factor of 2.
WAKE_S  = 10e-9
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
@dataclass(frozen=True)
class Inputs:
    rs:            float
    ron:           float
    unit_f:        float
    r_if:          float
    units_to_vss:  int
    units_between: int
    overlap_s:     float

    def c_if(self) -> float:
        return twopath.effective_capacitance(self.units_to_vss * self.unit_f,
                                             self.units_between * self.unit_f)

    def load(self) -> float:
        """R_IF beside the overlap shunt."""
        return 1 / (1 / self.r_if + 1 / twopath.overlap_shunt(self.ron, F_LO, self.overlap_s))


def model_gain(rs: float, ron: float, unit_f: float, r_if: float, units_to_vss: int,
               units_between: int, overlap_s: float) -> float:
    """Gain in dB at the IF against EMF/2, eq. 4 with the split banks and the overlap shunt."""
    given = Inputs(rs, ron, unit_f, r_if, units_to_vss, units_between, overlap_s)
    return 20 * math.log10(twopath.output_gain(F_IF, rs, ron, given.c_if(), given.load()))


def model_bandwidth(rs: float, ron: float, unit_f: float, r_if: float, units_to_vss: int,
                    units_between: int, overlap_s: float) -> float:
    """f_BW in Hz, eq. 4 with the same banks and shunts as model_gain."""
    given = Inputs(rs, ron, unit_f, r_if, units_to_vss, units_between, overlap_s)
    return twopath.bandwidth(rs, ron, given.c_if(), given.load())


def kit_inputs(overlap_s: float, folder: Path, sizes_path: Path = SIZES) -> Inputs:
    """The bare switch, the unit and the rppd from the kit's models at tt, in one run."""
    sizes = read_sizes(sizes_path)
    corner = kit.read_spec().corner(CORNER)
    probe = kit.Probe(sizes.fingers, (sizes.finger_w,), sizes.length, sizes.rppd_w, (sizes.rppd_l,),
                      (sizes.unit_side,))
    found = kit.measure(corner, probe, folder)
    return Inputs(bench_source(), found.ron[sizes.finger_w], found.cap[sizes.unit_side],
                  found.rppd[sizes.rppd_l], sizes.units_to_vss, sizes.units_between, overlap_s)


def kit_model_gain(overlap_s: float, folder: Path, sizes_path: Path = SIZES) -> float:
    """model_gain with the kit's figures at tt."""
    return model_gain(*astuple(kit_inputs(overlap_s, folder, sizes_path)))


def within(model_db: float, measured_db: float, limit_db: float = GAIN_DB) -> bool:
    return abs(measured_db - model_db) <= limit_db


def band_within(model_hz: float, measured_hz: float, limit: float = BAND) -> bool:
    return abs(measured_hz / model_hz - 1) <= limit


# Comparisons --------------------------------------------------------------------------------------
def judge_gain(values: dict, given: Inputs) -> bool:
    gain = figure(values, "gain", "dB")
    model = model_gain(*astuple(given))
    verdict = "within" if within(model, gain.value) else "outside"
    print(f"compare: gain at {CORNER}: model {model:.2f} dB, transistor level {gain.value:.2f} dB "
          f"({gain.netlist}), difference {gain.value - model:+.2f} dB, {verdict} {GAIN_DB:g} dB")
    return verdict == "within"


def judge_bandwidth(values: dict, given: Inputs) -> bool:
    band = figure(values, "bw", "MHz")
    if not band.value > 0:
        raise SizingError(f"row bw at {CORNER} reads {band.value} MHz")
    model = model_bandwidth(*astuple(given)) / 1e6
    verdict = "within" if band_within(model, band.value) else "outside"
    print(f"compare: bandwidth at {CORNER}: model {model:.3f} MHz, transistor level "
          f"{band.value:.3f} MHz ({band.netlist}), ratio {band.value / model:.3f}, "
          f"{verdict} {BAND:.0%}")
    return verdict == "within"


def wake_script():
    """benches/npath_mixer/wake.py, registered in sys.modules before it runs because dataclasses
    look the module up by name."""
    module = sys.modules.get("npath_wake")
    if module is None:
        spec = importlib.util.spec_from_file_location("npath_wake", WAKE)
        module = importlib.util.module_from_spec(spec)
        sys.modules["npath_wake"] = module
        spec.loader.exec_module(module)
    return module


def judge_wake(values: dict, given: Inputs, run: Path) -> bool:
    """The wake time at tt against the estimator's reading of a one-pole band at eq. 4's corner,
    driven by the wake run's own final tone."""
    wake = figure(values, "wake", "us")
    script = wake_script()
    try:
        hand = script.first_order_wake(run, model_bandwidth(*astuple(given))) * 1e6
    except (script.BenchError, script.estimator.WakeError) as err:
        raise SizingError(f"wake run {run}: {err}") from None
    verdict = "within" if abs(wake.value - hand) <= WAKE_S * 1e6 else "outside"
    print(f"compare: wake at {CORNER}: hand {hand:.4f} us, transistor level {wake.value:.4f} us "
          f"({wake.netlist}), difference {(wake.value - hand) * 1e3:+.1f} ns, {verdict} "
          f"{WAKE_S * 1e9:g} ns")
    return verdict == "within"


# Command line -------------------------------------------------------------------------------------
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m buswell.sizing.compare",
                                     description="The two-path equations against signoff's gain, "
                                                 "bandwidth and wake time at tt.")
    parser.add_argument("--values", type=Path, required=True, help="signoff's spec/values.csv")
    parser.add_argument("--run", type=Path, required=True, help="folder of the kit run")
    parser.add_argument("--wake-run", type=Path,
                        help="the wake bench's run folder at tt (default: beside the values)")
    args = parser.parse_args(argv)
    wake_run = args.wake_run or args.values.parent / "wake" / CORNER

    try:
        values = read_values(args.values)
        overlap = figure(values, "overlap", "ps")
        if overlap.value < 0:
            raise SizingError(f"overlap at {CORNER} reads {overlap.value} ps")
        given = kit_inputs(overlap.value * 1e-12, args.run)
    except SizingError as err:
        print(f"compare: FAIL: {err}", file=sys.stderr)
        return 1

    # Each comparison is judged and printed even when the other fails.
    passed = True
    judges = (judge_gain, judge_bandwidth, lambda values, given: judge_wake(values, given, wake_run))
    for judge in judges:
        try:
            passed = judge(values, given) and passed
        except SizingError as err:
            print(f"compare: FAIL: {err}", file=sys.stderr)
            passed = False
    if not passed:
        print("compare: FAIL", file=sys.stderr)
        return 1
    print("compare: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
