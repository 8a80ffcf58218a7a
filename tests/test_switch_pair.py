# ==================================================================================================
# test_switch_pair.py
# Finger pattern and strip nets of the switch pair
# ==================================================================================================
import pytest

from buswell.params import bounds
from buswell.primitives.switch_pair import SwitchPair, finger_roles, strip_net

LOW, HIGH = bounds(SwitchPair)["fingers"]
FINGERS   = list(range(LOW, HIGH + 1, 4))


def nets(fingers: int) -> list[str]:
    roles = finger_roles(fingers)
    return [strip_net(i, roles) for i in range(len(roles) + 1)]


# Pattern ------------------------------------------------------------------------------------------
def test_smallest_pattern():
    assert finger_roles(4) == "DAABBCBBAAD"
    assert nets(4) == ["B", "COM", "OUT1", "COM", "OUT2", "COM", "COM", "OUT2", "COM", "OUT1",
                       "COM", "B"]


@pytest.mark.parametrize("fingers", FINGERS)
def test_pattern_reads_the_same_from_both_ends(fingers):
    roles = finger_roles(fingers)
    assert roles == roles[::-1]
    assert roles.count("A") == roles.count("B") == fingers


# Strips -------------------------------------------------------------------------------------------
@pytest.mark.parametrize("fingers", FINGERS)
def test_each_output_has_the_same_inner_drain_strips(fingers):
    strips = nets(fingers)
    assert strips.count("OUT1") == strips.count("OUT2") == fingers // 2
    assert strips[0] == strips[-1] == "B" and strips[1] == strips[-2] == "COM"


@pytest.mark.parametrize("fingers", FINGERS)
def test_every_strip_serves_one_finger_or_its_pair(fingers):
    # A COM strip serves at most one finger of each switch, and an OUT strip the two fingers of
    # its own pair, so every finger sees the same strip resistance.
    roles = finger_roles(fingers)
    for i, net in enumerate(nets(fingers)[1:-1], start=1):
        beside = roles[i - 1] + roles[i]
        if net == "COM":
            assert beside.count("A") <= 1 and beside.count("B") <= 1, (i, beside)
        else:
            assert beside == ("AA" if net == "OUT1" else "BB"), (i, beside)
