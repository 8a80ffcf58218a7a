# ==================================================================================================
# switch_pair.py
# The two-path mixer's commutating switch pair
# ==================================================================================================
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from ..cell import Cell, Device, Pin
from ..devices import (BUS_WIDTH, area_growth, clearance, column_offsets, draw_ring, finger_array,
                       ring_width, strip_metal2_width, via1_column)
from ..geometry import Box, Drawer, even_width, fit_row
from ..params import ParamError, bounded, check, on_grid
from ..tech import Tech, load

MODEL   = "sg13_lv_nmos"
# Two contact columns a strip halve the contact and via resistance that each finger sees, which
# is most of what the wiring adds to Ron.
COLUMNS = 2


# Parameters ---------------------------------------------------------------------------------------
@dataclass(frozen=True)
class SwitchPair:
    # The fingers go in pairs that share a drain, and a switch needs an even number of pairs for
    # the A B B A order to give both switches one centroid. The mixer's switch is about 4 to 8
    # fingers of 3 to 5 um (20 to 30 um).
    fingers:  int   = bounded(4, 4, 16, even=True, about="fingers per switch, a multiple of 4")
    # The narrowest finger that holds two contacts and two Via1 in a column.
    finger_w: float = bounded(5.0, 0.75, 10.0, unit="um", about="width of one finger")
    length:   float = bounded(0.13, 0.13, 1.0, unit="um", about="gate length")
    ring_w:   float = ring_width()

    def __post_init__(self):
        check(self)
        if self.fingers % 4:
            raise ParamError(f"SwitchPair.fingers = {self.fingers}: must be a multiple of 4, so "
                             "that each switch has an even number of pairs of fingers")


