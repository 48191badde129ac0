"""Gilbert cell"""

import klayout.db as db

from vanquad import kit, layout
from vanquad.blocks.base import Block, Instance, Role
from vanquad.blocks.bleeder_loop import BleederLoop
from vanquad.blocks.routing import BRIDGE, END, TRACK, bridge, dogleg, jumper, riser, stub, track
from vanquad.primitives.bleeder import Bleeder
from vanquad.primitives.diff_pair import DiffPair
from vanquad.primitives.guard_ring import WIDTH
from vanquad.primitives.if_load import LANDING, IfLoad
from vanquad.primitives.switching_quad import SwitchingQuad
from vanquad.primitives.tail_mirror import TailMirror

NMOS = {"model": "sg13_lv_nmos"}
PMOS = {"model": "sg13_lv_pmos"}

# Database units throughout
TAIL_GAP = 2000     # tail mirror to the pair
RING_GAP = 500      # pair to quad, which keeps the implants of the two rings 0.5 um apart
SIDE_GAP = 800      # pair to the bleeder's n-well
LOAD_GAP = 2000     # quad to the IF load, room for the VDD feed
LOOP_GAP = 2000     # IF load to the loop, room for the IF branches
TOP_GAP = 1000      # loop to the VDD and BIAS runs above it
STRAP_CLEAR = 1000  # outermost strap to the end of the shorter bus
STRAP_PITCH = 4000
TAIL_CLEAR = 1500   # pair ring to the TAIL drop
IF_CLEAR = 2000     # IF load ring to the IF risers
SPINE_CLEAR = 12000  # IF riser to the VDD spine, wide because nothing mirrors the spine on the IFN side
SPINE_PITCH = 2000
PIN = 500


