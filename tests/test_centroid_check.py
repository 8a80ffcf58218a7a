"""The centroid check (buswell/checks/centroid.py) on cells drawn by tests/cases/centroid_cases.py.
Expected centroids of the hand-placed cases come from their placement (PITCH, the grid step);
those of the catalog's switch pairs from gdstk's gate centres, apart from the check's klayout."""
from __future__ import annotations

import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))
from cases import centroid_cases as cc  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
P = "centroid-check: "


def run(*args, env=None, cwd=ROOT):
    r = subprocess.run([sys.executable, "-m", "buswell.checks.centroid", *map(str, args)],
                       cwd=cwd, env=env, capture_output=True, text=True, timeout=60)
    return r.returncode, r.stdout.splitlines(), r.stderr


def no_verdict(out, err):
    """An error run: nothing on stdout, and the error on stderr."""
    return out == [] and err.startswith("centroid-check: error:")


def xy(x, y):
    return f"({x:.6f}, {y:.6f})"


def group(cell, name, n, at):
    return f"{P}{cell}: group {name} ({n} devices) at {at}"


def apart(cell, a, b, at_a, at_b):
    return f"{P}{cell}: groups {a} and {b} do not coincide: {at_a} vs {at_b} um"


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    return cc.write_all(tmp_path_factory.mktemp("centroid_cases"))


@pytest.fixture(scope="session")
def grid():
    from buswell.tech import load

    return load().grid


def test_four_devices_on_two_diagonals_coincide(cases):
    c = xy(cc.PITCH / 2, cc.PITCH / 2)
    assert run(cases["four_nmos"]) == (0, [group("four_nmos", cc.GROUP_A, 2, c), group("four_nmos", cc.GROUP_B, 2, c),
                                           f"{P}four_nmos: 2 groups coincide at {c}"], "")


def test_one_device_moved_by_one_grid_step_fails(cases, grid):
    # one of A's two devices moved right by one grid step moves A's centroid by half of it
    a, b = xy(cc.PITCH / 2 + grid / 2, cc.PITCH / 2), xy(cc.PITCH / 2, cc.PITCH / 2)
    cell = "four_nmos_moved"
    assert run(cases[cell]) == (1, [group(cell, cc.GROUP_A, 2, a), group(cell, cc.GROUP_B, 2, b),
                                    apart(cell, cc.GROUP_A, cc.GROUP_B, a, b)], "")


def test_shorted_dummy_belongs_to_no_group(cases):
    code, out, _ = run(cases["four_nmos_dummy"])
    assert code == 0 and len(out) == 3 and out[-1].endswith(f"2 groups coincide at {xy(cc.PITCH / 2, cc.PITCH / 2)}")


@pytest.mark.parametrize("cell, at_a, at_b", [("a_left", (0, 0), (cc.PITCH, 0)), ("a_right", (cc.PITCH, 0), (0, 0))])
def test_unequal_groups_in_both_orders(cases, cell, at_a, at_b):
    # the first group by name is the reference, whichever side it lies on
    a, b = xy(*at_a), xy(*at_b)
    assert run(cases[cell]) == (1, [group(cell, cc.GROUP_A, 1, a), group(cell, cc.GROUP_B, 1, b),
                                    apart(cell, cc.GROUP_A, cc.GROUP_B, a, b)], "")


def test_only_the_group_apart_is_named(cases):
    c, off = xy(cc.PITCH / 2, cc.PITCH / 2), xy(2 * cc.PITCH, 0)
    assert run(cases["three_groups"]) == (1, [
        group("three_groups", cc.GROUP_A, 2, c), group("three_groups", cc.GROUP_B, 2, c),
        group("three_groups", "DC,GC,S", 1, off), apart("three_groups", cc.GROUP_A, "DC,GC,S", c, off)], "")


