"""centroid-check: the device groups of a layout share one centroid, exactly, on the drawn grid.

    python -m buswell.checks.centroid [--expect N] GDS [GDS ...] [--expect N GDS ...]

Each --expect N applies to the GDS after it, up to the next --expect.

Each GDS holds exactly one top cell; it is flattened and read back on the kit's layers
(buswell.tech). Messages name the top cell.

Connectivity (klayout.db LayoutToNetlist):
- source/drain = Activ NOT GatPoly; it and GatPoly join Metal1 through Cont;
- Metal1 - Via1 - Metal2 - Via2 - Metal3 - Via3 - Metal4 - Via4 - Metal5 - TopVia1 - TopMetal1 -
  TopVia2 - TopMetal2;
- MIM (the cap_cmim top electrode) joins TopMetal1 through Vmim; the Metal5 under it is the
  bottom electrode, across the MIM dielectric, so MIM and Metal5 are not joined.
A text on a metal's text layer names the net of that metal under its origin; a net named by
several texts is named by their sorted, distinct strings joined with '+'; a net without a text
gets the extractor's internal name ('$<cluster>'), stable for one GDS.

Devices and groups:
- MOS: each merged piece of GatPoly AND Activ; terminals the GatPoly net over it and the nets of
  the one or two source/drain pieces that touch it. Weight: its gate area.
- MIM: each merged piece of MIM; terminals its own net (top) and the net of the Metal5 under it
  (bottom). Weight: its MIM area.
- A group is the devices of one kind with one set of terminal net names, named by those names
  sorted and joined with ',' (e.g. 'COM,G1,OUT1'); nets named alike count as one, as the texts
  that name a cell's pins join them. A device whose terminals all bear one name (a shorted
  dummy) belongs to no group.
- A group's centroid is the area-weighted mean of its devices' centroids, computed exactly in
  rational arithmetic from the integer vertex coordinates (first moments of the polygons). The
  groups of one kind coincide when their centroids are equal: there is no tolerance, since the
  layouts are drawn on the kit's grid and one device moved by one grid step must fail.

Output on stdout, per file; coordinates in um, with 6 decimals or as many more as it takes to
print any two unequal centroids of the cell differently:
  centroid-check: <cell>: group <name> (<n> devices) at (<x>, <y>)
      one line per group, MOS groups then MIM groups, each kind ordered by name; then per kind
      with two or more groups, either
  centroid-check: <cell>: <k> groups coincide at (<x>, <y>)
      or, for each group whose centroid differs from that of the kind's first group <a>,
  centroid-check: <cell>: groups <a> and <b> do not coincide: (<xa>, <ya>) vs (<xb>, <yb>) um
      and where no kind has two groups
  centroid-check: <cell>: no two groups to compare
  With --expect N and fewer than N groups in the cell, the last line is
  centroid-check: <cell>: <k> groups found, <N> expected
      and the cell fails; its pass lines (coincide, no two groups) are then left out.

Exit status: 0 every cell passes, 1 a cell's groups do not coincide or are fewer than --expect,
2 the check could not run (no argument, a bad option, a missing, garbled or truncated GDS, not
one top cell, a layer the kit's layer table does not know, a gate with no source/drain or more
than two, a MIM not wholly over one Metal5 net, no kit, any exception). An error goes to stderr
as `centroid-check: error: ...` and the file it concerns gets no verdict line. With several
files the status is the worst of them (2 > 1 > 0).
"""
from __future__ import annotations

import sys
from fractions import Fraction
from pathlib import Path

if not __package__:  # run as a file: buswell is found from the repository root
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from buswell.checks.runner import ERROR, FAIL, OK, CheckError, error, guarded, run_files  # noqa: E402

PROG = "centroid-check"
USAGE = "usage: python -m buswell.checks.centroid [--expect N] GDS [GDS ...] [--expect N GDS ...]"
# The kit's conductors bottom up, each with the cut to the next one (None: the top of the stack).
STACK = (("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4"),
         ("Metal5", "TopVia1"), ("TopMetal1", "TopVia2"), ("TopMetal2", None))
KINDS = ("mos", "mim")
DIGITS = 6  # 1e-6 um: one grid step of 5 nm moved on one of up to 5000 devices still shows


def _moments(poly) -> tuple[int, int, int]:
    """(2 A, 6 Sx, 6 Sy) of a polygon with its holes, in database units: twice the area and six
    times the first moments, by the shoelace sums over each contour (integers, so exact)."""
    contours = [(list(poly.each_point_hull()), 1)]
    contours += [(list(poly.each_point_hole(i)), -1) for i in range(poly.holes())]
    total = [0, 0, 0]
    for pts, sign in contours:
        a2 = sx = sy = 0
        for p, q in zip(pts, pts[1:] + pts[:1]):
            c = p.x * q.y - q.x * p.y
            a2 += c
            sx += (p.x + q.x) * c
            sy += (p.y + q.y) * c
        if a2 < 0:  # a contour's orientation sets the sign of its sums
            a2, sx, sy = -a2, -sx, -sy
        total = [t + sign * v for t, v in zip(total, (a2, sx, sy))]
    return total[0], total[1], total[2]


