# ==================================================================================================
# wake.py
# Final value, checkpoints and wake time of the wake bench
# ==================================================================================================
from __future__ import annotations

import argparse
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

HERE       = Path(__file__).resolve().parent
FINAL      = "final.txt"
RECORD     = "record.txt"
CONDITIONS = "conditions.txt"
DECISION   = "decision.raw"
NEEDED     = ("emf_v", "f_if_hz", "f_lo_hz", "t0_s")
# grid of the record that the estimator reads, in samples an LO cycle
GRID       = 20
# the checkpoint's answers to the deck
DECIDED, NOT_YET, NEVER = 1, 0, -1


def _load(name: str, path: Path):
    # Registered in sys.modules before it runs, because dataclasses look the module up by name.
    module = sys.modules.get(name)
    if module is None:
        spec = importlib.util.spec_from_file_location(name, path)
        module = importlib.util.module_from_spec(spec)
        sys.modules[name] = module
        spec.loader.exec_module(module)
    return module


estimator = _load("wake_estimate", HERE.parent / "wake" / "estimate.py")
tones     = _load("npath_tones", HERE / "tones.py")


class BenchError(ValueError):
    """The run's files cannot give the figures. The message says why."""


# Inputs -------------------------------------------------------------------------------------------
def read_conditions(path) -> dict[str, float]:
    """The lines 'name value' that the deck writes, each name of NEEDED once, and the record's
    end at most once."""
    try:
        return tones.read_conditions(path, NEEDED, ("record_end_s",))
    except tones.ToneError as err:
        raise BenchError(str(err)) from None


def final_amplitude(folder: Path, conditions: dict[str, float]) -> float:
    """The IF amplitude of the awake run, fitted with DC at the tone's frequency."""
    try:
        t, v = tones.read_record(folder / FINAL, ["time", "vbb"])
        (amplitude,) = tones.fit_tones(t, v, (conditions["f_if_hz"],))
    except tones.ToneError as err:
        raise BenchError(f"final value: {err}") from None
    if not amplitude > 0:
        raise BenchError(f"final value: the IF tone reads {amplitude:g} V")
    return float(amplitude)


def linearized(folder: Path, conditions: dict[str, float]) -> tuple[np.ndarray, np.ndarray]:
    """The record on the grid T_LO / GRID from its first point, by linear interpolation between
    the simulator's points, as ngspice's linearize does."""
    try:
        t, v = tones.read_record(folder / RECORD, ["time", "vbb"])
    except tones.ToneError as err:
        raise BenchError(f"record: {err}") from None
    step = 1 / (conditions["f_lo_hz"] * GRID)
    count = int(math.floor((t[-1] - t[0]) / step * (1 + 1e-12))) + 1
    grid = t[0] + step * np.arange(count)
    return grid, np.interp(grid, t, v)


# Figures ------------------------------------------------------------------------------------------
def evaluate(folder) -> tuple[estimator.WakeResult, float, dict[str, float]]:
    folder = Path(folder)
    conditions = read_conditions(folder / CONDITIONS)
    final = final_amplitude(folder, conditions)
    t, v = linearized(folder, conditions)
    result = estimator.estimate_wake(t, v, conditions["t0_s"], conditions["f_if_hz"], final)
    return result, final, conditions


def decide(folder) -> int:
    """DECIDED when the estimator reads a wake time from the record so far, NOT_YET when a longer
    record might give one, NEVER when no longer record can."""
    try:
        evaluate(folder)
    except estimator.WakeUndecided:
        return NOT_YET
    except (estimator.WakeError, BenchError):
        return NEVER
    return DECIDED


def write_decision(folder, verdict: int) -> None:
    """An ASCII raw file of one vector, decided, for the deck's load command."""
    text = "\n".join([
        "Title: wake checkpoint",
        "Date: none",
        "Plotname: decision",
        "Flags: real",
        "No. Variables: 2",
        "No. Points: 1",
        "Variables:",
        "\t0\tindex\tnotype",
        "\t1\tdecided\tnotype",
        "Values:",
        " 0\t0",
        f"\t{verdict}",
        ""])
    (Path(folder) / DECISION).write_text(text)


def measure(folder) -> dict[str, float]:
    result, final, conditions = evaluate(folder)
    figures = {
        "wake_us":       result.wake_s * 1e6,
        "pd_rel_db":     result.pd_rel_db,
        "last_rel_db":   result.last_rel_db,
        "final_gain_db": 20 * math.log10(final / (conditions["emf_v"] / 2)),
    }
    if "record_end_s" in conditions:
        figures["record_after_t0_us"] = (conditions["record_end_s"] - conditions["t0_s"]) * 1e6
    return figures


# Hand figure --------------------------------------------------------------------------------------
def first_order_wake(folder, f_bw: float) -> float:
    """The estimator's wake time, in s, for a one-pole band of corner f_bw that the awake run's IF
    tone reaches at t0: the steady tone less its value at t0, decaying with 1 / (2 pi f_bw)."""
    folder = Path(folder)
    if not (math.isfinite(f_bw) and f_bw > 0):
        raise BenchError(f"band corner must be positive, got {f_bw}")
    conditions = read_conditions(folder / CONDITIONS)
    f_if, f_lo, t0 = conditions["f_if_hz"], conditions["f_lo_hz"], conditions["t0_s"]
    try:
        t, v = tones.read_record(folder / FINAL, ["time", "vbb"])
    except tones.ToneError as err:
        raise BenchError(f"final value: {err}") from None

    # phase on the absolute time, which both runs share
    phase = 2 * np.pi * f_if * t
    basis = np.column_stack([np.ones_like(t), np.sin(phase), np.cos(phase)])
    _, sine, cosine = np.linalg.lstsq(basis, v, rcond=None)[0]

    def steady(x):
        return sine * np.sin(2 * np.pi * f_if * x) + cosine * np.cos(2 * np.pi * f_if * x)

    tau = 1 / (2 * math.pi * f_bw)
    step = 1 / (f_lo * GRID)
    start = t0 - 1 / f_if - 10 / f_lo
    end = t0 + 1 / f_if + 10 / f_lo + 10 * tau
    grid = start + step * np.arange(int((end - start) / step) + 1)
    after = np.clip(grid - t0, 0, None)
    response = np.where(grid < t0, 0.0, steady(grid) - steady(t0) * np.exp(-after / tau))
    final = math.hypot(sine, cosine)
    return estimator.estimate_wake(grid, response, t0, f_if, final).wake_s


# Command line -------------------------------------------------------------------------------------
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="wake.py",
                                     description="Checkpoints and wake time of a wake bench run.")
    parser.add_argument("action", choices=("decide", "measure"),
                        help="decide: write decision.raw for the deck; measure: print the figures")
    parser.add_argument("folder", metavar="DIR", type=Path,
                        help="run folder holding conditions.txt, final.txt and record.txt")
    args = parser.parse_args(argv)

    if args.action == "decide":
        verdict = decide(args.folder)
        write_decision(args.folder, verdict)
        print(f"wake: checkpoint {verdict}")
        return 0

    try:
        figures = measure(args.folder)
    except (estimator.WakeError, BenchError) as err:
        print(f"wake: FAIL: {err}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.4f}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