def test_devices_weigh_by_gate_area(cases):
    code, out, _ = run(cases["area_weighted"])
    assert (code, out[-1]) == (0, f"{P}area_weighted: 2 groups coincide at {xy(3 * cc.PITCH / 4, 0)}")


def test_a_group_missing_from_the_layout(cases):
    cell, c = "four_nmos_without_b", xy(cc.PITCH / 2, cc.PITCH / 2)
    assert run(cases[cell]) == (0, [group(cell, cc.GROUP_A, 2, c), f"{P}{cell}: no two groups to compare"], "")
    assert run("--expect", 2, cases[cell]) == (1, [group(cell, cc.GROUP_A, 2, c),
                                                   f"{P}{cell}: 1 groups found, 2 expected"], "")


def test_expect_at_and_just_past_the_count(cases):
    assert run("--expect=2", cases["four_nmos"])[0] == 0
    code, out, _ = run("--expect", 3, cases["four_nmos"])
    assert code == 1 and out[-1] == f"{P}four_nmos: 2 groups found, 3 expected"
    assert not any("coincide at" in line for line in out)


def test_net_with_two_texts_is_named_by_both(cases):
    assert run(cases["two_texts"])[1][0] == group("two_texts", "DA,GA,S+X", 1, xy(0, 0))


def test_mim_units_coincide_and_fail_when_moved(cases, grid):
    c = xy(cc.MIM_PITCH / 2, cc.MIM_PITCH / 2)
    for cell in ("four_mim", "four_mim_dummy"):
        assert run(cases[cell]) == (0, [group(cell, "B0,TOP", 2, c), group(cell, "B1,TOP", 2, c),
                                        f"{P}{cell}: 2 groups coincide at {c}"], "")
    moved = xy(cc.MIM_PITCH / 2 + grid / 2, cc.MIM_PITCH / 2)
    cell = "four_mim_moved"
    assert run(cases[cell]) == (1, [group(cell, "B0,TOP", 2, moved), group(cell, "B1,TOP", 2, c),
                                    apart(cell, "B0,TOP", "B1,TOP", moved, c)], "")


def test_catalog_switch_pairs_coincide(cases):
    out_expected = []
    for cell in cc.PAIRS:
        gates = cc.gate_centres(cases[cell])
        # equal fingers: the centroid of both switches is the mean of all gate centres
        c = xy(sum(x for x, _ in gates) / len(gates), sum(y for _, y in gates) / len(gates))
        n = len(gates) // 2
        out_expected += [group(cell, "COM,G1,OUT1", n, c), group(cell, "COM,G2,OUT2", n, c),
                         f"{P}{cell}: 2 groups coincide at {c}"]
    assert run("--expect", 2, *(cases[c] for c in cc.PAIRS)) == (0, out_expected, "")


def test_switch_pair_with_one_finger_moved_fails(cases, grid):
    code, out, _ = run(cases["pair_finger_moved"])
    typ = [line for line in run(cases["switch_pair_typ"])[1] if "coincide at" in line][0]
    x, y = (float(v) for v in typ.split(" at (")[1].rstrip(")").split(", "))
    fingers = cc.catalog.cells()["switch_pair_typ"][1].fingers
    a, b = xy(x + grid / fingers, y), xy(x, y)
    assert code == 1 and out[-1] == apart("pair_finger_moved", "COM,G1,OUT1", "COM,G2,OUT2", a, b)


def test_digits_grow_until_unequal_centroids_print_apart():
    from buswell.checks.centroid import _digits, _fixed

    third = Fraction(1, 3)
    assert _digits([(third, 0), (third, 0)]) == 6
    assert _digits([(third, 0), (third + Fraction(1, 10 ** 8), 0)]) == 8
    assert _digits([(0, third + Fraction(1, 10 ** 8)), (0, third)]) == 8
    assert (_fixed(Fraction(-1, 400), 6), _fixed(third, 6)) == ("-0.002500", "0.333333")


