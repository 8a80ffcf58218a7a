# ==================================================================================================
# test_draw_speed.py
# Cut arrays drawn at once, and the drawing benchmark
# ==================================================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from buswell.geometry import Box, Drawer
from buswell.tech import load

BENCH = Path(__file__).resolve().parents[1] / "tools" / "bench_draw.py"
LINE  = re.compile(r"^(buswell|klayout) .* whole process +(\S+) s +drawing +(\S+) s +writing +(\S+) s$")


def shapes(cell: gdstk.Cell) -> list:
    """Layer, datatype and points of every polygon, in drawing order, bitwise."""
    return [(polygon.layer, polygon.datatype, polygon.points.tolist()) for polygon in cell.polygons]


def one_at_a_time(layer: str, centres: list, size: float) -> gdstk.Cell:
    draw = Drawer(load(), gdstk.Cell("one_at_a_time"))
    for x, y in centres:
        draw.rect(layer, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    return draw.cell


def at_once(layer: str, centres: list, size: float) -> gdstk.Cell:
    draw = Drawer(load(), gdstk.Cell("at_once"))
    draw.cuts(layer, centres, size)
    return draw.cell


# Cut arrays ---------------------------------------------------------------------------------------
ARRAY     = [(round(0.23 + i * 0.34, 6), round(-1.07 + j * 0.34, 6)) for i in range(7) for j in range(5)]
# a ring's lattice, unrounded as draw_ring gives it, and a few loose cuts
IRREGULAR = ([(0.305 + 0.16 / 2 + i * 0.36, 0.305 + 0.16 / 2) for i in range(9)]
             + [(0.305 + 0.16 / 2, 0.305 + 0.16 / 2 + j * 0.36) for j in range(1, 6)]
             + [(12.345, -3.1), (-0.08, 7.005), (12.345, 0.385)])
SINGLE    = [(1.005, 2.5)]


@pytest.mark.parametrize("layer, centres, size", [("Cont", ARRAY, 0.16), ("Via1", IRREGULAR, 0.19),
                                                  ("Cont", IRREGULAR, 0.16), ("Vmim", SINGLE, 0.42)])
def test_cuts_equal_rectangles_drawn_one_at_a_time(layer, centres, size):
    assert shapes(at_once(layer, centres, size)) == shapes(one_at_a_time(layer, centres, size))


def test_coordinates_shared_between_arrays_stay_exact():
    draw = Drawer(load(), gdstk.Cell("shared"))
    draw.cuts("Cont", ARRAY, 0.16)
    draw.cuts("Cont", ARRAY[3:9], 0.16)
    draw.cuts("Via1", ARRAY[:4], 0.19)
    expected = one_at_a_time("Cont", ARRAY + ARRAY[3:9], 0.16)
    expected.add(*one_at_a_time("Via1", ARRAY[:4], 0.19).polygons)
    assert shapes(draw.cell) == shapes(expected)


def test_no_centres_draw_nothing():
    assert at_once("Cont", [], 0.16).polygons == []


# Refused cuts -------------------------------------------------------------------------------------
@pytest.mark.parametrize("centres", [[(0.0025, 0.0)], ARRAY + [(1.0, 1.0025)]])
def test_off_grid_cut_raises(centres):
    with pytest.raises(ValueError, match=r"off the 0\.005 um grid"):
        at_once("Cont", centres, 0.16)


@pytest.mark.parametrize("size", [0.0, -0.16])
def test_empty_cut_raises(size):
    with pytest.raises(ValueError, match="empty Cont rectangle"):
        at_once("Cont", SINGLE, size)


def test_refused_cut_draws_nothing_and_raises_again():
    draw = Drawer(load(), gdstk.Cell("refused"))
    with pytest.raises(ValueError):
        draw.cuts("Cont", ARRAY + [(0.0025, 0.0)], 0.16)
    with pytest.raises(ValueError):
        draw.cuts("Cont", [(0.0025, 0.0)], 0.16)
    assert draw.cell.polygons == []


# Benchmark ----------------------------------------------------------------------------------------
def bench(tmp_path, *extra, env=None):
    return subprocess.run([sys.executable, str(BENCH), "--count", "4", "--out", str(tmp_path), *extra],
                          capture_output=True, text=True, env=env)


def test_bench_prints_both_lines_with_positive_times(tmp_path):
    run = bench(tmp_path)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [LINE.match(line).group(1) for line in lines] == ["buswell", "klayout"]
    for line in lines:
        assert all(float(value) > 0 for value in LINE.match(line).groups()[1:])
    assert (tmp_path / "switch_pairs.gds").is_file() and (tmp_path / "sg13_dev_nmos.gds").is_file()


def test_bench_without_klayout_fails(tmp_path):
    # every PATH entry that holds a klayout is dropped
    path = [entry for entry in os.environ["PATH"].split(os.pathsep)
            if entry and not (Path(entry) / "klayout").exists()]
    run = bench(tmp_path, env=dict(os.environ, PATH=os.pathsep.join(path)))
    assert run.returncode != 0
    assert "klayout is not on PATH" in run.stderr
    assert run.stdout == ""


def test_bench_with_unknown_kit_fails(tmp_path):
    run = bench(tmp_path, "--kit", "nokit")
    assert run.returncode != 0
    assert "nokit" in run.stderr
    assert run.stdout == ""


def test_drawing_side_refuses_unknown_kit(tmp_path):
    run = bench(tmp_path, "--draw", "--kit", "nokit")
    assert run.returncode != 0
    assert "kit 'nokit'" in run.stderr
    assert run.stdout == ""
