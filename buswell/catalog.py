"""The cells that buswell builds and signs off: each primitive at its smallest and largest
parameters, taken from the bounds of its parameter class, so the two follow the bounds."""
from __future__ import annotations

from dataclasses import fields

from .params import bounds
from .primitives import CapArray, GuardRing, Mirror, SwitchPair, cap_array, guard_ring, mirror, switch_pair
from .primitives.cap_array import square_side

# The 433 MHz paper, section II.D: the VGA's least capacitor, the unit of its 1:2:4 set.
VGA_UNIT_F = 0.43e-12


def _at(cls, end: int, **fixed):
    """Parameters of cls with every bounded field at its lower (end=0) or upper (end=1) bound."""
    values = {name: lohi[end] for name, lohi in bounds(cls).items()}
    values.update(fixed)
    return cls(**{f.name: values[f.name] for f in fields(cls) if f.name in values})


def cells() -> dict:
    """{cell name: (generator, parameters)} in build order."""
    out = {}
    for end, tag in ((0, "min"), (1, "max")):
        out[f"switch_pair_{tag}"] = (switch_pair, _at(SwitchPair, end))
    # The defaults: 4 fingers of 5 um, a 20 um switch at the low end of the mixer's range (the
    # buswell architecture, section 3), where the plan's bare-device figures were taken.
    out["switch_pair_typ"] = (switch_pair, SwitchPair())
    for kind in ("ptap", "ntap"):
        for end, tag in ((0, "min"), (1, "max")):
            out[f"guard_ring_{kind}_{tag}"] = (guard_ring, _at(GuardRing, end, kind=kind))
    for kind in ("n", "p"):
        for pattern in ("abba", "cross"):
            for end, tag in ((0, "min"), (1, "max")):
                out[f"mirror_{kind}_{pattern}_{tag}"] = (mirror, _at(Mirror, end, type=kind, pattern=pattern))
    for mode in ("binary", "bank"):
        for end, tag in ((0, "min"), (1, "max")):
            out[f"cap_array_{mode}_{tag}"] = (cap_array, _at(CapArray, end, mode=mode))
    side = square_side(VGA_UNIT_F)
    out["cap_array_vga"] = (cap_array, CapArray(mode="binary", bits=3, unit_w=side, unit_l=side))
    return out


def build(name: str):
    gen, params = cells()[name]
    return gen(params, name=name)


def groups(name: str) -> int:
    """How many device groups the centroid check must find in a cell: a pair's two switches, a
    mirror's A and B, each bottom net of a cap array (pins B0 ..); 0 for a cell with no groups."""
    if name.startswith(("switch_pair_", "mirror_")):
        return 2
    if name.startswith("cap_array_"):
        return sum(1 for pin in build(name).pin_names if pin[0] == "B" and pin[1:].isdigit())
    return 0


def centroid_args(gds_dir: str) -> list[str]:
    """Arguments of buswell.checks.centroid for every cell with groups: --expect N GDS .."""
    out = []
    for name in cells():
        n = groups(name)
        if n:
            out += ["--expect", str(n), f"{gds_dir}/{name}.gds"]
    return out


if __name__ == "__main__":
    import sys

    if sys.argv[1:2] == ["centroid-args"] and len(sys.argv) == 3:
        print(" ".join(centroid_args(sys.argv[2])))
    else:
        sys.exit("usage: python -m buswell.catalog centroid-args GDS_DIR")
