# ==================================================================================================
# series.py
# Series resistance of each capacitor bottom net
# ==================================================================================================
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path

# run as a file from the repository
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from buswell.checks.centroid import STACK, metal_texts  # noqa: E402
from buswell.checks.runner import ERROR, FAIL, OK, CheckError, error, guarded, read_options, run_files  # noqa: E402

PROGRAM    = "series-check"
USAGE      = "usage: python -m buswell.checks.series [--max OHM] GDS [GDS ...]"
LIMIT      = 10.0    # ohm, from a plate of a bottom net to its farthest plate
LEAST_CUTS = 2       # in every via group
VARIANT    = "hrhc"  # Magic's high-end resistance corner
BOTTOM     = re.compile(r"B\d+")

# routing metals with the cut above each, and the plate metal
ROUTES = (("Metal2", "Via2"),
          ("Metal3", "Via3"),
          ("Metal4", "Via4"))
PLATE  = "Metal5"

# counted layers and the rest of the stack, which a bottom net must not reach
COUNTED   = {PLATE} | {name for pair in ROUTES for name in pair}
UNCOUNTED = [name for pair in STACK for name in pair if name and name not in COUNTED] + ["MIM", "Vmim"]


@dataclass
class NetCount:
    name:    str
    plates:  int
    ohms:    float
    squares: float
    groups:  int
    least:   int | None  # fewest cuts in a via group


# Connectivity -------------------------------------------------------------------------------------
class _Nets:
    """The metal stack from Metal1 to TopMetal2, and MIM to TopMetal1 through Vmim, with the net
    texts of every metal."""

    def __init__(self, kdb, tech, layout, top):
        self.um = layout.dbu
        self.extractor = extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

        # layout.layer adds an empty layer where the GDS has none
        def make(name: str):
            return extractor.make_layer(layout.layer(*tech.layer(name)), name)

        # layers
        self.layer = {name: make(name) for name in ("MIM", "Vmim")}
        for metal, cut in STACK:
            self.layer[metal] = make(metal)
            if cut:
                self.layer[cut] = make(cut)
        for region in self.layer.values():
            extractor.connect(region)

        # The Metal5 under a MIM is its bottom plate and is not joined to the MIM.
        for (metal, cut), (upper, _) in zip(STACK, STACK[1:]):
            extractor.connect(self.layer[metal], self.layer[cut])
            extractor.connect(self.layer[cut], self.layer[upper])
        extractor.connect(self.layer["MIM"], self.layer["Vmim"])
        extractor.connect(self.layer["Vmim"], self.layer["TopMetal1"])
        extractor.extract_netlist()

        # texts of every metal, and the bottom-net texts of Metal5 apart
        self.labels: dict[int, set[str]] = {}
        self.bottom: list[tuple[str, object, object]] = []  # (text, origin, net or None)
        for metal, text, point in metal_texts(kdb, tech, layout, top):
            net = extractor.probe_net(self.layer[metal], point)
            if net is not None:
                self.labels.setdefault(net.cluster_id, set()).add(text)
            if metal == PLATE and BOTTOM.fullmatch(text):
                self.bottom.append((text, point, net))

    def shapes(self, net, layer: str):
        return self.extractor.shapes_of_net(net, self.layer[layer], True).merged()

    def where(self, shape) -> str:
        box = shape.bbox()
        return f"({box.center().x * self.um:.3f}, {box.center().y * self.um:.3f})"


def _inner_point(kdb, polygon):
    """A vertex of the polygon shrunk by one database unit, strictly inside it."""
    inner = kdb.Region(polygon).sized(-1)
    if inner.is_empty():
        return polygon.bbox().center()
    return next(next(inner.each()).each_point_hull())


