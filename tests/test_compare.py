# ==================================================================================================
# test_compare.py
# The model comparison on known values files
# ==================================================================================================
from __future__ import annotations

import io
import math
from contextlib import redirect_stderr, redirect_stdout
from dataclasses import astuple

import numpy as np
import pytest

from buswell.sizing import compare, twopath
from buswell.sizing.twopath import SizingError

HEADER = "row,where,value,unit,netlist\n"
GOOD   = HEADER + "gain,tt,8.70,dB,schematic\ngain,ff_hot,8.41,dB,schematic\noverlap,tt,0,ps,schematic\n"
BW     = "bw,tt,2.1382,MHz,schematic\n"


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


@pytest.mark.parametrize("ratio, inside", [(1.249, True), (1.251, False), (0.751, True),
                                           (0.749, False)])
def test_bandwidth_ratio_at_the_limit(ratio, inside):
    assert compare.band_within(2.4e6, 2.4e6 * ratio) is inside


@pytest.mark.parametrize("model, measured", [(2.0e6, 2.6e6), (2.6e6, 2.0e6)],
                         ids=["model_low", "model_high"])
def test_bandwidth_share_of_the_model_in_both_orders(model, measured):
    # 30 % one way is 23 % the other, so the share is taken of the model in both orders.
    assert compare.band_within(model, measured) is (model > measured)


def test_model_bandwidth_is_eq4_with_the_shunts():
    found = compare.model_bandwidth(300, 40, 1e-12, 70e3, 6, 6, 0.0)
    assert found == pytest.approx(twopath.bandwidth(300, 40, 18e-12, 70e3), rel=1e-12)
    assert compare.model_bandwidth(300, 40, 1e-12, 70e3, 6, 6, 20e-12) > found
    # the banks between the nodes count twice
    grounded = compare.model_bandwidth(300, 40, 1e-12, 70e3, 6, 0, 0.0)
    assert grounded == pytest.approx(3 * found, rel=1e-9)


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
    HEADER + "gain,ff_hot,8.41,dB,schematic\noverlap,tt,0,ps,schematic\n" + BW,
    HEADER + "gain,tt,8.70,dB,schematic\n" + BW,
    HEADER + "gain,tt,8.70,uA,schematic\noverlap,tt,0,ps,schematic\n" + BW,
    HEADER + "gain,tt,8.70,dB,schematic\noverlap,tt,-3,ps,schematic\n" + BW,
    HEADER + "gain,tt,8.70,dB,schematic\noverlap,tt,0,ps,schematic\n",
    HEADER + "gain,tt,8.70,dB,schematic\noverlap,tt,0,ps,schematic\nbw,ff_hot,2.1,MHz,schematic\n",
    HEADER + "gain,tt,8.70,dB,schematic\noverlap,tt,0,ps,schematic\nbw,tt,2.1x,MHz,schematic\n",
    HEADER + "gain,tt,8.70,dB,schematic\noverlap,tt,0,ps,schematic\nbw,tt,,MHz,schematic\n",
    HEADER + "gain,tt,8.70,dB,schematic\noverlap,tt,0,ps,schematic\nbw,tt,2138.2,kHz,schematic\n",
    HEADER + "gain,tt,8.70,dB,schematic\noverlap,tt,0,ps,schematic\nbw,tt,0,MHz,schematic\n",
    HEADER + "gain,tt,8.70,dB,schematic\noverlap,tt,0,ps,schematic\nbw,tt,-2.1,MHz,schematic\n",
], ids=["no_gain_at_tt", "no_overlap", "wrong_unit", "negative_overlap", "no_bw", "no_bw_at_tt",
        "bw_garbled", "bw_empty", "bw_wrong_unit", "bw_zero", "bw_negative"])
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


@pytest.fixture(scope="module")
def kit_bandwidth_mhz(tmp_path_factory):
    given = compare.kit_inputs(0.0, tmp_path_factory.mktemp("kit_bw"))
    return compare.model_bandwidth(*astuple(given)) / 1e6


def test_kit_model_bandwidth_near_the_hand_figure(kit_bandwidth_mhz):
    # 18 units of about 5.5 pF behind 2 x (300 + 37) ohm give 2.4 MHz.
    assert 2.2 < kit_bandwidth_mhz < 2.6


# A wake run folder with the deck's conditions and a final tone of 2 mV on the tran bench's grid
def wake_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "conditions.txt").write_text("emf_v 0.00154919\nf_if_hz 500000\nf_lo_hz 4.33E+08\n"
                                           "t0_s 2.1E-06\n")
    t = 0.5e-6 + np.arange(39000) / (433e6 * 200)
    np.savetxt(folder / "final.txt", np.column_stack([t, 2e-3 * np.sin(2 * np.pi * 5e5 * t + 2.46)]),
               header="time vbb", comments=" ", fmt="%.10e")
    return folder


@pytest.fixture(scope="module")
def hand_wake_us(tmp_path_factory, kit_bandwidth_mhz):
    folder = wake_folder(tmp_path_factory.mktemp("wake"))
    return compare.wake_script().first_order_wake(folder, kit_bandwidth_mhz * 1e6) * 1e6


