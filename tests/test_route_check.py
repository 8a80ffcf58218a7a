# ==================================================================================================
# test_route_check.py
# Drawn lane lengths of LO routes, on small cases and every built route
# ==================================================================================================
from __future__ import annotations

import pytest

import checkrun
from buswell import catalog
from buswell.checks.route import lane_size
from buswell.primitives import LoRoute, lo_route
from cases import route_cases
from cases.route_cases import LENGTH, WIDTH

PREFIX = "route-check: "
ROUTES = [name for name in catalog.cells() if name.startswith("lo_route_")]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return route_cases.write_all(tmp_path_factory.mktemp("route_cases"))


@pytest.fixture(scope="module")
def grid():
    from buswell.tech import load

    return load().grid


def um(value: float) -> str:
    return f"{value:.3f} um"


def equal_line(cell, lo, lob, width):
    return f"{PREFIX}{cell}: LO {um(lo)} and LOB {um(lob)}, {um(width)} wide, equal within one grid step"


def differ_line(cell, lo, lob, grid):
    return (f"{PREFIX}{cell}: LO {um(lo)} and LOB {um(lob)} differ by {um(abs(lo - lob))}, "
            f"more than one grid step of {um(grid)}")


# Lane shape ---------------------------------------------------------------------------------------
def test_lane_size_of_a_straight_lane_an_l_and_a_hairpin():
    # in database units: 300 wide, 20000 long
    assert lane_size(300 * 20000, 2 * 20000 + 2 * 300) == (20000, 300)
    # an L of 5000 and 3000 along its centre, flush ends
    assert lane_size(300 * 8000, 2 * 8000 + 2 * 300) == (8000, 300)


def test_lane_size_refuses_shapes_of_no_one_width():
    # a 1000 square with a 300 x 2000 stub
    area = 1000 * 1000 + 300 * 2000
    assert lane_size(area, 4 * 1000 + 2 * 2000) is None
    assert lane_size(0, 100) is None
    assert lane_size(100, 4) is None


# Lengths ------------------------------------------------------------------------------------------
def test_equal_lanes_pass(cases):
    assert checkrun.run("route", cases["equal"]) == (0, [equal_line("equal", LENGTH, LENGTH, WIDTH)], "")


@pytest.mark.parametrize("longer", ["lo", "lob"])
def test_one_grid_step_longer_passes(cases, grid, longer):
    name = f"{longer}_one_step_long"
    lo, lob = (LENGTH + grid, LENGTH) if longer == "lo" else (LENGTH, LENGTH + grid)
    assert checkrun.run("route", cases[name]) == (0, [equal_line(name, lo, lob, WIDTH)], "")


@pytest.mark.parametrize("longer", ["lo", "lob"])
def test_two_grid_steps_longer_fails(cases, grid, longer):
    name = f"{longer}_two_steps_long"
    lo, lob = (LENGTH + 2 * grid, LENGTH) if longer == "lo" else (LENGTH, LENGTH + 2 * grid)
    assert checkrun.run("route", cases[name]) == (1, [differ_line(name, lo, lob, grid)], "")


@pytest.mark.parametrize("wider", ["lo", "lob"])
def test_unequal_widths_fail(cases, grid, wider):
    name = f"{wider}_wider"
    lo, lob = (WIDTH + 2 * grid, WIDTH) if wider == "lo" else (WIDTH, WIDTH + 2 * grid)
    assert checkrun.run("route", cases[name]) == (1, [f"{PREFIX}{name}: LO is {um(lo)} wide and LOB {um(lob)}"], "")


def test_a_lane_is_followed_through_vias_to_the_metal_above(cases, grid):
    assert checkrun.run("route", cases["bridged"]) == (0, [equal_line("bridged", LENGTH, LENGTH, WIDTH)], "")
    assert checkrun.run("route", cases["bridged_two_steps"]) == (
        1, [differ_line("bridged_two_steps", LENGTH + 2 * grid, LENGTH, grid)], "")


def test_a_branch_of_the_lane_width_counts_as_length(cases, grid):
    # 2 um from the lane's centre line, of which the lane's own half width was already counted
    assert checkrun.run("route", cases["branch"]) == (
        1, [differ_line("branch", LENGTH + 2.0 - WIDTH / 2, LENGTH, grid)], "")


# Inputs it cannot decide --------------------------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("no_lob_label", "0 LOB labels"),
    ("two_lo_labels", "2 LO labels"),
    ("floating_label", "lies on no Metal2"),
    ("stub", "LO is not one lane of one width"),
    ("garbled", "not a GDSII stream"),
])
def test_undecidable_input_is_an_error(cases, name, message):
    code, out, err = checkrun.run("route", cases[name])
    assert code == 2 and out == [] and message in err, err


def test_a_missing_file_is_an_error(tmp_path):
    code, out, err = checkrun.run("route", tmp_path / "lo_route_min.gds")
    assert code == 2 and out == [] and "no such file" in err


# Built routes -------------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ROUTES)
def test_every_built_route_passes_at_its_drawn_length(tmp_path, name):
    cell = catalog.build(name)
    path = cell.write(tmp_path, tmp_path)["gds"]
    lanes = cell.extra["lanes"]
    assert checkrun.run("route", path) == (0, [equal_line(name, lanes["LO"], lanes["LOB"], cell.extra["width"])], "")


@pytest.mark.parametrize("metal", [2, 3, 4])
@pytest.mark.parametrize("width, spacing", [(0.29, 0.21), (0.5, 0.24), (2.0, 2.5)])
def test_hairpins_between_the_ends_pass(tmp_path, metal, width, spacing):
    params = LoRoute(length=300.0, width=width, metal=metal, spacing=spacing, bends=2, shield=True)
    cell = lo_route(params, name=f"hairpin_{metal}")
    path = cell.write(tmp_path, tmp_path)["gds"]
    code, out, _ = checkrun.run("route", path)
    assert code == 0 and out == [equal_line(f"hairpin_{metal}", 300.0, 300.0, width)]
