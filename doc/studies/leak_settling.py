# ==================================================================================================
# leak_settling.py
# Settling and max step of the leak bench
# ==================================================================================================
# Runs the leak deck through signoff, with signoff's own mismatch samples, and cuts 433-cycle
# windows after each settling time from records that start at 0 s. Run from the project's root:
# .venv/bin/python doc/studies/leak_settling.py [DIR]
from __future__ import annotations

import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from buswell.sizing.design import F_LO  # noqa: E402

DECK   = ROOT / "benches" / "npath_mixer" / "leak.sp"
CONFIG = ROOT / "signoff" / "npath_mixer.toml"

_spec = importlib.util.spec_from_file_location("npath_leak", ROOT / "benches" / "npath_mixer" / "leak.py")
leak = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = leak
_spec.loader.exec_module(leak)

GRID        = 200                   # samples a cycle, as in the deck
WINDOW      = 433                   # LO cycles
SETTLES     = (43, 87, 217, 650)    # 0.10, 0.20, 0.50, 1.50 us
STEP_SETTLE = 87
SAMPLES     = 2
CORES       = 2

# bench: LO cycles from 0 s, max step
BENCHES = {
    "leak":     (SETTLES[-1] + WINDOW, "10p"),
    "leak_5p":  (STEP_SETTLE + WINDOW, "5p"),
    "leak_20p": (STEP_SETTLE + WINDOW, "20p"),
}

# signoff's run folders
SAMPLED  = ["tt_sample_1", "tt_sample_2"]
SETTLING = ["tt", *SAMPLED, "ff_cold", "ff_cold_sample_1", "ff_cold_sample_2"]
STEPPED  = {"leak_5p": SAMPLED, "leak_20p": ["tt", *SAMPLED]}


class StudyError(Exception):
    pass


# Scratch configuration ----------------------------------------------------------------------------
def set_param(text: str, name: str, value: str) -> str:
    text, count = re.subn(rf"^(\.param {name}\s*=\s*)\S.*$", rf"\g<1>{value}", text, flags=re.M)
    if count != 1:
        raise StudyError(f".param {name} is not on one line of {DECK}")
    return text


def write_deck(path: Path, cycles: int, step: str) -> None:
    text = DECK.read_text()
    for name, value in (("nsettle", "0"), ("nwindow", str(cycles)), ("tmax", step)):
        text = set_param(text, name, value)
    path.write_text(text)


