"""RC-CR polyphase"""

from dataclasses import dataclass

import klayout.db as db

from vanquad import kit, layout, spice
from vanquad.primitives.base import Primitive
from vanquad.primitives.guard_ring import CLEARANCE, Ring
from vanquad.primitives.passive import CAP_SIDE_MINIMUM

PHASES = 4

STAGE_KEYS = {"resistance": float, "unit_l": float, "w": float, "units": int,
              "capacitance": float, "cap_w": float, "cap_l": float}

# Database units throughout
BUS = 800
BUS_END = 400           # from a bus end to the bus it stops short of
UNIT_GAP = 1000         # between the bodies of neighbouring units
PAD_CLEAR = 900         # from a unit's pad centre to its bus centre
STRIP = 1000            # widest Metal1 strip from a unit's pad
CORE_CLEAR = 1600       # from the outermost unit of a band to the band's inner corner
LANDING = 3000          # length along its bus of each capacitor landing
SHUNT_END = 1000        # length of the cut arrays at the bar end of a shunt
TOP_LANDING = 2000      # length of the landing's TopVia1 array, two cuts
STRAP = 2100            # TopMetal1 strap from the top plate, enclosing the landing's TopVia1 by 0.42 um
STRAP_END = 820         # TopMetal1 beyond the inner bus centre, half of TM1.a
PLATE_TOP = 1400        # from the inner bus centre to the MIM
PLATE_BOTTOM = 1200     # from the MIM to the outer bus centre
PLATE_SIDE = 200        # from the outer bus centre back to the MIM
PLATE_LEFT = 1000       # least room between the MIM and the band's inner corner
LANDING_REACH = LANDING // 2 + BUS // 2 + BUS_END + 50   # outer bus centre back to the top plate landing
FOOT_CLEAR = BUS // 2 + BUS_END + 200   # from the outer bus centre to the foot of the bottom plate
LANDING_LEFT = 2500     # least distance of the top plate landing from the band's inner corner


@dataclass
class Stage:
    """One RC-CR stage as drawn: rppd units in parallel for each resistor, and one cap_cmim."""

    w: float
    units: int
    unit_length: float
    cap_size: tuple

    @property
    def unit_value(self):
        """Typical resistance in ohms of one rppd unit."""
        return kit.rppd_value(self.w, self.unit_length)

    @property
    def resistor_value(self):
        """Typical resistance in ohms of one phase's resistor."""
        return self.unit_value / self.units

    @property
    def capacitor_value(self):
        """Typical capacitance in fF of one phase's cap_cmim."""
        return kit.cap_value(*self.cap_size)


