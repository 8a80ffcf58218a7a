# ==================================================================================================
# test_sizing_kit.py
# The sizing's kit figures against second figures
# ==================================================================================================
import math
from pathlib import Path

import pytest

import deckrun
from buswell.primitives.cap_array import unit_capacitance
from buswell.sizing import kit
from buswell.sizing.twopath import SizingError

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "switch_pair" / "ron_pair.sp"
PAIRS = ("switch_pair_min", "switch_pair_typ", "switch_pair_max", "switch_pair_mixer")
PROBE = kit.Probe(4, (5.0, 2.5), 0.13, 0.5, (135.0,), (20.0, 60.0))


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    spec = kit.read_spec()
    return kit.measure(spec.corner("tt"), PROBE, tmp_path_factory.mktemp("tt"))


# Second figures -----------------------------------------------------------------------------------
def test_switch_against_the_ron_bench_on_the_committed_schematic(tmp_path, typical):
    # switch_pair_typ is 4 fingers of 5 um, the probe's first switch
    schematic = "".join((ROOT / "views" / f"{pair}.spice").read_text() for pair in PAIRS)
    bench = deckrun.run(DECK, schematic, tmp_path)
    assert typical.ron[5.0] == pytest.approx(bench["ron1_typ_ohm"], rel=0.005)
    # half the width, about twice the resistance
    assert 1.8 < typical.ron[2.5] / typical.ron[5.0] < 2.2


def test_unit_against_the_model_constants(typical):
    for side in (20.0, 60.0):
        assert typical.cap[side] == pytest.approx(unit_capacitance(side, side), rel=0.005)


def test_rppd_against_a_hand_figure(typical):
    # 260 ohm a square over 135 um and a width of 0.5 um grown twice by 6 nm (the subcircuit's
    # weff and the model's xw), and 35e-6 ohm m / w at each end
    hand = 260 * 135 / (0.5 + 2 * 0.006) + 2 * 35e-6 / 0.5e-6
    assert typical.rppd[135.0] == pytest.approx(hand, rel=0.01)


def test_corners_move_the_figures_the_right_way(tmp_path, typical):
    spec = kit.read_spec()
    slow = kit.measure(spec.corner("ss_hot"), PROBE, tmp_path / "ss_hot")
    fast = kit.measure(spec.corner("ff_cold"), PROBE, tmp_path / "ff_cold")
    assert fast.ron[5.0] < typical.ron[5.0] < slow.ron[5.0]
    # cap bcs is 0.9 of the area term, wcs 1.1
    assert fast.cap[60.0] < typical.cap[60.0] < slow.cap[60.0]
    assert fast.cap[60.0] / typical.cap[60.0] == pytest.approx(0.9, abs=0.01)
    assert fast.rppd[135.0] < typical.rppd[135.0] < slow.rppd[135.0]


# Specification ------------------------------------------------------------------------------------
def test_corners_and_rows_of_the_specification():
    spec = kit.read_spec()
    assert [corner.name for corner in spec.corners] == ["tt", "ss_hot", "ff_cold", "ff_hot", "sf", "fs"]
    assert (spec.corner("ff_cold").cap, spec.corner("ss_hot").res) == ("bcs", "wcs")
    assert spec.limit("ron", "max") == 60
    assert spec.limit("atten", "min") == 10
    with pytest.raises(SizingError, match="no max limit"):
        spec.limit("atten", "max")
    with pytest.raises(SizingError, match="no corner"):
        spec.corner("nokit")


@pytest.mark.parametrize("text,message", [
    ("kind = \"analog\"\n[[corner]\n", "cannot read"),
    ("kind = \"analog\"\n", "no corner"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\n", "garbled"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"high\"\ntemp = 27\n", "garbled"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n[[spec]]\nname = \"ron\"\n",
     "no name or no limit"),
])
def test_garbled_specification_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        kit.read_spec(path)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        kit.read_spec(tmp_path / "none.toml")


# Run output ---------------------------------------------------------------------------------------
ONE = kit.Probe(4, (5.0,), 0.13, 0.5, (10.0,), (20.0,))


def test_a_whole_log_parses():
    figures = kit.parse("ron0_ohm = 3.3e+01\nres0_ohm = 5.0e+03\ncap0_f = 6.0e-13\n", ONE, "log")
    assert figures == {"ron0_ohm": 33.0, "res0_ohm": 5000.0, "cap0_f": 6e-13}


@pytest.mark.parametrize("log,message", [
    ("ron0_ohm = 33\nres0_ohm = 5000\n", "no figure cap0_f"),
    ("ron0_ohm = 33\nres0_ohm = 5000\ncap0_f = nan\n", "no figure cap0_f"),
    ("ron0_ohm = -33\nres0_ohm = 5000\ncap0_f = 6e-13\n", "must be a positive"),
    ("ron0_ohm = 0\nres0_ohm = 5000\ncap0_f = 6e-13\n", "must be a positive"),
    ("Error: unknown subckt: xm0\nron0_ohm = 33\nres0_ohm = 5000\ncap0_f = 6e-13\n", "ngspice failed"),
])
def test_a_broken_log_fails(log, message):
    with pytest.raises(SizingError, match=message):
        kit.parse(log, ONE, "log")


def test_without_ngspice_or_the_kit_nothing_is_measured(tmp_path, monkeypatch):
    spec = kit.read_spec()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SizingError, match="ngspice is not on PATH"):
        kit.measure(spec.corner("tt"), ONE, tmp_path / "run")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SizingError, match="PDK_ROOT"):
        kit.deck(spec.corner("tt"), ONE)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SizingError, match="no ngspice models"):
        kit.deck(spec.corner("tt"), ONE)


def test_an_unknown_process_fails(tmp_path):
    corner = kit.Corner("nokit", "nokit", 1.2, 27)
    with pytest.raises(SizingError):
        kit.measure(corner, ONE, tmp_path)
