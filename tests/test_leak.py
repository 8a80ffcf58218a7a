# ==================================================================================================
# test_leak.py
# The leak bench against injected tones of known power
# ==================================================================================================
from __future__ import annotations

import importlib.util
import io
import math
import os
import re
import shutil
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np
import pytest

from deckrun import KIT, header

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "npath_mixer" / "leak.sp"
CELL  = ROOT / "tests" / "cases" / "leak" / "tone_cell.spice"
F_LO  = 433e6
RS    = 300

_spec = importlib.util.spec_from_file_location("npath_leak", ROOT / "benches" / "npath_mixer" / "leak.py")
leak = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = leak
_spec.loader.exec_module(leak)


def power_dbm(amplitude_a: float) -> float:
    return 10 * math.log10((amplitude_a * RS) ** 2 / (2 * RS) / 1e-3)


def amplitude_a(dbm: float) -> float:
    return math.sqrt(2 * RS * 1e-3 * 10 ** (dbm / 10)) / RS


# Runs ---------------------------------------------------------------------------------------------
def run_bench(folder: Path, amplitude: float, frequency: float) -> Path:
    """The bench deck on the stand-in cell, as signoff runs it, on one thread."""
    folder.mkdir(parents=True)
    cell = CELL.read_text()
    for name, value in (("tone_amp_a", amplitude), ("tone_hz", frequency)):
        cell, count = re.subn(rf"^(\.param {name}\s*=\s*)\S+$", lambda m: f"{m.group(1)}{value!r}",
                              cell, flags=re.M)
        assert count == 1, name
    (folder / "cells.spice").write_text(cell)
    kit_init = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\n" + kit_init)
    lines = BENCH.read_text().splitlines()
    (folder / "run.sp").write_text("\n".join([lines[0], header(), ".include cells.spice", *lines[1:]]) + "\n")

    env = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=600)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    assert proc.returncode == 0 and not re.search(r"^(Error|.*error:)", log, re.M | re.I), log[-2000:]
    return folder


def post(folder) -> tuple[int, dict[str, float], str]:
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = leak.main([str(folder)])
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out.getvalue(), re.M)}
    return code, figures, err.getvalue()


@pytest.fixture(scope="module")
def at_limit(tmp_path_factory):
    """A run with a tone of -80 dBm at f_LO, the row's limit."""
    return run_bench(tmp_path_factory.mktemp("leak") / "run", amplitude_a(-80), F_LO)


# Injected tones -----------------------------------------------------------------------------------
def test_tone_at_f_lo_reads_its_power(at_limit):
    code, figures, err = post(at_limit)
    assert code == 0, err
    assert figures["lo_leak_dbm"] == pytest.approx(power_dbm(amplitude_a(-80)), abs=0.1)


def test_tone_6_db_higher_reads_6_db_higher(at_limit, tmp_path):
    code, figures, err = post(run_bench(tmp_path / "run", 2 * amplitude_a(-80), F_LO))
    assert code == 0, err
    _, base, _ = post(at_limit)
    assert figures["lo_leak_dbm"] - base["lo_leak_dbm"] == pytest.approx(20 * math.log10(2), abs=0.1)


# The window of 22 LO cycles resolves f_LO / 22 (19.7 MHz), so a tone one bin away is rejected.
@pytest.mark.parametrize("frequency", [2 * F_LO, F_LO * (1 + 1 / 22)], ids=["2f_lo", "f_lo_plus_one_bin"])
def test_tone_off_the_bin_reads_far_lower(tmp_path, frequency):
    code, figures, err = post(run_bench(tmp_path / "run", amplitude_a(-60), frequency))
    assert code == 0, err
    assert figures["lo_leak_dbm"] < -60 - 40


def test_window_is_22_cycles_after_the_settling(at_limit):
    t, _ = leak.tones.read_record(at_limit / leak.RECORD, leak.COLUMNS)
    assert leak.whole_cycles(t, F_LO) == 22
    assert t[0] * F_LO == pytest.approx(152, abs=1e-6)


def test_bench_writes_what_the_post_reads():
    text = BENCH.read_text()
    assert f"wrdata {leak.RECORD} {' '.join(leak.COLUMNS[1:])}" in text
    for name in leak.NEEDED:
        assert f'echo "{name} $&' in text
    assert re.findall(r"^\.save .*$", text, re.M) == [".save v(rf)"]


