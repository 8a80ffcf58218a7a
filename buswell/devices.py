"""The one MOS finger-array drawer that the primitives share.

A finger array is one Activ rectangle crossed by vertical GatPoly fingers. Between and beside the
fingers lie source/drain strips, each with a column of contacts and a Metal1 strip. The caller
decides which strip is which net and how the gates are joined.
"""
from __future__ import annotations

from dataclasses import dataclass

from .geometry import Box, Drawer, even_width, fit_row
from .params import ParamError


@dataclass(frozen=True)
class FingerArray:
    activ: Box
    fingers: tuple[Box, ...]  # GatPoly of each finger, with its end caps (Gat.c)
    strips: tuple[Box, ...]  # Metal1 of each source/drain strip, left to right (fingers + 1)
    pitch: float  # finger pitch: length plus one source/drain strip
    endcap: float  # GatPoly extension over Activ (Gat.c)


def strip_pitch(d: Drawer, length: float) -> float:
    """Finger pitch: the gate plus a strip that holds one contact column (Cnt.a) spaced Cnt.f
    from the gate on each side."""
    t = d.tech
    return t.snap(length + t.rule("Cnt_a") + 2 * t.rule("Cnt_f"), up=True)


def strip_metal_width(d: Drawer, pitch: float) -> float:
    """The widest Metal1 strip that keeps M1.b from its neighbours without reaching the width
    (M1.e_w) at which the wider spacing M1.e applies, and that holds a Via1 (V1.a + 2 V1.c)."""
    t = d.tech
    w = even_width(min(pitch - t.rule("M1_e"), t.rule("M1_e_w") - t.grid), t.grid)
    need = max(t.rule("M1_a"), t.rule("V1_a") + 2 * t.rule("V1_c"), t.rule("Cnt_a") + 2 * t.rule("M1_c"))
    if w < need - 1e-9:
        raise ValueError(f"finger pitch {pitch} um leaves no room for a Metal1 strip of {need} um")
    return round(w, 6)


def strip_metal2_width(d: Drawer, pitch: float) -> float:
    """The widest Metal2 over a strip that keeps Mn.b from its neighbours without reaching the
    width (Mn.e_w) at which the wider spacing Mn.e applies; it holds a Via1 and a Via2."""
    t = d.tech
    return even_width(min(pitch - t.rule("Mn_e"), t.rule("Mn_e_w") - t.grid), t.grid)


def via1_column(d: Drawer, strip: Box) -> list[float]:
    """Centres (y) of the Via1 column that a strip's Metal1 holds with V1.c1 end caps: an even
    count, at least two, so that a strip beside the array's edge can take exactly half."""
    t = d.tech
    v1c1 = t.rule("V1_c1")
    ys = [strip.y0 + v1c1 + y for y in fit_row(strip.h - 2 * v1c1, t.rule("V1_a"), t.rule("V1_b"), t.grid, even=True)]
    if len(ys) < 2:
        raise ParamError(f"a strip of {strip.h:.3f} um holds fewer than two Via1")
    return ys


def area_growth(d: Drawer, width: float, length: float, rule: str = "Mn_d") -> float:
    """How far a pad of width x length must grow at each end to reach the least area `rule`."""
    t = d.tech
    return t.snap(max(0.0, (t.rule(rule) / width - length) / 2), up=True)


def finger_array(d: Drawer, n_fingers: int, width: float, length: float,
                 x0: float = 0.0, y0: float = 0.0, half_cut_strips: tuple[int, ...] = ()) -> FingerArray:
    """Draws Activ, the GatPoly fingers with their end caps, and each strip's contacts and
    Metal1. Strips listed in half_cut_strips get every other contact: an edge strip that serves
    one finger then has the contact resistance per finger of an inner strip that serves two."""
    t = d.tech
    a, b, c = t.rule("Cnt_a"), t.rule("Cnt_b"), t.rule("Cnt_c")
    f, gc, m1c1 = t.rule("Cnt_f"), t.rule("Gat_c"), t.rule("M1_c1")
    pitch = strip_pitch(d, length)
    edge = c + a + f  # Activ from its edge to the first gate
    activ = Box(x0, y0, x0 + 2 * edge + (n_fingers - 1) * pitch + length, y0 + width)
    d.rect("Activ", activ)
    fingers = []
    for k in range(n_fingers):
        gx = x0 + edge + k * pitch
        fingers.append(d.rect("GatPoly", Box(gx, y0 - gc, gx + length, y0 + width + gc)))
    ms = strip_metal_width(d, pitch)
    # With half-cut strips every strip gets an even count, so that half is exact.
    ys = [y0 + c + y for y in fit_row(width - 2 * c, a, b, t.grid, even=bool(half_cut_strips))]
    if not ys or (half_cut_strips and len(ys) < 2):
        raise ValueError(f"finger width {width} um holds too few contacts")
    strips = []
    for k in range(n_fingers + 1):
        sx = x0 + c + a / 2 + k * pitch
        col = ys[::2] if k in half_cut_strips else ys
        d.cuts("Cont", [(sx, y) for y in col], a)
        # Metal1 over the whole strip, ending M1.c1 past the contact row's ends (Cnt.c from Activ's)
        strips.append(d.rect("Metal1", Box(sx - ms / 2, y0 + c - m1c1, sx + ms / 2, y0 + width - c + m1c1)))
    return FingerArray(activ, tuple(fingers), tuple(strips), pitch, gc)


@dataclass(frozen=True)
class MimUnit:
    mim: Box  # the MIM (36/0): the capacitor's area, w x l of its cap_cmim
    vias: Box  # the extent of the Vmim array, which the top plate's TopMetal1 must enclose (TV1.d)
    n_vias: int


def mim_unit(d: Drawer, mim: Box, via_region: Box | None = None) -> MimUnit:
    """The one MIM unit drawer: a MIM rectangle and its Vmim array, as the kit's cmim PCell draws
    them (libs.tech/klayout/python/sg13g2_pycell_lib/ihp/cmim_code.py): TV1.a cuts, MIM.d from the
    MIM's edge, spaced twice TV1.b apart as that PCell spaces them. The caller draws the plates:
    Metal5 under the MIM with MIM.c enclosure, TopMetal1 over the vias with TV1.d enclosure.
    via_region, inside the MIM less MIM.d, holds the vias where a top plate must keep clear of a
    neighbour; by default the vias fill the MIM less MIM.d."""
    t = d.tech
    a, enc, space = t.rule("TV1_a"), t.rule("Mim_d"), 2 * t.rule("TV1_b")
    inner = mim.grow(-enc)
    region = via_region or inner
    if (region.x0 < inner.x0 - 1e-9 or region.y0 < inner.y0 - 1e-9
            or region.x1 > inner.x1 + 1e-9 or region.y1 > inner.y1 + 1e-9):
        raise ValueError(f"Vmim region {region} reaches within MIM.d of the MIM {mim}")
    xs = fit_row(region.w, a, space, t.grid)
    ys = fit_row(region.h, a, space, t.grid)
    if not xs or not ys:
        raise ValueError(f"a MIM of {mim.w:.3f} x {mim.h:.3f} um holds no Vmim (TV1.a + 2 MIM.d)")
    d.rect("MIM", mim)
    centres = [(region.x0 + x, region.y0 + y) for x in xs for y in ys]
    d.cuts("Vmim", centres, a)
    vias = Box(region.x0 + xs[0] - a / 2, region.y0 + ys[0] - a / 2,
               region.x0 + xs[-1] + a / 2, region.y0 + ys[-1] + a / 2)
    return MimUnit(mim, vias, len(centres))