def _fixed(value: Fraction, digits: int) -> str:
    """value rounded to `digits` decimals (half to even), as a decimal string."""
    n = round(value * 10 ** digits)
    sign = "-" if n < 0 else ""
    whole, frac = divmod(abs(n), 10 ** digits)
    return f"{sign}{whole}.{frac:0{digits}d}"


def _digits(points: list[tuple[Fraction, Fraction]]) -> int:
    """The fewest decimals, at least DIGITS, that print unequal points differently."""
    distinct = sorted(set(points))
    digits = DIGITS
    while len({(_fixed(x, digits), _fixed(y, digits)) for x, y in distinct}) < len(distinct):
        digits += 1
    return digits


class _Nets:
    """Connectivity of one flattened top cell, and the names of its nets."""

    def __init__(self, kdb, tech, layout, top):
        self.kdb = kdb
        self.l2n = l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

        def make(name: str):
            # layout.layer adds an empty layer where the GDS has none of this one
            return l2n.make_layer(layout.layer(*tech.layer(name)), name)

        self.layer = {name: make(name) for name in ("Activ", "GatPoly", "Cont", "MIM", "Vmim")}
        for metal, cut in STACK:
            self.layer[metal] = make(metal)
            if cut:
                self.layer[cut] = make(cut)
        sd = self.layer["Activ"] - self.layer["GatPoly"]
        l2n.register(sd, "sd")
        self.layer["sd"] = sd
        for region in self.layer.values():
            if region is not self.layer["Activ"]:  # Activ conducts as source/drain only
                l2n.connect(region)
        L = self.layer
        l2n.connect(sd, L["Cont"])
        l2n.connect(L["GatPoly"], L["Cont"])
        l2n.connect(L["Cont"], L["Metal1"])
        for (metal, cut), (upper, _) in zip(STACK, STACK[1:]):
            l2n.connect(L[metal], L[cut])
            l2n.connect(L[cut], L[upper])
        l2n.connect(L["MIM"], L["Vmim"])
        l2n.connect(L["Vmim"], L["TopMetal1"])
        l2n.extract_netlist()

        self.labels: dict[int, set[str]] = {}
        for metal, _ in STACK:
            li = layout.find_layer(*tech.layer(metal, "text"))
            if li is None:
                continue
            for shape in top.shapes(li).each():
                if not shape.is_text() or not shape.text_string:
                    continue
                d = shape.text.trans.disp
                net = l2n.probe_net(L[metal], kdb.Point(d.x, d.y))
                if net is not None:  # a text over no metal of its layer names nothing
                    self.labels.setdefault(net.cluster_id, set()).add(shape.text_string)

    def name(self, net) -> str:
        labels = self.labels.get(net.cluster_id)
        return "+".join(sorted(labels)) if labels else net.expanded_name()

    def at(self, layer: str, poly, what: str) -> str:
        """Name of the net of `layer` under a point inside poly (a vertex of poly shrunk by one
        database unit, so strictly inside)."""
        inner = self.kdb.Region(poly).sized(-1)
        if inner.is_empty():
            raise CheckError(f"{what} is too narrow to find its net")
        point = next(next(inner.each()).each_point_hull())
        net = self.l2n.probe_net(self.layer[layer], point)
        if net is None:
            raise CheckError(f"{what}: no {layer} net at {point}")
        return self.name(net)


def _devices(kdb, nets: _Nets, um) -> list[tuple[str, frozenset, tuple[int, int, int]]]:
    """(kind, terminal net names, moments) of every MOS gate and MIM unit."""

    def flat(region):
        return kdb.Region([p for p in region.each()])

    def where(poly) -> str:
        b = poly.bbox()
        return f"({float((b.left + b.right) * um / 2):.3f}, {float((b.bottom + b.top) * um / 2):.3f})"

    L = nets.layer
    out = []
    sd = flat(L["sd"].merged())
    for gate in flat((L["GatPoly"] & L["Activ"]).merged()).each():
        what = f"gate at {where(gate)}"
        sides = list(sd.interacting(kdb.Region(gate)).each())
        if not sides:
            raise CheckError(f"{what} touches no source/drain")
        if len(sides) > 2:
            raise CheckError(f"{what} touches {len(sides)} source/drain regions; a MOS has two")
        terms = {nets.at("GatPoly", gate, what)}
        terms |= {nets.at("sd", s, f"source/drain beside the {what}") for s in sides}
        out.append(("mos", frozenset(terms), _moments(gate)))
    metal5 = flat(L["Metal5"])
    for mim in flat(L["MIM"].merged()).each():
        what = f"MIM at {where(mim)}"
        unit = kdb.Region(mim)
        if not (unit - metal5).is_empty():
            raise CheckError(f"{what} is not wholly over Metal5, its bottom plate")
        bottom = {nets.at("Metal5", p, f"Metal5 under the {what}") for p in (unit & metal5).each()}
        if len(bottom) != 1:
            raise CheckError(f"{what} lies over {len(bottom)} Metal5 nets ({' '.join(sorted(bottom))})")
        out.append(("mim", frozenset(bottom | {nets.at("MIM", mim, what)}), _moments(mim)))
    return out


