# ==================================================================================================
# twopath.py
# LTI model of the two-path passive mixer
# ==================================================================================================
# Equations 1 to 6 of "A 0.8V, 152 uW, 433 MHz Mixer-First Receiver with a Self-Adjusted Frequency
# Tracking Loop", section II.B, with the split banks and the overlap shunt added. SI units
# throughout, bandwidths in Hz. R_IF is a resistor from each baseband node to ground, and
# math.inf leaves it open.
from __future__ import annotations

import math

# scaling factor of the two-path LTV model
GAMMA = 0.203


class SizingError(ValueError):
    """An input for which the model has no meaning."""


# Input checks -------------------------------------------------------------------------------------
def _positive(**values: float) -> None:
    for name, value in values.items():
        if not value > 0:
            raise SizingError(f"{name} = {value!r}: must be above zero")


def _switch(rsw: float) -> None:
    # Zero stands for the ideal switch of the noise figure's limit.
    if not rsw >= 0 or math.isinf(rsw):
        raise SizingError(f"rsw = {rsw!r}: must be zero or a finite resistance above it")


def _gamma(gamma: float) -> None:
    if not 0 < gamma < 0.25:
        raise SizingError(f"gamma = {gamma!r}: must lie above 0 and below 1/4, or R_sw,min = "
                          "(1 - 4 gamma) Rs is not positive")


def _harmonic(n: int) -> None:
    if isinstance(n, bool) or not isinstance(n, int) or n < 1 or n % 2 == 0:
        raise SizingError(f"n = {n!r}: must be an odd LO harmonic, 1, 3, 5 ..")


def _checked(rs: float, rsw: float, r_if: float, gamma: float = GAMMA) -> None:
    _positive(rs=rs, r_if=r_if)
    _switch(rsw)
    _gamma(gamma)


# Split banks --------------------------------------------------------------------------------------
def effective_capacitance(c_g: float, c_d: float = 0.0) -> float:
    """C_IF of banks with c_g from each node to ground and c_d between the nodes. Only one path
    conducts at a time, so c_d counts twice beside grounded caps and not at all alone."""
    _positive(c_g=c_g)
    if not c_d >= 0 or math.isinf(c_d):
        raise SizingError(f"c_d = {c_d!r}: must be zero or a finite capacitance above it")
    if c_g < c_d / 2:
        raise SizingError(f"c_g = {c_g!r} is below c_d / 2 = {c_d / 2!r}: the LO-rate ripple grows "
                          "as (c_g + c_d) / c_g, and the banks need c_g >= c_d / 2")
    return c_g + 2 * c_d


def ripple_factor(c_g: float, c_d: float = 0.0) -> float:
    """Growth of the LO-rate ripple on a node against grounded caps alone."""
    effective_capacitance(c_g, c_d)
    return (c_g + c_d) / c_g


# Equations 1 to 3 ---------------------------------------------------------------------------------
def shunt_resistance(rs: float, rsw: float, r_if: float = math.inf, n: int = 1,
                     gamma: float = GAMMA) -> float:
    """Virtual shunt resistance R_sh,n near the n-th LO harmonic (eq. 1)."""
    _checked(rs, rsw, r_if, gamma)
    _harmonic(n)
    series = rs + rsw
    if math.isinf(r_if):
        return 2 * gamma * series / (n * n - 2 * gamma)
    return 2 * gamma * series * r_if / (2 * series * (n * n - gamma) + r_if * (n * n - 2 * gamma))


def input_impedance(rs: float, rsw: float, c_if: float, f_if: float, r_if: float = math.inf,
                    n: int = 1, gamma: float = GAMMA) -> complex:
    """Z_in at n f_LO + f_if (eq. 2). The paper writes the capacitor's term as 1/(j n w_IF C_IF)."""
    _positive(c_if=c_if)
    if not f_if >= 0:
        raise SizingError(f"f_if = {f_if!r}: must be zero or above")
    admittance = 1 / shunt_resistance(rs, rsw, r_if, n, gamma) + 1j * n * 2 * math.pi * f_if * c_if
    if not math.isinf(r_if):
        admittance += 1 / r_if
    return rsw + 1 / admittance


def input_gain(rs: float, rsw: float, c_if: float, f_if: float, r_if: float = math.inf,
               gamma: float = GAMMA) -> complex:
    """V_in / V_RF at the fundamental (eq. 3)."""
    z_in = input_impedance(rs, rsw, c_if, f_if, r_if, 1, gamma)
    return z_in / (z_in + rs)


