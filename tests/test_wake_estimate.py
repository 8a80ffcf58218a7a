# ==================================================================================================
# test_wake_estimate.py
# Wake estimator against envelopes of known time constant
# ==================================================================================================
from __future__ import annotations

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "wake" / "estimate.py"

# The estimator is a bench script, not a package module. It is registered in sys.modules before
# it runs because dataclasses look the module up by name.
_spec = importlib.util.spec_from_file_location("wake_estimate", SCRIPT)
estimator = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = estimator
_spec.loader.exec_module(estimator)

F_IF   = 500e3
T_IF   = 1.0 / F_IF
DT     = 2e-9       # 1000 samples an IF period keeps each record small
T0     = 3e-6
STEP   = 10
STEP_S = STEP * DT
# 1 - exp(-t/tau) reaches the lower edge of the +-1 dB band, 10^(-1/20), at t = tau * K_1DB.
K_1DB  = math.log(1.0 / (1.0 - 10 ** (-1 / 20)))


# Records ------------------------------------------------------------------------------------------
def record(envelope, t_stop, phase=0.3):
    """A 500 kHz tone whose amplitude follows envelope(t - T0), sampled from 0 to t_stop."""
    n = int(round(t_stop / DT)) + 1
    t = np.arange(n) * DT
    return t, envelope(t - T0) * np.sin(2 * np.pi * F_IF * t + phase)


def exponential_envelope(tau, pd_amplitude=0.0):
    return lambda x: np.where(x < 0, pd_amplitude, 1.0 - np.exp(-np.clip(x, 0, None) / tau))


def step_envelope(pd_amplitude):
    return lambda x: np.where(x < 0, pd_amplitude, 1.0)


def write(tmp_path, t, v, name="rec.txt"):
    path = tmp_path / name
    np.savetxt(path, np.column_stack([t, v]), fmt="%.12e")
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


# Timing of the figure -----------------------------------------------------------------------------
@pytest.mark.parametrize("tau", [0.25e-6, 1e-6, 4e-6])
@pytest.mark.parametrize("phase", [0.0, 1.1, 2.6, 4.4])
def test_known_time_constant(tau, phase):
    truth = tau * K_1DB
    t, v = record(exponential_envelope(tau), T0 + 12 * tau + 2 * T_IF, phase)
    result = estimator.estimate_wake(t, v, T0, F_IF, 1.0, STEP)
    assert truth - STEP_S <= result.wake_s <= truth + STEP_S + T_IF
    assert result.pd_rel_db == -math.inf and abs(result.last_rel_db) < 0.05


def test_window_timed_at_its_end():
    # An instant wake reads within 1 dB once most of a window lies after t0. The part-period tone
    # leaves an image term at -f_IF that one period does not reject, so the crossing moves with
    # the tone's phase (0.73 to 0.94 of a window over a full turn) but never before t0.
    for phase in np.linspace(0, 2 * np.pi, 8, endpoint=False):
        t, v = record(step_envelope(0.0), T0 + 3 * T_IF, phase)
        wake = estimator.estimate_wake(t, v, T0, F_IF, 1.0, STEP).wake_s
        assert 0.7 * T_IF <= wake <= T_IF + STEP_S


def test_slow_envelope_short_run_is_undecided(tmp_path):
    # An envelope of tau = 4 us run to t0 + 7 us is truly within 1 dB only at 8.9 us, and its
    # last window reads 0.77 of the settled value.
    t, v = record(exponential_envelope(4e-6), T0 + 7e-6)
    with pytest.raises(estimator.WakeError, match="not settled"):
        estimator.estimate_wake(t, v, T0, F_IF, 1.0, STEP)
    run = run_cli(write(tmp_path, t, v), "--t0", T0, "--f-if", F_IF, "--final", 1.0)
    assert run.returncode == 1 and "wake_us" not in run.stdout and "not settled" in run.stderr


def test_slow_envelope_long_run_reads_past_truth():
    t, v = record(exponential_envelope(4e-6), T0 + 16e-6)
    wake = estimator.estimate_wake(t, v, T0, F_IF, 1.0, STEP).wake_s
    truth = 4e-6 * K_1DB
    assert truth - STEP_S <= wake <= truth + STEP_S + T_IF and wake > 5e-6


