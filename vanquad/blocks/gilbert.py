"""Gilbert cell"""

import klayout.db as db

from vanquad import kit, layout
from vanquad.blocks.base import Block, Instance, Role
from vanquad.blocks.bleeder_loop import BleederLoop
from vanquad.blocks.routing import (BRIDGE, CUT_RULES, END, TRACK, bridge, cuts, plate, riser, stack, stub,
                                    track)
from vanquad.primitives.bleeder import Bleeder
from vanquad.primitives.diff_pair import DiffPair
from vanquad.primitives.guard_ring import WIDTH
from vanquad.primitives.if_load import IfLoad
from vanquad.primitives.passive import LANDING
from vanquad.primitives.switching_quad import SwitchingQuad
from vanquad.primitives.tail_mirror import STRAP_HEIGHT, TailMirror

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
IF_CLEAR = 2000     # IF load ring to the IF risers
SPINE_CLEAR = 12000  # IF riser to the VDD spine, wide because nothing mirrors the spine on the IFN side
SPINE_PITCH = 2000
PIN = 500

# Wide routes, in database units
WIDE_SPACE = 240    # Metal2 to Metal5 beside a line wider than 0.39 um
ARRAY_GAP = 300     # between two cut arrays on one pair of metals
STRAP_WIDTH = 720   # two cuts across
LINK_GROUP = 2      # cuts in each group on the drain bus ends
LINK_GROUPS = 3     # groups on the end of each bleeder drain bus
ENTRY_GROUPS = 4    # groups on the end of each pair drain bus
ROW = 200           # Metal3 over one row of cuts, their least enclosure across
RUN_EXTRA = 400     # drain link beside the pair ring, beyond the drain bus on the side away from the other net
JOG = 600           # turn of the bleeder drain links, inside the bleeder's bus ends
TAIL_PAD = 720      # Metal3 pads on the source bus, two cuts long
TAIL_PAD_PITCH = 1640
TRUNK_CLEAR = 600   # pair ring to the TAIL trunk
TRUNK_WIDTH = 12000
PLATE_BELOW = 1050  # TAIL plate below the centre of the tail mirror's OUT bus
PLATE_ABOVE = 3750
SPINE_WIDTH = 3000
TOOTH_PITCH = 2000  # VDD plate teeth onto the bleeder's source buses
FEED_WIDTH = 2000   # VDD riser and bar to the IF load
FEED_BAR = 1200
LANDING_WIDTH = 6000  # VDD landing on the loop's load ring
GROUND_PAD = (12000, 6000)  # VSS pad over the tail mirror's Metal3 plane
GROUP = 3           # cuts in a group along a long run


