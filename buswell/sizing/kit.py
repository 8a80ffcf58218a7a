# ==================================================================================================
# kit.py
# Kit figures for the sizing, from ngspice
# ==================================================================================================
# The sizing takes the switch's on-resistance, the cap_cmim unit's capacitance and the rppd's
# resistance from the kit's own models at each corner of the specification, through one ngspice
# operating point and one AC point a corner.
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .twopath import SizingError

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "npath_mixer.limits.toml"
KIT    = "ihp-sg13g2"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR  = re.compile(r"^\s*(error|fatal)\b|error:|aborted|timestep too small|no such command|"
                    r"not a valid|undefined parameter|unable to open|too (few|many) parameters|"
                    r"unknown (subckt|model|parameter)|could not find", re.I)

# test current of the Ron points
ISTEP = 10e-6
# rppd drive, low enough that self-heating and the field term stay out
VRES  = 0.1
# AC point of the capacitors
FCAP  = 1e6


# Specification ------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"


@dataclass(frozen=True)
class Spec:
    corners: tuple[Corner, ...]
    limits:  dict  # row name: (min or None, max or None, unit)

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SizingError(f"the specification has no corner {name}")

    def limit(self, row: str, end: str) -> float:
        try:
            value = self.limits[row][0 if end == "min" else 1]
        except KeyError:
            raise SizingError(f"the specification has no row {row}") from None
        if value is None:
            raise SizingError(f"row {row} has no {end} limit")
        return value


def read_spec(path: Path = LIMITS) -> Spec:
    """Corners and row limits of the block's locked specification."""
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
        raise SizingError(f"cannot read the specification {path}: {err}") from None

    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(name=str(entry["name"]), process=str(entry["process"]),
                                  vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                                  res=str(entry.get("res", "typ")), cap=str(entry.get("cap", "typ"))))
        except (KeyError, TypeError, ValueError) as err:
            raise SizingError(f"{path}: corner {entry!r} is garbled: {err}") from None
    if not corners:
        raise SizingError(f"{path} holds no corner")

    limits = {}
    for entry in data.get("spec", []):
        if "name" not in entry or not ("min" in entry or "max" in entry):
            raise SizingError(f"{path}: row {entry!r} has no name or no limit")
        limits[entry["name"]] = (entry.get("min"), entry.get("max"), entry.get("unit", ""))
    return Spec(tuple(corners), limits)


# Deck ---------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Probe:
    """What one corner's run measures: switches of fingers x each finger width, rppd of width x
    each length, and square cap_cmim units of each side."""
    fingers:   int
    finger_ws: tuple[float, ...]
    length:    float
    rppd_w:    float
    rppd_ls:   tuple[float, ...]
    cap_sides: tuple[float, ...]


def models() -> Path:
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise SizingError("PDK_ROOT is not set: the sizing reads the kit's models")
    path = Path(base) / KIT / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        raise SizingError(f"no ngspice models of {KIT} under PDK_ROOT={base}")
    return path


def deck(corner: Corner, probe: Probe) -> str:
    lib = models()
    lines = [f"sizing: kit figures at {corner.name}",
             f".lib {lib}/cornerMOSlv.lib mos_{corner.process}",
             f".lib {lib}/cornerRES.lib res_{corner.res}",
             f".lib {lib}/cornerCAP.lib cap_{corner.cap}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g} istep={ISTEP:g} isign=1",
             ".csparam istep = {istep}",
             "Vg g 0 {vdd}"]

    # switches, gate at vdd, source at 0 V
    for k, finger_w in enumerate(probe.finger_ws):
        lines += [f"XM{k} d{k} g 0 0 sg13_lv_nmos w={probe.fingers * finger_w:.4f}u "
                  f"l={probe.length:g}u ng={probe.fingers}",
                  f"I{k} 0 d{k} dc {{isign * istep}}"]

    # resistors
    for k, length in enumerate(probe.rppd_ls):
        lines += [f"Vr{k} r{k} 0 dc {VRES:g}",
                  f"XR{k} r{k} 0 0 rppd w={probe.rppd_w:g}u l={length:g}u"]

    # capacitors
    for k, side in enumerate(probe.cap_sides):
        lines += [f"Vc{k} c{k} 0 dc 0 ac 1",
                  f"XC{k} c{k} 0 cap_cmim w={side:g}u l={side:g}u"]

    saves = [f"v(d{k})" for k in range(len(probe.finger_ws))]
    saves += [f"i(vr{k})" for k in range(len(probe.rppd_ls))]
    saves += [f"i(vc{k})" for k in range(len(probe.cap_sides))]
    lines += [".save " + " ".join(saves), ".control", "op"]
    lines += [f"let res{k}_ohm = -{VRES:g} / i(vr{k})" for k in range(len(probe.rppd_ls))]
    lines += [f"print res{k}_ohm" for k in range(len(probe.rppd_ls))]
    lines += ["alterparam isign = -1", "reset", "op"]
    lines += [f"let ron{k}_ohm = (op1.v(d{k}) - op2.v(d{k})) / (2 * istep)"
              for k in range(len(probe.finger_ws))]
    lines += [f"print ron{k}_ohm" for k in range(len(probe.finger_ws))]
    lines += [f"ac lin 1 {FCAP:g} {FCAP:g}"]
    lines += [f"let cap{k}_f = imag(-i(vc{k})) / (2 * pi * {FCAP:g})" for k in range(len(probe.cap_sides))]
    lines += [f"print cap{k}_f" for k in range(len(probe.cap_sides))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Run ----------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Figures:
    corner: Corner
    ron:    dict[float, float]  # finger width: ohm
    rppd:   dict[float, float]  # length: ohm
    cap:    dict[float, float]  # side: F


def parse(log: str, probe: Probe, where: str) -> dict[str, float]:
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise SizingError(f"ngspice failed in {where}: {errors[:2]}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    wanted = ([f"ron{k}_ohm" for k in range(len(probe.finger_ws))]
              + [f"res{k}_ohm" for k in range(len(probe.rppd_ls))]
              + [f"cap{k}_f" for k in range(len(probe.cap_sides))])
    for name in wanted:
        value = figures.get(name)
        if value is None:
            raise SizingError(f"no figure {name} in {where}")
        if not (math.isfinite(value) and value > 0):
            raise SizingError(f"{name} = {value} in {where}: must be a positive number")
    return figures


def measure(corner: Corner, probe: Probe, folder: Path) -> Figures:
    """One ngspice run on one thread, in its own folder."""
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    kit_init = (models().parent / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\n" + kit_init)
    (folder / "run.sp").write_text(deck(corner, probe))

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice did not finish in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode:
        raise SizingError(f"ngspice exited with {done.returncode} in {folder}")

    figures = parse(log, probe, str(folder / "run.log"))
    return Figures(corner,
                   ron={w: figures[f"ron{k}_ohm"] for k, w in enumerate(probe.finger_ws)},
                   rppd={l: figures[f"res{k}_ohm"] for k, l in enumerate(probe.rppd_ls)},
                   cap={s: figures[f"cap{k}_f"] for k, s in enumerate(probe.cap_sides)})
