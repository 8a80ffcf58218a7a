# ==================================================================================================
# lo_buffer.py
# Two gated, non-overlapping LO buffer chains
# ==================================================================================================
from __future__ import annotations

import math
from dataclasses import dataclass

import gdstk

from ..cell import Cell, Device, Pin
from ..devices import clearance, draw_ring, finger_array, ring_width, strip_metal2_width, via1_column
from ..geometry import Box, Drawer, fit_row
from ..params import ParamError, bounded, check, on_grid
from ..tech import Tech, load

MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}

# PMOS to NMOS width of every inverter, for about equal rise and fall.
P_RATIO      = 2.0
# The narrowest finger whose strip holds two Via1.
FINGER_MIN   = 0.75  # um
# Widest NMOS finger of an inverter. Its PMOS finger is P_RATIO times wider.
FINGER_MAX   = 2.0   # um

# Gating gates, NMOS and PMOS width of each transistor. The NOR's series PMOS is wide because its
# rising edge, after the other gate has fallen, starts every gate's rise.
GATING = {
    "pd":      (0.75, 0.75),
    "nand_lo": (1.0,  1.0),
    "nand_pd": (1.0,  1.0),
    "nor_in":  (1.0,  3.0),
    "nor_fb":  (1.0,  3.0),
}


# Parameters ---------------------------------------------------------------------------------------
@dataclass(frozen=True)
class LoBuffer:
    # An even count keeps the gate in phase with the NOR, which is high only while the other
    # gate is low.
    stages: int   = bounded(2, 2, 4, even=True, about="inverters after the gating NOR")
    taper:  float = bounded(3.0, 2.0, 3.0, about="width ratio of each inverter to the one before")
    last_w: float = bounded(2.4, 1.5, 16.0, unit="um", about="NMOS width of the last inverter")
    ring_w: float = ring_width()

    def __post_init__(self):
        check(self)


# Netlist of one chain -----------------------------------------------------------------------------
# Nets of a chain by role: lo (its LO input), g (its gate), go (the other chain's gate), pd, vdd,
# vss, and the chain's own inner nets.
RAILS = {"n": "vss", "p": "vdd"}
# Series nodes, which stay on the rail side of their row.
INNER = {"mid", "pm"}


@dataclass(frozen=True)
class Mos:
    source: str
    drain:  str
    width:  float  # um, one finger


@dataclass(frozen=True)
class Stage:
    """One column: a PMOS over an NMOS of one finger count, with one gate net."""
    name:    str
    gate:    str
    fingers: int
    n:       Mos
    p:       Mos


def inverter_widths(params: LoBuffer) -> list[float]:
    """NMOS width of each inverter, first to last."""
    return [max(FINGER_MIN, params.last_w / params.taper ** (params.stages - 1 - k))
            for k in range(params.stages)]


def finger_count(width: float) -> int:
    if width <= FINGER_MAX + 1e-9:
        return 1
    return 2 * math.ceil(width / (2 * FINGER_MAX) - 1e-9)


def stages(params: LoBuffer, tech: Tech) -> list[Stage]:
    """The columns of chain 1, from its PD inverter to its last inverter."""
    def snap(width: float) -> float:
        return tech.snap(width)

    columns = [
        Stage("pd",      "pd",  1, Mos("vss", "pdb", GATING["pd"][0]),      Mos("vdd", "pdb", GATING["pd"][1])),
        Stage("nand_lo", "lo",  1, Mos("mid", "a",   GATING["nand_lo"][0]), Mos("vdd", "a",   GATING["nand_lo"][1])),
        Stage("nand_pd", "pdb", 1, Mos("vss", "mid", GATING["nand_pd"][0]), Mos("vdd", "a",   GATING["nand_pd"][1])),
        Stage("nor_in",  "a",   1, Mos("vss", "b",   GATING["nor_in"][0]),  Mos("vdd", "pm",  GATING["nor_in"][1])),
        Stage("nor_fb",  "go",  1, Mos("vss", "b",   GATING["nor_fb"][0]),  Mos("pm",  "b",   GATING["nor_fb"][1])),
    ]
    previous = "b"
    widths = inverter_widths(params)
    for k, width in enumerate(widths, start=1):
        out = "g" if k == len(widths) else f"inv{k}"
        count = finger_count(width)
        finger = snap(width / count)
        columns.append(Stage(f"inv{k}", previous, count, Mos("vss", out, finger),
                             Mos("vdd", out, snap(P_RATIO * finger))))
        previous = out
    return columns


