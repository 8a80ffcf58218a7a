# ==================================================================================================
# centroid.py
# Matched device groups share one centroid, exactly
# ==================================================================================================
from __future__ import annotations

import sys
from fractions import Fraction
from functools import partial
from pathlib import Path

# run as a file from the repository
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from buswell.checks.runner import ERROR, FAIL, OK, CheckError, error, guarded, read_options, run_files  # noqa: E402

PROGRAM = "centroid-check"
USAGE   = "usage: python -m buswell.checks.centroid [--expect N] GDS [GDS ...] [--expect N GDS ...]"
KINDS   = ("mos", "mim")

# metals bottom up, each with its cut to the next
STACK = (("Metal1",    "Via1"),
         ("Metal2",    "Via2"),
         ("Metal3",    "Via3"),
         ("Metal4",    "Via4"),
         ("Metal5",    "TopVia1"),
         ("TopMetal1", "TopVia2"),
         ("TopMetal2", None))

# Six decimals (1e-6 um) still show one 5 nm grid step moved on one of 5000 devices.
DIGITS = 6


# Exact arithmetic ---------------------------------------------------------------------------------
def _moments(poly) -> tuple[int, int, int]:
    """(2 A, 6 Sx, 6 Sy) of a polygon with its holes, in database units. The shoelace sums are
    kept at these multiples so that they stay integers and the centroids stay exact."""
    contours = [(list(poly.each_point_hull()), 1)]
    contours += [(list(poly.each_point_hole(i)), -1) for i in range(poly.holes())]
    total = [0, 0, 0]
    for points, sign in contours:
        a2 = sx = sy = 0
        for p, q in zip(points, points[1:] + points[:1]):
            c = p.x * q.y - q.x * p.y
            a2 += c
            sx += (p.x + q.x) * c
            sy += (p.y + q.y) * c

        # orientation sets the sign
        if a2 < 0:
            a2, sx, sy = -a2, -sx, -sy
        total = [old + sign * new for old, new in zip(total, (a2, sx, sy))]
    return total[0], total[1], total[2]


def _fixed(value: Fraction, digits: int) -> str:
    """Rounded half to even."""
    n = round(value * 10 ** digits)
    sign = "-" if n < 0 else ""
    whole, fraction = divmod(abs(n), 10 ** digits)
    return f"{sign}{whole}.{fraction:0{digits}d}"


def _digits(points: list[tuple[Fraction, Fraction]]) -> int:
    """The fewest decimals, at least DIGITS, that print unequal points differently."""
    distinct = sorted(set(points))
    digits = DIGITS
    while len({(_fixed(x, digits), _fixed(y, digits)) for x, y in distinct}) < len(distinct):
        digits += 1
    return digits


# Connectivity -------------------------------------------------------------------------------------
def metal_texts(kdb, tech, layout, top):
    """(metal, text, origin) of every non-empty text on a metal's text layer of the top cell."""
    for metal, _ in STACK:
        layer_index = layout.find_layer(*tech.layer(metal, "text"))
        if layer_index is None:
            continue
        for shape in top.shapes(layer_index).each():
            if shape.is_text() and shape.text_string:
                origin = shape.text.trans.disp
                yield metal, shape.text_string, kdb.Point(origin.x, origin.y)


class _Nets:
    def __init__(self, kdb, tech, layout, top):
        self.kdb = kdb
        self.extractor = extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

        # layout.layer adds an empty layer where the GDS has none
        def make(name: str):
            return extractor.make_layer(layout.layer(*tech.layer(name)), name)

        # layers
        self.layer = {name: make(name) for name in ("Activ", "GatPoly", "Cont", "MIM", "Vmim")}
        for metal, cut in STACK:
            self.layer[metal] = make(metal)
            if cut:
                self.layer[cut] = make(cut)
        sd = self.layer["Activ"] - self.layer["GatPoly"]
        extractor.register(sd, "sd")
        self.layer["sd"] = sd
        layers = self.layer

        # Activ conducts as source/drain only
        for region in layers.values():
            if region is not layers["Activ"]:
                extractor.connect(region)

        # contacts and the metal stack
        extractor.connect(sd, layers["Cont"])
        extractor.connect(layers["GatPoly"], layers["Cont"])
        extractor.connect(layers["Cont"], layers["Metal1"])
        for (metal, cut), (upper, _) in zip(STACK, STACK[1:]):
            extractor.connect(layers[metal], layers[cut])
            extractor.connect(layers[cut], layers[upper])

        # MIM top plate up to TopMetal1. The Metal5 under a MIM is its bottom plate, across the
        # dielectric, and must not be joined to it.
        extractor.connect(layers["MIM"], layers["Vmim"])
        extractor.connect(layers["Vmim"], layers["TopMetal1"])
        extractor.extract_netlist()

        # net names from the texts
        self.labels: dict[int, set[str]] = {}
        for metal, text, point in metal_texts(kdb, tech, layout, top):
            net = extractor.probe_net(layers[metal], point)
            if net is not None:
                self.labels.setdefault(net.cluster_id, set()).add(text)

    def name(self, net) -> str:
        labels = self.labels.get(net.cluster_id)
        return "+".join(sorted(labels)) if labels else net.expanded_name()

    def at(self, layer: str, poly, what: str) -> str:
        """The net is probed at a vertex of poly shrunk by one database unit, a point strictly
        inside it."""
        inner = self.kdb.Region(poly).sized(-1)
        if inner.is_empty():
            raise CheckError(f"{what} is too narrow to find its net")
        point = next(next(inner.each()).each_point_hull())
        net = self.extractor.probe_net(self.layer[layer], point)
        if net is None:
            raise CheckError(f"{what}: no {layer} net at {point}")
        return self.name(net)


