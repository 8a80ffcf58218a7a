# ==================================================================================================
# devices.py
# Finger arrays, guard rings and MIM units
# ==================================================================================================
from __future__ import annotations

import math
from dataclasses import dataclass

from .geometry import Box, Drawer, even_width, fit_row
from .params import ParamError, bounded
from .tech import Tech

# Drain and output buses of the pair and the mirror. A few squares across a 5 um finger, far
# below the devices' own resistance.
BUS_WIDTH = 1.0  # um


def ring_width():
    """The guard-ring width field that every ringed primitive offers."""
    return bounded(0.5, 0.3, 2.0, unit="um", about="width of the guard ring")


# Finger array -------------------------------------------------------------------------------------
@dataclass(frozen=True)
class FingerArray:
    activ:   Box
    fingers: tuple[Box, ...]  # GatPoly with end caps
    strips:  tuple[Box, ...]  # Metal1 of each source/drain strip, left to right
    pitch:   float
    endcap:  float


def column_offsets(size: float, space: float, columns: int) -> list[float]:
    """x offsets from a strip's centre of `columns` columns of cuts."""
    return [round((j - (columns - 1) / 2) * (size + space), 6) for j in range(columns)]


def strip_pitch(draw: Drawer, length: float, columns: int = 1) -> float:
    tech = draw.tech
    cut, space = tech.rule("Cnt_a"), tech.rule("Cnt_b")
    gap = columns * cut + (columns - 1) * space + 2 * tech.rule("Cnt_f")
    if columns == 1:
        return tech.snap(length + gap, up=True)

    # The kit's deck joins Via1 that lie exactly V1.b1 apart into one array, so the Via1 pairs of
    # neighbouring strips keep one grid step more. An even number of grid steps between gates
    # puts each strip's centre on the grid.
    via, via_space = tech.rule("V1_a"), tech.rule("V1_b")
    via_pitch = columns * via + (columns - 1) * via_space + tech.rule("V1_b1") + tech.grid
    gap = max(gap, via_pitch - length)
    return round(length + 2 * tech.grid * math.ceil(gap / (2 * tech.grid) - 1e-6), 6)


def strip_metal_width(draw: Drawer, pitch: float, length: float, columns: int = 1) -> float:
    """A one-column strip stops one grid step short of M1.e_w, so the narrow spacing M1.b still
    holds between neighbours. A two-column strip is wide and keeps M1.e."""
    tech = draw.tech
    width = pitch - tech.rule("M1_e")
    if columns == 1:
        width = min(width, tech.rule("M1_e_w") - tech.grid)
    else:
        # no wider than the diffusion between two gates, so that an edge strip stays over Activ
        width = min(width, pitch - length)
    width = even_width(width, tech.grid)
    via_span = columns * tech.rule("V1_a") + (columns - 1) * tech.rule("V1_b")
    cont_span = columns * tech.rule("Cnt_a") + (columns - 1) * tech.rule("Cnt_b")
    need = max(tech.rule("M1_a"), via_span + 2 * tech.rule("V1_c"),
               cont_span + 2 * tech.rule("M1_c"))
    if width < need - 1e-9:
        raise ValueError(f"finger pitch {pitch} um leaves no room for a Metal1 strip of {need} um")
    return round(width, 6)


def strip_metal2_width(draw: Drawer, pitch: float, columns: int = 1) -> float:
    tech = draw.tech
    width = pitch - tech.rule("Mn_e")
    if columns == 1:
        width = min(width, tech.rule("Mn_e_w") - tech.grid)
    width = even_width(width, tech.grid)
    need = columns * tech.rule("V1_a") + (columns - 1) * tech.rule("V1_b") + 2 * tech.rule("Mn_c")
    if width < need - 1e-9:
        raise ValueError(f"finger pitch {pitch} um leaves no room for a Metal2 strip of {need} um")
    return width


def via1_column(draw: Drawer, strip: Box) -> list[float]:
    """The count is even and at least two, so that an edge strip can take exactly half."""
    tech = draw.tech
    end = tech.rule("V1_c1")
    rows = fit_row(strip.h - 2 * end, tech.rule("V1_a"), tech.rule("V1_b"), tech.grid, even=True)
    ys = [strip.y0 + end + y for y in rows]
    if len(ys) < 2:
        raise ParamError(f"a strip of {strip.h:.3f} um holds fewer than two Via1")
    return ys


def area_growth(draw: Drawer, width: float, length: float, rule: str = "Mn_d") -> float:
    """Growth at each end of a pad that brings it to the least area of `rule`."""
    tech = draw.tech
    return tech.snap(max(0.0, (tech.rule(rule) / width - length) / 2), up=True)


