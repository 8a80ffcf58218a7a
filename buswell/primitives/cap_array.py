# ==================================================================================================
# cap_array.py
# MIM capacitor arrays in common centroid
# ==================================================================================================
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Literal

import gdstk

from ..cell import Cell, Device, Pin
from ..devices import metal_space, mim_unit, via_array, via_least_side
from ..geometry import Box, Drawer, even_width, fit_row
from ..params import ParamError, bounded, check
from ..tech import Tech, TechError, load

MODEL = "cap_cmim"

# rows from the top, "D" a dummy
PATTERNS = {
    2: ("101",),
    3: ("D22", "101", "22D"),
    4: ("33331", "22022", "13333"),
}

# The smallest unit is set by the wiring that the TOP sheet cannot even out, which matters more
# as the unit shrinks. The Metal4/Metal3 routes that join a net's plates add tens of aF to that
# net alone. The worst bit of 4 bits, from the bench on Magic's extraction at tt, read 3.3 % at
# 1.15 um (the kit's least MIM on two grid steps), 0.74 % at 3 um and 0.44 % at 4 um, on single
# 0.29 um routes. The lanes drawn now read 0.37 % at 4 um (signoff sim on scratch cells at tt,
# commit df72dd5). This side keeps the worst net under half of the bench's 1 % limit.
LEAST_SIDE = 4.0  # um

# The dummy ring is always drawn, because without it an edge unit has no Metal5 Mn.f beyond its
# plate as an inner unit has. On single 0.29 um routes at tt, 4 bits of 4 um units then read
# 1.9 % against 0.44 % with the ring. Plates are always shared, as the block's baseband banks
# need. Either field, if given, is refused by name.
REMOVED = {
    "shared":  "neighbouring units of one net always share a bottom plate",
    "dummies": "the dummy ring and the grid dummies are always drawn",
}


# Unit size ----------------------------------------------------------------------------------------
def unit_capacitance(w: float, l: float, tech: Tech | None = None) -> float:
    """Capacitance in F of a w x l um cap_cmim, from the model's CJ and CJSW (cmim_caspec and
    cmim_cpspec, libs.tech/ngspice/models/capacitors_mod.lib, cmim_core)."""
    tech = tech or load()
    area = w * l * 1e-12
    perimeter = 2 * (w + l) * 1e-6
    return area * tech.value("cmim_caspec") + perimeter * tech.value("cmim_cpspec")


def square_side(c: float, tech: Tech | None = None) -> float:
    """The side in um, on two grid steps, of the square cap_cmim nearest to c farads."""
    tech = tech or load()
    a = tech.value("cmim_caspec") * 1e-12
    p = tech.value("cmim_cpspec") * 1e-6

    # root of a s^2 + 4 p s = c
    side = (-4 * p + math.sqrt(16 * p * p + 4 * a * c)) / (2 * a)

    step = 2 * tech.grid
    below = math.floor(side / step) * step
    best = min((below, below + step), key=lambda s: abs(unit_capacitance(s, s, tech) - c))
    return round(best, 6)


# Parameters ---------------------------------------------------------------------------------------
@dataclass(frozen=True)
class CapArray:
    mode:    Literal["binary", "bank"] = "binary"
    # The upper bound is the largest square within the kit's cmim_maxC (8 pF), which also keeps a
    # unit under MIM.g. The default is the VGA's 0.43 pF unit, square_side(0.43e-12).
    unit_w:  float = bounded(16.88, LEAST_SIDE, 72.97, unit="um", about="width of one unit's MIM")
    unit_l:  float = bounded(16.88, LEAST_SIDE, 72.97, unit="um", about="length of one unit's MIM")
    # One bit would be a single capacitor, with no ratio to hold and no second group to centre.
    bits:    int   = bounded(3, 2, 4, about="binary mode: number of bits")
    # At most 16, so that 16 of the largest units (85,200 um2 of MIM) stay under half of MIM.gR's
    # recommended 174,800 um2 a chip, which is the share the block may use.
    units:   int   = bounded(12, 4, 16, even=True, about="bank mode: number of units")

    def __new__(cls, *args, **kwargs):
        for key in sorted(REMOVED.keys() & kwargs.keys()):
            raise ParamError(f"CapArray.{key} = {kwargs[key]!r}: the field was removed, because "
                             f"{REMOVED[key]}")
        return super().__new__(cls)

    def __post_init__(self):
        check(self)


