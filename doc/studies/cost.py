# ==================================================================================================
# cost.py
# Cost and figures of the block's benches: schematic and extracted core, SPARSE and KLU
# ==================================================================================================
# Runs the block's decks through signoff sim, one thread a run, on two views: the schematic of
# make views and the study core of make core (the schematic with the primitives' extracted
# switch_pair_mixer and lo_buffer_typ). Each deck runs as committed ("new") and, where its
# settling, window or step changed, with the parameters it had before ("old"), each with ngspice's
# default solver and with KLU. It prints each run's CPU seconds, its c (CPU s per simulated us)
# and its figures, then each figure's difference from the old deck and from the other solver
# against the bounds below. Run from the project's root, after make views and make core:
# .venv/bin/python doc/studies/cost.py [--out DIR] [-j N] [--bench NAME ...] [--view NAME ...]
from __future__ import annotations

import argparse
import csv
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "npath_mixer.toml"
DECKS  = ROOT / "benches" / "npath_mixer"
VIEWS  = {"schematic": "build/views/npath_mixer.spice", "core": "build/core/npath_mixer.spice"}
# ngspice's default sparse solver, and KLU, each set through the configuration's [spice] options
SOLVERS = {"sparse": None, "klu": "klu"}
SAMPLES = 2

# bench: the corner with its worst binding figure (bw has no binding row and runs at tt in the
# sign-off, so its second corner is the tran bench's), whether a row of it has samples, and the
# figures compared
BENCHES = {
    "ron":  ("ss_hot",  True,  ("ron_ohm",)),
    "tran": ("ff_hot",  True,  ("gain_db", "atten_db", "idd_ua")),
    "wake": ("ff_cold", False, ("wake_us",)),
    "bw":   ("ff_cold", False, ("f3db_mhz",)),
    "leak": ("tt",      True,  ("lo_leak_dbm",)),
    "pd":   ("ff_hot",  False, ("ipd_ua", "pd_gate_v")),
}
# The tran bench's worst attenuation is at ff_cold, so it runs there too.
EXTRA = {"tran": ("ff_cold",)}

# The decks as they were before this study changed them. A bench whose committed deck differs from
# its deck at this commit runs both ("new" and "old").
OLD_COMMIT = "d7bb4d3"

# Bounds of a figure's difference from the old deck's or the other solver's: dB absolute, or a
# share of the figure
BOUND_DB  = {"gain_db": 0.1, "atten_db": 0.1, "lo_leak_dbm": 0.5}
BOUND_REL = {"idd_ua": 0.01, "ipd_ua": 0.01, "ron_ohm": 0.01, "wake_us": 0.01, "f3db_mhz": 0.01}
# pd_gate_v reads microvolts against a 0.1 V limit, so it is held within 1 % of that limit
BOUND_ABS = {"pd_gate_v": 1e-3}

CPU       = re.compile(r"^Transient analysis time = (\S+)\s*$", re.M)
SIMULATED = re.compile(r"^simulated time \(seconds\) = (\S+)\s*$", re.M)
FIGURE    = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class StudyError(Exception):
    pass


# Scratch configuration ----------------------------------------------------------------------------
def set_param(text: str, name: str, value: str, deck: Path) -> str:
    text, count = re.subn(rf"^(\.param {name}\s*=\s*)\S.*$", rf"\g<1>{value}", text, flags=re.M)
    if count != 1:
        raise StudyError(f".param {name} is not on one line of {deck}")
    return text


