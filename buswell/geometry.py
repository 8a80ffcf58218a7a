"""Rectangles on the kit's grid, and rows of contact or via cuts.

All lengths are in um. Every coordinate that reaches the GDS passes through Tech.snap.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import gdstk

from .tech import Tech


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def w(self) -> float:
        return self.x1 - self.x0

    @property
    def h(self) -> float:
        return self.y1 - self.y0

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    def grow(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


def even_width(width: float, grid: float) -> float:
    """The widest width <= width that is an even number of grid steps, so that a shape of it
    centred on a grid point has its edges on the grid."""
    return round(2 * grid * math.floor(width / (2 * grid) + 1e-6), 6)


class Drawer:
    """Draws rectangles of named kit layers into one gdstk cell, snapped to the grid."""

    def __init__(self, tech: Tech, cell: gdstk.Cell):
        self.tech = tech
        self.cell = cell

    def rect(self, layer: str, box: Box, purpose: str = "drawing") -> Box:
        t = self.tech
        b = Box(t.snap(box.x0), t.snap(box.y0), t.snap(box.x1), t.snap(box.y1))
        if b.w <= 0 or b.h <= 0:
            raise ValueError(f"empty {layer} rectangle {box}")
        lay, dt = t.layer(layer, purpose)
        self.cell.add(gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1), layer=lay, datatype=dt))
        return b

    def cuts(self, layer: str, centres: list[tuple[float, float]], size: float) -> None:
        for x, y in centres:
            self.rect(layer, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def fit_row(length: float, size: float, space: float, grid: float, even: bool = False) -> list[float]:
    """Centres of as many cuts of `size` as fit in `length` with at least `space` between them,
    spread evenly, measured from the start of the span (even=True: the largest even number of
    cuts, or one). Each cut's edges lie on the grid."""
    if length < size - 1e-9:
        return []
    n = int(math.floor((length - size) / (size + space) + 1e-9)) + 1
    if even and n > 1 and n % 2:
        n -= 1
    if n == 1:
        pitch = 0.0
    else:
        # widest pitch that keeps the row inside the span, rounded down to the grid
        pitch = math.floor(((length - size) / (n - 1)) / grid + 1e-9) * grid
    used = size + (n - 1) * pitch
    start = math.floor(((length - used) / 2) / grid + 1e-9) * grid + size / 2
    return [round(start + i * pitch, 6) for i in range(n)]
