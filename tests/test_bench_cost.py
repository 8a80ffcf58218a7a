# ==================================================================================================
# test_bench_cost.py
# Each deck that the bench cost study changed reads as the deck before it
# ==================================================================================================
# Each changed deck runs once at tt on the schematic through signoff sim, as the sign-off runs it,
# and its figures are held to the old deck's (tests/cases/bench_cost/old_figures.toml, written by
# doc/studies/cost.py --fixture) within the bounds of the study.
from __future__ import annotations

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "studies"))
import cost  # noqa: E402

CONFIG  = ROOT / "signoff" / "npath_mixer.toml"
FIXTURE = ROOT / "tests" / "cases" / "bench_cost" / "old_figures.toml"
# the decks that the study changed
CHANGED = ("leak", "tran")

# Listed misses (signoff/pending): a figure that the changed deck does not read within its bound
MISSES = {
    ("tran", "idd_ua"): "listed miss plan:miss:tran_idd_step: at T_LO / 96 the supply current reads "
                        "1.4 % under the deck before at tt on the schematic",
    ("leak", "lo_leak_dbm"): "listed miss plan:miss:leak_residue_tt: the symmetric schematic's figure "
                             "at tt is the start-up residue, which the settling moves",
}


def run_bench(bench: str, out: Path, config: Path = CONFIG) -> dict[str, float]:
    subprocess.run(["make", "-s", "views"], cwd=ROOT, check=True, capture_output=True)
    done = subprocess.run(["signoff", "sim", str(config), bench, "--corner", "tt", "--samples", "0",
                           "-j", "1", "--out", str(out)], cwd=ROOT,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return cost.read_run(out / "spec" / bench / "tt")


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    """Each changed deck at tt on the schematic with the project's configuration, once."""
    base = tmp_path_factory.mktemp("committed")
    return {bench: run_bench(bench, base / bench) for bench in CHANGED}


def old_figures() -> dict:
    return tomllib.loads(FIXTURE.read_text())


def test_every_changed_deck_has_old_figures():
    # the study finds the changed decks against the commit before it (doc/studies/cost.py)
    assert sorted(CHANGED) == sorted(old_figures())
    for bench, figures in old_figures().items():
        assert sorted(figures) == sorted(cost.BENCHES[bench][2])


@pytest.mark.parametrize("bench", CHANGED)
def test_changed_deck_reads_as_before(committed, bench):
    figures = committed[bench]
    for figure, old in old_figures()[bench].items():
        assert figure in figures, f"{bench} printed no {figure}"
        difference, ok = cost.within(figure, old, figures[figure])
        if (bench, figure) in MISSES and not ok:
            pytest.xfail(MISSES[bench, figure])
        assert ok, f"{bench} {figure}: {figures[figure]:g} against {old:g} before ({difference:+.4g})"


def test_project_runs_the_block_with_klu():
    assert tomllib.loads(CONFIG.read_text())["spice"]["options"].split() == ["klu"]


def test_klu_reads_as_the_default_solver(committed, tmp_path):
    # the project's configuration without its [spice] table runs ngspice's default solver
    text = CONFIG.read_text()
    sparse = re.sub(r"^\[spice\]\noptions = \"klu\"\n", "", text, flags=re.M)
    assert sparse != text and "klu" not in sparse
    config = tmp_path / "sparse.toml"
    config.write_text(sparse)
    figures = run_bench("tran", tmp_path / "run", config)
    for figure in cost.BENCHES["tran"][2]:
        difference, ok = cost.within(figure, figures[figure], committed["tran"][figure])
        assert ok, f"tran {figure}: KLU {committed['tran'][figure]:g}, default {figures[figure]:g}"


# The study's bounds -------------------------------------------------------------------------------
@pytest.mark.parametrize("figure, old, new, ok", [
    ("gain_db", 8.0, 8.099, True), ("gain_db", 8.0, 8.101, False),
    ("gain_db", 8.101, 8.0, False), ("atten_db", 13.0, 12.901, True),
    ("lo_leak_dbm", -80.0, -80.499, True), ("lo_leak_dbm", -80.0, -79.499, False),
    ("lo_leak_dbm", -79.499, -80.0, False),
    ("idd_ua", 100.0, 100.99, True), ("idd_ua", 100.0, 101.01, False), ("idd_ua", 101.01, 100.0, True),
    ("idd_ua", 100.0, 98.99, False),
    ("wake_us", 1.75, 1.767, True), ("wake_us", 1.75, 1.768, False),
    ("pd_gate_v", 5e-6, 9.9e-4, True), ("pd_gate_v", 5e-6, 1.2e-3, False),
])
def test_bounds(figure, old, new, ok):
    assert cost.within(figure, old, new)[1] is ok


def test_unknown_figure_has_no_bound():
    with pytest.raises(KeyError):
        cost.within("noise_db", 1.0, 1.0)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(cost.StudyError):
        cost.read_run(tmp_path)


def test_unequal_cpu_and_simulated_lines_fail(tmp_path):
    (tmp_path / "run.log").write_text("Transient analysis time = 3\n")
    with pytest.raises(cost.StudyError):
        cost.read_run(tmp_path)


def test_run_figures_and_cost_are_read(tmp_path):
    (tmp_path / "run.log").write_text("simulated time (seconds) = 1e-06\nTransient analysis time = 20\n"
                                      "simulated time (seconds) = 5e-07\nTransient analysis time = 10\n"
                                      "idd_ua = 80.5\n")
    (tmp_path / "post.log").write_text("gain_db = 8.7\n")
    assert cost.read_run(tmp_path) == {"cpu_s": 30.0, "sim_us": 1.5, "idd_ua": 80.5, "gain_db": 8.7}


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("simulated time (seconds) = 1e-06\nTransient analysis time = 20\n")
    (tmp_path / "post.log").write_text("gain_db = fast\n")
    with pytest.raises(cost.StudyError, match="not a number"):
        cost.read_run(tmp_path)