def old_deck(bench: str) -> str:
    path = (DECKS / f"{bench}.sp").relative_to(ROOT).as_posix()
    done = subprocess.run(["git", "show", f"{OLD_COMMIT}:{path}"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise StudyError(f"git show {OLD_COMMIT}:{path} failed: {done.stderr.strip()}")
    return done.stdout


def write_deck(path: Path, bench: str, variant: str, params: dict, solver: str) -> None:
    deck = DECKS / f"{bench}.sp"
    text = old_deck(bench) if variant == "old" else deck.read_text()
    for name, value in params.items():
        text = set_param(text, name, value, deck)
    # the configuration sets the solver, so a deck may not
    if re.search(r"^\.options?\b.*\bklu\b", text, flags=re.M | re.I):
        raise StudyError(f"{deck} sets KLU itself")
    path.write_text(text)


def table(name: str, entries: dict) -> str:
    return "\n".join([name] + [f"{key} = {json.dumps(value)}" for key, value in entries.items()]) + "\n"


def netlist_lines(text: str) -> list[str]:
    """A deck's lines without its comments and blank lines: a deck whose comments alone changed
    runs as before."""
    return [line.rstrip() for line in text.splitlines()[1:]
            if line.strip() and not line.lstrip().startswith("*")]


# Further variants for a trial, from --try NAME:BENCH:PARAM=VALUE,...
TRIED: dict[str, dict[str, dict]] = {}


def variants(bench: str) -> dict[str, dict]:
    """Deck variants of a bench: name and the parameters set in the committed deck."""
    found = {"new": {}}
    if netlist_lines((DECKS / f"{bench}.sp").read_text()) != netlist_lines(old_deck(bench)):
        found["old"] = {}
    found.update(TRIED.get(bench, {}))
    return found


def study_name(bench: str, variant: str, solver: str) -> str:
    return f"{bench}_{variant}_{solver}"


def spice_options(project: dict, solver: str) -> str:
    """The project's [spice] options with its solver replaced by the study's."""
    words = [word for word in project.get("spice", {}).get("options", "").split()
             if word.lower() != "klu"]
    if SOLVERS[solver]:
        words.append(SOLVERS[solver])
    return " ".join(words)


def write_config(folder: Path, view: str, benches: list[str], solver: str) -> Path:
    """The project's include, vars and [spice] table with the solver's options, its cell on the
    view, and one bench for each deck variant, each with a row at the corners and, where the bench
    has one, a sampled row."""
    project = tomllib.loads(CONFIG.read_text())
    posts = {bench["name"]: bench.get("post") for bench in project["bench"]}
    extras = {bench["name"]: {key: bench[key] for key in ("as_printed",) if key in bench}
              for bench in project["bench"]}
    parts = [f"include = {json.dumps(project['include'])}\n"]
    if project.get("vars"):
        parts.append(table("[vars]", project["vars"]))
    spice = dict(project.get("spice", {}), options=spice_options(project, solver))
    if not spice["options"]:
        del spice["options"]
    if spice:
        parts.append(table("[spice]", spice))
    for cell in project["cell"]:
        parts.append(table("[[cell]]", dict(cell, schematic=VIEWS[view])))

    decks = folder / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    for bench in benches:
        _, sampled, figures = BENCHES[bench]
        for variant in variants(bench):
            name = study_name(bench, variant, solver)
            deck = decks / f"{name}.sp"
            write_deck(deck, bench, variant, variants(bench)[variant], solver)
            entry = {"name": name, "deck": os.path.relpath(deck, ROOT)}
            if posts[bench]:
                entry["post"] = posts[bench]
            entry.update(extras[bench])
            parts.append(table("[[bench]]", entry))
            parts.append(table("[[spec]]", {
                "name": f"study_{name}", "figure": f"{name}.{figures[0]}", "stretch": True,
                "about": f"Study: {name}"}))
            if sampled:
                parts.append(table("[[spec]]", {
                    "name": f"study_{name}_mc", "figure": f"{name}.{figures[0]}",
                    "stretch": True, "samples": SAMPLES, "about": f"Study: {name} sampled"}))
    path = folder / f"config_{solver}.toml"
    path.write_text("\n".join(parts))
    return path


# Runs ---------------------------------------------------------------------------------------------
def simulate(config: Path, out: Path, benches: list[str], corners: str, samples: int) -> Path:
    command = ["signoff", "sim", os.path.relpath(config, ROOT), *benches, "--corner", corners,
               "--samples", str(samples), "-j", "1", "--out", os.path.relpath(out, ROOT)]
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log = out.with_suffix(".log")
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, env=env, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status:
        raise StudyError(f"{' '.join(command)} exited {status}, see {log}")
    return out


def read_run(folder: Path) -> dict[str, float]:
    """CPU s, simulated us and figures of one run folder."""
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise StudyError(f"{folder} holds no run.log")
    text = logs[0].read_text(errors="replace")
    cpu = [float(value) for value in CPU.findall(text)]
    simulated = [float(value) for value in SIMULATED.findall(text)]
    result = {}
    if cpu:
        if len(cpu) != len(simulated):
            raise StudyError(f"{folder}: {len(cpu)} CPU and {len(simulated)} simulated time lines")
        result["cpu_s"] = sum(cpu)
        result["sim_us"] = sum(simulated) * 1e6
    for log in logs:
        if log.is_file():
            for name, value in FIGURE.findall(log.read_text(errors="replace")):
                try:
                    result[name] = float(value)
                except ValueError:
                    raise StudyError(f"{log}: {name} = {value} is not a number") from None
    return result


def jobs_for(view: str, bench: str) -> list[tuple]:
    worst, sampled, _ = BENCHES[bench]
    corners = ",".join(dict.fromkeys(("tt", worst, *EXTRA.get(bench, ()))))
    jobs = []
    for variant in variants(bench):
        for solver in SOLVERS:
            name = study_name(bench, variant, solver)
            jobs.append((view, name, corners, 0))
            if sampled:
                jobs.append((view, name, "tt", SAMPLES))
    return jobs


def run_job(base: Path, configs: dict, job: tuple) -> dict[str, dict]:
    view, name, corners, samples = job
    out = base / view / f"{name}_{'mc' if samples else 'corners'}"
    simulate(configs[view, name.rsplit("_", 1)[1]], out, [name], corners, samples)
    runs = {}
    for folder in sorted((out / "spec" / name).iterdir()):
        if folder.is_dir() and (samples == 0 or "sample" in folder.name):
            runs[folder.name] = read_run(folder)
    if not runs:
        raise StudyError(f"{out} holds no run of {name}")
    return {(view, name, run): figures for run, figures in runs.items()}


# Tables -------------------------------------------------------------------------------------------
def within(figure: str, a: float, b: float) -> tuple[float, bool]:
    if figure in BOUND_DB:
        return b - a, abs(b - a) <= BOUND_DB[figure]
    if figure in BOUND_REL:
        share = (b - a) / abs(a) if a else float("inf")
        return share, abs(share) <= BOUND_REL[figure]
    return b - a, abs(b - a) <= BOUND_ABS[figure]


def runs_of(results: dict, view: str, bench: str, variant: str, solver: str) -> dict[str, dict]:
    """The figures of each run of one deck variant with one solver on one view, by run."""
    name = study_name(bench, variant, solver)
    return {run: r for (v, n, run), r in results.items() if v == view and n == name}


def report(results: dict, benches: list[str], views: list[str]) -> int:
    print("cost: CPU s a run and c (CPU s per simulated us), one thread a run")
    print(f"{'view':<9} {'bench':<6} {'variant':<7} {'run':<14} {'sparse_s':>9} {'klu_s':>8} "
          f"{'c_sparse':>8} {'c_klu':>8} {'klu/sp':>7}")
    for view in views:
        for bench in benches:
            for variant in variants(bench):
                for run, r in runs_of(results, view, bench, variant, "sparse").items():
                    k = results.get((view, study_name(bench, variant, "klu"), run), {})
                    if "cpu_s" not in r:
                        print(f"{view:<9} {bench:<6} {variant:<7} {run:<14} {'(no transient)':>9}")
                        continue
                    print(f"{view:<9} {bench:<6} {variant:<7} {run:<14} {r['cpu_s']:9.1f} "
                          f"{k.get('cpu_s', float('nan')):8.1f} {r['cpu_s'] / r['sim_us']:8.2f} "
                          f"{k.get('cpu_s', float('nan')) / r['sim_us']:8.2f} "
                          f"{k.get('cpu_s', float('nan')) / r['cpu_s']:7.3f}")

    misses = 0
    print()
    print("figures: each deck against the old deck with the same solver, and KLU against the "
          "default solver with the same deck")
    print(f"{'view':<9} {'bench':<6} {'variant':<7} {'run':<14} {'figure':<12} {'old_sparse':>11} "
          f"{'sparse':>11} {'klu':>11} {'-old':>9} {'klu-sp':>9} verdict")
    for view in views:
        for bench in benches:
            for variant in variants(bench):
                for run, here in runs_of(results, view, bench, variant, "sparse").items():
                    old = results.get((view, study_name(bench, "old", "sparse"), run))
                    if variant == "old":
                        old = None
                    klu = results.get((view, study_name(bench, variant, "klu"), run))
                    for figure in BENCHES[bench][2]:
                        line = f"{view:<9} {bench:<6} {variant:<7} {run:<14} {figure:<12} "
                        if figure not in here:
                            # pd prints no current while a gate stands high; a study run never should
                            print(line + "missing")
                            misses += 1
                            continue
                        verdicts, diff, kdiff = [], None, None
                        line += f"{old[figure]:11.5g} " if old and figure in old else f"{'':>11} "
                        line += f"{here[figure]:11.5g} "
                        if old is not None:
                            if figure not in old:
                                verdicts.append("OLD-MISSING")
                                misses += 1
                            else:
                                diff, ok = within(figure, old[figure], here[figure])
                                verdicts.append("same" if ok else "MOVED")
                                misses += not ok
                        if klu is not None:
                            if figure not in klu:
                                verdicts.append("KLU-MISSING")
                                misses += 1
                                line += f"{'':>11} "
                            else:
                                kdiff, ok = within(figure, here[figure], klu[figure])
                                verdicts.append("klu" if ok else "KLU-MOVED")
                                misses += not ok
                                line += f"{klu[figure]:11.5g} "
                        else:
                            line += f"{'':>11} "
                        line += f"{diff:+9.4f} " if diff is not None else f"{'':>9} "
                        line += f"{kdiff:+9.4f} " if kdiff is not None else f"{'':>9} "
                        print(line + " ".join(verdicts))
    print()
    print(f"{misses} figure(s) outside their bounds")
    return misses


def write_fixture(path: Path, results: dict, benches: list[str]) -> None:
    """The old decks' figures at tt on the schematic with the default solver, which the bench
    tests hold the committed decks to."""
    lines = ["# Generated by doc/studies/cost.py --fixture: the figures of the block's decks as they",
             f"# were at commit {OLD_COMMIT}, at tt on the schematic with the default solver.", ""]
    for bench in benches:
        if "old" not in variants(bench):
            continue
        run = results.get(("schematic", study_name(bench, "old", "sparse"), "tt"))
        if run is None:
            raise StudyError(f"no old run of {bench} at tt on the schematic")
        lines.append(f"[{bench}]")
        for figure in BENCHES[bench][2]:
            if figure not in run:
                raise StudyError(f"the old run of {bench} at tt printed no {figure}")
            lines.append(f"{figure} = {run[figure]!r}")
        lines.append("")
    path.write_text("\n".join(lines))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="cost.py", description="Cost and figures of the block's benches.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study_cost")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="signoff sim calls at a time")
    parser.add_argument("--bench", nargs="+", choices=list(BENCHES), default=list(BENCHES))
    parser.add_argument("--view", nargs="+", choices=list(VIEWS), default=list(VIEWS))
    parser.add_argument("--solver", nargs="+", choices=list(SOLVERS), default=list(SOLVERS))
    parser.add_argument("--fixture", type=Path,
                        help="write the old decks' figures at tt on the schematic here")
    parser.add_argument("--try", dest="tries", action="append", default=[],
                        metavar="NAME:BENCH:PARAM=VALUE,...", help="a further deck variant")
    args = parser.parse_args(argv)
    try:
        for solver in list(SOLVERS):
            if solver not in args.solver:
                del SOLVERS[solver]
        for text in args.tries:
            try:
                name, bench, params = text.split(":")
                TRIED.setdefault(bench, {})[name] = dict(pair.split("=") for pair in params.split(","))
            except ValueError:
                raise StudyError(f"--try {text!r} is not NAME:BENCH:PARAM=VALUE,...") from None
            if bench not in BENCHES or name in ("new", "old"):
                raise StudyError(f"--try {text!r}: no bench {bench}, or a reserved name")
        if shutil.which("signoff") is None:
            raise StudyError("signoff is not on PATH")
        for view in args.view:
            if not (ROOT / VIEWS[view]).is_file():
                raise StudyError(f"{VIEWS[view]} is missing: make views, then make core")
        base = args.out.resolve()
        if base.exists():
            shutil.rmtree(base)
        configs = {}
        for view in args.view:
            (base / view).mkdir(parents=True)
            for solver in SOLVERS:
                configs[view, solver] = write_config(base / view, view, args.bench, solver)
        jobs = [job for view in args.view for bench in args.bench for job in jobs_for(view, bench)]
        # the longest first, so that the pool ends together
        order = {"leak": 0, "wake": 1, "tran": 2, "bw": 3, "pd": 4, "ron": 5}
        jobs.sort(key=lambda job: (order[job[1].split("_")[0]], job[0] == "schematic"))
        results = {}
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for found in pool.map(lambda job: run_job(base, configs, job), jobs):
                results.update(found)
        misses = report(results, args.bench, args.view)
        if args.fixture:
            write_fixture(args.fixture, results, args.bench)
    except StudyError as err:
        print(f"cost: FAIL: {err}", file=sys.stderr)
        return 1
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
