# ==================================================================================================
# network.py
# Front-end matching network: boost and resonance
# ==================================================================================================
# The network of "A 0.8V, 152 uW, 433 MHz Mixer-First Receiver with a Self-Adjusted Frequency
# Tracking Loop", section II.B (eqs. 7 and 8), with the paper's components. Its own figures are
# comparisons only, and nothing is sized to them.
from __future__ import annotations

import math

from .twopath import GAMMA, SizingError, rsw_min

# the paper's network and antenna
ANTENNA_OHM = 50.0
C1_F        = 23e-12
C2_F        = 16e-12
L1_H        = 15e-9

# the paper's own figures
PAPER_CENTRE_HZ = 433e6
PAPER_RSW_OHM   = 9.5


def _positive(**values: float) -> None:
    for name, value in values.items():
        if not value > 0 or math.isinf(value):
            raise SizingError(f"{name} = {value!r}: must be a finite value above zero")


def boosted_resistance(rs: float = ANTENNA_OHM, c1: float = C1_F, c2: float = C2_F) -> float:
    """Rs (1 + C1/C2)^2 (eq. 8)."""
    _positive(rs=rs, c1=c1, c2=c2)
    return rs * (1 + c1 / c2) ** 2


def series_capacitance(c1: float = C1_F, c2: float = C2_F) -> float:
    """C_T = C1 C2 / (C1 + C2)."""
    _positive(c1=c1, c2=c2)
    return c1 * c2 / (c1 + c2)


def resonance(l1: float = L1_H, c1: float = C1_F, c2: float = C2_F) -> float:
    """1 / (2 pi sqrt(L1 C_T)) in Hz (eq. 7)."""
    _positive(l1=l1)
    return 1 / (2 * math.pi * math.sqrt(l1 * series_capacitance(c1, c2)))


def comparisons(gamma: float = GAMMA) -> list[tuple[str, float, float, str]]:
    """(figure, recomputed, the paper's, unit) for each figure that the paper states."""
    return [
        ("resonance of the network, eq. 7", resonance() / 1e6, PAPER_CENTRE_HZ / 1e6, "MHz"),
        ("R_sw,min against the bare antenna, eq. 6", rsw_min(ANTENNA_OHM, gamma), PAPER_RSW_OHM, "ohm"),
    ]
