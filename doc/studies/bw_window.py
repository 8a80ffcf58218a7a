# ==================================================================================================
# bw_window.py
# Window of the bw bench
# ==================================================================================================
# Runs the bw deck once at tt with a window of 866 LO cycles (2 us) after its own settling, then
# reads shorter windows cut from the start of that record against the whole of it. Run from the
# project's root: .venv/bin/python doc/studies/bw_window.py [DIR]
from __future__ import annotations

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc" / "studies"))
from buswell.sizing import kit  # noqa: E402
from buswell.sizing.design import F_LO  # noqa: E402
from tran_window import CELLS, KIT, header, set_param  # noqa: E402

DECK    = ROOT / "benches" / "npath_mixer" / "bw.sp"
LENGTH  = 866                                    # LO cycles of the whole record
WINDOWS = list(range(290, 420, 10)) + [433, 500, 600, 700]

_spec = importlib.util.spec_from_file_location("npath_bandwidth", ROOT / "benches" / "npath_mixer" / "bandwidth.py")
bandwidth = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = bandwidth
_spec.loader.exec_module(bandwidth)


def run(folder: Path) -> float:
    """CPU seconds of the long run on one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    init = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\n" + init)
    (folder / "cells.spice").write_text(CELLS.read_text())
    lines = DECK.read_text().splitlines()
    body = set_param("\n".join(lines[1:]), "nwindow", str(LENGTH))
    (folder / "run.sp").write_text(f"{lines[0]}\n{header(kit.read_spec().corner('tt'))}\n"
                                   f".include cells.spice\n{body}\n")
    env = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    if os.waitstatus_to_exitcode(status):
        raise SystemExit(f"bw_window: ngspice failed in {folder}")
    return usage.ru_utime + usage.ru_stime


def condition(t, frequencies) -> float:
    columns = [np.ones_like(t)]
    for f in frequencies:
        phase = 2 * np.pi * f * (t - t[0])
        columns += [np.sin(phase), np.cos(phase)]
    singular = np.linalg.svd(np.column_stack(columns), compute_uv=False)
    return singular[0] / singular[-1]


def main() -> int:
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "study_bw"
    cpu = run(folder)
    conditions = bandwidth.read_conditions(folder / "conditions.txt")
    t, v = bandwidth.tones.read_record(folder / "bw.txt", bandwidth.COLUMNS)
    whole = bandwidth.response(t, v, conditions)
    print(f"whole record, {LENGTH} cycles: {cpu:.1f} CPU s, f3db {whole['f3db_mhz']:.4f} MHz, "
          f"gain0 {whole['gain0_db']:.3f} dB")

    print("cycles us condition f3db_mhz change_percent")
    for cycles in WINDOWS:
        keep = t <= t[0] + cycles / F_LO * (1 + 1e-9)
        number = condition(t[keep][::4], conditions["tones_hz"])
        try:
            found = bandwidth.response(t[keep], v[keep], conditions)["f3db_mhz"]
            change = f"{100 * (found / whole['f3db_mhz'] - 1):+.2f}"
        except bandwidth.tones.ToneError:
            found, change = float("nan"), "refused"
        print(f"{cycles} {cycles / F_LO * 1e6:.3f} {number:.1f} {found:.4f} {change}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
