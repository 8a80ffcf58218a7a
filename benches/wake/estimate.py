"""Wake time of the npath_mixer from the `wake` bench's baseband record (row 5).

    python benches/wake/estimate.py RECORD --t0 T0 --f-if F_IF --final A_FINAL [--step N]

RECORD holds two columns, time in s and V(BBP)-V(BBN) in V, on a uniform (linearized) grid that
starts once the power-down state is steady. T0 is the falling edge of PD, F_IF the IF tone's
frequency (the buswell architecture, section 4: 500 kHz), A_FINAL the settled amplitude at the IF
in V that the `tran` bench reads at the same corner with the same tone level.

Method (the buswell architecture, section 4, bench wake, with the fix of the second review of the
plan, case 1): the amplitude at F_IF is a single-bin DFT over a window of exactly one IF period,
slid in steps of N samples. Each estimate is timed at the END of its window, the instant that
closes it, so a rising envelope makes the figure late, never early. The final
value is the settled amplitude from `tran`, not the record's own tail, which on a slow envelope is
still rising. wake = the last window-end after T0 at which the amplitude lies outside +-1 dB of
A_FINAL, minus T0.

On success prints `pd_rel_db` and `last_rel_db` (the worst power-down window and the last window
against A_FINAL, dB) and `wake_us = <number>`, and exits 0. Exits 1 with a message on stderr and
no wake_us line when the record cannot decide: the power-down amplitude is not at least 20 dB
below A_FINAL (the design review, finding R12), the last window is not within LAST_WINDOW_TOL_DB
of A_FINAL (the record is too short or the gain has not settled), the record holds no full window
before T0 or after T0, or the input is missing, empty, garbled or not uniform. A malformed
command line exits 2.
"""
from __future__ import annotations

import argparse
import math
import sys
import warnings
from dataclasses import dataclass

import numpy as np

# Row 5 of the specification: the gain counts as woken within +-1 dB of its final value.
BAND_DB = 1.0
# The design review, finding R12: in power-down the IF amplitude must sit at least this far below
# the final value, or a block whose PD does nothing would read wake = 0.
PD_MIN_DB = 20.0
# The last window must lie within this of the settled amplitude from `tran`, or the record cannot
# decide: half the +-1 dB band, so that a record which ends while the envelope is still rising
# toward the band edge (the second review of the plan, case 1: 0.77 of final at t0 + 7 us), or
# one whose level differs from the tran run's (another drive or corner), is refused, not read.
LAST_WINDOW_TOL_DB = 0.5
# Default slide of the window, in samples; the figure's resolution is this many grid steps.
STEP_SAMPLES = 10
# Largest departure of a time step from the record's mean step, and of the IF period from a whole
# number of steps, as fractions of one step: wider than the rounding of printed time values,
# far narrower than the uneven steps of a raw (not linearized) ngspice record.
GRID_TOL = 1e-3


class WakeError(ValueError):
    """The record cannot give a wake time; the message says why."""


@dataclass(frozen=True)
class WakeResult:
    wake_s: float       # last window-end after t0 outside +-BAND_DB of final, minus t0
    pd_rel_db: float    # greatest power-down window amplitude relative to final, dB
    last_rel_db: float  # last window's amplitude relative to final, dB
    step_s: float       # the slide step in s: the figure's resolution
    window_s: float     # one IF period


