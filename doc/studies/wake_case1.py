"""The second review of the plan, case 1: the plan's wake estimator and the fixed one on a slow envelope.

    python docs/studies/wake_case1.py

A 500 kHz tone of unit settled amplitude, zero in power-down, whose amplitude recovers as
1 - exp(-t/4 us) after PD falls at t0, sampled every 1 ns. The plan's estimator (the buswell
architecture, section 4, bench wake, as first written) takes its final value from the record's
last window and times each window at its start or its centre; the fixed estimator
(benches/wake/estimate.py) times each window at its end and takes the final value from the
settled amplitude of the tran bench, here the envelope's limit, 1.
"""
from __future__ import annotations

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
_spec = importlib.util.spec_from_file_location("wake_estimate", ROOT / "benches" / "wake" / "estimate.py")
est = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = est
_spec.loader.exec_module(est)

F_IF = 500e3          # the IF of the tran and wake benches (the buswell architecture, section 4)
TAU = 4e-6            # the case's time constant
T0 = 3e-6             # PD edge: one full window of power-down before it and a margin
DT = 1e-9
STEP = 10             # samples: a 10 ns slide
SHORT_RUN = 7e-6      # the plan's run length after t0 (section 4, bench wake)
LONG_RUN = 16e-6      # long enough for the last window to settle within LAST_WINDOW_TOL_DB


PHASE = 0.3           # rad, the tone's phase at t = 0 in the headline runs
PHASES = np.linspace(0, 2 * np.pi, 24, endpoint=False)


def record(run, phase=PHASE, tau=TAU):
    t = np.arange(int(round((T0 + run) / DT)) + 1) * DT
    x = t - T0
    env = np.where(x < 0, 0.0, 1.0 - np.exp(-np.clip(x, 0, None) / tau))
    return t, env * np.sin(2 * np.pi * F_IF * t + phase)


def plan_estimate(t, v):
    """Final value from the record's last window; wake from the last out-of-band window after t0,
    timed at its start and at its centre."""
    t_end, amp, _, window = est.window_amplitudes(t, v, F_IF, STEP)
    final = amp[-1]
    out = np.abs(20 * np.log10(np.maximum(amp, 1e-300) / final)) > est.BAND_DB
    start = t_end - window
    after = start > T0      # windows that start after t0 (start timing)
    last_out_start = float(np.max(start[after & out]))
    first_in_start = float(np.min(start[after & ~out & (start > last_out_start)]))
    return final, last_out_start - T0, last_out_start + window / 2 - T0, first_in_start - T0


def main():
    k_1db = math.log(1 / (1 - 10 ** (-est.BAND_DB / 20)))
    truth = TAU * k_1db
    print(f"truth_1db_us = {truth * 1e6:.3f}")
    t, v = record(SHORT_RUN)
    final, w_start, w_centre, first_in = plan_estimate(t, v)
    print(f"run = t0 + {SHORT_RUN * 1e6:g} us")
    print(f"  plan: last window (t0+5 to t0+7 us) = {final:.4f} of settled, {20 * math.log10(final):.2f} dB")
    print(f"  plan: first in-band window starts at t0 + {first_in * 1e6:.2f} us")
    print(f"  plan: wake_us (window start) = {w_start * 1e6:.2f}")
    print(f"  plan: wake_us (window centre) = {w_centre * 1e6:.2f}")
    try:
        res = est.estimate_wake(t, v, T0, F_IF, 1.0, STEP)
        print(f"  fixed: wake_us = {res.wake_s * 1e6:.2f}")
    except est.WakeError as err:
        print(f"  fixed: FAIL: {err}")
    # a non-constant envelope leaves an image term at -f_IF in a one-period DFT, so each reading
    # moves a little with the tone's phase
    sweep = np.array([plan_estimate(*record(SHORT_RUN, ph)) for ph in PHASES])
    print(f"  over {len(PHASES)} phases: plan last window {sweep[:, 0].min():.4f} to "
          f"{sweep[:, 0].max():.4f}; wake_us (start) {sweep[:, 1].min() * 1e6:.2f} to "
          f"{sweep[:, 1].max() * 1e6:.2f}; (centre) {sweep[:, 2].min() * 1e6:.2f} to "
          f"{sweep[:, 2].max() * 1e6:.2f}")
    undecided = 0
    for ph in PHASES:
        try:
            est.estimate_wake(*record(SHORT_RUN, ph), T0, F_IF, 1.0, STEP)
        except est.WakeError:
            undecided += 1
    print(f"  over {len(PHASES)} phases: fixed estimator refuses {undecided} of {len(PHASES)}")
    t, v = record(LONG_RUN)
    final, w_start, w_centre, _ = plan_estimate(t, v)
    res = est.estimate_wake(t, v, T0, F_IF, 1.0, STEP)
    print(f"run = t0 + {LONG_RUN * 1e6:g} us")
    print(f"  plan: last window = {final:.4f}; wake_us (start) = {w_start * 1e6:.2f}, "
          f"(centre) = {w_centre * 1e6:.2f}")
    print(f"  fixed: last_rel_db = {res.last_rel_db:.3f}; wake_us = {res.wake_s * 1e6:.2f} "
          f"(step {res.step_s * 1e9:.0f} ns, window {res.window_s * 1e6:.0f} us)")
    fixed = np.array([est.estimate_wake(*record(LONG_RUN, ph), T0, F_IF, 1.0, STEP).wake_s
                      for ph in PHASES])
    print(f"  over {len(PHASES)} phases: fixed wake_us {fixed.min() * 1e6:.2f} to {fixed.max() * 1e6:.2f}")

    # how late the end-timed figure reads, against the analytic 1 dB time tau * k_1db
    print("fixed estimator, long runs (t0 + 12 tau + 2 windows), 24 phases: reading - truth")
    for tau in (0.1e-6, 0.5e-6, 1e-6, 2e-6, 4e-6):
        late = np.array([est.estimate_wake(*record(12 * tau + 2 / F_IF, ph, tau), T0, F_IF, 1.0,
                                           STEP).wake_s for ph in PHASES]) - tau * k_1db
        print(f"  tau = {tau * 1e6:.1f} us: truth {tau * k_1db * 1e6:.3f} us, late by "
              f"{late.min() * 1e6:.2f} to {late.max() * 1e6:.2f} us")


if __name__ == "__main__":
    main()
