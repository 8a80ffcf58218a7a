# ==================================================================================================
# wiring.py
# Hand count of the switch pair's wiring resistance
# ==================================================================================================
from __future__ import annotations

import bisect
import math
from dataclasses import dataclass

from ..cell import Cell
from ..geometry import Box
from ..primitives.switch_pair import SwitchPair, strip_net, switch_pair
from ..tech import EXTRACT, Tech, TechError, extraction_statements, load, read_resistances
from .twopath import SizingError

# Magic's extraction variants
HIGH    = "hrhc"
NOMINAL = ""
LOW     = "lrlc"

# Magic writes Cont from allcont, which holds the diffusion contacts (alldiffcont) and the poly
# contact (pc) at different values. Every contact that is counted here lands on diffusion.
DIFFUSION_CONTACT = "alldiffcont"
SHEETS            = ("Metal2", "Metal3")
CUTS              = ("Via1", "Via2")
SWITCHES          = {"A": "OUT1", "B": "OUT2"}
TOLERANCE         = 1e-6  # um


# Results ------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Term:
    layer:  str    # Cont, Via1, Via2, Metal2 or Metal3
    where:  str    # source, drain, riser or bus
    amount: float  # cuts in parallel, or squares
    ohm:    float


@dataclass(frozen=True)
class SwitchWiring:
    switch:  str  # A or B
    out:     str  # OUT1 or OUT2
    fingers: int
    terms:   tuple[Term, ...]

    @property
    def ohm(self) -> float:
        return sum(term.ohm for term in self.terms)

    def term(self, layer: str, where: str) -> Term:
        found = [term for term in self.terms if (term.layer, term.where) == (layer, where)]
        if len(found) != 1:
            raise KeyError(f"switch {self.switch} has no term {layer} {where}")
        return found[0]


@dataclass(frozen=True)
class PairWiring:
    variant: str
    values:  tuple[tuple[str, float], ...]  # ohm a square or a cut
    a:       SwitchWiring
    b:       SwitchWiring

    @property
    def worst(self) -> SwitchWiring:
        """The switch with the larger figure, A on a tie."""
        return self.b if self.b.ohm > self.a.ohm else self.a


# Kit values ---------------------------------------------------------------------------------------
def variants(tech: Tech) -> tuple[str, ...]:
    """The variants that the style line of Magic's extraction table names, "" for the nominal."""
    path = tech.root / EXTRACT
    for _, words in extraction_statements(path, NOMINAL):
        if words[0] == "style" and "variants" in words:
            names = "".join(words[words.index("variants") + 1:]).split(",")
            return tuple(name.strip().strip("()") for name in names)
    raise TechError(f"Magic's extraction table {path} names no variants on its style line")


def diffusion_contact(tech: Tech, variant: str) -> float:
    path = tech.root / EXTRACT
    found = set()
    for number, words in extraction_statements(path, variant):
        if words[0] != "contact" or len(words) < 2 or DIFFUSION_CONTACT not in words[1].split(","):
            continue
        try:
            found.add(float(words[2]) / 1000)  # milliohms
        except (IndexError, ValueError):
            raise TechError(f"{path}:{number}: no number for the contact {DIFFUSION_CONTACT}") from None
    values = sorted(found)
    if len(values) != 1 or not (math.isfinite(values[0]) and values[0] > 0):
        listed = " ".join(f"{ohm:g}" for ohm in values) or "none"
        raise TechError(f"Cont: Magic's extraction variant ({variant}) gives no single positive "
                        f"value for the diffusion contact {DIFFUSION_CONTACT} in {path} "
                        f"(found {listed})")
    return values[0]


def resistances(tech: Tech, variant: str = HIGH) -> dict[str, float]:
    """Ohms of a square of Metal2 and Metal3 and of one Cont, Via1 and Via2 cut."""
    known = variants(tech)
    if variant not in known:
        names = ", ".join(f"({name})" for name in known)
        raise TechError(f"({variant}) is not a variant of Magic's extraction table "
                        f"{tech.root / EXTRACT}, which has {names}")
    values = read_resistances(tech, SHEETS, CUTS, variant)
    values["Cont"] = diffusion_contact(tech, variant)
    return values


