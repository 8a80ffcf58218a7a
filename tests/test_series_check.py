# ==================================================================================================
# test_series_check.py
# Bottom-net series resistance on drawn cases
# ==================================================================================================
from __future__ import annotations

import os
import re
import shutil
from functools import partial

import pytest

import checkrun
from cases import series_cases

PREFIX = "series-check: "

run = partial(checkrun.run, "series")


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    return series_cases.write_all(tmp_path_factory.mktemp("series_cases"))


def ohms(out: list[str], net: str) -> float:
    (line,) = [line for line in out if f": {net} on " in line]
    return float(re.search(r": ([0-9.]+) ohm", line).group(1))


def verdict(out: list[str]) -> str:
    return out[-1].split(": ", 2)[2]


# Counts written out ------------------------------------------------------------------------------
# The kit's high-end values: 103 mohm a square of Metal3 and Metal4, 20 ohm a cut of Via3 and Via4.
SHEET = 0.103
CUT   = 20.0


def test_two_plates_read_as_their_written_out_count(cases):
    # Via4 4x4, strap 30 x 2 um, Via3 4x4, spine 40 x 4 um, Via3 4x4, strap 30 x 2 um, Via4 4x4
    squares = 30 / 2 + 40 / 4 + 30 / 2
    cuts = 4 * CUT / 16
    expected = squares * SHEET + cuts
    code, out, err = run(cases["two_plates"])
    assert (code, err) == (0, "")
    assert out[0] == f"{PREFIX}two_plates: B0 on 2 plates: {expected:.3f} ohm, 40.0 squares, 4 via groups, least 16 cuts"
    assert ohms(out, "B0") == pytest.approx(expected, rel=1e-3)
    assert verdict(out).startswith("passes, 1 bottom net, worst B0")


def test_the_farthest_of_three_plates_sets_the_figure(cases):
    # the text is on the left plate, and the middle plate's strap carries no current to the right
    expected = (30 / 2 + 80 / 4 + 30 / 2) * SHEET + 4 * CUT / 16
    code, out, _ = run(cases["three_plates"])
    assert code == 1 and ohms(out, "B0") == pytest.approx(expected, rel=1e-3)
    assert "B0 on 3 plates" in out[0] and "65.0 squares, 6 via groups" in out[0]


def test_nodal_analysis_of_a_bridge():
    from buswell.checks.series import _solve

    # a-b 1, a-c 2, b-d 2, c-d 1, bridge b-c 5 ohm: 19/13 ohm from a to d, and z apart
    bridge = [("a", "b", 1.0), ("a", "c", 2.0), ("b", "d", 2.0), ("c", "d", 1.0), ("b", "c", 5.0)]
    assert _solve(["a", "d", "z"], 0, bridge) == pytest.approx([0.0, 19 / 13, None])
    assert _solve(["a", "b"], 0, [("a", "b", 2.0), ("a", "b", 2.0)]) == pytest.approx([0.0, 1.0])


# Limits -------------------------------------------------------------------------------------------
def test_just_under_and_just_over_the_limit(cases):
    code, out, _ = run(cases["under_limit"])
    assert code == 0 and 9.998 < ohms(out, "B0") < 10.0
    code, out, _ = run(cases["over_limit"])
    assert code == 1 and 10.0 < ohms(out, "B0") < 10.002
    assert verdict(out).endswith("; over the limit: B0")


def test_max_tightens_the_limit(cases):
    # two_plates reads 9.120 ohm
    assert run("--max", "9.2", cases["two_plates"])[0] == 0
    code, out, _ = run("--max=9.1", cases["two_plates"])
    assert code == 1 and verdict(out) == "fails, worst B0 at 9.120 ohm (limit 9.1 ohm); over the limit: B0"


@pytest.mark.parametrize("value", ["0", "-1", "10.5", "ten", "nan", "inf"])
def test_max_that_does_not_tighten_is_an_error(cases, value):
    code, out, err = run("--max", value, cases["two_plates"])
    assert code == 2 and checkrun.no_verdict("series", out, err)


@pytest.mark.parametrize("worse, better", [("B0", "B1"), ("B1", "B0")])
def test_unequal_nets_in_both_orders(cases, worse, better):
    # the longer spine is 80 um, the shorter 40 um
    code, out, _ = run(cases[f"{worse.lower()}_worse"])
    assert code == 1 and ohms(out, worse) > ohms(out, better)
    assert verdict(out) == f"fails, worst {worse} at {ohms(out, worse):.3f} ohm (limit 10 ohm); over the limit: {worse}"


def test_via_group_of_one_cut_fails(cases):
    code, out, _ = run(cases["one_cut"])
    assert code == 1 and "least 1 cut" in out[0]
    assert verdict(out).endswith("; a via group of one cut: B0")


def test_one_cut_and_two_cuts_on_one_plate(cases):
    # a strap hangs from the plate and carries no current, so only the cut count decides
    code, out, _ = run(cases["hanging_one_cut"])
    assert code == 1 and verdict(out) == ("fails, worst B0 at 0.000 ohm (limit 10 ohm); "
                                          "a via group of one cut: B0")
    code, out, _ = run(cases["hanging_two_cuts"])
    assert code == 0 and "least 2 cuts" in out[0]


def test_a_net_on_one_plate_reads_zero(cases):
    assert run(cases["one_plate"]) == (0, [
        f"{PREFIX}one_plate: B0 on one plate: 0.000 ohm",
        f"{PREFIX}one_plate: passes, 1 bottom net, worst B0 at 0.000 ohm (limit 10 ohm), "
        f"every via group of 2 or more cuts"], "")