def chain_nets(chain: int) -> dict[str, str]:
    """Role to net for chain 1 (LOP, G1) or chain 2 (LON, G2). A chain's own nets take its digit."""
    lo, gate, other = ("LOP", "G1", "G2") if chain == 1 else ("LON", "G2", "G1")
    return {"lo": lo, "g": gate, "go": other, "pd": "PD", "vdd": "VDD", "vss": "VSS"}


def net_of(role: str, chain: int) -> str:
    return chain_nets(chain).get(role, f"{role}_{chain}")


def devices(columns: list[Stage], length: float) -> tuple[Device, ...]:
    found = []
    for chain in (1, 2):
        for stage in columns:
            for kind in ("n", "p"):
                mos = getattr(stage, kind)
                nets = tuple(net_of(role, chain) for role in (mos.drain, stage.gate, mos.source, RAILS[kind]))
                found.append(Device(f"M{kind.upper()}{chain}_{stage.name}", MODELS[kind], nets,
                                    (("w", f"{stage.fingers * mos.width:g}u"), ("l", f"{length:g}u"),
                                     ("ng", str(stage.fingers)), ("m", "1"))))
    return tuple(found)


# Channel routing ----------------------------------------------------------------------------------
@dataclass
class Riser:
    """A Metal2 line at x that joins a row to the channel, to a rail or to an inner track."""
    x:    float
    net:  str
    kind: str    # "n" or "p", the row it starts in
    lo:   float  # the Metal2 it starts from, in y
    hi:   float


def assign_tracks(spans: dict[str, tuple[float, float]], order: list[str], space: float,
                  twins: dict[str, str] | None = None) -> dict[str, int]:
    """Left-edge assignment in the given order: each net takes the lowest track on which its span
    keeps `space` from every span already there. A net's twin, its mirror image, is placed with
    it on the same track where the two spans clear each other."""
    twins = twins or {}
    tracks: list[list[tuple[float, float]]] = []
    assigned: dict[str, int] = {}

    def clear(used, lo, hi):
        return all(hi + space <= a + 1e-9 or lo - space >= b - 1e-9 for a, b in used)

    for net in order:
        if net in assigned:
            continue
        group = [net]
        twin = twins.get(net)
        if twin and twin not in assigned and clear([spans[net]], *spans[twin]):
            group.append(twin)
        for index in range(len(tracks) + 1):
            if index == len(tracks):
                tracks.append([])
            if all(clear(tracks[index], *spans[member]) for member in group):
                for member in group:
                    tracks[index].append(spans[member])
                    assigned[member] = index
                break
    return assigned


