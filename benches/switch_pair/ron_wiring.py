#!/usr/bin/env python3
# ==================================================================================================
# ron_wiring.py
# Ron added by the switch pair's wiring
# ==================================================================================================
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
DECK   = ROOT / "benches" / "switch_pair" / "ron_pair.sp"
VIEWS  = ROOT / "views"
PAIRS  = ("switch_pair_min", "switch_pair_typ", "switch_pair_max", "switch_pair_mixer")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR  = re.compile(r"^\s*(error|fatal)\b|error:|aborted|timestep too small|no such command|"
                    r"not a valid|undefined parameter|unable to open|too (few|many) parameters", re.I)


class BenchError(RuntimeError):
    pass


# Netlists -----------------------------------------------------------------------------------------
def checked(path: Path, cell: str) -> Path:
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        raise BenchError(f"{path} is empty")
    if not re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", text):
        raise BenchError(f"{path} holds no subcircuit {cell}")
    return path


def cells(cell: str, netlist: Path) -> list[Path]:
    # ron_pair.sp places all three sizes, so the two that are not measured come from their views.
    return [checked(netlist, cell) if pair == cell else checked(VIEWS / f"{pair}.spice", pair)
            for pair in PAIRS]


# Simulation ---------------------------------------------------------------------------------------
def ron(cell: str, netlists: list[Path], header: Path, folder: Path) -> tuple[float, float]:
    folder.mkdir(parents=True, exist_ok=True)
    title = f"ron_wiring: {cell}, {folder.name}"
    body = DECK.read_text().splitlines()[1:]
    includes = [f".include {path}" for path in (header, *netlists)]
    (folder / "run.sp").write_text("\n".join([title, *includes, *body]) + "\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode or errors:
        raise BenchError(f"ngspice failed in {folder}: {errors[:2] or done.returncode}")

    figures = dict(match.groups() for match in map(FIGURE.match, log.splitlines()) if match)
    size = cell.rsplit("_", 1)[1]
    values = []
    for switch in (1, 2):
        name = f"ron{switch}_{size}_ohm"
        try:
            value = float(figures[name])
        except (KeyError, ValueError):
            raise BenchError(f"no number for {name} in {folder / 'run.log'}") from None
        if not value > 0:
            raise BenchError(f"{name} is {value} in {folder / 'run.log'}")
        values.append(value)
    return values[0], values[1]


# Command line -------------------------------------------------------------------------------------
def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in PAIRS:
        print(f"ron_wiring: usage: ron_wiring.py {'|'.join(PAIRS)}", file=sys.stderr)
        return 1
    cell = argv[1]
    size = cell.rsplit("_", 1)[1]

    try:
        told = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist")}
    except KeyError as missing:
        print(f"ron_wiring: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    folder, header = Path(told["dir"]), Path(told["header"])

    # both readings
    try:
        if not header.is_file():
            raise BenchError(f"{header} is missing")
        extracted = ron(cell, cells(cell, Path(told["netlist"])), header, folder / "extracted")
        bare = ron(cell, cells(cell, VIEWS / f"{cell}.spice"), header, folder / "bare")
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"ron_wiring: {cell}: {error}", file=sys.stderr)
        return 1

    # figures
    worst = max(100 * (wired / plain - 1) for wired, plain in zip(extracted, bare))
    for switch in (1, 2):
        print(f"ron{switch}_bare_{size}_ohm = {bare[switch - 1]:.6g}")
        print(f"ron{switch}_extracted_{size}_ohm = {extracted[switch - 1]:.6g}")
    print(f"ron_wiring_{size}_pct = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
