"""guard_ring: a closed ring of diffusion, implant, contacts and Metal1 around a box.

ptap: p+ Activ in pSD, outside NWell, tying the p-substrate around NMOS devices.
ntap: n+ Activ (no pSD) in an NWell that also fills the box, tying the well around PMOS devices.
The contacts sit on one lattice of pitch Cnt.a + Cnt.b from the ring's outer corner, and the box
is grown to fit that lattice, so that the contact row runs unbroken round every corner.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Literal

import gdstk

from ..cell import Cell, Pin
from ..geometry import Box, Drawer
from ..params import ParamError, bounded, check
from ..tech import Tech, load

@dataclass(frozen=True)
class GuardRing:
    kind: Literal["ptap", "ntap"] = "ptap"
    # The box, grown by up to one contact pitch to the ring's lattice, stays under twice LU.a and
    # LU.b across, so that every point inside lies within the latch-up distance of the ring (the
    # guard ring's reach bench measures it; a test holds the bound to the kit's rules).
    inner_w: float = bounded(5.0, 1.0, 39.5, unit="um", about="width of the box inside the ring")
    inner_h: float = bounded(5.0, 1.0, 39.5, unit="um", about="height of the box inside the ring")
    # At least one contact with its Activ enclosure (Cnt.a + 2 Cnt.c); at most a few rows.
    width: float = bounded(0.5, 0.3, 2.0, unit="um", about="width of the ring's diffusion and Metal1")

    def __post_init__(self):
        check(self)


@dataclass(frozen=True)
class RingShape:
    inner: Box  # the box inside the ring, after it was grown to the contact lattice
    outer: Box  # the ring's outer edge (Activ and Metal1)
    pin: Box  # Metal1 of the bottom side, where the pin B is labelled


def clearance(t: Tech) -> float:
    """How far a ring keeps from the devices it encloses: twice the largest of the spacings that
    apply between them (Act.b diffusion, M1.e wide Metal1, Gat.d poly to Activ, and pSD.c1 with
    Cnt.g1 from the ptap implant to an n+ contact)."""
    return 2 * max(t.rule("Act_b"), t.rule("M1_e"), t.rule("Gat_d"), t.rule("pSD_c1") + t.rule("Cnt_g1"))


def contact_pitch(t: Tech, width: float) -> tuple[float, int]:
    """Pitch of the ring's contact lattice and its number of rows across a ring of `width`. The
    corners hold rows x rows arrays: past Cnt.b1_nr rows the wider array spacing Cnt.b1 applies."""
    a, b, c = t.rule("Cnt_a"), t.rule("Cnt_b"), t.rule("Cnt_c")
    rows = int((width - 2 * c - a) / (a + b) + 1e-9) + 1
    if rows > t.rule("Cnt_b1_nr"):
        b = t.rule("Cnt_b1")
        rows = int((width - 2 * c - a) / (a + b) + 1e-9) + 1
    return round(a + b, 6), rows


def _fit(t: Tech, size: float, width: float) -> float:
    """The smallest outer size >= size + 2 width that the contact lattice fills exactly."""
    a, c = t.rule("Cnt_a"), t.rule("Cnt_c")
    p, _ = contact_pitch(t, width)
    k = math.ceil((size + 2 * width - 2 * c - a) / p - 1e-9)
    return t.snap(2 * c + a + k * p)


def draw_ring(d: Drawer, kind: str, box: Box, width: float, sides: str = "all") -> RingShape:
    """Draws a ring of `width` around `box` (grown to the contact lattice). sides="bottom" draws
    the bottom side alone: a tie bar, not a ring."""
    t = d.tech
    a, c = t.rule("Cnt_a"), t.rule("Cnt_c")
    p, rows = contact_pitch(t, width)
    ow, oh = _fit(t, box.w, width), _fit(t, box.h, width)
    # growth on the left and bottom: the lower half of the extra, in whole grid steps
    gx = t.grid * math.floor((ow - box.w - 2 * width) / 2 / t.grid + 1e-6)
    gy = t.grid * math.floor((oh - box.h - 2 * width) / 2 / t.grid + 1e-6)
    x0, y0 = t.snap(box.x0 - gx - width), t.snap(box.y0 - gy - width)
    outer = Box(x0, y0, x0 + ow, y0 + oh)
    inner = outer.grow(-width)
    bands = {
        "bottom": Box(outer.x0, outer.y0, outer.x1, inner.y0),
        "top": Box(outer.x0, inner.y1, outer.x1, outer.y1),
        "left": Box(outer.x0, inner.y0, inner.x0, inner.y1),
        "right": Box(inner.x1, inner.y0, outer.x1, inner.y1),
    }
    use = list(bands) if sides == "all" else [sides]
    for name in use:
        d.rect("Activ", bands[name])
        d.rect("Metal1", bands[name])
    if kind == "ptap":
        e = t.rule("pSD_c1")  # pSD enclosure of p+ Activ in PWell
        for name in use:
            d.rect("pSD", bands[name].grow(e))
    elif kind == "ntap":
        e = t.rule("NW_e")  # NWell enclosure of an n+ well tie
        d.rect("NWell", (outer if sides == "all" else bands[sides]).grow(e))
    else:
        raise ParamError(f"guard ring kind {kind!r}: must be ptap or ntap")
    nx, ny = int(round((ow - 2 * c - a) / p)) + 1, int(round((oh - 2 * c - a) / p)) + 1
    centres = []
    for i in range(nx):
        for j in range(ny):
            if not (i < rows or j < rows or i >= nx - rows or j >= ny - rows):
                continue
            x, y = outer.x0 + c + a / 2 + i * p, outer.y0 + c + a / 2 + j * p
            if sides == "all" or bands[sides].x0 < x < bands[sides].x1 and bands[sides].y0 < y < bands[sides].y1:
                centres.append((x, y))
    d.cuts("Cont", centres, a)
    return RingShape(inner, outer, bands["bottom"])


def guard_ring(p: GuardRing, tech: Tech | None = None, name: str | None = None) -> Cell:
    t = tech or load()
    for v in (p.inner_w, p.inner_h, p.width):
        if abs(t.snap(v) - v) > 1e-9:
            raise ParamError(f"GuardRing: {v} um is off the kit's {t.grid} um grid")
    name = name or f"guard_ring_{p.kind}"
    g = gdstk.Cell(name)
    d = Drawer(t, g)
    ring = draw_ring(d, p.kind, Box(0, 0, p.inner_w, p.inner_h), p.width)
    use = "GROUND" if p.kind == "ptap" else "POWER"
    about = (f"{p.kind} guard ring, box {p.inner_w} x {p.inner_h} um (grown to "
             f"{ring.inner.w:.3f} x {ring.inner.h:.3f} um), ring {p.width} um")
    return Cell(name, about, t, g, pins=(Pin("B", "Metal1", ring.pin, use),),
                extra={"inner": ring.inner, "outer": ring.outer}).finish()
