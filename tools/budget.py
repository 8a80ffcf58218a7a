# ==================================================================================================
# budget.py
# Run counts and CPU cost of a sign-off run's simulations
# ==================================================================================================
# usage: tools/budget.py LOGS  (the run's folder, build/signoff/NAME)
from __future__ import annotations

import re
import sys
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


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: tools/budget.py LOGS", file=sys.stderr)
        return 2
    try:
        benches = survey(Path(argv[0]))
    except BudgetError as err:
        print(f"budget: FAIL: {err}", file=sys.stderr)
        return 1

    name = Path(argv[0]).name
    for key, bench in benches.items():
        line = f"budget: {name} {key}: {bench.runs} runs"
        if bench.timed:
            line += (f", {bench.simulated * 1e6:.2f} simulated us, {bench.cpu_s:.0f} CPU s, "
                     f"c = {bench.c:.1f} CPU s per simulated us")
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
