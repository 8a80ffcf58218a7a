"""buswell's layout primitives: each a function of typed, bounded parameters returning one Cell."""
from .guard_ring import GuardRing, guard_ring
from .mirror import Mirror, mirror
from .switch_pair import SwitchPair, switch_pair

__all__ = ["GuardRing", "guard_ring", "Mirror", "mirror", "SwitchPair", "switch_pair"]
