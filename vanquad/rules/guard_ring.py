"""Guard-ring rule"""

from dataclasses import dataclass

import klayout.db as db

from vanquad import kit
from vanquad.rules.findings import Violation

RULE = "guard ring"
CONDUCTORS = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
              "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
LABELS = {name: name.split(".")[0] for name in kit.LAYERS if name.endswith((".pin", ".text"))}
NEEDED = {"nmos": "p+", "pmos": "n+"}


@dataclass
class Tap:
    """One merged tap polygon with the holes it closes and the port it is wired to."""

    kind: str
    polygon: db.Polygon
    holes: list
    port: str | None

    def encloses(self, gates):
        return any((gates - hole).is_empty() for hole in self.holes)

    def surrounds(self, gates):
        return gates.bbox().inside(self.polygon.bbox())


def flattened(layout, top):
    copy = db.Layout()
    copy.dbu = layout.dbu
    cell = copy.create_cell(top.name)
    cell.copy_tree(top)
    cell.flatten(True)
    return copy, cell


def taps(layout, top):
    """Tap polygons of both kinds, each with its holes and the port label of its net."""
    flat, cell = flattened(layout, top)
    shapes = {name: db.Region(cell.begin_shapes_rec(kit.layer(flat, name))) for name in ("Activ", "pSD", "NWell")}
    drawn = {
        "p+": (shapes["Activ"] & shapes["pSD"]) - shapes["NWell"],
        "n+": (shapes["Activ"] - shapes["pSD"]) & shapes["NWell"],
    }

    # Connect both tap kinds through contacts and metal
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    layers = {name: netlist.make_layer(kit.layer(flat, name), name) for name in ("Activ", "pSD", "NWell", *CONDUCTORS)}
    tap_layers = {
        "p+": (layers["Activ"] & layers["pSD"]) - layers["NWell"],
        "n+": (layers["Activ"] - layers["pSD"]) & layers["NWell"],
    }
    for kind, region in tap_layers.items():
        netlist.register(region, kind)
        netlist.connect(region)
        netlist.connect(region, layers["Cont"])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        netlist.connect(layers[lower])
        netlist.connect(layers[lower], layers[upper])
    netlist.connect(layers[CONDUCTORS[-1]])
    netlist.extract_netlist()

    # Take port labels from the top cell only
    ports = {}
    for label, metal in LABELS.items():
        for shape in top.shapes(kit.layer(layout, label)).each():
            if shape.is_text():
                net = netlist.probe_net(layers[metal], db.Point(shape.text.x, shape.text.y))
                if net is not None:
                    ports.setdefault(net.cluster_id, shape.text.string)

    found = []
    for kind, region in drawn.items():
        for polygon in region.each_merged():
            holes = [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]
            net = netlist.probe_net(tap_layers[kind], inside(polygon))
            port = ports.get(net.cluster_id) if net is not None else None
            found.append(Tap(kind, polygon, holes, port))
    return found


def inside(polygon):
    """A point inside a polygon, the mean corner of its first trapezoid."""
    points = list(polygon.decompose_trapezoids()[0].each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def check(cell, layout, top, devices):
    nwell = db.Region(top.begin_shapes_rec(kit.layer(layout, "NWell")))
    implant = db.Region(top.begin_shapes_rec(kit.layer(layout, "pSD")))
    rings = taps(layout, top) if devices else []
    violations = []
    for device in devices:
        problem = judge(device, nwell, implant, rings)
        if problem:
            violations.append(Violation(cell, RULE, problem))
    return violations


def side(gates, region):
    """Whether gates lie inside a region, outside it, or across its edge (None)."""
    if (gates & region).is_empty():
        return False
    if (gates - region).is_empty():
        return True
    return None


def judge(device, nwell, implant, rings):
    """Say what is wrong with the ring around one device, or return None."""
    gates = device.gates
    in_well = side(gates, nwell)
    if in_well is None:
        return f"{device.title} at {device.location} straddles the NWell edge, so its guard ring cannot be judged"
    kind = "pmos" if in_well else "nmos"
    subject = f"{kind} {device.title} at {device.location}"

    # Check the implant against the well, because an nmos PCell dropped into an n-well
    # would otherwise pass as a pmos in a good n+ ring
    p_implant = side(gates, implant)
    if p_implant is None:
        return f"{subject} is partly covered by pSD, so its guard ring cannot be judged"
    if p_implant != in_well:
        drawn = "pmos" if p_implant else "nmos"
        place = "inside" if in_well else "outside"
        return f"{drawn} {device.title} at {device.location} lies {place} NWell, " \
               f"where no {NEEDED[drawn]} guard ring can tie its bulk"

    needed = NEEDED[kind]
    other = "n+" if needed == "p+" else "p+"
    closed = [ring for ring in rings if ring.kind == needed and ring.encloses(gates)]
    if closed:
        if any(ring.port for ring in closed):
            return None
        return f"{subject} lies in a closed {needed} guard ring that is wired to no port"
    if any(ring.kind == other and ring.encloses(gates) for ring in rings):
        article = "an" if other == "n+" else "a"
        return f"{subject} lies in {article} {other} guard ring, not the {needed} ring it needs"
    if any(ring.kind == needed and ring.surrounds(gates) for ring in rings):
        return f"{subject} lies in no closed {needed} guard ring; the {needed} tap around it is open"
    return f"{subject} lies in no {needed} guard ring"
