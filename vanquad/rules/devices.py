"""Drawn MOS devices"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from vanquad import kit
from vanquad.rules.findings import RuleError, where


@dataclass
class Device:
    """A MOS PCell instance, or gates drawn outside any instance, measured in um."""

    name: str | None
    gates: db.Region
    dbu: float
    widths: list = field(default_factory=list)
    lengths: list = field(default_factory=list)

    @property
    def fingers(self):
        return len(self.widths)

    @property
    def width(self):
        return sum(self.widths)

    @property
    def length(self):
        return max(self.lengths, default=0.0)

    @property
    def location(self):
        return where(self.gates.bbox(), self.dbu)

    @property
    def where(self):
        return self.location

    @property
    def title(self):
        return self.name if self.name is not None else "unnamed device"


def read_layout(path, cell=None):
    """Read a GDS file and return the layout and its top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: layout not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise RuleError(f"{path}: not a readable GDS file ({problem})") from None

    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise RuleError(f"{path}: holds no cell {cell}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: holds {len(tops)} top cells; name the one to check")
    return layout, tops[0]


def gates_of(gatpoly, activ):
    return db.Region(gatpoly) & db.Region(activ)


def measure(gates, diffusion, scale, dbu):
    """Width and length of every finger, from the gate edges shared with source and drain."""
    edges = diffusion.edges()
    widths, lengths = [], []
    for polygon in gates.each():
        width = (db.Region(polygon).edges() & edges).length() / 2
        widths.append(width * scale * dbu)
        lengths.append(polygon.area() / width * scale * dbu if width else 0.0)
    return widths, lengths


def qualified(iterator):
    """Device name of the current instance, or None when it carries no name.

    A device inside a sub-cell is named by the instance properties along its path,
    joined by "/" (XPAIR/A_1). A sub-cell instance without the property adds nothing,
    so two unnamed copies of one sub-cell show up as names that appear twice.
    """
    own = iterator.current_inst_element().inst().property(kit.DEVICE_PROPERTY)
    if own is None:
        return None
    parents = [element.inst().property(kit.DEVICE_PROPERTY) for element in iterator.path()]
    return "/".join(str(name) for name in parents + [own] if name is not None)


def devices(layout, top):
    """Every MOS device of a cell: each instance of a cell that holds gates itself, then loose gates."""
    gatpoly = kit.layer(layout, "GatPoly")
    activ = kit.layer(layout, "Activ")
    flat = gates_of(top.begin_shapes_rec(gatpoly), top.begin_shapes_rec(activ))

    # Measure every device instance from its own shapes
    found = []
    placed = db.Region()
    holds = {}
    iterator = db.RecursiveInstanceIterator(layout, top)
    while not iterator.at_end():
        cell = iterator.inst_cell()
        index = cell.cell_index()
        if index not in holds:
            holds[index] = not gates_of(cell.shapes(gatpoly), cell.shapes(activ)).is_empty()
        if holds[index]:
            trans = iterator.trans() * iterator.inst_trans()
            gates = gates_of(cell.begin_shapes_rec(gatpoly), cell.begin_shapes_rec(activ))
            diffusion = db.Region(cell.begin_shapes_rec(activ)) - db.Region(cell.begin_shapes_rec(gatpoly))
            widths, lengths = measure(gates, diffusion, trans.mag, layout.dbu)
            moved = gates.transformed(trans)
            placed += moved
            found.append(Device(qualified(iterator), flat.interacting(moved), layout.dbu, widths, lengths))
        iterator.next()

    # Add gates outside every instance as unnamed devices
    diffusion = db.Region(top.begin_shapes_rec(activ)) - db.Region(top.begin_shapes_rec(gatpoly))
    for polygon in flat.not_interacting(placed).each():
        loose = db.Region(polygon)
        widths, lengths = measure(loose, diffusion, 1.0, layout.dbu)
        found.append(Device(None, loose, layout.dbu, widths, lengths))
    return found
