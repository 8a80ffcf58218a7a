# ==================================================================================================
# test_tones.py
# The tran bench's post-processing on known records
# ==================================================================================================
from __future__ import annotations

import io
import math
import re
import shutil
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np
import pytest

from buswell.sizing import twopath
from tonerun import run_deck, tones

ROOT   = Path(__file__).resolve().parents[1]
BENCH  = ROOT / "benches" / "npath_mixer" / "tran.sp"
IDEAL  = ROOT / "tests" / "cases" / "twopath" / "ideal_tran.sp"
VDD    = 1.2
F_LO   = 433e6
F_IF   = 0.5e6
F_OFF  = 10e6
EMF    = math.sqrt(8 * 300 * 1e-3 * 10 ** (-60 / 10))
HEADER = ["time", "vbb", "g1", "g2"]


def bench_param(name: str) -> str:
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", BENCH.read_text(), re.M)
    assert len(found) == 1, name
    return found[0]


def post(folder) -> tuple[int, dict[str, float], str]:
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = tones.main(["--vdd", str(VDD), str(folder)])
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out.getvalue(), re.M)}
    return code, figures, err.getvalue()


# Ideal two-path circuit ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    """A run folder of the ideal circuit, over the bench's own settling and window."""
    folder = tmp_path_factory.mktemp("ideal")
    run_deck(IDEAL, folder, record="tran.txt", header=HEADER,
             nsettle=int(bench_param("nsettle")), nwindow=int(bench_param("nwindow")))
    return folder


def ideal_model():
    text = IDEAL.read_text()
    value = {name: float(re.search(rf"^\.param {name}\s*=\s*(\S+?)p?\s*$", text, re.M).group(1))
             for name in ("rs", "rsw", "cg", "cd")}
    c_if = twopath.effective_capacitance(value["cg"] * 1e-12, value["cd"] * 1e-12)
    return value["rs"], value["rsw"], c_if


def test_ideal_gain_is_eq4(ideal):
    rs, rsw, c_if = ideal_model()
    code, figures, err = post(ideal)
    assert code == 0, err
    expected = 20 * math.log10(twopath.output_gain(F_IF, rs, rsw, c_if))
    assert abs(figures["gain_db"] - expected) <= 0.1


def test_ideal_attenuation_is_first_order(ideal):
    rs, rsw, c_if = ideal_model()
    _, figures, _ = post(ideal)
    expected = twopath.attenuation_db(F_IF, F_OFF, twopath.bandwidth(rs, rsw, c_if))
    assert abs(figures["atten_db"] - expected) <= 0.1


def test_ideal_gain_against_half_emf(ideal):
    # Against the whole EMF the gain would read 6 dB lower and miss eq. 4.
    rs, rsw, c_if = ideal_model()
    _, figures, _ = post(ideal)
    assert abs(figures["gain_db"] - 6.02 - 20 * math.log10(twopath.output_gain(F_IF, rs, rsw, c_if))) > 1


def test_ideal_gates_do_not_overlap(ideal):
    _, figures, _ = post(ideal)
    assert figures["overlap_ps"] == 0.0 and figures["skew_ps"] >= 0.0


def test_tones_swapped_turn_the_attenuation(ideal, tmp_path):
    _, figures, _ = post(ideal)
    swapped = tmp_path / "swapped"
    shutil.copytree(ideal, swapped)
    (swapped / "conditions.txt").write_text(
        f"emf_v {EMF}\nf_if_hz {F_OFF:g}\nf_off_hz {F_IF:g}\nf_lo_hz {F_LO:g}\n")
    code, turned, err = post(swapped)
    assert code == 0, err
    assert turned["atten_db"] == pytest.approx(-figures["atten_db"], abs=1e-3)
    assert figures["atten_db"] > 10


def copy_run(ideal: Path, tmp_path: Path) -> Path:
    folder = tmp_path / "run"
    shutil.copytree(ideal, folder)
    return folder


def cut_record(source: Path, target: Path, seconds: float):
    lines = (source / "tran.txt").read_text().splitlines()
    start = float(lines[1].split()[0])
    kept = [line for line in lines[1:] if float(line.split()[0]) <= start + seconds * (1 + 1e-9)]
    target.mkdir()
    for name in ("conditions.txt", "run.log"):
        shutil.copy(source / name, target / name)
    (target / "tran.txt").write_text("\n".join([lines[0], *kept]) + "\n")


@pytest.mark.parametrize("cycles", [182, 184], ids=["0.420us", "0.425us"])
def test_record_length_at_the_condition_limit(ideal, tmp_path, cycles):
    # 182 LO cycles give a condition of 30.1, just above the limit of 30, and 184 one of 29.6.
    cut_record(ideal, tmp_path / "cut", cycles / F_LO)
    code, figures, err = post(tmp_path / "cut")
    if cycles == 182:
        assert code == 1 and not figures and "cannot be told apart" in err
    else:
        assert code == 0, err


def test_record_too_short_to_separate_the_tones_fails(ideal, tmp_path):
    cut_record(ideal, tmp_path / "cut", 100 / F_LO)
    code, figures, err = post(tmp_path / "cut")
    assert code == 1 and not figures and err.startswith("tones: FAIL:")


