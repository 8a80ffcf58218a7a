# ==================================================================================================
# leak.py
# LO leakage power from the leak bench's record
# ==================================================================================================
from __future__ import annotations

import argparse
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

HERE    = Path(__file__).resolve().parent
RECORD  = "leak.txt"
COLUMNS = ["time", "vrf"]
NEEDED  = ("f_lo_hz", "rs_ohm")

# Largest distance of the record's span from a whole number of LO cycles, in cycles. A window cut
# from times rounded to 6 digits misses by about 2e-3 cycles and is refused.
CYCLE_TOL = 1e-4
# Largest departure of a step from the mean step, as a share of it
GRID_TOL  = 1e-3

# The tran bench's record reader and tone fit. The module is registered under the name that the
# tests use, so that it is loaded once.
_spec = importlib.util.spec_from_file_location("npath_tones", HERE / "tones.py")
tones = sys.modules.get(_spec.name)
if tones is None:
    tones = importlib.util.module_from_spec(_spec)
    sys.modules[_spec.name] = tones
    _spec.loader.exec_module(tones)

LeakError = tones.ToneError


# Inputs -------------------------------------------------------------------------------------------
def whole_cycles(t: np.ndarray, f_lo: float) -> int:
    """The number of LO cycles that a uniform record spans."""
    step = (t[-1] - t[0]) / (len(t) - 1)
    if np.max(np.abs(np.diff(t) - step)) > GRID_TOL * step:
        raise LeakError("the record is not on a uniform time grid")
    span = (t[-1] - t[0]) * f_lo
    cycles = round(span)
    if cycles < 1 or abs(span - cycles) > CYCLE_TOL:
        raise LeakError(f"the record spans {span:.6f} LO cycles, not a whole number")
    return cycles


# Figure -------------------------------------------------------------------------------------------
def leak_dbm(t, vrf, f_lo: float, rs: float) -> float:
    """Power of the tone at f_LO into rs, |V|^2 / (2 rs), in dBm."""
    t = np.asarray(t, dtype=float)
    whole_cycles(t, f_lo)
    amplitude, = tones.fit_tones(t, vrf, (f_lo,))
    if not amplitude > 0:
        raise LeakError(f"the tone at f_LO reads {amplitude:g} V")
    return 10 * math.log10(amplitude ** 2 / (2 * rs) / 1e-3)


def measure(folder) -> dict[str, float]:
    folder = Path(folder)
    conditions = tones.read_conditions(folder / "conditions.txt", NEEDED)
    t, vrf = tones.read_record(folder / RECORD, COLUMNS)
    return {"lo_leak_dbm": leak_dbm(t, vrf, conditions["f_lo_hz"], conditions["rs_ohm"])}


# Command line -------------------------------------------------------------------------------------
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="leak.py", description="LO power at the RF port from a leak bench run.")
    parser.add_argument("folder", metavar="DIR", type=Path,
                        help="run folder holding conditions.txt and leak.txt")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.folder)
    except LeakError as err:
        print(f"leak: FAIL: {err}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.4f}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
