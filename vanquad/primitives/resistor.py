"""rppd resistor string"""

import klayout.db as db

from vanquad import kit, layout, spice
from vanquad.primitives.base import Primitive
from vanquad.primitives.guard_ring import CLEARANCE, Ring
from vanquad.primitives.if_load import (BUS, BUS_CLEAR, BUS_OVERHANG, BUS_PITCH, RESISTOR_MINIMUM, STRIP, UNIT_GAP,
                                        Bus, Unit, cuts, rectangle)
from vanquad.primitives.tail_mirror import END_RESISTANCE, SHEET_RESISTANCE, WIDTH_OFFSET

# rppd_maxL and rppd_maxW of the PCell
RESISTOR_MAXIMUM = 1000.0


def unit_length(resistance, width):
    """Length in um, on the grid, of an rppd unit of a typical resistance in ohms."""
    length = (resistance - 2 * END_RESISTANCE / width) * (width + WIDTH_OFFSET) / SHEET_RESISTANCE
    return round(round(length / kit.GRID) * kit.GRID, 3)


def unit_value(width, length):
    """Typical resistance in ohms of one rppd unit."""
    return 2 * END_RESISTANCE / width + SHEET_RESISTANCE * length / (width + WIDTH_OFFSET)


def spread(count, chosen):
    """Positions, in a row of count, of chosen units spread evenly and mirrored about the row's centre.

    An odd choice takes the centre position, which lies half a position left of the centre
    when the row is even, so only that case leaves the chosen centroid off the row's.
    """
    positions = set()
    for index in range(chosen // 2):
        position = int((index + 0.5) * count / chosen)
        positions |= {position, count - 1 - position}
    if chosen % 2:
        positions.add((count - 1) // 2)
    return sorted(positions)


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
                rectangle(cell, "Metal1", strip)
                cuts(cell, "Via1", strip & own[0].box)

    def ties(self, cell, units, ring):
        """Strap both pads of every dummy to the ring in Metal1."""
        half = min(STRIP, self.pads[0].width()) // 20 * 10
        reach = ring.width // 2
        for unit in units:
            if not unit.dummy:
                continue
            middle = unit.body.left + kit.um(self.width) // 2
            rectangle(cell, "Metal1", db.Box(middle - half, self.pads[1].center().y, middle + half,
                                             ring.inner.top + reach))
            rectangle(cell, "Metal1", db.Box(middle - half, ring.inner.bottom - reach, middle + half,
                                             self.pads[0].center().y))


def ring_around(cell, content):
    """Draw the p+ ring around a box and cover its bottom side with a Metal2 VSS strap."""
    margin = kit.um(CLEARANCE)
    ring = Ring("ptap", content.enlarged(margin, margin))
    ring.draw(cell)
    bottom = ring.sides()["bottom"]
    strap = db.Box(ring.outer.left, bottom.bottom, ring.outer.right, bottom.top)
    rectangle(cell, "Metal2", strap)
    cuts(cell, "Via1", strap)
    return ring, strap


class Resistor(Primitive):
    """A string of equal rppd units in series from PLUS to MINUS, with an optional tap.

    With a tap, the part with fewer units is spread over the row in pairs mirrored about its
    centre, so that both parts share a centroid and the tap ratio follows from unit counts
    alone. Dummy units on VSS stand at both ends of the row, inside a p+ ring.
    """

    kind = "resistor"
    keys = {"w": float, "units": int}
    optional = {"tap": 0, "dummies": 1, "resistance": 0.0, "unit_l": 0.0}
    tie = "VSS"
    matched_nets = []

    def __init__(self, name, params, source="design"):
        self.name, self.source = name, source
        if "model" in params:
            raise self.error("model", "is not a parameter of resistor, which holds no MOS device")
        self.given = set(params)
        super().__init__(name, params, source)

    @property
    def ports(self):
        if self.params["tap"]:
            return ["PLUS", "TAP", "MINUS", self.tie]
        return ["PLUS", "MINUS", self.tie]

    def check(self):
        params = self.params
        self.grid("w", minimum=RESISTOR_MINIMUM)
        if params["w"] > RESISTOR_MAXIMUM:
            raise self.error("w", f"is {params['w']}, above {RESISTOR_MAXIMUM}")
        if params["units"] < 1:
            raise self.error("units", f"is {params['units']}, but must be at least 1")
        if params["dummies"] < 1:
            raise self.error("dummies", f"is {params['dummies']}, but must be at least 1")
        tap, units = params["tap"], params["units"]
        if tap < 0:
            raise self.error("tap", f"is {tap}, but must be 0 for no tap or a count of units")
        if tap >= units:
            raise self.error("tap", f"is {tap}, but must be below units ({units}), so that a unit "
                                    "stands between TAP and MINUS")
        self.unit_length = self.check_length()

    def check_length(self):
        chosen = [key for key in ("unit_l", "resistance") if key in self.given]
        if len(chosen) != 1:
            raise self.error("unit_l", "or resistance must be given, and not both")
        if chosen == ["unit_l"]:
            self.grid("unit_l", minimum=RESISTOR_MINIMUM)
            if self.params["unit_l"] > RESISTOR_MAXIMUM:
                raise self.error("unit_l", f"is {self.params['unit_l']}, above {RESISTOR_MAXIMUM}")
            return self.params["unit_l"]
        width, resistance = self.params["w"], self.params["resistance"]
        length = unit_length(resistance, width)
        if not RESISTOR_MINIMUM <= length <= RESISTOR_MAXIMUM:
            raise self.error("resistance", f"of {resistance:g} ohm needs rppd units {length:.3f} um long at "
                                           f"{width} um wide, outside {RESISTOR_MINIMUM} to {RESISTOR_MAXIMUM} um")
        return length

    @property
    def unit_value(self):
        """Typical resistance in ohms of one drawn unit."""
        return unit_value(self.params["w"], self.unit_length)

    @property
    def resistor_value(self):
        """Typical resistance in ohms from PLUS to MINUS."""
        return self.params["units"] * self.unit_value

    @property
    def ratio(self):
        """Fraction of the string between TAP and MINUS, set by unit counts."""
        units, tap = self.params["units"], self.params["tap"]
        return (units - tap) / units if tap else None

    def groups(self):
        """No group, because the matched-device rule measures MOS devices only."""
        return []

    # Nets and order

    def node(self, step):
        """Net between chain step and the next, 0 being PLUS."""
        units, tap = self.params["units"], self.params["tap"]
        if step == 0:
            return "PLUS"
        if step == units:
            return "MINUS"
        if step == tap:
            return "TAP"
        return f"MID{step}"

    def steps(self):
        """Chain step (1 from PLUS) of each unit in row order, dummies left out."""
        units, tap = self.params["units"], self.params["tap"]
        if not tap:
            return list(range(1, units + 1))
        smaller = min(tap, units - tap)
        spread_positions = spread(units, smaller)
        rest = [position for position in range(units) if position not in spread_positions]
        first, second = (spread_positions, rest) if tap == smaller else (rest, spread_positions)
        order = [0] * units
        for step, position in enumerate(first, start=1):
            order[position] = step
        for step, position in enumerate(second, start=tap + 1):
            order[position] = step
        return order

    def units(self):
        """Every unit in row order. Odd steps run up and even steps down, so that the nets alternate
        between the bottom and the top of the row."""
        dummies = self.params["dummies"]
        row = [Unit(f"RD{index}", self.tie, self.tie, dummy=True) for index in range(dummies)]
        for step in self.steps():
            before, after = self.node(step - 1), self.node(step)
            bottom, top = (before, after) if step % 2 else (after, before)
            row.append(Unit(f"R{step}", bottom, top))
        row += [Unit(f"RD{index + dummies}", self.tie, self.tie, dummy=True) for index in range(dummies)]
        return row

    def nets(self):
        """Bus nets above and below the row, each in order away from it."""
        nodes = [self.node(step) for step in range(self.params["units"] + 1)]
        return nodes[1::2], nodes[0::2]

    # Layout

    def draw(self, target):
        cell = target.create_cell(self.name)
        row = Row(target, self.params["w"], self.unit_length)

        # Place the units left to right, centred on x = 0
        self.row = self.units()
        span = len(self.row) * row.pitch - UNIT_GAP
        start = -(span // 10) * 5
        for index, unit in enumerate(self.row):
            x = start + index * row.pitch
            row.place(cell, unit, x)
            unit.body = db.Box(x, 0, x + kit.um(row.width), kit.um(row.length))

        # Run every bus across the whole row
        left = start + row.extent.left - BUS_OVERHANG
        right = start + (len(self.row) - 1) * row.pitch + row.extent.right + BUS_OVERHANG
        top, bottom = self.nets()
        self.buses = row.buses([[(net, left, right)] for net in top], [[(net, left, right)] for net in bottom])
        row.strips(cell, self.row, self.buses)
        for bus in self.buses:
            rectangle(cell, "Metal2", bus.box)

        # Ring the cell and tie the dummies to it
        self.ring, self.strap = ring_around(cell, cell.bbox())
        row.ties(cell, self.row, self.ring)

        # Label each port bus and the VSS strap at x = 0
        for bus in self.buses:
            if bus.net in self.ports:
                layout.pin(cell, "Metal2", db.Box(-BUS // 2, bus.box.bottom, BUS // 2, bus.box.top), bus.net)
        layout.pin(cell, "Metal2", db.Box(-BUS // 2, self.strap.bottom, BUS // 2, self.strap.top), self.tie)
        return cell

    def subcircuit(self):
        circuit = spice.Subcircuit(self.name, self.ports)
        values = {"w": spice.number(self.params["w"]), "l": spice.number(self.unit_length), "b": "0"}
        row = self.units()
        for unit in [unit for unit in row if unit.dummy] + sorted((unit for unit in row if not unit.dummy),
                                                                 key=lambda unit: int(unit.name[1:])):
            circuit.add(spice.Device(unit.name, "rppd", (unit.bottom, unit.top, self.tie), dict(values)))
        return circuit
