# ==================================================================================================
# test_twopath_ideal.py
# Ideal two-path mixer against the sizing model
# ==================================================================================================
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from buswell.sizing import twopath
from tonerun import RunError, run_deck, substitute, tones

ToneError   = tones.ToneError
first_order = tones.first_order
fit_tones   = tones.fit_tones

DECK       = Path(__file__).parent / "cases" / "twopath" / "ideal_twopath.sp"

F_LO       = 433e6
RS         = 297.07
RSW        = twopath.rsw_min(RS)
C_IF       = 75e-12
R_IF       = 20e3
AMPLITUDE  = 10e-3
TONES      = [0.5e6, 1e6, 1.5e6, 2e6, 3e6, 4e6, 6e6, 10e6]
GAP        = -4e-12
OVERLAPS   = [0.0, 20e-12, 40e-12, 80e-12]
SETTLE     = 0.5e-6
RECORD     = 2e-6

GAIN_DB    = 0.2
BAND       = 0.10
# The overlap shunt leaves out that the source drives the difference only while one switch
# conducts, which is worth +0.2 dB at 80 ps.
OVERLAP_DB = 0.25

CASES = {
    "grounded": dict(cg=C_IF,     cd=0.0,      rif=math.inf, overlap=GAP),
    "split":    dict(cg=C_IF / 3, cd=C_IF / 3, rif=math.inf, overlap=GAP),
    "loaded":   dict(cg=C_IF,     cd=0.0,      rif=R_IF,     overlap=GAP),
    **{f"overlap_{round(t * 1e12)}ps": dict(cg=C_IF, cd=0.0, rif=math.inf, overlap=t)
       for t in OVERLAPS},
}


def db(x):
    return 20 * math.log10(x)


# Runs ---------------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Gain against EMF/2 at each tone, one ngspice run per case on first use."""
    runs = {}

    def get(case):
        if case not in runs:
            spec = CASES[case]
            tones = {f"f{k}": f for k, f in enumerate(TONES, start=1)}
            t, v = run_deck(DECK, tmp_path_factory.mktemp(case), rs=RS, rsw=RSW, cg=spec["cg"],
                            cd=spec["cd"], rif=0 if math.isinf(spec["rif"]) else spec["rif"],
                            overlap=spec["overlap"], amp=AMPLITUDE, flo=F_LO,
                            tsettle=SETTLE, trecord=RECORD, **tones)
            if not (math.isclose(t[0], SETTLE) and math.isclose(t[-1], SETTLE + RECORD)):
                raise ToneError(f"{case}: the record runs from {t[0]:g} to {t[-1]:g} s")
            runs[case] = fit_tones(t, v, TONES) / (AMPLITUDE / 2)
        return runs[case]

    return get


def model(case):
    spec = CASES[case]
    return twopath.effective_capacitance(spec["cg"], spec["cd"]), spec["rif"]


# Gain and bandwidth -------------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["grounded", "split", "loaded"])
def test_gain_at_500khz(measured, case):
    c_if, r_if = model(case)
    expected = db(twopath.output_gain(TONES[0], RS, RSW, c_if, r_if))
    assert abs(db(measured(case)[0]) - expected) <= GAIN_DB


@pytest.mark.parametrize("case", ["grounded", "split", "loaded"])
def test_bandwidth(measured, case):
    c_if, r_if = model(case)
    f_3db, gain = first_order(TONES, measured(case))
    assert abs(f_3db / twopath.bandwidth(RS, RSW, c_if, r_if) - 1) <= BAND
    assert abs(db(gain) - db(twopath.dc_gain(RS, RSW, r_if))) <= GAIN_DB


def test_split_banks_match_grounded(measured):
    split, grounded = measured("split"), measured("grounded")
    assert np.all(np.abs(20 * np.log10(split / grounded)) <= 0.05)


# Sense checks -------------------------------------------------------------------------------------
def test_split_cd_counted_once_is_outside(measured):
    f_3db, _ = first_order(TONES, measured("split"))
    spec = CASES["split"]
    wrong = twopath.bandwidth(RS, RSW, spec["cg"] + spec["cd"])
    assert abs(f_3db / wrong - 1) > BAND


def test_loaded_gain_needs_the_rif_factor(measured):
    unloaded = db(twopath.output_gain(TONES[0], RS, RSW, C_IF))
    assert abs(db(measured("loaded")[0]) - unloaded) > GAIN_DB


def test_gain_against_half_emf_not_emf(measured):
    expected = db(twopath.output_gain(TONES[0], RS, RSW, C_IF))
    assert abs(db(measured("grounded")[0] / 2) - expected) > GAIN_DB


# Overlap ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("overlap", OVERLAPS, ids=lambda t: f"{round(t * 1e12)}ps")
def test_overlap_shunt(measured, overlap):
    shunt = twopath.overlap_shunt(RSW, F_LO, overlap)
    expected = db(twopath.output_gain(TONES[0], RS, RSW, C_IF, shunt))
    assert abs(db(measured(f"overlap_{round(overlap * 1e12)}ps")[0]) - expected) <= OVERLAP_DB


