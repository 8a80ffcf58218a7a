#!/usr/bin/env python3
# ==================================================================================================
# bench_draw.py
# Drawing time of switch pairs beside the kit's PCells
# ==================================================================================================
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

TOOLS    = Path(__file__).resolve().parent
KLAYOUT  = TOOLS / "kit_nmos_pcells.py"
KIT      = "ihp-sg13g2"
PCELLS   = "libs.tech/klayout/python/sg13g2_pycell_lib"
FINGERS  = (4, 8, 12, 16)  # SwitchPair.fingers goes in multiples of 4
WIDTHS   = (1.0, 4.5)      # um, first and last finger width
RESULT   = re.compile(r"^bench drawing (\S+) writing (\S+)$", re.MULTILINE)
# One thread a run. OpenBLAS, loaded with numpy, otherwise starts a thread per core at import.
THREADS  = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}


class BenchError(RuntimeError):
    """One side of the benchmark could not run."""


def sizes(count: int) -> list[tuple[int, float]]:
    """(fingers, finger width) of each pair, on a 10 nm step, every finger count at each width."""
    rows = math.ceil(count / len(FINGERS))
    first, last = WIDTHS
    widths = [round(first + 0.01 * round(100 * (last - first) * j / max(rows - 1, 1)), 2) for j in range(rows)]
    return [(fingers, width) for width in widths for fingers in FINGERS][:count]


# Drawing process ----------------------------------------------------------------------------------
def draw(count: int, out: Path, kit: str) -> int:
    import gdstk

    from buswell.cell import EPOCH
    from buswell.params import ParamError
    from buswell.primitives import SwitchPair, switch_pair
    from buswell.tech import TechError, load

    try:
        tech = load(kit)
        library = gdstk.Library(name="switch_pairs", unit=1e-6, precision=1e-9)
        begin = time.perf_counter()
        for index, (fingers, width) in enumerate(sizes(count)):
            pair = switch_pair(SwitchPair(fingers=fingers, finger_w=width), tech, name=f"switch_pair_{index:03d}")
            library.add(pair.gds)
        drawn = time.perf_counter()
    except (ParamError, TechError) as err:
        print(f"bench_draw: {err}", file=sys.stderr)
        return 2

    out.mkdir(parents=True, exist_ok=True)
    library.write_gds(out / "switch_pairs.gds", timestamp=EPOCH)
    written = time.perf_counter()
    print(f"bench drawing {drawn - begin:.6f} writing {written - drawn:.6f}")
    return 0


# Benchmark ----------------------------------------------------------------------------------------
def timed(command: list[str], env: dict, what: str) -> tuple[float, float, float]:
    """Whole-process time of one run, and the drawing and writing times that it prints."""
    start = time.perf_counter()
    run = subprocess.run(command, env=env, capture_output=True, text=True)
    whole = time.perf_counter() - start
    found = RESULT.search(run.stdout) if run.returncode == 0 else None
    if not found:
        output = (run.stderr.strip() or run.stdout.strip())[-2000:]
        raise BenchError(f"{what} failed (exit {run.returncode}): {output or 'no output'}")
    drawing, writing = float(found.group(1)), float(found.group(2))
    if min(whole, drawing, writing) <= 0:
        raise BenchError(f"{what} gave a time of zero or less: {found.group(0)}")
    return whole, drawing, writing


def bench(count: int, out: Path, kit: str) -> list[str]:
    # prerequisites
    klayout = shutil.which("klayout")
    if not klayout:
        raise BenchError("klayout is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    kit_klayout = Path(pdk_root) / kit / "libs.tech/klayout"
    if not (Path(pdk_root) / kit / PCELLS).is_dir():
        raise BenchError(f"the kit's PCell library {PCELLS} is not found under {Path(pdk_root) / kit}")

    env = dict(os.environ, **THREADS)
    listed = ",".join(f"{fingers}x{width:g}" for fingers, width in sizes(count))
    out.mkdir(parents=True, exist_ok=True)

    ours = timed([sys.executable, str(Path(__file__).resolve()), "--draw", "--count", str(count),
                  "--out", str(out), "--kit", kit], env, "buswell drawing")
    theirs = timed([klayout, "-zz", "-rd", f"sizes={listed}", "-rd", f"out={out / 'sg13_dev_nmos.gds'}",
                    "-r", str(KLAYOUT)], dict(env, KLAYOUT_PATH=str(kit_klayout)), "klayout drawing")

    lines = []
    for tool, what, (whole, drawing, writing) in (("buswell", f"{count} switch pairs", ours),
                                                 ("klayout", f"{count} SG13_dev nmos", theirs)):
        lines.append(f"{tool:8s} {what:18s} whole process {whole:6.2f} s   "
                     f"drawing {drawing:6.3f} s   writing {writing:6.3f} s")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="tools/bench_draw.py",
                                     description="Times drawing switch pairs against the kit's nmos PCells.")
    parser.add_argument("--count", type=int, default=100, help="devices on each side (default 100)")
    parser.add_argument("--out", type=Path, default=Path("build/bench-draw"), help="folder of the GDS written")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--draw", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.count < 1:
        parser.error("--count must be at least 1")

    if args.draw:
        return draw(args.count, args.out, args.kit)
    try:
        lines = bench(args.count, args.out, args.kit)
    except BenchError as err:
        print(f"bench_draw: {err}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
