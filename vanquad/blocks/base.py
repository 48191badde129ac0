"""Block base"""

from dataclasses import dataclass

import klayout.db as db

from vanquad import kit, spice
from vanquad.primitives.base import DesignError, Primitive
from vanquad.primitives.matched import MatchedRow

LABELS = [name for name in kit.LAYERS if name.endswith((".pin", ".text"))]


@dataclass(frozen=True)
class Role:
    """A child cell of a block: its primitive kind and the parameters the block sets itself."""

    kind: type
    fixed: dict


@dataclass(frozen=True)
class Instance:
    """One call of a child subcircuit, named without the leading X, with the block net on each child port."""

    name: str
    role: str
    nets: dict


@dataclass
class Placed:
    """A child instance in the block's top cell, with its port shapes moved into the block's frame."""

    instance: Instance
    primitive: Primitive
    bounds: db.Box
    trans: db.Trans
    terminals: dict
    guard: db.Box | None

    @property
    def name(self):
        return self.instance.name

    @property
    def outline(self):
        return self.bounds.transformed(self.trans)

    @property
    def ring(self):
        if self.guard is None:
            raise ValueError(f"{self.primitive.name} has no guard ring of its own")
        return self.guard.transformed(self.trans)

    def shapes(self, port):
        """Metal and box of every shape of a child port, nearest the devices first."""
        if port not in self.terminals:
            raise ValueError(f"{self.primitive.name} has no port {port}")
        return [(metal, box.transformed(self.trans)) for metal, box in self.terminals[port]]

    def bus(self, port, index=0):
        """The index-th Metal2 bus of a port, counted away from the devices."""
        buses = [box for metal, box in self.shapes(port) if metal == "Metal2"]
        if len(buses) <= index:
            raise ValueError(f"{self.primitive.name} has no Metal2 bus {index} for {port}")
        return buses[index]

    def nested(self, name):
        """A child instance of a drawn block child, moved into this block's frame."""
        inner = getattr(self.primitive, "placed", {})
        if name not in inner:
            raise ValueError(f"{self.primitive.name} places no instance {name}")
        placed = inner[name]
        return Placed(placed.instance, placed.primitive, placed.bounds, self.trans * placed.trans,
                      placed.terminals, placed.guard)