def test_gain_falls_with_overlap(measured):
    gains = [measured(f"overlap_{round(t * 1e12)}ps")[0] for t in OVERLAPS]
    assert all(later < earlier for earlier, later in zip(gains, gains[1:]))


# Fit on known records -----------------------------------------------------------------------------
def synthetic(amplitudes, frequencies=TONES, samples=43300, ripple=0.05):
    t = 0.5e-6 + np.arange(samples) * 2e-6 / samples
    v = 3e-3 + ripple * np.sin(2 * np.pi * F_LO * t)
    for k, (a, f) in enumerate(zip(amplitudes, frequencies)):
        v += a * np.sin(2 * np.pi * f * t + 0.7 * k)
    return t, v


@pytest.mark.parametrize("amplitudes", [
    [1.0, 1e-3, 0.5, 2e-3, 0.25, 4e-3, 0.125, 8e-3],
    [1e-3, 1.0, 2e-3, 0.5, 4e-3, 0.25, 8e-3, 0.125],
], ids=["large_first", "small_first"])
def test_fit_known_amplitudes(amplitudes):
    found = fit_tones(*synthetic(amplitudes), TONES)
    assert found == pytest.approx(amplitudes, rel=1e-6)


# A pair off the record's bins does not reject the LO ripple, which is left out here.
def test_fit_tones_just_far_enough_apart():
    pair = [1e6, 1e6 + 0.05 * 0.5e6]
    found = fit_tones(*synthetic([0.3, 0.1], pair, ripple=0.0), pair)
    assert found == pytest.approx([0.3, 0.1], rel=1e-6)


def test_fit_tones_too_close_fail():
    pair = [1e6, 1e6 + 0.03 * 0.5e6]
    with pytest.raises(ToneError):
        fit_tones(*synthetic([0.3, 0.1], pair, ripple=0.0), pair)


def test_fit_short_record_fails():
    t, v = synthetic([1.0] * 8)
    with pytest.raises(ToneError):
        fit_tones(t[:16], v[:16], TONES)


@pytest.mark.parametrize("f_3db", [1e6, 3e6])
def test_first_order_known(f_3db):
    f = np.array(TONES)
    found = first_order(f, 2.5 / np.sqrt(1 + (f / f_3db) ** 2))
    assert found == pytest.approx((f_3db, 2.5), rel=1e-9)


def test_first_order_flat_fails():
    with pytest.raises(ToneError):
        first_order(TONES, np.full(len(TONES), 2.5))


# Record and deck errors ---------------------------------------------------------------------------
def write_record(path, t, v, header="time vbb"):
    rows = "".join(f" {a:.8e} {b:.8e} \n" for a, b in zip(t, v))
    path.write_text(f" {header} \n{rows}")
    return path


def test_record_read_back(tmp_path):
    t, v = synthetic([1.0] * 8, samples=200)
    found_t, found_v = tones.read_record(write_record(tmp_path / "vbb.txt", t, v), ["time", "vbb"])
    assert found_t == pytest.approx(t, rel=1e-8) and found_v == pytest.approx(v, rel=1e-7)


def test_record_missing_fails(tmp_path):
    with pytest.raises(ToneError):
        tones.read_record(tmp_path / "vbb.txt", ["time", "vbb"])


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.replace("vbb", "v(bbp)", 1),
    lambda text: text.replace("\n", "\n 1.0e-6 \n", 3),
    lambda text: text + " 9.9e-6 nan \n",
    lambda text: text + " 9.9e-6 1.0 # \n",
    lambda text: text + " 1.0e-7 1.0 \n",
    lambda text: text.splitlines()[0] + "\n" + text.splitlines()[1] + "\n",
], ids=["empty", "header", "short_line", "nan", "trailing_text", "time_back", "one_sample"])
def test_garbled_record_fails(tmp_path, garble):
    t, v = synthetic([1.0] * 8, samples=200)
    path = write_record(tmp_path / "vbb.txt", t, v)
    path.write_text(garble(path.read_text()))
    with pytest.raises(ToneError):
        tones.read_record(path, ["time", "vbb"])


def test_unknown_param_fails():
    with pytest.raises(RunError):
        substitute(DECK.read_text(), ron=1.0)


def test_ngspice_error_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(DECK.read_text().replace("Sp      rf", "Xp      rf"))
    with pytest.raises(RunError):
        run_deck(broken, tmp_path / "run")


def test_missing_record_fails(tmp_path):
    quiet = tmp_path / "quiet.sp"
    quiet.write_text(DECK.read_text().replace("wrdata vbb.txt vbb", "print mean(vbb)")
                     .replace("trecord  = 2u", "trecord  = 10n"))
    with pytest.raises(ToneError):
        run_deck(quiet, tmp_path / "run")