# Drawn shapes -------------------------------------------------------------------------------------
@dataclass
class _Strip:
    index:  int
    net:    str
    x0:     float  # between the gates beside it
    x1:     float
    cuts:   dict   # "Cont", "Via1", "Via2" -> cut centres
    metal1: Box | None = None
    metal2: Box | None = None  # the pad or the riser's narrow part


@dataclass
class _Drawn:
    name:   str
    roles:  str
    strips: list[_Strip]
    metal2: list[Box]
    pins:   dict[str, Box]


def _rectangles(cell: Cell, layers: tuple[str, ...]) -> dict[str, list[Box]]:
    """The drawn rectangles of each layer, in one pass over the cell."""
    wanted = {cell.tech.layer(layer): layer for layer in layers}
    boxes = {layer: [] for layer in layers}
    for polygon in cell.gds.polygons:
        layer = wanted.get((polygon.layer, polygon.datatype))
        if layer is None:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if len(polygon.points) != 4 or abs(polygon.area() - (x1 - x0) * (y1 - y0)) > TOLERANCE:
            raise SizingError(f"{cell.name}: a {layer} shape near ({x0:.3f}, {y0:.3f}) is not a rectangle")
        boxes[layer].append(Box(round(x0, 6), round(y0, 6), round(x1, 6), round(y1, 6)))
    return boxes


def _holds(box: Box, points) -> bool:
    return all(box.x0 - TOLERANCE <= x <= box.x1 + TOLERANCE and box.y0 - TOLERANCE <= y <= box.y1 + TOLERANCE
               for x, y in points)


def _smallest_holding(boxes: list[Box], points, what: str) -> Box:
    holding = [box for box in boxes if _holds(box, points)]
    if not holding:
        raise SizingError(f"no single shape holds {what}")
    return min(holding, key=lambda box: box.w * box.h)