# Unreadable GDS, a missing file, no kit, no klayout and a crash: tests/test_check_errors.py.
@pytest.mark.parametrize("name", ["gate_without_sd", "mim_without_plate"])
def test_undecided_input_is_an_error(cases, name):
    code, out, err = run(cases[name])
    assert code == 2 and no_verdict(out, err)


def test_missing_file_no_argument_and_bad_options_are_errors(tmp_path, cases):
    for args in ([tmp_path / "absent.gds"], [], ["--expect"], ["--expect", "0", cases["four_nmos"]],
                 ["--expect=two", cases["four_nmos"]], ["--groups", "A,B", cases["four_nmos"]]):
        code, out, err = run(*args)
        assert code == 2 and no_verdict(out, err), args


@pytest.mark.parametrize("order", [("four_nmos", "four_nmos_moved"), ("four_nmos_moved", "four_nmos")])
def test_worst_of_pass_and_fail_is_fail(cases, order):
    code, out, _ = run(*(cases[n] for n in order))
    assert code == 1 and len(out) == 6
    assert [line.split(": ")[1] for line in out] == [order[0]] * 3 + [order[1]] * 3


@pytest.mark.parametrize("order", [("garbled", "four_nmos_moved"), ("four_nmos_moved", "garbled")])
def test_worst_of_error_and_fail_is_error(cases, order):
    code, out, err = run(*(cases[n] for n in order))
    assert code == 2 and err.startswith("centroid-check: error:")
    assert len(out) == 3 and all(line.startswith(f"{P}four_nmos_moved: ") for line in out)


def test_runs_as_a_file(cases):
    r = subprocess.run([sys.executable, str(ROOT / "buswell" / "checks" / "centroid.py"), str(cases["four_nmos"])],
                       cwd=cases["four_nmos"].parent, capture_output=True, text=True, timeout=60)
    assert (r.returncode, r.stdout.splitlines()[-1]) == (0, f"{P}four_nmos: 2 groups coincide at "
                                                            f"{xy(cc.PITCH / 2, cc.PITCH / 2)}")


@pytest.mark.parametrize("first", ["four_nmos", "four_mim"])
def test_each_expect_applies_to_the_files_after_it(cases, first):
    """--expect 3 before one file and --expect 2 before the other, in both orders: only the file
    under 3 fails, with its own count."""
    other = "four_mim" if first == "four_nmos" else "four_nmos"
    code, out, _ = run("--expect", 3, cases[first], "--expect", 2, cases[other])
    assert code == 1
    assert [line for line in out if "expected" in line] == [f"{P}{first}: 2 groups found, 3 expected"]
    assert f"{P}{other}: 2 groups coincide at" in "\n".join(out)


def test_an_array_that_lost_a_bit_fails_on_the_catalogs_count(tmp_path):
    """The VGA's array with bit 0's one MIM (at the array's centre) taken out keeps two coincident
    groups, B1 and B2; the count the catalog gives (its three bottom nets) still fails it."""
    import gdstk
    from buswell import catalog
    from buswell.tech import load

    paths = catalog.build("cap_array_vga").write(tmp_path, tmp_path)
    lib = gdstk.read_gds(str(paths["gds"]))
    (top,) = lib.top_level()
    mim = load().layer("MIM")
    (x0, y0), (x1, y1) = top.bounding_box()
    centre = ((x0 + x1) / 2, (y0 + y1) / 2)
    bit0 = [q for q in top.polygons if (q.layer, q.datatype) == mim and q.contain(centre)]
    assert len(bit0) == 1 and catalog.groups("cap_array_vga") == 3
    top.remove(*bit0)
    lost = tmp_path / "lost.gds"
    lib.write_gds(str(lost))
    code, out, _ = run("--expect", catalog.groups("cap_array_vga"), lost)
    assert code == 1 and out[-1] == f"{P}cap_array_vga: 2 groups found, 3 expected", out
    code, _, _ = run("--expect", 2, lost)
    assert code == 0  # the fixed count of two would have missed it
