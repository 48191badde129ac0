"""Primitive registry"""

from vanquad.primitives.base import DesignError, Primitive
from vanquad.primitives.bleeder import Bleeder
from vanquad.primitives.coupler import Coupler
from vanquad.primitives.diff_pair import DiffPair
from vanquad.primitives.guard_ring import GuardRing
from vanquad.primitives.if_load import IfLoad
from vanquad.primitives.polyphase import Polyphase
from vanquad.primitives.resistor import Resistor
from vanquad.primitives.switching_quad import SwitchingQuad
from vanquad.primitives.tail_mirror import TailMirror

KINDS = {kind.kind: kind for kind in (DiffPair, SwitchingQuad, GuardRing, Bleeder, TailMirror, IfLoad,
                                      Polyphase, Coupler, Resistor)}

__all__ = ["DesignError", "KINDS", "Primitive"]
