"""switch_pair: the commutating switch pair of the two-path mixer.

Two sg13_lv_nmos switches share COM. Their 2 n fingers are interleaved A B B A A B B A .. so that
each switch's fingers have the same centroid, and the two switches see the same neighbours.
Source/drain strips alternate OUT and COM: strip 0 is OUT1, and an OUT strip belongs to the switch
of the two fingers beside it. The two edge strips (OUT1) serve one finger each and carry half the
contacts and vias of an inner strip, so every finger sees the same strip resistance.

Routing, mirror-image about the horizontal centre line:
- switch A (G1): fingers run down to a GatPoly bar, contacted to a Metal1 bus; switch B (G2) up.
- OUT1 strips rise on Metal2 to a bus above the ring, OUT2 strips fall to a bus below it.
- COM strips stack Via1 and Via2 to a Metal3 bus over the Activ.
Each pin is labelled at the centre of its bus, where the two switches' fingers, having one
centroid, drop the same voltage along the bus.
"""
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


@dataclass(frozen=True)
class SwitchPair:
    # Even, so that the pattern ABBA closes on itself; the mixer's switch is about 4 to 6
    # fingers of 5 um (20 to 30 um, architecture section 3).
    fingers: int = bounded(4, 2, 16, even=True, about="fingers per switch")
    # Up to the kit's largest sg13_lv_nmos finger (nmos_maxW); at least two contacts and two Via1
    # on a strip, so that an edge strip can carry exactly half of them.
    finger_w: float = bounded(5.0, 0.75, 10.0, unit="um", about="width of one finger")
    # From the kit's shortest sg13_lv_nmos (nmos_minL).
    length: float = bounded(0.13, 0.13, 1.0, unit="um", about="gate length")
    # False draws the bottom side of the ring alone, a tie bar that ties B and the substrate but
    # is no ring (for a pair placed inside a ring of the block's).
    ring: bool = True
    ring_w: float = ring_width()

    def __post_init__(self):
        check(self)


