"""I/Q down-converter"""

import klayout.db as db

from vanquad import kit, layout
from vanquad.blocks.base import Block, Instance, Role
from vanquad.blocks.routing import bridge, cuts, jumper, stack
from vanquad.blocks.gilbert import Gilbert
from vanquad.primitives.coupler import Coupler
from vanquad.primitives.diff_pair import DiffPair
from vanquad.primitives.guard_ring import WIDTH
from vanquad.primitives.polyphase import Polyphase
from vanquad.primitives.resistor import Resistor
from vanquad.primitives.tail_mirror import TailMirror

NMOS = {"model": "sg13_lv_nmos"}
PMOS = {"model": "sg13_lv_pmos"}

# Database units throughout
CELL_X = 155000         # each cell's axis from the block's, which puts 3.6 um between the tails
POLY_Y = 41800          # polyphase centre, which puts the LO lanes clear of the IF load and loop capacitors
RF_COUPLER_Y = -60500   # RF coupler, turned over below the tails with its outputs on top
LO_COUPLER_Y = 133000
SINK = (-75000, -89000)
LEFT, RIGHT, BOTTOM, TOP = -320000, 320000, -106000, 271000

# Bias row above the cells, frame origins
PLACES = {
    "MD": (-115000, 137000), "IBS": (-115000, 152000), "LOF": (-83000, 167000),
    "LOREP": (58000, 137000), "LOR": (92000, 141000), "RFREP": (114000, 137000),
    "RFF": (140000, 137000), "RFR": (166000, 140000), "VR": (205000, 143000),
}

# Exposed ends of each tail mirror's VSS plane, in the cell's frame, between the Metal4 TAIL
# plate and the riser at the end of the plane
PLANE_ENDS = [(-149000, -104800), (104800, 149000)]
PLANE = (-12300, -1300)

TRACK = 380             # Metal3 to Metal5 routes
TOP1 = 1640             # TopMetal1 routes
TOP1_PAD = 1900         # TopMetal1 around a TopVia2, 0.5 um beyond the cut
TOP2 = 2000             # TopMetal2 routes and pads
RF_LINE = 500           # RF lines, as tall as the pair's gate buses they continue
RF_CLIMB = 28500        # in each cell's frame, past the TAIL trunk, where the RF stubs climb to Metal5
RF_STEP = 2000          # each RF line's step away from its gate bus's height
RF_AREA = 1400          # cut arrays where each RF stub climbs to Metal5
VSS_RAIL = (-12300, -1300)
VDD_RAIL = 6000
SUPPLY_RISER = 3000
PIN = 1000
LANE_SPACE = 4000       # between TopMetal2 lanes, a pad and the space beside it

# Heights of the long runs
VREF_Y = 125500
LOCM_Y = 127000
RT_Y = 129500
IF_Y = {"IFP": 124000, "IFN": 128500}
PD_Y = 144500
IBQ_Y = 261000
RFCM_Y = 210000
RFCM_LOW = -53000
TG_Y = -103000
IBIAS_Y = -45000
CHANNEL = {"TG": 311500, "PD": 313500, "RFCM": 313500}
RF_JOG = {"RFGP": -54000, "RFGN": -52000}
LO_INPUT = {"LOCP": 30500, "LOCN": -30500}
LO_INPUT_TURN = {"LOCP": 29000, "LOCN": 31000}   # above the polyphase centre
LOCN_LOW = 10000
LOCN_TAP = -8000        # IN3's cut array, left of OUT3 and OUT4, which fall down the axis
LO_WIDTH = 2000         # LO input routes
LO_LANDING = 3000       # cut arrays of the LO input routes along each bus
LO_LANDING_OFFSET = 300     # from an LO coupler output pin's centre to its cut array
CM_TAP = 5600           # from a coupler's axis to where its CM bus is tapped
IF_TAKE = 73200         # top of each cell's IF lines in Metal5, beside the loop


def diode(net, source, tie):
    """A matched pair wired as one diode of both sides, from net to source."""
    return {"D1": net, "D2": net, "G1": net, "G2": net, "S": source, tie: tie}