@pytest.mark.parametrize("dips", [(0.5, 0.8), (0.8, 0.5), (1.3, 0.8), (0.8, 1.3)])
def test_last_excursion_sets_wake_in_both_orders(dips):
    # two excursions past +-1 dB after settling, each longer than a window, from t0 + 4 us and
    # t0 + 8 us, of either size or sense
    def envelope(x):
        a = np.where(x < 0, 0.0, 1.0)
        a = np.where((x >= 4e-6) & (x < 6.5e-6), dips[0], a)
        return np.where((x >= 8e-6) & (x < 10.5e-6), dips[1], a)
    t, v = record(envelope, T0 + 14e-6)
    wake = estimator.estimate_wake(t, v, T0, F_IF, 1.0, STEP).wake_s
    assert 10.5e-6 < wake <= 10.5e-6 + T_IF + STEP_S


# Power-down check ---------------------------------------------------------------------------------
def test_pd_that_does_nothing_fails(tmp_path):
    t, v = record(step_envelope(1.0), T0 + 3 * T_IF)
    with pytest.raises(estimator.WakeError, match="power-down"):
        estimator.estimate_wake(t, v, T0, F_IF, 1.0, STEP)
    run = run_cli(write(tmp_path, t, v), "--t0", T0, "--f-if", F_IF, "--final", 1.0)
    assert run.returncode == 1 and "wake_us" not in run.stdout


@pytest.mark.parametrize("pd_db, ok", [(-20.05, True), (-19.95, False)])
def test_pd_limit_20db(pd_db, ok):
    t, v = record(step_envelope(10 ** (pd_db / 20)), T0 + 3 * T_IF)
    if ok:
        result = estimator.estimate_wake(t, v, T0, F_IF, 1.0, STEP)
        assert result.pd_rel_db == pytest.approx(pd_db, abs=1e-6)
    else:
        with pytest.raises(estimator.WakeError, match="power-down"):
            estimator.estimate_wake(t, v, T0, F_IF, 1.0, STEP)


@pytest.mark.parametrize("order", [(-15.0, -30.0), (-30.0, -15.0)])
def test_pd_worst_window_in_both_orders(order):
    early, late = (10 ** (level / 20) for level in order)
    envelope = lambda x: np.where(x < -1.5 * T_IF, early, np.where(x < 0, late, 1.0))
    t0_start = 3.5 * T_IF
    n = int(round((T0 + t0_start + 3 * T_IF) / DT)) + 1
    t = np.arange(n) * DT
    v = envelope(t - T0 - t0_start) * np.sin(2 * np.pi * F_IF * t)
    with pytest.raises(estimator.WakeError, match="-15.00 dB"):
        estimator.estimate_wake(t, v, T0 + t0_start, F_IF, 1.0, STEP)


