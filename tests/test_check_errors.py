"""What both layout checks (buswell/checks/ring.py and centroid.py, through checks/runner.py) do
when they cannot run: exit 2, the error on stderr as '<prog>: error:', and no verdict on stdout.
The unreadable inputs are drawn by tests/cases/ring_cases.py."""
from __future__ import annotations

import importlib
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))
from cases import ring_cases  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CHECKS = {"ring": "ring-check", "centroid": "centroid-check"}


def run(check, *args, env=None):
    r = subprocess.run([sys.executable, "-m", f"buswell.checks.{check}", *map(str, args)],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    return r.returncode, r.stdout.splitlines(), r.stderr


def no_verdict(check, out, err):
    return out == [] and err.startswith(f"{CHECKS[check]}: error:")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("unreadable")
    return {name: getattr(ring_cases, name)(folder)
            for name in ("ringed_pair", "garbled", "truncated", "unknown_layer", "two_top_cells", "no_top_cell")}


@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("name", ["garbled", "truncated", "unknown_layer", "two_top_cells", "no_top_cell"])
def test_unreadable_input_is_an_error(cases, check, name):
    code, out, err = run(check, cases[name])
    assert code == 2 and no_verdict(check, out, err)


@pytest.mark.parametrize("check", CHECKS)
def test_missing_file_and_no_argument_are_errors(tmp_path, check):
    for args in ([tmp_path / "absent.gds"], []):
        code, out, err = run(check, *args)
        assert code == 2 and no_verdict(check, out, err), args


@pytest.mark.parametrize("check", CHECKS)
def test_no_kit_is_an_error(cases, check):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    code, out, err = run(check, cases["ringed_pair"], env=env)
    assert code == 2 and no_verdict(check, out, err)


@pytest.mark.parametrize("check", CHECKS)
def test_no_klayout_is_an_error(tmp_path, cases, check):
    fake = tmp_path / "shadow" / "klayout"
    fake.mkdir(parents=True)
    (fake / "__init__.py").write_text("raise ImportError('klayout hidden for a test')\n")
    env = {**os.environ, "PYTHONPATH": os.pathsep.join([str(ROOT), str(fake.parent)])}
    code, out, err = run(check, cases["ringed_pair"], env=env)
    assert code == 2 and no_verdict(check, out, err)


@pytest.mark.parametrize("check", CHECKS)
def test_a_crash_exits_2_without_a_verdict(cases, check, monkeypatch, capsys):
    module = importlib.import_module(f"buswell.checks.{check}")

    def crash(*_):
        raise ZeroDivisionError("a fault inside the check")

    monkeypatch.setattr(module, "check_cell", crash)
    assert module.main([str(cases["ringed_pair"])]) == 2
    monkeypatch.setattr(module, "run", crash)
    assert module.main([str(cases["ringed_pair"])]) == 2
    out, err = capsys.readouterr()
    assert out == "" and err.count(f"{CHECKS[check]}: error:") == 2