# Devices ------------------------------------------------------------------------------------------
def _devices(kdb, nets: _Nets, um) -> list[tuple[str, frozenset, tuple[int, int, int]]]:
    """(kind, terminal net names, moments) of every MOS gate and MIM unit."""

    # flat copy of an extractor layer
    def flat(region):
        return kdb.Region([poly for poly in region.each()])

    def where(poly) -> str:
        box = poly.bbox()
        x = float((box.left + box.right) * um / 2)
        y = float((box.bottom + box.top) * um / 2)
        return f"({x:.3f}, {y:.3f})"

    layers = nets.layer
    devices = []

    # MOS gates
    sd = flat(layers["sd"].merged())
    for gate in flat((layers["GatPoly"] & layers["Activ"]).merged()).each():
        what = f"gate at {where(gate)}"
        sides = list(sd.interacting(kdb.Region(gate)).each())
        if not sides:
            raise CheckError(f"{what} touches no source/drain")
        if len(sides) > 2:
            raise CheckError(f"{what} touches {len(sides)} source/drain regions; a MOS has two")
        # A set of names, so nets named alike count as one. The pin texts join them in the cell.
        terminals = {nets.at("GatPoly", gate, what)}
        terminals |= {nets.at("sd", side, f"source/drain beside the {what}") for side in sides}
        devices.append(("mos", frozenset(terminals), _moments(gate)))

    # MIM units
    metal5 = flat(layers["Metal5"])
    for mim in flat(layers["MIM"].merged()).each():
        what = f"MIM at {where(mim)}"
        unit = kdb.Region(mim)
        if not (unit - metal5).is_empty():
            raise CheckError(f"{what} is not wholly over Metal5, its bottom plate")
        bottom = {nets.at("Metal5", plate, f"Metal5 under the {what}") for plate in (unit & metal5).each()}
        if len(bottom) != 1:
            raise CheckError(f"{what} lies over {len(bottom)} Metal5 nets ({' '.join(sorted(bottom))})")
        devices.append(("mim", frozenset(bottom | {nets.at("MIM", mim, what)}), _moments(mim)))
    return devices


# Check of one cell --------------------------------------------------------------------------------
def check_cell(kdb, tech, layout, top, expect: int = 0) -> tuple[int, list[str]]:
    layout.flatten(top.cell_index(), -1, True)
    um = Fraction(str(layout.dbu))
    nets = _Nets(kdb, tech, layout, top)

    # sums per group
    sums: dict[tuple[str, str], list[int]] = {}
    for kind, terminals, (a2, sx, sy) in _devices(kdb, nets, um):
        # shorted dummy
        if len(terminals) < 2:
            continue
        total = sums.setdefault((kind, ",".join(sorted(terminals))), [0, 0, 0, 0])
        total[0] += 1
        total[1] += a2
        total[2] += sx
        total[3] += sy

    # centroids
    groups = {}
    for key in sorted(sums, key=lambda k: (KINDS.index(k[0]), k[1])):
        count, a2, sx, sy = sums[key]
        if a2 <= 0:
            raise CheckError(f"group {key[1]} has no area")
        groups[key] = (count, (Fraction(sx, 3 * a2) * um, Fraction(sy, 3 * a2) * um))
    digits = _digits([xy for _, xy in groups.values()])

    def point(xy) -> str:
        return f"({_fixed(xy[0], digits)}, {_fixed(xy[1], digits)})"

    # group lines
    cell = f"{PROGRAM}: {top.name}: "
    lines = [f"{cell}group {name} ({count} devices) at {point(xy)}"
             for (_, name), (count, xy) in groups.items()]

    # Centroids are compared for exact equality, with no tolerance. Every layout is drawn on the
    # kit's grid, and one device moved by one grid step must fail.
    status, passed = OK, []
    compared = False
    for kind in KINDS:
        members = [(name, xy) for (k, name), (_, xy) in groups.items() if k == kind]
        if len(members) < 2:
            continue
        compared = True
        (reference, at), rest = members[0], members[1:]
        apart = [(name, xy) for name, xy in rest if xy != at]
        if not apart:
            passed.append(f"{cell}{len(members)} groups coincide at {point(at)}")
        for name, xy in apart:
            status = FAIL
            lines.append(f"{cell}groups {reference} and {name} do not coincide: "
                         f"{point(at)} vs {point(xy)} um")
    if not compared:
        passed.append(f"{cell}no two groups to compare")

    # verdict
    if len(groups) < expect:
        return FAIL, lines + [f"{cell}{len(groups)} groups found, {expect} expected"]
    return status, lines + (passed if status == OK else [])


# Command line -------------------------------------------------------------------------------------
def _expect(value: str) -> int:
    if not value.isdigit() or int(value) < 1:
        raise CheckError(f"--expect takes a whole number of groups, at least 1, not {value!r}")
    return int(value)


def run(argv: list[str]) -> int:
    try:
        paths, _ = read_options(argv, "--expect", _expect, 0, "a number", USAGE)
    except CheckError as err:
        error(PROGRAM, str(err))
        return ERROR

    worst = OK
    for expect, path in paths:
        worst = max(worst, run_files(PROGRAM, [path], partial(check_cell, expect=expect)))
    return worst


def main(argv: list[str] | None = None) -> int:
    return guarded(PROGRAM, run, sys.argv[1:] if argv is None else list(argv))


if __name__ == "__main__":
    sys.exit(main())
