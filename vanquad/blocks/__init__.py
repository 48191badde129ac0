"""Block registry"""

from vanquad.blocks.base import Block
from vanquad.blocks.bleeder_loop import BleederLoop
from vanquad.blocks.gilbert import Gilbert

KINDS = {kind.kind: kind for kind in (BleederLoop, Gilbert)}

__all__ = ["Block", "KINDS"]