# Count of one net ---------------------------------------------------------------------------------
def _count(kdb, nets: _Nets, name: str, net, origin, reach, ohms: dict) -> NetCount:
    where = nets.where

    # stray layers
    for layer in UNCOUNTED:
        stray = nets.shapes(net, layer)
        if not stray.is_empty():
            shape = next(stray.each())
            raise CheckError(f"{name} reaches {layer} at {where(shape)}, which the count does not model")

    # plates, each one node
    metal5 = nets.shapes(net, PLATE)
    beyond = metal5 - reach
    if not beyond.is_empty():
        raise CheckError(f"{name} has Metal5 at {where(next(beyond.each()))} beyond its MIM's plate and "
                         f"bridges, a route that the count does not model")
    plates = list(metal5.each())
    home = [i for i, plate in enumerate(plates) if plate.inside(origin)]
    if not home:
        raise CheckError(f"text {name} is not on a plate of its net")

    # routes, each a rectangle
    rects = {}
    for metal, _ in ROUTES:
        rects[metal] = list(nets.shapes(net, metal).each())
        for rect in rects[metal]:
            if not rect.is_box():
                raise CheckError(f"{name} has {metal} at {where(rect)} that is not a rectangle, so its "
                                 f"squares cannot be counted")

    def holder(polygons, piece) -> int:
        point = _inner_point(kdb, piece)
        return next(i for i, polygon in enumerate(polygons) if polygon.inside(point))

    # Nodes are keyed (layer, polygon index, attachment) and merged when they meet at one point.
    parent: dict = {}

    def node(key):
        parent.setdefault(key, key)
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    resistors = []  # (node, node, ohms)
    along = {(metal, i): [] for metal in rects for i in range(len(rects[metal]))}
    cut_counts = []

    # via groups
    for (metal, cut), (upper, _) in zip(ROUTES, ROUTES[1:] + ((PLATE, None),)):
        cuts = nets.shapes(net, cut)
        if cuts.is_empty():
            continue
        overlap = (nets.shapes(net, metal) & nets.shapes(net, upper)).merged()
        loose = cuts.not_inside(overlap)
        if not loose.is_empty():
            raise CheckError(f"{name} has a {cut} cut at {where(next(loose.each()))} that is not covered "
                             f"by both {metal} and {upper}")
        for piece in overlap.each():
            group = cuts.inside(kdb.Region(piece))
            if group.is_empty():
                continue
            count = group.count()
            cut_counts.append(count)
            box = group.bbox()
            centre = ((box.left + box.right) / 2, (box.bottom + box.top) / 2)
            key = (cut, len(cut_counts))
            lower = (metal, holder(rects[metal], piece))
            along[lower].append((centre, node(lower + key)))
            if upper == PLATE:
                top_node = node((PLATE, holder(plates, piece)))
            else:
                top = (upper, holder(rects[upper], piece))
                top_node = node(top + key)
                along[top].append((centre, top_node))
            resistors.append((node(lower + key), top_node, ohms[cut] / count))

    # squares between neighbouring attachments along each rectangle
    squares = 0.0
    for (metal, i), points in along.items():
        box = rects[metal][i].bbox()
        lengthwise = box.width() >= box.height()
        width = box.height() if lengthwise else box.width()
        axis = 0 if lengthwise else 1
        points.sort(key=lambda p: p[0][axis])
        for (a, node_a), (b, node_b) in zip(points, points[1:]):
            distance = b[axis] - a[axis]
            if distance == 0:
                parent[node(node_a)] = node(node_b)
                continue
            squares += distance / width
            resistors.append((node_a, node_b, distance / width * ohms[metal]))

    resistors = [(node(a), node(b), value) for a, b, value in resistors]
    plate_ohms = _solve([node((PLATE, i)) for i in range(len(plates))], home[0], resistors)
    for i, value in enumerate(plate_ohms):
        if value is None:
            raise CheckError(f"{name}: the plate at {where(plates[i])} is not reached through Metal2 to "
                             f"Metal4")
    return NetCount(name, len(plates), max(plate_ohms), squares, len(cut_counts), min(cut_counts, default=None))


def _solve(plates: list, home: int, resistors: list) -> list[float | None]:
    """Effective resistance from plates[home] to each plate, None where no path reaches it, by
    nodal analysis with the home plate grounded. resistors holds (node, node, ohms)."""
    import numpy

    links: dict = {}
    for a, b, _ in resistors:
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)

    # nodes reached from the home plate
    start = plates[home]
    reached, todo = {start}, [start]
    while todo:
        for other in links.get(todo.pop(), ()):
            if other not in reached:
                reached.add(other)
                todo.append(other)

    # conductance matrix without the grounded node
    index = {key: k for k, key in enumerate(sorted(reached - {start}, key=repr))}
    conductance = numpy.zeros((len(index), len(index)))
    for a, b, value in resistors:
        if a == b or a not in reached:
            continue
        for x, y in ((a, b), (b, a)):
            if x in index:
                conductance[index[x], index[x]] += 1 / value
                if y in index:
                    conductance[index[x], index[y]] -= 1 / value
    inverse = numpy.linalg.inv(conductance) if index else conductance

    result = []
    for key in plates:
        if key == start:
            result.append(0.0)
        else:
            result.append(float(inverse[index[key], index[key]]) if key in index else None)
    return result


