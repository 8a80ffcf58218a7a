"""cap_array: cap_cmim units in common centroid, as a binary-weighted set or as an even bank.

Reading of the parameters (the buswell architecture, sections 1 and 2; design review, R5 and R14):

- TOP is the array's common top plate, the first (PLUS) terminal of every cap_cmim: one
  TopMetal1 sheet over all units, joined to each MIM through its own Vmim array. It covers each
  unit's Metal5 enclosure and the gaps between units, and reaches Mn.f past the array's edge, so
  that every unit's plate sees the same top-plate overlap and the same next Metal5 beyond its
  edge (a neighbour's, or the dummy ring's), whatever its place in the array.
- Each bottom net is Metal5 (MINUS), and every net's units are point-symmetric about the
  array's centre, so that all nets share one centroid (architecture, section 1: device-group
  centroids coincide; buswell/checks/centroid.py). Binary mode: bit k is net Bk and holds 2^k
  units about the centre unit of an odd grid, which is bit 0 (PATTERNS). Bank mode: N equal units,
  N even, in a grid of R x C = N; net Bk is a unit and its point mirror, so N/2 nets of two
  units. Any union of them is point-symmetric too, so the block may join them as it needs: all to
  VSS for C_g, all to the other baseband node for C_d, or half to BBP and half to BBN under a
  common top plate, two banks matched in common centroid (architecture, section 2; R5). The
  bench sees each pair against the mean.
- shared (bottom plate): units of one net that are neighbours sit on one Metal5 plate. Columns
  keep one pitch in every row (so that the common centroid is exact and the dummy ring lies at
  one distance from every edge unit); the plate bridges the gap between its units, and the
  plates of one net that lie apart are joined by Metal4/Metal3 routes under the array. Plates
  close to MIM.b (instead of two MIM.c enclosures and an Mn.f space) only where every row shares
  the gap. In a bank the two units of a net touch only at the centre, so sharing seldom applies
  there: R14's plate overhead came from 219 small units, which a bank of few large units already
  removes (about 1.2 um of gap a unit of tens of um); sharing plates across nets would tie them.
- dummies: a ring of narrow dummy MIM strips round the array, and full units on the grid cells
  that no bit fills (the 3-bit pattern's two corners), every plate of them tied to VSS. The
  ring's Metal5 lies Mn.f past the TOP sheet's edge, where an inner unit has its neighbour's
  plate, and its MIM gives each edge unit a MIM edge nearby as an inner unit has. The ring is
  narrow so that a large array stays under the kit's recommended MIM total (MIM.gR).

Pins, in order: TOP, B0 .. Bn-1, and VSS when there are dummies (the architecture, section 1).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Literal

import gdstk

from ..cell import Cell, Device, Pin
from ..devices import mim_unit
from ..geometry import Box, Drawer, fit_row
from ..params import ParamError, bounded, check
from ..tech import Tech, TechError, load

MODEL = "cap_cmim"

# Binary placements: rows from top to bottom, a digit is the bit of the unit there, "D" a dummy.
# Each is point-symmetric about its centre cell, which holds bit 0, so that the centroids of all
# bits coincide there; the units of a bit lie in runs so that shared plates can join them.
PATTERNS = {
    2: ("101",),
    3: ("D22", "101", "22D"),
    4: ("33331", "22022", "13333"),
}

# The least unit side at which a unit's own wiring cannot tip the ratio, a design choice. The TOP
# sheet gives every unit the same top-plate overlap of its plate; what it cannot even out grows as
# the unit shrinks. The Metal4/Metal3 routes that join a net's plates cross gaps under TOP and add
# tens of aF to that net alone; without dummies, an edge unit's plate has no Metal5 Mn.f beyond
# it, as an inner unit's has. Bench ratio on Magic's extraction at tt, worst bit of 4 bits: with
# dummies 3.3 % at 1.15 um (the kit's least MIM on two grid steps), 0.74 % at 3 um, 0.44 % at
# 4 um; without dummies 1.9 % at 4 um, 0.80 % at 6.99 um, 0.46 % at 10 um. Each side keeps the
# worst net under half the bench's 1 % limit.
LEAST_SIDE = 4.0  # um, the lower bound of unit_w and unit_l
LEAST_SIDE_BARE = 10.0  # um, without dummies

def unit_capacitance(w: float, l: float, t: Tech | None = None) -> float:
    """The kit's cap_cmim of w x l um, in F: area x cmim_caspec plus perimeter x cmim_cpspec
    (the model's CJ and CJSW, libs.tech/ngspice/models/capacitors_mod.lib, cmim_core)."""
    t = t or load()
    area = w * l * 1e-12
    perimeter = 2 * (w + l) * 1e-6
    return area * t.value("cmim_caspec") + perimeter * t.value("cmim_cpspec")


def square_side(c: float, t: Tech | None = None) -> float:
    """The side in um, on two grid steps, of the square cap_cmim nearest to c farads."""
    t = t or load()
    a, p = t.value("cmim_caspec") * 1e-12, t.value("cmim_cpspec") * 1e-6
    side = (-4 * p + math.sqrt(16 * p * p + 4 * a * c)) / (2 * a)  # a s^2 + 4 p s = c
    step = 2 * t.grid
    lo = math.floor(side / step) * step
    best = min((lo, lo + step), key=lambda s: abs(unit_capacitance(s, s, t) - c))
    return round(best, 6)


@dataclass(frozen=True)
class CapArray:
    mode: Literal["binary", "bank"] = "binary"
    # A unit's MIM. At least LEAST_SIDE, which is above the kit's least MIM (MIM.a, cmim_minLW,
    # MIM.f); at most the square whose cap_cmim stays within the kit's largest (cmim_maxC, 8 pF),
    # which also keeps it under MIM.g's 5625 um2 (a 75 um square would hold 8.45 pF). Each side on
    # two grid steps, so that the centre of the array, where every net's centroid lies, is a grid
    # point. Default: the VGA's 0.43 pF unit (the 433 MHz paper, section II.D),
    # square_side(0.43e-12). A test holds these bounds to the kit.
    unit_w: float = bounded(16.88, LEAST_SIDE, 72.97, unit="um", about="width of one unit's MIM")
    unit_l: float = bounded(16.88, LEAST_SIDE, 72.97, unit="um", about="length of one unit's MIM")
    # Binary: 2 to 4 bits, 3 to 15 units in the grids of PATTERNS; the VGA needs 3. One bit would be
    # one capacitor, with no ratio to hold and no second group for the centroid check.
    bits: int = bounded(3, 2, 4, about="binary mode: number of bits")
    # Bank: even, so that each unit has its point mirror in its net and the half-units fault halves
    # a bank into whole pairs (R14); about 12 a node (architecture, section 8). At least 4, two
    # nets to compare. At most 16: 16 of the largest units hold 85,200 um2 of MIM, under half of
    # MIM.gR's recommended 174,800 um2 a chip, which is what the block may use (architecture,
    # section 2).
    units: int = bounded(12, 4, 16, even=True, about="bank mode: number of units")
    shared: bool = True  # shared bottom plates (R14)
    dummies: bool = True  # the dummy ring and grid dummies, plates tied to VSS

    def __post_init__(self):
        check(self)


def _grid_cells(p: CapArray) -> tuple[list[list[str | None]], int]:
    """The grid as rows from bottom to top of net names ('B0' ..), 'D' for a dummy or None for an
    empty cell; and the number of bottom nets."""
    if p.mode == "binary":
        rows = [[("D" if p.dummies else None) if ch == "D" else f"B{ch}" for ch in row]
                for row in reversed(PATTERNS[p.bits])]
        return rows, p.bits
    n = p.units
    r = max(k for k in range(1, int(math.isqrt(n)) + 1) if n % k == 0)
    c = n // r
    # unit i in reading order from the top left; its point mirror is unit n - 1 - i
    rows = [[f"B{min(i, n - 1 - i)}" for i in range(top * c, (top + 1) * c)] for top in range(r)]
    return list(reversed(rows)), n // 2


def cap_array(p: CapArray, tech: Tech | None = None, name: str | None = None) -> Cell:
    t = tech or load()
    g = t.grid
    step = lambda um: round(um / g)  # noqa: E731  (um to grid steps; exact for values on the grid)
    um = lambda n: round(n * g, 6)  # noqa: E731

    w, l = p.unit_w, p.unit_l
    for v in (w, l):
        if abs(v / (2 * g) - round(v / (2 * g))) > 1e-6:
            raise ParamError(f"CapArray: {v} um is not on two steps of the kit's {g} um grid")
    area = w * l
    c_unit = unit_capacitance(w, l, t)
    lo_side = max(t.rule("Mim_a"), t.size("cmim_minLW"))
    if min(w, l) < lo_side - 1e-9:
        raise ParamError(f"CapArray: a unit of {w} x {l} um is narrower than MIM.a / cmim_minLW ({lo_side} um)")
    if area < t.rule("Mim_f") - 1e-9:
        raise ParamError(f"CapArray: a unit of {area:.4f} um2 is under MIM.f ({t.rule('Mim_f')} um2)")
    if area > t.rule("Mim_g") + 1e-9:
        raise ParamError(f"CapArray: a unit of {area:.1f} um2 is over MIM.g ({t.rule('Mim_g')} um2)")
    if c_unit > t.value("cmim_maxC") * (1 + 1e-9):
        raise ParamError(f"CapArray: a unit of {c_unit * 1e12:.4f} pF is over the kit's cmim_maxC")

    rows, n_nets = _grid_cells(p)
    if not p.dummies and min(w, l) < LEAST_SIDE_BARE - 1e-9:
        raise ParamError(f"CapArray: without dummies a unit needs at least {LEAST_SIDE_BARE} um a side "
                         f"(LEAST_SIDE_BARE), not {w} x {l} um")

    mim_c, mim_b, mn_f = t.rule("Mim_c"), t.rule("Mim_b"), t.rule("Mn_f")
    # Units on two plates: each plate's MIM.c enclosure and the wide-metal space Mn.f (plates are
    # wider than Mn_f_w where units are large; the wider space holds for small ones too).
    # Units on one plate: the MIM space MIM.b.
    gap_two, gap_one = step(2 * mim_c + mn_f), step(mim_b)
    if gap_two % 2 or gap_one % 2:
        raise TechError("the kit's MIM.b, MIM.c or Mn.f gives a gap of an odd number of grid steps")

    R, C = len(rows), len(rows[0])
    active = lambda cell: cell not in (None, "D")  # noqa: E731

    def same_plate(a, b):
        return p.shared and active(a) and a == b

    # Gaps between columns and between rows: one plate's gap only where every row (column) has
    # one plate across it, so that columns keep one pitch in every row.
    col_gap = [gap_one if all(same_plate(rows[r][j], rows[r][j + 1]) for r in range(R)) else gap_two
               for j in range(C - 1)]
    row_gap = [gap_one if all(same_plate(rows[i][c], rows[i + 1][c]) for c in range(C)) else gap_two
               for i in range(R - 1)]
    if col_gap != col_gap[::-1] or row_gap != row_gap[::-1]:
        raise ValueError("CapArray: the gaps are not symmetric about the centre")
    ws, ls = step(w), step(l)

    def centres(size, gaps):
        edges, x = [], 0
        for k in range(len(gaps) + 1):
            edges.append(x)
            x += size + (gaps[k] if k < len(gaps) else 0)
        total = x
        return [e + size // 2 - total // 2 for e in edges]  # about 0: total and size are even

    xc, yc = centres(ws, col_gap), centres(ls, row_gap)

    def mim_box(col, row):
        return Box(um(xc[col] - ws // 2), um(yc[row] - ls // 2), um(xc[col] + ws // 2), um(yc[row] + ls // 2))

    name = name or "cap_array"
    gc = gdstk.Cell(name)
    d = Drawer(t, gc)

    # Units: MIM and Vmim of every unit, Metal5 plates with MIM.c enclosure.
    units = []  # (net, col, row, Box)
    for row in range(R):
        for col in range(C):
            if active(rows[row][col]):
                box = mim_box(col, row)
                mim_unit(d, box)
                d.rect("Metal5", box.grow(mim_c))
                units.append((rows[row][col], col, row, box))

    # Shared plates: join neighbours of one net across their gap, and find each plate's units.
    parent = {(c, r): (c, r) for _, c, r, _ in units}

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for row in range(R):
        for col in range(C):
            here = rows[row][col]
            for dc, dr in ((1, 0), (0, 1)):
                c2, r2 = col + dc, row + dr
                if c2 < C and r2 < R and same_plate(here, rows[r2][c2]):
                    a, b = mim_box(col, row), mim_box(c2, r2)
                    if dc:
                        d.rect("Metal5", Box(a.x1, a.y0 - mim_c, b.x0, a.y1 + mim_c))
                    else:
                        d.rect("Metal5", Box(a.x0 - mim_c, a.y1, a.x1 + mim_c, b.y0))
                    parent[root((col, row))] = root((c2, r2))
            if (col + 1 < C and row + 1 < R and
                    all(same_plate(here, rows[r2][c2]) for c2, r2 in ((col + 1, row), (col, row + 1), (col + 1, row + 1)))):
                a, b = mim_box(col, row), mim_box(col + 1, row + 1)
                d.rect("Metal5", Box(a.x1, a.y1, b.x0, b.y0))
    plates = {}
    for net, col, row, _ in units:
        plates.setdefault(net, {}).setdefault(root((col, row)), []).append((col, row))

    # The array's extent: every grid cell's plate.
    extent = Box(um(xc[0] - ws // 2), um(yc[0] - ls // 2), um(xc[-1] + ws // 2), um(yc[-1] + ls // 2)).grow(mim_c)

    # TOP: one TopMetal1 sheet over the extent and Mn.f past it, less a hole over each cell that
    # holds no unit (its Metal5 plate, and out past the sheet at the array's edge). So every
    # unit's plate edge has the sheet over the Mn.f beyond it, at the array's edge as between
    # units, and the next Metal5 (a neighbour's, the ring's or a dummy's) just past that.
    sheet = extent.grow(mn_f)
    holes = []
    for r in range(R):
        for c in range(C):
            if active(rows[r][c]):
                continue
            h = _sides(mim_box(c, r).grow(mim_c))
            far = _sides(sheet.grow(mim_c))
            for side, (dc, dr) in enumerate(((-1, 0), (0, -1), (1, 0), (0, 1))):
                if not (0 <= c + dc < C and 0 <= r + dr < R):
                    h[side] = far[side]
            holes.append(gdstk.rectangle(*_corners(Box(*h))))
    tm1 = t.layer("TopMetal1")
    for poly in gdstk.boolean(gdstk.rectangle(*_corners(sheet)), holes, "not", layer=tm1[0], datatype=tm1[1]):
        gc.add(poly)

    dummies = []  # Box of each dummy MIM
    vss_pin = None
    if p.dummies:
        dummies, vss_pin = _dummies(d, rows, mim_box, extent)

    # Bottom nets whose units lie on more than one plate: Metal4 up and down, Metal3 across.
    conn = {}
    lanes = _lanes(t, n_nets)
    cc, rc = (C - 1) / 2, (R - 1) / 2
    for net, by_plate in plates.items():
        k = int(net[1:])
        points = [min(cells, key=lambda cr: (abs(cr[0] - cc), abs(cr[1] - rc), cr[0], cr[1]))
                  for cells in by_plate.values()]
        points.sort(key=lambda cr: (abs(cr[0] - cc) + abs(cr[1] - rc), cr[0], cr[1]))
        conn[net] = points[0]
        if len(points) > 1:
            off = lanes[k]
            # the Metal3 spine runs under the middle row (the upper middle one in an even grid),
            # where the plates shield it from TOP
            _route(d, [(um(xc[c] + off), um(yc[r] + off)) for c, r in points], um(yc[R // 2] + off))

    net_names = [f"B{k}" for k in range(n_nets)]
    first = conn["B0"]
    pins = [Pin("TOP", "TopMetal1", mim_box(*first))]
    pins += [Pin(n, "Metal5", mim_box(*conn[n]).grow(mim_c)) for n in net_names]
    if vss_pin is not None:
        pins.append(Pin("VSS", "Metal5", vss_pin, "GROUND"))

    devices = []
    for n in net_names:
        for i, (net, col, row, box) in enumerate(u for u in units if u[0] == n):
            devices.append(Device(f"C{n[1:]}_{i}", MODEL, ("TOP", n), (("w", _u(w)), ("l", _u(l)))))
    for i, box in enumerate(dummies):
        devices.append(Device(f"CD{i}", MODEL, ("VSS", "VSS"), (("w", _u(box.w)), ("l", _u(box.h)))))

    per_net = {n: sum(1 for u in units if u[0] == n) for n in net_names}
    if p.mode == "binary":
        about = (f"{p.bits}-bit binary {MODEL} array, unit {w:g} x {l:g} um ({c_unit * 1e15:.1f} fF), "
                 f"common centroid, {'shared' if p.shared else 'separate'} bottom plates"
                 f"{', dummies to VSS' if p.dummies else ''}")
    else:
        about = (f"bank of {p.units} {MODEL} units of {w:g} x {l:g} um ({c_unit * 1e15:.1f} fF), "
                 f"a unit and its point mirror a bottom net{', dummies to VSS' if p.dummies else ''}")
    # The MIMs as finish() leaves them, with the drawing's lower left corner at the origin.
    (x0, y0), _ = gc.bounding_box()
    moved = lambda b: Box(t.snap(b.x0 - x0), t.snap(b.y0 - y0), t.snap(b.x1 - x0), t.snap(b.y1 - y0))  # noqa: E731
    extra = {"units": tuple((net, moved(box)) for net, _, _, box in units),
             "dummies": tuple(moved(b) for b in dummies), "per_net": per_net, "c_unit_f": c_unit,
             "pattern": tuple(tuple(c or "." for c in row) for row in reversed(rows))}
    return Cell(name, about, t, gc, pins=tuple(pins), devices=tuple(devices), extra=extra).finish()


def _sides(b: Box) -> list[float]:
    return [b.x0, b.y0, b.x1, b.y1]


def _corners(b: Box):
    return (b.x0, b.y0), (b.x1, b.y1)


def _u(v: float) -> str:
    return f"{v:.3f}".rstrip("0").rstrip(".") + "u"


def _lanes(t: Tech, n: int) -> dict[int, int]:
    """Offset in grid steps of each bit's route lane from a unit's centre, in x for Metal4 and in
    y for Metal3: lanes one wire and one space Mn.b apart, centred on the unit."""
    g = t.grid
    wire = max(t.rule("Mn_a"), t.rule("Vn_a") + 2 * t.rule("Vn_c1"))
    pitch = round((wire + t.rule("Mn_b")) / g)
    pitch += pitch % 2
    return {k: (2 * k - (n - 1)) * pitch // 2 for k in range(n)}


def _route(d: Drawer, points: list[tuple[float, float]], spine_y: float) -> None:
    """Joins the plates at points (x on each one's Metal4 lane, y on the unit's lane): Via4 from
    the plate to Metal4, Metal4 to the spine row, Via3 to a Metal3 spine across. Where every point
    has one x, one Metal4 line joins them."""
    t = d.tech
    v, c1 = t.rule("Vn_a"), t.rule("Vn_c1")
    wire = max(t.rule("Mn_a"), v + 2 * c1)
    end = v / 2 + c1  # the wire's end past a via's centre (Vn.c1 end cap)
    least = t.snap(t.rule("Mn_d") / wire, up=True)  # a pad's length for the least area, Mn.d
    xs = {x for x, _ in points}

    def metal4(x, y0, y1):
        y0, y1 = min(y0, y1) - end, max(y0, y1) + end
        grow = max(0.0, t.snap((least - (y1 - y0)) / 2, up=True))
        d.rect("Metal4", Box(x - wire / 2, y0 - grow, x + wire / 2, y1 + grow))

    for x, y in points:
        d.cuts("Via4", [(x, y)], v)
    if len(xs) == 1:
        ys = [y for _, y in points]
        metal4(points[0][0], min(ys), max(ys))
        return
    for x, y in points:
        metal4(x, y, spine_y)
        d.cuts("Via3", [(x, spine_y)], v)
    x0, x1 = min(xs) - end, max(xs) + end
    d.rect("Metal3", Box(x0, spine_y - wire / 2, x1, spine_y + wire / 2))


def _dummies(d: Drawer, rows, mim_box, extent: Box):
    """The dummy ring and the grid's dummy units, all plates on VSS. Returns the dummy MIMs and
    the box of the VSS pin (the ring's bottom side of Metal5)."""
    t = d.tech
    mim_c, mim_b, mim_d, mn_f = t.rule("Mim_c"), t.rule("Mim_b"), t.rule("Mim_d"), t.rule("Mn_f")
    tv1_a, tv1_b, tv1_c, tv1_d = t.rule("TV1_a"), t.rule("TV1_b"), t.rule("TV1_c"), t.rule("TV1_d")
    tm1_a, tm1_b = t.rule("TM1_a"), t.rule("TM1_b")
    # The TOP sheet ends Mn.f past the extent, where the ring's Metal5 begins; its MIM lies MIM.c
    # further (MIM.e from the sheet). The ring's TopMetal1 keeps TM1.b from the sheet; its Vmim
    # keep TV1.d inside that and MIM.d inside the MIM, which sets the strip's width (>= MIM.a).
    m5_in = extent.grow(mn_f)
    r_in = m5_in.grow(mim_c)
    tm_in = max(0.0, tm1_b - mim_c)  # ring TopMetal1 from the strip's inner edge
    via_in = max(mim_d, tm_in + tv1_d)
    width = t.snap(max(t.rule("Mim_a"), via_in + tv1_a + mim_d), up=True)
    r_out = r_in.grow(width)
    strips = [Box(r_out.x0, r_out.y0, r_out.x1, r_in.y0), Box(r_out.x0, r_in.y1, r_out.x1, r_out.y1),
              Box(r_out.x0, r_in.y0 + mim_b, r_in.x0, r_in.y1 - mim_b),
              Box(r_in.x1, r_in.y0 + mim_b, r_out.x1, r_in.y1 - mim_b)]
    inward = [(0, 1), (0, -1), (1, 0), (-1, 0)]  # the direction from each strip to the array
    mims = []
    for box, (dx, dy) in zip(strips, inward):
        # the via row lies via_in from the inner edge, MIM.d from the others
        if dy:
            y0 = box.y1 - via_in - tv1_a if dy > 0 else box.y0 + via_in
            region = Box(box.x0 + mim_d, y0, box.x1 - mim_d, y0 + tv1_a)
        else:
            x0 = box.x1 - via_in - tv1_a if dx > 0 else box.x0 + via_in
            region = Box(x0, box.y0 + mim_d, x0 + tv1_a, box.y1 - mim_d)
        mim_unit(d, box, region)
        mims.append(box)
    # The ring's Metal5 round the strips (MIM.c inside), widened outside to hold a row of TopVia1
    # (MIM.c from the strips, TV1.c in Metal5) that ties the top plates to it; its TopMetal1 from
    # tm_in inside the strips to TV1.d past those vias.
    m5_out = r_out.grow(mim_c + tv1_a + tv1_c)
    tm_out = r_out.grow(mim_c + tv1_a + tv1_d)
    tm_hole = r_in.grow(tm_in)
    if tm_out.x1 - tm_hole.x1 < tm1_a:
        raise ValueError("the dummy ring's TopMetal1 is narrower than TM1.a")
    for outer, inner, layer in ((m5_out, m5_in, "Metal5"), (tm_out, tm_hole, "TopMetal1")):
        sides = [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
                 Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]
        for s in sides:
            d.rect(layer, s)
    ties = r_out.grow(mim_c)  # the inner edge of the tie row
    a = tv1_a
    for y in (ties.y0 - a / 2, ties.y1 + a / 2):
        xs = fit_row(ties.w, a, tv1_b, t.grid)
        d.cuts("TopVia1", [(ties.x0 + x, y) for x in xs], a)
    for x in (ties.x0 - a / 2, ties.x1 + a / 2):  # clear of the rows above and below by TV1.b
        ys = fit_row(ties.h - 2 * tv1_b, a, tv1_b, t.grid)
        d.cuts("TopVia1", [(x, ties.y0 + tv1_b + y) for y in ys], a)
    pin = Box(m5_out.x0, m5_out.y0, m5_out.x1, m5_in.y0)

    # Grid dummies: a full unit on VSS. Toward a unit, its TopMetal1 keeps TM1.b from the TOP
    # sheet (which ends on the dummy's Metal5 edge, MIM.c past its MIM), and its Vmim TV1.d
    # inside that; toward the array's edge its plates run out to the ring's.
    R, C = len(rows), len(rows[0])
    inset = max(0.0, tm1_b - mim_c)  # TopMetal1 inside the MIM's edge, TM1.b from the TOP sheet
    ring = {"tm": _sides(r_out), "m5": _sides(m5_in)}
    for row in range(R):
        for col in range(C):
            if rows[row][col] != "D":
                continue
            box = mim_box(col, row)
            mim, tm, m5, region = _sides(box), _sides(box), _sides(box.grow(mim_c)), _sides(box.grow(-mim_d))
            # sides in the order x0, y0, x1, y1; inward is + on the first two and - on the others
            for side, (dc, dr) in enumerate(((-1, 0), (0, -1), (1, 0), (0, 1))):
                inward = 1 if side < 2 else -1
                c2, r2 = col + dc, row + dr
                if 0 <= c2 < C and 0 <= r2 < R:
                    if rows[r2][c2] in (None, "D"):
                        raise ValueError("CapArray: a grid dummy next to another dummy or a hole")
                    tm[side] = mim[side] + inward * inset
                    region[side] = mim[side] + inward * max(mim_d, inset + tv1_d)
                else:  # the array's edge: both plates run out to the ring's
                    tm[side], m5[side] = ring["tm"][side], ring["m5"][side]
            tm_box, via_box = Box(*tm), Box(*region)
            if min(tm_box.w, tm_box.h) < tm1_a - 1e-9 or min(via_box.w, via_box.h) < tv1_a - 1e-9:
                raise ParamError(f"CapArray: a grid dummy of {box.w:g} x {box.h:g} um has no room for a Vmim "
                                 f"(TV1.a) and its top plate (TM1.a) kept TM1.b from TOP; take a larger unit "
                                 f"or no dummies")
            mim_unit(d, box, Box(*region))
            d.rect("Metal5", Box(*m5))
            d.rect("TopMetal1", tm_box)
            mims.append(box)
    return mims, pin
