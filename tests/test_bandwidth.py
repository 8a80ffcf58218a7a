# ==================================================================================================
# test_bandwidth.py
# The bw bench's post-processing on known records
# ==================================================================================================
from __future__ import annotations

import importlib.util
import io
import math
import re
import sys
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np
import pytest

from buswell.sizing import twopath
from cases.bw import bw_cases
from cases.bw.bw_cases import BENCH, EMF, F_LO, IDEAL, OFFSETS, first_order_record, write_run
from tonerun import run_deck, tones

TRAN    = BENCH.parent / "tran.sp"
HEADER  = ["time", "vbb"]
# largest error of the ideal circuit's f3db against eq. 4
IDEAL_BAND = 0.03

_spec = importlib.util.spec_from_file_location("npath_bandwidth", BENCH.parent / "bandwidth.py")
bandwidth = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = bandwidth
_spec.loader.exec_module(bandwidth)
ToneError = tones.ToneError


def param(path: Path, name: str) -> str:
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(.+?)\s*$", path.read_text(), re.M)
    assert len(found) == 1, (path, name)
    return found[0]


def bank(name: str) -> float:
    return float(param(IDEAL, name).rstrip("p")) * 1e-12


def post(folder) -> tuple[int, dict[str, float], str]:
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = bandwidth.main([str(folder)])
    lines = re.findall(r"^(\w+) = (\S+)$", out.getvalue(), re.M)
    figures = {name: float(value) for name, value in lines}
    return code, figures, err.getvalue()


# Ideal two-path circuit in the bench --------------------------------------------------------------
@pytest.fixture(scope="module")
def ideal_runs(tmp_path_factory):
    """Run folders of the ideal circuit with its banks scaled, one ngspice run each on first use."""
    deck = tmp_path_factory.mktemp("deck") / "ideal_bw.sp"
    deck.write_text(bw_cases.ideal_deck())
    runs = {}

    def get(scale: float) -> Path:
        if scale not in runs:
            folder = tmp_path_factory.mktemp(f"ideal_{scale:g}")
            cg, cd = (bank(name) * scale for name in ("cg", "cd"))
            run_deck(deck, folder, record="bw.txt", header=HEADER, cg=cg, cd=cd)
            runs[scale] = folder
        return runs[scale]

    return get


def hand_bandwidth(scale: float = 1.0) -> float:
    """eq. 4 of the ideal circuit, in MHz."""
    c_if = twopath.effective_capacitance(bank("cg") * scale, bank("cd") * scale)
    return twopath.bandwidth(float(param(BENCH, "rs")), float(param(IDEAL, "rsw")), c_if) / 1e6


def test_ideal_f3db_is_eq4(ideal_runs):
    code, figures, err = post(ideal_runs(1.0))
    assert code == 0, err
    assert abs(figures["f3db_mhz"] / hand_bandwidth() - 1) <= IDEAL_BAND
    assert abs(figures["gain0_db"] - 20 * math.log10(8 / math.pi)) <= 0.2


def test_ideal_doubled_banks_read_half(ideal_runs):
    # The bench's settling is only 3.7 time constants of the doubled banks, and the start-up
    # transient left in the window reads this case 3.6 % under eq. 4, so it gets 5 %.
    _, single, _ = post(ideal_runs(1.0))
    code, double, err = post(ideal_runs(2.0))
    assert code == 0, err
    assert double["f3db_mhz"] / single["f3db_mhz"] == pytest.approx(0.5, rel=0.05)
    assert abs(double["f3db_mhz"] / hand_bandwidth() - 1) > IDEAL_BAND


def test_ideal_halved_banks_read_double(ideal_runs):
    code, half, err = post(ideal_runs(0.5))
    assert code == 0, err
    assert abs(half["f3db_mhz"] / hand_bandwidth(0.5) - 1) <= IDEAL_BAND
    assert abs(half["f3db_mhz"] / hand_bandwidth() - 1) > IDEAL_BAND


def test_split_counted_once_is_caught(ideal_runs):
    # C_IF = C_g + C_d would read the bandwidth 1.5 times too high.
    _, figures, _ = post(ideal_runs(1.0))
    counted_once = bank("cg") + bank("cd")
    wrong = twopath.bandwidth(float(param(BENCH, "rs")), float(param(IDEAL, "rsw")), counted_once) / 1e6
    assert abs(figures["f3db_mhz"] / wrong - 1) > IDEAL_BAND


