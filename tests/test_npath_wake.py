# ==================================================================================================
# test_npath_wake.py
# The wake bench's script against records of known shape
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
SCRIPT = ROOT / "benches" / "npath_mixer" / "wake.py"

_spec = importlib.util.spec_from_file_location("npath_wake", SCRIPT)
wake = sys.modules.get(_spec.name)
if wake is None:
    wake = importlib.util.module_from_spec(_spec)
    sys.modules[_spec.name] = wake
    _spec.loader.exec_module(wake)

F_LO   = 433e6
F_IF   = 500e3
T_IF   = 1 / F_IF
T0     = 2.1e-6
EMF    = 1.549e-3
FINAL  = 2.0e-3
PHASE  = 0.7
TAU    = 60e-9
# the deck keeps the record from ten LO cycles before the power-down window
T_KEEP = T0 - T_IF - 10 / F_LO
GRID_S = 1 / (F_LO * wake.GRID)


# Run folders --------------------------------------------------------------------------------------
def steady(t):
    return FINAL * np.sin(2 * np.pi * F_IF * t + PHASE)


def first_order(t, tau=TAU, pd_level=0.0):
    """The response of a one-pole band to the IF tone switched on at T0: the steady tone less
    its value at T0 decaying with tau, and pd_level of the tone before T0."""
    x = t - T0
    awake = steady(t) - steady(T0) * np.exp(-np.clip(x, 0, None) / tau)
    return np.where(x < 0, pd_level * steady(t), awake)


