# ==================================================================================================
# bw_cases.py
# Ideal deck and known records for the bw post
# ==================================================================================================
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT    = Path(__file__).resolve().parents[3]
BENCH   = ROOT / "benches" / "npath_mixer" / "bw.sp"
IDEAL   = ROOT / "tests" / "cases" / "twopath" / "ideal_tran.sp"
F_LO    = 433e6
EMF     = math.sqrt(8 * 300 * 1e-3 * 10 ** (-60 / 10))
OFFSETS = [0.5e6, 2e6, 3.5e6, 5e6, 6.5e6, 8e6]
# what the ideal circuit takes from ideal_tran.sp besides its sections
IDEAL_PARAMS = ("vdd", "rsw", "cg", "cd", "tedge", "gap", "tlo", "width")


# Ideal two-path circuit in the bench --------------------------------------------------------------
def sections(text: str) -> dict[str, str]:
    """The deck's text before the first ruled title, keyed "", and each titled section."""
    parts = re.split(r"^\* (.+?) -{20,}\n", text, flags=re.M)
    found = {"": parts[0]}
    found.update(zip(parts[1::2], parts[2::2]))
    return found


def ideal_deck() -> str:
    """bw.sp with its LO and block replaced by the switches, gates and banks of ideal_tran.sp, so
    the bench's own tones, window and record reach an ideal circuit."""
    bench, ideal = sections(BENCH.read_text()), sections(IDEAL.read_text())
    params = [line for line in ideal["Parameters"].splitlines()
              if re.match(rf"\.param\s+({'|'.join(IDEAL_PARAMS)})\s*=", line)]
    if len(params) != len(IDEAL_PARAMS):
        raise ValueError(f"{IDEAL}: {len(params)} of the parameters {IDEAL_PARAMS}")
    measurement = bench["Measurement"].replace(".control\n", ".control\nset num_threads=1\n", 1)
    return "\n".join([bench[""], *params, bench["RF source"], ideal["Switches and drive"],
                      ideal["Banks"], measurement])


# Known records ------------------------------------------------------------------------------------
def first_order_record(f_3db: float, gain: float = 2.5, offsets=OFFSETS, cycles: int = 310,
                       ripple: float = 0.05):
    """Time and V(BBP) - V(BBN) of a first-order baseband with the bench's grid and window, an
    offset and an LO ripple of ripple x EMF."""
    t = 0.5e-6 + np.arange(cycles * 200 + 1) / (200 * F_LO)
    v = 1e-3 + ripple * EMF * np.sin(2 * np.pi * F_LO * t)
    for k, f in enumerate(offsets):
        v += gain * EMF / 2 / math.hypot(1, f / f_3db) * np.sin(2 * np.pi * f * t + 0.9 * k)
    return t, v


def write_run(folder: Path, t, v, offsets=OFFSETS) -> Path:
    """A run folder as the bench leaves it: conditions.txt and bw.txt."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "conditions.txt").write_text(
        f"emf_v {EMF}\ntones_hz {' '.join(f'{f:g}' for f in offsets)}\n")
    rows = "".join(f" {a:.12e} {b:.12e} \n" for a, b in zip(t, v))
    (folder / "bw.txt").write_text(" time vbb \n" + rows)
    return folder


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python tests/cases/bw/bw_cases.py OUTDIR")
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    (out / "ideal_bw.sp").write_text(ideal_deck())
    print(f"ideal: {out / 'ideal_bw.sp'}")
    print(f"first order 2.1 MHz: {write_run(out / 'first_order', *first_order_record(2.1e6))}")
