# ==================================================================================================
# tones.py
# Tone amplitudes, gain, attenuation and overlap of the tran bench
# ==================================================================================================
from __future__ import annotations

import argparse
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

HERE    = Path(__file__).resolve().parent
RECORD  = "tran.txt"
COLUMNS = ["time", "vbb", "g1", "g2"]
# the source's figures that the deck writes, each once
NEEDED  = ("emf_v", "f_if_hz", "f_off_hz", "f_lo_hz")

# Largest condition number of the fit. A record of 0.42 us reaches it for DC, 500 kHz and 10 MHz,
# and two tones a twentieth of a bin apart come near it.
CONDITION = 30

# The gate figures come from the LO chain's own script. It is registered in sys.modules before it
# runs because dataclasses look the module up by name.
_spec = importlib.util.spec_from_file_location("lo_buffer_edges", HERE.parent / "lo_buffer" / "edges.py")
edges = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = edges
_spec.loader.exec_module(edges)


class ToneError(ValueError):
    """The record cannot give the figures. The message says why."""


# Record -------------------------------------------------------------------------------------------
def read_record(path, header=COLUMNS) -> list[np.ndarray]:
    """The columns of a wrdata record written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise ToneError(f"cannot read record {path}: {err}") from None
    if not lines or lines[0].split() != list(header):
        raise ToneError(f"{path}: first line is not the header {' '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != len(header) or not all(map(math.isfinite, row)):
            raise ToneError(f"{path}:{number}: cannot read {line.strip()[:60]!r}")
        rows.append(row)
    if len(rows) < 2:
        raise ToneError(f"{path}: {len(rows)} samples")

    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise ToneError(f"{path}: time does not rise on every line")
    return [data[:, k].copy() for k in range(len(header))]


def read_conditions(path, needed=NEEDED, optional=()) -> dict[str, float]:
    """The lines 'name value' of a deck's conditions file: each name of needed once, each of
    optional at most once, every value positive."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise ToneError(f"cannot read conditions {path}: {err}") from None

    values = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            name, value = fields[0], float(fields[1]) if len(fields) == 2 else math.nan
        except ValueError:
            value = math.nan
        known = name in needed or name in optional
        if not known or name in values or not (math.isfinite(value) and value > 0):
            raise ToneError(f"{path}:{number}: cannot read {line.strip()[:60]!r}")
        values[name] = value
    missing = [name for name in needed if name not in values]
    if missing:
        raise ToneError(f"{path}: no {' '.join(missing)}")
    return values


# Fits ---------------------------------------------------------------------------------------------
def fit_tones(t, v, frequencies) -> np.ndarray:
    """Amplitude of each tone by least squares on sin, cos and DC at the given frequencies."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    columns = [np.ones_like(t)]
    for f in frequencies:
        if not f > 0:
            raise ToneError(f"tone at {f!r} Hz: must be above zero")
        phase = 2 * np.pi * f * (t - t[0])
        columns += [np.sin(phase), np.cos(phase)]
    basis = np.column_stack(columns)
    if len(t) != len(v) or len(t) < basis.shape[1]:
        raise ToneError(f"{len(t)} times and {len(v)} values for {basis.shape[1]} unknowns")

    # Tones too close for the record are refused, because their split would follow the noise.
    solution, _, rank, singular = np.linalg.lstsq(basis, v, rcond=None)
    if rank < basis.shape[1] or singular[0] > CONDITION * singular[-1]:
        raise ToneError(f"the tones cannot be told apart on this record (condition "
                        f"{singular[0] / singular[-1]:.3g})")
    return np.hypot(solution[1::2], solution[2::2])


def first_order(frequencies, gains) -> tuple[float, float]:
    """(f_3dB, low-frequency gain) of the line 1/|H|^2 = a + b f^2 through the points."""
    f = np.asarray(frequencies, dtype=float)
    h = np.asarray(gains, dtype=float)
    if len(f) < 3 or len(f) != len(h) or not np.all(h > 0):
        raise ToneError(f"{len(f)} frequencies and {len(h)} gains: need three or more, all above 0")
    slope, intercept = np.polyfit(f ** 2, 1 / h ** 2, 1)
    if not (slope > 0 and intercept > 0):
        raise ToneError(f"1/|H|^2 = {intercept:g} + {slope:g} f^2 does not fall off as first order")
    return math.sqrt(intercept / slope), 1 / math.sqrt(intercept)


# Figures ------------------------------------------------------------------------------------------
def tone_figures(t, vbb, conditions: dict[str, float]) -> dict[str, float]:
    """Gain against EMF/2 at the IF tone, and the IF tone over the offset tone, in dB."""
    wanted, offset = fit_tones(t, vbb, (conditions["f_if_hz"], conditions["f_off_hz"]))
    if not (wanted > 0 and offset > 0):
        raise ToneError(f"a tone reads {wanted:g} V and the other {offset:g} V")
    return {"gain_db":  20 * math.log10(wanted / (conditions["emf_v"] / 2)),
            "atten_db": 20 * math.log10(wanted / offset)}


def measure(folder, vdd: float) -> dict[str, float]:
    folder = Path(folder)
    conditions = read_conditions(folder / "conditions.txt")
    t, vbb, g1, g2 = read_record(folder / RECORD)
    figures = tone_figures(t, vbb, conditions)
    try:
        vth = edges.read_vth(folder / "run.log", "switch")
        gates = edges.measure(t, g1, g2, vdd, conditions["f_lo_hz"], vth)
    except edges.EdgesError as err:
        raise ToneError(f"gates: {err}") from None
    figures["overlap_ps"] = gates.overlap_s * edges.PS
    figures["skew_ps"] = min(gates.skew12_s, gates.skew21_s) * edges.PS
    return figures


# Command line -------------------------------------------------------------------------------------
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="tones.py", description="Gain, attenuation and gate overlap of a tran bench run.")
    parser.add_argument("--vdd", type=edges._positive, required=True, help="supply, V")
    parser.add_argument("folder", metavar="DIR", type=Path,
                        help="run folder holding run.log, conditions.txt and tran.txt")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.folder, args.vdd)
    except ToneError as err:
        print(f"tones: FAIL: {err}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.4f}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