class Block(Primitive):
    """A cell that places primitive cells as its children, routes between them and writes a
    hierarchical netlist, both from one parameter set.

    Each role is given in the design file as a nested table of its primitive's parameters,
    and each child cell is named after the block, so that two blocks never share a child.
    """

    roles = {}
    instances = []
    ports = []

    def __init__(self, name, params, source="design"):
        self.name = name
        self.source = source
        for role in self.roles:
            if role not in params:
                raise self.error(role, f"is missing; give it as a [cell.{name}.{role}] table")
            if not isinstance(params[role], dict):
                raise self.error(role, f"must be a table of {self.roles[role].kind.kind} parameters, "
                                       f"not {params[role]!r}")
        self.children = {role: self.child(role, params[role]) for role in self.roles}
        for instance in self.instances:
            ports = self.children[instance.role].ports
            if sorted(instance.nets) != sorted(ports):
                raise ValueError(f"{self.kind}: X{instance.name} wires {sorted(instance.nets)}, "
                                 f"but {instance.role} has the ports {sorted(ports)}")
        super().__init__(name, {key: value for key, value in params.items() if key not in self.roles}, source)

    def child(self, role, given):
        """Build one child primitive, with errors that name the block's key."""
        spec = self.roles[role]
        params = dict(given)
        if "kind" in params:
            raise self.error(f"{role}.kind", f"is set by the {self.kind}, which draws its {role} as {spec.kind.kind}")
        for key, value in spec.fixed.items():
            if key in params and params[key] != value:
                raise self.error(f"{role}.{key}", f"is {params[key]!r}, but the {self.kind}'s {role} must be {value!r}")
            params[key] = value
        name = f"{self.name}_{role}"
        try:
            return spec.kind(name, params, source=self.source)
        except DesignError as problem:
            prefix = f"{self.source}: [{name}] "
            text = str(problem)
            if not text.startswith(prefix):
                raise
            raise DesignError(f"{self.source}: [{self.name}] {role}.{text[len(prefix):]}") from None

    def groups(self):
        """Each child's matched groups named through the instance, then each group across
        repeated instances of one child, which are drawn alike and must match too."""
        found = []
        repeats = {}
        for instance in self.instances:
            named = [[f"{instance.name}/{device}" for device in group]
                     for group in self.children[instance.role].groups()]
            found += named
            repeats.setdefault(instance.role, []).append(named)
        for named in repeats.values():
            if len(named) > 1:
                found += [[device for groups in named for device in groups[index]] for index in range(len(named[0]))]
        return found

    def place(self, cells):
        """Return the transformation of every instance, given the child cells by role."""
        raise NotImplementedError

    def route(self, cell):
        raise NotImplementedError

    def extras(self, circuit):
        """Add the block's own devices to its subcircuit."""

    def draw(self, target):
        cells = {}
        terminals = {}
        for role, child in self.children.items():
            cells[role] = child.draw(target)
            terminals[role] = port_shapes(child, cells[role])

            # Clear the children's labels, which name child ports such as G1 on both sense
            # pairs, so that every label in the block names one of its own nets
            for name in LABELS:
                cells[role].shapes(kit.layer(target, name)).clear()

        cell = target.create_cell(self.name)
        places = self.place(cells)
        self.placed = {}
        for instance in self.instances:
            trans = places[instance.name]
            placed = cell.insert(db.CellInstArray(cells[instance.role].cell_index(), trans))
            placed.set_property(kit.DEVICE_PROPERTY, instance.name)
            child = self.children[instance.role]
            self.placed[instance.name] = Placed(instance, child, cells[instance.role].bbox(), trans,
                                                terminals[instance.role], guard(child))
        self.route(cell)
        return cell

    def subcircuit(self):
        circuit = spice.Subcircuit(self.name, self.ports)
        for instance in self.instances:
            child = self.children[instance.role]
            nodes = tuple(instance.nets[port] for port in child.ports)
            circuit.add(spice.Device(instance.name, child.name, nodes, {}))
        self.extras(circuit)
        return circuit

    def subcircuits(self):
        """The block's subcircuit and every subcircuit below it, each once."""
        found = {self.name: self.subcircuit()}
        for role in dict.fromkeys(instance.role for instance in self.instances):
            for circuit in subcircuits(self.children[role]):
                found.setdefault(circuit.name, circuit)
        return list(found.values())

    def netlist(self, generator):
        lines = [f"* {self.name}", f"* generated by {generator}; do not edit"]
        for circuit in self.subcircuits():
            lines += ["", f".subckt {circuit.name} {' '.join(circuit.ports)}"]
            lines += [device.line() for device in circuit.devices]
            lines.append(f".ends {circuit.name}")
        return "\n".join(lines) + "\n"


def subcircuits(primitive):
    if isinstance(primitive, Block):
        return primitive.subcircuits()
    return [primitive.subcircuit()]


def guard(primitive):
    """Outer box of a drawn child's own guard ring, or None."""
    for holder in (primitive, getattr(primitive, "drawn", None)):
        ring = getattr(holder, "ring", None)
        if ring is not None:
            return ring.outer
    return None


def port_shapes(primitive, cell):
    """Shapes of every port of a drawn child, in its own frame.

    A matched row gives its Metal2 buses, nearest the devices first, and its ring for the
    tie. Any other cell gives the pin shapes it labelled.
    """
    shapes = {}
    if isinstance(primitive, MatchedRow):
        row = primitive.drawn
        for bus in sorted(row.buses, key=lambda bus: distance(row, bus)):
            shapes.setdefault(bus.net, []).append(("Metal2", bus.box))
        shapes.setdefault(row.tie, []).extend(("Metal1", side) for side in row.ring.sides().values())
        return shapes

    target = cell.layout()
    for name in LABELS:
        if not name.endswith(".pin"):
            continue
        metal = name[:-len(".pin")]
        pins = [shape.bbox() for shape in cell.shapes(kit.layer(target, name)).each() if shape.is_box()]
        for label in cell.shapes(kit.layer(target, name)).each():
            if label.is_text():
                point = db.Point(label.text.x, label.text.y)
                for pin in pins:
                    if pin.contains(point):
                        shapes.setdefault(label.text.string, []).append((metal, pin))
    return shapes


def distance(row, bus):
    """How far a bus lies from the row's devices, in database units."""
    activ = db.Box()
    for item in row.placed:
        activ += item.activ
    middle = bus.box.center().y
    if activ.bottom <= middle <= activ.top:
        return 0
    return min(abs(middle - activ.bottom), abs(middle - activ.top))
