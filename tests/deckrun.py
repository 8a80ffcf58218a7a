# ==================================================================================================
# deckrun.py
# Runs a bench deck as the sign-off runs it
# ==================================================================================================
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")


class DeckError(RuntimeError):
    pass


def header(process: str = "tt", vdd: float = 1.2, temp: float = 27) -> str:
    return "\n".join([
        f"* {process}, {vdd} V, {temp} C",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def run(deck: Path, cells: str, folder: Path, **corner) -> dict[str, float]:
    """Figures printed as 'name = number'. One ngspice run on one thread, in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    kit_init = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\n" + kit_init)
    (folder / "cells.spice").write_text(cells)

    # the deck's title line stays first
    lines = Path(deck).read_text().splitlines()
    body = "\n".join(lines[1:])
    (folder / "run.sp").write_text(f"{lines[0]}\n{header(**corner)}\n.include cells.spice\n{body}\n")

    env = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=600)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    if proc.returncode or re.search(r"^(Error|.*error:)", log, re.M | re.I):
        raise DeckError(f"ngspice failed on {deck} in {folder}:\n{log[-2000:]}")
    figures = {m.group(1): float(m.group(2)) for m in map(FIGURE.match, log.splitlines()) if m}
    if not figures:
        raise DeckError(f"{deck} printed no figure in {folder}")
    return figures


def subckts(text: str, parameters: bool = True) -> dict[str, tuple[list[str], list[list[str]]]]:
    """{name: (pins, instance lines split)} of a netlist, with the key=value fields dropped when
    parameters is false."""
    found, name = {}, None
    for line in text.splitlines():
        fields = [field for field in line.split() if parameters or "=" not in field]
        if not fields or fields[0].startswith("*"):
            continue
        assert not fields[0].startswith("+"), f"continued line: {line}"
        if fields[0].lower() == ".subckt":
            name = fields[1]
            found[name] = (fields[2:], [])
        elif fields[0].lower() == ".ends":
            name = None
        else:
            assert name is not None, f"element outside a subcircuit: {line}"
            found[name][1].append(fields)
    return found


def netlists(cells) -> tuple[str, str]:
    """The committed schematics and the layouts extracted by `signoff extract`, with the
    extraction that signoff/primitives.toml sets for each cell."""
    subprocess.run(["make", "-s", "views"], cwd=ROOT, check=True, capture_output=True)
    subprocess.run(["signoff", "extract", "signoff/primitives.toml", *cells],
                   cwd=ROOT, check=True, capture_output=True)
    schematic = "".join((ROOT / "views" / f"{cell}.spice").read_text() for cell in cells)
    extracted = "".join((ROOT / "build" / "extracted" / f"{cell}.spice").read_text() for cell in cells)
    return schematic, extracted
