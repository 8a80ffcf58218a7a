# ==================================================================================================
# leak_window.py
# Settling, window and max step of the leak bench, cut from long records
# ==================================================================================================
# Runs the committed leak deck through signoff sim (doc/studies/cost.py's configurations), on the
# schematic and on the study core, at tt and on two mismatch samples, with settling and window set
# as below: at a 5 ps max step over 0.20 to 0.80 us, and over the deck's own 22-cycle window after
# 0.20 us at 10, 5 and 2.5 ps. It then reads lo_leak_dbm of windows cut from the long records.
# Run from the project's root, after make views and make core:
# .venv/bin/python doc/studies/leak_window.py [--out DIR] [-j N]
from __future__ import annotations

import argparse
import importlib.util
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "doc" / "studies"))
import cost  # noqa: E402

_spec = importlib.util.spec_from_file_location("npath_leak", ROOT / "benches" / "npath_mixer" / "leak.py")
leak = sys.modules.get(_spec.name)
if leak is None:
    leak = importlib.util.module_from_spec(_spec)
    sys.modules[_spec.name] = leak
    _spec.loader.exec_module(leak)

GRID   = 200      # samples a cycle, as in the deck
START  = 87       # LO cycles before every record
# variant: parameters set in the committed deck
RUNS = {
    "long5":   {"nsettle": str(START), "nwindow": "260", "tmax": "5p"},
    "short10": {"nsettle": str(START), "nwindow": "22", "tmax": "10p"},
    "short5":  {"nsettle": str(START), "nwindow": "22", "tmax": "5p"},
    "short2":  {"nsettle": str(START), "nwindow": "22", "tmax": "2.5p"},
}
# (settling, window) in LO cycles from 0 s, cut from the long record
CUTS = [(87, 43), (108, 22), (130, 22), (130, 43), (152, 22), (174, 22), (174, 43), (217, 43),
        (260, 43), (303, 43)]


def cut(folder: Path, settle: int, window: int) -> float:
    conditions = leak.tones.read_conditions(folder / "conditions.txt", leak.NEEDED)
    t, vrf = leak.tones.read_record(folder / leak.RECORD, leak.COLUMNS)
    begin = (settle - START) * GRID
    end = begin + window * GRID + 1
    if begin < 0 or end > len(t):
        raise cost.StudyError(f"{folder}: a window of {window} after {settle} cycles is not in the record")
    return leak.leak_dbm(t[begin:end], vrf[begin:end], conditions["f_lo_hz"], conditions["rs_ohm"])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="leak_window.py", description="Leak bench windows and steps.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study_leak_window")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="signoff sim calls at a time")
    args = parser.parse_args(argv)
    try:
        cost.SOLVERS.pop("klu")
        cost.TRIED["leak"] = RUNS
        base = args.out.resolve()
        if base.exists():
            shutil.rmtree(base)
        configs, jobs = {}, []
        for view in cost.VIEWS:
            if not (ROOT / cost.VIEWS[view]).is_file():
                raise cost.StudyError(f"{cost.VIEWS[view]} is missing: make views, then make core")
            (base / view).mkdir(parents=True)
            configs[view, "sparse"] = cost.write_config(base / view, view, ["leak"], "sparse")
            for name in RUNS:
                jobs.append((view, cost.study_name("leak", name, "sparse"), "tt", cost.SAMPLES))
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda job: cost.run_job(base, configs, job), jobs))

        runs = ["tt", "tt_sample_1", "tt_sample_2"]
        print(f"lo_leak_dbm of windows cut from records at a 5 ps max step from {START / 433:.2f} us")
        print(f"{'view':<9} {'run':<12} " + " ".join(f"{f's{s}w{w}':>9}" for s, w in CUTS))
        for view in cost.VIEWS:
            for run in runs:
                folder = base / view / f"{cost.study_name('leak', 'long5', 'sparse')}_mc" / "spec" \
                    / cost.study_name("leak", "long5", "sparse") / run
                print(f"{view:<9} {run:<12} " + " ".join(f"{cut(folder, s, w):9.2f}" for s, w in CUTS))
        print()
        print(f"lo_leak_dbm of a 22-cycle window after {START} cycles against the max step")
        print(f"{'view':<9} {'run':<12} {'10p':>9} {'5p':>9} {'2.5p':>9} {'10p-2.5p':>9} {'5p-2.5p':>9}")
        for view in cost.VIEWS:
            for run in runs:
                read = {}
                for name in ("short10", "short5", "short2"):
                    folder = base / view / f"{cost.study_name('leak', name, 'sparse')}_mc" / "spec" \
                        / cost.study_name("leak", name, "sparse") / run
                    read[name] = cut(folder, START, 22)
                print(f"{view:<9} {run:<12} {read['short10']:9.2f} {read['short5']:9.2f} "
                      f"{read['short2']:9.2f} {read['short10'] - read['short2']:+9.2f} "
                      f"{read['short5'] - read['short2']:+9.2f}")
    except (cost.StudyError, leak.LeakError) as err:
        print(f"leak_window: FAIL: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