class Gilbert(Block):
    """One double-balanced Gilbert cell with its bleeders, tail mirror, IF load and common-mode loop.

    The pair stands upside down directly under the quad, so that its drain buses face the
    quad's source buses, and vertical Metal3 straps join D1 to SA and D2 to SB at places
    mirrored about the cell's axis. The bleeder stands upside down beside the pair, with its
    drains on the pair's drain buses through two short doglegs that are mirror images about
    the pair's source bus. The IF load and the loop stand above on the same axis, so that the
    IF routes are mirror images, and the tail mirror below.
    """

    kind = "gilbert"
    ports = ["RFP", "RFN", "LOP", "LON", "IFP", "IFN", "IBIAS", "VREF", "IB", "VDD", "VSS"]
    matched_nets = [("IFP", "IFN"), ("LOP", "LON"), ("RFP", "RFN"), ("SA", "SB")]
    roles = {
        "pair": Role(DiffPair, NMOS),
        "quad": Role(SwitchingQuad, NMOS),
        "bleeder": Role(Bleeder, PMOS),
        "tail": Role(TailMirror, NMOS),
        "load": Role(IfLoad, {}),
        "loop": Role(BleederLoop, {}),
    }
    instances = [
        Instance("PAIR", "pair", {"D1": "SA", "D2": "SB", "G1": "RFP", "G2": "RFN", "S": "TAIL", "VSS": "VSS"}),
        Instance("QUAD", "quad", {"OUTP": "IFP", "OUTN": "IFN", "LOP": "LOP", "LON": "LON",
                                  "SA": "SA", "SB": "SB", "VSS": "VSS"}),
        Instance("BLEEDER", "bleeder", {"OUTA": "SA", "OUTB": "SB", "BIAS": "BIAS", "VDD": "VDD"}),
        Instance("TAIL", "tail", {"IREF": "IBIAS", "OUT": "TAIL", "VSS": "VSS"}),
        Instance("LOAD", "load", {"OUTP": "IFP", "OUTN": "IFN", "VDD": "VDD", "VSS": "VSS"}),
        Instance("LOOP", "loop", {"OUTP": "IFP", "OUTN": "IFN", "VREF": "VREF", "IB": "IB", "BIAS": "BIAS",
                                  "VDD": "VDD", "VSS": "VSS"}),
    ]

    def place(self, cells):
        """Stack tail, core, IF load and loop on the axis x = 0, with the bleeder left of the pair."""
        outline = {role: cell.bbox() for role, cell in cells.items()}
        pair, quad, bleeder = (self.children[role] for role in ("pair", "quad", "bleeder"))
        flip = db.Trans.M0

        # Turn the tail over, so that its OUT bus lies nearer the pair
        tail = db.Trans(flip, db.Vector(0, outline["tail"].bottom))

        # Stand the pair on the tail upside down, and the quad on the pair
        pair_y = TAIL_GAP + outline["pair"].top
        pair_trans = db.Trans(flip, db.Vector(-middle(pair), pair_y))
        pair_top = pair_y - outline["pair"].bottom
        quad_y = pair_top + RING_GAP - outline["quad"].bottom
        quad_trans = db.Trans(db.Vector(-middle(quad), quad_y))

        # Centre the bleeder's drains on the pair's source bus
        source = net_bus(pair, "S").center().y
        drains = (net_bus(bleeder, "OUTA").center().y + net_bus(bleeder, "OUTB").center().y) // 2
        pair_left = outline["pair"].transformed(pair_trans).left
        bleeder_trans = db.Trans(flip, db.Vector(pair_left - SIDE_GAP - outline["bleeder"].right,
                                                 pair_y - source + drains))

        # Stack the IF load and the loop above the quad
        quad_top = quad_y + outline["quad"].top
        load_y = quad_top + LOAD_GAP - outline["load"].bottom
        loop_y = load_y + outline["load"].top + LOOP_GAP - outline["loop"].bottom
        return {
            "TAIL": tail,
            "PAIR": pair_trans,
            "QUAD": quad_trans,
            "BLEEDER": bleeder_trans,
            "LOAD": db.Trans(db.Vector(0, load_y)),
            "LOOP": db.Trans(db.Vector(0, loop_y)),
        }

    def route(self, cell):
        placed = self.placed
        pair, quad, bleeder, tail, load, loop = (placed[name] for name in
                                                 ("PAIR", "QUAD", "BLEEDER", "TAIL", "LOAD", "LOOP"))
        self.straps(cell, pair, quad)

        # Join the bleeder's drains to the pair's drains beside the pair
        turn = snap((bleeder.ring.right + pair.ring.left) // 2)
        for drain, output in (("D1", "OUTA"), ("D2", "OUTB")):
            dogleg(cell, pair.bus(drain), "left", bleeder.bus(output), "right", turn)

        # Drop TAIL from the right end of the pair's source bus to the tail mirror's OUT strap
        reach = pair.ring.right + TAIL_CLEAR
        stub(cell, pair.bus("S"), "right", reach)
        track(cell, reach, [pair.bus("S").center().y, self.tail_out(tail).center().y])

        # Bring the gates up to pads over the buses, mirrored about the axis
        for child, first, second in ((pair, "G1", "G2"), (quad, "LOP", "LON")):
            half = min(-child.bus(first).left, child.bus(first).right) // 2
            for port, x in ((first, -snap(half)), (second, snap(half))):
                y = child.bus(port).center().y
                layout.via_stack(cell, x, y, "Metal2", "Metal4")
                pad = layout.centred(cell, "Metal4", x, y, PIN, PIN)
                layout.pin(cell, "Metal4", pad, child.instance.nets[port])

        self.outputs(cell, quad, load, loop)
        self.grounds(cell, pair, quad, tail, load, loop)
        self.supply(cell, quad, bleeder, load, loop)
        self.bias(cell, bleeder, load, loop)

        # Label the loop's inputs on its own metal, and IBIAS on the Metal3 riser over the tail mirror's pin
        for child, port, net, metal in ((loop, "VREF", "VREF", "Metal3"), (loop, "IB", "IB", "Metal4"),
                                        (tail, "IREF", "IBIAS", "Metal3")):
            _, box = child.shapes(port)[0]
            middle_y = box.center().y
            if box.height() > PIN:
                box = db.Box(box.left, middle_y - PIN // 2, box.right, middle_y + PIN // 2)
            layout.box(cell, metal, box.left, box.bottom, box.right, box.top)
            layout.pin(cell, metal, box, net)

    def straps(self, cell, pair, quad):
        """Strap D1 to SA and D2 to SB in Metal3, at places alternating between the two nets.

        The places are mirror images about x = 0, and the quad's device order is the image of
        itself with SA and SB swapped, so each net's straps see what the other net's see.
        """
        pairs = (("D1", "SA"), ("D2", "SB"))
        buses = [pair.bus("D1"), quad.bus("SA")]
        half = min(min(-bus.left, bus.right) for bus in buses) - STRAP_CLEAR
        count = 2 * max(1, half // STRAP_PITCH)
        places = [snap(-half + (2 * index + 1) * half // count) for index in range(count // 2)]
        places += [-x for x in reversed(places)]
        self.strap_places = {"SA": [], "SB": []}
        for index, x in enumerate(places):
            drain, source = pairs[index % 2]
            jumper(cell, x, pair.bus(drain), quad.bus(source))
            self.strap_places[source].append(x)

    def tail_out(self, tail):
        """The tail mirror's OUT bus, which carries a Metal3 strap along its length."""
        _, cascode = tail.primitive.drawn
        bus = next(bus for bus in cascode.side("bottom") if bus.net == "OUT")
        return bus.box.transformed(tail.trans)

    def outputs(self, cell, quad, load, loop):
        """Run IFP and IFN out of the quad's ends, up beside the IF load and in over it, to the
        load's capacitor landings and the loop's sense inputs, as mirror images."""
        reach = load.ring.right + IF_CLEAR
        across = snap((load.outline.top + loop.outline.bottom) // 2)
        landings = self.landings(load)
        for net, port, end, side in (("IFP", "OUTP", "left", -1), ("IFN", "OUTN", "right", 1)):
            bus = quad.bus(port)
            stub(cell, bus, end, side * reach)
            rise = track(cell, side * reach, [bus.center().y, across])
            landing = landings[port]
            inner = landing.center().x
            layout.box(cell, "Metal3", min(side * reach, inner) - END, across - TRACK // 2,
                       max(side * reach, inner) + END, across - TRACK // 2 + TRACK)

            # Branch up to the loop's sense input in Metal5, clear of the loop's Metal4 tracks
            _, sense = loop.shapes(port)[0]
            x, y = sense.center().x, sense.center().y
            for height in (across, y):
                layout.via_stack(cell, x, height, "Metal3", "Metal5")
            riser(cell, "Metal5", x, across, y)

            # Drop onto the landing's Metal4 without a cut, because the landing is full of them
            layout.via(cell, "Via3", inner, across)
            layout.box(cell, "Metal4", inner - TRACK // 2, landing.top - TRACK, inner - TRACK // 2 + TRACK,
                       across + END)
            middle_y = snap((bus.center().y + across) // 2)
            layout.pin(cell, "Metal4", db.Box(rise.left, middle_y - PIN // 2, rise.right, middle_y + PIN // 2), net)

    def landings(self, load):
        """The Metal3 to Metal5 landings of the IF load's capacitor straps, on the ends of its
        output buses."""
        found = {}
        for bus in load.primitive.buses:
            if bus.net == "OUTP":
                x = bus.box.left + LANDING[0] // 2
            elif bus.net == "OUTN":
                x = bus.box.right - LANDING[0] // 2
            else:
                continue
            y = bus.box.center().y
            box = db.Box(x - LANDING[0] // 2, y - LANDING[1] // 2, x + LANDING[0] // 2, y + LANDING[1] // 2)
            found[bus.net] = box.transformed(load.trans)
        return found

    def grounds(self, cell, pair, quad, tail, load, loop):
        """Join the VSS rings down the axis, and the loop's ground bar to the IF load's ring."""
        ring = kit.um(WIDTH)
        ground = bridge(cell, tail.ring, pair.ring, ring)
        bridge(cell, pair.ring, quad.ring, ring)
        bridge(cell, quad.ring, load.ring, ring)
        _, bar = loop.shapes("VSS")[0]
        x = bar.center().x
        layout.box(cell, "Metal1", x - BRIDGE // 2, load.ring.top - ring, x + BRIDGE // 2, bar.top)
        x = ground.center().x
        layout.pin(cell, "Metal1", db.Box(x - PIN // 2, ground.bottom, x + PIN // 2, ground.top), "VSS")

    def supply(self, cell, quad, bleeder, load, loop):
        """Feed VDD from the bleeder's outer tie bus to the IF load and, up a spine on the left, to
        the loop's load ring."""
        shield = self.shield(bleeder)
        feed = snap(shield.center().x)

        # Rise beside the quad, then run over to the IF load's lowest VDD bus
        low = snap((quad.outline.top + load.outline.bottom) // 2)
        layout.via_stack(cell, feed, shield.center().y, "Metal2", "Metal4")
        riser(cell, "Metal4", feed, shield.center().y, low)
        layout.via(cell, "Via3", feed, low)
        lowest = min((bus.box for bus in load.primitive.buses if bus.net == "VDD"), key=lambda box: box.bottom)
        lowest = lowest.transformed(load.trans)
        entry = snap(lowest.center().x)
        layout.box(cell, "Metal3", min(feed, entry) - END, low - TRACK // 2, max(feed, entry) + END,
                   low - TRACK // 2 + TRACK)
        layout.via(cell, "Via2", entry, lowest.center().y)
        riser(cell, "Metal3", entry, low, lowest.center().y)

        # Climb the spine and come down onto the top of the loop's load ring
        spine = self.spine(load)
        above = loop.outline.top + TOP_GAP
        stub(cell, shield, "left", spine)
        vdd = track(cell, spine, [shield.center().y, above])
        ring = loop.nested("LD").ring
        landing = snap(ring.center().x)
        top_side = ring.top - kit.um(WIDTH) // 2
        layout.box(cell, "Metal3", spine - END, above - TRACK // 2, landing + END, above - TRACK // 2 + TRACK)
        layout.via_stack(cell, landing, top_side, "Metal1", "Metal3")
        riser(cell, "Metal3", landing, top_side, above)
        middle_y = snap(load.ring.center().y)
        layout.pin(cell, "Metal4", db.Box(vdd.left, middle_y - PIN // 2, vdd.right, middle_y + PIN // 2), "VDD")

    def bias(self, cell, bleeder, load, loop):
        """Carry BIAS from the top of the loop's BIAS track over the loop and down beside the VDD
        spine to the bleeder's gate bus."""
        spine = self.spine(load) - SPINE_PITCH
        highest = loop.outline.top + TOP_GAP + SPINE_PITCH
        _, column = loop.shapes("BIAS")[0]
        x = column.center().x
        riser(cell, "Metal4", x, column.top - END, highest)
        layout.via(cell, "Via3", x, highest)
        layout.box(cell, "Metal3", spine - END, highest - TRACK // 2, x + END, highest - TRACK // 2 + TRACK)
        gate = bleeder.bus("BIAS")
        stub(cell, gate, "left", spine)
        track(cell, spine, [gate.center().y, highest])

    @staticmethod
    def shield(bleeder):
        """The bleeder's outer VDD tie bus, on the side away from its gate."""
        return max((box for metal, box in bleeder.shapes("VDD") if metal == "Metal2"), key=lambda box: box.top)

    @staticmethod
    def spine(load):
        return -(load.ring.right + IF_CLEAR + SPINE_CLEAR)


def net_bus(primitive, net):
    """The first Metal2 bus of a net in a drawn matched row, in the row's own frame."""
    return next(bus.box for bus in primitive.drawn.buses if bus.net == net)


def middle(primitive):
    """Centre of a drawn matched row's devices, on the grid."""
    row = primitive.drawn.placed
    return snap((row[0].activ.left + row[-1].activ.right) // 2)


def snap(value):
    step = kit.um(kit.GRID)
    return int(value) // step * step