def check_cell(kdb, tech, layout, top, expect: int = 0) -> tuple[int, list[str]]:
    """(status, stdout lines) for one top cell."""
    layout.flatten(top.cell_index(), -1, True)
    um = Fraction(str(layout.dbu))
    nets = _Nets(kdb, tech, layout, top)
    sums: dict[tuple[str, str], list[int]] = {}
    for kind, terms, (a2, sx, sy) in _devices(kdb, nets, um):
        if len(terms) < 2:  # a shorted dummy
            continue
        s = sums.setdefault((kind, ",".join(sorted(terms))), [0, 0, 0, 0])
        s[0] += 1
        s[1] += a2
        s[2] += sx
        s[3] += sy
    groups = {}  # (kind, name) -> (devices, (x, y) in um)
    for key in sorted(sums, key=lambda k: (KINDS.index(k[0]), k[1])):
        n, a2, sx, sy = sums[key]
        if a2 <= 0:
            raise CheckError(f"group {key[1]} has no area")
        groups[key] = (n, (Fraction(sx, 3 * a2) * um, Fraction(sy, 3 * a2) * um))
    digits = _digits([xy for _, xy in groups.values()])

    def pt(xy) -> str:
        return f"({_fixed(xy[0], digits)}, {_fixed(xy[1], digits)})"

    cell = f"{PROG}: {top.name}: "
    lines = [f"{cell}group {name} ({n} devices) at {pt(xy)}" for (_, name), (n, xy) in groups.items()]
    status, passed = OK, []
    compared = False
    for kind in KINDS:
        mine = [(name, xy) for (k, name), (_, xy) in groups.items() if k == kind]
        if len(mine) < 2:
            continue
        compared = True
        (first, at), rest = mine[0], mine[1:]
        apart = [(name, xy) for name, xy in rest if xy != at]
        if not apart:
            passed.append(f"{cell}{len(mine)} groups coincide at {pt(at)}")
        for name, xy in apart:
            status = FAIL
            lines.append(f"{cell}groups {first} and {name} do not coincide: {pt(at)} vs {pt(xy)} um")
    if not compared:
        passed.append(f"{cell}no two groups to compare")
    if len(groups) < expect:
        return FAIL, lines + [f"{cell}{len(groups)} groups found, {expect} expected"]
    return status, lines + (passed if status == OK else [])


def _options(argv: list[str]) -> list[tuple[int, str]]:
    """(expected groups or 0, GDS path) for each path: an --expect N applies to the paths after
    it, up to the next --expect. CheckError for a bad command line."""
    expect, paths, i = 0, [], 0
    while i < len(argv):
        arg = argv[i]
        if arg == "--expect" or arg.startswith("--expect="):
            if arg == "--expect":
                if i + 1 == len(argv):
                    raise CheckError(f"--expect needs a number; {USAGE}")
                i += 1
                value = argv[i]
            else:
                value = arg.partition("=")[2]
            if not value.isdigit() or int(value) < 1:
                raise CheckError(f"--expect takes a whole number of groups, at least 1, not {value!r}")
            expect = int(value)
        elif arg.startswith("-"):
            raise CheckError(f"unknown option {arg}; {USAGE}")
        else:
            paths.append((expect, arg))
        i += 1
    if not paths:
        raise CheckError(f"no GDS given; {USAGE}")
    return paths


def run(argv: list[str]) -> int:
    try:
        paths = _options(argv)
    except CheckError as err:
        error(PROG, str(err))
        return ERROR
    worst = OK
    for expect, path in paths:
        worst = max(worst, run_files(PROG, [path], lambda kdb, tech, layout, top, n=expect:
                                     check_cell(kdb, tech, layout, top, n)))
    return worst


def main(argv: list[str] | None = None) -> int:
    return guarded(PROG, run, sys.argv[1:] if argv is None else list(argv))


if __name__ == "__main__":
    sys.exit(main())
