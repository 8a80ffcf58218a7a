# ==================================================================================================
# mirror.py
# Common-centroid current mirror in a guard ring
# ==================================================================================================
from __future__ import annotations

from dataclasses import dataclass
from typing import Literal

import gdstk

from ..cell import Cell, Device, Pin
from ..devices import (BUS_WIDTH, FingerArray, area_growth, clearance, draw_ring, finger_array,
                       ring_width, strip_metal2_width, via1_column)
from ..geometry import Box, Drawer, fit_row
from ..params import ParamError, bounded, check, on_grid
from ..tech import Tech, load

MODELS    = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
KIT_SIZES = {"n": "nmos",         "p": "pmos"}  # prefix of the kit's size keys (nmos_minL)
RINGS     = {"n": "ptap",         "p": "ntap"}

Span = tuple[float, float]


# Parameters ---------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Mirror:
    type:         Literal["n", "p"]        = "n"
    # Fingers come in pairs because one drain strip serves two. Two pairs are the fewest that
    # centre A in one row or in two. Eight fingers cover a bias or charge-pump reference, and at
    # ratio 8 they keep one row under 200 um.
    unit_fingers: int                      = bounded(4, 4, 8, even=True, about="fingers of device A")
    # A ratio above 8 is better split over two mirrors, because A's share of the layout and of
    # its gradients shrinks.
    ratio:        int                      = bounded(1, 1, 8, about="fingers of B per finger of A")
    # A finger holds at least two contacts and two Via1, so that a strip beside a dummy can take
    # half of them. Two rows of the kit's widest finger (nmos_maxW) keep the ring's inside within
    # twice LU.a and LU.b and the source plate below the slit width Slt.c.
    finger_w:     float                    = bounded(2.0, 0.75, 10.0, unit="um", about="width of one finger")
    # From the kit's shortest gate (nmos_minL) to 2 um. A bias mirror lengthens its gates for
    # output resistance and matching, typically to 0.5 um to 1 um.
    length:       float                    = bounded(0.5, 0.13, 2.0, unit="um", about="gate length")
    pattern:      Literal["abba", "cross"] = "abba"
    # At least one contact with its Activ enclosure (Cnt.a + 2 Cnt.c), at most a few rows.
    ring_w:       float                    = ring_width()

    def __post_init__(self):
        check(self)
        pairs_a = self.unit_fingers // 2
        if self.pattern == "cross" and self.unit_fingers % 4:
            raise ParamError(f"Mirror.unit_fingers = {self.unit_fingers}: pattern cross puts half "
                             "of A's pairs of fingers in each row, so it needs a multiple of 4")
        if self.pattern == "abba" and pairs_a % 2 and (self.ratio * pairs_a) % 2:
            raise ParamError(f"Mirror.unit_fingers = {self.unit_fingers} with ratio {self.ratio}: "
                             "a row with an odd number of pairs of both A and B has no common "
                             "centroid. Use a multiple of 4 or an even ratio")


# Placement ----------------------------------------------------------------------------------------
def spread(na: int, nb: int) -> list[str]:
    """Each A and each B sits at the middle of its own share of the span."""
    keyed = [((2 * i + 1) / (2 * na), 0, "A") for i in range(na)]
    keyed += [((2 * j + 1) / (2 * nb), 1, "B") for j in range(nb)]
    return [device for _, _, device in sorted(keyed)]