# Last window --------------------------------------------------------------------------------------
@pytest.mark.parametrize("off_db, ok", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_last_window_tolerance(off_db, ok):
    # final value given off the record's level by off_db
    t, v = record(step_envelope(0.0), T0 + 3 * T_IF)
    final = 10 ** (off_db / 20)
    if ok:
        result = estimator.estimate_wake(t, v, T0, F_IF, final, STEP)
        assert result.last_rel_db == pytest.approx(-off_db, abs=1e-6)
    else:
        with pytest.raises(estimator.WakeError, match="not settled"):
            estimator.estimate_wake(t, v, T0, F_IF, final, STEP)


# Refused records ----------------------------------------------------------------------------------
def test_record_must_reach_one_window_past_t0():
    t, v = record(step_envelope(0.0), T0 + T_IF - 5 * DT)
    with pytest.raises(estimator.WakeError, match="past t0"):
        estimator.estimate_wake(t, v, T0, F_IF, 1.0, STEP)
    t, v = record(step_envelope(0.0), T0 + T_IF)
    estimator.estimate_wake(t, v, T0, F_IF, 1.0, 1)


def test_record_must_hold_a_window_before_t0():
    t, v = record(step_envelope(0.0), T0 + 3 * T_IF)
    with pytest.raises(estimator.WakeError, match="before t0"):
        estimator.estimate_wake(t, v, T_IF * 0.9, F_IF, 1.0, STEP)


def test_nonuniform_grid_fails():
    t, v = record(step_envelope(0.0), T0 + 3 * T_IF)
    t = t.copy()
    t[100] += 0.3 * DT
    with pytest.raises(estimator.WakeError, match="uniform"):
        estimator.estimate_wake(t, v, T0, F_IF, 1.0, STEP)


def test_period_not_whole_steps_fails():
    t, v = record(step_envelope(0.0), T0 + 3 * T_IF)
    with pytest.raises(estimator.WakeError, match="whole number"):
        estimator.estimate_wake(t, v, T0, 1.0 / (T_IF + 0.5 * DT), 1.0, STEP)


@pytest.mark.parametrize("final", [0.0, -1.0, math.nan])
def test_bad_final_fails(final):
    t, v = record(step_envelope(0.0), T0 + 3 * T_IF)
    with pytest.raises(estimator.WakeError, match="final"):
        estimator.estimate_wake(t, v, T0, F_IF, final, STEP)


def test_nan_sample_fails():
    t, v = record(step_envelope(0.0), T0 + 3 * T_IF)
    v[50] = math.nan
    with pytest.raises(estimator.WakeError, match="non-finite"):
        estimator.estimate_wake(t, v, T0, F_IF, 1.0, STEP)


# Command line -------------------------------------------------------------------------------------
@pytest.mark.parametrize("content", ["", "0 1\n1e-9 oops\n", "0 1 2\n1e-9 1 2\n", "# nothing\n"])
def test_garbled_or_empty_file_fails(tmp_path, content):
    path = tmp_path / "bad.txt"
    path.write_text(content)
    with pytest.raises(estimator.WakeError):
        estimator.read_record(path)
    run = run_cli(path, "--t0", T0, "--f-if", F_IF, "--final", 1.0)
    assert run.returncode == 1 and "wake_us" not in run.stdout and "FAIL" in run.stderr


def test_missing_file_fails(tmp_path):
    run = run_cli(tmp_path / "absent.txt", "--t0", T0, "--f-if", F_IF, "--final", 1.0)
    assert run.returncode == 1 and "wake_us" not in run.stdout and "cannot read" in run.stderr


def test_missing_option_fails(tmp_path):
    t, v = record(step_envelope(0.0), T0 + 3 * T_IF)
    run = run_cli(write(tmp_path, t, v), "--t0", T0, "--f-if", F_IF)
    assert run.returncode == 2 and "wake_us" not in run.stdout


def test_cli_prints_wake(tmp_path):
    t, v = record(exponential_envelope(1e-6), T0 + 14e-6)
    run = run_cli(write(tmp_path, t, v), "--t0", T0, "--f-if", F_IF, "--final", 1.0)
    assert run.returncode == 0, run.stderr
    lines = [line for line in run.stdout.splitlines() if line.startswith("wake_us = ")]
    assert len(lines) == 1
    assert K_1DB - STEP_S * 1e6 <= float(lines[0].split("=")[1]) <= K_1DB + (STEP_S + T_IF) * 1e6


# Undecided against refused ------------------------------------------------------------------------
def test_short_and_unsettled_records_are_undecided():
    t, v = record(step_envelope(0.0), T0 + T_IF - 5 * DT)
    with pytest.raises(estimator.WakeUndecided):
        estimator.estimate_wake(t, v, T0, F_IF, 1.0, STEP)
    t, v = record(exponential_envelope(4e-6), T0 + 7e-6)
    with pytest.raises(estimator.WakeUndecided):
        estimator.estimate_wake(t, v, T0, F_IF, 1.0, STEP)


def test_pd_that_does_nothing_is_refused_not_undecided():
    # a longer record cannot mend a power-down that passes the tone
    t, v = record(step_envelope(1.0), T0 + 3 * T_IF)
    with pytest.raises(estimator.WakeError) as caught:
        estimator.estimate_wake(t, v, T0, F_IF, 1.0, STEP)
    assert not isinstance(caught.value, estimator.WakeUndecided)
