# ==================================================================================================
# test_mim_check.py
# Drawn MIM rectangles against the schematic's cap_cmim, on small cases and every built cell
# ==================================================================================================
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import tomllib

import pytest

import checkrun
from cases import mim_cases
from cases.mim_cases import PITCH, L, W
from checkrun import ROOT

PREFIX = "mim-check: "
FAULT  = "cap_array_units_shrunk"


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    return mim_cases.write_all(tmp_path_factory.mktemp("mim_cases"))


@pytest.fixture(scope="session")
def grid():
    from buswell.tech import load

    return load().grid


def check(cases, name):
    """The check on one case, with the schematics beside the cases."""
    return checkrun.run("mim", "--views", cases[name].parent, cases[name])


def passes(cell, count):
    return (f"{PREFIX}{cell}: {count} MIM rectangles equal the schematic's {count} cap_cmim in w and l, "
            f"and every Vmim lies inside MIM")


def size_line(cell, w, l, places, names):
    text = f"{PREFIX}{cell}: MIM of w x l = {w} x {l} um: {len(places)} drawn"
    if places:
        text += " at " + " ".join(places)
    text += f", {len(names)} cap_cmim in the schematic"
    return text + (f" ({' '.join(names)})" if names else "")


def um(value: float, digits: int = 3) -> str:
    return f"{value:.{digits}f}"


# Sizes --------------------------------------------------------------------------------------------
def test_an_exact_unit_passes(cases):
    assert check(cases, "exact") == (0, [passes("exact", 1)], "")


def test_units_of_both_orientations_pass(cases):
    assert check(cases, "several_units") == (0, [passes("several_units", 3)], "")


def test_one_grid_step_short_in_x_fails(cases, grid):
    assert check(cases, "short_x") == (1, [
        size_line("short_x", um(W - grid), um(L), [f"({um((W - grid) / 2, 4)}, {um(L / 2)})"], []),
        size_line("short_x", um(W), um(L), [], ["XC0"])], "")


def test_one_grid_step_short_in_y_fails(cases, grid):
    assert check(cases, "short_y") == (1, [
        size_line("short_y", um(W), um(L - grid), [f"({um(W / 2)}, {um((L - grid) / 2, 4)})"], []),
        size_line("short_y", um(W), um(L), [], ["XC0"])], "")


def test_w_and_l_swapped_in_the_schematic_fails(cases):
    # a 4 x 6 unit given as w=6u l=4u
    assert check(cases, "swapped") == (1, [
        size_line("swapped", um(W), um(L), [f"({um(W / 2)}, {um(L / 2)})"], []),
        size_line("swapped", um(L), um(W), [], ["XC0"])], "")


def test_an_extra_drawn_unit_fails(cases):
    places = [f"({um(W / 2)}, {um(L / 2)})", f"({um(PITCH + W / 2)}, {um(L / 2)})"]
    assert check(cases, "extra_unit") == (1, [size_line("extra_unit", um(W), um(L), places, ["XC0"])], "")


def test_a_missing_drawn_unit_fails(cases):
    places = [f"({um(W / 2)}, {um(L / 2)})"]
    assert check(cases, "missing_unit") == (1, [size_line("missing_unit", um(W), um(L), places,
                                                          ["XC0", "XC1"])], "")


@pytest.mark.parametrize("name, small_at, large_at, small_name, large_name",
                         [("unequal_a", 0, PITCH, "XC0", "XC1"), ("unequal_b", PITCH, 0, "XC1", "XC0")])
def test_two_unequal_mismatching_units_are_both_reported(cases, name, small_at, large_at, small_name,
                                                         large_name):
    # 4 x 4 and 4 x 6 drawn, 5 x 5 and 5 x 7 in the schematic, in either order
    assert check(cases, name) == (1, [
        size_line(name, um(W), um(W), [f"({um(small_at + W / 2)}, {um(W / 2)})"], []),
        size_line(name, um(W), um(L), [f"({um(large_at + W / 2)}, {um(L / 2)})"], []),
        size_line(name, um(5), um(5), [], [small_name]),
        size_line(name, um(5), um(7), [], [large_name])], "")


# Shapes -------------------------------------------------------------------------------------------
def test_a_vmim_one_grid_step_outside_its_mim_fails(cases, grid):
    from buswell.tech import load

    centre = W + grid - load().rule("TV1_a") / 2
    assert check(cases, "vmim_outside") == (1, [
        f"{PREFIX}vmim_outside: Vmim at ({um(centre)}, {um(L / 2)}) is not inside MIM"], "")


def test_a_vmim_flush_with_its_mim_edge_passes(cases):
    assert check(cases, "vmim_inside") == (0, [passes("vmim_inside", 1)], "")


def test_a_mim_that_is_not_a_rectangle_fails(cases):
    # The L-shaped MIM is no unit, so the schematic's cap_cmim is left over.
    assert check(cases, "not_rectangle") == (1, [
        f"{PREFIX}not_rectangle: MIM at (3.000, 3.000) is not a rectangle",
        size_line("not_rectangle", um(W), um(L), [], ["XC0"])], "")


# Cells with and without capacitors ----------------------------------------------------------------
def test_a_cell_with_neither_mim_nor_cap_cmim_passes(cases):
    assert check(cases, "neither") == (0, [f"{PREFIX}neither: no MIM and no cap_cmim, nothing to compare"], "")


def test_mim_without_cap_cmim_and_cap_cmim_without_mim_fail(cases):
    assert check(cases, "mim_without_cap") == (1, [
        size_line("mim_without_cap", um(W), um(L), [f"({um(W / 2)}, {um(L / 2)})"], [])], "")
    assert check(cases, "cap_without_mim") == (1, [size_line("cap_without_mim", um(W), um(L), [], ["XC0"])], "")


