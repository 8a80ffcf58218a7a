# ==================================================================================================
# __init__.py
# The layout primitives
# ==================================================================================================
from .cap_array import CapArray, cap_array
from .guard_ring import GuardRing, guard_ring
from .lo_buffer import LoBuffer, lo_buffer
from .lo_route import LoRoute, lo_route
from .mirror import Mirror, mirror
from .switch_pair import SwitchPair, switch_pair

__all__ = ["CapArray", "cap_array", "GuardRing", "guard_ring", "LoBuffer", "lo_buffer", "LoRoute", "lo_route", "Mirror", "mirror", "SwitchPair", "switch_pair"]
