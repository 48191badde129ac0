"""IF load"""

import klayout.db as db

from vanquad import kit, layout, spice
from vanquad.primitives.base import Primitive
from vanquad.primitives.guard_ring import CLEARANCE, Ring
from vanquad.primitives.passive import (BUS, BUS_CLEAR, BUS_OVERHANG, BUS_PITCH, LANDING, LANDING_CLEAR, PLATE_SPACE,
                                        STRAP_END, STRIP, TAB, TOP_VIA_PITCH, UNIT_GAP, Bus, Unit, cap_size)

# Each top plate strap is 2.1 um tall and sits one bus pitch off the plate's centre, which needs
# a cap_cmim side of 6 um.
CAP_MINIMUM = 6.0

SIDES = {"A": "P", "B": "N"}


class IfLoad(Primitive):
    """Two matched rppd loads from VDD to OUTP and OUTN, and a cap_cmim from each output to VSS.

    Each load is a chain of equal units in series, interdigitated with the other side in
    blocks of ABBA and BAAB, with dummy units at both ends of the row whose ends and bulk are
    all on VSS. The two capacitors stand mirrored on either side of the row.
    """

    kind = "if_load"
    keys = {"w": float, "units": int}
    optional = {"dummies": 1, "resistance": 0.0, "unit_l": 0.0, "capacitance": 0.0, "cap_w": 0.0, "cap_l": 0.0}
    ports = ["OUTP", "OUTN", "VDD", "VSS"]
    tie = "VSS"
    matched_nets = [("OUTP", "OUTN")]

    def __init__(self, name, params, source="design"):
        self.name, self.source = name, source
        if "model" in params:
            raise self.error("model", "is not a parameter of if_load, which holds no MOS device")
        self.given = set(params)
        super().__init__(name, params, source)

    def check(self):
        params = self.params
        self.grid("w", minimum=kit.RESISTOR_MINIMUM)
        if params["units"] < 2 or params["units"] % 2:
            raise self.error("units", f"is {params['units']}, but must be an even count of at least 2, "
                                      "so that both sides share one centroid")
        if params["dummies"] < 1:
            raise self.error("dummies", f"is {params['dummies']}, but must be at least 1")
        self.check_resistor()
        self.check_capacitor()

    def check_resistor(self):
        chosen = [key for key in ("unit_l", "resistance") if key in self.given]
        if len(chosen) != 1:
            raise self.error("unit_l", "or resistance must be given, and not both")
        if chosen == ["unit_l"]:
            self.grid("unit_l", minimum=kit.RESISTOR_MINIMUM)
            self.unit_length = self.params["unit_l"]
            return
        width, units = self.params["w"], self.params["units"]
        resistance = self.params["resistance"]
        length = kit.rppd_length(resistance / units, width)
        if length < kit.RESISTOR_MINIMUM:
            raise self.error("resistance", f"of {resistance:g} ohm in {units} units needs rppd units "
                                           f"{length:.3f} um long at {width} um wide, below {kit.RESISTOR_MINIMUM} um")
        self.unit_length = length

    def check_capacitor(self):
        self.cap_size = cap_size(self, CAP_MINIMUM, kit.CAP_MAXIMUM)

    @property
    def unit_value(self):
        """Typical resistance in ohms of one drawn unit."""
        return kit.rppd_value(self.params["w"], self.unit_length)

    @property
    def resistor_value(self):
        """Typical resistance in ohms of one side."""
        return self.params["units"] * self.unit_value

    @property
    def capacitor_value(self):
        """Typical capacitance in fF of one drawn cap_cmim."""
        return kit.cap_value(*self.cap_size)

    def pattern(self):
        """Sides in row order, in blocks of ABBA and BAAB, dummies left out."""
        blocks = [["A", "B", "B", "A"], ["B", "A", "A", "B"]]
        return [side for index in range(self.params["units"] // 2) for side in blocks[index % 2]]

    def units(self):
        """Every unit in row order, each side chained in series from VDD at the bottom to its output.

        Odd units of a chain run up and even units run down, so that the chain enters and leaves
        on the bottom and its middle nodes alternate between the top and the bottom.
        """
        dummies = self.params["dummies"]
        count = self.params["units"]
        row = [Unit(f"RD{index}", self.tie, self.tie, dummy=True) for index in range(dummies)]
        counts = {}
        for side in self.pattern():
            letter = SIDES[side]
            step = counts[side] = counts.get(side, 0) + 1
            before = "VDD" if step == 1 else f"MID{letter}{step - 1}"
            after = f"OUT{letter}" if step == count else f"MID{letter}{step}"
            bottom, top = (before, after) if step % 2 else (after, before)
            row.append(Unit(f"R{letter}_{step}", bottom, top))
        row += [Unit(f"RD{index + dummies}", self.tie, self.tie, dummy=True) for index in range(dummies)]
        return row

    def nets(self):
        """Bus nets of the top and bottom sides, in order away from the row.

        Each output bus runs between two VDD buses, so that OUTP and OUTN see alike.
        """
        count = self.params["units"]
        top, bottom = [], []
        for step in range(1, count):
            for letter in SIDES.values():
                (top if step % 2 else bottom).append(f"MID{letter}{step}")
        return top, bottom + ["VDD", "OUTP", "VDD", "OUTN", "VDD"]

    def groups(self):
        """No group, because the matched-device rule measures MOS devices only."""
        return []

    def draw(self, target):
        cell = target.create_cell(self.name)
        width, length = self.params["w"], self.unit_length
        master = kit.pcell(target, "rppd", {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": 0})
        pads = sorted((shape.bbox() for shape in master.each_shape(kit.layer(target, "Metal1"))),
                      key=lambda box: box.bottom)
        extent = master.bbox()
        implant = master.bbox_per_layer(kit.layer(target, "pSD"))

        # Place the units left to right, centred on x = 0
        self.row = self.units()
        pitch = kit.um(width) + UNIT_GAP
        span = len(self.row) * pitch - UNIT_GAP
        start = -(span // 10) * 5
        for index, unit in enumerate(self.row):
            x = start + index * pitch
            instance = cell.insert(db.CellInstArray(master.cell_index(), db.Trans(x, 0)))
            instance.set_property(kit.DEVICE_PROPERTY, unit.name)
            unit.body = db.Box(x, 0, x + kit.um(width), kit.um(length))
        row_left = start + extent.left
        row_right = start + (len(self.row) - 1) * pitch + extent.right

        # Stack the buses above and below the row
        top_nets, bottom_nets = self.nets()
        left, right = row_left - BUS_OVERHANG, row_right + BUS_OVERHANG
        first_top = implant.top + BUS_CLEAR
        first_bottom = implant.bottom - BUS_CLEAR
        self.buses = [Bus("top", net, db.Box(left, first_top + index * BUS_PITCH,
                                             right, first_top + index * BUS_PITCH + BUS))
                      for index, net in enumerate(top_nets)]
        self.buses += [Bus("bottom", net, db.Box(left, first_bottom - index * BUS_PITCH - BUS,
                                                 right, first_bottom - index * BUS_PITCH))
                       for index, net in enumerate(bottom_nets)]

        self.strips(cell, pads)
        self.capacitors(cell, left, right)

        for bus in self.buses:
            layout.rectangle(cell, "Metal2", bus.box)

        # Draw the ring around everything, and tie the dummies and the bottom plates down to it
        content = cell.bbox()
        margin = kit.um(CLEARANCE)
        self.ring = Ring("ptap", content.enlarged(margin, margin))
        self.ring.draw(cell)
        self.ties(cell, pads)
        self.label(cell)
        return cell

    def strips(self, cell, pads):
        """Run a Metal1 strip from every pad of a side's unit across all the buses of its side,
        and land it on its own bus."""
        for unit in self.row:
            if unit.dummy:
                continue
            for side, pad, net in (("bottom", pads[0], unit.bottom), ("top", pads[1], unit.top)):
                pad = pad.moved(unit.body.left, 0)
                buses = [bus for bus in self.buses if bus.side == side]
                half = min(STRIP, pad.width()) // 20 * 10
                middle = unit.body.center().x
                if side == "bottom":
                    strip = db.Box(middle - half, min(bus.box.bottom for bus in buses), middle + half, pad.center().y)
                else:
                    strip = db.Box(middle - half, pad.center().y, middle + half, max(bus.box.top for bus in buses))
                layout.rectangle(cell, "Metal1", strip)
                for bus in buses:
                    if bus.net == net:
                        layout.cut_array(cell, "Via1", strip & bus.box)

    def capacitors(self, cell, left, right):
        """Stand the two capacitors mirrored beside the row, each top plate strapped in TopMetal1
        to a landing on its output bus, which is carried out to it."""
        target = cell.layout()
        width, length = self.cap_size
        master = kit.pcell(target, "cmim", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"})
        plate = master.bbox_per_layer(kit.layer(target, "Metal5"))
        top_plate = master.bbox_per_layer(kit.layer(target, "TopMetal1"))

        outputs = {bus.net: bus for bus in self.buses if bus.net in ("OUTP", "OUTN")}
        middle = (outputs["OUTP"].box.center().y + outputs["OUTN"].box.center().y) // 2
        landing = left - LANDING_CLEAR - LANDING[0] // 2
        shift = db.Vector(landing - LANDING[0] // 2 - PLATE_SPACE - plate.right,
                          (middle - (top_plate.bottom + top_plate.top) // 2) // 5 * 5)
        placements = {
            "OUTP": (db.Trans(shift), landing, left),
            "OUTN": (db.Trans(db.Trans.M90, db.Vector(-shift.x, shift.y)), -landing, right),
        }
        self.plates = []
        for net, (place, x, end) in placements.items():
            instance = cell.insert(db.CellInstArray(master.cell_index(), place))
            instance.set_property(kit.DEVICE_PROPERTY, "C" + net[-1])
            self.plates.append(plate.transformed(place))
            top = top_plate.transformed(place)

            # Carry the output bus out to the landing
            bus = outputs[net]
            y = bus.box.center().y
            reach = (x - LANDING[0] // 2, end) if net == "OUTP" else (end, x + LANDING[0] // 2)
            bus.box = db.Box(min(bus.box.left, reach[0]), bus.box.bottom, max(bus.box.right, reach[1]), bus.box.top)

            # Strap the top plate to the landing and climb down to the bus
            half = LANDING[1] // 2
            if net == "OUTP":
                strap = db.Box(top.right - STRIP, y - half, x + STRAP_END, y + half)
            else:
                strap = db.Box(x - STRAP_END, y - half, top.left + STRIP, y + half)
            layout.rectangle(cell, "TopMetal1", strap)
            pad = db.Box(x - LANDING[0] // 2, y - half, x + LANDING[0] // 2, y + half)
            cut = layout.CUT_ARRAYS["TopVia1"][0] // 2
            for offset in (-TOP_VIA_PITCH // 2, TOP_VIA_PITCH // 2):
                layout.rectangle(cell, "TopVia1", db.Box(x - cut, y + offset - cut, x + cut, y + offset + cut))
            for metal in ("Metal5", "Metal4", "Metal3"):
                layout.rectangle(cell, metal, pad)
            for via in ("Via4", "Via3"):
                layout.cut_array(cell, via, pad)
            layout.cut_array(cell, "Via2", pad & bus.box)

    def ties(self, cell, pads):
        """Tie the dummies and the bottom plates to the ring, and cover its bottom side with the VSS strap."""
        inner, outer = self.ring.inner, self.ring.outer
        for unit in self.row:
            if not unit.dummy:
                continue
            middle = unit.body.center().x
            half = min(STRIP, pads[0].width()) // 20 * 10
            reach = self.ring.width // 2
            layout.rectangle(cell, "Metal1", db.Box(middle - half, pads[1].center().y, middle + half,
                                                    inner.top + reach))
            layout.rectangle(cell, "Metal1", db.Box(middle - half, inner.bottom - reach, middle + half,
                                                    pads[0].center().y))

        bottom = self.ring.sides()["bottom"]
        self.strap = db.Box(outer.left, bottom.bottom, outer.right, bottom.top)
        layout.rectangle(cell, "Metal2", self.strap)
        layout.cut_array(cell, "Via1", self.strap)
        for plate in self.plates:
            middle = (plate.left + plate.right) // 20 * 10
            tab = db.Box(middle - TAB // 2, bottom.bottom, middle + TAB // 2, plate.bottom + TAB // 2)
            layout.rectangle(cell, "Metal5", tab)
            foot = tab & self.strap
            for metal in ("Metal4", "Metal3"):
                layout.rectangle(cell, metal, foot)
            for via in ("Via4", "Via3", "Via2"):
                layout.cut_array(cell, via, foot)

    def label(self, cell):
        """Label OUTP, OUTN and the middle VDD bus at x = 0, and VSS in the middle of its strap."""
        vdd = [bus for bus in self.buses if bus.net == "VDD"]
        places = [(bus.net, bus.box) for bus in self.buses if bus.net in ("OUTP", "OUTN")]
        places += [("VDD", vdd[len(vdd) // 2].box), (self.tie, self.strap)]
        for net, box in places:
            layout.pin(cell, "Metal2", db.Box(-BUS // 2, box.bottom, BUS // 2, box.top), net)

    def subcircuit(self):
        circuit = spice.Subcircuit(self.name, self.ports)
        width = spice.number(self.params["w"])
        length = spice.number(self.unit_length)
        for unit in self.units():
            circuit.add(spice.Device(unit.name, "rppd", (unit.bottom, unit.top, self.tie),
                                     {"w": width, "l": length, "b": "0"}))
        cap_w, cap_l = (spice.number(value) for value in self.cap_size)
        for net in ("OUTP", "OUTN"):
            circuit.add(spice.Device("C" + net[-1], "cap_cmim", (net, self.tie), {"w": cap_w, "l": cap_l}))
        return circuit
