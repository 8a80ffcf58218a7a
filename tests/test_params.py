"""Parameters: just inside and just outside each bound, wrong types, and bounds held to the kit."""
from dataclasses import replace

import pytest

from buswell.params import ParamError, bounds
from buswell.primitives import CapArray, GuardRing, Mirror, SwitchPair, guard_ring, switch_pair
from buswell.devices import contact_pitch
from buswell.tech import load

STEP = 0.005  # one grid step of the kit (checked below against the kit's grid)
CLASSES = [SwitchPair, GuardRing, Mirror, CapArray]


def test_step_is_the_kits_grid():
    assert load().grid == pytest.approx(STEP)


@pytest.mark.parametrize("cls", CLASSES)
def test_each_bound_just_inside_and_just_outside(cls):
    for name, (lo, hi) in bounds(cls).items():
        d = 2 if isinstance(lo, int) else STEP
        cls(**{name: lo})
        cls(**{name: hi})
        with pytest.raises(ParamError, match=name):
            cls(**{name: lo - d})
        with pytest.raises(ParamError, match=name):
            cls(**{name: hi + d})


def test_types_and_choices():
    with pytest.raises(ParamError, match="even"):
        SwitchPair(fingers=5)
    with pytest.raises(ParamError, match="whole number"):
        SwitchPair(fingers=4.0)
    with pytest.raises(ParamError, match="True or False"):
        SwitchPair(ring=1)
    with pytest.raises(ParamError, match="one of"):
        GuardRing(kind="nwell")
    with pytest.raises(ParamError, match="number"):
        GuardRing(width="1")


def test_off_grid_values_raise_and_write_nothing(tmp_path):
    with pytest.raises(ParamError, match="grid"):
        switch_pair(SwitchPair(finger_w=5.002)).write(tmp_path, tmp_path)
    with pytest.raises(ParamError, match="grid"):
        guard_ring(GuardRing(inner_w=5.001)).write(tmp_path, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_bounds_follow_the_kit():
    t = load()
    b = bounds(SwitchPair)
    assert b["finger_w"][1] == pytest.approx(t.size("nmos_maxW"))
    assert b["length"][0] == pytest.approx(t.size("nmos_minL"))
    # The ring's box, grown by up to one lattice pitch, stays within twice the latch-up distance.
    pitch, _ = contact_pitch(t, bounds(GuardRing)["width"][1])
    hi = bounds(GuardRing)["inner_w"][1]
    assert hi + pitch <= 2 * min(t.rule("LU_a"), t.rule("LU_b"))


def test_both_ends_of_every_bound_draw():
    for lo_hi in (0, 1):
        p = SwitchPair(**{k: v[lo_hi] for k, v in bounds(SwitchPair).items()})
        assert switch_pair(p).pin_names == ("COM", "OUT1", "OUT2", "G1", "G2", "B")
        assert switch_pair(replace(p, ring=False)).pin_names[-1] == "B"
