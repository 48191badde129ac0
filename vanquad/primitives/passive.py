"""rppd rows and cap_cmim landings"""

from dataclasses import dataclass

import klayout.db as db

from vanquad import kit, layout
from vanquad.primitives.guard_ring import CLEARANCE, Ring

# Database units throughout
UNIT_GAP = 1000         # between the bodies of neighbouring units
STRIP = 1000            # widest Metal1 strip from a unit's pad
BUS = 800
BUS_PITCH = 1200
BUS_CLEAR = 400         # from the units' implant to the first bus
BUS_OVERHANG = 600

# Top plate landing on an output bus, in database units
LANDING = (1200, 2100)  # Metal3 to Metal5 pads under the top plate strap
STRAP_END = 630         # TopMetal1 beyond the TopVia1 centre
TOP_VIA_PITCH = 840
PLATE_SPACE = 600       # Metal5 island to the bottom plate
LANDING_CLEAR = 400     # landing pads to the ends of the other buses
TAB = 2000              # bottom plate tab

# The 2.1 um TopMetal1 strap from a top plate crosses the MIM edge, and TopMetal1 beside a MIM
# must keep 0.6 um from it (MIM.e), so a side must hold the strap with 0.6 um to spare on each
# side, 3.3 um, rounded up to 3.5 um.
CAP_SIDE_MINIMUM = 3.5


@dataclass
class Unit:
    """One rppd instance: a side's unit with its bottom and top nets, or a dummy."""

    name: str
    bottom: str
    top: str
    dummy: bool = False
    body: db.Box = None


@dataclass
class Bus:
    side: str
    net: str
    box: db.Box


class Row:
    """A row of equal rppd units with Metal2 buses above and below it.

    Each pad of a unit is strapped in Metal1 across every bus of its side that passes over it
    and lands with Via1 on its own bus, so that every unit sees the same wiring. Dummy units
    are strapped up and down to the ring instead.
    """

    def __init__(self, target, width, length):
        self.width, self.length = width, length
        self.master = kit.pcell(target, "rppd", {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": 0})
        self.pads = sorted((shape.bbox() for shape in self.master.each_shape(kit.layer(target, "Metal1"))),
                           key=lambda box: box.bottom)
        self.implant = self.master.bbox_per_layer(kit.layer(target, "pSD"))
        self.extent = self.master.bbox()

    @property
    def pitch(self):
        return kit.um(self.width) + UNIT_GAP

    def place(self, cell, unit, x, mirror=False):
        """Insert a unit's instance with its body's left edge at x, or its mirror image about x = 0."""
        trans = db.Trans(db.Trans.M90, db.Vector(-x, 0)) if mirror else db.Trans(x, 0)
        instance = cell.insert(db.CellInstArray(self.master.cell_index(), trans))
        instance.set_property(kit.DEVICE_PROPERTY, unit.name)
        return instance

    def buses(self, top, bottom):
        """Buses of the tracks above and below the row, each track a list of (net, left, right) in
        database units, in order away from the row."""
        buses = []
        for index, track in enumerate(top):
            low = self.implant.top + BUS_CLEAR + index * BUS_PITCH
            buses += [Bus("top", net, db.Box(left, low, right, low + BUS)) for net, left, right in track]
        for index, track in enumerate(bottom):
            high = self.implant.bottom - BUS_CLEAR - index * BUS_PITCH
            buses += [Bus("bottom", net, db.Box(left, high - BUS, right, high)) for net, left, right in track]
        return buses

    def strips(self, cell, units, buses):
        """Strap both pads of every unit but the dummies across the buses of their side."""
        half = min(STRIP, self.pads[0].width()) // 20 * 10
        for unit in units:
            if unit.dummy:
                continue
            middle = unit.body.left + kit.um(self.width) // 2
            for side, pad, net in (("bottom", self.pads[0], unit.bottom), ("top", self.pads[1], unit.top)):
                crossed = [bus for bus in buses
                           if bus.side == side and bus.box.left <= middle - half and middle + half <= bus.box.right]
                own = [bus for bus in crossed if bus.net == net]
                if len(own) != 1:
                    raise ValueError(f"{unit.name} passes {len(own)} {net} buses on its {side} side, not one")
                if side == "bottom":
                    strip = db.Box(middle - half, min(bus.box.bottom for bus in crossed), middle + half,
                                   pad.center().y)
                else:
                    strip = db.Box(middle - half, pad.center().y, middle + half, max(bus.box.top for bus in crossed))
                layout.rectangle(cell, "Metal1", strip)
                layout.cut_array(cell, "Via1", strip & own[0].box)

    def ties(self, cell, units, ring):
        """Strap both pads of every dummy to the ring in Metal1."""
        half = min(STRIP, self.pads[0].width()) // 20 * 10
        reach = ring.width // 2
        for unit in units:
            if not unit.dummy:
                continue
            middle = unit.body.left + kit.um(self.width) // 2
            layout.rectangle(cell, "Metal1", db.Box(middle - half, self.pads[1].center().y, middle + half,
                                                    ring.inner.top + reach))
            layout.rectangle(cell, "Metal1", db.Box(middle - half, ring.inner.bottom - reach, middle + half,
                                                    self.pads[0].center().y))


def ring_around(cell, content):
    """Draw the p+ ring around a box and cover its bottom side with a Metal2 VSS strap."""
    margin = kit.um(CLEARANCE)
    ring = Ring("ptap", content.enlarged(margin, margin))
    ring.draw(cell)
    bottom = ring.sides()["bottom"]
    strap = db.Box(ring.outer.left, bottom.bottom, ring.outer.right, bottom.top)
    layout.rectangle(cell, "Metal2", strap)
    layout.cut_array(cell, "Via1", strap)
    return ring, strap


def cap_size(primitive, minimum, maximum):
    """Return the sides in um of a cap_cmim given as capacitance (fF, drawn square) or as cap_w and cap_l,
    with errors that name the primitive's key."""
    sides = [key for key in ("cap_w", "cap_l") if key in primitive.given]
    if "capacitance" in primitive.given:
        if sides:
            raise primitive.error(sides[0], "and capacitance cannot both be given")
        capacitance = primitive.params["capacitance"]
        if capacitance <= 0:
            raise primitive.error("capacitance", f"is {capacitance:g} fF, but must be positive")
        side = kit.cap_side(capacitance)
        if not minimum <= side <= maximum:
            raise primitive.error("capacitance", f"of {capacitance:g} fF needs a cap_cmim {side:.3f} um square, "
                                                 f"outside {minimum} to {maximum} um")
        return (side, side)
    if len(sides) != 2:
        raise primitive.error("capacitance", "or both cap_w and cap_l must be given")
    for key in sides:
        if primitive.params[key] <= 0:
            raise primitive.error(key, f"is {primitive.params[key]:g}, but must be positive")
        primitive.grid(key, minimum=minimum)
        if primitive.params[key] > maximum:
            raise primitive.error(key, f"is {primitive.params[key]}, above {maximum}")
    return (primitive.params["cap_w"], primitive.params["cap_l"])