def finger_array(draw: Drawer, n_fingers: int, width: float, length: float,
                 x0: float = 0.0, y0: float = 0.0, half_cut_strips: tuple[int, ...] = (),
                 columns: int = 1) -> FingerArray:
    """Strips in half_cut_strips get every other contact of their column. An edge strip serves
    one finger, so it then has the contact resistance per finger of an inner strip, which serves
    two. Strips of two columns are always fully cut."""
    tech = draw.tech
    cut, cut_space, cut_enclosure = tech.rule("Cnt_a"), tech.rule("Cnt_b"), tech.rule("Cnt_c")
    cut_to_gate, endcap, metal_end = tech.rule("Cnt_f"), tech.rule("Gat_c"), tech.rule("M1_c1")
    if columns not in (1, 2):
        raise ValueError(f"a strip holds one or two columns of contacts, not {columns}")
    if columns == 2 and half_cut_strips:
        raise ValueError("only strips of one column of contacts can be half cut")
    pitch = strip_pitch(draw, length, columns)
    group = columns * cut + (columns - 1) * cut_space
    if columns == 1:
        edge = cut_enclosure + group + cut_to_gate
    else:
        # the strips centred between the gates
        edge = cut_enclosure + group / 2 + (pitch - length) / 2

    # diffusion and fingers
    activ = Box(x0, y0, x0 + 2 * edge + (n_fingers - 1) * pitch + length, y0 + width)
    draw.rect("Activ", activ)
    fingers = []
    for k in range(n_fingers):
        gate_x = x0 + edge + k * pitch
        fingers.append(draw.rect("GatPoly", Box(gate_x, y0 - endcap, gate_x + length, y0 + width + endcap)))

    # strips
    metal_width = strip_metal_width(draw, pitch, length, columns)
    halved = bool(half_cut_strips)
    span = fit_row(width - 2 * cut_enclosure, cut, cut_space, tech.grid, even=halved)
    ys = [y0 + cut_enclosure + y for y in span]
    if not ys or (halved and len(ys) < 2):
        raise ValueError(f"finger width {width} um holds too few contacts")
    offsets = column_offsets(cut, cut_space, columns)
    strips = []
    for k in range(n_fingers + 1):
        x = x0 + cut_enclosure + group / 2 + k * pitch
        if k in half_cut_strips:
            centres = [(x, y) for y in ys[::2]]
        else:
            centres = [(x + dx, y) for dx in offsets for y in ys]
        draw.cuts("Cont", centres, cut)
        strip = Box(x - metal_width / 2, y0 + cut_enclosure - metal_end,
                    x + metal_width / 2, y0 + width - cut_enclosure + metal_end)
        strips.append(draw.rect("Metal1", strip))
    return FingerArray(activ, tuple(fingers), tuple(strips), pitch, endcap)


# Metal lines and via arrays -----------------------------------------------------------------------
def metal_space(tech: Tech, width: float) -> float:
    """Least space beside a Metal2 to Metal5 line of this width over a long parallel run."""
    if width >= tech.rule("Mn_f_w"):
        return tech.rule("Mn_f")
    if width > tech.rule("Mn_e_w"):
        return tech.rule("Mn_e")
    return tech.rule("Mn_b")


def via_least_side(tech: Tech) -> float:
    """Width of a line that holds two Via2 to Via4 cuts side by side."""
    return 2 * tech.rule("Vn_a") + tech.rule("Vn_b") + 2 * tech.rule("Vn_c1")


def via_array(draw: Drawer, layer: str, overlap: Box) -> int:
    """Fills the overlap of two metals with cuts, each enclosed by Vn.c1 on every side. Arrays of
    more than Vn_b1_nr cuts each way keep the wider space Vn.b1."""
    tech = draw.tech
    size, region = tech.rule("Vn_a"), overlap.grow(-tech.rule("Vn_c1"))
    least_wide = int(tech.rule("Vn_b1_nr"))
    for space in (tech.rule("Vn_b"), tech.rule("Vn_b1")):
        xs = fit_row(region.w, size, space, tech.grid)
        ys = fit_row(region.h, size, space, tech.grid)
        if min(len(xs), len(ys)) <= least_wide:
            break
    count = len(xs) * len(ys)
    if count < 2:
        raise ValueError(f"{layer} over {overlap} holds {count} cut; two are needed")
    draw.cuts(layer, [(region.x0 + x, region.y0 + y) for x in xs for y in ys], size)
    return count


# Guard ring ---------------------------------------------------------------------------------------
@dataclass(frozen=True)
class RingShape:
    inner: Box  # after growth to the contact lattice
    outer: Box
    pin:   Box  # Metal1 of the bottom side


def clearance(tech: Tech) -> float:
    """Twice the largest spacing that applies between a ring and the devices inside it."""
    return 2 * max(tech.rule("Act_b"), tech.rule("M1_e"), tech.rule("Gat_d"), tech.rule("pSD_c1") + tech.rule("Cnt_g1"))


def contact_pitch(tech: Tech, width: float) -> tuple[float, int]:
    """Pitch of the ring's contact lattice and its number of rows. The corners hold square
    arrays, and past Cnt.b1_nr rows the wider spacing Cnt.b1 applies to them."""
    cut, space, enclosure = tech.rule("Cnt_a"), tech.rule("Cnt_b"), tech.rule("Cnt_c")
    rows = int((width - 2 * enclosure - cut) / (cut + space) + 1e-9) + 1
    if rows > tech.rule("Cnt_b1_nr"):
        space = tech.rule("Cnt_b1")
        rows = int((width - 2 * enclosure - cut) / (cut + space) + 1e-9) + 1
    return round(cut + space, 6), rows


