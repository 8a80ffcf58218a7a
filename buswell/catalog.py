# ==================================================================================================
# catalog.py
# The cells that are built and signed off
# ==================================================================================================
from __future__ import annotations

import sys
from dataclasses import fields
from pathlib import Path

from .params import bounds
from .primitives import (CapArray, GuardRing, LoBuffer, LoRoute, Mirror, SwitchPair, cap_array, guard_ring,
                         lo_buffer, lo_route, mirror, switch_pair)
from .primitives.cap_array import square_side
from .sizing.render import read_sizes

SIZES = Path(__file__).resolve().parents[1] / "designs" / "npath_mixer" / "sizes.toml"

# The VGA's least capacitor, the unit of its 1:2:4 set ("A 0.8V, 152 uW, 433 MHz Mixer-First
# Receiver with a Self-Adjusted Frequency Tracking Loop", section II.D).
VGA_UNIT_F = 0.43e-12
# Switch width per um of the LO chain's last NMOS. The last inverter's input, its NMOS and a PMOS
# twice as wide, is then 3/7 of the switch's gate width.
SWITCH_PER_LAST_W = 7.0


def at_bound(cls, end: int, **fixed):
    """Parameters of cls with every bounded field at its lower (end 0) or upper (end 1) bound."""
    values = {name: span[end] for name, span in bounds(cls).items()}
    values.update(fixed)
    return cls(**{item.name: values[item.name] for item in fields(cls) if item.name in values})


def cells() -> dict:
    """{cell name: (generator, parameters)} in build order."""
    ends = ((0, "min"), (1, "max"))
    catalog = {}

    # switch pair, with the defaults (a 20 um switch) between its ends
    for end, tag in ends:
        catalog[f"switch_pair_{tag}"] = (switch_pair, at_bound(SwitchPair, end))
    catalog["switch_pair_typ"] = (switch_pair, SwitchPair())

    # guard rings
    for kind in ("ptap", "ntap"):
        for end, tag in ends:
            catalog[f"guard_ring_{kind}_{tag}"] = (guard_ring, at_bound(GuardRing, end, kind=kind))

    # mirrors
    for kind in ("n", "p"):
        for pattern in ("abba", "cross"):
            for end, tag in ends:
                catalog[f"mirror_{kind}_{pattern}_{tag}"] = (mirror, at_bound(Mirror, end, type=kind, pattern=pattern))

    # cap arrays, with the VGA's set
    for mode in ("binary", "bank"):
        for end, tag in ends:
            catalog[f"cap_array_{mode}_{tag}"] = (cap_array, at_bound(CapArray, end, mode=mode))
    side = square_side(VGA_UNIT_F)
    catalog["cap_array_vga"] = (cap_array, CapArray(mode="binary", bits=3, unit_w=side, unit_l=side))

    # LO routes, a short straight pair and a long shielded hairpin
    catalog["lo_route_min"] = (lo_route, at_bound(LoRoute, 0, shield=False))
    catalog["lo_route_max"] = (lo_route, at_bound(LoRoute, 1, shield=True))

    # The block's switch pair and LO chains, from sizes.toml, between the chains' ends
    sizes = read_sizes(SIZES)
    catalog["switch_pair_mixer"] = (switch_pair, SwitchPair(fingers=sizes.fingers, finger_w=sizes.finger_w,
                                                            length=sizes.length))
    for end, tag in ends:
        catalog[f"lo_buffer_{tag}"] = (lo_buffer, at_bound(LoBuffer, end))
    # A switch too narrow for the chain's least last stage still gets that stage.
    least_w = bounds(LoBuffer)["last_w"][0]
    last_w = max(least_w, round(round(sizes.fingers * sizes.finger_w / SWITCH_PER_LAST_W / 0.05) * 0.05, 6))
    catalog["lo_buffer_typ"] = (lo_buffer, LoBuffer(last_w=last_w))
    return catalog


def build(name: str):
    generator, params = cells()[name]
    return generator(params, name=name)


def groups(name: str) -> int:
    """Device groups that the centroid check must find in a cell: the pair's two switches and its
    dummies, the mirror's A and B, each bottom net of a cap array."""
    if name.startswith("switch_pair_"):
        return 3
    if name.startswith("mirror_"):
        return 2
    if name.startswith("cap_array_"):
        return sum(1 for pin in build(name).pin_names if pin[0] == "B" and pin[1:].isdigit())
    return 0


def centroid_args(gds_dir: str) -> list[str]:
    """--expect N GDS for every cell with groups."""
    args = []
    for name in cells():
        count = groups(name)
        if count:
            args += ["--expect", str(count), f"{gds_dir}/{name}.gds"]
    return args


if __name__ == "__main__":
    if sys.argv[1:2] == ["centroid-args"] and len(sys.argv) == 3:
        print(" ".join(centroid_args(sys.argv[2])))
    else:
        sys.exit("usage: python -m buswell.catalog centroid-args GDS_DIR")
