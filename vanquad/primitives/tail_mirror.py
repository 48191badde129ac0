"""Cascoded tail mirror"""

import klayout.db as db

from vanquad import kit, layout, spice
from vanquad.primitives.base import Primitive
from vanquad.primitives.guard_ring import CLEARANCE, Ring
from vanquad.primitives.matched import finger_width
from vanquad.primitives.mosrow import BOTTOM_START, BUS, BUS_PITCH, GAP, MosRow, Slot, geometry

# Database units throughout
ROW_GAP = 600          # between the facing buses of the two rows, which holds a substrate rung
RESISTOR_GAP = 800     # between the cascode's top buses and the resistor's implant
RISER = 380            # Metal3 risers and straps between the rows
RISER_PITCH = 800
RISER_CLEAR = 600      # from the end of the widest bus to the first riser
VIA_PITCH = 820
STRAP_HEIGHT = 590

# Drain, gate and source of each side's devices
MIRROR = {"reference": ("MR", "N1", "B", "VSS"), "output": ("MO", "N2", "B", "VSS")}
CASCODE = {"reference": ("MCR", "B", "IREF", "N1"), "output": ("MCO", "OUT", "IREF", "N2")}


class TailMirror(Primitive):
    """Self-biased low-voltage cascode mirror in nmos, with its reference side.

    IREF feeds the cascode gates and, through the rppd resistor, the drain of the
    reference cascode, which is the mirror gate B. The mirror units and the cascode
    units each form one common-centroid row. The ratio is set by repeated instances
    and by the gates of a reference unit against those of an output unit, all of one
    finger width, so that every finger carries the same current.
    """

    kind = "tail_mirror"
    keys = {"model": str, "w": float, "l": float, "fingers": int,
            "cascode_w": float, "cascode_l": float, "cascode_fingers": int,
            "reference": int, "output": int}
    optional = {"dummies": 1, "resistor_w": 1.0, "resistor_l": 0.0, "resistance": 0.0,
                "reference_fingers": 0, "reference_cascode_fingers": 0}
    ports = ["IREF", "B", "OUT", "VSS"]
    tie = "VSS"

    def __init__(self, name, params, source="design"):
        self.given = set(params)
        super().__init__(name, params, source)

    def check(self):
        params = self.params
        if params["model"] == "sg13_lv_pmos":
            raise self.error("model", "is sg13_lv_pmos, but the tail mirror sinks its current to VSS "
                                      "and is drawn in sg13_lv_nmos only")
        if params["model"] != "sg13_lv_nmos":
            raise self.error("model", "must be sg13_lv_nmos")
        self.grid("l", minimum=0.13)
        self.grid("cascode_l", minimum=0.13)

        # Give a reference unit its row's gates unless the design says otherwise
        for key, row in (("reference_fingers", "fingers"), ("reference_cascode_fingers", "cascode_fingers")):
            if key not in self.given:
                params[key] = params[row]
        for key in ("fingers", "cascode_fingers", "reference_fingers", "reference_cascode_fingers", "dummies",
                    "output"):
            if params[key] < 1:
                raise self.error(key, f"is {params[key]}, but must be at least 1")
        if params["reference"] < 0:
            raise self.error("reference", f"is {params['reference']}, but must be at least 0")
        if params["reference"] % 2 and params["output"] % 2:
            raise self.error("output", "and reference are both odd, so the row cannot be common-centroid")

        # Both rows must copy the reference by one ratio, or the cascodes and the mirror run at different densities
        mirror = (params["fingers"], params["reference_fingers"])
        cascode = (params["cascode_fingers"], params["reference_cascode_fingers"])
        if mirror[0] * cascode[1] != cascode[0] * mirror[1]:
            raise self.error("reference_cascode_fingers",
                             f"gives the cascode row a unit ratio of {cascode[0]}/{cascode[1]} against the mirror "
                             f"row's {mirror[0]}/{mirror[1]}; fingers / reference_fingers must equal "
                             f"cascode_fingers / reference_cascode_fingers")
        self.finger_width = finger_width(self, params["w"], 1)
        self.cascode_finger_width = finger_width(self, params["cascode_w"], 1, "cascode_w", "cascode_fingers")
        if params["reference"]:
            self.check_resistor()
            return

        # A mirror without reference units copies the gate lines of a reference drawn elsewhere
        given = [key for key in ("resistor_l", "resistance") if key in self.given]
        if given:
            raise self.error(given[0], "is given, but a tail mirror without reference units has no resistor")

    def check_resistor(self):
        self.grid("resistor_w", minimum=kit.RESISTOR_MINIMUM)
        chosen = [key for key in ("resistor_l", "resistance") if key in self.given]
        if len(chosen) != 1:
            raise self.error("resistor_l", "or resistance must be given, and not both")
        if chosen == ["resistor_l"]:
            self.grid("resistor_l", minimum=kit.RESISTOR_MINIMUM)
            self.resistor_length = self.params["resistor_l"]
            return
        width = self.params["resistor_w"]
        length = kit.rppd_length(self.params["resistance"], width)
        if length < kit.RESISTOR_MINIMUM:
            raise self.error("resistance",
                             f"needs an rppd {length:.3f} um long at {width} um wide, below {kit.RESISTOR_MINIMUM} um")
        self.resistor_length = length

    @property
    def drawn_ratio(self):
        """Output current over reference current as drawn, counted in mirror gates."""
        params = self.params
        if not params["reference"]:
            raise ValueError(f"{self.name} has no reference units, so it has no drawn ratio of its own")
        return params["output"] * params["fingers"] / (params["reference"] * params["reference_fingers"])

    @property
    def resistor_value(self):
        """Typical resistance in ohms of the drawn rppd."""
        return kit.rppd_value(self.params["resistor_w"], self.resistor_length)

    def pattern(self):
        """Sides in row order, a palindrome so that both centroids sit in the middle."""
        reference, output = self.params["reference"], self.params["output"]
        half = (reference + output) // 2
        picked = reference // 2
        places = {round((index + 0.5) * half / picked - 0.5) for index in range(picked)} if picked else set()
        left = ["reference" if index in places else "output" for index in range(half)]
        middle = ["reference"] if reference % 2 else ["output"] if output % 2 else []
        return left + middle + left[::-1]

    def slots(self, table, prefix, reference_fingers):
        dummies = self.params["dummies"]
        tie = self.tie
        slots = [Slot(f"{prefix}{index}", tie, tie, tie, dummy=True) for index in range(dummies)]
        counts = {}
        for side in self.pattern():
            name, drain, gate, source = table[side]
            counts[side] = counts.get(side, 0) + 1
            fingers = reference_fingers if side == "reference" else None
            slots.append(Slot(f"{name}_{counts[side]}", drain, gate, source, fingers=fingers))
        slots += [Slot(f"{prefix}{index + dummies}", tie, tie, tie, dummy=True) for index in range(dummies)]
        return slots

    def rows(self):
        params = self.params
        tie = self.tie
        inner = ["N1", "N2"] if params["reference"] else ["N2"]
        mirror = MosRow(params["model"], self.finger_width, params["l"], params["fingers"], params["fingers"],
                        self.slots(MIRROR, "DM", params["reference_fingers"]), [tie, "B", tie], [tie] + inner)
        cascode = MosRow(params["model"], self.cascode_finger_width, params["cascode_l"], params["cascode_fingers"],
                         params["cascode_fingers"], self.slots(CASCODE, "DC", params["reference_cascode_fingers"]),
                         [tie, "IREF", tie], [tie, "OUT"] + (["B"] if params["reference"] else []) + inner)
        return mirror, cascode

    def groups(self):
        """Each row's units, with its reference units apart from its output units where their gates differ."""
        found = []
        for row in self.rows():
            sizes = {}
            for slot in row.slots:
                if not slot.dummy:
                    sizes.setdefault(row.count(slot), []).append(slot.name)
            found += sizes.values()
        return found

    def draw(self, target):
        cell = target.create_cell(self.name)
        mirror, cascode = self.rows()

        # Draw the mirror row upside down, so that its drain buses face the cascode's source buses
        mirror.origin = (-row_width(target, mirror) // 20 * 10, 0)
        flipped(cell, mirror)

        # Centre the cascode row above it
        mirror_top = max(bus.box.top for bus in mirror.side("bottom"))
        lowest = BOTTOM_START - (len(cascode.bottom_nets) - 1) * BUS_PITCH - BUS
        cascode.origin = (-row_width(target, cascode) // 20 * 10, (mirror_top + ROW_GAP - lowest) // 10 * 10)
        cascode.draw(cell, enclosed=False)

        risers = self.risers(cell, mirror, cascode)
        if self.params["reference"]:
            self.resistor(cell, cascode, risers)
        else:
            gate = next(bus for bus in cascode.side("top") if bus.net == "IREF")
            self.feed = db.Point(gate.box.right - BUS, gate.box.center().y)
        self.plates(cell, mirror, cascode)

        # Ring around every device and wire, with the tie buses carried onto it
        content = layout.extent(cell, ("Activ", "GatPoly", "Metal1", "Cont", "pSD", "Metal2", "Metal3"))
        for row in (mirror, cascode):
            for bus in row.buses:
                content += bus.box
        margin = kit.um(CLEARANCE)
        self.ring = Ring("ptap", content.enlarged(margin, margin))
        self.ring.draw(cell)

        # Tie the substrate in the gap between the rows as well, because the ring's top and bottom
        # sides leave the middle of a tall cascode row over the 20 um of the kit's rule LU.b
        gap = (max(bus.box.top for bus in mirror.side("bottom")), min(bus.box.bottom for bus in cascode.side("bottom")))
        self.ring.rung(cell, *gap)
        for row in (mirror, cascode):
            row.route(cell, self.ring)

        self.label(cell, mirror, cascode, risers)
        self.drawn = (mirror, cascode)
        return cell

    def risers(self, cell, mirror, cascode):
        """Join the rows' N1 buses with Metal3 risers beyond both ends of the rows, and B on the left.

        The mirror's gate bus meets B on the left only, so that the reference current, which
        enters B on the right, never flows along the mirror gates.
        """
        left = min(bus.box.left for row in (mirror, cascode) for bus in row.buses)
        right = max(bus.box.right for row in (mirror, cascode) for bus in row.buses)
        places = {}
        for order, net in enumerate(("N1", "B")):
            offset = RISER_CLEAR + order * RISER_PITCH
            places[net] = (left - offset, right + offset)

        landings = {"N1": [(mirror, "bottom"), (cascode, "bottom")], "B": [(mirror, "top"), (cascode, "bottom")]}
        if not self.params["reference"]:
            landings = {"B": [(mirror, "top")]}
        for net, ends in landings.items():
            for x in places[net][:1] if net == "B" else places[net]:
                heights = []
                for row, side in ends:
                    bus = next(bus for bus in row.side(side) if bus.net == net)
                    reach(bus, x)
                    y = bus.box.center().y
                    layout.via(cell, "Via2", x, y)
                    heights.append(y)
                layout.strap(cell, "Metal3", db.Point(x, min(heights) - RISER // 2),
                             db.Point(x, max(heights) + RISER // 2), RISER)
        return places

    def resistor(self, cell, cascode, risers):
        """Lay the rppd along the top, its B end on the right B riser and its IREF end on the gate bus."""
        target = cell.layout()
        width, length = self.params["resistor_w"], self.resistor_length
        master = kit.pcell(target, "rppd", {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": 0})
        turn = db.Trans(db.Trans.R90, 0, 0)
        pads = sorted((shape.bbox().transformed(turn) for shape in master.each_shape(kit.layer(target, "Metal1"))),
                      key=lambda box: box.left)
        implant = master.bbox_per_layer(kit.layer(target, "pSD")).transformed(turn)

        # Place the B pad on the right B riser, the implant above the cascode's top buses
        riser = risers["B"][1]
        top = max(bus.box.top for bus in cascode.side("top"))
        shift = db.Vector(riser - pads[1].center().x, top + RESISTOR_GAP - implant.bottom)
        instance = cell.insert(db.CellInstArray(master.cell_index(), db.Trans(db.Trans.R90, shift)))
        instance.set_property(kit.DEVICE_PROPERTY, "R1")
        feed, bias = (pad.moved(shift).center() for pad in pads)

        # Climb from each pad to Metal3, then drop the feed onto the gate bus
        gate = next(bus for bus in cascode.side("top") if bus.net == "IREF")
        reach(gate, feed.x)
        low = gate.box.center().y
        for pad in (feed, bias):
            layout.via_stack(cell, pad.x, pad.y, "Metal1", "Metal3")
        layout.via(cell, "Via2", feed.x, low)
        layout.strap(cell, "Metal3", db.Point(feed.x, low - RISER // 2), db.Point(feed.x, feed.y + RISER // 2), RISER)
        bias_bus = next(bus for bus in cascode.side("bottom") if bus.net == "B")
        reach(bias_bus, riser)
        bottom = bias_bus.box.center().y
        layout.via(cell, "Via2", riser, bottom)
        layout.strap(cell, "Metal3", db.Point(riser, bottom - RISER // 2), db.Point(riser, bias.y + RISER // 2), RISER)
        self.feed = db.Point(feed.x, low)

    def plates(self, cell, mirror, cascode):
        """Cover the mirror with a VSS plane, join the two N2 buses with a plate and double the OUT bus.

        The VSS plane holds the sources of the reference and the output units at one potential,
        because a millivolt between them moves the ratio by more than one percent, and the N2
        plate does the same for the mirror drains, which carry the whole output current.
        """
        ties = [bus.box for bus in mirror.buses if bus.net == self.tie]
        stitched(cell, ties, ties)
        twins = [next(bus.box for bus in row.side("bottom") if bus.net == "N2") for row in (mirror, cascode)]
        stitched(cell, twins, twins)
        out = next(bus.box for bus in cascode.side("bottom") if bus.net == "OUT")
        middle = out.center().y
        strap = db.Box(out.left, middle - STRAP_HEIGHT // 2, out.right, middle + STRAP_HEIGHT // 2)
        stitched(cell, [strap], [out])

    def label(self, cell, mirror, cascode, risers):
        """Label IREF where the resistor meets the gate bus, B where the left riser meets the mirror's
        gate bus, OUT in the middle of its bus, and VSS in the middle of the mirror's outer gate-side
        tie bus.

        No source lands on that tie bus, so the drop where the current gathers at the port is
        shared by every mirror unit rather than favouring the one beneath the label. B is labelled
        on the gate bus, away from the reference current's path, so that a level above which joins
        two mirrors' B there adds no drop to either mirror's gates.
        """
        outer = min((bus.box for bus in mirror.side("top") if bus.net == self.tie), key=lambda box: box.bottom)
        out = next(bus.box for bus in cascode.side("bottom") if bus.net == "OUT")
        gate = next(bus.box for bus in cascode.side("top") if bus.net == "IREF")
        bias = next(bus.box for bus in mirror.side("top") if bus.net == "B")
        places = [("IREF", gate, self.feed.x), ("B", bias, risers["B"][0]), ("OUT", out, 0), (self.tie, outer, 0)]
        for net, box, x in places:
            left = x - BUS // 2
            layout.pin(cell, "Metal2", db.Box(left, box.bottom, left + BUS, box.top), net)

    def subcircuit(self):
        circuit = spice.Subcircuit(self.name, self.ports)
        for row in self.rows():
            row.devices(circuit)
        if not self.params["reference"]:
            return circuit
        width = spice.number(self.params["resistor_w"])
        length = spice.number(self.resistor_length)
        circuit.add(spice.Device("R1", "rppd", ("IREF", "B", self.tie), {"w": width, "l": length, "b": "0"}))
        return circuit


def row_width(target, row):
    counts = [row.count(slot) for slot in row.slots]
    widths = {count: geometry(row.master(target, count))[0].width() for count in set(counts)}
    return sum(widths[count] for count in counts) + (len(row.slots) - 1) * GAP


def reach(bus, x):
    """Stretch a bus so that a via or a pin at x lands on it."""
    box = bus.box
    margin = max(RISER, BUS) // 2
    bus.box = db.Box(min(box.left, x - margin), box.bottom, max(box.right, x + margin), box.top)


def flipped(cell, row):
    """Draw a row mirrored about y = 0, with its instances, their names and its record."""
    target = cell.layout()
    scratch = target.create_cell(cell.name + "_scratch")
    row.draw(scratch, enclosed=False)
    mirror = db.Trans(db.Trans.M0, 0, 0)
    for index in target.layer_indexes():
        cell.shapes(index).insert(scratch.shapes(index), mirror)
    for instance in scratch.each_inst():
        copy = cell.insert(instance.cell_inst.transformed(mirror))
        copy.set_property(kit.DEVICE_PROPERTY, instance.property(kit.DEVICE_PROPERTY))
    target.delete_cell(scratch.cell_index())
    for bus in row.buses:
        bus.box = bus.box.transformed(mirror)
    for item in row.placed:
        item.activ = item.activ.transformed(mirror)
        item.fingers = [(left, right, -end) for left, right, end in item.fingers]


def stitched(cell, plates, buses):
    """Cover the plates' extent in Metal3 and join each Metal2 bus to it with a row of Via2."""
    extent = db.Box()
    for plate in plates:
        extent += plate
    layout.box(cell, "Metal3", extent.left, extent.bottom, extent.right, extent.top)
    for bus in buses:
        left, right = max(bus.left, extent.left), min(bus.right, extent.right)
        count = max(1, (right - left - 2 * VIA_PITCH) // VIA_PITCH + 1)
        first = (left + right - (count - 1) * VIA_PITCH) // 2 // 5 * 5
        for index in range(count):
            layout.via(cell, "Via2", first + index * VIA_PITCH, bus.center().y)