class Polyphase(Primitive):
    """Four-phase RC-CR polyphase of rppd resistors and cap_cmim capacitors, in one or more stages.

    In every stage, phase k has a resistor from its input k to its output k and a capacitor from
    input k+1 (phase 4 from input 1) to output k, with the top plate on the output. Each section
    passes the sequence in which phase k+1 lags phase k by 90 degrees and notches the other, so
    OUT2 lags OUT1. Driven IN1 = IN2 = LOP and IN3 = IN4 = LON, OUT4 - OUT2 leads OUT1 - OUT3.

    The four phases are drawn as one pinwheel, each phase the image of the one before under a
    90 degree turn about the centre, so that every phase sees the same wiring. Each stage is a
    square band, the first outside and the last inside, with the inputs on the outer Metal2 buses
    and the outputs on the inner ones. A phase's resistor units stand across the band on the
    side of the square, and its capacitor sits in the band's corner towards the next phase, where
    that phase's input bus reaches it. A p+ ring on VSS ties the substrate, which is the rppd
    bulk terminal.
    """

    kind = "polyphase"
    keys = {"stage": list}
    ports = ["IN1", "IN2", "IN3", "IN4", "OUT1", "OUT2", "OUT3", "OUT4", "VSS"]
    tie = "VSS"
    matched_nets = [("OUT1", "OUT3"), ("OUT2", "OUT4"), ("OUT1", "OUT2")]

    def __init__(self, name, params, source="design"):
        self.name, self.source = name, source
        if "model" in params:
            raise self.error("model", "is not a parameter of polyphase, which holds no MOS device")
        super().__init__(name, params, source)

    def check(self):
        tables = self.params["stage"]
        if not tables:
            raise self.error("stage", "is empty, but a polyphase needs at least one stage")
        self.stages = [self.check_stage(index, table) for index, table in enumerate(tables, start=1)]

    def check_stage(self, index, table):
        key = f"stage {index}"
        if not isinstance(table, dict):
            raise self.error(key, f"must be a table, not {table!r}")
        unknown = [name for name in table if name not in STAGE_KEYS]
        if unknown:
            raise self.error(f"{key} {unknown[0]}", "is not a parameter of a polyphase stage")
        for name in ("w", "units"):
            if name not in table:
                raise self.error(f"{key} {name}", "is missing")
        values = {}
        for name, value in table.items():
            wanted = STAGE_KEYS[name]
            if wanted is float and isinstance(value, int) and not isinstance(value, bool):
                value = float(value)
            if not isinstance(value, wanted) or isinstance(value, bool):
                raise self.error(f"{key} {name}", f"must be {wanted.__name__}, not {value!r}")
            values[name] = value

        width = self.on_grid(key, "w", values["w"], kit.RESISTOR_MINIMUM)
        units = values["units"]
        if units < 1:
            raise self.error(f"{key} units", f"is {units}, but must be at least 1")
        return Stage(width, units, self.unit_length(key, values), self.cap_size(key, values))

    def on_grid(self, key, name, value, minimum):
        if value < minimum:
            raise self.error(f"{key} {name}", f"is {value}, below {minimum}")
        try:
            kit.um(value)
        except ValueError as problem:
            raise self.error(f"{key} {name}", str(problem)) from None
        return value

    def unit_length(self, key, values):
        chosen = [name for name in ("unit_l", "resistance") if name in values]
        if len(chosen) != 1:
            raise self.error(f"{key} unit_l", "or resistance must be given, and not both")
        if chosen == ["unit_l"]:
            return self.on_grid(key, "unit_l", values["unit_l"], kit.RESISTOR_MINIMUM)

        # Units stand in parallel, so each carries the stage's resistance times their count
        width, units, resistance = values["w"], values["units"], values["resistance"]
        length = kit.rppd_length(resistance * units, width)
        if length < kit.RESISTOR_MINIMUM:
            raise self.error(f"{key} resistance", f"of {resistance:g} ohm in {units} parallel units needs rppd "
                                                  f"units {length:.3f} um long at {width} um wide, "
                                                  f"below {kit.RESISTOR_MINIMUM} um")
        return length

    def cap_size(self, key, values):
        sides = [name for name in ("cap_w", "cap_l") if name in values]
        if "capacitance" in values:
            if sides:
                raise self.error(f"{key} {sides[0]}", "and capacitance cannot both be given")
            capacitance = values["capacitance"]
            if capacitance <= 0:
                raise self.error(f"{key} capacitance", f"is {capacitance:g} fF, but must be positive")
            side = kit.cap_side(capacitance)
            if not CAP_SIDE_MINIMUM <= side <= kit.CAP_MAXIMUM:
                raise self.error(f"{key} capacitance", f"of {capacitance:g} fF needs a cap_cmim {side:.3f} um "
                                                       f"square, outside {CAP_SIDE_MINIMUM} to {kit.CAP_MAXIMUM} um")
            return (side, side)
        if len(sides) != 2:
            raise self.error(f"{key} capacitance", "or both cap_w and cap_l must be given")
        for name in sides:
            if values[name] <= 0:
                raise self.error(f"{key} {name}", f"is {values[name]:g}, but must be positive")
            self.on_grid(key, name, values[name], CAP_SIDE_MINIMUM)
            if values[name] > kit.CAP_MAXIMUM:
                raise self.error(f"{key} {name}", f"is {values[name]}, above {kit.CAP_MAXIMUM}")
        return (values["cap_w"], values["cap_l"])

    def groups(self):
        """No group, because the matched-device rule measures MOS devices only."""
        return []

    # Nets

    def node(self, level, phase):
        """Net of a phase (1 to 4) at a level: 0 is the input, the last level the output."""
        if level == 0:
            return f"IN{phase}"
        if level == len(self.stages):
            return f"OUT{phase}"
        return f"N{level}_{phase}"

    def subcircuit(self):
        circuit = spice.Subcircuit(self.name, self.ports)
        for level, stage in enumerate(self.stages, start=1):
            width, length = spice.number(stage.w), spice.number(stage.unit_length)
            cap_w, cap_l = (spice.number(value) for value in stage.cap_size)
            for phase in range(1, PHASES + 1):
                for unit in range(1, stage.units + 1):
                    circuit.add(spice.Device(f"R{level}_{phase}_{unit}", "rppd",
                                             (self.node(level - 1, phase), self.node(level, phase), self.tie),
                                             {"w": width, "l": length, "b": "0"}))
                following = phase % PHASES + 1
                circuit.add(spice.Device(f"C{level}_{phase}", "cap_cmim",
                                         (self.node(level, phase), self.node(level - 1, following)),
                                         {"w": cap_w, "l": cap_l}))
        return circuit

    # Layout

    def bands(self, pad_distance):
        """Radius of each level's bus centre in database units, level 0 the outermost.

        A band must hold its resistor units between its buses, and its capacitor with both
        landings in its corner square.
        """
        widths = []
        for stage, pads in zip(self.stages, pad_distance):
            cap_w, cap_l = (kit.um(side) for side in stage.cap_size)
            width = max(pads + 2 * PAD_CLEAR,
                        PLATE_TOP + cap_l + PLATE_BOTTOM,
                        PLATE_TOP + cap_l // 2 + LANDING // 2 + FOOT_CLEAR,
                        plate_offset(cap_w) + max(PLATE_LEFT + cap_w // 2, LANDING_LEFT))
            widths.append(ceiling(width, 10))

        # Keep every band's units clear of the buses that pass its inner corners
        inner = 0
        for index, stage in enumerate(self.stages):
            outside = sum(widths[index + 1:])
            inner = max(inner, self.row_span(stage) // 2 + CORE_CLEAR - outside)
        radii = [ceiling(inner, 10)]
        for width in reversed(widths):
            radii.insert(0, radii[0] + width)
        return radii

    def row_span(self, stage):
        width = kit.um(stage.w)
        return stage.units * width + (stage.units - 1) * UNIT_GAP

    def draw(self, target):
        cell = target.create_cell(self.name)
        sketch = target.create_cell(self.name + "_phase")
        frames = [db.Trans(rotation, False, 0, 0) for rotation in range(PHASES)]

        # Make each stage's PCells and find the rppd pads
        masters, pads = [], []
        for stage in self.stages:
            resistor = kit.pcell(target, "rppd", {"w": f"{stage.w:.3f}u", "l": f"{stage.unit_length:.3f}u", "b": 0})
            capacitor = kit.pcell(target, "cmim", {"w": f"{stage.cap_size[0]:.3f}u",
                                                   "l": f"{stage.cap_size[1]:.3f}u"})
            boxes = sorted((shape.bbox() for shape in resistor.each_shape(kit.layer(target, "Metal1"))),
                           key=lambda box: box.bottom)
            masters.append((resistor, capacitor))
            pads.append(boxes)
        self.radii = self.bands([top.center().y - bottom.center().y for bottom, top in pads])

        # Draw phase 1 on the bottom side, placing the other phases' devices turned about the centre
        self.buses = self.draw_buses(sketch)
        strips = {level: [] for level in range(len(self.radii))}
        for level, stage in enumerate(self.stages, start=1):
            resistor = masters[level - 1][0]
            for trans, number in self.place_units(level, stage):
                for rotation, frame in enumerate(frames):
                    instance = cell.insert(db.CellInstArray(resistor.cell_index(), frame * trans))
                    instance.set_property(kit.DEVICE_PROPERTY, f"R{level}_{rotation + 1}_{number}")
                strips[level - 1].append(self.strip(sketch, trans, pads[level - 1][0], level - 1))
                strips[level].append(self.strip(sketch, trans, pads[level - 1][1], level))
        self.bars = self.draw_bars(sketch, strips)
        for level, stage in enumerate(self.stages, start=1):
            place = self.draw_capacitor(sketch, level, stage)
            for rotation, frame in enumerate(frames):
                instance = cell.insert(db.CellInstArray(masters[level - 1][1].cell_index(), frame * place))
                instance.set_property(kit.DEVICE_PROPERTY, f"C{level}_{rotation + 1}")

        # Turn phase 1's wiring into all four phases
        for index in target.layer_indexes():
            for frame in frames:
                cell.shapes(index).insert(sketch.shapes(index), frame)
        target.delete_cell(sketch.cell_index())

        # Label the ports and ring the cell
        self.label(cell, frames)
        content = cell.bbox()
        margin = kit.um(CLEARANCE)
        self.ring = Ring("ptap", content.enlarged(margin, margin))
        self.ring.draw(cell)
        bottom = self.ring.sides()["bottom"]
        layout.pin(cell, "Metal1", db.Box(-BUS // 2, bottom.bottom, BUS // 2, bottom.top), self.tie)
        return cell

    def draw_buses(self, sketch):
        """Draw phase 1's bus of every level along the bottom side.

        A bus stops short of its backward corner, where the previous phase's bus of the same
        level runs on into its band's corner, and runs forward into the corner square of the band
        inside it, where its capacitor's top plate lands.
        """
        buses = []
        radii = self.radii
        for level, radius in enumerate(radii):
            back = -radius + BUS // 2 + BUS_END
            forward = radii[level - 1] - BUS // 2 - BUS_END if level else radius - BUS // 2 - BUS_END
            box = db.Box(back, -radius - BUS // 2, forward, -radius + BUS // 2)
            layout.rectangle(sketch, "Metal2", box)
            buses.append(box)
        return buses

    def place_units(self, level, stage):
        """Yield the placement of each unit of a stage's phase 1 resistor and its number, the bottom
        pad towards the outer bus."""
        width = kit.um(stage.w)
        left = -(self.row_span(stage) // 2) // 5 * 5
        middle = -(self.radii[level - 1] + self.radii[level]) // 2
        bottom = (middle - kit.um(stage.unit_length) // 2) // 5 * 5
        for unit in range(stage.units):
            yield db.Trans(left + unit * (width + UNIT_GAP), bottom), unit + 1

    def strip(self, sketch, trans, pad, level):
        """Run a Metal1 strip from a unit's pad to the centre of its bus, and return it."""
        pad = pad.transformed(trans)
        half = min(STRIP, pad.width()) // 20 * 10
        middle = pad.center().x
        centre = -self.radii[level]
        low, high = sorted((pad.center().y, centre))
        return layout.rectangle(sketch, "Metal1", db.Box(middle - half, low, middle + half, high))

    def draw_bars(self, sketch, strips):
        """Lay a Metal1 bar under each bus across every strip that reaches it, from both bands, land
        it on the bus with Via1 and return the bars, so that strips of two bands never stand a
        notch apart."""
        bars = []
        for level in range(len(self.radii)):
            bus = self.buses[level]
            boxes = strips[level]
            bar = db.Box(min(box.left for box in boxes), bus.bottom, max(box.right for box in boxes), bus.top)
            layout.rectangle(sketch, "Metal1", bar)
            layout.cut_array(sketch, "Via1", bar)
            bars.append(bar)
        return bars

    def draw_capacitor(self, sketch, level, stage):
        """Wire phase 1's capacitor in the band's corner square towards phase 2 and return its placement.

        The top plate is strapped in TopMetal1 to a landing on phase 1's inner bus. The bottom
        plate reaches over phase 2's outer bus, which runs down the square's far side, with a foot.
        Every landing carries a full array of cuts on each via level, and Metal3 and Metal4 run
        beside the bus from it to the resistors' bar, because Magic gives one cut 9 ohm and the
        bus 0.11 ohm per um, and resistance in series with a capacitor unbalances I and Q.
        """
        inner, outer = self.radii[level], self.radii[level - 1]
        cap_w, cap_l = (kit.um(side) for side in stage.cap_size)
        centre = (outer - plate_offset(cap_w)) // 5 * 5
        middle = (-inner - PLATE_TOP - cap_l // 2) // 5 * 5
        top = -inner - PLATE_TOP
        place = db.Trans(left_edge(centre, cap_w), top - cap_l)

        # Strap the top plate to its landing and stack down to phase 1's inner bus
        landing = db.Box(centre - LANDING // 2, -inner - BUS // 2, centre + LANDING // 2, -inner + BUS // 2)
        stack(sketch, landing, "Metal2", "Metal5")
        layout.rectangle(sketch, "Metal5", landing)
        layout.cut_array(sketch, "TopVia1", db.Box(centre - TOP_LANDING // 2, landing.bottom,
                                                   centre + TOP_LANDING // 2, landing.top))
        layout.rectangle(sketch, "TopMetal1", db.Box(centre - STRAP // 2, middle, centre + STRAP // 2,
                                                     -inner + STRAP_END))
        shunt(sketch, landing.left, self.bars[level].right, landing.bottom, landing.top)

        # Reach from the bottom plate over phase 2's outer bus and stack down to it
        foot = db.Box(outer - BUS // 2, middle - LANDING // 2, outer + BUS // 2, middle + LANDING // 2)
        stack(sketch, foot, "Metal2", "Metal5")
        layout.rectangle(sketch, "Metal5", db.Box(centre, foot.bottom, foot.right, foot.top))
        shunt(sketch, foot.top, self.bars[level - 1].left, foot.left, foot.right, vertical=True)
        return place

    def label(self, cell, frames):
        """Label each input on its outer bus and each output on its inner bus, at the middle of its side."""
        for rotation, frame in enumerate(frames):
            for level, prefix in ((0, "IN"), (len(self.stages), "OUT")):
                radius = self.radii[level]
                box = db.Box(-BUS // 2, -radius - BUS // 2, BUS // 2, -radius + BUS // 2)
                layout.pin(cell, "Metal2", box.transformed(frame), f"{prefix}{rotation + 1}")


def plate_offset(cap_w):
    """Distance from a band's outer bus centre back to its MIM centre, which leaves room for the
    top plate landing on the inner bus."""
    return max(PLATE_SIDE + cap_w // 2, LANDING_REACH)


def left_edge(centre, width):
    return (centre - width // 2) // 5 * 5


def stack(sketch, box, bottom, top):
    """Join two metals over a box with a full array of cuts on every via level, padding the metals between."""
    first, last = layout.METALS.index(bottom), layout.METALS.index(top)
    for metal in layout.METALS[first + 1:last]:
        layout.rectangle(sketch, metal, box)
    for metal in layout.METALS[first:last]:
        layout.cut_array(sketch, layout.CUTS[metal], box)


def shunt(sketch, landing, bar, low, high, vertical=False):
    """Run Metal3 and Metal4 beside a bus from a landing's edge to a bar's end, with low and high
    across the bus, and join them to the bus at the bar. A landing that meets the bar needs none."""
    if abs(bar - landing) <= SHUNT_END:
        return
    joint = (bar - SHUNT_END, bar) if bar > landing else (bar, bar + SHUNT_END)
    if vertical:
        box, joint = db.Box(low, landing, high, bar), db.Box(low, joint[0], high, joint[1])
    else:
        box, joint = db.Box(landing, low, bar, high), db.Box(joint[0], low, joint[1], high)
    for metal in ("Metal3", "Metal4"):
        layout.rectangle(sketch, metal, box)
    for name in ("Via2", "Via3"):
        layout.cut_array(sketch, name, joint)


def ceiling(value, step):
    return -(-int(value) // step) * step
