"""Primitive base"""

from pathlib import Path

import klayout.db as db

from vanquad import kit


class DesignError(ValueError):
    pass


class Primitive:
    """A cell drawn with klayout.db and its subcircuit, both from one parameter set."""

    kind = ""
    keys = {}
    optional = {}
    matched_nets = []

    def __init__(self, name, params, source="design"):
        self.name = name
        self.source = source
        missing = [key for key in self.keys if key not in params]
        if missing:
            raise self.error(missing[0], "is missing")
        unknown = [key for key in params if key not in self.keys and key not in self.optional and key != "kind"]
        if unknown:
            raise self.error(unknown[0], "is not a parameter of " + self.kind)
        self.params = dict(self.optional)
        for key, value in params.items():
            if key == "kind":
                continue
            wanted = self.keys.get(key) or type(self.optional[key])
            if wanted is float and isinstance(value, int) and not isinstance(value, bool):
                value = float(value)
            if not isinstance(value, wanted) or isinstance(value, bool) and wanted is not bool:
                raise self.error(key, f"must be {wanted.__name__}, not {value!r}")
            self.params[key] = value
        self.check()

    def error(self, key, message):
        return DesignError(f"{self.source}: [{self.name}] {key} {message}")

    def grid(self, key, minimum):
        value = self.params[key]
        if value < minimum:
            raise self.error(key, f"is {value}, below {minimum}")
        try:
            kit.um(value)
        except ValueError as problem:
            raise self.error(key, str(problem)) from None

    def check(self):
        pass

    def groups(self):
        """Matched device groups, as lists of device names."""
        return []

    def draw(self, target):
        raise NotImplementedError

    def subcircuit(self):
        raise NotImplementedError

    def netlist(self, generator):
        """The text of the netlist file."""
        return self.subcircuit().text(generator)

    def write(self, gds_folder, netlist_folder, generator):
        layout = kit.new_layout()
        cell = self.draw(layout)
        gds = Path(gds_folder) / f"{self.name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(gds), cell_options(cell))
        netlist = Path(netlist_folder) / f"{self.name}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(self.netlist(generator))
        return gds, netlist


def cell_options(cell):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.add_cell(cell.cell_index())
    return options
