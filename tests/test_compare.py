# ==================================================================================================
# test_compare.py
# The model comparison on known values files
# ==================================================================================================
from __future__ import annotations

import io
import math
from contextlib import redirect_stderr, redirect_stdout

import pytest

from buswell.sizing import compare, twopath
from buswell.sizing.twopath import SizingError

HEADER = "row,where,value,unit,netlist\n"
GOOD   = HEADER + "gain,tt,8.70,dB,schematic\ngain,ff_hot,8.41,dB,schematic\noverlap,tt,0,ps,schematic\n"


def values_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def run(argv):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = compare.main(argv)
    return code, out.getvalue(), err.getvalue()


# Limits -------------------------------------------------------------------------------------------
@pytest.mark.parametrize("offset, inside", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_gain_difference_at_the_limit(offset, inside):
    assert compare.within(7.85, 7.85 + offset) is inside


@pytest.mark.parametrize("model, measured", [(7.0, 8.2), (8.2, 7.0)], ids=["model_low", "model_high"])
def test_difference_outside_in_both_orders(model, measured):
    assert not compare.within(model, measured)


def test_model_gain_is_eq4_with_the_shunts():
    # Units of 1 pF, 6 to VSS and 6 between: C_IF = 18 pF.
    found = compare.model_gain(300, 40, 1e-12, 70e3, 6, 6, 0.0)
    expected = twopath.output_gain(0.5e6, 300, 40, 18e-12, 70e3)
    assert found == pytest.approx(20 * math.log10(expected), abs=1e-9)
    assert compare.model_gain(300, 40, 1e-12, 70e3, 6, 6, 20e-12) < found


def test_bench_source_is_the_decks():
    assert compare.bench_source() == 300


# Values file --------------------------------------------------------------------------------------
def test_values_read_back(tmp_path):
    values = compare.read_values(values_file(tmp_path, GOOD))
    assert compare.figure(values, "gain", "dB").value == 8.70
    assert compare.figure(values, "gain", "dB", "ff_hot").value == 8.41


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\n",
    HEADER + "gain,tt,8.7x,dB,schematic\n",
    HEADER + "gain,tt,nan,dB,schematic\n",
    HEADER + "gain,tt,8.7,dB\n",
    HEADER + "gain,tt,8.7,dB,drawn\n",
    HEADER + "gain,tt,8.7,dB,schematic\ngain,tt,8.6,dB,schematic\n",
], ids=["empty", "header", "number", "nan", "short", "netlist", "twice"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(SizingError):
        compare.read_values(values_file(tmp_path, text))


def test_missing_values_file_fails(tmp_path):
    code, out, err = run(["--values", str(tmp_path / "none.csv"), "--run", str(tmp_path / "run")])
    assert code == 1 and "PASS" not in out and err.startswith("compare: FAIL")


@pytest.mark.parametrize("text", [
    HEADER + "gain,ff_hot,8.41,dB,schematic\noverlap,tt,0,ps,schematic\n",
    HEADER + "gain,tt,8.70,dB,schematic\n",
    HEADER + "gain,tt,8.70,uA,schematic\noverlap,tt,0,ps,schematic\n",
    HEADER + "gain,tt,8.70,dB,schematic\noverlap,tt,-3,ps,schematic\n",
], ids=["no_gain_at_tt", "no_overlap", "wrong_unit", "negative_overlap"])
def test_missing_figure_fails(tmp_path, text):
    code, out, err = run(["--values", str(values_file(tmp_path, text)), "--run", str(tmp_path / "run")])
    assert code == 1 and "PASS" not in out and err.startswith("compare: FAIL")


# The kit's figures at tt --------------------------------------------------------------------------
@pytest.fixture(scope="module")
def kit_gain(tmp_path_factory):
    return compare.kit_model_gain(0.0, tmp_path_factory.mktemp("kit"))


def test_kit_model_gain_near_eight_over_pi(kit_gain):
    # 8/pi is 8.12 dB, less the roll-off at 500 kHz and the bias resistors.
    assert 7.5 < kit_gain < 8.12


@pytest.mark.parametrize("offset, code", [(0.5, 0), (1.5, 1), (-1.5, 1)])
def test_command_judges_the_gain(tmp_path, kit_gain, offset, code):
    text = HEADER + f"gain,tt,{kit_gain + offset:.4f},dB,schematic\noverlap,tt,0,ps,schematic\n"
    found, out, err = run(["--values", str(values_file(tmp_path, text)), "--run", str(tmp_path / "run")])
    assert found == code, out + err
    assert ("compare: PASS" in out) is (code == 0)
