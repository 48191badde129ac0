"""Primitive registry"""

from vanquad.primitives.base import DesignError, Primitive
from vanquad.primitives.diff_pair import DiffPair
from vanquad.primitives.guard_ring import GuardRing
from vanquad.primitives.switching_quad import SwitchingQuad

KINDS = {kind.kind: kind for kind in (DiffPair, SwitchingQuad, GuardRing)}

__all__ = ["DesignError", "KINDS", "Primitive"]
