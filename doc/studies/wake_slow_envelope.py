# ==================================================================================================
# wake_slow_envelope.py
# Original and fixed wake estimators on a slow envelope
# ==================================================================================================
from __future__ import annotations

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

# The estimator is a bench script. It is registered in sys.modules before it runs because
# dataclasses look the module up by name.
_spec = importlib.util.spec_from_file_location("wake_estimate",
                                               ROOT / "benches" / "wake" / "estimate.py")
estimator = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = estimator
_spec.loader.exec_module(estimator)

F_IF      = 500e3      # Hz
TAU       = 4e-6       # s, gain recovery time constant
T0        = 3e-6       # s, PD falling edge
DT        = 1e-9       # s, sample step
STEP      = 10         # samples, window slide
SHORT_RUN = 7e-6       # s after t0, the run length of the original bench
LONG_RUN  = 16e-6      # s after t0, long enough for the last window to settle
PHASE     = 0.3        # rad, tone phase at t = 0 in the single runs
PHASES    = np.linspace(0, 2 * np.pi, 24, endpoint=False)


# Records and estimators ---------------------------------------------------------------------------
def record(run, phase=PHASE, tau=TAU):
    t = np.arange(int(round((T0 + run) / DT)) + 1) * DT
    x = t - T0
    envelope = np.where(x < 0, 0.0, 1.0 - np.exp(-np.clip(x, 0, None) / tau))
    return t, envelope * np.sin(2 * np.pi * F_IF * t + phase)


def original_estimate(t, v):
    """Final value from the record's own last window. Returns it, the wake time with each window
    timed at its start and at its centre, and the start of the first in-band window after that."""
    t_end, amplitude, _, window = estimator.window_amplitudes(t, v, F_IF, STEP)
    final = amplitude[-1]
    out = np.abs(20 * np.log10(np.maximum(amplitude, 1e-300) / final)) > estimator.BAND_DB
    start = t_end - window
    after = start > T0
    last_out_start = float(np.max(start[after & out]))
    first_in_start = float(np.min(start[after & ~out & (start > last_out_start)]))
    return final, last_out_start - T0, last_out_start + window / 2 - T0, first_in_start - T0


def fixed_wake(run, phase, tau=TAU):
    return estimator.estimate_wake(*record(run, phase, tau), T0, F_IF, 1.0, STEP).wake_s


# Study --------------------------------------------------------------------------------------------
def main():
    k_1db = math.log(1 / (1 - 10 ** (-estimator.BAND_DB / 20)))
    truth = TAU * k_1db
    print(f"truth_1db_us = {truth * 1e6:.3f}")

    # short run
    t, v = record(SHORT_RUN)
    final, wake_start, wake_centre, first_in = original_estimate(t, v)
    print(f"run = t0 + {SHORT_RUN * 1e6:g} us")
    print(f"  original: last window (t0+5 to t0+7 us) = {final:.4f} of settled, "
          f"{20 * math.log10(final):.2f} dB")
    print(f"  original: first in-band window starts at t0 + {first_in * 1e6:.2f} us")
    print(f"  original: wake_us (window start) = {wake_start * 1e6:.2f}")
    print(f"  original: wake_us (window centre) = {wake_centre * 1e6:.2f}")
    try:
        result = estimator.estimate_wake(t, v, T0, F_IF, 1.0, STEP)
        print(f"  fixed: wake_us = {result.wake_s * 1e6:.2f}")
    except estimator.WakeError as err:
        print(f"  fixed: FAIL: {err}")

    # short run over the tone's phase
    sweep = np.array([original_estimate(*record(SHORT_RUN, phase)) for phase in PHASES])
    print(f"  over {len(PHASES)} phases: original last window {sweep[:, 0].min():.4f} to "
          f"{sweep[:, 0].max():.4f}; wake_us (start) {sweep[:, 1].min() * 1e6:.2f} to "
          f"{sweep[:, 1].max() * 1e6:.2f}; (centre) {sweep[:, 2].min() * 1e6:.2f} to "
          f"{sweep[:, 2].max() * 1e6:.2f}")
    refused = 0
    for phase in PHASES:
        try:
            fixed_wake(SHORT_RUN, phase)
        except estimator.WakeError:
            refused += 1
    print(f"  over {len(PHASES)} phases: fixed estimator refuses {refused} of {len(PHASES)}")

    # long run
    t, v = record(LONG_RUN)
    final, wake_start, wake_centre, _ = original_estimate(t, v)
    result = estimator.estimate_wake(t, v, T0, F_IF, 1.0, STEP)
    print(f"run = t0 + {LONG_RUN * 1e6:g} us")
    print(f"  original: last window = {final:.4f}; wake_us (start) = {wake_start * 1e6:.2f}, "
          f"(centre) = {wake_centre * 1e6:.2f}")
    print(f"  fixed: last_rel_db = {result.last_rel_db:.3f}; wake_us = {result.wake_s * 1e6:.2f} "
          f"(step {result.step_s * 1e9:.0f} ns, window {result.window_s * 1e6:.0f} us)")
    fixed = np.array([fixed_wake(LONG_RUN, phase) for phase in PHASES])
    print(f"  over {len(PHASES)} phases: fixed wake_us {fixed.min() * 1e6:.2f} to "
          f"{fixed.max() * 1e6:.2f}")

    # lateness against the analytic 1 dB time
    print("fixed estimator, long runs (t0 + 12 tau + 2 windows), 24 phases: reading - truth")
    for tau in (0.1e-6, 0.5e-6, 1e-6, 2e-6, 4e-6):
        late = np.array([fixed_wake(12 * tau + 2 / F_IF, phase, tau) for phase in PHASES])
        late -= tau * k_1db
        print(f"  tau = {tau * 1e6:.1f} us: truth {tau * k_1db * 1e6:.3f} us, late by "
              f"{late.min() * 1e6:.2f} to {late.max() * 1e6:.2f} us")


if __name__ == "__main__":
    main()
