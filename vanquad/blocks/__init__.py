"""Block registry"""

from vanquad.blocks.base import Block
from vanquad.blocks.bleeder_loop import BleederLoop
from vanquad.blocks.gilbert import Gilbert
from vanquad.blocks.iq_downconverter import IqDownconverter

KINDS = {kind.kind: kind for kind in (BleederLoop, Gilbert, IqDownconverter)}

__all__ = ["Block", "KINDS"]