# Grid ---------------------------------------------------------------------------------------------
def _grid_cells(params: CapArray) -> tuple[list[list[str]], int]:
    """Rows from the bottom up, each cell a net name ("B0" ..) or "D" for a dummy, and the number
    of bottom nets."""
    if params.mode == "binary":
        rows = [["D" if symbol == "D" else f"B{symbol}" for symbol in row]
                for row in reversed(PATTERNS[params.bits])]
        return rows, params.bits

    count = params.units
    n_rows = max(k for k in range(1, int(math.isqrt(count)) + 1) if count % k == 0)
    n_cols = count // n_rows
    # unit i counts from the top left, and its point mirror is unit count - 1 - i
    rows = [[f"B{min(i, count - 1 - i)}" for i in range(top * n_cols, (top + 1) * n_cols)]
            for top in range(n_rows)]
    return list(reversed(rows)), count // 2


def _is_unit(cell: str) -> bool:
    return cell != "D"


# Array --------------------------------------------------------------------------------------------
def cap_array(params: CapArray, tech: Tech | None = None, name: str | None = None) -> Cell:
    tech = tech or load()
    grid          = tech.grid
    mim_space     = tech.rule("Mim_b")
    mim_enclosure = tech.rule("Mim_c")
    wide_space    = tech.rule("Mn_f")

    # exact for lengths on the grid
    def to_steps(length):
        return round(length / grid)

    def to_um(count):
        return round(count * grid, 6)

    # unit against the kit
    width, length = params.unit_w, params.unit_l
    for side in (width, length):
        if abs(side / (2 * grid) - round(side / (2 * grid))) > 1e-6:
            raise ParamError(f"CapArray: {side} um is not on two steps of the kit's {grid} um grid")
    area = width * length
    c_unit = unit_capacitance(width, length, tech)
    least_side = max(tech.rule("Mim_a"), tech.size("cmim_minLW"))
    if min(width, length) < least_side - 1e-9:
        raise ParamError(f"CapArray: a unit of {width} x {length} um is narrower than MIM.a / cmim_minLW "
                         f"({least_side} um)")
    if area < tech.rule("Mim_f") - 1e-9:
        raise ParamError(f"CapArray: a unit of {area:.4f} um2 is under MIM.f ({tech.rule('Mim_f')} um2)")
    if area > tech.rule("Mim_g") + 1e-9:
        raise ParamError(f"CapArray: a unit of {area:.1f} um2 is over MIM.g ({tech.rule('Mim_g')} um2)")
    if c_unit > tech.value("cmim_maxC") * (1 + 1e-9):
        raise ParamError(f"CapArray: a unit of {c_unit * 1e12:.4f} pF is over the kit's cmim_maxC")

    rows, n_nets = _grid_cells(params)

    # Units on two plates keep two MIM.c enclosures and the wide-metal space Mn.f apart, because
    # the plates of large units are wider than Mn_f_w. Units on one plate need only MIM.b.
    gap_apart, gap_shared = to_steps(2 * mim_enclosure + wide_space), to_steps(mim_space)
    if gap_apart % 2 or gap_shared % 2:
        raise TechError("the kit's MIM.b, MIM.c or Mn.f gives a gap of an odd number of grid steps")

    # Pitch and centres ----------------------------------------------------------------------------
    n_rows, n_cols = len(rows), len(rows[0])

    def same_plate(a, b):
        return _is_unit(a) and a == b

    # A gap is narrowed to one plate's only where every row (column) has one plate across it, so
    # that the columns keep one pitch in every row and the centroids stay exact.
    col_gap = [gap_shared if all(same_plate(rows[r][j], rows[r][j + 1]) for r in range(n_rows))
               else gap_apart for j in range(n_cols - 1)]
    row_gap = [gap_shared if all(same_plate(rows[i][c], rows[i + 1][c]) for c in range(n_cols))
               else gap_apart for i in range(n_rows - 1)]
    if col_gap != col_gap[::-1] or row_gap != row_gap[::-1]:
        raise ValueError("CapArray: the gaps are not symmetric about the centre")
    width_steps, length_steps = to_steps(width), to_steps(length)

    def centres(size, gaps):
        edges, x = [], 0
        for k in range(len(gaps) + 1):
            edges.append(x)
            x += size + (gaps[k] if k < len(gaps) else 0)
        total = x
        # about 0, exact because total and size are even
        return [e + size // 2 - total // 2 for e in edges]

    x_centres, y_centres = centres(width_steps, col_gap), centres(length_steps, row_gap)

    def mim_box(col, row):
        return Box(to_um(x_centres[col] - width_steps // 2), to_um(y_centres[row] - length_steps // 2),
                   to_um(x_centres[col] + width_steps // 2), to_um(y_centres[row] + length_steps // 2))

    name = name or "cap_array"
    gds = gdstk.Cell(name)
    draw = Drawer(tech, gds)

    # Units and plates -----------------------------------------------------------------------------
    units = []  # (net, col, row, Box)
    for row in range(n_rows):
        for col in range(n_cols):
            if _is_unit(rows[row][col]):
                box = mim_box(col, row)
                mim_unit(draw, box)
                draw.rect("Metal5", box.grow(mim_enclosure))
                units.append((rows[row][col], col, row, box))

    # bridges between neighbours
    parent = {(c, r): (c, r) for _, c, r, _ in units}

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for row in range(n_rows):
        for col in range(n_cols):
            here = rows[row][col]
            for dc, dr in ((1, 0), (0, 1)):
                c2, r2 = col + dc, row + dr
                if c2 < n_cols and r2 < n_rows and same_plate(here, rows[r2][c2]):
                    this_box, next_box = mim_box(col, row), mim_box(c2, r2)
                    if dc:
                        draw.rect("Metal5", Box(this_box.x1, this_box.y0 - mim_enclosure,
                                                next_box.x0, this_box.y1 + mim_enclosure))
                    else:
                        draw.rect("Metal5", Box(this_box.x0 - mim_enclosure, this_box.y1,
                                                this_box.x1 + mim_enclosure, next_box.y0))
                    parent[root((col, row))] = root((c2, r2))
            corner = ((col + 1, row), (col, row + 1), (col + 1, row + 1))
            if (col + 1 < n_cols and row + 1 < n_rows and
                    all(same_plate(here, rows[r2][c2]) for c2, r2 in corner)):
                this_box, next_box = mim_box(col, row), mim_box(col + 1, row + 1)
                draw.rect("Metal5", Box(this_box.x1, this_box.y1, next_box.x0, next_box.y0))

    # units of each plate
    plates = {}
    for net, col, row, _ in units:
        plates.setdefault(net, {}).setdefault(root((col, row)), []).append((col, row))

    # every grid cell's plate
    extent = Box(to_um(x_centres[0] - width_steps // 2), to_um(y_centres[0] - length_steps // 2),
                 to_um(x_centres[-1] + width_steps // 2),
                 to_um(y_centres[-1] + length_steps // 2)).grow(mim_enclosure)

    # Top plate ------------------------------------------------------------------------------------
    # One TopMetal1 sheet reaches Mn.f past the extent, with a hole over each cell that holds no
    # unit. Every unit's plate edge then has the sheet over the Mn.f beyond it and the next Metal5
    # just past that, at the array's edge as between units.
    sheet = extent.grow(wide_space)
    holes = []
    for r in range(n_rows):
        for c in range(n_cols):
            if _is_unit(rows[r][c]):
                continue
            hole = _sides(mim_box(c, r).grow(mim_enclosure))
            outside = _sides(sheet.grow(mim_enclosure))
            for side, (dc, dr) in enumerate(((-1, 0), (0, -1), (1, 0), (0, 1))):
                if not (0 <= c + dc < n_cols and 0 <= r + dr < n_rows):
                    hole[side] = outside[side]
            holes.append(gdstk.rectangle(*_corners(Box(*hole))))
    top_layer, top_datatype = tech.layer("TopMetal1")
    for polygon in gdstk.boolean(gdstk.rectangle(*_corners(sheet)), holes, "not",
                                 layer=top_layer, datatype=top_datatype):
        gds.add(polygon)

    dummies, vss_pin = _dummies(draw, rows, mim_box, extent)

    # Routes ---------------------------------------------------------------------------------------
    # nets on more than one plate
    contact = {}
    across = _lanes(tech, n_nets, width)   # Metal4, offsets in x
    along  = _lanes(tech, n_nets, length)  # Metal3 spine, offsets in y
    centre_col, centre_row = (n_cols - 1) / 2, (n_rows - 1) / 2
    for net, by_plate in plates.items():
        k = int(net[1:])
        points = [min(cells, key=lambda cr: (abs(cr[0] - centre_col), abs(cr[1] - centre_row), *cr))
                  for cells in by_plate.values()]
        points.sort(key=lambda cr: (abs(cr[0] - centre_col) + abs(cr[1] - centre_row), *cr))
        contact[net] = points[0]
        if len(points) > 1:
            # The Metal3 spine runs under the middle row (the upper middle one in an even grid),
            # where the plates shield it from TOP.
            spine_y = to_um(y_centres[n_rows // 2]) + along.offsets[k]
            spine = (spine_y - along.width / 2, spine_y + along.width / 2)
            lanes = [(mim_box(c, r), to_um(x_centres[c]) + across.offsets[k]) for c, r in points]
            _route(draw, lanes, across.width, spine)

    # Pins and devices -----------------------------------------------------------------------------
    net_names = [f"B{k}" for k in range(n_nets)]
    pins = [Pin("TOP", "TopMetal1", mim_box(*contact["B0"]))]
    pins += [Pin(n, "Metal5", mim_box(*contact[n]).grow(mim_enclosure)) for n in net_names]
    pins.append(Pin("VSS", "Metal5", vss_pin, "GROUND"))

    devices = []
    for n in net_names:
        for i, _ in enumerate(u for u in units if u[0] == n):
            devices.append(Device(f"C{n[1:]}_{i}", MODEL, ("TOP", n),
                                  (("w", _spice_um(width)), ("l", _spice_um(length)))))
    for i, box in enumerate(dummies):
        devices.append(Device(f"CD{i}", MODEL, ("VSS", "VSS"),
                              (("w", _spice_um(box.w)), ("l", _spice_um(box.h)))))

    per_net = {n: sum(1 for u in units if u[0] == n) for n in net_names}
    if params.mode == "binary":
        about = (f"{params.bits}-bit binary {MODEL} array, unit {width:g} x {length:g} um "
                 f"({c_unit * 1e15:.1f} fF), common centroid, shared bottom plates, dummies to VSS")
    else:
        about = (f"bank of {params.units} {MODEL} units of {width:g} x {length:g} um "
                 f"({c_unit * 1e15:.1f} fF), a unit and its point mirror a bottom net, dummies to VSS")

    # MIMs as finish() places them
    (x0, y0), _ = gds.bounding_box()

    def moved(box):
        return Box(tech.snap(box.x0 - x0), tech.snap(box.y0 - y0),
                   tech.snap(box.x1 - x0), tech.snap(box.y1 - y0))

    extra = {"units": tuple((net, moved(box)) for net, _, _, box in units),
             "dummies": tuple(moved(box) for box in dummies), "per_net": per_net, "c_unit_f": c_unit,
             "pattern": tuple(tuple(row) for row in reversed(rows))}
    return Cell(name, about, tech, gds, pins=tuple(pins), devices=tuple(devices), extra=extra).finish()


# Helpers ------------------------------------------------------------------------------------------
def _sides(box: Box) -> list[float]:
    return [box.x0, box.y0, box.x1, box.y1]


def _corners(box: Box):
    return (box.x0, box.y0), (box.x1, box.y1)


def _spice_um(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# Route lanes and wires ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Lanes:
    offsets: dict[int, float]  # um from a unit's centre, one a net
    width:   float             # um


def _lanes(tech: Tech, count: int, span: float) -> Lanes:
    """count lanes side by side across a unit's span, centred on the unit, each as wide as its
    share of the span and the metal space allow."""
    grid = tech.grid
    steps = int(span / grid + 1e-6) // count
    steps -= steps % 2
    pitch = round(steps * grid, 6)

    # widest line whose own space still fits the pitch
    widths = [round(pitch - space, 6) for space in (tech.rule("Mn_b"), tech.rule("Mn_e"), tech.rule("Mn_f"))]
    fitting = [w for w in widths if w + metal_space(tech, w) <= pitch + 1e-9]
    width = even_width(max(fitting, default=0.0), grid)
    least = via_least_side(tech)
    if width < least - 1e-9:
        raise ParamError(f"CapArray: {count} route lanes across a {span:g} um unit are {width:g} um wide, "
                         f"under the {least:g} um that two cuts need; take a larger unit or fewer nets")
    return Lanes({k: round((2 * k - (count - 1)) * steps // 2 * grid, 6) for k in range(count)}, width)


def _route(draw: Drawer, lanes: list[tuple[Box, float]], width: float, spine: tuple[float, float]) -> None:
    """Joins the plates of one net. Each (unit, x) has a Metal4 lane centred on x that takes the
    whole unit's length in Via4 and runs to the Metal3 spine, where a Via3 array joins them.
    Units in one column share one lane and need no spine."""
    spine_y0, spine_y1 = spine
    xs = sorted({x for _, x in lanes})
    spans = {x: [unit for unit, x2 in lanes if x2 == x] for x in xs}
    for x, units in spans.items():
        y0, y1 = min(u.y0 for u in units), max(u.y1 for u in units)
        if len(xs) > 1:
            y0, y1 = min(y0, spine_y0), max(y1, spine_y1)
        draw.rect("Metal4", Box(x - width / 2, y0, x + width / 2, y1))
        for unit in units:
            via_array(draw, "Via4", Box(x - width / 2, unit.y0, x + width / 2, unit.y1))
        if len(xs) > 1:
            via_array(draw, "Via3", Box(x - width / 2, spine_y0, x + width / 2, spine_y1))
    if len(xs) > 1:
        draw.rect("Metal3", Box(xs[0] - width / 2, spine_y0, xs[-1] + width / 2, spine_y1))


# Dummies ------------------------------------------------------------------------------------------
def _dummies(draw: Drawer, rows, mim_box, extent: Box):
    """Draws the dummy ring and the grid's dummy units, every plate on VSS. Returns the dummy MIMs
    and the VSS pin, which is the ring's bottom side of Metal5."""
    tech = draw.tech
    mim_width            = tech.rule("Mim_a")
    mim_space            = tech.rule("Mim_b")
    mim_enclosure        = tech.rule("Mim_c")
    vmim_enclosure       = tech.rule("Mim_d")
    wide_space           = tech.rule("Mn_f")
    topvia_size          = tech.rule("TV1_a")
    topvia_space         = tech.rule("TV1_b")
    topvia_m5_enclosure  = tech.rule("TV1_c")
    topvia_tm1_enclosure = tech.rule("TV1_d")
    tm1_width            = tech.rule("TM1_a")
    tm1_space            = tech.rule("TM1_b")

    # The ring's Metal5 begins where the TOP sheet ends, Mn.f past the extent, and its MIM lies
    # MIM.c further out. The ring's TopMetal1 keeps TM1.b from the sheet and its Vmim row lies
    # TV1.d inside that, which sets the strip's width.
    m5_in = extent.grow(wide_space)
    ring_in = m5_in.grow(mim_enclosure)
    tm_in = max(0.0, tm1_space - mim_enclosure)  # ring TopMetal1 from the strip's inner edge
    via_in = max(vmim_enclosure, tm_in + topvia_tm1_enclosure)
    strip_width = tech.snap(max(mim_width, via_in + topvia_size + vmim_enclosure), up=True)
    ring_out = ring_in.grow(strip_width)

    # ring strips
    strips = [Box(ring_out.x0, ring_out.y0, ring_out.x1, ring_in.y0),
              Box(ring_out.x0, ring_in.y1, ring_out.x1, ring_out.y1),
              Box(ring_out.x0, ring_in.y0 + mim_space, ring_in.x0, ring_in.y1 - mim_space),
              Box(ring_in.x1, ring_in.y0 + mim_space, ring_out.x1, ring_in.y1 - mim_space)]
    inward = [(0, 1), (0, -1), (1, 0), (-1, 0)]  # from each strip toward the array
    mims = []
    for box, (dx, dy) in zip(strips, inward):
        # via row via_in from the inner edge, MIM.d from the others
        if dy:
            y0 = box.y1 - via_in - topvia_size if dy > 0 else box.y0 + via_in
            region = Box(box.x0 + vmim_enclosure, y0, box.x1 - vmim_enclosure, y0 + topvia_size)
        else:
            x0 = box.x1 - via_in - topvia_size if dx > 0 else box.x0 + via_in
            region = Box(x0, box.y0 + vmim_enclosure, x0 + topvia_size, box.y1 - vmim_enclosure)
        mim_unit(draw, box, region)
        mims.append(box)

    # ring plates, widened for the ties
    m5_out = ring_out.grow(mim_enclosure + topvia_size + topvia_m5_enclosure)
    tm_out = ring_out.grow(mim_enclosure + topvia_size + topvia_tm1_enclosure)
    tm_hole = ring_in.grow(tm_in)
    if tm_out.x1 - tm_hole.x1 < tm1_width:
        raise ValueError("the dummy ring's TopMetal1 is narrower than TM1.a")
    for outer, inner, layer in ((m5_out, m5_in, "Metal5"), (tm_out, tm_hole, "TopMetal1")):
        sides = [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
                 Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]
        for s in sides:
            draw.rect(layer, s)

    # tie row
    ties = ring_out.grow(mim_enclosure)
    a = topvia_size
    for y in (ties.y0 - a / 2, ties.y1 + a / 2):
        xs = fit_row(ties.w, a, topvia_space, tech.grid)
        draw.cuts("TopVia1", [(ties.x0 + x, y) for x in xs], a)
    # side columns clear of the rows by TV1.b
    for x in (ties.x0 - a / 2, ties.x1 + a / 2):
        ys = fit_row(ties.h - 2 * topvia_space, a, topvia_space, tech.grid)
        draw.cuts("TopVia1", [(x, ties.y0 + topvia_space + y) for y in ys], a)
    pin = Box(m5_out.x0, m5_out.y0, m5_out.x1, m5_in.y0)

    # Grid dummies are full units on VSS. Toward a unit, the dummy's TopMetal1 keeps TM1.b from
    # the TOP sheet and its Vmim lie TV1.d inside that. Toward the array's edge its plates run out
    # to the ring's.
    n_rows, n_cols = len(rows), len(rows[0])
    inset = max(0.0, tm1_space - mim_enclosure)  # TopMetal1 inside the MIM's edge
    ring = {"tm": _sides(ring_out), "m5": _sides(m5_in)}
    for row in range(n_rows):
        for col in range(n_cols):
            if rows[row][col] != "D":
                continue
            box = mim_box(col, row)
            mim, tm, m5 = _sides(box), _sides(box), _sides(box.grow(mim_enclosure))
            region = _sides(box.grow(-vmim_enclosure))
            # sides x0, y0, x1, y1, inward + on the first two
            for side, (dc, dr) in enumerate(((-1, 0), (0, -1), (1, 0), (0, 1))):
                inward = 1 if side < 2 else -1
                c2, r2 = col + dc, row + dr
                if 0 <= c2 < n_cols and 0 <= r2 < n_rows:
                    if rows[r2][c2] == "D":
                        raise ValueError("CapArray: a grid dummy next to another dummy")
                    tm[side] = mim[side] + inward * inset
                    region[side] = mim[side] + inward * max(vmim_enclosure, inset + topvia_tm1_enclosure)
                else:
                    tm[side], m5[side] = ring["tm"][side], ring["m5"][side]
            tm_box, via_box = Box(*tm), Box(*region)
            if min(tm_box.w, tm_box.h) < tm1_width - 1e-9 or min(via_box.w, via_box.h) < topvia_size - 1e-9:
                raise ParamError(f"CapArray: a grid dummy of {box.w:g} x {box.h:g} um has no room for a Vmim "
                                 f"(TV1.a) and its top plate (TM1.a) kept TM1.b from TOP; take a larger unit "
                                 f"or no dummies")
            mim_unit(draw, box, Box(*region))
            draw.rect("Metal5", Box(*m5))
            draw.rect("TopMetal1", tm_box)
            mims.append(box)
    return mims, pin
