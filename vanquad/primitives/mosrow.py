"""Row of MOS instances with bus routing"""

from dataclasses import dataclass, field
import itertools

import klayout.db as db

from vanquad import kit, layout
from vanquad.primitives.guard_ring import enclose

# Database units throughout
GAP = 500            # Activ to Activ between instances
STRIP = 260          # widened source and drain strips
BUS = 500            # bus height
BUS_PITCH = 800
BOTTOM_START = -400  # top edge of the first source and drain bus
BAR_BOTTOM = 100     # gate bar above the Activ top, overlapping the PCell's end caps
BAR_HEIGHT = 410
STRAP_BOTTOM = 230   # gate strap above the Activ top
STRAP_HEIGHT = 260
TOP_START = 900      # bottom edge of the first gate bus, above the Activ top
BUS_OVERHANG = 200
OVER_BUS = 290       # source and drain buses over the Activ: Via1 with its end-cap enclosure
OVER_SPACE = (210, 500)
PAD = (260, 290)     # Metal1 landing pad of a Via1 on a 0.16 um PCell strip


@dataclass
class Slot:
    """One PCell instance: a named device, or a dummy with every terminal on the tie net.

    A device may have its own gate count; otherwise it takes the row's.
    """

    name: str
    drain: str
    gate: str
    source: str
    dummy: bool = False
    fingers: int | None = None


@dataclass
class Placed:
    slot: Slot
    activ: db.Box
    strips: list
    fingers: list
    stub: int = 0


@dataclass
class Bus:
    side: str
    net: str
    box: db.Box


