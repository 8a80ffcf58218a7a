# ==================================================================================================
# test_budget.py
# Run counts and c from sign-off run folders
# ==================================================================================================
from __future__ import annotations

import io
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import budget  # noqa: E402

TIMED = "idd_ua = 80.8\nsimulated time (seconds) = {sim}\nTransient analysis time = {cpu}\n"


def make_runs(root: Path, bench: str, logs: list[str]):
    for k, text in enumerate(logs):
        folder = root / "spec" / bench / f"run{k}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)


def run(path):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = budget.main([str(path)])
    return code, out.getvalue(), err.getvalue()


def test_counts_and_c(tmp_path):
    logs = tmp_path / "npath_mixer"
    make_runs(logs, "ron", ["ron_ohm = 37.4\n"] * 3)
    make_runs(logs, "tran", [TIMED.format(sim="1e-06", cpu="50"), TIMED.format(sim="5e-07", cpu="40")])
    make_runs(logs / "faults" / "half_units" / "run", "tran", [TIMED.format(sim="1e-06", cpu="30")])
    code, out, err = run(logs)
    assert code == 0, err
    assert "budget: npath_mixer ron: 3 runs\n" in out
    # (50 + 40) CPU s over 1.5 simulated us
    assert "budget: npath_mixer tran: 2 runs, 1.50 simulated us, 90 CPU s, c = 60.0" in out
    assert "budget: npath_mixer half_units/tran: 1 runs, 1.00 simulated us, 30 CPU s, c = 30.0" in out


def test_transients_of_one_run_add_up(tmp_path):
    # the wake deck runs an awake transient and then the release from power-down
    logs = tmp_path / "npath_mixer"
    make_runs(logs, "wake", [TIMED.format(sim="9.5e-07", cpu="30") + TIMED.format(sim="4.1e-06", cpu="110")])
    code, out, err = run(logs)
    assert code == 0, err
    assert "budget: npath_mixer wake: 1 runs, 5.05 simulated us, 140 CPU s, c = 27.7" in out


@pytest.mark.parametrize("logs", [
    [TIMED.format(sim="1e-06", cpu="50"), "ron_ohm = 1\n"],
    [TIMED.format(sim="1e-06", cpu="50") + "Transient analysis time = 3\n"],
    ["simulated time (seconds) = 1e-06\n"],
    [TIMED.format(sim="1e-06", cpu="fast")],
    [TIMED.format(sim="0", cpu="50")],
], ids=["untimed_run", "extra_cpu_line", "no_cpu_line", "garbled", "zero_time"])
def test_bad_logs_fail(tmp_path, logs):
    make_runs(tmp_path / "npath_mixer", "tran", logs)
    code, out, err = run(tmp_path / "npath_mixer")
    assert code == 1 and not out and err.startswith("budget: FAIL:")


def test_missing_folder_fails(tmp_path):
    code, out, err = run(tmp_path / "none")
    assert code == 1 and not out


def test_missing_log_fails(tmp_path):
    (tmp_path / "npath_mixer" / "spec" / "tran" / "tt").mkdir(parents=True)
    code, out, err = run(tmp_path / "npath_mixer")
    assert code == 1 and "cannot read" in err


def test_usage_exits_2():
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "budget.py")], capture_output=True, text=True)
    assert done.returncode == 2


# Projection ---------------------------------------------------------------------------------------
PROJECTION = """limit_minutes = 55
cores = 2
[fixed_minutes]
pytest = {fixed}
[ratio]
tran = 2.0
"""


def project(tmp_path, text, logs=None):
    if logs is None:
        logs = tmp_path / "npath_mixer"
        # 90 CPU s of tran, taken twice on the extracted block and shared by two cores: 1.5 min
        make_runs(logs, "tran", [TIMED.format(sim="1e-06", cpu="50"), TIMED.format(sim="5e-07", cpu="40")])
    path = tmp_path / "projection.toml"
    path.write_text(text)
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = budget.main([str(logs), "--projection", str(path)])
    return code, out.getvalue(), err.getvalue()


def test_projection_just_under_the_limit_passes(tmp_path):
    code, out, err = project(tmp_path, PROJECTION.format(fixed=53.4))
    assert code == 0, err
    assert "budget: npath_mixer tran: 2 runs, 1.50 simulated us, 90 CPU s, c = 60.0 CPU s per simulated us; extracted 180 CPU s" in out
    assert "53.4 min outside the block's simulations + 1.5 min of them = 54.9 min (limit 55)" in out
    assert out.endswith("budget: PASS\n")


def test_projection_just_over_the_limit_fails(tmp_path):
    code, out, err = project(tmp_path, PROJECTION.format(fixed=53.6))
    assert code == 1
    assert "= 55.1 min (limit 55)" in out and "not under 55 min" in err


def test_fault_runs_take_their_bench_ratio(tmp_path):
    logs = tmp_path / "npath_mixer"
    make_runs(logs, "tran", [TIMED.format(sim="1e-06", cpu="60")])
    make_runs(logs / "faults" / "half_units" / "run", "tran", [TIMED.format(sim="1e-06", cpu="30")])
    code, out, err = project(tmp_path, PROJECTION.format(fixed=10), logs)
    assert code == 0, err
    assert "half_units/tran: 1 runs, 1.00 simulated us, 30 CPU s, c = 30.0 CPU s per simulated us; extracted 60 CPU s" in out
    # (60 + 30) CPU s x 2 / 2 cores = 1.5 min
    assert "= 11.5 min" in out


@pytest.mark.parametrize("text, message", [
    (PROJECTION.format(fixed=10).replace("tran = 2.0", "ron = 2.0"), "no ratio for the bench tran"),
    (PROJECTION.format(fixed=10) + "wake = 1.5\n", "the bench wake"),
    (PROJECTION.format(fixed=10).replace("cores = 2\n", ""), "has no cores"),
    (PROJECTION.format(fixed=10).replace("tran = 2.0", 'tran = "fast"'), "not a positive number"),
    (PROJECTION.format(fixed=-1), "not a positive number"),
    (PROJECTION.format(fixed=10).replace("cores = 2", "cores = 0"), "not a whole number"),
    (PROJECTION.format(fixed=10).replace("[ratio]", "[ratio"), "garbled"),
], ids=["no_ratio", "bench_with_no_runs", "missing_line", "garbled_ratio", "negative_minutes",
        "no_cores", "garbled_toml"])
def test_bad_projection_fails(tmp_path, text, message):
    code, out, err = project(tmp_path, text)
    assert code == 1 and not out and err.startswith("budget: FAIL:") and message in err


def test_missing_projection_file_fails(tmp_path):
    logs = tmp_path / "npath_mixer"
    make_runs(logs, "tran", [TIMED.format(sim="1e-06", cpu="50")])
    code = budget.main([str(logs), "--projection", str(tmp_path / "none.toml")])
    assert code == 1