class IqDownconverter(Block):
    """Two Gilbert cells on one RF input, their quads driven in quadrature by the LO polyphase,
    with the bias network that makes every bias from IBIAS and VDD.

    The polyphase passes the sequence in which OUT2 lags OUT1, so the I quad takes OUT1 and
    OUT3 and the Q quad OUT4 and OUT2, which makes IFIP-IFIN lead IFQP-IFQN for RF above LO.
    Both cells' tail mirrors hold two reference units each on the shared IBIAS and TG lines,
    so the four units form one reference that both tails copy.

    The sink is one more unit on those lines and feeds the pmos mirror diode, which sources
    both loops' IB and the LO replica's current. The LO replica is a quad slice at about the
    quads' current density with its source on an rppd, and its pmos feed runs out of headroom
    just below VDD where the replica would rise above it. The RF replica is a pair slice
    between two rppd from VDD, which puts the tail node low where the quads leave the pair
    little room (ss_cold) and high where the tail needs it (ff_hot).

    The two cells stand side by side as mirror images about x = 0, with their IF loads and
    loops facing the axis. The polyphase stands on the axis between them at the quads' height,
    the RF coupler below the tails and the LO coupler above the cells, so that the RF and LO
    paths each have an axis of their own and share no route with the bias network, which
    fills the top row beside the LO coupler and the sink beside the RF coupler.
    """

    kind = "iq_downconverter"
    ports = ["RFP", "RFN", "LOP", "LON", "IFIP", "IFIN", "IFQP", "IFQN", "IBIAS", "VDD", "VSS"]
    matched_nets = [("RFP", "RFN"), ("LOP", "LON"), ("IFIP", "IFQP"), ("IFIN", "IFQN"), ("RFGP", "RFGN"),
                    ("LOIP", "LOIN"), ("LOQP", "LOQN"), ("LOIP", "LOQP"), ("LOIN", "LOQN"), ("LOIP", "LOQN"),
                    ("LOIN", "LOQP")]
    roles = {
        "cell": Role(Gilbert, {}),
        "polyphase": Role(Polyphase, {}),
        "rf_coupler": Role(Coupler, {}),
        "lo_coupler": Role(Coupler, {}),
        "vref_divider": Role(Resistor, {}),
        "rf_feed": Role(Resistor, {}),
        "rf_return": Role(Resistor, {}),
        "lo_return": Role(Resistor, {}),
        "rf_replica": Role(DiffPair, NMOS),
        "lo_replica": Role(DiffPair, NMOS),
        "sink": Role(TailMirror, NMOS),
        "mirror": Role(DiffPair, PMOS),
        "ib_source": Role(DiffPair, PMOS),
        "lo_feed": Role(DiffPair, PMOS),
    }
    instances = [
        Instance("I", "cell", {"RFP": "RFGP", "RFN": "RFGN", "LOP": "LOIP", "LON": "LOIN", "IFP": "IFIP",
                               "IFN": "IFIN", "IBIAS": "IBIAS", "TG": "TG", "VREF": "VREF", "IB": "IBI",
                               "VDD": "VDD", "VSS": "VSS"}),
        Instance("Q", "cell", {"RFP": "RFGP", "RFN": "RFGN", "LOP": "LOQP", "LON": "LOQN", "IFP": "IFQP",
                               "IFN": "IFQN", "IBIAS": "IBIAS", "TG": "TG", "VREF": "VREF", "IB": "IBQ",
                               "VDD": "VDD", "VSS": "VSS"}),
        Instance("POLY", "polyphase", {"IN1": "LOCP", "IN2": "LOCP", "IN3": "LOCN", "IN4": "LOCN",
                                       "OUT1": "LOIP", "OUT2": "LOQN", "OUT3": "LOIN", "OUT4": "LOQP",
                                       "VSS": "VSS"}),
        Instance("RFC", "rf_coupler", {"INP": "RFP", "INN": "RFN", "OUTP": "RFGP", "OUTN": "RFGN", "CM": "RFCM",
                                       "VSS": "VSS"}),
        Instance("LOC", "lo_coupler", {"INP": "LOP", "INN": "LON", "OUTP": "LOCP", "OUTN": "LOCN", "CM": "LOCM",
                                       "VSS": "VSS"}),
        Instance("VR", "vref_divider", {"PLUS": "VDD", "TAP": "VREF", "MINUS": "VSS", "VSS": "VSS"}),
        Instance("RFF", "rf_feed", {"PLUS": "VDD", "MINUS": "RFCM", "VSS": "VSS"}),
        Instance("RFR", "rf_return", {"PLUS": "RT", "MINUS": "VSS", "VSS": "VSS"}),
        Instance("LOR", "lo_return", {"PLUS": "LS", "MINUS": "VSS", "VSS": "VSS"}),
        Instance("RFREP", "rf_replica", diode("RFCM", "RT", "VSS")),
        Instance("LOREP", "lo_replica", diode("LOCM", "LS", "VSS")),
        Instance("SINK", "sink", {"IREF": "IBIAS", "B": "TG", "OUT": "PD", "VSS": "VSS"}),
        Instance("MD", "mirror", diode("PD", "VDD", "VDD")),
        Instance("IBS", "ib_source", {"D1": "IBI", "D2": "IBQ", "G1": "PD", "G2": "PD", "S": "VDD", "VDD": "VDD"}),
        Instance("LOF", "lo_feed", {"D1": "LOCM", "D2": "LOCM", "G1": "PD", "G2": "PD", "S": "VDD", "VDD": "VDD"}),
    ]


    def place(self, cells):
        places = {
            "I": db.Trans(db.Vector(-CELL_X, 0)),
            "Q": db.Trans(db.Trans.M90, db.Vector(CELL_X, 0)),
            "POLY": db.Trans(db.Trans.M0, db.Vector(0, POLY_Y)),
            "RFC": db.Trans(db.Trans.M0, db.Vector(0, RF_COUPLER_Y)),
            "LOC": db.Trans(db.Vector(0, LO_COUPLER_Y)),
            "SINK": db.Trans(db.Vector(*SINK)),
        }
        places.update({name: db.Trans(db.Vector(*place)) for name, place in PLACES.items()})
        return places

    def route(self, cell):
        self.cell = cell
        self.lo_routes()
        self.lo_inputs()
        self.rf_routes()
        self.grounds()
        self.supplies()
        self.outputs()
        self.bias_lines()
        self.bias_row()
        self.pins()

    # Drawing helpers

    def box(self, metal, left, bottom, right, top):
        return layout.box(self.cell, metal, min(left, right), min(bottom, top), max(left, right), max(bottom, top))

    def run(self, metal, points, width=TRACK):
        """Draw a Manhattan path through the points, each segment carried half a width past its ends."""
        half = width // 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{metal} segment from {(x1, y1)} to {(x2, y2)} is not straight")
            self.box(metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def climb(self, x, y, bottom, top):
        """Stack single cuts from one metal to a higher one, with a pad on every metal between.

        Above Metal5 the pads grow to hold the top vias: a TopMetal1 pad encloses a TopVia2
        by 0.5 um, and TopMetal2 is drawn by the caller, as every other end metal is.
        """
        metals = layout.METALS + ["TopMetal2"]
        first, last = metals.index(bottom), metals.index(top)
        for index in range(first, last):
            lower = metals[index]
            if lower == "TopMetal1":
                size = kit.um(kit.RULES["topvia2_size"])
                layout.centred(self.cell, "TopVia2", x, y, size, size)
            else:
                layout.via(self.cell, layout.CUTS[lower], x, y)
        for metal in metals[first + 1:last]:
            pad = {"Metal5": 620, "TopMetal1": TOP1_PAD}.get(metal, TRACK)
            layout.centred(self.cell, metal, x, y, pad, pad)

    def port(self, name, port):
        """Centre of the first shape of a child port, in the block's frame."""
        return self.placed[name].shapes(port)[0][1].center()

    def bus_y(self, name, port, index=0):
        return self.placed[name].bus(port, index).center().y

    # LO

    def lo_routes(self):
        """Join the polyphase outputs to the quad gates with four routes of one length.

        Each route climbs from its output bus to TopMetal1, runs vertically in TopMetal1 to its
        lane, horizontally in TopMetal2 to the column of its quad gate and vertically in
        TopMetal1 again, and drops to the gate's Metal4 pad. The verticals and the lanes sit on
        different metals, so the routes cross freely. The polyphase's top plate straps leave
        OUT1 and OUT2 free to rise only and OUT3 and OUT4 to fall only. OUT4 runs in its lane
        at its gate's height and sets the length; OUT1 and OUT2 rise far enough to match it,
        into lanes between the IF load capacitors and the loop's, and OUT3 dips below its gate.
        """
        targets = {"OUT1": ("I", "LOP"), "OUT3": ("I", "LON"), "OUT2": ("Q", "LON"), "OUT4": ("Q", "LOP")}
        rising = ("OUT1", "OUT2")
        starts = {out: self.port("POLY", out) for out in targets}
        ends = {out: self.port(*target) for out, target in targets.items()}

        def reach(out):
            return abs(ends[out].x - starts[out].x)

        length = reach("OUT4") + abs(starts["OUT4"].y - ends["OUT4"].y)
        lanes = {"OUT4": ends["OUT4"].y}
        for out in targets:
            start, end = starts[out], ends[out]
            if out in rising:
                lanes[out] = (length - reach(out) + start.y + end.y) // 2
                if lanes[out] < start.y:
                    raise ValueError(f"{out} is longer than OUT4 and cannot rise to match it")
            elif out != "OUT4":
                lanes[out] = (start.y + end.y + reach(out) - length) // 2
                if lanes[out] > end.y:
                    raise ValueError(f"{out} is longer than OUT4 and cannot dip to match it")

        # Lanes that share a stretch of x must keep a pad and a space apart
        spans = {out: sorted((starts[out].x, ends[out].x)) for out in targets}
        for first in targets:
            for second in targets:
                (a, b), (c, d) = spans[first], spans[second]
                near = a - LANE_SPACE < d and c - LANE_SPACE < b
                if first < second and near and abs(lanes[first] - lanes[second]) < LANE_SPACE:
                    raise ValueError(f"LO lanes of {first} and {second} are closer than {LANE_SPACE} dbu")

        self.lo_lengths = {}
        for out in targets:
            start, end, lane = starts[out], ends[out], lanes[out]
            self.climb(start.x, start.y, "Metal2", "TopMetal1")
            self.climb(end.x, end.y, "Metal4", "TopMetal1")
            for x, y in ((start.x, start.y), (end.x, end.y), (start.x, lane), (end.x, lane)):
                layout.centred(self.cell, "TopMetal1", x, y, TOP1_PAD, TOP1_PAD)
            for x in (start.x, end.x):
                self.climb(x, lane, "TopMetal1", "TopMetal2")
            for x, y in ((start.x, start.y), (end.x, end.y)):
                if lane != y:
                    self.run("TopMetal1", [(x, y), (x, lane)], TOP1)
            self.run("TopMetal2", [(start.x, lane), (end.x, lane)], TOP2)
            self.lo_lengths[out] = abs(lane - start.y) + reach(out) + abs(lane - end.y)
        if len(set(self.lo_lengths.values())) > 1:
            raise ValueError(f"LO routes differ in length: {self.lo_lengths}")

    def lo_inputs(self):
        """Feed the polyphase's inputs from the LO coupler: LOCP in Metal4 down to IN1 on the top side
        and round the right to IN2, LOCN in Metal5 round the left to IN4 and under the polyphase to
        IN3 on the bottom side.

        Each input draws some milliamperes at the LO frequency, so both routes are wide and land on
        every bus through a cut array on each via level, which keeps their resistance a few ohms
        against the polyphase's input impedance of a few hundred.
        """
        ins = {port: self.port("POLY", port) for port in ("IN1", "IN2", "IN3", "IN4")}
        half = LO_LANDING // 2
        for net, port, metal, side in (("LOCP", "OUTP", "Metal4", -1), ("LOCN", "OUTN", "Metal5", 1)):
            out = self.port("LOC", port)
            bus = self.placed["LOC"].shapes(port)[0][1]
            start = out.x + side * (LO_LANDING_OFFSET + half)
            self.landing(db.Box(start - half, bus.bottom, start + half, bus.top), metal)
            column, turn = LO_INPUT[net], POLY_Y + LO_INPUT_TURN[net]
            if net == "LOCP":
                top, right = ins["IN1"], ins["IN2"]
                self.run(metal, [(start, out.y), (start, turn), (column, turn), (column, right.y), (right.x, right.y)],
                         LO_WIDTH)
                self.run(metal, [(top.x, turn), (top.x, top.y)], LO_WIDTH)
                self.landing(db.Box(top.x - half, top.y - 400, top.x + half, top.y + 400), metal)
                self.landing(db.Box(right.x - 400, right.y - half, right.x + 400, right.y + half), metal)
            else:
                bottom, left = ins["IN3"], ins["IN4"]
                tap = bottom.x + LOCN_TAP
                self.run(metal, [(start, out.y), (start, turn), (column, turn), (column, LOCN_LOW), (tap, LOCN_LOW),
                                 (tap, bottom.y)], LO_WIDTH)
                self.run(metal, [(column, left.y), (left.x, left.y)], LO_WIDTH)
                self.landing(db.Box(tap - half, bottom.y - 400, tap + half, bottom.y + 400), metal)
                self.landing(db.Box(left.x - 400, left.y - half, left.x + 400, left.y + half), metal)

    def landing(self, area, metal):
        """Climb from a Metal2 bus to a metal over an area, with a full cut array on every via level."""
        stack(self.cell, area, "Metal2", metal)
        self.box(metal, area.left, area.bottom, area.right, area.top)

    # RF

    def rf_routes(self):
        """Carry the RF coupler's outputs up between the tails and out to the pairs' gate buses.

        Each gate bus continues in Metal3 past the TAIL trunk over the pair, and there the net
        climbs through cut arrays to Metal5 and steps away from the other net, so that the two RF
        lines run 4.3 um apart, straight from the I pair to the Q pair. Lines beside each other
        at the buses' 0.3 um loaded the RF input with their coupling. The trunks meet the lines
        on the axis, RFGP in Metal4 and RFGN in Metal5, so the two cells' branches are mirror
        images, and leave the coupler's output buses through short Metal3 stubs.
        """
        self.rf_y = {}
        for net, gate, step in (("RFGP", "G1", RF_STEP), ("RFGN", "G2", -RF_STEP)):
            y = self.placed["I"].nested("PAIR").bus(gate).center().y
            line = y + step
            for name in ("I", "Q"):
                bus = self.placed[name].nested("PAIR").bus(gate)
                side = 1 if name == "I" else -1
                inner = bus.right if name == "I" else bus.left
                climb = (self.placed[name].trans * db.Point(RF_CLIMB, 0)).x
                for offset in (250, 660):
                    layout.via(self.cell, "Via2", inner - side * offset, y)
                area = db.Box(climb - RF_AREA // 2, bus.bottom, climb + RF_AREA // 2, bus.top)
                self.box("Metal3", inner - side * 805, bus.bottom, climb + side * RF_AREA // 2, bus.top)
                stack(self.cell, area, "Metal3", "Metal5")
                self.box("Metal5", area.left, area.bottom, area.right, area.top)
                self.run("Metal5", [(climb, y), (climb, line)], RF_LINE)
            end = (self.placed["I"].trans * db.Point(RF_CLIMB, 0)).x
            self.run("Metal5", [(end, line), (-end, line)], RF_LINE)
            self.rf_y[net] = line

        for net, port, metal in (("RFGP", "OUTP", "Metal4"), ("RFGN", "OUTN", "Metal5")):
            out = self.port("RFC", port)
            jog = RF_JOG[net]
            top = self.rf_y[net]
            layout.via(self.cell, "Via2", out.x, out.y)
            self.run("Metal3", [(out.x, out.y), (out.x, jog)])
            self.climb(out.x, jog, "Metal3", metal)
            self.run(metal, [(out.x, jog), (0, jog), (0, top)])
            if metal != "Metal5":
                self.climb(0, top, metal, "Metal5")

    # Supplies

    def grounds(self):
        """Tie every VSS ring together in Metal1 and feed the tails' VSS planes from a TopMetal2 rail.

        The rail crosses both tails at their VSS planes and lands on each plane's exposed ends
        through full via arrays, so that the tail current reaches the pins on the block's sides
        without running along any ring.
        """
        placed = self.placed
        tails = [placed[name].nested("TAIL") for name in ("I", "Q")]
        bridge(self.cell, tails[0].ring, tails[1].ring, kit.um(WIDTH))
        for other in ("RFC", "SINK"):
            for tail in tails:
                ring = placed[other].ring
                if ring.right > tail.ring.left and ring.left < tail.ring.right:
                    bridge(self.cell, ring, tail.ring, kit.um(WIDTH))

        # Polyphase and LO coupler on a Metal1 strap down the axis
        width = kit.um(WIDTH)
        poly, lo = placed["POLY"].ring, placed["LOC"].ring
        low = (tails[0].ring.bottom + tails[0].ring.top) // 2
        self.box("Metal1", -500, low - 500, 500, poly.bottom + width)
        self.box("Metal1", -500, poly.top - width, 500, lo.bottom + width)

        # Bias row, ring to ring
        row = ["LOC", "LOREP", "LOR", "RFREP", "RFF", "RFR", "VR"]
        for first, second in zip(row, row[1:]):
            bridge(self.cell, placed[first].ring, placed[second].ring, width)

        # TopMetal2 rail over the tails' VSS planes
        for name, tail in zip(("I", "Q"), tails):
            for low_x, high_x in PLANE_ENDS:
                area = db.Box(low_x, PLANE[0], high_x, PLANE[1]).transformed(placed[name].trans)
                stack(self.cell, area, "Metal3", "TopMetal1")
                self.box("TopMetal1", area.left, area.bottom, area.right, area.top)
                self.top_cuts(area)
        self.box("TopMetal2", LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])

    def top_cuts(self, area):
        """Fill an area of TopMetal1 and TopMetal2 with TopVia2 at the least pitch."""
        size = kit.um(kit.RULES["topvia2_size"])
        pitch = size + kit.um(kit.RULES["topvia2_space"])
        inset = kit.um(kit.RULES["topvia2_enclosure"])
        xs = range(area.left + inset + size // 2, area.right - inset - size // 2 + 1, pitch)
        ys = range(area.bottom + inset + size // 2, area.top - inset - size // 2 + 1, pitch)
        for x in xs:
            for y in ys:
                layout.centred(self.cell, "TopVia2", x // 5 * 5, y // 5 * 5, size, size)

    def supplies(self):
        """Lift each cell's VDD spine to the TopMetal1 rail along the top edge."""
        for name in ("I", "Q"):
            spine = self.placed[name].shapes("VDD")[0][1]
            x = spine.center().x
            area = db.Box(spine.left + 300, 91500, spine.right - 300, 94600)
            stack(self.cell, area, "Metal4", "TopMetal1")
            self.run("TopMetal1", [(x, area.center().y), (x, TOP - VDD_RAIL // 2)], SUPPLY_RISER)
        self.box("TopMetal1", LEFT, TOP - VDD_RAIL, RIGHT, TOP)

    def vdd_riser(self, x, y, bottom):
        self.climb(x, y, bottom, "TopMetal1")
        self.run("TopMetal1", [(x, y), (x, TOP - VDD_RAIL // 2)], TOP1)

    # IF outputs

    def outputs(self):
        """Lift the top of each cell's IF lines, beside its loop, to TopMetal2 and run out to the block's side."""
        self.if_ends = {}
        for name, edge, nets in (("I", LEFT, ("IFIP", "IFIN")), ("Q", RIGHT, ("IFQP", "IFQN"))):
            loop = self.placed[name].nested("LOOP")
            for port, net in zip(("OUTP", "OUTN"), nets):
                x = loop.shapes(port)[0][1].center().x
                layout.centred(self.cell, "Metal5", x, IF_TAKE, 620, 620)
                self.climb(x, IF_TAKE, "Metal5", "TopMetal2")
                height = IF_Y["IFP" if port == "OUTP" else "IFN"]
                inside = edge + TOP2 // 2 if edge == LEFT else edge - TOP2 // 2
                self.run("TopMetal2", [(x, IF_TAKE), (x, height), (inside, height)], TOP2)
                self.if_ends[net] = (edge, height)

    # Bias lines between the rows and the cells

    def bias_lines(self):
        placed = self.placed

        # IBIAS: both tails' reference pins, the sink's IREF and the pin on the bottom edge
        pins = [self.port(name, "IBIAS") for name in ("I", "Q")]
        iref = self.port("SINK", "IREF")
        for pin in pins:
            self.climb(pin.x, pin.y, "Metal3", "TopMetal1")
        self.climb(iref.x, iref.y, "Metal2", "TopMetal1")
        self.run("TopMetal1", [(pins[1].x, IBIAS_Y), (iref.x, IBIAS_Y), (iref.x, BOTTOM + TOP1 // 2)], TOP1)
        for pin in pins:
            self.run("TopMetal1", [(pin.x, pin.y), (pin.x, IBIAS_Y)], TOP1)
        self.run("TopMetal1", [(iref.x, iref.y), (iref.x, IBIAS_Y)], TOP1)
        self.ibias_pin = iref.x

        # TG: both tails' B ends and the sink's B, in Metal4 round the bottom
        left, right = (self.port(name, "TG") for name in ("I", "Q"))
        gate = self.port("SINK", "B")
        for point in (left, right):
            self.climb(point.x, point.y, "Metal3", "Metal4")
        self.climb(gate.x, gate.y, "Metal2", "Metal4")
        self.run("Metal4", [(left.x, left.y), (-CHANNEL["TG"], left.y), (-CHANNEL["TG"], TG_Y),
                            (CHANNEL["TG"], TG_Y), (CHANNEL["TG"], right.y), (right.x, right.y)])
        self.run("Metal4", [(gate.x, gate.y), (gate.x, TG_Y)])

        # PD: the sink's output up the left side to the mirror row
        out = self.port("SINK", "OUT")
        self.climb(out.x, out.y, "Metal2", "Metal5")
        self.run("Metal5", [(out.x, out.y), (-CHANNEL["PD"], out.y), (-CHANNEL["PD"], PD_Y)])
        self.climb(-CHANNEL["PD"], PD_Y, "Metal4", "Metal5")
        riser = PLACES["MD"][0] + 20000
        self.run("Metal4", [(-CHANNEL["PD"], PD_Y), (riser, PD_Y)])
        self.climb(riser, PD_Y, "Metal3", "Metal4")

        # RFCM: the RF replica's row down the right side to the RF coupler's CM bus
        cm = placed["RFC"].shapes("CM")[0][1]
        tap = db.Point(CM_TAP, cm.center().y)
        self.climb(tap.x, tap.y, "Metal2", "Metal5")
        self.run("Metal5", [(tap.x, tap.y), (tap.x, RFCM_LOW), (CHANNEL["RFCM"], RFCM_LOW),
                            (CHANNEL["RFCM"], RFCM_Y)])
        self.climb(CHANNEL["RFCM"], RFCM_Y, "Metal4", "Metal5")
        feed = placed["RFF"].shapes("MINUS")[0][1].center()
        self.run("Metal4", [(feed.x, RFCM_Y), (CHANNEL["RFCM"], RFCM_Y)])
        self.climb(feed.x, RFCM_Y, "Metal3", "Metal4")
        layout.via(self.cell, "Via2", feed.x, feed.y)
        self.run("Metal3", [(feed.x, feed.y), (feed.x, RFCM_Y)])

        # VREF: the divider's tap to both loops
        tap = placed["VR"].shapes("TAP")[0][1].center()
        layout.via(self.cell, "Via2", tap.x, tap.y)
        self.run("Metal3", [(tap.x, tap.y), (tap.x, VREF_Y)])
        loops = [self.port(name, "VREF") for name in ("I", "Q")]
        self.run("Metal3", [(loops[0].x, VREF_Y), (tap.x, VREF_Y)])
        for loop in loops:
            self.climb(loop.x, VREF_Y, "Metal3", "Metal5")
            self.climb(loop.x, loop.y, "Metal3", "Metal5")
            self.run("Metal5", [(loop.x, loop.y), (loop.x, VREF_Y)])

        # IBI and IBQ: the IB source's drains to the loops
        source = placed["IBS"]
        ib_i, ib_q = (self.port(name, "IB") for name in ("I", "Q"))
        x = PLACES["IBS"][0] + 10000
        y = self.bus_y("IBS", "D1")
        self.climb(x, y, "Metal2", "Metal4")
        self.run("Metal4", [(x, y), (ib_i.x, y)])
        self.climb(ib_i.x, y, "Metal4", "Metal5")
        self.climb(ib_i.x, ib_i.y, "Metal4", "Metal5")
        self.run("Metal5", [(ib_i.x, y), (ib_i.x, ib_i.y)])
        x = source.bus("D2").right - 400
        y = self.bus_y("IBS", "D2")
        self.climb(x, y, "Metal2", "Metal4")
        self.run("Metal4", [(x, y), (x, IBQ_Y), (ib_q.x, IBQ_Y)])
        self.climb(ib_q.x, IBQ_Y, "Metal4", "Metal5")
        self.climb(ib_q.x, ib_q.y, "Metal4", "Metal5")
        self.run("Metal5", [(ib_q.x, IBQ_Y), (ib_q.x, ib_q.y)])

    # Bias rows

    def riser(self, name, x, ports, metal="Metal3"):
        """Join buses of one row with a Metal3 riser at x, a Via2 on each, and return its ends."""
        heights = [self.bus_y(name, port, index) for port, index in ports]
        for y in heights:
            layout.via(self.cell, "Via2", x, y)
        low, high = min(heights), max(heights)
        self.run("Metal3", [(x, low), (x, high)])
        return low, high

    def bias_row(self):
        placed = self.placed
        both = [("S", 0), ("S", 1), ("VDD", 0), ("VDD", 1), ("VDD", 2)]

        # PD mirror and IB source: the diode, the gates and the sources
        x = PLACES["MD"][0] + 20000
        self.riser("MD", x, [("D1", 0), ("D2", 0), ("G1", 0), ("G2", 0)])
        low, high = self.riser("IBS", x, [("G1", 0), ("G2", 0)])
        self.run("Metal3", [(x, PD_Y), (x, high)])
        self.run("Metal3", [(x, self.bus_y("MD", "D2")), (x, PD_Y)])
        gate = PLACES["IBS"][0] + 45000
        self.riser("IBS", gate, [("G1", 0), ("G2", 0)])
        self.riser("LOF", gate, [("G1", 0), ("G2", 0)])
        self.run("Metal3", [(gate, self.bus_y("IBS", "G1")), (gate, self.bus_y("LOF", "G2"))])
        for name in ("MD", "IBS", "LOF"):
            x = PLACES[name][0] + 100
            low, high = self.riser(name, x, both)
            self.vdd_riser(x, high, "Metal3")

        # LOCM: the LO feed's drains, the LO coupler's CM and the LO replica's diode
        feed = placed["LOF"].bus("D1").right - 500
        self.riser("LOF", feed, [("D1", 0), ("D2", 0)])
        self.run("Metal3", [(feed, self.bus_y("LOF", "D2")), (feed, LOCM_Y)])
        cm = placed["LOC"].shapes("CM")[0][1].center()
        layout.via(self.cell, "Via2", CM_TAP, cm.y)
        replica = PLACES["LOREP"][0] + 1000
        low, high = self.riser("LOREP", replica, [("D1", 0), ("D2", 0), ("G1", 0), ("G2", 0)])
        self.run("Metal3", [(CM_TAP, cm.y), (CM_TAP, LOCM_Y)])
        self.run("Metal3", [(feed, LOCM_Y), (replica, LOCM_Y), (replica, high)])

        # LS: the LO replica's sources to the LO return resistor
        x = PLACES["LOREP"][0] + 12000
        low, high = self.riser("LOREP", x, [("S", 0), ("S", 1)])
        plus = placed["LOR"].shapes("PLUS")[0][1].center()
        turn = placed["LOR"].outline.left - 1000
        layout.via(self.cell, "Via2", turn + 2000, plus.y)
        self.run("Metal3", [(x, high), (turn, high), (turn, plus.y), (turn + 2000, plus.y)])

        # RFCM and RT: the RF replica's diode to the feed resistor, its sources to the return resistor
        x = PLACES["RFREP"][0] + 1000
        low, high = self.riser("RFREP", x, [("D1", 0), ("D2", 0), ("G1", 0), ("G2", 0)])
        feed = placed["RFF"].shapes("MINUS")[0][1].center()
        self.run("Metal3", [(x, high), (x, RFCM_Y), (feed.x, RFCM_Y)])
        x = PLACES["RFREP"][0] + 12000
        low, high = self.riser("RFREP", x, [("S", 0), ("S", 1)])
        plus = placed["RFR"].shapes("PLUS")[0][1].center()
        layout.via(self.cell, "Via2", plus.x - 3000, plus.y)
        self.run("Metal3", [(x, low), (x, RT_Y), (plus.x - 3000, RT_Y), (plus.x - 3000, plus.y)])

        # Resistor ends on VDD and VSS
        for name, port in (("RFF", "PLUS"), ("VR", "PLUS")):
            bus = placed[name].shapes(port)[0][1]
            x = bus.center().x + 5000
            self.vdd_riser(x, bus.center().y, "Metal2")
        for name, ends in (("RFR", ("MINUS", "VSS")), ("LOR", ("MINUS", "VSS")), ("VR", ("MINUS", "VSS"))):
            first, second = (placed[name].shapes(port)[0][1] for port in ends)
            x = first.center().x + (10000 if name == "RFR" else 14000)
            for box in (first, second):
                layout.via(self.cell, "Via2", x, box.center().y)
            self.run("Metal3", [(x, first.center().y), (x, second.center().y)])

    # Pins

    def pins(self):
        """Bring the RF and LO inputs to the bottom and top edges and label every port on its edge."""
        for name, edge, nets in (("RFC", BOTTOM, ("RFP", "RFN")), ("LOC", TOP, ("LOP", "LON"))):
            for port, net in zip(("INP", "INN"), nets):
                tab = self.placed[name].shapes(port)[0][1]
                x = tab.center().x
                far = edge - PIN if edge == TOP else edge + PIN
                self.box("Metal5", tab.left, tab.center().y, tab.right, edge)
                layout.pin(self.cell, "Metal5", db.Box(tab.left, min(edge, far), tab.right, max(edge, far)), net)
        for net, (edge, y) in self.if_ends.items():
            inner = edge + PIN if edge == LEFT else edge - PIN
            layout.pin(self.cell, "TopMetal2", db.Box(min(edge, inner), y - TOP2 // 2, max(edge, inner),
                                                      y + TOP2 // 2), net)
        layout.pin(self.cell, "TopMetal2", db.Box(LEFT, VSS_RAIL[0], LEFT + PIN, VSS_RAIL[1]), "VSS")
        layout.pin(self.cell, "TopMetal1", db.Box(-PIN, TOP - PIN, PIN, TOP), "VDD")
        x = self.ibias_pin
        layout.pin(self.cell, "TopMetal1", db.Box(x - TOP1 // 2, BOTTOM, x + TOP1 // 2, BOTTOM + PIN), "IBIAS")