# Fit on known sines -------------------------------------------------------------------------------
@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5, -2.0])
def test_sine_of_known_amplitude_and_phase(phase):
    t = 0.5e-6 + np.arange(39000) * (0.45e-6 / 39000)
    v = 1e-3 + 2e-3 * np.sin(2 * np.pi * F_IF * t + phase) + 0.3e-3 * np.sin(2 * np.pi * F_OFF * t - phase)
    v += 0.2e-3 * np.sin(2 * np.pi * F_LO * t)
    found = tones.fit_tones(t, v, (F_IF, F_OFF))
    assert found == pytest.approx([2e-3, 0.3e-3], rel=2e-3)


@pytest.mark.parametrize("order", ["if_louder", "offset_louder"])
def test_figures_in_both_orders(order):
    t = np.linspace(0.5e-6, 0.95e-6, 40001)
    high, low = 2e-3, 0.5e-3
    a_if, a_off = (high, low) if order == "if_louder" else (low, high)
    v = a_if * np.sin(2 * np.pi * F_IF * t) + a_off * np.sin(2 * np.pi * F_OFF * t)
    figures = tones.tone_figures(t, v, {"emf_v": EMF, "f_if_hz": F_IF, "f_off_hz": F_OFF, "f_lo_hz": F_LO})
    assert figures["gain_db"] == pytest.approx(20 * math.log10(a_if / (EMF / 2)), abs=1e-3)
    assert figures["atten_db"] == pytest.approx(20 * math.log10(a_if / a_off), abs=1e-3)


def test_missing_tone_fails():
    t = np.linspace(0.5e-6, 0.95e-6, 40001)
    v = 2e-3 * np.sin(2 * np.pi * F_IF * t)
    with pytest.raises(tones.ToneError):
        tones.tone_figures(t, v * 0, {"emf_v": EMF, "f_if_hz": F_IF, "f_off_hz": F_OFF, "f_lo_hz": F_LO})


# Missing and garbled inputs -----------------------------------------------------------------------
@pytest.mark.parametrize("name", ["tran.txt", "conditions.txt", "run.log"])
def test_missing_file_fails(ideal, tmp_path, name):
    folder = copy_run(ideal, tmp_path)
    (folder / name).unlink()
    code, figures, err = post(folder)
    assert code == 1 and not figures and err.startswith("tones: FAIL:")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("emf_v", "emf"),
    lambda text: text.replace("f_off_hz", "f_if_hz"),
    lambda text: text + "f_lo_hz 433e6\n",
    lambda text: re.sub(r"^emf_v .*$", "emf_v -1.5e-3", text, flags=re.M),
    lambda text: re.sub(r"^emf_v .*$", "emf_v 1.5e-3 V", text, flags=re.M),
    lambda text: re.sub(r"^f_if_hz .*$", "f_if_hz nan", text, flags=re.M),
    lambda text: "",
], ids=["unknown", "twice", "repeated", "negative", "extra_field", "nan", "empty"])
def test_garbled_conditions_fail(ideal, tmp_path, garble):
    folder = copy_run(ideal, tmp_path)
    path = folder / "conditions.txt"
    path.write_text(garble(path.read_text()))
    code, figures, _ = post(folder)
    assert code == 1 and not figures


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("g2", "v(g2)", 1),
    lambda text: text + " 9.9e-6 nan 0 0 \n",
    lambda text: text + " 9.9e-6 1.0 0 \n",
    lambda text: "\n".join(text.splitlines()[:2]) + "\n",
], ids=["header", "nan", "short_line", "one_sample"])
def test_garbled_record_fails(ideal, tmp_path, garble):
    folder = copy_run(ideal, tmp_path)
    path = folder / "tran.txt"
    path.write_text(garble(path.read_text()))
    code, figures, _ = post(folder)
    assert code == 1 and not figures


def test_missing_threshold_fails(ideal, tmp_path):
    folder = copy_run(ideal, tmp_path)
    log = folder / "run.log"
    log.write_text(re.sub(r"^vth_switch_v.*$", "", log.read_text(), flags=re.M))
    code, figures, err = post(folder)
    assert code == 1 and not figures and "vth_switch_v" in err


def test_stuck_gate_fails(ideal, tmp_path):
    folder = copy_run(ideal, tmp_path)
    path = folder / "tran.txt"
    lines = path.read_text().splitlines()
    stuck = [lines[0]] + [" ".join(line.split()[:3] + ["0"]) for line in lines[1:]]
    path.write_text("\n".join(stuck) + "\n")
    code, figures, err = post(folder)
    assert code == 1 and not figures and "G2" in err


def test_missing_option_exits_2(ideal):
    with pytest.raises(SystemExit) as stop, redirect_stderr(io.StringIO()):
        tones.main([str(ideal)])
    assert stop.value.code == 2


def test_ideal_deck_keeps_the_bench_outputs():
    # The ideal deck stands in for the bench only while it writes the same files and lines.
    for text in (BENCH.read_text(), IDEAL.read_text()):
        assert "wrdata tran.txt vbb g1 g2" in text
        for name in tones.NEEDED:
            assert f'echo "{name} $&' in text
    assert "vth_switch_v" in BENCH.read_text() and "vth_switch_v" in IDEAL.read_text()
