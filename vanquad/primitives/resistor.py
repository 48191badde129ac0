"""rppd resistor string"""

import klayout.db as db

from vanquad import kit, layout, spice
from vanquad.primitives.base import Primitive
from vanquad.primitives.passive import BUS, BUS_OVERHANG, UNIT_GAP, Row, Unit, ring_around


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
        self.grid("w", minimum=kit.RESISTOR_MINIMUM)
        if params["w"] > kit.RESISTOR_MAXIMUM:
            raise self.error("w", f"is {params['w']}, above {kit.RESISTOR_MAXIMUM}")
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
            self.grid("unit_l", minimum=kit.RESISTOR_MINIMUM)
            if self.params["unit_l"] > kit.RESISTOR_MAXIMUM:
                raise self.error("unit_l", f"is {self.params['unit_l']}, above {kit.RESISTOR_MAXIMUM}")
            return self.params["unit_l"]
        width, resistance = self.params["w"], self.params["resistance"]
        length = kit.rppd_length(resistance, width)
        if not kit.RESISTOR_MINIMUM <= length <= kit.RESISTOR_MAXIMUM:
            raise self.error("resistance", f"of {resistance:g} ohm needs rppd units {length:.3f} um long at "
                                           f"{width} um wide, outside {kit.RESISTOR_MINIMUM} to "
                                           f"{kit.RESISTOR_MAXIMUM} um")
        return length

    @property
    def unit_value(self):
        """Typical resistance in ohms of one drawn unit."""
        return kit.rppd_value(self.params["w"], self.unit_length)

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
            layout.rectangle(cell, "Metal2", bus.box)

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
