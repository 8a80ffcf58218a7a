# ==================================================================================================
# test_sigma_hand.py
# Hand figures of random mismatch against the kit's models
# ==================================================================================================
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from buswell import catalog
from buswell.mismatch import (CMIM, MOS, MOS_MOD, cap_error_sigma, cmim_coefficient, mirror_ratio_sigma,
                              mos_coefficients)
from buswell.primitives import Mirror
from buswell.tech import TechError, load

CASES  = Path(__file__).parent / "cases" / "mismatch"
MODELS = load().root / "libs.tech" / "ngspice" / "models"

# gm/Id of A in mirror_n_abba_min, gm_id_n_abba_min_per_v of mirror_ratio at tt on the extracted
# layout
GM_ID_N_MIN = 11.458


def params(name: str):
    return catalog.cells()[name][1]


# Cap arrays ---------------------------------------------------------------------------------------
def test_cmim_spread_is_read_from_the_kit():
    assert cmim_coefficient() == 0.01


# as the cap array's datasheet prints them
@pytest.mark.parametrize("name,sigma_pct", [
    ("cap_array_binary_min", "0.306"),
    ("cap_array_binary_max", "0.0145"),
    ("cap_array_bank_min",   "0.125"),
    ("cap_array_bank_max",   "0.0091"),
    ("cap_array_vga",        "0.066"),
])
def test_cap_hand_sigma(name, sigma_pct):
    sigma = cap_error_sigma(params(name), cmim_coefficient())
    assert f"{sigma:.{len(sigma_pct.split('.')[1])}f}" == sigma_pct


def test_cap_hand_sigma_of_the_smallest_binary_array_by_hand():
    # the top bit's two 4 x 4 um units against one: 1 % / 4 um, times sqrt(1 + 1/2)
    assert cap_error_sigma(params("cap_array_binary_min"), 0.01) == pytest.approx(0.25 * 1.5 ** 0.5)


def test_cap_spread_follows_the_file(tmp_path):
    text = (MODELS / CMIM).read_text().replace("agauss(1, 0.01,", "agauss(1, 0.02,")
    (tmp_path / CMIM).write_text(text)
    assert cmim_coefficient(path=tmp_path / CMIM) == 0.02


def test_an_unscaled_cap_draw_is_refused():
    with pytest.raises(TechError, match="scaled by 1 / sqrt"):
        cmim_coefficient(path=CASES / "cmim_unscaled.lib")


def test_a_missing_cap_model_is_refused(tmp_path):
    with pytest.raises(TechError, match="cannot be read"):
        cmim_coefficient(path=tmp_path / CMIM)


# Mirrors ------------------------------------------------------------------------------------------
def test_mos_spreads_are_read_from_the_kit():
    assert mos_coefficients("n") == {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    assert mos_coefficients("p")["delvto"] == 0.0022


def test_pelgrom_sigma_of_the_smallest_n_mirror():
    # A and B each 4 fingers of 0.75 x 0.13 um: 3.9 mV um / sqrt(0.39 um2) = 6.24 mV a device
    vth, total = mirror_ratio_sigma(params("mirror_n_abba_min"), GM_ID_N_MIN, mos_coefficients("n"))
    assert vth == pytest.approx(100 * GM_ID_N_MIN * 0.0039 / 0.39 ** 0.5 * 2 ** 0.5)
    assert vth == pytest.approx(10.12, abs=0.01)
    assert total == pytest.approx(10.25, abs=0.01)


# gm_id_<tag>_per_v of mirror_ratio at tt on the extracted layouts, and the two hand figures as
# the mirror's datasheet prints them
@pytest.mark.parametrize("name,gm_id,pelgrom_pct,all_pct", [
    ("mirror_n_abba_min",  11.458, "10.12", "10.25"),
    ("mirror_n_cross_min", 11.458, "10.12", "10.25"),
    ("mirror_n_abba_max",  15.140, "0.495", "0.499"),
    ("mirror_n_cross_max", 15.154, "0.496", "0.499"),
    ("mirror_p_abba_min",  9.015,  "4.49",  "4.70"),
    ("mirror_p_cross_min", 9.015,  "4.49",  "4.70"),
    ("mirror_p_abba_max",  8.4245, "0.155", "0.163"),
    ("mirror_p_cross_max", 8.429,  "0.155", "0.163"),
])
def test_mirror_hand_sigma(name, gm_id, pelgrom_pct, all_pct):
    cell = params(name)
    vth, total = mirror_ratio_sigma(cell, gm_id, mos_coefficients(cell.type))
    assert f"{vth:.{len(pelgrom_pct.split('.')[1])}f}" == pelgrom_pct
    assert f"{total:.{len(all_pct.split('.')[1])}f}" == all_pct


def test_a_ratio_of_eight_weighs_b_less():
    spreads = mos_coefficients("n")
    one = mirror_ratio_sigma(Mirror(type="n", unit_fingers=8, ratio=1, finger_w=10, length=2), 15, spreads)
    eight = mirror_ratio_sigma(params("mirror_n_abba_max"), 15, spreads)
    assert eight[0] == pytest.approx(one[0] * (9 / 16) ** 0.5)


def test_a_missing_mos_spread_is_refused(tmp_path):
    shutil.copy(MODELS / MOS_MOD, tmp_path / MOS_MOD)
    text = (MODELS / MOS).read_text().replace("sg13g2_lv_pmos_dl_mm", "sg13g2_lv_pmos_dlx_mm")
    (tmp_path / MOS).write_text(text)
    assert mos_coefficients("n", folder=tmp_path)["dl"] == 2e-9
    with pytest.raises(TechError, match="no sg13g2_lv_pmos_dl_mm"):
        mos_coefficients("p", folder=tmp_path)


def test_a_threshold_draw_of_another_form_is_refused(tmp_path):
    shutil.copy(MODELS / MOS, tmp_path / MOS)
    text = (MODELS / MOS_MOD).read_text().replace("sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)",
                                                  "sg13g2_lv_nmos_delvto_mm")
    (tmp_path / MOS_MOD).write_text(text)
    with pytest.raises(TechError, match="does not draw delvto"):
        mos_coefficients("n", folder=tmp_path)


def test_an_unknown_kind_is_refused():
    with pytest.raises(ValueError):
        mos_coefficients("q")