def unit_rows(params: Mirror) -> list[list[str]]:
    """Units (pairs of fingers) of each row, left to right, before the upper cross row is turned."""
    a = params.unit_fingers // 2
    b = params.ratio * params.unit_fingers // 2
    if params.pattern == "cross":
        return [spread(a // 2, b // 2)] * 2
    half = spread(a // 2, b // 2)
    centre = ["A"] * (a % 2) + ["B"] * (b % 2)
    return [half + centre + half[::-1]]


def finger_pattern(units: list[str]) -> str:
    """Each finger of a row, 'D' for a dummy and otherwise its device."""
    return "D" + "".join(unit + unit for unit in units) + "D"


# One row ------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    activ:  Box
    strips: tuple[Box, ...]
    gate:   Box  # Metal1 of the G bar
    da:     Box
    db:     Box
    source: Box  # extent of the S strips' Via2


def _gate_bar(draw: Drawer, array: FingerArray, fingers: str,
              span: Span | None) -> tuple[Box, Box]:
    """GatPoly bar under the active fingers and its Metal1, which span may widen."""
    tech = draw.tech
    cont_size     = tech.rule("Cnt_a")
    cont_space    = tech.rule("Cnt_b")
    poly_over_cut = tech.rule("Cnt_d")
    gate_endcap   = tech.rule("Gat_c")
    metal1_end    = tech.rule("M1_c1")
    metal1_space  = tech.rule("M1_e")

    # bar and gate extensions
    bar_height = cont_size + 2 * poly_over_cut
    # The bar is placed M1.e below the strips because its Metal1, 0.3 um tall, may count as wide.
    bar_top = tech.snap(min(-gate_endcap, array.strips[0].y0 - metal1_space))
    first, last = array.fingers[1], array.fingers[-2]
    bar = draw.rect("GatPoly", Box(first.x0, bar_top - bar_height, last.x1, bar_top))
    for finger, kind in zip(array.fingers, fingers):
        if kind != "D":
            draw.rect("GatPoly", Box(finger.x0, bar.y0, finger.x1, finger.y1))

    # contacts and Metal1
    inset = max(poly_over_cut, metal1_end)
    xs = fit_row(bar.w - 2 * inset, cont_size, cont_space, tech.grid)
    draw.cuts("Cont", [(bar.x0 + inset + x, bar.cy) for x in xs], cont_size)
    x0, x1 = span or (bar.x0, bar.x1)
    metal = draw.rect("Metal1", Box(x0, bar.y0, x1, bar.y1))
    return bar, metal


def _dummy_ties(draw: Drawer, array: FingerArray) -> None:
    """Each dummy gate rises to a GatPoly head with one contact, and one Metal1 block joins that
    contact to the dummy's two strips. The head starts Gat.c above Activ, which keeps the contact
    Cnt.e clear of it."""
    tech = draw.tech
    cont_size     = tech.rule("Cnt_a")
    poly_over_cut = tech.rule("Cnt_d")
    metal1_end    = tech.rule("M1_c1")
    strips = array.strips
    n = len(array.fingers)

    head_height = cont_size + 2 * poly_over_cut
    for k, (left, right) in ((0, (0, 1)), (n - 1, (n - 1, n))):
        finger = array.fingers[k]
        head_width = max(finger.w, cont_size + 2 * poly_over_cut)
        head = draw.rect("GatPoly", Box(finger.cx - head_width / 2, finger.y1,
                                        finger.cx + head_width / 2, finger.y1 + head_height))
        draw.cuts("Cont", [(finger.cx, head.cy)], cont_size)
        draw.rect("Metal1", Box(strips[left].x0, strips[left].y0,
                                strips[right].x1, head.cy + cont_size / 2 + metal1_end))


def _strip_vias(draw: Drawer, array: FingerArray, nets: list[str], edge: tuple[int, int],
                metal2_width: float) -> tuple[dict[int, Span], list[tuple[float, float]]]:
    """Via1 on the inner strips and Via2 on the S strips. Returns the Metal2 span of each inner
    strip and the Via2 centres."""
    tech = draw.tech
    via1_size     = tech.rule("V1_a")
    via2_size     = tech.rule("Vn_a")
    via2_space    = tech.rule("Vn_b")
    metal_end     = tech.rule("Mn_c1")
    strips = array.strips

    # The two outermost strips get no Via1, because the dummy diffusion carries no current and
    # reaches S through its tie. The strips beside the dummies serve one active finger, so they
    # take every other cut to give each finger the same contact and via resistance.
    spans, source_cuts = {}, []
    for i, strip in enumerate(strips[1:-1], start=1):
        ys = via1_column(draw, strip)
        lo, hi = ys[0] - via1_size / 2 - metal_end, ys[-1] + via1_size / 2 + metal_end
        half = i in edge
        draw.cuts("Via1", [(strip.cx, y) for y in (ys[::2] if half else ys)], via1_size)

        if nets[i] == "S":
            column = fit_row(hi - lo - 2 * metal_end, via2_size, via2_space, tech.grid, even=True)
            vs = [lo + metal_end + y for y in column]
            vs = vs[::2] if half else vs
            draw.cuts("Via2", [(strip.cx, y) for y in vs], via2_size)
            source_cuts += [(strip.cx, y) for y in vs]

            # least Metal2 area (Mn.d)
            grow = area_growth(draw, metal2_width, hi - lo)
            lo, hi = lo - grow, hi + grow
        spans[i] = (lo, hi)
    return spans, source_cuts


def _row(draw: Drawer, params: Mirror, units: list[str],
         gate_span: Span | None = None, db_span: Span | None = None) -> Row:
    """One row at the origin, with the G bar and DB bus below it and the dummy ties and DA bus
    above it. gate_span and db_span widen the G bar's Metal1 and the DB bus out to the cross
    pattern's risers."""
    tech = draw.tech
    bus_space     = tech.rule("Mn_b")
    via2_size     = tech.rule("Vn_a")
    metal_end     = tech.rule("Mn_c1")

    # fingers and strips
    fingers = finger_pattern(units)
    n = len(fingers)
    edge = (1, n - 1)
    array = finger_array(draw, n, params.finger_w, params.length, half_cut_strips=edge)
    strips = array.strips
    nets = ["S"] * (n + 1)
    for j, unit in enumerate(units):
        nets[2 + 2 * j] = "DA" if unit == "A" else "DB"

    # pSD is drawn pSD.c past the Activ and pSD.i past the gate ends, as the kit's pmos PCell
    # (ihp/pmos_code.py) draws it. The NWell comes with the ntap ring.
    if params.type == "p":
        psd_over_activ = tech.rule("pSD_c")
        psd_over_gate  = tech.rule("pSD_i")
        activ = array.activ
        draw.rect("pSD", Box(activ.x0 - psd_over_activ, activ.y0 - psd_over_gate,
                             activ.x1 + psd_over_activ, activ.y1 + psd_over_gate))

    # gate bar and dummy ties
    bar, gate = _gate_bar(draw, array, fingers, gate_span)
    _dummy_ties(draw, array)

    # strip vias
    metal2_width = strip_metal2_width(draw, array.pitch)
    spans, source_cuts = _strip_vias(draw, array, nets, edge, metal2_width)

    # drain buses
    top = max(hi for i, (lo, hi) in spans.items() if nets[i] != "DA")
    bottom = min(lo for i, (lo, hi) in spans.items() if nets[i] != "DB")
    db_x0, db_x1 = db_span or (strips[0].x0, strips[-1].x1)
    da_y0 = top + bus_space
    da = draw.rect("Metal2", Box(strips[0].x0, da_y0, strips[-1].x1, da_y0 + BUS_WIDTH))
    db_top = min(bottom - bus_space, bar.y0)
    db = draw.rect("Metal2", Box(db_x0, db_top - BUS_WIDTH, db_x1, db_top))

    # Metal2 columns
    for i, strip in enumerate(strips[1:-1], start=1):
        lo, hi = spans[i]
        if nets[i] == "DA":
            hi = da.y1
        elif nets[i] == "DB":
            lo = db.y0
        draw.rect("Metal2", Box(strip.cx - metal2_width / 2, lo, strip.cx + metal2_width / 2, hi))

    # source extent
    xs = [x for x, _ in source_cuts]
    ys = [y for _, y in source_cuts]
    source = Box(min(xs) - metal2_width / 2, min(ys) - via2_size / 2 - metal_end,
                 max(xs) + metal2_width / 2, max(ys) + via2_size / 2 + metal_end)
    return Row(array.activ, strips, gate, da, db, source)


# Two rows -----------------------------------------------------------------------------------------
def _via2_array(draw: Drawer, box: Box) -> None:
    """At most three cuts a side, so that the wider array space Vn.b1 does not apply (Vn.b1_nr)."""
    tech = draw.tech
    via2_size     = tech.rule("Vn_a")
    via2_space    = tech.rule("Vn_b")
    metal_end     = tech.rule("Mn_c1")
    most          = int(tech.rule("Vn_b1_nr"))

    xs = fit_row(box.w - 2 * metal_end, via2_size, via2_space, tech.grid)[:most]
    ys = fit_row(box.h - 2 * metal_end, via2_size, via2_space, tech.grid)[:most]
    centres = [(box.x0 + metal_end + x, box.y0 + metal_end + y) for x in xs for y in ys]
    draw.cuts("Via2", centres, via2_size)


def _turned_box(box: Box, xc: float, yc: float) -> Box:
    return Box(2 * xc - box.x1, 2 * yc - box.y1, 2 * xc - box.x0, 2 * yc - box.y0)


def _turned(source: gdstk.Cell, target: gdstk.Cell, xc: float, yc: float) -> None:
    """Copies each polygon turned by 180 degrees about (xc, yc)."""
    for polygon in source.polygons:
        points = [(round(2 * xc - x, 6), round(2 * yc - y, 6)) for x, y in polygon.points]
        target.add(gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype))


def _cross(draw: Drawer, params: Mirror, units: list[str]) -> tuple[Row, Box, Box]:
    """The lower row, the upper row turned about the centre of the shared DA bus, and the risers
    that join their G bars and DB buses. Returns the lower row, the extent of both rows' S cuts
    and the plate over both rows and their buses."""
    tech = draw.tech
    metal1_wide_space = tech.rule("M1_e")
    metal_wide_space  = tech.rule("Mn_f")
    gate_riser_width  = 2 * tech.rule("M1_a")  # no current flows in a G riser

    # A first row is drawn and thrown away to place the strips and S cuts that the risers clear.
    probe = _row(Drawer(tech, gdstk.Cell("probe")), params, units)
    strips = probe.strips
    g_x0 = strips[0].x0 - metal1_wide_space - gate_riser_width
    g_x1 = strips[-1].x1 + metal1_wide_space + gate_riser_width
    db_x0 = min(g_x0, probe.source.x0 - metal_wide_space - BUS_WIDTH)
    db_x1 = max(g_x1, probe.source.x1 + metal_wide_space + BUS_WIDTH)

    # lower and upper rows
    lower = gdstk.Cell("lower")
    row = _row(Drawer(tech, lower), params, units, gate_span=(g_x0, g_x1), db_span=(db_x0, db_x1))
    xc = (row.activ.x0 + row.activ.x1) / 2
    yc = (row.da.y0 + row.da.y1) / 2
    for polygon in lower.polygons:
        draw.cell.add(polygon.copy())
    _turned(lower, draw.cell, xc, yc)
    top_db = _turned_box(row.db, xc, yc)
    top_gate = _turned_box(row.gate, xc, yc)

    # G risers on Metal1
    for x0 in (g_x0, g_x1 - gate_riser_width):
        draw.rect("Metal1", Box(x0, row.gate.y0, x0 + gate_riser_width, top_gate.y1))

    # The DB risers on Metal3 keep Mn.f from the S plate because the plate may be wide.
    for x0 in (db_x0, db_x1 - BUS_WIDTH):
        riser = draw.rect("Metal3", Box(x0, row.db.y0, x0 + BUS_WIDTH, top_db.y1))
        for bus in (row.db, top_db):
            _via2_array(draw, Box(riser.x0, bus.y0, riser.x1, bus.y1))

    source = Box(row.source.x0, row.source.y0, row.source.x1, 2 * yc - row.source.y0)
    plate = Box(row.source.x0, row.db.y0, row.source.x1, top_db.y1)
    return row, source, plate


# Cell ---------------------------------------------------------------------------------------------
def mirror(params: Mirror, tech: Tech | None = None, name: str | None = None) -> Cell:
    tech = tech or load()
    on_grid("Mirror", tech.grid, params.finger_w, params.length, params.ring_w)
    kit = KIT_SIZES[params.type]
    if (params.length < tech.size(f"{kit}_minL") - 1e-9
            or params.finger_w > tech.size(f"{kit}_maxW") + 1e-9):
        raise ParamError(f"Mirror: {params} lies outside the kit's {MODELS[params.type]} sizes")
    name = name or f"mirror_{params.type}_{params.pattern}"
    gds = gdstk.Cell(name)
    draw = Drawer(tech, gds)
    rows = unit_rows(params)

    # rows
    if params.pattern == "abba":
        row = _row(draw, params, rows[0])
        source = row.source
        plate = Box(row.source.x0, row.db.y0, row.source.x1, row.da.y1)
    else:
        row, source, plate = _cross(draw, params, rows[0])

    # The Metal3 source plate covers the buses too for a lower sheet resistance. It falls back to
    # the rows alone where it would be wide enough to need slits (Slt.c).
    slit = tech.rule("Slt_c")
    if min(plate.w, plate.h) > slit - tech.grid:
        plate = source
    if min(plate.w, plate.h) > slit - tech.grid:
        raise ParamError(f"Mirror: {params} needs a source plate wider than Slt.c ({slit} um)")
    plate = draw.rect("Metal3", plate)

    # guard ring
    (x0, y0), (x1, y1) = gds.bounding_box()
    core = Box(x0, y0, x1, y1).grow(clearance(tech))
    ring = draw_ring(draw, RINGS[params.type], core, params.ring_w)

    # devices and pins
    model = MODELS[params.type]
    na, nb = params.unit_fingers, params.ratio * params.unit_fingers
    nd = 2 * (2 if params.pattern == "cross" else 1)

    def sizes(count):
        return (("w", f"{count * params.finger_w:g}u"), ("l", f"{params.length:g}u"),
                ("ng", str(count)), ("m", "1"))

    devices = (Device("MA", model, ("DA", "G", "S", "B"), sizes(na)),
               Device("MB", model, ("DB", "G", "S", "B"), sizes(nb)),
               Device("MD", model, ("S", "S", "S", "B"), sizes(nd)))
    use = "GROUND" if params.type == "n" else "POWER"
    pins = (Pin("DA", "Metal2", row.da),
            Pin("DB", "Metal2", row.db),
            Pin("G",  "Metal1", row.gate),
            Pin("S",  "Metal3", plate),
            Pin("B",  "Metal1", ring.pin, use))
    layout = [finger_pattern(units) for units in rows]
    if params.pattern == "cross":
        layout = [layout[0], layout[0][::-1]]
    about = (f"{model} current mirror 1:{params.ratio}, A {na} and B {nb} fingers of "
             f"{params.finger_w} x {params.length} um, {params.pattern} common centroid with {nd} "
             f"dummies, in a {RINGS[params.type]} ring")
    return Cell(name, about, tech, gds, pins=pins, devices=devices,
                extra={"rows": tuple(layout)}).finish()
