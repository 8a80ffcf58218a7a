# ==================================================================================================
# test_check_errors.py
# The layout checks on inputs they cannot decide
# ==================================================================================================
from __future__ import annotations

import importlib
import os

import pytest

from cases import ring_cases
from checkrun import PROGRAMS, ROOT, no_verdict, run

UNREADABLE = ["garbled", "truncated", "unknown_layer", "two_top_cells", "no_top_cell"]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("unreadable")
    return {name: getattr(ring_cases, name)(folder) for name in ["ringed_pair", *UNREADABLE]}


# Inputs -------------------------------------------------------------------------------------------
@pytest.mark.parametrize("check", PROGRAMS)
@pytest.mark.parametrize("name", UNREADABLE)
def test_unreadable_input_is_an_error(cases, check, name):
    code, out, err = run(check, cases[name])
    assert code == 2 and no_verdict(check, out, err)


@pytest.mark.parametrize("check", PROGRAMS)
def test_missing_file_and_no_argument_are_errors(tmp_path, check):
    for args in ([tmp_path / "absent.gds"], []):
        code, out, err = run(check, *args)
        assert code == 2 and no_verdict(check, out, err), args


# Environment --------------------------------------------------------------------------------------
@pytest.mark.parametrize("check", PROGRAMS)
def test_no_kit_is_an_error(cases, check):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    code, out, err = run(check, cases["ringed_pair"], env=env)
    assert code == 2 and no_verdict(check, out, err)


@pytest.mark.parametrize("check", PROGRAMS)
def test_no_klayout_is_an_error(tmp_path, cases, check):
    shadow = tmp_path / "shadow" / "klayout"
    shadow.mkdir(parents=True)
    (shadow / "__init__.py").write_text("raise ImportError('klayout hidden for a test')\n")
    env = {**os.environ, "PYTHONPATH": os.pathsep.join([str(ROOT), str(shadow.parent)])}
    code, out, err = run(check, cases["ringed_pair"], env=env)
    assert code == 2 and no_verdict(check, out, err)


# Crash --------------------------------------------------------------------------------------------
@pytest.mark.parametrize("check", PROGRAMS)
def test_a_crash_exits_2_without_a_verdict(cases, check, monkeypatch, capsys):
    module = importlib.import_module(f"buswell.checks.{check}")

    def crash(*args, **kwargs):
        raise ZeroDivisionError("a fault inside the check")

    # inside the check of a cell, then in the command line itself
    monkeypatch.setattr(module, "check_cell", crash)
    assert module.main([str(cases["ringed_pair"])]) == 2
    monkeypatch.setattr(module, "run", crash)
    assert module.main([str(cases["ringed_pair"])]) == 2

    out, err = capsys.readouterr()
    assert out == "" and err.count(f"{PROGRAMS[check]}: error:") == 2
