"""Block registry"""

from vanquad.blocks.base import Block
from vanquad.blocks.bleeder_loop import BleederLoop

KINDS = {kind.kind: kind for kind in (BleederLoop,)}

__all__ = ["Block", "KINDS"]
