# ==================================================================================================
# tran_window.py
# Settling, window and step of the tran bench
# ==================================================================================================
# Runs the tran deck on the committed npath_mixer schematic at tt and ff_cold, with the deck's
# max step and one twice as long, each over 0.1 to 2.5 us, then reads the gain and attenuation of
# shorter records cut from the same run against the reference: 0.5 us settling and a 2 us
# rectangular FFT. Run from the project's root: .venv/bin/python doc/studies/tran_window.py [DIR]
from __future__ import annotations

import importlib.util
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT   = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from buswell.sizing import kit  # noqa: E402

DECK   = ROOT / "benches" / "npath_mixer" / "tran.sp"
CELLS  = ROOT / "views" / "npath_mixer.spice"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

_spec = importlib.util.spec_from_file_location("npath_tones", ROOT / "benches" / "npath_mixer" / "tones.py")
tones = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = tones
_spec.loader.exec_module(tones)

F_LO      = 433e6
CORNERS   = ("tt", "ff_cold")
STEPS     = {"20p": 20e-12, "40p": 40e-12}
# LO cycles: the record starts at 0.1 us and runs to 2.5 us
START     = 43
LENGTH    = 1040
REFERENCE = (217, 866)          # 0.5 us settling, 2 us window
SETTLES   = (87, 130, 174, 217)  # 0.2, 0.3, 0.4, 0.5 us
WINDOWS   = (195, 217, 260, 347, 433)  # 0.45, 0.5, 0.6, 0.8, 1.0 us
GRID      = 200                 # samples a cycle
TOLERANCE = 0.1                 # dB


# Runs ---------------------------------------------------------------------------------------------
def header(corner: kit.Corner) -> str:
    mos = corner.process
    return "\n".join([
        f"* {corner.name}, {corner.vdd} V, {corner.temp} C",
        f".lib {MODELS}/cornerMOSlv.lib mos_{mos}",
        f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
        f".lib {MODELS}/cornerRES.lib res_{corner.res}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner.cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ])


def set_param(text: str, name: str, value: str) -> str:
    text, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value}", text, flags=re.M)
    if count != 1:
        raise SystemExit(f"tran_window: .param {name} is not on one line of {DECK}")
    return text


def run(folder: Path, corner: kit.Corner, step: str) -> float:
    """CPU seconds of one ngspice run on one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    init = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\n" + init)
    (folder / "cells.spice").write_text(CELLS.read_text())
    lines = DECK.read_text().splitlines()
    body = "\n".join(lines[1:])
    for name, value in (("nsettle", str(START)), ("nwindow", str(LENGTH)), ("tmax", step)):
        body = set_param(body, name, value)
    (folder / "run.sp").write_text(f"{lines[0]}\n{header(corner)}\n.include cells.spice\n{body}\n")

    env = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    if proc.returncode:
        raise SystemExit(f"tran_window: ngspice failed in {folder}")
    return usage.ru_utime + usage.ru_stime


# Figures ------------------------------------------------------------------------------------------
def fft_figures(t, vbb, emf: float) -> tuple[float, float]:
    """Gain and attenuation of a rectangular FFT over the samples, which span whole IF periods."""
    spectrum = np.fft.rfft(vbb[:-1]) * 2 / (len(vbb) - 1)
    span = t[-1] - t[0]
    wanted = abs(spectrum[round(0.5e6 * span)])
    offset = abs(spectrum[round(10e6 * span)])
    return 20 * math.log10(wanted / (emf / 2)), 20 * math.log10(wanted / offset)


def cut(t, v, first: int, cycles: int):
    begin = (first - START) * GRID
    end = begin + cycles * GRID + 1
    return t[begin:end], v[begin:end]


def study(folder: Path, corner: kit.Corner, step: str) -> dict:
    conditions = tones.read_conditions(folder / "conditions.txt")
    t, vbb, _, _ = tones.read_record(folder / "tran.txt")
    if len(t) != LENGTH * GRID + 1:
        raise SystemExit(f"tran_window: {folder} holds {len(t)} samples, not {LENGTH * GRID + 1}")
    log = (folder / "run.log").read_text()
    idd = float(re.search(r"^idd_ua = (\S+)", log, re.M).group(1))
    reference = fft_figures(*cut(t, vbb, *REFERENCE), conditions["emf_v"])
    fits = {}
    for settle in SETTLES:
        for window in WINDOWS:
            figures = tones.tone_figures(*cut(t, vbb, settle, window), conditions)
            fits[settle, window] = (figures["gain_db"], figures["atten_db"])
    return {"reference": reference, "fits": fits, "idd": idd}


def main() -> int:
    base = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "study_tran"
    spec = kit.read_spec()
    jobs = [(corner, step) for corner in CORNERS for step in STEPS]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        cpu = dict(zip(jobs, pool.map(lambda job: run(base / f"{job[0]}_{job[1]}", spec.corner(job[0]), job[1]), jobs)))

    simulated_us = (START + LENGTH) / F_LO * 1e6
    print(f"run: {simulated_us:.3f} us simulated a run, record from {START / F_LO * 1e6:.3f} us")
    results = {job: study(base / f"{job[0]}_{job[1]}", spec.corner(job[0]), job[1]) for job in jobs}
    for job in jobs:
        print(f"{job[0]} max step {job[1]}: {cpu[job]:.1f} CPU s, c = {cpu[job] / simulated_us:.1f} "
              f"s/us, idd {results[job]['idd']:.2f} uA, reference gain "
              f"{results[job]['reference'][0]:.3f} dB, attenuation {results[job]['reference'][1]:.3f} dB")

    # every candidate against the reference of the deck's own step
    print("settle_us window_us " + " ".join(f"{c}_{s}_dgain {c}_{s}_datten" for c, s in jobs))
    for settle in SETTLES:
        for window in WINDOWS:
            row = [f"{settle / F_LO * 1e6:.3f}", f"{window / F_LO * 1e6:.3f}"]
            for corner, step in jobs:
                gain, atten = results[corner, step]["fits"][settle, window]
                ref_gain, ref_atten = results[corner, "20p"]["reference"]
                row += [f"{gain - ref_gain:+.3f}", f"{atten - ref_atten:+.3f}"]
            print(" ".join(row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
