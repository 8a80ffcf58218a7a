# ==================================================================================================
# test_centroid_check.py
# Common-centroid check on placed and catalog cells
# ==================================================================================================
from __future__ import annotations

from fractions import Fraction
from functools import partial

import pytest

import checkrun
from cases import centroid_cases
from cases.centroid_cases import GROUP_A, GROUP_B, MIM_PITCH, PAIRS, PITCH

PREFIX = "centroid-check: "

run = partial(checkrun.run, "centroid")


def xy(x, y):
    return f"({x:.6f}, {y:.6f})"


def group(cell, name, count, at):
    return f"{PREFIX}{cell}: group {name} ({count} devices) at {at}"


def apart(cell, a, b, at_a, at_b):
    return f"{PREFIX}{cell}: groups {a} and {b} do not coincide: {at_a} vs {at_b} um"


def coincide(cell, count, at):
    return f"{PREFIX}{cell}: {count} groups coincide at {at}"


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    return centroid_cases.write_all(tmp_path_factory.mktemp("centroid_cases"))


@pytest.fixture(scope="session")
def grid():
    from buswell.tech import load

    return load().grid


# Placed MOS cases ---------------------------------------------------------------------------------
# Expected centroids follow from the placement alone (PITCH and the grid step).
def test_four_devices_on_two_diagonals_coincide(cases):
    centre = xy(PITCH / 2, PITCH / 2)
    assert run(cases["four_nmos"]) == (0, [group("four_nmos", GROUP_A, 2, centre),
                                           group("four_nmos", GROUP_B, 2, centre),
                                           coincide("four_nmos", 2, centre)], "")


def test_one_device_moved_by_one_grid_step_fails(cases, grid):
    # one of two devices moved by a grid step moves the centroid by half a step
    a, b = xy(PITCH / 2 + grid / 2, PITCH / 2), xy(PITCH / 2, PITCH / 2)
    cell = "four_nmos_moved"
    assert run(cases[cell]) == (1, [group(cell, GROUP_A, 2, a), group(cell, GROUP_B, 2, b),
                                    apart(cell, GROUP_A, GROUP_B, a, b)], "")


def test_shorted_dummy_belongs_to_no_group(cases):
    code, out, _ = run(cases["four_nmos_dummy"])
    assert code == 0 and len(out) == 3
    assert out[-1].endswith(f"2 groups coincide at {xy(PITCH / 2, PITCH / 2)}")


@pytest.mark.parametrize("cell, at_a, at_b", [("a_left", (0, 0), (PITCH, 0)),
                                              ("a_right", (PITCH, 0), (0, 0))])
def test_unequal_groups_in_both_orders(cases, cell, at_a, at_b):
    # first group by name is the reference on either side
    a, b = xy(*at_a), xy(*at_b)
    assert run(cases[cell]) == (1, [group(cell, GROUP_A, 1, a), group(cell, GROUP_B, 1, b),
                                    apart(cell, GROUP_A, GROUP_B, a, b)], "")


def test_only_the_group_apart_is_named(cases):
    centre, offset = xy(PITCH / 2, PITCH / 2), xy(2 * PITCH, 0)
    assert run(cases["three_groups"]) == (1, [
        group("three_groups", GROUP_A, 2, centre), group("three_groups", GROUP_B, 2, centre),
        group("three_groups", "DC,GC,S", 1, offset),
        apart("three_groups", GROUP_A, "DC,GC,S", centre, offset)], "")


def test_devices_weigh_by_gate_area(cases):
    code, out, _ = run(cases["area_weighted"])
    assert (code, out[-1]) == (0, coincide("area_weighted", 2, xy(3 * PITCH / 4, 0)))


def test_net_with_two_texts_is_named_by_both(cases):
    assert run(cases["two_texts"])[1][0] == group("two_texts", "DA,GA,S+X", 1, xy(0, 0))


# MIM units ----------------------------------------------------------------------------------------
def test_mim_units_coincide_and_fail_when_moved(cases, grid):
    centre = xy(MIM_PITCH / 2, MIM_PITCH / 2)
    for cell in ("four_mim", "four_mim_dummy"):
        assert run(cases[cell]) == (0, [group(cell, "B0,TOP", 2, centre), group(cell, "B1,TOP", 2, centre),
                                        coincide(cell, 2, centre)], "")
    moved = xy(MIM_PITCH / 2 + grid / 2, MIM_PITCH / 2)
    cell = "four_mim_moved"
    assert run(cases[cell]) == (1, [group(cell, "B0,TOP", 2, moved), group(cell, "B1,TOP", 2, centre),
                                    apart(cell, "B0,TOP", "B1,TOP", moved, centre)], "")


# Catalog cells ------------------------------------------------------------------------------------
# Expected centroids of the switch pairs come from gdstk's gate centres, not from the check's KLayout.
def test_catalog_switch_pairs_coincide(cases):
    expected = []
    for cell in PAIRS:
        gates = centroid_cases.gate_centres(cases[cell])

        # equal fingers, so the mean of all gate centres
        centre = xy(sum(x for x, _ in gates) / len(gates), sum(y for _, y in gates) / len(gates))
        # The inner dummies are tied to COM alone, so the check leaves them out.
        count = centroid_cases.catalog.cells()[cell][1].fingers
        expected += [group(cell, "B,COM", 2, centre), group(cell, "COM,G1,OUT1", count, centre),
                     group(cell, "COM,G2,OUT2", count, centre), coincide(cell, 3, centre)]
    assert run("--expect", 3, *(cases[cell] for cell in PAIRS)) == (0, expected, "")


