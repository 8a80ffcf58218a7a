# ==================================================================================================
# switch_pair.py
# The two-path mixer's commutating switch pair
# ==================================================================================================
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from ..cell import Cell, Device, Pin
from ..devices import (BUS_WIDTH, area_growth, clearance, draw_ring, finger_array, ring_width,
                       strip_metal2_width, via1_column)
from ..geometry import Box, Drawer, fit_row
from ..params import ParamError, bounded, check, on_grid
from ..tech import Tech, load

MODEL = "sg13_lv_nmos"


# Parameters ---------------------------------------------------------------------------------------
@dataclass(frozen=True)
class SwitchPair:
    # Even, so that the ABBA pattern closes on itself. The mixer's switch is about 4 to 6 fingers
    # of 5 um (20 to 30 um).
    fingers:  int   = bounded(4, 2, 16, even=True, about="fingers per switch")
    # At least two contacts and two Via1 on a strip, so that an edge strip can take exactly half.
    finger_w: float = bounded(5.0, 0.75, 10.0, unit="um", about="width of one finger")
    length:   float = bounded(0.13, 0.13, 1.0, unit="um", about="gate length")
    # False draws only the bottom side, a tie bar that ties B to the substrate but is no ring,
    # for a pair placed inside a ring of the block.
    ring:     bool  = True
    ring_w:   float = ring_width()

    def __post_init__(self):
        check(self)


# Finger pattern -----------------------------------------------------------------------------------
def finger_switch(k: int) -> str:
    """'A' or 'B' for finger k of the pattern A B B A A B B A .."""
    return "A" if ((k + 1) // 2) % 2 == 0 else "B"


def strip_net(i: int, n_fingers: int) -> str:
    """Net of source/drain strip i (0 .. n_fingers)."""
    if i % 2:
        return "COM"
    k = i if i < n_fingers else i - 1
    return "OUT1" if finger_switch(k) == "A" else "OUT2"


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
    metal_space    = tech.rule("Mn_b")
    metal_endcap   = tech.rule("Mn_c1")
    via2_size      = tech.rule("Vn_a")
    via2_space     = tech.rule("Vn_b")

    # finger array
    n = 2 * params.fingers
    array = finger_array(draw, n, params.finger_w, params.length, half_cut_strips=(0, n))
    finger_width, endcap = params.finger_w, array.endcap

    # gate bars
    bar_height = cont_size + 2 * poly_enclosure
    x0, x1 = array.fingers[0].x0, array.fingers[-1].x1
    # Each bar spans the whole array, Gat.b clear of the other switch's end caps.
    bars = {"A": Box(x0, -endcap - gate_space - bar_height, x1, -endcap - gate_space),
            "B": Box(x0, finger_width + endcap + gate_space,
                     x1, finger_width + endcap + gate_space + bar_height)}
    for k, finger in enumerate(array.fingers):
        bar = bars[finger_switch(k)]
        draw.rect("GatPoly", Box(finger.x0, min(finger.y0, bar.y0),
                                 finger.x1, max(finger.y1, bar.y1)))
    gate_bus = {}
    for switch, bar in bars.items():
        draw.rect("GatPoly", bar)
        inset = max(poly_enclosure, metal1_endcap)
        xs = fit_row(bar.w - 2 * inset, cont_size, cont_space, tech.grid)
        draw.cuts("Cont", [(bar.x0 + inset + x, bar.cy) for x in xs], cont_size)
        gate_bus[switch] = draw.rect("Metal1", bar)

    # Via1 columns
    metal2_width = strip_metal2_width(draw, array.pitch)
    columns = {}
    for i, strip in enumerate(array.strips):
        ys = via1_column(draw, strip)
        # An edge strip takes every other Via1, because it serves one finger and must show the
        # same resistance per finger as an inner strip.
        if i in (0, n):
            ys = ys[::2]
        draw.cuts("Via1", [(strip.cx, y) for y in ys], via1_size)
        columns[i] = ys

    # guard ring
    core = array.activ.union(bars["A"]).union(bars["B"])
    clear = clearance(tech)
    ring = draw_ring(draw, "ptap", core.grow(clear), params.ring_w,
                     sides="all" if params.ring else "bottom")
    top = ring.outer.y1 if params.ring else core.y1 + clear + params.ring_w

    # output buses
    bus = {"OUT1": Box(ring.outer.x0, top + metal_space,
                       ring.outer.x1, top + metal_space + BUS_WIDTH),
           "OUT2": Box(ring.outer.x0, ring.outer.y0 - metal_space - BUS_WIDTH,
                       ring.outer.x1, ring.outer.y0 - metal_space)}
    for box in bus.values():
        draw.rect("Metal2", box)

    # strip risers and COM pads
    com_columns = []
    for i, strip in enumerate(array.strips):
        net = strip_net(i, n)
        left, right = strip.cx - metal2_width / 2, strip.cx + metal2_width / 2
        lo = columns[i][0] - via1_size / 2 - metal_endcap
        hi = columns[i][-1] + via1_size / 2 + metal_endcap
        if net == "OUT1":
            draw.rect("Metal2", Box(left, lo, right, bus["OUT1"].y1))
        elif net == "OUT2":
            draw.rect("Metal2", Box(left, bus["OUT2"].y0, right, hi))
        else:
            # A short strip grows its pad about the centre to the least Metal2 area (Mn.d).
            grow = area_growth(draw, metal2_width, hi - lo)
            draw.rect("Metal2", Box(left, lo - grow, right, hi + grow))
            rows = fit_row(hi - lo - 2 * metal_endcap, via2_size, via2_space, tech.grid)
            ys = [lo + metal_endcap + y for y in rows]
            draw.cuts("Via2", [(strip.cx, y) for y in ys], via2_size)
            com_columns.append((strip.cx, ys))

    # COM bus
    xs = [x for x, _ in com_columns]
    ys = [y for _, column in com_columns for y in column]
    com = draw.rect("Metal3", Box(min(xs) - metal2_width / 2,
                                  min(ys) - via2_size / 2 - metal_endcap,
                                  max(xs) + metal2_width / 2,
                                  max(ys) + via2_size / 2 + metal_endcap))

    # devices and pins
    width = f"{params.fingers * params.finger_w:g}u"
    device_params = (("w", width), ("l", f"{params.length:g}u"), ("ng", str(params.fingers)),
                     ("m", "1"))
    devices = (Device("M1", MODEL, ("OUT1", "G1", "COM", "B"), device_params),
               Device("M2", MODEL, ("OUT2", "G2", "COM", "B"), device_params))
    pins = (Pin("COM",  "Metal3", com),
            Pin("OUT1", "Metal2", bus["OUT1"]),
            Pin("OUT2", "Metal2", bus["OUT2"]),
            Pin("G1",   "Metal1", gate_bus["A"]),
            Pin("G2",   "Metal1", gate_bus["B"]),
            Pin("B",    "Metal1", ring.pin, "GROUND"))
    enclosure = "in a ptap ring" if params.ring else "with a ptap tie bar, no ring"
    about = (f"two {MODEL} switches sharing COM, {params.fingers} fingers of {params.finger_w} x "
             f"{params.length} um each, interleaved ABBA, {enclosure}")
    pattern = "".join(finger_switch(k) for k in range(n))
    return Cell(name, about, tech, gds, pins=pins, devices=devices,
                extra={"pattern": pattern}).finish()
