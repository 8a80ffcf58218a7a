# ==================================================================================================
# bandwidth.py
# Baseband -3 dB frequency of the bw bench
# ==================================================================================================
from __future__ import annotations

import argparse
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

HERE    = Path(__file__).resolve().parent
RECORD  = "bw.txt"
COLUMNS = ["time", "vbb"]
EMF     = "emf_v"
TONES   = "tones_hz"
# half power below the low-frequency gain
HALF    = 2.0

# The fit is the tran bench's own, loaded from its file under the name that tests/tonerun.py
# gives it, so that one module object serves both.
_spec = importlib.util.spec_from_file_location("npath_tones", HERE / "tones.py")
tones = sys.modules.get(_spec.name)
if tones is None:
    tones = importlib.util.module_from_spec(_spec)
    sys.modules[_spec.name] = tones
    _spec.loader.exec_module(tones)

ToneError = tones.ToneError


# Conditions ---------------------------------------------------------------------------------------
def read_conditions(path) -> dict:
    """The lines emf_v and tones_hz, once each, the second with three or more distinct offsets."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise ToneError(f"cannot read conditions {path}: {err}") from None

    found = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        name = fields[0]
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            values = []
        wanted = (name == TONES and len(values) >= 3) or (name == EMF and len(values) == 1)
        usable = all(math.isfinite(value) and value > 0 for value in values)
        if not (wanted and usable) or name in found:
            raise ToneError(f"{path}:{number}: cannot read {line.strip()[:60]!r}")
        found[name] = values if name == TONES else values[0]

    missing = [name for name in (EMF, TONES) if name not in found]
    if missing:
        raise ToneError(f"{path}: no {' '.join(missing)}")
    if len(set(found[TONES])) != len(found[TONES]):
        raise ToneError(f"{path}: a tone is given twice in {found[TONES]}")
    return found


# Response -----------------------------------------------------------------------------------------
def half_power(frequencies, gains, reference: float) -> float:
    """The lowest frequency at which the gain falls to reference / sqrt(2), interpolated on
    1/|H|^2 against f^2, where a first-order response is a straight line."""
    f = np.asarray(frequencies, dtype=float)
    h = np.asarray(gains, dtype=float)
    usable = math.isfinite(reference) and reference > 0 and np.all(np.isfinite(h)) and np.all(h > 0)
    if not (usable and len(f) == len(h)):
        raise ToneError(f"gains {list(gains)} against {reference!r}: cannot form the response")
    order = np.argsort(f)
    f = f[order]
    loss = (reference / h[order]) ** 2

    below = np.flatnonzero(loss >= HALF)
    if len(below) == 0:
        raise ToneError(f"the response does not fall 3 dB by the highest tone ({f[-1]:g} Hz)")
    k = below[0]
    if k == 0:
        raise ToneError(f"the response is 3 dB down already at the lowest tone ({f[0]:g} Hz)")

    x0, x1 = f[k - 1] ** 2, f[k] ** 2
    return math.sqrt(x0 + (HALF - loss[k - 1]) * (x1 - x0) / (loss[k] - loss[k - 1]))


def response(t, vbb, conditions: dict) -> dict[str, float]:
    offsets = conditions[TONES]
    gains = tones.fit_tones(t, vbb, offsets) / (conditions[EMF] / 2)
    corner, low = tones.first_order(offsets, gains)
    return {"f3db_mhz":    half_power(offsets, gains, low) / 1e6,
            "gain0_db":    20 * math.log10(low),
            "fcorner_mhz": corner / 1e6}


def measure(folder) -> dict[str, float]:
    folder = Path(folder)
    conditions = read_conditions(folder / "conditions.txt")
    t, vbb = tones.read_record(folder / RECORD, COLUMNS)
    return response(t, vbb, conditions)


# Command line -------------------------------------------------------------------------------------
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="bandwidth.py", description="The -3 dB frequency of the baseband of a bw run.")
    parser.add_argument("folder", metavar="DIR", type=Path,
                        help="run folder holding conditions.txt and bw.txt")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.folder)
    except ToneError as err:
        print(f"bandwidth: FAIL: {err}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.4f}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
