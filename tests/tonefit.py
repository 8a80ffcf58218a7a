# ==================================================================================================
# tonefit.py
# Runs a tone deck and fits its baseband tones
# ==================================================================================================
from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERROR     = re.compile(r"^(Error|.*error:)", re.M | re.I)
HEADER    = ["time", "vbb"]

# largest condition number of the fit, about that of two tones a twentieth of a bin apart
CONDITION = 30


class ToneError(RuntimeError):
    pass


# Deck ---------------------------------------------------------------------------------------------
def substitute(text: str, **params: float) -> str:
    """The deck with each named .param line set to its value."""
    for name, value in params.items():
        line = re.compile(rf"^(\.param\s+{name}\s*=\s*)\S+\s*$", re.M | re.I)
        text, count = line.subn(lambda m: f"{m.group(1)}{value!r}", text)
        if count != 1:
            raise ToneError(f".param {name} is set on {count} lines of the deck, not one")
    return text


def run_deck(deck: Path, folder: Path, record: str = "vbb.txt", **params: float):
    """(t, v) of the record that the deck writes. One ngspice run on one thread, in its own
    folder, which must not hold a record already."""
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / record
    if output.exists():
        raise ToneError(f"{output} is there before the run")
    (folder / "run.sp").write_text(substitute(Path(deck).read_text(), **params))

    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                          text=True)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    if proc.returncode or ERROR.search(log):
        raise ToneError(f"ngspice failed on {deck} in {folder}:\n{log[-2000:]}")
    return read_record(output)


# Record -------------------------------------------------------------------------------------------
def read_record(path: Path, header: list[str] = HEADER):
    """Time and value columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ToneError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != header:
        raise ToneError(f"{path}: first line is not the header {' '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != len(header) or not all(map(math.isfinite, row)):
            raise ToneError(f"{path}:{number}: cannot read {line!r}")
        rows.append(row)
    if len(rows) < 2:
        raise ToneError(f"{path}: {len(rows)} samples")

    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise ToneError(f"{path}: time does not rise on every line")
    return data[:, 0], data[:, 1]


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
