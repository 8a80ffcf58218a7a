"""guard_ring: a closed ring of diffusion, implant, contacts and Metal1 around a box.

ptap: p+ Activ in pSD, outside NWell, tying the p-substrate around NMOS devices.
ntap: n+ Activ (no pSD) in an NWell that also fills the box, tying the well around PMOS devices.
The contacts sit on one lattice of pitch Cnt.a + Cnt.b from the ring's outer corner, and the box
is grown to fit that lattice, so that the contact row runs unbroken round every corner.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Literal

import gdstk

from ..cell import Cell, Pin
from ..devices import draw_ring, ring_width
from ..geometry import Box, Drawer
from ..params import bounded, check, on_grid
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
    width: float = ring_width()

    def __post_init__(self):
        check(self)


def guard_ring(p: GuardRing, tech: Tech | None = None, name: str | None = None) -> Cell:
    t = tech or load()
    on_grid("GuardRing", t.grid, p.inner_w, p.inner_h, p.width)
    name = name or f"guard_ring_{p.kind}"
    g = gdstk.Cell(name)
    d = Drawer(t, g)
    ring = draw_ring(d, p.kind, Box(0, 0, p.inner_w, p.inner_h), p.width)
    use = "GROUND" if p.kind == "ptap" else "POWER"
    about = (f"{p.kind} guard ring, box {p.inner_w} x {p.inner_h} um (grown to "
             f"{ring.inner.w:.3f} x {ring.inner.h:.3f} um), ring {p.width} um")
    return Cell(name, about, t, g, pins=(Pin("B", "Metal1", ring.pin, use),),
                extra={"inner": ring.inner, "outer": ring.outer}).finish()
