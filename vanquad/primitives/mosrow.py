"""Row of MOS instances with bus routing"""

from dataclasses import dataclass, field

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


@dataclass
class Slot:
    """One PCell instance: a named device, or a dummy with every terminal on the tie net."""

    name: str
    drain: str
    gate: str
    source: str
    dummy: bool = False


@dataclass
class Placed:
    slot: Slot
    x: int
    activ: db.Box
    strips: list
    fingers: list
    fingers_count: int
    bar: db.Box = None
    stub: int = 0


@dataclass
class MosRow:
    """Instances in one row, gate buses above and source and drain buses below, all in Metal2.

    Every strip and stub runs across all the buses of its side, so each one has the same
    length and the same crossings whichever bus it lands on.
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
    placed: list = field(default_factory=list)

    @property
    def pcell_name(self):
        return "nmos" if self.model == "sg13_lv_nmos" else "pmos"

    def master(self, target, count):
        width = kit.snap(self.finger_width * count) * kit.DBU
        params = {"w": f"{width:.3f}u", "l": f"{self.length:.3f}u", "ng": count}
        return kit.pcell(target, self.pcell_name, params)

    def device_width(self, dummy=False):
        count = self.dummy_fingers if dummy else self.fingers
        return round(self.finger_width * count, 4)

    def draw(self, cell):
        target = cell.layout()
        masters = {False: self.master(target, self.fingers), True: self.master(target, self.dummy_fingers)}
        shapes = {key: geometry(master) for key, master in masters.items()}

        # Place instances left to right
        x = 0
        for slot in self.slots:
            activ, strips, fingers = shapes[slot.dummy]
            cell.insert(db.CellInstArray(masters[slot.dummy].cell_index(), db.Trans(x - activ.left, 0)))
            moved = activ.moved(x - activ.left, 0)
            self.placed.append(Placed(
                slot, x, moved,
                [centre + x - activ.left for centre in strips],
                [(left + x - activ.left, right + x - activ.left, end) for left, right, end in fingers],
                self.dummy_fingers if slot.dummy else self.fingers,
            ))
            x = moved.right + GAP

        top = self.placed[0].activ.top
        self.top_bus = {net: top + TOP_START + index * BUS_PITCH for index, net in enumerate(self.top_nets)}
        self.bottom_bus = {net: BOTTOM_START - BUS - index * BUS_PITCH for index, net in enumerate(self.bottom_nets)}
        self.gates(cell, top)
        self.diffusions(cell)
        if self.tap == "ntap":
            self.implant(cell)
        return self.buses(cell)

    def implant(self, cell):
        """Join the PCells' pSD across the gaps, which are narrower than the pSD spacing rule."""
        implant = layout.region(cell, "pSD").bbox()
        layout.box(cell, "pSD", implant.left, implant.bottom, implant.right, implant.top)

    def gates(self, cell, top):
        size = kit.um(kit.RULES["cont_size"])
        highest = max(self.top_bus.values()) + BUS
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
            layout_row(cell, "Cont", bar.left + 70, bar.right - 70, contact_y, size, size + kit.um(kit.RULES["cont_space"]))
            layout.box(cell, "Metal1", bar.left, top + STRAP_BOTTOM, bar.right, top + STRAP_BOTTOM + STRAP_HEIGHT)

            # Run the stub across every gate bus
            layout.box(cell, "Metal1", middle - STRIP // 2, top + STRAP_BOTTOM, middle + STRIP // 2, highest)
            net = self.tie if item.slot.dummy else item.slot.gate
            layout.via(cell, "Via1", middle, self.top_bus[net] + BUS // 2)
            item.bar = bar
            item.stub = middle

    def diffusions(self, cell):
        lowest = min(self.bottom_bus.values())
        for item in self.placed:
            for index, centre in enumerate(item.strips):
                layout.box(cell, "Metal1", centre - STRIP // 2, lowest, centre + STRIP // 2, item.activ.top)
                net = self.strip_net(item, index)
                layout.via(cell, "Via1", centre, self.bottom_bus[net] + BUS // 2)

    def strip_net(self, item, index):
        if item.slot.dummy:
            return self.tie
        return item.slot.source if index % 2 == 0 else item.slot.drain

    def buses(self, cell):
        left = self.placed[0].activ.left - BUS_OVERHANG
        right = self.placed[-1].activ.right + BUS_OVERHANG
        self.bus_boxes = {}
        for side, buses in (("top", self.top_bus), ("bottom", self.bottom_bus)):
            for net, bottom in buses.items():
                shape = db.Box(left, bottom, right, bottom + BUS)
                self.bus_boxes[(side, net)] = shape
        self.ring = enclose(cell, self.tap)
        outer = self.ring.outer

        # Carry the tie buses onto the ring sides
        sides = self.ring.sides()
        for (side, net), shape in list(self.bus_boxes.items()):
            if net == self.tie:
                shape = db.Box(outer.left, shape.bottom, outer.right, shape.top)
                self.bus_boxes[(side, net)] = shape
                for edge in (sides["left"], sides["right"]):
                    layout.via(cell, "Via1", edge.center().x, shape.center().y)
            layout.box(cell, "Metal2", shape.left, shape.bottom, shape.right, shape.top)
        return outer

    def label(self, cell, nets):
        """Label each port on its bus, and the tie net on the ring."""
        for (side, net), shape in self.bus_boxes.items():
            if net in nets and net != self.tie:
                layout.pin(cell, "Metal2", db.Box(shape.left, shape.bottom, shape.left + BUS, shape.top), net)
        bottom = self.ring.sides()["bottom"]
        middle = bottom.center().x
        layout.pin(cell, "Metal1", db.Box(middle - 500, bottom.bottom, middle + 500, bottom.top), self.tie)

    def devices(self, subcircuit):
        for slot in self.slots:
            nodes = (self.tie,) * 3 if slot.dummy else (slot.drain, slot.gate, slot.source)
            fingers = self.dummy_fingers if slot.dummy else self.fingers
            subcircuit.mos(slot.name, self.model, *nodes, self.tie,
                           self.device_width(slot.dummy), self.length, fingers)


def layout_row(cell, name, left, right, y, size, pitch):
    count = max(1, (right - left - size) // pitch + 1)
    first = (left + right - (count - 1) * pitch) // 2
    first -= first % 5
    for index in range(count):
        layout.centred(cell, name, first + index * pitch, y, size, size)


def geometry(master):
    """Activ extent, strip centres and finger spans of a MOS PCell, from its own shapes."""
    target = master.layout()
    activ = master.bbox(kit.layer(target, "Activ"))

    # The pmos PCell draws some shapes twice
    strips = sorted({shape.bbox().center().x for shape in master.each_shape(kit.layer(target, "Metal1"))})
    fingers = sorted({(shape.bbox().left, shape.bbox().right, shape.bbox().top)
                      for shape in master.each_shape(kit.layer(target, "GatPoly"))})
    return activ, strips, fingers