class Gilbert(Block):
    """One double-balanced Gilbert cell with its bleeders, tail mirror, IF load and common-mode loop.

    The pair stands upside down directly under the quad, so that its drain buses face the
    quad's source buses, and vertical Metal3 straps join D1 to SA and D2 to SB at places
    mirrored about the cell's axis. The bleeder stands upside down beside the pair, with its
    drains on the pair's drain buses through two short links that are mirror images about
    the pair's source bus. The IF load and the loop stand above on the same axis, so that the
    IF routes are mirror images, and the tail mirror below.

    The routes that carry the bias currents are wide, with groups of cuts at every change of
    layer. TAIL runs in Metal4 to TopMetal1 from the pair's source bus down to a plate over the
    tail mirror's OUT bus, VDD spreads from Metal3 plates over the bleeder, and VSS enters on a
    pad over the tail mirror's Metal3 plane.
    """

    kind = "gilbert"
    ports = ["RFP", "RFN", "LOP", "LON", "IFP", "IFN", "IBIAS", "TG", "VREF", "IB", "VDD", "VSS"]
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
        Instance("TAIL", "tail", {"IREF": "IBIAS", "B": "TG", "OUT": "TAIL", "VSS": "VSS"}),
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
        self.drains(cell, pair, bleeder)
        self.sources(cell, pair, tail)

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
        self.supply(cell, bleeder, load, loop)
        self.bias(cell, bleeder, load, loop)

        # Label the loop's inputs on its own metal, and IBIAS and TG on the Metal3 risers over the tail mirror's pins
        for child, port, net, metal in ((loop, "VREF", "VREF", "Metal3"), (loop, "IB", "IB", "Metal4"),
                                        (tail, "IREF", "IBIAS", "Metal3"), (tail, "B", "TG", "Metal3")):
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
        Each strap is two cuts wide.
        """
        pairs = (("D1", "SA"), ("D2", "SB"))
        buses = [pair.bus("D1"), quad.bus("SA")]
        half = min(min(-bus.left, bus.right) for bus in buses) - STRAP_CLEAR

        # Keep clear of the drain links' landings on the left end of the pair's drain buses
        landing = pair.bus("D1").left + cut_run(ENTRY_GROUPS)
        half = min(half, -landing - WIDE_SPACE - STRAP_WIDTH // 2)
        count = 2 * max(1, half // STRAP_PITCH)
        places = [snap(-half + (2 * index + 1) * half // count) for index in range(count // 2)]
        places += [-x for x in reversed(places)]
        self.strap_places = {"SA": [], "SB": []}
        for index, x in enumerate(places):
            drain, source = pairs[index % 2]
            ends = [pair.bus(drain), quad.bus(source)]
            low, high = sorted(bus.center().y for bus in ends)
            left = x - STRAP_WIDTH // 2
            layout.box(cell, "Metal3", left, low - END, left + STRAP_WIDTH, high + END)
            for bus in ends:
                cuts(cell, "Via2", db.Box(left, bus.bottom, left + STRAP_WIDTH, bus.top))
            self.strap_places[source].append(x)

    def drains(self, cell, pair, bleeder):
        """Carry the bleeder's current onto the pair's drains, as mirror images about the source bus.

        Each bleeder drain bus leaves through groups of cuts along its end, turns at once to its
        pair drain's height, runs wide beside the pair ring and lands on the end of the pair
        drain bus through a second set of groups. The Metal3 over the cuts is no wider than the
        cuts need, to keep the two nets' rows, which face each other, as far apart as they go.
        """
        reach, entry = cut_run(LINK_GROUPS), cut_run(ENTRY_GROUPS)
        self.links = {}
        for drain, output in (("D1", "OUTA"), ("D2", "OUTB")):
            source, target = bleeder.bus(output), pair.bus(drain)
            away = -1 if target.center().y < source.center().y else 1
            end = source.right
            row = narrow(db.Box(end - reach, source.bottom, end, source.top))
            landing = narrow(db.Box(target.left, target.bottom, target.left + entry, target.top))
            near, far = (row.top, target.bottom - RUN_EXTRA) if away < 0 else (row.bottom, target.top + RUN_EXTRA)
            turn = db.Box(end - JOG, min(near, far), end, max(near, far))
            run = db.Box(end - JOG, min(far, target.bottom), pair.ring.left, max(far, target.top))
            step = db.Box(pair.ring.left, target.bottom, target.left, target.top)
            for box in (row, turn, run, step, landing):
                layout.box(cell, "Metal3", box.left, box.bottom, box.right, box.top)
            cuts(cell, "Via2", db.Box(row.left, source.bottom, row.right, source.top), group=LINK_GROUP)
            cuts(cell, "Via2", db.Box(landing.left, target.bottom, landing.right, target.top), group=LINK_GROUP)
            self.links[drain] = {"row": row, "turn": turn, "run": run, "step": step, "landing": landing}

    def sources(self, cell, pair, tail):
        """Carry TAIL from the pair's source bus to the tail mirror's OUT bus.

        Metal3 pads with two cuts stand along the source bus clear of the straps, under bars of
        Metal4, Metal5 and TopMetal1 that run out past the pair's right end into a wide trunk.
        The pads and the bars stay narrow, because the drain buses run beside the source bus.
        The trunk comes down beside the pair onto a Metal4 plate over the whole OUT bus.
        """
        bus = pair.bus("S")
        middle_y = bus.center().y
        out = self.tail_out(tail)
        strap = db.Box(out.left, out.center().y - STRAP_HEIGHT // 2, out.right,
                       out.center().y - STRAP_HEIGHT // 2 + STRAP_HEIGHT)
        enclosure = kit.um(kit.RULES["topvia1_metal5_enclosure"])
        width = kit.um(kit.RULES["topvia1_size"]) + 2 * enclosure
        trunk_left = pair.ring.right + TRUNK_CLEAR
        trunk = db.Box(trunk_left, out.center().y - PLATE_BELOW, trunk_left + TRUNK_WIDTH,
                       middle_y - width // 2 + width)
        bar = db.Box(bus.left, middle_y - width // 2, trunk.right, middle_y - width // 2 + width)
        below = db.Box(strap.left, out.center().y - PLATE_BELOW, strap.right, out.center().y + PLATE_ABOVE)

        # Pads on the source bus, mirrored about the axis and clear of every strap
        clear = STRAP_WIDTH // 2 + WIDE_SPACE + TAIL_PAD // 2
        straps = self.strap_places["SA"] + self.strap_places["SB"]
        half = bus.right - TAIL_PAD // 2
        places = [x for x in range(-(half // TAIL_PAD_PITCH) * TAIL_PAD_PITCH, half + 1, TAIL_PAD_PITCH)
                  if all(abs(x - strap_x) >= clear for strap_x in straps)]
        for x in places:
            pad = db.Box(x - TAIL_PAD // 2, bus.bottom, x - TAIL_PAD // 2 + TAIL_PAD, bus.top)
            layout.box(cell, "Metal3", pad.left, pad.bottom, pad.right, pad.top)
            cuts(cell, "Via2", pad)
            cuts(cell, "Via3", pad)

        # Stack Metal4, Metal5 and TopMetal1 over the source bus and the trunk. Long runs of cuts
        # stand in groups, so that Magic's extraction keeps their contacts spread along the bus.
        plate(cell, ["Metal4", "Metal5"], trunk)
        layout.box(cell, "Metal5", bar.left, bar.bottom, bar.right, bar.top)
        layout.box(cell, "Metal4", bar.left, bus.bottom, bar.right, bus.top)
        cuts(cell, "Via4", db.Box(bar.left, bus.bottom, trunk.left - ARRAY_GAP, bus.top), group=GROUP)
        half = kit.um(kit.RULES["topmetal1_width"]) // 2
        top = db.Box(bar.left, middle_y - half, trunk.right, middle_y + half)
        layout.box(cell, "TopMetal1", top.left, top.bottom, top.right, top.top)
        layout.box(cell, "TopMetal1", trunk.left, trunk.bottom, trunk.right, top.top)
        inset = CUT_RULES["TopVia1"][3] - enclosure
        cuts(cell, "TopVia1", db.Box(bar.left + inset, bar.bottom, trunk.left - ARRAY_GAP, bar.top),
             group=1, enclosure=enclosure)
        cuts(cell, "TopVia1", trunk)

        # Lay a Metal4 plate over the OUT bus, with groups of Via3 along the tail mirror's Metal3 strap
        layout.box(cell, "Metal4", below.left, below.bottom, below.right, below.top)
        cuts(cell, "Via3", strap, group=GROUP)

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
        """Join the VSS rings down the axis, and the loop's ground bar to the IF load's ring.

        VSS enters on a Metal4 pad over the middle of the tail mirror's Metal3 plane, which
        carries the mirror's sources, and the pad also reaches down onto the bridge to the pair.
        """
        ring = kit.um(WIDTH)
        ground = bridge(cell, tail.ring, pair.ring, ring)
        bridge(cell, pair.ring, quad.ring, ring)
        bridge(cell, quad.ring, load.ring, ring)
        _, bar = loop.shapes("VSS")[0]
        x = bar.center().x
        layout.box(cell, "Metal1", x - BRIDGE // 2, load.ring.top - ring, x + BRIDGE // 2, bar.top)

        # Land a pad on the plane and on the bridge
        sheet = self.tail_sheet(cell, tail)
        width, height = GROUND_PAD
        x = ground.center().x
        pad = db.Box(x - width // 2, sheet.top - height, x - width // 2 + width, sheet.top)
        cuts(cell, "Via3", pad)
        stack(cell, ground, "Metal1", "Metal4")
        reach = db.Box(ground.left, pad.top - END, ground.right, ground.top)
        layout.box(cell, "Metal4", pad.left, pad.bottom, pad.right, pad.top)
        layout.box(cell, "Metal4", reach.left, reach.bottom, reach.right, reach.top)
        middle_y = pad.center().y
        layout.pin(cell, "Metal4", db.Box(x - PIN // 2, middle_y - PIN // 2, x + PIN // 2, middle_y + PIN // 2), "VSS")

    def supply(self, cell, bleeder, load, loop):
        """Feed VDD from Metal3 plates over the bleeder, up a wide spine on the left to the loop's
        load ring, and up a riser inside the IF route to the IF load's lowest VDD bus.

        The plates cover the bleeder's VDD buses on either side of its drain buses and reach its
        source buses beside the drains only with teeth, so the drains stay uncovered. VDD is
        labelled on the spine between the plates, where the bleeder draws most of the current.
        """
        spine = self.spine(load)
        spine_box = db.Box(spine - TRACK // 2, 0, spine - TRACK // 2 + SPINE_WIDTH, 0)
        drains = sorted((bleeder.bus(port) for port in ("OUTA", "OUTB")), key=lambda box: box.bottom)
        gate = bleeder.bus("BIAS")
        buses = [box for metal, box in bleeder.shapes("VDD") if metal == "Metal2"]
        right = min(link["turn"].left for link in self.links.values()) - WIDE_SPACE
        size, space, _, enclosure = CUT_RULES["Via2"]
        tooth = 2 * size + space + 2 * enclosure + 10
        plates = []
        for chosen, toward in (([box for box in buses if gate.top < box.bottom and box.top < drains[0].bottom], 1),
                               ([box for box in buses if box.bottom > drains[-1].top], -1)):
            inner = max(chosen, key=lambda box: box.center().y * toward)
            rest = [box for box in chosen if box != inner]
            if toward > 0:
                body = db.Box(spine_box.left, min(box.bottom for box in rest), right, inner.bottom)
            else:
                body = db.Box(spine_box.left, inner.top, right, max(box.top for box in rest))
            layout.box(cell, "Metal3", body.left, body.bottom, body.right, body.top)
            for box in rest:
                cuts(cell, "Via2", db.Box(box.left, box.bottom, min(box.right, right), box.top), group=GROUP)
            cuts(cell, "Via3", db.Box(spine_box.left, body.bottom, spine_box.right, body.top))

            # Reach the source bus beside the drains with teeth, to keep the plate's edge off the drains
            row = narrow(inner)
            low, high = (body.top, row.top) if toward > 0 else (row.bottom, body.bottom)
            for x in range(inner.left + tooth // 2 + TOOTH_PITCH // 2, right - tooth // 2, TOOTH_PITCH):
                left = snap(x) - tooth // 2
                layout.box(cell, "Metal3", left, low, left + tooth, high)
                cuts(cell, "Via2", db.Box(left, inner.bottom, left + tooth, inner.top))
            plates.append(body)
        lower, upper = sorted(plates, key=lambda box: box.bottom)

        # Climb the spine and come down onto the top of the loop's load ring
        above = loop.outline.top + TOP_GAP
        spine_box = db.Box(spine_box.left, lower.bottom, spine_box.right, above + FEED_BAR // 2)
        layout.box(cell, "Metal4", spine_box.left, spine_box.bottom, spine_box.right, spine_box.top)
        ring = loop.nested("LD").ring
        landing = snap(ring.center().x)
        side = db.Box(landing - LANDING_WIDTH // 2, ring.top - kit.um(WIDTH), landing + LANDING_WIDTH // 2, ring.top)
        layout.box(cell, "Metal3", spine_box.left, above - FEED_BAR // 2, side.right, above + FEED_BAR // 2)
        layout.box(cell, "Metal3", side.left, side.bottom, side.right, above)
        stack(cell, side, "Metal1", "Metal3")
        cuts(cell, "Via3", db.Box(spine_box.left, above - FEED_BAR // 2, spine_box.right, above + FEED_BAR // 2))

        # Rise from the upper plate beside the quad, then run over to the IF load's lowest VDD bus
        feed = snap(bleeder.outline.center().x)
        low_y = snap((self.placed["QUAD"].outline.top + load.outline.bottom) // 2)
        lowest = min((bus.box for bus in load.primitive.buses if bus.net == "VDD"), key=lambda box: box.bottom)
        lowest = lowest.transformed(load.trans)
        entry = snap(lowest.center().x)
        layout.box(cell, "Metal4", feed - FEED_WIDTH // 2, upper.bottom, feed + FEED_WIDTH // 2, low_y + FEED_BAR // 2)
        cuts(cell, "Via3", db.Box(feed - FEED_WIDTH // 2, upper.bottom, feed + FEED_WIDTH // 2, upper.top))
        layout.box(cell, "Metal4", feed - FEED_WIDTH // 2, low_y - FEED_BAR // 2, entry + FEED_WIDTH // 2,
                   low_y + FEED_BAR // 2)
        column = db.Box(entry - FEED_WIDTH // 2, low_y - FEED_BAR // 2, entry + FEED_WIDTH // 2, lowest.top)
        layout.box(cell, "Metal3", column.left, column.bottom, column.right, column.top)
        cuts(cell, "Via3", db.Box(column.left, column.bottom, column.right, low_y + FEED_BAR // 2))
        cuts(cell, "Via2", db.Box(column.left, lowest.bottom, column.right, lowest.top))

        # Label VDD on the spine between the plates
        middle_y = snap((lower.top + upper.bottom) // 2)
        layout.pin(cell, "Metal4", db.Box(spine_box.left, middle_y - PIN // 2, spine_box.right, middle_y + PIN // 2),
                   "VDD")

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
    def tail_sheet(cell, tail):
        """The tail mirror's Metal3 VSS plane over its mirror row, its largest Metal3 shape."""
        target = cell.layout()
        shapes = target.cell(tail.primitive.name).shapes(kit.layer(target, "Metal3"))
        return max((shape.bbox() for shape in shapes.each()), key=lambda box: box.area()).transformed(tail.trans)

    @staticmethod
    def spine(load):
        return -(load.ring.right + IF_CLEAR + SPINE_CLEAR)


def cut_run(groups):
    """Length of Metal3 along a bus that holds the given number of groups of Via2 on a drain link,
    with 10 nm of slack for the grid."""
    size, space, array_space, enclosure = CUT_RULES["Via2"]
    span = LINK_GROUP * (size + space) - space
    return groups * (span + array_space) - array_space + 2 * enclosure + 10


def narrow(box):
    """The Metal3 over a row of cuts along a bus: as long as the box, ROW high about its middle."""
    middle_y = box.center().y
    return db.Box(box.left, middle_y - ROW // 2, box.right, middle_y - ROW // 2 + ROW)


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