# Generator ----------------------------------------------------------------------------------------
def lo_buffer(params: LoBuffer, tech: Tech | None = None, name: str | None = None) -> Cell:
    tech = tech or load()
    on_grid("LoBuffer", tech.grid, params.last_w, params.ring_w)
    length = tech.size("nmos_minL")
    if tech.size("pmos_minL") > length + 1e-9:
        raise ParamError("LoBuffer: the kit's shortest PMOS is longer than its shortest NMOS")
    columns = stages(params, tech)
    widest = max(stage.p.width for stage in columns)
    if widest > tech.size("pmos_maxW") + 1e-9:
        raise ParamError(f"LoBuffer: a {widest} um PMOS finger lies outside the kit's sizes")
    name = name or "lo_buffer"
    gds = gdstk.Cell(name)
    draw = Drawer(tech, gds)

    cont_size      = tech.rule("Cnt_a")
    cont_space     = tech.rule("Cnt_b")
    poly_enclosure = tech.rule("Cnt_d")
    gate_endcap    = tech.rule("Gat_c")
    metal1_end     = tech.rule("M1_c1")
    metal1_wide    = tech.rule("M1_e")
    via1_size      = tech.rule("V1_a")
    via_size       = tech.rule("Vn_a")
    metal_space    = tech.rule("Mn_b")
    metal_end      = tech.rule("Mn_c1")
    metal_side     = tech.rule("Vn_c")
    metal_area     = tech.rule("Mn_d")
    psd_over_activ = tech.rule("pSD_c")
    psd_over_gate  = tech.rule("pSD_i")
    nwell_to_tie   = tech.rule("NW_f")
    nwell_over_tie = tech.rule("NW_e")

    # Geometry shared by every column
    probe = finger_array(Drawer(tech, gdstk.Cell("probe")), 1, FINGER_MIN, length)
    pitch = probe.pitch
    metal2_w = strip_metal2_width(draw, pitch)
    bar_h = cont_size + 2 * poly_enclosure
    # The gate bar lies M1.e off the strips, because its Metal1 is as tall as M1.e_w.
    strip_top = probe.strips[0].y1 - probe.activ.y1
    bar_gap = tech.snap(max(gate_endcap, strip_top + metal1_wide), up=True)
    # The gate riser stands left of the array, Mn.b clear of the first strip's Metal2.
    riser_offset = tech.snap(probe.strips[0].cx - probe.activ.x0 + metal2_w + metal_space, up=True)
    pad_half = via1_size / 2 + metal1_end
    column_gap = tech.snap(riser_offset + metal2_w / 2 + metal_space + pad_half, up=True)
    track_w = tech.snap(max(tech.rule("Mn_a"), via_size + 2 * metal_side), up=True)
    track_pitch = 2 * tech.grid * math.ceil((track_w + metal_space) / (2 * tech.grid) - 1e-6)
    track_least = tech.snap(metal_area / track_w, up=True)

    # Column positions of chain 1, and the mirror line
    spans = []
    x = riser_offset + pad_half
    for stage in columns:
        activ_w = finger_array(Drawer(tech, gdstk.Cell("probe")), stage.fingers, FINGER_MIN, length).activ.w
        spans.append((x, x + activ_w))
        x += activ_w + column_gap
    axis = tech.snap(spans[-1][1] + column_gap / 2)

    def mirrored(value: float, chain: int) -> float:
        return value if chain == 1 else round(2 * axis - value, 6)

    risers: list[Riser] = []
    inner: dict[tuple[str, str], list[float]] = {}
    rows: dict[str, list[Box]] = {"n": [], "p": []}

    # Arrays, bars and strip pads of one row
    def draw_row(kind: str, base: float) -> None:
        """NMOS arrays hang below y = base with their bars above it, PMOS arrays stand above it with
        their bars below, so that every bar faces the channel."""
        for chain in (1, 2):
            chain_cell = gdstk.Cell("chain")
            local = Drawer(tech, chain_cell)
            for stage, (x0, _) in zip(columns, spans):
                mos = getattr(stage, kind)
                y0 = base - mos.width if kind == "n" else base
                array = finger_array(local, stage.fingers, mos.width, length, x0=x0, y0=y0)

                # pSD over the PMOS diffusion, as the kit's pmos PCell draws it
                if kind == "p":
                    local.rect("pSD", array.activ.grow(psd_over_activ, psd_over_gate))

                # gate bar
                x_gate = x0 - riser_offset
                if kind == "n":
                    bar = Box(x_gate - pad_half, base + bar_gap, array.fingers[-1].x1, base + bar_gap + bar_h)
                else:
                    bar = Box(x_gate - pad_half, base - bar_gap - bar_h, array.fingers[-1].x1, base - bar_gap)
                local.rect("GatPoly", bar)
                for finger in array.fingers:
                    local.rect("GatPoly", Box(finger.x0, min(finger.y0, bar.y0), finger.x1, max(finger.y1, bar.y1)))
                inset = max(poly_enclosure, metal1_end)
                xs = fit_row(bar.x1 - x0 - 2 * inset, cont_size, cont_space, tech.grid)
                local.cuts("Cont", [(x0 + inset + x, bar.cy) for x in xs], cont_size)
                local.rect("Metal1", bar)
                local.cuts("Via1", [(x_gate, bar.cy)], via1_size)
                net = net_of(stage.gate, chain)
                risers.append(Riser(mirrored(x_gate, chain), net, kind, bar.cy - pad_half, bar.cy + pad_half))

                # strip pads
                for k, strip in enumerate(array.strips):
                    role = mos.source if k % 2 == 0 else mos.drain
                    ys = via1_column(local, strip)
                    local.cuts("Via1", [(strip.cx, y) for y in ys], via1_size)
                    lo, hi = ys[0] - via1_size / 2 - metal_end, ys[-1] + via1_size / 2 + metal_end
                    local.rect("Metal2", Box(strip.cx - metal2_w / 2, lo, strip.cx + metal2_w / 2, hi))
                    risers.append(Riser(mirrored(strip.cx, chain), net_of(role, chain), kind, lo, hi))
                    if role in INNER:
                        inner.setdefault((kind, net_of(role, chain)), []).append(mirrored(strip.cx, chain))
                if chain == 1:
                    rows[kind].append(array.activ if kind == "n" else array.activ.grow(psd_over_activ, psd_over_gate))
                    rows[kind].append(bar)

            # chain 2 is chain 1 mirrored about the axis
            for polygon in chain_cell.polygons:
                if chain == 2:
                    points = [(round(2 * axis - px, 6), py) for px, py in polygon.points]
                    polygon = gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype)
                gds.add(polygon)
        rows[kind] += [Box(round(2 * axis - b.x1, 6), b.y0, round(2 * axis - b.x0, 6), b.y1) for b in rows[kind]]

    def extent(boxes: list[Box]) -> Box:
        box = boxes[0]
        for other in boxes[1:]:
            box = box.union(other)
        return box

    # NMOS row and its ring
    draw_row("n", 0.0)
    n_core = extent(rows["n"])
    deepest_n = max(stage.n.width for stage in columns)
    inner_roles = {kind: sorted({role for stage in columns for role in (getattr(stage, kind).source,
                                                                      getattr(stage, kind).drain)
                                 if role in INNER}) for kind in ("n", "p")}
    n_inner, p_inner = inner_roles["n"], inner_roles["p"]
    n_bottom = -deepest_n - metal_space - len(n_inner) * track_pitch
    n_core = Box(n_core.x0, min(n_core.y0, n_bottom), n_core.x1, n_core.y1)
    n_ring = draw_ring(draw, "ptap", n_core.grow(clearance(tech)), params.ring_w)

    # Channel tracks
    inner_nets = {net_of(role, chain) for role in n_inner + p_inner for chain in (1, 2)}
    channel = sorted({r.net for r in risers if r.net not in ("VDD", "VSS") and r.net not in inner_nets})
    net_spans = {}
    for net in channel:
        xs = [r.x for r in risers if r.net == net]
        lo, hi = min(xs) - metal2_w / 2 - metal_end, max(xs) + metal2_w / 2 + metal_end
        if hi - lo < track_least:
            middle = (lo + hi) / 2
            lo, hi = middle - track_least / 2, middle + track_least / 2
        net_spans[net] = (tech.snap(lo - tech.grid, up=False), tech.snap(hi + tech.grid))
    first = {net: min(r.x for r in risers if r.net == net) for net in channel}
    order = ["PD"] + sorted((net for net in channel if net != "PD"), key=lambda net: (first[net], net))
    twins = {net_of(role, 1): net_of(role, 2) for role in {r for stage in columns for r in
                                                           (stage.gate, stage.n.drain, stage.p.drain)}}
    twins |= {b: a for a, b in twins.items()}
    tracks = assign_tracks(net_spans, order, metal_space, twins)
    count = max(tracks.values()) + 1

    # The NWell keeps NW.f from the ptap ring, and the tracks fit between the rings.
    gap = max(nwell_to_tie + nwell_over_tie, count * track_pitch + metal_space)
    channel_y0 = n_ring.outer.y1
    track_y = {net: channel_y0 + gap / 2 + (index - (count - 1) / 2) * track_pitch for net, index in tracks.items()}
    track_y = {net: tech.snap(y) for net, y in track_y.items()}

    # PMOS row and its ring. The row is placed so that its ring's outer edge lies the gap above the
    # NMOS ring's, and the lattice growth of the ring is found on a throwaway ring first.
    tallest_p = max(stage.p.width for stage in columns)

    def p_core(base: float) -> Box:
        bottom = base - bar_gap - bar_h
        top = base + tallest_p + psd_over_gate + metal_space + len(p_inner) * track_pitch
        return Box(n_core.x0, bottom, n_core.x1, top)

    trial = draw_ring(Drawer(tech, gdstk.Cell("trial")), "ntap", p_core(0.0).grow(clearance(tech)), params.ring_w)
    p_base = tech.snap(channel_y0 + gap - trial.outer.y0)
    draw_row("p", p_base)
    core = p_core(p_base)
    core = extent(rows["p"] + [core])
    p_ring = draw_ring(draw, "ntap", core.grow(clearance(tech)), params.ring_w)

    # Inner tracks on the rail side of each row
    inner_y = {}
    for chain in (1, 2):
        for index, role in enumerate(n_inner):
            inner_y[net_of(role, chain)] = tech.snap(-deepest_n - metal_space - (index + 0.5) * track_pitch)
        for index, role in enumerate(p_inner):
            inner_y[net_of(role, chain)] = tech.snap(p_base + tallest_p + psd_over_gate + metal_space
                                                     + (index + 0.5) * track_pitch)
    for (kind, net), xs in inner.items():
        y = inner_y[net]
        lo, hi = min(xs) - metal2_w / 2 - metal_end, max(xs) + metal2_w / 2 + metal_end
        draw.rect("Metal3", Box(lo, y - track_w / 2, hi, y + track_w / 2))
        draw.cuts("Via2", [(x, y) for x in xs], via_size)

    # Risers
    def line(x: float, y0: float, y1: float) -> None:
        draw.rect("Metal2", Box(x - metal2_w / 2, min(y0, y1), x + metal2_w / 2, max(y0, y1)))

    reach = via_size / 2 + metal_end
    done = set()
    for riser in risers:
        if riser.net in ("VDD", "VSS"):
            # to the ring's far side, through Via1 onto its Metal1
            ring = n_ring if riser.kind == "n" else p_ring
            band = Box(ring.outer.x0, ring.outer.y0, ring.outer.x1, ring.inner.y0) if riser.kind == "n" \
                else Box(ring.outer.x0, ring.inner.y1, ring.outer.x1, ring.outer.y1)
            if riser.kind == "n":
                line(riser.x, riser.hi, band.cy - pad_half)
            else:
                line(riser.x, riser.lo, band.cy + pad_half)
            draw.cuts("Via1", [(riser.x, band.cy)], via1_size)
        elif riser.net in inner_y:
            y = inner_y[riser.net]
            line(riser.x, riser.hi if riser.kind == "n" else riser.lo, y - reach if riser.kind == "n" else y + reach)
        else:
            key = (riser.x, riser.net)
            if key in done:
                continue
            done.add(key)
            ends = [r for r in risers if r.x == riser.x and r.net == riser.net]
            y = track_y[riser.net]
            low = min(min(r.lo for r in ends), y - reach)
            high = max(max(r.hi for r in ends), y + reach)
            line(riser.x, low, high)
            draw.cuts("Via2", [(riser.x, y)], via_size)

    # Channel tracks
    track_box = {}
    for net, (lo, hi) in net_spans.items():
        y = track_y[net]
        track_box[net] = draw.rect("Metal3", Box(lo, y - track_w / 2, hi, y + track_w / 2))

    # pins
    pins = (Pin("LOP", "Metal3", track_box["LOP"]),
            Pin("LON", "Metal3", track_box["LON"]),
            Pin("PD",  "Metal3", track_box["PD"]),
            Pin("G1",  "Metal3", track_box["G1"]),
            Pin("G2",  "Metal3", track_box["G2"]),
            Pin("VDD", "Metal1", p_ring.pin, "POWER"),
            Pin("VSS", "Metal1", n_ring.pin, "GROUND"))

    widths_n = inverter_widths(params)
    about = (f"two gated LO buffer chains, PD inverter, NAND2 with PD, NOR2 with the other chain's "
             f"gate, {params.stages} inverters tapered by {params.taper:g} to {widths_n[-1]:g} um "
             f"(NMOS), in ptap and ntap rings")
    extra = {"stages": tuple(stage.name for stage in columns), "tracks": count}
    return Cell(name, about, tech, gds, pins=pins, devices=devices(columns, length), extra=extra).finish()