# Check of one cell --------------------------------------------------------------------------------
def check_cell(kdb, tech, layout, top, limit: float = LIMIT) -> tuple[int, list[str]]:
    from buswell.tech import read_resistances

    ohms = read_resistances(tech, tuple(metal for metal, _ in ROUTES), tuple(cut for _, cut in ROUTES), VARIANT)
    layout.flatten(top.cell_index(), -1, True)
    nets = _Nets(kdb, tech, layout, top)
    mim = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer("MIM"))))

    # A plate reaches MIM.c past its MIM, and a bridge spans the MIM.b between two units.
    margin = round((tech.rule("Mim_c") + tech.rule("Mim_b")) / layout.dbu)
    reach = mim.extents(margin)

    # bottom nets from their texts
    if not nets.bottom:
        raise CheckError("no bottom-net text (B0, B1 ..) on Metal5")
    named: dict[str, tuple] = {}
    for name, origin, net in nets.bottom:
        if net is None:
            raise CheckError(f"text {name} at ({origin.x * nets.um:.3f}, {origin.y * nets.um:.3f}) has no "
                             f"Metal5 plate under it")
        if name in named and named[name][1].cluster_id != net.cluster_id:
            raise CheckError(f"text {name} is on two nets that are not joined")
        named.setdefault(name, (origin, net))
    for name, (_, net) in named.items():
        others = sorted(nets.labels[net.cluster_id] - {name})
        if others:
            raise CheckError(f"{name} is joined to {' '.join(others)}")

    # Every plate under a MIM must be on a named net. A plate cut off from its net by an open
    # route would otherwise be left out of the count.
    metal5 = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer(PLATE)))).merged()
    for plate in metal5.interacting(mim).each():
        net = nets.extractor.probe_net(nets.layer[PLATE], _inner_point(kdb, plate))
        if net is None or net.cluster_id not in nets.labels:
            raise CheckError(f"the plate at {nets.where(plate)} is on a net without a text")

    order = sorted(named, key=lambda name: int(name[1:]))
    counts = [_count(kdb, nets, name, named[name][1], named[name][0], reach, ohms) for name in order]

    # net lines
    cell = f"{PROGRAM}: {top.name}: "
    lines = []
    for count in counts:
        where = "one plate" if count.plates == 1 else f"{count.plates} plates"
        line = f"{cell}{count.name} on {where}: {count.ohms:.3f} ohm"
        if count.groups:
            line += (f", {count.squares:.1f} squares, {_some(count.groups, 'via group')}, "
                     f"least {_some(count.least, 'cut')}")
        lines.append(line)

    # verdict, naming the first net in order among equals to a micro-ohm
    worst = max(counts, key=lambda count: (round(count.ohms, 6), -order.index(count.name)))
    over = [count.name for count in counts if count.ohms > limit]
    single = [count.name for count in counts if count.least is not None and count.least < LEAST_CUTS]
    head = f"worst {worst.name} at {worst.ohms:.3f} ohm (limit {limit:g} ohm)"
    if not over and not single:
        lines.append(f"{cell}passes, {_some(len(counts), 'bottom net')}, {head}, every via group of "
                     f"{LEAST_CUTS} or more cuts")
        return OK, lines
    parts = [f"{cell}fails, {head}"]
    if over:
        parts.append(f"over the limit: {' '.join(over)}")
    if single:
        parts.append(f"a via group of one cut: {' '.join(single)}")
    lines.append("; ".join(parts))
    return FAIL, lines


def _some(count: int, noun: str) -> str:
    return f"{count} {noun}" + ("" if count == 1 else "s")


# Command line -------------------------------------------------------------------------------------
def _limit(value: str) -> float:
    try:
        limit = float(value)
    except ValueError:
        raise CheckError(f"--max takes a value in ohm, not {value!r}") from None
    if not (math.isfinite(limit) and 0 < limit <= LIMIT):
        raise CheckError(f"--max may only tighten the limit, to a value above 0 and at most "
                         f"{LIMIT:g} ohm, not {value}")
    return limit


def run(argv: list[str]) -> int:
    try:
        paths, limit = read_options(argv, "--max", _limit, LIMIT, "a value in ohm", USAGE)
    except CheckError as err:
        error(PROGRAM, str(err))
        return ERROR
    return run_files(PROGRAM, [path for _, path in paths], partial(check_cell, limit=limit))


def main(argv: list[str] | None = None) -> int:
    return guarded(PROGRAM, run, sys.argv[1:] if argv is None else list(argv))


if __name__ == "__main__":
    sys.exit(main())
