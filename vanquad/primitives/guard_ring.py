"""Guard ring"""

from dataclasses import dataclass

import klayout.db as db

from vanquad import kit, layout, spice
from vanquad.primitives.base import Primitive

WIDTH = 0.36
CLEARANCE = 0.42
RUNG_SPACE = 0.20     # Metal1 of a rung to the Metal1 that ends above and below it, 20 nm over the kit's M1.b


@dataclass
class Ring:
    """A closed tap ring drawn around a box, in database units."""

    tie: str
    inner: db.Box

    @property
    def width(self):
        return kit.um(WIDTH)

    @property
    def outer(self):
        return self.inner.enlarged(self.width, self.width)

    def sides(self):
        inner, outer = self.inner, self.outer
        return {
            "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top": db.Box(outer.left, inner.top, outer.right, outer.top),
            "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        }

    def draw(self, cell):
        inner, outer = self.inner, self.outer
        ring = db.Region(outer) - db.Region(inner)
        for name in ("Activ", "Metal1"):
            cell.shapes(kit.layer(cell.layout(), name)).insert(ring)

        # Implant or well for the tap type
        if self.tie == "ptap":
            margin = kit.um(kit.RULES["psd_activ_enclosure"])
            implant = db.Region(outer.enlarged(margin, margin)) - db.Region(inner.enlarged(-margin, -margin))
            cell.shapes(kit.layer(cell.layout(), "pSD")).insert(implant)
        elif self.tie == "ntap":
            margin = kit.um(kit.RULES["nwell_ntap_enclosure"])
            cell.shapes(kit.layer(cell.layout(), "NWell")).insert(outer.enlarged(margin, margin))
        else:
            raise ValueError(f"guard ring tie must be ptap or ntap, not {self.tie!r}")

        self.contacts(cell)
        return outer

    def rung(self, cell, bottom, top):
        """Draw a contacted tap across the ring from its left side to its right, centred between
        bottom and top, in database units, where nothing but Metal1 ends run up to either edge.

        A rung ties the substrate in the middle of a ring whose top and bottom sides stand too far
        apart for every part of the Activ inside to lie within 20 um of a tie, as the kit's rule
        LU.b asks.
        """
        if self.tie != "ptap":
            raise ValueError(f"a rung is drawn in a ptap ring only, not in an {self.tie} ring")
        size = kit.um(kit.RULES["cont_size"])
        metal = (top - bottom - 2 * kit.um(RUNG_SPACE)) // 10 * 10
        if metal < size:
            raise ValueError(f"a rung needs {(size + 2 * kit.um(RUNG_SPACE)) * kit.DBU:.2f} um between "
                             f"{bottom * kit.DBU:.3f} um and {top * kit.DBU:.3f} um, which are closer")
        middle = (bottom + top) // 2 // 5 * 5
        activ = max(self.width, size + 2 * kit.um(kit.RULES["cont_activ_enclosure"]))
        inner = self.inner
        layout.box(cell, "Activ", inner.left, middle - activ // 2, inner.right, middle - activ // 2 + activ)
        layout.box(cell, "Metal1", inner.left, middle - metal // 2, inner.right, middle - metal // 2 + metal)
        margin = kit.um(kit.RULES["psd_activ_enclosure"])
        layout.box(cell, "pSD", inner.left, middle - activ // 2 - margin, inner.right, middle + activ // 2 + margin)

        # Keep the rung's contacts a contact space from the columns in the ring's sides
        gap = kit.um(kit.RULES["cont_space"]) - (self.width - size) // 2
        layout.contact_line(cell, inner.left + gap, inner.right - gap, middle)

    def contacts(self, cell):
        size = kit.um(kit.RULES["cont_size"])
        half = self.width // 2
        inner, outer = self.inner, self.outer

        # Place rows along the top and bottom, columns between them
        margin = (self.width - size) // 2
        for y in (outer.bottom + half, inner.top + half):
            layout.contact_line(cell, outer.left + margin, outer.right - margin, y)
        gap = kit.um(kit.RULES["cont_space"]) - margin
        for x in (outer.left + half, inner.right + half):
            layout.contact_line(cell, inner.bottom + gap, inner.top - gap, x, horizontal=False)


def enclose(cell, tie, clearance=CLEARANCE, also=None):
    """Draw a ring around everything a cell holds on the device and first metal layers, and a box."""
    content = layout.extent(cell, ("Activ", "GatPoly", "Metal1", "Cont", "pSD"))
    if also is not None:
        content += also
    if content.empty():
        raise ValueError(f"cell {cell.name} holds nothing to enclose")
    margin = kit.um(clearance)
    ring = Ring(tie, content.enlarged(margin, margin))
    ring.draw(cell)
    return ring


class GuardRing(Primitive):
    """A lone ring around an empty area.

    lvs refuses a cell whose schematic holds no device, so a lone ring serves the tests,
    and the ring is signed off inside every cell that carries it.
    """

    kind = "guard_ring"
    keys = {"tie": str, "width": float, "height": float}

    def check(self):
        if self.params["tie"] not in ("ptap", "ntap"):
            raise self.error("tie", "must be ptap or ntap")
        for key in ("width", "height"):
            self.grid(key, minimum=1.0)

    @property
    def net(self):
        return "VSS" if self.params["tie"] == "ptap" else "VDD"

    @property
    def ports(self):
        return [self.net]

    def draw(self, target):
        cell = target.create_cell(self.name)
        inner = db.Box(0, 0, kit.um(self.params["width"]), kit.um(self.params["height"]))
        ring = Ring(self.params["tie"], inner)
        ring.draw(cell)
        layout.pin(cell, "Metal1", ring.sides()["bottom"], self.net)
        return cell

    def subcircuit(self):
        return spice.Subcircuit(self.name, self.ports)
