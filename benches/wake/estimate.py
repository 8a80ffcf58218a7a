# ==================================================================================================
# estimate.py
# Wake time from the wake bench's baseband record
# ==================================================================================================
from __future__ import annotations

import argparse
import math
import sys
import warnings
from dataclasses import dataclass

import numpy as np

# Limits -------------------------------------------------------------------------------------------
# The gain counts as awake within +-BAND_DB of its final value.
BAND_DB            = 1.0
# Power-down must hold the IF amplitude this far below the final value, or a PD that does nothing
# would read wake = 0.
PD_MIN_DB          = 20.0
# Half the band, so that a record which ends while the envelope still rises toward the band edge,
# or whose level differs from the tran run's (another drive or corner), is refused and not read.
LAST_WINDOW_TOL_DB = 0.5
# Default slide of the window in samples, which is also the figure's resolution in grid steps.
STEP_SAMPLES       = 10
# Allowed departure, in steps, of a time step from the mean step and of the IF period from a whole
# number of steps. It is wider than the rounding of printed times and far narrower than the uneven
# steps of a raw (not linearized) ngspice record.
GRID_TOL           = 1e-3


class WakeError(ValueError):
    """The record cannot give a wake time. The message says why."""


class WakeUndecided(WakeError):
    """The record ends too soon to decide, and a longer one might."""


@dataclass(frozen=True)
class WakeResult:
    wake_s:      float  # last window end after t0 outside the band, minus t0
    pd_rel_db:   float  # loudest power-down window against the final value
    last_rel_db: float  # last window against the final value
    step_s:      float  # slide step, the figure's resolution
    window_s:    float  # one IF period


# Record -------------------------------------------------------------------------------------------
def read_record(path) -> tuple[np.ndarray, np.ndarray]:
    """Time and differential voltage from two text columns. Lines that start with # are skipped."""
    try:
        # Silence numpy's warning on an empty file, because the check below refuses it.
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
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


# Window amplitudes --------------------------------------------------------------------------------
def window_amplitudes(t, v, f_if: float, step: int = STEP_SAMPLES):
    """Single-bin DFT amplitude at f_if over windows of one IF period, slid by `step` samples.
    The last window ends at the end of the record. Returns each window's end time and amplitude
    in time order, the slide step and the window length, both in s."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)

    # arguments
    if t.shape != v.shape or t.ndim != 1:
        raise WakeError("time and voltage must be equal-length 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WakeError("record holds a non-finite value")
    if not (math.isfinite(f_if) and f_if > 0):
        raise WakeError(f"IF frequency must be positive, got {f_if}")
    if int(step) != step or step < 1:
        raise WakeError(f"step must be a positive whole number of samples, got {step}")
    step = int(step)

    # window length
    dt = _uniform_step(t)
    period = 1.0 / f_if
    n_exact = period / dt
    n = int(round(n_exact))
    if n < 4 or abs(n_exact - n) > GRID_TOL:
        raise WakeError(f"one IF period ({period:.6g} s) is not a whole number of steps "
                        f"of {dt:.6g} s")
    if t.size < n:
        raise WakeError("record is shorter than one IF period")

    # sliding single-bin DFT
    # X_i = sum_{k=i}^{i+n-1} v_k exp(-j 2 pi f_if k dt). |X_i| does not depend on the phase
    # origin, and over exactly one period it rejects DC and every harmonic of f_if.
    rotation = np.exp(-2j * np.pi * np.arange(t.size) / n)
    running_sum = np.concatenate(([0.0], np.cumsum(v * rotation)))
    starts = np.arange(t.size - n, -1, -step)[::-1]
    amplitude = 2.0 * np.abs(running_sum[starts + n] - running_sum[starts]) / n

    # Each estimate is timed at the instant that closes its window. A rising envelope then makes
    # the figure late and never early, which a start or centre time would not guarantee.
    t_end = t[starts] + n * dt
    return t_end, amplitude, step * dt, n * dt


# Wake time ----------------------------------------------------------------------------------------
def _rel_db(amplitude, reference):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.asarray(amplitude, dtype=float) / reference)


def estimate_wake(t, v, t0: float, f_if: float, final: float, step: int = STEP_SAMPLES,
                  tol_db: float = LAST_WINDOW_TOL_DB) -> WakeResult:
    """Wake time of a record. Raises WakeError whenever the record cannot decide it. `final` is
    the settled amplitude from the tran bench, because on a slow envelope the record's own tail
    is still rising."""
    if not (math.isfinite(final) and final > 0):
        raise WakeError(f"final amplitude must be positive, got {final}")
    if not math.isfinite(t0):
        raise WakeError(f"t0 must be a number, got {t0}")

    # record span
    t_end, amplitude, step_s, window_s = window_amplitudes(t, v, f_if, step)
    dt = step_s / step
    slack = GRID_TOL * dt
    t = np.asarray(t, dtype=float)
    if t[0] > t0 - window_s + slack:
        raise WakeError("record holds no full IF window before t0 (power-down cannot be checked)")
    if t[-1] + dt < t0 + window_s - slack:
        raise WakeUndecided("record does not extend one full IF window past t0")
    rel_db = _rel_db(amplitude, final)

    # power-down
    power_down = t_end <= t0 + slack
    if not np.any(power_down):
        raise WakeError("no window ends at or before t0 (power-down cannot be checked)")
    pd_rel = float(np.max(rel_db[power_down]))
    if not pd_rel <= -PD_MIN_DB:
        raise WakeError(f"power-down amplitude is {pd_rel:.2f} dB from the final value, "
                        f"not at least {PD_MIN_DB:g} dB below it (PD does not stop the path)")

    # settled end
    last_rel = float(rel_db[-1])
    if not abs(last_rel) <= tol_db:
        raise WakeUndecided(f"last window is {last_rel:+.2f} dB from the settled final value, outside "
                        f"+-{tol_db:g} dB: the record is too short or the gain has not settled")

    # last window outside the band
    outside = ~power_down & ~(np.abs(rel_db) <= BAND_DB)
    if not np.any(outside):
        raise WakeError("no window after t0 lies outside +-1 dB: the record cannot place the wake")
    wake = float(np.max(t_end[outside]) - t0)
    return WakeResult(wake, pd_rel, last_rel, step_s, window_s)


# Command line -------------------------------------------------------------------------------------
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="estimate.py",
        description="Wake time of the npath_mixer from the wake bench's baseband record.")
    parser.add_argument("record", help="two columns: time (s), V(BBP)-V(BBN) (V), uniform grid")
    parser.add_argument("--t0", type=float, required=True, help="PD falling edge, s")
    parser.add_argument("--f-if", type=float, required=True, help="IF tone frequency, Hz")
    parser.add_argument("--final", type=float, required=True,
                        help="settled IF amplitude from the tran bench at the same corner, V")
    parser.add_argument("--step", type=int, default=STEP_SAMPLES, help="window slide, samples")
    args = parser.parse_args(argv)

    try:
        t, v = read_record(args.record)
        result = estimate_wake(t, v, args.t0, args.f_if, args.final, args.step)
    except WakeError as err:
        print(f"wake: FAIL: {err}", file=sys.stderr)
        return 1

    print(f"pd_rel_db = {result.pd_rel_db:.2f}")
    print(f"last_rel_db = {result.last_rel_db:.3f}")
    print(f"wake_us = {result.wake_s * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
