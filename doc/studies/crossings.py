# ==================================================================================================
# crossings.py
# The block's benches at the four crossings
# ==================================================================================================
# Runs the named decks of the block, as committed, on the committed schematic at the crossings of
# the sizing (slow and cold, fast and hot at 1.08 V, and the passives against the transistors),
# each with its own post-processing. Run from the project's root:
# .venv/bin/python doc/studies/crossings.py [--out DIR] BENCH [BENCH ...]
from __future__ import annotations

import argparse
import os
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

BENCHES = ROOT / "benches" / "npath_mixer"
FIGURE  = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
# post-processing of each bench, given the corner and the run folder
POSTS   = {
    "tran": lambda corner, folder: [str(BENCHES / "tones.py"), "--vdd", str(corner.vdd), str(folder)],
    "wake": lambda corner, folder: [str(BENCHES / "wake.py"), "measure", str(folder)],
    "pd":   lambda corner, folder: [str(BENCHES / "pd.py"), str(folder)],
}
# the figures printed for each bench
SHOWN   = {
    "ron":  ("ron_ohm",),
    "tran": ("gain_db", "atten_db", "idd_ua", "overlap_ps", "skew_ps"),
    "pd":   ("ipd_ua",),
    "wake": ("wake_us", "pd_rel_db", "final_gain_db"),
}


def run(job) -> dict[str, float]:
    bench, corner, base = job
    folder = base / f"{bench}_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    init = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\n" + init)
    (folder / "cells.spice").write_text(CELLS.read_text())

    # as signoff does, $ROOT becomes the project's root
    lines = (BENCHES / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    (folder / "run.sp").write_text(f"{lines[0]}\n{header(corner)}\n.include cells.spice\n"
                                   + "\n".join(lines[1:]) + "\n")
    env = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode:
        raise SystemExit(f"crossings: ngspice failed in {folder}")
    figures = {name: float(value) for name, value in FIGURE.findall(log)}

    if bench in POSTS:
        post = subprocess.run([sys.executable, *POSTS[bench](corner, folder)], capture_output=True, text=True)
        if post.returncode:
            raise SystemExit(f"crossings: {bench} at {corner.name}: {post.stderr.strip()}")
        figures.update({name: float(value) for name, value in FIGURE.findall(post.stdout)})
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="crossings.py", description="The block's benches at the crossings.")
    parser.add_argument("benches", nargs="+", choices=sorted(SHOWN), metavar="BENCH")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study_crossings")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="ngspice runs at a time")
    args = parser.parse_args(argv)

    jobs = [(bench, corner, args.out) for corner in CROSSINGS for bench in args.benches]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run, jobs))
    found = {}
    for (bench, corner, _), figures in zip(jobs, results):
        found.setdefault(corner.name, {}).update(figures)

    names = [name for bench in args.benches for name in SHOWN[bench]]
    print("crossing " + " ".join(names))
    for corner in CROSSINGS:
        print(corner.name + " " + " ".join(f"{found[corner.name][name]:.4g}" for name in names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