# Finger pattern -----------------------------------------------------------------------------------
def finger_roles(fingers: int) -> str:
    """'A' or 'B' for the switch of each finger, left to right, 'D' for the dummies at the ends
    and 'C' for the dummies between two pairs of one switch. The pairs follow A B B A."""
    pairs = "ABBA" * (fingers // 4)
    roles = "D"
    for k, switch in enumerate(pairs):
        if k and pairs[k - 1] == switch:
            roles += "C"
        roles += switch + switch
    return roles + "D"


def strip_net(i: int, roles: str) -> str:
    """Net of source/drain strip i (0 .. len(roles)). Each pair's middle strip is its drain, the
    strips beside a pair are COM, and the end dummies' outer strips are tied to B."""
    if i in (0, len(roles)):
        return "B"
    left, right = roles[i - 1], roles[i]
    if left == right and left in "AB":
        return "OUT1" if left == "A" else "OUT2"
    return "COM"


# Generator ----------------------------------------------------------------------------------------
def switch_pair(params: SwitchPair, tech: Tech | None = None, name: str | None = None) -> Cell:
    tech = tech or load()
    on_grid("SwitchPair", tech.grid, params.finger_w, params.length, params.ring_w)
    if (params.length < tech.size("nmos_minL") - 1e-9
            or params.finger_w > tech.size("nmos_maxW") + 1e-9):
        raise ParamError(f"SwitchPair: {params} lies outside the kit's sg13_lv_nmos sizes")
    name = name or "switch_pair"
    gds = gdstk.Cell(name)
    draw = Drawer(tech, gds)

    cont_size      = tech.rule("Cnt_a")
    cont_space     = tech.rule("Cnt_b")
    poly_enclosure = tech.rule("Cnt_d")
    gate_space     = tech.rule("Gat_b")
    metal1_endcap  = tech.rule("M1_c1")
    via1_size      = tech.rule("V1_a")
    via1_space     = tech.rule("V1_b")
    metal_space    = tech.rule("Mn_b")
    wide_space     = tech.rule("Mn_e")
    cont_to_activ  = tech.rule("Cnt_e")
    metal1_space   = tech.rule("M1_e")
    metal_endcap   = tech.rule("Mn_c1")
    via2_size      = tech.rule("Vn_a")
    via2_space     = tech.rule("Vn_b")

    # finger array
    roles = finger_roles(params.fingers)
    n = len(roles)
    nets = [strip_net(i, roles) for i in range(n + 1)]
    array = finger_array(draw, n, params.finger_w, params.length, columns=COLUMNS)
    fingers, strips = array.fingers, array.strips

    # gate bars
    bar_height = cont_size + 2 * poly_enclosure
    x0, x1 = fingers[1].x0, fingers[-2].x1
    # Each bar spans the active fingers, Gat.b clear of the other switch's end caps and clear of
    # the inner dummies' heads, which sit Cnt.e off the diffusion.
    head_poly = cont_to_activ + cont_size + poly_enclosure + gate_space
    head_metal = cont_to_activ + cont_size + metal1_endcap + metal1_space
    gap = max(array.endcap + gate_space, head_poly, head_metal)
    bars = {"A": Box(x0, -gap - bar_height, x1, -gap),
            "B": Box(x0, params.finger_w + gap, x1, params.finger_w + gap + bar_height)}
    for finger, role in zip(fingers, roles):
        if role in "AB":
            bar = bars[role]
            draw.rect("GatPoly", Box(finger.x0, min(finger.y0, bar.y0),
                                     finger.x1, max(finger.y1, bar.y1)))
    gate_bus = {}
    for switch, bar in bars.items():
        draw.rect("GatPoly", bar)
        inset = max(poly_enclosure, metal1_endcap)
        xs = fit_row(bar.w - 2 * inset, cont_size, cont_space, tech.grid)
        draw.cuts("Cont", [(bar.x0 + inset + x, bar.cy) for x in xs], cont_size)
        gate_bus[switch] = draw.rect("Metal1", bar)

    # guard ring
    core = array.activ.union(bars["A"]).union(bars["B"])
    ring = draw_ring(draw, "ptap", core.grow(clearance(tech)), params.ring_w)

    def dummy_head(finger: Box, box: Box) -> None:
        head = draw.rect("GatPoly", box)
        draw.rect("GatPoly", Box(finger.x0, min(finger.y0, head.y0),
                                 finger.x1, max(finger.y1, head.y1)))
        draw.cuts("Cont", [(finger.cx, head.cy)], cont_size)

    reach = cont_size / 2 + metal1_endcap

    # dummy ties
    # The left dummy's gate rises to a head beside the A bar and the right dummy's beside the B
    # bar, so that the pair turned by 180 degrees keeps its dummies. One Metal1 tie joins each
    # head and the dummy's outer strip to the ring.
    for k, bar, outer in ((0, bars["A"], 0), (n - 1, bars["B"], n)):
        finger, strip = fingers[k], strips[outer]
        head_width = max(finger.w, bar_height)
        dummy_head(finger, Box(finger.cx - head_width / 2, bar.y0,
                               finger.cx + head_width / 2, bar.y1))
        if k == 0:
            draw.rect("Metal1", Box(ring.outer.x0, bar.y0, finger.cx + reach, bar.y1))
            draw.rect("Metal1", Box(strip.x0, bar.y0, strip.x1, strip.cy))
        else:
            draw.rect("Metal1", Box(finger.cx - reach, bar.y0, ring.outer.x1, bar.y1))
            draw.rect("Metal1", Box(strip.x0, strip.cy, strip.x1, bar.y1))

    # inner dummy heads
    # A dummy between two pairs of one switch is tied to COM at both ends, through a GatPoly head
    # that sits Cnt.e off the diffusion and a Metal1 strap across the two COM strips beside it.
    for k, role in enumerate(roles):
        if role != "C":
            continue
        finger, left, right = fingers[k], strips[k], strips[k + 1]
        for y in (-cont_to_activ - cont_size / 2, params.finger_w + cont_to_activ + cont_size / 2):
            dummy_head(finger, Box(finger.cx - bar_height / 2, y - bar_height / 2,
                                   finger.cx + bar_height / 2, y + bar_height / 2))
            draw.rect("Metal1", Box(left.x0, y - reach, right.x1, y + reach))
            for strip in (left, right):
                draw.rect("Metal1", Box(strip.x0, min(strip.cy, y), strip.x1, max(strip.cy, y)))

    # Via1 columns
    metal2_width = strip_metal2_width(draw, array.pitch, COLUMNS)
    via1_offsets = column_offsets(via1_size, via1_space, COLUMNS)
    via2_offsets = column_offsets(via2_size, via2_space, COLUMNS)
    spans = {}
    for i, strip in enumerate(strips):
        if nets[i] == "B":
            continue
        ys = via1_column(draw, strip)
        draw.cuts("Via1", [(strip.cx + dx, y) for dx in via1_offsets for y in ys], via1_size)
        spans[i] = (ys[0] - via1_size / 2 - metal_endcap, ys[-1] + via1_size / 2 + metal_endcap)

    # COM pads
    com_cuts, pads = [], []
    for i, (lo, hi) in spans.items():
        if nets[i] != "COM":
            continue
        cx = strips[i].cx
        rows = fit_row(hi - lo - 2 * metal_endcap, via2_size, via2_space, tech.grid, even=True)
        ys = [lo + metal_endcap + y for y in rows]
        cuts = [(cx + dx, y) for dx in via2_offsets for y in ys]
        draw.cuts("Via2", cuts, via2_size)
        com_cuts += cuts
        # A short strip grows its pad about the centre to the least Metal2 area (Mn.d).
        grow = area_growth(draw, metal2_width, hi - lo)
        pads.append(draw.rect("Metal2", Box(cx - metal2_width / 2, lo - grow,
                                            cx + metal2_width / 2, hi + grow)))

    # output buses
    bus = {"OUT1": Box(ring.outer.x0, ring.outer.y1 + metal_space,
                       ring.outer.x1, ring.outer.y1 + metal_space + BUS_WIDTH),
           "OUT2": Box(ring.outer.x0, ring.outer.y0 - metal_space - BUS_WIDTH,
                       ring.outer.x1, ring.outer.y0 - metal_space)}
    for box in bus.values():
        draw.rect("Metal2", box)

    # output risers
    # Past the COM pads a riser widens to the pair pitch less the wide-metal space. OUT1 rises
    # over the B bar and the ring's top side, and OUT2 falls over the A bar and the bottom side.
    riser_width = even_width(2 * array.pitch - wide_space, tech.grid)
    above = max(pad.y1 for pad in pads) + wide_space
    below = min(pad.y0 for pad in pads) - wide_space
    for i, (lo, hi) in spans.items():
        cx, net = strips[i].cx, nets[i]
        narrow, wide = metal2_width / 2, riser_width / 2
        if net == "OUT1":
            draw.rect("Metal2", Box(cx - narrow, lo, cx + narrow, above))
            draw.rect("Metal2", Box(cx - wide, above, cx + wide, bus["OUT1"].y1))
        elif net == "OUT2":
            draw.rect("Metal2", Box(cx - narrow, below, cx + narrow, hi))
            draw.rect("Metal2", Box(cx - wide, bus["OUT2"].y0, cx + wide, below))

    # COM bus
    xs = [x for x, _ in com_cuts]
    ys = [y for _, y in com_cuts]
    edge = via2_size / 2 + metal_endcap
    com = draw.rect("Metal3", Box(min(xs) - edge, min(ys) - edge, max(xs) + edge, max(ys) + edge))

    # devices and pins
    def sizes(count: int) -> tuple[tuple[str, str], ...]:
        return (("w", f"{count * params.finger_w:g}u"), ("l", f"{params.length:g}u"),
                ("ng", str(count)), ("m", "1"))

    devices = (Device("M1", MODEL, ("OUT1", "G1", "COM", "B"), sizes(params.fingers)),
               Device("M2", MODEL, ("OUT2", "G2", "COM", "B"), sizes(params.fingers)),
               Device("MD", MODEL, ("COM", "B", "B", "B"), sizes(2)),
               Device("MC", MODEL, ("COM", "COM", "COM", "B"), sizes(roles.count("C"))))
    pins = (Pin("COM",  "Metal3", com),
            Pin("OUT1", "Metal2", bus["OUT1"]),
            Pin("OUT2", "Metal2", bus["OUT2"]),
            Pin("G1",   "Metal1", gate_bus["A"]),
            Pin("G2",   "Metal1", gate_bus["B"]),
            Pin("B",    "Metal1", ring.pin, "GROUND"))
    about = (f"two {MODEL} switches sharing COM, {params.fingers} fingers of {params.finger_w} x "
             f"{params.length} um each, pairs of fingers in A B B A order with dummies between "
             "pairs of one switch and at both ends, in a ptap ring")
    return Cell(name, about, tech, gds, pins=pins, devices=devices, extra={"pattern": roles}).finish()