def uneven_times(start, stop, seed=7):
    """Simulator-like points, 5 to 45 ps apart."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 45e-12, int((stop - start) / 25e-12) + 10)
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def write_run(folder: Path, stop, response=first_order, conditions=None, final_offset=0.0):
    folder.mkdir(parents=True, exist_ok=True)
    values = {"emf_v": EMF, "f_if_hz": F_IF, "f_lo_hz": F_LO, "t0_s": T0} if conditions is None else conditions
    (folder / wake.CONDITIONS).write_text("".join(f"{name} {value:.6g}\n" for name, value in values.items()))

    # final value on the tran bench's grid, 0.45 us after 0.5 us, with a DC offset
    t = 0.5e-6 + np.arange(int(0.45e-6 * F_LO * 200)) / (F_LO * 200)
    np.savetxt(folder / wake.FINAL, np.column_stack([t, steady(t) + 3e-4 + final_offset * steady(t)]),
               header="time vbb", comments=" ", fmt="%.10e")

    t = uneven_times(T_KEEP, stop)
    np.savetxt(folder / wake.RECORD, np.column_stack([t, response(t)]), header="time vbb",
               comments=" ", fmt="%.12e")
    return folder


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def reference_wake(tau=TAU, stop=T0 + 1.2 * T_IF):
    """The estimator on the same response sampled exactly on the grid."""
    t = T_KEEP + GRID_S * np.arange(int((stop - T_KEEP) / GRID_S) + 1)
    return wake.estimator.estimate_wake(t, first_order(t, tau), T0, F_IF, FINAL).wake_s


# Figures ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("tau", [30e-9, 60e-9, 240e-9])
def test_known_time_constant(tmp_path, tau):
    stop = T0 + 1.2 * T_IF
    folder = write_run(tmp_path, stop, lambda t: first_order(t, tau))
    figures = wake.measure(folder)
    expected = reference_wake(tau, stop)
    assert figures["wake_us"] == pytest.approx(expected * 1e6, abs=2 * wake.estimator.STEP_SAMPLES * GRID_S * 1e6)
    assert figures["final_gain_db"] == pytest.approx(20 * math.log10(FINAL / (EMF / 2)), abs=0.01)
    assert figures["pd_rel_db"] == -math.inf


def test_slower_band_wakes_later(tmp_path):
    # a band four times slower must read later by about the added lag of the window's mean
    fast = wake.measure(write_run(tmp_path / "fast", T0 + 1.3 * T_IF, lambda t: first_order(t, 60e-9)))
    slow = wake.measure(write_run(tmp_path / "slow", T0 + 1.3 * T_IF, lambda t: first_order(t, 240e-9)))
    assert 0.1 < slow["wake_us"] - fast["wake_us"] < 0.4


@pytest.mark.parametrize("level_db, ok", [(-20.1, True), (-19.9, False)])
def test_power_down_limit(tmp_path, level_db, ok):
    folder = write_run(tmp_path, T0 + 1.2 * T_IF,
                       lambda t: first_order(t, pd_level=10 ** (level_db / 20)))
    if ok:
        assert wake.measure(folder)["pd_rel_db"] == pytest.approx(level_db, abs=0.05)
        assert wake.decide(folder) == wake.DECIDED
    else:
        with pytest.raises(wake.estimator.WakeError, match="power-down"):
            wake.measure(folder)
        assert wake.decide(folder) == wake.NEVER


def test_pd_that_does_nothing_fails(tmp_path):
    folder = write_run(tmp_path, T0 + 1.2 * T_IF, lambda t: steady(t))
    run = run_cli("measure", folder)
    assert run.returncode == 1 and "wake_us" not in run.stdout and "power-down" in run.stderr


# Checkpoints --------------------------------------------------------------------------------------
def test_short_record_is_not_yet(tmp_path):
    folder = write_run(tmp_path, T0 + 0.9 * T_IF)
    assert wake.decide(folder) == wake.NOT_YET
    run = run_cli("decide", folder)
    assert run.returncode == 0 and "checkpoint 0" in run.stdout
    text = (folder / wake.DECISION).read_text()
    assert "decided" in text and text.rstrip().endswith("0")


def test_unsettled_record_is_not_yet(tmp_path):
    # a 2 us time constant has not settled one window after t0
    folder = write_run(tmp_path, T0 + 1.2 * T_IF, lambda t: first_order(t, 2e-6))
    assert wake.decide(folder) == wake.NOT_YET


def test_decided_record(tmp_path):
    folder = write_run(tmp_path, T0 + 1.2 * T_IF)
    run = run_cli("decide", folder)
    assert run.returncode == 0 and "checkpoint 1" in run.stdout


@pytest.mark.parametrize("offset, ok", [(0.054, True), (0.062, False)])
def test_final_value_tolerance(tmp_path, offset, ok):
    # the awake run reads above the record's level by 0.46 and 0.52 dB
    folder = write_run(tmp_path, T0 + 1.5 * T_IF, final_offset=offset)
    assert wake.decide(folder) == (wake.DECIDED if ok else wake.NOT_YET)


# Refused inputs -----------------------------------------------------------------------------------
@pytest.mark.parametrize("missing", [wake.CONDITIONS, wake.FINAL, wake.RECORD])
def test_missing_file_fails(tmp_path, missing):
    folder = write_run(tmp_path, T0 + 1.2 * T_IF)
    (folder / missing).unlink()
    run = run_cli("measure", folder)
    assert run.returncode == 1 and "wake_us" not in run.stdout and "FAIL" in run.stderr
    assert wake.decide(folder) == wake.NEVER


@pytest.mark.parametrize("conditions", [
    {"emf_v": EMF, "f_if_hz": F_IF, "f_lo_hz": F_LO},
    {"emf_v": EMF, "f_if_hz": F_IF, "f_lo_hz": F_LO, "t0_s": -T0},
    {"emf_v": EMF, "f_if_hz": F_IF, "f_lo_hz": F_LO, "t0_s": T0, "noise_v": 1.0},
])
def test_garbled_conditions_fail(tmp_path, conditions):
    folder = write_run(tmp_path, T0 + 1.2 * T_IF, conditions=conditions)
    with pytest.raises(wake.BenchError):
        wake.measure(folder)


def test_garbled_record_fails(tmp_path):
    folder = write_run(tmp_path, T0 + 1.2 * T_IF)
    lines = (folder / wake.RECORD).read_text().splitlines()
    lines[500] = "1.0e-6 nan"
    (folder / wake.RECORD).write_text("\n".join(lines) + "\n")
    run = run_cli("measure", folder)
    assert run.returncode == 1 and "record" in run.stderr


def test_bad_action_is_usage_error(tmp_path):
    run = run_cli("guess", tmp_path)
    assert run.returncode == 2