def read_record(path) -> tuple[np.ndarray, np.ndarray]:
    """Time and differential voltage from a two-column text file (lines starting # are skipped)."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")  # an empty file is refused below, not warned about
            data = np.loadtxt(path, dtype=float, ndmin=2)
    except OSError as err:
        raise WakeError(f"cannot read record {path}: {err}") from err
    except ValueError as err:
        raise WakeError(f"record {path} is garbled: {err}") from err
    if data.size == 0:
        raise WakeError(f"record {path} is empty")
    if data.shape[1] != 2:
        raise WakeError(f"record {path} has {data.shape[1]} columns, expected 2 (time, voltage)")
    return data[:, 0].copy(), data[:, 1].copy()


def _uniform_step(t: np.ndarray) -> float:
    if t.size < 2:
        raise WakeError("record holds fewer than two samples")
    dt = (t[-1] - t[0]) / (t.size - 1)
    if not dt > 0:
        raise WakeError("record time does not increase")
    if np.max(np.abs(np.diff(t) - dt)) > GRID_TOL * dt:
        raise WakeError("record is not on a uniform time grid (linearize it first)")
    return float(dt)


def window_amplitudes(t, v, f_if: float, step: int = STEP_SAMPLES):
    """Single-bin DFT amplitude at f_if over windows of one IF period, slid by `step` samples.

    Windows are aligned so that the last one ends at the end of the record. Returns the end time
    of each window (its first sample's time plus one IF period) and its amplitude, in time order.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise WakeError("time and voltage must be equal-length 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WakeError("record holds a non-finite value")
    if not (math.isfinite(f_if) and f_if > 0):
        raise WakeError(f"IF frequency must be positive, got {f_if}")
    if int(step) != step or step < 1:
        raise WakeError(f"step must be a positive whole number of samples, got {step}")
    step = int(step)
    dt = _uniform_step(t)
    period = 1.0 / f_if
    n_exact = period / dt
    n = int(round(n_exact))
    if n < 4 or abs(n_exact - n) > GRID_TOL:
        raise WakeError(f"one IF period ({period:.6g} s) is not a whole number of steps of {dt:.6g} s")
    if t.size < n:
        raise WakeError("record is shorter than one IF period")
    # X_i = sum_{k=i}^{i+n-1} v_k exp(-j 2 pi f_if k dt); |X_i| is independent of the phase origin,
    # and over exactly one period it rejects DC and every harmonic of f_if.
    rot = np.exp(-2j * np.pi * np.arange(t.size) / n)
    csum = np.concatenate(([0.0], np.cumsum(v * rot)))
    starts = np.arange(t.size - n, -1, -step)[::-1]
    amp = 2.0 * np.abs(csum[starts + n] - csum[starts]) / n
    t_end = t[starts] + n * dt
    return t_end, amp, step * dt, n * dt


def _rel_db(a, ref):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.asarray(a, dtype=float) / ref)


def estimate_wake(t, v, t0: float, f_if: float, final: float, step: int = STEP_SAMPLES,
                  tol_db: float = LAST_WINDOW_TOL_DB) -> WakeResult:
    """Wake time of a record; raises WakeError whenever the record cannot decide it."""
    if not (math.isfinite(final) and final > 0):
        raise WakeError(f"final amplitude must be positive, got {final}")
    if not math.isfinite(t0):
        raise WakeError(f"t0 must be a number, got {t0}")
    t_end, amp, step_s, window_s = window_amplitudes(t, v, f_if, step)
    dt = step_s / step
    eps = GRID_TOL * dt
    t = np.asarray(t, dtype=float)
    if t[0] > t0 - window_s + eps:
        raise WakeError("record holds no full IF window before t0 (power-down cannot be checked)")
    if t[-1] + dt < t0 + window_s - eps:
        raise WakeError("record does not extend one full IF window past t0")
    rel = _rel_db(amp, final)

    pd = t_end <= t0 + eps
    if not np.any(pd):
        raise WakeError("no window ends at or before t0 (power-down cannot be checked)")
    pd_rel = float(np.max(rel[pd]))
    if not pd_rel <= -PD_MIN_DB:
        raise WakeError(f"power-down amplitude is {pd_rel:.2f} dB from the final value, "
                        f"not at least {PD_MIN_DB:g} dB below it (PD does not stop the path)")

    last_rel = float(rel[-1])
    if not abs(last_rel) <= tol_db:
        raise WakeError(f"last window is {last_rel:+.2f} dB from the settled final value, outside "
                        f"+-{tol_db:g} dB: the record is too short or the gain has not settled")

    after = ~pd
    outside = after & ~(np.abs(rel) <= BAND_DB)
    if not np.any(outside):
        raise WakeError("no window after t0 lies outside +-1 dB: the record cannot place the wake")
    wake = float(np.max(t_end[outside]) - t0)
    return WakeResult(wake, pd_rel, last_rel, step_s, window_s)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="estimate.py", description=__doc__.splitlines()[0])
    ap.add_argument("record", help="two columns: time (s), V(BBP)-V(BBN) (V), uniform grid")
    ap.add_argument("--t0", type=float, required=True, help="PD falling edge, s")
    ap.add_argument("--f-if", type=float, required=True, help="IF tone frequency, Hz")
    ap.add_argument("--final", type=float, required=True,
                    help="settled IF amplitude from the tran bench at the same corner, V")
    ap.add_argument("--step", type=int, default=STEP_SAMPLES, help="window slide, samples")
    args = ap.parse_args(argv)  # a missing or malformed option exits 2 (argparse)
    try:
        t, v = read_record(args.record)
        res = estimate_wake(t, v, args.t0, args.f_if, args.final, args.step)
    except WakeError as err:
        print(f"wake: FAIL: {err}", file=sys.stderr)
        return 1
    print(f"pd_rel_db = {res.pd_rel_db:.2f}")
    print(f"last_rel_db = {res.last_rel_db:.3f}")
    print(f"wake_us = {res.wake_s * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
