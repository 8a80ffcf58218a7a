# ==================================================================================================
# design.py
# Sizes of the npath_mixer block from the model
# ==================================================================================================
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..params import bounds
from ..primitives.cap_array import CapArray
from ..primitives.switch_pair import SwitchPair
from ..tech import Tech, load
from . import kit, twopath
from .network import boosted_resistance
from .twopath import SizingError
from .wiring import pair_wiring, resistances

# Inputs -------------------------------------------------------------------------------------------
F_LO            = 433e6   # Hz
F_IF            = 0.5e6   # Hz, the wanted tone's offset
F_OFFSET        = 10e6    # Hz, the offset tone of row 3
ATTEN_MARGIN_DB = 1.0     # over row 3, at its worst corner
RIF_LOSS_DB     = 0.1     # of A_V0, given to the bias resistors
# The LO chain's overlap row. The gates may both conduct this long in each cycle, so the banks
# are sized with that much charge sharing.
OVERLAP_S       = 5e-12
# The block's own routes from RF to COM and from each OUT bus to its pin, in squares of Metal2.
# The block's layout must stay within them.
ROUTE_SQUARES   = 20
ROUTE_LAYER     = "Metal2"
WIRING_VARIANT  = "hrhc"
FINGER_STEP     = 0.05    # um
RPPD_STEP       = 1.0     # um
CAP_PROBES      = (20.0, 60.0)      # um, sides that fit the unit's capacitance law
RPPD_PROBES     = (20.0, 200.0)     # um, lengths that fit the rppd's resistance law

# Crossings outside the specification's corners, printed and never sized to: slow and cold, fast
# and hot at the low supply, and the passives against the transistors.
CROSSINGS = (kit.Corner("ss_1v08_m40", "ss", 1.08, -40),
             kit.Corner("ff_1v08_85", "ff", 1.08, 85),
             kit.Corner("ff_wcs", "ff", 1.2, 27, "wcs", "wcs"),
             kit.Corner("ss_bcs", "ss", 1.2, 27, "bcs", "bcs"))

ROW_CORNER_RON   = "ss_hot"
ROW_CORNER_ATTEN = "ff_cold"
NOISE_CORNER     = "tt"


# Results ------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Sizes:
    fingers:       int
    finger_w:      float  # um
    length:        float  # um
    route_squares: int    # of ROUTE_LAYER, the block's routes in the switch path
    unit_side:     float  # um
    units_to_vss:  int    # a node
    units_between: int
    rppd_w:        float  # um
    rppd_l:        float  # um
    lo_budget_ff:  float


@dataclass(frozen=True)
class CornerFigures:
    corner:     kit.Corner
    ron_device: float  # ohm, bare device
    ron_total:  float  # ohm, with the counted wiring and the route allowance
    unit_f:     float
    r_if:       float  # ohm, one rppd
    c_if:       float  # F, effective
    f_bw:       float  # Hz, device Ron and the overlap shunt
    gain_db:    float  # at F_IF against EMF/2
    atten_db:   float


@dataclass(frozen=True)
class Design:
    sizes:       Sizes
    rs:          float
    rsw_min:     float
    ron_row:     float
    ron_target:  float
    wiring:      float  # ohm, the pair's own, counted
    route:       float  # ohm, the allowance
    atten_row:   float
    atten_goal:  float
    c_if_need:   float  # F, effective, at the attenuation corner's cap corner
    r_if_need:   float  # ohm
    idd_row:     float  # A
    vdd_top:     float  # V
    mim_um2:     float
    corners:     tuple[CornerFigures, ...]
    crossings:   tuple[CornerFigures, ...]


# Switch -------------------------------------------------------------------------------------------
def switch_target(rsw_min: float, ron_row: float) -> float:
    """R_sw,min, unless row 1 lies under it."""
    return min(rsw_min, ron_row)


def finger_widths(step: float = FINGER_STEP) -> tuple[float, ...]:
    low, high = bounds(SwitchPair)["finger_w"]
    count = int(round((high - low) / step))
    return tuple(round(low + k * step, 3) for k in range(count + 1))


def route_allowance(tech: Tech) -> float:
    return ROUTE_SQUARES * resistances(tech, WIRING_VARIANT)[ROUTE_LAYER]


