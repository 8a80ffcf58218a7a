# ==================================================================================================
# test_params.py
# Parameter bounds, types and grid of the primitives
# ==================================================================================================
import pytest

from buswell.devices import contact_pitch
from buswell.params import ParamError, bounds
from buswell.primitives import CapArray, GuardRing, LoRoute, Mirror, SwitchPair, guard_ring, lo_route, switch_pair
from buswell.tech import load

STEP    = 0.005  # one grid step of the kit
CLASSES = [SwitchPair, GuardRing, Mirror, CapArray, LoRoute]


def test_step_is_the_kits_grid():
    assert load().grid == pytest.approx(STEP)


# Bounds -------------------------------------------------------------------------------------------
@pytest.mark.parametrize("cls", CLASSES)
def test_each_bound_just_inside_and_just_outside(cls):
    for name, (lo, hi) in bounds(cls).items():
        step = 2 if isinstance(lo, int) else STEP
        cls(**{name: lo})
        cls(**{name: hi})
        with pytest.raises(ParamError, match=name):
            cls(**{name: lo - step})
        with pytest.raises(ParamError, match=name):
            cls(**{name: hi + step})


def test_both_ends_of_every_bound_draw():
    for end in (0, 1):
        params = SwitchPair(**{name: ends[end] for name, ends in bounds(SwitchPair).items()})
        assert switch_pair(params).pin_names == ("COM", "OUT1", "OUT2", "G1", "G2", "B")


# Types, choices and grid --------------------------------------------------------------------------
def test_types_and_choices():
    with pytest.raises(ParamError, match="even"):
        SwitchPair(fingers=5)
    with pytest.raises(ParamError, match="whole number"):
        SwitchPair(fingers=4.0)
    with pytest.raises(ParamError, match="multiple of 4"):
        SwitchPair(fingers=6)
    # The pair always draws its own ring.
    with pytest.raises(TypeError, match="ring"):
        SwitchPair(ring=False)
    with pytest.raises(ParamError, match="one of"):
        GuardRing(kind="nwell")
    with pytest.raises(ParamError, match="number"):
        GuardRing(width="1")


# Shared plates and dummies are the array's only modes, so either field is refused by name
@pytest.mark.parametrize("field", ["shared", "dummies"])
@pytest.mark.parametrize("value", [False, True])
def test_removed_cap_array_modes_are_refused_by_name(field, value):
    with pytest.raises(ParamError, match=rf"^CapArray\.{field} = {value}: the field was removed"):
        CapArray(mode="bank", **{field: value})


def test_off_grid_values_raise_and_write_nothing(tmp_path):
    with pytest.raises(ParamError, match="grid"):
        switch_pair(SwitchPair(finger_w=5.002)).write(tmp_path, tmp_path)
    with pytest.raises(ParamError, match="grid"):
        guard_ring(GuardRing(inner_w=5.001)).write(tmp_path, tmp_path)
    with pytest.raises(ParamError, match="grid"):
        lo_route(LoRoute(width=0.502)).write(tmp_path, tmp_path)
    assert list(tmp_path.iterdir()) == []


# LO route -----------------------------------------------------------------------------------------
# A lane is centred on the grid half a pitch off the route's centre, so each size is a whole
# number of two grid steps. One step more is refused, two steps more draw.
@pytest.mark.parametrize("field, value", [("length", 100.005), ("width", 0.505), ("spacing", 0.505)])
def test_lo_route_sizes_of_an_odd_number_of_steps_raise_and_write_nothing(tmp_path, field, value):
    with pytest.raises(ParamError, match=rf"^LoRoute\.{field} = .*two grid steps"):
        lo_route(LoRoute(**{field: value})).write(tmp_path, tmp_path)
    assert list(tmp_path.iterdir()) == []
    lo_route(LoRoute(**{field: round(value + STEP, 6)}))


def test_lo_route_spacing_follows_the_lane_width():
    tech = load()
    wide = round(tech.rule("Mn_e_w") + 2 * STEP, 6)
    with pytest.raises(ParamError, match="spacing"):
        lo_route(LoRoute(width=wide, spacing=0.22))
    lo_route(LoRoute(width=wide, spacing=tech.rule("Mn_e")))
    # a lane at Mn_e_w itself keeps the narrow space
    lo_route(LoRoute(width=0.38, spacing=tech.rule("Mn_b")))


def test_lo_route_bounds_follow_the_kit():
    tech = load()
    width, spacing = bounds(LoRoute)["width"][0], bounds(LoRoute)["spacing"][0]
    assert width == pytest.approx(tech.rule("Vn_a") + 2 * tech.rule("Vn_c1"))
    assert spacing == pytest.approx(tech.rule("Mn_b"))


def test_lo_route_bends_and_length():
    with pytest.raises(ParamError, match="even"):
        LoRoute(bends=1)
    # the legs must be at least as long as the rung, five lane pitches (22.5 um at 4.5 um)
    shortest = 3 * 5 * 4.5 + 4.5
    lo_route(LoRoute(length=shortest, width=2.0, spacing=2.5, bends=2))
    with pytest.raises(ParamError, match="too short for a hairpin"):
        lo_route(LoRoute(length=shortest - 2 * STEP, width=2.0, spacing=2.5, bends=2))
    with pytest.raises(ParamError, match="True or False"):
        LoRoute(shield=1)


# Bounds against the kit ---------------------------------------------------------------------------
def test_bounds_follow_the_kit():
    tech = load()
    pair_bounds = bounds(SwitchPair)
    assert pair_bounds["finger_w"][1] == pytest.approx(tech.size("nmos_maxW"))
    assert pair_bounds["length"][0] == pytest.approx(tech.size("nmos_minL"))

    # The ring's box, grown by up to one lattice pitch, stays within twice the latch-up distance.
    ring_bounds = bounds(GuardRing)
    pitch, _ = contact_pitch(tech, ring_bounds["width"][1])
    for side in ("inner_w", "inner_h"):
        assert ring_bounds[side][1] + pitch <= 2 * min(tech.rule("LU_a"), tech.rule("LU_b")), side
