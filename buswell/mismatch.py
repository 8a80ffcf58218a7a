# ==================================================================================================
# mismatch.py
# Hand figures of random mismatch from the kit's models
# ==================================================================================================
from __future__ import annotations

import math
import re
from pathlib import Path

from .tech import Tech, TechError, load

MODELS   = "libs.tech/ngspice/models"
CMIM     = "capacitors_mod_mismatch.lib"
MOS      = "sg13g2_moslv_mismatch.lib"
MOS_MOD  = "sg13g2_moslv_mod_mismatch.lib"
MOS_KEYS = ("delvto", "factuo", "dw", "dl")

# The kit's draws are agauss(nominal, spread, (mm_ok != 1 ? 0 : 1)), whose sigma is the spread
# while mm_ok keeps its default of 1.
MM_OK  = r"\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\)"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def _read(tech: Tech | None, name: str, path: Path | None) -> tuple[Path, str]:
    path = Path(path) if path else (tech or load()).root / MODELS / name
    try:
        return path, path.read_text()
    except OSError as error:
        raise TechError(f"the kit's mismatch model {path} cannot be read: {error.strerror}") from None


# Kit coefficients ---------------------------------------------------------------------------------
def cmim_coefficient(tech: Tech | None = None, path: Path | None = None) -> float:
    """Relative sigma of a 1 um2 cap_cmim. The model scales every unit by
    1 + (agauss(1, spread, 1) - 1) / sqrt(w l), with w and l in um."""
    path, text = _read(tech, CMIM, path)
    draw  = re.search(rf"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*{NUMBER}\s*,\s*{MM_OK}\s*\)'", text)
    scale = re.search(r"scale\s*=\s*'\(\s*1\s*\+\s*\(\s*cap_carea_mm\s*-\s*1\s*\)\s*/\s*"
                      r"sqrt\(\s*l\s*\*\s*w\s*\*\s*1e12\s*\)\s*\)'", text)
    if not draw or not scale:
        raise TechError(f"{path} holds no cap_cmim draw of the form agauss(1, spread, mm_ok) "
                        "scaled by 1 / sqrt(l w)")
    return float(draw[1])


def mos_coefficients(kind: str, tech: Tech | None = None, folder: Path | None = None) -> dict[str, float]:
    """The sg13_lv_nmos (kind n) or sg13_lv_pmos (p) spreads: delvto in V um and factuo in um
    (both over sqrt(w l) of one instance), dw and dl in m (per instance)."""
    if kind not in ("n", "p"):
        raise ValueError(f"kind is n or p, not {kind!r}")
    device = f"sg13g2_lv_{kind}mos"
    path, text = _read(tech, MOS, folder and Path(folder) / MOS)
    found = {}
    for key in MOS_KEYS:
        match = re.search(rf"(?im)^\s*\.param\s+{device}_{key}_mm\s*=\s*{NUMBER}\s*$", text)
        if not match:
            raise TechError(f"{path} gives no {device}_{key}_mm")
        found[key] = float(match[1])

    # both area terms must be over sqrt(m l w) in um2, as the hand figure takes them
    path, text = _read(tech, MOS_MOD, folder and Path(folder) / MOS_MOD)
    for key, nominal in (("delvto", "0"), ("factuo", "1")):
        form = rf"{key}\s*=\s*'agauss\(\s*{nominal}\s*,\s*{device}_{key}_mm\s*/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)\s*,\s*{MM_OK}\s*\)'"
        if not re.search(form, text):
            raise TechError(f"{path} does not draw {key} of {device} over sqrt(m l w)")
    return found


# Hand figures -------------------------------------------------------------------------------------
def cap_error_sigma(params, coefficient: float) -> float:
    """Sigma in % of the cap_ratio bench's signed error of a CapArray, each unit one cap_cmim with
    draws of its own. Binary: the top bit against its weight. Bank: B0 (two units) against the
    mean of all nets."""
    unit = coefficient / math.sqrt(params.unit_w * params.unit_l)
    if params.mode == "binary":
        top = 2 ** (params.bits - 1)
        return 100 * unit * math.sqrt(1 + 1 / top)
    nets = params.units // 2
    return 100 * unit * math.sqrt((1 - 1 / nets) / 2)


def mirror_ratio_sigma(params, gm_id: float, spreads: dict[str, float]) -> tuple[float, float]:
    """Sigma in % of the mirror_ratio bench's signed error of a Mirror, each finger one instance
    with draws of its own, as extracted. Returns the threshold term alone (Pelgrom) and all four
    terms, with the current taken as proportional to factuo, W and 1 / L."""
    area = params.finger_w * params.length
    vth      = gm_id * spreads["delvto"] / math.sqrt(area)
    mobility = spreads["factuo"] / math.sqrt(area)
    width    = spreads["dw"] / (params.finger_w * 1e-6)
    length   = spreads["dl"] / (params.length * 1e-6)
    fingers  = 1 / params.unit_fingers + 1 / (params.ratio * params.unit_fingers)
    total    = math.sqrt(vth ** 2 + mobility ** 2 + width ** 2 + length ** 2)
    return 100 * vth * math.sqrt(fingers), 100 * total * math.sqrt(fingers)