def command(tmp_path, text):
    return run(["--values", str(values_file(tmp_path, text)), "--run", str(tmp_path / "run"),
                "--wake-run", str(wake_folder(tmp_path / "wake"))])


def values_text(gain_db, bw_mhz, wake_us):
    return (HEADER + f"gain,tt,{gain_db:.4f},dB,schematic\noverlap,tt,0,ps,schematic\n"
            f"bw,tt,{bw_mhz:.4f},MHz,schematic\nwake,tt,{wake_us:.4f},us,schematic\n")


@pytest.mark.parametrize("offset, code", [(0.5, 0), (1.5, 1), (-1.5, 1)])
def test_command_judges_the_gain(tmp_path, kit_gain, kit_bandwidth_mhz, hand_wake_us, offset, code):
    text = values_text(kit_gain + offset, kit_bandwidth_mhz, hand_wake_us)
    found, out, err = command(tmp_path, text)
    assert found == code, out + err
    assert ("compare: PASS" in out) is (code == 0)


@pytest.mark.parametrize("ratio, code", [(1.2, 0), (0.8, 0), (1.3, 1), (0.7, 1)])
def test_command_judges_the_bandwidth(tmp_path, kit_gain, kit_bandwidth_mhz, hand_wake_us, ratio, code):
    text = values_text(kit_gain, kit_bandwidth_mhz * ratio, hand_wake_us)
    found, out, err = command(tmp_path, text)
    assert found == code, out + err
    assert ("compare: PASS" in out) is (code == 0)
    assert f"ratio {ratio:.3f}" in out


def test_command_prints_all_when_one_fails(tmp_path, kit_gain, kit_bandwidth_mhz, hand_wake_us):
    text = values_text(kit_gain + 1.5, kit_bandwidth_mhz, hand_wake_us)
    found, out, err = command(tmp_path, text)
    assert found == 1 and "gain at tt" in out and "bandwidth at tt" in out and "within 25%" in out
    assert "wake at tt" in out and "within 10 ns" in out


def test_command_fails_on_a_missing_bw_row_with_a_good_gain(tmp_path, kit_gain):
    text = HEADER + f"gain,tt,{kit_gain:.4f},dB,schematic\noverlap,tt,0,ps,schematic\n"
    found, out, err = command(tmp_path, text)
    assert found == 1 and "PASS" not in out and "values hold no row bw at tt" in err


# Wake against the hand figure ---------------------------------------------------------------------
@pytest.mark.parametrize("offset_ns, code", [(9.5, 0), (-9.5, 0), (10.5, 1), (-10.5, 1)])
def test_command_judges_the_wake(tmp_path, kit_gain, kit_bandwidth_mhz, hand_wake_us, offset_ns, code):
    text = values_text(kit_gain, kit_bandwidth_mhz, hand_wake_us + offset_ns * 1e-3)
    found, out, err = command(tmp_path, text)
    assert found == code, out + err
    assert ("compare: PASS" in out) is (code == 0)


def test_hand_wake_is_the_estimators_delay(hand_wake_us):
    # most of a 2 us window must lie after t0, and the band adds about 66 ns
    assert 0.7 * 2.0 < hand_wake_us < 2.0 + 0.1


def test_window_timed_at_its_start_is_caught(tmp_path, kit_gain, kit_bandwidth_mhz, hand_wake_us):
    # the same record read at its windows' starts is one window earlier
    text = values_text(kit_gain, kit_bandwidth_mhz, hand_wake_us - 2.0)
    found, out, err = command(tmp_path, text)
    assert found == 1 and "wake at tt" in out and "outside" in out


@pytest.mark.parametrize("text", ["wake,tt,1.75,ms,schematic\n", "wake,ff_hot,1.75,us,schematic\n", ""],
                         ids=["wake_unit", "no_wake_at_tt", "no_wake"])
def test_command_fails_on_a_bad_wake_row(tmp_path, kit_gain, kit_bandwidth_mhz, text):
    base = (HEADER + f"gain,tt,{kit_gain:.4f},dB,schematic\noverlap,tt,0,ps,schematic\n"
            f"bw,tt,{kit_bandwidth_mhz:.4f},MHz,schematic\n")
    found, out, err = command(tmp_path, base + text)
    assert found == 1 and "PASS" not in out and "compare: FAIL" in err


@pytest.mark.parametrize("spoil", ["final", "conditions"])
def test_command_fails_on_a_bad_wake_run(tmp_path, kit_gain, kit_bandwidth_mhz, hand_wake_us, spoil):
    text = values_text(kit_gain, kit_bandwidth_mhz, hand_wake_us)
    folder = wake_folder(tmp_path / "wake")
    if spoil == "final":
        (folder / "final.txt").unlink()
    else:
        (folder / "conditions.txt").write_text("emf_v 0.00154919\n")
    found, out, err = run(["--values", str(values_file(tmp_path, text)), "--run", str(tmp_path / "run"),
                           "--wake-run", str(folder)])
    assert found == 1 and "PASS" not in out and "wake run" in err
