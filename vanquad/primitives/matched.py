"""Matched MOS rows"""

from vanquad import kit, spice
from vanquad.primitives.base import Primitive
from vanquad.primitives.mosrow import MosRow, Slot

TIES = {"sg13_lv_nmos": ("VSS", "ptap"), "sg13_lv_pmos": ("VDD", "ntap")}


class MatchedRow(Primitive):
    """A primitive drawn as one common-centroid row with dummies at both ends and its own ring."""

    keys = {"model": str, "w": float, "l": float, "instances": int, "fingers": int}
    optional = {"dummies": 1, "dummy_fingers": 1}
    signals = []
    least_instances = 2
    # Signal buses in order away from the row; a tie bus is added at each end as a shield
    top_nets = []
    bottom_nets = []
    # Source and drain buses over the Activ, top to bottom, where the fingers are wide enough
    over_nets = []
    over_ties = True
    over_shift = 0

    @property
    def tie(self):
        return TIES[self.params["model"]][0]

    @property
    def ports(self):
        return self.signals + [self.tie]

    def check(self):
        params = self.params
        if params["model"] not in TIES:
            raise self.error("model", f"must be one of {', '.join(TIES)}")
        self.grid("l", minimum=0.13)
        if params["instances"] < self.least_instances or params["instances"] % 2:
            raise self.error("instances", f"must be an even count of at least {self.least_instances}")
        for key in ("fingers", "dummies", "dummy_fingers"):
            if params[key] < 1:
                raise self.error(key, "must be at least 1")
        self.finger_width = finger_width(self, params["w"], params["instances"])

    def pattern(self):
        """Device names in row order, dummies left out."""
        raise NotImplementedError

    def terminals(self, device):
        """Drain, gate and source nets of a device."""
        raise NotImplementedError

    def row(self):
        params = self.params
        dummies = params["dummies"]
        tie = self.tie
        slots = [Slot(f"D{index}", tie, tie, tie, dummy=True) for index in range(dummies)]
        counts = {}
        for device in self.pattern():
            counts[device] = counts.get(device, 0) + 1
            slots.append(Slot(f"{device}_{counts[device]}", *self.terminals(device)))
        slots += [Slot(f"D{index + dummies}", tie, tie, tie, dummy=True) for index in range(dummies)]
        tap = TIES[params["model"]][1]
        return MosRow(params["model"], self.finger_width, params["l"], params["fingers"], params["dummy_fingers"],
                      slots, [tie] + self.top_nets + [tie], [tie] + self.bottom_nets + [tie], tie=tie, tap=tap,
                      over_nets=self.over_stack() if self.over_nets else None, over_shift=self.over_shift)

    def over_stack(self):
        if self.over_ties:
            return [self.tie] + self.over_nets + [self.tie]
        return list(self.over_nets)

    def groups(self):
        return [[slot.name for slot in self.row().slots if not slot.dummy]]

    def draw(self, target):
        cell = target.create_cell(self.name)
        row = self.row()
        row.draw(cell)
        row.label(cell, self.ports)
        self.drawn = row
        return cell

    def subcircuit(self):
        circuit = spice.Subcircuit(self.name, self.ports)
        self.row().devices(circuit)
        return circuit


def finger_width(primitive, total, instances, key="w", fingers="fingers"):
    """Width of one gate finger, checked against the PCell's rules."""
    width = total / (instances * primitive.params[fingers])
    if width < 0.15:
        raise primitive.error(key, f"gives a finger width of {width:.4f} um, below 0.15 um")
    if width < 0.3 and abs(width * 100 - round(width * 100)) > 1e-6:
        raise primitive.error(key, f"gives a finger width of {width:.4f} um; under 0.3 um it must be a multiple of 10 nm")
    try:
        kit.um(round(width, 6))
    except ValueError:
        raise primitive.error(key, f"gives a finger width of {width:.6f} um, off the {kit.GRID} um grid") from None
    return round(width, 6)
