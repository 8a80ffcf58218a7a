# ==================================================================================================
# test_ron_wiring.py
# The wiring bench against known series resistors
# ==================================================================================================
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import deckrun
from cases import ron_wiring_cases as cases
from deckrun import run

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "switch_pair" / "ron_wiring.py"
DECK   = ROOT / "benches" / "switch_pair" / "ron_pair.sp"
CONFIG = ROOT / "signoff" / "primitives.toml"
PAIRS  = ("switch_pair_min", "switch_pair_typ", "switch_pair_max", "switch_pair_mixer")
TYP    = "switch_pair_typ"


def wiring(cell: str, netlist: str | None, folder: Path,
           script: Path = SCRIPT) -> tuple[int, str, dict[str, float]]:
    """Runs the bench as sign-off runs a command, at tt. netlist None leaves the file out."""
    folder.mkdir(parents=True, exist_ok=True)
    spice = folder / "spice"
    spice.mkdir()
    kit_init = (deckrun.KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (spice / ".spiceinit").write_text("set num_threads=1\n" + kit_init)
    (folder / "header.spice").write_text(deckrun.header() + "\n")
    if netlist is not None:
        (folder / "cells.spice").write_text(netlist)

    environment = dict(os.environ, PDK_ROOT=str(deckrun.KIT.parent), PDK="ihp-sg13g2",
                       SPICE_USERINIT_DIR=str(spice), SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"))
    done = subprocess.run([sys.executable, str(script), cell], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, done.stdout + done.stderr, figures


def limit(figure: str) -> float:
    """The row's max, from the configuration or the file it includes."""
    config = tomllib.loads(CONFIG.read_text())
    rows = list(config.get("spec", []))
    if "include" in config:
        rows += tomllib.loads((ROOT / config["include"]).read_text()).get("spec", [])
    found = [row["max"] for row in rows if row["figure"] == figure]
    assert len(found) == 1, f"{CONFIG} holds {len(found)} rows for {figure}"
    return found[0]


# Sense of the figure ------------------------------------------------------------------------------
@pytest.mark.parametrize("wire1,wire2", [(1.0, 2.0), (2.0, 1.0)])
def test_known_wires_in_both_orders(tmp_path, wire1, wire2):
    code, log, figures = wiring(TYP, cases.with_wires(TYP, wire1, wire2), tmp_path)
    assert code == 0, log

    # A resistor in series adds its own value to dV/dI.
    bare = figures["ron1_bare_typ_ohm"]
    assert figures["ron2_bare_typ_ohm"] == pytest.approx(bare, rel=1e-6)
    assert figures["ron1_extracted_typ_ohm"] - bare == pytest.approx(wire1, rel=0.01)
    assert figures["ron2_extracted_typ_ohm"] - bare == pytest.approx(wire2, rel=0.01)
    assert figures["ron_wiring_typ_pct"] == pytest.approx(100 * max(wire1, wire2) / bare, rel=0.01)


# Limit of the typical row -------------------------------------------------------------------------
@pytest.fixture(scope="module")
def bare_typ(tmp_path_factory):
    code, log, figures = wiring(TYP, cases.with_wires(TYP, 1.0, 1.0), tmp_path_factory.mktemp("bare"))
    assert code == 0, log
    return figures["ron1_bare_typ_ohm"]


@pytest.mark.parametrize("share,past", [(1.02, True), (0.98, False)])
def test_just_past_and_just_below_the_limit(tmp_path, bare_typ, share, past):
    most = limit("ron_wiring_typ.ron_wiring_typ_pct")
    wire = share * most / 100 * bare_typ
    code, log, figures = wiring(TYP, cases.with_wires(TYP, wire / 2, wire), tmp_path)
    assert code == 0, log
    assert (figures["ron_wiring_typ_pct"] > most) == past, figures


# Bad input ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("netlist", [
    pytest.param(None,                           id="missing"),
    pytest.param("",                             id="empty"),
    pytest.param(cases.garbled(TYP),             id="garbled"),
    pytest.param(cases.renamed(TYP),             id="cell_missing"),
    pytest.param(cases.with_wires(TYP, -1e6, 1), id="negative_ron"),
])
def test_bad_netlist_fails_without_a_figure(tmp_path, netlist):
    code, log, figures = wiring(TYP, netlist, tmp_path)
    assert code != 0, log
    assert figures == {}, log


def test_bare_ron_not_positive_fails(tmp_path):
    """The bench reads the bare devices from the views beside it, so a copy of its folder is
    given views whose typical pair reads a negative Ron."""
    tree = tmp_path / "tree"
    bench = tree / "benches" / "switch_pair"
    bench.mkdir(parents=True)
    for path in (SCRIPT, DECK):
        shutil.copy(path, bench / path.name)
    (tree / "views").mkdir()
    for cell in PAIRS:
        text = cases.with_wires(cell, -1e6, 1) if cell == TYP else cases.view(cell)
        (tree / "views" / f"{cell}.spice").write_text(text)
    code, log, figures = wiring(TYP, cases.view(TYP), tmp_path / "run", bench / SCRIPT.name)
    assert code != 0 and "bare" in log, log
    assert figures == {}, log


def test_unknown_cell_fails(tmp_path):
    code, log, figures = wiring("switch_pair_huge", cases.view(TYP), tmp_path)
    assert code != 0
    assert figures == {}


# Extracted typical pair ---------------------------------------------------------------------------
def test_extracted_typ_against_ron_pair(tmp_path):
    schematic, _ = deckrun.netlists(PAIRS)
    _, extracted = deckrun.netlists((TYP,))
    code, log, figures = wiring(TYP, extracted, tmp_path / "wiring")
    assert code == 0, log

    # Wire resistance only adds to Ron. 25 % catches a factor of 2 and a switch read as off.
    assert 0 < figures["ron_wiring_typ_pct"] < 25

    # second simulation of the bare devices
    reference = run(DECK, schematic, tmp_path / "ron_pair")
    for switch in (1, 2):
        assert figures[f"ron{switch}_bare_typ_ohm"] == pytest.approx(
            reference[f"ron{switch}_typ_ohm"], rel=1e-3)