# Errors -------------------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["garbled", "no_schematic", "garbled_w", "empty_l", "unknown_suffix", "no_w",
                                  "other_param", "not_positive", "not_an_instance", "no_subckt"])
def test_undecided_input_is_an_error(cases, name):
    code, out, err = check(cases, name)
    assert code == 2 and checkrun.no_verdict("mim", out, err), (out, err)


def test_missing_gds_no_argument_and_bad_options_are_errors(tmp_path, cases):
    for args in ([tmp_path / "absent.gds"], [], ["--views"], ["--views=", cases["exact"]],
                 ["--expect", "2", cases["exact"]], ["--views", tmp_path]):
        code, out, err = checkrun.run("mim", *args)
        assert code == 2 and checkrun.no_verdict("mim", out, err), args


def test_the_default_views_folder_is_views_in_the_working_folder(tmp_path, cases):
    # The repository's views/ holds no schematic of the case, and tmp_path/views holds one.
    code, out, err = checkrun.run("mim", cases["exact"])
    assert code == 2 and checkrun.no_verdict("mim", out, err) and "views/exact.spice" in err
    (tmp_path / "views").mkdir()
    shutil.copy(cases["exact"].with_suffix(".spice"), tmp_path / "views")
    assert checkrun.run("mim", cases["exact"], cwd=tmp_path) == (0, [passes("exact", 1)], "")


@pytest.mark.parametrize("order", [("exact", "short_x"), ("short_x", "exact")])
def test_worst_of_pass_and_fail_is_fail(cases, order):
    code, out, _ = checkrun.run("mim", "--views", cases["exact"].parent, *(cases[name] for name in order))
    assert code == 1 and [line.split(": ")[1] for line in out] == [
        name for name in order for _ in range(1 if name == "exact" else 2)]


@pytest.mark.parametrize("order", [("garbled_w", "short_x"), ("short_x", "garbled_w")])
def test_worst_of_error_and_fail_is_error(cases, order):
    code, out, err = checkrun.run("mim", "--views", cases["exact"].parent, *(cases[name] for name in order))
    assert code == 2 and err.startswith("mim-check: error:")
    assert len(out) == 2 and all(line.startswith(f"{PREFIX}short_x: ") for line in out)


def test_runs_as_a_file(cases):
    # from the cases' folder, with its schematics given
    script = ROOT / "buswell" / "checks" / "mim.py"
    result = subprocess.run([sys.executable, str(script), "--views", ".", str(cases["exact"])],
                            cwd=cases["exact"].parent, capture_output=True, text=True, timeout=60)
    assert (result.returncode, result.stdout.splitlines()) == (0, [passes("exact", 1)])


# Lengths ------------------------------------------------------------------------------------------
def test_spice_lengths_are_read_exactly():
    from fractions import Fraction

    from buswell.checks.mim import _length, _um

    assert _length("4u", "w") == 4 and _length("4U", "w") == 4 and _length("3.995u", "w") == Fraction("3.995")
    assert _length("4e-6", "w") == 4 and _length("4000n", "w") == 4 and _length("0.004m", "w") == 4
    assert _length("4.005E-6", "w") == Fraction("4.005") and _length("1meg", "w") == 10 ** 12
    assert (_um(Fraction(4)), _um(Fraction("3.9975")), _um(Fraction("-0.5"))) == ("4.000", "3.9975", "-0.500")


# Built cells --------------------------------------------------------------------------------------
def test_every_built_cell_passes():
    from buswell import catalog

    folder = ROOT / "build" / "gds"
    paths = [folder / f"{name}.gds" for name in catalog.cells()]
    missing = [path.name for path in paths if not path.is_file()]
    assert not missing, f"run make views first; not built: {' '.join(missing)}"
    code, out, err = checkrun.run("mim", *paths)
    assert (code, err) == (0, ""), out
    assert [line.split(": ")[1] for line in out] == list(catalog.cells())
    for line in out:
        arrays = line.split(": ")[1].startswith("cap_array_")
        assert ("MIM rectangles equal" in line) == arrays and ("no MIM and no cap_cmim" in line) != arrays, line


# Planted fault ------------------------------------------------------------------------------------
def test_the_shrunk_units_fault_is_caught_and_keeps_the_centroid(tmp_path):
    """The patch applied to a copy of the package: make mim-check's line as the fault entry says
    it, a centroid that still passes and a schematic as committed."""
    patch = ROOT / "tests" / "cases" / "faults" / f"{FAULT}.patch"
    touched = re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)
    assert touched == ["buswell/primitives/cap_array.py"]

    # The catalog reads the block's sizes beside the package, so they are copied too.
    shutil.copytree(ROOT / "buswell", tmp_path / "buswell", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    cell = "cap_array_bank_min"
    subprocess.run([sys.executable, "-m", "buswell.build", "--gds", "gds", "--views", "views", cell],
                   cwd=tmp_path, check=True, capture_output=True)
    built = tmp_path / "gds" / f"{cell}.gds"

    # the copy's package was built, and its schematic is the committed one
    assert (tmp_path / "views" / f"{cell}.spice").read_text() == (ROOT / "views" / f"{cell}.spice").read_text()
    assert built.read_bytes() != (ROOT / "build" / "gds" / f"{cell}.gds").read_bytes()

    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    (fault,) = [entry for entry in config["fault"] if entry["name"] == FAULT]
    assert fault["command"] == "make mim-check"
    code, out, _ = checkrun.run("mim", built)
    assert code == 1 and fault["says"] in out, out

    # B0's centroid stays put
    from buswell import catalog

    code, out, _ = checkrun.run("centroid", "--expect", catalog.groups(cell), built)
    assert code == 0 and out[-1].startswith(f"centroid-check: {cell}: 2 groups coincide at"), out