# Inputs the check cannot count --------------------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("bent_strap",          "Metal4 at .* is not a rectangle"),
    ("no_bottom_text",      "no bottom-net text"),
    ("text_off_plate",      "text B1 at .* has no Metal5 plate under it"),
    ("open_route",          "plate at .* is on a net without a text"),
    ("open_route_labelled", "text B0 is on two nets"),
    ("joined_nets",         "B0 is joined to B1"),
    ("loose_cut",           "Via3 cut at .* is not covered by both Metal3 and Metal4"),
    ("metal1_reached",      "B0 reaches Metal1"),
    ("bare_metal5",         "Metal5 at .* beyond its MIM"),
    ("garbled",             "not a GDSII stream"),
])
def test_undecided_input_is_an_error(cases, name, message):
    code, out, err = run(cases[name])
    assert code == 2 and checkrun.no_verdict("series", out, err)
    assert re.search(message, err), err


def test_missing_file_and_no_argument_are_errors(tmp_path):
    for args in ([tmp_path / "absent.gds"], [], ["--max"], ["--limit", "5", tmp_path / "absent.gds"]):
        code, out, err = run(*args)
        assert code == 2 and checkrun.no_verdict("series", out, err), args


@pytest.mark.parametrize("order", [("garbled", "one_cut"), ("one_cut", "garbled")])
def test_worst_of_error_and_fail_is_error(cases, order):
    code, out, _ = run(*(cases[name] for name in order))
    assert code == 2 and len(out) == 2 and all(line.startswith(f"{PREFIX}one_cut: ") for line in out)


# Kit values ---------------------------------------------------------------------------------------
def _kit_copy(tmp_path, drop: str | None = None):
    """The kit's layer and rule tables and Magic's files under a PDK_ROOT of its own, with the
    extraction lines that start with drop left out."""
    from buswell.tech import CIF, EXTRACT, LAYERS, RULES, load

    source = load().root
    kit = tmp_path / "pdk" / source.name
    for name in (LAYERS, RULES, CIF, EXTRACT):
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, kit / name)
    if drop:
        lines = (kit / EXTRACT).read_text().splitlines(keepends=True)
        (kit / EXTRACT).write_text("".join(line for line in lines if not line.strip().startswith(drop)))
    return {**os.environ, "PDK_ROOT": str(tmp_path / "pdk")}


def test_the_kit_copy_reads_as_the_kit(cases, tmp_path):
    assert run(cases["two_plates"], env=_kit_copy(tmp_path))[0] == 0


def test_a_missing_cut_value_is_an_error(cases, tmp_path):
    code, out, err = run(cases["two_plates"], env=_kit_copy(tmp_path, drop="contact via3"))
    assert code == 2 and checkrun.no_verdict("series", out, err) and "Via3" in err


def test_no_kit_and_no_klayout_are_errors(cases, tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    code, out, err = run(cases["two_plates"], env=env)
    assert code == 2 and checkrun.no_verdict("series", out, err)

    shadow = tmp_path / "shadow" / "klayout"
    shadow.mkdir(parents=True)
    (shadow / "__init__.py").write_text("raise ImportError('klayout hidden for a test')\n")
    env = {**os.environ, "PYTHONPATH": os.pathsep.join([str(checkrun.ROOT), str(shadow.parent)])}
    code, out, err = run(cases["two_plates"], env=env)
    assert code == 2 and checkrun.no_verdict("series", out, err)


# Started as a file --------------------------------------------------------------------------------
def test_runs_as_a_file(cases):
    code, out = checkrun.run_as_file("series", cases["two_plates"])
    assert code == 0 and out.splitlines()[-1].startswith(f"{PREFIX}two_plates: passes")


# Built cells --------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def built_arrays(tmp_path_factory):
    from buswell import catalog
    out = tmp_path_factory.mktemp("series_built")
    return {name: catalog.build(name).write(out / "gds", out / "views")["gds"]
            for name in catalog.cells() if name.startswith("cap_array_")}


def test_every_built_array_passes(built_arrays):
    code, out, err = run(*built_arrays.values())
    assert (code, err) == (0, ""), out
    assert sum(1 for line in out if ": passes, " in line) == len(built_arrays)


def test_bank_max_b0_reads_as_its_written_out_count(built_arrays):
    # Units of 72.97 um on a pitch of 72.97 + 2 MIM.c + Mn.f = 74.77 um. Eight lanes of 9.12 um,
    # 8.88 um wide after Mn.e, and B0 takes the first at -31.92 um from a unit's centre, in x on
    # Metal4 and in y on the Metal3 spine under row 2. B0 joins the top left unit (row 3) and the
    # bottom right one (row 0): Metal4 from row 3 down to the spine, the spine across three
    # columns, Metal4 from the spine down to row 0.
    pitch, width, offset = 74.77, 8.88, 31.92
    squares = (pitch + offset) / width + 3 * pitch / width + (2 * pitch - offset) / width

    # 18 cuts across a lane (8.78 um inside Vn.c1 at 0.48 um), 152 along a unit, 18 x 18 at a crossing
    via4, via3 = 18 * 152, 18 * 18
    expected = squares * SHEET + 2 * CUT / via4 + 2 * CUT / via3
    code, out, _ = run(built_arrays["cap_array_bank_max"])
    assert code == 0
    assert ohms(out, "B0") == pytest.approx(expected, rel=1e-3)
    assert f"{squares:.1f} squares" in next(line for line in out if ": B0 on " in line)