def _drawn(cell: Cell) -> _Drawn:
    roles = cell.extra.get("pattern")
    if not isinstance(roles, str) or not roles:
        raise SizingError(f"{cell.name}: the cell gives no finger pattern")

    # finger array
    shapes = _rectangles(cell, ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2"))
    gates = shapes["GatPoly"]
    crossed = {}
    for activ in shapes["Activ"]:
        spans = {(gate.x0, gate.x1) for gate in gates
                 if gate.y0 <= activ.y0 and gate.y1 >= activ.y1 and gate.x0 > activ.x0 and gate.x1 < activ.x1}
        if spans:
            crossed[activ] = sorted(spans)
    if len(crossed) != 1:
        raise SizingError(f"{cell.name}: {len(crossed)} diffusions are crossed by gates, not one")
    (activ, spans), = crossed.items()
    if len(spans) != len(roles):
        raise SizingError(f"{cell.name}: {len(spans)} gates cross the diffusion, but the pattern "
                          f"{roles} has {len(roles)} fingers")

    # strips between the gates
    edges = [activ.x0] + [x for span in spans for x in span] + [activ.x1]
    strips = [_Strip(i, strip_net(i, roles), edges[2 * i], edges[2 * i + 1],
                     {"Cont": [], "Via1": [], "Via2": []})
              for i in range(len(roles) + 1)]

    def strip_at(x: float, y: float, layer: str) -> _Strip:
        i = bisect.bisect(edges, x)
        if i % 2 and edges[i - 1] < x < edges[i]:
            return strips[i // 2]
        raise SizingError(f"{cell.name}: a {layer} cut at ({x:.3f}, {y:.3f}) lies on a gate or off the array")

    def centres(layer: str) -> list[tuple[float, float]]:
        return [(round(box.cx, 6), round(box.cy, 6)) for box in shapes[layer]]

    # contacts on the diffusion
    for x, y in centres("Cont"):
        if activ.x0 < x < activ.x1 and activ.y0 < y < activ.y1:
            strip_at(x, y, "Cont").cuts["Cont"].append((x, y))
    metal1 = shapes["Metal1"]
    for strip in strips:
        if not strip.cuts["Cont"]:
            raise SizingError(f"{cell.name}: strip {strip.index} ({strip.net}) has no contact")
        strip.metal1 = _smallest_holding(metal1, strip.cuts["Cont"], f"the contacts of strip {strip.index}")

    # Via1 on the strips
    for x, y in centres("Via1"):
        strip = strip_at(x, y, "Via1")
        if not _holds(strip.metal1, [(x, y)]):
            raise SizingError(f"{cell.name}: a Via1 cut at ({x:.3f}, {y:.3f}) lies off the strips")
        strip.cuts["Via1"].append((x, y))
    metal2 = shapes["Metal2"]
    for strip in strips:
        if strip.cuts["Via1"]:
            strip.metal2 = _smallest_holding(metal2, strip.cuts["Via1"], f"the Via1 of strip {strip.index}")

    # Via2 on the COM pads
    for x, y in centres("Via2"):
        strip = strip_at(x, y, "Via2")
        if strip.net != "COM" or strip.metal2 is None or not _holds(strip.metal2, [(x, y)]):
            raise SizingError(f"{cell.name}: a Via2 cut at ({x:.3f}, {y:.3f}) lies off the COM pads")
        strip.cuts["Via2"].append((x, y))
    return _Drawn(cell.name, roles, strips, metal2, {pin.name: pin.box for pin in cell.pins})


# Metal lines --------------------------------------------------------------------------------------
def line_squares(taps: list[tuple[float, float]], feed: float, width: float) -> float:
    """Squares of a line of one width fed at x = feed and drained at each tap (x, share of the
    current), as its power over the square of the whole current."""
    squares = 0.0
    for side in (1, -1):
        points = sorted((side * (x - feed), share) for x, share in taps if side * (x - feed) > 0)
        carried, reached = sum(share for _, share in points), 0.0
        for distance, share in points:
            squares += carried ** 2 * (distance - reached) / width
            carried, reached = carried - share, distance
    return squares


def _riser_squares(drawn: _Drawn, strip: _Strip, bus: Box) -> float:
    """Squares from a drain strip's Via1 column to the OUT bus. The narrow part over the strip is
    fed along the Via1 column and counts a third of those squares."""
    narrow = strip.metal2
    up = bus.cy > narrow.cy
    ys = sorted(y for _, y in strip.cuts["Via1"])
    near, far = (ys[0], ys[-1]) if up else (ys[-1], ys[0])
    end = narrow.y1 if up else narrow.y0
    squares = abs(far - near) / narrow.w / 3 + abs(end - far) / narrow.w
    if bus.y0 <= end <= bus.y1:
        return squares

    # wide part
    joined = [box for box in drawn.metal2 if box.x0 <= narrow.x0 and box.x1 >= narrow.x1
              and abs((box.y0 if up else box.y1) - end) < TOLERANCE]
    if len(joined) != 1:
        raise SizingError(f"{drawn.name}: the riser of strip {strip.index} ({strip.net}) meets "
                          f"{len(joined)} shapes past its narrow part, not one")
    wide = joined[0]
    if not (wide.y1 >= bus.y0 if up else wide.y0 <= bus.y1):
        raise SizingError(f"{drawn.name}: the riser of strip {strip.index} stops short of the {strip.net} bus")
    return squares + ((bus.y0 - end) if up else (end - bus.y1)) / wide.w


# Count --------------------------------------------------------------------------------------------
def _switch(drawn: _Drawn, switch: str, values: dict[str, float]) -> SwitchWiring:
    out, strips = SWITCHES[switch], drawn.strips
    fingers = [k for k, role in enumerate(drawn.roles) if role == switch]
    if not fingers:
        raise SizingError(f"{drawn.name}: the pattern {drawn.roles} has no finger of switch {switch}")
    served = {"source": {}, "drain": {}}
    for k in fingers:
        nets = {strips[k].net: strips[k].index, strips[k + 1].net: strips[k + 1].index}
        if set(nets) != {"COM", out}:
            raise SizingError(f"{drawn.name}: finger {k} of switch {switch} lies between "
                              f"{strips[k].net} and {strips[k + 1].net}, not COM and {out}")
        for side, net in (("source", "COM"), ("drain", out)):
            served[side][nets[net]] = served[side].get(nets[net], 0) + 1
    share = {side: {i: count / len(fingers) for i, count in found.items()}
             for side, found in served.items()}

    # Every finger carries the same share of the current, because its channel is far above its
    # wiring. The strips of one side then carry equal currents, and their cuts count in parallel.
    terms = []
    for side, layers in (("source", ("Cont", "Via1", "Via2")), ("drain", ("Cont", "Via1"))):
        for layer in layers:
            cuts = sum(len(strips[i].cuts[layer]) for i in served[side])
            if not cuts:
                raise SizingError(f"{drawn.name}: the {side} strips of switch {switch} have no {layer}")
            terms.append(Term(layer, side, cuts, values[layer] / cuts))

    # risers and OUT bus
    bus = drawn.pins[out]
    squares = sum(share["drain"][i] ** 2 * _riser_squares(drawn, strips[i], bus) for i in served["drain"])
    terms.append(Term("Metal2", "riser", squares, values["Metal2"] * squares))
    taps = [(strips[i].metal2.cx, share["drain"][i]) for i in served["drain"]]
    squares = line_squares(taps, bus.cx, bus.h)
    terms.append(Term("Metal2", "bus", squares, values["Metal2"] * squares))

    # COM plate
    plate = drawn.pins["COM"]
    taps = [(strips[i].metal2.cx, share["source"][i]) for i in served["source"]]
    squares = line_squares(taps, plate.cx, plate.h)
    terms.append(Term("Metal3", "bus", squares, values["Metal3"] * squares))
    return SwitchWiring(switch, out, len(fingers), tuple(terms))


def cell_wiring(cell: Cell, variant: str = HIGH) -> PairWiring:
    """Series wiring resistance of each switch of a drawn pair, from COM to its OUT pin, read from
    the cell's shapes at the sheet and cut values of one variant of Magic's extraction table.
    Every finger of a switch is taken to carry the same current, because its channel is far above
    its wiring.

    The count holds the following terms:
    - the contacts, Via1 and Via2 of the switch's COM strips, in parallel
    - the contacts and Via1 of its drain strips, in parallel
    - each drain strip's Metal2 riser, a third of its squares along the Via1 column that feeds it
      and all of its squares from there to the OUT bus
    - the OUT bus from each riser to the label at its centre, as a line of the bus's width
    - the Metal3 COM plate from each COM strip to the label at its centre, in the same way

    The Metal1 strips and the Metal2 COM pads are left out. The contact, Via1 and Via2 columns lie
    over one another along the whole strip, so the current crosses these layers and does not run
    along them. Over a drain strip the Metal1 lies under the riser as a parallel path, which can
    only lower the figure. The diffusion between gate and contact is left to the device model, and
    the spread of current across the width of a bus is not counted, nor is any metal beyond the
    pins. Note that on the largest pair (16 fingers of 10 um) the count reads 0.19 ohm above
    Magic's extraction at the nominal variant, all of it between the drains and OUT, where the OUT
    bus is the largest term.
    """
    values = resistances(cell.tech, variant)
    drawn = _drawn(cell)
    return PairWiring(variant, tuple(sorted(values.items())),
                      _switch(drawn, "A", values), _switch(drawn, "B", values))


def pair_wiring(params: SwitchPair, variant: str = HIGH, tech: Tech | None = None) -> PairWiring:
    """cell_wiring of the pair that switch_pair draws for params, drawn in memory."""
    return cell_wiring(switch_pair(params, tech or load()), variant)