def wiring_ohm(fingers: int, finger_w: float, length: float, tech: Tech) -> float:
    return pair_wiring(SwitchPair(fingers=fingers, finger_w=finger_w, length=length),
                       variant=WIRING_VARIANT, tech=tech).worst.ohm


def choose_switch(spec: kit.Spec, target: float, route: float, length: float, folder: Path,
                  tech: Tech) -> tuple[int, float, float, float]:
    """(fingers, finger width, device Ron, wiring) of the narrowest switch that meets the target
    at the Ron row's corner. Fewer fingers come first, since each is a device to simulate."""
    corner = spec.corner(ROW_CORNER_RON)
    low, high = bounds(SwitchPair)["fingers"]
    for fingers in range(low, high + 1, 4):
        probe = kit.Probe(fingers, finger_widths(), length, 0.5, (RPPD_PROBES[0],), (CAP_PROBES[0],))
        ron = kit.measure(corner, probe, folder / f"switch_{fingers}").ron
        for finger_w in sorted(ron):
            if ron[finger_w] + route > target:
                continue
            wiring = wiring_ohm(fingers, finger_w, length, tech)
            if ron[finger_w] + wiring + route <= target:
                return fingers, finger_w, ron[finger_w], wiring
    raise SizingError(f"no switch of the pair's bounds meets {target:.2f} ohm at {corner.name}")


# Passives -----------------------------------------------------------------------------------------
def fit_law(x1: float, y1: float, x2: float, y2: float) -> tuple[float, float]:
    """(slope, offset) of the line through two points."""
    slope = (y2 - y1) / (x2 - x1)
    return slope, y1 - slope * x1


def unit_law(corner: kit.Corner, folder: Path) -> tuple[float, float]:
    """(a, 4 p) of a square unit's capacitance a s^2 + 4 p s at this corner, fitted at two sides."""
    probe = kit.Probe(4, (5.0,), 0.13, 0.5, (RPPD_PROBES[0],), CAP_PROBES)
    cap = kit.measure(corner, probe, folder).cap
    (s1, s2) = CAP_PROBES
    # C / s = a s + 4 p is a line in s
    return fit_law(s1, cap[s1] / s1, s2, cap[s2] / s2)


def unit_side(c_unit: float, law: tuple[float, float], grid: float) -> float:
    """The least square side, on two grid steps, whose unit holds c_unit."""
    a, four_p = law
    side = (-four_p + math.sqrt(four_p ** 2 + 4 * a * c_unit)) / (2 * a)
    step = 2 * grid
    return round(math.ceil(side / step - 1e-9) * step, 3)


def rppd_length(r_need: float, width: float, corner: kit.Corner, folder: Path) -> float:
    probe = kit.Probe(4, (5.0,), 0.13, width, RPPD_PROBES, (CAP_PROBES[0],))
    res = kit.measure(corner, probe, folder).rppd
    (l1, l2) = RPPD_PROBES
    slope, offset = fit_law(l1, res[l1], l2, res[l2])
    return math.ceil((r_need - offset) / slope / RPPD_STEP - 1e-9) * RPPD_STEP


# LO budget ----------------------------------------------------------------------------------------
def lo_budget(spec: kit.Spec) -> tuple[float, float, float]:
    """(row 4 in A, the highest supply, the capacitance switched a cycle that they allow)."""
    idd_row = spec.limit("idd", "max") * 1e-6
    vdd_top = max(corner.vdd for corner in spec.corners)
    return idd_row, vdd_top, idd_row / (vdd_top * F_LO)


# Model at a corner --------------------------------------------------------------------------------
def shunt(r_if: float, rsw: float) -> float:
    """The bias resistor beside the overlap shunt, from each node."""
    overlap = twopath.overlap_shunt(rsw, F_LO, OVERLAP_S)
    return 1 / (1 / r_if + 1 / overlap)