def finger_switch(k: int) -> str:
    """'A' or 'B' for finger k of the pattern A B B A A B B A .."""
    return "A" if ((k + 1) // 2) % 2 == 0 else "B"


def strip_net(i: int, n_fingers: int) -> str:
    """Net of source/drain strip i (0 .. n_fingers)."""
    if i % 2:
        return "COM"
    k = i if i < n_fingers else i - 1
    return "OUT1" if finger_switch(k) == "A" else "OUT2"


def switch_pair(p: SwitchPair, tech: Tech | None = None, name: str | None = None) -> Cell:
    t = tech or load()
    on_grid("SwitchPair", t.grid, p.finger_w, p.length, p.ring_w)
    if p.length < t.size("nmos_minL") - 1e-9 or p.finger_w > t.size("nmos_maxW") + 1e-9:
        raise ParamError(f"SwitchPair: {p} lies outside the kit's sg13_lv_nmos sizes")
    name = name or "switch_pair"
    g = gdstk.Cell(name)
    d = Drawer(t, g)
    a, cd, gb = t.rule("Cnt_a"), t.rule("Cnt_d"), t.rule("Gat_b")
    m1c1, v1 = t.rule("M1_c1"), t.rule("V1_a")
    mnc1, vn, vnb = t.rule("Mn_c1"), t.rule("Vn_a"), t.rule("Vn_b")

    n = 2 * p.fingers
    fa = finger_array(d, n, p.finger_w, p.length, half_cut_strips=(0, n))
    wf, gc = p.finger_w, fa.endcap

    # Gate bars: GatPoly spaced Gat.b from the other switch's end caps, tall enough for a contact
    # with GatPoly enclosure Cnt.d; a Metal1 bus over each. Both bars span the whole array.
    bar_h = a + 2 * cd
    xs0, xs1 = fa.fingers[0].x0, fa.fingers[-1].x1
    bars = {"A": Box(xs0, -gc - gb - bar_h, xs1, -gc - gb),
            "B": Box(xs0, wf + gc + gb, xs1, wf + gc + gb + bar_h)}
    for k, f in enumerate(fa.fingers):
        bar = bars[finger_switch(k)]
        d.rect("GatPoly", Box(f.x0, min(f.y0, bar.y0), f.x1, max(f.y1, bar.y1)))
    gate_bus = {}
    for s, bar in bars.items():
        d.rect("GatPoly", bar)
        inset = max(cd, m1c1)
        xs = fit_row(bar.w - 2 * inset, a, t.rule("Cnt_b"), t.grid)
        d.cuts("Cont", [(bar.x0 + inset + x, bar.cy) for x in xs], a)
        gate_bus[s] = d.rect("Metal1", bar)

    # Via1 columns on every strip; Metal2 over them.
    mw2 = strip_metal2_width(d, fa.pitch)
    cols = {}
    for i, s in enumerate(fa.strips):
        ys = via1_column(d, s)
        if i in (0, n):
            ys = ys[::2]
        d.cuts("Via1", [(s.cx, y) for y in ys], v1)
        cols[i] = ys

    # The ring (or its bottom side), around the devices with every spacing met.
    core = fa.activ.union(bars["A"]).union(bars["B"])
    clear = clearance(t)
    ring = draw_ring(d, "ptap", core.grow(clear), p.ring_w, sides="all" if p.ring else "bottom")
    top = ring.outer.y1 if p.ring else core.y1 + clear + p.ring_w
    bus = {"OUT1": Box(ring.outer.x0, top + t.rule("Mn_b"), ring.outer.x1, top + t.rule("Mn_b") + BUS_WIDTH),
           "OUT2": Box(ring.outer.x0, ring.outer.y0 - t.rule("Mn_b") - BUS_WIDTH, ring.outer.x1,
                       ring.outer.y0 - t.rule("Mn_b"))}
    for net, b in bus.items():
        d.rect("Metal2", b)
    com_cols = []
    for i, s in enumerate(fa.strips):
        net = strip_net(i, n)
        lo, hi = cols[i][0] - v1 / 2 - mnc1, cols[i][-1] + v1 / 2 + mnc1
        if net == "OUT1":
            d.rect("Metal2", Box(s.cx - mw2 / 2, lo, s.cx + mw2 / 2, bus["OUT1"].y1))
        elif net == "OUT2":
            d.rect("Metal2", Box(s.cx - mw2 / 2, bus["OUT2"].y0, s.cx + mw2 / 2, hi))
        else:
            # a pad, grown about its centre to the least Metal2 area (Mn.d) where the strip is short
            grow = area_growth(d, mw2, hi - lo)
            d.rect("Metal2", Box(s.cx - mw2 / 2, lo - grow, s.cx + mw2 / 2, hi + grow))
            ys = [lo + mnc1 + y for y in fit_row(hi - lo - 2 * mnc1, vn, vnb, t.grid)]
            d.cuts("Via2", [(s.cx, y) for y in ys], vn)
            com_cols.append((s.cx, ys))
    xs = [x for x, _ in com_cols]
    ys = [y for _, col in com_cols for y in col]
    com = d.rect("Metal3", Box(min(xs) - mw2 / 2, min(ys) - vn / 2 - mnc1,
                               max(xs) + mw2 / 2, max(ys) + vn / 2 + mnc1))

    w_um = f"{p.fingers * p.finger_w:g}u"
    params = (("w", w_um), ("l", f"{p.length:g}u"), ("ng", str(p.fingers)), ("m", "1"))
    devices = (Device("M1", MODEL, ("OUT1", "G1", "COM", "B"), params),
               Device("M2", MODEL, ("OUT2", "G2", "COM", "B"), params))
    pins = (Pin("COM", "Metal3", com), Pin("OUT1", "Metal2", bus["OUT1"]), Pin("OUT2", "Metal2", bus["OUT2"]),
            Pin("G1", "Metal1", gate_bus["A"]), Pin("G2", "Metal1", gate_bus["B"]),
            Pin("B", "Metal1", ring.pin, "GROUND"))
    about = (f"two {MODEL} switches sharing COM, {p.fingers} fingers of {p.finger_w} x {p.length} um each, "
             f"interleaved ABBA, {'in a ptap ring' if p.ring else 'with a ptap tie bar, no ring'}")
    return Cell(name, about, t, g, pins=pins, devices=devices,
                extra={"pattern": "".join(finger_switch(k) for k in range(n))}).finish()
