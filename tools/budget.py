# ==================================================================================================
# budget.py
# Run counts and CPU cost of a sign-off run's simulations
# ==================================================================================================
# usage: tools/budget.py LOGS [--projection FILE]
# LOGS is the run's folder, build/signoff/NAME. With --projection, the file gives the minutes of
# .ci/run outside the block's simulations, the cores, the limit and each bench's ratio of CPU s on
# the extracted core to the schematic. It then prints, beside each bench's c, its CPU s taken by
# that ratio, and the projected minutes of .ci/run once every row runs on the extracted block, and
# fails when the projection is not under the limit.
from __future__ import annotations

import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CPU       = re.compile(r"^Transient analysis time = (\S+)\s*$", re.M)
SIMULATED = re.compile(r"^simulated time \(seconds\) = (\S+)\s*$", re.M)


class BudgetError(ValueError):
    pass


@dataclass
class Bench:
    runs:      int   = 0
    timed:     int   = 0
    cpu_s:     float = 0.0
    simulated: float = 0.0  # s

    @property
    def c(self) -> float:
        """CPU seconds per simulated us."""
        return self.cpu_s / (self.simulated * 1e6)


def number(text: str, what: str, where: Path) -> float:
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{where}: {what} {text!r} is not a number") from None
    if not value > 0:
        raise BudgetError(f"{where}: {what} {text!r} is not positive")
    return value


def read_run(log: Path) -> tuple[float, float] | None:
    """(CPU s, simulated s) of a timed run, summed over its transients, or None for a run that
    prints neither line. Each transient prints one line of each."""
    try:
        text = log.read_text(errors="replace")
    except OSError as err:
        raise BudgetError(f"cannot read {log}: {err}") from None
    cpu, simulated = CPU.findall(text), SIMULATED.findall(text)
    if not cpu and not simulated:
        return None
    if len(cpu) != len(simulated):
        raise BudgetError(f"{log}: {len(cpu)} CPU and {len(simulated)} simulated time lines, not as "
                          f"many of each")
    return (sum(number(value, "CPU time", log) for value in cpu),
            sum(number(value, "simulated time", log) for value in simulated))


def survey(logs: Path) -> dict[str, Bench]:
    """Benches keyed by 'BENCH' for the run itself and 'FAULT/BENCH' for each fault's run."""
    logs = Path(logs)
    spec_dirs = [("", logs / "spec")] + [(f"{path.parent.parent.name}/", path)
                                        for path in sorted(logs.glob("faults/*/run/spec"))]
    if not (logs / "spec").is_dir():
        raise BudgetError(f"{logs} holds no spec folder")

    benches = {}
    for prefix, spec in spec_dirs:
        for bench_dir in sorted(p for p in spec.iterdir() if p.is_dir()):
            bench = benches.setdefault(prefix + bench_dir.name, Bench())
            for run in sorted(p for p in bench_dir.iterdir() if p.is_dir()):
                bench.runs += 1
                timed = read_run(run / "run.log")
                if timed:
                    bench.timed += 1
                    bench.cpu_s += timed[0]
                    bench.simulated += timed[1]
            if bench.timed not in (0, bench.runs):
                raise BudgetError(f"{bench_dir}: {bench.timed} of {bench.runs} runs are timed")
    if not benches:
        raise BudgetError(f"{logs} holds no bench run")
    return benches


# Projection ---------------------------------------------------------------------------------------
@dataclass
class Projection:
    limit_min: float
    cores:     int
    fixed_min: dict[str, float]  # stage: minutes of .ci/run outside the block's simulations
    ratio:     dict[str, float]  # bench: CPU s on the extracted core / on the schematic


def positive(value, what: str, where: Path) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or not value > 0:
        raise BudgetError(f"{where}: {what} is {value!r}, not a positive number")
    return float(value)


def read_projection(path: Path) -> Projection:
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as err:
        raise BudgetError(f"cannot read {path}: {err.strerror}") from None
    except tomllib.TOMLDecodeError as err:
        raise BudgetError(f"{path} is garbled: {err}") from None
    for key in ("limit_minutes", "cores", "fixed_minutes", "ratio"):
        if key not in data:
            raise BudgetError(f"{path} has no {key}")
    for key in ("fixed_minutes", "ratio"):
        if not isinstance(data[key], dict) or not data[key]:
            raise BudgetError(f"{path}: {key} is not a table of figures")
    cores = data["cores"]
    if isinstance(cores, bool) or not isinstance(cores, int) or cores < 1:
        raise BudgetError(f"{path}: cores is {cores!r}, not a whole number of at least 1")
    return Projection(
        limit_min=positive(data["limit_minutes"], "limit_minutes", path),
        cores=cores,
        fixed_min={k: positive(v, f"fixed_minutes.{k}", path) for k, v in data["fixed_minutes"].items()},
        ratio={k: positive(v, f"ratio.{k}", path) for k, v in data["ratio"].items()})


def project(benches: dict[str, Bench], projection: Projection, where: Path) -> dict[str, float]:
    """Each timed bench's CPU s on the extracted block. A fault's run takes its bench's ratio. A
    bench whose ratio is listed must have timed runs, and a timed bench must have a ratio."""
    extracted = {}
    for key, bench in benches.items():
        kind = key.split("/")[-1]
        if not bench.timed:
            continue
        if kind not in projection.ratio:
            raise BudgetError(f"{where} gives no ratio for the bench {kind}")
        extracted[key] = bench.cpu_s * projection.ratio[kind]
    for kind in projection.ratio:
        if not any(key.split("/")[-1] == kind for key in extracted):
            raise BudgetError(f"the bench {kind}, whose ratio {where} gives, has no timed run")
    return extracted


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 3 and argv[1] == "--projection":
        logs, projection_file = Path(argv[0]), Path(argv[2])
    elif len(argv) == 1:
        logs, projection_file = Path(argv[0]), None
    else:
        print("usage: tools/budget.py LOGS [--projection FILE]", file=sys.stderr)
        return 2
    try:
        benches = survey(logs)
        extracted = {}
        if projection_file is not None:
            projection = read_projection(projection_file)
            extracted = project(benches, projection, projection_file)
    except BudgetError as err:
        print(f"budget: FAIL: {err}", file=sys.stderr)
        return 1

    name = logs.name
    for key, bench in benches.items():
        line = f"budget: {name} {key}: {bench.runs} runs"
        if bench.timed:
            line += (f", {bench.simulated * 1e6:.2f} simulated us, {bench.cpu_s:.0f} CPU s, "
                     f"c = {bench.c:.1f} CPU s per simulated us")
        if key in extracted:
            line += f"; extracted {extracted[key]:.0f} CPU s"
        print(line)
    if projection_file is None:
        return 0

    schematic_s = sum(bench.cpu_s for bench in benches.values())
    extracted_s = sum(extracted.values())
    simulation_min = extracted_s / projection.cores / 60
    fixed_min = sum(projection.fixed_min.values())
    total_min = fixed_min + simulation_min
    print(f"budget: {name} simulations: {schematic_s:.0f} CPU s on the schematic, "
          f"{extracted_s:.0f} CPU s on the extracted block")
    print(f"budget: projection of .ci/run on {projection.cores} cores with every row on the "
          f"extracted block: {fixed_min:.1f} min outside the block's simulations + "
          f"{simulation_min:.1f} min of them = {total_min:.1f} min (limit {projection.limit_min:g})")
    if not total_min < projection.limit_min:
        print(f"budget: FAIL: the projection, {total_min:.1f} min, is not under "
              f"{projection.limit_min:g} min", file=sys.stderr)
        return 1
    print("budget: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