def corner_figures(design_sizes: Sizes, corner: kit.Corner, rs: float, wiring: float, route: float,
                   folder: Path) -> CornerFigures:
    probe = kit.Probe(design_sizes.fingers, (design_sizes.finger_w,), design_sizes.length,
                      design_sizes.rppd_w, (design_sizes.rppd_l,), (design_sizes.unit_side,))
    figures = kit.measure(corner, probe, folder)
    ron = figures.ron[design_sizes.finger_w]
    unit = figures.cap[design_sizes.unit_side]
    r_if = figures.rppd[design_sizes.rppd_l]
    c_if = twopath.effective_capacitance(design_sizes.units_to_vss * unit,
                                         design_sizes.units_between * unit)
    # Least resistance widens the band most, so the attenuation is taken on the bare device.
    r_load = shunt(r_if, ron)
    f_bw = twopath.bandwidth(rs, ron, c_if, r_load)
    gain = twopath.output_gain(F_IF, rs, ron + wiring + route, c_if, shunt(r_if, ron + wiring + route))
    return CornerFigures(corner, ron, ron + wiring + route, unit, r_if, c_if, f_bw,
                         20 * math.log10(gain), twopath.attenuation_db(F_IF, F_OFFSET, f_bw))


# Sizing -------------------------------------------------------------------------------------------
def size(folder: Path, spec: kit.Spec | None = None, tech: Tech | None = None) -> Design:
    spec = spec or kit.read_spec()
    tech = tech or load()
    rs = boosted_resistance()

    # switch
    rsw_min = twopath.rsw_min(rs)
    ron_row = spec.limit("ron", "max")
    target = switch_target(rsw_min, ron_row)
    route = route_allowance(tech)
    length = tech.size("nmos_minL")
    fingers, finger_w, _, wiring = choose_switch(spec, target, route, length, folder, tech)

    # bias resistors
    # A_V0 keeps R_IF / (2 (Rs + Rsw) + R_IF) of 8/pi, at the highest Rsw.
    keep = 10 ** (-RIF_LOSS_DB / 20)
    r_if_need = keep / (1 - keep) * 2 * (rs + target)
    rppd_w = tech.size("rppd_minW")
    attenuation_corner = spec.corner(ROW_CORNER_ATTEN)
    rppd_l = rppd_length(r_if_need, rppd_w, attenuation_corner, folder / "rppd")

    # banks
    # Equal units to VSS and between the nodes keep c_g = c_d, at half the MIM of grounded banks
    # and twice their LO-rate ripple. The counts stay even so that the half-units fault halves them.
    atten_row = spec.limit("atten", "min")
    goal = atten_row + ATTEN_MARGIN_DB
    probe = kit.Probe(fingers, (finger_w,), length, rppd_w, (rppd_l,), (CAP_PROBES[0],))
    at_corner = kit.measure(attenuation_corner, probe, folder / "attenuation_corner")
    ron_low, r_if_low = at_corner.ron[finger_w], at_corner.rppd[rppd_l]
    f_need = twopath.bandwidth_for_attenuation(goal, F_IF, F_OFFSET)
    c_if_need = twopath.capacitance_for_bandwidth(f_need, rs, ron_low, shunt(r_if_low, ron_low))
    # Each group is one bank array, so its count keeps to the array's bounds.
    law = unit_law(attenuation_corner, folder / "unit")
    side_low, side_high = bounds(CapArray)["unit_w"]
    units_low, units_high = bounds(CapArray)["units"]
    for count in range(units_low, units_high + 1, 2):
        side = unit_side(c_if_need / (3 * count), law, tech.grid)
        if side <= side_high:
            break
    else:
        raise SizingError(f"no bank of up to {units_high} units a group holds {c_if_need * 1e12:.1f} pF")
    side = max(side, side_low)

    idd_row, vdd_top, budget = lo_budget(spec)

    sizes = Sizes(fingers, finger_w, length, ROUTE_SQUARES, side, count, count, rppd_w, rppd_l,
                  round(budget * 1e15, 1))
    corners = tuple(corner_figures(sizes, corner, rs, wiring, route, folder / f"corner_{corner.name}")
                    for corner in spec.corners)
    crossings = tuple(corner_figures(sizes, corner, rs, wiring, route, folder / f"crossing_{corner.name}")
                      for corner in CROSSINGS)
    return Design(sizes, rs, rsw_min, ron_row, target, wiring, route, atten_row, goal, c_if_need,
                  r_if_need, idd_row, vdd_top, 3 * count * side * side, corners, crossings)
