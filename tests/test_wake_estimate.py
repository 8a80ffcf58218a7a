"""The wake estimator (benches/wake/estimate.py) against synthetic envelopes of known time constant
(the buswell architecture, section 4, hand checks), with the fix of the second review of the plan,
case 1, and the power-down check of the design review, finding R12."""
from __future__ import annotations

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "wake" / "estimate.py"
_spec = importlib.util.spec_from_file_location("wake_estimate", SCRIPT)
est = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = est  # dataclasses resolve the module by name
_spec.loader.exec_module(est)

F_IF = 500e3
T_IF = 1.0 / F_IF
DT = 2e-9            # 1000 samples an IF period keeps each record small
T0 = 3e-6
STEP = 10
STEP_S = STEP * DT
# 1 - exp(-t/tau) reaches the lower edge of the +-1 dB band, 10^(-1/20), at t = tau * K_1DB.
K_1DB = math.log(1.0 / (1.0 - 10 ** (-1 / 20)))


def record(envelope, t_stop, phase=0.3):
    """A 500 kHz tone whose amplitude follows envelope(t - T0), sampled from 0 to t_stop."""
    n = int(round(t_stop / DT)) + 1
    t = np.arange(n) * DT
    return t, envelope(t - T0) * np.sin(2 * np.pi * F_IF * t + phase)


def exp_env(tau, a_pd=0.0):
    return lambda x: np.where(x < 0, a_pd, 1.0 - np.exp(-np.clip(x, 0, None) / tau))


def step_env(a_pd):
    return lambda x: np.where(x < 0, a_pd, 1.0)


def write(tmp_path, t, v, name="rec.txt"):
    p = tmp_path / name
    np.savetxt(p, np.column_stack([t, v]), fmt="%.12e")
    return p


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("tau", [0.25e-6, 1e-6, 4e-6])
@pytest.mark.parametrize("phase", [0.0, 1.1, 2.6, 4.4])
def test_known_time_constant(tau, phase):
    truth = tau * K_1DB
    t, v = record(exp_env(tau), T0 + 12 * tau + 2 * T_IF, phase)
    res = est.estimate_wake(t, v, T0, F_IF, 1.0, STEP)
    assert truth - STEP_S <= res.wake_s <= truth + STEP_S + T_IF
    assert res.pd_rel_db == -math.inf and abs(res.last_rel_db) < 0.05


def test_window_timed_at_its_end():
    # an instant wake: a window reads within 1 dB once most of it lies after t0; the part-period
    # tone leaves an image term at -f_IF that one period does not reject, so the crossing moves
    # with the tone's phase (0.73 to 0.94 of a window over a full turn), never before t0
    for phase in np.linspace(0, 2 * np.pi, 8, endpoint=False):
        t, v = record(step_env(0.0), T0 + 3 * T_IF, phase)
        w = est.estimate_wake(t, v, T0, F_IF, 1.0, STEP).wake_s
        assert 0.7 * T_IF <= w <= T_IF + STEP_S


def test_case1_slow_envelope_short_run_is_undecided(tmp_path):
    # the second review of the plan, case 1: tau = 4 us, run to t0 + 7 us; truly within 1 dB at
    # 8.9 us, the last window reads 0.77 of the settled value
    t, v = record(exp_env(4e-6), T0 + 7e-6)
    with pytest.raises(est.WakeError, match="not settled"):
        est.estimate_wake(t, v, T0, F_IF, 1.0, STEP)
    r = run_cli(write(tmp_path, t, v), "--t0", T0, "--f-if", F_IF, "--final", 1.0)
    assert r.returncode == 1 and "wake_us" not in r.stdout and "not settled" in r.stderr


def test_case1_long_run_reads_past_truth():
    t, v = record(exp_env(4e-6), T0 + 16e-6)
    w = est.estimate_wake(t, v, T0, F_IF, 1.0, STEP).wake_s
    truth = 4e-6 * K_1DB
    assert truth - STEP_S <= w <= truth + STEP_S + T_IF and w > 5e-6


def test_pd_that_does_nothing_fails(tmp_path):
    t, v = record(step_env(1.0), T0 + 3 * T_IF)
    with pytest.raises(est.WakeError, match="power-down"):
        est.estimate_wake(t, v, T0, F_IF, 1.0, STEP)
    r = run_cli(write(tmp_path, t, v), "--t0", T0, "--f-if", F_IF, "--final", 1.0)
    assert r.returncode == 1 and "wake_us" not in r.stdout


@pytest.mark.parametrize("pd_db, ok", [(-20.05, True), (-19.95, False)])
def test_pd_limit_20db(pd_db, ok):
    t, v = record(step_env(10 ** (pd_db / 20)), T0 + 3 * T_IF)
    if ok:
        assert est.estimate_wake(t, v, T0, F_IF, 1.0, STEP).pd_rel_db == pytest.approx(pd_db, abs=1e-6)
    else:
        with pytest.raises(est.WakeError, match="power-down"):
            est.estimate_wake(t, v, T0, F_IF, 1.0, STEP)