# Equation 4 ---------------------------------------------------------------------------------------
def dc_gain(rs: float, rsw: float, r_if: float = math.inf) -> float:
    """A_V0, single-ended RF (against EMF/2) to differential baseband, 8/pi with R_IF open."""
    _checked(rs, rsw, r_if)
    if math.isinf(r_if):
        return 8 / math.pi
    return 8 / math.pi * r_if / (2 * (rs + rsw) + r_if)


def bandwidth(rs: float, rsw: float, c_if: float, r_if: float = math.inf) -> float:
    """-3 dB bandwidth f_BW = w_BW / 2 pi of the baseband response."""
    _checked(rs, rsw, r_if)
    _positive(c_if=c_if)
    series = 2 * (rs + rsw)
    if math.isinf(r_if):
        return 1 / (2 * math.pi * series * c_if)
    return (series + r_if) / (2 * math.pi * series * r_if * c_if)


def output_gain(f_if: float, rs: float, rsw: float, c_if: float, r_if: float = math.inf) -> float:
    """|A_V| at f_if, first order."""
    if not f_if >= 0:
        raise SizingError(f"f_if = {f_if!r}: must be zero or above")
    return dc_gain(rs, rsw, r_if) / math.hypot(1, f_if / bandwidth(rs, rsw, c_if, r_if))


def capacitance_for_bandwidth(f_bw: float, rs: float, rsw: float, r_if: float = math.inf) -> float:
    """The C_IF that gives f_bw, eq. 4 solved for C_IF."""
    _positive(f_bw=f_bw)
    # f_BW goes as 1/C_IF
    return bandwidth(rs, rsw, 1.0, r_if) / f_bw


# Attenuation --------------------------------------------------------------------------------------
def attenuation_db(f_low: float, f_high: float, f_bw: float) -> float:
    """Gain at f_low over gain at f_high of a first-order roll-off, in dB."""
    _positive(f_low=f_low, f_bw=f_bw)
    if not f_high > f_low:
        raise SizingError(f"f_high = {f_high!r} must lie above f_low = {f_low!r}")
    return 10 * math.log10((1 + (f_high / f_bw) ** 2) / (1 + (f_low / f_bw) ** 2))


def bandwidth_for_attenuation(atten_db: float, f_low: float, f_high: float) -> float:
    """The f_BW at which attenuation_db(f_low, f_high, f_BW) equals atten_db."""
    _positive(f_low=f_low, atten_db=atten_db)
    if not f_high > f_low:
        raise SizingError(f"f_high = {f_high!r} must lie above f_low = {f_low!r}")
    ratio = 10 ** (atten_db / 10)
    if ratio >= (f_high / f_low) ** 2:
        raise SizingError(f"{atten_db} dB is more than a first-order roll-off gives between "
                          f"{f_low:g} and {f_high:g} Hz")
    return math.sqrt((f_high ** 2 - ratio * f_low ** 2) / (ratio - 1))


# Equations 5 and 6 --------------------------------------------------------------------------------
def noise_figure(rs: float, rsw: float) -> float:
    """Noise figure in dB (eq. 5). The sum of 1/n^2 over odd n is pi^2/8."""
    _positive(rs=rs)
    _switch(rsw)
    if not rsw < rs:
        raise SizingError(f"rsw = {rsw!r} must lie below rs = {rs!r}, where eq. 5 has a pole")
    return 10 * math.log10(2 * (rs + rsw) / (rs - rsw) * math.pi ** 2 / 8)


def rsw_min(rs: float, gamma: float = GAMMA) -> float:
    """R_sw,min = (1 - 4 gamma) Rs (eq. 6), at which Z_in equals Rs with R_IF open."""
    _positive(rs=rs)
    _gamma(gamma)
    return (1 - 4 * gamma) * rs


# Overlap ------------------------------------------------------------------------------------------
def overlap_shunt(rsw: float, f_lo: float, overlap: float) -> float:
    """Resistance from each baseband node to ground that stands for the charge shared while both
    switches conduct, overlap seconds in each LO cycle (the tran bench's overlap_ps). The banks are
    joined through 2 rsw for that time, which averages to 2 rsw T / overlap across them, or
    rsw T / overlap from each node. With two equal overlaps a cycle of t each, rsw T / (2 t)."""
    _positive(rsw=rsw, f_lo=f_lo)
    if not overlap >= 0:
        raise SizingError(f"overlap = {overlap!r}: must be zero or above")
    if overlap == 0:
        return math.inf
    if not overlap < 1 / f_lo:
        raise SizingError(f"overlap = {overlap!r}: both switches on for a whole cycle")
    return rsw / (f_lo * overlap)