# Bench deck ---------------------------------------------------------------------------------------
def test_bench_keeps_the_tran_source_and_its_own_settling():
    for name in ("flo", "vlo", "rs", "pav_dbm", "emf"):
        assert param(BENCH, name) == param(TRAN, name), name
    # the tran bench settles for 0.40 us at T_LO / 96 since the bench cost study; this bench
    # keeps 0.50 us at 20 ps
    assert (param(BENCH, "nsettle"), param(BENCH, "tmax")) == ("217", "20p")
    assert ".option method=gear reltol=1e-3" in BENCH.read_text()


def test_bench_writes_what_the_post_reads():
    text = BENCH.read_text()
    assert re.findall(r"^\.save (.+)$", text, re.M) == ["v(bbp) v(bbn)"]
    assert "wrdata bw.txt vbb" in text
    tones_line = re.search(r'^echo "tones_hz (.+)" >> conditions.txt$', text, re.M).group(1).split()
    assert tones_line == [f"$&f{k}" for k in range(1, len(OFFSETS) + 1)]
    offsets = [param(BENCH, f"f{k}").replace("meg", "e6") for k in range(1, len(OFFSETS) + 1)]
    assert [float(offset) for offset in offsets] == OFFSETS


def test_bench_window_passes_the_fit():
    # The deck's window and grid give the condition number that its header states.
    cycles = int(param(BENCH, "nwindow"))
    t = np.arange(cycles * 200 + 1) / (200 * F_LO)
    columns = [np.ones_like(t)]
    for f in OFFSETS:
        columns += [np.sin(2 * np.pi * f * t), np.cos(2 * np.pi * f * t)]
    singular = np.linalg.svd(np.column_stack(columns), compute_uv=False)
    assert singular[0] / singular[-1] == pytest.approx(19.2, abs=0.1)
    assert singular[0] / singular[-1] < tones.CONDITION


# Known records ------------------------------------------------------------------------------------
@pytest.mark.parametrize("f_3db", [1.2e6, 2.1e6, 4.7e6])
def test_first_order_record_reads_its_corner(tmp_path, f_3db):
    code, figures, err = post(write_run(tmp_path / "run", *first_order_record(f_3db, ripple=0.0)))
    assert code == 0, err
    assert figures["f3db_mhz"] == pytest.approx(f_3db / 1e6, abs=1e-4)
    assert figures["fcorner_mhz"] == pytest.approx(f_3db / 1e6, abs=1e-4)
    assert figures["gain0_db"] == pytest.approx(20 * math.log10(2.5), abs=1e-4)


@pytest.mark.parametrize("f_3db", [1.2e6, 2.1e6, 4.7e6])
def test_lo_ripple_moves_the_corner_little(tmp_path, f_3db):
    # The window is not whole periods of the tones, so an LO ripple of 5 % of the EMF leaks into
    # the fit. The line 1/|H|^2 = a + b f^2 is fitted unweighted, and the weak top tones carry
    # that error into the reference, 0.26 % of f3db at 1.2 MHz.
    code, figures, err = post(write_run(tmp_path / "run", *first_order_record(f_3db, ripple=0.05)))
    assert code == 0, err
    assert figures["f3db_mhz"] == pytest.approx(f_3db / 1e6, rel=5e-3)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_tone_order_does_not_matter(tmp_path, order):
    offsets = OFFSETS if order == "rising" else OFFSETS[::-1]
    code, figures, err = post(write_run(tmp_path / "run", *first_order_record(2.1e6), offsets))
    assert code == 0, err
    assert figures["f3db_mhz"] == pytest.approx(2.1, rel=1e-3)


# Half-power crossing ------------------------------------------------------------------------------
def gains_for(losses, reference=2.0):
    return [reference / math.sqrt(loss) for loss in losses]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_first_crossing_of_a_dip_is_read(order):
    # The response dips through -3 dB between the second and third tones and comes back.
    f = [1e6, 2e6, 3e6, 4e6, 5e6]
    losses = [1.0, 1.5, 2.5, 1.2, 3.0]
    if order == "falling":
        f, losses = f[::-1], losses[::-1]
    found = bandwidth.half_power(f, gains_for(losses), 2.0)
    assert found == pytest.approx(math.sqrt(4e12 + 0.5 * 5e12), rel=1e-12)


def test_crossing_on_a_tone_reads_that_tone():
    found = bandwidth.half_power([1e6, 2e6, 3e6], gains_for([1.0, 2.0, 4.0]), 2.0)
    assert found == pytest.approx(2e6)


@pytest.mark.parametrize("first, passes", [(1.999, True), (2.001, False)])
def test_lowest_tone_at_the_limit(first, passes):
    gains = gains_for([first, 3.0, 4.0])
    if passes:
        assert bandwidth.half_power([1e6, 2e6, 3e6], gains, 2.0) > 1e6
    else:
        with pytest.raises(ToneError, match="lowest tone"):
            bandwidth.half_power([1e6, 2e6, 3e6], gains, 2.0)