def lattice_size(tech: Tech, size: float, width: float) -> float:
    """The least outer size that holds size + 2 width and that the contact lattice fills."""
    cut, enclosure = tech.rule("Cnt_a"), tech.rule("Cnt_c")
    pitch, _ = contact_pitch(tech, width)
    steps = math.ceil((size + 2 * width - 2 * enclosure - cut) / pitch - 1e-9)
    return tech.snap(2 * enclosure + cut + steps * pitch)


def draw_ring(draw: Drawer, kind: str, box: Box, width: float, sides: str = "all") -> RingShape:
    """The box is grown to the contact lattice, so that the contact row runs unbroken round
    every corner. sides="bottom" draws a tie bar, not a ring."""
    tech = draw.tech
    cut, enclosure = tech.rule("Cnt_a"), tech.rule("Cnt_c")
    pitch, rows = contact_pitch(tech, width)
    outer_w, outer_h = lattice_size(tech, box.w, width), lattice_size(tech, box.h, width)

    # outline
    grow_x = tech.grid * math.floor((outer_w - box.w - 2 * width) / 2 / tech.grid + 1e-6)
    grow_y = tech.grid * math.floor((outer_h - box.h - 2 * width) / 2 / tech.grid + 1e-6)
    x0, y0 = tech.snap(box.x0 - grow_x - width), tech.snap(box.y0 - grow_y - width)
    outer = Box(x0, y0, x0 + outer_w, y0 + outer_h)
    inner = outer.grow(-width)
    bands = {
        "bottom": Box(outer.x0, outer.y0, outer.x1, inner.y0),
        "top":    Box(outer.x0, inner.y1, outer.x1, outer.y1),
        "left":   Box(outer.x0, inner.y0, inner.x0, inner.y1),
        "right":  Box(inner.x1, inner.y0, outer.x1, inner.y1),
    }
    drawn = list(bands) if sides == "all" else [sides]

    # diffusion and implant
    for side in drawn:
        draw.rect("Activ", bands[side])
        draw.rect("Metal1", bands[side])
    if kind == "ptap":
        for side in drawn:
            draw.rect("pSD", bands[side].grow(tech.rule("pSD_c1")))
    elif kind == "ntap":
        draw.rect("NWell", (outer if sides == "all" else bands[sides]).grow(tech.rule("NW_e")))
    else:
        raise ParamError(f"guard ring kind {kind!r}: must be ptap or ntap")

    # contact lattice
    nx = int(round((outer_w - 2 * enclosure - cut) / pitch)) + 1
    ny = int(round((outer_h - 2 * enclosure - cut) / pitch)) + 1
    band = bands.get(sides)
    edge_rows = [j for j in range(ny) if j < rows or j >= ny - rows]
    centres = []
    for i in range(nx):
        x = outer.x0 + enclosure + cut / 2 + i * pitch
        column = range(ny) if i < rows or i >= nx - rows else edge_rows
        for j in column:
            y = outer.y0 + enclosure + cut / 2 + j * pitch
            if sides == "all" or band.x0 < x < band.x1 and band.y0 < y < band.y1:
                centres.append((x, y))
    draw.cuts("Cont", centres, cut)
    return RingShape(inner, outer, bands["bottom"])


# MIM unit -----------------------------------------------------------------------------------------
@dataclass(frozen=True)
class MimUnit:
    mim:    Box
    vias:   Box  # extent of the Vmim array, which TopMetal1 must enclose by TV1.d
    n_vias: int


def mim_unit(draw: Drawer, mim: Box, via_region: Box | None = None) -> MimUnit:
    """Vmim cuts are spaced twice TV1.b apart, as the kit's cmim PCell spaces them. The caller
    draws both plates. A via_region keeps the vias clear of a neighbour's top plate."""
    tech = draw.tech
    cut, enclosure, space = tech.rule("TV1_a"), tech.rule("Mim_d"), 2 * tech.rule("TV1_b")
    inner = mim.grow(-enclosure)
    region = via_region or inner
    if (region.x0 < inner.x0 - 1e-9 or region.y0 < inner.y0 - 1e-9
            or region.x1 > inner.x1 + 1e-9 or region.y1 > inner.y1 + 1e-9):
        raise ValueError(f"Vmim region {region} reaches within MIM.d of the MIM {mim}")
    xs = fit_row(region.w, cut, space, tech.grid)
    ys = fit_row(region.h, cut, space, tech.grid)
    if not xs or not ys:
        raise ValueError(f"a MIM of {mim.w:.3f} x {mim.h:.3f} um holds no Vmim (TV1.a + 2 MIM.d)")
    draw.rect("MIM", mim)
    centres = [(region.x0 + x, region.y0 + y) for x in xs for y in ys]
    draw.cuts("Vmim", centres, cut)
    vias = Box(region.x0 + xs[0] - cut / 2, region.y0 + ys[0] - cut / 2,
               region.x0 + xs[-1] + cut / 2, region.y0 + ys[-1] + cut / 2)
    return MimUnit(mim, vias, len(centres))
