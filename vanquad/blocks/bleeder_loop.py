"""Bleeder common-mode loop"""

import klayout.db as db

from vanquad import kit, layout, spice
from vanquad.blocks.base import Block, Instance, Role, guard
from vanquad.blocks.routing import END, INSET, TRACK, bridge, jumper, pin_box, spread, stub, track
from vanquad.primitives.diff_pair import DiffPair
from vanquad.primitives.guard_ring import WIDTH
from vanquad.primitives.resistor import Resistor

NMOS = {"model": "sg13_lv_nmos"}
PMOS = {"model": "sg13_lv_pmos"}

# Database units throughout
COLUMN_GAP = 2400   # between the columns, above the 1.8 um two n-wells on different nets need
ROW_GAP = 2000
PITCH = 800         # between tracks
PIN_REACH = 1500    # OUTP and OUTN stubs beyond the sense pairs' rings
PIN = 500
CLEAR = 2000        # from the end of the OUTN stub to the BIAS track
JUMPER_CLEAR = 1000
JUMPER_PITCH = 4000
PLATE_SPACE = 600   # Metal5 island to the bottom plate


class BleederLoop(Block):
    """The common-mode loop of one Gilbert cell.

    Two nmos sense pairs compare the mean of OUTP and OUTN with VREF into a pmos mirror
    load. Their output X drives the gates of the pmos steer, which sources current into
    BIAS against the nmos sink, a copy of the tail current from IB. The diode-connected
    pmos replica turns the difference into BIAS, the bleeders' gate voltage. The cap_cmim
    from Z to VSS and the rppd zero resistor from X to Z compensate the loop.

    The sense pairs stand in the middle row, the second mirrored about x = 0, so that the
    OUTP and OUTN routes are mirror images. The load and the replica stand above them, the
    steer above the replica, and the tail mirror and the sink below. The tracks between
    the columns carry Y, T and X in Metal4, and IB below the sense pairs, each reached by
    Metal3 stubs that run out of the children's bus ends. The capacitor stands right of
    the BIAS track with the resistor on it.
    """

    kind = "bleeder_loop"
    keys = {"cap_w": float, "cap_l": float}
    ports = ["OUTP", "OUTN", "VREF", "IB", "BIAS", "VDD", "VSS"]
    matched_nets = [("OUTP", "OUTN")]
    roles = {
        "sense": Role(DiffPair, NMOS),
        "load": Role(DiffPair, PMOS),
        "tail": Role(DiffPair, NMOS),
        "sink": Role(DiffPair, NMOS),
        "steer": Role(DiffPair, PMOS),
        "replica": Role(DiffPair, PMOS),
        "zero": Role(Resistor, {}),
    }
    instances = [
        Instance("SP", "sense", {"D1": "X", "G1": "OUTP", "G2": "VREF", "D2": "Y", "S": "T", "VSS": "VSS"}),
        Instance("SN", "sense", {"D1": "X", "G1": "OUTN", "G2": "VREF", "D2": "Y", "S": "T", "VSS": "VSS"}),
        Instance("LD", "load", {"D1": "Y", "G1": "Y", "G2": "Y", "D2": "X", "S": "VDD", "VDD": "VDD"}),
        Instance("TM", "tail", {"D1": "IB", "G1": "IB", "G2": "IB", "D2": "T", "S": "VSS", "VSS": "VSS"}),
        Instance("SK", "sink", {"D1": "BIAS", "D2": "BIAS", "G1": "IB", "G2": "IB", "S": "VSS", "VSS": "VSS"}),
        Instance("ST", "steer", {"D1": "BIAS", "D2": "BIAS", "G1": "X", "G2": "X", "S": "VDD", "VDD": "VDD"}),
        Instance("RP", "replica", {"D1": "BIAS", "D2": "BIAS", "G1": "BIAS", "G2": "BIAS", "S": "VDD", "VDD": "VDD"}),
        Instance("RZ", "zero", {"PLUS": "X", "MINUS": "Z", "VSS": "VSS"}),
    ]

    def check(self):
        for key in ("cap_w", "cap_l"):
            self.grid(key, minimum=kit.RULES["cmim_least_side"])
        area = round(self.params["cap_w"] * self.params["cap_l"], 6)
        least, most = kit.RULES["cmim_least_area"], kit.RULES["cmim_most_area"]
        if not least <= area <= most:
            raise self.error("cap_w", f"and cap_l give a MIM of {area} um2, outside the kit's {least} to {most} um2")

    def extras(self, circuit):
        size = {"w": spice.number(self.params["cap_w"]), "l": spice.number(self.params["cap_l"])}
        circuit.add(spice.Device("CC", "cap_cmim", ("Z", "VSS"), size))

    def place(self, cells):
        """Stand the rows on one another, column A left of the gap and column B right of it, and
        the capacitor and the resistor right of the BIAS track."""
        outline = {role: cell.bbox() for role, cell in cells.items()}
        half = COLUMN_GAP // 2

        def left_of(role, bottom):
            box = outline[role]
            return db.Trans(db.Vector(-half - box.right, bottom - box.bottom))

        def right_of(role, bottom):
            box = outline[role]
            return db.Trans(db.Vector(half - box.left, bottom - box.bottom))

        middle = max(outline["tail"].height(), outline["sink"].height()) + ROW_GAP
        top = middle + outline["sense"].height() + ROW_GAP
        sense = left_of("sense", middle)
        places = {
            "TM": left_of("tail", 0),
            "SK": right_of("sink", 0),
            "SP": sense,
            "SN": db.Trans(db.Trans.M90, db.Vector(-sense.disp.x, sense.disp.y)),
            "LD": left_of("load", top),
            "RP": right_of("replica", top),
            "ST": right_of("steer", top + outline["replica"].height() + ROW_GAP),
        }

        # Keep the BIAS track beyond the right column and clear of the OUTN stub's end
        roles = {instance.name: instance.role for instance in self.instances}
        right = max(outline[roles[name]].transformed(places[name]).right for name in ("SK", "SN", "RP", "ST"))
        reach = guard(self.children["sense"]).transformed(places["SN"]).right + PIN_REACH
        self.bias = max(right + PITCH, reach + END + CLEAR)

        # Stand the capacitor on the bottom row two tracks beyond BIAS, with the Metal5 island between
        target = cells["sense"].layout()
        size = {"w": f"{self.params['cap_w']:.3f}u", "l": f"{self.params['cap_l']:.3f}u"}
        self.master = kit.pcell(target, "cmim", size)
        plate = self.master.bbox_per_layer(kit.layer(target, "Metal5"))
        island = kit.um(kit.RULES["topvia1_size"] + 2 * kit.RULES["topvia1_metal5_enclosure"])
        self.shift = db.Vector(self.bias + 2 * PITCH + island // 2 + PLATE_SPACE - plate.left, -plate.bottom)
        plate = plate.moved(self.shift)

        # Stand the resistor on the capacitor. Raise it where its PLUS stub would come within a pitch of the
        # steer's G1 stub without being level with it, because the two stubs overlap where they meet the X jog.
        box = outline["zero"]
        lift = plate.top + ROW_GAP - box.bottom
        plus = bus_box(self.children["zero"], "PLUS").center().y + lift
        gate = bus_box(self.children["steer"], "G1").transformed(places["ST"]).center().y
        gap = plus - gate
        if -PITCH < gap < 0:
            lift -= gap
        elif 0 < gap < PITCH:
            lift += PITCH - gap
        places["RZ"] = db.Trans(db.Vector(plate.left - box.left, lift))
        return places

    def route(self, cell):
        placed = self.placed
        sense_p, sense_n, load, tail, sink, steer, replica = (
            placed[name] for name in ("SP", "SN", "LD", "TM", "SK", "ST", "RP"))
        ring = kit.um(WIDTH)

        # Join the sense pairs across the gap
        for port in ("D1", "D2", "S", "G2"):
            stub(cell, sense_p.bus(port), "right", 0)
            stub(cell, sense_n.bus(port), "left", 0)
        vref = sense_p.bus("G2").center().y
        width = min(TRACK, sense_p.bus("G2").height())
        layout.pin(cell, "Metal3", db.Box(-PIN // 2, vref - width // 2, PIN // 2, vref - width // 2 + width), "VREF")

        # Run Y, T and X up the gap, X past the load to the steer's gates
        for port in ("D1", "G1", "G2"):
            stub(cell, load.bus(port), "right", -PITCH)
        track(cell, -PITCH, [sense_p.bus("D2").center().y] + [load.bus(port).center().y for port in ("D1", "G1", "G2")])
        stub(cell, tail.bus("D2"), "right", 0)
        track(cell, 0, [sense_p.bus("S").center().y, tail.bus("D2").center().y])
        stub(cell, load.bus("D2"), "right", PITCH)
        for port in ("G1", "G2"):
            stub(cell, steer.bus(port), "left", PITCH)
        track(cell, PITCH, [load.bus("D2").center().y, sense_p.bus("D1").center().y]
              + [steer.bus(port).center().y for port in ("G1", "G2")])

        # Bring OUTP and OUTN out of the sense pairs as mirror images
        reach = sense_n.ring.right + PIN_REACH
        outp = stub(cell, sense_p.bus("G1"), "left", -reach)
        outn = stub(cell, sense_n.bus("G1"), "right", reach)
        layout.pin(cell, "Metal3", pin_box(outp, "left", PIN), "OUTP")
        layout.pin(cell, "Metal3", pin_box(outn, "right", PIN), "OUTN")

        # Tie the tail mirror's diode on a track of its own, a pitch clear of the OUTP pin, because the cells
        # above climb from that pin in Metal5 beside the IB riser
        feed = min(tail.outline.left, -reach) - PITCH
        heights = []
        for port in ("D1", "G1", "G2"):
            stub(cell, tail.bus(port), "left", feed)
            heights.append(tail.bus(port).center().y)
        layout.pin(cell, "Metal4", track(cell, feed, heights), "IB")

        # Carry IB on to the sink's gates
        self.sink_gates(cell, tail, sink)

        # Gather BIAS from the replica, the steer and the sink beyond the right column
        heights = []
        for child, ports in ((replica, ("D1", "D2", "G1", "G2")), (steer, ("D1", "D2")), (sink, ("D1", "D2"))):
            for port in ports:
                stub(cell, child.bus(port), "right", self.bias)
                heights.append(child.bus(port).center().y)
        layout.pin(cell, "Metal4", track(cell, self.bias, heights), "BIAS")

        # Tie the sources of the supply-side children to their rings
        for child in (tail, sink, load, replica, steer):
            tie = child.instance.nets["S"]
            ties = [box for metal, box in child.shapes(tie) if metal == "Metal2"]
            for source in [box for metal, box in child.shapes("S") if metal == "Metal2"]:
                nearest = min(ties, key=lambda box: abs(box.center().y - source.center().y))
                for x in spread(source, JUMPER_CLEAR, JUMPER_PITCH):
                    jumper(cell, x, source, nearest)

        # Join the rings of each supply in Metal1 and label them
        bridge(cell, sense_p.ring, sense_n.ring, ring)
        bridge(cell, sense_p.ring, tail.ring, ring)
        bridge(cell, sense_n.ring, sink.ring, ring)
        ground = bridge(cell, tail.ring, sink.ring, ring)
        supply = bridge(cell, load.ring, replica.ring, ring)
        bridge(cell, replica.ring, steer.ring, ring)
        for net, bar in (("VSS", ground), ("VDD", supply)):
            layout.pin(cell, "Metal1", db.Box(-PIN // 2, bar.bottom, PIN // 2, bar.top), net)

        self.compensation(cell, steer, sink, placed["RZ"], ring)

    def sink_gates(self, cell, tail, sink):
        """Join the sink's gates to the tail mirror's diode on a Metal4 jog at x = PITCH, below the
        X track.

        The jog takes the first of the tail mirror's IB buses whose stub is level with or a pitch
        from each sink gate stub, because the stubs overlap where they meet the jog.
        """
        gates = [sink.bus(port).center().y for port in ("G1", "G2")]
        chosen = None
        for port in ("G1", "G2", "D1"):
            height = tail.bus(port).center().y
            if all(height == gate or abs(height - gate) >= PITCH for gate in gates):
                chosen = port
                break
        if chosen is None:
            raise ValueError(f"no IB bus of {tail.primitive.name} clears the gate stubs of {sink.primitive.name}")
        stub(cell, tail.bus(chosen), "right", PITCH)
        for port in ("G1", "G2"):
            stub(cell, sink.bus(port), "left", PITCH)
        track(cell, PITCH, [tail.bus(chosen).center().y] + gates)

    def compensation(self, cell, steer, sink, zero, ring):
        """Insert the cap_cmim, its top plate on Z and its bottom plate on VSS, and wire the resistor
        from X to Z.

        X reaches PLUS on a Metal4 jog one pitch beyond BIAS from the steer's G1 bus. Z runs from
        MINUS down a Metal4 column a second pitch out to a TopMetal1 tab, which reaches the top
        plate from an island of Metal5 outside the bottom plate. The bottom plate takes VSS from
        the sink's ring in Metal1 and passes it up to the resistor's ring in Metal5.
        """
        target = cell.layout()
        instance = cell.insert(db.CellInstArray(self.master.cell_index(), db.Trans(self.shift)))
        instance.set_property(kit.DEVICE_PROPERTY, "CC")
        plate = self.master.bbox_per_layer(kit.layer(target, "Metal5")).moved(self.shift)
        top_plate = self.master.bbox_per_layer(kit.layer(target, "TopMetal1")).moved(self.shift)
        jog, column = self.bias + PITCH, self.bias + 2 * PITCH

        # Feed PLUS from the steer's gate bus, through a Metal4 jog unless the two stubs meet level
        plus, minus = (bus_box(zero.primitive, net).transformed(zero.trans) for net in ("PLUS", "MINUS"))
        gate = steer.bus("G1")
        stub(cell, gate, "right", jog)
        stub(cell, plus, "left", jog)
        if plus.center().y != gate.center().y:
            track(cell, jog, [gate.center().y, plus.center().y])

        # Bring Z from MINUS down to the top plate
        stub(cell, minus, "left", column)
        height = minus.center().y
        tab = kit.um(kit.RULES["topmetal1_width"])
        lowest, highest = top_plate.bottom + tab // 2, top_plate.top - tab // 2
        landing = top_plate.center().y // 5 * 5 if highest < lowest else min(max(height, lowest), highest)
        if landing == height:
            layout.via_stack(cell, column, height, "Metal3", "TopMetal1")
        else:
            layout.via_stack(cell, column, height, "Metal3", "Metal4")
            layout.box(cell, "Metal4", column - TRACK // 2, min(height, landing) - END,
                       column - TRACK // 2 + TRACK, max(height, landing) + END)
            layout.via_stack(cell, column, landing, "Metal4", "TopMetal1")
        reach = kit.um(kit.RULES["topvia1_size"] / 2 + kit.RULES["topvia1_topmetal1_enclosure"])
        layout.box(cell, "TopMetal1", column - reach, landing - tab // 2, top_plate.right, landing + tab // 2)

        # Feed VSS from the sink's ring to the bottom plate
        height = sink.ring.bottom + ring // 2
        x = plate.left + PLATE_SPACE // 2
        layout.box(cell, "Metal1", sink.ring.right - ring, height - ring // 2, x + INSET, height + ring // 2)
        layout.via_stack(cell, x, height, "Metal1", "Metal5")

        # Hold the resistor's ring on the bottom plate with a Metal5 strip from its VSS strap
        strap = zero.primitive.strap.transformed(zero.trans)
        x = (max(strap.left, plate.left) + min(strap.right, plate.right)) // 10 * 5
        y = strap.center().y
        layout.via_stack(cell, x, y, "Metal2", "Metal5")
        layout.box(cell, "Metal5", x - TRACK // 2, plate.top - TRACK, x - TRACK // 2 + TRACK, y + END)


def bus_box(primitive, net):
    """The first whole Metal2 bus of a net in a drawn matched row or resistor, in its own frame."""
    buses = getattr(primitive, "buses", None) or primitive.drawn.buses
    return next(bus.box for bus in buses if bus.net == net)
