"""mirror: a current mirror of two sg13_lv_nmos or sg13_lv_pmos devices in common centroid.

Device A (drain DA) has `unit_fingers` fingers, device B (drain DB) `ratio` times as many; both
share G and S, and their body is the guard ring B (ptap around NMOS, ntap with its NWell around
PMOS).

A row is one finger array. Its strips run S, S, D, S, D, S, .., S, S: each drain strip serves the
two fingers beside it, which belong to one device (a "unit" of two fingers), and the strips
between units are S. The outermost finger at each end of a row is a dummy between two S strips
with its gate tied to S, so every active finger has a finger on both sides; the dummy's gate,
drain and source are all S, so it draws no current.

Placement of the units (the centroid of a device is the mean of its gate areas, all equal):
- "abba": one row whose sequence of units reads the same from both ends (A B B A for equal
  devices, B A B .. A .. B A B for a ratio), so that the centroids of A and B both lie on the
  row's centre line.
- "cross": two rows, the upper one the lower one turned by 180 degrees about the centre of the
  pair (A B over B A for equal devices): every unit has its image through that centre, so both
  centroids lie on it.
Each half of a row (or the lower row) spreads A's and B's units evenly, so that A and B sample
a gradient, and the source plate's drop, alike beyond its first moment.

Routing:
- G: the active fingers run down to a GatPoly bar with a Metal1 bus (the upper row: up); in
  "cross" Metal1 risers at both sides join the two bars.
- D: DA strips rise on Metal2 to the DA bus above the row; DB strips fall to the DB bus below it.
  In "cross" the two rows share the DA bus between them, and Metal3 risers at both sides join
  the two DB buses.
- S: every S strip stacks Via1 and Via2 to one Metal3 plate over the rows, labelled at its centre,
  which is the devices' common centroid in x, so that A and B see the same plate on both sides.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Literal

import gdstk

from ..cell import Cell, Device, Pin
from ..devices import (BUS_WIDTH, area_growth, clearance, draw_ring, finger_array, ring_width,
                       strip_metal2_width, via1_column)
from ..geometry import Box, Drawer, fit_row
from ..params import ParamError, bounded, check, on_grid
from ..tech import Tech, load

MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
KIT_SIZES = {"n": "nmos", "p": "pmos"}  # prefix of the kit's size keys (nmos_minL, pmos_maxW)
RINGS = {"n": "ptap", "p": "ntap"}


@dataclass(frozen=True)
class Mirror:
    type: Literal["n", "p"] = "n"
    # A's fingers. A device takes fingers in pairs (one drain strip serves two fingers, and every
    # row starts and ends on S), and two pairs are the fewest that place A about the centre of
    # one row or of two. Up to 8, 80 um of A at the widest finger, more than a bias or
    # charge-pump reference device needs; with ratio 8 the single row stays under 200 um.
    unit_fingers: int = bounded(4, 4, 8, even=True, about="fingers of device A")
    # B has ratio x unit_fingers fingers: from a copy (1) to 8, a charge pump's output mirror or
    # the widest branch of a bias tree; a larger ratio is better split over two mirrors, as A's
    # share of the layout, and of its gradients, shrinks.
    ratio: int = bounded(1, 1, 8, about="fingers of B per finger of A")
    # At least two contacts and two Via1 on a strip, so that the strip beside a dummy can carry
    # exactly half of them; up to the kit's widest finger (nmos_maxW, pmos_maxW). Two rows of the
    # widest finger keep the ring's inside under twice LU.a and LU.b across, and the source plate
    # under the width that needs slits (Slt.c).
    finger_w: float = bounded(2.0, 0.75, 10.0, unit="um", about="width of one finger")
    # From the kit's shortest device (nmos_minL, pmos_minL) to 2 um: a bias mirror lengthens its
    # gates for output resistance and for matching (Vth spread goes as 1/sqrt(W L)); 2 um leaves
    # room above the 0.5 um to 1 um of a typical bias mirror.
    length: float = bounded(0.5, 0.13, 2.0, unit="um", about="gate length")
    pattern: Literal["abba", "cross"] = "abba"
    # At least one contact with its Activ enclosure (Cnt.a + 2 Cnt.c); at most a few rows.
    ring_w: float = ring_width()

    def __post_init__(self):
        check(self)
        units_a = self.unit_fingers // 2
        if self.pattern == "cross" and self.unit_fingers % 4:
            raise ParamError(f"Mirror.unit_fingers = {self.unit_fingers}: pattern cross puts A's pairs of "
                             "fingers half in each row, so it needs a multiple of 4")
        if self.pattern == "abba" and units_a % 2 and (self.ratio * units_a) % 2:
            raise ParamError(f"Mirror.unit_fingers = {self.unit_fingers} with ratio {self.ratio}: a row whose "
                             "pairs of A and of B are both odd in number has no common centroid; use a "
                             "multiple of 4 or an even ratio")


def spread(na: int, nb: int) -> list[str]:
    """na 'A' and nb 'B' spread evenly: each item sits at the middle of its share of the span."""
    keyed = [((2 * i + 1) / (2 * na), 0, "A") for i in range(na)] + [((2 * j + 1) / (2 * nb), 1, "B") for j in range(nb)]
    return [s for _, _, s in sorted(keyed)]


def unit_rows(p: Mirror) -> list[list[str]]:
    """The sequence of units (pairs of fingers) of each row, left to right, as drawn before the
    upper row of "cross" is turned."""
    a, b = p.unit_fingers // 2, p.ratio * p.unit_fingers // 2
    if p.pattern == "cross":
        return [spread(a // 2, b // 2)] * 2
    centre = ["A"] * (a % 2) + ["B"] * (b % 2)
    half = spread(a // 2, b // 2)
    return [half + centre + half[::-1]]


def finger_pattern(units: list[str]) -> str:
    """Each finger of a row: 'D' for a dummy, else its device."""
    return "D" + "".join(u + u for u in units) + "D"


def _row(d: Drawer, p: Mirror, units: list[str], reach: dict | None = None) -> dict:
    """One row at the origin, G bar and DB bus below it, dummy ties and DA bus above it. reach,
    when given, holds the x spans that the G bar's Metal1 ("g") and the DB bus ("db") reach out
    to, for the risers of "cross". Returns the boxes that the caller joins."""
    t = d.tech
    a, cd, gc = t.rule("Cnt_a"), t.rule("Cnt_d"), t.rule("Gat_c")
    m1c1, m1e = t.rule("M1_c1"), t.rule("M1_e")
    v1 = t.rule("V1_a")
    mnb, mnc1, vn, vnb = t.rule("Mn_b"), t.rule("Mn_c1"), t.rule("Vn_a"), t.rule("Vn_b")
    fingers = finger_pattern(units)
    n = len(fingers)
    edge = (1, n - 1)  # the S strips between a dummy and the first or last active finger
    fa = finger_array(d, n, p.finger_w, p.length, half_cut_strips=edge)
    strips = fa.strips
    # strip i lies between fingers i-1 and i; a drain strip serves a unit, all others are S
    nets = ["S"] * (n + 1)
    for j, u in enumerate(units):
        nets[2 + 2 * j] = "DA" if u == "A" else "DB"

    # PMOS: pSD over the device Activ, pSD.c past P+ Activ in NWell and pSD.i past the PFET gate,
    # as the kit's pmos PCell draws it (ihp/pmos_code.py). The ring's NWell holds the devices.
    if p.type == "p":
        d.rect("pSD", Box(fa.activ.x0 - t.rule("pSD_c"), fa.activ.y0 - t.rule("pSD_i"),
                          fa.activ.x1 + t.rule("pSD_c"), fa.activ.y1 + t.rule("pSD_i")))

    # G: a GatPoly bar under the active fingers, tall enough for a contact with GatPoly enclosure
    # Cnt.d, its Metal1 M1.e below the strips' Metal1 (a bar over 0.3 um wide may count as wide).
    bar_h = a + 2 * cd
    bar_top = t.snap(min(-gc, strips[0].y0 - m1e))
    first, last = fa.fingers[1], fa.fingers[-2]
    bar = d.rect("GatPoly", Box(first.x0, bar_top - bar_h, last.x1, bar_top))
    for f, kind in zip(fa.fingers, fingers):
        if kind != "D":
            d.rect("GatPoly", Box(f.x0, bar.y0, f.x1, f.y1))
    inset = max(cd, m1c1)
    cx = fit_row(bar.w - 2 * inset, a, t.rule("Cnt_b"), t.grid)
    d.cuts("Cont", [(bar.x0 + inset + x, bar.cy) for x in cx], a)
    gx = reach["g"] if reach else (bar.x0, bar.x1)
    g_m1 = d.rect("Metal1", Box(gx[0], bar.y0, gx[1], bar.y1))

    # Dummies: each gate rises to a GatPoly head with one contact (Cnt.e from Activ, since the
    # head starts Gat.c above it), and one Metal1 block joins that contact to the two S strips.
    head_h = a + 2 * cd
    for k, (s0, s1) in ((0, (0, 1)), (n - 1, (n - 1, n))):
        f = fa.fingers[k]
        hw = max(f.w, a + 2 * cd)
        head = d.rect("GatPoly", Box(f.cx - hw / 2, f.y1, f.cx + hw / 2, f.y1 + head_h))
        d.cuts("Cont", [(f.cx, head.cy)], a)
        d.rect("Metal1", Box(strips[s0].x0, strips[s0].y0, strips[s1].x1, head.cy + a / 2 + m1c1))

    # Via1 on every strip but the two outermost, whose dummy diffusion carries no current and
    # reaches S through its tie; Metal2 over them: drains to their buses, S to a pad with Via2.
    # The S strips beside the dummies serve one active finger each and carry half the contacts,
    # Via1 and Via2 of an inner S strip, which serves two: every finger sees the same cuts.
    mw2 = strip_metal2_width(d, fa.pitch)
    spans, s_cuts = {}, []
    for i, s in enumerate(strips[1:-1], start=1):
        ys = via1_column(d, s)
        lo, hi = ys[0] - v1 / 2 - mnc1, ys[-1] + v1 / 2 + mnc1
        half = i in edge
        d.cuts("Via1", [(s.cx, y) for y in (ys[::2] if half else ys)], v1)
        if nets[i] == "S":
            vs = [lo + mnc1 + y for y in fit_row(hi - lo - 2 * mnc1, vn, vnb, t.grid, even=True)]
            vs = vs[::2] if half else vs
            d.cuts("Via2", [(s.cx, y) for y in vs], vn)
            s_cuts += [(s.cx, y) for y in vs]
            # grown about its centre to the least Metal2 area (Mn.d) where the strip is short
            grow = area_growth(d, mw2, hi - lo)
            lo, hi = lo - grow, hi + grow
        spans[i] = (lo, hi)
    top = max(hi for i, (lo, hi) in spans.items() if nets[i] != "DA")
    bottom = min(lo for i, (lo, hi) in spans.items() if nets[i] != "DB")
    xs_bus = reach["db"] if reach else (strips[0].x0, strips[-1].x1)
    da = d.rect("Metal2", Box(strips[0].x0, top + mnb, strips[-1].x1, top + mnb + BUS_WIDTH))
    db_top = min(bottom - mnb, bar.y0)
    db = d.rect("Metal2", Box(xs_bus[0], db_top - BUS_WIDTH, xs_bus[1], db_top))
    for i, s in enumerate(strips[1:-1], start=1):
        lo, hi = spans[i]
        if nets[i] == "DA":
            lo, hi = lo, da.y1
        elif nets[i] == "DB":
            lo, hi = db.y0, hi
        d.rect("Metal2", Box(s.cx - mw2 / 2, lo, s.cx + mw2 / 2, hi))
    sx = [x for x, _ in s_cuts]
    sy = [y for _, y in s_cuts]
    s_box = Box(min(sx) - mw2 / 2, min(sy) - vn / 2 - mnc1, max(sx) + mw2 / 2, max(sy) + vn / 2 + mnc1)
    return {"activ": fa.activ, "strips": strips, "g": g_m1, "da": da, "db": db, "s": s_box}


def _via2_array(d: Drawer, box: Box) -> None:
    """Via2 cuts filling box, at most three a side so that the wider array spacing Vn.b1 does not
    apply (Vn.b1_nr)."""
    t = d.tech
    vn, vnb, mnc1 = t.rule("Vn_a"), t.rule("Vn_b"), t.rule("Mn_c1")
    most = int(t.rule("Vn_b1_nr"))
    xs = fit_row(box.w - 2 * mnc1, vn, vnb, t.grid)[:most]
    ys = fit_row(box.h - 2 * mnc1, vn, vnb, t.grid)[:most]
    d.cuts("Via2", [(box.x0 + mnc1 + x, box.y0 + mnc1 + y) for x in xs for y in ys], vn)


def _turned(src: gdstk.Cell, dst: gdstk.Cell, xc: float, yc: float) -> None:
    """Copies src's polygons into dst, each turned by 180 degrees about (xc, yc)."""
    for q in src.polygons:
        pts = [(round(2 * xc - x, 6), round(2 * yc - y, 6)) for x, y in q.points]
        dst.add(gdstk.Polygon(pts, layer=q.layer, datatype=q.datatype))