@pytest.mark.parametrize("order", [(-15.0, -30.0), (-30.0, -15.0)])
def test_pd_worst_window_in_both_orders(order):
    early, late = (10 ** (d / 20) for d in order)
    env = lambda x: np.where(x < -1.5 * T_IF, early, np.where(x < 0, late, 1.0))
    t0_start = 3.5 * T_IF
    n = int(round((T0 + t0_start + 3 * T_IF) / DT)) + 1
    t = np.arange(n) * DT
    v = env(t - T0 - t0_start) * np.sin(2 * np.pi * F_IF * t)
    with pytest.raises(est.WakeError, match="-15.00 dB"):
        est.estimate_wake(t, v, T0 + t0_start, F_IF, 1.0, STEP)


@pytest.mark.parametrize("off_db, ok", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_last_window_tolerance(off_db, ok):
    # the settled final value is given off the record's level by off_db
    t, v = record(step_env(0.0), T0 + 3 * T_IF)
    final = 10 ** (off_db / 20)
    if ok:
        res = est.estimate_wake(t, v, T0, F_IF, final, STEP)
        assert res.last_rel_db == pytest.approx(-off_db, abs=1e-6)
    else:
        with pytest.raises(est.WakeError, match="not settled"):
            est.estimate_wake(t, v, T0, F_IF, final, STEP)


@pytest.mark.parametrize("dips", [(0.5, 0.8), (0.8, 0.5), (1.3, 0.8), (0.8, 1.3)])
def test_last_excursion_sets_wake_in_both_orders(dips):
    # two excursions outside +-1 dB after settling, longer than a window, from t0+4 us and
    # t0+8 us, of either size or sense: the later one sets the figure
    def env(x):
        a = np.where(x < 0, 0.0, 1.0)
        a = np.where((x >= 4e-6) & (x < 6.5e-6), dips[0], a)
        return np.where((x >= 8e-6) & (x < 10.5e-6), dips[1], a)
    t, v = record(env, T0 + 14e-6)
    w = est.estimate_wake(t, v, T0, F_IF, 1.0, STEP).wake_s
    assert 10.5e-6 < w <= 10.5e-6 + T_IF + STEP_S


def test_record_must_reach_one_window_past_t0():
    t, v = record(step_env(0.0), T0 + T_IF - 5 * DT)
    with pytest.raises(est.WakeError, match="past t0"):
        est.estimate_wake(t, v, T0, F_IF, 1.0, STEP)
    t, v = record(step_env(0.0), T0 + T_IF)
    est.estimate_wake(t, v, T0, F_IF, 1.0, 1)


def test_record_must_hold_a_window_before_t0():
    t, v = record(step_env(0.0), T0 + 3 * T_IF)
    with pytest.raises(est.WakeError, match="before t0"):
        est.estimate_wake(t, v, T_IF * 0.9, F_IF, 1.0, STEP)


def test_nonuniform_grid_fails():
    t, v = record(step_env(0.0), T0 + 3 * T_IF)
    t = t.copy()
    t[100] += 0.3 * DT
    with pytest.raises(est.WakeError, match="uniform"):
        est.estimate_wake(t, v, T0, F_IF, 1.0, STEP)


def test_period_not_whole_steps_fails():
    t, v = record(step_env(0.0), T0 + 3 * T_IF)
    with pytest.raises(est.WakeError, match="whole number"):
        est.estimate_wake(t, v, T0, 1.0 / (T_IF + 0.5 * DT), 1.0, STEP)


@pytest.mark.parametrize("final", [0.0, -1.0, math.nan])
def test_bad_final_fails(final):
    t, v = record(step_env(0.0), T0 + 3 * T_IF)
    with pytest.raises(est.WakeError, match="final"):
        est.estimate_wake(t, v, T0, F_IF, final, STEP)


def test_nan_sample_fails():
    t, v = record(step_env(0.0), T0 + 3 * T_IF)
    v[50] = math.nan
    with pytest.raises(est.WakeError, match="non-finite"):
        est.estimate_wake(t, v, T0, F_IF, 1.0, STEP)


@pytest.mark.parametrize("content", ["", "0 1\n1e-9 oops\n", "0 1 2\n1e-9 1 2\n", "# nothing\n"])
def test_garbled_or_empty_file_fails(tmp_path, content):
    p = tmp_path / "bad.txt"
    p.write_text(content)
    with pytest.raises(est.WakeError):
        est.read_record(p)
    r = run_cli(p, "--t0", T0, "--f-if", F_IF, "--final", 1.0)
    assert r.returncode == 1 and "wake_us" not in r.stdout and "FAIL" in r.stderr


def test_missing_file_fails(tmp_path):
    r = run_cli(tmp_path / "absent.txt", "--t0", T0, "--f-if", F_IF, "--final", 1.0)
    assert r.returncode == 1 and "wake_us" not in r.stdout and "cannot read" in r.stderr


def test_missing_option_fails(tmp_path):
    t, v = record(step_env(0.0), T0 + 3 * T_IF)
    r = run_cli(write(tmp_path, t, v), "--t0", T0, "--f-if", F_IF)
    assert r.returncode != 0 and "wake_us" not in r.stdout


def test_cli_prints_wake(tmp_path):
    t, v = record(exp_env(1e-6), T0 + 14e-6)
    r = run_cli(write(tmp_path, t, v), "--t0", T0, "--f-if", F_IF, "--final", 1.0)
    assert r.returncode == 0, r.stderr
    line = [ln for ln in r.stdout.splitlines() if ln.startswith("wake_us = ")]
    assert len(line) == 1
    assert K_1DB - STEP_S * 1e6 <= float(line[0].split("=")[1]) <= K_1DB + (STEP_S + T_IF) * 1e6
