# ==================================================================================================
# tran_crossings.py
# The ron and tran benches at the four crossings
# ==================================================================================================
# Runs the block's ron and tran decks, as committed, on the committed schematic at the crossings
# of the sizing (slow and cold, fast and hot at 1.08 V, and the passives against the
# transistors), then the tran bench's own post-processing. Run from the project's root:
# .venv/bin/python doc/studies/tran_crossings.py [DIR]
from __future__ import annotations

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc" / "studies"))
from buswell.sizing.design import CROSSINGS  # noqa: E402
from tran_window import CELLS, KIT, header  # noqa: E402

import os  # noqa: E402

BENCHES = {"ron": ROOT / "benches" / "npath_mixer" / "ron.sp",
           "tran": ROOT / "benches" / "npath_mixer" / "tran.sp"}
FIGURE  = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def run(job) -> dict[str, float]:
    bench, corner, base = job
    folder = base / f"{bench}_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    init = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\n" + init)
    (folder / "cells.spice").write_text(CELLS.read_text())
    lines = BENCHES[bench].read_text().splitlines()
    (folder / "run.sp").write_text(f"{lines[0]}\n{header(corner)}\n.include cells.spice\n"
                                   + "\n".join(lines[1:]) + "\n")
    env = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode:
        raise SystemExit(f"tran_crossings: ngspice failed in {folder}")
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    if bench == "tran":
        post = subprocess.run([sys.executable, str(ROOT / "benches" / "npath_mixer" / "tones.py"),
                               "--vdd", str(corner.vdd), str(folder)], capture_output=True, text=True)
        if post.returncode:
            raise SystemExit(f"tran_crossings: {post.stderr.strip()}")
        figures.update({name: float(value) for name, value in FIGURE.findall(post.stdout)})
    return figures


def main() -> int:
    base = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "study_crossings"
    jobs = [(bench, corner, base) for corner in CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(run, jobs))
    found = {}
    for (bench, corner, _), figures in zip(jobs, results):
        found.setdefault(corner.name, {}).update(figures)
    names = ("ron_ohm", "gain_db", "atten_db", "idd_ua", "overlap_ps", "skew_ps")
    print("crossing " + " ".join(names))
    for corner in CROSSINGS:
        print(corner.name + " " + " ".join(f"{found[corner.name][name]:.2f}" for name in names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
