# ==================================================================================================
# test_wire_cap.py
# The short LO route's capacitance against the kit
# ==================================================================================================
from __future__ import annotations

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

import deckrun
from deckrun import KIT, run

from buswell import catalog
from buswell.tech import EXTRACT

ROOT   = Path(__file__).resolve().parents[1]
DECK   = ROOT / "benches" / "lo_route" / "lo_cap.sp"
SCRIPT = ROOT / "benches" / "lo_route" / "wire_cap.py"
CELL   = "lo_route_min"

# The script is a bench, not a package module. It is registered in sys.modules before it runs
# because dataclasses look the module up by name.
_spec = importlib.util.spec_from_file_location("wire_cap", SCRIPT)
wire_cap = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = wire_cap
_spec.loader.exec_module(wire_cap)

# The hand figure departs from Magic's by known amounts: the specification's area capacitance is
# 3 % above Magic's on a 2 % share, Magic keeps 5 % of the inner edge's fringe past the neighbour,
# and Magic rounds the sidewall offset to its 5 nm grid (-0.030 for -0.033 um), which reads the
# coupling 1.7 % low. The bench reads about 1 % below the hand figure. Twice or half, or a lane
# without its fringe (13 %), lies outside.
TOLERANCE = 0.10


def agrees(hand: float, bench: float) -> bool:
    return abs(bench / hand - 1) <= TOLERANCE


def hand_run(*arguments, kit_root: Path | None = None):
    env = dict(os.environ)
    if kit_root:
        env["PDK_ROOT"] = str(kit_root)
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, env=env)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {key: float(value) for key, value in figures.items()}, result.stderr


def lane(cell: str = CELL) -> list[str]:
    params = catalog.cells()[cell][1]
    return ["--metal", params.metal, "--width", params.width,
            "--length", params.length, "--spacing", params.spacing]


@pytest.fixture(scope="module")
def hand():
    code, figures, err = hand_run(*lane())
    assert code == 0, err
    return figures


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    _, extracted = deckrun.netlists(["lo_route_min", "lo_route_max"])
    return run(DECK, extracted, tmp_path_factory.mktemp("lo_cap"))


# Bench against the kit ----------------------------------------------------------------------------
def test_the_short_route_is_a_straight_unshielded_pair():
    params = catalog.cells()[CELL][1]
    assert params.bends == 0 and not params.shield


@pytest.mark.parametrize("name", ["c_lo_min_ff", "c_lob_min_ff"])
def test_lane_capacitance_against_the_kit(bench, hand, name):
    """C(LO) holds LOB at AC ground, so it counts the coupling with the area and outer fringe."""
    assert agrees(hand["c_lane_ff"], bench[name]), (bench[name], hand)


def test_coupling_against_the_kit(bench, hand):
    assert agrees(hand["c_couple_ff"], bench["c_lo_lob_min_ff"]), (bench["c_lo_lob_min_ff"], hand)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_doubled_or_halved_bench_figure_fails(bench, hand, factor):
    assert not agrees(hand["c_lane_ff"], factor * bench["c_lo_min_ff"])


@pytest.mark.parametrize("ratio,inside", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_the_comparison_just_about_its_limits(ratio, inside):
    assert agrees(2.7, 2.7 * ratio) == inside


def test_a_space_just_about_the_sidewall_offset():
    values = wire_cap.Layer(area=18.8, area_magic=18.2, fringe=34.8, sidewall=41.0, sidewall_offset=-0.033)
    assert wire_cap.figures(values, 0.3, 10, 0.034)["c_couple_ff"] > 0
    with pytest.raises(wire_cap.WireCapError, match="within the sidewall offset"):
        wire_cap.figures(values, 0.3, 10, 0.033)


# Kit values ---------------------------------------------------------------------------------------
def fake_kit(tmp_path: Path, old: str = "", new: str = "", spec: bool = True) -> Path:
    """A kit holding Magic's extraction table, with old replaced by new, and the specification."""
    kit = tmp_path / KIT.name
    table = kit / EXTRACT
    table.parent.mkdir(parents=True)
    text = (KIT / EXTRACT).read_text()
    assert not old or text.count(old) == 1
    table.write_text(text.replace(old, new) if old else text)
    if spec:
        (kit / wire_cap.SPEC).parent.mkdir(parents=True)
        (kit / wire_cap.SPEC).symlink_to(KIT / wire_cap.SPEC)
    return tmp_path


def test_the_fake_kit_reads_as_the_kit(tmp_path, hand):
    code, figures, err = hand_run(*lane(), kit_root=fake_kit(tmp_path))
    assert code == 0, err
    assert figures == hand


@pytest.mark.parametrize("line,keyword", [
    ("defaultareacap     allm2 metal2 18.180", "defaultareacap"),
    ("defaultperimeter   allm2 metal2 34.798", "defaultperimeter"),
    ("defaultsidewall    allm2 metal2 40.981 -0.033", "defaultsidewall"),
])
def test_a_missing_magic_value_fails(tmp_path, line, keyword):
    code, figures, err = hand_run(*lane(), kit_root=fake_kit(tmp_path, line, f"# {line}"))
    assert code == 1 and not figures
    assert f"no {keyword} value for metal2" in err


def test_a_garbled_magic_value_fails(tmp_path):
    old = "defaultperimeter   allm2 metal2 34.798"
    code, figures, err = hand_run(*lane(), kit_root=fake_kit(tmp_path, old, old.replace("34.798", "34.7g8")))
    assert code == 1 and not figures
    assert "'34.7g8' is not a number" in err


def test_a_missing_kit_file_fails(tmp_path):
    code, figures, err = hand_run(*lane(), kit_root=fake_kit(tmp_path, spec=False))
    assert code == 1 and not figures
    assert "process specification" in err and "is missing" in err

    (tmp_path / KIT.name / EXTRACT).unlink()
    code, figures, err = hand_run(*lane(), kit_root=tmp_path)
    assert code == 1 and not figures
    assert "cannot read Magic's extraction table" in err


@pytest.fixture(scope="module")
def spec_text():
    return wire_cap.spec_text(KIT / wire_cap.SPEC)


def test_the_specification_rows_are_read(spec_text):
    assert wire_cap.spec_value(spec_text, "CAMET1SUB", "aF/um²") == 37
    assert wire_cap.spec_value(spec_text, "TMET2", "nm") == 490


@pytest.mark.parametrize("old,new,message", [
    ("CAMET1/2 aF/µm² 54 68 82", "CAMET1/2 aF/µm² 54 6B 82", "'6B' is not a number"),
    ("CAMET1/2 aF/µm² 54 68 82", "CAMET1/2 aF/µm² 54 68", "2 values"),
    ("CAMET1/2 aF/µm² 54 68 82", "CAMET1/2 aF/µm² 54 0 82", "not positive"),
    ("CAMET1/2 aF/µm² 54 68 82", "CAMET1/2 pF/µm² 54 68 82", "unit"),
    ("CAMET1SUB", "CAMET1SUBX", "row CAMET1SUB: found 0 rows"),
])
def test_a_garbled_or_missing_specification_row_fails(spec_text, old, new, message):
    assert spec_text.count(old) == 1
    with pytest.raises(wire_cap.WireCapError, match=message):
        wire_cap.area_capacitance(spec_text.replace(old, new), 2)
