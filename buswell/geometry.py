# ==================================================================================================
# geometry.py
# Grid-snapped rectangles and rows of cuts
# ==================================================================================================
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
    """The widest width up to `width` that is an even number of grid steps, so that a shape
    centred on a grid point keeps its edges on the grid."""
    return round(2 * grid * math.floor(width / (2 * grid) + 1e-6), 6)


class Drawer:
    """Draws rectangles of the kit's named layers into one gdstk cell, on the grid."""

    def __init__(self, tech: Tech, cell: gdstk.Cell):
        self.tech = tech
        self.cell = cell
        self.edges = {}  # cut size -> ({centre: lower edge}, {centre: upper edge})

    def rect(self, layer: str, box: Box, purpose: str = "drawing") -> Box:
        tech = self.tech
        snapped = Box(tech.snap(box.x0), tech.snap(box.y0), tech.snap(box.x1), tech.snap(box.y1))
        if snapped.w <= 0 or snapped.h <= 0:
            raise ValueError(f"empty {layer} rectangle {box}")
        number, datatype = tech.layer(layer, purpose)
        self.cell.add(gdstk.rectangle((snapped.x0, snapped.y0), (snapped.x1, snapped.y1),
                                      layer=number, datatype=datatype))
        return snapped

    def cuts(self, layer: str, centres: list[tuple[float, float]], size: float) -> None:
        """Square cuts of side `size`, the rectangles that rect() would draw one at a time. A cut
        with an edge off the grid raises, because snapping would move or resize it."""
        tech = self.tech
        half = size / 2

        # Each coordinate is snapped once for the drawer's life. Arrays and rings repeat their
        # coordinates along rows and columns, and the strips of a finger array share their rows.
        lows, highs = self.edges.setdefault(size, ({}, {}))
        for value in {value for centre in centres for value in centre}.difference(lows):
            low, high = tech.snap(value - half), tech.snap(value + half)
            if high <= low or abs(low - (value - half)) > 1e-6 or abs(high - (value + half)) > 1e-6:
                self._refuse(layer, centres, size)
            lows[value], highs[value] = low, high

        number, datatype = tech.layer(layer)
        rectangle = gdstk.rectangle
        self.cell.add(*[rectangle((lows[x], lows[y]), (highs[x], highs[y]), number, datatype)
                        for x, y in centres])

    def _refuse(self, layer: str, centres: list[tuple[float, float]], size: float) -> None:
        """Raises for the first cut that is empty or off the grid."""
        snap, half = self.tech.snap, size / 2
        for x, y in centres:
            box = Box(x - half, y - half, x + half, y + half)
            snapped = Box(snap(box.x0), snap(box.y0), snap(box.x1), snap(box.y1))
            if snapped.w <= 0 or snapped.h <= 0:
                raise ValueError(f"empty {layer} rectangle {box}")
            if max(abs(snapped.x0 - box.x0), abs(snapped.y0 - box.y0),
                   abs(snapped.x1 - box.x1), abs(snapped.y1 - box.y1)) > 1e-6:
                raise ValueError(f"{layer} cut {box} has an edge off the {self.tech.grid} um grid")


def fit_row(length: float, size: float, space: float, grid: float, even: bool = False) -> list[float]:
    """Centres, from the start of the span, of as many cuts as fit, spread evenly with each
    edge on the grid. even=True keeps the largest even count, or one."""
    if length < size - 1e-9:
        return []
    count = int(math.floor((length - size) / (size + space) + 1e-9)) + 1
    if even and count > 1 and count % 2:
        count -= 1

    # widest pitch that keeps the row inside the span, on the grid
    pitch = 0.0
    if count > 1:
        pitch = math.floor(((length - size) / (count - 1)) / grid + 1e-9) * grid
    used = size + (count - 1) * pitch
    start = math.floor(((length - used) / 2) / grid + 1e-9) * grid + size / 2
    return [round(start + i * pitch, 6) for i in range(count)]