@pytest.mark.parametrize("last, passes", [(2.001, True), (1.999, False)])
def test_highest_tone_at_the_limit(last, passes):
    gains = gains_for([1.0, 1.5, last])
    if passes:
        assert bandwidth.half_power([1e6, 2e6, 3e6], gains, 2.0) < 3e6
    else:
        with pytest.raises(ToneError, match="highest tone"):
            bandwidth.half_power([1e6, 2e6, 3e6], gains, 2.0)


def test_a_zero_tone_fails():
    with pytest.raises(ToneError):
        bandwidth.half_power([1e6, 2e6, 3e6], [2.0, 0.0, 1.0], 2.0)


def test_flat_response_fails(tmp_path):
    t = 0.5e-6 + np.arange(310 * 200 + 1) / (200 * F_LO)
    v = sum(EMF * np.sin(2 * np.pi * f * t) for f in OFFSETS)
    code, figures, err = post(write_run(tmp_path / "run", t, v))
    assert code == 1 and not figures and err.startswith("bandwidth: FAIL:")


def test_short_record_fails(tmp_path):
    t, v = first_order_record(2.1e6, cycles=290)
    code, figures, err = post(write_run(tmp_path / "run", t, v))
    assert code == 1 and not figures and "cannot be told apart" in err


# Missing and garbled inputs -----------------------------------------------------------------------
@pytest.fixture
def good_run(tmp_path):
    return write_run(tmp_path / "run", *first_order_record(2.1e6))


def test_good_run_passes(good_run):
    code, figures, err = post(good_run)
    assert code == 0 and set(figures) == {"f3db_mhz", "gain0_db", "fcorner_mhz"}, err


@pytest.mark.parametrize("name", ["bw.txt", "conditions.txt"])
def test_missing_file_fails(good_run, name):
    (good_run / name).unlink()
    code, figures, err = post(good_run)
    assert code == 1 and not figures and err.startswith("bandwidth: FAIL:")


def test_conditions_read_back(tmp_path):
    path = tmp_path / "conditions.txt"
    path.write_text(f"\ntones_hz 5e5 2e6 3.5e6\nemf_v {EMF}\n")
    assert bandwidth.read_conditions(path) == {"emf_v": EMF, "tones_hz": [5e5, 2e6, 3.5e6]}


@pytest.mark.parametrize("text", [
    "",
    f"emf_v {EMF}\n",
    "tones_hz 5e5 2e6 3.5e6\n",
    f"emf_v {EMF}\ntones_hz 5e5 2e6\n",
    f"emf_v {EMF}\ntones_hz 5e5 2e6 3.5x6\n",
    f"emf_v {EMF}\ntones_hz 5e5 2e6 nan\n",
    f"emf_v {EMF}\ntones_hz 5e5 -2e6 3.5e6\n",
    f"emf_v {EMF}\ntones_hz 5e5 2e6 2e6\n",
    f"emf_v {EMF}\ntones_hz 5e5 2e6 3.5e6\ntones_hz 5e5 2e6 3.5e6\n",
    f"emf_v {EMF}\nemf_v {EMF}\ntones_hz 5e5 2e6 3.5e6\n",
    f"emf_v {EMF} 1\ntones_hz 5e5 2e6 3.5e6\n",
    f"emf_v {EMF}\ntones_hz 5e5 2e6 3.5e6\nf_if_hz 5e5\n",
], ids=["empty", "no_tones", "no_emf", "two_tones", "number", "nan", "negative",
        "tone_twice", "line_twice", "emf_twice", "extra_field", "unknown_name"])
def test_garbled_conditions_fail(tmp_path, text):
    path = tmp_path / "conditions.txt"
    path.write_text(text)
    with pytest.raises(ToneError):
        bandwidth.read_conditions(path)


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.replace("vbb", "v(bbp)", 1),
    lambda text: text.replace("\n", "\n 1.0e-6 \n", 3),
    lambda text: text + " 9.9e-6 nan \n",
], ids=["empty", "header", "short_line", "nan"])
def test_garbled_record_fails(good_run, garble):
    record = good_run / "bw.txt"
    record.write_text(garble(record.read_text()))
    code, figures, err = post(good_run)
    assert code == 1 and not figures and err.startswith("bandwidth: FAIL:")


def test_missing_folder_argument_exits_2():
    with pytest.raises(SystemExit) as stop, redirect_stderr(io.StringIO()):
        bandwidth.main([])
    assert stop.value.code == 2
