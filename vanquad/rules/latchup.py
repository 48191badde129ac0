"""Latch-up rule"""

import klayout.db as db

from vanquad import kit
from vanquad.rules.findings import Violation, where

RULE = "latch-up"
LIMIT = 20.0   # um, the kit's rule LU.b
# The kit deck's layers that take Activ out of N+Activ and ground out of PWell; the generators draw neither
BLOCKS = {"nSD.block": (7, 21), "PWell.block": (46, 21)}


def drawn(layout, top, name):
    """A layer of the cell and its children, empty where the layout has no such layer."""
    number, datatype = kit.LAYERS[name] if name in kit.LAYERS else BLOCKS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def far_parts(layout, top, limit=LIMIT):
    """Merged parts of N+Activ in PWell that lie over limit um from every p+ tap in PWell.

    N+Activ, PWell and the tap are derived as the kit deck derives them for LU.b, and the
    reach is the deck's octagon sizing of the taps, but each part of the Activ is judged,
    where the deck passes a whole Activ polygon once any of it is in reach.
    """
    activ, implant = drawn(layout, top, "Activ"), drawn(layout, top, "pSD")
    pwell = db.Region(top.bbox().enlarged(1, 1)) - drawn(layout, top, "PWell.block") - drawn(layout, top, "NWell")
    n_activ = (activ - implant - drawn(layout, top, "nSD.block")) & pwell
    taps = activ & implant & pwell
    reach = kit.um(limit)
    return list((n_activ - taps.sized(reach, reach, 2)).each_merged())


def check(cell, layout, top):
    violations = []
    for part in far_parts(layout, top):
        box = part.bbox()
        violations.append(Violation(cell, RULE,
                                    f"N+Activ at {where(box, layout.dbu)} lies over {LIMIT:g} um from every "
                                    f"substrate tie (LU.b), in a part {box.width() * layout.dbu:.2f} um wide "
                                    f"and {box.height() * layout.dbu:.2f} um high"))
    return violations
