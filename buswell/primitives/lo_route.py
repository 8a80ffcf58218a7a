# ==================================================================================================
# lo_route.py
# Equal-length LO and LOB routes, optionally shielded
# ==================================================================================================
from __future__ import annotations

import math
from dataclasses import dataclass

import gdstk

from ..cell import Cell, Pin
from ..devices import metal_space, via_array, via_least_side
from ..geometry import Box, Drawer
from ..params import ParamError, bounded, check, on_grid
from ..tech import Tech, load

# The hairpin's rung between its two bends, in lane pitches. It holds the crossover with a lane
# space on each side, and keeps the two legs' inner shields a lane space apart.
RUNG_PITCHES = 5


# Parameters ---------------------------------------------------------------------------------------
@dataclass(frozen=True)
class LoRoute:
    length:  float = bounded(100.0, 10.0, 400.0, unit="um", about="drawn length of each lane")
    # The narrowest lane across which a crossover via keeps its end enclosure on both sides
    # (Vn.a + 2 Vn.c1). The least spacing is Mn.b.
    width:   float = bounded(0.5, 0.29, 2.0, unit="um", about="width of each lane and outer shield line")
    metal:   int   = bounded(3, 2, 4, about="lanes on Metal2 to Metal4, the crossover one metal up")
    spacing: float = bounded(0.5, 0.21, 2.5, unit="um", about="space between neighbouring lines")
    # Both bends of a hairpin turn the same way, so the lanes swap between them. An odd count
    # would need a crossover at a bend, which is not drawn.
    bends:   int   = bounded(0, 0, 2, even=True, about="0 for a straight pair, 2 for a hairpin")
    shield:  bool  = False

    def __post_init__(self):
        check(self)


# Geometry -----------------------------------------------------------------------------------------
Point = tuple[float, float]


def track(centre: list[Point], offset: float) -> list[Point]:
    """The polyline at `offset` to the left of a Manhattan centreline, corners included."""
    normals = []
    for (x0, y0), (x1, y1) in zip(centre, centre[1:]):
        length = math.hypot(x1 - x0, y1 - y0)
        normals.append((-(y1 - y0) / length, (x1 - x0) / length))
    points = []
    for k, (x, y) in enumerate(centre):
        nx, ny = 0.0, 0.0
        for normal in normals[max(k - 1, 0):k + 1]:
            nx, ny = nx + normal[0], ny + normal[1]
        points.append((round(x + offset * nx, 6), round(y + offset * ny, 6)))
    return points


def polyline_length(points: list[Point]) -> float:
    return round(sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:])), 6)


def line(draw: Drawer, layer: str, points: list[Point], width: float,
         start: float = 0.0, end: float = 0.0) -> list[Box]:
    """One rectangle a segment. Inner corners take half the width past the corner point, so the
    union of a line is exactly width x centreline length between flush ends. start and end
    extend the first and last segments past their end points."""
    half, boxes = width / 2, []
    last = len(points) - 2
    for k, ((x0, y0), (x1, y1)) in enumerate(zip(points, points[1:])):
        back = start if k == 0 else half
        ahead = end if k == last else half
        if y0 == y1:
            sense = 1 if x1 > x0 else -1
            a, b = x0 - sense * back, x1 + sense * ahead
            box = Box(min(a, b), y0 - half, max(a, b), y0 + half)
        elif x0 == x1:
            sense = 1 if y1 > y0 else -1
            a, b = y0 - sense * back, y1 + sense * ahead
            box = Box(x0 - half, min(a, b), x0 + half, max(a, b))
        else:
            raise ValueError(f"segment {(x0, y0)} to {(x1, y1)} of a {layer} line is not Manhattan")
        boxes.append(draw.rect(layer, box))
    return boxes


def end_box(points: list[Point], width: float, at_start: bool) -> Box:
    """A width x width square at a flush end of a line."""
    (x, y), (xn, yn) = (points[0], points[1]) if at_start else (points[-1], points[-2])
    half = width / 2
    if y == yn:
        inward = width if xn > x else -width
        return Box(min(x, x + inward), y - half, max(x, x + inward), y + half)
    inward = width if yn > y else -width
    return Box(x - half, min(y, y + inward), x + half, max(y, y + inward))


