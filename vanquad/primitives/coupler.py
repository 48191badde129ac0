"""Differential AC coupler"""

import klayout.db as db

from vanquad import kit, layout, spice
from vanquad.primitives.base import Primitive
from vanquad.primitives.passive import (BUS, BUS_OVERHANG, CAP_SIDE_MINIMUM, LANDING, LANDING_CLEAR, PLATE_SPACE,
                                        STRAP_END, STRIP, TAB, TOP_VIA_PITCH, UNIT_GAP, Row, Unit, cap_size,
                                        ring_around)

# Database units throughout
BUS_SPLIT = 600         # between the ends of a P bus and its N image at x = 0
MIM_SPARE = 600         # from the top plate strap to the MIM corners beside it, MIM.e
TAB_REACH = 1500        # IN tab beyond the bottom plate
TAB_OVERLAP = 300       # IN tab over the bottom plate's margin

SIDES = ("P", "N")


class Coupler(Primitive):
    """A matched differential AC coupler: a cap_cmim from each input to its output, and an rppd
    resistor from each output to CM.

    The cell is drawn as its P half on the left and the mirror image of that half on the right,
    so that INP and INN, and OUTP and OUTN, see the same wiring. Each resistor is a chain of
    equal units in series from its output at the outer end of the row to CM in its middle, with
    dummy units on VSS at both row ends.

    The kit's cmim PCell (cmim_code.py) draws the top plate in TopMetal1 with the pin PLUS and
    the bottom plate in Metal5 with the pin MINUS. Metal5 lies nearer the substrate and reaches
    0.6 um (Mim_c) past the MIM on every side, so the bottom plate carries the larger capacitance
    to substrate. It is put on the input, and the top plate on the output, which is the gate node
    that the signal must reach. The top plate comes first in the netlist, as in the model's
    PLUS MINUS and in the LVS convention of signoff and of Magic's extraction rules.
    """

    kind = "coupler"
    keys = {"w": float, "units": int}
    optional = {"dummies": 1, "resistance": 0.0, "unit_l": 0.0, "capacitance": 0.0, "cap_w": 0.0, "cap_l": 0.0}
    ports = ["INP", "INN", "OUTP", "OUTN", "CM", "VSS"]
    tie = "VSS"
    matched_nets = [("INP", "INN"), ("OUTP", "OUTN")]

    def __init__(self, name, params, source="design"):
        self.name, self.source = name, source
        if "model" in params:
            raise self.error("model", "is not a parameter of coupler, which holds no MOS device")
        self.given = set(params)
        super().__init__(name, params, source)

    def check(self):
        params = self.params
        self.grid("w", minimum=kit.RESISTOR_MINIMUM)
        if params["w"] > kit.RESISTOR_MAXIMUM:
            raise self.error("w", f"is {params['w']}, above {kit.RESISTOR_MAXIMUM}")
        if params["units"] < 1:
            raise self.error("units", f"is {params['units']}, but must be at least 1")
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
            if self.params["unit_l"] > kit.RESISTOR_MAXIMUM:
                raise self.error("unit_l", f"is {self.params['unit_l']}, above {kit.RESISTOR_MAXIMUM}")
            self.unit_length = self.params["unit_l"]
            return
        width, units = self.params["w"], self.params["units"]
        resistance = self.params["resistance"]
        length = kit.rppd_length(resistance / units, width)
        if not kit.RESISTOR_MINIMUM <= length <= kit.RESISTOR_MAXIMUM:
            raise self.error("resistance", f"of {resistance:g} ohm in {units} units needs rppd units "
                                           f"{length:.3f} um long at {width} um wide, "
                                           f"outside {kit.RESISTOR_MINIMUM} to {kit.RESISTOR_MAXIMUM} um")
        self.unit_length = length

    def check_capacitor(self):
        self.cap_size = cap_size(self, CAP_SIDE_MINIMUM, kit.CAP_MAXIMUM)

    @property
    def unit_value(self):
        """Typical resistance in ohms of one drawn unit."""
        return kit.rppd_value(self.params["w"], self.unit_length)

    @property
    def resistor_value(self):
        """Typical resistance in ohms from one output to CM."""
        return self.params["units"] * self.unit_value

    @property
    def capacitor_value(self):
        """Typical capacitance in fF of one drawn cap_cmim."""
        return kit.cap_value(*self.cap_size)

    def groups(self):
        """No group, because the matched-device rule measures MOS devices only."""
        return []

    # Nets

    def node(self, side, step):
        """Net of one side after chain step, 0 being the output and the last step CM."""
        if step == 0:
            return "OUT" + side
        if step == self.params["units"]:
            return "CM"
        return f"MID{side}{step}"

    def chain(self, side):
        """Units of one side in chain order from its output. Odd steps run up and even steps down."""
        units = []
        for step in range(1, self.params["units"] + 1):
            before, after = self.node(side, step - 1), self.node(side, step)
            bottom, top = (before, after) if step % 2 else (after, before)
            units.append(Unit(f"R{side}_{step}", bottom, top))
        return units

    def half(self):
        """Units of the P half in row order from the left: the dummies, then the chain from OUTP."""
        return [Unit(f"RD{index}", self.tie, self.tie, dummy=True) for index in range(self.params["dummies"])] + \
            self.chain("P")

    def image(self, name):
        """Name of the unit that mirrors a unit of the P half."""
        if name.startswith("RD"):
            return f"RD{2 * self.params['dummies'] - 1 - int(name[2:])}"
        return name.replace("P", "N")

    # Layout

    def draw(self, target):
        cell = target.create_cell(self.name)
        sketch = target.create_cell(self.name + "_half")
        mirror = db.Trans(db.Trans.M90, 0, 0)
        row = Row(target, self.params["w"], self.unit_length)

        # Place the P half from the centre outward, and its image
        self.row = self.half()
        for index, unit in enumerate(reversed(self.row)):
            x = -UNIT_GAP // 2 - index * row.pitch - kit.um(row.width)
            row.place(cell, unit, x)
            row.place(cell, Unit(self.image(unit.name), "", ""), x, mirror=True)
            unit.body = db.Box(x, 0, x + kit.um(row.width), kit.um(row.length))

        # Stack the P buses, which stop short of x = 0, and CM, which meets its image there
        left = self.row[0].body.left + row.extent.left - BUS_OVERHANG
        tracks = {"top": [], "bottom": []}
        for step in range(self.params["units"] + 1):
            net = self.node("P", step)
            right = 0 if net == "CM" else -BUS_SPLIT // 2
            tracks["bottom" if step % 2 == 0 else "top"].append([(net, left, right)])
        self.buses = row.buses(tracks["top"], tracks["bottom"])
        row.strips(sketch, self.row, self.buses)

        self.capacitor(cell, sketch, left, mirror)
        for bus in self.buses:
            layout.rectangle(sketch, "Metal2", bus.box)

        # Ring the whole cell and tie the dummies to it, then draw the N half as the image of the P half
        content = sketch.bbox() + cell.bbox()
        content += content.transformed(mirror)
        self.ring, self.strap = ring_around(cell, content)
        row.ties(sketch, self.row, self.ring)
        for index in target.layer_indexes():
            for trans in (db.Trans(), mirror):
                cell.shapes(index).insert(sketch.shapes(index), trans)
        target.delete_cell(sketch.cell_index())

        self.label(cell, mirror)
        return cell

    def capacitor(self, cell, sketch, left, mirror):
        """Stand the P capacitor left of the row and its image on the right. The top plate is
        strapped in TopMetal1 to a landing on OUTP, which is carried out to it, and the bottom
        plate reaches out to the INP pin with a Metal5 tab."""
        target = cell.layout()
        width, length = self.cap_size
        master = kit.pcell(target, "cmim", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"})
        plate = master.bbox_per_layer(kit.layer(target, "Metal5"))
        mim = master.bbox_per_layer(kit.layer(target, "MIM"))
        top_plate = master.bbox_per_layer(kit.layer(target, "TopMetal1"))

        # Centre the MIM on the row and its buses, as far as the strap to OUTP allows
        output = next(bus for bus in self.buses if bus.net == "OUTP")
        y = output.box.center().y
        low = min(bus.box.bottom for bus in self.buses)
        high = max(bus.box.top for bus in self.buses)
        reach = max(0, mim.height() // 2 - LANDING[1] // 2 - MIM_SPARE)
        middle = min(max((low + high) // 2, y - reach), y + reach)
        x = left - LANDING_CLEAR - LANDING[0] // 2
        shift = db.Vector(x - LANDING[0] // 2 - PLATE_SPACE - plate.right,
                          (middle - mim.center().y) // 5 * 5)
        for name, trans in (("CP", db.Trans(shift)), ("CN", mirror * db.Trans(shift))):
            instance = cell.insert(db.CellInstArray(master.cell_index(), trans))
            instance.set_property(kit.DEVICE_PROPERTY, name)
        plate, mim, top = (box.moved(shift) for box in (plate, mim, top_plate))
        self.plate = plate
        half = LANDING[1] // 2
        if y - half - MIM_SPARE < mim.bottom or y + half + MIM_SPARE > mim.top:
            raise ValueError(f"{self.name}: the OUTP strap at y = {y} does not fit across the MIM {mim}")

        # Carry OUTP out to the landing, strap the top plate to it and climb down to the bus
        output.box = db.Box(x - LANDING[0] // 2, output.box.bottom, output.box.right, output.box.top)
        layout.rectangle(sketch, "TopMetal1", db.Box(top.right - STRIP, y - half, x + STRAP_END, y + half))
        pad = db.Box(x - LANDING[0] // 2, y - half, x + LANDING[0] // 2, y + half)
        cut = layout.CUT_ARRAYS["TopVia1"][0] // 2
        for offset in (-TOP_VIA_PITCH // 2, TOP_VIA_PITCH // 2):
            layout.rectangle(sketch, "TopVia1", db.Box(x - cut, y + offset - cut, x + cut, y + offset + cut))
        for metal in ("Metal5", "Metal4", "Metal3"):
            layout.rectangle(sketch, metal, pad)
        for via in ("Via4", "Via3"):
            layout.cut_array(sketch, via, pad)
        layout.cut_array(sketch, "Via2", pad & output.box)

        # Reach out from the bottom plate to the INP pin
        centre = (mim.bottom + mim.top) // 10 * 5
        self.tab = db.Box(plate.left - TAB_REACH, centre - TAB // 2, plate.left + TAB_OVERLAP, centre + TAB // 2)
        layout.rectangle(sketch, "Metal5", self.tab)

    def label(self, cell, mirror):
        """Label INP on its tab and OUTP at the inner end of its bus with their images, and CM and
        VSS at x = 0."""
        pin = db.Box(self.tab.left, self.tab.bottom, self.plate.left, self.tab.top)
        output = next(bus for bus in self.buses if bus.net == "OUTP").box
        spot = db.Box(output.right - BUS, output.bottom, output.right, output.top)
        for metal, box, net in (("Metal5", pin, "IN"), ("Metal2", spot, "OUT")):
            layout.pin(cell, metal, box, net + "P")
            layout.pin(cell, metal, box.transformed(mirror), net + "N")
        common = next(bus for bus in self.buses if bus.net == "CM").box
        for box, net in ((common, "CM"), (self.strap, self.tie)):
            layout.pin(cell, "Metal2", db.Box(-BUS // 2, box.bottom, BUS // 2, box.top), net)

    def subcircuit(self):
        circuit = spice.Subcircuit(self.name, self.ports)
        values = {"w": spice.number(self.params["w"]), "l": spice.number(self.unit_length), "b": "0"}
        dummies = self.params["dummies"]
        for index in range(2 * dummies):
            circuit.add(spice.Device(f"RD{index}", "rppd", (self.tie,) * 3, dict(values)))
        for side in SIDES:
            for unit in self.chain(side):
                circuit.add(spice.Device(unit.name, "rppd", (unit.bottom, unit.top, self.tie), dict(values)))

        # Top plate first, on the output
        cap_w, cap_l = (spice.number(value) for value in self.cap_size)
        for side in SIDES:
            circuit.add(spice.Device("C" + side, "cap_cmim", ("OUT" + side, "IN" + side), {"w": cap_w, "l": cap_l}))
        return circuit