def mirror(p: Mirror, tech: Tech | None = None, name: str | None = None) -> Cell:
    t = tech or load()
    on_grid("Mirror", t.grid, p.finger_w, p.length, p.ring_w)
    kit = KIT_SIZES[p.type]
    if p.length < t.size(f"{kit}_minL") - 1e-9 or p.finger_w > t.size(f"{kit}_maxW") + 1e-9:
        raise ParamError(f"Mirror: {p} lies outside the kit's {MODELS[p.type]} sizes")
    name = name or f"mirror_{p.type}_{p.pattern}"
    g = gdstk.Cell(name)
    d = Drawer(t, g)
    m1e, mnf = t.rule("M1_e"), t.rule("Mn_f")
    rows = unit_rows(p)

    if p.pattern == "abba":
        r = _row(d, p, rows[0])
        g_pin, da_pin, db_pin = r["g"], r["da"], r["db"]
        plate = Box(r["s"].x0, r["db"].y0, r["s"].x1, r["da"].y1)
        s_rows = r["s"]
    else:
        # The lower row is drawn with the G bar and DB bus reaching out to the risers; the upper
        # row is its image turned about the centre of the shared DA bus. A first drawing, thrown
        # away, places the strips and the S cuts that the risers keep clear of.
        probe = _row(Drawer(t, gdstk.Cell("probe")), p, rows[0])
        strips = probe["strips"]
        gv_w = t.rule("M1_a") * 2  # a G riser: no current flows in it
        g_x0 = strips[0].x0 - m1e - gv_w
        g_x1 = strips[-1].x1 + m1e + gv_w
        s_x0, s_x1 = probe["s"].x0, probe["s"].x1
        db_x0 = min(g_x0, s_x0 - mnf - BUS_WIDTH)
        db_x1 = max(g_x1, s_x1 + mnf + BUS_WIDTH)
        lower = gdstk.Cell("lower")
        r = _row(Drawer(t, lower), p, rows[0], {"g": (g_x0, g_x1), "db": (db_x0, db_x1)})
        xc = (r["activ"].x0 + r["activ"].x1) / 2
        yc = (r["da"].y0 + r["da"].y1) / 2
        for q in lower.polygons:
            g.add(q.copy())
        _turned(lower, g, xc, yc)
        top_db = Box(2 * xc - r["db"].x1, 2 * yc - r["db"].y1, 2 * xc - r["db"].x0, 2 * yc - r["db"].y0)
        top_g = Box(2 * xc - r["g"].x1, 2 * yc - r["g"].y1, 2 * xc - r["g"].x0, 2 * yc - r["g"].y0)
        # G risers on Metal1 at both sides, M1.e clear of the strips and dummy ties.
        for x0 in (g_x0, g_x1 - gv_w):
            d.rect("Metal1", Box(x0, r["g"].y0, x0 + gv_w, top_g.y1))
        # DB risers on Metal3 at both sides, Mn.f clear of the S plate (which may be wide).
        for x0 in (db_x0, db_x1 - BUS_WIDTH):
            riser = d.rect("Metal3", Box(x0, r["db"].y0, x0 + BUS_WIDTH, top_db.y1))
            for bus in (r["db"], top_db):
                _via2_array(d, Box(riser.x0, bus.y0, riser.x1, bus.y1))
        g_pin, da_pin, db_pin = r["g"], r["da"], r["db"]
        s_rows = Box(r["s"].x0, r["s"].y0, r["s"].x1, 2 * yc - r["s"].y0)
        plate = Box(r["s"].x0, r["db"].y0, r["s"].x1, top_db.y1)
    # The S plate covers the buses too, for a lower sheet resistance, unless that would make it
    # as wide as a Metal3 that needs slits (Slt.c).
    slit = t.rule("Slt_c")
    if min(plate.w, plate.h) > slit - t.grid:
        plate = s_rows
    if min(plate.w, plate.h) > slit - t.grid:
        raise ParamError(f"Mirror: {p} needs a source plate wider than Slt.c ({slit} um)")
    plate = d.rect("Metal3", plate)

    # The ring, around everything, with every spacing met.
    (bx0, by0), (bx1, by1) = g.bounding_box()
    core = Box(bx0, by0, bx1, by1)
    ring = draw_ring(d, RINGS[p.type], core.grow(clearance(t)), p.ring_w)

    model = MODELS[p.type]
    na, nb = p.unit_fingers, p.ratio * p.unit_fingers
    nd = 2 * (2 if p.pattern == "cross" else 1)

    def params(nf):
        return (("w", f"{nf * p.finger_w:g}u"), ("l", f"{p.length:g}u"), ("ng", str(nf)), ("m", "1"))

    devices = (Device("MA", model, ("DA", "G", "S", "B"), params(na)),
               Device("MB", model, ("DB", "G", "S", "B"), params(nb)),
               Device("MD", model, ("S", "S", "S", "B"), params(nd)))
    use = "GROUND" if p.type == "n" else "POWER"
    pins = (Pin("DA", "Metal2", da_pin), Pin("DB", "Metal2", db_pin), Pin("G", "Metal1", g_pin),
            Pin("S", "Metal3", plate), Pin("B", "Metal1", ring.pin, use))
    layout = [finger_pattern(u) for u in rows]
    if p.pattern == "cross":
        layout = [layout[0], layout[0][::-1]]
    about = (f"{model} current mirror 1:{p.ratio}, A {na} and B {nb} fingers of {p.finger_w} x {p.length} um, "
             f"{p.pattern} common centroid with {nd} dummies, in a {RINGS[p.type]} ring")
    return Cell(name, about, t, g, pins=pins, devices=devices,
                extra={"rows": tuple(layout)}).finish()