# Limits of the record -----------------------------------------------------------------------------
def window(cycles: float, steps: int = 200, tone: float = 1e-4) -> tuple[np.ndarray, np.ndarray]:
    t = 0.2e-6 + np.linspace(0, cycles / F_LO, int(round(cycles * steps)) + 1)
    return t, tone * np.sin(2 * np.pi * F_LO * t + 0.7)


@pytest.mark.parametrize("slip, passes", [(0.8e-4, True), (1.2e-4, False)], ids=["within", "past"])
def test_whole_cycles_at_the_limit(slip, passes):
    t, _ = window(433)
    t = t[0] + (t - t[0]) * (1 + slip / 433)
    v = 1e-4 * np.sin(2 * np.pi * F_LO * t)
    if passes:
        assert leak.leak_dbm(t, v, F_LO, RS) == pytest.approx(power_dbm(1e-4 / RS), abs=0.01)
    else:
        with pytest.raises(leak.LeakError, match="whole number"):
            leak.leak_dbm(t, v, F_LO, RS)


@pytest.mark.parametrize("shift, passes", [(0.8e-3, True), (1.2e-3, False)], ids=["within", "past"])
def test_uniform_grid_at_the_limit(shift, passes):
    t, v = window(433)
    step = t[1] - t[0]
    t[1000] += shift * step
    if passes:
        assert leak.leak_dbm(t, v, F_LO, RS) == pytest.approx(power_dbm(1e-4 / RS), abs=0.01)
    else:
        with pytest.raises(leak.LeakError, match="uniform"):
            leak.leak_dbm(t, v, F_LO, RS)


def test_silent_record_fails():
    t, v = window(433)
    with pytest.raises(leak.LeakError, match="reads 0"):
        leak.leak_dbm(t, 0 * v, F_LO, RS)


# Missing and garbled inputs -----------------------------------------------------------------------
def copy_run(source: Path, tmp_path: Path) -> Path:
    folder = tmp_path / "copy"
    shutil.copytree(source, folder)
    return folder


@pytest.mark.parametrize("name", ["leak.txt", "conditions.txt"])
def test_missing_file_fails(at_limit, tmp_path, name):
    folder = copy_run(at_limit, tmp_path)
    (folder / name).unlink()
    code, figures, err = post(folder)
    assert code == 1 and not figures and err.startswith("leak: FAIL:")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("rs_ohm", "rs"),
    lambda text: text + "f_lo_hz 433e6\n",
    lambda text: re.sub(r"^rs_ohm .*$", "rs_ohm -300", text, flags=re.M),
    lambda text: re.sub(r"^rs_ohm .*$", "rs_ohm 300 ohm", text, flags=re.M),
    lambda text: re.sub(r"^f_lo_hz .*$", "f_lo_hz nan", text, flags=re.M),
    lambda text: re.sub(r"^f_lo_hz .*$", "", text, flags=re.M),
    lambda text: "",
], ids=["unknown", "repeated", "negative", "extra_field", "nan", "missing", "empty"])
def test_garbled_conditions_fail(at_limit, tmp_path, garble):
    folder = copy_run(at_limit, tmp_path)
    path = folder / "conditions.txt"
    path.write_text(garble(path.read_text()))
    code, figures, err = post(folder)
    assert code == 1 and not figures and err.startswith("leak: FAIL:")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("vrf", "v(rf)", 1),
    lambda text: text + " 9.9e-6 nan \n",
    lambda text: text + " 9.9e-6 \n",
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    lambda text: "\n".join(text.splitlines()[:2]) + "\n",
    lambda text: "",
], ids=["header", "nan", "short_line", "last_sample_cut", "one_sample", "empty"])
def test_garbled_record_fails(at_limit, tmp_path, garble):
    folder = copy_run(at_limit, tmp_path)
    path = folder / leak.RECORD
    path.write_text(garble(path.read_text()))
    code, figures, err = post(folder)
    assert code == 1 and not figures and err.startswith("leak: FAIL:")


def test_missing_folder_exits_2():
    with pytest.raises(SystemExit) as stop, redirect_stderr(io.StringIO()):
        leak.main([])
    assert stop.value.code == 2