def table(name: str, entries: dict) -> str:
    lines = [name] + [f"{key} = {json.dumps(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def write_config(folder: Path) -> Path:
    """The project's include, vars and cells, with the study's benches and sampled rows."""
    project = tomllib.loads(CONFIG.read_text())
    parts = [f"include = {json.dumps(project['include'])}\n"]
    if project.get("vars"):
        parts.append(table("[vars]", project["vars"]))
    parts += [table("[[cell]]", cell) for cell in project["cell"]]

    decks = folder / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    for bench, (cycles, step) in BENCHES.items():
        deck = decks / f"{bench}.sp"
        write_deck(deck, cycles, step)
        parts.append(table("[[bench]]", {
            "name": bench,
            "deck": os.path.relpath(deck, ROOT),
            "post": "python3 benches/npath_mixer/leak.py $SIGNOFF_DIR",
        }))
        parts.append(table("[[spec]]", {
            "name": f"study_{bench}_mc", "figure": f"{bench}.lo_leak_dbm", "stretch": True,
            "samples": SAMPLES, "unit": "dBm", "about": f"Study: {bench} under mismatch",
        }))

    # The included lo_leak row runs the leak bench without mismatch. 5 ps runs on the samples only.
    parts.append(table("[[spec]]", {
        "name": "study_leak_20p", "figure": "leak_20p.lo_leak_dbm", "stretch": True,
        "unit": "dBm", "about": "Study: leak_20p without mismatch",
    }))
    path = folder / "config.toml"
    path.write_text("\n".join(parts))
    return path


# Runs ---------------------------------------------------------------------------------------------
def simulate(config: Path, out: Path, benches: list[str], corners: str) -> None:
    if shutil.which("signoff") is None:
        raise StudyError("signoff is not on PATH")
    command = ["signoff", "sim", os.path.relpath(config, ROOT), *benches, "--corner", corners,
               "--samples", str(SAMPLES), "-j", str(CORES), "--out", os.path.relpath(out, ROOT)]
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log = out.with_suffix(".log")
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, env=env, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status:
        raise StudyError(f"{' '.join(command)} exited {status}, see {log}")


def record(out: Path, bench: str, run: str):
    folder = out / "spec" / bench / run
    conditions = leak.tones.read_conditions(folder / "conditions.txt", leak.NEEDED)
    t, vrf = leak.tones.read_record(folder / leak.RECORD, leak.COLUMNS)
    cycles = BENCHES[bench][0]
    if len(t) != cycles * GRID + 1:
        raise StudyError(f"{folder} holds {len(t)} samples, not {cycles * GRID + 1}")
    return t, vrf, conditions


def after(data, settle: int) -> float:
    """lo_leak_dbm of the window that starts settle cycles after 0 s."""
    t, vrf, conditions = data
    begin = settle * GRID
    end = begin + WINDOW * GRID + 1
    if end > len(t):
        raise StudyError(f"a window after {settle} cycles runs past the record")
    return leak.leak_dbm(t[begin:end], vrf[begin:end], conditions["f_lo_hz"], conditions["rs_ohm"])


# Study --------------------------------------------------------------------------------------------
def main() -> int:
    base = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT / "build" / "study_leak"
    base.mkdir(parents=True, exist_ok=True)
    try:
        config = write_config(base)
        simulate(config, base / "settle", ["leak"], "tt,ff_cold")
        simulate(config, base / "step", list(STEPPED), "tt")
        long = {run: record(base / "settle", "leak", run) for run in SETTLING}
        short = {(bench, run): record(base / "step", bench, run)
                 for bench, runs in STEPPED.items() for run in runs}

        # settling at 10 ps
        figures = {run: [after(long[run], settle) for settle in SETTLES] for run in SETTLING}
        print(f"lo_leak_dbm after each settling, {WINDOW} cycles on T_LO/{GRID}, 10 ps max step")
        print(f"{'settle_us':>9} " + " ".join(f"{run:>16}" for run in SETTLING) + f" {'mc_off_db':>9}")
        for index, settle in enumerate(SETTLES):
            off = max(abs(figures[run][index] - figures[run][-1]) for run in SETTLING if "sample" in run)
            print(f"{settle / F_LO * 1e6:9.2f} "
                  + " ".join(f"{figures[run][index]:16.2f}" for run in SETTLING) + f" {off:9.2f}")

        # max step at tt
        print()
        print(f"lo_leak_dbm at tt after {STEP_SETTLE / F_LO * 1e6:.2f} us against the max step")
        print(f"{'run':>11} {'5p':>8} {'10p':>8} {'20p':>8} {'10p-5p':>8} {'20p-5p':>8} {'20p-10p':>8}")
        for run in STEPPED["leak_20p"]:
            ten = after(long[run], STEP_SETTLE)
            twenty = after(short["leak_20p", run], STEP_SETTLE)
            if run not in STEPPED["leak_5p"]:
                print(f"{run:>11} {'':>8} {ten:8.2f} {twenty:8.2f} {'':>8} {'':>8} {twenty - ten:+8.2f}")
                continue
            five = after(short["leak_5p", run], STEP_SETTLE)
            print(f"{run:>11} {five:8.2f} {ten:8.2f} {twenty:8.2f} {ten - five:+8.2f} "
                  f"{twenty - five:+8.2f} {twenty - ten:+8.2f}")
    except (StudyError, leak.LeakError) as err:
        print(f"leak_settling: FAIL: {err}", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