def test_switch_pair_with_one_finger_moved_fails(cases, grid):
    code, out, _ = run(cases["pair_finger_moved"])
    typical = [line for line in run(cases["switch_pair_typ"])[1] if "coincide at" in line][0]
    x, y = (float(value) for value in typical.split(" at (")[1].rstrip(")").split(", "))
    fingers = centroid_cases.catalog.cells()["switch_pair_typ"][1].fingers
    a, b = xy(x + grid / fingers, y), xy(x, y)
    assert code == 1 and out[-1] == apart("pair_finger_moved", "B,COM", "COM,G1,OUT1", b, a)


def test_an_array_that_lost_a_bit_fails_on_the_catalogs_count(tmp_path):
    # Bit 0 of the VGA array is its one MIM at the centre. Without it, B1 and B2 still coincide,
    # and only the count of three from the catalog fails the cell.
    import gdstk
    from buswell import catalog
    from buswell.tech import load

    paths = catalog.build("cap_array_vga").write(tmp_path, tmp_path)
    library = gdstk.read_gds(str(paths["gds"]))
    (top,) = library.top_level()
    mim = load().layer("MIM")
    (x0, y0), (x1, y1) = top.bounding_box()
    centre = ((x0 + x1) / 2, (y0 + y1) / 2)
    bit0 = [polygon for polygon in top.polygons
            if (polygon.layer, polygon.datatype) == mim and polygon.contain(centre)]
    assert len(bit0) == 1 and catalog.groups("cap_array_vga") == 3
    top.remove(*bit0)
    lost = tmp_path / "lost.gds"
    library.write_gds(str(lost))

    code, out, _ = run("--expect", catalog.groups("cap_array_vga"), lost)
    assert code == 1 and out[-1] == f"{PREFIX}cap_array_vga: 2 groups found, 3 expected", out

    # a fixed count of two would pass it
    code, _, _ = run("--expect", 2, lost)
    assert code == 0


# Expected group count -----------------------------------------------------------------------------
def test_a_group_missing_from_the_layout(cases):
    cell, centre = "four_nmos_without_b", xy(PITCH / 2, PITCH / 2)
    assert run(cases[cell]) == (0, [group(cell, GROUP_A, 2, centre),
                                    f"{PREFIX}{cell}: no two groups to compare"], "")
    assert run("--expect", 2, cases[cell]) == (1, [group(cell, GROUP_A, 2, centre),
                                                   f"{PREFIX}{cell}: 1 groups found, 2 expected"], "")


def test_expect_at_and_just_past_the_count(cases):
    assert run("--expect=2", cases["four_nmos"])[0] == 0
    code, out, _ = run("--expect", 3, cases["four_nmos"])
    assert code == 1 and out[-1] == f"{PREFIX}four_nmos: 2 groups found, 3 expected"
    assert not any("coincide at" in line for line in out)


@pytest.mark.parametrize("first", ["four_nmos", "four_mim"])
def test_each_expect_applies_to_the_files_after_it(cases, first):
    # only the file under --expect 3 fails, with its own count
    other = "four_mim" if first == "four_nmos" else "four_nmos"
    code, out, _ = run("--expect", 3, cases[first], "--expect", 2, cases[other])
    assert code == 1
    assert [line for line in out if "expected" in line] == [f"{PREFIX}{first}: 2 groups found, 3 expected"]
    assert f"{PREFIX}{other}: 2 groups coincide at" in "\n".join(out)


# Printed decimals ---------------------------------------------------------------------------------
def test_digits_grow_until_unequal_centroids_print_apart():
    from buswell.checks.centroid import _digits, _fixed

    third = Fraction(1, 3)
    assert _digits([(third, 0), (third, 0)]) == 6
    assert _digits([(third, 0), (third + Fraction(1, 10 ** 8), 0)]) == 8
    assert _digits([(0, third + Fraction(1, 10 ** 8)), (0, third)]) == 8
    assert (_fixed(Fraction(-1, 400), 6), _fixed(third, 6)) == ("-0.002500", "0.333333")


# Errors and several files -------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["gate_without_sd", "mim_without_plate"])
def test_undecided_input_is_an_error(cases, name):
    code, out, err = run(cases[name])
    assert code == 2 and checkrun.no_verdict("centroid", out, err)


def test_missing_file_no_argument_and_bad_options_are_errors(tmp_path, cases):
    for args in ([tmp_path / "absent.gds"], [], ["--expect"], ["--expect", "0", cases["four_nmos"]],
                 ["--expect=two", cases["four_nmos"]], ["--groups", "A,B", cases["four_nmos"]]):
        code, out, err = run(*args)
        assert code == 2 and checkrun.no_verdict("centroid", out, err), args


@pytest.mark.parametrize("order", [("four_nmos", "four_nmos_moved"), ("four_nmos_moved", "four_nmos")])
def test_worst_of_pass_and_fail_is_fail(cases, order):
    code, out, _ = run(*(cases[name] for name in order))
    assert code == 1 and len(out) == 6
    assert [line.split(": ")[1] for line in out] == [order[0]] * 3 + [order[1]] * 3


@pytest.mark.parametrize("order", [("garbled", "four_nmos_moved"), ("four_nmos_moved", "garbled")])
def test_worst_of_error_and_fail_is_error(cases, order):
    code, out, err = run(*(cases[name] for name in order))
    assert code == 2 and err.startswith("centroid-check: error:")
    assert len(out) == 3 and all(line.startswith(f"{PREFIX}four_nmos_moved: ") for line in out)


# Started as a file --------------------------------------------------------------------------------
def test_runs_as_a_file(cases):
    code, out = checkrun.run_as_file("centroid", cases["four_nmos"])
    assert (code, out.splitlines()[-1]) == (0, coincide("four_nmos", 2, xy(PITCH / 2, PITCH / 2)))