@dataclass
class MosRow:
    """Instances in one row, gate buses above and source and drain buses below, all in Metal2.

    Every strip and stub runs across all the buses of its side, so each one has the same
    length and the same crossings whichever bus it lands on. A net may have more than one
    bus, so that the bus order can be made mirror-symmetric.
    """

    model: str
    finger_width: float
    length: float
    fingers: int
    dummy_fingers: int
    slots: list
    top_nets: list
    bottom_nets: list
    tie: str = "VSS"
    tap: str = "ptap"
    over_nets: list = None
    over_shift: int = 0
    origin: tuple = (0, 0)
    placed: list = field(default_factory=list)

    @property
    def pcell_name(self):
        return "nmos" if self.model == "sg13_lv_nmos" else "pmos"

    def master(self, target, count):
        width = kit.snap(self.finger_width * count) * kit.DBU
        params = {"w": f"{width:.3f}u", "l": f"{self.length:.3f}u", "ng": count}
        return kit.pcell(target, self.pcell_name, params)

    def count(self, slot):
        """Gates of one slot."""
        if slot.dummy:
            return self.dummy_fingers
        return self.fingers if slot.fingers is None else slot.fingers

    def device_width(self, slot):
        return round(self.finger_width * self.count(slot), 4)

    def draw(self, cell, enclosed=True):
        target = cell.layout()
        masters = {count: self.master(target, count) for count in dict.fromkeys(map(self.count, self.slots))}
        shapes = {count: geometry(master) for count, master in masters.items()}

        # Place instances left to right
        x, y = self.origin
        for slot in self.slots:
            count = self.count(slot)
            activ, strips, fingers = shapes[count]
            instance = cell.insert(db.CellInstArray(masters[count].cell_index(), db.Trans(x - activ.left, y)))
            instance.set_property(kit.DEVICE_PROPERTY, slot.name)
            moved = activ.moved(x - activ.left, y)
            self.placed.append(Placed(
                slot, moved,
                [centre + x - activ.left for centre in strips],
                [(left + x - activ.left, right + x - activ.left, end + y) for left, right, end in fingers],
            ))
            x = moved.right + GAP

        top = self.placed[0].activ.top
        left = self.placed[0].activ.left - BUS_OVERHANG
        right = self.placed[-1].activ.right + BUS_OVERHANG
        self.buses = [Bus("top", net, db.Box(left, bottom, right, bottom + BUS))
                      for net, bottom in zip(self.top_nets, itertools.count(top + TOP_START, BUS_PITCH))]
        self.buses += self.over_buses(left, right) or [
            Bus("bottom", net, db.Box(left, top_edge - BUS, right, top_edge))
            for net, top_edge in zip(self.bottom_nets, itertools.count(BOTTOM_START + y, -BUS_PITCH))]
        self.gates(cell, top)
        self.diffusions(cell)
        if self.tap == "ntap":
            self.implant(cell)
        if not enclosed:
            return None
        return self.route(cell)

    def over_buses(self, left, right):
        """Source and drain buses in Metal2 across the Activ, where the fingers are wide enough.

        Each strip then lands on its bus through a pad on the PCell's own strip, with no
        Metal1 run below the row, which keeps the wiring off the drains and sources.
        """
        if not self.over_nets:
            return []
        activ = self.placed[0].activ
        count = len(self.over_nets)
        space = (activ.height() - count * OVER_BUS) // max(count - 1, 1) // 10 * 10
        if count < 2 or space < OVER_SPACE[0]:
            return []
        space = min(space, OVER_SPACE[1])
        pitch = OVER_BUS + space
        bottom = activ.center().y - (count * OVER_BUS + (count - 1) * space) // 2
        bottom -= bottom % kit.um(kit.GRID)
        bottom += self.over_shift
        buses = [Bus("over", net, db.Box(left, bottom + index * pitch, right, bottom + index * pitch + OVER_BUS))
                 for index, net in enumerate(reversed(self.over_nets))]

        # Mirror the first gate-side shield below the row, so the top and bottom buses see alike
        shield = activ.bottom - TOP_START
        return buses + [Bus("bottom", self.tie, db.Box(left, shield - BUS, right, shield))]

    @property
    def over(self):
        return any(bus.side == "over" for bus in self.buses)

    def side(self, name):
        return [bus for bus in self.buses if bus.side == name]

    def land(self, cell, x, side, net):
        """Drop a via at x onto every bus of the net on one side."""
        buses = [bus for bus in self.side(side) if bus.net == net]
        if not buses:
            raise ValueError(f"no {side} bus carries {net}")
        for bus in buses:
            layout.via(cell, "Via1", x, bus.box.center().y)
            if side == "over":
                layout.centred(cell, "Metal1", x, bus.box.center().y, *PAD)

    def gates(self, cell, top):
        highest = max(bus.box.top for bus in self.side("top"))
        for item in self.placed:
            left = item.fingers[0][0]
            right = item.fingers[-1][1]
            middle = (left + right) // 2 // 5 * 5
            half = max((right - left) // 2, 150)
            bar = db.Box(middle - half, top + BAR_BOTTOM, middle + half, top + BAR_BOTTOM + BAR_HEIGHT)

            # Carry each finger up to the bar where the S/D pads of a narrow device stand above the channel
            for finger_left, finger_right, end in item.fingers:
                if end < bar.bottom + 5:
                    layout.box(cell, "GatPoly", finger_left, end - 5, finger_right, bar.bottom + 5)
            layout.box(cell, "GatPoly", bar.left, bar.bottom, bar.right, bar.top)
            contact_y = top + STRAP_BOTTOM + STRAP_HEIGHT // 2
            layout.contact_line(cell, bar.left + 70, bar.right - 70, contact_y)
            layout.box(cell, "Metal1", bar.left, top + STRAP_BOTTOM, bar.right, top + STRAP_BOTTOM + STRAP_HEIGHT)

            # Run the stub across every gate bus
            layout.strap(cell, "Metal1", db.Point(middle, top + STRAP_BOTTOM), db.Point(middle, highest), STRIP)
            self.land(cell, middle, "top", self.tie if item.slot.dummy else item.slot.gate)
            item.stub = middle

    def diffusions(self, cell):
        if self.over:
            tied = any(bus.net == self.tie for bus in self.side("over"))
            for item in self.placed:
                if item.slot.dummy and not tied:
                    continue
                for index, centre in enumerate(item.strips):
                    self.land(cell, centre, "over", self.strip_net(item, index))
            return
        lowest = min(bus.box.bottom for bus in self.side("bottom"))
        for item in self.placed:
            for index, centre in enumerate(item.strips):
                layout.strap(cell, "Metal1", db.Point(centre, lowest), db.Point(centre, item.activ.top), STRIP)
                self.land(cell, centre, "bottom", self.strip_net(item, index))

    def implant(self, cell):
        """Join the PCells' pSD across the gaps, which are narrower than the pSD spacing rule."""
        implant = layout.region(cell, "pSD").bbox()
        layout.box(cell, "pSD", implant.left, implant.bottom, implant.right, implant.top)

    def strip_net(self, item, index):
        if item.slot.dummy:
            return self.tie
        return item.slot.source if index % 2 == 0 else item.slot.drain

    def route(self, cell, ring=None):
        shields = [bus.box for bus in self.side("bottom") if bus.net == self.tie] if self.over else []
        also = shields[0].enlarged(0, BUS_OVERHANG) if shields else None
        self.ring = ring if ring is not None else enclose(cell, self.tap, also=also)
        outer = self.ring.outer

        # Strap the dummies' strips down to the ring where no tie bus runs over the row
        if self.over and not any(bus.net == self.tie for bus in self.side("over")):
            for item in self.placed:
                if item.slot.dummy:
                    for centre in item.strips:
                        layout.strap(cell, "Metal1", db.Point(centre, self.ring.inner.bottom),
                                     db.Point(centre, item.activ.top), STRIP)

        # Carry the tie buses onto the ring sides
        sides = self.ring.sides()
        for bus in self.buses:
            if bus.net == self.tie:
                bus.box = db.Box(outer.left, bus.box.bottom, outer.right, bus.box.top)
                for edge in (sides["left"], sides["right"]):
                    layout.via(cell, "Via1", edge.center().x, bus.box.center().y)
            layout.box(cell, "Metal2", bus.box.left, bus.box.bottom, bus.box.right, bus.box.top)
        return outer

    def label(self, cell, nets):
        """Label each port once on its first bus, and the tie net on the ring."""
        labelled = set()
        for bus in self.buses:
            if bus.net in nets and bus.net != self.tie and bus.net not in labelled:
                box = bus.box
                layout.pin(cell, "Metal2", db.Box(box.left, box.bottom, box.left + BUS, box.top), bus.net)
                labelled.add(bus.net)
        bottom = self.ring.sides()["bottom"]
        middle = bottom.center().x
        layout.pin(cell, "Metal1", db.Box(middle - 500, bottom.bottom, middle + 500, bottom.top), self.tie)

    def devices(self, subcircuit):
        for slot in self.slots:
            nodes = (self.tie,) * 3 if slot.dummy else (slot.drain, slot.gate, slot.source)
            subcircuit.mos(slot.name, self.model, *nodes, self.tie,
                           self.device_width(slot), self.length, self.count(slot))


def geometry(master):
    """Activ extent, strip centres and finger spans of a MOS PCell, from its own shapes."""
    target = master.layout()
    activ = master.bbox(kit.layer(target, "Activ"))

    # The pmos PCell draws some shapes twice
    strips = sorted({shape.bbox().center().x for shape in master.each_shape(kit.layer(target, "Metal1"))})
    fingers = sorted({(shape.bbox().left, shape.bbox().right, shape.bbox().top)
                      for shape in master.each_shape(kit.layer(target, "GatPoly"))})
    return activ, strips, fingers
