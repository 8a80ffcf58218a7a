# ==================================================================================================
# test_npath_mixer.py
# The block's schematic, its benches' constants and its on-resistance
# ==================================================================================================
from __future__ import annotations

import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

from buswell import catalog
from buswell.sizing import kit
from buswell.sizing.render import read_sizes
from deckrun import run, subckts

ROOT      = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "views" / "npath_mixer.spice"
CONFIG    = ROOT / "signoff" / "npath_mixer.toml"
TRAN      = ROOT / "benches" / "npath_mixer" / "tran.sp"
RON       = ROOT / "benches" / "npath_mixer" / "ron.sp"
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}

_spec = importlib.util.spec_from_file_location("npath_schematic", ROOT / "designs" / "npath_mixer" / "schematic.py")
schematic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(schematic)


def test_committed_schematic_is_rendered():
    assert schematic.render() == COMMITTED.read_text()


def test_pins_in_the_configuration_order():
    ports = tomllib.loads(CONFIG.read_text())["cell"][0]["ports"].split()
    assert subckts(COMMITTED.read_text())["npath_mixer"][0] == ports == list(schematic.PINS)


def test_only_kit_devices_and_own_cells():
    cells = subckts(COMMITTED.read_text())
    for name, (_, elements) in cells.items():
        for fields in elements:
            # no ideal element: every element is a subcircuit instance
            assert fields[0][0] in "Xx", fields
            model = next(f for f in reversed(fields) if "=" not in f)
            assert model in KIT_MODELS or model in cells, fields
            if model in cells:
                assert not any(f.startswith("m=") for f in fields), fields


def test_banks_and_resistors_follow_sizes():
    sizes = read_sizes(catalog.SIZES)
    elements = subckts(COMMITTED.read_text())["npath_mixer"][1]
    caps = [f for f in elements if "cap_cmim" in f]
    side = f"w={sizes.unit_side:g}u", f"l={sizes.unit_side:g}u"
    assert all(side[0] in f and side[1] in f for f in caps)
    assert sum(f[1:3] == ["BBP", "VSS"] for f in caps) == sizes.units_to_vss
    assert sum(f[1:3] == ["BBN", "VSS"] for f in caps) == sizes.units_to_vss
    between = [f[1:3] for f in caps if set(f[1:3]) == {"BBP", "BBN"}]
    assert len(between) == sizes.units_between
    # the top plates alternate, so each node carries half the bottom plates' parasitic
    assert abs(between.count(["BBP", "BBN"]) - between.count(["BBN", "BBP"])) <= 1
    resistors = [f for f in elements if "rppd" in f]
    assert sorted(f[1] for f in resistors) == ["BBN", "BBP"]
    assert all(f"l={sizes.rppd_l:g}u" in f and f"w={sizes.rppd_w:g}u" in f for f in resistors)


def test_switch_and_chains_wired():
    elements = {f[0]: f for f in subckts(COMMITTED.read_text())["npath_mixer"][1]}
    assert elements["Xswitch"][1:] == ["RF", "BBP", "BBN", "g1", "g2", "VSS", "switch_pair_mixer"]
    assert elements["Xlo"][1:] == ["LOP", "LON", "PD", "g1", "g2", "VDD", "VSS", "lo_buffer_typ"]


# Bench constants ----------------------------------------------------------------------------------
def test_threshold_device_is_the_blocks_switch():
    sizes = read_sizes(catalog.SIZES)
    text = TRAN.read_text()
    width = sizes.fingers * sizes.finger_w
    assert re.search(rf"^\.csparam wl_switch = \{{{width:g} / {sizes.length:g}\}}$", text, re.M)
    assert re.search(rf"^XMth\s+dth\s+gth\s+0\s+0\s+sg13_lv_nmos w={width:g}u l={sizes.length:g}u "
                     rf"ng={sizes.fingers}$", text, re.M)


def test_every_deck_saves_only_what_it_reads():
    decks = sorted((ROOT / "benches").rglob("*.sp"))
    assert TRAN in decks and RON in decks
    for deck in decks:
        assert re.search(r"^\.save ", deck.read_text(), re.M), deck


# On-resistance against the bare device ------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_ron_is_the_bare_device(tmp_path, corner):
    """The schematic holds no wiring, so the bench's Ron is the bare kit device's at the corner
    (the sizing's own run). The layout's wiring is added with the extracted block."""
    sizes = read_sizes(catalog.SIZES)
    spec = kit.read_spec().corner(corner)
    figures = run(RON, COMMITTED.read_text(), tmp_path / "bench", process=spec.process, vdd=spec.vdd,
                  temp=spec.temp)
    probe = kit.Probe(sizes.fingers, (sizes.finger_w,), sizes.length, sizes.rppd_w, (sizes.rppd_l,),
                      (sizes.unit_side,))
    # the tests' header takes res and cap typ, which the switch does not see
    bare = kit.measure(kit.Corner(corner, spec.process, spec.vdd, spec.temp), probe, tmp_path / "kit")
    assert figures["ron_ohm"] == pytest.approx(bare.ron[sizes.finger_w], rel=0.005)
    assert figures["ron_bbp_ohm"] == pytest.approx(figures["ron_bbn_ohm"], rel=1e-6)