# Generator ----------------------------------------------------------------------------------------
def lo_route(params: LoRoute, tech: Tech | None = None, name: str | None = None) -> Cell:
    tech = tech or load()
    grid = tech.grid
    length, width, spacing = params.length, params.width, params.spacing
    on_grid("LoRoute", grid, length, width, spacing)

    # Each lane is centred on the grid half a pitch off the route's centre, and the hairpin's
    # legs take half of what the rung leaves, so all three are whole pairs of grid steps.
    for field, value in (("length", length), ("width", width), ("spacing", spacing)):
        if round(value / grid) % 2:
            raise ParamError(f"LoRoute.{field} = {value} um: must be a whole number of {2 * grid:g} um "
                             "(two grid steps), so that every lane is centred on the grid")
    space = metal_space(tech, width)
    if spacing < space - 1e-9:
        raise ParamError(f"LoRoute.spacing = {spacing} um: lanes of {width} um need at least {space} um")

    lower, upper, via = f"Metal{params.metal}", f"Metal{params.metal + 1}", f"Via{params.metal}"
    name = name or "lo_route"
    gds = gdstk.Cell(name)
    draw = Drawer(tech, gds)

    pitch = round(width + spacing, 6)
    half = round(pitch / 2, 6)
    joint = max(width, via_least_side(tech))
    strap = via_least_side(tech)
    middle_w = round(2 * grid * math.ceil(max(tech.rule("Mn_a"), tech.rule("Vn_a") + 2 * tech.rule("Vn_c1"))
                                          / (2 * grid) - 1e-6), 6)
    middle = params.shield and spacing >= middle_w + 2 * space - 1e-9
    gap = round((spacing - middle_w) / 2, 6)

    # centreline
    if params.bends == 0:
        centre = [(0.0, 0.0), (length, 0.0)]
    else:
        rung = RUNG_PITCHES * pitch
        leg = round((length - rung - pitch) / 2, 6)
        if leg < rung - 1e-9:
            raise ParamError(f"LoRoute.length = {length} um: too short for a hairpin at a {pitch:g} um "
                             f"pitch, which needs at least {round(3 * rung + pitch, 6):g} um")
        centre = [(0.0, 0.0), (leg, 0.0), (leg, rung), (0.0, rung)]
        x, y = leg, round(rung / 2, 6)

    # lanes
    if params.bends == 0:
        lo = [[(0.0, half), (length, half)]]
        lob = [(0.0, -half), (length, -half)]
        line(draw, lower, lo[0], width)
        line(draw, lower, lob, width)
    else:
        # The crossover sits halfway up the rung. LO climbs to the metal above and LOB stays
        # below, over the same path mirrored about the rung's centre.
        below, above = (x - half, y - pitch), (x + half, y + pitch)
        lo = [[(0.0, half), (x - half, half), below],
              [below, (x - half, y), (x + half, y), above],
              [above, (x + half, rung + half), (0.0, rung + half)]]
        lob = [(0.0, -half), (x + half, -half), (x + half, y), (x - half, y), (x - half, rung - half),
               (0.0, rung - half)]
        line(draw, lower, lo[0], width, end=width / 2)
        line(draw, upper, lo[1], width, start=joint - width / 2, end=joint - width / 2)
        line(draw, lower, lo[2], width, start=width / 2)
        line(draw, lower, lob, width)

        # each joint holds its cuts over a joint's length of the lane
        via_array(draw, via, Box(below[0] - width / 2, below[1] - joint + width / 2,
                                 below[0] + width / 2, below[1] + width / 2))
        via_array(draw, via, Box(above[0] - width / 2, above[1] - width / 2,
                                 above[0] + width / 2, above[1] + joint - width / 2))
    lo_points = [point for piece in lo for point in piece[:-1]] + [lo[-1][-1]]

    # shield
    pins_vss = ()
    if params.shield:
        outer = [track(centre, side * 3 * half) for side in (1, -1)]
        for points in outer:
            line(draw, lower, points, width)
        lines = [(points, width) for points in outer]
        if middle:
            if params.bends == 0:
                pieces = [centre]
            else:
                cut = width / 2 + gap
                pieces = [[(0.0, 0.0), (x, 0.0), (x, y - cut)], [(x, y + cut), (x, rung), (0.0, rung)]]
            for points in pieces:
                line(draw, lower, points, middle_w)
            lines += [(points, middle_w) for points in pieces]

        # A strap on the metal above joins every shield line near each end of the route. It
        # crosses both lanes, so each lane sees the same strap.
        reach = 3 * half + width / 2
        for (ex, ey), (nx, _) in ((centre[0], centre[1]), (centre[-1], centre[-2])):
            sx = ex + math.copysign(width + spacing + strap / 2, nx - ex)
            band = draw.rect(upper, Box(sx - strap / 2, ey - reach, sx + strap / 2, ey + reach))
            for points, line_width in lines:
                for (ax, ay), (bx, by) in zip(points, points[1:]):
                    if ay == by and min(ax, bx) <= sx - strap / 2 and max(ax, bx) >= sx + strap / 2 \
                            and band.y0 <= ay <= band.y1:
                        via_array(draw, via, Box(band.x0, ay - line_width / 2, band.x1, ay + line_width / 2))
        pins_vss = (Pin("VSS", lower, end_box(outer[1], width, True), "GROUND",
                        (end_box(outer[1], width, False),)),)

    # pins
    pins = (Pin("LO", lower, end_box(lo[0], width, True), more=(end_box(lo[-1], width, False),)),
            Pin("LOB", lower, end_box(lob, width, True), more=(end_box(lob, width, False),))) + pins_vss

    shape = "straight" if params.bends == 0 else "hairpin"
    shielded = "shielded" if params.shield else "unshielded"
    about = (f"LO route, {shape}, {shielded}, lanes of {length:g} x {width:g} um on {lower}, "
             f"{spacing:g} um apart")
    extra = {"lanes": {"LO": polyline_length(lo_points), "LOB": polyline_length(lob)},
             "layers": (lower, upper), "width": width, "middle": middle}
    return Cell(name, about, tech, gds, pins=pins, extra=extra).finish()
