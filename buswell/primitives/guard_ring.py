# ==================================================================================================
# guard_ring.py
# A closed ptap or ntap tie ring around a box
# ==================================================================================================
from __future__ import annotations

from dataclasses import dataclass
from typing import Literal

import gdstk

from ..cell import Cell, Pin
from ..devices import draw_ring, ring_width
from ..geometry import Box, Drawer
from ..params import bounded, check, on_grid
from ..tech import Tech, load

PIN_USE = {"ptap": "GROUND", "ntap": "POWER"}


# Parameters ---------------------------------------------------------------------------------------
@dataclass(frozen=True)
class GuardRing:
    kind:    Literal["ptap", "ntap"] = "ptap"
    # The box grows by up to one contact pitch to fit the ring's contact lattice. The upper bound
    # keeps it under twice LU.a and LU.b across, so that every point inside stays within the
    # latch-up distance of the ring.
    inner_w: float = bounded(5.0, 1.0, 39.5, unit="um", about="width of the box inside the ring")
    inner_h: float = bounded(5.0, 1.0, 39.5, unit="um", about="height of the box inside the ring")
    width:   float = ring_width()

    def __post_init__(self):
        check(self)


# Generator ----------------------------------------------------------------------------------------
def guard_ring(params: GuardRing, tech: Tech | None = None, name: str | None = None) -> Cell:
    tech = tech or load()
    on_grid("GuardRing", tech.grid, params.inner_w, params.inner_h, params.width)
    name = name or f"guard_ring_{params.kind}"
    gds = gdstk.Cell(name)
    draw = Drawer(tech, gds)

    ring = draw_ring(draw, params.kind, Box(0, 0, params.inner_w, params.inner_h), params.width)

    about = (f"{params.kind} guard ring, box {params.inner_w} x {params.inner_h} um (grown to "
             f"{ring.inner.w:.3f} x {ring.inner.h:.3f} um), ring {params.width} um")
    pins = (Pin("B", "Metal1", ring.pin, PIN_USE[params.kind]),)
    return Cell(name, about, tech, gds, pins=pins,
                extra={"inner": ring.inner, "outer": ring.outer}).finish()
